import math
import pathlib
import sys
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import decay  # noqa: E402
import model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 5e-9


def geometric(start, correction, cycles=40, floor=0.0):
    return [start * (1 - correction) ** n + floor for n in range(cycles)]


def read_case(name):
    lines = (CASES / name).read_text().splitlines()
    return [float(line) for line in lines if line.strip() and not line.startswith("#")]


class KnownDecay(unittest.TestCase):
    def test_geometric(self):
        tau = decay.settling(geometric(-300e-12, 0.19), PERIOD).tau
        self.assertAlmostEqual(tau, -PERIOD / math.log(1 - 0.19), delta=1e-3 * tau)
        self.assertAlmostEqual(decay.bandwidth(tau) / 1e6, 6.707, places=2)

    def test_half_gain_doubles_tau(self):
        fast = decay.settling(geometric(300e-12, 0.19), PERIOD).tau
        slow = decay.settling(geometric(300e-12, 0.095, cycles=80), PERIOD).tau
        self.assertAlmostEqual(slow / fast, math.log(1 - 0.19) / math.log(1 - 0.095), places=3)
        self.assertGreater(slow / fast, 1.9)

    def test_both_signs(self):
        low = decay.settling(geometric(-300e-12, 0.25), PERIOD)
        high = decay.settling(geometric(300e-12, 0.25), PERIOD)
        self.assertAlmostEqual(low.tau, high.tau, delta=1e-6 * low.tau)
        self.assertLess(low.amplitude, 0)
        self.assertGreater(high.amplitude, 0)

    def test_period_scales(self):
        short = decay.settling(geometric(300e-12, 0.19), PERIOD).tau
        long = decay.settling(geometric(300e-12, 0.19), 2 * PERIOD).tau
        self.assertAlmostEqual(long / short, 2.0, places=6)

    def test_case_file(self):
        tau = decay.settling(read_case("decay_model_tt.txt"), PERIOD).tau
        self.assertAlmostEqual(tau, -PERIOD / math.log(1 - 0.19), delta=0.02 * tau)


class BadDecay(unittest.TestCase):
    def test_too_few_cycles(self):
        with self.assertRaises(decay.DecayError):
            decay.settling([300e-12, 20e-12, 3e-12, 1e-12], PERIOD)

    def test_flat(self):
        with self.assertRaises(decay.DecayError):
            decay.settling([4e-12] * 20, PERIOD)

    def test_growing(self):
        with self.assertRaises(decay.DecayError):
            decay.settling(geometric(10e-12, -0.1, cycles=20), PERIOD)

    def test_nan(self):
        errors = geometric(300e-12, 0.19)
        errors[3] = float("nan")
        with self.assertRaises(decay.DecayError):
            decay.settling(errors, PERIOD)

    def test_garbled(self):
        for errors in (["300e-12", 200e-12, 100e-12], "300e-12 200e-12", None, [300e-12, None, 100e-12],
                       [True, 200e-12, 100e-12]):
            with self.assertRaises(decay.DecayError):
                decay.settling(errors, PERIOD)

    def test_garbled_case_file(self):
        with self.assertRaises(decay.DecayError):
            decay.settling(read_case("decay_garbled.txt"), PERIOD)

    def test_bad_period(self):
        for period in (0, -5e-9, float("nan"), "5e-9"):
            with self.assertRaises(decay.DecayError):
                decay.settling(geometric(300e-12, 0.19), period)

    def test_bad_tau(self):
        for tau in (0.0, -1e-9, float("inf")):
            with self.assertRaises(decay.DecayError):
                decay.bandwidth(tau)


def output_edges(old_period, new_period, change, first_new, stop=300e-9):
    """clk_out rising edges: old_period until change, one odd period, then new_period."""
    edges = list(np.arange(10e-9, change, old_period))
    edges.append(first_new)
    while edges[-1] + new_period < stop:
        edges.append(edges[-1] + new_period)
    return edges


