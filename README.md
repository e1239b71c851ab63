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

Every figure below comes from the CI sign-off run of 2026-12-21 (`.ci/run` on a clean clone of commit 6d5275f with an empty HOME, `signoff run signoff/guisca.toml`). "Schematic" figures are ngspice on the hand-written netlists with estimated wire loads; "model" figures come from the model fed by block simulations on the schematic at the same corner. No layout is extracted yet. Rows not met are on signoff/pending with their reasons.

| Row | Limit | Source | tt | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| band_low | at most 4.55 ns | schematic | 3.22 ns | 4.21 ns | 2.44 ns | met |
| band_high | at least 5.56 ns | schematic | 9.13 ns | 12.69 ns | 6.17 ns | met |
| band_overlap | at least 1 ps | schematic | 1193 ps | 1370 ps | 904 ps | met |
| bandwidth, small-signal at lock | 4 to 12 MHz | model | 7.61 MHz | 5.45 MHz | 10.37 MHz | met |
| lock_time | at most 4 µs | model | 1.05 µs | 1.02 µs | 1.09 µs | met |
| ratio_settle | at most 2 cycles | model | 1.62 | 1.65 | 1.59 | met |
| random_jitter (estimate) | at most 10 ps | model | 3.37 ps | 3.22 ps | 3.85 ps | met |
| lock_tt, lock | locked | schematic | 1 | 1 | 1 | met |
| static_phase | at most 30 ps | schematic | 0.8 ps | 0.1 ps | 1.1 ps | met |
| static_phase_mismatch, 10 samples, 3σ about the mean | at most 30 ps | schematic | −21.0 to 23.8 ps | −20.5 to 25.2 ps | −17.7 to 18.8 ps | met |
| power | at most 8 mW | schematic | 6.34 mW | | | met |
| model_agreement | at most 20% | model and schematic | 7.1% | 5.3% | 5.2% | met |
| loop_overshoot, from 300 ps short | at most 5% | schematic | 0.17% | 0.20% | 0.24% | met |
| held_drift, trend over the held cycles | at most 0.2 ps a cycle | schematic | 0.048 | 0.068 | 0.020 | met |
| deterministic_jitter, stretch | at most 40 ps | schematic | 9.8 ps | 8.6 ps | 11.0 ps | printed, gates nothing |
| logic_failures, logic_cases | 0, at least 7 | model around guisca_ctrl | 0, 14 | | | met |
| flow rows, total_power_mw | | | | | | pending, flow not built |

The duty rows and the project's own rows run at five corners:

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| duty_800_corners, worst 800 MHz cycle, line 30 ps long, worse TPL state | 46% to 54% | 51.7% | 51.8% | 48.5% | 48.4% | 51.9% |
| duty_800, the same over 10 mismatch samples at tt, 3σ about the mean | 46% to 54% | 43.5% to 57.5% (missed, pending) | | | | |
| band8_sampler_margin, tap 8's high time left at t0 + 150 ps, worst band the search visits, 45% reference | at least 0 ns | 1.83 ns | 1.93 ns | 0.44 ns | 1.84 ns | 1.89 ns |
| combiner_duty_tpl_states, worst 800 MHz cycle from both TPL states, taps 30 ps long | 46% to 54% | 51.3% | 51.3% | 51.3% | 48.6% | 51.5% |
| tap_high_gap, largest gap between a tap's high time and t0's, every band at vfast | at most 250 ps | 57.4 ps | 91.7 ps | 29.6 ps | 58.6 ps | 81.2 ps |

The loop is first-order on transistors within a few percent: the start decay overshoots by 0.2% at the three corners, and the time constants of the model and the transistors agree within 7.1% (same run):

| Decay | tt | ss_hot | ff_cold |
|---|---|---|---|
| from 300 ps short, model against transistors | 24.8 against 23.2 ns | 35.6 against 33.9 ns | 19.2 against 19.1 ns |
| after the 50 ps period step, model against transistors | 21.8 against 22.9 ns | 33.7 against 35.5 ns | 16.0 against 16.9 ns |
| small-signal bandwidth after the step, transistors | 6.95 MHz | 4.48 MHz | 9.43 MHz |
| first held cycle of the start run | 26 | 34 | 23 |

