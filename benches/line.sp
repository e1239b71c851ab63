line bench: delay_line with its tap loads, every band at vfast and at vlo
.include $ROOT/circuits/delay_line.sp

vdd vdd 0 {vdd}
vline vdd vdd_line 0

* Reference through a real source impedance, 45% duty. It starts high, so its first
* edge swings every stage once and the rising edge that follows, the one measured,
* finds the floating band plates in their running state. The high time of t8 runs
* from that edge to the next fall.
vref ref_src 0 pulse({vdd} 0 0.1n 60p 60p 2.69n 5n)
rref ref_src ref_in 100
xref vdd 0 ref_in ref_line ref_div ref_buffer
xdiv vdd 0 ref_div clk_logic tspc_div2

* line bias with copies of the pump's reference diodes, so that icp_p and icp_n sit at the
* pump's own voltages and the mirrors in line_bias deliver the pump's current
xbias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias
vpump_p vdd pump_p 0
xpump_p icp_p icp_p pump_p pump_p sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
vpump_n pump_n 0 0
xpump_n icp_n icp_n pump_n pump_n sky130_fd_pr__nfet_01v8 w=60 l=3 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48

* loop filter (hold high ties vctrl to vfast), and the 0 V and set levels for vctrl
xfilter vdd 0 vctrl hold vfast b3 loop_filter
vhold hold_src 0 {vdd}
rhold hold_src hold 10k
rlow vctrl 0 1e12
rset vctrl vctrl_set 1e12
vset vctrl_set 0 0.7 ac 1

* band code, DC levels through resistors
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
vband3 band3_src 0 0
rband0 band0_src b0 10k
rband1 band1_src b1 10k
rband2 band2_src b2 10k
rband3 band3_src b3 10k

xline vdd_line 0 ref_line t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3 delay_line

* tap loads as in the IP, a detector input and two clock buffers on every tap
xtd0 vdd 0 t0 0 pn0 transition_detector
xtd1 vdd 0 t1 vdd pn1 transition_detector
xtd2 vdd 0 t2 vdd pn2 transition_detector
xtd3 vdd 0 t3 vdd pn3 transition_detector
xtd4 vdd 0 t4 vdd pn4 transition_detector
xtd5 vdd 0 t5 vdd pn5 transition_detector
xtd6 vdd 0 t6 vdd pn6 transition_detector
xtd7 vdd 0 t7 vdd pn7 transition_detector
xtd8 vdd 0 t8 vdd pn8 transition_detector
cpn0 pn0 0 3f
cpn1 pn1 0 3f
cpn2 pn2 0 3f
cpn3 pn3 0 3f
cpn4 pn4 0 3f
cpn5 pn5 0 3f
cpn6 pn6 0 3f
cpn7 pn7 0 3f
cpn8 pn8 0 3f
xca0 t0 0 0 vdd vdd ca0 sky130_fd_sc_hd__clkbuf_1
xcb0 t0 0 0 vdd vdd cb0 sky130_fd_sc_hd__clkbuf_1
xca1 t1 0 0 vdd vdd ca1 sky130_fd_sc_hd__clkbuf_1
xcb1 t1 0 0 vdd vdd cb1 sky130_fd_sc_hd__clkbuf_1
xca2 t2 0 0 vdd vdd ca2 sky130_fd_sc_hd__clkbuf_1
xcb2 t2 0 0 vdd vdd cb2 sky130_fd_sc_hd__clkbuf_1
xca3 t3 0 0 vdd vdd ca3 sky130_fd_sc_hd__clkbuf_1
xcb3 t3 0 0 vdd vdd cb3 sky130_fd_sc_hd__clkbuf_1
xca4 t4 0 0 vdd vdd ca4 sky130_fd_sc_hd__clkbuf_1
xcb4 t4 0 0 vdd vdd cb4 sky130_fd_sc_hd__clkbuf_1
xca5 t5 0 0 vdd vdd ca5 sky130_fd_sc_hd__clkbuf_1
xcb5 t5 0 0 vdd vdd cb5 sky130_fd_sc_hd__clkbuf_1
xca6 t6 0 0 vdd vdd ca6 sky130_fd_sc_hd__clkbuf_1
xcb6 t6 0 0 vdd vdd cb6 sky130_fd_sc_hd__clkbuf_1
xca7 t7 0 0 vdd vdd ca7 sky130_fd_sc_hd__clkbuf_1
xcb7 t7 0 0 vdd vdd cb7 sky130_fd_sc_hd__clkbuf_1
xca8 t8 0 0 vdd vdd ca8 sky130_fd_sc_hd__clkbuf_1
xcb8 t8 0 0 vdd vdd cb8 sky130_fd_sc_hd__clkbuf_1

