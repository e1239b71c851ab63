import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import jitter  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREQS = np.logspace(4, 8, 21)


class Integration(unittest.TestCase):
    def test_flat_spectrum(self):
        level = 4e-30
        rms = jitter.rms_jitter(FREQS, np.full(len(FREQS), level))
        self.assertAlmostEqual(rms, math.sqrt(level * (1e8 - 1e4)), delta=1e-6 * rms)

    def test_one_over_f(self):
        psd = 1e-24 / FREQS
        self.assertAlmostEqual(jitter.integrate_spectrum(FREQS, psd), 1e-24 * math.log(1e4), delta=1e-30)

    def test_power_law_between_points(self):
        psd = 1e-20 / FREQS ** 2
        self.assertAlmostEqual(jitter.integrate_spectrum(FREQS, psd), 1e-20 * (1 / 1e4 - 1 / 1e8), delta=1e-30)

    def test_band_inside_the_points(self):
        level = 1e-30
        value = jitter.integrate_spectrum(FREQS, np.full(len(FREQS), level), 1e5, 2e6)
        self.assertAlmostEqual(value, level * 1.9e6, delta=1e-9 * level * 1.9e6)

    def test_white_edge_noise_comes_back_whole(self):
        # a fresh error each edge, 1 ps rms, spread flat up to half the 200 MHz edge rate
        freqs = np.logspace(0, math.log10(0.5 / jitter.PERIOD), 30)
        psd = np.full(len(freqs), jitter.white_edge_density(1e-24))
        self.assertAlmostEqual(jitter.rms_jitter(freqs, psd, 1, 0.5 / jitter.PERIOD), 1e-12, delta=1e-17)

    def test_phase_noise_of_a_known_density(self):
        carrier = 800e6
        psd = 2 * 1e-10 / (2 * math.pi * carrier) ** 2
        self.assertAlmostEqual(float(jitter.phase_noise_dbc(psd, carrier)), -100.0, places=6)

    def test_garbled_spectra_fail(self):
        good = np.full(len(FREQS), 1e-30)
        for freqs, psd in ((FREQS[::-1], good), (FREQS, -good), (FREQS, np.where(FREQS > 1e6, np.nan, good)),
                           (FREQS[:-1], good), (np.concatenate(([0.0], FREQS[1:])), good)):
            with self.assertRaises(jitter.JitterError):
                jitter.integrate_spectrum(freqs, psd)

    def test_band_outside_the_spectrum_fails(self):
        with self.assertRaises(jitter.JitterError):
            jitter.integrate_spectrum(FREQS[1:], np.full(len(FREQS) - 1, 1e-30))


class Loop(unittest.TestCase):
    def test_coefficient_and_bandwidth_agree(self):
        a = jitter.loop_coefficient(5e6)
        self.assertAlmostEqual(a, 1 - math.exp(-2 * math.pi * 5e6 * 5e-9), places=12)
        self.assertAlmostEqual(jitter.loop_bandwidth(a), 5e6, delta=1e-3)

    def test_highpass_corner(self):
        # a slow loop behaves as one pole: half the power at the corner
        bw = 100e3
        a = jitter.loop_coefficient(bw)
        self.assertAlmostEqual(float(jitter.loop_highpass(bw, a)), 0.5, delta=0.005)
        self.assertAlmostEqual(float(jitter.loop_highpass(bw / 100, a)), 1e-4, delta=2e-6)
        self.assertAlmostEqual(float(jitter.loop_highpass(100 * bw, a)), 1.0, delta=0.01)

    def test_highpass_of_a_fast_loop(self):
        a = 0.19
        f = 5e6
        z = np.exp(-2j * np.pi * f * 5e-9)
        expected = abs((1 - z) / (1 - 0.81 * z)) ** 2
        self.assertAlmostEqual(float(jitter.loop_highpass(f, a)), expected, places=12)

    def test_lowpass_holds_a_over_a_squared(self):
        a = jitter.loop_coefficient(5e6)
        self.assertAlmostEqual(float(jitter.loop_lowpass(1.0, a)) * a ** 2, 1.0, places=6)
        self.assertLess(float(jitter.loop_lowpass(100e6, a)), 0.3)

    def test_bad_bandwidth_fails(self):
        for bw in (0, -1e6, float("nan"), None):
            with self.assertRaises(jitter.JitterError):
                jitter.loop_coefficient(bw)


