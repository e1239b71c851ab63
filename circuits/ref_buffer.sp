.subckt ref_buffer vdd vss ref_in ref_line ref_div

* input, sized as the restoring inverter of a delay_stage
xap a ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08 $ same as xarp in delay_stage
xan a ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xarn in delay_stage

* line drive, the same inverter as the output of a delay_stage
xlp ref_line a vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as xbop in delay_stage
xln ref_line a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xbon in delay_stage

* divider clock
xdp ref_div a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small, light load on node a
xdn ref_div a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum n, light load on a

* wire load
cw_ref_in ref_in vss 2f
cw_a a vss 1f
cw_ref_line ref_line vss 2f
cw_ref_div ref_div vss 2f
.ends
