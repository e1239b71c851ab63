# Guisca

Guisca is the sampling-clock IP for a pipelined ADC on SKY130 at 1.8 V. It is a multiplying DLL: an eight-stage current-starved delay line locks to one period of the 200 MHz reference, a transition detector on each tap turns its rising edge into a short pulse, and an edge combiner with a toggle pulsed latch (TPL) flips the output on every enabled pulse. Taps 4 and 8 give 200 MHz, the even taps 400 MHz and all eight 800 MHz, each at 50% duty cycle whatever the reference duty cycle. Tap 8 closes the loop in every mode, so a ratio change needs no relock.

```
ref_in ─► ref_buffer ─┬─► delay_line (8 × delay_stage, band b3..b0) ─► t0 … t8, nine equal tap buffers
                      │        ▲ vbn, vbp                               │
                      │   line_bias ◄── vctrl                           ├─► transition_detector × 8 ─► edge_combiner + TPL ─► clock_buffer ─► clk_out
                      │        ▲                                        │        ▲ en1 … en8                                    200 fF
                      │   t0, t8 ─► pfd ─► charge_pump ─► loop_filter ──┘   enable_retime (t6, t2) ◄── en (logic)
                      │   t0, t2, t5, t7, t8, clk_logic ─► phase_sampler ─► early, late, long ─► logic
                      └─► tspc_div2 ─► clk_logic (100 MHz) ─► logic ─► band, en, hold
bias (beta multiplier) ─► cp_opamp (pump replica amplifier)
```

## Results

Every figure below comes from the CI sign-off run of 2026-12-22 (`.ci/run` on a clean clone of commit 9cf06de with an empty HOME, which runs `signoff run signoff/edge_combiner.toml` and `signoff run signoff/guisca.toml`). "Schematic" figures are ngspice on the hand-written netlists with estimated wire loads, except that the edge combiner is its netlist extracted from the layout (Magic, capacitance only) in every bench that holds it: duty, combiner, loop and the model's block runs. "Schematic, extracted combiner" marks the rows whose benches hold it. "Model" figures come from the model fed by block simulations on those netlists at the same corner, and "flow" figures from the stock OpenROAD flow's routed guisca_ctrl. Both configurations ended in SIGNOFF PASS in that run. The items still on signoff/pending are the project's own: the pump's slow settling after a vctrl step and the line's input dummy stage.

| Row | Limit | Source | tt | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| band_low | at most 4.55 ns | schematic | 3.22 ns | 4.21 ns | 2.43 ns | met |
| band_high | at least 5.56 ns | schematic | 9.13 ns | 12.69 ns | 6.19 ns | met |
| band_overlap | at least 1 ps | schematic | 1191 ps | 1366 ps | 927 ps | met |
| bandwidth, small-signal at lock | 4 to 12 MHz | model | 6.74 MHz | 4.69 MHz | 9.54 MHz | met |
| lock_time | at most 4 µs | model | 1.05 µs | 1.02 µs | 1.09 µs | met |
| ratio_settle | at most 2 cycles | model | 1.60 | 1.63 | 1.58 | met |
| random_jitter (estimate) | at most 10 ps | model | 3.38 ps | 3.25 ps | 3.84 ps | met |
| lock_tt, lock | locked | schematic, extracted combiner | 1 | 1 | 1 | met |
| static_phase | at most 30 ps | schematic, extracted combiner | 0.1 ps | 2.1 ps | 0.6 ps | met |
| static_phase_mismatch, at the lock point, 10 samples, 3σ about the mean | at most 30 ps | schematic | −18.1 to 16.9 ps | −20.0 to 22.5 ps | −22.6 to 21.4 ps | met |
| power | at most 8 mW | schematic, extracted combiner | 7.09 mW | | | met |
| model_agreement | at most 20% | model and schematic, extracted combiner | 8.8% | 6.4% | 9.4% | met |
| loop_overshoot, from 300 ps short | at most 5% | schematic, extracted combiner | 0.09% | 0.28% | 0.27% | met |
| held_drift, trend over the held cycles | at most 0.2 ps a cycle | schematic, extracted combiner | 0.028 | 0.098 | 0.090 | met |
| pump_match, up against down from vlo to vhi | at most 1% | schematic | 0.0031% | 0.0056% | 0.0031% | met |
| pump_dummy_offset, idle dummy against vctrl from vlo to vhi | at most 1 mV | schematic | 0.24 mV | 0.26 mV | 0.22 mV | met |
| deterministic_jitter, stretch | at most 40 ps | schematic, extracted combiner | 8.7 ps | 6.0 ps | 9.2 ps | printed, gates nothing |
| logic_failures, logic_cases | 0, at least 7 | model around guisca_ctrl | 0, 14 | | | met |
| route_violations | 0 | flow | 0 | | | met |
| setup_slack_slow, setup_slack_fast, 5% derate | at least 0 ns | flow | 0.203 ns at slow, 1.235 ns at fast | | | met |
| hold_slack_slow, hold_slack_fast, 5% derate | at least 0 ns | flow | 0.199 ns at slow, 0.080 ns at fast | | | met |
| logic_power, estimate at tt_025C_1v80, activity 0.1 | | flow | 0.548 mW | | | printed, gates nothing |
| total_power_mw, goal: power plus logic_power | at most 8 mW | schematic and flow | 7.637 mW | | | met |

