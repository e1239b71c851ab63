Guisca datasheet
================

Guisca is the sampling clock of a pipelined ADC on SKY130 at 1.8 V. It is a
multiplying DLL: an eight-stage current-starved delay line is locked to one
period of the 200 MHz reference, a transition detector turns each tap's
rising edge into a short pulse, and an edge combiner with a toggle pulsed
latch (TPL) flips the output on every enabled pulse. The output is 200, 400
or 800 MHz at 50% duty cycle, whatever the reference's duty cycle. Tap 8
closes the loop in every mode, so a ratio change needs no relock.

Every figure below names its source. "Model" is the real-number model fed by
block simulations at the same corner, "schematic" is ngspice on the
hand-written netlists with estimated wire loads, and "extracted combiner"
marks runs that hold the edge combiner as extracted from its layout
(capacitance only). Unless a figure names another run, it comes from the CI
sign-off run of commit 9cf06de (``.ci/run`` on a clean clone with an empty
HOME). Nothing here was measured on silicon.

Block diagram
-------------

::

  ref_in ─► ref_buffer ─┬─► delay_line (8 × delay_stage, band b3..b0) ─► t0 … t8
                        │        ▲ vbn, vbp                               │
                        │   line_bias ◄── vctrl                           ├─► transition_detector × 8
                        │        ▲                                        │        │
                        │   t0, t8 ─► pfd ─► charge_pump ─► loop_filter ──┘        ▼
                        │                                            edge_combiner + TPL ─► clock_buffer ─► clk_out
                        │   taps, clk_logic ─► phase_sampler ─► early, late, long ─► guisca_ctrl
                        └─► tspc_div2 ─► clk_logic (100 MHz) ─► guisca_ctrl ─► band, en, hold
  bias (beta multiplier) ─► line_bias, charge_pump, cp_opamp

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level and load
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ±5%
     - analog supply of the IP
   * - ref_in
     - in
     - CMOS, 0 to vdd, benches drive it through 100 Ω with 70 ps edges
     - 200 MHz reference, any duty cycle that leaves tap 8 high at t0 + 150 ps (45% is simulated)
   * - clk_out
     - out
     - CMOS, 200 fF
     - 200, 400 or 800 MHz sampling clock
   * - clk_logic
     - out
     - CMOS, drives guisca_ctrl's clock tree
     - reference divided by two (100 MHz)
   * - b0 … b3
     - in
     - CMOS from guisca_ctrl, 30 fF budget
     - band code of the delay line
   * - en1 … en8
     - in
     - CMOS from guisca_ctrl, 5 fF budget, retimed inside the IP
     - transition-detector enables
   * - hold
     - in
     - CMOS from guisca_ctrl, 30 fF budget
     - ties vctrl to vfast and holds the PFD in reset
   * - early, late, long
     - out
     - CMOS, kit flops, into guisca_ctrl's synchronisers
     - phase sampler decisions

guisca_ctrl's own ports and the host interface (reg_addr, reg_wdata,
reg_write, reg_rdata, locked, cal_fail, rst_n) are listed in the control
logic's reference (doc/registers.rst, Ports).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply
     - 1.71 to 1.89 V
   * - junction temperature
     - −40 to 125 °C
   * - reference frequency
     - 200 MHz; the bands cover a line of 4.55 to 5.56 ns (180 to 220 MHz) at every sign-off corner
   * - clk_out load
     - 200 fF
   * - sign-off corners
     - tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, res and cap high), ff_cold (ff, 1.89 V, −40 °C, res and cap low); the duty rows also at sf and fs

Modes and ratio change
----------------------

.. list-table::
   :header-rows: 1

   * - CTRL.ratio
     - clk_out
     - Taps enabled
     - en
   * - 0
     - 200 MHz (×1)
     - 4, 8
     - 1000_1000
   * - 1
     - 400 MHz (×2)
     - 2, 4, 6, 8
     - 1010_1010
   * - 2
     - 800 MHz (×4)
     - 1 to 8
     - 1111_1111

A ratio change is a write of CTRL.ratio (address 0, bits 3:2) while the
sequencer is in LOCKED. guisca_ctrl applies it on the clock edge of the write,
and enable_retime latches the new enables on t6 and t2, so no detector pulse
is cut. The line is not touched, so the loop stays in lock. A write of 3 keeps
the ratio and sets STATUS.bad_write. Outside LOCKED the enables hold the ×1
pattern.