* pfd input inverter pair on every tap
xpi0p pi0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi0n pi0 t0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo0p po0 pi0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo0n po0 pi0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi0 pi0 0 0.5f
cpo0 po0 0 2f
xpi1p pi1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi1n pi1 t1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo1p po1 pi1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo1n po1 pi1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi1 pi1 0 0.5f
cpo1 po1 0 2f
xpi2p pi2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi2n pi2 t2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo2p po2 pi2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo2n po2 pi2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi2 pi2 0 0.5f
cpo2 po2 0 2f
xpi3p pi3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi3n pi3 t3 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo3p po3 pi3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo3n po3 pi3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi3 pi3 0 0.5f
cpo3 po3 0 2f
xpi4p pi4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi4n pi4 t4 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo4p po4 pi4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo4n po4 pi4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi4 pi4 0 0.5f
cpo4 po4 0 2f
xpi5p pi5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi5n pi5 t5 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo5p po5 pi5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo5n po5 pi5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi5 pi5 0 0.5f
cpo5 po5 0 2f
xpi6p pi6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi6n pi6 t6 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo6p po6 pi6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo6n po6 pi6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi6 pi6 0 0.5f
cpo6 po6 0 2f
xpi7p pi7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi7n pi7 t7 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo7p po7 pi7 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo7n po7 pi7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi7 pi7 0 0.5f
cpo7 po7 0 2f
xpi8p pi8 t8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpi8n pi8 t8 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpo8p po8 pi8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo8n po8 pi8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpi8 pi8 0 0.5f
cpo8 po8 0 2f
cca0 ca0 0 2f
ccb0 cb0 0 2f
cca1 ca1 0 2f
ccb1 cb1 0 2f
cca2 ca2 0 2f
ccb2 cb2 0 2f
cca3 ca3 0 2f
ccb3 cb3 0 2f
cca4 ca4 0 2f
ccb4 cb4 0 2f
cca5 ca5 0 2f
ccb5 cb5 0 2f
cca6 ca6 0 2f
ccb6 cb6 0 2f
cca7 ca7 0 2f
ccb7 cb7 0 2f
cca8 ca8 0 2f
ccb8 cb8 0 2f

.options method=trap
* The divider's feedback makes its operating point slow to find; an initial
* condition on one of its nodes settles it and leaves the line untouched.
.ic v(xdiv.dyn)={vdd}
.nodeset v(vfast)=0.73 v(vbp)=0.8 v(vbn)=0.89 v(icp_p)=1.07 v(icp_n)=0.69
.control
set num_threads=1
save v(vdd) v(vfast) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) i(vline) i(vpump_p) i(vpump_n) i(vset)

* results live in the constant plot, so they are made before the first analysis
let period = 5e-9
let window = 150e-12
let late_limit = period + 100e-12
let loop_cap = 0
let v_side = 0
let d_low = 0
let d_high = 0
let vdd_v = 0
let half = 0
let vfast_v = 0
let tstop = 0
let delay_fast = vector(16)*0
let delay_slow = vector(16)*0
let high_fast = vector(16)*0
let high_ref = vector(16)*0
let gap_max = vector(2)*0
let line_power = 0
let tap1 = vector(16)*0
let tap2 = vector(16)*0
let tap3 = vector(16)*0
let tap4 = vector(16)*0
let tap5 = vector(16)*0
let tap6 = vector(16)*0
let tap7 = vector(16)*0
let tap8 = vector(16)*0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let b = 0
let pass = 0
let k = 0
let pump_up_ref_ua = 0
let pump_dn_ref_ua = 0

