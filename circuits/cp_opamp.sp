.subckt cp_opamp vdd vss inp inn out nbias

* bias
xn1 pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the bias branch
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail out of triode
xp2 ncas pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of p1
* The drop across r1 puts the cascode gates about 0.15 V above the sink gates, which leaves the
* sinks just in saturation and the fold nodes low enough for an output at 0.3 V.
xr1 ncas nsink vss sky130_fd_pr__res_high_po w=0.35 l=67 $ drop sets cascode gates above sinks
xn2 nsink nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference of the sinks

* input pair
xp3 tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice p1
xp4 fold_in inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ weak inversion for headroom
xp5 fold_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches p4

* folded cascode
xn3 fold_in nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ tail plus top current
xn4 fold_out nsink vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches n3
xn5 mirror_low ncas fold_in vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xn6 out ncas fold_out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches n5
* The top mirror is a self-biased cascode, its cascode gates one drop across r2 below the
* mirror gates.
xr2 mirror mirror_low vss sky130_fd_pr__res_high_po w=0.35 l=50 $ drop biases the top cascode gates
xp6 mirror mirror_low top_in top_in sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xp7 out mirror_low top_out top_out sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches p6
xp8 top_in mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror
xp9 top_out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches p8

cw_inp inp vss 1f
cw_inn inn vss 1f
cw_out out vss 1f
cw_nbias nbias vss 1f
cw_pgate pgate vss 0.5f
cw_ncas ncas vss 0.5f
cw_nsink nsink vss 0.5f
cw_tail tail vss 1f
cw_fold_in fold_in vss 1f
cw_fold_out fold_out vss 1f
cw_mirror mirror vss 0.5f
cw_mirror_low mirror_low vss 0.5f
cw_top_in top_in vss 0.5f
cw_top_out top_out vss 0.5f
.ends
