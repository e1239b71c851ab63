* beta multiplier, about 12 uA a branch
* nbias mirrors into nfet_01v8 w=4 l=2 and pbias into pfet_01v8_lvt w=8 l=2, each at the branch current
.subckt bias vdd vss nbias pbias

* core
xn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reference device of nbias
xn2 pbias nbias source vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8x n1 sets the delta vgs
xr1 source vss vss sky130_fd_pr__res_high_po w=1.41 l=46 $ sets the branch current
xp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ reference device of pbias
xp2 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of p1

* start-up
* The inverter on nbias holds start high while the core is off, and n3 then pulls pbias down.
* Once the core runs, nbias sits far above the inverter threshold and only the leakage of the
* long p3 remains.
xp3 start nbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, threshold well below nbias
xn3 start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers p3 once nbias is up
xn4 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias down at start-up

cw_nbias nbias vss 2f
cw_pbias pbias vss 2f
cw_source source vss 1f
cw_start start vss 0.5f
.ends
