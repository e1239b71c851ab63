.subckt pfd vdd vss ref fb hold up upb dn dnb

* tap buffers
* Hand-sized in place of a kit clkbuf_1, whose 0.52 um nfets carry about 42 mV of threshold
* mismatch. guisca_analog puts a copy of this pair on t1 to t7.
xref_in_p ref_n ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the tap buffer's first inverter
xref_in_n ref_n ref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the tap buffer's first inverter
xref_ck_p ck_up ref_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rising clock edge, 4x kit area
xref_ck_n ck_up ref_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ falling edge only precharges arm
xfb_in_p fb_n fb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xref_in_p
xfb_in_n fb_n fb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xref_in_n
xfb_ck_p ck_dn fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xref_ck_p
xfb_ck_n ck_dn fb_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xref_ck_n

* hold set at once, released on ref; dummy clock load on fb
* The kit flop stays here: its output is static while tracking, so its mismatch and speed only
* choose which ref edge ends the hold.
xhold_inv_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n
xhold_inv_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
xflop_hold ck_up hold hold_n vss vss vdd vdd hold_sync sky130_fd_sc_hd__dfstp_1 $ set by hold, cleared on ref
xflop_dummy ck_dn vss vdd vss vss vdd vdd dummy_q sky130_fd_sc_hd__dfstp_1 $ clock load of xflop_hold on fb

* up flop
* D is tied high. arm precharges while the clock is low and state_n falls on the rising edge.
* Reset lifts state_n and empties arm, so a reset that ends with the clock still high waits
* for the next rising edge.
xup_arm_r up_arm_s rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, off the output timing
xup_arm_c up_arm ck_up up_arm_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, two ns to precharge
xup_arm_n up_arm rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ empties arm well inside the reset pulse
xup_eval_c up_state_n ck_up up_s1 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ clock edge, 4x kit area
xup_eval_a up_s1 up_arm up_s2 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ in the clock path, 4x kit area
xup_eval_r up_s2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ in the clock path, 4x kit area
xup_reset up_state_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset edge, 4x kit area
xup_q_p up_q up_state_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock path, 4x kit area
xup_q_n up_q up_state_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ reset path, 4x kit area
xup_pass_n up_state_n vdd up_pass vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ always on, about one gate delay like up_q
xup_pass_p up_state_n vss up_pass vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always on, about one gate delay like up_q

* dn flop, a copy of the up flop
xdn_arm_r dn_arm_s rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xup_arm_r
xdn_arm_c dn_arm ck_dn dn_arm_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xup_arm_c
xdn_arm_n dn_arm rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of xup_arm_n
xdn_eval_c dn_state_n ck_dn dn_s1 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xup_eval_c
xdn_eval_a dn_s1 dn_arm dn_s2 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xup_eval_a
xdn_eval_r dn_s2 reset_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xup_eval_r
xdn_reset dn_state_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xup_reset
xdn_q_p dn_q dn_state_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xup_q_p
xdn_q_n dn_q dn_state_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xup_q_n
xdn_pass_n dn_state_n vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xup_pass_n
xdn_pass_p dn_state_n vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xup_pass_p

* both-on detect
* Common to both flops, so its mismatch moves both outputs alike. The two nmos stacks are
* mirrored so that up_q and dn_q see the same load.
xnand_pa both_n up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on q
xnand_pb both_n dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on q
xnand_na1 both_n up_q nand_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrored stack, fast reset start
xnand_nb1 nand_s1 dn_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrored stack, fast reset start
xnand_nb2 both_n dn_q nand_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrored stack, fast reset start
xnand_na2 nand_s2 up_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrored stack, fast reset start

* load on up_pass and dn_pass equal to the detect's load on up_q and dn_q
xpass_up_pl vdd up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xnand_pa gate
xpass_up_nl vss up_pass vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ both nand nmos gates
xpass_dn_pl vdd dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xnand_pb gate
xpass_dn_nl vss dn_pass vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ both nand nmos gates

* reset delay
* Both outputs reach full swing and the pump has switched before the reset, so the pump sees
* no dead zone around zero phase.
xdelay_p1 delay1 both_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n, delay only
xdelay_n1 delay1 both_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, delay only
xdelay_p2 delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n, delay only
xdelay_n2 delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, delay only
xdelay_p3 both delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the reset nor
xdelay_n3 both delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reset nor

* reset on both-on or hold
xnor_pa nor_s hold_sync vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, ends the reset
xnor_pb reset_n both nor_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, ends the reset
xnor_na reset_n hold_sync vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static hold
xnor_nb reset_n both vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast reset start into four flop gates
xrst_p rst reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p 2x n, arm gates only
xrst_n rst reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, arm gates only

