.subckt phase_sampler vdd vss t0 t2 t5 t7 t8 div early late long

* tap buffers
xbuf_t0 t0 vss vss vdd vdd t0_buf sky130_fd_sc_hd__clkbuf_1
xbuf_t2 t2 vss vss vdd vdd t2_buf sky130_fd_sc_hd__clkbuf_1
xbuf_t5 t5 vss vss vdd vdd t5_buf sky130_fd_sc_hd__clkbuf_1
xbuf_t7 t7 vss vss vdd vdd t7_buf sky130_fd_sc_hd__clkbuf_1
xbuf_t8 t8 vss vss vdd vdd t8_buf sky130_fd_sc_hd__clkbuf_1

* window delays
* Long-channel inverters set W. The two paths are alike, so the window stays centered on t0.
xt0_delay_p1 t0_delay t0_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the window
xt0_delay_n1 t0_delay t0_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the window
xt0_delay_p2 t0_late t0_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.28 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the window
xt0_delay_n2 t0_late t0_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the window
xt8_delay_p1 t8_delay t8_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the window
xt8_delay_n1 t8_delay t8_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the window
xt8_delay_p2 t8_late t8_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.27 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the window
xt8_delay_n2 t8_late t8_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the window

* each tap sampled a window after the other's edge
xflop_t8_seen t0_late t8_buf vss vss vdd vdd t8_seen sky130_fd_sc_hd__dfxtp_1
xflop_t0_seen t8_late t0_buf vss vss vdd vdd t0_seen sky130_fd_sc_hd__dfxtp_1

* early and late
* Late needs t0_seen high as well, because with a short line and a low duty reference t8
* has already fallen again at t0 + W.
xearly_inv_p early_next t0_seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n
xearly_inv_n early_next t0_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xlate_nor_pa late_nor_s early_next vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up, p 2x n
xlate_nor_pb late_next t8_seen late_nor_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-up, p 2x n
xlate_nor_na late_next early_next vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xlate_nor_nb late_next t8_seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* decisions registered on the next t0, dummy clock load on t8
xflop_early t0_buf early_next vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1
xflop_late t0_buf late_next vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1
xflop_dummy1 t8_buf vss vss vss vdd vdd dummy1 sky130_fd_sc_hd__dfxtp_1
xflop_dummy2 t8_buf vss vss vss vdd vdd dummy2 sky130_fd_sc_hd__dfxtp_1

* div seen by t2 and t7
xflop_t2 t2_buf div vss vss vdd vdd div_t2 sky130_fd_sc_hd__dfxtp_1
xflop_t7 t7_buf div vss vss vdd vdd div_t7 sky130_fd_sc_hd__dfxtp_1

* The t2 sample is carried onto t7 through a flop on t5, so that both samples come from one
* wavefront and the xor holds still for a whole period. A direct move from t2 to t7 takes
* the next wavefront's t2 sample once the line passes 8/5 of a period. Each step of the
* carry lands before the next wavefront's earlier tap up to 8/3 of a period.
xflop_carry t5_buf div_t2 vss vss vdd vdd div_t2_carried sky130_fd_sc_hd__dfxtp_1
xflop_move t7_buf div_t2_carried vss vss vdd vdd div_t2_moved sky130_fd_sc_hd__dfxtp_1

* xor and long register
xxor_inv_a_p div_t7_n div_t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n
xxor_inv_a_n div_t7_n div_t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xxor_inv_b_p div_t2_moved_n div_t2_moved vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n
xxor_inv_b_n div_t2_moved_n div_t2_moved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xxor_p1 xor_s div_t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a full period to settle
xxor_p2 xor_s div_t2_moved vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a full period to settle
xxor_p3 long_next div_t7_n xor_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a full period to settle
xxor_p4 long_next div_t2_moved_n xor_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a full period to settle
xxor_n1 long_next div_t7 xor_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xxor_n2 xor_s1 div_t2_moved vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xxor_n3 long_next div_t7_n xor_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xxor_n4 xor_s2 div_t2_moved_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xflop_long t7_buf long_next vss vss vdd vdd long sky130_fd_sc_hd__dfxtp_1

* wire loads
cw_t0 t0 vss 1f
cw_t2 t2 vss 1f
cw_t5 t5 vss 1f
cw_t7 t7 vss 1f
cw_t8 t8 vss 1f
cw_div div vss 2f
cw_t0_buf t0_buf vss 2f
cw_t2_buf t2_buf vss 1f
cw_t5_buf t5_buf vss 1f
cw_t7_buf t7_buf vss 2f
cw_t8_buf t8_buf vss 2f
cw_t0_delay t0_delay vss 0.5f
cw_t8_delay t8_delay vss 0.5f
cw_t0_late t0_late vss 1f
cw_t8_late t8_late vss 1f
cw_t8_seen t8_seen vss 1f
cw_t0_seen t0_seen vss 1f
cw_early_next early_next vss 0.5f
cw_late_nor_s late_nor_s vss 0.2f
cw_late_next late_next vss 0.5f
cw_dummy1 dummy1 vss 0.5f
cw_dummy2 dummy2 vss 0.5f
cw_div_t2 div_t2 vss 1f
cw_div_t2_carried div_t2_carried vss 1f
cw_div_t7 div_t7 vss 1f
cw_div_t2_moved div_t2_moved vss 1f
cw_div_t7_n div_t7_n vss 0.5f
cw_div_t2_moved_n div_t2_moved_n vss 0.5f
cw_xor_s xor_s vss 0.3f
cw_xor_s1 xor_s1 vss 0.2f
cw_xor_s2 xor_s2 vss 0.2f
cw_long_next long_next vss 0.5f
cw_early early vss 1f
cw_late late vss 1f
cw_long long vss 1f
.ends
