import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import modelsim  # noqa: E402

TT_PARAMS = pathlib.Path(__file__).resolve().parent / "cases" / "model_params_tt.txt"

GOOD = """\
reset 1.000000000000e-12 0
cycle 0 1.300000000000e-09 4.900000000000e-09 -1.000000000000e-10 0.700000000 5.000000000000e-09
cycle 1 6.300000000000e-09 4.950000000000e-09 -5.000000000000e-11 0.690000000 5.000000000000e-09
logic 1.250000000000e-09 8 136 1 0 0 16
logic 2.125000000000e-08 10 170 0 1 0 73
clk_out 2.000000000000e-08
clk_out 2.250000000000e-08
write 3.000000000000e-08 0 7
read 4.000000000000e-08 1 73
mark 5.000000000000e-08 locked
snapshot 5.500000000000e-08 10 170 0 1 0 73
end 6.000000000000e-08 3 1 0 2 0 0
"""


class ParseTrace(unittest.TestCase):
    def test_known_answer(self):
        trace = modelsim.parse_trace(GOOD)
        np.testing.assert_allclose(trace.cycle_t0, [1.3e-9, 6.3e-9])
        np.testing.assert_allclose(trace.cycle_error, [-100e-12, -50e-12])
        np.testing.assert_allclose(trace.cycle_delay, [4.9e-9, 4.95e-9])
        np.testing.assert_allclose(trace.cycle_vctrl, [0.70, 0.69])
        np.testing.assert_array_equal(trace.band, [8, 10])
        np.testing.assert_array_equal(trace.en, [0x88, 0xAA])
        np.testing.assert_array_equal(trace.hold, [1, 0])
        np.testing.assert_array_equal(trace.locked, [0, 1])
        # STATUS 0x49: state 4 (LOCKED), bad_write 1, lost 0, locked 1
        np.testing.assert_array_equal(trace.state, [1, 4])
        np.testing.assert_array_equal(trace.bad_write, [0, 1])
        np.testing.assert_array_equal(trace.lost, [0, 0])
        np.testing.assert_allclose(trace.clk_out, [20e-9, 22.5e-9])
        self.assertEqual(trace.writes, [(30e-9, 0, 7)])
        self.assertEqual(trace.reads, [(40e-9, 1, 73)])
        self.assertEqual(trace.mark("locked"), 50e-9)
        self.assertIsNone(trace.mark("cal_fail"))
        self.assertEqual(trace.snapshots[0][1:], (10, 170, 0, 1, 0, 73))
        self.assertIsNone(trace.timeout)
        self.assertEqual(trace.failures, 3)
        self.assertEqual(trace.check_failures, {"lock": 1, "band": 0, "pattern": 2, "spacing": 0, "enable": 0})

    def test_logic_record_in_force(self):
        trace = modelsim.parse_trace(GOOD)
        self.assertEqual(trace.logic_at(21.25e-9), 1)
        self.assertEqual(trace.logic_at(21.24e-9), 0)
        with self.assertRaises(modelsim.TraceError):
            trace.logic_at(1e-9)

    def test_timeout_line(self):
        trace = modelsim.parse_trace(GOOD.replace("end ", "timeout 5.9e-08\nend "))
        self.assertEqual(trace.timeout, 59e-9)

    def garbled(self, text):
        with self.assertRaises(modelsim.TraceError):
            modelsim.parse_trace(text)

    def test_missing_input(self):
        self.garbled("")

    def test_missing_end(self):
        self.garbled(GOOD.replace("end 6.000000000000e-08 3 1 0 2 0 0\n", ""))

    def test_line_after_end(self):
        self.garbled(GOOD + "clk_out 7e-08\n")

    def test_unknown_record(self):
        self.garbled(GOOD.replace("clk_out 2.0", "clk_in 2.0"))

    def test_short_and_long_lines(self):
        self.garbled(GOOD.replace("write 3.000000000000e-08 0 7", "write 3.000000000000e-08 0"))
        self.garbled(GOOD.replace("read 4.000000000000e-08 1 73", "read 4.000000000000e-08 1 73 1"))

    def test_unparsed_numbers(self):
        self.garbled(GOOD.replace("4.950000000000e-09", "4.95ns"))
        self.garbled(GOOD.replace("0.690000000", "nan"))
        self.garbled(GOOD.replace("logic 1.250000000000e-09 8 136", "logic 1.250000000000e-09 8.5 136"))

    def test_empty_line(self):
        self.garbled(GOOD.replace("clk_out 2.000000000000e-08\n", "clk_out 2.000000000000e-08\n\n"))

    def test_cycle_numbering(self):
        self.garbled(GOOD.replace("cycle 1 ", "cycle 2 "))

    def test_time_order(self):
        self.garbled(GOOD.replace("clk_out 2.250000000000e-08", "clk_out 1.950000000000e-08"))


