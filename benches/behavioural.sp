* behavioural stand-ins for the first closed loop; same names and ports as circuits/

.model adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model dff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model held d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p ic=1)
.model tff d_tff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=80p fall_delay=80p)
.model or2 d_or(rise_delay=20p fall_delay=20p)
.model and8 d_and(rise_delay=40p fall_delay=40p)
.model nand3 d_nand(rise_delay=20p fall_delay=20p)
.model inv d_inverter(rise_delay=20p fall_delay=20p)
.model pulse_delay d_inverter(rise_delay=80p fall_delay=80p)
.model window d_buffer(rise_delay=100p fall_delay=100p)
.model zero d_pulldown
.model one d_pullup

.subckt ref_buffer vdd vss ref_in ref_line ref_div
bline ref_line vss v = v(vdd)*(0.5+0.5*tanh(40*(v(ref_in)-v(vdd)/2)))
bdiv ref_div vss v = v(vdd)*(0.5+0.5*tanh(40*(v(ref_in)-v(vdd)/2)))
.ends

* vbn carries vctrl; the stage current is I0 up to 1.6 I0 at vfast
.subckt line_bias vdd vss vctrl vfast vbn vbp icp_n icp_p
bvbn vbn vss v = v(vctrl)
vfast vfast vss 0.8
rvbp vbp vss 1meg
ricp_n icp_n vss 1meg
ricp_p icp_p vss 1meg
.ends

.subckt delay_stage vdd vss in out vbn vbp b0 b1 b2 b3
bramp x vss i = 1m*(1+0.6*max(v(vbn)-0.45,0)/0.35)*tanh(30*(v(in)-v(vdd)/2))
+ * 1p/(0.72p+0.0456p*floor((v(b0)+2*v(b1)+4*v(b2)+8*v(b3))/v(vdd)+0.5))
cx x vss 1p
dlow vss x clamp
dhigh x vdd clamp
bout out vss v = v(vdd)*(0.5-0.5*tanh(40*(v(x)-v(vdd)/2)))
.model clamp d(is=1e-14 n=0.1)
.ends

.subckt bias vdd vss nbias pbias
rn nbias vss 1meg
rp pbias vss 1meg
.ends

.subckt cp_opamp vdd vss inp inn out nbias
rout out vss 1meg
.ends

.subckt charge_pump vdd vss up upb dn dnb vctrl icp_n icp_p nbias
bpump vctrl vss i = 70u*(v(dn)-v(up))/v(vdd)
.ends

.subckt loop_filter vdd vss vctrl hold vfast
cloop vctrl vss 2p
bswitch vctrl vfast i = v(hold) > v(vdd)/2 ? (v(vctrl)-v(vfast))*1m : 0
.ends

.subckt pfd vdd vss ref fb hold up upb dn dnb
abridge [ref fb hold] [dref dfb dhold] adc
aone high one
azero low zero
aretime dhold dref low low dheld dheld_n held
aupff high dref low reset dup dup_n dff
adnff high dfb low reset ddn ddn_n dff
aboth [dup ddn] dboth and2
areset [dboth dheld] reset or2
aout [dup dup_n ddn ddn_n] [up upb dn dnb] dac
.ends

.subckt phase_sampler vdd vss t0 t2 t7 t8 div early late long
abridge [t0 t8] [dt0 dt8] adc
aone high one
azero low zero
at0late dt0 dt0w window
at8late dt8 dt8w window
alate dt8 dt0w low low dseen dlate dff
aearly dt8w dt0 low low dearly dearly_n dff
along dlong zero
aout [dearly dlate dlong] [early late long] dac
.ends

.subckt tspc_div2 vdd vss clk out
abridge [clk] [dclk] adc
aone high one
azero low zero
atoggle high dclk low low dout dout_n tff
aout [dout] [out] dac
.ends

.subckt enable_retime vdd vss t2 t6 en_in1 en_in2 en_in3 en_in4 en_in5 en_in6 en_in7 en_in8 en1 en2 en3 en4 en5 en6 en7 en8
b1 en1 vss v = v(en_in1)
b2 en2 vss v = v(en_in2)
b3 en3 vss v = v(en_in3)
b4 en4 vss v = v(en_in4)
b5 en5 vss v = v(en_in5)
b6 en6 vss v = v(en_in6)
b7 en7 vss v = v(en_in7)
b8 en8 vss v = v(en_in8)
.ends

.subckt transition_detector vdd vss tap en pulse_n
abridge [tap en] [dtap den] adc
adelay dtap dlate pulse_delay
anand [dtap dlate den] dpulse nand3
aout [dpulse] [pulse_n] dac
.ends

.subckt edge_combiner vdd vss p1 p2 p3 p4 p5 p6 p7 p8 out
abridge [p1 p2 p3 p4 p5 p6 p7 p8] [d1 d2 d3 d4 d5 d6 d7 d8] adc
aone high one
azero low zero
aall [d1 d5 d3 d7 d2 d6 d4 d8] dall and8
aclock dall dpulse inv
atoggle high dpulse low low dout dout_n tff
aout [dout] [out] dac
.ends

.subckt clock_buffer vdd vss in out
bout out vss v = v(vdd)*(0.5+0.5*tanh(40*(v(in)-v(vdd)/2)))
.ends

.subckt delay_line vdd vss in t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3
x1 vdd vss in s1 vbn vbp b0 b1 b2 b3 delay_stage
x2 vdd vss s1 s2 vbn vbp b0 b1 b2 b3 delay_stage
x3 vdd vss s2 s3 vbn vbp b0 b1 b2 b3 delay_stage
x4 vdd vss s3 s4 vbn vbp b0 b1 b2 b3 delay_stage
x5 vdd vss s4 s5 vbn vbp b0 b1 b2 b3 delay_stage
x6 vdd vss s5 s6 vbn vbp b0 b1 b2 b3 delay_stage
x7 vdd vss s6 s7 vbn vbp b0 b1 b2 b3 delay_stage
x8 vdd vss s7 s8 vbn vbp b0 b1 b2 b3 delay_stage
b0 t0 vss v = v(in)
b1 t1 vss v = v(s1)
b2 t2 vss v = v(s2)
b3 t3 vss v = v(s3)
b4 t4 vss v = v(s4)
b5 t5 vss v = v(s5)
b6 t6 vss v = v(s6)
b7 t7 vss v = v(s7)
b8 t8 vss v = v(s8)
.ends
