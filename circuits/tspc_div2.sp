.subckt tspc_div2 vdd vss clk out

* input stage, follows state_n while clk is low
xin_p1 in_s state_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, p 2x n
xin_p2 sense clk in_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, p 2x n
xin_n sense state_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ near min

* precharge stage
xpre_p dyn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
xpre_n1 dyn sense pre_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down 2x
xpre_n2 pre_s clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down 2x

* output stage, state_n fed back so it flips on every rising clk
xout_p state_n dyn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the feedback and buffer
xout_n1 state_n clk out_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down 2x
xout_n2 out_s dyn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pull-down 2x

* buffer to clk_logic
xbuf_p1 state state_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on state_n
xbuf_n1 state state_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on state_n
xbuf_p2 out state vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 15 fF logic clock load
xbuf_n2 out state vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 15 fF logic clock load

* wire loads
cw_clk clk vss 1f
cw_in_s in_s vss 0.2f
cw_sense sense vss 0.5f
cw_dyn dyn vss 0.5f
cw_pre_s pre_s vss 0.2f
cw_state_n state_n vss 1f
cw_out_s out_s vss 0.2f
cw_state state vss 0.5f
cw_out out vss 2f
.ends
