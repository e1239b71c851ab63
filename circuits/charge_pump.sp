.subckt charge_pump vdd vss up upb dn dnb vctrl icp_n icp_p nbias

* reference diodes
xp1 icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ wide for headroom at vctrl 1 v, long for matching
xn1 icp_n icp_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=3 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ ten unit fingers

* output branch
* The down sink has eight of the ten diode fingers. The trim device makes up the rest, driven by
* the replica amplifier, so the down current can be set on either side of the up current.
xp2 up_source icp_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ copy of p1
xn4 down_sink icp_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ eight unit fingers
xn5 down_sink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ large for matching, lvt keeps trim mid-range

* steering switches
* The pmos switches sit in their own well on up_source, which removes the body effect and keeps
* the up source in saturation at vctrl = 1 V.
xp3 vctrl upb up_source up_source sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for a low drop at vctrl 1 v, about 6 ff of gate
xp4 dummy up up_source up_source sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches p3
xn2 vctrl dn down_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 ff of gate
xn3 dummy dnb down_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches n2

* replica branch
xp5 replica_source icp_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 $ copy of p2
xp6 replica vss replica_source replica_source sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of p3, always on
xn6 replica vdd replica_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of n2, always on
xn7 replica_sink icp_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ copy of n4
xn8 replica_sink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of n5

* replica loop
xamp vdd vss replica vctrl trim nbias cp_opamp
xr1 trim miller vss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 26 kohm, zero into the left half plane
xc1 miller replica sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, miller across the trim device

* dummy branch buffer
* Three amplifiers in parallel: in idle the buffer absorbs the random difference of the up and
* down currents, and dummy then sits that current over the buffer's transconductance away from
* vctrl. Each volt of that offset costs about 70 fC of error charge per pulse.
xbuffer1 vdd vss vctrl dummy dummy nbias cp_opamp
xbuffer2 vdd vss vctrl dummy dummy nbias cp_opamp
xbuffer3 vdd vss vctrl dummy dummy nbias cp_opamp
xc2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, dominant pole of the buffer

cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_vctrl vctrl vss 3f
cw_icp_n icp_n vss 8f
cw_icp_p icp_p vss 10f
cw_nbias nbias vss 3f
cw_up_source up_source vss 4f
cw_down_sink down_sink vss 2f
cw_dummy dummy vss 3f
cw_trim trim vss 4f
cw_miller miller vss 1f
cw_replica_source replica_source vss 4f
cw_replica replica vss 3f
cw_replica_sink replica_sink vss 2f
.ends