Start-up and calibration
------------------------

CTRL.run resets to 1, so the IP calibrates after reset without any register
write. The sequence, in clk_logic cycles of 10 ns:

.. list-table::
   :header-rows: 1

   * - Step
     - State
     - Duration
     - What happens
   * - 1
     - reset release
     - 3 cycles
     - rst_n released through the two-flop synchroniser
   * - 2
     - HOLD
     - 20 cycles
     - hold high, vctrl tied to vfast (the fast end of the window), band 8
   * - 3
     - SEARCH
     - 48 or 60 cycles
     - binary search of the band code from bit 3 down; a bit is kept when eight decisions of the phase sampler do not read late or long
   * - 4
     - TRACK
     - at most 200 cycles
     - hold falls, the PFD's enable is retimed on t0, and the loop slows the line from vfast until 32 consecutive samples are in the window
   * - 5
     - LOCKED
     -
     - STATUS.locked and the locked pin rise, CTRL.ratio is applied

Lock from reset takes 1.05 µs at tt, 1.02 µs at ss_hot and 1.09 µs at
ff_cold (model around guisca_ctrl). If the search reads late at band 0, or lock
is not declared within the TRACK timeout twice, the sequencer enters FAIL and
sets cal_fail; with CTRL.auto_relock set the first timeout and every loss of
lock restart it from HOLD. The full rules are in the control logic's
reference (doc/registers.rst, Sequencer and Timing).

Register map
------------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
   * - 0
     - CTRL
     - 0, 1, 3:2, 4
     - run, auto_relock, ratio, band_force
     - read/write
     - 1, 1, 0, 0
   * - 1
     - STATUS
     - 0, 1, 2, 3, 6:4
     - locked, cal_fail, lost, bad_write, state
     - read; lost and bad_write write 1 to clear
     - 0
   * - 2
     - BAND
     - 3:0
     - band in use; the forced band on write
     - read/write
     - 8
   * - 3
     - reserved
     -
     -
     - reads 0
     - 0

Results at the sign-off corners
-------------------------------

Every row of the specification is met (CI run of 9cf06de, both
configurations SIGNOFF PASS). The limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - tt
     - ss_hot
     - ff_cold
   * - band_low, fastest band at vfast
     - at most 4.55 ns
     - schematic
     - 3.22 ns
     - 4.21 ns
     - 2.43 ns
   * - band_high, slowest band at vlo
     - at least 5.56 ns
     - schematic
     - 9.13 ns
     - 12.69 ns
     - 6.19 ns
   * - band_overlap
     - at least 1 ps
     - schematic
     - 1191 ps
     - 1366 ps
     - 927 ps
   * - bandwidth, small-signal at lock
     - 4 to 12 MHz
     - model
     - 6.74 MHz
     - 4.69 MHz
     - 9.54 MHz
   * - lock_time, from reset
     - at most 4 µs
     - model
     - 1.05 µs
     - 1.02 µs
     - 1.09 µs
   * - ratio_settle
     - at most 2 reference cycles
     - model
     - 1.60
     - 1.63
     - 1.58
   * - random_jitter, estimate, 10 kHz to 100 MHz at 800 MHz
     - at most 10 ps rms
     - model
     - 3.38 ps
     - 3.25 ps
     - 3.84 ps
   * - lock on transistors
     - locked
     - schematic, extracted combiner
     - locked
     - locked
     - locked
   * - static_phase
     - at most 30 ps
     - schematic, extracted combiner
     - 0.1 ps
     - 2.1 ps
     - 0.6 ps
   * - static_phase_mismatch, 10 samples, 3σ about the mean
     - at most 30 ps
     - schematic
     - −18.1 to 16.9 ps
     - −20.0 to 22.5 ps
     - −22.6 to 21.4 ps
   * - model_agreement, phase and period step
     - at most 20%
     - model and schematic, extracted combiner
     - 8.8%
     - 6.4%
     - 9.4%
   * - loop_overshoot
     - at most 5%
     - schematic, extracted combiner
     - 0.09%
     - 0.28%
     - 0.27%
   * - held_drift
     - at most 0.2 ps a cycle
     - schematic, extracted combiner
     - 0.028
     - 0.098
     - 0.090
   * - pump_match, vlo to vhi
     - at most 1%
     - schematic
     - 0.0031%
     - 0.0056%
     - 0.0031%
   * - pump_dummy_offset, vlo to vhi
     - at most 1 mV
     - schematic
     - 0.24 mV
     - 0.26 mV
     - 0.22 mV
   * - deterministic_jitter, stretch
     - at most 40 ps peak-to-peak
     - schematic, extracted combiner
     - 8.7 ps
     - 6.0 ps
     - 9.2 ps
   * - power
     - at most 8 mW
     - schematic, extracted combiner
     - 7.09 mW
     -
     -
   * - total_power_mw, with guisca_ctrl's 0.548 mW from the routed flow
     - at most 8 mW
     - schematic and flow
     - 7.64 mW
     -
     -

