.subckt guisca_analog vdd vss ref_in clk_out clk_logic b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en8 hold early late long

* reference and line
xref vdd vss ref_in ref_line ref_div ref_buffer
xline vdd vss ref_line t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3 delay_line
xlbias vdd vss vctrl vfast vbn vbp icp_n icp_p line_bias

* loop
xbias vdd vss nbias pbias bias
xpfd vdd vss t0 t8 hold up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl icp_n icp_p nbias charge_pump
xlf vdd vss vctrl hold vfast b3 loop_filter

* logic clock and decisions
xdiv vdd vss ref_div clk_logic tspc_div2
xsampler vdd vss t0 t2 t5 t7 t8 clk_logic early late long phase_sampler

* multiplier
xretime vdd vss t2 t6 en1 en2 en3 en4 en5 en6 en7 en8 en_tap1 en_tap2 en_tap3 en_tap4 en_tap5 en_tap6 en_tap7 en_tap8 enable_retime
xdet0 vdd vss t0 vss p0 transition_detector
xdet1 vdd vss t1 en_tap1 p1 transition_detector
xdet2 vdd vss t2 en_tap2 p2 transition_detector
xdet3 vdd vss t3 en_tap3 p3 transition_detector
xdet4 vdd vss t4 en_tap4 p4 transition_detector
xdet5 vdd vss t5 en_tap5 p5 transition_detector
xdet6 vdd vss t6 en_tap6 p6 transition_detector
xdet7 vdd vss t7 en_tap7 p7 transition_detector
xdet8 vdd vss t8 en_tap8 p8 transition_detector
xcomb vdd vss p1 p2 p3 p4 p5 p6 p7 p8 toggle edge_combiner
xclkbuf vdd vss toggle clk_out clock_buffer

* tap load fill
* Every tap sees one detector, two clkbuf_1 inputs and one copy of the pfd's input inverter
* pair. These make up the taps with fewer users.
xfill0 t0 vss vss vdd vdd fill0 sky130_fd_sc_hd__clkbuf_1
xfill8 t8 vss vss vdd vdd fill8 sky130_fd_sc_hd__clkbuf_1
xfill1a t1 vss vss vdd vdd fill1a sky130_fd_sc_hd__clkbuf_1
xfill1b t1 vss vss vdd vdd fill1b sky130_fd_sc_hd__clkbuf_1
xfill3a t3 vss vss vdd vdd fill3a sky130_fd_sc_hd__clkbuf_1
xfill3b t3 vss vss vdd vdd fill3b sky130_fd_sc_hd__clkbuf_1
xfill4a t4 vss vss vdd vdd fill4a sky130_fd_sc_hd__clkbuf_1
xfill4b t4 vss vss vdd vdd fill4b sky130_fd_sc_hd__clkbuf_1
xfill5b t5 vss vss vdd vdd fill5b sky130_fd_sc_hd__clkbuf_1
xfill6 t6 vss vss vdd vdd fill6 sky130_fd_sc_hd__clkbuf_1
xfill7 t7 vss vss vdd vdd fill7 sky130_fd_sc_hd__clkbuf_1

