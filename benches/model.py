#!/usr/bin/env python3
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import decay  # noqa: E402
import loop  # noqa: E402
import modelsim  # noqa: E402

PERIOD = 5e-9
# small-signal decay: a 50 ps period step once the model has settled at the lock point, fitted over
# the loop bench's record after the step so that both benches read the same decay
PERIOD_STEP = loop.PERIOD_STEP
STEP_AT = 40
AFTER_STEP_CYCLES = loop.AFTER_STEP_CYCLES
STEP_SKIP = loop.STEP_SKIP
DUTIES = (0.45, 0.5)
LOCK_LIMIT_US = 10
RATIO_CHANGES = ((1, 2), (1, 4), (2, 1), (2, 4), (4, 1), (4, 2))
# en changes on a clk_logic edge, which comes every other reference edge; these are the
# two reference cycles of that pair
WRITE_PHASES = (0, 1)
SETTLE_TOLERANCE = 0.05
SETTLED_PERIODS = 10


class ModelBenchError(RuntimeError):
    pass


def settle_cycles(edges, changed, new_period, period, tolerance=SETTLE_TOLERANCE, settled=SETTLED_PERIODS):
    """Reference cycles from changed until every clk_out period after it lies within
    tolerance of new_period; edges are the clk_out rising edges (s)."""
    for name, value in (("changed", changed), ("new_period", new_period), ("period", period)):
        if value is None or not np.isfinite(value):
            raise ModelBenchError(f"{name} is {value!r}")
    if new_period <= 0 or period <= 0:
        raise ModelBenchError("periods must be positive")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ModelBenchError("clk_out edges are not an increasing list of times")
    ends = edges[1:]
    lengths = np.diff(edges)
    after = ends > changed
    if not after.any():
        raise ModelBenchError("no clk_out period ends after the change")
    bad = np.nonzero(after & (np.abs(lengths - new_period) > tolerance * new_period))[0]
    settle = changed if not len(bad) else ends[bad[-1]]
    if np.count_nonzero(ends > settle) < settled:
        raise ModelBenchError(f"fewer than {settled} clk_out periods after the output settled")
    return (settle - changed) / period


def lock_point(parameters, band):
    """vctrl at which the band's line is one period long, the line gain there (s/V) and
    the mean of the pump's up and down currents (A)."""
    vctrl = parameters.vctrl_for(band, PERIOD)
    points = np.array(parameters.vctrl)
    index = int(np.clip(np.searchsorted(points, vctrl) - 1, 0, len(points) - 2))
    delays = parameters.delay[band]
    gain = (delays[index + 1] - delays[index]) / (points[index + 1] - points[index])
    current = 0.5 * (np.interp(vctrl, points, parameters.iup) + np.interp(vctrl, points, parameters.idn))
    return float(vctrl), float(gain), float(current)


def step_decay(path, band, vctrl, simulator=None):
    """Decay of the model's phase error after the reference period shortens by 50 ps, from
    the lock point, fitted with its own final value."""
    run = modelsim.decay(path, band, vctrl, PERIOD, STEP_AT + AFTER_STEP_CYCLES, period_step_at=STEP_AT,
                         new_period=PERIOD - PERIOD_STEP, simulator=simulator)
    short = np.flatnonzero(run.period < PERIOD - PERIOD_STEP / 2)
    if not len(short):
        raise ModelBenchError("no reference period step in the model's record")
    loop.step_trend(run.error, short[0])
    return decay.settling(run.error[short[0]:], PERIOD - PERIOD_STEP, skip=STEP_SKIP)


