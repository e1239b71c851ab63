Guisca output path: transition detectors, edge combiner and clock buffer
* taps rise D/8 apart with the line held 30 ps long (D = T + 30 ps)
.param period=5n pitch={(period+30p)/8} start=1n edge=60p
.param latch_state=0

* supplies, one per block for power
vtap vtap 0 {vdd}
vdet vdet 0 {vdd}
vcomb vcomb 0 {vdd}
vbuf vbuf 0 {vdd}
vscan vscan 0 {vdd}

* tap driver with the two other tap loads
.subckt tap_driver vdd vss source tap
xdrive source vss vss vdd vdd tap sky130_fd_sc_hd__clkbuf_1
xload1 tap vss vss vdd vdd load1 sky130_fd_sc_hd__clkbuf_1
xload2 tap vss vss vdd vdd load2 sky130_fd_sc_hd__clkbuf_1
cload1 load1 vss 3f
cload2 load2 vss 3f
.ends

* tap sources
vs0 s0 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vs1 s1 0 pulse(0 {vdd} {start+1*pitch} {edge} {edge} {period/2-edge} {period})
vs2 s2 0 pulse(0 {vdd} {start+2*pitch} {edge} {edge} {period/2-edge} {period})
vs3 s3 0 pulse(0 {vdd} {start+3*pitch} {edge} {edge} {period/2-edge} {period})
vs4 s4 0 pulse(0 {vdd} {start+4*pitch} {edge} {edge} {period/2-edge} {period})
vs5 s5 0 pulse(0 {vdd} {start+5*pitch} {edge} {edge} {period/2-edge} {period})
vs6 s6 0 pulse(0 {vdd} {start+6*pitch} {edge} {edge} {period/2-edge} {period})
vs7 s7 0 pulse(0 {vdd} {start+7*pitch} {edge} {edge} {period/2-edge} {period})
vs8 s8 0 pulse(0 {vdd} {start+8*pitch} {edge} {edge} {period/2-edge} {period})
xtap0 vtap 0 s0 t0 tap_driver
xtap1 vtap 0 s1 t1 tap_driver
xtap2 vtap 0 s2 t2 tap_driver
xtap3 vtap 0 s3 t3 tap_driver
xtap4 vtap 0 s4 t4 tap_driver
xtap5 vtap 0 s5 t5 tap_driver
xtap6 vtap 0 s6 t6 tap_driver
xtap7 vtap 0 s7 t7 tap_driver
xtap8 vtap 0 s8 t8 tap_driver

* enables
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 {vdd}
ven7 en7 0 {vdd}
ven8 en8 0 {vdd}

* detectors, t0 carries the dummy
xdet0 vdet 0 t0 0 dummy_n transition_detector
xdet1 vdet 0 t1 en1 p1 transition_detector
xdet2 vdet 0 t2 en2 p2 transition_detector
xdet3 vdet 0 t3 en3 p3 transition_detector
xdet4 vdet 0 t4 en4 p4 transition_detector
xdet5 vdet 0 t5 en5 p5 transition_detector
xdet6 vdet 0 t6 en6 p6 transition_detector
xdet7 vdet 0 t7 en7 p7 transition_detector
xdet8 vdet 0 t8 en8 p8 transition_detector
cdummy dummy_n 0 2f

* combiner, clock buffer and the clock load
xcomb vcomb 0 p1 p2 p3 p4 p5 p6 p7 p8 toggle edge_combiner
xbuf vbuf 0 toggle clk clock_buffer
cclk clk 0 200f
.ic v(xcomb.x)={latch_state*vdd}

* pulse-width scan copy, idle until the scan
vscansrc scansrc 0 pulse({vdd} 0 100n {edge} {edge} 100p 2n)
xscandrv scansrc 0 0 vscan vscan scan_p sky130_fd_sc_hd__clkbuf_1
xscan vscan 0 scan_p vscan vscan vscan vscan vscan vscan vscan scan_toggle edge_combiner
xscanbuf vscan 0 scan_toggle scan_clk clock_buffer
cscan scan_clk 0 200f

