Model
=====

The model (model/guisca_model.sv) is real-number SystemVerilog of the analog
blocks of guisca_analog, run in Icarus Verilog around guisca_ctrl. Its ports
are those of guisca_analog. Every parameter is measured on transistors at the
corner of the run by benches/blocks.py, which the model bench and the loop bench
both call. Nothing is shared between benches or corners.

Equations
---------

Delay line
   t0 follows the reference after ref_delay. Each stage delays an edge by one
   eighth of the line delay D(band, v), linear in v between the table's
   points, and a falling edge by one eighth of high_gap more. v is the control
   voltage that the stages see at the moment the edge enters the stage::

      v = vctrl + (1 − s) g_f exp(−t/τ_f) + s g_s exp(−t/τ_s)

   Each step of vctrl adds its opposite to both gaps g_f and g_s, which then
   decay. τ_f is line_lag, τ_s is line_slow_lag and s is line_slow_share.
   They are fitted with the line running at its lock point, so they hold the
   bias nodes' response to the line's own current pulses as well as to vctrl.

PFD, pump and loop capacitor
   While hold is high, vctrl is tied to vfast and the PFD is held. After hold
   falls the PFD is enabled release after a t0 edge, so tap 8 of edge n is
   compared with t0 of edge n + 1. The leading edge starts its current and
   both currents stop overlap after the later edge. A cycle moves vctrl by::

      Δvctrl = (iup(vctrl) · t_up − idn(vctrl) · t_dn + k (vctrl − v_p)) / cloop

   where t_up and t_dn are the two pulse widths. vctrl rises when t8 is late.
   v_p is a copy of vctrl through a first-order lag of τ_p, kept with a gap
   that each step of vctrl widens and that decays exactly between steps, as
   the line's. It stands for the pump's replica trim loop and dummy-node
   buffer, which follow vctrl late and move charge until they catch up. k is
   pump_coupling and τ_p is pump_lag. Without the two keys the term is left
   out.

Phase sampler
   A level sampler, as phase_sampler: early when t0 is still low W after t8,
   late when t0 is high W after t8 and t8 is low W after t0, both registered on
   the next t0 edge. long compares clk_logic sampled by t2 (carried on t5) with
   clk_logic sampled by t7. Because it reads levels, it aliases for a line far
   from one period as the circuit does.

Logic clock and enables
   clk_logic is the reference divided by two, div_delay after the reference
   edge. The enables of taps 1 to 4 are latched on t6 and those of taps 5 to 8
   pass a second flop on t2 of the next cycle, retime after the clock edge.

Multiplier
   Each enabled tap's rising edge gives a pulse detector after it, pulse long.
   The TPL toggles on each pulse, and clk_out follows combiner later.
   Overlapping pulses merge into one toggle.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Key
     - Quantity
     - Measured by (benches/blocks.py)
   * - vdd, vfast
     - supply, and the control voltage that hold ties vctrl to
     - operating point of line_bias
   * - points, vctrl, delay
     - line delay t0 to t8 against vctrl for every band, vlo to vfast + 0.1 V
     - second edge from rest of ref_buffer, delay_line and line_bias with vctrl
       forced; the kept band at every point, bands 0, 1, 2, 4, 8 and 15 at
       vfast, the others from the steps of their bits
   * - high_gap
     - tap 8 high time less t0's at vfast
     - the same runs, seven bands measured
   * - iup, idn
     - pump currents against vctrl
     - operating points of charge_pump, line_bias and bias with up or dn on
   * - cloop
     - capacitance of the whole vctrl node, with the loop capacitor units that
       band bit 3 of the kept band switches in
     - a pump-sized 1 ns charge into vctrl, read one period later
   * - overlap, release
     - PFD reset overlap at zero error, and t0 to the PFD's enable after hold
     - pfd and charge_pump at zero phase error
   * - window
     - sampler window W
     - bisection of the t8 skew at which early and late flip, both sides
   * - ref_delay, div_delay, detector, pulse, combiner, retime
     - path delays of the IP
     - one transient of guisca_analog from ×1 to ×4 at the kept band
   * - line_lag, line_slow_lag, line_slow_share
     - lags (s) of the bias that the stages see behind vctrl, and the slow
       lag's share
     - the kept band's line running at its lock point from ref_buffer at
       200 MHz with its tap loads, vctrl floating on the loop filter beside
       line_bias and the pump with its switches off; a pump-like charge of
       about 10 mV just after a t0 edge, then the delay of each of 30 cycles.
       The fit is driven by vctrl as recorded and takes each cycle's delay
       as the mean over the eight stages' entry times, as the model does. Its
       gain must lie within 30% of the table's slope. A slow part that lands
       at the end of its grid (2 µs) with at most a tenth of the gain is too
       slow for the record to place: one lag is then fitted alone, and the
       share is 0
   * - pump_lag, pump_coupling
     - lag (s) of the pump's copy of vctrl, and the charge (C) that each
       transfer gains per volt of vctrl above that copy
     - charge_pump, pfd, line_bias, bias and loop_filter with hold low, vctrl
       forced at the lock point, the pfd's ref and fb on the same 200 MHz
       edges; a 10 mV step of the forcing source a quarter period after an
       edge, and its charge over each cycle centred on an edge. An exponential
       with its own final value is fitted to the 24 cycles after the step's
       own, and its amplitude per volt of the step, taken back to the step
       through the fitted lag, is the coupling. A record that stays within
       2 fC/V of its mean gives 0 and 0; one that no exponential fits within
       10% fails

Checks
------

The model counts a failure, and the bench stops, on each of these:

.. list-table::
   :header-rows: 1

   * - Check
     - Rule
   * - lock at one period
     - locked rises only with the line within four windows of one period, and
       does not stay high 40 cycles with it further off
   * - band
     - band is known (0 to 15) at every t0 edge
   * - ×1 pattern
     - en is taps 4 and 8 whenever locked is low
   * - pulse spacing
     - no two enabled tap edges within two pulse widths
   * - enable timing
     - a retimed enable never changes within detector + pulse of its own tap's
       rising edge

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - bw_mhz
     - small-signal bandwidth at lock, 1/(2πτ): the model starts at the lock
       point of the band that the search keeps, the reference period shortens
       by 50 ps after 40 cycles, and t8 minus t0 over the 26 cycles after the
       step, less the first two, is fitted with an exponential and its own
       final value (decay.settling), which must span three time constants.
       The record after the step is the loop bench's, so that both benches
       fit the same decay, and the bench fails when the error's trend over
       the eight cycles before the step is 0.2 ps a cycle or more
   * - lock_us
     - reset release to locked, band search included, worse of 45% and 50%
       reference duty
   * - ratio_settle_cycles
     - worst of the six changes among ×1, ×2 and ×4, written on either clk_logic
       edge of the reference pair; reference cycles from the clk_logic edge that
       changes en until every later clk_out period is within 5% of the new one
   * - rj_ps
     - estimate of random jitter at 800 MHz from 10 kHz to 100 MHz with a
       noiseless reference (benches/jitter.py): device noise from .noise at the
       cycle's bias points, delay sensitivity from 39 charge kicks of 1 fC in one
       transient, the loop's shaping at bw_mhz, worst tap. Left out: ref_buffer,
       tap buffers, detectors, edge_combiner, clock_buffer and supply noise
