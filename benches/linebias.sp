linebias bench: line_bias alone with the pump's diode loads

vdd vdd 0 {vdd}
vbias_supply vdd vdd_bias 0
xbias vdd_bias 0 vctrl vfast vbn vbp icp_n icp_p line_bias
vctrl vctrl 0 0

* the pump's reference diodes
vup vdd up_top 0
xup icp_p icp_p up_top up_top sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vdn dn_bot 0 0
xdn icp_n icp_n dn_bot dn_bot sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* One copy of the stage pull-up unit, gated by vbp, with its drain held at vbp, so it
* carries exactly the current of one of the two units in line_bias: the line current is twice it.
xprobe_source probe_mid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xprobe_switch probe_drain 0 probe_mid vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
vprobe probe_drain probe_hold 0
eprobe probe_hold 0 vbp 0 1

* A copy of the converter resistor (four units in parallel) read at 0.1 V
vr r_top 0 0.1
xr1 r_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr2 r_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr3 r_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xr4 r_top 0 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

.options method=trap
.control
set num_threads=1
let vdd_v = 0
let vfast_v = 0
let vhi_v = 0
let k = 0
let r_ohm = 0
let i0_ua = 0
let ifast_ua = 0
let ihi_ua = 0
let tuning_ratio = 0
let vturn_on_v = 0
let slope_ua_per_v = 0
let icp_p_lo_ua = 0
let icp_n_lo_ua = 0
let icp_p_fast_ua = 0
let icp_n_fast_ua = 0
let icp_p_hi_ua = 0
let icp_n_hi_ua = 0
let power_bias_mw = 0
let power_with_pump_refs_mw = 0
let power_bias_fast_mw = 0
let power_with_pump_refs_fast_mw = 0
let vf = 0
let t = 0
let temps = vector(3)
let r_at = vector(3)
let vfast_at = vector(3)
let i0_at = vector(3)
let ifast_at = vector(3)

* line current at 0 V, at vfast and over the window, at the corner's temperature
op
let vdd_v = v(vdd)
let vfast_v = v(vfast)
let vhi_v = vfast_v + 0.1
let r_ohm = -0.1/i(vr)
let i0_ua = 2*i(vprobe)*1e6
let icp_p_lo_ua = i(vup)*1e6
let icp_n_lo_ua = i(vdn)*1e6
let power_bias_mw = i(vbias_supply)*vdd_v*1e3
let power_with_pump_refs_mw = (i(vbias_supply) + i(vup))*vdd_v*1e3
destroy all
alter vctrl dc = $&vfast_v
op
let ifast_ua = 2*i(vprobe)*1e6
let icp_p_fast_ua = i(vup)*1e6
let icp_n_fast_ua = i(vdn)*1e6
let power_bias_fast_mw = i(vbias_supply)*vdd_v*1e3
let power_with_pump_refs_fast_mw = (i(vbias_supply) + i(vup))*vdd_v*1e3
destroy all
let tuning_ratio = ifast_ua/i0_ua
let vhi_v = vfast_v + 0.1

dc vctrl 0 $&vhi_v 0.005
let line_ua = 2*i(vprobe)*1e6
let vctrl_v = v(vctrl)
let added_ua = line_ua - line_ua[0]
* turn-on: the first vctrl at which the converter adds 1 uA to the floor
meas dc turn_on when added_ua=1 rise=1
let vturn_on_v = turn_on
let icp_p_hi_ua = i(vup)[length(vctrl_v)-1]*1e6
let icp_n_hi_ua = i(vdn)[length(vctrl_v)-1]*1e6
let ihi_ua = line_ua[length(vctrl_v)-1]
let slope_ua_per_v = (line_ua[length(vctrl_v)-1] - line_ua[length(vctrl_v)-21])/(vctrl_v[length(vctrl_v)-1] - vctrl_v[length(vctrl_v)-21])
print vctrl_v line_ua
destroy all
print r_ohm i0_ua ifast_ua ihi_ua tuning_ratio vfast_v vhi_v vturn_on_v slope_ua_per_v
print icp_p_lo_ua icp_n_lo_ua icp_p_fast_ua icp_n_fast_ua icp_p_hi_ua icp_n_hi_ua
print power_bias_mw power_bias_fast_mw power_with_pump_refs_mw power_with_pump_refs_fast_mw

* the resistor and the window at both ends of the temperature range
let temps[0] = -40
let temps[1] = 125
let k = 0
while k < 2
  let t = temps[k]
  option temp = $&t
  alter vctrl dc = 0
  op
  let r_at[k] = -0.1/i(vr)
  let i0_at[k] = 2*i(vprobe)*1e6
  let vfast_at[k] = v(vfast)
  let vf = v(vfast)
  destroy all
  alter vctrl dc = $&vf
  op
  let ifast_at[k] = 2*i(vprobe)*1e6
  destroy all
  let k = k + 1
end
let r_ohm_m40 = r_at[0]
let r_ohm_125 = r_at[1]
let i0_m40_ua = i0_at[0]
let i0_125_ua = i0_at[1]
let ifast_m40_ua = ifast_at[0]
let ifast_125_ua = ifast_at[1]
let vfast_m40_v = vfast_at[0]
let vfast_125_v = vfast_at[1]
print r_ohm_m40 r_ohm_125 i0_m40_ua i0_125_ua ifast_m40_ua ifast_125_ua vfast_m40_v vfast_125_v
.endc
.end
