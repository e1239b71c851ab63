.subckt loop_filter vdd vss vctrl hold vfast

* loop capacitor, three 0.5 pf units
* The converter gates in line_bias add 0.67 to 0.87 pf on vctrl.
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ 0.5 pf; 1.5 pf in all puts the bandwidth inside 4 to 12 mhz at ss_hot and ff_cold
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ copy of xc1
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 $ copy of xc1

* hold switch
xn1 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold_b inverter, minimum n
xp1 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold_b inverter, p wider than n
xn2 vctrl hold vfast vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, on near vfast at 1.71 v
xp2 vctrl hold_b vfast vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, on near vfast at 1.71 v

cw_vctrl vctrl vss 5f
cw_hold hold vss 1f
cw_hold_b hold_b vss 1f
cw_vfast vfast vss 2f
.ends
