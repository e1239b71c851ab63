.subckt clock_buffer vdd vss in out

* four stages with a taper of about 3, an even count so the n/p skew of single stages cancels
xn1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um against the small-device mismatch
xp1 b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p 3x n, trimmed for equal delays
xn2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ taper 2.4
xp2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ taper 2.4
xn3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16 $ taper 3
xp3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 $ taper 3
xn4 out b3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ about 85 ps edges into 200 ff
xp4 out b3 vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=0.15 nf=4 ad=4.205 as=6.3075 pd=30.16 ps=45.24 $ p 2.9x n, trimmed for equal rise and fall delay

* wire load
cw_in in vss 2f
cw_b1 b1 vss 1f
cw_b2 b2 vss 1.5f
cw_b3 b3 vss 2f
cw_out out vss 5f
.ends
