pump
.options method=trap

* supplies
* The pump and the bias run from vdd and line_bias from vline, so that vdd delivers only what
* this group draws (and the up reference current, which line_bias sinks through the pump).
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vline vline 0 {vdd}
vramp vdd_ramp 0 pwl(0 0 100n {vdd})

* bias and its loads
xbias vdd_bias 0 nbias pbias bias
xpbias_load vdd_bias pbias vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vbias_meter vline bias_meter 0
xnbias_load bias_meter nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias start-up from a supply ramp, read in a copy of the nbias reference device
xbias_ramp vdd_ramp 0 nbias_ramp pbias_ramp bias
vramp_meter vdd_ramp ramp_meter 0
xnramp_load ramp_meter nbias_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* static pump on the swept control voltage
* One pump and its own line_bias serve the up, down and both-on sweeps, so that a mismatch sample
* compares the up and down currents of one circuit. The switch states are set by parameters.
.param up_on=1 dn_on=0
vsweep sweep 0 0.7
vmeter sweep vctrl_dc 0
xline_dc vline 0 vctrl_dc fast_dc vbn_dc vbp_dc icp_n_dc icp_p_dc line_bias
vup_dc up_dc_src 0 {vdd*up_on}
vupb_dc upb_dc_src 0 {vdd*(1-up_on)}
vdn_dc dn_dc_src 0 {vdd*dn_on}
vdnb_dc dnb_dc_src 0 {vdd*(1-dn_on)}
rup_dc up_dc_src up_dc 2k
rupb_dc upb_dc_src upb_dc 2k
rdn_dc dn_dc_src dn_dc 2k
rdnb_dc dnb_dc_src dnb_dc 2k
xpump_dc vdd 0 up_dc upb_dc dn_dc dnb_dc vctrl_dc icp_n_dc icp_p_dc nbias charge_pump

* reset overlap pulses, both up and dn on for 0.5 ns every 5 ns, the last three measured
* The flat top is 0.42 ns so that the width at half swing is 0.5 ns with 80 ps edges. Every
* switch gate of every pump has its own 2 kOhm source resistor.
vov_up ov_up 0 pulse(0 {vdd} 10n 80p 80p 0.42n 5n 6)
vov_upb ov_upb 0 pulse({vdd} 0 10n 80p 80p 0.42n 5n 6)
vov_dn ov_dn 0 pulse(0 {vdd} 10n 80p 80p 0.42n 5n 6)
vov_dnb ov_dnb 0 pulse({vdd} 0 10n 80p 80p 0.42n 5n 6)

vctrl_low vctrl_low 0 0.35
xline_low vline 0 vctrl_low fast_low vbn_low vbp_low icp_n_low icp_p_low line_bias
rup_low ov_up up_low 2k
rupb_low ov_upb upb_low 2k
rdn_low ov_dn dn_low 2k
rdnb_low ov_dnb dnb_low 2k
xpump_low vdd 0 up_low upb_low dn_low dnb_low vctrl_low icp_n_low icp_p_low nbias charge_pump

vpump_mid vdd_mid 0 {vdd}
vctrl_mid vctrl_mid 0 0.7
xline_mid vline 0 vctrl_mid fast_mid vbn_mid vbp_mid icp_n_mid line_icp_p_mid line_bias
vref_mid icp_p_mid line_icp_p_mid 0
rup_mid ov_up up_mid 2k
rupb_mid ov_upb upb_mid 2k
rdn_mid ov_dn dn_mid 2k
rdnb_mid ov_dnb dnb_mid 2k
xpump_mid vdd_mid 0 up_mid upb_mid dn_mid dnb_mid vctrl_mid icp_n_mid icp_p_mid nbias charge_pump

vctrl_high vctrl_high 0 1.0
xline_high vline 0 vctrl_high fast_high vbn_high vbp_high icp_n_high icp_p_high line_bias
rup_high ov_up up_high 2k
rupb_high ov_upb upb_high 2k
rdn_high ov_dn dn_high 2k
rdnb_high ov_dnb dnb_high 2k
xpump_high vdd 0 up_high upb_high dn_high dnb_high vctrl_high icp_n_high icp_p_high nbias charge_pump

