import dataclasses
import math
import numbers

import numpy as np

MIN_CYCLES = 3


class DecayError(ValueError):
    pass


def _values(errors):
    if isinstance(errors, (str, bytes)):
        raise DecayError("errors must be a sequence of numbers, not text")
    try:
        items = list(errors)
    except TypeError:
        raise DecayError("errors must be a sequence of numbers") from None
    for index, item in enumerate(items):
        if isinstance(item, bool) or not isinstance(item, (numbers.Real, np.floating, np.integer)):
            raise DecayError(f"error {index} is {item!r}, not a number")
        if not math.isfinite(float(item)):
            raise DecayError(f"error {index} is not finite")
    return np.array(items, dtype=float)


def bandwidth(tau):
    """-3 dB bandwidth (Hz) of a first-order loop of time constant tau (s)."""
    if not math.isfinite(tau) or tau <= 0:
        raise DecayError(f"time constant {tau!r} must be positive")
    return 1 / (2 * math.pi * tau)


# settling with its own final value

FIT_GRID = 400
FIT_REFINE = 60
MIN_TIME_CONSTANTS = 3
FIT_RESIDUAL = 0.1


@dataclasses.dataclass
class Settling:
    tau: float
    final: float
    amplitude: float
    residual: float
    cycles: int


def settling(values, period, skip=0, min_time_constants=MIN_TIME_CONSTANTS, residual=FIT_RESIDUAL):
    """Exponential with its own final value fitted to one value a cycle.

    values[n] = final + amplitude * exp(-n * period / tau) for n counted from skip, by least
    squares: linear in final and amplitude, and a search over tau on a logarithmic grid that is
    then narrowed by golden sections. The record after skip must span min_time_constants time
    constants, and the rms residual must stay within residual of the amplitude.
    """
    if isinstance(period, bool) or not isinstance(period, (numbers.Real, np.floating)):
        raise DecayError(f"period {period!r} is not a number")
    if not math.isfinite(period) or period <= 0:
        raise DecayError(f"period {period!r} must be positive")
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise DecayError(f"skip {skip!r} must be a count of cycles")
    span = _values(values)[skip:]
    if len(span) < 2 * MIN_CYCLES:
        raise DecayError(f"{len(span)} cycles to fit, at least {2 * MIN_CYCLES} needed")
    cycles = np.arange(len(span), dtype=float)

    def solve(ratio):
        shape = ratio ** cycles
        design = np.column_stack([np.ones_like(shape), shape])
        coefficients, _, rank, _ = np.linalg.lstsq(design, span, rcond=None)
        if rank < 2:
            return np.inf, coefficients
        return float(np.sum((span - design @ coefficients) ** 2)), coefficients

    # ratio a cycle from a tau of a fifth of a cycle to a hundred records
    taus = np.geomspace(0.2, 100 * len(span), FIT_GRID)
    errors = [solve(math.exp(-1 / tau))[0] for tau in taus]
    best = int(np.argmin(errors))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, FIT_GRID - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(FIT_REFINE):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if solve(math.exp(-1 / left))[0] < solve(math.exp(-1 / right))[0]:
            high = right
        else:
            low = left
    tau_cycles = (low + high) / 2
    error, (final, amplitude) = solve(math.exp(-1 / tau_cycles))
    if not math.isfinite(error) or amplitude == 0:
        raise DecayError("no exponential fits the record")
    if tau_cycles >= taus[-1] / 1.01 or tau_cycles <= taus[0] * 1.01:
        raise DecayError(f"the fitted time constant ({tau_cycles:.3g} cycles) lies at the end of its grid")
    rms = math.sqrt(error / len(span))
    if rms > residual * abs(amplitude):
        raise DecayError(f"an exponential leaves {rms / abs(amplitude) * 100:.1f}% of the amplitude unexplained")
    if len(span) - 1 < min_time_constants * tau_cycles:
        raise DecayError(f"the record spans {(len(span) - 1) / tau_cycles:.2f} time constants,"
                         f" at least {min_time_constants} needed")
    return Settling(tau=tau_cycles * period, final=float(final), amplitude=float(amplitude),
                    residual=rms / abs(amplitude), cycles=len(span))
