#!/usr/bin/env python3
import argparse
import dataclasses
import os
import resource
import pathlib
import subprocess
import sys
import traceback

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import decay  # noqa: E402
import measure  # noqa: E402
import modelsim  # noqa: E402
import spice  # noqa: E402

PERIOD = 5e-9
EDGE = 70e-12
SOURCE_OHMS = 100
LOAD = "200f"
LOCK_WINDOW = 50e-12
SHORT = 300e-12
PERIOD_STEP = 50e-12

# One closed-loop run: from 300 ps short, the held cycles once the error's trend over the last
# cycles is under 0.2 ps a cycle, and from that lock the period step and three time constants of
# the slowest corner after it (34 ns at ss_hot: 20 cycles, two skipped, and a fifth more). The
# step comes at a fixed cycle, late enough for the slowest settling seen (held cycles ending at
# 59 at ss_hot), and the bench fails if the error still moves before it.
STEP_AT = 60
AFTER_STEP_CYCLES = 26
STEP_SKIP = 2
HELD_CYCLES = 20
TREND_CYCLES = 8
TREND_LIMIT = 0.2e-12

# With --supply-step-mv the IP's supply steps down in place of the period step. Its edge starts
# mid-cycle, away from the t0 and tap 8 edges, so that the first error it moves is the one at the
# next t0 edge, as with the period step.
SUPPLY_EDGE = 1e-9
SETTLED_CYCLES = 8

# The sampler registers a decision on the t0 edge after the one it judges, and the first
# edge through the line starts from rest, so the decision on the second edge is read,
# after the fourth t0 edge and its flop's clock to output.
SEARCH_CYCLES = 3.8
SEARCH_READ = 3.75
# the second edge is measured, up to 1.3 periods long
PRESET_CYCLES = 2.9
PRESET_RUNS = 5
# first step from a typical line gain, then secant steps
PRESET_GAIN_GUESS = 7.5e-9
PRESET_MAX_STEP = 0.15
PRESET_TOLERANCE = 15e-12
PRESET_LIMIT = 0.3

# 100 steps an output cycle in the closed loop, 200 a reference cycle elsewhere
LOOP_STEP = 12.5e-12
LINE_STEP = 25e-12

# The closed loop starts as just after hold falls, with the PFD's hold flop set, so that
# its release on the first t0 edge pairs tap 8 of each edge with the next t0 edge. A hold
# pulse would also pull vctrl towards vfast through the loop filter's switch. Q alone
# does not keep the kit flop set; its slave storage node must start high as well.
HELD_PFD = ("xdut.xpfd.hold_sync", "xdut.xpfd.xflop_hold.a_1032_413#")
START_DRIFT = 0.5e-3

ROOT = pathlib.Path.cwd()
PROJECT_LEVELS = ("circuits/delay_line.sp", "circuits/guisca_analog.sp")
DUT = "xdut vdd 0 ref_in clk_out clk_logic b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en8 hold early late long guisca_analog"
LOOP_PROBES = ["v(xdut.t0)", "v(xdut.t8)", "v(clk_out)", "v(xdut.vctrl)", "i(vip)"]
LINE_PROBES = ["v(xdut.t0)", "v(xdut.t8)", "v(late)", "v(long)"]
X1_TAPS = (4, 8)
X4_TAPS = tuple(range(1, 9))


class BenchError(RuntimeError):
    pass


