import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 5e-9
RAMP = 40e-12
STEP = 2e-12


def clock(time, rises, falls):
    """Levels of a clock with linear edges of RAMP (s), starting low."""
    changes = sorted([(edge, 1.0) for edge in rises] + [(edge, 0.0) for edge in falls])
    level = np.zeros_like(time)
    state = 0.0
    for edge, target in changes:
        ramp = np.clip((time - edge) / RAMP, 0.0, 1.0)
        level = np.where(time >= edge, state + (target - state) * ramp, level)
        state = target
    return VDD * level


def grid(stop):
    return np.arange(0.0, stop, STEP)


def line_wave(delay, gap=0.0, high=0.5 * PERIOD, first=0.1e-9):
    time = grid(first + 2 * PERIOD + delay + 1e-9)
    rises0 = [first, first + PERIOD]
    falls0 = [edge + high for edge in rises0]
    t0 = clock(time, rises0, falls0)
    t8 = clock(time, [edge + delay for edge in rises0], [edge + delay + gap for edge in falls0])
    return time, t0, t8


class SecondEdge(unittest.TestCase):
    def test_known_delay(self):
        for delay in (3.2e-9, 5.0e-9, 7.9e-9, 11.5e-9):
            time, t0, t8 = line_wave(delay)
            measured, gap = blocks.second_edge(time, t0, t8, VDD)
            self.assertAlmostEqual(measured, delay, delta=2e-12)
            self.assertIsNone(gap)

    def test_gap_sign(self):
        time, t0, t8 = line_wave(4.7e-9, gap=37e-12)
        delay, gap = blocks.second_edge(time, t0, t8, VDD, gap=True)
        self.assertAlmostEqual(gap, 37e-12, delta=2e-12)
        time, t0, t8 = line_wave(4.7e-9, gap=-25e-12)
        self.assertAlmostEqual(blocks.second_edge(time, t0, t8, VDD, gap=True)[1], -25e-12, delta=2e-12)

    def test_second_not_first(self):
        # the first edge from rest is slower; only the second counts
        time = grid(16e-9)
        t0 = clock(time, [0.1e-9, 5.1e-9], [2.6e-9, 7.6e-9])
        t8 = clock(time, [0.1e-9 + 4.9e-9, 5.1e-9 + 4.7e-9], [2.6e-9 + 4.9e-9, 7.6e-9 + 4.7e-9])
        self.assertAlmostEqual(blocks.second_edge(time, t0, t8, VDD)[0], 4.7e-9, delta=2e-12)

    def test_swapped_taps(self):
        time, t0, t8 = line_wave(4.7e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.second_edge(time, t8, t0, VDD)

    def test_missing_second_edge(self):
        time, t0, t8 = line_wave(4.7e-9)
        cut = time < 0.1e-9 + PERIOD + 4.0e-9
        with self.assertRaises(blocks.BlockError):
            blocks.second_edge(time[cut], t0[cut], t8[cut], VDD)

    def test_missing_fall(self):
        time, t0, t8 = line_wave(4.7e-9)
        cut = time < 0.1e-9 + PERIOD + 4.8e-9
        blocks.second_edge(time[cut], t0[cut], t8[cut], VDD)
        with self.assertRaises(blocks.BlockError):
            blocks.second_edge(time[cut], t0[cut], t8[cut], VDD, gap=True)


def running_line(delays, first=0.3e-9):
    """A line running from rest: t0 every period, t8 the given delay after each t0 edge."""
    rises0 = [first + cycle * PERIOD for cycle in range(len(delays))]
    time = grid(rises0[-1] + max(delays) + 1e-9)
    t0 = clock(time, rises0, [edge + PERIOD / 2 for edge in rises0])
    rises8 = [edge + delay for edge, delay in zip(rises0, delays)]
    t8 = clock(time, rises8, [edge + PERIOD / 2 for edge in rises8])
    return time, t0, t8


class CycleDelays(unittest.TestCase):
    def test_known_delays(self):
        delays = [5.13e-9, 5.02e-9, 4.95e-9, 4.91e-9, 5.2e-9]
        time, t0, t8 = running_line(delays)
        edges, found = blocks.cycle_delays(time, t0, t8, VDD, PERIOD)
        np.testing.assert_allclose(found, delays, atol=2e-12)
        np.testing.assert_allclose(np.diff(edges), PERIOD, atol=2e-12)

    def test_last_edges_not_through(self):
        time, t0, t8 = running_line([5.0e-9] * 6)
        kept = time < 0.3e-9 + 4 * PERIOD + 5.0e-9 - 0.1e-9
        edges, found = blocks.cycle_delays(time[kept], t0[kept], t8[kept], VDD, PERIOD)
        self.assertEqual(len(found), 4)
        np.testing.assert_allclose(found, 5.0e-9, atol=2e-12)

    def test_lost_or_swapped_edges(self):
        time, t0, t8 = running_line([5.0e-9] * 6)
        with self.assertRaises(blocks.BlockError):
            blocks.cycle_delays(time, t0, np.where(time > 18e-9, 0.0, t8), VDD, PERIOD)
        with self.assertRaises(blocks.BlockError):
            blocks.cycle_delays(time, t8, t0, VDD, PERIOD)

    def test_garbled(self):
        time, t0, t8 = running_line([5.0e-9] * 4)
        for args in ((time, t0[:-1], t8), (time[::-1], t0, t8), (time, np.where(time > 9e-9, np.nan, t0), t8)):
            with self.assertRaises(blocks.BlockError):
                blocks.cycle_delays(*args, VDD, PERIOD)


def steps(time, start, changes):
    """A level from start that changes by each (time, size) pair, as an exact step."""
    level = np.full_like(time, start)
    for at, size in changes:
        level = level + np.where(time >= at, size, 0.0)
    return level


def lag_of_steps(time, changes, tau):
    """The change of a first-order lag of tau driven by exact steps."""
    out = np.zeros_like(time)
    for at, size in changes:
        since = np.maximum(time - at, 0.0)
        out = out + size * (1 - np.exp(-since / tau))
    return out


def lag_record(fast, slow, share, gain, changes, cycles=61, delay=5e-9, noise=0.0):
    """vctrl record and cycle delay changes of a line whose stages see vctrl through two lags in
    parallel; the first change lands 50 ps after t0 of cycle 0."""
    start = 1e-9 + 50e-12
    changes = [(start + at, size) for at, size in changes]
    time = np.unique(np.concatenate([np.arange(start, start + (cycles + 1) * PERIOD + 2e-9, 25e-12),
                                     [at + 1e-15 for at, _ in changes]]))
    vctrl = steps(time, 0.73, [(at + 1e-15, size) for at, size in changes])
    edges = 1e-9 + np.arange(cycles) * PERIOD
    entries = edges[:, None] + delay * np.arange(8)[None, :] / 8
    bias = ((1 - share) * lag_of_steps(entries, changes, fast) + share * lag_of_steps(entries, changes, slow))
    change = gain * bias.mean(axis=1)
    change = change + noise * np.random.default_rng(7).standard_normal(cycles)
    return time, vctrl, entries, change


class Lagged(unittest.TestCase):
    def test_step_and_ramp(self):
        time = np.array([0.0, 2e-9, 2e-9 + 1e-15, 40e-9])
        grid, out = blocks.lagged(time, np.array([0.0, 0.0, 1.0, 1.0]), [3e-9, 12e-9])
        # the step becomes a ramp across the grid interval that holds it
        middle = 2e-9 + blocks.LAG_SAMPLE / 2
        for row, tau in zip(out, (3e-9, 12e-9)):
            expected = 1 - np.exp(-np.maximum(grid - middle, 0) / tau)
            np.testing.assert_allclose(row, expected, atol=5e-4)
        time = np.array([0.0, 20e-9])
        grid, out = blocks.lagged(time, np.array([0.0, 2.0]), [4e-9])
        # a ramp of slope m trails by m tau once settled
        expected = 1e8 * (grid - 4e-9 * (1 - np.exp(-grid / 4e-9)))
        np.testing.assert_allclose(out[0], expected, atol=1e-9)


class LagFit(unittest.TestCase):
    def check(self, fast, slow, share, gain, changes, noise=0.0, tolerance=0.03):
        record = lag_record(fast, slow, share, gain, changes, noise=noise)
        result = blocks.lag_fit(*record)
        self.assertAlmostEqual(result[0], fast, delta=tolerance * fast)
        self.assertAlmostEqual(result[1], slow, delta=tolerance * slow)
        self.assertAlmostEqual(result[2], share, delta=tolerance)
        self.assertAlmostEqual(result[3], gain, delta=tolerance * abs(gain))

    def test_known_lags(self):
        self.check(3.6e-9, 64e-9, 0.10, -8.86e-9, [(0.0, 10e-3)])

    def test_slow_part_larger_and_rising(self):
        # a swap of the parts, of the share or of the sign shows here
        self.check(8e-9, 30e-9, 0.7, 5e-9, [(0.0, 10e-3)])
        self.check(2e-9, 100e-9, 0.3, -8e-9, [(0.0, -5e-3)])

    def test_driven_by_the_recorded_vctrl(self):
        # vctrl itself moves on after the charge; a fit to a plain step would take that as a lag
        self.check(3.6e-9, 64e-9, 0.10, -8.86e-9, [(0.0, 10e-3), (30e-9, 1.5e-3), (90e-9, -0.8e-3)])

    def test_edge_noise(self):
        # 2.7 ps of edge noise a cycle leaves the slow tenth loosely placed, but not the response
        clean = lag_record(3.6e-9, 64e-9, 0.10, -8.86e-9, [(0.0, 10e-3)])
        time, vctrl, entries, _ = clean
        fast, slow, share, gain = blocks.lag_fit(*lag_record(3.6e-9, 64e-9, 0.10, -8.86e-9, [(0.0, 10e-3)],
                                                             noise=2.7e-12))
        self.assertAlmostEqual(fast, 3.6e-9, delta=0.15 * 3.6e-9)
        self.assertAlmostEqual(gain, -8.86e-9, delta=0.03 * 8.86e-9)
        fitted = lag_record(fast, slow, share, gain, [(0.0, 10e-3)])[3]
        self.assertLess(np.sqrt(np.mean((fitted - clean[3]) ** 2)), 1.5e-12)

    def test_overshoot_is_not_two_lags(self):
        time, vctrl, entries, change = lag_record(3.6e-9, 64e-9, 0.1, -8.86e-9, [(0.0, 10e-3)])
        since = entries[:, 0] - entries[0, 0]
        with self.assertRaises(blocks.BlockError):
            blocks.lag_fit(time, vctrl, entries, change * (1 + np.exp(-since / 30e-9)))

    def test_one_lag(self):
        # a line with one lag: whatever pair comes back gives its response
        record = lag_record(3.5e-9, 64e-9, 0.0, -8.3e-9, [(0.0, 10e-3)])
        fast, slow, share, gain = blocks.lag_fit(*record)
        fitted = lag_record(fast, slow, share, gain, [(0.0, 10e-3)])[3]
        self.assertLess(np.sqrt(np.mean((fitted - record[3]) ** 2)), 0.3e-12)

    def test_recorded_one_lag(self):
        # the running line at tt with the fast line_bias amplifier: settled in a few cycles, then a
        # drift of about 1 ps over 50 cycles that two lags can only place at the end of the slow grid
        lines = (CASES / "lag_running_tt.txt").read_text().splitlines()
        record = np.array([line.split()[1:] for line in lines if line.startswith("v ")], dtype=float)
        cycles = np.array([line.split()[1:] for line in lines if line.startswith("c ")], dtype=float)
        fast, slow, share, gain = blocks.lag_fit(record[:, 0], record[:, 1], cycles[:, 1:], cycles[:, 0])
        self.assertAlmostEqual(fast, 3.5e-9, delta=0.2e-9)
        self.assertEqual((slow, share), (fast, 0.0))
        self.assertAlmostEqual(gain, -8.3e-9, delta=0.2e-9)

    def test_lags_beyond_the_grids(self):
        with self.assertRaises(blocks.BlockError):
            blocks.lag_fit(*lag_record(0.05e-9, 60e-9, 0.1, -8e-9, [(0.0, 10e-3)]))
        with self.assertRaises(blocks.BlockError):
            blocks.lag_fit(*lag_record(3e-9, 10e-6, 0.95, -8e-9, [(0.0, 10e-3)]))

    def test_garbled(self):
        time, vctrl, entries, change = lag_record(3.6e-9, 64e-9, 0.1, -8.86e-9, [(0.0, 10e-3)])
        for args in ((time, vctrl[:-1], entries, change), (time[::-1], vctrl, entries, change),
                     (time, vctrl, entries[:10], change[:10]), (time, vctrl, entries, change[:-1]),
                     (time, vctrl, entries + 20e-9, change), (time, np.full_like(vctrl, 0.73), entries, change),
                     (time, vctrl, entries, np.where(change < -50e-12, np.nan, change)),
                     (time, vctrl, entries, np.zeros_like(change))):
            with self.assertRaises(blocks.BlockError):
                blocks.lag_fit(*args)


def pump_current(time, charges, base=2e-6):
    """A steady current with a 0.25 ns pulse of each charge 0.2 ns after each edge."""
    current = np.full_like(time, base)
    for cycle, charge in enumerate(charges):
        start = 1e-9 + cycle * PERIOD + 0.2e-9
        current = current + np.where((time >= start) & (time < start + 0.25e-9), charge / 0.25e-9, 0.0)
    return current


class CycleCharges(unittest.TestCase):
    def test_known_charges(self):
        time = np.arange(0.0, 60e-9, 5e-12)
        charges = [1e-15, -2e-15, 0.5e-15, 3e-15]
        edges = 1e-9 + np.arange(1, 4) * PERIOD
        found = blocks.cycle_charges(time, pump_current(time, charges), edges, PERIOD)
        np.testing.assert_allclose(found, np.array(charges[1:]) + 2e-6 * PERIOD, atol=0.05e-15)

    def test_garbled(self):
        time = np.arange(0.0, 30e-9, 5e-12)
        current = pump_current(time, [1e-15] * 5)
        edges = 1e-9 + np.arange(1, 4) * PERIOD
        for args in ((time, current[:-1], edges), (time[::-1], current, edges), (time, current, edges[::-1]),
                     (time, np.where(time > 10e-9, np.nan, current), edges), (time, current, edges + 20e-9),
                     (time, current, np.array([]))):
            with self.assertRaises(blocks.BlockError):
                blocks.cycle_charges(*args, PERIOD)


def settling_record(tau, amplitude, final=0.03e-15, cycles=40):
    return final + amplitude * np.exp(-np.arange(cycles) * PERIOD / tau)


class PumpSettling(unittest.TestCase):
    def test_known_answer(self):
        lag, coupling, fit = blocks.pump_settling(settling_record(12e-9, -0.9e-15), 10e-3, 3.75e-9, PERIOD)
        self.assertAlmostEqual(lag, 12e-9, delta=0.02 * 12e-9)
        expected = -0.9e-15 / 10e-3 * np.exp(3.75e-9 / 12e-9)
        self.assertAlmostEqual(coupling, expected, delta=0.02 * abs(expected))
        self.assertAlmostEqual(fit.final, 0.03e-15, delta=0.001e-15)

    def test_sign_and_size(self):
        # a rising charge after a falling step is a negative coupling, and the step's size divides
        _, rising, _ = blocks.pump_settling(settling_record(8e-9, 0.4e-15), 10e-3, 3.75e-9, PERIOD)
        _, falling, _ = blocks.pump_settling(settling_record(8e-9, 0.4e-15), -5e-3, 3.75e-9, PERIOD)
        self.assertGreater(rising, 0)
        self.assertAlmostEqual(falling, -2 * rising, delta=0.02 * abs(rising))
        slow, _, _ = blocks.pump_settling(settling_record(16e-9, 0.4e-15), 10e-3, 3.75e-9, PERIOD)
        self.assertAlmostEqual(slow, 16e-9, delta=0.02 * 16e-9)

    def test_settled_in_the_step_cycle(self):
        record = np.full(40, 0.03e-15) + 0.005e-15 * np.sin(np.arange(40))
        self.assertEqual(blocks.pump_settling(record, 10e-3, 3.75e-9, PERIOD), (0.0, 0.0, None))

    def test_recorded_tt_pump(self):
        # the tt pump's charge after a 10 mV step dips and then swings back over about 20 cycles,
        # which one exponential does not fit
        charges = np.loadtxt(CASES / "pump_settling_tt.txt")
        with self.assertRaises(blocks.BlockError):
            blocks.pump_settling(charges, 10e-3, 3.785e-9, PERIOD)

    def test_garbled(self):
        record = settling_record(12e-9, -0.9e-15)
        for args in ((record[:blocks.PUMP_AFTER - 1], 10e-3, 3.75e-9), (np.where(record > 0, np.nan, record), 10e-3, 3.75e-9),
                     ("0.1 0.2", 10e-3, 3.75e-9), (record, 0.0, 3.75e-9), (record, 10e-3, -1e-9),
                     (record, float("nan"), 3.75e-9), ([], 10e-3, 3.75e-9)):
            with self.assertRaises(blocks.BlockError):
                blocks.pump_settling(*args, PERIOD)


class BandSums(unittest.TestCase):
    def test_sums(self):
        measured = {0: 3.0, 1: 3.2, 2: 3.4, 4: 3.8, 8: 4.6}
        values = blocks.superposed(measured)
        self.assertAlmostEqual(values[15], 3.0 + 0.2 + 0.4 + 0.8 + 1.6)
        self.assertAlmostEqual(values[6], 3.0 + 0.4 + 0.8)
        self.assertAlmostEqual(values[9], 3.0 + 0.2 + 1.6)

    def test_measured_kept(self):
        values = blocks.superposed({0: 3.0, 1: 3.2, 2: 3.4, 4: 3.8, 8: 4.6, 15: 5.9})
        self.assertEqual(values[15], 5.9)

    def test_missing_bit(self):
        with self.assertRaises(blocks.BlockError):
            blocks.superposed({0: 3.0, 1: 3.2, 2: 3.4, 8: 4.6})


def physical_table(points, fixed=1.5e-9):
    """D(b, v) = F + G(b) / I(v): a fixed part and one that scales with the band capacitance."""
    current = {point: 1.0 + 2.2 * max(point - 0.43, 0.0) for point in points}
    return {(band, point): fixed + (2.0e-9 + 0.25e-9 * band) / current[point]
            for band in range(16) for point in points}


class BandScale(unittest.TestCase):
    points = [0.43, 0.58, 0.672, 0.692, 0.712, 0.732, 0.757, 0.782, 0.807, 0.832]
    vfast = 0.732

    def derive(self, kept, other, table):
        column = {point: table[kept, point] for point in self.points}
        checks = {point: table[other, point] for point in (self.points[0], self.points[-1])}
        scale = blocks.band_scale(column, self.vfast, (table[kept, self.vfast], table[other, self.vfast]), checks)
        return {(band, point): column[point] + scale[point] * (table[band, self.vfast] - table[kept, self.vfast])
                for band in range(16) for point in self.points}, scale

    def test_exact_for_fixed_and_scaled_parts(self):
        table = physical_table(self.points)
        for kept, other in ((10, 0), (3, 15)):
            derived, scale = self.derive(kept, other, table)
            self.assertEqual(scale[self.vfast], 1.0)
            for key, value in table.items():
                self.assertAlmostEqual(derived[key], value, delta=1e-15)

    def test_fixed_part(self):
        table = physical_table(self.points, fixed=0.8e-9)
        _, scale = self.derive(10, 0, table)
        for point in (self.points[0], self.points[-1]):
            self.assertAlmostEqual(blocks.fixed_part(table[10, point], table[10, self.vfast], scale[point]),
                                   0.8e-9, delta=1e-15)

    def test_scale_direction(self):
        # a band's step grows where the line is slow and shrinks where it is fast
        _, scale = self.derive(10, 0, physical_table(self.points))
        self.assertGreater(scale[self.points[0]], 1.5)
        self.assertLess(scale[self.points[-1]], 1.0)

    def test_same_delay_fails(self):
        table = physical_table(self.points)
        column = {point: table[10, point] for point in self.points}
        with self.assertRaises(blocks.BlockError):
            blocks.band_scale(column, self.vfast, (table[10, self.vfast], table[10, self.vfast]), {})

    def test_missing_check_side(self):
        table = physical_table(self.points)
        column = {point: table[10, point] for point in self.points}
        checks = {self.points[0]: table[0, self.points[0]]}
        with self.assertRaises(blocks.BlockError):
            blocks.band_scale(column, self.vfast, (table[10, self.vfast], table[0, self.vfast]), checks)


class Sampler(unittest.TestCase):
    window = 100e-12

    def decide(self, delay, duty=0.5, gap=0.0):
        return blocks.sampler_decision(delay, PERIOD, duty, gap, self.window)

    def test_in_window(self):
        for delay in (PERIOD - 90e-12, PERIOD, PERIOD + 90e-12):
            self.assertEqual(self.decide(delay), (False, False, False))

    def test_early_and_late(self):
        self.assertEqual(self.decide(PERIOD - 120e-12), (True, False, False))
        self.assertEqual(self.decide(PERIOD + 120e-12), (False, True, False))

    def test_long(self):
        self.assertTrue(self.decide(1.2 * PERIOD)[2])
        self.assertFalse(self.decide(1.1 * PERIOD)[2])

    def test_search(self):
        delays = [3.2e-9 + 0.185e-9 * band for band in range(16)]
        gaps = [20e-12] * 16
        # band 10 is 5.05 ns, inside T + W; band 11 is 5.235 ns, late
        self.assertEqual(blocks.search_band(delays, gaps, PERIOD, 0.5, self.window), 10)
        self.assertEqual(blocks.search_band(delays[::-1], gaps, PERIOD, 0.5, self.window), 15)

    def test_search_all_late(self):
        delays = [5.3e-9 + 0.1e-9 * band for band in range(16)]
        self.assertEqual(blocks.search_band(delays, [0.0] * 16, PERIOD, 0.5, self.window), 0)


class Points(unittest.TestCase):
    def check_grid(self, points, vlo, vfast):
        self.assertEqual(points[0], vlo)
        self.assertAlmostEqual(points[-1], vfast + 0.1, places=9)
        self.assertIn(vfast, points)
        self.assertTrue(np.all(np.diff(points) > 0))
        self.assertGreaterEqual(len(points), 6)

    def test_dense_around_lock_below_vfast(self):
        points = blocks.vctrl_points(0.4946, 0.7741, lock=0.6533, measured=[0.653])
        self.check_grid(points, 0.4946, 0.7741)
        self.assertIn(0.653, points)
        dense = [point for point in points if point >= 0.6533 - 0.03]
        self.assertLessEqual(max(np.diff(dense)), 0.025 + 1e-9)
        self.assertLessEqual(max(np.diff(points)), 0.15 + 1e-9)
        self.assertTrue(any(gap > 0.025 for gap in np.diff(points)))

    def test_dense_around_lock_above_vfast(self):
        points = blocks.vctrl_points(0.4287, 0.732, lock=0.7418)
        self.check_grid(points, 0.4287, 0.732)
        dense = [point for point in points if point >= 0.7418 - 0.03]
        self.assertLessEqual(max(np.diff(dense)), 0.025 + 1e-9)
        self.assertGreater(min(dense), 0.70)

    def test_no_lock(self):
        points = blocks.vctrl_points(0.4287, 0.732)
        self.check_grid(points, 0.4287, 0.732)
        self.assertLessEqual(max(np.diff([point for point in points if point >= 0.702])), 0.025 + 1e-9)

    def test_measured_outside_ignored(self):
        points = blocks.vctrl_points(0.4287, 0.732, measured=[0.2, 0.95])
        self.check_grid(points, 0.4287, 0.732)

    def test_vfast_below_vlo(self):
        with self.assertRaises(blocks.BlockError):
            blocks.vctrl_points(0.8, 0.732)

    def test_locate(self):
        column = {0.43: 7.4e-9, 0.73: 5.1e-9, 0.83: 4.4e-9}
        self.assertAlmostEqual(blocks.locate(column, 5.0e-9), 0.73 + 0.1 / 7, places=9)
        self.assertAlmostEqual(blocks.locate(column, 6.0e-9), 0.73 - 0.3 * 0.9 / 2.3, places=9)
        self.assertIsNone(blocks.locate(column, 4.0e-9))
        self.assertIsNone(blocks.locate(column, 8.0e-9))


def parameters(points=None):
    points = points or blocks.vctrl_points(0.43, 0.732)
    table = physical_table(points)
    delay = np.array([[table[band, point] for point in points] for band in range(16)])
    measured = np.zeros(delay.shape, dtype=bool)
    measured[10] = True
    measured[[0, 1, 2, 4, 8, 15], points.index(0.732)] = True
    return blocks.Parameters(
        vdd=1.8, vfast=0.732, vlo=0.43, vctrl=points, delay=delay, measured=measured,
        high_gap=np.full(16, 20e-12), gap_measured=np.arange(16) < 3, kept_band=10, check_band=0,
        iup=np.full(len(points), 55e-6), idn=np.full(len(points), 54.9e-6), cloop=3.5e-12, overlap=340e-12,
        window=100e-12, ref_delay=200e-12, div_delay=330e-12, detector=100e-12, pulse=200e-12, combiner=640e-12,
        retime=430e-12, release=410e-12)


def with_lag(item, fast=3.8e-9, slow=61e-9, share=0.115):
    item.line_lag, item.line_slow_lag, item.line_slow_share = fast, slow, share
    return item


def with_pump(item, lag=12e-9, coupling=-0.12e-12):
    item.pump_lag, item.pump_coupling = lag, coupling
    return item


def read_keys(text):
    keys = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        words = line.split()
        keys.setdefault(words[0], []).append(words[1:])
    return keys


class ParameterFile(unittest.TestCase):
    def test_every_key(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "params.txt"
            parameters().write(path)
            keys = read_keys(path.read_text())
        points = len(keys["vctrl"])
        self.assertEqual(int(keys["points"][0][0]), points)
        self.assertEqual(len(keys["delay"]), 16 * points)
        self.assertEqual(len(keys["high_gap"]), 16)
        self.assertEqual(len(keys["iup"]), points)
        self.assertEqual(len(keys["idn"]), points)
        for name in ("vdd", "vfast", "cloop", "overlap", "window", "ref_delay", "div_delay", "detector", "pulse",
                     "combiner", "retime", "release", "end"):
            self.assertIn(name, keys)
        values = [float(value) for _, value in keys["vctrl"]]
        self.assertGreaterEqual(values[-1], float(keys["vfast"][0][0]) + 0.1)
        self.assertEqual(list(keys)[-1], "end")

    def test_known_value(self):
        text = "\n".join(parameters().lines())
        self.assertIn("cloop 3.500000e-12", text)
        self.assertIn("delay 10 0 ", text)

    def test_line_lag_keys(self):
        keys = read_keys("\n".join(parameters().lines()))
        self.assertNotIn("line_lag", keys)
        lines = with_lag(parameters()).lines()
        self.assertEqual(lines[-4:], ["line_lag 3.800000e-09", "line_slow_lag 6.100000e-08",
                                      "line_slow_share 0.115000", "end"])
        with tempfile.TemporaryDirectory() as folder:
            with_lag(parameters()).write(pathlib.Path(folder) / "params.txt")

    def test_bad_line_lag(self):
        for fast, slow, share in ((3.8e-9, None, 0.1), (3.8e-9, 61e-9, float("nan")), (0.0, 61e-9, 0.1),
                                  (61e-9, 3.8e-9, 0.1), (3.8e-9, 61e-9, 1.2), (3.8e-9, 61e-9, -0.1)):
            with self.assertRaises(blocks.BlockError):
                with_lag(parameters(), fast, slow, share).check()

    def test_pump_keys(self):
        keys = read_keys("\n".join(with_lag(parameters()).lines()))
        self.assertNotIn("pump_lag", keys)
        lines = with_pump(with_lag(parameters())).lines()
        self.assertEqual(lines[-3:], ["pump_lag 1.200000e-08", "pump_coupling -1.200000e-13", "end"])
        self.assertEqual(with_pump(parameters(), 0.0, 0.0).lines()[-3:], ["pump_lag 0.000000e+00",
                                                                          "pump_coupling 0.000000e+00", "end"])
        with tempfile.TemporaryDirectory() as folder:
            with_pump(parameters()).write(pathlib.Path(folder) / "params.txt")

    def test_bad_pump(self):
        for lag, coupling in ((12e-9, None), (None, -0.1e-12), (float("nan"), -0.1e-12), (-1e-9, -0.1e-12),
                              (0.0, -0.1e-12), (12e-9, 0.0), (12e-9, float("inf"))):
            with self.subTest(lag=lag, coupling=coupling), self.assertRaises(blocks.BlockError):
                with_pump(parameters(), lag, coupling).check()

    def test_table_lookups(self):
        item = parameters()
        self.assertAlmostEqual(item.delay_at(10, 0.732), item.delay[10, item.vctrl.index(0.732)])
        vctrl = item.vctrl_for(10, 4.9e-9)
        self.assertAlmostEqual(item.delay_at(10, vctrl), 4.9e-9, delta=1e-15)
        with self.assertRaises(blocks.BlockError):
            item.delay_at(10, 0.9)

    def test_bad_tables(self):
        for change in ("descending", "short", "nan", "negative current", "no span", "negative delay"):
            item = parameters()
            if change == "descending":
                item.vctrl = item.vctrl[::-1]
            elif change == "short":
                item.vctrl = item.vctrl[:-1]
            elif change == "nan":
                item.delay[3, 2] = float("nan")
            elif change == "negative current":
                item.idn[0] = -1e-6
            elif change == "no span":
                item.vfast = 0.74
            elif change == "negative delay":
                item.retime = -1e-12
            with self.subTest(change=change), self.assertRaises(blocks.BlockError):
                item.check()


def pfd_wave(up_on, up_off, dn_on, dn_off, release=1.41e-9):
    time = grid(9e-9)
    ref = clock(time, [1.0e-9, 6.0e-9], [3.5e-9, 8.5e-9])
    up = clock(time, [up_on], [up_off])
    dn = clock(time, [dn_on], [dn_off])
    reset = clock(time, [release], [])
    return {"time": time, "v(ref)": ref, "v(up)": up, "v(dn)": dn, "v(xpfd.reset_n)": reset}


class PfdFigures(unittest.TestCase):
    def test_known_overlap(self):
        overlap, release = blocks.pfd_figures(pfd_wave(6.20e-9, 6.56e-9, 6.23e-9, 6.55e-9), VDD, 3.5e-9)
        self.assertAlmostEqual(overlap, 6.55e-9 - 6.23e-9, delta=2e-12)
        self.assertAlmostEqual(release, 0.41e-9, delta=2e-12)

    def test_order_of_up_and_dn(self):
        first = blocks.pfd_figures(pfd_wave(6.20e-9, 6.60e-9, 6.30e-9, 6.50e-9), VDD, 3.5e-9)[0]
        second = blocks.pfd_figures(pfd_wave(6.30e-9, 6.50e-9, 6.20e-9, 6.60e-9), VDD, 3.5e-9)[0]
        self.assertAlmostEqual(first, 0.2e-9, delta=2e-12)
        self.assertAlmostEqual(second, 0.2e-9, delta=2e-12)

    def test_dead_zone(self):
        with self.assertRaises(blocks.BlockError):
            blocks.pfd_figures(pfd_wave(6.2e-9, 6.3e-9, 6.4e-9, 6.5e-9), VDD, 3.5e-9)

    def test_no_release(self):
        with self.assertRaises(blocks.BlockError):
            blocks.pfd_figures(pfd_wave(6.2e-9, 6.5e-9, 6.2e-9, 6.5e-9, release=4.0e-9), VDD, 3.5e-9)


def ip_wave(combiner=640e-12, detector=100e-12, width=200e-12, stage=0.59e-9, missing=None):
    """An IP run: three reference edges, taps stage apart, enables from x1 to x4 as the
    bench drives them."""
    ref_delay, div_delay, retime = 0.2e-9, 0.33e-9, 0.43e-9
    time = grid(19e-9)
    refs = [0.5e-9 + cycle * PERIOD for cycle in range(3)]
    data = {"time": time, "v(ref_in)": clock(time, refs, [edge + PERIOD / 2 for edge in refs[:2]])}
    taps = {tap: [edge + ref_delay + tap * stage for edge in refs] for tap in range(9)}
    for tap, rises in taps.items():
        data[f"v(xdut.t{tap})"] = clock(time, rises, [edge + PERIOD / 2 for edge in rises])
    data["v(clk_logic)"] = clock(time, [refs[1] + div_delay], [refs[0] + 0.26e-9, refs[2] + 0.26e-9])
    en1 = taps[6][1] + retime
    en5 = taps[2][2] + retime
    data["v(xdut.en_tap1)"] = clock(time, [taps[6][0] + retime, en1], [taps[6][0] + 0.8e-9])
    data["v(xdut.en_tap5)"] = clock(time, [en5], [])
    starts = []
    for tap in range(1, 9):
        enabled = {4: 0.0, 8: 0.0}.get(tap, en1 if tap < 5 else en5)
        lost = missing is not None and missing[0] == tap
        falls = [edge + detector for edge in taps[tap] if edge > enabled and not (lost and edge > missing[1])]
        data[f"v(xdut.p{tap})"] = VDD - clock(time, falls, [edge + width for edge in falls])
        starts += falls
    toggles = sorted(edge + combiner for edge in starts if edge + combiner < time[-1] - 0.1e-9)
    data["v(clk_out)"] = clock(time, toggles[0::2], toggles[1::2])
    return data


class IpFigures(unittest.TestCase):
    def test_known_delays(self):
        figures, _ = blocks.ip_figures(ip_wave(), VDD, 2)
        self.assertAlmostEqual(figures["ref_delay"], 0.2e-9, delta=3e-12)
        self.assertAlmostEqual(figures["div_delay"], 0.33e-9, delta=3e-12)
        self.assertAlmostEqual(figures["retime"], 0.43e-9, delta=3e-12)
        self.assertAlmostEqual(figures["detector"], 100e-12, delta=3e-12)
        self.assertAlmostEqual(figures["pulse"], 200e-12, delta=3e-12)
        self.assertAlmostEqual(figures["combiner"], 640e-12, delta=3e-12)

    def test_combiner_longer_than_tap_spacing(self):
        # the TPL toggles once a pulse, so edges pair in order even when the delay exceeds
        # the spacing of the pulses
        figures, _ = blocks.ip_figures(ip_wave(combiner=300e-12, stage=0.5e-9), VDD, 2)
        self.assertAlmostEqual(figures["combiner"], 300e-12, delta=3e-12)
        figures, _ = blocks.ip_figures(ip_wave(combiner=700e-12, stage=0.5e-9), VDD, 2)
        self.assertAlmostEqual(figures["combiner"], 700e-12, delta=3e-12)

    def test_line_longer_than_period(self):
        figures, _ = blocks.ip_figures(ip_wave(stage=0.82e-9), VDD, 2)
        self.assertAlmostEqual(figures["detector"], 100e-12, delta=3e-12)
        self.assertAlmostEqual(figures["combiner"], 640e-12, delta=3e-12)
        self.assertAlmostEqual(figures["retime"], 0.43e-9, delta=3e-12)

    def test_missing_pulse(self):
        with self.assertRaises(blocks.BlockError):
            blocks.ip_figures(ip_wave(missing=(3, 10e-9)), VDD, 2)

    def test_missing_probe(self):
        data = ip_wave()
        del data["v(xdut.en_tap5)"]
        with self.assertRaises(KeyError):
            blocks.ip_figures(data, VDD, 2)

    def test_late_enable(self):
        data = ip_wave()
        time = data["time"]
        data["v(xdut.en_tap5)"] = clock(time, [14.5e-9], [])
        with self.assertRaises(blocks.BlockError):
            blocks.ip_figures(data, VDD, 2)


class Pwl(unittest.TestCase):
    def test_levels(self):
        text = blocks.pwl([1e-9, 2e-9], 1.8)
        self.assertTrue(text.startswith("pwl(0 0 1.000000e-09 0 1.070000e-09 1.8 2.000000e-09 1.8"))
        self.assertTrue(blocks.pwl([1e-9], 1.8, start_high=True).startswith("pwl(0 1.8"))
        with self.assertRaises(blocks.BlockError):
            blocks.pwl([0.0], 1.8)

    def test_band_levels(self):
        self.assertEqual(blocks.band_levels(10, 1.8), [0.0, 1.8, 0.0, 1.8])
        with self.assertRaises(blocks.BlockError):
            blocks.band_levels(16, 1.8)


if __name__ == "__main__":
    unittest.main()
