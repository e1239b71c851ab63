#!/usr/bin/env python3
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import modelsim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests/cases/model_params_tt.txt"
RESET_SCRIPT = ROOT / "tb/run_reset.sh"

PERIOD = 5e-9
RELEASE = modelsim.RESET_RELEASE
EN = {1: 0b1000_1000, 2: 0b1010_1010, 4: 0b1111_1111}
IDLE, HOLD, SEARCH, TRACK, LOCKED, FAIL = range(6)
LOCK_LIMIT = 4e-6
TRACK_TIMEOUT = 2e-6
PERIOD_TOLERANCE = 0.01

# bands that the typed table gives the search: the largest band not late at vfast
BAND_200MHZ = 10
BAND_130MHZ = 15


def read_window(path):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "window":
            return float(words[1])
    raise modelsim.SimulationError(f"{path} has no window")


WINDOW = read_window(PARAMS)


def ctrl(ratio=1, auto_relock=True, band_force=False, ratio_code=None):
    code = modelsim.RATIO_CODES[ratio] if ratio_code is None else ratio_code
    return 1 | (int(auto_relock) << 1) | (code << 2) | (int(band_force) << 4)


def start(value, period=PERIOD, duty=0.5, before=()):
    return [f"period {period:.9e}", f"duty {duty:.6f}", f"wait {RELEASE:.9e}", "reset 1",
            f"wait_clk {modelsim.RESET_SYNC_CLOCKS}", *before, f"write 0 {value}"]


class Bench:
    def __init__(self, simulator):
        self.simulator = simulator
        self.cases = 0
        self.failures = 0
        self.broken = []

    def run(self, name, stimulus, max_time, clk_out=False):
        return self.simulator.run(PARAMS, stimulus + ["stop"], name=name, clk_out=clk_out, max_time=max_time,
                                  check=False)

    def case(self, name, function):
        self.cases += 1
        try:
            problems, detail = function(name)
        except modelsim.SimulationError as error:
            self.broken.append(name)
            problems, detail = [f"simulation failed: {error}"], ""
        self.failures += bool(problems)
        print(f"case {name}: {'fail' if problems else 'pass'}{'  (' + detail + ')' if detail else ''}", flush=True)
        for problem in problems:
            print(f"  {problem}", flush=True)


# checks shared by the cases

def model_checks(trace):
    if trace.failures:
        return [f"model checks failed: {trace.failures} {trace.check_failures}"]
    return []


def entries(trace, state):
    states = trace.state
    return int(np.sum((states[1:] == state) & (states[:-1] != state)) + (states[0] == state))


def clk_out_period(trace, stop, span=0.2e-6):
    edges = trace.clk_out[(trace.clk_out > stop - span) & (trace.clk_out <= stop)]
    if len(edges) < 3:
        return None
    return float(np.mean(np.diff(edges)))


def period_problem(trace, stop, expected, what):
    measured = clk_out_period(trace, stop)
    if measured is None:
        return [f"{what}: clk_out has too few edges"]
    if abs(measured / expected - 1) > PERIOD_TOLERANCE:
        return [f"{what}: clk_out period {measured * 1e12:.1f} ps, expected {expected * 1e12:.1f} ps"]
    return []


def settled_problem(trace, start_time, period):
    chosen = trace.cycle_t0 > start_time
    if not np.any(chosen):
        return ["no cycle records after lock"]
    worst = float(np.max(np.abs(trace.cycle_delay[chosen] - trace.cycle_period[chosen])))
    if worst > WINDOW:
        return [f"line {worst * 1e12:.1f} ps off the period after lock (window {WINDOW * 1e12:.0f} ps)"]
    if abs(float(np.mean(trace.cycle_period[chosen])) / period - 1) > 1e-6:
        return ["reference period in the trace is not the one applied"]
    return []


# cases

def lock_case(bench, ratio, duty):
    def case(name):
        trace = bench.run(name, start(ctrl(ratio), duty=duty) + ["wait_locked", "wait 0.5e-6"],
                          max_time=RELEASE + 8e-6, clk_out=True)
        problems = model_checks(trace)
        locked_at = trace.mark("locked")
        if locked_at is None:
            return problems + ["no lock"], ""
        if locked_at - RELEASE > LOCK_LIMIT:
            problems.append(f"lock {(locked_at - RELEASE) * 1e6:.2f} us after reset")
        first = int(np.argmax(trace.locked == 1))
        if np.any(trace.en[:first] != EN[1]):
            problems.append("en left the x1 pattern before lock")
        if trace.en[first] != EN[ratio]:
            problems.append(f"en {trace.en[first]:#04x} on lock, expected {EN[ratio]:#04x}")
        if trace.band[first] != BAND_200MHZ:
            problems.append(f"band {trace.band[first]} at lock, expected {BAND_200MHZ}")
        problems += settled_problem(trace, locked_at + 0.1e-6, PERIOD)
        problems += period_problem(trace, trace.end_time, PERIOD / ratio, "after lock")
        return problems, f"lock {(locked_at - RELEASE) * 1e6:.2f} us after reset, band {trace.band[first]}"
    return case