class Taps(unittest.TestCase):
    def test_tap_shares(self):
        a = jitter.loop_coefficient(5e6)
        low, high = 10.0, 90e6
        self.assertAlmostEqual(float(jitter.tap_share_independent(4, low, a)), 0.25, places=6)
        self.assertAlmostEqual(float(jitter.tap_share_independent(8, low, a)), 0.0, places=6)
        expected = 0.5 * 0.5 + 0.25 * float(jitter.loop_highpass(high, a))
        self.assertAlmostEqual(float(jitter.tap_share_independent(4, high, a)), expected, places=12)
        self.assertAlmostEqual(float(jitter.tap_share_common(4, high, a)),
                               0.25 * float(jitter.loop_highpass(high, a)), places=12)

    def test_worst_tap_follows_the_spectrum(self):
        a = jitter.loop_coefficient(5e6)
        slow = 1e-22 / FREQS ** 1.5
        white = np.full(len(FREQS), 1e-32)
        worst, _ = jitter.worst_tap(FREQS, jitter.tap_spectra(FREQS, a, {"line": slow}, {}, {}))
        self.assertEqual(worst, 4)
        worst, values = jitter.worst_tap(FREQS, jitter.tap_spectra(FREQS, a, {"line": white}, {}, {}))
        self.assertEqual(worst, 8)
        self.assertLess(values[4], values[8])

    def test_vctrl_noise_scales_with_the_tap(self):
        a = jitter.loop_coefficient(5e6)
        flat = np.full(len(FREQS), 1e-32)
        _, values = jitter.worst_tap(FREQS, jitter.tap_spectra(FREQS, a, {}, {}, {"pump": flat}))
        self.assertAlmostEqual(values[2] / values[8], 0.25, places=9)
        self.assertAlmostEqual(values[8], jitter.rms_jitter(FREQS, flat), delta=1e-20)


class Sensitivity(unittest.TestCase):
    def test_thermal_variance_of_a_flat_window(self):
        times = np.linspace(0, 200e-12, 41)
        gamma = np.full(41, 5e3)
        white = np.full(41, 2e-23)
        self.assertAlmostEqual(jitter.thermal_variance(times, gamma, white),
                               5e3 ** 2 * 1e-23 * 200e-12, delta=1e-33)

    def test_flicker_adds_in_amplitude_and_ignores_sign(self):
        times = np.linspace(0, 100e-12, 11)
        gamma = np.full(11, -4e3)
        density = np.full(11, 1e-10)
        self.assertAlmostEqual(jitter.flicker_amplitude(times, gamma, density), 4e3 * 1e-10 * 100e-12, delta=1e-25)

    def test_garbled_samples_fail(self):
        times = np.linspace(0, 1e-10, 5)
        with self.assertRaises(jitter.JitterError):
            jitter.thermal_variance(times[::-1], np.ones(5), np.ones(5))
        with self.assertRaises(jitter.JitterError):
            jitter.thermal_variance(times, np.ones(4), np.ones(5))
        with self.assertRaises(jitter.JitterError):
            jitter.flicker_amplitude(times, np.array([1, 1, np.nan, 1, 1]), np.ones(5))
        with self.assertRaises(jitter.JitterError):
            jitter.thermal_variance(times, np.ones(5), -np.ones(5))


class Kicks(unittest.TestCase):
    PERIOD = 5e-9
    STAGE = 620e-12

    def line(self, edges, shifts=(), drift=0.0):
        """Crossings of ref_line and n1 to n8, every stage drifting alike, with a delay added
        from one stage on some edges."""
        times = np.array([[edge * self.PERIOD + k * (self.STAGE + drift * edge) for k in range(9)]
                          for edge in range(edges)])
        for edge, stage, delay in shifts:
            times[edge, stage:] += delay
        return times

    def test_known_sensitivity_and_sign(self):
        kicks = [{"edge": 5 + k, "stage": 3, "node": node,
                  "time": (5 + k) * self.PERIOD + 2 * self.STAGE + 100e-12} for k, node in enumerate(jitter.NODES)]
        shifts = [(kick["edge"], 3, 4e-12 if kick["node"] == "xa" else -2e-12) for kick in kicks]
        # every stage slows by 10 fs an edge, as the band plates settle
        times = self.line(14, shifts, drift=10e-15)
        isf, drift = jitter.isf_from_kicks(times, kicks, (4, 12))
        self.assertAlmostEqual(isf["xa"][0, 1], 4e-12 / jitter.KICK_CHARGE, delta=1e-3)
        self.assertAlmostEqual(isf["xb"][0, 1], -2e-12 / jitter.KICK_CHARGE, delta=1e-3)
        self.assertAlmostEqual(isf["xa"][0, 0], 100e-12 - 2 * 5 * 10e-15, delta=1e-18)
        np.testing.assert_allclose(drift, 2 * 8 * 10e-15, rtol=1e-6)

    def test_output_kick_counts_the_next_stage(self):
        kick = {"edge": 5, "stage": 3, "node": "out", "time": 5 * self.PERIOD + 2 * self.STAGE + 600e-12}
        others = [{"edge": 6 + k, "stage": 1, "node": node, "time": (6 + k) * self.PERIOD + 100e-12}
                  for k, node in enumerate(n for n in jitter.NODES if n != "out")]
        # the kick moves n3 by 1 ps and slows stage 4 by another 0.5 ps
        times = self.line(13, [(5, 3, 1e-12), (5, 4, 0.5e-12)])
        isf, _ = jitter.isf_from_kicks(times, [kick] + others, (4, 12))
        self.assertAlmostEqual(isf["out"][0, 1], 1.5e-12 / jitter.KICK_CHARGE, delta=1e-3)

    def test_kick_without_reference_fails(self):
        kick = {"edge": 12, "stage": 3, "node": "xa", "time": 12 * self.PERIOD}
        with self.assertRaises(jitter.JitterError):
            jitter.isf_from_kicks(self.line(14), [kick], (4, 12))

    def test_schedule_keeps_neighbours_apart(self):
        plan = {node: np.linspace(0, 100e-12, 7) for node in jitter.NODES}
        first = np.arange(9) * self.STAGE
        kicks, trailing = jitter.schedule(plan, first)
        self.assertEqual(len(kicks), 42)
        by_edge = {}
        for kick in kicks:
            by_edge.setdefault(kick["edge"], []).append(kick["stage"])
        for edge, stages in by_edge.items():
            self.assertTrue(all(stage < jitter.STAGES for stage in stages))
            self.assertTrue(all(b - a >= 2 for a, b in zip(sorted(stages), sorted(stages)[1:])))
        self.assertEqual(trailing, max(by_edge) + 1)
        self.assertEqual(min(by_edge), jitter.WARM_EDGES)


