"""Edge, phase, period and power measurements on ngspice waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested names plus 'time'.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no vector names in the first line")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    result = {"time": time}
    for name in names:
        result[name] = data[:, header.index(name)]
    return result


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(feedback, reference):
    """Nearest feedback edge minus each reference edge.

    Only reference edges with a feedback edge on both sides are kept, so that
    the nearest edge is never a guess at the ends of the record. Returns the
    kept reference edges and their errors.
    """
    feedback = np.asarray(feedback, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(feedback) < 2:
        raise MeasureError("fewer than two feedback edges")
    kept = reference[(reference > feedback[0]) & (reference < feedback[-1])]
    after = np.searchsorted(feedback, kept)
    before_gap = kept - feedback[after - 1]
    after_gap = feedback[after] - kept
    nearest = np.where(before_gap <= after_gap, feedback[after - 1], feedback[after])
    return kept, nearest - kept


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return np.diff(edges)


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of vdd volts between start and stop.

    current is the ngspice branch current of the supply source, which is
    negative while the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    delivered = -np.interp(grid, time, current)
    charge = np.sum(0.5 * (delivered[1:] + delivered[:-1]) * np.diff(grid))
    return vdd * charge / (stop - start)


def launch_errors(t0_edges, t8_edges, last):
    """Error of each t0 edge from 1 to last against the t8 edge launched one period earlier.

    Edges count from the first of each record, so t8 edge k is the one that t0 edge k
    launched and t0 edge k + 1 is its comparison. A line locked at two periods then reads
    a period out instead of the next edge's small error.
    """
    t0_edges = np.asarray(t0_edges, dtype=float)
    t8_edges = np.asarray(t8_edges, dtype=float)
    if last < 1 or last >= len(t0_edges):
        raise MeasureError(f"t0 edge {last} is not in a record of {len(t0_edges)}")
    if len(t8_edges) < last:
        raise MeasureError(f"{len(t8_edges)} tap 8 edges for the {last} t0 edges that launch them")
    launched = t8_edges[:last]
    if np.any(launched <= t0_edges[:last]):
        raise MeasureError("a tap 8 edge comes before the t0 edge that launches it")

    # a lost or extra edge would shift every later pair by one
    period = float(np.median(np.diff(t0_edges[:last + 1])))
    for name, edges in (("t0", t0_edges[:last + 1]), ("tap 8", launched)):
        gaps = np.diff(edges)
        if len(gaps) and (np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period)):
            raise MeasureError(f"a {name} edge is missing or extra: gaps of {gaps.min():.4g} to {gaps.max():.4g} s")
    return launched - t0_edges[1:last + 1]


def lock_figures(t0_edges, t8_edges, out_edges, time, current, vdd, start, cycles, window):
    """Figures over the held cycles that start at the first t0 edge after start.

    locked is 1 only when each held t0 edge lies within window of the tap 8 edge launched
    one period before it; static phase is the magnitude of the mean error; dj_pp is the
    spread of the output periods over the same span.
    """
    t0_edges = np.asarray(t0_edges, dtype=float)
    first = int(np.searchsorted(t0_edges, start))
    if first + cycles >= len(t0_edges):
        raise MeasureError(f"fewer than {cycles} reference cycles after {start:g} s")
    if first == 0:
        raise MeasureError("the first held t0 edge is the record's first, which no tap 8 edge precedes")
    span_start, span_stop = t0_edges[first], t0_edges[first + cycles]
    errors = launch_errors(t0_edges, t8_edges, first + cycles - 1)[first - 1:]

    out_edges = np.asarray(out_edges, dtype=float)
    held_out = out_edges[(out_edges >= span_start) & (out_edges <= span_stop)]
    out_periods = periods(held_out)

    return {
        "locked": int(bool(np.all(np.abs(errors) <= window))),
        "static_phase_ps": abs(float(np.mean(errors))) * 1e12,
        "worst_phase_ps": float(np.max(np.abs(errors))) * 1e12,
        "power_mw": mean_power(time, current, vdd, span_start, span_stop) * 1e3,
        "dj_pp_ps": float(np.ptp(out_periods)) * 1e12,
        "out_period_ps": float(np.mean(out_periods)) * 1e12,
    }


def interpolate_level(x, y, target):
    """x at which the piecewise-linear y(x) first reaches target (y sorted in x)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    for index in range(len(x) - 1):
        low, high = sorted((y[index], y[index + 1]))
        if low <= target <= high and y[index] != y[index + 1]:
            return x[index] + (target - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    raise MeasureError(f"{target:g} is outside the measured range {min(y):g} to {max(y):g}")



def step_response(errors, reference, step, settled):
    """Errors from the first after a step: the one furthest from reference, less reference and
    with its sign, and the mean of the last settled less reference, each also as a magnitude
    a unit of step."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) <= settled:
        raise MeasureError(f"{errors.size} errors after the step, more than {settled} needed")
    if settled < 1 or step == 0:
        raise MeasureError("the step and the settled count must not be zero")
    if not np.all(np.isfinite(errors)) or not np.isfinite(reference):
        raise MeasureError("an error is not finite")
    deviation = errors - reference
    excursion = float(deviation[np.argmax(np.abs(deviation))])
    shift = float(np.mean(errors[-settled:])) - reference
    return {"excursion": excursion, "excursion_per_step": abs(excursion / step),
            "shift": shift, "shift_per_step": abs(shift / step)}
