Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was fixed in the plan. A
second reading of the plan and the specification gave findings 9 to 13; no
simulation was run for that reading, and each finding was checked here
against the blocks as built, where they exist. A reading of the changed
plan gave findings 14 to 17. A third reading, of the loop, logic and model as
built, with the CI script run on a clean clone of 24b2f03 and every
transistor netlist and lock trace read, gave findings 18 to 21. A fourth
reading, with the CI script run on a clean clone of 6062a05, block benches
run in a scratch copy and the loop bench run at the crossings ss_cold and
ff_hot_low, gave findings 22 to 26.

A finding is covered once the named run exists and has been run at the
corners given, on the schematic with the edge combiner extracted from its
layout. "CI sign-off run" is the run of .ci/run on a clean clone of 792969b
on 2026-12-21, which ran signoff/edge_combiner.toml and signoff/guisca.toml
whole; "``signoff sim`` runs" are single benches run at one corner each while
the blocks were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The PFD took the reference ahead of the tap buffer, so the interval
       from t8 to t1 was one buffer delay long: 44% to 45% duty at 800 MHz
       and about 120 ps of deterministic jitter at typical.
     - breaks duty
     - A t0 tap buffer, identical to the other eight and identically loaded,
       feeds the PFD and the sampler. Line delay, "30 ps long" and static
       phase error are all taken from t0 to t8.
     - Loop bench: static_phase_ps and dj_pp_ps from t0 and t8, 0.8, 0.2
       and 1.3 ps and 9.6, 7.3 and 8.5 ps at tt, ss_hot and ff_cold
       (CI sign-off run). Line bench: tap_interval_1_ps to
       tap_interval_8_ps at all five corners (same run). Duty bench at
       every corner: not yet covered (duty).
   * - 2
     - Taps drove unequal loads (t6 eight retime clocks, t2 four, t8 the
       PFD and the sampler): t6 65 ps late at typical, 55% duty at 800 MHz.
     - breaks duty
     - Every tap drives one transition detector and two clkbuf_1 inputs.
       Each tap input of pfd, phase_sampler and enable_retime enters through
       one clkbuf_1, and fill buffers make up taps with fewer users (t0
       carries a disabled detector).
     - Line bench: tap_interval_spread_ps 14.3 ps at tt, 12.2 at ss_hot,
       11.3 at ff_cold, 10.6 at sf and 10.8 at fs (CI sign-off run). Duty rows:
       not yet covered (duty).
   * - 3
     - res_xhigh_po's temperature coefficient (−2.5e-3/K) is dropped by
       ngspice, so a simulated corner hides a 0.68 to 1.37 spread of R that
       breaks the band plan and bandwidth at the crossings.
     - breaks bands and bandwidth, invisibly
     - R and every VDD/R reference in line_bias are res_high_po
       (+0.5e-3/K, applied by ngspice).
     - Linebias bench at tt: R is 2430, 2499 and 2649 Ω at −40, 27 and
       125 °C, +5.3e-4/K (``signoff sim`` run). Line and model benches at
       the crossings: not yet covered (model).
   * - 4
     - Band 0 at the slow corner came to 4.552 ns on the plan's numbers, and
       a part locked cold at the fast end of the window needed more current
       than vfast gives once warm.
     - breaks band_low, risks lock over temperature
     - Band 0 near 0.64 and band 15 near 1.16 periods at vfast at typical, a
       tuning ratio of 1.4 to 1.8, and pump matching up to vhi = vfast + 0.1 V.
     - Line bench rows band_low, band_high and band_overlap, met at tt,
       ss_hot and ff_cold (CI sign-off run: band_low 4.21 ns at ss_hot,
       least overlap 927 ps at ff_cold) and at the four crossings (make
       crossings on b1960af: band_low 4.28 ns at ss_cold). The tuning
       ratio is 1.28 at its lowest (ss_low_rc), below the plan's 1.4. Pump matching up to vhi fails at ss_cold above 0.80 V
       (crossings record, listed as crossing_pump_match). The drift case in
       the model: not yet covered (model).
   * - 5
     - The PFD reset overlap is the NAND and the flop's reset to Q, 0.42 ns at
       typical and up to 0.8 ns at the slow corner, so 2% pump mismatch gives
       13 to 16 ps of static phase error.
     - breaks static_phase at ss_hot
     - The whole overlap is budgeted, the short reset delay is kept, and the
       pump matches within 1% over the window.
     - Pump bench: up and down currents within 0.006% over vlo to vhi and
       0.9, 3.0 and 2.3 ps of overlap error at tt, ss_hot and ff_cold
       (``signoff sim`` runs). Loop bench static_phase_ps: 28.5 ps at tt,
       most of it from the pump's switching transients, which the pump
       bench's own switch drive does not show (design notes).
   * - 6
     - The search never tested band 0 and TRACK had no exit, so an all-late
       line left locked and cal_fail both low forever.
     - breaks cal_fail
     - A fifth decision at band 0, no failure judged at band 15, and a 2 µs
       TRACK time-out into cal_fail or one restart.
     - Logic bench (model around guisca_ctrl, ``signoff sim`` run, all
       cases pass): calibration_fail_350mhz ends in cal_fail at band 0 after
       the fifth decision, track_timeout and track_timeout_relock end in
       FAIL after one and two 2 µs TRACK entries, and two_period_alias_346mhz
       ends in cal_fail. The fault logic_ignores_long (the search ignores
       long) fails two of its cases. The 190 MHz case at the fast corner is
       not run; the logic bench uses one parameter set typed for it.
   * - 7
     - Runts on clk_out during search and relock in ×2 and ×4, from pulses of
       adjacent cycles merging in the TPL.
     - risks the function
     - The ×1 pattern (taps 4 and 8) outside LOCKED; CTRL.ratio applied on
       entry to LOCKED.
     - The model counts a failure whenever en is not the ×1 pattern while
       locked is low, and whenever two enabled tap edges fall within two
       pulse widths. Every case of the logic bench runs with these checks
       (``signoff sim`` run, no failure), and ratio_change_locked checks the
       new pattern after each write.
   * - 8
     - A fast reference aliases in the level sampler: the loop settles at two
       periods and reports lock.
     - breaks the function
     - long: flops on t2 and t7 sample clk_logic and differ when the line is
       over 8/7 of a period; long counts as late and as out of window.
     - Sampler bench: long rises above 1.18, 1.19 and 1.17 periods at tt,
       ss_hot and ff_cold and stays up to 2.3 periods (``signoff sim``
       runs). Logic bench: at 300 MHz with the logic bench's parameter set,
       band 0 at vfast is 0.96 periods, so the loop rightly locks at one
       period in band 1, and reference_1p5_no_two_period_lock checks that
       no lock is declared away from one period; two_period_alias_346mhz,
       where band 13 sits 50 ps over two periods and bands 8 and 12 alias to
       early, ends in cal_fail without lock.
   * - 9
     - The band search reads tap 8's level at t0 + W. A restoring inverter
       off mid-rail shortens the high time at every stage, so at the fast
       corner tap 8 can be low again by t0 and band 8 reads late, leaving a
       band that cannot lock.
     - breaks lock at the fast corner
     - delay_stage is two identical starved inverters, so every edge
       crosses one rising and one falling ramp in each stage and the skew
       cancels to first order. The line bench measures tap 8's high time
       for every band at vfast, with a 45% reference, against the period
       minus the band's delay plus 150 ps.
     - Line bench: t8_high_margin_search_ns, the worst band that the search
       visits, as the project's row band8_sampler_margin at tt, ss_hot,
       ff_cold, sf and fs (0.44 ns at ff_cold, 1.8 ns or more elsewhere,
       CI sign-off run). The model's sampler reads levels as phase_sampler
       does, with tap 8's high time from the measured high_gap of each band
       (doc/model.rst).
   * - 10
     - The edge combiner is drawn, but no planned bench puts its extracted
       netlist back into the duty and loop benches.
     - hides a duty failure
     - A configuration of kind analog for edge_combiner, and the duty and
       loop benches run on its extracted netlist.
     - signoff/edge_combiner.toml in the CI sign-off run: no DRC violation
       in the kit's KLayout deck or Magic's full rules, LVS 72 devices and
       11 ports matched, combiner_duty 49.66 to 50.50% at five corners. In
       signoff/guisca.toml the cell has its layout key and no estimated
       wire loads, so the duty, combiner and loop benches and the model's
       block runs simulate the extracted netlist: duty_800_corners 48.2 to
       51.5%, combiner_duty_tpl_states 48.4 to 51.3%, every loop row met
       at tt, ss_hot and ff_cold.
   * - 11
     - A reference phase step is a one-cycle disturbance for a DLL, so the
       agreement row cannot see a loop gain wrong by a factor of two.
     - hides a gain error
     - The agreement comparison steps vctrl by 50 ps or more of line delay in
       both the model and the circuit, and fits the decay of t8 minus t0.
     - The loop bench fits the decay of t8 minus t0 from the start 300 ps
       short and after a 50 ps step of the reference period, on transistors
       and in the model started from the same band, vctrl and reference, and
       prints the worse difference as agreement_pct. The two decays excite
       the loop, so a gain off by two moves them. Met: 7.0%, 5.3% and
       15.8% at tt, ss_hot and ff_cold (CI sign-off run; 5.2% at ff_cold in
       the CI run of 6d5275f), once the pump's
       dummy node and reference and the line_bias amplifier were mended
       (finding 18).
   * - 12
     - The TPL has no reset, and a simulation starts in one of its two
       states, so a duty figure can hold for only half the power-ups.
     - hides a duty failure
     - Duty runs from both TPL states and reports the worse.
     - Combiner bench: duty_pct, the worse of duty_pct_state0 and
       duty_pct_state1, as the project's row combiner_duty_tpl_states at
       tt, ss_hot, ff_cold, sf and fs (48.4% to 51.3%, CI sign-off run). Duty
       bench: runs from both states and prints the worse, as duty_800_corners
       at five corners and duty_800 over 10 samples at tt (figures in the
       README).
   * - 13
     - Random mismatch between the pump and its replica is neither budgeted
       nor simulated, and 3% of it gives 24 ps of static phase error.
     - breaks static_phase
     - A fixed-seed mismatch run of charge_pump and pfd at the slow corner,
       whose 3-sigma error plus the nominal loop's error is held to 30 ps.
     - Offset bench, row static_phase_mismatch, 10 samples at tt, ss_hot
       and ff_cold (CI sign-off run): 3σ about the mean −21.2 to 23.8 ps,
       −20.6 to 25.0 ps and −18.1 to 18.9 ps.
   * - 14
     - With two starved inverters a stage, stage 8 drove only its tap
       buffer while stages 1 to 7 also drove the next stage, and the t0
       buffer saw ref_buffer's edge, so t7 to t8 was 50 to 90 ps short and
       t8 to t1 moved over corners.
     - breaks duty
     - Each delay_stage ends in a restoring inverter of the same size, so
       every tap node is a sharp edge. ref_buffer drives the line input
       with that same inverter, loaded by stage 1 and the t0 buffer as each
       stage output is loaded by the next stage and its tap buffer, and a
       ninth stage on the same bias loads stage 8 (its band setting does
       not change its input load).
     - Line bench: tap_interval_1_ps to tap_interval_8_ps, spread 6.4 ps at
       tt, 12.2 ps at ss_hot and 9.3 ps at ff_cold, and the duty rows at
       five corners. The ninth stage now sits on the line's band. The input
       dummy stage was built and taken out again: it delays t0 by a stage
       against clk_logic, and the phase sampler's long flag then fired
       below one period (loop bench at tt and ss_hot, design notes), so
       ref_buffer still drives stage 1 and the t0 buffer. That half of the
       finding is open.
   * - 15
     - Kit flops in the PFD give 12 ps at tt and 21 ps at ss_hot of 3σ
       skew, and the static phase budget summed to 32.5 ps at ss_hot.
     - breaks static_phase_mismatch at ss_hot
     - Hand-sized PFD with four times the kit flop's area on the
       clock-to-output and reset paths, overlap held to 0.5 ns at the slow
       corner.
     - The pfd is hand-sized, with hand-sized input inverters in place of
       clkbuf_1. pfd bench: overlap 0.38 ns at ss_hot. Offset bench at three
       corners: see finding 13.
   * - 16
     - With almost no fixed stage delay, a = T/(N·R·C) = 0.25 at C = 2 pF,
       0.34 at ff_cold: 13.3 MHz against 12 MHz.
     - breaks bandwidth at ff_cold
     - C = 2.6 pF or N = 2.6 for a = 0.19.
     - Model bench bw_mhz at tt, ss_hot and ff_cold for four capacitors
       (``signoff sim`` runs): 2.6 pF 4.21, 1.83 and 5.41 MHz; 1.8 pF
       2.85 MHz at ss_hot; 2 pF 6.34, 2.66 and 8.39 MHz; 1 pF 11.05, 4.23
       and 14.95 MHz. The plan's a = T/(N·R·C) does not hold: vctrl carries
       about 0.9 pF of converter gates and pump besides the capacitor, and
       2 to 3 ns of the line delay at ss_hot comes from the stages' fixed
       inverters, so I·K spreads twice as far as R·C. Wider switches in
       delay_stage cut that fixed part to about 1.1 ns at every corner, and
       1.5 pF then gave 8.04, 4.29 and 10.87 MHz (model bench, CI run of
       ab2c339) from the decay 300 ps short. Read as the small-signal decay
       at lock, with three fixed 0.5 pF units and one on band bit 3
       (finding 18): 7.52, 5.46 and 10.40 MHz (CI sign-off run).
   * - 17
     - The combiner's own row allowed four times its share of the duty
       budget.
     - the drawn block's row could not guard duty_800
     - combiner_duty is 49% to 51% in the locked limits.
     - combiner bench of signoff/edge_combiner.toml on the extracted layout
       in the CI sign-off run, 49.66 to 50.50% at five corners, the four
       cycles of a run within 0.9 ps of each other; the layout fault
       layout_missing_a37_via caught by lvs in the same run.
   * - 18
     - The transistor loop rang and settled through a slow mode that the
       model lacked: from 300 ps short the error overshot by 10% at tt and
       was still moving in the held window, and after the period step the
       transistors closed 0.13 of the error a cycle against the model's
       0.18. The bandwidth row read the model's large-signal decay from
       300 ps short, and the small-signal figure at ss_hot was under
       4 MHz even in the model.
     - breaks bandwidth at ss_hot, model_agreement, and the reading of
       static phase on a moving tail
     - The pump's dummy node is held by a single-stage amplifier that
       follows vctrl in about 2 ns; the up reference and mirrors at l = 3
       so that icp_p follows the line current in about 6 ns and the trim
       loop no longer rings; the line_bias replica amplifier at ten times
       its bias. The model takes the line's lag from a run with the line
       running at lock and the pump's settling from a 10 mV step at lock
       (benches/blocks.py). bw_mhz is 1/(2πτ) of the model's decay after
       the period step at lock, fitted with its own final value. One
       loop capacitor unit of four is switched by band bit 3, which
       narrows the spread over corners. The held window starts once the
       error's trend over eight cycles is under 0.2 ps a cycle.
     - Rows loop_overshoot and held_drift at tt, ss_hot and ff_cold, and
       bandwidth with the new definition at the same corners (CI sign-off
       run): overshoot 0.20%, 0.19% and 0.11%; held drift 0.051, 0.066
       and 0.029 ps a cycle; bandwidth 7.52, 5.46 and 10.40 MHz. The held drift stayed open in the CI run of 462bd2a (0.227 ps
       a cycle at ss_hot) until the line_bias amplifier that holds vfast
       was made fast enough to restore it within two cycles. Design notes:
       the pump settling run, its probe and the running line's lag.
   * - 19
     - agreement_pct fitted the step decay over 6 cycles, under one time
       constant, less the held mean, which is not the final value while
       the loop still settles: the same circuit gave 73.4% at ss_hot with
       6 cycles after the step and 94.6% with 30.
     - the row could not tell a right model from a wrong one
     - Each decay is fitted with an exponential and its own final value
       (decay.settling), and the fit fails when the record spans under
       three time constants; the step run records 26 cycles after the
       step, 3.6 time constants at ss_hot.
     - Tests of the fit (an exponential with an offset within 2%, a
       factor of two, a record under three time constants, ringing and
       garbled input fail). Loop bench, CI sign-off run: agreement 7.0%,
       5.3% and 15.8% at tt, ss_hot and ff_cold.
   * - 20
     - The closed loop took over the specification's 30 minutes a corner
       (38.1 CPU minutes at ff_cold in the run of ab2c339), and the
       whole CI 64.8 minutes and 285 CPU minutes.
     - breaks the specification's rule for the closed loop; risks every
       landing once the layout and flow are in
     - The start and step decays run as two ngspice processes beside
       the model's block runs, the start run begun as soon as its preset
       is known. The loop bench's time-out is 30 minutes. With the slow
       part of the line gone, the step run records 26 cycles after the
       step and the block runs are shorter.
     - Loop bench in the CI sign-off run: 16.1, 14.9 and 20.6 minutes from
       start to end at tt, ss_hot and ff_cold, 24.6, 23.2 and 31.1 CPU
       minutes. The whole CI took 35.2 minutes and 182.1 CPU minutes with
       the drawn combiner's configuration, against 40 minutes and 180 CPU
       minutes (209.6 in the run of 6d5275f, 185.3 in that of 9112c3e).
       The CI run of 90efd1d, which adds the logic flow, took 29.8 minutes
       and 170.1 CPU minutes with the same transistor benches and
       figures, so ci_time left the pending list; the margin is within
       the tenth by which the machine's load moves a run.
   * - 21
     - The combiner path carries the duty row's mismatch, and was about to
       be drawn at devices near 0.42/0.15 µm.
     - breaks duty_800; a layout drawn at those sizes must be redrawn
     - Before drawing, the combiner's nand stacks at 1 µm and its
       leading-edge devices at 2 to 6 µm, the TPL's pass gate at 1 and
       5 µm with its driver at 2 and 6 µm, the detector's stack at 2 µm and
       the clock buffer's first two stages at twice their widths, all at
       L = 0.15 µm since the feedback and the pulse need the speed; the
       clock buffer's last pmos trimmed to centre the mean. The keeper and
       the feedback's first three inverters stay at minimum, off the
       timed path.
     - duty bench in the CI sign-off run on the extracted combiner, 10
       samples at tt: 44.3 to 55.2%, 3σ about a mean of 49.8%, still
       missed. Every sample lies within 47.8 to 51.8%; the worst cycle's
       side of 50% changes from sample to sample with the line 30 ps
       long, which sets σ (design notes). duty_800 stays pending with four
       recorded attempts; combiner_duty at five corners as in finding 17.
   * - 22
     - duty_800 judged, for each sample, the cycle furthest from 50% in the
       worse TPL state. With the line 30 ps long one state shortens a high
       time and the other a low time, so that figure falls on either side
       of 50% from sample to sample and its 3σ measured the split: 44.32%
       to 55.22% in the CI run of 6062a05, while every sample lay within
       47.79% to 51.81%. The pending list called the row out of reach for
       a centred design.
     - a met row held open as out of reach
     - The limits judge the lowest and the highest of the four 800 MHz
       cycles in either state apart, as duty_800_low (mean less 3σ at
       least 46%) and duty_800_high (mean plus 3σ at most 54%). The duty
       bench prints duty_low_pct and duty_high_pct, and refuses a record
       whose output cycle is under half or over one and a half times a
       quarter period.
     - Duty bench, 10 samples at tt on the extracted combiner (CI run
       of 90efd1d): duty_800_low 46.93%, duty_800_high 52.13%. Tests of the two figures: unequal cycles in
       both orders, either state holding the extreme, a lost output edge
       refused.
   * - 23
     - The step run does not start at lock. The lock preset is read at a
       25 ps time step while the loop runs at 12.5 ps, the pump's trim and
       dummy, line_bias and the band plates start from their DC point, and
       START_DRIFT lets vctrl move 5 mV. At ff_cold the error rises from
       −5.2 to 19.1 ps in the five cycles before the step, and
       agreement_pct there is 15.8% against 20.
     - model_agreement judged partly on the bench's own start-up
     - One closed-loop run: from 300 ps short, the held cycles, and the
       period step at reference cycle 60 from the loop's own lock; the
       bench fails when the error's trend over the eight cycles before the
       step is 0.2 ps a cycle or more, in the transistors or in the model,
       which steps from its own lock in the same run. No lock preset is
       left, so its time step no longer touches the step; START_DRIFT is
       0.5 mV. The model bench fits the same 26 cycles after the step,
       which closes the gap between its decay and the loop bench's model
       (design notes).
     - Loop bench in the CI sign-off run of 9cf06de: trend before the step
       0.030, 0.091 and 0.095 ps a cycle on transistors (0.000, 0.029 and
       0.000 in the model) at tt, ss_hot and ff_cold; agreement 8.8%,
       6.4% and 9.4%; step decay 23.71, 34.23 and 18.42 ns on transistors
       (6.71, 4.65 and 8.64 MHz) against 23.62, 34.03 and 16.69 ns in the
       model; model bench bandwidth 6.74, 4.69 and 9.54 MHz. Tests of the
       trend's limit, both signs and its window in tests/test_agreement.py.
   * - 24
     - At ff_hot_low the search keeps band 15 and the loop locks at
       0.604 V, 64 mV under vfast. The dummy buffer's mirror leaves about
       0.18 V across p12 there, and the dummy's offset is 8.5 mV at
       0.60 V and 82 mV at 0.35 V. The closed loop on transistors gives
       10.97 ps of static phase, and the offset bench, which looks only
       at vfast, reads −4.8 ps at vfast and −13.3 ps at 0.60 V. With
       ff_cold's mismatch spread the crossing reaches about −32 ps.
     - breaks static_phase_mismatch at a crossing inside the
       specification's conditions
     - The dummy buffer's mirror is a low-voltage cascode with its own
       bias, and a slow amplifier trims its offset. The offset bench finds
       the lock point (band search at vfast, secant steps on vctrl) and
       searches zero net charge there. Own row pump_dummy_offset on the
       new pump_window bench.
     - CI sign-off run of 9cf06de: pump_dummy_offset 0.24, 0.26 and
       0.22 mV at tt, ss_hot and ff_cold; static_phase_mismatch 3σ −18.1
       to 16.9, −20.0 to 22.5 and −22.6 to 21.4 ps at the lock point.
       make crossings on 3924971: dummy within 0.24 and 0.86 mV from vlo
       to vhi at ss_cold and ff_hot_low, offset bench 0.69 and 3.67 ps,
       closed loop at ff_hot_low locked with 1.98 ps of static phase
       (10.97 before) and agreement 10.0%; the model's fits held at both
       crossings (doc/crossings.rst).
   * - 25
     - At ss_cold the pump's up and down currents match within 0.002% up
       to 0.82 V, then part (12.6% at 0.85 V, inside the window up to
       0.88 V). After a 10 mV step at the lock point (0.774 V) the net
       charge falls from 0.26 to −0.09 fC over 24 cycles without
       settling, so the loop bench fails there in the model's pump fit.
     - the match from vlo to vhi is not met; a slow mode at a crossing
     - The up and replica cascodes take their gates from a fixed bias, so
       p2 keeps about 0.3 V to vhi. Own row pump_match on the pump_window
       bench, which also prints the net charge a cycle after a vctrl step
       at three points of the window.
     - CI sign-off run of 9cf06de: pump_match 0.0031%, 0.0056% and
       0.0031%. make crossings on 3924971: 0.0028% at ss_cold from vlo to
       vhi; the closed loop there locked with 1.34 ps of static phase,
       12.0 ps of deterministic jitter (22.2 before) and agreement 16.2%,
       and the model's pump fit held. Partly covered: after a vctrl step
       the net charge keeps a slow tail of 0.1 to 0.2 fC over 50 ns, from
       the replica loop, which the pending list holds as
       pump_trim_settle.
   * - 26
     - measure.lock_figures paired each held t0 edge with the nearest t8
       edge, so a line locked at two periods read locked = 1.
     - the lock rows cannot tell a false lock
     - Each t8 edge is paired with the t0 edge one period after the t0
       edge that launched it, counting edges from the first of the
       record. A record with a lost or extra t0 or t8 edge, or a t8 edge
       ahead of its launch, fails.
     - Tests of measure.lock_figures: a record locked at one period reads
       1, one locked at two periods with every t8 edge 12 ps after the
       nearest t0 reads 0, a missing t8 edge fails. Loop bench in the CI
       run of 90efd1d: locked 1 at tt, ss_hot and ff_cold, static phase
       0.76, 0.21 and 1.32 ps as before.