class Bench:
    def __init__(self, folder, vdd, supply_step=None):
        self.folder = folder
        self.vdd = vdd
        self.supply_step = supply_step
        self.log = []
        self.excess = {}
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        cells = pathlib.Path(netlist).read_text()
        levels = [ROOT / path for path in PROJECT_LEVELS]
        for path in levels:
            if not path.exists():
                raise BenchError(f"missing {path}")
        (folder / "ip.spice").write_text(spice.unique_subckts(cells))
        self.includes = [header, str(folder / "ip.spice")] + [str(path) for path in levels]

    def deck(self, name, body, control=(), supply=None):
        lines = [f"guisca {name}"]
        lines += [f".include {path}" for path in self.includes]
        lines += [f"vip vdd 0 {supply or self.vdd}", DUT, f"cload clk_out 0 {LOAD}",
                  f"rsource ref_source ref_in {SOURCE_OHMS}", body, ".options method=trap klu"]
        if control:
            lines += [".control", *control, ".endc"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines + [".end"]) + "\n")
        return path

    def reference(self, cycles, step_at=None, step=0.0, stretch=0.0):
        """Reference with 70 ps edges; the first period is longer by stretch, and from cycle
        step_at on the period is shorter by step."""
        points = ["0 0"]
        start = 0.5 * PERIOD
        for cycle in range(cycles):
            period = PERIOD - (step if step_at is not None and cycle >= step_at else 0.0)
            period += stretch if cycle == 0 else 0.0
            fall = start + period / 2
            points.append(f"{start:.6e} 0 {start + EDGE:.6e} {self.vdd}")
            points.append(f"{fall:.6e} {self.vdd} {fall + EDGE:.6e} 0")
            start += period
        return "vref ref_source 0 pwl(" + " ".join(points) + ")"

    def supply(self, cycle, stretch):
        """The IP's supply, down by the supply step from the middle of the cycle on, and the time
        its edge starts."""
        at = (1.0 + cycle) * PERIOD + stretch
        low = self.vdd - self.supply_step
        return f"pwl(0 {self.vdd} {at:.6e} {self.vdd} {at + SUPPLY_EDGE:.6e} {low:.6g})", at

    def logic(self, band, enables):
        lines = [f"vb{bit} b{bit} 0 dc {self.vdd if band >> bit & 1 else 0}" for bit in range(4)]
        lines += [f"ven{tap} en{tap} 0 dc {self.vdd if tap in enables else 0}" for tap in range(1, 9)]
        lines.append("vhold hold 0 dc 0")
        return "\n".join(lines)

    def edges(self, data, probe, edge="rise"):
        return measure.crossings(data["time"], data[probe], self.vdd / 2, edge)

    def line_delays(self, data):
        """t8 edge caused by each t0 edge, minus that t0 edge."""
        t8 = self.edges(data, "v(xdut.t8)")
        delays = []
        for edge in self.edges(data, "v(xdut.t0)"):
            later = t8[(t8 > edge + 0.5 * PERIOD) & (t8 < edge + 1.5 * PERIOD)]
            if len(later):
                delays.append((edge, later[0] - edge))
        if not delays:
            raise BenchError("no t0 to t8 delay within half to one and a half periods")
        return np.array(delays)

    def line_session(self, runs):
        """Band search and the vctrl preset 300 ps short, on the IP with vctrl forced from the
        bench. The closed-loop run begins as soon as its preset is known and is appended to runs."""
        body = "\n".join([self.reference(int(np.ceil(max(SEARCH_CYCLES, PRESET_CYCLES))) + 1), self.logic(0, X1_TAPS),
                          "vforce xdut.vctrl 0 dc 0"])
        deck = self.deck("line", body)
        session = spice.Session(self.folder / "line.log")
        try:
            for command in ("set wr_singlescale", "set wr_vecnames", f"source {deck}", "option numdgt=10", "op"):
                session.command(command)
            vfast = session.value("xdut.vfast")
            band, delay = self.search(session, vfast)
            seed = [(vfast, delay)] if delay is not None else []
            if not seed:
                seed = [(vfast, self.second_delay(session, band, vfast, "preset_fast"))]
            short, gain, points = self.preset(session, band, PERIOD - SHORT, seed, "preset_short")
            short = (short, self.excess[band, points[-1][0]])
            name = "supply" if self.supply_step else "start"
            runs.append(self.start_loop(name, band, short, STEP_AT + AFTER_STEP_CYCLES, step_at=STEP_AT))
        finally:
            session.close()
        self.log.append(f"first edge from rest longer than the second by {short[1] * 1e12:.1f} ps 300 ps short")
        return band, vfast, short, gain

    def line_run(self, session, band, vctrl, cycles, name):
        for bit in range(4):
            session.command(f"alter vb{bit} dc = {self.vdd if band >> bit & 1 else 0}")
        session.command(f"alter vforce dc = {vctrl:.5f}")
        session.command(f"tran 1p {cycles * PERIOD:.6e} 0 {LINE_STEP:.2e}")
        return session.vectors(self.folder / f"{name}.txt", LINE_PROBES)

    def search(self, session, vfast):
        """Largest band not late at vfast, halving the code as the logic does, and that
        band's line delay at vfast (second edge)."""
        delays = {}

        def late(band):
            data = self.line_run(session, band, vfast, SEARCH_CYCLES, f"search_band{band}")
            at = SEARCH_READ * PERIOD
            flags = {probe: np.interp(at, data["time"], data[probe]) > self.vdd / 2 for probe in ("v(late)", "v(long)")}
            edges = self.line_delays(data)
            if len(edges) > 1:
                delays[band] = edges[1, 1]
                self.excess[band, vfast] = edges[0, 1] - edges[1, 1]
            self.log.append(f"band {band:2d} at vfast {vfast:.3f} V: line {edges[-1, 1] * 1e9:.3f} ns, "
                            + (" ".join(name[2:-1] for name, flag in flags.items() if flag) or "not late"))
            return any(flags.values())

        band = 0
        for bit in (3, 2, 1, 0):
            if not late(band | 1 << bit):
                band |= 1 << bit
        if band == 0 and late(0):
            raise BenchError("band 0 reads late at vfast: calibration would fail")
        return band, delays.get(band)

    def second_delay(self, session, band, level, name):
        """The second edge's line delay, and how much longer the first edge from rest took."""
        delays = self.line_delays(self.line_run(session, band, level, PRESET_CYCLES, name))
        if len(delays) < 2:
            raise BenchError(f"no second line delay at vctrl {level:.3f} V")
        self.excess[band, level] = delays[0, 1] - delays[1, 1]
        return delays[1, 1]

    def preset(self, session, band, target, points, name):
        """vctrl at which the band's line is target long, by secant steps from the measured
        (vctrl, delay) points, the line gain there and the points with those measured here."""
        points = list(points)
        vfast = points[0][0]
        for run in range(PRESET_RUNS + 1):
            if len(points) == 1:
                level, delay = points[0]
                level += float(np.clip((delay - target) / PRESET_GAIN_GUESS, -PRESET_MAX_STEP, PRESET_MAX_STEP))
            else:
                (v1, d1), (v2, d2) = points[-2:]
                if d1 == d2:
                    raise BenchError(f"line delay does not move between vctrl {v1:.3f} and {v2:.3f} V")
                gain = (d2 - d1) / (v2 - v1)
                estimate = v2 + (target - d2) / gain
                if abs(d2 - target) < PRESET_TOLERANCE:
                    if not 0.0 <= estimate <= vfast + PRESET_LIMIT:
                        raise BenchError(f"a line {target * 1e9:.3f} ns long needs vctrl {estimate:.3f} V")
                    return estimate, gain, points
                level = float(np.clip(estimate, v2 - PRESET_MAX_STEP, v2 + PRESET_MAX_STEP))
                level = float(np.clip(level, 0.0, vfast + PRESET_LIMIT))
            if run == PRESET_RUNS:
                break
            delay = self.second_delay(session, band, level, f"{name}_{run}")
            points.append((level, delay))
            self.log.append(f"band {band:2d} at vctrl {level:.4f} V: line {delay * 1e9:.3f} ns")
        raise BenchError(f"a line {target * 1e9:.3f} ns long not reached within {PRESET_TOLERANCE * 1e12:.0f} ps"
                         f" in {PRESET_RUNS} runs")

    def start_loop(self, name, band, preset, cycles, step_at=None):
        """Start the closed loop on transistors in its own ngspice process.

        The PFD's first comparison takes tap 8 of the first wave, which leaves the line from
        rest and takes longer than the waves after it, so the first reference period is
        stretched by the excess that the preset measured at that vctrl.
        """
        vctrl, excess = preset
        supply, supply_at = self.supply(step_at, excess) if self.supply_step else (None, None)
        period_step = 0.0 if self.supply_step else PERIOD_STEP
        body = "\n".join([self.reference(cycles + 2, step_at=step_at, step=period_step, stretch=excess),
                          self.logic(band, X4_TAPS),
                          ".ic " + " ".join([f"v(xdut.vctrl)={vctrl:.5f}"] + [f"v({node})={self.vdd}" for node in HELD_PFD])])
        deck = self.deck(name, body, control=[
            "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"save {' '.join(LOOP_PROBES)}", f"tran 1p {(cycles + 1) * PERIOD:.6e} 0 {LOOP_STEP:.2e}",
            f"wrdata {self.folder / (name + '.txt')} {' '.join(LOOP_PROBES)}"], supply=supply)
        log = open(self.folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT)
        return Run(name, vctrl, deck, log, process, supply_at)

    def closed_loop(self, run):
        """The run's record: its edges, supply current and the error at each t0 edge."""
        run.process.wait()
        run.log.close()
        log = self.folder / f"{run.name}.log"
        if run.process.returncode != 0 or any(spice.ERROR.search(line) for line in log.read_text().splitlines()):
            raise BenchError(f"ngspice failed on {run.deck}, see {log}")
        data = measure.read_wrdata(self.folder / f"{run.name}.txt", LOOP_PROBES)
        record = {"data": data, "t0": self.edges(data, "v(xdut.t0)"), "t8": self.edges(data, "v(xdut.t8)"),
                  "out": self.edges(data, "v(clk_out)")}
        if not len(record["t8"]):
            raise BenchError(f"{run.name}: tap 8 never rose")
        drift = abs(np.interp(record["t8"][0], data["time"], data["v(xdut.vctrl)"]) - run.vctrl)
        if drift > START_DRIFT:
            raise BenchError(f"{run.name}: vctrl moved {drift * 1e3:.1f} mV before the first tap 8 edge: the PFD"
                             " did not start held")
        kept, errors = measure.phase_errors(record["t8"], record["t0"])
        record["kept"], record["errors"] = kept, errors
        trace = np.column_stack([kept, errors, np.interp(kept, data["time"], data["v(xdut.vctrl)"])])
        np.savetxt(self.folder / f"{run.name}_trace.txt", trace, header="time_s phase_error_s vctrl_v")
        self.log.append(f"{run.name}: first error {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.1f} ps")
        return record

    def held_figures(self, record, step=None):
        """Lock figures over the held cycles before the step, the cycle they start at, and the index
        of the first error after the step (the period step unless given)."""
        errors = record["errors"]
        kept = record["kept"]
        if step is None:
            step = step_index(np.concatenate(([PERIOD], np.diff(kept))), HELD_CYCLES + 1)
        before = errors[:step]
        start = held_start(before)
        settled = start is not None
        if not settled:
            start = len(before) - HELD_CYCLES - 1
            self.log.append(f"the error's trend never fell under {TREND_LIMIT * 1e12:.1f} ps a cycle with"
                            f" {HELD_CYCLES} cycles left before the step; the last {HELD_CYCLES} are taken as held")
        data = record["data"]
        figures = measure.lock_figures(record["t0"], record["t8"], record["out"], data["time"], data["i(vip)"],
                                       self.vdd, kept[start] - PERIOD / 2, HELD_CYCLES, LOCK_WINDOW)
        held = kept[start:start + HELD_CYCLES]
        figures["vctrl_lock_v"] = float(np.mean(np.interp(held, data["time"], data["v(xdut.vctrl)"])))
        figures["held_start_cycle"] = start if settled else -1
        figures["held_drift_ps"] = abs(trend(errors[start:start + HELD_CYCLES])) * 1e12
        figures["overshoot_pct"] = overshoot(errors, start + HELD_CYCLES)
        return figures, start + HELD_CYCLES, step

    def model_run(self, band, short):
        """The model from the same band, vctrl and reference as the transistor run, with
        parameters measured here."""
        params = blocks.measure_blocks(self.folder, self.vdd, band=band, log=self.log)
        path = self.folder / "model_params.txt"
        params.write(path)
        return modelsim.decay(path, band, short, PERIOD, STEP_AT + AFTER_STEP_CYCLES, period_step_at=STEP_AT,
                              new_period=PERIOD - PERIOD_STEP)


