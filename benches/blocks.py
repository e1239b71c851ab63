import dataclasses
import math
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import decay  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PROJECT_LEVELS = ("circuits/delay_line.sp", "circuits/guisca_analog.sp")

PERIOD = 5e-9
DUTY = 0.5
EDGE = 70e-12
SOURCE_OHMS = 100
TAP_OHMS = 300
BANDS = 16
LINE_STEP = 25e-12

# line: one rising edge, a fall half a period later, and the measured second rising
# edge a period after the first, all from rest
LINE_FIRST_EDGE = 0.1e-9
LINE_MARGIN = 0.3e-9

# t8's first edge from rest trails t0 by more than the table's second-edge delay
LINE_REACH = 1.3
LINE_RETRIES = 2

# line lag: the line running at its lock point with vctrl floating on the loop capacitor, a
# pump-like charge just after a t0 edge, and the delay of every cycle after it
LAG_STEP = 10e-3
LAG_CHARGE_WIDTH = 0.5e-9
LAG_CHARGE_AFTER = 50e-12
LAG_FIRST_EDGE = 0.1e-9
# cycles from rest before the baseline, cycles of baseline, and cycles after the charge
LAG_START_CYCLES = 2
LAG_BASE_CYCLES = 4
LAG_CYCLES = 30
# vctrl is held only through this, which pulls back 0.1% of the step over the run
LAG_HOLD_OHMS = 100e6
LAG_SAMPLE = 0.05e-9
LAG_FAST_RANGE = (0.2e-9, 40e-9)
LAG_SLOW_LIMIT = 2e-6
LAG_GRID = 80
LAG_REFINE = 3
LAG_RESIDUAL = 0.05
# a slow part at the end of its grid with at most this share is too slow for the record to place,
# and one lag stands for the response
LAG_MINOR_SHARE = 0.1
# the fitted gain against the table's slope there, a check of the sensitivities
LAG_GAIN_TOLERANCE = 0.3

# pump settling: vctrl forced at the lock point, the pfd at zero phase error, a vctrl step a
# quarter period after reference edge PUMP_STEP_CYCLE, and the forcing source's charge over
# each cycle centred on its reference edge
PUMP_STEP = 10e-3
PUMP_FIRST_EDGE = 1.0e-9
PUMP_STEP_RAMP = 0.1e-9
PUMP_BEFORE = 10
PUMP_START_CYCLES = 2
PUMP_AFTER = 24
PUMP_STEP_CYCLE = PUMP_START_CYCLES + PUMP_BEFORE
# a record after the step that keeps within this of its mean (per volt of the step) has settled
# inside the step's own cycle
PUMP_FLAT = 2e-15

# bands measured at vfast; the others are sums of their bits' steps over band 0
VFAST_BANDS = (0, 1, 2, 4, 8, 15)

# vctrl points: vlo, vfast, vfast + 0.1 V and the kept band's own, with gaps of at most
# DENSE_STEP from LOCK_BELOW under its lock point upwards and SPARSE_STEP below that
VHI_ABOVE_FAST = 0.1
DENSE_STEP = 0.025
SPARSE_STEP = 0.15
LOCK_BELOW = 0.03
LOCATE_STEPS = 2
LOCATE_CLOSE = 0.005

# the converter counts as off while it adds less than this to the floor current
CONVERTER_OFF = 0.01
VLO_STEPS = 12

# loop capacitance: one pump-sized charge and the vctrl step a reference period later
CHARGE_WIDTH = 1e-9
CHARGE_START = 1e-9
CHARGE_EDGE = 10e-12
BIAS_OHMS = 10e6

# sampler window: bisection of the t8 skew on each side of t0
WINDOW_LIMIT = 300e-12
WINDOW_STEPS = 6
SAMPLER_START = 0.7e-9
SAMPLER_HIGH = 0.9e-9
# The decision on the first edges is registered on the second t0 edge. That edge only
# clocks the decision flops, so it comes 2 ns after the first rather than a period.
SAMPLER_SECOND = 2e-9
SAMPLER_READ = 1.2e-9

# pfd: hold falls, the first edge pair releases it, the second pair is compared
PFD_HOLD_FALL = 0.5e-9
PFD_FIRST = 1.0e-9
PFD_RELEASE_NODE = "xpfd.reset_n"

# the IP at x4, three reference edges
IP_FIRST = 0.5e-9
IP_EDGES = 3
IP_ENABLE_FALL = 0.2e-9
IP_REF_DELAY = 0.3e-9
IP_AFTER_T8 = 1.2e-9
IP_LOAD = "200f"


class BlockError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def band_levels(band, vdd):
    if not 0 <= band < BANDS:
        raise BlockError(f"band {band} out of range")
    return [vdd if band >> bit & 1 else 0.0 for bit in range(4)]


def pwl(edges, vdd, start_high=False, edge=EDGE):
    """PWL text of a clock that toggles at the given times (s), ramps of edge seconds."""
    level = vdd if start_high else 0.0
    points = [f"0 {level:g}"]
    for time in edges:
        if time <= 0:
            raise BlockError("a PWL edge must come after time 0")
        points.append(f"{time:.6e} {level:g}")
        level = 0.0 if level else vdd
        points.append(f"{time + edge:.6e} {level:g}")
    return "pwl(" + " ".join(points) + ")"


# measurements on waveforms

def second_edge(time, t0, t8, vdd, gap=False):
    """Delay from the second t0 rising edge to the t8 edge it causes, and optionally the
    high time of that t8 pulse less the t0 pulse's.

    No edge is lost in the line, so the k-th t8 edge belongs to the k-th t0 edge whatever
    the delay.
    """
    level = vdd / 2
    rise0 = measure.crossings(time, t0, level, "rise")
    rise8 = measure.crossings(time, t8, level, "rise")
    if len(rise0) < 2:
        raise BlockError(f"{len(rise0)} rising t0 edges, two needed")
    if len(rise8) < 2:
        raise BlockError(f"{len(rise8)} rising t8 edges, two needed")
    if len(rise8) > len(rise0) or np.any(rise8 <= rise0[:len(rise8)]):
        raise BlockError("t8 edges do not follow their t0 edges")
    delay = rise8[1] - rise0[1]
    if not gap:
        return delay, None
    fall0 = measure.crossings(time, t0, level, "fall")
    fall8 = measure.crossings(time, t8, level, "fall")
    if len(fall0) < 2 or len(fall8) < 2:
        raise BlockError("the second t0 or t8 pulse has no falling edge")
    if fall8[1] <= rise8[1] or fall0[1] <= rise0[1]:
        raise BlockError("a falling edge precedes its rising edge")
    return delay, (fall8[1] - rise8[1]) - (fall0[1] - rise0[1])


def superposed(measured):
    """Values for every band from those of band 0 and the one-bit bands: each set bit adds
    its own step over band 0."""
    for band in (0, 1, 2, 4, 8):
        if band not in measured:
            raise BlockError(f"band {band} is needed for the band sums")
    base = measured[0]
    result = []
    for band in range(BANDS):
        value = base + sum(measured[1 << bit] - base for bit in range(4) if band >> bit & 1)
        result.append(measured.get(band, value))
    return np.array(result, dtype=float)


def band_scale(column, vfast, reference, checks):
    """Factor by which a band's step over the kept band at vfast grows at each vctrl point.

    column maps every point to the kept band's delay, reference holds the kept and check
    bands' delays at vfast, and checks maps the lowest and highest points to the check
    band's delay there. The factor is 1 at vfast, measured at the checks, and linear in
    the kept band's delay in between, as it is for a line delay made of a fixed part and
    a part that scales with the band capacitance.
    """
    kept_fast, other_fast = reference
    step = other_fast - kept_fast
    if abs(step) < 1e-12:
        raise BlockError("the check band has the kept band's delay at vfast")
    measured = {point: (other - column[point]) / step for point, other in checks.items()}
    scale = {}
    for point, kept in column.items():
        if abs(point - vfast) < 1e-9:
            scale[point] = 1.0
            continue
        end = min(measured) if point < vfast else max(measured)
        if (end - vfast) * (point - vfast) <= 0:
            raise BlockError(f"no check beyond vctrl {point:.3f} V")
        span = column[end] - kept_fast
        if abs(span) < 1e-12:
            raise BlockError("the kept band's delay does not move with vctrl")
        scale[point] = 1 + (measured[end] - 1) * (kept - kept_fast) / span
    return scale


