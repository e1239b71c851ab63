Crossings
=========

The sign-off corners tie process, supply, temperature and the passive corners
together. ss_hot is slow silicon at 1.71 V and 125 °C with res and cap high,
and ff_cold is fast silicon at 1.89 V and −40 °C with res and cap low. The
specification also asks for each block's shortest bench to be run once, outside
CI, at the crossings that its ranges allow. sweeps/crossings.toml adds four such
corners to signoff/guisca.toml, and ``make crossings`` runs the eight block
benches at them with ``signoff sim sweeps/crossings.toml BENCH --corner
ss_cold,ff_hot_low,ss_low_rc,ff_high_rc -j 2``. The figures below come from one
run of that target on commit b1960af of main, after the pump's fast dummy
buffer and the faster line_bias amplifiers. Every figure comes from the
schematic with estimated wire loads and nominal devices. The run took about 29
minutes on the machine, with two ngspice processes at a time; its CPU time was
not recorded. The figures of the run on 309ab34, before those changes, are in
the history of this file.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - res and cap
     - Crossing
   * - ss_cold
     - ss
     - 1.71 V
     - −40 °C
     - high
     - slow and cold
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 °C
     - low
     - fast and hot at low supply
   * - ss_low_rc
     - ss
     - 1.71 V
     - 125 °C
     - low
     - slow transistors against low passives
   * - ff_high_rc
     - ff
     - 1.89 V
     - −40 °C
     - high
     - fast transistors against high passives

Results
-------

Only the line and combiner benches feed rows of the sign-off. The other six
feed no row, so their figures are compared with the design targets of the
architecture's Operation, Analog blocks and Budgets sections, which are not
limits. Each figure is followed by met or missed against its row or target.
The pump bench exits with a failure at ss_cold and ff_hot_low, where its dummy
check misses; it prints its other figures first.

.. list-table::
   :header-rows: 1
   :widths: 10 30 15 15 15 15

   * - Bench
     - Row or target
     - ss_cold
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
   * - line
     - | band_low, at most 4.55 ns
       | band_high, at least 5.56 ns
       | band_overlap, at least 1 ps
       | band8_sampler_margin, at least 0 ns
       | tap_high_gap, at most 250 ps
     - | 4.28, met
       | 13.86, met
       | 1655, met
       | 2.02, met
       | 101.2, met
     - | 2.86, met
       | 6.78, met
       | 973, met
       | 0.89, met
       | 40.1, met
     - | 3.48, met
       | 7.33, met
       | 853, met
       | 1.57, met
       | 52.3, met
     - | 3.18, met
       | 11.43, met
       | 1345, met
       | 1.38, met
       | 74.2, met
   * - linebias
     - | I(vfast)/I0, 1.4 to 1.8
       | R (Ω)
       | vlo and vfast (V)
     - | 1.794, met
       | 2744
       | 0.539, 0.781
     - | 1.789, met
       | 2277
       | 0.336, 0.668
     - | 1.789, met
       | 2242
       | 0.368, 0.701
     - | 1.792, met
       | 2787
       | 0.506, 0.765
   * - pump
     - | up and down within 1% from vlo to vhi
       | pump_mismatch_max_pct, 0.35 to 1.0 V
       | dummy back within 1 mV of its offset before the next pulse
       | overlap charge at 0.35, 0.7 and 1.0 V (fC)
     - | 12.6% at 0.85 V, missed
       | 120.4
       | 1.52 mV left, missed
       | 0.18, 0.03, −23.9
     - | 0.011%, met
       | 0.020
       | 1.00 mV left, missed
       | 7.24, 0.18, −0.41
     - | 0.0019%, met
       | 11.7
       | in 1.62 ns, met
       | 1.20, 0.09, −4.41
     - | 0.0054%, met
       | 0.005
       | in 1.89 ns, met
       | −0.02, 0.06, −0.04
   * - pfd
     - | reset overlap, at most 0.5 ns
       | up minus dn at ±3 ps (ps)
       | pfd_release_pairs_next_ref
     - | 0.39 ns, met
       | −3.21, 3.16
       | 1, met
     - | 0.27 ns, met
       | −3.10, 3.49
       | 1, met
     - | 0.38 ns, met
       | −3.01, 3.33
       | 1, met
     - | 0.23 ns, met
       | −3.16, 3.26
       | 1, met
   * - sampler
     - | window early and late, 60 to 150 ps
       | long threshold (periods)
       | range and long errors, 0
     - | 114, 121, met
       | 1.190
       | 0, 0, met
     - | 95, 102, met
       | 1.176
       | 0, 0, met
     - | 114, 123, met
       | 1.195
       | 0, 0, met
     - | 76, 81, met
       | 1.171
       | 0, 0, met
   * - divider
     - | divides from every start state at 150, 200 and 250 MHz
       | clock to out, rise and fall (ps)
     - | 1, 1, 1, met
       | 289, 196
     - | 1, 1, 1, met
       | 206, 154
     - | 1, 1, 1, met
       | 291, 209
     - | 1, 1, 1, met
       | 177, 124
   * - retime
     - retime_clear_min_ns, more than 1 ns
     - 1.30, met
     - 1.50, met
     - 1.33, met
     - 1.52, met
   * - combiner
     - | combiner_duty_tpl_states, 46% to 54%
       | tpl_margin_ps, above 0
       | tpl_short_margin_ps, above 0
     - | 47.03, met
       | 113, met
       | 134, met
     - | 52.27, met
       | 82, met
       | 68, met
     - | 51.34, met
       | 124, met
       | 114, met
     - | 51.25, met
       | 77, met
       | 55, met