@dataclasses.dataclass
class Run:
    name: str
    vctrl: float
    deck: pathlib.Path
    log: object
    process: subprocess.Popen
    supply_at: float = None


def trend(errors):
    """Least-squares slope of the errors, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 3 or not np.all(np.isfinite(errors)):
        raise BenchError("a trend needs at least three finite errors")
    return float(np.polyfit(np.arange(len(errors), dtype=float), errors, 1)[0])


def held_start(errors, cycles=HELD_CYCLES, window=TREND_CYCLES, limit=TREND_LIMIT):
    """First cycle whose preceding window of errors trends by less than limit a cycle and which
    leaves cycles held cycles and one more edge in the record, or None."""
    errors = np.asarray(errors, dtype=float)
    for start in range(window, len(errors) - cycles):
        if abs(trend(errors[start - window:start])) < limit:
            return start
    return None


def overshoot(errors, end):
    """How far the error swings past its final value (the mean of the held cycles before end),
    in percent of the start error's distance from it."""
    errors = np.asarray(errors, dtype=float)
    if not HELD_CYCLES <= end <= len(errors) or not np.all(np.isfinite(errors[:end])):
        raise BenchError("the record does not hold the start and the held cycles")
    final = float(np.mean(errors[end - HELD_CYCLES:end]))
    start = errors[0] - final
    if abs(start) < LOCK_WINDOW:
        raise BenchError(f"the start error lies within {LOCK_WINDOW * 1e12:.0f} ps of the final value")
    beyond = -np.sign(start) * (errors[:end] - final)
    return max(0.0, float(np.max(beyond))) / abs(start) * 100


