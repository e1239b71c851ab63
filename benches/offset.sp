offset bench: pfd, charge pump and loop filter through the tap buffers, skew for zero net charge
.param skew=0
.param vlock=0.73
.param lock_search=1
.param band_code=8

vdd vdd 0 {vdd}

* line edges
* Each edge comes from a ref_buffer, whose line drive is the output inverter of a delay_stage, and
* loads a delay_stage input as the line nodes in and n8 do. The skew is read at these nodes.
* While the lock point is found, ref starts high and falls at once, so the line stages swing once
* before the rising edge that is measured, and fb rests low.
vref ref_src 0 pulse({vdd*lock_search} {vdd*(1-lock_search)} {2n - 1.9n*lock_search} 70p 70p 2.43n 5n)
rref ref_src ref_in 100
vfb fb_src 0 pulse(0 {vdd*(1-lock_search)} {2n+skew} 70p 70p 2.43n 5n)
rfb fb_src fb_in 100
xref_drive vdd 0 ref_in line_in ref_div ref_buffer
xfb_drive vdd 0 fb_in line_n8 fb_div ref_buffer
cref_div ref_div 0 3f
cfb_div fb_div 0 3f
xstage_in vdd 0 line_in line_n1 vbn vbp band0 band1 band2 band3 delay_stage
xstage_n8 vdd 0 line_n8 stage_n8_out vbn vbp band0 band1 band2 band3 delay_stage
vss vss 0 0
cline_in line_in 0 1f
cline_n8 line_n8 0 1f

* line stages for the lock point
* The line delay is taken as eight times that of xstage_n1, which is driven by a stage and loaded
* as a line node is, by a stage and a tap buffer input.
xstage_n1 vdd 0 line_n1 line_n2 vbn vbp band0 band1 band2 band3 delay_stage
xstage_n2 vdd 0 line_n2 line_n3 vbn vbp band0 band1 band2 band3 delay_stage
xa1p m1 line_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa1n m1 line_n1 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xa2p m2 line_n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa2n m2 line_n2 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cline_n1 line_n1 0 1f
cline_n2 line_n2 0 1f
cm1 m1 0 1f
cm2 m2 0 1f
vband0 band0 0 {vdd*(band_code - 2*floor(band_code/2))}
vband1 band1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vband2 band2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vband3 band3 0 {vdd*floor(band_code/8)}

* tap buffers t0 and t8, copies of those in delay_line
xa0p m0 line_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa0n m0 line_in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb0p t0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xb0n t0 m0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa8p m8 line_n8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa8n m8 line_n8 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb8p t8 m8 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xb8n t8 m8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cm0 m0 0 1f
cm8 m8 0 1f

* tap loads as in guisca_analog: line wire, detector, sampler clock buffer, fill buffer, pfd
ct0 t0 0 13f
ct8 t8 0 13f
xdet0 vdd 0 t0 0 p0 transition_detector
xdet8 vdd 0 t8 vdd p8 transition_detector
cp0 p0 0 1f
cp8 p8 0 4f
xsample0 t0 0 0 vdd vdd sample0 sky130_fd_sc_hd__clkbuf_1
xsample8 t8 0 0 vdd vdd sample8 sky130_fd_sc_hd__clkbuf_1
csample0 sample0 0 5f
csample8 sample8 0 5f
xfill0 t0 0 0 vdd vdd fill0 sky130_fd_sc_hd__clkbuf_1
xfill8 t8 0 0 vdd vdd fill8 sky130_fd_sc_hd__clkbuf_1
cfill0 fill0 0 1f
cfill8 fill8 0 1f

* hold high through the operating point, released on the first edge at 2 ns
* It stays high while the lock point is found, which keeps the pump still and the runs short.
vhold hold_src 0 pwl(0 {vdd} 1n {vdd} 1.1n {vdd*lock_search})
rhold hold_src hold 2k
xpfd vdd 0 t0 t8 hold up upb dn dnb pfd
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f

* pump and its references
* vctrl is held at the lock point by a stiff source, whose current is the pump's net charge.
* vicp reads the up reference current, which the up source copies one to one, so it gives
* the ideal slope of net charge against skew.
xbias vdd 0 nbias pbias bias
cpbias pbias 0 2f
xline_bias vdd 0 vctrl vfast vbn vbp icp_n icp_line line_bias
vicp icp_p icp_line 0
xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump
xfilter vdd 0 vctrl 0 vfast 0 loop_filter
vlock vctrl 0 {vlock}
cvfast vfast 0 20f
cvbn vbn 0 80f
cvbp vbp 0 80f

