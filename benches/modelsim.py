import dataclasses
import math
import os
import pathlib
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "logic_tb"
LOGIC_SOURCES = ("rtl/guisca_ctrl.sv", "tb/logic_tb.sv")

# clk_logic edge to the logic's outputs, inside the 2 ns that the architecture allows at the
# slow corner; with none, band and hold would move before the t0 edge of the same reference edge
LOGIC_DELAY = 1e-9

FIRST_REF_EDGE = 1e-9
RESET_RELEASE = 20e-9
# the logic's reset synchroniser ignores writes for two clk_logic edges after the release
RESET_SYNC_CLOCKS = 3
EN_X1 = 0b1000_1000
RATIO_CODES = {1: 0, 2: 1, 4: 2}
STATE_NAMES = ("IDLE", "HOLD", "SEARCH", "TRACK", "LOCKED", "FAIL")
CHECKS = ("lock", "band", "pattern", "spacing", "enable")


class SimulationError(RuntimeError):
    pass


class TraceError(SimulationError):
    pass


class AssertionFailure(SimulationError):
    def __init__(self, message, trace):
        super().__init__(message)
        self.trace = trace


@dataclasses.dataclass
class Trace:
    cycle_t0: np.ndarray
    cycle_delay: np.ndarray
    cycle_error: np.ndarray
    cycle_vctrl: np.ndarray
    cycle_period: np.ndarray
    logic_time: np.ndarray
    band: np.ndarray
    en: np.ndarray
    hold: np.ndarray
    locked: np.ndarray
    cal_fail: np.ndarray
    status: np.ndarray
    clk_out: np.ndarray
    writes: list
    reads: list
    resets: list
    marks: list
    snapshots: list
    timeout: float
    end_time: float
    failures: int
    check_failures: dict

    @property
    def state(self):
        return (self.status >> 4) & 7

    @property
    def lost(self):
        return (self.status >> 2) & 1

    @property
    def bad_write(self):
        return (self.status >> 3) & 1

    def mark(self, name):
        """Time of the first mark of that name, or None."""
        for time, word in self.marks:
            if word == name:
                return time
        return None

    def logic_at(self, time):
        """Index of the logic record in force at a time (the last one stamped at or before it)."""
        index = int(np.searchsorted(self.logic_time, time, side="right")) - 1
        if index < 0:
            raise TraceError(f"no logic record before {time:.4e} s")
        return index


FIELDS = {
    "cycle": (int, float, float, float, float, float),
    "logic": (float, int, int, int, int, int, int),
    "clk_out": (float,),
    "write": (float, int, int),
    "read": (float, int, int),
    "reset": (float, int),
    "mark": (float, str),
    "snapshot": (float, int, int, int, int, int, int),
    "timeout": (float,),
    "end": (float, int, int, int, int, int, int),
}


def _field(kind, text, number):
    if kind is str:
        return text
    try:
        value = kind(text)
    except ValueError:
        raise TraceError(f"trace line {number}: {text!r} is not a number") from None
    if kind is float and not math.isfinite(value):
        raise TraceError(f"trace line {number}: {text!r} is not finite")
    return value


def parse_trace(text):
    """Parse the testbench's trace; any unknown, short, long or unparsed line raises TraceError."""
    rows = {kind: [] for kind in FIELDS}
    ended = None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            raise TraceError(f"trace line {number} is empty")
        kind = words[0]
        if kind not in FIELDS:
            raise TraceError(f"trace line {number}: unknown record {kind!r}")
        if ended is not None:
            raise TraceError(f"trace line {number} follows the end line")
        if len(words) - 1 != len(FIELDS[kind]):
            raise TraceError(f"trace line {number}: {kind} has {len(words) - 1} fields, not {len(FIELDS[kind])}")
        values = tuple(_field(field, word, number) for field, word in zip(FIELDS[kind], words[1:]))
        if kind == "end":
            ended = values
        else:
            rows[kind].append(values)
    if ended is None:
        raise TraceError("trace has no end line")

    cycles = np.array(rows["cycle"], dtype=float).reshape(-1, 6)
    if not np.array_equal(cycles[:, 0], np.arange(len(cycles))):
        raise TraceError("cycle records are not numbered 0, 1, 2, ...")
    logic = np.array(rows["logic"], dtype=float).reshape(-1, 7)
    clk_out = np.array([row[0] for row in rows["clk_out"]], dtype=float)
    for name, times in (("cycle", cycles[:, 1]), ("logic", logic[:, 0]), ("clk_out", clk_out)):
        if np.any(np.diff(times) <= 0):
            raise TraceError(f"{name} records are not in time order")
    if len(rows["timeout"]) > 1:
        raise TraceError("more than one timeout line")

    integer = logic[:, 1:].astype(int)
    return Trace(
        cycle_t0=cycles[:, 1],
        cycle_delay=cycles[:, 2],
        cycle_error=cycles[:, 3],
        cycle_vctrl=cycles[:, 4],
        cycle_period=cycles[:, 5],
        logic_time=logic[:, 0],
        band=integer[:, 0],
        en=integer[:, 1],
        hold=integer[:, 2],
        locked=integer[:, 3],
        cal_fail=integer[:, 4],
        status=integer[:, 5],
        clk_out=clk_out,
        writes=rows["write"],
        reads=rows["read"],
        resets=rows["reset"],
        marks=rows["mark"],
        snapshots=rows["snapshot"],
        timeout=rows["timeout"][0][0] if rows["timeout"] else None,
        end_time=ended[0],
        failures=ended[1],
        check_failures=dict(zip(CHECKS, ended[2:])),
    )


