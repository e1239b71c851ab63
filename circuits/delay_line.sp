.subckt delay_line vdd vss in t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3

* stages
* No input dummy stage: it would delay t0 by a stage against clk_logic and move the sampler's long threshold.
xs1 vdd vss in n1 vbn vbp b0 b1 b2 b3 delay_stage
xs2 vdd vss n1 n2 vbn vbp b0 b1 b2 b3 delay_stage
xs3 vdd vss n2 n3 vbn vbp b0 b1 b2 b3 delay_stage
xs4 vdd vss n3 n4 vbn vbp b0 b1 b2 b3 delay_stage
xs5 vdd vss n4 n5 vbn vbp b0 b1 b2 b3 delay_stage
xs6 vdd vss n5 n6 vbn vbp b0 b1 b2 b3 delay_stage
xs7 vdd vss n6 n7 vbn vbp b0 b1 b2 b3 delay_stage
xs8 vdd vss n7 n8 vbn vbp b0 b1 b2 b3 delay_stage

* output dummy stage
* stage 8 drives the input of a ninth stage on the same band, as every other stage does
xs9 vdd vss n8 n9 vbn vbp b0 b1 b2 b3 delay_stage

* tap buffers, identical on t0 to t8
xa0p m0 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p 2x n, sets a mid-rail threshold
xa0n m0 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ starts the rising tap edge; 14 mV sigma against 55 at 0.42
xb0p t0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ rising tap edge into detector, pfd input and two clock buffers
xb0n t0 m0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap driver n, p at 3.5x
xa1p m1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa1n m1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb1p t1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb1n t1 m1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n
xa2p m2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa2n m2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb2p t2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb2n t2 m2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n
xa3p m3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa3n m3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb3p t3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb3n t3 m3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n
xa4p m4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa4n m4 n4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb4p t4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb4n t4 m4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n
xa5p m5 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa5n m5 n5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb5p t5 m5 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb5n t5 m5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n
xa6p m6 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa6n m6 n6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb6p t6 m6 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb6n t6 m6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n
xa7p m7 n7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa7n m7 n7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb7p t7 m7 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb7n t7 m7 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n
xa8p m8 n8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xa0p
xa8n m8 n8 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xa0n
xb8p t8 m8 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ copy of xb0p
xb8n t8 m8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xb0n

* wire load
cw_in in vss 1f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
cw_n4 n4 vss 1f
cw_n5 n5 vss 1f
cw_n6 n6 vss 1f
cw_n7 n7 vss 1f
cw_n8 n8 vss 1f
cw_n9 n9 vss 1f
cw_m0 m0 vss 1f
cw_m1 m1 vss 1f
cw_m2 m2 vss 1f
cw_m3 m3 vss 1f
cw_m4 m4 vss 1f
cw_m5 m5 vss 1f
cw_m6 m6 vss 1f
cw_m7 m7 vss 1f
cw_m8 m8 vss 1f
cw_t0 t0 vss 5f
cw_t1 t1 vss 5f
cw_t2 t2 vss 5f
cw_t3 t3 vss 5f
cw_t4 t4 vss 5f
cw_t5 t5 vss 5f
cw_t6 t6 vss 5f
cw_t7 t7 vss 5f
cw_t8 t8 vss 5f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_b0 b0 vss 10f
cw_b1 b1 vss 10f
cw_b2 b2 vss 10f
cw_b3 b3 vss 10f
.ends