op
let vdd_v = v(vdd)
let vfast_v = v(vfast)
let half = vdd_v/2
destroy all

* vctrl at vfast, then at 0 V, bands from 15 down
while pass < 2
  if pass = 0
    alter vhold dc = $&vdd_v
    alter rlow = 1e12
  else
    alter vhold dc = 0
    alter rlow = 1
  end
  let b = 15
  while b >= 0
    let level0 = vdd_v*(b - 2*floor(b/2))
    let level1 = vdd_v*(floor(b/2) - 2*floor(b/4))
    let level2 = vdd_v*(floor(b/4) - 2*floor(b/8))
    let level3 = vdd_v*floor(b/8)
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    alter vband3 dc = $&level3
    if pass = 0
      if b = 15
        let tstop = 6.2e-9 + 2*period
      else
        let tstop = 7.2e-9 + delay_fast[b+1]
      end
    else
      if b = 15
        let tstop = 4.2e-9 + 1.85*delay_fast[b]
      else
        let tstop = 4.2e-9 + (delay_slow[b+1]/delay_fast[b+1] + 0.1)*delay_fast[b]
      end
    end
    tran 10p $&tstop 0 50p
    let tr0 = 0
    let tr8 = 0
    meas tran tr0 when v(t0)=$&half rise=1
    meas tran tr8 when v(t8)=$&half rise=1
    if pass = 0
      let delay_fast[b] = tr8 - tr0
      let tf8 = 0
      let tr1 = 0
      let tr2 = 0
      let tr3 = 0
      let tr4 = 0
      let tr5 = 0
      let tr6 = 0
      let tr7 = 0
      meas tran tf8 when v(t8)=$&half fall=2
      let tf0 = 0
      meas tran tf0 when v(t0)=$&half fall=2
      meas tran tr1 when v(t1)=$&half rise=1
      meas tran tr2 when v(t2)=$&half rise=1
      meas tran tr3 when v(t3)=$&half rise=1
      meas tran tr4 when v(t4)=$&half rise=1
      meas tran tr5 when v(t5)=$&half rise=1
      meas tran tr6 when v(t6)=$&half rise=1
      meas tran tr7 when v(t7)=$&half rise=1
      let high_fast[b] = tf8 - tr8
      let high_ref[b] = tf0 - tr0
      let tf1 = 0
      let tf2 = 0
      let tf3 = 0
      let tf4 = 0
      let tf5 = 0
      let tf6 = 0
      let tf7 = 0
      meas tran tf1 when v(t1)=$&half fall=2
      meas tran tf2 when v(t2)=$&half fall=2
      meas tran tf3 when v(t3)=$&half fall=2
      meas tran tf4 when v(t4)=$&half fall=2
      meas tran tf5 when v(t5)=$&half fall=2
      meas tran tf6 when v(t6)=$&half fall=2
      meas tran tf7 when v(t7)=$&half fall=2
      let high_gap = vector(8)*0
      let high_gap[0] = tf1 - tr1 - high_ref[b]
      let high_gap[1] = tf2 - tr2 - high_ref[b]
      let high_gap[2] = tf3 - tr3 - high_ref[b]
      let high_gap[3] = tf4 - tr4 - high_ref[b]
      let high_gap[4] = tf5 - tr5 - high_ref[b]
      let high_gap[5] = tf6 - tr6 - high_ref[b]
      let high_gap[6] = tf7 - tr7 - high_ref[b]
      let high_gap[7] = high_fast[b] - high_ref[b]
      let k = 0
      while k < 8
        if abs(high_gap[k]) > gap_max[0]
          let gap_max[0] = abs(high_gap[k])
        end
        let k = k + 1
      end
      let tap1[b] = tr1 - tr0
      let tap2[b] = tr2 - tr1
      let tap3[b] = tr3 - tr2
      let tap4[b] = tr4 - tr3
      let tap5[b] = tr5 - tr4
      let tap6[b] = tr6 - tr5
      let tap7[b] = tr7 - tr6
      let tap8[b] = tr8 - tr7
    else
      let delay_slow[b] = tr8 - tr0
    end
    destroy all
    let b = b - 1
  end
  let pass = pass + 1