.options method=trap
.control
set num_threads=1
define dev(x) abs(x - 50)

* x4, latch from state 0
tran 1p 18.5n 0 10p
let vsup = v(vdet)[0]
let level = 0.5 * vsup
set vmid = "$&level"
let level = 0.1 * vsup
set vlow = "$&level"
let level = 0.9 * vsup
set vhigh = "$&level"
set vsup = "$&vsup"
set tdm = 11n
set tp = 16n
meas tran r1 when v(clk)=$vmid rise=1 td=$tdm
meas tran r2 when v(clk)=$vmid rise=2 td=$tdm
meas tran r3 when v(clk)=$vmid rise=3 td=$tdm
meas tran r4 when v(clk)=$vmid rise=4 td=$tdm
meas tran r5 when v(clk)=$vmid rise=5 td=$tdm
meas tran f1 when v(clk)=$vmid fall=1 td=$&r1
meas tran f2 when v(clk)=$vmid fall=1 td=$&r2
meas tran f3 when v(clk)=$vmid fall=1 td=$&r3
meas tran f4 when v(clk)=$vmid fall=1 td=$&r4
let high1_state0_ps = (f1 - r1) * 1e12
let high2_state0_ps = (f2 - r2) * 1e12
let high3_state0_ps = (f3 - r3) * 1e12
let high4_state0_ps = (f4 - r4) * 1e12
let d1 = 100 * (f1 - r1) / (r2 - r1)
let d2 = 100 * (f2 - r2) / (r3 - r2)
let d3 = 100 * (f3 - r3) / (r4 - r3)
let d4 = 100 * (f4 - r4) / (r5 - r4)
let duty_pct_state0 = d1
if dev(d2) gt dev(duty_pct_state0)
  let duty_pct_state0 = d2
end
if dev(d3) gt dev(duty_pct_state0)
  let duty_pct_state0 = d3
end
if dev(d4) gt dev(duty_pct_state0)
  let duty_pct_state0 = d4
end
let freq_x4_mhz = 4e-6 / (r5 - r1)

* detector pulse on tap 1, latch timing on taps 1 and 2 (one toggle each way)
meas tran tap_rise when v(t1)=$vmid rise=1 td=$tdm
meas tran pulse_start when v(p1)=$vmid fall=1 td=$&tap_rise
meas tran pulse_end when v(p1)=$vmid rise=1 td=$&pulse_start
let pulse_width_ps = (pulse_end - pulse_start) * 1e12
let tap_to_pulse_ps = (pulse_start - tap_rise) * 1e12
meas tran gate_on1 when v(xcomb.pulse)=$vmid rise=1 td=$&pulse_start
meas tran gate_off1 when v(xcomb.pulse)=$vmid fall=1 td=$&gate_on1
meas tran feedback1 when v(xcomb.d)=$vmid cross=1 td=$&gate_on1
meas tran p2_start when v(p2)=$vmid fall=1 td=$&pulse_end
meas tran gate_on2 when v(xcomb.pulse)=$vmid rise=1 td=$&p2_start
meas tran gate_off2 when v(xcomb.pulse)=$vmid fall=1 td=$&gate_on2
meas tran feedback2 when v(xcomb.d)=$vmid cross=1 td=$&gate_on2
let margin1 = (feedback1 - gate_off1) * 1e12
let margin2 = (feedback2 - gate_off2) * 1e12
let latch_pulse_ps = (gate_off1 - gate_on1) * 1e12
let latch_feedback_ps = (feedback1 - gate_on1) * 1e12
let tpl_margin_ps = margin1
if margin2 lt margin1
  let latch_pulse_ps = (gate_off2 - gate_on2) * 1e12
  let latch_feedback_ps = (feedback2 - gate_on2) * 1e12
  let tpl_margin_ps = margin2
end