Duty cycle at 800 MHz, on the extracted combiner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - sf
     - fs
   * - duty_800_corners, line 30 ps long, worse TPL state
     - 46% to 54%
     - 48.4%
     - 48.7%
     - 51.4%
     - 48.2%
     - 51.5%
   * - duty_800_low and duty_800_high, 10 samples at tt, mean less and plus 3σ
     - 46% to 54%
     - 46.93%, 52.13%
     -
     -
     -
     -
   * - combiner_duty_tpl_states, taps 30 ps long
     - 46% to 54%
     - 48.6%
     - 48.6%
     - 48.8%
     - 48.4%
     - 51.3%
   * - band8_sampler_margin, 45% reference
     - at least 0 ns
     - 1.83 ns
     - 1.93 ns
     - 0.44 ns
     - 1.84 ns
     - 1.88 ns
   * - tap_high_gap
     - at most 250 ps
     - 62.3 ps
     - 98.8 ps
     - 50.3 ps
     - 53.3 ps
     - 67.4 ps

The logic (guisca_ctrl) passes its bench around the model with no failure in
14 cases, and the stock OpenROAD flow routes it with no violation and no
negative slack at either corner with a 5% derate (setup 0.203 ns at slow,
hold 0.080 ns at fast).

Lock transient
--------------

.. image:: lock_tt.png

t8 minus t0 at each reference edge and vctrl in the tt loop bench of the CI
run of 9cf06de (schematic, extracted combiner): from 300 ps short through the
held cycles to a 50 ps period step at 300 ns. ``make loop-tt`` draws it from a
fresh run (benches/plot_lock.py).

Random jitter by source
-----------------------

.. image:: jitter_sources.png

The random-jitter estimate at tap 8, the worst tap, at 800 MHz with a
noiseless reference, from ``make jitter-plot`` on commit 3aa6670 (model bench
at tt, ss_hot and ff_cold, figures equal to the CI run of 9cf06de). It is an
estimate from .noise at the bias points of a rising edge and delay
sensitivities from charge kicks, because ngspice has no periodic noise
analysis. The reference buffer, tap buffers, detectors, combiner, clock
buffer and supply noise are left out of it.

.. list-table::
   :header-rows: 1

   * - Source, rms ps
     - tt
     - ss_hot
     - ff_cold
   * - line stages, thermal
     - 1.15
     - 1.34
     - 1.10
   * - line stages, flicker
     - 0.20
     - 0.21
     - 0.18
   * - line_bias
     - 3.05
     - 2.79
     - 3.57
   * - charge_pump
     - 0.78
     - 0.93
     - 0.77
   * - bias
     - 0.09
     - 0.07
     - 0.09
   * - loop capacitor kT/C
     - 0.33
     - 0.29
     - 0.38
   * - total, root sum of squares
     - 3.38
     - 3.25
     - 3.84

line_bias, whose noise moves every stage together, carries about 80% of the
variance at each corner.

Tuning curves
-------------

The tuning curves (line delay against vctrl for every band at tt, ss_hot and
ff_cold) have no plot yet: the line sweep behind them was not built in the
run of this datasheet. The band figures above give their ends.

Supply sensitivity
------------------

