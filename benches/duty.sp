duty bench: 800 MHz from the delay line through detectors, edge combiner and clock buffer, line 30 ps long
.include $ROOT/circuits/delay_line.sp
.param period=5n edge=60p ref_duty=0.45 tpl_state=0

vdd vdd 0 {vdd}

* reference through a real source impedance
vref ref_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {ref_duty*period-edge} {period})
rref ref_src ref_in 100
xref vdd 0 ref_in ref_line ref_div ref_buffer
xdiv vdd 0 ref_div clk_logic tspc_div2

* line bias with the pump's reference diodes, vctrl forced
xlbias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias
xpump_p icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74
xpump_n icp_n icp_n 0 0 sky130_fd_pr__nfet_01v8 w=60 l=3 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48
xfilter vdd 0 vctrl hold vfast b3 loop_filter
vhold hold 0 0
vset vctrl 0 0.75

* band code
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

xline vdd 0 ref_line t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3 delay_line

* x4 enables
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 {vdd}
ven7 en7 0 {vdd}
ven8 en8 0 {vdd}

* multiplier as in guisca_analog
xdet0 vdd 0 t0 0 p0 transition_detector
xdet1 vdd 0 t1 en1 p1 transition_detector
xdet2 vdd 0 t2 en2 p2 transition_detector
xdet3 vdd 0 t3 en3 p3 transition_detector
xdet4 vdd 0 t4 en4 p4 transition_detector
xdet5 vdd 0 t5 en5 p5 transition_detector
xdet6 vdd 0 t6 en6 p6 transition_detector
xdet7 vdd 0 t7 en7 p7 transition_detector
xdet8 vdd 0 t8 en8 p8 transition_detector
xcomb vdd 0 p1 p2 p3 p4 p5 p6 p7 p8 toggle edge_combiner
xclkbuf vdd 0 toggle clk_out clock_buffer
cload clk_out 0 200f

* Every tap of guisca_analog drives two clkbuf_1 inputs and a copy of the pfd's input pair
* besides its detector (pfd, phase sampler, enable_retime and fill buffers), and an input does
* not see what its block's output drives, so two clkbuf_1 with a flop clock's load and the pair
* stand in for those blocks.
xua0 t0 0 0 vdd vdd ua0 sky130_fd_sc_hd__clkbuf_1
xub0 t0 0 0 vdd vdd ub0 sky130_fd_sc_hd__clkbuf_1
xua1 t1 0 0 vdd vdd ua1 sky130_fd_sc_hd__clkbuf_1
xub1 t1 0 0 vdd vdd ub1 sky130_fd_sc_hd__clkbuf_1
xua2 t2 0 0 vdd vdd ua2 sky130_fd_sc_hd__clkbuf_1
xub2 t2 0 0 vdd vdd ub2 sky130_fd_sc_hd__clkbuf_1
xua3 t3 0 0 vdd vdd ua3 sky130_fd_sc_hd__clkbuf_1
xub3 t3 0 0 vdd vdd ub3 sky130_fd_sc_hd__clkbuf_1
xua4 t4 0 0 vdd vdd ua4 sky130_fd_sc_hd__clkbuf_1
xub4 t4 0 0 vdd vdd ub4 sky130_fd_sc_hd__clkbuf_1
xua5 t5 0 0 vdd vdd ua5 sky130_fd_sc_hd__clkbuf_1
xub5 t5 0 0 vdd vdd ub5 sky130_fd_sc_hd__clkbuf_1
xua6 t6 0 0 vdd vdd ua6 sky130_fd_sc_hd__clkbuf_1
xub6 t6 0 0 vdd vdd ub6 sky130_fd_sc_hd__clkbuf_1
xua7 t7 0 0 vdd vdd ua7 sky130_fd_sc_hd__clkbuf_1
xub7 t7 0 0 vdd vdd ub7 sky130_fd_sc_hd__clkbuf_1
xua8 t8 0 0 vdd vdd ua8 sky130_fd_sc_hd__clkbuf_1
xub8 t8 0 0 vdd vdd ub8 sky130_fd_sc_hd__clkbuf_1
cua0 ua0 0 5f
cub0 ub0 0 5f
cua1 ua1 0 5f
cub1 ub1 0 5f
cua2 ua2 0 5f
cub2 ub2 0 5f
cua3 ua3 0 5f
cub3 ub3 0 5f
cua4 ua4 0 5f
cub4 ub4 0 5f
cua5 ua5 0 5f
cub5 ub5 0 5f
cua6 ua6 0 5f
cub6 ub6 0 5f
cua7 ua7 0 5f
cub7 ub7 0 5f
cua8 ua8 0 5f
cub8 ub8 0 5f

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

