.subckt pfd vdd vss ref fb hold up upb dn dnb

* tap buffers
xbuf_ref ref vss vss vdd vdd ref_buf sky130_fd_sc_hd__clkbuf_1
xbuf_fb fb vss vss vdd vdd fb_buf sky130_fd_sc_hd__clkbuf_1

* phase flops
xflop_up ref_buf vdd reset_n vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
xflop_dn fb_buf vdd reset_n vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* hold set at once, released on ref; dummy clock load on fb
xhold_inv_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n
xhold_inv_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xflop_hold ref_buf hold hold_n vss vss vdd vdd hold_sync sky130_fd_sc_hd__dfstp_1
xflop_dummy fb_buf vss vdd vss vss vdd vdd dummy_q sky130_fd_sc_hd__dfstp_1

* both-on detect
* The two nmos stacks are mirrored so that q_up and q_dn see the same load and delay.
xnand_pa both_n q_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load on q
xnand_pb both_n q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load on q
xnand_na1 both_n q_up nand_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, mirrored stack
xnand_nb1 nand_s1 q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, mirrored stack
xnand_nb2 both_n q_dn nand_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, mirrored stack
xnand_na2 nand_s2 q_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, mirrored stack

* reset delay
* Three extra gate delays let both outputs reach full swing before the reset, so the
* pump sees no dead zone around zero phase.
xdelay_p1 delay1 both_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n, delay only
xdelay_n1 delay1 both_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, delay only
xdelay_p2 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n, delay only
xdelay_n2 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, delay only
xdelay_p3 both delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n, delay only
xdelay_n3 both delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, delay only

* reset on both-on or hold
xnor_pa nor_s hold_sync vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up 2x
xnor_pb reset_n both nor_s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pull-up 2x
xnor_na reset_n hold_sync vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two reset_b loads
xnor_nb reset_n both vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast reset assert

* up and upb drivers
xup_inv_p up_mid q_up vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sets up fall against upb rise
xup_inv_n up_mid q_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load on q
xup_pass_n q_up vdd up_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, one inverter delay
xup_pass_p q_up vss up_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, one inverter delay
xup_out_p up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pump switch gates
xup_out_n up up_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pump switch gates
xupb_out_p upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pump switch gates
xupb_out_n upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets upb fall against up rise

* dn and dnb drivers
xdn_inv_p dn_mid q_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sets dn fall against dnb rise
xdn_inv_n dn_mid q_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, light load on q
xdn_pass_n q_dn vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, one inverter delay
xdn_pass_p q_dn vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, one inverter delay
xdn_out_p dn dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pump switch gates
xdn_out_n dn dn_mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pump switch gates
xdnb_out_p dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pump switch gates
xdnb_out_n dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ sets dnb fall against dn rise

* wire loads
cw_ref ref vss 1f
cw_fb fb vss 1f
cw_hold hold vss 2f
cw_ref_buf ref_buf vss 2f
cw_fb_buf fb_buf vss 2f
cw_q_up q_up vss 1f
cw_q_dn q_dn vss 1f
cw_hold_sync hold_sync vss 1f
cw_hold_n hold_n vss 0.5f
cw_dummy_q dummy_q vss 0.5f
cw_both_n both_n vss 0.5f
cw_nand_s1 nand_s1 vss 0.2f
cw_nand_s2 nand_s2 vss 0.2f
cw_delay1 delay1 vss 0.5f
cw_delay2 delay2 vss 0.5f
cw_both both vss 0.5f
cw_nor_s nor_s vss 0.2f
cw_reset_n reset_n vss 2f
cw_up_mid up_mid vss 0.5f
cw_up_pass up_pass vss 0.5f
cw_dn_mid dn_mid vss 0.5f
cw_dn_pass dn_pass vss 0.5f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
.ends