* tap load with the detector disabled (t0) against enabled (t8)
meas tran tap0_src when v(s0)=$vmid rise=1 td=$tdm
meas tran tap0_out when v(t0)=$vmid rise=1 td=$&tap0_src
meas tran tap8_src when v(s8)=$vmid rise=1 td=$tdm
meas tran tap8_out when v(t8)=$vmid rise=1 td=$&tap8_src
let tap_en_skew_ps = ((tap0_out - tap0_src) - (tap8_out - tap8_src)) * 1e12

* clock buffer edges and delays
meas tran rise_start when v(clk)=$vlow rise=1 td=$tdm
meas tran rise_end when v(clk)=$vhigh rise=1 td=$&rise_start
meas tran fall_start when v(clk)=$vhigh fall=1 td=$tdm
meas tran fall_end when v(clk)=$vlow fall=1 td=$&fall_start
let rise_ps = (rise_end - rise_start) * 1e12
let fall_ps = (fall_end - fall_start) * 1e12
let rise_fall_diff_ps = rise_ps - fall_ps
meas tran in_rise when v(toggle)=$vmid rise=1 td=$tdm
meas tran out_rise when v(clk)=$vmid rise=1 td=$&in_rise
meas tran in_fall when v(toggle)=$vmid fall=1 td=$tdm
meas tran out_fall when v(clk)=$vmid fall=1 td=$&in_fall
let buf_tplh_ps = (out_rise - in_rise) * 1e12
let buf_tphl_ps = (out_fall - in_fall) * 1e12
let buf_delay_diff_ps = buf_tplh_ps - buf_tphl_ps

* power over one reference period
meas tran idet avg i(vdet) from=$tdm to=$tp
meas tran icomb avg i(vcomb) from=$tdm to=$tp
meas tran ibuf avg i(vbuf) from=$tdm to=$tp
let detectors_mw = -1000 * idet * $vsup
let combiner_mw = -1000 * icomb * $vsup
let clock_buffer_mw = -1000 * ibuf * $vsup
print duty_pct_state0 high1_state0_ps high2_state0_ps high3_state0_ps high4_state0_ps freq_x4_mhz
print pulse_width_ps tap_to_pulse_ps latch_pulse_ps latch_feedback_ps tpl_margin_ps tap_en_skew_ps
print rise_ps fall_ps rise_fall_diff_ps buf_tplh_ps buf_tphl_ps buf_delay_diff_ps
print detectors_mw combiner_mw clock_buffer_mw
set duty0 = "$&duty_pct_state0"
set pwps = "$&pulse_width_ps"
let level = pulse_width_ps * 1e-12 - 60e-12
set pw = "$&level"

* x4, latch from state 1
alterparam latch_state=1
reset
tran 1p 18.5n 0 10p
meas tran r1 when v(clk)=$vmid rise=1 td=$tdm
meas tran r2 when v(clk)=$vmid rise=2 td=$tdm
meas tran r3 when v(clk)=$vmid rise=3 td=$tdm
meas tran r4 when v(clk)=$vmid rise=4 td=$tdm
meas tran r5 when v(clk)=$vmid rise=5 td=$tdm
meas tran f1 when v(clk)=$vmid fall=1 td=$&r1
meas tran f2 when v(clk)=$vmid fall=1 td=$&r2
meas tran f3 when v(clk)=$vmid fall=1 td=$&r3
meas tran f4 when v(clk)=$vmid fall=1 td=$&r4
let high1_state1_ps = (f1 - r1) * 1e12
let high2_state1_ps = (f2 - r2) * 1e12
let high3_state1_ps = (f3 - r3) * 1e12
let high4_state1_ps = (f4 - r4) * 1e12
let d1 = 100 * (f1 - r1) / (r2 - r1)
let d2 = 100 * (f2 - r2) / (r3 - r2)
let d3 = 100 * (f3 - r3) / (r4 - r3)
let d4 = 100 * (f4 - r4) / (r5 - r4)
let duty_pct_state1 = d1
if dev(d2) gt dev(duty_pct_state1)
  let duty_pct_state1 = d2
end
if dev(d3) gt dev(duty_pct_state1)
  let duty_pct_state1 = d3