def fixed_part(kept, kept_fast, scale):
    """Fixed part of the line delay that a scale factor implies."""
    if abs(1 - scale) < 1e-9:
        raise BlockError("a scale of 1 implies no fixed part")
    return (kept - scale * kept_fast) / (1 - scale)


def sampler_decision(delay, period, duty, gap, window):
    """early, late and long of a level sampler on a line of this delay.

    t8 of cycle n is judged against t0 of cycle n + 1: t8 is sampled at t0 + W, and
    t0 at t8 + W.
    """
    error = delay - period
    high0 = duty * period
    high8 = high0 + gap

    def t8_high(at):
        return any(error - k * period <= at <= error - k * period + high8 for k in (0, 1))

    def t0_high(at):
        return any(k * period <= at <= k * period + high0 for k in (-1, 0, 1))

    t8_seen = t8_high(window)
    t0_seen = t0_high(error + window)
    early = not t0_seen
    late = t0_seen and not t8_seen
    long = delay > 8 / 7 * period
    return early, late, long


def search_band(delays, gaps, period, duty, window):
    """Largest band not late at vfast, halving the code as the logic does."""
    def late(band):
        _, is_late, is_long = sampler_decision(delays[band], period, duty, gaps[band], window)
        return is_late or is_long

    band = 0
    for bit in (3, 2, 1, 0):
        if not late(band | 1 << bit):
            band |= 1 << bit
    return band


def vctrl_points(vlo, vfast, lock=None, measured=()):
    """vctrl points from vlo to vfast + 0.1 V through vfast and the measured points, dense
    from just under the lock point (vfast when it is not known) upwards."""
    vlo, vfast = round(vlo, 6), round(vfast, 6)
    vhi = round(vfast + VHI_ABOVE_FAST, 6)
    if not vlo < vfast:
        raise BlockError(f"vfast {vfast:.3f} V lies below vlo {vlo:.3f} V")
    dense = max(vlo, round((vfast if lock is None else lock) - LOCK_BELOW, 6))
    anchors = sorted({vlo, vfast, vhi, dense} | {round(point, 6) for point in measured if vlo <= point <= vhi})
    points = [anchors[0]]
    for upper in anchors[1:]:
        lower = points[-1]
        step = DENSE_STEP if upper > dense + 1e-9 else SPARSE_STEP
        parts = max(1, math.ceil((upper - lower) / step - 1e-9))
        points += [round(lower + (upper - lower) * part / parts, 6) for part in range(1, parts + 1)]
    return points


def locate(column, target):
    """vctrl at which a band's delay reaches target, linear between its measured points
    (the highest such vctrl), or None when no point pair brackets it."""
    points = sorted(column)
    delays = [column[point] for point in points]
    try:
        return float(measure.interpolate_level(points[::-1], delays[::-1], target))
    except measure.MeasureError:
        return None


def cycle_delays(time, t0, t8, vdd, period):
    """Rising t0 edges of a line started at rest, and the delay to the t8 edge that each causes.

    No edge is lost in the line, so the k-th t8 edge belongs to the k-th t0 edge. The last t0
    edges may not have reached t8 when the record ends.
    """
    arrays = [np.asarray(values, dtype=float) for values in (time, t0, t8)]
    if any(values.ndim != 1 or values.shape != arrays[0].shape or len(values) < 2 for values in arrays):
        raise BlockError("time, t0 and t8 must be equal one-dimensional arrays")
    if not all(np.all(np.isfinite(values)) for values in arrays) or np.any(np.diff(arrays[0]) <= 0):
        raise BlockError("the line record is not finite or not in time order")
    rise0 = measure.crossings(arrays[0], arrays[1], vdd / 2, "rise")
    rise8 = measure.crossings(arrays[0], arrays[2], vdd / 2, "rise")
    count = len(rise8)
    if count < 2 or count > len(rise0) or count < len(rise0) - 2:
        raise BlockError(f"{len(rise0)} rising t0 edges but {count} rising t8 edges")
    delay = rise8 - rise0[:count]
    if np.any(delay <= 0) or np.any(delay > 2 * period):
        raise BlockError("t8 edges do not follow their t0 edges within two periods")
    return rise0[:count], delay


def lagged(time, values, taus):
    """values, linear between the samples of time, through a first-order lag of each tau from the
    first value on; one row a tau, on a grid of LAG_SAMPLE from time[0]. A step between grid
    points counts as a ramp across that interval."""
    grid = np.arange(time[0], time[-1], LAG_SAMPLE)
    inputs = np.interp(grid, time, values)
    taus = np.asarray(taus, dtype=float)[:, None]
    factor = np.exp(-LAG_SAMPLE / taus)[:, 0]
    ramp = taus[:, 0] * (1 - factor) / LAG_SAMPLE
    output = np.empty((len(taus), len(grid)))
    output[:, 0] = inputs[0]
    # exact for an input linear between grid points
    for index in range(1, len(grid)):
        slope = inputs[index] - inputs[index - 1]
        output[:, index] = (inputs[index] + (output[:, index - 1] - inputs[index - 1]) * factor
                            - slope * ramp)
    return grid, output


def lag_basis(time, vctrl, entries, taus):
    """Mean over each cycle's stage entries of vctrl through a first-order lag of each tau, less
    vctrl's first value; one row a tau, one column a cycle."""
    grid, output = lagged(time, vctrl, taus)
    flat = entries.ravel()
    return np.array([(np.interp(flat, grid, row) - vctrl[0]).reshape(entries.shape).mean(axis=1)
                     for row in output])


def lag_fit(time, vctrl, entries, change):
    """Two first-order lags in parallel between vctrl and the line delay.

    time and vctrl record the control voltage from a steady start, entries holds for each cycle
    the times at which its edge entered the line's stages, and change is that cycle's delay
    change from the start. Each stage sees vctrl through the fast lag with weight 1 - share and
    through the slow one with weight share, and the delay moves by gain times the mean of that
    bias over the stages, as in the model. The fit is exhaustive over fast and slow on a
    logarithmic grid that then narrows around the best pair, and linear in gain (1 - share) and
    gain share. A slow part that lands at the end of its grid with at most LAG_MINOR_SHARE of the
    gain is too slow for the record to place; one lag is then fitted alone and returned as both
    lags with a share of 0. Returns fast, slow, share and gain (s/V).
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    entries = np.asarray(entries, dtype=float)
    change = np.asarray(change, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or len(time) < 2:
        raise BlockError("time and vctrl must be equal one-dimensional arrays")
    if entries.ndim != 2 or change.ndim != 1 or len(entries) != len(change) or len(change) < 20:
        raise BlockError("a lag fit needs the stage entries and delay changes of at least 20 cycles")
    if not all(np.all(np.isfinite(values)) for values in (time, vctrl, entries, change)):
        raise BlockError("the lag record is not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(entries, axis=1) < 0):
        raise BlockError("the lag record is not in time order")
    # vctrl stood at its first value before the record
    if entries.max() > time[-1] - LAG_SAMPLE:
        raise BlockError("the stage entries run beyond the vctrl record")
    moved = vctrl[-1] - vctrl[0]
    if not abs(moved) > 0 or not np.max(np.abs(change)) > 0:
        raise BlockError("vctrl or the line delay does not move")

    def errors(fasts, slows):
        bases = lag_basis(time, vctrl, entries, np.concatenate([fasts, slows]))
        first, second = bases[:len(fasts)], bases[len(fasts):]
        # normal equations of the two amplitudes, for every pair at once
        aa = np.sum(first * first, axis=1)[:, None]
        bb = np.sum(second * second, axis=1)[None, :]
        ab = first @ second.T
        ay = (first @ change)[:, None]
        by = (second @ change)[None, :]
        det = aa * bb - ab * ab
        with np.errstate(divide="ignore", invalid="ignore"):
            amp_fast = (ay * bb - by * ab) / det
            amp_slow = (by * aa - ay * ab) / det
            error = (np.sum(change * change) - 2 * (amp_fast * ay + amp_slow * by) + amp_fast ** 2 * aa
                     + 2 * amp_fast * amp_slow * ab + amp_slow ** 2 * bb)
        # both parts move the same way and the slow lag is the longer, or the pair is not two lags
        valid = (amp_fast * amp_slow >= 0) & np.isfinite(error) & (slows[None, :] > fasts[:, None] * 1.01)
        error = np.where(valid, error, np.inf)
        index = np.unravel_index(int(np.argmin(error)), error.shape)
        return (error[index], fasts[index[0]], slows[index[1]], amp_fast[index], amp_slow[index])

    taus = np.geomspace(LAG_FAST_RANGE[0], LAG_SLOW_LIMIT, LAG_GRID)
    ratio = taus[1] / taus[0]
    best = errors(taus[taus <= LAG_FAST_RANGE[1]], taus)
    if not np.isfinite(best[0]):
        raise BlockError("no pair of lags in parallel fits the delay record")
    for _ in range(LAG_REFINE):
        _, fast, slow, _, _ = best
        trial = errors(np.geomspace(fast / ratio, fast * ratio, 9), np.geomspace(slow / ratio, slow * ratio, 9))
        if trial[0] < best[0]:
            best = trial
        ratio = np.sqrt(ratio)
    error, fast, slow, amp_fast, amp_slow = best
    gain = amp_fast + amp_slow
    if slow >= LAG_SLOW_LIMIT / 1.01 and abs(amp_slow) <= LAG_MINOR_SHARE * abs(gain):
        error, fast, gain = one_lag(time, vctrl, entries, change)
        slow, amp_slow = fast, 0.0
    final = abs(gain * moved)
    rms = np.sqrt(max(error, 0.0) / len(change))
    if not rms <= LAG_RESIDUAL * final:
        raise BlockError(f"two lags in parallel leave {rms / final * 100:.1f}% of the delay change unexplained")
    if fast <= LAG_FAST_RANGE[0] * 1.01 or fast >= LAG_FAST_RANGE[1] / 1.01 or slow >= LAG_SLOW_LIMIT / 1.01:
        raise BlockError(f"the fitted lags ({fast * 1e9:.3g} and {slow * 1e9:.3g} ns) lie at the ends of their grids")
    return float(fast), float(slow), float(amp_slow / gain), float(gain)


def one_lag(time, vctrl, entries, change):
    """Best single lag on the fast grid, narrowed as lag_fit's pair: error, lag and gain."""

    def errors(taus):
        bases = lag_basis(time, vctrl, entries, taus)
        aa = np.sum(bases * bases, axis=1)
        ay = bases @ change
        with np.errstate(divide="ignore", invalid="ignore"):
            gains = ay / aa
            error = np.sum(change * change) - gains * ay
        error = np.where(np.isfinite(error), error, np.inf)
        index = int(np.argmin(error))
        return error[index], taus[index], gains[index]

    taus = np.geomspace(LAG_FAST_RANGE[0], LAG_SLOW_LIMIT, LAG_GRID)
    ratio = taus[1] / taus[0]
    best = errors(taus[taus <= LAG_FAST_RANGE[1]])
    for _ in range(LAG_REFINE):
        trial = errors(np.geomspace(best[1] / ratio, best[1] * ratio, 9))
        if trial[0] < best[0]:
            best = trial
        ratio = np.sqrt(ratio)
    return best


