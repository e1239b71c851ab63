.subckt enable_retime vdd vss t2 t6 en_in1 en_in2 en_in3 en_in4 en_in5 en_in6 en_in7 en_in8 en1 en2 en3 en4 en5 en6 en7 en8

* tap buffers
xbuf_t6 t6 vss vss vdd vdd t6_buf sky130_fd_sc_hd__clkbuf_1
xbuf_t2 t2 vss vss vdd vdd t2_buf sky130_fd_sc_hd__clkbuf_1

* flop clock drivers
xt6_drv_p1 t6_mid t6_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper 1:3 from the clkbuf
xt6_drv_n1 t6_mid t6_buf vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper 1:3 from the clkbuf
xt6_drv_p2 t6_clk t6_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ eight flop clocks
xt6_drv_n2 t6_clk t6_mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ eight flop clocks
xt2_drv_p1 t2_mid t2_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ taper 1:3 from the clkbuf
xt2_drv_n1 t2_mid t2_buf vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ taper 1:3 from the clkbuf
xt2_drv_p2 t2_clk t2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ four flop clocks
xt2_drv_n2 t2_clk t2_mid vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four flop clocks

* taps 1 to 4 on t6
xflop_t6_1 t6_clk en_in1 vss vss vdd vdd en1 sky130_fd_sc_hd__dfxtp_1
xflop_t6_2 t6_clk en_in2 vss vss vdd vdd en2 sky130_fd_sc_hd__dfxtp_1
xflop_t6_3 t6_clk en_in3 vss vss vdd vdd en3 sky130_fd_sc_hd__dfxtp_1
xflop_t6_4 t6_clk en_in4 vss vss vdd vdd en4 sky130_fd_sc_hd__dfxtp_1

* taps 5 to 8 on t6, then on t2 of the next cycle
xflop_t6_5 t6_clk en_in5 vss vss vdd vdd stage5 sky130_fd_sc_hd__dfxtp_1
xflop_t6_6 t6_clk en_in6 vss vss vdd vdd stage6 sky130_fd_sc_hd__dfxtp_1
xflop_t6_7 t6_clk en_in7 vss vss vdd vdd stage7 sky130_fd_sc_hd__dfxtp_1
xflop_t6_8 t6_clk en_in8 vss vss vdd vdd stage8 sky130_fd_sc_hd__dfxtp_1
xflop_t2_5 t2_clk stage5 vss vss vdd vdd en5 sky130_fd_sc_hd__dfxtp_1
xflop_t2_6 t2_clk stage6 vss vss vdd vdd en6 sky130_fd_sc_hd__dfxtp_1
xflop_t2_7 t2_clk stage7 vss vss vdd vdd en7 sky130_fd_sc_hd__dfxtp_1
xflop_t2_8 t2_clk stage8 vss vss vdd vdd en8 sky130_fd_sc_hd__dfxtp_1

* wire loads
cw_t2 t2 vss 1f
cw_t6 t6 vss 1f
cw_t6_buf t6_buf vss 1f
cw_t2_buf t2_buf vss 1f
cw_t6_mid t6_mid vss 1f
cw_t2_mid t2_mid vss 1f
cw_t6_clk t6_clk vss 6f
cw_t2_clk t2_clk vss 4f
cw_en_in1 en_in1 vss 2f
cw_en_in2 en_in2 vss 2f
cw_en_in3 en_in3 vss 2f
cw_en_in4 en_in4 vss 2f
cw_en_in5 en_in5 vss 2f
cw_en_in6 en_in6 vss 2f
cw_en_in7 en_in7 vss 2f
cw_en_in8 en_in8 vss 2f
cw_stage5 stage5 vss 1f
cw_stage6 stage6 vss 1f
cw_stage7 stage7 vss 1f
cw_stage8 stage8 vss 1f
cw_en1 en1 vss 2f
cw_en2 en2 vss 2f
cw_en3 en3 vss 2f
cw_en4 en4 vss 2f
cw_en5 en5 vss 2f
cw_en6 en6 vss 2f
cw_en7 en7 vss 2f
cw_en8 en8 vss 2f
.ends