def tt_lines():
    return TT_PARAMS.read_text().splitlines()


def value(lines, key):
    return float(next(line.split()[-1] for line in lines if line.split()[:1] == [key]))


def entry(lines, prefix):
    return float(next(line.split()[-1] for line in lines if line.startswith(prefix + " ")))


def lagged(lines, fast, slow, share):
    return lines[:-1] + [f"line_lag {fast:.6e}", f"line_slow_lag {slow:.6e}", f"line_slow_share {share:.6f}", "end"]


def pumped(lines, lag, coupling):
    return lines[:-1] + [f"pump_lag {lag:.6e}", f"pump_coupling {coupling:.6e}", "end"]


def table(lines, band):
    points = int(value(lines, "points"))
    return ([entry(lines, f"vctrl {index}") for index in range(points)],
            [entry(lines, f"delay {band} {index}") for index in range(points)])


class ModelRuns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.simulator = modelsim.Simulator(pathlib.Path(cls.folder.name) / "build")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, lines, name):
        path = pathlib.Path(self.folder.name) / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def pumps(self, up, down):
        lines = []
        for line in tt_lines():
            words = line.split()
            if words[:1] == ["iup"]:
                line = f"iup {words[1]} {up:.6e}"
            elif words[:1] == ["idn"]:
                line = f"idn {words[1]} {down:.6e}"
            lines.append(line)
        return lines

    def test_line_delay_interpolated(self):
        # no pump current: the line holds the table's delay at the preset vctrl
        path = self.params(self.pumps(0.0, 0.0), "still")
        result = modelsim.decay(path, 3, 0.6, 5e-9, 6, simulator=self.simulator)
        # vctrl 0.6 V lies halfway between points 1 (0.5 V) and 2 (0.7 V)
        lines = tt_lines()
        expected = (entry(lines, "delay 3 1") + entry(lines, "delay 3 2")) / 2
        np.testing.assert_allclose(result.delay, expected, atol=10e-15)
        np.testing.assert_allclose(result.error, expected - 5e-9, atol=10e-15)
        np.testing.assert_allclose(result.period, 5e-9, atol=1e-15)
        np.testing.assert_allclose(result.vctrl, 0.6, atol=1e-12)

    def test_first_correction(self):
        # unequal pump currents, so a swapped sign, a lost overlap or a factor of two shows
        up, down = 60e-6, 40e-6
        lines = self.pumps(up, down)
        path = self.params(lines, "pump")
        start = 0.69
        result = modelsim.decay(path, 10, start, 5e-9, 4, simulator=self.simulator)
        late = result.error[0]
        self.assertGreater(late, 50e-12)
        overlap, cloop = value(lines, "overlap"), value(lines, "cloop")
        expected = start + (up * (late + overlap) - down * overlap) / cloop
        self.assertAlmostEqual(result.vctrl[1], start, delta=1e-9)
        self.assertAlmostEqual(result.vctrl[2], expected, delta=1e-6)

    def test_line_lag(self):
        # the first correction lands while cycle 1's edge is in the line; its later stages see
        # vctrl through the two lags
        lines = self.pumps(60e-6, 40e-6)
        fast, slow, share = 2e-9, 20e-9, 0.25
        plain = modelsim.decay(self.params(lines, "no_lag"), 10, 0.69, 5e-9, 3, simulator=self.simulator)
        result = modelsim.decay(self.params(lagged(lines, fast, slow, share), "lag"), 10, 0.69, 5e-9, 3,
                                simulator=self.simulator)
        self.assertGreater(result.error[0], 50e-12)
        self.assertAlmostEqual(result.delay[0], plain.delay[0], delta=1e-15)
        moved = result.t0[0] + result.delay[0] + value(lines, "overlap")
        start, end = result.vctrl[1], result.vctrl[2]
        points, delays = table(lines, 10)
        time = result.t0[1]
        for _ in range(8):
            since = time - moved
            bias = start if since < 0 else end + (start - end) * (
                (1 - share) * np.exp(-since / fast) + share * np.exp(-since / slow))
            time += np.interp(bias, points, delays) / 8
        self.assertAlmostEqual(result.delay[1], time - result.t0[1], delta=50e-15)
        self.assertGreater(result.delay[1] - plain.delay[1], 2e-12)

    def test_pump_coupling(self):
        # the first transfer moves vctrl and the second carries the coupling times that move,
        # decayed over the time between the transfers
        lines = self.pumps(60e-6, 40e-6)
        lag = 12e-9
        plain = modelsim.decay(self.params(lines, "no_pump"), 10, 0.69, 5e-9, 4, simulator=self.simulator)
        overlap, cloop = value(lines, "overlap"), value(lines, "cloop")
        transfers = [plain.t0[cycle] + max(plain.error[cycle - 1], 0.0) + overlap for cycle in (1, 2)]
        moved = plain.vctrl[2] - plain.vctrl[1]
        self.assertGreater(moved, 5e-3)
        for coupling in (0.2e-12, -0.2e-12):
            result = modelsim.decay(self.params(pumped(lines, lag, coupling), "pump_coupling"), 10, 0.69, 5e-9, 4,
                                    simulator=self.simulator)
            np.testing.assert_allclose(result.vctrl[:3], plain.vctrl[:3], atol=1e-9)
            expected = coupling * moved * np.exp(-(transfers[1] - transfers[0]) / lag) / cloop
            self.assertAlmostEqual(result.vctrl[3] - plain.vctrl[3], expected, delta=0.01 * abs(expected))
            self.assertEqual(np.sign(result.vctrl[3] - plain.vctrl[3]), np.sign(coupling))
        settled = modelsim.decay(self.params(pumped(lines, 0.0, 0.0), "pump_none"), 10, 0.69, 5e-9, 4,
                                 simulator=self.simulator)
        np.testing.assert_allclose(settled.vctrl, plain.vctrl, atol=1e-12)

    def test_early_line_is_slowed(self):
        path = self.params(self.pumps(50e-6, 50e-6), "early")
        result = modelsim.decay(path, 10, 0.75, 5e-9, 40, simulator=self.simulator)
        self.assertLess(result.error[0], -50e-12)
        self.assertLess(result.vctrl[-1], 0.75)
        self.assertLess(abs(result.error[-1]), 5e-12)

    def test_period_step(self):
        path = self.params(tt_lines(), "step")
        result = modelsim.decay(path, 10, 0.7, 5e-9, 12, period_step_at=5, new_period=4.9e-9,
                                simulator=self.simulator)
        np.testing.assert_allclose(result.period[:5], 5e-9, atol=1e-15)
        np.testing.assert_allclose(result.period[5:], 4.9e-9, atol=1e-15)

    def test_check_failure_raises(self):
        path = self.params(tt_lines(), "pattern")
        stimulus = ["band 10", "hold 0", "en 255", "wait 100e-9", "stop"]
        with self.assertRaises(modelsim.AssertionFailure) as caught:
            self.simulator.run(path, stimulus, name="pattern", open_loop=True)
        self.assertGreater(caught.exception.trace.check_failures["pattern"], 0)
        trace = self.simulator.run(path, stimulus, name="pattern_counted", open_loop=True, check=False)
        self.assertEqual(trace.failures, trace.check_failures["pattern"])

    def fails(self, lines, name, vctrl_start=None):
        path = self.params(lines, name)
        with self.assertRaises(modelsim.SimulationError):
            self.simulator.run(path, ["band 10", "hold 0", "wait 20e-9", "stop"], name=name, open_loop=True,
                               vctrl_start=vctrl_start)

    def test_good_parameters_run(self):
        path = self.params(tt_lines(), "good")
        trace = self.simulator.run(path, ["band 10", "hold 0", "wait 20e-9", "stop"], name="good", open_loop=True)
        self.assertGreater(len(trace.cycle_t0), 1)

    def test_missing_parameter_file(self):
        with self.assertRaises(modelsim.SimulationError):
            self.simulator.run(pathlib.Path(self.folder.name) / "none.txt", ["stop"], open_loop=True)

    def test_garbled_parameters(self):
        lines = tt_lines()
        self.fails([line for line in lines if line != "end"], "no_end")
        self.fails([line for line in lines if not line.startswith("cloop")], "no_cloop")
        self.fails([line for line in lines if not line.startswith("delay 7 3 ")], "no_delay_entry")
        self.fails([line for line in lines if not line.startswith("release")], "no_release")
        self.fails(lines[:-1] + ["window 80e-12", "end"], "repeated_key")
        self.fails(lines[:-1] + ["gain 3", "end"], "unknown_key")
        self.fails([line.replace("90e-12", "90ps") for line in lines], "unit_suffix")
        self.fails([line.replace("2.6e-12", "two") for line in lines], "word")
        self.fails([line.replace("vctrl 3 0.80", "vctrl 3 0.60") for line in lines], "not_ascending")
        self.fails(lines + ["vdd 1.8"], "after_end")

    def test_garbled_line_lag(self):
        lines = tt_lines()
        self.fails(lines[:-1] + ["line_lag 3e-9", "end"], "lag_alone")
        self.fails(lagged(lines, 3e-9, 60e-9, 0.1)[:-2] + ["end"], "no_share")
        self.fails(lagged(lines, 60e-9, 3e-9, 0.1), "slow_shorter")
        self.fails(lagged(lines, -3e-9, 60e-9, 0.1), "negative_lag")
        self.fails(lagged(lines, 3e-9, 60e-9, 1.5), "share_above_one")
        self.fails(lagged(lines, 3e-9, 60e-9, 0.1)[:-1] + ["line_lag 3e-9", "end"], "repeated_lag")
        self.fails([line.replace("line_slow_share 0.1", "line_slow_share 10%")
                    for line in lagged(lines, 3e-9, 60e-9, 0.1)], "lag_unit")

    def test_garbled_pump(self):
        lines = tt_lines()
        self.fails(lines[:-1] + ["pump_lag 12e-9", "end"], "pump_lag_alone")
        self.fails(lines[:-1] + ["pump_coupling -1e-13", "end"], "pump_coupling_alone")
        self.fails(pumped(lines, -12e-9, -1e-13), "pump_negative_lag")
        self.fails(pumped(lines, 0.0, -1e-13), "pump_coupling_without_lag")
        self.fails(pumped(lines, 12e-9, -1e-13)[:-1] + ["pump_lag 12e-9", "end"], "pump_repeated")
        self.fails([line.replace("pump_coupling -1.000000e-13", "pump_coupling -0.1pC")
                    for line in pumped(lines, 12e-9, -1e-13)], "pump_unit")
        self.fails([line.replace("pump_lag 1.200000e-08", "pump_lag twelve")
                    for line in pumped(lines, 12e-9, -1e-13)], "pump_word")
        trace = self.simulator.run(self.params(pumped(lines, 12e-9, -1e-13), "pump_good"),
                                   ["band 10", "hold 0", "wait 20e-9", "stop"], name="pump_good", open_loop=True)
        self.assertGreater(len(trace.cycle_t0), 1)

    def test_vctrl_outside_table(self):
        self.fails(tt_lines(), "outside", vctrl_start=1.9)


if __name__ == "__main__":
    unittest.main()