def cycle_charges(time, current, edges, period):
    """Charge of current (C) over a period centred on each edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2 or edges.ndim != 1 or not len(edges):
        raise BlockError("time and current must be equal one-dimensional arrays, with at least one edge")
    if not all(np.all(np.isfinite(values)) for values in (time, current, edges)):
        raise BlockError("the current record is not finite")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(edges) <= 0):
        raise BlockError("the current record or the edges are not in time order")
    if edges[0] - period / 2 < time[0] or edges[-1] + period / 2 > time[-1]:
        raise BlockError("the cycles do not lie within the current record")
    charges = []
    for edge in edges:
        start, stop = edge - period / 2, edge + period / 2
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        values = np.interp(grid, time, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    return np.array(charges)


def pump_settling(charges, step, since, period):
    """Lag (s) and coupling (C/V) of the pump's charge a cycle after a vctrl step.

    charges holds one charge a cycle from the first cycle after the step's own, and since is the
    time from the step to that cycle's edge. The charge is fitted as its own final value plus an
    exponential, whose amplitude per volt of the step, taken back to the step through the fitted
    lag, is the coupling. A record that stays within PUMP_FLAT of its mean settled inside the
    step's own cycle, which gives a lag and a coupling of 0. Returns lag, coupling and the fit
    (None when flat).
    """
    for name, value in (("step", step), ("since", since), ("period", period)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise BlockError(f"{name} {value!r} is not a number")
    if step == 0 or since < 0 or period <= 0:
        raise BlockError("the step must be nonzero, since 0 or more and the period positive")
    if isinstance(charges, (str, bytes)):
        raise BlockError("the pump charges are text, not numbers")
    try:
        values = np.asarray(charges, dtype=float)
    except (TypeError, ValueError):
        raise BlockError("the pump charges are not numbers") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise BlockError("the pump charges are not a finite list")
    if len(values) < PUMP_AFTER:
        raise BlockError(f"{len(values)} pump cycles after the step, {PUMP_AFTER} needed")
    if np.max(np.abs(values - np.mean(values))) <= PUMP_FLAT * abs(step):
        return 0.0, 0.0, None
    try:
        fit = decay.settling(values, period)
    except decay.DecayError as error:
        raise BlockError(f"the pump's charge after the step is not one exponential: {error}") from None
    return fit.tau, fit.amplitude / step * math.exp(since / fit.tau), fit


@dataclasses.dataclass
class Parameters:
    vdd: float
    vfast: float
    vlo: float
    vctrl: list
    delay: np.ndarray
    measured: np.ndarray
    high_gap: np.ndarray
    gap_measured: np.ndarray
    kept_band: int
    check_band: int
    iup: np.ndarray
    idn: np.ndarray
    cloop: float
    overlap: float
    window: float
    ref_delay: float
    div_delay: float
    detector: float
    pulse: float
    combiner: float
    retime: float
    release: float
    line_lag: float = None
    line_slow_lag: float = None
    line_slow_share: float = None
    pump_lag: float = None
    pump_coupling: float = None

    def lines(self):
        kept, other = self.kept_band, self.check_band
        fast = self.vctrl.index(round(self.vfast, 6))
        at_fast = " ".join(str(band) for band in range(BANDS) if self.measured[band, fast])
        gaps = " ".join(str(band) for band in range(BANDS) if self.gap_measured[band])
        lines = [
            "# parameters from block simulations on transistors at this corner",
            f"# delay measured for band {kept} at every point, bands {at_fast} at vfast and band {other} at the"
            " first and last points",
            "# the other bands at vfast: band 0 plus the steps of their bits; elsewhere: band"
            f" {kept} plus the band's step over band {kept} at vfast, scaled as band {other}'s at the first and"
            f" last points and linearly in band {kept}'s delay between",
            f"# high_gap measured for bands {gaps}, the others from the steps of their bits",
            "# line_lag, line_slow_lag and line_slow_share: the stages see vctrl through two first-order lags in"
            f" parallel, fitted to the delay of every cycle of band {kept}'s line running at its lock point after a"
            f" {LAG_STEP * 1e3:g} mV charge into vctrl floating on the loop capacitor, driven by vctrl as recorded",
            "# pump_lag and pump_coupling: the pump adds pump_coupling (C/V) times vctrl less a copy of it through the"
            " first-order lag pump_lag to the charge of each transfer, fitted to the forcing source's charge a cycle"
            f" with the pfd at zero phase error after a {PUMP_STEP * 1e3:g} mV step of the forced vctrl at the lock"
            " point; 0 and 0 when the charge settles within the step's own cycle",
            f"vdd {self.vdd:.6g}",
            f"vfast {self.vfast:.6f}",
            f"points {len(self.vctrl)}",
        ]
        lines += [f"vctrl {index} {value:.6f}" for index, value in enumerate(self.vctrl)]
        for band in range(BANDS):
            lines += [f"delay {band} {index} {self.delay[band, index]:.6e}" for index in range(len(self.vctrl))]
        lines += [f"high_gap {band} {self.high_gap[band]:.6e}" for band in range(BANDS)]
        lines += [f"iup {index} {value:.6e}" for index, value in enumerate(self.iup)]
        lines += [f"idn {index} {value:.6e}" for index, value in enumerate(self.idn)]
        for name in ("cloop", "overlap", "window", "ref_delay", "div_delay", "detector", "pulse", "combiner",
                     "retime", "release"):
            lines.append(f"{name} {getattr(self, name):.6e}")
        if self.line_lag is not None:
            lines += [f"line_lag {self.line_lag:.6e}", f"line_slow_lag {self.line_slow_lag:.6e}",
                      f"line_slow_share {self.line_slow_share:.6f}"]
        if self.pump_lag is not None:
            lines += [f"pump_lag {self.pump_lag:.6e}", f"pump_coupling {self.pump_coupling:.6e}"]
        lines.append("end")
        return lines

    def write(self, path):
        self.check()
        pathlib.Path(path).write_text("\n".join(self.lines()) + "\n")

    def check(self):
        points = len(self.vctrl)
        if points < 6:
            raise BlockError(f"{points} vctrl points, at least 6 needed")
        if np.any(np.diff(self.vctrl) <= 0):
            raise BlockError("vctrl points are not strictly ascending")
        if self.vctrl[0] > self.vlo + 1e-6 or self.vctrl[-1] < round(self.vfast, 6) + VHI_ABOVE_FAST - 1e-9:
            raise BlockError("vctrl points do not span vlo to vfast + 0.1 V")
        shapes = {"delay": (BANDS, points), "high_gap": (BANDS,), "iup": (points,), "idn": (points,)}
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise BlockError(f"{name} is not a finite table of shape {shape}")
        if np.any(self.delay <= 0) or np.any(self.iup <= 0) or np.any(self.idn <= 0):
            raise BlockError("a delay or pump current is not positive")
        for name in ("cloop", "window", "pulse"):
            if not getattr(self, name) > 0:
                raise BlockError(f"{name} must be positive")
        for name in ("overlap", "ref_delay", "div_delay", "detector", "combiner", "retime", "release"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise BlockError(f"{name} {value!r} must be a delay of 0 or more")
        lags = (self.line_lag, self.line_slow_lag, self.line_slow_share)
        if any(value is not None for value in lags):
            if any(value is None or not math.isfinite(value) for value in lags):
                raise BlockError("line_lag, line_slow_lag and line_slow_share must all be set and finite")
            if not 0 < self.line_lag <= self.line_slow_lag or not 0 <= self.line_slow_share <= 1:
                raise BlockError("the line lags must be positive, the slow one not the shorter, and its share within"
                                 " 0 to 1")
        pump = (self.pump_lag, self.pump_coupling)
        if any(value is not None for value in pump):
            if any(value is None or not math.isfinite(value) for value in pump):
                raise BlockError("pump_lag and pump_coupling must both be set and finite")
            if self.pump_lag < 0 or (self.pump_lag == 0) != (self.pump_coupling == 0):
                raise BlockError("pump_lag must be 0 or more, and 0 exactly when pump_coupling is 0")

    def delay_at(self, band, vctrl):
        """Line delay at a vctrl, linear between points as the model takes it."""
        if not self.vctrl[0] <= vctrl <= self.vctrl[-1]:
            raise BlockError(f"vctrl {vctrl:.3f} V lies outside the table")
        return float(np.interp(vctrl, self.vctrl, self.delay[band]))

    def vctrl_for(self, band, delay):
        """vctrl at which the band's line has this delay (highest such point)."""
        return measure.interpolate_level(self.vctrl[::-1], self.delay[band][::-1], delay)