def step_index(periods, held):
    """Index of the first error taken after the short period, which must come after held
    errors."""
    short = np.flatnonzero(np.asarray(periods) < PERIOD - PERIOD_STEP / 2)
    if not len(short):
        raise BenchError("no reference period step in the record")
    if short[0] < held:
        raise BenchError(f"the period step comes {short[0]} cycles into the record, before {held} cycles")
    return int(short[0])


def supply_index(kept, at, held):
    """Index of the first error taken after the supply step starts at time at, which must come
    after held errors."""
    after = np.flatnonzero(np.asarray(kept, dtype=float) > at)
    if not len(after):
        raise BenchError("no error after the supply step in the record")
    if after[0] < held:
        raise BenchError(f"the supply step comes {after[0]} cycles into the record, before {held} cycles")
    return int(after[0])


def step_trend(errors, step):
    """Trend of the errors over the cycles just before the step, which must lie under the
    limit."""
    if step < TREND_CYCLES:
        raise BenchError(f"only {step} errors before the step, {TREND_CYCLES} needed for its trend")
    slope = trend(np.asarray(errors, dtype=float)[step - TREND_CYCLES:step])
    if abs(slope) >= TREND_LIMIT:
        raise BenchError(f"the error moves {slope * 1e12:.2f} ps a cycle before the period step: not at lock")
    return slope


