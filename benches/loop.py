#!/usr/bin/env python3
import os
import resource
import pathlib
import subprocess
import sys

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
SETTLE_CYCLES = 25
HELD_CYCLES = 20
AFTER_STEP_CYCLES = 6
STEP_AT = SETTLE_CYCLES + HELD_CYCLES + 1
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
START_DRIFT = 5e-3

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
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.log = []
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

    def deck(self, name, body, control=()):
        lines = [f"guisca {name}"]
        lines += [f".include {path}" for path in self.includes]
        lines += [f"vip vdd 0 {self.vdd}", DUT, f"cload clk_out 0 {LOAD}",
                  f"rsource ref_source ref_in {SOURCE_OHMS}", body, ".options method=trap klu"]
        if control:
            lines += [".control", *control, ".endc"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines + [".end"]) + "\n")
        return path

    def reference(self, cycles, step_at=None, step=0.0):
        """Reference with 70 ps edges; from cycle step_at on the period is shorter by step."""
        points = ["0 0"]
        start = 0.5 * PERIOD
        for cycle in range(cycles):
            period = PERIOD - (step if step_at is not None and cycle >= step_at else 0.0)
            fall = start + period / 2
            points.append(f"{start:.6e} 0 {start + EDGE:.6e} {self.vdd}")
            points.append(f"{fall:.6e} {self.vdd} {fall + EDGE:.6e} 0")
            start += period
        return "vref ref_source 0 pwl(" + " ".join(points) + ")"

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

    def line_session(self):
        """Band search and vctrl preset, on the IP with vctrl forced from the bench."""
        body = "\n".join([self.reference(int(np.ceil(max(SEARCH_CYCLES, PRESET_CYCLES))) + 1), self.logic(0, X1_TAPS),
                          "vforce xdut.vctrl 0 dc 0"])
        deck = self.deck("line", body)
        session = spice.Session(self.folder / "line.log")
        try:
            for command in ("set wr_singlescale", "set wr_vecnames", f"source {deck}", "option numdgt=10", "op"):
                session.command(command)
            vfast = session.value("xdut.vfast")
            band, delay = self.search(session, vfast)
            vctrl, gain = self.preset(session, band, vfast, delay)
        finally:
            session.close()
        return band, vfast, vctrl, gain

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

    def preset(self, session, band, vfast, delay_at_vfast=None):
        """vctrl that makes the line 300 ps short in the chosen band, by secant steps from vfast,
        and the line gain there."""
        target = PERIOD - SHORT
        points = []
        level = vfast
        for run in range(PRESET_RUNS):
            if run == 0 and delay_at_vfast is not None:
                delay = delay_at_vfast
            else:
                delays = self.line_delays(self.line_run(session, band, level, PRESET_CYCLES, f"preset_{run}"))
                if len(delays) < 2:
                    raise BenchError(f"no second line delay at vctrl {level:.3f} V")
                delay = delays[1, 1]
            points.append((level, delay))
            self.log.append(f"band {band:2d} at vctrl {level:.3f} V: line {delay * 1e9:.3f} ns")
            if len(points) == 1:
                level += float(np.clip((delay - target) / PRESET_GAIN_GUESS, -PRESET_MAX_STEP, PRESET_MAX_STEP))
                continue
            (v1, d1), (v2, d2) = points[-2:]
            if d1 == d2:
                raise BenchError(f"line delay does not move between vctrl {v1:.3f} and {v2:.3f} V")
            gain = (d2 - d1) / (v2 - v1)
            estimate = v2 + (target - d2) / gain
            if abs(d2 - target) < PRESET_TOLERANCE:
                break
            level = float(np.clip(estimate, v2 - PRESET_MAX_STEP, v2 + PRESET_MAX_STEP))
            level = float(np.clip(level, 0.0, vfast + PRESET_LIMIT))
        else:
            raise BenchError(f"300 ps short not reached within {PRESET_TOLERANCE * 1e12:.0f} ps in {PRESET_RUNS} runs")
        if not 0.0 <= estimate <= vfast + PRESET_LIMIT:
            raise BenchError(f"300 ps short needs vctrl {estimate:.3f} V")
        return estimate, gain

    def start_loop(self, band, vctrl):
        """Start the closed loop on transistors in its own ngspice process."""
        cycles = SETTLE_CYCLES + HELD_CYCLES + AFTER_STEP_CYCLES
        body = "\n".join([self.reference(cycles + 2, step_at=STEP_AT, step=PERIOD_STEP),
                          self.logic(band, X4_TAPS),
                          ".ic " + " ".join([f"v(xdut.vctrl)={vctrl:.5f}"] + [f"v({node})={self.vdd}" for node in HELD_PFD])])
        deck = self.deck("loop", body, control=[
            "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"save {' '.join(LOOP_PROBES)}", f"tran 1p {(cycles + 1) * PERIOD:.6e} 0 {LOOP_STEP:.2e}",
            f"wrdata {self.folder / 'loop.txt'} {' '.join(LOOP_PROBES)}"])
        log = open(self.folder / "loop.log", "w")
        return deck, log, subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT)

    def closed_loop(self, vctrl, run):
        deck, log, process = run
        process.wait()
        log.close()
        log = self.folder / "loop.log"
        data_path = self.folder / "loop.txt"
        if process.returncode != 0 or any(spice.ERROR.search(line) for line in log.read_text().splitlines()):
            raise BenchError(f"ngspice failed on {deck}, see {log}")
        data = measure.read_wrdata(data_path, LOOP_PROBES)

        t0 = self.edges(data, "v(xdut.t0)")
        t8 = self.edges(data, "v(xdut.t8)")
        out = self.edges(data, "v(clk_out)")
        if not len(t8):
            raise BenchError("tap 8 never rose")
        drift = abs(np.interp(t8[0], data["time"], data["v(xdut.vctrl)"]) - vctrl)
        if drift > START_DRIFT:
            raise BenchError(f"vctrl moved {drift * 1e3:.1f} mV before the first tap 8 edge: the PFD did not start held")
        figures = measure.lock_figures(t0, t8, out, data["time"], data["i(vip)"], self.vdd,
                                       (SETTLE_CYCLES + 0.5) * PERIOD, HELD_CYCLES, LOCK_WINDOW)
        kept, errors = measure.phase_errors(t8, t0)
        trace = np.column_stack([kept, errors, np.interp(kept, data["time"], data["v(xdut.vctrl)"])])
        np.savetxt(self.folder / "lock_trace.txt", trace, header="time_s phase_error_s vctrl_v")
        self.log.append(f"closed loop: first error {errors[0] * 1e12:.1f} ps against {-SHORT * 1e12:.0f} ps preset, "
                        f"last {errors[-1] * 1e12:.1f} ps")
        figures["errors"] = (kept, errors)
        return figures

    def model_decay(self, band, vctrl):
        """The model from the same band, vctrl and reference, with parameters measured here."""
        params = blocks.measure_blocks(self.folder, self.vdd, band=band, log=self.log)
        path = self.folder / "model_params.txt"
        params.write(path)
        cycles = SETTLE_CYCLES + HELD_CYCLES + AFTER_STEP_CYCLES
        return modelsim.decay(path, band, vctrl, PERIOD, cycles, period_step_at=STEP_AT,
                              new_period=PERIOD - PERIOD_STEP)


