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
run of that target on commit 309ab34 of branch integrate. Every figure comes
from the schematic with estimated wire loads and nominal devices. The run took
107.6 minutes of CPU and 60 minutes on the machine, with two ngspice processes
at a time.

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
limits. Each figure is followed by met or missed against its row or target. At
ss_cold the line bench printed its figures but signoff voided the run (error),
because a measure that other figures use found nothing.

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
     - | 4.31, error
       | 14.07, error
       | 1676, error
       | 1.99, error
       | 15065, error
     - | 2.90, met
       | 7.04, met
       | 1051, met
       | 0.96, met
       | 48.2, met
     - | 3.49, met
       | 7.57, met
       | 923, met
       | 1.58, met
       | 50.8, met
     - | 3.22, met
       | 11.64, met
       | 1341, met
       | 1.42, met
       | 66.9, met
   * - linebias
     - | I(vfast)/I0, 1.4 to 1.8
       | R (Ω)
       | vlo and vfast (V)
     - | 1.794, met
       | 2744
       | 0.539, 0.779
     - | 1.789, met
       | 2277
       | 0.336, 0.658
     - | 1.789, met
       | 2242
       | 0.368, 0.691
     - | 1.791, met
       | 2787
       | 0.506, 0.761
   * - pump
     - | up and down within 1% from vlo to vhi
       | pump_mismatch_max_pct, 0.35 to 1.0 V
     - | 11.9% at 0.85 V, missed
       | 119.8
     - | 0.19%, met
       | 0.19
     - | 0.0014%, met
       | 10.6
     - | 0.0039%, met
       | 0.005
   * - pfd
     - | reset overlap, at most 0.5 ns
       | up minus dn at ±3 ps (ps)
       | pfd_release_pairs_next_ref
     - | 0.39 ns, met
       | −3.29, 3.33
       | 1, met
     - | 0.27 ns, met
       | −3.02, 3.38
       | 1, met
     - | 0.38 ns, met
       | −3.03, 3.37
       | 1, met
     - | 0.23 ns, met
       | −3.27, 3.36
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
crossing. At ss_low_rc its 10.6% lies at 1.0 V, above vhi (0.79 V), and is not
a failure.

Wall time per run, on a machine shared with other work, was 6.8 to 10.5 minutes
for the line bench, 4.3 to 6.7 for the pump, 6.0 to 6.3 for the sampler, 2.6 to
3.1 for the pfd and at most 2 minutes for each of the others.

Failures
--------

Line bench at ss_cold
   The run of band 14 at vfast ends before tap 8 falls for the second time, so
   ``meas tran tf8 ... fall=2`` fails. The bench sets each stop time to
   6.2 ns plus the delay of the band above (15.15 ns here). At ss_cold t0
   rises late (4.19 ns, through ref_buffer and the input dummy stage) and the
   taps are high for 2.25 to 2.37 ns, so t8 falls at 15.17 ns. tf8 keeps its
   preset zero, which gives band 14 a high time of −12.8 ns, a tap_high_gap of
   15065 ps and a t8_high_margin_min_ns of −9.3 ns. signoff voids the whole
   run, so no row is judged at ss_cold. The circuit is not at fault. The
   other taps of the same run give gaps up to 111 ps (band 14, tap 7). A probe
   deck kept outside the project, run with ``signoff sim`` at ss_cold, repeated
   bands 15 and 14 with the band 14 run 1 ns longer: band 14's delay was
   8.625 ns as in the bench, t8 fell at 15.166 ns and its high-time gap was
   101 ps. The other figures that the bench printed at ss_cold do not depend on
   tf8 and are shown above, but signoff holds no row to them.

   The runs at vfast now stop 1 ns later (``let tstop = 7.2e-9 +
   delay_fast[b+1]``). The line bench was run again at ss_cold on commit
   ab2c339 of main, which also has the input dummy stage taken out and the
   tap buffers of the offset attempt 3 (``signoff sim sweeps/crossings.toml
   line --corner ss_cold``): band_low 4.34 ns, band_high 14.09 ns,
   band_overlap 1677 ps, band8_sampler_margin 2.07 ns and tap_high_gap
   128 ps, every row met. The other benches and crossings were not run again
   on that commit.

Pump matching at ss_cold
   Above about 0.81 V the up current no longer follows the down current, so the
   pump misses the architecture's 1% match from vlo to vhi (0.54 to 0.88 V at
   ss_cold). At 0.85 V the up current is 37.8 µA against 42.6 µA down (−11.9%),
   and at 1.0 V 15.2 µA against 60.7 µA. The up cascode p7 has its gate on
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

Notes
-----

At ff_hot_low the 0.35 V point of the pump bench lies inside the window
(vlo is 0.336 V) and its overlap charge is 0.44 fC, 11.1 ps at 40 µA. The
pump bench gave 0.9 to 3.0 ps for the same figure at tt, ss_hot and ff_cold
(design review table, finding 5). No row holds it.

The line's delay tuning ratio (delay at vlo over delay at vfast) is 1.30 at
its lowest, at ss_low_rc. At ff_hot_low band 15 at vfast is 4.64 ns, so the
line bench finds the one-period point of its kept band at 0.61 V, below vfast.
No row covers either figure.

The combiner figures fall outside 49% to 51% at ss_cold (47.03%) and
ff_hot_low (52.27%). That range belongs to the drawn block's own row,
combiner_duty, on the extracted layout in signoff/edge_combiner.toml, which is
not built yet, so it was not judged here.

Not run
-------

The duty, offset, model, loop and logic benches and the flow were not run at
the crossings. No mismatch sample was drawn, the skewed corners sf and fs were
not crossed with supply or temperature, and nothing was simulated on an
extracted layout. Each bench ran once at each crossing, and the line bench a
second time at ss_cold.
