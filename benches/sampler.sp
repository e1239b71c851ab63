phase sampler window, line range and long range
.param period=5n
.param duty=0.45
.param line=5n
.param edge=70p

vdd vdd 0 {vdd}
vdd_sampler vdd_sampler 0 {vdd}
vhalf half 0 {vdd/2}

* taps of the line, shaped like the reference
vt0 t0_src 0 pulse(0 {vdd} 0.5n {edge} {edge} {duty*period-edge} {period})
vt2 t2_src 0 pulse(0 {vdd} {0.5n+2*line/8} {edge} {edge} {duty*period-edge} {period})
vt5 t5_src 0 pulse(0 {vdd} {0.5n+5*line/8} {edge} {edge} {duty*period-edge} {period})
vt7 t7_src 0 pulse(0 {vdd} {0.5n+7*line/8} {edge} {edge} {duty*period-edge} {period})
vt8 t8_src 0 pulse(0 {vdd} {0.5n+line} {edge} {edge} {duty*period-edge} {period})
rt0 t0_src t0 300
rt2 t2_src t2 300
rt5 t5_src t5 300
rt7 t7_src t7 300
rt8 t8_src t8 300

* clk_logic from the divider on the reference
vref ref_src 0 pulse(0 {vdd} 0.5n 50p 50p {duty*period-50p} {period})
rref ref_src ref_div 200
xdiv vdd 0 ref_div div tspc_div2
cdiv div 0 15f

xdut vdd_sampler 0 t0 t2 t5 t7 t8 div early late long phase_sampler

* logic inputs
cearly early 0 5f
clate late 0 5f
clong long 0 5f

.control
set num_threads=1
option method=trap

* early edge of the window
set low = "-300e-12"
set high = "0"
repeat 7
  let mid = ($low + $high)/2
  let line_value = 5e-9 + mid
  alterparam line = $&line_value
  reset
  tran 20p 15n
  meas tran seen find v(early) at=14.9n
  if seen gt 0.9
    set low = "$&mid"
  else
    set high = "$&mid"
  end
end
let window_early = -($low + $high)/2*1e12
echo "window_early_ps = $&window_early"

* late edge of the window
set low = "0"
set high = "300e-12"
repeat 7
  let mid = ($low + $high)/2
  let line_value = 5e-9 + mid
  alterparam line = $&line_value
  reset
  tran 20p 15n
  meas tran seen find v(late) at=14.9n
  if seen gt 0.9
    set high = "$&mid"
  else
    set low = "$&mid"
  end
end
let window_late = ($low + $high)/2*1e12
echo "window_late_ps = $&window_late"

* line delay, in periods, above which long rises
set low = "1.0"
set high = "1.3"
repeat 6
  let mid = ($low + $high)/2
  let line_value = 5e-9*mid
  alterparam line = $&line_value
  reset
  tran 20p 15n
  meas tran seen find v(long) at=14.9n
  if seen gt 0.9
    set high = "$&mid"
  else
    set low = "$&mid"
  end
end
let long_threshold = ($low + $high)/2
echo "long_threshold_periods = $&long_threshold"

* long held from above the threshold through 2.2 periods
* Runs of 23 ns reach the t7 edge that registers the second wavefront's
* decision for lines up to 2.6 periods, away from the first edge's start-up.
set errors = 0
foreach line_periods 1.3 1.45 1.6 1.75 1.9 2.05 2.2
  let line_value = 5e-9*$line_periods
  alterparam line = $&line_value
  reset
  tran 20p 23n
  meas tran seen find v(long) at=22.9n
  let errors = $errors + (seen lt 0.9)
  set errors = "$&errors"
end
echo "long_held_errors = $errors"

* two reference edges between t2 and t7 near 16/7 periods, where long drops back
set low = "2.0"
set high = "2.6"
repeat 6
  let mid = ($low + $high)/2
  let line_value = 5e-9*mid
  alterparam line = $&line_value
  reset
  tran 20p 23n
  meas tran seen find v(long) at=22.9n
  if seen gt 0.9
    set low = "$&mid"
  else
    set high = "$&mid"
  end
end
let long_upper = ($low + $high)/2
echo "long_upper_periods = $&long_upper"

* decisions over the line range at both duty limits
set lines = ( 0.55 0.8 0.96 1.0 1.04 1.1 )
set expect_early = ( 1 1 1 0 0 0 )
set expect_late = ( 0 0 0 0 1 1 )
set errors = 0
foreach duty_value 0.45 0.55
  alterparam duty = $duty_value
  set k = 1
  foreach line_periods $lines
    let line_value = 5e-9*$line_periods
    alterparam line = $&line_value
    reset
    tran 20p 15n
    meas tran seen_early find v(early) at=14.9n
    meas tran seen_late find v(late) at=14.9n
    meas tran seen_long find v(long) at=14.9n
    let wrong = abs((seen_early gt 0.9) - $expect_early[$k]) + abs((seen_late gt 0.9) - $expect_late[$k]) + (seen_long gt 0.9)
    let errors = $errors + wrong
    set errors = "$&errors"
    let next = $k + 1
    set k = "$&next"
  end
end
echo "sampler_range_errors = $errors"

* supply at lock
alterparam duty = 0.45
alterparam line = 5n
reset
tran 20p 15n
meas tran supply avg i(vdd_sampler) from=5n to=15n
let power = -supply*v(vdd)[0]*1e6
echo "sampler_power_uw = $&power"
.endc
.end
