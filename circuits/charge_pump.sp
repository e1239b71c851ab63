.subckt charge_pump vdd vss up upb dn dnb vctrl icp_n icp_p nbias

* reference diodes
* icp_p carries the gates of p1, p2 and p5. At l = 6 they made it follow the line current in about
* 50 ns against icp_n's 10 ns, and the trim loop rang while it chased the difference, which moved
* charge onto vctrl for 100 ns after each step of vctrl. At l = 3 icp_p follows in about 6 ns.
xp1 icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 192 um2 for matching, fast gate line, wide for headroom at vhi
xn1 icp_n icp_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ ten unit fingers, long for matching

* output branch
* The down sink has eight of the ten diode fingers. The trim device makes up the rest, driven by
* the replica amplifier, so the down current can be set on either side of the up current.
xp2 up_mirror icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ copy of p1
xn4 down_sink icp_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ eight unit fingers
xn5 down_sink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ large for matching, lvt keeps trim mid-range

* up cascode
* Its gate sits on a fixed bias, which holds p2's drain about 0.3 V under vdd at any vctrl. With
* the gate on vctrl, p2 left saturation above 0.82 V at ss, 1.71 V and -40 C.
xp7 up_source cascode_gate up_mirror up_mirror sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ lvt and wide, saturated up to vhi

* steering switches
* The pmos switches sit in their own well on up_source, which removes the body effect. Wide
* switches keep up_source and down_sink close to vctrl, so a threshold offset between a switch
* and its dummy moves little charge on those nodes at each transfer.
xp3 vctrl upb up_source up_source sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low drop, 4x the area of a minimum switch
xp4 dummy up up_source up_source sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches p3
xn2 vctrl dn down_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low drop, small gate charge
xn3 dummy dnb down_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches n2

* replica branch
xp5 replica_mirror icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=3 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ copy of p2
xp9 replica_source cascode_gate replica_mirror replica_mirror sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ copy of p7
xp6 replica vss replica_source replica_source sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of p3, always on
xn6 replica vdd replica_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of n2, always on
xn7 replica_sink icp_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ copy of n4
xn8 replica_sink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ copy of n5

* up cascode bias
xp14 cascode_diode cascode_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near the density of p7
xr3 cascode_diode cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 26 kohm, its drop is most of the 0.3 v across p2
xn14 cascode_gate nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the bias reference, fixed current
xc3 cascode_gate vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.45 pf, holds the gates through the switch edges

* replica loop
xamp vdd vss replica vctrl trim nbias cp_opamp
xr1 trim miller vss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 26 kohm, zero into the left half plane
xc1 miller replica sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, miller across the trim device

* dummy buffer
* A single-stage amplifier in unity gain holds dummy on vctrl, with its output node as the
* dominant pole, so dummy follows a vctrl step within a few ns. Its tail is about twice the pump
* current, so it can sink the up current that flows into dummy during a down-only pulse.
xn9 buffer_bias icp_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two unit fingers of n1, a fifth of the pump current
xp10 buffer_bias buffer_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ short, tail matching does not matter
xp11 buffer_tail buffer_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54 $ twelve times p10, wide for headroom at vhi
* The pair sits in its own well on the tail, which keeps its source drop low at the top of the window.
xp12 buffer_gate vctrl buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ 240 um2 for offset, weak inversion for headroom
xp13 dummy dummy buffer_tail buffer_tail sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 $ matches p12

* low-voltage cascode mirror
* The mirror's gate node is the pair's drain, one gate voltage up, so the pair keeps its
* headroom down to vlo. The cascodes have their own bias, which holds both mirror drains at
* one voltage.
xn12 buffer_gate buffer_cascode buffer_low_in vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ cascode, short and fast
xn13 dummy buffer_cascode buffer_low_out vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches n12
xn10 buffer_low_in buffer_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ lvt keeps the gate node low, area for offset
xn11 buffer_low_out buffer_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ matches n10
xp17 buffer_cascode buffer_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of p10, tracks the tail
xn15 buffer_cascode buffer_cascode vss vss sky130_fd_pr__nfet_01v8_lvt w=1.33 l=1 ad=0.39 as=0.39 pd=3.24 ps=3.24 $ eight times the cascodes' density, mirror drains about 0.18 v up
xc5 buffer_cascode vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pf, holds the cascode gates through the switch edges

* offset trim
* The pair's drain voltages still part by vctrl less one gate voltage, which left several mV of
* offset at the ends of the window. A slow amplifier trims it out: n16 makes the output side sink
* twice the input side's current, and p18 returns the difference as set by the amplifier.
xn16 buffer_low_out buffer_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ copy of n11
xp18 buffer_low_out offset_trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ balances near 0.9 v, where the amplifier's own offset is least
xamp_offset vdd vss dummy vctrl offset_trim nbias cp_opamp
xc4 offset_trim vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pf, keeps the trim far slower than the buffer
xc2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff, takes the switch edges

cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_vctrl vctrl vss 3f
cw_icp_n icp_n vss 8f
cw_icp_p icp_p vss 10f
cw_nbias nbias vss 3f
cw_up_source up_source vss 4f
cw_up_mirror up_mirror vss 4f
cw_replica_mirror replica_mirror vss 4f
cw_down_sink down_sink vss 2f
cw_dummy dummy vss 3f
cw_buffer_bias buffer_bias vss 1f
cw_buffer_tail buffer_tail vss 3f
cw_buffer_gate buffer_gate vss 2f
cw_buffer_cascode buffer_cascode vss 1f
cw_offset_trim offset_trim vss 2f
cw_cascode_diode cascode_diode vss 1f
cw_cascode_gate cascode_gate vss 2f
cw_buffer_low_in buffer_low_in vss 1f
cw_buffer_low_out buffer_low_out vss 1f
cw_trim trim vss 4f
cw_miller miller vss 1f
cw_replica_source replica_source vss 4f
cw_replica replica vss 3f
cw_replica_sink replica_sink vss 2f
.ends
