import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

PERIOD = loop.PERIOD


def record(ratio, offset=20e-12, start=-300e-12, step=50e-12, settle=45, after=14):
    errors, x = [], start
    for _ in range(settle):
        errors.append(offset + x)
        x *= ratio
    x = step
    for _ in range(after):
        errors.append(offset + x)
        x *= ratio
    t0 = np.cumsum([PERIOD] * settle + [PERIOD - loop.PERIOD_STEP] * after)
    return t0, np.array(errors)


class DecayConstants(unittest.TestCase):
    def test_known_ratio(self):
        start, step = loop.decay_constants(*loop.transistor_cycles(*record(0.8)))
        self.assertAlmostEqual(start / (-PERIOD / np.log(0.8)), 1, delta=0.03)
        self.assertAlmostEqual(step / (-(PERIOD - loop.PERIOD_STEP) / np.log(0.8)), 1, delta=0.03)

    def test_half_gain_is_seen(self):
        fast = loop.decay_constants(*loop.transistor_cycles(*record(0.7)))
        slow = loop.decay_constants(*loop.transistor_cycles(*record(0.85)))
        self.assertGreater(slow[0] / fast[0], 1.8)
        self.assertGreater(slow[1] / fast[1], 1.8)

    def test_model_alignment(self):
        t0, errors = record(0.8)
        # the model's error n is compared with t0(n + 1), so its t0 record starts one edge earlier
        model_t0 = np.concatenate(([t0[0] - PERIOD], t0[:-1]))
        start, step = loop.decay_constants(*loop.model_cycles(model_t0, errors))
        self.assertAlmostEqual(start / (-PERIOD / np.log(0.8)), 1, delta=0.03)
        self.assertAlmostEqual(step / (-(PERIOD - loop.PERIOD_STEP) / np.log(0.8)), 1, delta=0.03)

    def test_no_step_fails(self):
        t0, errors = record(0.8)
        with self.assertRaises(loop.BenchError):
            loop.transistor_cycles(np.arange(len(t0)) * PERIOD, errors)

    def test_step_too_early_fails(self):
        t0, errors = record(0.8, settle=10)
        with self.assertRaises(loop.BenchError):
            loop.transistor_cycles(t0, errors)


class Agreement(unittest.TestCase):
    def test_worse_of_two_in_both_orders(self):
        self.assertAlmostEqual(loop.agreement((11e-9, 24e-9), (10e-9, 20e-9)), 20.0)
        self.assertAlmostEqual(loop.agreement((24e-9, 11e-9), (20e-9, 10e-9)), 20.0)

    def test_model_short_or_long(self):
        self.assertAlmostEqual(loop.agreement((8e-9, 20e-9), (10e-9, 20e-9)), 20.0)
        self.assertAlmostEqual(loop.agreement((20e-9, 40e-9), (20e-9, 20e-9)), 100.0)


if __name__ == "__main__":
    unittest.main()