The duty rows and the project's own rows run at five corners (duty and combiner rows on the extracted combiner):

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| duty_800_corners, worst 800 MHz cycle, line 30 ps long, worse TPL state | 46% to 54% | 48.4% | 48.7% | 51.4% | 48.2% | 51.5% |
| duty_800_low, lowest of the four cycles in either TPL state, 10 mismatch samples at tt, mean less 3σ | at least 46% | 46.93% | | | | |
| duty_800_high, highest of the four cycles in either TPL state, 10 mismatch samples at tt, mean plus 3σ | at most 54% | 52.13% | | | | |
| band8_sampler_margin, tap 8's high time left at t0 + 150 ps, worst band the search visits, 45% reference | at least 0 ns | 1.83 ns | 1.93 ns | 0.44 ns | 1.84 ns | 1.88 ns |
| combiner_duty_tpl_states, worst 800 MHz cycle from both TPL states, taps 30 ps long | 46% to 54% | 48.6% | 48.6% | 48.8% | 48.4% | 51.3% |
| tap_high_gap, largest gap between a tap's high time and t0's, every band at vfast | at most 250 ps | 62.3 ps | 98.8 ps | 50.3 ps | 53.3 ps | 67.4 ps |

With the line 30 ps long one cycle in four is 30 ps short in its high time in one TPL state and in its low time in the other (48.8% and 51.2% before any mismatch), so under mismatch the lowest and the highest cycle are judged apart. Over the 10 samples the lowest cycle has a mean of 48.49% and a σ of 0.52%, the highest a mean of 51.37% and a σ of 0.25%. The worst cycle of the worse state, which took either side of 50% from sample to sample, is printed as duty_pct and judged only at the corners.

The loop is first-order on transistors: the start decay overshoots by 0.3% at most at the three corners, and the time constants of the model and the transistors agree within 8.8%, 6.4% and 9.4% at tt, ss_hot and ff_cold (same run). The period step comes at reference cycle 60 of the same run, from the loop's own lock:

| Decay | tt | ss_hot | ff_cold |
|---|---|---|---|
| from 300 ps short, model against transistors | 25.95 against 23.84 ns | 36.46 against 34.29 ns | 20.21 against 19.85 ns |
| after the 50 ps period step, model against transistors | 23.62 against 23.71 ns | 34.03 against 34.23 ns | 16.69 against 18.42 ns |
| small-signal bandwidth after the step, transistors | 6.71 MHz | 4.65 MHz | 8.64 MHz |
| first held cycle | 29 | 39 | 25 |
| trend of the error over the eight cycles before the step, transistors and model | 0.030 and 0.000 ps a cycle | 0.091 and 0.029 ps a cycle | 0.095 and 0.000 ps a cycle |
| vctrl at lock | 0.7449 V | 0.6857 V | 0.6737 V |

The model bench's bandwidth row reads the model's decay over the same 26 cycles after the step, so at ss_hot it gives 34.03 ns (4.69 MHz) as the loop bench's model does; over 58 cycles the same model read 29.2 ns, because a tail of a few ps settles more slowly and a longer record moves the fitted final value (design notes). The band search on transistors and the model bench's search keep the same band at each corner (10, 3 and 15).

![lock transient at tt](doc/lock_tt.png)