.options method=trap
* The default charge tolerance leaves about 0.1 fC a cycle of integration error in the switch
* charges, which is 2 ps here.
.options chgtol=1e-18
.control
set num_threads=1

* results live in the constant plot, so they are made before the first analysis
let period = 5e-9
let cycles = 2
let start = 14.5e-9
let stop = start + cycles*period
let tstop = stop + 0.5e-9
let step = 5e-12
let vdd_v = 0
let half = 0
let vfast_v = 0
let icp = 0
let icp_now = 0
let ideal_slope = 0
let skew_now = 0
let charge = 0
let node_skew = 0
let charge_a = 0
let skew_a = 0
let charge_first = 0
let skew_first = 0
let edge_at = 0
let skew_s = 0
let middle = 0
let slope = 0
let zero = 0
let target = 0
let found = 0
let pass = 0
let runs = 0
let first_half = 0
let second_half = 0
let drift = 0
let late_limit = period + 100e-12
let line_step = 100e-12
let search_stop = 4.1e-9
let secant_stop = 4.5e-9
let run_stop = search_stop
let gain_guess = -8e-9
let lock_tolerance = 20e-12
let code = 0
let steps = 0
let bit = 8
let lock_band = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let delay_fast = 0
let v_now = 0
let v_last = 0
let v_prev = 0
let d_now = 0
let d_last = 0
let d_prev = 0
let line_runs = 0
let converged = 0
let failed = 0
let vlock_v = 0

op
let vdd_v = v(vdd)
let half = vdd_v/2
let vfast_v = v(vfast)
destroy all

* lock point
* The band search halves the code from bit 3 down as the logic does, and keeps a band whose line
* at vfast is at most 100 ps longer than a period, as in the line bench. Secant steps on vctrl
* then bring the kept band's line within a few ps of one period, starting from a typical line
* gain; band 0, kept without a visit, is first measured at vfast.
* Each run reads the rising edge after the first fall, from line_n1 to line_n2, and measures an
* edge only once it is known to be there. The window closes one stage past the limit after the
* latest line_n1 edge of a band within the limit, so a band whose line_n1 edge comes later than
* that is slower than the limit already and is not kept.
* The runs use a looser charge tolerance, which reads a stage within 1 ps of the bench's own at a
* third of the time points.
option chgtol=1e-16
let code = bit
let v_now = vfast_v
while failed = 0 and converged = 0
  let level0 = vdd_v*(code - 2*floor(code/2))
  let level1 = vdd_v*(floor(code/2) - 2*floor(code/4))
  let level2 = vdd_v*(floor(code/4) - 2*floor(code/8))
  let level3 = vdd_v*floor(code/8)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vlock dc = $&v_now
  tran 10p $&run_stop 0 $&line_step
  let line_runs = line_runs + 1
  let tr_in = 0
  meas tran tr_in when v(line_in)=$&half rise=1
  let d_now = 0
  if tr_in > 0
    let n1_high = 0
    meas tran n1_high max v(line_n1) from=$&tr_in to=$&run_stop
    if n1_high > half
      let tr1 = 0
      meas tran tr1 when v(line_n1)=$&half rise=1 td=$&tr_in
      let n2_low = vdd_v
      let n2_high = 0
      meas tran n2_low find v(line_n2) at=$&tr1
      meas tran n2_high max v(line_n2) from=$&tr1 to=$&run_stop
      if n2_low < half and n2_high > half
        let tr2 = 0
        meas tran tr2 when v(line_n2)=$&half rise=1 td=$&tr1
        let d_now = 8*(tr2 - tr1)
      end
    end
  else
    echo "offset bench failed: no line_in edge in band $&code at vctrl $&v_now V"
    let failed = 1
  end
  destroy all

  * band search
  if bit >= 1 and failed = 0
    if d_now > 0 and d_now <= late_limit
      let lock_band = code
      let delay_fast = d_now
    end
    let bit = floor(bit/2)
    let code = lock_band + bit
    if bit < 1
      let run_stop = secant_stop
      let v_last = vfast_v
      let d_last = delay_fast
      if delay_fast > 0
        let v_now = vfast_v + (period - delay_fast)/gain_guess
        if v_now - vfast_v > 0.1
          let v_now = vfast_v + 0.1
        end
        if v_now - vfast_v < -0.1
          let v_now = vfast_v - 0.1
        end
      end
    end
    continue
  end

  * secant
  if failed = 0
    if d_now = 0
      echo "offset bench failed: no line_n2 edge by $&run_stop s in band $&code at vctrl $&v_now V"
      let failed = 1
    end
  end
  if failed = 0
    let v_prev = v_last
    let d_prev = d_last
    let v_last = v_now
    let d_last = d_now
    let steps = steps + 1
    if d_prev = 0
      let v_now = v_last + (period - d_last)/gain_guess
    else
      if d_last = d_prev
        echo "offset bench failed: the line does not change with vctrl near $&v_last V"
        let failed = 1
      else
        let v_now = v_last + (period - d_last)*(v_last - v_prev)/(d_last - d_prev)
      end
    end
    if v_now - v_last > 0.1
      let v_now = v_last + 0.1
    end
    if v_now - v_last < -0.1
      let v_now = v_last - 0.1
    end
    if abs(d_last - period) < lock_tolerance and d_prev > 0
      let converged = 1
    end
    if converged = 0 and steps >= 6
      echo "offset bench failed: the line is not within $&lock_tolerance s of one period after $&steps secant steps"
      let failed = 1
    end
  end