def ratio_change_case(bench):
    def case(name):
        steps = [(4, 0.5e-6), (2, 0.5e-6), (1, 0.5e-6), (4, 0.5e-6)]
        stimulus = start(ctrl(1)) + ["wait_locked", "wait_clk 3"]
        for ratio, hold_for in steps:
            stimulus += [f"write 0 {ctrl(ratio)}", f"wait {hold_for:.9e}", "mark segment_end"]
        trace = bench.run(name, stimulus, max_time=RELEASE + 12e-6, clk_out=True)
        problems = model_checks(trace)
        if trace.timeout is not None:
            return problems + ["no lock before the writes"], ""
        ends = [time for time, word in trace.marks if word == "segment_end"]
        writes = trace.writes[1:]
        for (ratio, _), (edge, _, _), end in zip(steps, writes, ends):
            index = trace.logic_at(edge)
            if trace.logic_time[index] != edge or trace.en[index] != EN[ratio]:
                problems.append(f"en not {EN[ratio]:#04x} on the write edge at {edge * 1e6:.3f} us")
            problems += period_problem(trace, end, PERIOD / ratio, f"x{ratio}")
        after = trace.logic_time >= trace.mark("locked") - 20e-9
        if np.any(trace.locked[after] != 1):
            problems.append("lock lost during the ratio changes")
        return problems, f"{len(writes)} writes"
    return case


def ratio_refused_case(bench):
    def case(name):
        stimulus = start(ctrl(2)) + [
            "wait_locked", "wait_clk 4", f"write 0 {ctrl(ratio_code=3)}", "wait_clk 4", "read 0", "read 1",
            "write 1 8", "wait_clk 2", "read 1", "wait 0.2e-6"]
        trace = bench.run(name, stimulus, max_time=RELEASE + 8e-6, clk_out=True)
        problems = model_checks(trace)
        if trace.timeout is not None:
            return problems + ["no lock before the write"], ""
        (_, _, ctrl_read), (_, _, status_read), (_, _, status_cleared) = trace.reads
        if (ctrl_read >> 2) & 3 != modelsim.RATIO_CODES[2]:
            problems.append(f"CTRL reads {ctrl_read:#04x}, ratio not kept at x2")
        if not status_read & 0x08:
            problems.append(f"STATUS reads {status_read:#04x} without bad_write")
        if status_cleared & 0x08:
            problems.append(f"bad_write still set after the write of 1 ({status_cleared:#04x})")
        refused = trace.writes[1][0]
        after = trace.logic_time >= refused
        if np.any(trace.en[after] != EN[2]) or np.any(trace.locked[after] != 1):
            problems.append("en or locked moved after the refused write")
        problems += period_problem(trace, trace.end_time, PERIOD / 2, "after the refused write")
        return problems, ""
    return case


def calibration_fail_case(bench):
    # 350 MHz: band 0 at vfast (3.2 ns) is late against 2.857 ns, every higher band reads long
    def case(name):
        trace = bench.run(name, start(ctrl(1), period=1 / 350e6) + ["wait_lock_or_fail", "wait_clk 4"],
                          max_time=RELEASE + 6e-6)
        problems = model_checks(trace)
        if trace.cal_fail[-1] != 1:
            problems.append("cal_fail not set")
        if np.any(trace.locked == 1):
            problems.append("locked was reported")
        if entries(trace, TRACK):
            problems.append("TRACK entered")
        if trace.state[-1] != FAIL:
            problems.append(f"state {trace.state[-1]} at the end, not FAIL")
        if trace.band[-1] != 0:
            problems.append(f"band {trace.band[-1]} at the failure, not the fifth decision at band 0")
        return problems, f"cal_fail {((trace.mark('cal_fail') or RELEASE) - RELEASE) * 1e6:.2f} us after reset"
    return case


