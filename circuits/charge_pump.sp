.subckt charge_pump vdd vss up upb dn dnb vctrl icp_n icp_p nbias

* reference diodes
xp1 icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=6 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ large area for matching, wide for headroom at vhi
xn1 icp_n icp_n vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 $ ten unit fingers, long for matching

* output branch
* The down sink has eight of the ten diode fingers. The trim device makes up the rest, driven by
* the replica amplifier, so the down current can be set on either side of the up current.
xp2 up_mirror icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=6 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ copy of p1
xn4 down_sink icp_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ eight unit fingers
xn5 down_sink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ large for matching, lvt keeps trim mid-range

* up cascode
* Its gate sits on vctrl, so up_source stays just above vctrl whatever the switches do
* and the large drain of p2 is kept off that node.
xp7 up_source vctrl up_mirror up_mirror sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ lvt and wide, p2 stays saturated up to 0.95 v

* steering switches
* The pmos switches sit in their own well on up_source, which removes the body effect. Wide
* switches keep up_source and down_sink close to vctrl, so a threshold offset between a switch
* and its dummy moves little charge on those nodes at each transfer.
xp3 vctrl upb up_source up_source sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low drop, 4x the area of a minimum switch
xp4 dummy up up_source up_source sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches p3
xn2 vctrl dn down_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low drop, small gate charge
xn3 dummy dnb down_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches n2

* replica branch
xp5 replica_mirror icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=6 nf=8 ad=18.56 as=23.2 pd=130.32 ps=162.9 $ copy of p2
xp9 replica_source vctrl replica_mirror replica_mirror sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=17.16 ps=25.74 $ copy of p7
xp6 replica vss replica_source replica_source sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of p3, always on
xn6 replica vdd replica_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copy of n2, always on
xn7 replica_sink icp_n vss vss sky130_fd_pr__nfet_01v8 w=48 l=6 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ copy of n4
xn8 replica_sink trim vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ copy of n5

* replica loop
xamp vdd vss replica vctrl trim nbias cp_opamp
xr1 trim miller vss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 26 kohm, zero into the left half plane
xc1 miller replica sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pf, miller across the trim device

* dummy branch buffer
* Three amplifiers in parallel: in idle the buffer absorbs the random difference of the up and
* down currents, and dummy then sits that current over the buffer's transconductance away from
* vctrl, which moves charge at every transfer.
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
cw_up_mirror up_mirror vss 4f
cw_replica_mirror replica_mirror vss 4f
cw_down_sink down_sink vss 2f
cw_dummy dummy vss 3f
cw_trim trim vss 4f
cw_miller miller vss 1f
cw_replica_source replica_source vss 4f
cw_replica replica vss 3f
cw_replica_sink replica_sink vss 2f
.ends