end
let vlock_v = v_now
echo "vfast_v = $&vfast_v"
echo "line_runs = $&line_runs"
if failed = 0
  echo "lock_band = $&lock_band"
  echo "vlock_v = $&vlock_v"
end
option chgtol=1e-18
alterparam vlock = $&vlock_v
alterparam band_code = $&lock_band
alterparam lock_search = 0

* skew search
* Each run integrates the current into vctrl over two cycles, after two compared ones, and
* reads the skew at the line nodes on the first edge pair of that span. The first run is at
* zero skew; each next run lies 5 ps past the estimated zero, on the far side from the run
* before, until two runs in a row bracket zero net charge.
let pass = 0
while pass < 7 and failed = 0
  let skew_s = skew_now*1e-12
  alterparam skew = $&skew_s
  reset
  tran 1p $&tstop 0 $&step
  let runs = runs + 1
  let q_total = 1
  let q_first = 1
  let ref_edge = 0
  let fb_edge = 0
  let edge_at = start
  let middle = start + cycles*period/2
  let icp_run = 0
  meas tran q_total integ i(vlock) from=$&start to=$&stop
  meas tran icp_run avg i(vicp) from=$&start to=$&stop
  meas tran q_first integ i(vlock) from=$&start to=$&middle
  meas tran ref_edge when v(line_in)=$&half rise=1 td=$&edge_at
  meas tran fb_edge when v(line_n8)=$&half rise=1 td=$&edge_at
  if q_total = 1 or q_first = 1 or ref_edge = 0 or fb_edge = 0 or icp_run = 0
    echo "offset bench failed: a charge or edge measure failed in run $&runs"
    break
  end
  let charge = q_total/cycles*1e15
  let first_half = q_first/(cycles/2)*1e15
  let second_half = (q_total - q_first)/(cycles/2)*1e15
  if abs(first_half - second_half) > drift
    let drift = abs(first_half - second_half)
  end
  let node_skew = (fb_edge - ref_edge)*1e12
  let icp_now = icp_run
  destroy all
  echo "run $&runs: source skew $&skew_now ps, skew $&node_skew ps, net charge $&charge fC a cycle"

  if pass = 0
    let icp = icp_now
    let charge_first = charge
    let skew_first = node_skew
    let ideal_slope = icp*1e3
    let target = node_skew - charge/ideal_slope
  else
    let slope = (charge - charge_a)/(node_skew - skew_a)
    if slope <= 0
      echo "offset bench failed: net charge does not rise with skew"
      break
    end
    let zero = skew_a - charge_a/slope
    if charge_a*charge <= 0
      let found = 1
      break
    end
    let target = zero
  end
  let skew_a = node_skew
  let charge_a = charge

  * next source skew, from the offset between source and line nodes in this run
  if charge_a > 0
    let skew_now = skew_now + target - node_skew - 5
  else
    let skew_now = skew_now + target - node_skew + 5
  end
  let pass = pass + 1
end

* figures
if failed = 0
  let charge_zero_fc = charge_first - slope*skew_first
  let slope_ratio = slope/ideal_slope
  let icp_ua = icp*1e6
  echo "icp_ua = $&icp_ua"
  echo "net_charge_zero_skew_fc = $&charge_zero_fc"
  echo "slope_fc_per_ps = $&slope"
  echo "slope_ratio = $&slope_ratio"
  echo "settle_drift_fc = $&drift"
  echo "runs = $&runs"
  if found = 0
    echo "offset bench failed: no two runs in a row bracket zero net charge"
  else
    if slope_ratio < 0.5
      echo "offset bench failed: slope at the zero is under half the pump current (dead zone)"
    else
      let static_phase_ps = zero
      echo "static_phase_ps = $&static_phase_ps"
    end
  end
end
.endc
.end