The loop bench's supply option (``make supply``) runs the closed loop at tt
from 300 ps short to lock, then steps the IP's supply down by 20 mV in 1 ns at
reference cycle 60 with the reference period unchanged. The reference source
and the logic's inputs stay at 1.8 V. The figures come from one run of that
option on the circuits of 3aa6670, before it was committed (schematic,
extracted combiner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - mean phase error over the held cycles, before the step
     - −0.09 ps
   * - largest excursion of t8 minus t0 after the step
     - +100.0 ps, 5.0 ps a mV
   * - shift at the end of the 26 cycles after the step
     - 2.9 ps, 0.15 ps a mV, still falling by about 0.06 ps a cycle
   * - locked, static phase, power before the step
     - locked, 0.09 ps, 7.09 mW

The line has no supply regulator, so a supply step moves every stage's delay
at once and the loop removes it with its own time constant.

Layout
------

.. image:: edge_combiner_layout.png

The edge combiner with its TPL is the one drawn block, 1678.3 µm² with
207.6 fF of wiring capacitance, clean in DRC and matched in LVS (CI run of
90efd1d, ``signoff run signoff/edge_combiner.toml``). ``make layout-plot``
draws it.

Crossings, outside sign-off
---------------------------

These figures come from ``make crossings`` (schematic, nominal devices;
commits 3924971 and 9cf06de) at the crossings of the specification's ranges.
They are outside sign-off and gate nothing. doc/crossings.rst holds every
bench's figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
   * - band_low, band_high (ns)
     - 4.27, 13.87
     - 2.86, 6.77
     - 3.48, 7.34
     - 3.16, 11.40
   * - pump_match, pump_dummy_offset
     - 0.0028%, 0.24 mV
     - 0.017%, 0.86 mV
     - 0.0046%, 0.23 mV
     - 0.0041%, 0.24 mV
   * - combiner_duty_tpl_states
     - 47.73%
     - 51.66%
     - 48.56%
     - 48.75%
   * - static phase on transistors, extracted combiner
     - 1.34 ps
     - 1.98 ps
     - not run
     - not run
   * - deterministic jitter, model_agreement, power
     - 12.0 ps, 16.2%, 5.58 mW
     - 10.2 ps, 10.0%, 6.89 mW
     - not run
     - not run

Comparison with the reference design
------------------------------------

The transition detector, paired edge combiner and TPL follow J.-H. Kim et al.,
"A 120-MHz–1.8-GHz CMOS DLL-Based Clock Generator for Dynamic Frequency
Scaling" (IEEE Journal of Solid-State Circuits, September 2006). Its figures
below are measured on silicon and come from Section V and the abstract. The
copy of the paper that was read lacks the body of Table I, so its power is
not given here. Guisca's figures are simulated only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Kim et al., measured
     - Guisca, simulated
     - Guisca's source
   * - process, supply
     - 0.35 µm CMOS, 3.3 V
     - SKY130, 1.8 V ±5%
     -
   * - reference and output range
     - DLL locks 240 to 500 MHz; output 120 MHz to 1.8 GHz
     - reference 200 MHz with the line covering 180 to 220 MHz at every corner; output 200, 400 and 800 MHz
     - schematic, line bench (band_low, band_high)
   * - jitter
     - 6.6 ps peak-to-peak and 1.8 ps rms at 1.3 GHz, quiet supply
     - deterministic 6.0 to 9.2 ps peak-to-peak at 800 MHz over the three corners (noiseless run); random 3.25 to 3.84 ps rms estimate, 10 kHz to 100 MHz
     - schematic with extracted combiner (deterministic); model (random, estimate)
   * - ratio change
     - one cycle with the same last tap
     - 1.58 to 1.63 reference cycles, the last tap fixed, no relock
     - model (ratio_settle)
   * - lock from reset
     - not given in the copy read
     - 1.02 to 1.09 µs with the band search
     - model (lock_time)
   * - duty cycle
     - 50% from any input duty cycle, by construction
     - 48.4 to 51.5% at 800 MHz with the line 30 ps long at five corners; 46.93 to 52.13% under mismatch at tt
     - schematic with extracted combiner (duty bench)
   * - supply handling
     - regulated supply for the line and the edge combiner
     - no regulator; after a 20 mV step down of the supply the phase error swings by 100 ps (5.0 ps a mV) and returns within the loop's time constant
     - schematic with extracted combiner, make supply at tt
   * - power
     - not given in the copy read
     - 7.09 mW at 800 MHz into 200 fF, 7.64 mW with guisca_ctrl
     - schematic with extracted combiner, and the routed flow's estimate
   * - area
     - 0.07 mm²
     - edge combiner 1678 µm² drawn; the rest is not drawn, no estimate made
     - extracted layout (combiner only)