* dummy buffer following a 10 mV vctrl step at the lock point, at 22.5 ns between two pulses
vctrl_base step_base 0 0.73
vctrl_step vctrl_step step_base pwl(0 0 22.5n 0 22.52n 10m)
xline_step vline 0 vctrl_step fast_step vbn_step vbp_step icp_n_step icp_p_step line_bias
rup_step ov_up up_step 2k
rupb_step ov_upb upb_step 2k
rdn_step ov_dn dn_step 2k
rdnb_step ov_dnb dnb_step 2k
xpump_step vdd 0 up_step upb_step dn_step dnb_step vctrl_step icp_n_step icp_p_step nbias charge_pump

* single 1 ns up pulse, a check of the charge measurement
vone_up one_up_src 0 pulse(0 {vdd} 5n 80p 80p 0.92n 1u)
vone_upb one_upb_src 0 pulse({vdd} 0 5n 80p 80p 0.92n 1u)
rone_up one_up_src one_up 2k
rone_upb one_upb_src one_upb 2k
rone_dn 0 one_dn 2k
rone_dnb vdd one_dnb 2k
vctrl_one vctrl_one 0 0.7
xline_one vline 0 vctrl_one fast_one vbn_one vbp_one icp_n_one icp_p_one line_bias
xpump_one vdd 0 one_up one_upb one_dn one_dnb vctrl_one icp_n_one icp_p_one nbias charge_pump

* loads of the line_bias outputs that the pumps leave open: hold switch on vfast, eight stages
* on vbn and vbp
cfast_dc fast_dc 0 20f
cfast_low fast_low 0 20f
cfast_mid fast_mid 0 20f
cfast_high fast_high 0 20f
cfast_one fast_one 0 20f
cfast_step fast_step 0 20f
cvbn_dc vbn_dc 0 100f
cvbn_low vbn_low 0 100f
cvbn_mid vbn_mid 0 100f
cvbn_high vbn_high 0 100f
cvbn_one vbn_one 0 100f
cvbn_step vbn_step 0 100f
cvbp_dc vbp_dc 0 100f
cvbp_low vbp_low 0 100f
cvbp_mid vbp_mid 0 100f
cvbp_high vbp_high 0 100f
cvbp_one vbp_one 0 100f
cvbp_step vbp_step 0 100f

* loop filter settling onto vfast from 0 V, hold high from 20 ns
* vfast comes from a bench source behind 10 kOhm, which stands in for the line_bias output.
vfast_src fast_src 0 0.9
rfast fast_src fast 10k
vhold hold_src 0 pulse(0 {vdd} 20n 80p 80p 1u 2u)
rhold hold_src hold 2k
xfilter vdd 0 vctrl_filter hold fast 0 loop_filter
cline_load vctrl_filter 0 50f
.ic v(vctrl_filter)=0

* loop filter leakage at both ends of the window, hold low
vfast_leak fast_leak_src 0 0.9
rfast_leak fast_leak_src fast_leak 10k
rhold_leak 0 hold_leak 2k
vleak_low leak_low 0 0.35
xfilter_low vdd 0 leak_low hold_leak fast_leak 0 loop_filter
vleak_high leak_high 0 1.0
xfilter_high vdd 0 leak_high hold_leak fast_leak 0 loop_filter

.control
set num_threads=1

* static figures
op
let supply = v(vdd)
let bias_ua = i(vbias_meter) * 1e6
let bias_supply = -i(vbias)
let idle_mid = -i(vpump_mid)
let ref_mid = i(vref_mid)
let pump_idle_leak_na = i(vctrl_mid) * 1e9
let leak_low = abs(i(vleak_low))
let leak_high = abs(i(vleak_high))
let lf_leak_na = 1e9 * (leak_low + leak_high + abs(leak_low - leak_high)) / 2
echo "bias_ua = $&bias_ua"
echo "pump_idle_leak_na = $&pump_idle_leak_na"
echo "lf_leak_na = $&lf_leak_na"

* up and down currents over the window
dc vsweep 0.35 1.0 0.05
let iup = -i(vmeter) * 1e6
alterparam up_on=0
alterparam dn_on=1
reset
dc vsweep 0.35 1.0 0.05
let idn = i(vmeter) * 1e6
alterparam up_on=1
reset
dc vsweep 0.35 1.0 0.05
let vc = v(sweep)
let iup = dc1.iup
let idn = dc2.idn
let iboth = -i(vmeter) * 1e6
let mismatch = 100 * (iup - idn) / ((iup + idn) / 2)
let mismatch_both = 100 * iboth / ((iup + idn) / 2)
echo "vctrl_v iup_ua idn_ua mismatch_pct both_on_pct"
let k = 0
while k < length(vc)
  let p1 = vc[k]
  let p2 = iup[k]
  let p3 = idn[k]
  let p4 = mismatch[k]
  let p5 = mismatch_both[k]
  echo "$&p1 $&p2 $&p3 $&p4 $&p5"
  let k = k + 1