The plot is the tt loop bench's run above (benches/plot_lock.py on its start_trace.txt; make loop-tt makes the same plot from a fresh run): t8 minus t0 at each reference edge, with the ±50 ps lock window shaded, and vctrl, from 300 ps short through the held cycles to the period step at 300 ns.

Time of the same run on 8 cores: 32.4 minutes from start to end and 172.4 CPU-minutes (user and system time of `.ci/run`, 171.1 of them user time), against the aim of 40 minutes and 180 CPU-minutes. guisca's sign-off took 25.5 minutes for the rows and 6.6 for the faults, and the edge combiner's configuration under a minute. Against the CI run of 90efd1d (29.8 minutes, 170.1 CPU-minutes), the single closed-loop run saved 11 CPU-minutes in the loop bench, and the offset bench's lock point and the new pump took them back: the offset runs' wall time went from 22.1 to 42.0 minutes. The machine's load moves the CPU time by about a tenth between runs of the same benches, so the aim is met with little margin. The command benches print their own CPU time; for the deck benches the table gives the minutes from each run's deck to its log, summed over the runs, which is wall time on a machine loaded to about 10 runs on 8 cores, not CPU time.

| Bench | Runs | tt | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|
| loop, CPU, the closed-loop run and the model beside it | 3 | 19.2 min | 18.9 min | 23.1 min | 61.2 min |
| loop, start to end | | 17.2 min | 17.0 min | 20.7 min | |
| model, CPU | 3 | 3.8 min | 3.5 min | 4.5 min | 11.8 min |
| offset, wall, 10 samples a corner, lock point and two skew runs a sample | 30 | | | | 42.0 min, longest 2.2 min |
| duty, wall, 10 samples at tt and five corners | 15 | | | | 16.3 min, longest 1.6 min |
| line, wall, five corners | 5 | | | | 18.4 min, longest 5.2 min |
| combiner, wall, five corners | 5 | | | | 4.5 min, longest 1.0 min |
| pump_window, wall, three corners | 3 | | | | 2.5 min, longest 0.9 min |
| combiner of edge_combiner.toml, wall, five corners, extracted | 5 | | | | under 0.1 min |
| flow, no corner, NUM_CORES = 2 | 1 | | | | 2.8 min wall |
| logic, no corner | 1 | | | | under 1 min |

The planted faults, each a patch applied to a copy, were all caught in the same run:

| Fault | Slip | Caught by |
|---|---|---|
| layout_missing_a37_via (edge_combiner.toml) | the via1 from the a37 inverter's output onto its wire to the second level left out of the layout script | lvs, 47 nets in the layout against 46 |
| logic_ignores_long | the band search reads late and ignores long | logic_failures, 2 failures |
| pump_reference_short | the pump's up reference diode at six of its eight fingers, so both pump currents rise by a third | bandwidth, 14.81 MHz at ff_cold |
| t8_buffer_on_dummy | the t8 tap buffer on the output dummy stage, so t0 to t8 spans nine stages | band_low, 4.70 ns at ss_hot |

### Release runs

`signoff run signoff/edge_combiner.toml --release` on commit 3aa6670 ended in SIGNOFF PASS. `signoff run signoff/guisca.toml --release` on commit 9ad75f0 ended in SIGNOFF FAIL: the loop bench at ff_cold passed its 30-minute time-out and gave no value, because that run shared the 8 cores with a whole `.ci/run` of the same commit (43.7 minutes wall, 143.6 CPU-minutes of user time). That `.ci/run` failed in the same way. Neither verdict says anything of the design's rows; both runs must be made again one at a time.

## Edge combiner layout

The edge combiner with its TPL is the one drawn block. layout/edge_combiner.tcl places the kit's own device generators in Magic and wires them by hand; `make layout` writes build/layout/edge_combiner.gds. The AND tree is one row, vss at the bottom, nmos, three metal2 tracks, pmos and vdd. The (1,5) and (4,8) gates mirror the (3,7) and (2,6) gates about the block's centre line, each second-level gate sits halfway between its two inputs, and the last gate sits on the centre line, so the four pairs see the same wiring. The TPL is a second row above it, with its n and p rows mirrored about the latch's own tracks. In the CI run's extracted netlist the wiring capacitance of p1 to p8 is 2.78 to 2.89 fF, a15, a26, a37 and a48 lie within 0.08 fF of each other, and a1537 and a2648 within 0.02 fF.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | metal1 rails of the tree row |
| p1 … p8 | in | active-low detector pulses, metal3 at the bottom edge, each pair either side of its gate |
| out | out | TPL output to the clock buffer, metal3 at the top edge |

