import pathlib
import sys
import types
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import decay  # noqa: E402
import loop  # noqa: E402

PERIOD = loop.PERIOD
HELD = loop.HELD_CYCLES + 1


def step_record(ratio, offset=3e-12, before=loop.STEP_AT, after=loop.AFTER_STEP_CYCLES):
    """Errors and t0 edges of a step run: settled at offset, then a step that decays by ratio."""
    errors = [offset] * before + [offset + 50e-12 * ratio ** n for n in range(after)]
    periods = [PERIOD] * before + [PERIOD - loop.PERIOD_STEP] * after
    return np.cumsum(periods), np.array(errors)


class Trend(unittest.TestCase):
    def test_slope_and_sign(self):
        self.assertAlmostEqual(loop.trend([1e-12 * n for n in range(10)]), 1e-12)
        self.assertAlmostEqual(loop.trend([-0.5e-12 * n + 4e-12 for n in range(10)]), -0.5e-12)

    def test_garbled(self):
        for errors in ([1e-12, 2e-12], [1e-12, float("nan"), 2e-12, 3e-12]):
            with self.assertRaises(loop.BenchError):
                loop.trend(errors)


class HeldWindow(unittest.TestCase):
    def test_starts_after_settling(self):
        errors = [-300e-12 * 0.7 ** n + 2e-12 for n in range(50)]
        start = loop.held_start(errors)
        self.assertIsNotNone(start)
        window = errors[start - loop.TREND_CYCLES:start]
        self.assertLess(abs(loop.trend(window)), loop.TREND_LIMIT)
        earlier = errors[start - 1 - loop.TREND_CYCLES:start - 1]
        self.assertGreaterEqual(abs(loop.trend(earlier)), loop.TREND_LIMIT)

    def test_slow_decay_never_settles(self):
        errors = [-300e-12 * 0.97 ** n for n in range(44)]
        self.assertIsNone(loop.held_start(errors))

    def test_drift_beyond_window_is_seen(self):
        errors = [0.0] * 10 + [0.5e-12 * n for n in range(30)]
        start = loop.held_start(errors)
        self.assertEqual(start, loop.TREND_CYCLES)
        self.assertGreater(abs(loop.trend(errors[start:start + loop.HELD_CYCLES])), loop.TREND_LIMIT)


class Overshoot(unittest.TestCase):
    def test_none_for_first_order(self):
        errors = [-300e-12 * 0.7 ** n + 2e-12 for n in range(60)]
        self.assertLess(loop.overshoot(errors, 60), 1e-3)

    def test_known_overshoot_both_signs(self):
        base = [-1.0, -0.5, 0.1, 0.03] + [0.0] * 30
        for sign in (1, -1):
            errors = [sign * 300e-12 * value + 5e-12 for value in base]
            self.assertAlmostEqual(loop.overshoot(errors, len(errors)), 10.0, places=6)

    def test_start_inside_window_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.overshoot([10e-12] + [0.0] * 30, 31)

    def test_short_record_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.overshoot([-300e-12] + [0.0] * 10, 11)


class StepTrend(unittest.TestCase):
    def test_settled_record_passes(self):
        t0, errors = step_record(0.8)
        self.assertAlmostEqual(loop.step_trend(errors, loop.STEP_AT), 0.0)

    def test_known_slope_both_signs(self):
        for slope in (0.1e-12, -0.1e-12):
            errors = [3e-12 + slope * n for n in range(loop.STEP_AT)] + [50e-12] * 5
            self.assertAlmostEqual(loop.step_trend(errors, loop.STEP_AT), slope)

    def test_moving_error_fails_both_signs(self):
        for slope in (0.3e-12, -0.3e-12):
            errors = [3e-12 + slope * n for n in range(loop.STEP_AT)] + [50e-12] * 5
            with self.assertRaises(loop.BenchError):
                loop.step_trend(errors, loop.STEP_AT)

    def test_window_ends_at_the_step(self):
        # a ramp that stops before the trend's window passes, one that runs into it fails
        for stop, fails in ((loop.STEP_AT - loop.TREND_CYCLES, False), (loop.STEP_AT - 3, True)):
            errors = [0.5e-12 * min(n, stop) for n in range(loop.STEP_AT)] + [50e-12] * 5
            if fails:
                with self.assertRaises(loop.BenchError):
                    loop.step_trend(errors, loop.STEP_AT)
            else:
                self.assertAlmostEqual(loop.step_trend(errors, loop.STEP_AT), 0.0)

    def test_too_few_errors_fail(self):
        with self.assertRaises(loop.BenchError):
            loop.step_trend([0.0] * 5, 5)


class StepDecay(unittest.TestCase):
    def test_known_ratio(self):
        t0, errors = step_record(0.8)
        tau = loop.transistor_step(t0, errors, HELD).tau
        self.assertAlmostEqual(tau / (-(PERIOD - loop.PERIOD_STEP) / np.log(0.8)), 1, delta=0.02)

    def test_half_gain_is_seen(self):
        fast = loop.transistor_step(*step_record(0.6), HELD).tau
        slow = loop.transistor_step(*step_record(0.8), HELD).tau
        self.assertAlmostEqual(slow / fast, np.log(0.6) / np.log(0.8), delta=0.05)

    def test_model_alignment(self):
        t0, errors = step_record(0.8)
        periods = np.concatenate((np.diff(t0), [PERIOD - loop.PERIOD_STEP]))
        # the model's error n is compared with t0(n + 1), so its period list leads by one
        run = types.SimpleNamespace(error=errors[1:], period=periods[:-1])
        tau = loop.model_step(run, HELD).tau
        self.assertAlmostEqual(tau / (-(PERIOD - loop.PERIOD_STEP) / np.log(0.8)), 1, delta=0.02)

    def test_no_step_fails(self):
        _, errors = step_record(0.8)
        with self.assertRaises(loop.BenchError):
            loop.transistor_step(np.arange(len(errors)) * PERIOD, errors, HELD)

    def test_step_too_early_fails(self):
        t0, errors = step_record(0.8, before=HELD - 1)
        with self.assertRaises(loop.BenchError):
            loop.transistor_step(t0, errors, HELD)

    def test_record_under_three_time_constants_fails(self):
        with self.assertRaises(decay.DecayError):
            loop.transistor_step(*step_record(0.95), HELD)


class Agreement(unittest.TestCase):
    def test_worse_of_two_in_both_orders(self):
        self.assertAlmostEqual(loop.agreement((11e-9, 24e-9), (10e-9, 20e-9)), 20.0)
        self.assertAlmostEqual(loop.agreement((24e-9, 11e-9), (20e-9, 10e-9)), 20.0)

    def test_model_short_or_long(self):
        self.assertAlmostEqual(loop.agreement((8e-9, 20e-9), (10e-9, 20e-9)), 20.0)
        self.assertAlmostEqual(loop.agreement((20e-9, 40e-9), (20e-9, 20e-9)), 100.0)


if __name__ == "__main__":
    unittest.main()
