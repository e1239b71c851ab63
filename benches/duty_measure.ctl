* taps of the third edge, then the next t0 and t1
let e0 = 0
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let e5 = 0
let e6 = 0
let e7 = 0
let e8 = 0
let n0 = 0
let n1 = 0
meas tran e0 when v(t0)=$&half rise=3
meas tran e1 when v(t1)=$&half rise=3
meas tran e2 when v(t2)=$&half rise=3
meas tran e3 when v(t3)=$&half rise=3
meas tran e4 when v(t4)=$&half rise=3
meas tran e5 when v(t5)=$&half rise=3
meas tran e6 when v(t6)=$&half rise=3
meas tran e7 when v(t7)=$&half rise=3
meas tran e8 when v(t8)=$&half rise=3
meas tran n0 when v(t0)=$&half rise=4
meas tran n1 when v(t1)=$&half rise=4
let gap[0] = e1 - e0
let gap[1] = e2 - e1
let gap[2] = e3 - e2
let gap[3] = e4 - e3
let gap[4] = e5 - e4
let gap[5] = e6 - e5
let gap[6] = e7 - e6
let gap[7] = e8 - e7
let gap[8] = n1 - e8
let long_ps = (e8 - n0)*1e12
if e0 <= 0 or vecmin(gap) <= 0 or n0 <= e0
  let valid = 0
end

* Four output cycles, one reference period, from 0.3 periods after the third t0 edge, so
* that no edge of the second wavefront, which is still a few ps short, is among them.
let start = e0 + 0.3*period
let r1 = 0
let r2 = 0
let r3 = 0
let r4 = 0
let r5 = 0
let f1 = 0
let f2 = 0
let f3 = 0
let f4 = 0
meas tran r1 when v(clk_out)=$&half rise=1 td=$&start
meas tran r2 when v(clk_out)=$&half rise=2 td=$&start
meas tran r3 when v(clk_out)=$&half rise=3 td=$&start
meas tran r4 when v(clk_out)=$&half rise=4 td=$&start
meas tran r5 when v(clk_out)=$&half rise=5 td=$&start
meas tran f1 when v(clk_out)=$&half fall=1 td=$&r1
meas tran f2 when v(clk_out)=$&half fall=1 td=$&r2
meas tran f3 when v(clk_out)=$&half fall=1 td=$&r3
meas tran f4 when v(clk_out)=$&half fall=1 td=$&r4
let high[0] = f1 - r1
let high[1] = f2 - r2
let high[2] = f3 - r3
let high[3] = f4 - r4
let cycle[0] = r2 - r1
let cycle[1] = r3 - r2
let cycle[2] = r4 - r3
let cycle[3] = r5 - r4
if r1 <= start or vecmin(high) <= 0 or vecmin(cycle - high) <= 0
  let valid = 0
end
* a lost or extra toggle makes a cycle half or twice a quarter period
if vecmin(cycle) < 0.125*period or vecmax(cycle) > 0.375*period
  let valid = 0
end
if valid = 1
  let duty = 100*high/cycle
else
  let duty = 0*duty
end

* worst cycle of this state, then the worse state so far
let worst = duty[0]
let k = 1
while k < 4
  if abs(duty[k] - 50) > abs(worst - 50)
    let worst = duty[k]
  end
  let k = k + 1
end
if state = 0 or abs(worst - 50) > abs(duty_pct - 50)
  let duty_pct = worst
end
if state = 0
  let long0_ps = long_ps
  let duty0 = worst
else
  let long1_ps = long_ps
  let duty1 = worst
end

* lowest and highest cycle of either state, judged apart under mismatch
let lowest = vecmin(duty)
let highest = vecmax(duty)
if state = 0
  let duty_low_pct = lowest
  let duty_high_pct = highest
else
  if lowest < duty_low_pct
    let duty_low_pct = lowest
  end
  if highest > duty_high_pct
    let duty_high_pct = highest
  end
end

* per-state detail
set sv = "$&state"
let k = 0
while k < 9
  let level = gap[k]*1e12
  set kv = "$&k"
  echo "state{$sv}_gap{$kv}_ps = $&level"
  let k = k + 1
end
let k = 0
while k < 4
  let level = high[k]*1e12
  set kv = "$&k"
  echo "state{$sv}_high{$kv}_ps = $&level"
  let level = duty[k]
  echo "state{$sv}_duty{$kv}_pct = $&level"
  let k = k + 1
end
let level = (r5 - r1)*1e12
echo "state{$sv}_window_ps = $&level"

* figures, once both states have run
if state = 1
  echo "line_long_state0_ps = $&long0_ps"
  echo "line_long_state1_ps = $&long1_ps"
  echo "duty_state0_pct = $&duty0"
  echo "duty_state1_pct = $&duty1"
  if done = 1 and valid = 1 and abs(long0_ps - 30) < 1e12*accept and abs(long1_ps - 30) < 1e12*accept
    echo "duty_pct = $&duty_pct"
    echo "duty_low_pct = $&duty_low_pct"
    echo "duty_high_pct = $&duty_high_pct"
  else
    echo "no duty cycle: the line was not within a few ps of 30 ps long, or an edge was missing"
  end
end