class Blocks:
    """Short block simulations in one libngspice session."""

    def __init__(self, folder, vdd, header, netlist, log=None):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.log = log if log is not None else []
        if not header or not netlist:
            raise BlockError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
        cells = pathlib.Path(netlist).read_text()
        (self.folder / "blocks_cells.spice").write_text(spice.unique_subckts(cells))
        self.cells = [header, str(self.folder / "blocks_cells.spice")]
        self.levels = []
        for path in PROJECT_LEVELS:
            if not (ROOT / path).exists():
                raise BlockError(f"missing {ROOT / path}")
            self.levels.append(str(ROOT / path))
        self.session = spice.Session(self.folder / "blocks.log")
        for command in ("set wr_singlescale", "set wr_vecnames"):
            self.session.command(command)
        self.loaded = None
        self.runs = 0
        self.fast_delays, self.fast_gaps = {}, {}
        self.columns, self.checks, self.lags, self.pumps, self.cloops = {}, {}, {}, {}, {}

    def close(self):
        self.session.close()

    # decks

    def load(self, name, body, levels=0):
        if self.loaded:
            self.session.command("destroy all")
            self.session.command("remcirc")
        lines = [f"guisca blocks {name}"] + [f".include {path}" for path in self.cells + self.levels[:levels]]
        lines += [f"vsupply vdd 0 {self.vdd}", body, ".options method=trap klu", ".end"]
        path = self.folder / f"blocks_{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        self.session.command(f"source {path}")
        self.loaded = name

    def transient(self, stop, probes, step=LINE_STEP):
        self.runs += 1
        self.session.command("destroy all")
        self.session.command(f"tran 10p {stop:.6e} 0 {step:.2e}")
        return self.session.vectors(self.folder / f"blocks_{self.loaded}.txt", probes)

    def operating_point(self, names):
        self.session.command("destroy all")
        self.session.command("op")
        return [self.session.value(name) for name in names]

    def alter(self, source, value):
        self.session.command(f"alter {source} dc = {value:.6g}")

    # vctrl node: vfast, vlo, pump currents and loop capacitance

    def vctrl_node(self, force, line=False, band=0):
        vdd = self.vdd
        levels = band_levels(band, vdd)
        body = "\n".join([
            "xbias vdd 0 nbias pbias bias",
            *force,
            "xlinebias vdd 0 vctrl vfast vbn vbp icp_n_line icp_p line_bias",
            "vsense icp_n_line icp_n 0",
            "xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump",
            "xfilter vdd 0 vctrl hold vfast b3 loop_filter",
            "vhold hold 0 0",
            "vup up_source 0 dc 0", f"vupb upb_source 0 dc {vdd}",
            "vdn dn_source 0 dc 0", f"vdnb dnb_source 0 dc {vdd}",
            "rup up_source up 2k", "rupb upb_source upb 2k", "rdn dn_source dn 2k", "rdnb dnb_source dnb 2k",
            "* the IP's wire loads",
            "cw_vctrl vctrl 0 5f", "cw_vbn vbn 0 10f", "cw_vbp vbp 0 10f",
        ])
        if line:
            # the line at rest loads vbn and vbp, which move with vctrl after a charge
            body += "\n" + "\n".join(["vin line_in 0 0"] + [f"vb{bit} b{bit} 0 {levels[bit]:g}" for bit in range(4)] + [
                "xline vdd 0 line_in t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3 delay_line"])
        else:
            body += "\n* the gates of the line's current sources\ncvbn vbn 0 100f\ncvbp vbp 0 100f"
            body += f"\nvb3 b3 0 {levels[3]:g}"
        return body

    def control_range(self):
        """vfast and vlo."""
        self.load("vctrl", self.vctrl_node(["vforce vctrl 0 dc 0"]))
        vfast, floor = self.operating_point(["vfast", "vsense#branch"])
        vfast = round(vfast, 6)
        if not 0.2 < vfast < self.vdd - 0.3:
            raise BlockError(f"vfast {vfast:.3f} V is outside any working range")

        # vlo: the highest vctrl at which the converter adds under 1% to the floor current
        low, high = 0.0, vfast
        self.alter("vforce", vfast)
        at_fast, = self.operating_point(["vsense#branch"])
        if not abs(at_fast - floor) > CONVERTER_OFF * abs(floor):
            raise BlockError("the converter is off at vfast")
        for _ in range(VLO_STEPS):
            middle = (low + high) / 2
            self.alter("vforce", middle)
            current, = self.operating_point(["vsense#branch"])
            if abs(current - floor) > CONVERTER_OFF * abs(floor):
                high = middle
            else:
                low = middle
        self.log.append(f"vfast {vfast:.4f} V, vlo {low:.4f} V (pump reference {floor * 1e6:.2f} uA at 0 V)")
        return vfast, round(low, 6)

    def pump_currents(self, points):
        """Up and down currents of the pump, static, at each vctrl point."""
        if self.loaded != "vctrl":
            self.load("vctrl", self.vctrl_node(["vforce vctrl 0 dc 0"]))
        currents = {}
        for name, states in (("iup", (self.vdd, 0, 0, self.vdd)), ("idn", (0, self.vdd, self.vdd, 0))):
            for source, level in zip(("vup", "vupb", "vdn", "vdnb"), states):
                self.alter(source, level)
            values = []
            for point in points:
                self.alter("vforce", point)
                current, = self.operating_point(["vforce#branch"])
                # up charges vctrl, so its current leaves the node through the forcing source
                values.append(current if name == "iup" else -current)
            values = np.array(values)
            if np.any(values <= 0):
                raise BlockError(f"{name} flows the wrong way at some vctrl point")
            currents[name] = values
        for source, level in zip(("vup", "vupb", "vdn", "vdnb"), (0, self.vdd, 0, self.vdd)):
            self.alter(source, level)
        return currents["iup"], currents["idn"]

    def loop_capacitance(self, vfast, current, band):
        """Charge of a 1 ns pulse of the pump current over the vctrl step one period later, with
        the band's loop capacitor units."""
        # vctrl is held only through a large resistor, which moves it by 0.02% of the step
        # over the run
        self.load("charge", self.vctrl_node([
            f"vforce vforce_node 0 dc {vfast:.6f}",
            f"rforce vforce_node vctrl {BIAS_OHMS:g}",
            f"icharge 0 vctrl pulse(0 {current:.6e} {CHARGE_START:.6e} {CHARGE_EDGE:.2e} {CHARGE_EDGE:.2e}"
            f" {CHARGE_WIDTH:.6e} 1)"], line=True, band=band), levels=1)
        probes = ["v(vctrl)"]
        data = self.transient(CHARGE_START + CHARGE_WIDTH + 2 * PERIOD, probes, step=50e-12)
        before = float(np.interp(CHARGE_START - 0.1e-9, data["time"], data["v(vctrl)"]))
        charge = current * (CHARGE_WIDTH + CHARGE_EDGE)
        steps = {}
        for periods in (1, 2):
            after = float(np.interp(CHARGE_START + periods * PERIOD, data["time"], data["v(vctrl)"]))
            if not after - before > 0:
                raise BlockError("vctrl did not rise with the charge")
            steps[periods] = charge / (after - before)
        self.log.append(f"loop capacitance in band {band} {steps[1] * 1e12:.3f} pF one period after the charge,"
                        f" {steps[2] * 1e12:.3f} pF two periods after")
        return steps[1]

    # pfd

    def pfd(self, vfast):
        vdd = self.vdd
        edges = [PFD_FIRST, PFD_FIRST + PERIOD / 2, PFD_FIRST + PERIOD, PFD_FIRST + 1.5 * PERIOD]
        body = "\n".join([
            "xbias vdd 0 nbias pbias bias",
            f"vforce vctrl 0 dc {vfast:.6f}",
            "xlinebias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias",
            "cvbn vbn 0 100f", "cvbp vbp 0 100f",
            "xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump",
            "xpfd vdd 0 ref fb hold up upb dn dnb pfd",
            f"vref ref_source 0 {pwl(edges, vdd)}", f"rref ref_source ref {TAP_OHMS}",
            f"vfb fb_source 0 {pwl(edges, vdd)}", f"rfb fb_source fb {TAP_OHMS}",
            f"vhold hold_source 0 {pwl([PFD_HOLD_FALL], vdd, start_high=True, edge=0.2e-9)}",
            "rhold hold_source hold 1k",
            "* the IP's wire loads",
            "cw_up up 0 3f", "cw_upb upb 0 3f", "cw_dn dn 0 3f", "cw_dnb dnb 0 3f",
        ])
        self.load("pfd", body)
        probes = ["v(ref)", "v(up)", "v(dn)", f"v({PFD_RELEASE_NODE})"]
        data = self.transient(PFD_FIRST + 1.5 * PERIOD, probes)
        return pfd_figures(data, vdd, PFD_FIRST + PERIOD / 2)

    # sampler window

    def window(self):
        vdd = self.vdd
        second = SAMPLER_START + SAMPLER_SECOND
        body = "\n".join([
            ".param skew=0",
            f"vt0 t0_source 0 {pwl([SAMPLER_START, SAMPLER_START + SAMPLER_HIGH, second], vdd)}",
            f"vt8 t8_source 0 pulse(0 {vdd} {{{SAMPLER_START}+skew}} {EDGE} {EDGE} {SAMPLER_HIGH - EDGE} 1)",
            f"rt0 t0_source t0 {TAP_OHMS}", f"rt8 t8_source t8 {TAP_OHMS}",
            f"rt2 t2 0 {TAP_OHMS}", f"rt5 t5 0 {TAP_OHMS}", f"rt7 t7 0 {TAP_OHMS}",
            "vdiv div 0 0",
            "xdut vdd 0 t0 t2 t5 t7 t8 div early late long phase_sampler",
            "cearly early 0 5f", "clate late 0 5f", "clong long 0 5f",
        ])
        self.load("sampler", body)
        read = second + SAMPLER_READ

        def decision(skew, probe):
            self.session.command(f"alterparam skew = {skew:.6e}")
            self.session.command("reset")
            data = self.transient(read + 0.05e-9, ["v(early)", "v(late)"])
            return float(np.interp(read, data["time"], data[probe])) > vdd / 2

        sides = {}
        for side, probe, sign in (("early", "v(early)", -1), ("late", "v(late)", 1)):
            inside, outside = 0.0, WINDOW_LIMIT
            for _ in range(WINDOW_STEPS):
                middle = (inside + outside) / 2
                if decision(sign * middle, probe):
                    outside = middle
                else:
                    inside = middle
            if outside >= WINDOW_LIMIT or inside <= 0.0:
                raise BlockError(f"the {side} decision does not flip between 0 and {WINDOW_LIMIT * 1e12:.0f} ps")
            sides[side] = (inside + outside) / 2
        self.log.append(f"sampler window: early beyond {sides['early'] * 1e12:.1f} ps, late beyond"
                        f" {sides['late'] * 1e12:.1f} ps")
        return sides

    # delay line

    def line_deck(self, vfast):
        """The line and its bias at vfast, the reference giving one rising edge, a fall and a
        second rising edge."""
        vdd = self.vdd
        first = LINE_FIRST_EDGE
        edges = [first, first + DUTY * PERIOD, first + PERIOD, first + (1 + DUTY) * PERIOD]
        lines = [
            f"vref ref_source 0 {pwl(edges, vdd)}",
            f"rsource ref_source ref_in {SOURCE_OHMS}",
            "xref vdd 0 ref_in ref_line ref_div ref_buffer",
            "xdiv vdd 0 ref_div clk_logic tspc_div2",
            "cw_clk_logic clk_logic 0 20f",
            "xlinebias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias",
            "* stand-ins for the pump's reference diodes",
            "xpump_p icp_p icp_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xpump_n icp_n icp_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"vforce vctrl 0 dc {vfast:.6f}",
        ]
        lines += [f"vb{bit} b{bit} 0 dc 0" for bit in range(4)]
        return "\n".join(lines + self.line_loads())

    @staticmethod
    def line_loads():
        """The line from ref_line, with t0 and t8 loaded as in the IP."""
        lines = ["xline vdd 0 ref_line t0 t1 t2 t3 t4 t5 t6 t7 t8 vbn vbp b0 b1 b2 b3 delay_line",
                 "* t0 and t8 loaded as in the IP: a detector, two clock buffers, the pfd's input pair and the wire"]
        for tap, enable, wire in ((0, "0", "1f"), (8, "vdd", "4f")):
            lines += [f"xdet{tap} vdd 0 t{tap} {enable} p{tap} transition_detector",
                      f"cw_p{tap} p{tap} 0 {wire}",
                      f"xbuf{tap}a t{tap} 0 0 vdd vdd buf{tap}a sky130_fd_sc_hd__clkbuf_1",
                      f"xbuf{tap}b t{tap} 0 0 vdd vdd buf{tap}b sky130_fd_sc_hd__clkbuf_1",
                      f"xpair{tap}_in_p pair{tap}_n t{tap} vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87"
                      " pd=6.58 ps=6.58",
                      f"xpair{tap}_in_n pair{tap}_n t{tap} 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435"
                      " pd=3.58 ps=3.58",
                      f"xpair{tap}_ck_p pair{tap} pair{tap}_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16"
                      " as=1.16 pd=8.58 ps=8.58",
                      f"xpair{tap}_ck_n pair{tap} pair{tap}_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58"
                      " pd=4.58 ps=4.58",
                      f"cw_pair{tap} pair{tap} 0 2f",
                      f"cw_buf{tap}a buf{tap}a 0 2f", f"cw_buf{tap}b buf{tap}b 0 2f",
                      f"cw_t{tap} t{tap} 0 8f"]
        return lines

    def line_sample(self, band, vctrl, estimate, gap=False):
        """Second edge from rest at one band and vctrl; estimate sets the run's length."""
        for bit, level in enumerate(band_levels(band, self.vdd)):
            self.alter(f"vb{bit}", level)
        self.alter("vforce", vctrl)
        last = LINE_FIRST_EDGE + (1 + DUTY if gap else 1) * PERIOD
        stop = last + LINE_REACH * estimate + LINE_MARGIN
        for attempt in range(LINE_RETRIES + 1):
            data = self.transient(stop, ["v(t0)", "v(t8)"])
            try:
                delay, high_gap = second_edge(data["time"], data["v(t0)"], data["v(t8)"], self.vdd, gap)
                return delay, high_gap
            except BlockError as error:
                if attempt == LINE_RETRIES:
                    raise BlockError(f"band {band} at vctrl {vctrl:.3f} V: {error}") from None
                self.log.append(f"band {band} at vctrl {vctrl:.3f} V: no second edge by {stop * 1e9:.1f} ns,"
                                " run again longer")
                stop += PERIOD

    def line_at_fast(self, vfast):
        delays, gaps = {}, {}
        estimate = 1.2 * PERIOD
        for band in VFAST_BANDS:
            if delays:
                estimate = delays[0] * (1 + 0.06 * band)
            delays[band], gaps[band] = self.line_sample(band, vfast, estimate, gap=True)
        return delays, gaps

    def running_deck(self, band, vctrl, charge, start):
        """The line running at vctrl from ref_buffer, vctrl floating on the loop filter beside the
        pump with its switches off, and a charge into vctrl over LAG_CHARGE_WIDTH from start."""
        vdd = self.vdd
        current = charge / LAG_CHARGE_WIDTH
        lines = [
            f"vref ref_source 0 pulse(0 {vdd} {LAG_FIRST_EDGE:.6e} {EDGE:.2e} {EDGE:.2e} {DUTY * PERIOD - EDGE:.6e}"
            f" {PERIOD:.6e})",
            f"rsource ref_source ref_in {SOURCE_OHMS}",
            "xref vdd 0 ref_in ref_line ref_div ref_buffer",
            "xdiv vdd 0 ref_div clk_logic tspc_div2",
            "cw_clk_logic clk_logic 0 20f",
            "xbias vdd 0 nbias pbias bias",
            "xlinebias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias",
            "xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump",
            "xfilter vdd 0 vctrl hold vfast b3 loop_filter",
            "vhold hold 0 0",
            "vup up_source 0 dc 0", f"vupb upb_source 0 dc {vdd}",
            "vdn dn_source 0 dc 0", f"vdnb dnb_source 0 dc {vdd}",
            "rup up_source up 2k", "rupb upb_source upb 2k", "rdn dn_source dn 2k", "rdnb dnb_source dnb 2k",
            f"vforce vforce_node 0 dc {vctrl:.6f}",
            f"rforce vforce_node vctrl {LAG_HOLD_OHMS:g}",
            f"icharge 0 vctrl pulse(0 {current:.6e} {start:.6e} {CHARGE_EDGE:.2e} {CHARGE_EDGE:.2e}"
            f" {LAG_CHARGE_WIDTH - CHARGE_EDGE:.6e} 1)",
            "* the IP's wire loads",
            "cw_vctrl vctrl 0 5f", "cw_vbn vbn 0 10f", "cw_vbp vbp 0 10f",
        ]
        lines += [f"vb{bit} b{bit} 0 dc {level}" for bit, level in enumerate(band_levels(band, vdd))]
        return "\n".join(lines + self.line_loads())

    def line_lag(self, band, vctrl, gain, cloop, ref_delay):
        """Lags of the bias that band's line sees behind vctrl, running at vctrl; gain (s/V) is the
        table's slope there, cloop sizes the charge and ref_delay places it after a t0 edge."""
        flight = LAG_START_CYCLES + LAG_BASE_CYCLES
        start = LAG_FIRST_EDGE + EDGE / 2 + ref_delay + flight * PERIOD + LAG_CHARGE_AFTER
        self.load("lag", self.running_deck(band, vctrl, LAG_STEP * cloop, start), levels=1)
        # the last cycle's t8 edge arrives within a line 20% longer than a period
        stop = start + (LAG_CYCLES + 1.2) * PERIOD
        used = cpu_seconds()
        data = self.transient(stop, ["v(t0)", "v(t8)", "v(vctrl)"])
        used = cpu_seconds() - used
        time = data["time"]
        edges, delays = cycle_delays(time, data["v(t0)"], data["v(t8)"], self.vdd, PERIOD)
        if len(edges) <= flight + LAG_CYCLES:
            raise BlockError(f"{len(edges)} line cycles recorded, {flight + LAG_CYCLES + 1} needed")
        if not 0 < start - edges[flight] < PERIOD / 4:
            raise BlockError(f"the charge starts {(start - edges[flight]) * 1e12:.0f} ps after its t0 edge")

        base = float(np.mean(delays[LAG_START_CYCLES:flight]))
        cycles = slice(flight, flight + LAG_CYCLES + 1)
        change = delays[cycles] - base
        entries = edges[cycles, None] + delays[cycles, None] * np.arange(8)[None, :] / 8
        kept = time >= start
        fast, slow, share, fitted = lag_fit(time[kept], data["v(vctrl)"][kept], entries, change)
        moved = float(data["v(vctrl)"][-1] - np.interp(start, time, data["v(vctrl)"]))
        self.log.append(f"line lag of band {band} running at vctrl {vctrl:.3f} V: a {moved * 1e3:.2f} mV charge"
                        f" moves the delay {change[-1] * 1e12:.1f} ps over {LAG_CYCLES} cycles; {fast * 1e9:.2f} ns,"
                        f" {share * 100:.1f}% at {slow * 1e9:.1f} ns; gain {fitted * 1e9:.3f} ps/mV against"
                        f" {gain * 1e9:.3f} ps/mV from the table; {used / 60:.2f} CPU minutes")
        if not abs(fitted - gain) <= LAG_GAIN_TOLERANCE * abs(gain):
            raise BlockError(f"the running line's gain is {fitted * 1e9:.3f} ps/mV, the table's {gain * 1e9:.3f} ps/mV")
        return fast, slow, share

    def pump_settling(self, vctrl):
        """Lag and coupling of the pump's charge a cycle after a vctrl step at vctrl."""
        vdd = self.vdd
        last = PUMP_STEP_CYCLE + PUMP_AFTER
        edges = PUMP_FIRST_EDGE + EDGE / 2 + np.arange(PUMP_START_CYCLES, last + 1) * PERIOD
        step_time = edges[PUMP_BEFORE] + PERIOD / 4
        clock = f"pulse(0 {vdd} {PUMP_FIRST_EDGE:.6e} {EDGE:.2e} {EDGE:.2e} {DUTY * PERIOD - EDGE:.6e} {PERIOD:.6e})"
        body = "\n".join([
            "xbias vdd 0 nbias pbias bias",
            f"vforce vctrl 0 pwl(0 {vctrl:.6f} {step_time:.6e} {vctrl:.6f} {step_time + PUMP_STEP_RAMP:.6e}"
            f" {vctrl + PUMP_STEP:.6f})",
            "xlinebias vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias",
            "cvbn vbn 0 100f", "cvbp vbp 0 100f",
            "xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump",
            "xpfd vdd 0 ref fb hold up upb dn dnb pfd",
            "xfilter vdd 0 vctrl filter_hold vfast 0 loop_filter",
            "vfilter_hold filter_hold 0 0",
            f"vref ref_source 0 {clock}", f"rref ref_source ref {TAP_OHMS}",
            f"vfb fb_source 0 {clock}", f"rfb fb_source fb {TAP_OHMS}",
            f"vhold hold_source 0 {pwl([PFD_HOLD_FALL], vdd, start_high=True, edge=0.2e-9)}",
            "rhold hold_source hold 1k",
            "* the IP's wire loads",
            "cw_up up 0 3f", "cw_upb upb 0 3f", "cw_dn dn 0 3f", "cw_dnb dnb 0 3f",
            "cw_vctrl vctrl 0 5f", "cw_vbn vbn 0 10f", "cw_vbp vbp 0 10f",
        ])
        self.load("settle", body)
        used = cpu_seconds()
        data = self.transient(edges[-1] + PERIOD, ["vforce#branch"])
        used = cpu_seconds() - used
        # the forcing source takes what the pump puts into vctrl
        charges = cycle_charges(data["time"], data["vforce#branch"], edges, PERIOD)
        before, after = charges[:PUMP_BEFORE], charges[PUMP_BEFORE + 1:]
        self.log.append(f"pump at vctrl {vctrl:.3f} V ({used / 60:.2f} CPU minutes): {np.mean(before) * 1e15:.4f} fC"
                        f" a cycle before a {PUMP_STEP * 1e3:g} mV step, then (fC) "
                        + " ".join(f"{value * 1e15:.3f}" for value in after))
        lag, coupling, fit = pump_settling(after, PUMP_STEP, float(edges[PUMP_BEFORE + 1] - step_time), PERIOD)
        if fit is None:
            self.log.append("the pump's charge settled within the step's own cycle")
        else:
            self.log.append(f"pump settling: {fit.tau * 1e9:.2f} ns to {fit.final * 1e15:.4f} fC a cycle,"
                            f" {fit.residual * 100:.1f}% residual, coupling {coupling * 1e12:.4f} pC/V")
        return lag, coupling

    # the IP at x4

    def ip(self, vfast, band, line_delay):
        """One run of the IP from x1 to x4.

        The enables of taps 1 to 3 and 5 to 7 start high, fall before the first wave's t6
        edge and rise again before the second's, so each of those flops changes on the
        second wave whatever state the operating point left it in. The third wave runs with
        every tap enabled.
        """
        vdd = self.vdd
        edges = []
        for cycle in range(IP_EDGES):
            start = IP_FIRST + cycle * PERIOD
            edges += [start, start + DUTY * PERIOD]
        edges = edges[:-1]
        first_t6 = IP_FIRST + IP_REF_DELAY + 0.75 * line_delay
        enable = [IP_ENABLE_FALL, first_t6 + PERIOD / 2]
        if not enable[0] < IP_FIRST < first_t6 < enable[1] - 1e-9:
            raise BlockError("the enable changes do not fit between the t6 edges")
        last_wave = IP_FIRST + (IP_EDGES - 1) * PERIOD
        stop = last_wave + IP_REF_DELAY + line_delay + IP_AFTER_T8
        lines = [
            "xdut vdd 0 ref_in clk_out clk_logic b0 b1 b2 b3 en1 en2 en3 en4 en5 en6 en7 en8 hold early late long"
            " guisca_analog",
            f"cload clk_out 0 {IP_LOAD}",
            f"vref ref_source 0 {pwl(edges, vdd)}", f"rsource ref_source ref_in {SOURCE_OHMS}",
            "vhold hold 0 0",
            f"vforce xdut.vctrl 0 dc {vfast:.6f}",
        ]
        lines += [f"vb{bit} b{bit} 0 dc {level}" for bit, level in enumerate(band_levels(band, vdd))]
        for tap in range(1, 9):
            if tap in (4, 8):
                lines.append(f"ven{tap} en{tap} 0 dc {vdd}")
            else:
                lines.append(f"ven{tap} en{tap} 0 {pwl(enable, vdd, start_high=True, edge=50e-12)}")
        self.load("ip", "\n".join(lines), levels=2)
        probes = (["v(ref_in)", "v(clk_logic)", "v(clk_out)", "v(xdut.en_tap1)", "v(xdut.en_tap5)"]
                  + [f"v(xdut.t{tap})" for tap in range(9)] + [f"v(xdut.p{tap})" for tap in range(1, 9)])
        data = self.transient(stop, probes)
        figures, notes = ip_figures(data, vdd, wave=IP_EDGES - 1)
        self.log.extend(notes)
        return figures

    # everything

    def measure(self, band=None):
        """Every parameter, the given band (or the one the search is expected to keep)
        measured at every vctrl point."""
        vfast, vlo = self.control_range()
        up_fast, down_fast = self.pump_currents([vfast])
        self.log.append(f"pump at vfast: up {up_fast[0] * 1e6:.3f} uA, down {down_fast[0] * 1e6:.3f} uA")
        self.pump_fast = float(up_fast[0])
        overlap, release = self.pfd(vfast)
        self.log.append(f"pfd: overlap {overlap * 1e12:.1f} ps, release {release * 1e12:.1f} ps after ref")
        sides = self.window()
        window = (sides["early"] + sides["late"]) / 2

        self.load("line", self.line_deck(vfast), levels=1)
        self.fast_delays, self.fast_gaps = self.line_at_fast(vfast)
        delays_fast = superposed(self.fast_delays)
        gaps_fast = superposed(self.fast_gaps)
        self.log.append("line at vfast (ns): " + " ".join(f"{delay * 1e9:.3f}" for delay in delays_fast))
        self.log.append("high gap at vfast (ps): " + " ".join(f"{gap * 1e12:.1f}" for gap in gaps_fast))
        check = VFAST_BANDS[-1]
        sums = superposed({key: value for key, value in self.fast_delays.items() if key != check})
        self.log.append(f"band {check} at vfast: {self.fast_delays[check] * 1e9:.4f} ns measured,"
                        f" {sums[check] * 1e9:.4f} ns from the bit steps")

        predicted = search_band(delays_fast, gaps_fast, PERIOD, DUTY, window)
        self.log.append(f"the search at vfast is expected to keep band {predicted}")
        # the x4 run needs a line near one period, or taps of successive waves collide
        ip = self.ip(vfast, predicted, float(delays_fast[predicted]))
        base = Parameters(vdd=self.vdd, vfast=vfast, vlo=vlo, vctrl=None, delay=None, measured=None,
                          high_gap=None, gap_measured=None, kept_band=None, check_band=None, iup=None, idn=None,
                          cloop=None, overlap=overlap, window=window, release=release, **ip)
        return self.keep(base, predicted if band is None else band)

    def keep(self, parameters, band):
        """The parameters with the vctrl points, pump currents and delay table rebuilt
        around band, which is measured at every point."""
        vfast, vlo = parameters.vfast, parameters.vlo
        if self.loaded != "line":
            self.load("line", self.line_deck(vfast), levels=1)
        if band not in self.fast_delays:
            estimate = superposed(self.fast_delays)[band]
            self.fast_delays[band], self.fast_gaps[band] = self.line_sample(band, vfast, estimate, gap=True)
        delays_fast = superposed(self.fast_delays)
        gaps_fast = superposed(self.fast_gaps)
        at_fast = self.fast_delays[band]
        column = self.columns.setdefault(band, {vfast: at_fast})

        # the ends, then secant steps towards the lock point
        vhi = round(vfast + VHI_ABOVE_FAST, 6)
        for point in (vhi, vlo):
            if point not in column:
                column[point], _ = self.line_sample(band, point, self.estimate(column, point))
        lock = locate(column, PERIOD)
        for _ in range(LOCATE_STEPS):
            if lock is None or min(abs(lock - point) for point in column) < LOCATE_CLOSE:
                break
            point = round(lock, 3)
            column[point], _ = self.line_sample(band, point, self.estimate(column, point))
            lock = locate(column, PERIOD)
        points = vctrl_points(vlo, vfast, lock, column)
        for point in points:
            if point not in column:
                column[point], _ = self.line_sample(band, point, self.estimate(column, point))
        if lock is None:
            self.log.append(f"band {band} is nowhere one period long between vlo and vfast + 0.1 V")

        other = 0 if band >= 8 else 15
        checks = {}
        for point in (vlo, vhi):
            if (other, point) not in self.checks:
                estimate = delays_fast[other] * max(1.0, 1 + 2.0 * (vfast - point))
                self.checks[other, point], _ = self.line_sample(other, point, estimate)
            checks[point] = self.checks[other, point]
        scale = band_scale({point: column[point] for point in points}, vfast, (at_fast, delays_fast[other]), checks)

        delay = np.zeros((BANDS, len(points)))
        measured = np.zeros((BANDS, len(points)), dtype=bool)
        fast = points.index(vfast)
        for index, point in enumerate(points):
            for each in range(BANDS):
                if index == fast:
                    delay[each, index] = delays_fast[each]
                    measured[each, index] = each in self.fast_delays
                else:
                    delay[each, index] = column[point] + scale[point] * (delays_fast[each] - at_fast)
            delay[band, index] = column[point]
            measured[band, index] = True
        for point in checks:
            measured[other, points.index(point)] = True
        fixed = [fixed_part(column[point], at_fast, scale[point]) for point in checks]
        self.log.append(f"band {band} at {len(points)} points (V: ns): "
                        + " ".join(f"{point:.3f}: {column[point] * 1e9:.3f}" for point in points))
        self.log.append(f"band {other} at {vlo:.3f} and {vhi:.3f} V: "
                        + " ".join(f"{value * 1e9:.3f}" for value in checks.values())
                        + " ns; steps between bands scale by "
                        + " and ".join(f"{scale[point]:.3f}" for point in checks)
                        + " there (a fixed part of " + " and ".join(f"{value * 1e9:.2f}" for value in fixed)
                        + " ns)")

        # band bit 3 switches a loop capacitor unit
        if band >> 3 not in self.cloops:
            self.cloops[band >> 3] = self.loop_capacitance(vfast, self.pump_fast, band)
        cloop = self.cloops[band >> 3]

        at = vfast if lock is None else round(lock, 3)
        if (band, at) not in self.lags:
            index = int(np.clip(np.searchsorted(points, at, side="right") - 1, 0, len(points) - 2))
            below, above = points[index], points[index + 1]
            gain = (column[above] - column[below]) / (above - below)
            self.lags[band, at] = self.line_lag(band, at, gain, cloop, parameters.ref_delay)
        line_lag, line_slow_lag, line_slow_share = self.lags[band, at]
        if at not in self.pumps:
            self.pumps[at] = self.pump_settling(at)
        pump_lag, pump_coupling = self.pumps[at]

        iup, idn = self.pump_currents(points)
        mismatch = np.max(np.abs(iup - idn) / (iup + idn) * 2)
        self.log.append(f"pump: up {iup[0] * 1e6:.2f} to {iup[-1] * 1e6:.2f} uA over the points, worst mismatch"
                        f" {mismatch * 100:.3f}%")
        gap_measured = np.array([each in self.fast_gaps for each in range(BANDS)])
        return dataclasses.replace(parameters, vctrl=points, delay=delay, measured=measured, high_gap=gaps_fast,
                                   gap_measured=gap_measured, kept_band=band, check_band=other, iup=iup, idn=idn,
                                   cloop=cloop,
                                   line_lag=line_lag, line_slow_lag=line_slow_lag, line_slow_share=line_slow_share,
                                   pump_lag=pump_lag, pump_coupling=pump_coupling)

    @staticmethod
    def estimate(column, point):
        """Run length for a line sample: the nearest measured delay, longer towards vlo."""
        nearest = min(column, key=lambda measured: abs(measured - point))
        return column[nearest] * max(1.0, 1 + 2.5 * (nearest - point))