The band search on transistors and the model bench's search keep the same band at each corner (10, 3 and 15). The line_bias amplifier that holds vfast restores it within two cycles, so the line follows vctrl through one lag of 3.5 ns at tt and 3.1 ns at ff_cold, and at ss_hot through 4.8 ns with 4.4% of the response at 47 ns, where it was 19.0% at 43 ns (same run; design notes). The duty row under mismatch is set mostly by the TPL, clock buffer and combiner paths.

![lock transient at tt](doc/lock_tt.png)

The plot is the start run of the tt loop bench above (benches/plot_lock.py on its start_trace.txt; make loop-tt makes the same plot from a fresh run): t8 minus t0 at each reference edge, with the ±50 ps lock window shaded, and vctrl.

Time of the same run on 8 cores: 37.4 minutes from start to end and 209.6 CPU-minutes (the user time of `.ci/run`), against the aim of 40 minutes and 180 CPU-minutes: the time is met, the CPU-minutes are missed (signoff/pending). The sign-off took 27.8 minutes for the rows and 9.5 for the faults. The run before it, on 9112c3e with three offset runs a sample and a longer running-line record, took 31.2 minutes and 185.3 CPU-minutes; the loop bench's own CPU figures rose by a tenth between the two runs on the same loop circuit, so the machine's load moves the CPU time by about that much. The command benches print their own CPU time; for the deck benches the table gives the minutes from each run's deck to its log, summed over the runs, which is wall time on a machine loaded to about 10 runs on 8 cores, not CPU time.

| Bench | Runs | tt | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|
| loop, CPU, both closed-loop runs and the model beside them | 3 | 25.2 min | 23.9 min | 28.5 min | 77.6 min |
| loop, start to end | | 16.6 min | 15.5 min | 20.1 min | |
| model, CPU | 3 | 5.6 min | 5.3 min | 6.2 min | 17.2 min |
| offset, wall, 10 samples a corner, two runs a sample | 30 | | | | 30.6 min, longest 1.5 min |
| duty, wall, 10 samples at tt and five corners | 15 | | | | 29.2 min, longest 2.9 min |
| line, wall, five corners | 5 | | | | 30.8 min, longest 8.2 min |
| combiner, wall, five corners | 5 | | | | 6.5 min, longest 1.7 min |
| logic, no corner | 1 | | | | under 1 min |

The planted faults, each a patch applied to a copy, were all caught in the same run:

| Fault | Slip | Caught by |
|---|---|---|
| logic_ignores_long | the band search reads late and ignores long | logic_failures, 2 failures |
| pump_reference_short | the pump's up reference diode at six of its eight fingers, so both pump currents rise by a third | bandwidth, 16.40 MHz at ff_cold |
| t8_buffer_on_dummy | the t8 tap buffer on the output dummy stage, so t0 to t8 spans nine stages | band_low, 4.70 ns at ss_hot |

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