* up and upb drivers
* A nor latch: each output falls at once and rises only once the other has fallen, and
* buffers that keep that order, so both pmos switches of the pump conduct through every
* transfer. The pulse starts and ends on a falling edge of the latch, so the delays of up_q
* and up_pass cancel in its width.
xup_on_n up_on_n up_q vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ starts the pulse, 4x kit area
xup_on_nf up_on_n up_off_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the latch, min
xup_on_p1 up_on_s up_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, 4x kit area
xup_on_p2 up_on_n up_off_n up_on_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ waits for up_off_n to fall
xup_off_n up_off_n up_pass vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ ends the pulse, 4x kit area
xup_off_nf up_off_n up_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the latch, min
xup_off_p1 up_off_s up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up, 4x kit area
xup_off_p2 up_off_n up_on_n up_off_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ waits for up_on_n to fall
xupb_p1 upb_mid up_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same inverter as xdn_p
xupb_n1 upb_mid up_on_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ same inverter as xdn_n
xupb_p2 upb upb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sharp edges on the switch gate
xupb_n2 upb upb_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edges on the switch gate
xup_p1 up_mid up_off_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xupb_p1
xup_n1 up_mid up_off_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xupb_n1
xup_p2 up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xupb_p2
xup_n2 up up_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xupb_n2

* dn and dnb drivers
* The same nor latch with one inverter less, so both nmos switches conduct through every
* transfer and the dn pulse is timed by the same edges as the up pulse.
xdn_on_n dn_on_n dn_q vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xup_on_n
xdn_on_nf dn_on_n dn_off_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xup_on_nf
xdn_on_p1 dn_on_s dn_q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xup_on_p1
xdn_on_p2 dn_on_n dn_off_n dn_on_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xup_on_p2
xdn_off_n dn_off_n dn_pass vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ copy of xup_off_n
xdn_off_nf dn_off_n dn_on_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xup_off_nf
xdn_off_p1 dn_off_s dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xup_off_p1
xdn_off_p2 dn_off_n dn_on_n dn_off_s vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xup_off_p2
xdn_p dn dn_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the output switch on, 4x kit area
xdn_n dn dn_on_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ turns it off, 4x kit area
xdnb_p dnb dn_off_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the dummy switch on, 4x kit area
xdnb_n dnb dn_off_n vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ turns it off, 4x kit area

* wire loads
cw_ref ref vss 1f
cw_fb fb vss 1f
cw_ref_n ref_n vss 0.5f
cw_fb_n fb_n vss 0.5f
cw_hold hold vss 2f
cw_ck_up ck_up vss 2f
cw_ck_dn ck_dn vss 2f
cw_hold_sync hold_sync vss 1f
cw_hold_n hold_n vss 0.5f
cw_dummy_q dummy_q vss 0.5f
cw_up_arm up_arm vss 0.5f
cw_up_arm_s up_arm_s vss 0.2f
cw_up_state_n up_state_n vss 1f
cw_up_s1 up_s1 vss 0.2f
cw_up_s2 up_s2 vss 0.2f
cw_up_q up_q vss 1f
cw_up_pass up_pass vss 1f
cw_dn_arm dn_arm vss 0.5f
cw_dn_arm_s dn_arm_s vss 0.2f
cw_dn_state_n dn_state_n vss 1f
cw_dn_s1 dn_s1 vss 0.2f
cw_dn_s2 dn_s2 vss 0.2f
cw_dn_q dn_q vss 1f
cw_dn_pass dn_pass vss 1f
cw_both_n both_n vss 0.5f
cw_nand_s1 nand_s1 vss 0.2f
cw_nand_s2 nand_s2 vss 0.2f
cw_delay1 delay1 vss 0.5f
cw_delay2 delay2 vss 0.5f
cw_both both vss 0.5f
cw_nor_s nor_s vss 0.2f
cw_reset_n reset_n vss 2f
cw_rst rst vss 1f
cw_up_on_n up_on_n vss 1f
cw_up_off_n up_off_n vss 1f
cw_up_on_s up_on_s vss 0.2f
cw_up_off_s up_off_s vss 0.2f
cw_upb_mid upb_mid vss 0.5f
cw_up_mid up_mid vss 0.5f
cw_dn_on_n dn_on_n vss 1f
cw_dn_off_n dn_off_n vss 1f
cw_dn_on_s dn_on_s vss 0.2f
cw_dn_off_s dn_off_s vss 0.2f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
.ends