Figures of the CI run of 90efd1d (`signoff run signoff/edge_combiner.toml`, extracted layout, capacitance only), the same as in that of 792969b:

| Figure | Value |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 72 devices and 11 ports match |
| area | 1678.3 µm² |
| wiring capacitance | 207.6 fF |

| Row or figure, 800 MHz from eight evenly spaced 200 ps pulses through 2 kΩ, into the clock buffer | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| combiner_duty, worst cycle at the TPL output, worse TPL state | 49% to 51% | 50.10% | 50.48% | 50.05% | 49.66% | 50.50% |
| duty at the clock buffer's output, last run (printed) | | 49.84% | 50.01% | 50.01% | 49.68% | 50.06% |
| combiner power (printed) | | 0.87 mW | 0.81 mW | 0.95 mW | 0.86 mW | 0.88 mW |

The 200 ps pulses lie within the detector's own, 188 ps at ff_cold to 327 ps at ss_hot (guisca's combiner bench, same run). The four cycles of one run differ by at most 0.07%, 0.9 ps, so the pairs' paths match; the offset that all four share is the TPL's rise against its fall. The clock buffer in that bench is the schematic, listed by signoff as kit devices in no layout.

![edge combiner layout](doc/edge_combiner_layout.png)

The plot is build/layout/edge_combiner.gds drawn by layout/plot_layout.py (`make layout-plot`).

## Operation

The line current is a floor I0 plus (vctrl − Vgs)/R from a converter degenerated by a res_high_po resistor. vfast, the control voltage at the fast end of the window, comes from a replica that carries a fixed fraction of VDD/R. While hold is high the loop filter ties vctrl to vfast and the PFD is held in reset, and the logic picks the largest band that the phase sampler calls neither late nor long. When hold falls the PFD's enable is retimed on t0, so tap 8 of each edge is compared with the next t0 edge and the line can only slow down from vfast. Line delay, static phase error and "30 ps long" are all taken from the t0 tap buffer to the t8 tap buffer, the two edges that the PFD compares. Band bit 3 also switches one of the loop capacitor's four 0.5 pF units. The search lands on a low band where R·C is high and on a high band where it is low, so the unit narrows the spread of the loop bandwidth over corners.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V ±5% |
| ref_in | in | 200 MHz reference |
| clk_out | out | 200, 400 or 800 MHz into 200 fF |
| clk_logic | out | reference divided by two, for the logic |
| b0 … b3 | in | band code |
| en1 … en8 | in | transition-detector enables, retimed inside the IP |
| hold | in | start-up hold |
| early, late, long | out | phase sampler decisions |

## Sign-off