class Crossings(unittest.TestCase):
    def test_cubic_beats_linear_on_a_coarse_sine(self):
        time = np.arange(0, 2e-9, 15e-12)
        value = 0.9 + 0.9 * np.sin(2 * np.pi * (time - 0.3e-9) / 1e-9)
        exact = 0.3e-9
        cubic = jitter.crossings_cubic(time, value, 0.9, "rise")
        self.assertAlmostEqual(cubic[0], exact, delta=0.02e-12)
        falls = jitter.crossings_cubic(time, value, 0.9, "fall")
        self.assertAlmostEqual(falls[0], 0.8e-9, delta=0.02e-12)

    def test_exact_on_a_cubic(self):
        time = np.linspace(0, 1, 11)
        value = (time - 0.37) + 2 * (time - 0.37) ** 3
        self.assertAlmostEqual(jitter.crossings_cubic(time, value, 0.0, "rise")[0], 0.37, places=9)


class Inputs(unittest.TestCase):
    GOOD = {"band": 10, "vctrl_lock": 0.74, "overlap": 3e-10, "cloop": 2.6e-12}

    def test_good_params_pass(self):
        jitter.check_params(self.GOOD)

    def test_garbled_params_fail(self):
        for change in ({"band": 16}, {"band": True}, {"band": 10.0}, {"vctrl_lock": float("nan")},
                       {"overlap": -1e-10}, {"cloop": "2p"}, {"line_gain": 0.0}):
            with self.assertRaises(jitter.JitterError, msg=str(change)):
                jitter.check_params({**self.GOOD, **change})
        for key in jitter.REQUIRED:
            with self.assertRaises(jitter.JitterError):
                jitter.check_params({k: v for k, v in self.GOOD.items() if k != key})

    def test_temperature_from_the_header(self):
        self.assertEqual(jitter.corner_temperature("* tt\n.param vdd=1.8\n.temp 125\n"), 125.0)
        self.assertEqual(jitter.corner_temperature(".TEMP -40\n"), -40.0)
        for text in ("* tt\n", ".temp 27\n.temp 125\n", ".temp hot\n"):
            with self.assertRaises(jitter.JitterError):
                jitter.corner_temperature(text)


class Table(unittest.TestCase):
    def test_round_trip(self):
        columns = {"line_thermal": np.linspace(-130, -120, 5), "total": np.linspace(-110, -100, 5)}
        freqs = np.logspace(4, 8, 5)
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "phase_noise.txt"
            jitter.write_table(path, freqs, columns, notes=["estimate"])
            table = jitter.read_table(path)
        np.testing.assert_allclose(table["offset_hz"], freqs, rtol=1e-6)
        np.testing.assert_allclose(table["total"], columns["total"], atol=0.005)

    def test_case_file(self):
        table = jitter.read_table(CASES / "jitter_table_good.txt")
        self.assertEqual(list(table), ["offset_hz", "line_thermal", "pump", "total"])
        self.assertAlmostEqual(table["total"][0], -116.29)

    def test_garbled_tables_fail(self):
        for name in ("jitter_table_garbled.txt", "jitter_table_short_row.txt", "jitter_table_no_header.txt",
                     "jitter_table_nan.txt", "jitter_table_missing.txt"):
            with self.assertRaises(jitter.JitterError, msg=name):
                jitter.read_table(CASES / name)


if __name__ == "__main__":
    unittest.main()
