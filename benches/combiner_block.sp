edge combiner alone: eight evenly spaced active-low pulses at 800 MHz into the clock buffer's input
.include $ROOT/circuits/clock_buffer.sp
.param period=5n pitch={period/8} start=1n width=200p edge=60p tpl_state=0

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* detector-like pulses through the nand3's output resistance
vs1 s1 0 pulse({vdd} 0 {start+0*pitch} {edge} {edge} {width-edge} {period})
vs2 s2 0 pulse({vdd} 0 {start+1*pitch} {edge} {edge} {width-edge} {period})
vs3 s3 0 pulse({vdd} 0 {start+2*pitch} {edge} {edge} {width-edge} {period})
vs4 s4 0 pulse({vdd} 0 {start+3*pitch} {edge} {edge} {width-edge} {period})
vs5 s5 0 pulse({vdd} 0 {start+4*pitch} {edge} {edge} {width-edge} {period})
vs6 s6 0 pulse({vdd} 0 {start+5*pitch} {edge} {edge} {width-edge} {period})
vs7 s7 0 pulse({vdd} 0 {start+6*pitch} {edge} {edge} {width-edge} {period})
vs8 s8 0 pulse({vdd} 0 {start+7*pitch} {edge} {edge} {width-edge} {period})
rs1 s1 p1 2k
rs2 s2 p2 2k
rs3 s3 p3 2k
rs4 s4 p4 2k
rs5 s5 p5 2k
rs6 s6 p6 2k
rs7 s7 p7 2k
rs8 s8 p8 2k

xcomb vdd 0 p1 p2 p3 p4 p5 p6 p7 p8 toggle edge_combiner
xbuf vbuf 0 toggle clk clock_buffer
cclk clk 0 200f
.ic v(xcomb.x)={tpl_state*vdd}

.options method=trap
.control
set num_threads=1
define dev(x) abs(x - 50)
let worst = 50
let state = 0

* both power-up states of the tpl
repeat 2
  alterparam tpl_state=$&state
  reset
  tran 1p 13n 0 10p
  let level = 0.5 * v(vdd)[0]
  set vmid = "$&level"
  meas tran r1 when v(toggle)=$vmid rise=1 td=6n
  meas tran r2 when v(toggle)=$vmid rise=2 td=6n
  meas tran r3 when v(toggle)=$vmid rise=3 td=6n
  meas tran r4 when v(toggle)=$vmid rise=4 td=6n
  meas tran r5 when v(toggle)=$vmid rise=5 td=6n
  meas tran f1 when v(toggle)=$vmid fall=1 td=$&r1
  meas tran f2 when v(toggle)=$vmid fall=1 td=$&r2
  meas tran f3 when v(toggle)=$vmid fall=1 td=$&r3
  meas tran f4 when v(toggle)=$vmid fall=1 td=$&r4
  let d1 = 100 * (f1 - r1) / (r2 - r1)
  let d2 = 100 * (f2 - r2) / (r3 - r2)
  let d3 = 100 * (f3 - r3) / (r4 - r3)
  let d4 = 100 * (f4 - r4) / (r5 - r4)
  print d1 d2 d3 d4
  if dev(d1) gt dev(worst)
    let worst = d1
  end
  if dev(d2) gt dev(worst)
    let worst = d2
  end
  if dev(d3) gt dev(worst)
    let worst = d3
  end
  if dev(d4) gt dev(worst)
    let worst = d4
  end
  let freq_mhz = 4e-6 / (r5 - r1)
  print freq_mhz
  let state = state + 1
end

* clock buffer output, last run
meas tran cr1 when v(clk)=$vmid rise=1 td=6n
meas tran cr2 when v(clk)=$vmid rise=2 td=6n
meas tran cf1 when v(clk)=$vmid fall=1 td=$&cr1
let clk_duty_pct = 100 * (cf1 - cr1) / (cr2 - cr1)
meas tran icomb avg i(vdd) from=6n to=11n
let combiner_mw = -1000 * icomb * v(vdd)[0]
let duty_pct = worst
print duty_pct clk_duty_pct combiner_mw
.endc
.end