def track_timeout_case(bench, auto_relock):
    # band 0 reaches 4.48 ns at most, short of the 5 ns period
    def case(name):
        stimulus = start(ctrl(1, auto_relock=auto_relock, band_force=True), before=["write 2 0"])
        trace = bench.run(name, stimulus + ["wait_lock_or_fail", "wait_clk 4"], max_time=RELEASE + 10e-6)
        problems = model_checks(trace)
        tracks = entries(trace, TRACK)
        expected = 2 if auto_relock else 1
        if tracks != expected:
            problems.append(f"TRACK entered {tracks} times, expected {expected}")
        if entries(trace, SEARCH):
            problems.append("SEARCH entered with a forced band")
        if trace.cal_fail[-1] != 1 or trace.state[-1] != FAIL:
            problems.append("no cal_fail and FAIL after the time-out")
        if np.any(trace.locked == 1):
            problems.append("locked was reported")
        if np.any(trace.band[trace.logic_time > RELEASE + 0.1e-6] != 0):
            problems.append("band left the forced band 0")
        track_start = trace.logic_time[np.flatnonzero((trace.state[1:] == TRACK) & (trace.state[:-1] != TRACK))[-1] + 1]
        fail = trace.logic_time[int(np.argmax(trace.state == FAIL))]
        if abs(fail - track_start - TRACK_TIMEOUT) > 0.05e-6:
            problems.append(f"TRACK lasted {(fail - track_start) * 1e6:.3f} us, not 2 us")
        return problems, f"{tracks} TRACK, cal_fail {(fail - RELEASE) * 1e6:.2f} us"
    return case


def relock_case(bench):
    # 130 MHz is beyond band 10 (7.11 ns at most); the search then takes band 15
    def case(name):
        stepped = 1 / 130e6
        stimulus = start(ctrl(1)) + ["wait_locked", "wait 0.3e-6", "mark step", f"period {stepped:.9e}",
                                     "wait_unlocked", "wait_locked", "wait 0.4e-6"]
        trace = bench.run(name, stimulus, max_time=RELEASE + 16e-6, clk_out=True)
        problems = model_checks(trace)
        if trace.timeout is not None:
            return problems + [f"timed out at {trace.timeout * 1e6:.2f} us"], ""
        step = trace.mark("step")
        after = trace.logic_time > step
        if not np.any(trace.lost[after] == 1):
            problems.append("STATUS.lost not set")
        if not np.any(trace.hold[after] == 1):
            problems.append("no restart from hold")
        relocked = [time for time, word in trace.marks if word == "locked"][-1]
        band = trace.band[trace.logic_at(relocked)]
        if band != BAND_130MHZ:
            problems.append(f"relocked in band {band}, expected {BAND_130MHZ}")
        problems += settled_problem(trace, relocked + 0.1e-6, stepped)
        problems += period_problem(trace, trace.end_time, stepped, "after relock")
        return problems, f"relock {(relocked - step) * 1e6:.2f} us after the step, band {band}"
    return case


def fast_reference_case(bench):
    # 1.5 times the reference: lock is allowed only at one period
    def case(name):
        period = PERIOD / 1.5
        trace = bench.run(name, start(ctrl(4), period=period) + ["wait_lock_or_fail", "wait 1e-6"],
                          max_time=RELEASE + 8e-6, clk_out=True)
        problems = model_checks(trace)
        locked = trace.logic_time[trace.locked == 1]
        if len(locked):
            problems += settled_problem(trace, locked[0] + 0.1e-6, period)
            if trace.cycle_delay[-1] > 1.5 * period:
                problems.append(f"locked with the line at {trace.cycle_delay[-1] / period:.2f} periods")
            problems += period_problem(trace, trace.end_time, period / 4, "x4")
            detail = f"locked at {trace.cycle_delay[-1] / period:.3f} periods in band {trace.band[-1]}"
        else:
            detail = f"no lock, cal_fail {trace.cal_fail[-1]}"
        return problems, detail
    return case


def alias_case(bench):
    # Band 13 at vfast is 50 ps over two periods and reads in window to the level sampler
    # alone; bands 8 and 12 alias to early. Only long sends the search down to band 0.
    def case(name):
        period = (5.835e-9 - 50e-12) / 2
        trace = bench.run(name, start(ctrl(1), period=period) + ["wait_lock_or_fail", "wait 1e-6"],
                          max_time=RELEASE + 10e-6)
        problems = model_checks(trace)
        if np.any(trace.locked == 1):
            problems.append(f"locked with the line at {trace.cycle_delay[-1] / period:.2f} periods")
        if trace.cal_fail[-1] != 1 or entries(trace, TRACK):
            problems.append("the search did not end in cal_fail")
        return problems, f"band {trace.band[-1]}, cal_fail {trace.cal_fail[-1]}"
    return case


