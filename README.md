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
bias (beta multiplier) ─► cp_opamp (pump replica and dummy buffers)
```

## Results

Every figure below comes from the last CI sign-off run of 2026-12-21 (`.ci/run` on a clean clone of commit 764f256 with an empty HOME, `signoff run signoff/guisca.toml`, SIGNOFF OPEN). "Schematic" figures are ngspice on the hand-written netlists with estimated wire loads; "model" figures come from the model fed by block simulations on the schematic at the same corner. No layout is extracted yet. Rows not met are on signoff/pending with their reasons.

| Row | Limit | Source | tt | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| band_low | at most 4.55 ns | schematic | 3.23 ns | 4.40 ns | 2.33 ns | met |
| band_high | at least 5.56 ns | schematic | 8.98 ns | 12.78 ns | 5.98 ns | met |
| band_overlap | at least 1 ps | schematic | 934 ps | 1000 ps | 734 ps | met |
| bandwidth | 4 to 12 MHz | model | 6.34 MHz | 2.66 MHz | 8.39 MHz | missed at ss_hot, pending |
| lock_time | at most 4 µs | model | 1.05 µs | 1.04 µs | 1.10 µs | met |
| ratio_settle | at most 2 cycles | model | 1.62 | 1.67 | 1.59 | met |
| random_jitter (estimate) | at most 10 ps | model | 2.16 ps | 2.27 ps | 2.79 ps | met |
| lock_tt, lock | locked | schematic | 1 | 1 | 1 | met |
| static_phase | at most 30 ps | schematic | 28.5 ps | 12.3 ps | 19.6 ps | met |
| static_phase_mismatch | at most 30 ps | | | | | pending, offset bench not built |
| power | at most 8 mW | schematic | 5.15 mW | | | met |
| model_agreement | at most 20% | model and schematic | 19.1% | 50.1% | 23.1% | missed at ss_hot and ff_cold, pending |
| deterministic_jitter, stretch | at most 40 ps | schematic | 42.2 ps | 46.7 ps | 32.4 ps | printed, gates nothing |
| logic_failures, logic_cases | 0, at least 7 | model around guisca_ctrl | 0, 14 | | | met |
| flow rows, total_power_mw | | | | | | pending, flow not built |

The duty rows and the project's own rows run at five corners:

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| duty_800_corners, worst 800 MHz cycle, line 30 ps long, worse TPL state | 46% to 54% | 51.6% | 51.7% | 48.4% | 48.4% | 51.9% |
| duty_800, the same over 10 mismatch samples at tt, 3σ about the mean | 46% to 54% | 46.3% to 57.1% (missed, pending) | | | | |
| band8_sampler_margin, tap 8's high time left at t0 + 150 ps, worst band the search visits, 45% reference | at least 0 ns | 1.83 ns | 2.05 ns | 0.33 ns | 1.87 ns | 1.81 ns |
| combiner_duty_tpl_states, worst 800 MHz cycle from both TPL states, taps 30 ps long | 46% to 54% | 51.3% | 51.3% | 51.3% | 48.6% | 51.5% |
| tap_high_gap, largest gap between a tap's high time and t0's, every band at vfast | at most 250 ps | 44.7 ps | 64.3 ps | 29.9 ps | 44.2 ps | 37.2 ps |

The static phase figure at tt is close to its limit. The loop settles with t8 about 26 ps late at tt, because the pump's switching transients put more charge down than up in each reset overlap (see the design notes). The bandwidth is missed at ss_hot because part of the stage delay does not follow the line current there; a fix of the stage's switches is on the branch stage-switches and has not run through the loop yet (design notes).

![lock transient at tt](doc/lock_tt.png)

The plot is the tt run above (benches/plot_lock.py on its lock_trace.txt; make loop-tt makes the same plot from a fresh run): t8 minus t0 at each reference edge, with the ±50 ps lock window shaded, and vctrl. The reference period shortens by 50 ps after the 20 held cycles.

CPU time of the command benches in the same run, beside the other benches on 8 cores (the whole sign-off took 41.5 minutes, against the architecture's 30):

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop, closed loop and the model's decay beside it | 25.4 min | 23.8 min | 29.2 min |
| model, block simulations (within it) | 6.1 min (4.4) | 6.0 min (4.4) | 8.1 min (6.3) |
| logic, no corner | 5 s | | |

## Operation

The line current is a floor I0 plus (vctrl − Vgs)/R from a converter degenerated by a res_high_po resistor. vfast, the control voltage at the fast end of the window, comes from a replica that carries a fixed fraction of VDD/R. While hold is high the loop filter ties vctrl to vfast and the PFD is held in reset, and the logic picks the largest band that the phase sampler calls neither late nor long. When hold falls the PFD's enable is retimed on t0, so tap 8 of each edge is compared with the next t0 edge and the line can only slow down from vfast. Line delay, static phase error and "30 ps long" are all taken from the t0 tap buffer to the t8 tap buffer, the two edges that the PFD compares.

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
| `signoff run signoff/guisca.toml` | the whole sign-off |
| `.ci/run` | CI: tools, tests, sign-off of every configuration, then the pending list |

## Loop bench

The loop bench (benches/loop.py) simulates the whole of guisca_analog at one corner in one ngspice thread. It first runs the IP with vctrl forced from the bench, to pick the band that the search would choose (halving the code as the logic does, and keeping the largest band whose sampler decision at vfast is neither late nor long) and to find by secant steps the vctrl that makes the line 300 ps short in that band. The closed loop then starts from that vctrl with hold low, the ×4 enables and the PFD's hold flop set, as just after hold falls. The reference comes through 100 Ω with 70 ps edges, and clk_out drives 200 fF. After 25 reference cycles of settling the bench holds 20 cycles, then shortens the reference period by 50 ps (200 to 202 MHz) and runs 6 more cycles.

While the transistors run, the bench measures the model's parameters at the same corner (benches/blocks.py) and runs the model from the same band, vctrl and reference.

| Figure | Definition |
|---|---|
| locked | 1 when the t8 edge nearest each t0 edge of the 20 held cycles is within 50 ps of it |
| static_phase_ps | magnitude of the mean of t8 minus t0 over the held cycles |
| power_mw | mean power from the IP's own supply over the held cycles |
| dj_pp_ps | spread of clk_out's periods over the held cycles |
| agreement_pct | the time constants of the decay of t8 minus t0, from the start and after the period step, each less the mean of the held cycles and fitted over the cycles above 5 ps, in the model against the transistors; the worse difference in percent of the transistors' |

The transient uses trap integration with a 12.5 ps maximum step, 100 steps an output cycle. Over the first two cycles this step puts t8 about 5 ps later than a 3.125 ps step does, so the phase figures carry about 5 ps of integration error.

## Logic and model

guisca_ctrl (rtl/guisca_ctrl.sv) holds the reset synchroniser, the sequencer, the band search, lock detection and the register block. Its ports, registers and timing are in doc/registers.rst. The model of the analog blocks (model/guisca_model.sv) and its parameters are in doc/model.rst. The logic bench (benches/logic.py) closes guisca_ctrl's loops around the model with one parameter set typed for it (tests/cases/model_params_tt.txt) and runs the Icarus reset test; the model bench (benches/model.py) measures the parameters at each corner and runs the model for bandwidth, lock time, ratio settling and the random-jitter estimate (benches/jitter.py).

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, on the kit's devices, with junction areas and estimated wire loads; delay_line.sp and guisca_analog.sp are the levels above the cells |
| benches/ | ngspice decks of the block benches, the loop, model and logic benches with their measurement code, and the lock plot |
| rtl/ | guisca_ctrl |
| tb/ | the Icarus reset test and the testbench that runs the model around guisca_ctrl |
| model/ | real-number model of the analog blocks |
| sweeps/ | the crossings configuration, run by make crossings outside CI |
| tests/ | tests of the measurement code; tests/cases/ holds the inputs written here, tests/faults/ the planted faults |
| signoff/ | guisca.toml, the locked limits and the pending list |
| doc/ | registers, model, design review, design notes and the lock plot |