* pfd input copies
xpfill1_in_p pfill1_n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pfd's xref_in_p
xpfill1_in_n pfill1_n t1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pfd's xref_in_n
xpfill1_ck_p pfill1 pfill1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pfd's xref_ck_p
xpfill1_ck_n pfill1 pfill1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pfd's xref_ck_n
xpfill2_in_p pfill2_n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pfd's xref_in_p
xpfill2_in_n pfill2_n t2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pfd's xref_in_n
xpfill2_ck_p pfill2 pfill2_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pfd's xref_ck_p
xpfill2_ck_n pfill2 pfill2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pfd's xref_ck_n
xpfill3_in_p pfill3_n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pfd's xref_in_p
xpfill3_in_n pfill3_n t3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pfd's xref_in_n
xpfill3_ck_p pfill3 pfill3_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pfd's xref_ck_p
xpfill3_ck_n pfill3 pfill3_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pfd's xref_ck_n
xpfill4_in_p pfill4_n t4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pfd's xref_in_p
xpfill4_in_n pfill4_n t4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pfd's xref_in_n
xpfill4_ck_p pfill4 pfill4_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pfd's xref_ck_p
xpfill4_ck_n pfill4 pfill4_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pfd's xref_ck_n
xpfill5_in_p pfill5_n t5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pfd's xref_in_p
xpfill5_in_n pfill5_n t5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pfd's xref_in_n
xpfill5_ck_p pfill5 pfill5_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pfd's xref_ck_p
xpfill5_ck_n pfill5 pfill5_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pfd's xref_ck_n
xpfill6_in_p pfill6_n t6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pfd's xref_in_p
xpfill6_in_n pfill6_n t6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pfd's xref_in_n
xpfill6_ck_p pfill6 pfill6_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pfd's xref_ck_p
xpfill6_ck_n pfill6 pfill6_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pfd's xref_ck_n
xpfill7_in_p pfill7_n t7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of the pfd's xref_in_p
xpfill7_in_n pfill7_n t7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pfd's xref_in_n
xpfill7_ck_p pfill7 pfill7_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the pfd's xref_ck_p
xpfill7_ck_n pfill7 pfill7_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the pfd's xref_ck_n

* wire loads
cw_ref_line ref_line vss 4f
cw_ref_div ref_div vss 3f
cw_t0 t0 vss 8f
cw_t1 t1 vss 8f
cw_t2 t2 vss 8f
cw_t3 t3 vss 8f
cw_t4 t4 vss 8f
cw_t5 t5 vss 8f
cw_t6 t6 vss 8f
cw_t7 t7 vss 8f
cw_t8 t8 vss 8f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_vctrl vctrl vss 5f
cw_vfast vfast vss 3f
cw_icp_n icp_n vss 3f
cw_icp_p icp_p vss 3f
cw_nbias nbias vss 3f
cw_pbias pbias vss 2f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_clk_logic clk_logic vss 5f
cw_p0 p0 vss 1f
cw_p1 p1 vss 4f
cw_p2 p2 vss 4f
cw_p3 p3 vss 4f
cw_p4 p4 vss 4f
cw_p5 p5 vss 4f
cw_p6 p6 vss 4f
cw_p7 p7 vss 4f
cw_p8 p8 vss 4f
cw_toggle toggle vss 2f
cw_en_tap1 en_tap1 vss 3f
cw_en_tap2 en_tap2 vss 3f
cw_en_tap3 en_tap3 vss 3f
cw_en_tap4 en_tap4 vss 3f
cw_en_tap5 en_tap5 vss 3f
cw_en_tap6 en_tap6 vss 3f
cw_en_tap7 en_tap7 vss 3f
cw_en_tap8 en_tap8 vss 3f
cw_fill1a fill1a vss 1f
cw_fill1b fill1b vss 1f
cw_fill3a fill3a vss 1f
cw_fill3b fill3b vss 1f
cw_fill4a fill4a vss 1f
cw_fill4b fill4b vss 1f
cw_fill5b fill5b vss 1f
cw_fill6 fill6 vss 1f
cw_fill7 fill7 vss 1f
cw_fill0 fill0 vss 1f
cw_fill8 fill8 vss 1f
cw_pfill1_n pfill1_n vss 0.5f
cw_pfill1 pfill1 vss 1f
cw_pfill2_n pfill2_n vss 0.5f
cw_pfill2 pfill2 vss 1f
cw_pfill3_n pfill3_n vss 0.5f
cw_pfill3 pfill3 vss 1f
cw_pfill4_n pfill4_n vss 0.5f
cw_pfill4 pfill4 vss 1f
cw_pfill5_n pfill5_n vss 0.5f
cw_pfill5 pfill5 vss 1f
cw_pfill6_n pfill6_n vss 0.5f
cw_pfill6 pfill6 vss 1f
cw_pfill7_n pfill7_n vss 0.5f
cw_pfill7 pfill7 vss 1f
.ends
