pump window: match, idle dummy offset and trim settling of one pump from vlo to vhi

vdd vdd 0 {vdd}
vline vline 0 {vdd}
xbias vdd 0 nbias pbias bias
xpbias_load vdd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnbias_load vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump on its own line_bias, vctrl from the bench
* The switch states are set by parameters. In the settling runs each gate also gets the
* reset overlap pulse, both switches on for 0.5 ns every 5 ns.
.param up_on=0 dn_on=0 pulses=0
vsweep sweep 0 0.7
vstep sweep stepped pwl(0 0 20n 0 20.02n 10m)
vmeter stepped vctrl 0
xline vline 0 vctrl fast vbn vbp icp_n_line icp_p line_bias
vsense icp_n_line icp_n 0
vup up_level 0 {vdd*up_on}
vupb upb_level 0 {vdd*(1-up_on)}
vdn dn_level 0 {vdd*dn_on}
vdnb dnb_level 0 {vdd*(1-dn_on)}
vup_pulse up_src up_level pulse(0 {vdd*pulses} 5n 80p 80p 0.42n 5n)
vupb_pulse upb_src upb_level pulse(0 {-vdd*pulses} 5n 80p 80p 0.42n 5n)
vdn_pulse dn_src dn_level pulse(0 {vdd*pulses} 5n 80p 80p 0.42n 5n)
vdnb_pulse dnb_src dnb_level pulse(0 {-vdd*pulses} 5n 80p 80p 0.42n 5n)
rup up_src up 2k
rupb upb_src upb 2k
rdn dn_src dn 2k
rdnb dnb_src dnb 2k
xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump

* line_bias loads: hold switch on vfast, eight stages on vbn and vbp
cfast fast 0 20f
cvbn vbn 0 100f
cvbp vbp 0 100f

.options method=trap
.control
set num_threads=1

* results live in the constant plot, so they are made before the first analysis
let vfast_v = 0
let vhi_v = 0
let vlo_v = 0
let floor = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let converter_off = 0
let window_bad = 0
let match_max = 0
let offset_max = 0
let at = 0
let value_a = 0
let value_b = 0
let settle_worst = 0
let settle_failed = 0
let point = 0
let final = 0
let settled = 0
let cycle = 0
let from = 0
let to = 0

* control window
* vlo is the highest vctrl at which the converter adds under 1% to the pump reference current at
* 0 V, found by halving; vhi lies 0.1 V over vfast.
op
let vfast_v = v(fast)
let vhi_v = vfast_v + 0.1
alter vsweep dc = 0
op
let floor = abs(i(vsense))
alter vsweep dc = $&vfast_v
op
if abs(abs(i(vsense)) - floor) <= 0.01 * floor
  let converter_off = 1
end
let high = vfast_v
while step < 12
  let middle = (low + high) / 2
  alter vsweep dc = $&middle
  op
  if abs(abs(i(vsense)) - floor) > 0.01 * floor
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let vlo_v = low
echo "vfast_v = $&vfast_v"
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"

* up, down and idle sweeps
alterparam up_on=1
reset
dc vsweep 0.3 1.0 0.02
let iup = -i(vmeter) * 1e6
set plot_up = $curplot
alterparam up_on=0
alterparam dn_on=1
reset
dc vsweep 0.3 1.0 0.02
let idn = i(vmeter) * 1e6
set plot_down = $curplot
alterparam dn_on=0
reset
dc vsweep 0.3 1.0 0.02
let vc = v(sweep)
let iup = {$plot_up}.iup
let idn = {$plot_down}.idn
let mismatch = 100 * (iup - idn) / ((iup + idn) / 2)
let offset_idle = (v(xpump.dummy) - v(sweep)) * 1e3

* worst match and idle offset from vlo to vhi, the sweep points inside and both ends interpolated
if vlo_v < vc[0] or vhi_v > vc[length(vc) - 1]
  let window_bad = 1
end
let k = 0
while k < length(vc)
  if vc[k] >= vlo_v and vc[k] <= vhi_v
    if abs(mismatch[k]) > match_max
      let match_max = abs(mismatch[k])
    end
    if abs(offset_idle[k]) > offset_max
      let offset_max = abs(offset_idle[k])
    end
  end
  if k < length(vc) - 1
    let value_a = vc[k]
    let value_b = vc[k + 1]
    foreach edge vlo_v vhi_v
      let at = $edge
      if at >= value_a and at < value_b
        let weight = (at - value_a) / (value_b - value_a)
        let between = abs(mismatch[k] + weight * (mismatch[k + 1] - mismatch[k]))
        if between > match_max
          let match_max = between
        end
        let between = abs(offset_idle[k] + weight * (offset_idle[k + 1] - offset_idle[k]))
        if between > offset_max
          let offset_max = between
        end
      end
    end
  end
  let k = k + 1
end
if converter_off = 1
  echo "pump window bench failed: the converter adds nothing at vfast, so vlo is not found"
else
  if window_bad = 1
    echo "pump window bench failed: the window from vlo to vhi runs past the sweep"
  else
    let pump_match_max_pct = match_max
    let dummy_offset_max_mv = offset_max
    echo "pump_match_max_pct = $&pump_match_max_pct"
    echo "dummy_offset_max_mv = $&dummy_offset_max_mv"
  end
end

* trim settling
* A 10 mV step of vctrl at 20 ns, 20 mV over vlo, mid-window and 20 mV under vhi, with the
* overlap pulses running. Cycle n is the net charge into vctrl from 20 + 5n ns to 25 + 5n ns, so
* cycle 0 carries the step's own charge onto the node and is left out. A point settles at the
* first cycle after which every cycle lies within 0.05 fC of the mean of the last two, and the
* last two must agree within 0.02 fC, so a record still drifting fails.
alterparam pulses=1
reset
foreach place 0 1 2
  let point = vlo_v + 0.02 + $place * (vhi_v - vlo_v - 0.04) / 2
  alter vsweep dc = $&point
  tran 5p 100n
  let charges = vector(15)
  let cycle = 0
  while cycle < 15
    let from = 20e-9 + 5e-9 * cycle
    let to = from + 5e-9
    meas tran charge integ i(vmeter) from=$&from to=$&to
    let charges[cycle] = charge * 1e15
    let cycle = cycle + 1
  end
  let final = (charges[13] + charges[14]) / 2
  let settled = 14
  let cycle = 13
  while cycle >= 1
    if abs(charges[cycle] - final) <= 0.05
      let settled = cycle
    else
      break
    end
    let cycle = cycle - 1
  end
  echo "trim settling at vctrl $&point V: net charge a cycle after the step (fC) $&charges"
  if abs(charges[13] - charges[14]) > 0.02
    let settle_failed = 1
  end
  if settled > settle_worst
    let settle_worst = settled
  end
  destroy all
end
if settle_failed = 1
  echo "pump window bench failed: the net charge a cycle still drifts at the end of a settling record"
else
  let trim_settle_cycles = settle_worst
  echo "trim_settle_cycles = $&trim_settle_cycles"
end
.endc
.end