class Simulator:
    """guisca_model, guisca_ctrl and tb/logic_tb.sv compiled once into a folder."""

    def __init__(self, folder=None):
        if folder is None:
            folder = tempfile.mkdtemp(prefix="modelsim_")
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / f"{TOP}.vvp"
        self.runs = 0
        sources = sorted(str(path) for path in (ROOT / "model").glob("*.sv"))
        if not sources:
            raise SimulationError("no model sources in model/")
        for name in LOGIC_SOURCES:
            if not (ROOT / name).is_file():
                raise SimulationError(f"{name} is missing")
            sources.append(str(ROOT / name))
        command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(self.binary)] + sources
        result = subprocess.run(command, capture_output=True, text=True)
        (self.folder / "compile.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    def run(self, params, stimulus, name=None, open_loop=False, clk_out=False, vctrl_start=None,
            max_time=None, logic_delay=LOGIC_DELAY, check=True):
        """Run the testbench on a parameter file and a list of stimulus lines; return its Trace.

        Raises SimulationError when the simulation stops with an error or leaves a garbled
        trace, and AssertionFailure (carrying the trace) when a model check failed and check
        is true.
        """
        params = pathlib.Path(params)
        if not params.is_file():
            raise SimulationError(f"parameter file {params} is missing")
        self.runs += 1
        name = name or f"run{self.runs}"
        stimulus_path = self.folder / f"{name}.stimulus"
        trace_path = self.folder / f"{name}.trace"
        stimulus_path.write_text("\n".join(stimulus) + "\n")
        if trace_path.exists():
            trace_path.unlink()

        command = ["vvp", "-n", str(self.binary), f"+params={params.resolve()}", f"+stimulus={stimulus_path}",
                   f"+trace={trace_path}", f"+logic_delay={logic_delay:.6e}"]
        if open_loop:
            command.append("+open")
        if clk_out:
            command.append("+clk_out")
        if vctrl_start is not None:
            command.append(f"+vctrl_start={vctrl_start:.9f}")
        if max_time is not None:
            command.append(f"+max_time={max_time:.9e}")
        result = subprocess.run(command, capture_output=True, text=True, cwd=self.folder)
        output = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(output)
        if result.returncode != 0 or "FATAL" in output or "VVP ERROR" in output:
            raise SimulationError(f"{name}: vvp failed (exit {result.returncode}):\n{output[-3000:]}")
        if not trace_path.is_file():
            raise SimulationError(f"{name}: no trace written")

        trace = parse_trace(trace_path.read_text())
        errors = output.count("ERROR:")
        if errors and trace.failures == 0:
            raise SimulationError(f"{name}: errors in the log but no model check failed:\n{output[-3000:]}")
        if check and trace.failures:
            raise AssertionFailure(f"{name}: {trace.failures} model check failures {trace.check_failures}", trace)
        return trace


_default = None


def default_simulator():
    """One Simulator a process, compiled under $SIGNOFF_DIR when it is set."""
    global _default
    if _default is None:
        folder = os.environ.get("SIGNOFF_DIR")
        _default = Simulator(pathlib.Path(folder) / "modelsim" if folder else None)
    return _default


def _reference(period, duty):
    if not period > 0:
        raise ValueError(f"reference period {period} must be positive")
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} must lie between 0 and 1")
    return [f"period {period:.9e}", f"duty {duty:.6f}"]


def _ctrl(ratio, auto_relock=True, band_force=False):
    if ratio not in RATIO_CODES:
        raise ValueError(f"ratio {ratio} is not 1, 2 or 4")
    return 1 | (int(auto_relock) << 1) | (RATIO_CODES[ratio] << 2) | (int(band_force) << 4)


def _release(ratio):
    return [f"wait {RESET_RELEASE:.9e}", "reset 1", f"wait_clk {RESET_SYNC_CLOCKS}", f"write 0 {_ctrl(ratio)}"]


@dataclasses.dataclass
class Decay:
    t0: np.ndarray
    error: np.ndarray
    vctrl: np.ndarray
    delay: np.ndarray
    period: np.ndarray