def forced_band_case(bench):
    def case(name):
        stimulus = start(ctrl(1, band_force=True), before=["write 2 9"]) + ["wait_locked", "wait 0.3e-6", "read 2"]
        trace = bench.run(name, stimulus, max_time=RELEASE + 8e-6)
        problems = model_checks(trace)
        if trace.timeout is not None:
            return problems + ["no lock"], ""
        if entries(trace, SEARCH):
            problems.append("SEARCH entered with a forced band")
        if trace.band[trace.logic_at(trace.mark("locked"))] != 9 or trace.reads[-1][2] != 9:
            problems.append("band is not the forced band 9")
        problems += settled_problem(trace, trace.mark("locked") + 0.1e-6, PERIOD)
        return problems, f"lock {(trace.mark('locked') - RELEASE) * 1e6:.2f} us after reset"
    return case


def reset_search_case(bench):
    def case(name):
        stimulus = start(ctrl(1)) + ["wait 0.4e-6", "snapshot", "reset 0", "wait 2e-9", "snapshot", "wait 50e-9",
                                     "reset 1", "wait_locked", "wait 0.3e-6"]
        trace = bench.run(name, stimulus, max_time=RELEASE + 8e-6)
        problems = model_checks(trace)
        (_, *before), (_, band, en, hold, locked, cal_fail, status) = trace.snapshots
        if (before[5] >> 4) & 7 != SEARCH:
            problems.append(f"state {(before[5] >> 4) & 7} when reset was asserted, not SEARCH")
        if (en, hold, locked, cal_fail, status) != (EN[1], 1, 0, 0, 0):
            problems.append(f"outputs in reset: en {en:#04x} hold {hold} locked {locked} cal_fail {cal_fail} "
                            f"STATUS {status:#04x}")
        if trace.timeout is not None:
            return problems + ["no lock after the second release"], ""
        relocked = trace.mark("locked")
        if trace.band[trace.logic_at(relocked)] != BAND_200MHZ:
            problems.append("band at lock after the second release is not the search's")
        problems += settled_problem(trace, relocked + 0.1e-6, PERIOD)
        release = trace.resets[-1][0]
        return problems, f"lock {(relocked - release) * 1e6:.2f} us after the second release"
    return case


def reset_test_case(bench):
    def case(name):
        if not RESET_SCRIPT.is_file():
            return [f"{RESET_SCRIPT.relative_to(ROOT)} is missing"], ""
        result = subprocess.run(["bash", str(RESET_SCRIPT)], capture_output=True, text=True, cwd=ROOT)
        output = result.stdout + result.stderr
        figures = dict(line.split(" = ", 1) for line in output.splitlines()
                       if line.startswith(("reset_checks = ", "reset_failures = ")))
        if "reset_checks" not in figures or "reset_failures" not in figures:
            raise modelsim.SimulationError(
                f"reset test printed no figures (exit {result.returncode}):\n{output[-2000:]}")
        problems = []
        if result.returncode != 0 or figures["reset_failures"].strip() != "0":
            problems.append(f"reset test: exit {result.returncode}, reset_failures {figures['reset_failures']}")
        return problems, f"{figures['reset_checks'].strip()} checks"
    return case


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    simulator = modelsim.Simulator(pathlib.Path(folder) / "logic" if folder else None)
    bench = Bench(simulator)

    bench.case("lock_x1", lock_case(bench, 1, 0.5))
    bench.case("lock_x2", lock_case(bench, 2, 0.5))
    bench.case("lock_x4_duty45", lock_case(bench, 4, 0.45))
    bench.case("ratio_change_locked", ratio_change_case(bench))
    bench.case("ratio_code_3_refused", ratio_refused_case(bench))
    bench.case("calibration_fail_350mhz", calibration_fail_case(bench))
    bench.case("track_timeout", track_timeout_case(bench, auto_relock=False))
    bench.case("track_timeout_relock", track_timeout_case(bench, auto_relock=True))
    bench.case("relock_after_step_130mhz", relock_case(bench))
    bench.case("reference_1p5_no_two_period_lock", fast_reference_case(bench))
    bench.case("two_period_alias_346mhz", alias_case(bench))
    bench.case("forced_band", forced_band_case(bench))
    bench.case("reset_during_search", reset_search_case(bench))
    bench.case("reset_test", reset_test_case(bench))

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu time {cpu:.1f} s in {simulator.runs} model runs and the reset test")
    print(f"failures = {bench.failures}")
    print(f"cases = {bench.cases}")
    if bench.broken:
        print(f"simulations that could not run: {', '.join(bench.broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