`signoff` is a tool that this project needs and does not contain; it is installed on the build machine (`signoff help`). It runs the benches of signoff/guisca.toml at the corners that the specification's limits name and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. Until every row is met a run can at best end in SIGNOFF OPEN, which means that all that failed is on signoff/pending.

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt` | installs NumPy and Matplotlib for the benches and the plot |
| `make test` | Verilator lint and Yosys synthesis of guisca_ctrl, the Icarus reset test, and the tests of the measurement code |
| `make loop-tt` | runs the closed loop on transistors at the typical corner and writes doc/lock_tt.png |
| `make crossings` | block benches at the crossings of the specification's ranges (sweeps/crossings.toml), outside CI |
| `make layout` | builds the edge combiner's layout from layout/edge_combiner.tcl into build/layout |
| `make layout-plot` | draws doc/edge_combiner_layout.png from that layout |
| `signoff run signoff/edge_combiner.toml` | DRC, LVS and extraction of the drawn edge combiner, and its row on the extracted netlist |
| `signoff run signoff/guisca.toml` | the whole sign-off |
| `.ci/run` | CI: tools, tests, sign-off of every configuration, then the pending list |

## Loop bench

The loop bench (benches/loop.py) simulates the whole of guisca_analog at one corner. It first runs the IP with vctrl forced from the bench, to pick the band that the search would choose (halving the code as the logic does, and keeping the largest band whose sampler decision at vfast is neither late nor long) and to find by secant steps the vctrl that makes the line 300 ps short in that band and the vctrl at which it is one period long. Two closed-loop runs follow, each in its own ngspice process and thread: the start run begins as soon as its preset is known and the step run once the lock point is. Both start with hold low, the ×4 enables and the PFD's hold flop set, as just after hold falls. The reference comes through 100 Ω with 70 ps edges, and clk_out drives 200 fF. The first wave leaves the line from rest and takes longer than the waves after it, so the first reference period is stretched by the excess that the preset measured at the same vctrl.

| Run | Start | Length |
|---|---|---|
| start | 300 ps short | 56 reference cycles: the settling and the 20 held cycles |
| step | at the lock point | 5 cycles, then the reference period shortens by 50 ps (200 to 202 MHz) for 26 cycles |

While the transistors run, the bench measures the model's parameters at the same corner (benches/blocks.py) and runs the model through the same two runs, from the same band, vctrl and reference.

| Figure | Definition |
|---|---|
| locked | 1 when the t8 edge nearest each t0 edge of the 20 held cycles is within 50 ps of it |
| static_phase_ps | magnitude of the mean of t8 minus t0 over the held cycles |
| power_mw | mean power from the IP's own supply over the held cycles |
| dj_pp_ps | spread of clk_out's periods over the held cycles |
| held_start_cycle | first cycle of the start run whose eight preceding errors trend by less than 0.2 ps a cycle with 20 cycles left; −1 when none is, and the last 20 cycles are then taken as held |
| held_drift_ps | least-squares slope of t8 minus t0 over the held cycles, in ps a cycle |
| overshoot_pct | the furthest the error swings past the held mean, in percent of the start error's distance from it |
| agreement_pct | the time constants of the decay of t8 minus t0 in the start run (up to the end of the held cycles) and after the period step (from the third cycle after it), each fitted with an exponential and its own final value over at least three time constants (benches/decay.py), in the model against the transistors; the worse difference in percent of the transistors' |

The transient uses trap integration with a 12.5 ps maximum step, 100 steps an output cycle. Over the first two cycles this step puts t8 about 5 ps later than a 3.125 ps step does, so the phase figures carry about 5 ps of integration error.

## Logic and model

guisca_ctrl (rtl/guisca_ctrl.sv) holds the reset synchroniser, the sequencer, the band search, lock detection and the register block. Its ports, registers and timing are in doc/registers.rst. The model of the analog blocks (model/guisca_model.sv) and its parameters are in doc/model.rst. The logic bench (benches/logic.py) closes guisca_ctrl's loops around the model with one parameter set typed for it (tests/cases/model_params_tt.txt) and runs the Icarus reset test; the model bench (benches/model.py) measures the parameters at each corner and runs the model for bandwidth, lock time, ratio settling and the random-jitter estimate (benches/jitter.py).

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, on the kit's devices, with junction areas and estimated wire loads (none on edge_combiner, which is simulated extracted); delay_line.sp and guisca_analog.sp are the levels above the cells |
| layout/ | the edge combiner's Magic script and the plot of its layout |
| benches/ | ngspice decks of the block benches, the loop, model and logic benches with their measurement code, and the lock plot |
| rtl/ | guisca_ctrl |
| tb/ | the Icarus reset test and the testbench that runs the model around guisca_ctrl |
| model/ | real-number model of the analog blocks |
| sweeps/ | the crossings configuration, run by make crossings outside CI |
| tests/ | tests of the measurement code; tests/cases/ holds the inputs written here, tests/faults/ the planted faults |
| signoff/ | guisca.toml, edge_combiner.toml, the locked limits and the pending list |
| doc/ | registers, model, design review, design notes, the lock plot and the layout plot |
