enable retiming against the tap edges
.param period=5n
.param stage=0.625n
.param duty=0.45
.param edge=70p

vdd vdd 0 {vdd}
vdd_retime vdd_retime 0 {vdd}
vhalf half 0 {vdd/2}

* taps of a locked line, first reference edge at 1 ns
vt1 t1_src 0 pulse(0 {vdd} {1n+1*stage} {edge} {edge} {duty*period-edge} {period})
vt2 t2_src 0 pulse(0 {vdd} {1n+2*stage} {edge} {edge} {duty*period-edge} {period})
vt3 t3_src 0 pulse(0 {vdd} {1n+3*stage} {edge} {edge} {duty*period-edge} {period})
vt4 t4_src 0 pulse(0 {vdd} {1n+4*stage} {edge} {edge} {duty*period-edge} {period})
vt5 t5_src 0 pulse(0 {vdd} {1n+5*stage} {edge} {edge} {duty*period-edge} {period})
vt6 t6_src 0 pulse(0 {vdd} {1n+6*stage} {edge} {edge} {duty*period-edge} {period})
vt7 t7_src 0 pulse(0 {vdd} {1n+7*stage} {edge} {edge} {duty*period-edge} {period})
vt8 t8_src 0 pulse(0 {vdd} {1n+8*stage} {edge} {edge} {duty*period-edge} {period})
rt1 t1_src t1 300
rt2 t2_src t2 300
rt3 t3_src t3 300
rt4 t4_src t4 300
rt5 t5_src t5 300
rt6 t6_src t6 300
rt7 t7_src t7 300
rt8 t8_src t8 300

* enables from the logic, 2 ns after the reference edges at 6 and 16 ns
ven en_src 0 pulse(0 {vdd} 8n 100p 100p {10n-100p} 20n)
ren1 en_src en_in1 1k
ren2 en_src en_in2 1k
ren3 en_src en_in3 1k
ren4 en_src en_in4 1k
ren5 en_src en_in5 1k
ren6 en_src en_in6 1k
ren7 en_src en_in7 1k
ren8 en_src en_in8 1k

xdut vdd_retime 0 t2 t6 en_in1 en_in2 en_in3 en_in4 en_in5 en_in6 en_in7 en_in8
+ en1 en2 en3 en4 en5 en6 en7 en8 enable_retime

* transition detectors on the taps
xdet1 vdd 0 t1 en1 pulse1 transition_detector
xdet2 vdd 0 t2 en2 pulse2 transition_detector
xdet3 vdd 0 t3 en3 pulse3 transition_detector
xdet4 vdd 0 t4 en4 pulse4 transition_detector
xdet5 vdd 0 t5 en5 pulse5 transition_detector
xdet6 vdd 0 t6 en6 pulse6 transition_detector
xdet7 vdd 0 t7 en7 pulse7 transition_detector
xdet8 vdd 0 t8 en8 pulse8 transition_detector

.control
set num_threads=1
option method=trap
tran 10p 30n
let vh = v(half)[0]
let clear_min = 10
foreach k 1 2 3 4 5 6 7 8
  meas tran en_rise when v(en$k)=$&vh rise=1 td=8n
  meas tran en_fall when v(en$k)=$&vh fall=1 td=18n
  meas tran tap_edge when v(t$k)=$&vh rise=1
  let rise_after = (en_rise - tap_edge)/5e-9
  let rise_after = (rise_after - floor(rise_after))*5
  let fall_after = (en_fall - tap_edge)/5e-9
  let fall_after = (fall_after - floor(fall_after))*5
  echo "retime_rise_after_tap_ns_$k = $&rise_after"
  echo "retime_fall_after_tap_ns_$k = $&fall_after"
  foreach after rise_after fall_after
    let clear = $after
    if clear gt 2.5
      let clear = 5 - clear
    end
    if clear lt clear_min
      let clear_min = clear
    end
  end
end
echo "retime_clear_min_ns = $&clear_min"
meas tran supply avg i(vdd_retime) from=6n to=26n
let power = -supply*2*vh*1e6
echo "retime_power_uw = $&power"
.endc
.end