end
if dev(d4) gt dev(duty_pct_state1)
  let duty_pct_state1 = d4
end
let duty_pct = $duty0
if dev(duty_pct_state1) gt dev(duty_pct)
  let duty_pct = duty_pct_state1
end
print duty_pct duty_pct_state1 high1_state1_ps high2_state1_ps high3_state1_ps high4_state1_ps

* x2, taps 2, 4, 6 and 8
alter ven1 dc=0
alter ven3 dc=0
alter ven5 dc=0
alter ven7 dc=0
tran 1p 20n 0 10p
meas tran r1 when v(clk)=$vmid rise=1 td=9n
meas tran r2 when v(clk)=$vmid rise=2 td=9n
meas tran r3 when v(clk)=$vmid rise=3 td=9n
meas tran f1 when v(clk)=$vmid fall=1 td=$&r1
meas tran f2 when v(clk)=$vmid fall=1 td=$&r2
let d1 = 100 * (f1 - r1) / (r2 - r1)
let d2 = 100 * (f2 - r2) / (r3 - r2)
let duty_x2_pct = d1
if dev(d2) gt dev(duty_x2_pct)
  let duty_x2_pct = d2
end
let freq_x2_mhz = 2e-6 / (r3 - r1)
print freq_x2_mhz duty_x2_pct

* x1, taps 4 and 8
alter ven2 dc=0
alter ven6 dc=0
tran 1p 20n 0 10p
meas tran r1 when v(clk)=$vmid rise=1 td=9n
meas tran r2 when v(clk)=$vmid rise=2 td=9n
meas tran f1 when v(clk)=$vmid fall=1 td=$&r1
let duty_x1_pct = 100 * (f1 - r1) / (r2 - r1)
let freq_x1_mhz = 1e-6 / (r2 - r1)
print freq_x1_mhz duty_x1_pct

* quiet taps for the scan
alter @vs0[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs1[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs2[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs3[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs4[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs5[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs6[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs7[pulse] = [ 0 0 1n 60p 60p 1n 5n ]
alter @vs8[pulse] = [ 0 0 1n 60p 60p 1n 5n ]

* narrowest pulse that toggles the latch, by bisection on the source width
set wlo = 0
set whi = "$pw"
set found = 0
repeat 8
  if $found eq 0
    alter @vscansrc[pulse] = [ $vsup 0 1n 60p 60p $whi 2n ]
    tran 1p 5n 0 20p
    meas tran q0 find v(scan_toggle) at=0.9n
    meas tran q1 find v(scan_toggle) at=2.9n
    meas tran q2 find v(scan_toggle) at=4.9n
    if abs(q1 - q0) gt $vmid and abs(q2 - q1) gt $vmid
      set found = 1
    else
      let next = $whi + 50e-12
      set wlo = "$whi"
      set whi = "$&next"
    end
  end
end
repeat 6
  let wmid = 0.5 * ($wlo + $whi)
  set wmid = "$&wmid"
  alter @vscansrc[pulse] = [ $vsup 0 1n 60p 60p $wmid 2n ]
  tran 1p 5n 0 20p
  meas tran q0 find v(scan_toggle) at=0.9n
  meas tran q1 find v(scan_toggle) at=2.9n
  meas tran q2 find v(scan_toggle) at=4.9n
  if abs(q1 - q0) gt $vmid and abs(q2 - q1) gt $vmid
    set whi = "$wmid"
  else
    set wlo = "$wmid"
  end
end
alter @vscansrc[pulse] = [ $vsup 0 1n 60p 60p $whi 2n ]
tran 1p 5n 0 10p
meas tran narrow_start when v(scan_p)=$vmid fall=1
meas tran narrow_end when v(scan_p)=$vmid rise=1 td=$&narrow_start
let narrowest_ps = (narrow_end - narrow_start) * 1e12
let tpl_short_margin_ps = $pwps - narrowest_ps
print narrowest_ps tpl_short_margin_ps
.endc
.end