# figures of the pfd and IP runs

def edge_after(edges, time, before=None):
    later = edges[edges > time]
    if before is not None:
        later = later[later < before]
    if not len(later):
        return None
    return float(later[0])


def pfd_figures(data, vdd, after):
    """Overlap of up and dn at zero phase error after time after, and the release delay."""
    level = vdd / 2
    time = data["time"]
    edges = {name: {kind: measure.crossings(time, data[name], level, kind) for kind in ("rise", "fall")}
             for name in data if name != "time"}
    up_on = edge_after(edges["v(up)"]["rise"], after)
    dn_on = edge_after(edges["v(dn)"]["rise"], after)
    if up_on is None or dn_on is None:
        raise BlockError("up or dn never rose at zero phase error")
    up_off = edge_after(edges["v(up)"]["fall"], up_on)
    dn_off = edge_after(edges["v(dn)"]["fall"], dn_on)
    if up_off is None or dn_off is None:
        raise BlockError("up or dn was not reset")
    overlap = min(up_off, dn_off) - max(up_on, dn_on)
    if overlap <= 0:
        raise BlockError(f"up and dn do not overlap ({overlap * 1e12:.0f} ps): the pfd has a dead zone")

    release_names = [name for name in data if name.endswith(f"{PFD_RELEASE_NODE})")]
    ref_edge = edge_after(edges["v(ref)"]["rise"], 0.0)
    if not release_names or ref_edge is None:
        raise BlockError("no reference edge or pfd release node")
    release_edge = edge_after(edges[release_names[0]]["rise"], ref_edge)
    if release_edge is None or release_edge > after:
        raise BlockError("the pfd was not released by the first reference edge")
    return overlap, release_edge - ref_edge