* wire loads as in guisca_analog
cw_ref_line ref_line 0 4f
cw_ref_div ref_div 0 3f
cw_clk_logic clk_logic 0 5f
cw_t0 t0 0 8f
cw_t1 t1 0 8f
cw_t2 t2 0 8f
cw_t3 t3 0 8f
cw_t4 t4 0 8f
cw_t5 t5 0 8f
cw_t6 t6 0 8f
cw_t7 t7 0 8f
cw_t8 t8 0 8f
cw_vbn vbn 0 10f
cw_vbp vbp 0 10f
cw_vfast vfast 0 3f
cw_icp_n icp_n 0 3f
cw_icp_p icp_p 0 3f
cw_p0 p0 0 1f
cw_p1 p1 0 4f
cw_p2 p2 0 4f
cw_p3 p3 0 4f
cw_p4 p4 0 4f
cw_p5 p5 0 4f
cw_p6 p6 0 4f
cw_p7 p7 0 4f
cw_p8 p8 0 4f
cw_toggle toggle 0 2f
cw_en1 en1 0 3f
cw_en2 en2 0 3f
cw_en3 en3 0 3f
cw_en4 en4 0 3f
cw_en5 en5 0 3f
cw_en6 en6 0 3f
cw_en7 en7 0 3f
cw_en8 en8 0 3f

.options method=trap klu noinit
* the divider's operating point is slow to find without this
.ic v(xdiv.dyn)={vdd}
* power-up state of the TPL, which has no reset
.ic v(xcomb.x)={tpl_state*vdd}
.control
set num_threads=1
save v(vdd) v(vfast) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(clk_out)

* results live in the constant plot, so they are made before the first analysis
let period = 5e-9
let target = period + 30e-12
let tolerance = 2e-12
let accept = 4e-12
let late_limit = period + 100e-12
let coarse_step = 50e-12
let fine_step = 12.5e-12
let coarse_stop = 11.2e-9
let search_stop = 12.5e-9
let fine_stop = 19.5e-9
let vdd_v = 0
let half = 0
let vfast_v = 0
let band = 0
let bit = 8
let trial = 0
let level = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let delay_fast = 0
let gain = -7.5e-9
let v_last = 0
let d_last = 0
let v_now = 0
let d_now = 0
let runs = 0
let fine = 0
let kind_last = 0
let done = 0
let vctrl_v = 0
let k = 0
let state = 0
let start = 0
let gap = vector(9)
let high = vector(4)
let cycle = vector(4)
let duty = vector(4)
let worst = 0
let long_ps = 0
let long0_ps = 0
let long1_ps = 0
let duty0 = 0
let duty1 = 0
let valid = 1
let duty_pct = 0
let duty_low_pct = 0
let duty_high_pct = 0

op
let vdd_v = v(vdd)
let vfast_v = v(vfast)
let half = vdd_v/2
destroy all

