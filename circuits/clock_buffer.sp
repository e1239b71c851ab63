.subckt clock_buffer vdd vss in out

* four stages with a taper of about 3, an even count so the n/p skew of single stages cancels
xn1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the latch
xp1 b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ p 3x n, trimmed for equal delays
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ taper 2.4
xp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ taper 2.4
xn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 $ taper 3
xp3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ taper 3
xn4 out b3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ about 85 ps edges into 200 ff
xp4 out b3 vdd vdd sky130_fd_pr__pfet_01v8 w=33 l=0.15 nf=4 ad=4.785 as=7.177 pd=34.16 ps=51.24 $ p 3.3x n for equal rise and fall

* wire load
cw_in in vss 2f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1.5f
cw_b3 b3 vss 2f
cw_out out vss 5f
.ends