def ip_figures(data, vdd, wave):
    """Delays of the IP run; wave is the index of the reference edge whose wave has every
    tap enabled."""
    level = vdd / 2
    time = data["time"]

    def rises(name):
        return measure.crossings(time, data[name], level, "rise")

    def falls(name):
        return measure.crossings(time, data[name], level, "fall")

    notes = []
    ref = rises("v(ref_in)")
    t0 = rises("v(xdut.t0)")
    if len(ref) <= wave or len(t0) <= wave or np.any(t0[:wave + 1] <= ref[:wave + 1]):
        raise BlockError("the reference edges did not all reach t0")
    ref_delay = t0[1] - ref[1]

    # the logic clocks on the rising edge of clk_logic; the first edge from rest is skipped
    clock = rises("v(clk_logic)")
    div_delay = None
    for edge in ref[1:]:
        found = edge_after(clock, edge, edge + PERIOD / 2)
        if found is not None:
            div_delay = found - edge
            break
    if div_delay is None:
        raise BlockError("no rising clk_logic edge after the second or third reference edge")

    # the last rise of each enable is the one forced by the stimulus, and it must come
    # before its own tap's edge in the last wave
    retimed = []
    for enabled, clock in ((1, 6), (5, 2)):
        changes = rises(f"v(xdut.en_tap{enabled})")
        if not len(changes):
            raise BlockError(f"en_tap{enabled} never rose")
        clocks = rises(f"v(xdut.t{clock})")
        earlier = clocks[clocks < changes[-1]]
        if not len(earlier) or changes[-1] - earlier[-1] > PERIOD / 4:
            raise BlockError(f"en_tap{enabled} did not rise within a quarter period of a t{clock} edge")
        own = rises(f"v(xdut.t{enabled})")
        if len(own) <= wave or changes[-1] > own[wave]:
            raise BlockError(f"en_tap{enabled} rose after its tap's edge in the last wave")
        retimed.append(changes[-1] - earlier[-1])
    notes.append(f"retime: t6 to en1 {retimed[0] * 1e12:.1f} ps, t2 to en5 {retimed[1] * 1e12:.1f} ps")

    # every wave reaches every tap, so the k-th edge of a tap belongs to the k-th wave even
    # when the line is longer than a period
    detector, width, starts = [], [], []
    for tap in range(1, 9):
        edges = rises(f"v(xdut.t{tap})")
        if len(edges) <= wave:
            raise BlockError(f"the last wave did not reach t{tap}")
        edge = edges[wave]
        start = edge_after(falls(f"v(xdut.p{tap})"), edge, edge + PERIOD / 4)
        if start is None:
            raise BlockError(f"tap {tap} gave no detector pulse")
        end = edge_after(rises(f"v(xdut.p{tap})"), start)
        if end is None:
            raise BlockError(f"the detector pulse of tap {tap} did not end")
        detector.append(start - edge)
        width.append(end - start)
        starts.append(start)

    # the TPL toggles once a pulse, so pulses and clk_out edges pair in order; the last
    # pulses may not have reached clk_out when the run ends
    pulses = np.sort(np.concatenate([falls(f"v(xdut.p{tap})") for tap in range(1, 9)]))
    toggles = np.sort(np.concatenate([rises("v(clk_out)"), falls("v(clk_out)")]))
    if len(toggles) > len(pulses) or len(toggles) < len(pulses) - 2:
        raise BlockError(f"{len(pulses)} detector pulses but {len(toggles)} clk_out edges")
    paired = toggles - pulses[:len(toggles)]
    if np.any(paired <= 0) or np.any(paired > PERIOD / 4):
        raise BlockError("clk_out edges do not follow the detector pulses")
    combiner = []
    for start in starts:
        index = int(np.searchsorted(pulses, start))
        if index < len(paired):
            combiner.append(paired[index])
    if len(combiner) < 6:
        raise BlockError("too few pulses of the last wave reached clk_out")
    notes.append(f"detector {np.min(detector) * 1e12:.1f} to {np.max(detector) * 1e12:.1f} ps, pulse"
                 f" {np.min(width) * 1e12:.1f} to {np.max(width) * 1e12:.1f} ps, combiner"
                 f" {np.min(combiner) * 1e12:.1f} to {np.max(combiner) * 1e12:.1f} ps")
    figures = dict(ref_delay=float(ref_delay), div_delay=float(div_delay), detector=float(np.mean(detector)),
                   pulse=float(np.mean(width)), combiner=float(np.mean(combiner)), retime=float(np.mean(retimed)))
    return figures, notes


def measure_blocks(folder, vdd, header=None, netlist=None, band=None, log=None):
    """Parameters of the model at the corner signoff gives, with band measured at every point."""
    blocks = Blocks(folder, vdd, header or os.environ.get("SIGNOFF_HEADER"),
                    netlist or os.environ.get("SIGNOFF_NETLIST"), log)
    try:
        return blocks.measure(band)
    finally:
        blocks.close()
