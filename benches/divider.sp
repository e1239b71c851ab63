tspc divider over frequency and start state
.param period=5n
.param edge=50p

vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vhalf half 0 {vdd/2}

* ref_div from the reference buffer
vclk clk_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 200

* divider under test, loaded by the logic clock and the sampler's div flops
xdiv vdd_div 0 clk out tspc_div2
cout out 0 15f
xload_a vss_clk out 0 0 vdd vdd load_a sky130_fd_sc_hd__dfxtp_1
xload_b vss_clk out 0 0 vdd vdd load_b sky130_fd_sc_hd__dfxtp_1
vss_clk vss_clk 0 0

* one copy for each start state of the three dynamic nodes
xstart0 vdd 0 clk out0 tspc_div2
xstart1 vdd 0 clk out1 tspc_div2
xstart2 vdd 0 clk out2 tspc_div2
xstart3 vdd 0 clk out3 tspc_div2
xstart4 vdd 0 clk out4 tspc_div2
xstart5 vdd 0 clk out5 tspc_div2
xstart6 vdd 0 clk out6 tspc_div2
xstart7 vdd 0 clk out7 tspc_div2
cout0 out0 0 15f
cout1 out1 0 15f
cout2 out2 0 15f
cout3 out3 0 15f
cout4 out4 0 15f
cout5 out5 0 15f
cout6 out6 0 15f
cout7 out7 0 15f
.ic v(xstart0.sense)=0 v(xstart0.dyn)=0 v(xstart0.state_n)=0
.ic v(xstart1.sense)=0 v(xstart1.dyn)=0 v(xstart1.state_n)={vdd}
.ic v(xstart2.sense)=0 v(xstart2.dyn)={vdd} v(xstart2.state_n)=0
.ic v(xstart3.sense)=0 v(xstart3.dyn)={vdd} v(xstart3.state_n)={vdd}
.ic v(xstart4.sense)={vdd} v(xstart4.dyn)=0 v(xstart4.state_n)=0
.ic v(xstart5.sense)={vdd} v(xstart5.dyn)=0 v(xstart5.state_n)={vdd}
.ic v(xstart6.sense)={vdd} v(xstart6.dyn)={vdd} v(xstart6.state_n)=0
.ic v(xstart7.sense)={vdd} v(xstart7.dyn)={vdd} v(xstart7.state_n)={vdd}

.control
set num_threads=1
option method=trap

set labels = ( 150 200 250 )
set periods = ( 6.6667e-9 5e-9 4e-9 )
set k = 1
foreach label $labels
  set p = $periods[$k]
  alterparam period = $p
  reset
  let stop = 1e-9 + 14*$p
  tran 5p $&stop
  let vh = v(half)[0]
  let vdd_value = 2*vh

* out must alternate at mid-cycle after four cycles, in every copy
  let ok = 1
  foreach node out out0 out1 out2 out3 out4 out5 out6 out7
    let n = 4
    while n lt 13
      let t_a = 1e-9 + (n + 0.5)*$p
      let t_b = t_a + $p
      meas tran level_a find v($node) at=$&t_a
      meas tran level_b find v($node) at=$&t_b
      let swing = abs(level_a - level_b)
      if swing lt 0.8*vdd_value
        let ok = 0
      end
      let n = n + 1
    end
  end
  echo "div_ok_$label = $&ok"

  if ok gt 0.5
    let t_clk = 1e-9 + 10*$p
    meas tran clk_edge when v(clk)=$&vh rise=1 td=$&t_clk
    meas tran out_rise when v(out)=$&vh rise=1 td=$&t_clk
    meas tran out_fall when v(out)=$&vh fall=1 td=$&t_clk
    let t_next = t_clk + $p
    meas tran clk_next when v(clk)=$&vh rise=1 td=$&t_next
    let rise_delay = (out_rise - clk_edge)*1e12
    let fall_delay = (out_fall - clk_edge)*1e12
    if rise_delay gt fall_delay
      let rise_delay = (out_rise - clk_next)*1e12
    else
      let fall_delay = (out_fall - clk_next)*1e12
    end
    echo "div_clk_to_out_rise_ps_$label = $&rise_delay"
    echo "div_clk_to_out_fall_ps_$label = $&fall_delay"
    let t_from = 1e-9 + 6*$p
    let t_to = 1e-9 + 12*$p
    meas tran supply avg i(vdd_div) from=$&t_from to=$&t_to
    let power = -supply*vdd_value*1e6
    echo "div_power_uw_$label = $&power"
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
