Crossings
=========

The sign-off corners tie process, supply, temperature and the passive corners
together. ss_hot is slow silicon at 1.71 V and 125 °C with res and cap high,
and ff_cold is fast silicon at 1.89 V and −40 °C with res and cap low. The
specification also asks for each block's shortest bench to be run once, outside
CI, at the crossings that its ranges allow. sweeps/crossings.toml adds four such
corners to signoff/guisca.toml. ``make crossings`` runs nine block benches at
all four with ``signoff sim sweeps/crossings.toml BENCH --corner
ss_cold,ff_hot_low,ss_low_rc,ff_high_rc -j 2``, and then the offset and loop
benches at ss_cold and ff_hot_low, nominal (``--samples 0``), where the lock
point moves furthest from the sign-off corners.

The figures below come from two runs of that target on main, each restricted
to some benches with CROSSING_BENCHES and LOCK_CROSSING_BENCHES: pump,
pump_window, offset and loop on commit 3924971, after the pump's new cascode
bias and dummy buffer, in 27 minutes; line, linebias, pfd, sampler, divider,
retime and combiner on commit 9cf06de, whose benches and circuits are those
of 3924971, in 18 minutes. Both ran beside other simulations on the machine,
with two ngspice processes at a time each; their CPU time was not recorded.
Every figure comes from the schematic with estimated wire loads and nominal
devices, except that the combiner and loop benches hold the edge combiner
extracted from its layout. The figures of the runs on 309ab34 and b1960af are in the
history of this file.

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

Only the line, combiner, pump_window, offset and loop benches feed rows of
the sign-off. The other benches feed no row, so their figures are compared
with the design targets of the architecture's Operation, Analog blocks and
Budgets sections, which are not limits. Each figure is followed by met or
missed against its row or target. vlo and vhi are the pump_window bench's
own window, from the converter's 1% rule and vfast + 0.1 V of its line_bias.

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
     - | 4.27, met
       | 13.87, met
       | 1643, met
       | 2.02, met
       | 98.1, met
     - | 2.86, met
       | 6.77, met
       | 971, met
       | 0.89, met
       | 48.9, met
     - | 3.48, met
       | 7.34, met
       | 857, met
       | 1.58, met
       | 46.2, met
     - | 3.16, met
       | 11.40, met
       | 1364, met
       | 1.39, met
       | 62.5, met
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
     - | pump_mismatch_max_pct, 0.30 to 1.0 V
       | dummy back within 1 mV of its offset before the next pulse
       | overlap charge at 0.35, 0.7 and 1.0 V (fC)
     - | 0.0034
       | in 1.96 ns, met
       | −0.04, 0.02, −0.20
     - | 0.011
       | in 1.32 ns, met
       | 0.00, −0.05, −0.45
     - | 0.0043
       | in 1.56 ns, met
       | −0.01, −0.03, −0.43
     - | 0.0050
       | in 1.65 ns, met
       | −0.16, 0.02, −0.09
   * - pump_window
     - | vlo and vhi (V)
       | pump_match, at most 1%
       | pump_dummy_offset, at most 1 mV
       | trim_settle_cycles, a few cycles
     - | 0.515, 0.881
       | 0.0028%, met
       | 0.24, met
       | 6, missed
     - | 0.310, 0.768
       | 0.017%, met
       | 0.86, met
       | still drifting, missed
     - | 0.342, 0.801
       | 0.0046%, met
       | 0.23, met
       | still drifting, missed
     - | 0.486, 0.865
       | 0.0041%, met
       | 0.24, met
       | 7, missed
   * - offset, nominal
     - | lock band and vctrl (V)
       | static phase at zero net charge, at most 30 ps
     - | 2, 0.772
       | 0.69, met
     - | 15, 0.598
       | 3.67, met
     -
     -
   * - loop
     - | locked
       | static_phase, at most 30 ps
       | vctrl at lock (V)
       | deterministic_jitter, at most 40 ps
       | loop_overshoot, at most 5%
       | held_drift, at most 0.2 ps a cycle
       | trend before the step, under 0.2 ps a cycle
       | step decay, model against transistors (ns)
       | model_agreement, at most 20%
       | power, at most 8 mW
     - | 1, met
       | 1.34, met
       | 0.773
       | 12.0, met
       | 0.17, met
       | 0.045, met
       | 0.009, met
       | 21.47, 25.64
       | 16.2, met
       | 5.58, met
     - | 1, met
       | 1.98, met
       | 0.605
       | 10.2, met
       | 0.21, met
       | 0.077, met
       | 0.050, met
       | 21.76, 24.17
       | 10.0, met
       | 6.89, met
     -
     -
   * - pfd
     - | reset overlap, at most 0.5 ns
       | up minus dn at ±3 ps (ps)
       | pfd_release_pairs_next_ref
     - | 0.39 ns, met
       | −3.21, 3.16
       | 1, met
     - | 0.27 ns, met
       | −3.11, 3.48
       | 1, met
     - | 0.38 ns, met
       | −3.01, 3.32
       | 1, met
     - | 0.23 ns, met
       | −3.15, 3.27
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
       | clock to out at 200 MHz, rise and fall (ps)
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
     - 1.29, met
     - 1.50, met
     - 1.32, met
     - 1.52, met
   * - combiner
     - | combiner_duty_tpl_states, 46% to 54%
       | tpl_margin_ps, above 0
       | tpl_short_margin_ps, above 0
     - | 47.73, met
       | 171, met
       | 158, met
     - | 51.66, met
       | 97, met
       | 106, met
     - | 48.56, met
       | 148, met
       | 172, met
     - | 48.75, met
       | 103, met
       | 75, met