def decay_constants(errors, step_index, held):
    """Time constants of the decay from the start and after the period step.

    errors holds one error a reference cycle; the mean over the held cycles, the
    settled offset, is taken off before each fit. The transistor loop overshoots by about a
    tenth at tt, so each fit covers the first swing.
    """
    errors = np.asarray(errors, dtype=float)
    offset = float(np.mean(errors[held]))
    start = decay.time_constant(errors[:step_index] - offset, PERIOD, first_swing=True)
    step = decay.time_constant(errors[step_index:] - offset, PERIOD - PERIOD_STEP, first_swing=True)
    return start, step


def step_cycles(errors, periods):
    """errors, the index of the first error taken after the short period, and the held cycles before it."""
    short = np.flatnonzero(np.asarray(periods) < PERIOD - PERIOD_STEP / 2)
    if not len(short):
        raise BenchError("no reference period step in the record")
    step_index = int(short[0])
    if step_index < HELD_CYCLES:
        raise BenchError(f"the period step comes {step_index} cycles into the record, before the held cycles")
    return errors, step_index, slice(step_index - HELD_CYCLES, step_index)


def transistor_cycles(kept, errors):
    """Each error is the t8 edge nearest a t0 edge, minus that t0 edge."""
    periods = np.concatenate(([PERIOD], np.diff(kept)))
    return step_cycles(np.asarray(errors, dtype=float), periods)


def model_cycles(t0, errors):
    """The model's error n is t8(n) minus t0(n + 1), so its period is t0(n + 1) minus t0(n)."""
    t0 = np.asarray(t0, dtype=float)
    periods = np.concatenate((np.diff(t0), [PERIOD]))
    return step_cycles(np.asarray(errors, dtype=float)[:len(t0)], periods)


def agreement(model, transistors):
    """Worse relative difference of the two time constants, in percent of the transistors'."""
    return max(abs(m - t) / t for m, t in zip(model, transistors)) * 100


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = None
    try:
        bench = Bench(folder, float(os.environ.get("SIGNOFF_VDD", "1.8")))
        band, vfast, vctrl, gain = bench.line_session()
        run = bench.start_loop(band, vctrl)
        try:
            model = bench.model_decay(band, vctrl)
        except BaseException:
            run[2].kill()
            run[2].wait()
            run[1].close()
            raise
        figures = bench.closed_loop(vctrl, run)
        kept, errors = figures["errors"]
        transistor_taus = decay_constants(*transistor_cycles(kept, errors))
        model_taus = decay_constants(*model_cycles(model.t0, model.error))
    except (BenchError, blocks.BlockError, decay.DecayError, modelsim.SimulationError, measure.MeasureError,
            spice.SpiceError, OSError) as error:
        if bench:
            print("\n".join(bench.log))
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(bench.log))
    print(f"band = {band}")
    print(f"vfast_v = {vfast:.4f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"line_gain_ns_per_v = {abs(gain) * 1e9:.3f}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"locked = {figures['locked']}")
    for name in ("static_phase_ps", "worst_phase_ps", "power_mw", "dj_pp_ps", "out_period_ps"):
        print(f"{name} = {figures[name]:.3f}")
    for label, model_tau, transistor_tau in zip(("start", "step"), model_taus, transistor_taus):
        print(f"tau_{label}_model_ns = {model_tau * 1e9:.2f}")
        print(f"tau_{label}_transistors_ns = {transistor_tau * 1e9:.2f}")
    print(f"agreement_pct = {agreement(model_taus, transistor_taus):.1f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(item.ru_utime + item.ru_stime for item in usage) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