* band search at vfast, halving the code as the logic does; a band is kept while its
* second edge is at most 100 ps longer than a period, as in the line bench
alter vset dc = $&vfast_v
while bit >= 1
  let trial = band + bit
  let level0 = vdd_v*(trial - 2*floor(trial/2))
  let level1 = vdd_v*(floor(trial/2) - 2*floor(trial/4))
  let level2 = vdd_v*(floor(trial/4) - 2*floor(trial/8))
  let level3 = vdd_v*floor(trial/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  tran 1p $&coarse_stop 0 $&coarse_step
  let tr0 = 0
  let tr8 = 0
  meas tran tr0 when v(t0)=$&half rise=2
  meas tran tr8 when v(t8)=$&half rise=2
  if tr0 > 0 and tr8 > tr0 and tr8 - tr0 <= late_limit
    let band = trial
    let delay_fast = tr8 - tr0
  end
  destroy all
  let bit = floor(bit/2)
end
let level0 = vdd_v*(band - 2*floor(band/2))
let level1 = vdd_v*(floor(band/2) - 2*floor(band/4))
let level2 = vdd_v*(floor(band/4) - 2*floor(band/8))
let level3 = vdd_v*floor(band/8)
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
alter vb3 dc = $&level3
if delay_fast = 0
  tran 1p $&coarse_stop 0 $&coarse_step
  let tr0 = 0
  let tr8 = 0
  meas tran tr0 when v(t0)=$&half rise=2
  meas tran tr8 when v(t8)=$&half rise=2
  if tr0 > 0 and tr8 > tr0 and tr8 - tr0 <= late_limit
    let delay_fast = tr8 - tr0
  end
  destroy all
end

* vctrl by secant steps. Moves of over 100 ps run the second edge at the coarse step; then
* the third edge runs at the fine step, so the last run is the measured one. The two kinds
* differ by an offset, and runs close together by little more than integration noise, so
* the gain is only updated between runs of one kind 10 ps or more apart.
let v_last = vfast_v
let d_last = delay_fast
let kind_last = 0
let v_now = v_last + (target - d_last)/gain
while done = 0 and runs < 10 and delay_fast > 0
  if v_now - v_last > 0.1
    let v_now = v_last + 0.1
  end
  if v_now - v_last < -0.1
    let v_now = v_last - 0.1
  end
  if abs(target - d_last) < 100e-12
    let fine = 1
  end
  destroy all
  alter vset dc = $&v_now
  let tr0 = 0
  let tr8 = 0
  let tn0 = 0
  if fine = 0
    tran 1p $&search_stop 0 $&coarse_step
    meas tran tr0 when v(t0)=$&half rise=2
    meas tran tr8 when v(t8)=$&half rise=2
    meas tran tn0 when v(t0)=$&half rise=3
  else
    tran 1p $&fine_stop 0 $&fine_step
    meas tran tr0 when v(t0)=$&half rise=3
    meas tran tr8 when v(t8)=$&half rise=3
    meas tran tn0 when v(t0)=$&half rise=4
  end
  let runs = runs + 1
  if tr0 = 0 or tr8 <= tr0 or tn0 <= tr0
    let runs = 10
  else
    let d_now = tr8 - tn0 + period
    if fine = kind_last and abs(d_now - d_last) > 10e-12 and (d_now - d_last)/(v_now - v_last) < 0
      let gain = (d_now - d_last)/(v_now - v_last)
    end
    let v_last = v_now
    let d_last = d_now
    let kind_last = fine
    if fine = 1 and abs(d_last - target) < tolerance
      let done = 1
    end
    let v_now = v_last + (target - d_last)/gain
  end
end
let vctrl_v = v_last
let level = gain*1e9
echo "band = $&band"
echo "vfast_v = $&vfast_v"
echo "vctrl_v = $&vctrl_v"
echo "line_gain_ns_per_v = $&level"
echo "search_runs = $&runs"

* the last run started from power-up state 0 of the TPL; state 1 is run again
while state < 2 and done = 1
  if state = 1
    alterparam tpl_state=1
    reset
    alter vb0 dc = $&level0
    alter vb1 dc = $&level1
    alter vb2 dc = $&level2
    alter vb3 dc = $&level3
    alter vset dc = $&vctrl_v
    destroy all
    tran 1p $&fine_stop 0 $&fine_step
  end
.include $ROOT/benches/duty_measure.ctl
  let state = state + 1
end

if done = 0
  echo "no duty cycle: the search did not set the line 30 ps long"
end
.endc
.end