end

* band figures
let delay_min_ns = delay_fast[0]*1e9
let delay_max_ns = delay_slow[15]*1e9
let overlap = 1
let ratio_min = 1e3
let ratio_max = 0
let step_min = 1e3
let step_max = 0
let margin_min = 1
let b = 0
while b < 16
  if b < 15
    if delay_slow[b] - delay_fast[b+1] < overlap
      let overlap = delay_slow[b] - delay_fast[b+1]
    end
    if (delay_fast[b+1] - delay_fast[b])/delay_fast[b] < step_min
      let step_min = (delay_fast[b+1] - delay_fast[b])/delay_fast[b]
    end
    if (delay_fast[b+1] - delay_fast[b])/delay_fast[b] > step_max
      let step_max = (delay_fast[b+1] - delay_fast[b])/delay_fast[b]
    end
  end
  if delay_slow[b]/delay_fast[b] < ratio_min
    let ratio_min = delay_slow[b]/delay_fast[b]
  end
  if delay_slow[b]/delay_fast[b] > ratio_max
    let ratio_max = delay_slow[b]/delay_fast[b]
  end
  if high_fast[b] - (period - delay_fast[b] + window) < margin_min
    let margin_min = high_fast[b] - (period - delay_fast[b] + window)
  end
  let b = b + 1
end

* bands that the search visits at vfast, and the band it keeps
let lock_band = 0
let margin_search = 1
let k = 8
while k >= 1
  let b = lock_band + k
  if high_fast[b] - (period - delay_fast[b] + window) < margin_search
    let margin_search = high_fast[b] - (period - delay_fast[b] + window)
  end
  if delay_fast[b] <= late_limit
    let lock_band = b
  end
  let k = k/2
end
if lock_band = 0
  if high_fast[0] - (period - delay_fast[0] + window) < margin_search
    let margin_search = high_fast[0] - (period - delay_fast[0] + window)
  end
end

* loop gain in the kept band, at the vctrl where the line is one period long
let b = lock_band
let level0 = vdd_v*(b - 2*floor(b/2))
let level1 = vdd_v*(floor(b/2) - 2*floor(b/4))
let level2 = vdd_v*(floor(b/4) - 2*floor(b/8))
let level3 = vdd_v*floor(b/8)
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
alter vband3 dc = $&level3
alter vhold dc = 0
alter rlow = 1e12
alter rset = 1
let step = -0.02
if delay_fast[b] > period
  let step = 0.02
end
let v_prev = vfast_v
let d_prev = delay_fast[b]
let v_last = vfast_v
let d_last = delay_fast[b]
let v_now = vfast_v + step
let d_now = 0
let k = 0
* secant steps on vctrl until the line is within 3 ps of one period
while k < 6
  alter vset dc = $&v_now
  let tstop = 4.2e-9 + 1.5*period
  tran 10p $&tstop 0 50p
  let tr0 = 0
  let tr8 = 0
  meas tran tr0 when v(t0)=$&half rise=1
  meas tran tr8 when v(t8)=$&half rise=1
  let d_now = tr8 - tr0
  let iline = 0
  meas tran iline avg i(vline) from=2.8n to=7.8n
  if k = 0
    let line_power = iline*vdd_v
  end
  destroy all
  let v_prev = v_last
  let d_prev = d_last
  let v_last = v_now
  let d_last = d_now
  let k = k + 1
  if abs(d_last - period) < 3e-12
    let k = 6
  end
  let v_now = v_last + (period - d_last)*(v_last - v_prev)/(d_last - d_prev)
  if v_now - v_last > 0.1
    let v_now = v_last + 0.1
  end
  if v_now - v_last < -0.1
    let v_now = v_last - 0.1
  end
end
let vctrl_lock_v = v_last + (period - d_last)*(v_last - v_prev)/(d_last - d_prev)