class Settling(unittest.TestCase):
    def test_known_settle(self):
        # x4 to x1: the odd period ends at 108.7 ns, 1.74 periods after en changed at 100 ns
        edges = output_edges(1.25e-9, 5e-9, 100.2e-9, 108.7e-9)
        self.assertAlmostEqual(model.settle_cycles(edges, 100e-9, 5e-9, PERIOD), 8.7 / 5, places=6)

    def test_later_bad_period_counts(self):
        edges = output_edges(2.5e-9, 1.25e-9, 100.2e-9, 101.0e-9)
        edges.insert(edges.index(next(edge for edge in edges if edge > 104e-9)), 103.9e-9)
        self.assertAlmostEqual(model.settle_cycles(sorted(edges), 100e-9, 1.25e-9, PERIOD),
                               (next(edge for edge in edges if edge > 103.9e-9) - 100e-9) / PERIOD, places=6)

    def test_settled_at_once(self):
        edges = list(np.arange(10e-9, 300e-9, 2.5e-9))
        self.assertEqual(model.settle_cycles(edges, 100.1e-9, 2.5e-9, PERIOD), 0.0)

    def test_tolerance_both_sides(self):
        for factor in (0.94, 1.06):
            edges = output_edges(2.5e-9, 2.5e-9, 100.2e-9, 100.0e-9 + 2.5e-9 * factor)
            self.assertGreater(model.settle_cycles(edges, 100.1e-9, 2.5e-9, PERIOD), 0.0)
        for factor in (0.96, 1.04):
            edges = output_edges(2.5e-9, 2.5e-9, 100.2e-9, 100.0e-9 + 2.5e-9 * factor)
            self.assertEqual(model.settle_cycles(edges, 100.1e-9, 2.5e-9, PERIOD), 0.0)

    def test_too_short_after(self):
        edges = output_edges(1.25e-9, 5e-9, 100.2e-9, 108.7e-9, stop=130e-9)
        with self.assertRaises(model.ModelBenchError):
            model.settle_cycles(edges, 100e-9, 5e-9, PERIOD)

    def test_garbled(self):
        edges = output_edges(1.25e-9, 5e-9, 100.2e-9, 108.7e-9)
        for bad in (edges[::-1], edges[:5] + [float("nan")] + edges[5:]):
            with self.assertRaises(model.ModelBenchError):
                model.settle_cycles(bad, 100e-9, 5e-9, PERIOD)
        with self.assertRaises(model.ModelBenchError):
            model.settle_cycles(edges, None, 5e-9, PERIOD)


if __name__ == "__main__":
    unittest.main()


class OwnFinalValue(unittest.TestCase):
    def test_offset_exponential(self):
        tau = -PERIOD / math.log(0.82)
        errors = [12e-12 - 50e-12 * 0.82 ** n for n in range(30)]
        fit = decay.settling(errors, PERIOD)
        self.assertAlmostEqual(fit.tau / tau, 1, delta=0.02)
        self.assertAlmostEqual(fit.final, 12e-12, delta=0.2e-12)
        self.assertAlmostEqual(fit.amplitude, -50e-12, delta=1e-12)

    def test_noise_and_factor_of_two(self):
        rng = np.random.default_rng(5)
        slow = [-4e-12 + 60e-12 * 0.9 ** n + rng.normal(0, 0.3e-12) for n in range(60)]
        fast = [-4e-12 + 60e-12 * 0.9 ** (2 * n) + rng.normal(0, 0.3e-12) for n in range(60)]
        ratio = decay.settling(slow, PERIOD).tau / decay.settling(fast, PERIOD).tau
        self.assertAlmostEqual(ratio, 2, delta=0.1)

    def test_skip(self):
        errors = [80e-12, -30e-12] + [3e-12 + 40e-12 * 0.8 ** n for n in range(30)]
        fit = decay.settling(errors, PERIOD, skip=2)
        self.assertAlmostEqual(fit.tau / (-PERIOD / math.log(0.8)), 1, delta=0.02)
        with self.assertRaises(decay.DecayError):
            decay.settling(errors, PERIOD)

    def test_short_record_fails(self):
        errors = [50e-12 * 0.9 ** n for n in range(20)]
        with self.assertRaises(decay.DecayError):
            decay.settling(errors, PERIOD)
        decay.settling(errors + [50e-12 * 0.9 ** n for n in range(20, 40)], PERIOD)

    def test_ringing_fails(self):
        errors = [50e-12 * 0.85 ** n * math.cos(0.6 * n) for n in range(40)]
        with self.assertRaises(decay.DecayError):
            decay.settling(errors, PERIOD)

    def test_garbled(self):
        for errors in ("1 2 3", [1e-12] * 5 + [float("nan")] + [1e-12] * 10, [1e-12, "x"] * 8, None):
            with self.assertRaises(decay.DecayError):
                decay.settling(errors, PERIOD)
        with self.assertRaises(decay.DecayError):
            decay.settling([50e-12 * 0.9 ** n for n in range(40)], -PERIOD)
        with self.assertRaises(decay.DecayError):
            decay.settling([50e-12 * 0.9 ** n for n in range(40)], PERIOD, skip=-1)