def decay(params, band, vctrl_start, ref_period, cycles, period_step_at=None, new_period=None, duty=0.5,
          simulator=None):
    """Open-loop run of the model alone from a preset band and vctrl.

    band and hold are driven by the testbench, hold low from the start, so the PFD is enabled
    on the first t0 edge and tap 8 of cycle n pairs with t0 of cycle n + 1. The reference
    period changes to new_period from reference edge period_step_at (counted from 0).
    Returns a Decay of numpy arrays, one entry a reference cycle n = 0 .. cycles - 1: the t0
    time (s), the error t8(n) - t0(n + 1) (s), vctrl at t0(n) (V), the line delay t8(n) - t0(n)
    and the period t0(n + 1) - t0(n).
    """
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} out of range")
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    stimulus = _reference(ref_period, duty) + [f"band {band}", "hold 0", f"en {EN_X1}"]
    if period_step_at is not None:
        if new_period is None or period_step_at < 0:
            raise ValueError("a period step needs period_step_at >= 0 and new_period")
        stimulus.append(f"period_from {int(period_step_at)} {new_period:.9e}")
    stimulus += [f"wait_cycles {cycles}", "stop"]
    longest = max(ref_period, new_period or 0)
    limit = FIRST_REF_EDGE + (cycles + 4) * 3 * longest
    sim = simulator or default_simulator()
    trace = sim.run(params, stimulus, name="decay", open_loop=True, vctrl_start=vctrl_start, max_time=limit)
    if trace.timeout is not None or len(trace.cycle_t0) < cycles:
        raise SimulationError(f"decay: {len(trace.cycle_t0)} cycles of {cycles} recorded")
    return Decay(t0=trace.cycle_t0[:cycles], error=trace.cycle_error[:cycles], vctrl=trace.cycle_vctrl[:cycles],
                 delay=trace.cycle_delay[:cycles], period=trace.cycle_period[:cycles])


@dataclasses.dataclass
class FromReset:
    lock_time: float
    band: int
    cal_fail: int
    time: np.ndarray
    state: np.ndarray
    locked: np.ndarray
    trace: Trace


def from_reset(params, ref_period, duty, ratio, max_us, simulator=None):
    """guisca_ctrl closed around the model from reset.

    Reset is released 20 ns into the run and CTRL is written, once the logic's reset
    synchroniser has let go, with run, auto_relock and the ratio (1, 2 or 4). The run ends a
    little after lock or cal_fail, or max_us after the release. Returns a FromReset: the
    lock time in seconds from the release (None without lock), the band at lock or at the
    end, cal_fail at the end, and the arrays time, state and locked of every change of the
    logic's outputs.
    """
    stimulus = _reference(ref_period, duty) + _release(ratio) + ["wait_lock_or_fail", "wait_clk 4", "stop"]
    sim = simulator or default_simulator()
    trace = sim.run(params, stimulus, name="from_reset", max_time=RESET_RELEASE + max_us * 1e-6)
    locked_at = trace.mark("locked")
    lock_time = None if locked_at is None else locked_at - RESET_RELEASE
    if locked_at is not None:
        band = int(trace.band[trace.logic_at(locked_at)])
    else:
        band = int(trace.band[-1])
    return FromReset(lock_time=lock_time, band=band, cal_fail=int(trace.cal_fail[-1]), time=trace.logic_time,
                     state=trace.state, locked=trace.locked, trace=trace)


@dataclasses.dataclass
class RatioChange:
    clk_out: np.ndarray
    en_edge: float
    write_edge: float
    en_before: int
    en_after: int
    trace: Trace


def ratio_change(params, ref_period, from_ratio, to_ratio, write_phase, duty=0.5, after_us=1.0, simulator=None):
    """A CTRL write of a new ratio while locked.

    The loop locks from reset at from_ratio; the write is sampled on the clk_logic rising
    edge write_phase + 1 edges after the one that raised locked, and the run goes on for
    after_us. Returns a RatioChange: the clk_out rising edges (s), the time of the clk_logic
    edge that changed en (None if en did not change), the write's own edge and the en
    patterns before and after.
    """
    if write_phase < 0:
        raise ValueError("write_phase must be 0 or more")
    stimulus = _reference(ref_period, duty) + _release(from_ratio) + [
        "wait_locked", f"wait_clk {int(write_phase)}", f"write 0 {_ctrl(to_ratio)}", f"wait {after_us * 1e-6:.9e}",
        "stop"]
    sim = simulator or default_simulator()
    trace = sim.run(params, stimulus, name="ratio_change", clk_out=True,
                    max_time=RESET_RELEASE + 10e-6 + after_us * 1e-6)
    if trace.timeout is not None:
        raise SimulationError("ratio_change: no lock before the write")
    write_edge = trace.writes[-1][0]
    before = trace.logic_at(write_edge - 1e-12)
    en_before = int(trace.en[before])
    en_edge = None
    for index in range(before + 1, len(trace.logic_time)):
        if trace.en[index] != en_before:
            en_edge = float(trace.logic_time[index])
            break
    return RatioChange(clk_out=trace.clk_out, en_edge=en_edge, write_edge=write_edge, en_before=en_before,
                       en_after=int(trace.en[-1]), trace=trace)