vlo is the linebias bench's turn-on voltage and vhi is vfast + 0.1 V at the
same corner. The pump's matching target is judged on the sweep points of the
pump bench that lie inside that window. pump_mismatch_max_pct is printed over
the bench's fixed sweep of 0.35 to 1.0 V, which runs past vhi at every
crossing. At ss_low_rc its 11.7% lies at 1.0 V, above vhi (0.80 V), and is not
a failure; so is the −4.41 fC of overlap charge there.

Failures
--------

Line bench at ss_cold
   In the run on 309ab34 the run of band 14 at vfast ended before tap 8 fell
   for the second time, and signoff voided the whole run at ss_cold. The runs
   at vfast now stop 1 ns later (``let tstop = 7.2e-9 + delay_fast[b+1]``),
   and every line row is met at ss_cold in the run above.

Pump matching at ss_cold
   Above about 0.81 V the up current no longer follows the down current, so the
   pump misses the architecture's 1% match from vlo to vhi (0.54 to 0.88 V at
   ss_cold). At 0.85 V the up current is 37.8 µA against 42.9 µA down (−12.6%),
   and at 1.0 V 15.2 µA against 61.1 µA. The up cascode p7 has its gate on
   vctrl, so up_mirror sits one source-to-gate voltage of p7 above vctrl. At ss
   and −40 °C that is 0.75 V, which leaves the up source p2 with 0.16 V across
   it at 0.80 V and 0.11 V at 0.85 V. The up current peaks at 0.80 V and falls
   beyond it, although p2's comment expects saturation up to 0.95 V. The
   replica branch drops its current in the same way, but the trim device can
   only add to the eight fixed fingers of the down sink. The replica
   amplifier's output, trim, falls from 0.53 V at 0.80 V to 0 V at 0.825 V, and
   the replica node then sits 0.28 V below vctrl, rising to 0.82 V below it at
   0.9 V. These node voltages come from a DC probe of charge_pump with its
   line_bias and bias at ss_cold, kept outside the project. The loop locks at
   0.77 V at ss_cold (line bench), below the point where the match breaks, but
   the window above it is not matched.

   The proposed fix, which has not been simulated, gives p2 headroom at the
   cold slow corner by biasing the p7 and p9 cascode gates a fixed step below
   vctrl or by making p7 and p9 wide enough to run near threshold, and by
   lowering the overdrive of p1, p2 and p5 (wider devices). Widening the trim
   range alone would let the replica follow a source in triode and is not
   proposed. The pump bench should also print the mismatch over its own window
   (vlo to vfast + 0.1 V of its line_bias), so that this case can stand as a
   row.

Dummy node at ss_cold and ff_hot_low
   The pump bench asks dummy to come back within 1 mV of its offset before
   the next transfer. It is 1.52 mV away at ss_cold and 1.00 mV at ff_hot_low
   when the next pulse starts, so the bench fails there; at the other two
   crossings it settles in 1.6 and 1.9 ns. The cause was not probed. Not
   mended; listed as crossing_pump_dummy.

Overlap charge at the low end at ff_hot_low
   With both switches on for 0.5 ns at vctrl = 0.35 V, which lies inside the
   window at ff_hot_low (vlo 0.336 V), the pump puts 7.24 fC into vctrl, about
   216 ps of phase at the 33.5 µA it carries there. The pump before the fast
   dummy buffer gave 0.44 fC at the same point (run on 309ab34). 0.35 V is
   the bottom of the output range that the dummy amplifier's sizes were
   chosen for; the cause was not probed. The loop locked between 0.67 and
   0.75 V at the three sign-off corners (loop bench runs on b1960af), but a
   lock near vlo would carry this offset. Not mended; listed as
   crossing_pump_low_end.

Notes
-----

The line's delay tuning ratio (delay at vlo over delay at vfast) is 1.28 at
its lowest, at ss_low_rc. At ff_hot_low the line bench's lowest t8 high-time
margin over all bands is −0.02 ns; the margin over the bands that the search
visits, which the row band8_sampler_margin holds, is 0.89 ns.

The combiner figures fall outside 49% to 51% at ss_cold (47.03%) and
ff_hot_low (52.27%). That range belongs to the drawn block's own row,
combiner_duty, on the extracted layout in signoff/edge_combiner.toml, which is
not built yet, so it was not judged here.

Not run
-------

The duty, offset, model, loop and logic benches and the flow were not run at
the crossings. No mismatch sample was drawn, the skewed corners sf and fs were
not crossed with supply or temperature, and nothing was simulated on an
extracted layout. Each bench ran once at each crossing.