def random_jitter(folder, header, netlist, vdd, parameters, band, bw_hz, log):
    try:
        import jitter
    except ImportError as error:
        if getattr(error, "name", None) != "jitter":
            raise
        log.append("rj_ps not computed: benches/jitter.py is not in the tree")
        return None
    vctrl, gain, current = lock_point(parameters, band)
    inputs = {"band": band, "vctrl_lock": vctrl, "overlap": parameters.overlap, "cloop": parameters.cloop,
              "line_gain": abs(gain), "icp": current, "vfast": parameters.vfast}
    return jitter.random_jitter(folder, header, netlist, vdd, inputs, bw_hz)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    log = []
    figures = {}
    bench = None
    try:
        bench = blocks.Blocks(folder, vdd, header, netlist, log)
        parameters = bench.measure()
        path = folder / "model_params.txt"
        parameters.write(path)
        simulator = modelsim.Simulator(folder / "modelsim")

        # lock from reset; the table is measured again if the model keeps another band
        resets = {duty: modelsim.from_reset(path, PERIOD, duty, 1, LOCK_LIMIT_US, simulator=simulator)
                  for duty in DUTIES}
        band = resets[0.5].band
        if band != parameters.kept_band:
            log.append(f"the model kept band {band}, not band {parameters.kept_band}: band {band} is measured at"
                       " every point and the model run again")
            parameters = bench.keep(parameters, band)
            parameters.write(path)
            resets = {duty: modelsim.from_reset(path, PERIOD, duty, 1, LOCK_LIMIT_US, simulator=simulator)
                      for duty in DUTIES}
            if resets[0.5].band != band:
                raise ModelBenchError(f"the model kept band {resets[0.5].band} on the new table, band {band} before")
        blocks_cpu = resource.getrusage(resource.RUSAGE_SELF)
        for duty, reset in resets.items():
            if reset.cal_fail or reset.lock_time is None:
                raise ModelBenchError(f"no lock within {LOCK_LIMIT_US} us at {duty * 100:.0f}% reference duty"
                                      f" (cal_fail {reset.cal_fail})")
            log.append(f"lock at {duty * 100:.0f}% duty: {reset.lock_time * 1e6:.3f} us in band {reset.band}")
        figures["lock_us"] = max(reset.lock_time for reset in resets.values()) * 1e6

        # decay after a period step at the lock point
        vctrl, _, _ = lock_point(parameters, band)
        step = step_decay(path, band, vctrl, simulator)
        log.append(f"period step at vctrl {vctrl:.4f} V: error {step.final * 1e12:.2f} ps settled,"
                   f" {step.amplitude * 1e12:.1f} ps amplitude, tau {step.tau * 1e9:.2f} ns over {step.cycles}"
                   f" cycles, {step.residual * 100:.2f}% rms residual")
        figures["bw_mhz"] = decay.bandwidth(step.tau) / 1e6

        # ratio changes at both write cycles
        worst = None
        for old, new in RATIO_CHANGES:
            for phase in WRITE_PHASES:
                change = modelsim.ratio_change(path, PERIOD, old, new, phase, simulator=simulator)
                if change.en_edge is None:
                    raise ModelBenchError(f"en did not change from x{old} to x{new}")
                cycles = settle_cycles(change.clk_out, change.en_edge, PERIOD / new, PERIOD)
                log.append(f"x{old} to x{new}, write cycle {phase}: settled {cycles:.2f} reference cycles after"
                           " en changed")
                worst = cycles if worst is None else max(worst, cycles)
        figures["ratio_settle_cycles"] = worst

        # record
        vctrl, gain, current = lock_point(parameters, band)
        record = {
            "band": band,
            "vfast_v": parameters.vfast,
            "vctrl_lock_v": vctrl,
            "line_gain_ns_per_v": abs(gain) * 1e9,
            "pump_current_ua": current * 1e6,
            "cloop_pf": parameters.cloop * 1e12,
            "correction_per_cycle": current * abs(gain) / parameters.cloop,
            "window_ps": parameters.window * 1e12,
            "overlap_ps": parameters.overlap * 1e12,
            "blocks_cpu_min": (blocks_cpu.ru_utime + blocks_cpu.ru_stime) / 60,
        }

        result = random_jitter(folder, header, netlist, vdd, parameters, band, figures["bw_mhz"] * 1e6, log)
        if result is not None:
            figures["rj_ps"] = result["rj_ps"]
            record.update({f"rj_{name}": value for name, value in result.items() if name != "rj_ps"})
    except Exception as error:
        print("\n".join(log))
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        if bench:
            bench.close()

    print("\n".join(log))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in record.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(item.ru_utime + item.ru_stime for item in usage) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
