.subckt delay_stage vdd vss in out vbn vbp b0 b1 b2 b3

* Two inverting halves, so every edge ramps once on the nmos side and once on the
* pmos side, and their current and threshold errors cancel instead of adding up
* along the line. Each side is four fingers of the unit that line_bias copies.

* half a, starved inverter
xasp pa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ long for mirror accuracy, lvt for headroom
xaip xa in pa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=4 ad=0.87 as=1.305 pd=1.16 ps=4.74 $ lvt at its lmin, 1.5 um fingers so the ramp follows vbp at ss
xain xa in na vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=4 ad=0.4872 as=0.7308 pd=1.16 ps=3.42 $ lmin and wide so the ramp follows vbn at ss, and in series with the sink it adds little flicker
xasn na vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=1.16 ps=10.74 $ long for mirror accuracy

* half a, fixed load and band
xacf xa vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ fixed load, present in every band
xac0a xa as0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 0, one unit cap
xas0 as0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 switch, minimum size
xac1a xa as1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 1, two unit caps
xac1b xa as1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 1, two unit caps
xas1 as1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit 1 switch, twice bit 0
xac2a xa as2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xac2b xa as2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xac2c xa as2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xac2d xa as2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xas2 as2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bit 2 switch, four times bit 0
xac3a xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xac3b xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xac3c xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xac3d xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xac3e xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xac3f xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xac3g xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xac3h xa as3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xas3 as3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ bit 3 switch, eight times bit 0

* half a, restoring inverter and buffer
xarp ra xa vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08 $ p 3.5x n for mid-rail threshold
xarn ra xa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ n side of the 3.5:1 ratio
xaop mid ra vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ p 3.5x n, drives half b
xaon mid ra vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffer n, drives half b

* half b, starved inverter
xbsp pb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=1.16 ps=13.74 $ long for mirror accuracy, lvt for headroom
xbip xb mid pb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=4 ad=0.87 as=1.305 pd=1.16 ps=4.74 $ lvt at its lmin, 1.5 um fingers so the ramp follows vbp at ss
xbin xb mid nb vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=4 ad=0.4872 as=0.7308 pd=1.16 ps=3.42 $ lmin and wide so the ramp follows vbn at ss, and in series with the sink it adds little flicker
xbsn nb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=1.16 ps=10.74 $ long for mirror accuracy

* half b, fixed load and band
xbcf xb vss sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 $ fixed load, present in every band
xbc0a xb bs0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 0, one unit cap
xbs0 bs0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0 switch, minimum size
xbc1a xb bs1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 1, two unit caps
xbc1b xb bs1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 1, two unit caps
xbs1 bs1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit 1 switch, twice bit 0
xbc2a xb bs2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xbc2b xb bs2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xbc2c xb bs2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xbc2d xb bs2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 2, four unit caps
xbs2 bs2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ bit 2 switch, four times bit 0
xbc3a xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbc3b xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbc3c xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbc3d xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbc3e xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbc3f xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbc3g xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbc3h xb bs3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ band bit 3, eight unit caps
xbs3 bs3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ bit 3 switch, eight times bit 0

* half b, restoring inverter and buffer
xbrp rb xb vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08 $ p 3.5x n for mid-rail threshold
xbrn rb xb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ n side of the 3.5:1 ratio
xbop out rb vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ p 3.5x n, drives the next stage
xbon out rb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ buffer n, drives the next stage

* wire load
cw_in in vss 1f
cw_mid mid vss 1f
cw_out out vss 1f
cw_xa xa vss 2f
cw_xb xb vss 2f
cw_ra ra vss 0.5f
cw_rb rb vss 0.5f
cw_pa pa vss 0.5f
cw_na na vss 0.5f
cw_pb pb vss 0.5f
cw_nb nb vss 0.5f
cw_as0 as0 vss 0.2f
cw_as1 as1 vss 0.3f
cw_as2 as2 vss 0.5f
cw_as3 as3 vss 1f
cw_bs0 bs0 vss 0.2f
cw_bs1 bs1 vss 0.3f
cw_bs2 bs2 vss 0.5f
cw_bs3 bs3 vss 1f
cw_vbn vbn vss 2f
cw_vbp vbp vss 2f
cw_b0 b0 vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2f
.ends
