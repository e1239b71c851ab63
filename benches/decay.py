import math
import numbers

import numpy as np

THRESHOLD = 5e-12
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


def fitted_span(errors, threshold=THRESHOLD):
    """First and last index (inclusive) of the run of cycles whose |error| exceeds threshold."""
    values = _values(errors)
    above = np.abs(values) > threshold
    if not above.any():
        raise DecayError(f"no cycle has an error above {threshold * 1e12:.1f} ps")
    first = int(np.argmax(above))
    last = first
    while last + 1 < len(values) and above[last + 1]:
        last += 1
    return first, last


def time_constant(errors, period, threshold=THRESHOLD, first_swing=False):
    """Time constant (s) of a decaying phase error, one error (s) a reference cycle.

    ln|e| is fitted by least squares against the cycle number over the cycles whose
    |e| exceeds threshold, from the first such cycle to the last consecutive one. With
    first_swing the fit ends before the first change of sign, so that a decay which
    overshoots is fitted over its first swing.
    """
    if isinstance(period, bool) or not isinstance(period, (numbers.Real, np.floating)):
        raise DecayError(f"period {period!r} is not a number")
    if not math.isfinite(period) or period <= 0:
        raise DecayError(f"period {period!r} must be positive")
    values = _values(errors)
    first, last = fitted_span(values, threshold)
    span = values[first: last + 1]
    if first_swing:
        flipped = np.flatnonzero(np.sign(span) != np.sign(span[0]))
        if len(flipped):
            span = span[:flipped[0]]
    if len(span) < MIN_CYCLES:
        raise DecayError(f"{len(span)} cycles above {threshold * 1e12:.1f} ps, at least {MIN_CYCLES} needed")

    # every fitted error lies above the noise floor, so a sign change there is ringing
    if np.any(np.sign(span) != np.sign(span[0])):
        raise DecayError("the error changes sign within the fitted cycles")

    cycles = np.arange(len(span), dtype=float)
    slope = np.polyfit(cycles, np.log(np.abs(span)), 1)[0]
    if not slope < 0:
        raise DecayError("the error does not decay")
    return -period / slope


def bandwidth(tau):
    """-3 dB bandwidth (Hz) of a first-order loop of time constant tau (s)."""
    if not math.isfinite(tau) or tau <= 0:
        raise DecayError(f"time constant {tau!r} must be positive")
    return 1 / (2 * math.pi * tau)
