import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

PERIOD = loop.PERIOD
STEP = 20e-3


def response(peak, shift=1e-12, reference=3e-12, cycles=26):
    """Errors after a supply step: a peak at the third cycle that decays to a shift."""
    return reference + shift + peak * np.exp(-np.abs(np.arange(cycles) - 2.0) / 3)


class StepResponse(unittest.TestCase):
    def test_known_excursion_both_signs(self):
        for peak in (40e-12, -40e-12):
            figures = measure.step_response(response(peak), 3e-12, STEP, loop.SETTLED_CYCLES)
            self.assertAlmostEqual(figures["excursion"], peak + 1e-12, delta=1e-18)
            self.assertAlmostEqual(figures["excursion_per_step"] * 1e9, abs(peak + 1e-12) * 1e12 / 20, places=9)

    def test_settled_shift(self):
        figures = measure.step_response(response(-40e-12, cycles=60), 3e-12, STEP, loop.SETTLED_CYCLES)
        self.assertAlmostEqual(figures["shift"], 1e-12, delta=1e-15)
        self.assertAlmostEqual(figures["shift_per_step"] * 1e9, 0.05, places=4)

    def test_too_few_or_no_errors_fail(self):
        for errors in ([], response(40e-12, cycles=loop.SETTLED_CYCLES)):
            with self.assertRaises(measure.MeasureError):
                measure.step_response(errors, 3e-12, STEP, loop.SETTLED_CYCLES)

    def test_garbled_fails(self):
        errors = response(40e-12)
        errors[5] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.step_response(errors, 3e-12, STEP, loop.SETTLED_CYCLES)
        with self.assertRaises(measure.MeasureError):
            measure.step_response(response(40e-12), 3e-12, 0.0, loop.SETTLED_CYCLES)


class SupplyIndex(unittest.TestCase):
    def test_first_error_after_the_edge(self):
        kept = (np.arange(1, 86) + 0.5) * PERIOD + 0.1e-9
        at = (1 + loop.STEP_AT) * PERIOD
        index = loop.supply_index(kept, at, loop.HELD_CYCLES + 1)
        self.assertGreater(kept[index], at)
        self.assertLess(kept[index - 1], at)

    def test_early_or_missing_step_fails(self):
        kept = np.arange(1, 86) * PERIOD
        for at in (10 * PERIOD, 90 * PERIOD):
            with self.assertRaises(loop.BenchError):
                loop.supply_index(kept, at, loop.HELD_CYCLES + 1)


if __name__ == "__main__":
    unittest.main()
