.subckt transition_detector vdd vss tap en pulse_n

* delayed, inverted tap
xi1n d1 tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the tap load light
xi1p d1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the tap load light
xi2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the pulse width
xi2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the pulse width
xi3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the pulse width
xi3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the pulse width

* nand3
* tap sits at the bottom of the stack, so its gate sees the same channel whatever en is
xn3e pulse_n en s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3-stack pull-down into the combiner, matched path
xn3d s1 d3 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3-stack pull-down into the combiner, matched path
xn3t s2 tap vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ smaller, tap load
xp3e pulse_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xp3d pulse_n d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ ends the pulse
xp3t pulse_n tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, tap load

* wire load
cw_tap tap vss 1f
cw_en en vss 2f
cw_d1 d1 vss 0.5f
cw_d2 d2 vss 0.5f
cw_d3 d3 vss 0.5f
cw_s1 s1 vss 0.2f
cw_s2 s2 vss 0.2f
cw_pulse_n pulse_n vss 2f
.ends
