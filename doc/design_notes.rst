Design notes
============

Each entry is a failure met while building the blocks and benches, with its
cause and fix. Figures name the run they come from; they are from the
schematic with estimated wire loads unless they name the extracted
combiner.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block or bench
     - Failure and cause
     - Fix
   * - loop bench
     - The closed loop started with a hold pulse of 30 ps at full swing,
       too short to set the PFD's hold flop (dfstp_1). The first t0 edge
       then set up and tap 8 of the same edge cleared it 4.6 ns later, so
       vctrl rose from 0.809 V to 0.922 V before the loop could act, and
       the run began about 800 ps short instead of 300 ps (10 ns probe of
       the loop deck at tt). A hold pulse long enough to set the flop would
       also pull vctrl towards vfast through the loop filter's switch.
     - The run starts as just after hold falls: hold stays low and the
       hold flop starts set by initial condition on its output and on its
       slave storage node, since Q alone does not keep a kit flop set. The
       bench fails if vctrl moves more than 5 mV before the first tap 8
       edge.
   * - loop bench
     - CPU time. With ngspice's default sparse solver the whole IP took
       about 29 s of CPU per reference cycle at tt, over 25 min for the
       loop bench.
     - KLU (``.options klu``) on the same deck gave the same t0, t8 and
       clk_out edges to the printed digit over a 30 ns probe and cut the
       CPU time by a third. The run after the phase step was cut from 10
       to 4 cycles, since a reference phase step is gone after one cycle.
   * - loop bench
     - In the first whole sign-off run the ff_cold loop bench was stopped
       at signoff's 30 minute limit. Its line session alone took 8.4
       minutes, beside the run's other benches and six block benches
       started by hand at the same time.
     - The preset starts from the search's own delay of the chosen band at
       vfast, takes its first step from a line gain of 7.5 ns/V, stops
       within 15 ps of 300 ps short and uses the secant estimate from its
       last two points. Each preset run ends once the second edge has
       passed. In the last sign-off run ff_cold took 24.6 minutes of CPU,
       tt 20.8 and ss_hot 19.9.
   * - loop bench
     - The phase error depends on the time step. Over the first two
       cycles of the tt loop deck, t8 minus t0 was 5.9 ps with a 3.125 ps
       maximum step, 7.0 ps with 6.25 ps, 11.4 ps with 12.5 ps and 24.1 ps
       with 25 ps. Tighter tolerances (trtol=1, reltol=1e-4) gave 6.2 ps
       at 25 ps but three times the CPU time.
     - The loop keeps 12.5 ps, within the CPU budget. Its phase figures
       carry about 5 ps of integration error, which the README states.
   * - charge_pump with pfd
     - The closed loop settles with t8 about 26 ps late at tt, while the
       pfd bench shows 2.9 ps between up and dn at zero skew and the pump
       bench 0.9 ps of overlap error. In the loop, up and upb cross near
       mid-rail, where both p-side switches are briefly off. The
       source nodes of the pump then swing, and the first 100 ps of each
       pulse carries up to 91 µA up and 107 µA down against 50 µA, so each
       overlap pulse takes about 0.9 fC more down than up (30 ns run of the tt
       loop deck started near its settled vctrl, currents of the two output
       switches).
     - Not fixed yet: static_phase is met at tt by 1.5 ps only. The pump
       bench must drive the switches from the pfd's own drivers, and the
       drivers need make-before-break crossings on both sides.
   * - line_bias
     - The first closed loop at tt rang instead of settling: from 300 ps
       short the error swung to +261 ps and back to −67 ps over 200 ns,
       and the run did not lock (worst error 248 ps, dj_pp 252 ps). A DLL
       is first order only while the line follows vctrl at once. vbp and
       vbn each carry the gates of eighteen current sources, 72 unit
       devices, and were driven by diodes of two units and one unit, with
       a 3.9 pF decoupling capacitor on each. A 10 mV step of vctrl moved
       vbp with a time constant of 21 ns and vbn with 38 ns (line_bias and
       delay_line at tt), two poles near the loop's 6 MHz crossover.
     - The vbp and vbn diodes now carry four times the line current in
       eight units each, with the converter and floor scaled to match, and
       the decoupling capacitors are gone. The same step gives 3.5 ns on
       vbp and 4.9 ns on vbn. Stage bias and line delay are unchanged; the
       bias draws 1.2 mW more at vfast.
   * - phase_sampler
     - long compared clk_logic sampled by t2 with clk_logic sampled by t7.
       Once the line passes 8/5 of a period, the next wavefront's t2 edge
       comes before this one's t7 edge, so the t2 sample that reached the
       XOR belonged to the wrong wavefront and long dropped back.
     - The t2 sample is carried onto t7 through a flop on t5, so both
       samples come from one wavefront. Each step of the carry lands before
       the next wavefront's earlier tap up to 8/3 of a period. t5 now
       drives one fill buffer fewer, so its load is unchanged.
   * - phase_sampler
     - With a short line and a low reference duty cycle, tap 8 has already
       fallen again at t0 + W, so a flop that reads only tap 8's level
       calls a short line late.
     - late needs t0_seen high as well, so a line that finished early is
       never called late.
   * - line_bias
     - The pump's pmos reference diode leaves icp_p near 0.25 V, too low
       for a copy of the stage pull-down mirror to stay saturated.
     - A wide 40/1 nmos mirror of its own feeds icp_p.
   * - line_bias
     - The first stage edge after a quiet spell saw a bias disturbed by
       the previous edge's kick on vbp and vbn.
     - Two 44 by 44 µm MIM capacitors decoupled vbp to vdd and vbn to vss.
       They were removed again with the faster bias diodes above, whose
       own recovery from a kick is now about 4 ns.
   * - line bench
     - The divider's feedback made the operating point slow to find.
     - An initial condition on the divider's dynamic node; the line is not
       touched by it.
   * - guisca_ctrl
     - In the first draft IDLE always requested HOLD and only then did a
       cleared run force the state back to IDLE. Read before the first
       simulation, this would have cleared cal_fail and set the band to 8
       on every cycle in IDLE, so a failure would not survive a write of
       run 0.
     - HOLD is entered only when run is still 1 after the write, and a
       write of run 0 cancels the entry with all its side effects. A
       throwaway bench then showed cal_fail kept in IDLE and cleared on
       run 0 to 1.
   * - model
     - Taking the whole line delay at the t0 edge added one cycle of
       latency to the modelled loop. The error decayed by 0.73 a cycle
       instead of about 0.80 at a = 0.19, which would have biased the
       agreement with the transistors.
     - The model applies each stage's delay at the vctrl and band seen
       when the edge enters that stage.
   * - model and guisca_ctrl
     - The search can drop hold on the same clk_logic edge that replaces a
       late trial band, so the wavefront in flight still carries part of
       the old band and can be more than W late. With the PFD released W
       after t0 (the architecture's minimum) the model compared that
       wavefront, vctrl fell 93 mV and lock came 60 ns later (model, logic
       bench parameters).
     - The model releases the PFD at the measured delay from t0 to the
       enable (release, about 400 ps at tt in the pfd bench), which masks
       the wavefront with 260 ps to spare at tt. The rule for the circuit
       is that the release must exceed W plus the old band's share of one
       band step; it is not yet a row.
   * - logic bench
     - Register writes in the first two clk_logic edges after rst_n rose
       were lost in guisca_ctrl's reset synchroniser, and the first bench
       run counted 7 failures from them.
     - The bench and the model scenarios wait three clk_logic edges after
       reset before the first write.
   * - model
     - The line lags vctrl. The stages follow vctrl through line_bias: vbp
       in about 3 ns, vbn (mirrored from vbp) in about 4.6 ns, and a slow
       part of about 11.5% in about 60 ns, because vbp kicks the floor
       devices' gate node vfast through their gate-drain capacitance and
       the replica amplifier restores vfast slowly. The model's stages had
       followed vctrl at once, and the loop bench at tt gave an agreement
       of 55.8% (model 33.7 and 43.0 ns against 26.8 and 27.6 ns on
       transistors, loop capacitor 2.6 pF).
     - blocks.py measures the lag (a 5 mV vctrl step, the bias nodes with
       the line at rest, weighted by the line's delay per volt of vbn and
       vbp) and the model's stages see vctrl through it. Against the same
       transistor record the agreement became 27.8%. Not met yet.
   * - blocks.py
     - Edge-to-edge delay differences carried 1 to 10 ps of integration
       error at reltol 1e-3 and a 25 ps step, on a 40 to 150 ps response,
       and the absolute line delay read 5053 ps against 5031 ps with
       reltol 1e-4 or a 5 ps step (band 10, 0.736 V, tt).
     - The lag is read from the bias nodes with the line at rest, which
       simulates smoothly, and weighted by the line's measured delay per
       volt. An edge-by-edge run with a 5 ps step agrees (3.76 ns, 12.5%
       at 62 ns).
   * - charge_pump
     - Not fixed. Driven with the transistor loop's own up and dn pattern
       at tt, the pump's dummy node rises 48 mV above vctrl during the
       start decay, charged by the complementary current, and about 4% of
       its swing reaches vctrl through the op-amp's input pairs. Each
       pulse's charge departs from I·Δt by +0.7 mV early and −0.36 mV
       later. This is the largest remaining difference between the model
       and the transistors on the start decay.
     - The replica must follow vctrl more closely, or the model must take
       the coupling as a measured pump parameter.
   * - loop_filter
     - The design review's 2.6 pF loop capacitor (attempt 1 on the
       bandwidth row) left the model at 4.21, 1.83 and 5.41 MHz at tt,
       ss_hot and ff_cold, and the closed loop at ss_hot did not settle
       into the window within 20 cycles. vctrl carries about 0.9 pF of
       converter gates and pump besides the capacitor, and 2 to 3 ns of the
       line delay at ss_hot does not scale with the line current (the
       restoring inverters and buffers of the stages), so I·K spreads 2
       times from ss_hot to ff_cold, against the 1.84 of R·C that the
       plan assumed.
     - Attempt 2, 1.8 pF: the model gave 2.85 MHz at ss_hot, and the
       closed loop at tt settled at 31.2 ps static phase and at ss_hot did
       not lock within 20 cycles. The capacitor went back to 2 pF (model
       6.34, 2.66 and 8.39 MHz) with 25 settling cycles. Attempt 3 puts
       1 pF of MIM beside the 0.9 pF of gates, which the model's own
       figures put at about 4, 8.5 and 11 MHz.
   * - loop_filter
     - Attempt 3, 1 pF: the model gave 11.05, 4.23 and 14.95 MHz at tt,
       ss_hot and ff_cold (``signoff sim`` model runs). Its decay from 300
       ps short is faster than the small-signal correction a = I·K/C
       suggests (0.23 at tt, 8.5 MHz), because the lagging line lets vctrl
       run ahead. The spread over corners is 3.5 times against the 3 times
       that 4 to 12 MHz allows.
     - The capacitor is back at 2 pF, where lock and static phase hold at
       every corner. The row stays open: the fixed part of the stage delay
       (restoring inverter and buffer in each half) must shrink at ss_hot
       before a capacitor value can fit all three corners.
   * - line bench
     - The line gain was the slope between the last two secant points, 1.4
       mV apart, with 5 to 10 ps of time-step error in each delay, so
       ff_cold read 16.9 ns/V where runs with a 5 ps step give 9.35 ns/V.
       Its stand-in pump diodes held icp_p at 0.19 V instead of 1.06 V and
       read the pump current 9 to 10% low, and the loop capacitance was
       typed.
     - Landed: the gain from two runs 20 mV either side of the lock point
       at a 10 ps step, copies of the pump's own diodes, and an AC
       measurement of the capacitance on vctrl at the lock point.
   * - delay_stage
     - At ss_hot the narrow nmos switches (four 0.42/0.3 fingers) charge
       the idle sink's drain slowly, so at the threshold crossing that node
       sits at 0.28 to 0.34 V and the sink never saturates. The ramp current
       rose 8% for 19% more mirror current, and 2.5 ns of the 5 ns line
       delay did not follow the current (1.8 ns at tt, 1.3 ns at ff_cold).
       This is the cause of the bandwidth spread above.
     - Landed: nmos switches 3.36/0.15 and pmos switches 6 µm at 0.35 µm,
       the bias branches' switch copies to match. The fixed part is then
       1.12, 1.15 and 1.06 ns, and every band row is still met at five
       corners (line bench). With the new pump and 1.5 pF of loop
       capacitor the model bench gives 8.04, 4.29 and 10.87 MHz at tt,
       ss_hot and ff_cold (CI run of ab2c339), inside 4 to 12 MHz at all
       three. An intermediate 1.18 pF gave 5.61 MHz at
       ss_hot but 14.81 MHz at ff_cold.
   * - delay_line, edge_combiner
     - Under mismatch (duty bench, 10 samples at tt, private run) the tap
       intervals spread 9.6 ps σ, 7.6 ps of it from the tap buffers' first
       inverter: the kit scales an nfet_01v8's threshold mismatch up at
       small sizes, so a 0.42/0.15 device has about 55 mV σ, not the 13 mV
       of the area law. The TPL and clock_buffer rise and fall skew was
       6.4 ps σ and each tap's detector and combiner path 3.6 ps σ.
     - Not landed: tap buffers at 1/0.3 and 3/0.3, and twice the widths on
       the combiner's leading-edge path, the TPL, the clock buffer's first
       two stages and the detector with its pulse chain, gave 1.6, 1.9 and
       1.7 ps σ and a 3σ duty band of 46.95 to 55.47%. The signed worst
       cycle falls on either side of 50% from sample to sample, which
       widens the band further.
   * - pfd, charge_pump
     - The pump's switching charge (0.9 to 1.3 fC a reset, from drivers
       that crossed mid-rail) sets most of the 28.5 ps static phase at tt.
       Under mismatch (offset bench, 10 samples, private runs) the t0 and
       t8 tap buffers and the pfd's kit clkbuf_1 inputs dominate: the kit
       multiplies an nfet_01v8's threshold mismatch by size factors, about
       4 times at 0.42/0.15, 2.4 at 1/0.15 and 1.7 at 2.6/0.15, which the
       area law alone misses.
     - Landed: hand-sized pfd flops with make-before-break NOR-latch
       drivers, an up cascode on vctrl and L = 6 current sources. The
       offset bench gives −2.1, −3.1 and −0.9 ps nominal at tt, ss_hot and
       ff_cold, overlap 0.38 ns at ss_hot. Under mismatch the band is still
       −48 to +35 ps at tt (offset bench, 10 samples, on 309ab34).
   * - delay_line, pfd
     - The tap buffers' first inverter (0.42/0.15 n, 1.26/0.15 p) and the
       pfd's clkbuf_1 inputs set that band: the kit gives a 0.42/0.15 nfet
       about 55 mV of threshold σ.
     - Attempt 3, landed: every tap buffer's first inverter at 1.5/0.15 n
       and 3/0.15 p and its driver at 2/0.15 and 7/0.15, hand-sized
       inverter pairs of the same first stage in place of the pfd's
       clkbuf_1 inputs, and a copy of that pair plus one more clkbuf_1 on
       every tap so that all nine taps carry the same load. The offset
       bench's 3σ band is −24.2 to 23.0 ps at tt, −28.8 to 26.0 ps at
       ss_hot and −18.8 to 18.1 ps at ff_cold (10 samples each). band_low
       at ss_hot moved from 4.28 to 4.32 ns. The duty row did not gain:
       43.80 to 57.32% over 10 samples at tt (CI run of ab2c339), since the
       TPL, clock buffer and combiner paths now carry most of the spread.
   * - delay_line
     - An input dummy stage before stage 1 (review finding 14) delays t0
       by one stage against clk_logic, which comes from ref_buffer through
       the divider. The phase sampler's long flag compares clk_logic at t2
       and t7, so its threshold fell from 8/7 of a period to about one
       period. In the loop bench's band search long was set at 4.56 ns at
       ss_hot and 5.16 ns at tt, and the search kept band 0 at ss_hot
       where the model kept band 2 (loop bench runs on 309ab34).
     - Taken out again. The output dummy stage now sits on the line's band
       as the other stages do. An input dummy needs a matching delay on
       the divider's clock, whose TSPC input would then see a starved
       ramp. That is not built, and the input half of finding 14 stays
       open.
   * - line bench
     - At ss_cold (make crossings) the run of band 14 at vfast ended 13 ps
       before t8's second fall, so a failed measure voided the run. Each
       run at vfast stopped at 6.2 ns plus the delay of the band above,
       which left 0.4 ps at ss_hot for band 14.
     - The runs at vfast stop 1 ns later. The same margin let a slower
       delay-line fault void the run instead of failing band_low.
   * - model bench
     - With both pump currents doubled (a fault candidate) the model's
       decay from 300 ps short changes sign within the fitted cycles at
       tt, and the bench stops without a bandwidth figure, because the
       exponential fit has no meaning for a ringing decay.
     - Not changed. The pump fault uses a four-to-three mirror error
       instead, which the bandwidth row catches at ff_cold (15.05 MHz
       against 11.46 MHz, model bench runs on the version with the input
       dummy stage, before it was taken out). A loop
       that rings still ends the model bench with an error, not a figure.
   * - loop bench
     - With 1.5 pF the transistor loop at tt overshot: the error went from
       −308 ps through zero to +30 ps and back to −6 ps before the period
       step, so the decay fit stopped the bench ("the error changes sign
       within the fitted cycles") and no row at tt had a figure (loop bench
       run on 38598fe). The cause of the overshoot is not found; the
       model bench's decay at tt did not change sign above 5 ps.
     - Each decay is fitted from its first cycle above 5 ps up to the first
       change of sign, in the model and the transistors alike.
   * - charge_pump
     - At ss_cold (make crossings) up and down currents part by 11.9% at
       0.85 V, inside that corner's window of 0.54 to 0.88 V. The up
       cascode has its gate on vctrl and needs 0.75 V of source-to-gate
       voltage at ss and −40 °C, so the up source has 0.16 V left at 0.80
       V and leaves saturation. The trim device can only add to the down
       sink, and the replica amplifier's output reaches 0 V at 0.825 V.
       The loop locks at 0.77 V there, below the break.
     - Not mended. A cascode gate a fixed step below vctrl, or wider
       cascodes running near threshold with less overdrive on the
       sources, would give the up source its headroom. Listed as
       crossing_pump_match.
   * - loop bench, charge_pump
     - The transistor loop rang through a slow mode that the model
       lacked: from 300 ps short the error overshot by 10% at tt and was
       still moving in the held window (CI run of 24b2f03). Between
       pulses up_source and down_sink sit at the dummy node's voltage,
       and three cp_opamps behind 1 pF held dummy on vctrl too slowly,
       so each transfer moved the difference onto vctrl.
     - The dummy node is now held by one single-stage amplifier of the
       pump's own, its tail twice the pump current, with 50 fF on the
       node: dummy is back within 1 mV of its offset 1.9 ns after a 10
       mV step of vctrl (pump bench at tt). The offset bench at tt gave a
       3σ band of −22.3 to 23.2 ps against −24.2 to 23.0 ps before
       (``signoff sim`` runs on 55a8fb9).
   * - charge_pump
     - With the fast dummy buffer the loop at tt and ss_hot still
       overshot 7% to 8% and came back over 20 cycles (loop bench on
       122a60d). The pump's net charge a cycle after a 10 mV step of
       vctrl at lock rose for five cycles and took 100 ns to settle (a
       scratch copy of the pump settling run of benches/blocks.py on
       122a60d, tt): icp_p, which carries
       the gates of p1, p2 and p5 at 128/6, followed the line current in
       about 50 ns against icp_n's 10 ns, and the replica trim loop rang
       while it chased the difference (trim swung by 6 mV).
     - p1, p2 and p5 at 64/3. icp_p follows in about 6 ns and the charge
       after a step decays as one exponential: 12.9 ns and 0.14 pC/V at
       tt, 17.3 ns and 0.13 pC/V at ss_hot, 14.5 ns and 0.11 pC/V at
       ff_cold (loop bench runs on 7b7ace3). The offset bench at ss_hot
       with 10 samples gave −21.1 to 26.1 ps on e6bd5bb against −28.8 to
       26.0 ps before. The model takes the response as pump_lag and
       pump_coupling.
   * - line_bias
     - With the line running at its lock point, a charge into vctrl with
       the PFD held showed 19% of the line's response arriving with a
       69 ns lag at tt (18.8% at 82 ns at ss_hot); at rest the same part
       had been 10% at 64 ns. The replica amplifier that holds vfast ran
       on about 0.8 µA and restored vfast slowly after each kick from vbp
       through the floor devices' gate-drain capacitance. With 200 pF on
       vfast (a diagnostic copy, not kept) the 69 ns part went, and a 21%
       part at 16 ns from the bias mirrors remained.
     - The amplifier's bias resistor is a tenth as long (about 8 µA): the
       same run gives 7.5% at 29 ns at tt (scratch copy of the running
       lag on a0e620a's line_bias). In the CI run of 462bd2a the model
       bench's running lag is 15.7% at 25 ns at tt, 19.0% at 43 ns at
       ss_hot and 4.6% at 24 ns at ff_cold; the rest is the bias
       mirrors'.
   * - loop_filter
     - Read as the decay after a 50 ps period step at lock, the model's
       small-signal bandwidth with 1.5 pF was 7.20, 3.70 and 10.48 MHz at
       tt, ss_hot and ff_cold (the model of the CI run of 24b2f03, run
       again from its parameters). No single capacitor fits 4 to 12 MHz
       at all three: the spread is R·C's 1.84 and the converter's
       transconductance and the fixed stage delay on top.
     - The band search lands on a low band at the slow corner and a high
       one at the fast corner, because the line's delay at vfast goes as
       R·C too. One 0.5 pF unit of the loop capacitor is switched in by
       band bit 3, beside three fixed units. With two fixed units and a
       0.4 pF switched one the model bench gave 7.62, 4.97 and 11.12 MHz
       (on 75813fd), and 8.95, 6.71 and 14.58 MHz once the faster dummy
       buffer and the pump's lag were in. Three fixed units and a 0.5 pF
       switched one then gave 6.49, 4.63 and 9.58 MHz (on ee06b15).
   * - loop bench
     - The first wave leaves the line from rest and takes longer than
       the waves after it (137 ps at tt, 546 ps at ss_hot, −38 ps at
       ff_cold). The PFD's first comparison took it, so a run preset at
       the lock point started with a 300 ps up pulse and vctrl 10 mV
       high at ss_hot (step run on 122a60d).
     - The first reference period is stretched by the excess that the
       preset measures at the same vctrl, so the first comparison sees
       the preset's error.
   * - loop bench
     - The held window starts at the first cycle whose eight preceding
       errors trend by less than 0.2 ps a cycle. At the top of an
       overshoot the trend is flat, so the window started there at tt
       (cycle 21) and ss_hot (cycle 27) and the error then fell by 0.4 to
       0.5 ps a cycle through it (loop bench on 7b7ace3). held_drift
       caught it.
     - The rule stays: the drift row shows that the loop has not
       settled. With the faster line_bias amplifier the drift is 0.151
       ps a cycle at tt, 0.227 at ss_hot and 0.202 at ff_cold (loop bench
       runs on a0e620a and b403a05); the remaining tail comes from the
       line's slower bias part and the pump's settling. Mended by the
       line_bias amplifier below.
   * - line_bias, charge_pump
     - held_drift missed at ss_hot and ff_cold (0.227 and 0.202 ps a
       cycle, CI run of 462bd2a). A scratch copy of the model bench's pump
       settling run at ss_hot on that netlist, with a zero-volt source in
       each branch into vctrl, split the 2.7 fC that a 10 mV step of vctrl
       brought over the next cycles: 1.3 fC through the dummy buffer's
       input gates, 0.5 through the replica amplifier's input, 0.4 through
       the up cascodes' gates and 0.5 of up and down mismatch while the
       trim settled. All of it follows the pump references, about 10 ns.
       The slow part was vfast: kicked by 0.8 mV, it came back with a
       29 ns time constant, and vbp and the pump references crept 11% of
       their step with it, the same part as the running line's 19.0% at
       43 ns at ss_hot.
     - The line_bias replica amplifier's tail is twelve times its bias
       diode (about 96 µA) into a 32/1 pair and an 8/1 mirror: vfast is
       back within two cycles in the same probe run, and the running lag
       at ss_hot is 4.3% at 66 ns (loop bench run on b1960af). Loop bench
       runs on b1960af: held_drift 0.048, 0.068 and 0.020 ps a cycle at
       tt, ss_hot and ff_cold, overshoot 0.169%, 0.196% and 0.235%,
       agreement 7.1%, 5.8% and 5.2%.
   * - charge_pump
     - Two other mends, tried in the same probe run at ss_hot and not
       kept. The dummy buffer's tail from the fixed bias instead of icp_n
       took away its gate charge, but dummy's offset then followed the
       pump current slowly and the net charge after the step decayed more
       slowly (still 0.14 fC a cycle ten cycles on). The up cascodes' gates
       on dummy instead of vctrl took away their charge, but moved the
       steady net charge from -0.03 to -0.11 fC a cycle and left a slow
       part of -0.085 fC.
     - Neither kept; the amplifier of vfast above removes the slow part.
   * - model bench, benches/blocks.py
     - With vfast restored fast, the running line at tt settled within a
       few cycles and then drifted by about 1 ps over 50 cycles. The fit of
       two lags in parallel put the slow one at the end of its 2 µs grid
       with 7.8% of the gain, and the loop bench stopped (loop bench run at
       tt on the amplifier change, before b1960af).
     - A slow part at the end of its grid with at most a tenth of the gain
       is too slow for the record to place: one lag is fitted alone and the
       share is 0 (3.5 ns at tt). That record is a test case of the fit.
   * - loop bench, model bench
     - CPU time: the whole CI took 300.6 CPU minutes against the aim of
       180, of which the loop bench 111 and the model bench 26 (CI run of
       462bd2a).
     - With the slow part gone the records are shorter: the running line
       40 cycles after the charge (was 60), the pump 24 cycles after the
       step (was 40), the step run 26 cycles after the step (was 34),
       still three time constants at ss_hot. Loop bench runs on b1960af,
       three at once on 8 cores: 26.4, 24.9 and 32.6 CPU minutes at tt,
       ss_hot and ff_cold; model bench 4.4, 3.1 and 6.4. The whole CI then
       took 185.3 CPU minutes and 31.2 minutes (CI run of 9112c3e), still 5.3
       CPU minutes over the aim.
   * - offset bench, model bench
     - The last 5.3 CPU minutes over the aim (CI run of 9112c3e). The offset
       bench ran three runs a sample, a first at zero skew and then a pair
       5 ps either side of the estimated zero, 90 runs over its 30 samples.
     - Each run after the first lies 5 ps past the estimated zero on the
       far side from the run before, and two runs in a row that bracket zero
       net charge end the search: two runs a sample. 10 samples at tt and at
       ss_hot (``signoff sim`` runs on the change): 3σ about the mean −21.0
       to 23.8 ps and −20.5 to 25.2 ps, against −21.2 to 24.0 ps and −20.6
       to 25.2 ps with three runs. The running line's record is 30 cycles
       after the charge. The pump's record stays at 24 cycles after the
       step: with 16, the fit at ff_cold left 9.4% of the record unexplained
       against the fit's limit of 10% (model bench run on the change). The
       CI run of 6d5275f then took 209.6 CPU minutes and 37.4 minutes: the
       offset runs took 30.6 minutes against 44.2, but the benches that did
       not change took about a tenth longer than in the run of 9112c3e (the
       loop bench's own CPU figures 77.6 against 70.5 minutes), so the
       machine's load moves the total by more than the aim's margin. Still
       on the pending list as ci_time.
   * - edge_combiner, combiner bench
     - With the combiner path, the TPL's pass gate and the inverter that
       drives it sized up for mismatch (finding 21 of the design review),
       the TPL's feedback outran the latch pulse: 238 ps from the pass
       gate's opening to d against a 239 ps pulse, tpl_margin −1.6 ps at tt,
       and the narrowest-pulse scan failed (combiner bench at tt, schematic
       without wire loads).
     - Tried first: feedback inverters f1 to f3 at L = 0.3. On the extracted
       layout that loop took about 440 ps from out to d at tt, so d was
       still moving when the next pulse opened the pass gate: 46.3% at tt
       and no toggle at ss_hot and sf in the block bench (extracted,
       ``signoff sim`` runs and a probe deck at tt on the layout of 65d427b
       with f1 to f3 redrawn at L = 0.3). Kept: f1 to f3 back
       at L = 0.15. The drawn wiring on f1 to f3 and d lengthens the loop
       to 361 ps from the gate's opening against a 239 ps latch pulse at
       tt, and tpl_margin is 103 ps at its least, at ff_cold (combiner
       bench on the extracted combiner, CI run of 792969b);
       combiner_duty is 49.66 to 50.50% at five corners (same run).
   * - edge_combiner layout
     - DRC met3.1 (four hits in the kit's KLayout deck, two in Magic's
       rules) where the second level's metal3 run met its drop: both
       shapes ended on the centre line and left a notch under 0.3 µm.
     - The drop runs up to the outer edge of the horizontal run.
   * - edge_combiner layout
     - LVS found 48 nets against 46. The second level's metal3 started
       2 µm below its run height and missed the inverter's via stack, so
       a1537 and a2648 were cut off from their inverters.
     - The metal3 starts at the nmos row, on the via stack.
   * - duty bench
     - duty_800 stayed outside 46 to 54% with every device on the combiner
       path, the TPL, the clock buffer's first stages and the detector
       stack at 1 µm or more: 44.32 to 55.22% over 10 samples at tt, 3σ
       about the mean, on the extracted combiner, while every sample lay
       within 47.79 to 51.81% (CI run of 792969b). The figure was the
       cycle furthest from 50% in the worse TPL state. With the line
       30 ps long one cycle in four is 30 ps short in its high time in one
       state and in its low time in the other, 48.8% and 51.2% before any
       mismatch, so the worse state fell on either side of 50% from sample
       to sample and 3σ measured that split, not the spread of an edge.
     - The limits now judge the lowest and the highest cycle of either
       state apart, duty_800_low and duty_800_high. The same ten samples
       give 46.93% and 52.13% (CI run of 90efd1d), both met. The earlier entry here called the row
       out of reach for a centred design; that reading was wrong.
   * - charge_pump
     - At ss_cold the up and down currents parted above 0.82 V, 12.6% at
       0.85 V inside the window that ends at 0.88 V (make crossings on
       b1960af). The up cascode p7 had its gate on vctrl, so p2's drain
       sat one source-to-gate voltage of p7 above vctrl and p2 left
       saturation, and the trim device could only add to the down sink.
     - p7 and p9 take their gates from a fixed bias, a diode p14 and 26 kΩ
       fed from the nbias reference, which holds p2's drain about 0.3 V
       under vdd at any vctrl. Pump bench at ss_cold on b875fe0: up and
       down within 0.0034% from 0.35 to 1.0 V.
   * - charge_pump, dummy buffer
     - At ff_hot_low the self-biased cascode mirror held the pair's drain
       near 0.73 V, so the pair left saturation at low vctrl: the idle
       offset of dummy was 8.5 mV at 0.60 V and 82 mV at 0.35 V, inside
       the window from 0.336 V (fourth design review, finding 24).
     - Tried first, in probe decks outside the project at ff_hot_low, tt
       and ss_cold: pmos cascodes gated from vctrl under a pair with its
       body on vdd. With 512/1 cascodes over a 120/4 pair the offset stayed
       within 0.8 mV at ff_hot_low, but dummy was still 4 mV off 5 ns after
       a 10 mV step of vctrl at tt, where the old buffer was within 0.4 mV
       in 3 ns. A low-voltage cascode mirror alone, with the mirror's gate
       node on the pair's drain, was as fast as the old buffer, but the
       offset then followed vctrl less that node's voltage through the
       pair's output conductance, +8.4 mV at 0.35 V and −5.7 mV at 0.80 V
       at ff_hot_low. Kept: that mirror and a slow trim. cp_opamp compares
       dummy with vctrl and sets p18, which returns part of the current
       that n16 adds to the output side. A first trim through an nmos
       beside n11 balanced with the amplifier's output near 0.5 V, where
       cp_opamp's own offset is −0.6 to −1.3 mV; p18 balances near 0.9 V.
       Probe deck on b875fe0, 20 mV steps over each corner's window from
       vlo to vfast + 0.1 V: at most 0.26 mV at tt, ss_hot, ff_cold,
       ss_cold, ss_low_rc and ff_high_rc, and 0.85 mV at ff_hot_low, with
       up and down within 0.012%.
   * - loop bench
     - The step run did not start at lock (fourth design review, finding
       23). Its vctrl preset was read on the second wave from rest at a
       25 ps time step while the loop runs at 12.5 ps, the pump's trims
       and the band plates started from their operating point, and five
       cycles came before the step. At ff_cold the error rose from −5.2 to
       19.1 ps before the step (CI run of 6062a05).
     - One closed-loop run: from 300 ps short, the held cycles, and the
       period step at reference cycle 60 from the loop's own lock, with
       the bench failing when the error's trend over the eight cycles
       before the step is 0.2 ps a cycle or more, in the transistors or
       the model. There is no lock preset any more. START_DRIFT is 0.5 mV
       (the runs moved 0.09 to 0.17 mV in the CI run of 90efd1d). Loop
       bench at ff_cold on c832a82, old pump: trend 0.002 ps a cycle,
       step decay 19.47 ns on transistors against 15.93 ns in the model,
       agreement 18.2% against 15.8% before; the gap is the loop's own,
       not the start-up's. With the pump of b875fe0: 18.42 against
       16.69 ns, agreement 9.4%.
   * - model bench, loop bench
     - The model gave two step decays at ss_hot in the CI run of 6062a05:
       29.1 ns in the model bench (bandwidth 5.46 MHz) and 33.6 ns in the
       loop bench's model run. Both start within 1 mV of the same lock
       point; the model bench fitted 58 cycles after the step and the loop
       bench 24. The decay is not one exponential: a tail of about 2.5 ps
       of the 49 ps amplitude settles more slowly, and the shorter record's
       fit takes it into its final value (−3.08 ps against −0.59 ps) and a
       longer time constant (model runs on the CI run's parameters:
       33.95 ns over 24 cycles, 29.18 ns over 58, from either start).
     - The model bench steps after 40 cycles at the lock point and fits
       the loop bench's 26 cycles after the step, so both read the same
       decay: 33.94 ns at ss_hot, 4.69 MHz (model bench on c832a82).
   * - offset bench
     - The bench searched zero net charge at vfast, but the loop locks
       where the band search leaves it, 64 mV under vfast at ff_hot_low
       (fourth design review, finding 24).
     - The bench finds the lock point first: the band search at vfast as
       the line bench makes it, then secant steps on vctrl until the line
       is within 20 ps of one period. The line is taken as eight times one
       delay_stage that a stage drives and that a stage and a tap buffer
       load, because a whole delay_line in the deck added its 300 devices
       to every time step of the skew search (110 s of CPU a nominal run
       against 43 s). The proxy reads the line a little short, so its lock
       point lies 0.3 to 7.3 mV under the whole line's and up to 10 mV
       under the closed loop's (offset runs at five corners on the change).
       A nominal run takes 62 to 87 s of CPU.
   * - charge_pump
     - After a 10 mV step of vctrl the pump's net charge a cycle, under
       the overlap pulses, keeps a tail of 0.1 to 0.2 fC that decays over
       50 ns and more, largest at the low end of the window (pump_window
       bench on 3924971: trim_settle_cycles 10, 9 and 11 at tt, ss_hot
       and ff_cold; at ff_hot_low the last cycles still drift and the
       bench fails). Probe runs of the bench at tt in a working copy: with
       line_bias's input held still the tail stays, so it is the pump's
       own; a smaller offset-trim capacitor (0.13 against 0.8 pF) left it
       unchanged; the replica loop's Miller capacitor at a quarter (0.25
       pF) turned it into a ringing of about 70 ns. The replica loop
       settles slowly because its second pole sits on the 2.4 pF of the
       trim devices' gates (n5 and n8, 24/6 each).
     - Not mended. Smaller trim devices would move that pole out but lose
       matching area. On the pending list as pump_trim_settle.