def transistor_step(kept, errors, held):
    """Each error is the t8 edge nearest a t0 edge, minus that t0 edge."""
    periods = np.concatenate(([PERIOD], np.diff(kept)))
    return decay.settling(np.asarray(errors, dtype=float)[step_index(periods, held):],
                          PERIOD - PERIOD_STEP, skip=STEP_SKIP)


def model_step(run, held):
    """The model's error n is t8(n) minus t0(n + 1), and its period t0(n + 1) minus t0(n)."""
    return decay.settling(run.error[step_index(run.period, held):], PERIOD - PERIOD_STEP, skip=STEP_SKIP)


def agreement(model, transistors):
    """Worse relative difference of the two time constants, in percent of the transistors'."""
    return max(abs(m - t) / t for m, t in zip(model, transistors)) * 100


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--supply-step-mv", type=float,
                        help="step the IP's supply down by this much in place of the period step, with no model run")
    args = parser.parse_args(argv)
    if args.supply_step_mv is not None and not args.supply_step_mv > 0:
        parser.error("--supply-step-mv must be above 0")
    supply_step = args.supply_step_mv * 1e-3 if args.supply_step_mv is not None else None

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = None
    runs = []
    try:
        bench = Bench(folder, float(os.environ.get("SIGNOFF_VDD", "1.8")), supply_step)
        band, vfast, short, gain = bench.line_session(runs)
        if supply_step:
            record = bench.closed_loop(runs[0])
            step = supply_index(record["kept"], runs[0].supply_at, HELD_CYCLES + 1)
            figures, end, step = bench.held_figures(record, step)
            if end > step:
                raise BenchError(f"the held cycles end at {end}, after the supply step at {step}")
            trends = (step_trend(record["errors"], step),)
            held_error = float(np.mean(record["errors"][end - HELD_CYCLES:end]))
            response = measure.step_response(record["errors"][step:], held_error, supply_step, SETTLED_CYCLES)
        else:
            model = bench.model_run(band, short[0])
            record = bench.closed_loop(runs[0])
            figures, end, step = bench.held_figures(record)
            model_at = step_index(model.period, end)
            trends = (step_trend(record["errors"], step), step_trend(model.error, model_at))
            transistor_taus = (decay.settling(record["errors"][:end], PERIOD).tau,
                               transistor_step(record["kept"], record["errors"], end).tau)
            model_taus = (decay.settling(model.error[:end], PERIOD).tau, model_step(model, end).tau)
    except Exception as error:
        for run in runs:
            if run.process.poll() is None:
                run.process.kill()
                run.process.wait()
            run.log.close()
        if bench:
            print("\n".join(bench.log))
        if not isinstance(error, (BenchError, blocks.BlockError, decay.DecayError, modelsim.SimulationError,
                                  measure.MeasureError, spice.SpiceError, OSError)):
            traceback.print_exc()
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(bench.log))
    print(f"band = {band}")
    print(f"vfast_v = {vfast:.4f}")
    print(f"vctrl_preset_v = {short[0]:.4f}")
    print(f"vctrl_lock_v = {figures['vctrl_lock_v']:.4f}")
    print(f"first_edge_excess_ps = {short[1] * 1e12:.1f}")
    print(f"line_gain_ns_per_v = {abs(gain) * 1e9:.3f}")
    print(f"first_error_ps = {record['errors'][0] * 1e12:.1f}")
    print(f"locked = {figures['locked']}")
    print(f"held_start_cycle = {figures['held_start_cycle']}")
    print(f"step_trend_ps = {abs(trends[0]) * 1e12:.3f}")
    if not supply_step:
        print(f"step_trend_model_ps = {abs(trends[1]) * 1e12:.3f}")
    for name in ("static_phase_ps", "worst_phase_ps", "power_mw", "dj_pp_ps", "out_period_ps", "held_drift_ps",
                 "overshoot_pct"):
        print(f"{name} = {figures[name]:.3f}")
    if supply_step:
        print(f"supply_step_mv = {args.supply_step_mv:g}")
        print(f"held_error_ps = {held_error * 1e12:.3f}")
        print(f"supply_excursion_ps = {response['excursion'] * 1e12:.3f}")
        print(f"supply_excursion_ps_per_mv = {response['excursion_per_step'] * 1e9:.4f}")
        print(f"settled_error_ps = {(held_error + response['shift']) * 1e12:.3f}")
        print(f"settled_shift_ps = {response['shift'] * 1e12:.3f}")
        print(f"settled_shift_ps_per_mv = {response['shift_per_step'] * 1e9:.4f}")
    else:
        for label, model_tau, transistor_tau in zip(("start", "step"), model_taus, transistor_taus):
            print(f"tau_{label}_model_ns = {model_tau * 1e9:.2f}")
            print(f"tau_{label}_transistors_ns = {transistor_tau * 1e9:.2f}")
        print(f"step_bw_model_mhz = {decay.bandwidth(model_taus[1]) / 1e6:.2f}")
        print(f"step_bw_transistors_mhz = {decay.bandwidth(transistor_taus[1]) / 1e6:.2f}")
        print(f"agreement_pct = {agreement(model_taus, transistor_taus):.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(item.ru_utime + item.ru_stime for item in usage) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
