.subckt line_bias vdd vss vctrl vfast vbn vbp icp_n icp_p

* amplifier bias
* The floor devices' gates on vfast take a kick from vbp through their gate-drain capacitance at
* every move of vctrl, and the line sees vctrl through vfast's recovery as well. At 8 ua in a
* 8/2 pair the amplifier restored vfast in about 30 ns, inside the loop's settling, which left a
* tail in the held cycles. A 96 ua tail into a 32/1 pair restores it within two cycles.
xbr pb vss vss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 140 kohm, 8 ua into the bias diode
xbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode, one twelfth of xat

* vk = vdd/16 from sixteen equal units
xk1 vdd k1 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk2 k1 k2 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk3 k2 k3 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk4 k3 k4 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk5 k4 k5 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk6 k5 k6 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk7 k6 k7 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk8 k7 k8 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk9 k8 k9 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk10 k9 k10 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk11 k10 k11 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk12 k11 k12 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk13 k12 k13 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk14 k13 k14 vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk15 k14 vk vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units
xk16 vk vss vss sky130_fd_pr__res_high_po w=0.69 l=83.7 $ one of sixteen equal units

* replica amplifier: holds the replica source at vk, so vfast carries vk/R per unit
xat at pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ tail, twelve times the bias diode, about 96 ua
xa1 an vk at vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ pmos pair for inputs near vss, wide for gm into the floor gates
xa2 vfast rs at vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches xa1
xa3 an an vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror load, its pole far above the loop around vfast
xa4 vfast an vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirrors xa3

* The converter, floor and replica nfets are units of 20/1 over 10 kOhm, bodies on
* their sources (isolated p-well), so the body effect does not multiply R.

* replica, one unit
xrd rd rd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load of the replica unit
xrn rd vfast rs rs sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one unit of 20/1 over 10 kohm
xrr rs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ the 10 kohm of one unit

* The vbp and vbn diodes carry four times the line current, so that the bias nodes, loaded by
* the gates of eighteen current sources each, follow vctrl within about 3 ns, well inside the loop
* bandwidth. Converter and floor are scaled with them and keep their units.

* floor, twenty units at vfast
xfn1 vbp vfast fs fs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xfn2 vbp vfast fs fs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xfn3 vbp vfast fs fs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xfn4 vbp vfast fs fs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xfn5 vbp vfast fs fs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xfr1 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr2 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr3 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr4 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr5 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr6 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr7 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr8 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr9 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr10 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr11 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr12 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr13 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr14 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr15 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr16 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr17 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr18 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr19 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit
xfr20 fs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one floor unit

* converter, sixteen units at vctrl
xcn1 vbp vctrl cs cs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xcn2 vbp vctrl cs cs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xcn3 vbp vctrl cs cs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xcn4 vbp vctrl cs cs sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74 $ four units a device
xcr1 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr2 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr3 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr4 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr5 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr6 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr7 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr8 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr9 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr10 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr11 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr12 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr13 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr14 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr15 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit
xcr16 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm of one converter unit

* four times the line current into eight units of the stage pull-up (stage = four units, twice the line current)
xlpa lp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ same device as the stage source
xlpb lp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ same device as the stage source
xlsa vbp vss lp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=4 ad=0.87 as=1.305 pd=1.16 ps=4.74 $ copy of the stage switch, on
xlsb vbp vss lp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=4 ad=0.87 as=1.305 pd=1.16 ps=4.74 $ copy of the stage switch, on

* four times the line current into eight units of the stage pull-down
xmpa mp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ same device as the stage source
xmpb mp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ same device as the stage source
xmsa vbn vss mp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=4 ad=0.87 as=1.305 pd=1.16 ps=4.74 $ copy of the stage switch, on
xmsb vbn vss mp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=4 ad=0.87 as=1.305 pd=1.16 ps=4.74 $ copy of the stage switch, on
xns vbn vdd mn vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=8 ad=0.9744 as=1.218 pd=2.32 ps=4.58 $ copy of the stage switch, on
xnn mn vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 nf=8 ad=5.22 as=6.525 pd=2.32 ps=11.9 $ same finger as the stage sink

* pump reference sourced into icp_n
xpp pp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the stage source
xps icp_n vss pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider, icp_n sits higher than vbp

* The pump's pmos diode leaves icp_p near 0.25 V, too low for a copy of the stage
* pull-down; a wide 40/1 mirror of its own runs saturated there.
xqp qp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the stage source
xqs qn vss qp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xps
xqd qn qn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide 40/1 diode, saturated near 0.25 v
xqn icp_p qn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ mirrors xqd

* wire load
cw_vctrl vctrl vss 2f
cw_vfast vfast vss 5f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_icp_n icp_n vss 20f
cw_icp_p icp_p vss 20f
cw_pb pb vss 1f
cw_k1 k1 vss 1f
cw_k2 k2 vss 1f
cw_k3 k3 vss 1f
cw_k4 k4 vss 1f
cw_k5 k5 vss 1f
cw_k6 k6 vss 1f
cw_k7 k7 vss 1f
cw_k8 k8 vss 1f
cw_k9 k9 vss 1f
cw_k10 k10 vss 1f
cw_k11 k11 vss 1f
cw_k12 k12 vss 1f
cw_k13 k13 vss 1f
cw_k14 k14 vss 1f
cw_vk vk vss 1f
cw_at at vss 1f
cw_an an vss 1f
cw_rs rs vss 1f
cw_rd rd vss 1f
cw_fs fs vss 2f
cw_cs cs vss 2f
cw_lp lp vss 0.5f
cw_mp mp vss 0.5f
cw_mn mn vss 0.5f
cw_pp pp vss 0.5f
cw_qp qp vss 0.5f
cw_qn qn vss 1f
.ends
