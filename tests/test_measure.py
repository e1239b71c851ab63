import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 5e-9


def square(edges_up, edges_down, stop, step=1e-12, edge=50e-12, vdd=1.8):
    """Trapezoid clock whose mid-rail crossings fall exactly on the given times."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in edges_up:
        value += np.clip((time - rise) / edge + 0.5, 0, 1)
    for fall in edges_down:
        value -= np.clip((time - fall) / edge + 0.5, 0, 1)
    return time, vdd * value


class Crossings(unittest.TestCase):
    def test_known_edges(self):
        time, value = square([1e-9, 6e-9], [3.5e-9, 8.5e-9], 10e-9)
        rises = measure.crossings(time, value, 0.9, "rise")
        falls = measure.crossings(time, value, 0.9, "fall")
        np.testing.assert_allclose(rises, [1e-9, 6e-9], atol=0.1e-12)
        np.testing.assert_allclose(falls, [3.5e-9, 8.5e-9], atol=0.1e-12)

    def test_interpolates_between_coarse_samples(self):
        time = np.array([0.0, 1e-9, 2e-9])
        value = np.array([0.0, 0.6, 1.8])
        self.assertAlmostEqual(measure.crossings(time, value, 0.9, "rise")[0], 1.25e-9, delta=1e-15)

    def test_rejects_unknown_edge(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1], [0, 1], 0.5, "both")


class PhaseErrors(unittest.TestCase):
    def test_sign_follows_late_feedback(self):
        reference = np.arange(10) * PERIOD
        late = reference + 20e-12
        early = reference - 30e-12
        np.testing.assert_allclose(measure.phase_errors(late, reference)[1], 20e-12, atol=1e-18)
        np.testing.assert_allclose(measure.phase_errors(early, reference)[1], -30e-12, atol=1e-18)

    def test_ends_without_a_neighbour_are_not_paired(self):
        reference = np.arange(4) * PERIOD
        feedback = np.array([PERIOD - 10e-12, 2 * PERIOD + 5e-12])
        kept, errors = measure.phase_errors(feedback, reference)
        np.testing.assert_allclose(kept, [PERIOD, 2 * PERIOD])
        np.testing.assert_allclose(errors, [-10e-12, 5e-12], atol=1e-18)


class Power(unittest.TestCase):
    def test_constant_current(self):
        time = np.linspace(0, 10e-9, 101)
        current = np.full_like(time, -1e-3)
        self.assertAlmostEqual(measure.mean_power(time, current, 1.8, 2e-9, 7e-9), 1.8e-3, delta=1e-9)

    def test_window_only(self):
        time = np.linspace(0, 10e-9, 1001)
        current = np.where(time < 5e-9, -2e-3, -1e-3)
        self.assertAlmostEqual(measure.mean_power(time, current, 1.0, 5.5e-9, 9.5e-9), 1e-3, delta=1e-6)
        self.assertAlmostEqual(measure.mean_power(time, current, 1.0, 0.5e-9, 4.5e-9), 2e-3, delta=1e-6)

    def test_window_outside_record_fails(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(measure.MeasureError):
            measure.mean_power(time, -np.ones_like(time), 1.8, 5e-9, 12e-9)


class LockFigures(unittest.TestCase):
    def build(self, errors, out_periods):
        cycles = len(errors)
        reference = np.arange(cycles + 3) * PERIOD
        # t8 edge k is launched by t0 edge k and compared with t0 edge k + 1
        feedback = reference[:-1] + PERIOD + np.concatenate((errors, [0.0, 0.0]))
        out = np.concatenate(([0.0], np.cumsum(out_periods)))
        time = np.linspace(0, reference[-1], 2001)
        current = np.full_like(time, -2e-3)
        return measure.lock_figures(reference, feedback, out, time, current, 1.8,
                                    start=0.5 * PERIOD, cycles=cycles, window=50e-12)

    def test_locked_static_phase_and_jitter(self):
        figures = self.build([10e-12] * 20, [1.25e-9, 1.20e-9] * 60)
        self.assertEqual(figures["locked"], 1)
        self.assertAlmostEqual(figures["static_phase_ps"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["dj_pp_ps"], 50.0, delta=0.01)
        self.assertAlmostEqual(figures["power_mw"], 3.6, delta=0.001)

    def test_negative_mean_gives_magnitude(self):
        figures = self.build([-12e-12] * 20, [1.25e-9] * 120)
        self.assertAlmostEqual(figures["static_phase_ps"], 12.0, delta=0.01)
        self.assertAlmostEqual(figures["dj_pp_ps"], 0.0, delta=0.01)

    def test_one_cycle_outside_window_unlocks_in_either_order(self):
        first = [60e-12] + [0.0] * 19
        last = [0.0] * 19 + [-60e-12]
        self.assertEqual(self.build(first, [1.25e-9] * 120)["locked"], 0)
        self.assertEqual(self.build(last, [1.25e-9] * 120)["locked"], 0)
        self.assertAlmostEqual(self.build(first, [1.25e-9] * 120)["worst_phase_ps"], 60.0, delta=0.01)
        self.assertAlmostEqual(self.build(last, [1.25e-9] * 120)["worst_phase_ps"], 60.0, delta=0.01)

    def test_jitter_spread_in_either_order(self):
        rising = [1.20e-9] * 30 + [1.30e-9] * 30 + [1.25e-9] * 60
        falling = [1.30e-9] * 30 + [1.20e-9] * 30 + [1.25e-9] * 60
        self.assertAlmostEqual(self.build([0.0] * 20, rising)["dj_pp_ps"], 100.0, delta=0.01)
        self.assertAlmostEqual(self.build([0.0] * 20, falling)["dj_pp_ps"], 100.0, delta=0.01)

    def test_lock_at_one_period_reads_locked(self):
        # t8 edge k launched by t0 edge k, 12 ps after t0 edge k + 1
        reference = np.arange(30) * PERIOD
        feedback = reference[:29] + PERIOD + 12e-12
        figures = self.figures(reference, feedback)
        self.assertEqual(figures["locked"], 1)
        self.assertAlmostEqual(figures["static_phase_ps"], 12.0, delta=0.01)

    def test_lock_at_two_periods_reads_unlocked(self):
        # each t8 edge lies 12 ps after the nearest t0 edge, but two periods after its own launch
        reference = np.arange(30) * PERIOD
        feedback = reference[:28] + 2 * PERIOD + 12e-12
        nearest = measure.phase_errors(feedback, reference[5:25])[1]
        self.assertTrue(np.all(np.abs(nearest - 12e-12) < 1e-15))
        figures = self.figures(reference, feedback)
        self.assertEqual(figures["locked"], 0)
        self.assertAlmostEqual(figures["static_phase_ps"], 5012.0, delta=0.01)

    def test_pairs_by_count_not_by_time_in_either_sign(self):
        reference = np.arange(30) * PERIOD
        early = self.figures(reference, reference[:29] + PERIOD - 40e-12)
        late = self.figures(reference, reference[:29] + PERIOD + 40e-12)
        self.assertEqual((early["locked"], late["locked"]), (1, 1))
        self.assertAlmostEqual(early["worst_phase_ps"], 40.0, delta=0.01)
        self.assertAlmostEqual(late["static_phase_ps"], 40.0, delta=0.01)

    def test_missing_tap_8_edge_fails(self):
        reference = np.arange(30) * PERIOD
        feedback = np.delete(reference[:29] + PERIOD + 12e-12, 10)
        with self.assertRaises(measure.MeasureError):
            self.figures(reference, feedback)

    def test_tap_8_edge_before_its_launch_fails(self):
        reference = np.arange(1, 31) * PERIOD
        feedback = np.concatenate(([0.2 * PERIOD], reference[:28] + PERIOD))
        with self.assertRaises(measure.MeasureError):
            self.figures(reference, feedback)

    def test_held_cycles_from_the_first_edge_fail(self):
        reference = np.arange(30) * PERIOD
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(reference, reference[:29] + PERIOD, np.arange(200) * 1.25e-9,
                                 np.linspace(0, reference[-1], 101), np.full(101, -1e-3), 1.8,
                                 start=-PERIOD, cycles=20, window=50e-12)

    def figures(self, reference, feedback):
        time = np.linspace(0, reference[-1], 2001)
        out = np.arange(0, reference[-1], 1.25e-9)
        return measure.lock_figures(reference, feedback, out, time, np.full_like(time, -1e-3), 1.8,
                                    start=4.5 * PERIOD, cycles=20, window=50e-12)

    def test_too_few_cycles_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_figures(np.arange(5) * PERIOD, np.arange(5) * PERIOD, np.arange(20) * 1.25e-9,
                                 np.linspace(0, 25e-9, 11), np.zeros(11), 1.8, 0.0, 20, 50e-12)


class Interpolation(unittest.TestCase):
    def test_falling_curve(self):
        vctrl = [0.6, 0.7, 0.8]
        delay = [5.4e-9, 5.0e-9, 4.6e-9]
        self.assertAlmostEqual(measure.interpolate_level(vctrl, delay, 4.7e-9), 0.775, delta=1e-9)

    def test_out_of_range_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.interpolate_level([0.6, 0.8], [5.4e-9, 4.6e-9], 4.0e-9)


class ReadWrdata(unittest.TestCase):
    def test_reads_named_columns(self):
        data = measure.read_wrdata(CASES / "wrdata_good.txt", ["v(xdut.t0)", "i(vip)"])
        np.testing.assert_allclose(data["time"], [0.0, 1e-12, 2e-12])
        np.testing.assert_allclose(data["i(vip)"], [-1e-3, -2e-3, -3e-3])

    def test_garbled_inputs_fail(self):
        for name in ("wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_no_header.txt", "wrdata_nan.txt"):
            with self.subTest(name=name), self.assertRaises(measure.MeasureError):
                measure.read_wrdata(CASES / name, ["v(xdut.t0)", "i(vip)"])

    def test_missing_vector_and_file_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(CASES / "wrdata_good.txt", ["v(clk_out)"])
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(measure.MeasureError):
            measure.read_wrdata(pathlib.Path(folder) / "absent.txt", ["v(xdut.t0)"])


if __name__ == "__main__":
    unittest.main()