end
let pump_mismatch_max_pct = vecmax(abs(mismatch))
let pump_both_on_max_pct = vecmax(abs(mismatch_both))
let iup_ua = iup[7]
let idn_ua = idn[7]
echo "pump_mismatch_max_pct = $&pump_mismatch_max_pct"
echo "pump_both_on_max_pct = $&pump_both_on_max_pct"
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"

* power
* cp_power_uw leaves out the steered output current and the up reference current, which line_bias
* sinks through the diode on icp_p. cp_power_total_uw is all that vdd delivers.
let iup_mid = iup[7] * 1e-6
let cp_power_uw = op1.supply * (op1.bias_supply + op1.idle_mid - op1.ref_mid - iup_mid) * 1e6
let cp_power_total_uw = op1.supply * (op1.bias_supply + op1.idle_mid) * 1e6
echo "cp_power_uw = $&cp_power_uw"
echo "cp_power_total_uw = $&cp_power_total_uw"

* switching
tran 5p 40n
meas tran q_low integ i(vctrl_low) from=22.5n to=37.5n
meas tran q_mid integ i(vctrl_mid) from=22.5n to=37.5n
meas tran q_high integ i(vctrl_high) from=22.5n to=37.5n
meas tran q_one integ i(vctrl_one) from=2.5n to=40n
let overlap_low_fc = q_low / 3 * 1e15
let overlap_mid_fc = q_mid / 3 * 1e15
let overlap_high_fc = q_high / 3 * 1e15
let one_pulse_fc = q_one * 1e15
echo "pump_overlap_low_fc = $&overlap_low_fc"
echo "pump_overlap_mid_fc = $&overlap_mid_fc"
echo "pump_overlap_high_fc = $&overlap_high_fc"
echo "pump_one_pulse_fc = $&one_pulse_fc"
let worst = abs(overlap_mid_fc)
if abs(overlap_low_fc) > worst
  let worst = abs(overlap_low_fc)
end
if abs(overlap_high_fc) > worst
  let worst = abs(overlap_high_fc)
end
echo "pump_overlap_charge_fc = $&worst"
let pump_overlap_phase_ps = worst * 1e-15 / 40e-6 * 1e12
echo "pump_overlap_phase_ps = $&pump_overlap_phase_ps"

* dummy buffer
* The settling is read against the offset held before the step, so that it times the following
* alone, and ends at the next pulse, whose switch edges kick dummy by a few mV.
let dummy_error = v(xpump_step.dummy) - v(vctrl_step)
meas tran dummy_offset avg dummy_error from=21.5n to=22.5n
meas tran dummy_low min dummy_error from=15n to=20n
meas tran dummy_high max dummy_error from=15n to=20n
let dummy_offset_mv = dummy_offset * 1e3
let dummy_cycle_max_mv = abs(dummy_low) * 1e3
if abs(dummy_high) > abs(dummy_low)
  let dummy_cycle_max_mv = abs(dummy_high) * 1e3
end
let dummy_follow = abs(dummy_error - dummy_offset)
let dummy_last = -1
meas tran dummy_last when dummy_follow=1e-3 fall=last from=22.5n to=24.9n
meas tran dummy_end max dummy_follow from=24.5n to=24.9n
echo "dummy_offset_mv = $&dummy_offset_mv"
echo "dummy_cycle_max_mv = $&dummy_cycle_max_mv"
if dummy_last < 22.5e-9 or dummy_end > 1e-3
  echo "pump bench failed: dummy does not come within 1 mV of its offset before the next pulse"
else
  let dummy_settle_ns = (dummy_last - 22.5e-9) * 1e9
  echo "dummy_settle_ns = $&dummy_settle_ns"
end

* loop filter settling and bias start-up
tran 0.1n 300n
let lf_settle = -1
meas tran lf_settle trig v(hold) val=0.9 rise=1 targ v(vctrl_filter) val=0.899 cross=last
let lf_settle_ns = lf_settle * 1e9
echo "lf_settle_ns = $&lf_settle_ns"
meas tran bias_start_a find i(vramp_meter) at=290n
let bias_start_ua = bias_start_a * 1e6
echo "bias_start_ua = $&bias_start_ua"
.endc
.end