`signoff` is a tool that this project needs and does not contain; it is installed on the build machine (`signoff help`). It runs the benches of signoff/guisca.toml at the corners that the specification's limits name and holds each figure to its limit, and for signoff/edge_combiner.toml it also runs DRC, LVS and extraction of the drawn block. Only a last line of SIGNOFF PASS is signed off. A run whose failures are all on signoff/pending ends in SIGNOFF OPEN, which is not a sign-off. The flow bench also needs OpenROAD-flow-scripts under $FLOW_HOME, and flow/guisca_ctrl.sdc sources signoff's own port-budget procedures (/opt/signoff/sdc.tcl).

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt` | installs NumPy and Matplotlib for the benches and the plot |
| `make test` | Verilator lint and Yosys synthesis of guisca_ctrl, the Icarus reset test, and the tests of the measurement code |
| `make flow` | runs guisca_ctrl through the stock OpenROAD flow into build/flow and prints its figures |
| `make loop-tt` | runs the closed loop on transistors at the typical corner and writes doc/lock_tt.png |
| `make supply` | the closed loop at tt with a 20 mV supply step in place of the period step (sweeps/datasheet.toml), for the datasheet |
| `make jitter-plot` | runs the model bench at tt, ss_hot and ff_cold and writes doc/jitter_sources.png |
| `make crossings` | block benches at the crossings of the specification's ranges (sweeps/crossings.toml), outside CI |
| `make layout` | builds the edge combiner's layout from layout/edge_combiner.tcl into build/layout |
| `make layout-plot` | draws doc/edge_combiner_layout.png from that layout |
| `signoff run signoff/edge_combiner.toml` | DRC, LVS and extraction of the drawn edge combiner, and its row on the extracted netlist |
| `signoff run signoff/guisca.toml` | the whole sign-off |
| `.ci/run` | CI: tools, tests, sign-off of every configuration, then the pending list |

## Loop bench

The loop bench (benches/loop.py) simulates the whole of guisca_analog at one corner. It first runs the IP with vctrl forced from the bench, to pick the band that the search would choose (halving the code as the logic does, and keeping the largest band whose sampler decision at vfast is neither late nor long) and to find by secant steps the vctrl that makes the line 300 ps short in that band. One closed-loop run follows in its own ngspice process and thread, with hold low, the ×4 enables and the PFD's hold flop set, as just after hold falls. The bench fails if vctrl moves more than 0.5 mV before the first tap 8 edge. The reference comes through 100 Ω with 70 ps edges, and clk_out drives 200 fF. The first wave leaves the line from rest and takes longer than the waves after it, so the first reference period is stretched by the excess that the preset measured at the same vctrl.

| Part of the run | Cycles |
|---|---|
| settling from 300 ps short, then the 20 held cycles | reference cycles 0 to 59 |
| the reference period shortens by 50 ps (200 to 202 MHz) | from cycle 60, for 26 cycles |

The period step is taken from the loop's own lock. The held cycles must end before the step, and the bench fails when the error's trend over the eight cycles before the step is 0.2 ps a cycle or more, in the transistors or in the model. While the transistors run, the bench measures the model's parameters at the same corner (benches/blocks.py) and runs the model through the same run, from the same band, vctrl and reference.

| Figure | Definition |
|---|---|
| locked | 1 when each t0 edge of the 20 held cycles is within 50 ps of the t8 edge launched one period before it; edges are counted from the first of the record, so a line locked at two periods reads 0, and a lost or extra edge fails the bench |
| static_phase_ps | magnitude of the mean of those errors over the held cycles |
| power_mw | mean power from the IP's own supply over the held cycles |
| dj_pp_ps | spread of clk_out's periods over the held cycles |
| held_start_cycle | first cycle of the run whose eight preceding errors trend by less than 0.2 ps a cycle with 20 cycles left; −1 when none is, and the last 20 cycles are then taken as held |
| held_drift_ps | least-squares slope of t8 minus t0 over the held cycles, in ps a cycle |
| step_trend_ps, step_trend_model_ps | least-squares slope of t8 minus t0 over the eight cycles before the period step, in ps a cycle, transistors and model |
| vctrl_lock_v | mean vctrl at the t0 edges of the held cycles |
| overshoot_pct | the furthest the error swings past the held mean, in percent of the start error's distance from it |
| agreement_pct | the time constants of the decay of t8 minus t0 from 300 ps short (up to the end of the held cycles) and after the period step (from the third cycle after it), each fitted with an exponential and its own final value over at least three time constants (benches/decay.py), in the model against the transistors; the worse difference in percent of the transistors' |

The transient uses trap integration with a 12.5 ps maximum step, 100 steps an output cycle. Over the first two cycles this step puts t8 about 5 ps later than a 3.125 ps step does, so the phase figures carry about 5 ps of integration error.

## Pump and offset benches

The pump_window bench (benches/pump_window.sp) holds one charge pump on its own line_bias. vlo is the highest vctrl at which the converter adds under 1% to the pump reference current at 0 V, found by halving, and vhi is vfast + 0.1 V. Sweeps from 0.3 to 1.0 V in 20 mV steps give the up and down currents and the idle offset of dummy, with both switches steered to dummy; the rows take the worst of each over the sweep points from vlo to vhi, both ends interpolated. The bench then steps vctrl by 10 mV at three points of the window with the reset overlap pulses running and prints the net charge a cycle after each step, with trim_settle_cycles as the first cycle from which every later cycle lies within 0.05 fC of the last two.

The offset bench (benches/offset.sp) finds the lock point before it searches the skew. The band search at vfast keeps the largest band whose line is at most 100 ps longer than a period, halving the code as the logic does, and secant steps on vctrl bring that band's line within 20 ps of one period. The line is taken as eight times one delay_stage that a stage drives and that a stage and a tap buffer load, because a whole delay_line in the deck doubled the bench's CPU time. This proxy reads the line a little short, so its lock point lies up to 7 mV under a whole line's and up to 10 mV under the closed loop's (nominal offset runs at five corners while the bench was changed). The skew search then runs at that vctrl with the band's plates on the stages that load the line nodes.

## Logic and model

guisca_ctrl (rtl/guisca_ctrl.sv) holds the reset synchroniser, the sequencer, the band search, lock detection and the register block. Its ports, registers and timing are in doc/registers.rst. The model of the analog blocks (model/guisca_model.sv) and its parameters are in doc/model.rst. The logic bench (benches/logic.py) closes guisca_ctrl's loops around the model with one parameter set typed for it (tests/cases/model_params_tt.txt) and runs the Icarus reset test; the model bench (benches/model.py) measures the parameters at each corner and runs the model for bandwidth, lock time, ratio settling and the random-jitter estimate (benches/jitter.py).

### Logic flow

guisca_ctrl goes through the stock OpenROAD flow for sky130hd by `make flow` (flow/flow.py), which writes everything into build/flow. flow/config.mk reads the SystemVerilog through the flow's slang front end and repairs timing at two corners, the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, with 0.05 ns of setup and 0.1 ns of hold margin and a fixed OR_SEED. After the clock tree the SDC is read again, so that port budgets count from the built tree, before the timing repair. A report step then loads the final database and its SPEF at both corners and writes the worst path of each group, setup and hold, and the power at the typical corner. The script adds the detailed route's violations, the final antenna check and the flow's KLayout DRC into route_violations, and fails on any missing report, section or unread line. Only input ports get a port buffer: a buffer on en took 0.28 ns of its 2 ns at the slow corner.

The SDC (flow/guisca_ctrl.sdc) sets a 5% derate, early and late, on every path.

| Ports | Constraint | Reason |
|---|---|---|
| clk | 10 ns, 0.2 ns setup and 0.05 ns hold uncertainty, driven by a clkinv_2 | clk_logic, the reference divided by two in tspc_div2 |
| early, late, long | 2 ns max delay to the first synchroniser flop, clock latency ignored, no hold check, driven by a dfxtp_1 | launched by the phase sampler's kit flops on the taps, asynchronous to clk_logic, and each enters a two-flop synchroniser |
| en[7:0] | output delay 8 ns from the clk port, 5 fF | enable_retime latches en on t6 and needs it within 2 ns of the clk_logic edge |
| hold | output delay 6 ns from the clk port, 30 fF | the PFD retimes hold on the next reference edge, half a clk_logic period later |
| band[3:0] | output delay 5 ns from the clk port, 30 fF | the line has a whole reference cycle to settle before the search counts its decisions |
| reg_addr, reg_wdata, reg_write, rst_n | input delay 3 ns, 0.1 ns at least, from the mean clock arrival at the registers | the host's own flops on clk_logic; rst_n asserts at once and is released through the reset synchroniser |
| reg_rdata, locked, cal_fail | output delay 3 ns from the mean clock arrival, 10 fF | read by the host's flops on clk_logic |

In the CI run of 90efd1d synthesis gave 320 cells (3198 µm²), routed with no violation. Synthesis merges equal flops: one flop drives en[0], en[2], en[4] and en[6] (taps 1, 3, 5 and 7), another en[1] and en[5], and en[3] and en[7] are tied high, since taps 4 and 8 are enabled in every mode. The flop with four outputs sets the worst setup slack at the slow corner.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, on the kit's devices, with junction areas and estimated wire loads (none on edge_combiner, which is simulated extracted); delay_line.sp and guisca_analog.sp are the levels above the cells |
| layout/ | the edge combiner's Magic script and the plot of its layout |
| benches/ | ngspice decks of the block benches, the loop, model and logic benches with their measurement code, and the lock plot |
| rtl/ | guisca_ctrl |
| flow/ | the stock OpenROAD flow's configuration for guisca_ctrl, its SDC, the step after the clock tree, the report step and the script that runs them |
| tb/ | the Icarus reset test and the testbench that runs the model around guisca_ctrl |
| model/ | real-number model of the analog blocks |
| sweeps/ | the crossings configuration, run by make crossings outside CI |
| tests/ | tests of the measurement code; tests/cases/ holds the inputs written here, tests/faults/ the planted faults |
| signoff/ | guisca.toml, edge_combiner.toml, the locked limits and the pending list |
| doc/ | datasheet, registers, model, design review, design notes, the lock, jitter and layout plots |