trim_settle_cycles has no row. It is judged here against the issue's aim of a
few 5 ns cycles after a 10 mV step of vctrl, and it misses at every crossing
(design notes, pending list). pump_mismatch_max_pct is printed over the pump
bench's fixed sweep, which runs past vhi at every crossing.

Mended since the run on b1960af
-------------------------------

Pump matching at ss_cold
   Up and down parted above 0.82 V, 12.6% at 0.85 V inside the window, because
   the up cascode's gate on vctrl took p2 out of saturation. The up and replica
   cascodes now take their gates from a fixed bias: 0.0028% from vlo to vhi at
   ss_cold and 0.0034% over the pump bench's whole sweep.

Dummy node at ss_cold and ff_hot_low
   dummy was 1.52 and 1.00 mV off its offset when the next transfer started.
   With the new buffer it is back within 1 mV in 1.96 and 1.32 ns.

Overlap charge and static phase at the low end at ff_hot_low
   The buffer's pair ran out of headroom at low vctrl: 7.24 fC of overlap
   charge at 0.35 V, an idle offset of 82 mV there and 8.5 mV at the lock
   point, and 10.97 ps of static phase in the closed loop. Now 0.004 fC at
   0.35 V, at most 0.86 mV from vlo to vhi, and 1.98 ps of static phase. The
   offset bench now searches at the lock point and reads 3.67 ps there.

Model fits at ss_cold and ff_hot_low
   The loop bench stopped in the model's pump fit at both crossings. Both now
   run to the end, with agreement 16.2% and 10.0%.

Failures
--------

Pump settling at every crossing
   After a 10 mV step of vctrl the pump's net charge a cycle keeps a tail of
   0.1 to 0.2 fC that decays over 50 ns and more, from the replica loop
   (design notes). At ff_hot_low and ss_low_rc the last two cycles of the
   record still differ by more than 0.02 fC and the pump_window bench prints
   its failure line; signoff sim exits 0 there, because no row rests on that
   figure. Listed as pump_trim_settle.

Notes
-----

The line's delay tuning ratio (delay at vlo over delay at vfast) is 1.28 at
its lowest, at ss_low_rc. At ff_hot_low the line bench's lowest t8 high-time
margin over all bands is −0.01 ns; the margin over the bands that the search
visits, which the row band8_sampler_margin holds, is 0.89 ns.

The combiner figures fall outside 49% to 51% at ss_cold (47.73%) and
ff_hot_low (51.66%). That range belongs to the drawn block's own row,
combiner_duty, in signoff/edge_combiner.toml, which judges it at the
sign-off corners only.

The offset bench's lock point lies under the closed loop's by 0.2 mV at
ss_cold and 7.5 mV at ff_hot_low, because its proxy stages read the line a
little short (README, Pump and offset benches).

Not run
-------

The duty and model benches, the logic bench and the flow were not run at the
crossings, and the offset and loop benches only at ss_cold and ff_hot_low. No
mismatch sample was drawn, the skewed corners sf and fs were not crossed with
supply or temperature, and only the edge combiner, in the combiner and loop
benches, was simulated on its extracted layout. Each bench ran once at each crossing.