* The last two secant points lie a few mV apart, where the few ps of timestep noise in each
* delay swamp their difference. The gain comes from two finer runs 20 mV either side instead.
let tstop = 4.2e-9 + 1.5*period
let v_side = vctrl_lock_v - 0.02
alter vset dc = $&v_side
tran 5p $&tstop 0 10p
let tr0 = 0
let tr8 = 0
meas tran tr0 when v(t0)=$&half rise=1
meas tran tr8 when v(t8)=$&half rise=1
let d_low = tr8 - tr0
destroy all
let v_side = vctrl_lock_v + 0.02
alter vset dc = $&v_side
tran 5p $&tstop 0 10p
let tr0 = 0
let tr8 = 0
meas tran tr0 when v(t0)=$&half rise=1
meas tran tr8 when v(t8)=$&half rise=1
let d_high = tr8 - tr0
destroy all
* a side run without both edges leaves the gain and correction unset, so they are not printed
if d_low > 0
  if d_high > 0
    let line_gain_ns_per_v = abs(d_low - d_high)/0.04*1e9
  end
end

* pump reference currents and the capacitance on vctrl at the lock point: the loop capacitor
* with the corner's MIM, the hold switch and the converter gates in line_bias
alter vset dc = $&vctrl_lock_v
op
let pump_up_ref_ua = abs(i(vpump_p))*1e6
let pump_dn_ref_ua = abs(i(vpump_n))*1e6
destroy all
ac lin 1 1meg 1meg
let loop_cap = abs(imag(i(vset)))/(2*pi*1e6)
destroy all
* the up source copies the up reference one to one, and the replica loop trims the down
* current to the up current
let pump_current_ua = pump_up_ref_ua
let loop_cap_pf = loop_cap*1e12
let correction_per_cycle = pump_current_ua*1e-6*line_gain_ns_per_v*1e-9/loop_cap

* figures
let overlap_ps = overlap*1e12
let tuning_ratio_min = ratio_min
let tuning_ratio_max = ratio_max
let band8_fast_periods = delay_fast[8]/period
let t8_high_margin_min_ns = margin_min*1e9
let t0_high_ns = high_ref[0]*1e9
let tap_high_gap_max_ps = gap_max[0]*1e12
let t8_high_margin_search_ns = margin_search*1e9
let band_step_min_pct = step_min*100
let band_step_max_pct = step_max*100
let b = lock_band
let tap_interval_1_ps = tap1[b]*1e12
let tap_interval_2_ps = tap2[b]*1e12
let tap_interval_3_ps = tap3[b]*1e12
let tap_interval_4_ps = tap4[b]*1e12
let tap_interval_5_ps = tap5[b]*1e12
let tap_interval_6_ps = tap6[b]*1e12
let tap_interval_7_ps = tap7[b]*1e12
let tap_interval_8_ps = tap8[b]*1e12
let taps = vector(8)
let taps[0] = tap1[b]
let taps[1] = tap2[b]
let taps[2] = tap3[b]
let taps[3] = tap4[b]
let taps[4] = tap5[b]
let taps[5] = tap6[b]
let taps[6] = tap7[b]
let taps[7] = tap8[b]
let tap_interval_spread_ps = (vecmax(taps) - vecmin(taps))*1e12
let line_power_mw = line_power*1e3
let delay_fast_ns = delay_fast*1e9
let delay_slow_ns = delay_slow*1e9
let high_fast_ns = high_fast*1e9
print delay_fast_ns delay_slow_ns high_fast_ns
print delay_min_ns delay_max_ns overlap_ps tuning_ratio_min tuning_ratio_max band8_fast_periods
print t0_high_ns tap_high_gap_max_ps t8_high_margin_min_ns t8_high_margin_search_ns vfast_v lock_band band_step_min_pct band_step_max_pct
print tap_interval_1_ps tap_interval_2_ps tap_interval_3_ps tap_interval_4_ps
print tap_interval_5_ps tap_interval_6_ps tap_interval_7_ps tap_interval_8_ps tap_interval_spread_ps
print vctrl_lock_v line_gain_ns_per_v pump_up_ref_ua pump_dn_ref_ua pump_current_ua loop_cap_pf correction_per_cycle line_power_mw
.endc
.end
