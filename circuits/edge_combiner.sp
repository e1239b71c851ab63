.subckt edge_combiner vdd vss p1 p2 p3 p4 p5 p6 p7 p8 out

* each nand2 has two stacks with the inputs swapped, so both inputs see the same delay and load

* first level, pairs half a reference period apart
xg15na n15 p1 n15_s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg15nb n15_s1 p5 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg15nc n15 p5 n15_s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg15nd n15_s2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg15pa n15 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xg15pb n15 p5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xi15n a15 n15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3
xi15p a15 n15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ p 2.2x n for equal edges
xg26na n26 p2 n26_s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg26nb n26_s1 p6 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg26nc n26 p6 n26_s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg26nd n26_s2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg26pa n26 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xg26pb n26 p6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xi26n a26 n26 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3
xi26p a26 n26 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ p 2.2x n for equal edges
xg37na n37 p3 n37_s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg37nb n37_s1 p7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg37nc n37 p7 n37_s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg37nd n37_s2 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg37pa n37 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xg37pb n37 p7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xi37n a37 n37 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3
xi37p a37 n37 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ p 2.2x n for equal edges
xg48na n48 p4 n48_s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg48nb n48_s1 p8 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg48nc n48 p8 n48_s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg48nd n48_s2 p4 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg48pa n48 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xg48pb n48 p8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xi48n a48 n48 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3
xi48p a48 n48 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ p 2.2x n for equal edges

* second level
xg1537na n1537 a15 n1537_s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg1537nb n1537_s1 a37 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg1537nc n1537 a37 n1537_s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg1537nd n1537_s2 a15 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg1537pa n1537 a15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xg1537pb n1537 a37 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xi1537n a1537 n1537 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3
xi1537p a1537 n1537 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ p 2.2x n for equal edges
xg2648na n2648 a26 n2648_s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg2648nb n2648_s1 a48 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg2648nc n2648 a48 n2648_s2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg2648nd n2648_s2 a26 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two stacks, balanced with the pmos
xg2648pa n2648 a26 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xg2648pb n2648 a48 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ leading edge of the pulse
xi2648n a2648 n2648 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3
xi2648p a2648 n2648 vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ p 2.2x n for equal edges

* last level, pulse and its complement for the latch
xgtna pulse a1537 pulse_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the latch gates
xgtnb pulse_s1 a2648 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the latch gates
xgtnc pulse a2648 pulse_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the latch gates
xgtnd pulse_s2 a1537 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the latch gates
xgtpa pulse a1537 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch gates
xgtpb pulse a2648 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the latch gates
xitn pulse_b pulse vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast complement, small skew to pulse
xitp pulse_b pulse vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fast complement, small skew to pulse

* toggle pulsed latch
* while pulse is high the pass gate writes d, the complement of x. Its pmos carries the rising edge
* and its nmos the falling one, so the output inverter cancels the n/p skew of the write
xtn x pulse d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, helps the falling edge
xtp x pulse_b d vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sized for equal x edges

* keeper, off during the pulse so the pass gate never fights it
xkp1 k1 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkp2 x pulse k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkn1 x pulse_b k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkn2 k2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output
xon out x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ ratio trimmed for equal rise and fall delay
xop out x vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02 $ ratio trimmed for equal rise and fall delay

* feedback, four inverters so the loop is longer than the widest pulse
xf1n f1 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xf1p f1 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
xf2n f2 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xf2p f2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
xf3n f3 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, delay only
xf3p f3 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, delay only
xf4n d f3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives x through the pass gate
xf4p d f3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives x through the pass gate

* wire load
cw_p1 p1 vss 1f
cw_p2 p2 vss 1f
cw_p3 p3 vss 1f
cw_p4 p4 vss 1f
cw_p5 p5 vss 1f
cw_p6 p6 vss 1f
cw_p7 p7 vss 1f
cw_p8 p8 vss 1f
cw_n15 n15 vss 1f
cw_a15 a15 vss 2f
cw_n15_s1 n15_s1 vss 0.1f
cw_n15_s2 n15_s2 vss 0.1f
cw_n26 n26 vss 1f
cw_a26 a26 vss 2f
cw_n26_s1 n26_s1 vss 0.1f
cw_n26_s2 n26_s2 vss 0.1f
cw_n37 n37 vss 1f
cw_a37 a37 vss 2f
cw_n37_s1 n37_s1 vss 0.1f
cw_n37_s2 n37_s2 vss 0.1f
cw_n48 n48 vss 1f
cw_a48 a48 vss 2f
cw_n48_s1 n48_s1 vss 0.1f
cw_n48_s2 n48_s2 vss 0.1f
cw_n1537 n1537 vss 1f
cw_a1537 a1537 vss 3f
cw_n1537_s1 n1537_s1 vss 0.1f
cw_n1537_s2 n1537_s2 vss 0.1f
cw_n2648 n2648 vss 1f
cw_a2648 a2648 vss 3f
cw_n2648_s1 n2648_s1 vss 0.1f
cw_n2648_s2 n2648_s2 vss 0.1f
cw_pulse pulse vss 2f
cw_pulse_b pulse_b vss 1.5f
cw_pulse_s1 pulse_s1 vss 0.1f
cw_pulse_s2 pulse_s2 vss 0.1f
cw_x x vss 1f
cw_k1 k1 vss 0.2f
cw_k2 k2 vss 0.2f
cw_out out vss 2f
cw_f1 f1 vss 0.5f
cw_f2 f2 vss 0.5f
cw_f3 f3 vss 0.5f
cw_d d vss 1f
.ends
