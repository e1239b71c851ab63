.subckt loop_filter vdd vss vctrl hold vfast b3

* loop capacitor
* The converter gates and the pump add about 0.8 pf on vctrl. The loop gain goes as
* 1/(R C), and the band search lands low at the slow corner and high at the fast one, since the
* line's delay at vfast goes as R C as well. Band bit 3 therefore adds a unit, which
* narrows the spread of the bandwidth over corners. Three fixed units and one on band bit 3
* put the bandwidth near the middle of 4 to 12 mhz at ss_hot, tt and ff_cold.
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pf
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ copy of xc1
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ copy of xc1
xc4 vctrl band_plate sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ copy of xc1, on bands 8 to 15
xn3 band_plate b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.3 kohm, 0.15 ns with xc4

* hold switch
xn1 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold_b inverter, minimum n
xp1 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold_b inverter, p wider than n
xn2 vctrl hold vfast vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, on near vfast at 1.71 v
xp2 vctrl hold_b vfast vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, on near vfast at 1.71 v

cw_vctrl vctrl vss 5f
cw_hold hold vss 1f
cw_hold_b hold_b vss 1f
cw_vfast vfast vss 2f
cw_band_plate band_plate vss 2f
cw_b3 b3 vss 1f
.ends
