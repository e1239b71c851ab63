import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

MEASURE = pathlib.Path(__file__).resolve().parents[1] / "benches" / "duty_measure.ctl"
PERIOD = 5e-9
VDD = 1.8
RAMP = 40e-12
# third t0 edge of the bench's reference, and the window start 0.3 periods after it
THIRD_T0 = 0.7e-9 + 2 * PERIOD
WINDOW = THIRD_T0 + 0.3 * PERIOD
STOP = 20e-9

SETUP = """let period = 5e-9
let half = 0.9
let accept = 4e-12
let done = 1
let state = 0
let k = 0
let level = 0
let start = 0
let gap = vector(9)
let high = vector(4)
let cycle = vector(4)
let duty = vector(4)
let worst = 0
let long_ps = 0
let long0_ps = 0
let long1_ps = 0
let duty0 = 0
let duty1 = 0
let valid = 1
let duty_pct = 0
let duty_low_pct = 0
let duty_high_pct = 0
"""


def pwl(rises, falls, start_high=False):
    """Points of a clock whose mid-rail crossings fall exactly on the given times."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for time, up in edges:
        points += [(time - RAMP / 2, level), (time + RAMP / 2, VDD * up)]
        level = VDD * up
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def tap_edges(long_ps, wavefronts=4, missing=None):
    """Rising and falling edges of t0 to t8 for a line long_ps longer than a period."""
    pitch = (PERIOD + long_ps * 1e-12) / 8
    taps = []
    for tap in range(9):
        count = 2 if tap == missing else wavefronts
        rises = [0.7e-9 + wave * PERIOD + tap * pitch for wave in range(count)]
        taps.append((rises, [rise + 0.45 * PERIOD for rise in rises]))
    return taps


def toggle_clock(long_ps, stretch_ps, start_high, delay=0.7e-9):
    """Output that toggles one delay after every tap edge from t1 to t8, each high time
    stretch_ps longer than its interval."""
    pitch = (PERIOD + long_ps * 1e-12) / 8
    edges = sorted(0.7e-9 + wave * PERIOD + tap * pitch + delay for wave in range(4) for tap in range(1, 9))
    rises, falls = [], []
    high = start_high
    for time in edges:
        if high:
            falls.append(time + stretch_ps * 0.5e-12)
        else:
            rises.append(time - stretch_ps * 0.5e-12)
        high = not high
    return rises, falls


def cycle_clock(duties, cycle=1.25e-9):
    """Output with the given duty cycles in the bench's window, 50% cycles around them."""
    rises, falls = [], []
    first = WINDOW + 0.1e-9
    time = first - 3 * cycle
    for duty in [50, 50, 50] + list(duties) + [50, 50]:
        rises.append(time)
        falls.append(time + duty / 100 * cycle)
        time += cycle
    return rises, falls


def run(taps, clock0, clock1, stop=STOP):
    """Measure both power-up states with the bench's own code; the log text."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not installed")
    lines = ["duty measurement case"]
    for tap, (rises, falls) in enumerate(taps):
        lines += [f"vt{tap} t{tap} 0 pwl({pwl(rises, falls)})", f"rt{tap} t{tap} 0 1k"]
    lines += [f"vclk clk_out 0 pwl({pwl(*clock0)})", "rclk clk_out 0 1k", ".control", SETUP]
    lines += [f"tran 1p {stop:.4e} 0 5p", f".include {MEASURE}", "let state = 1"]
    lines += [f"alter @vclk[pwl] = [ {pwl(*clock1)} ]", f"tran 1p {stop:.4e} 0 5p", f".include {MEASURE}"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "case.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    return float(found[-1]) if found else None


class KnownAnswer(unittest.TestCase):
    def test_stretched_high_time_is_worst_with_the_short_interval_low(self):
        # pitch 628.75 ps, short interval 598.75 ps; state 0 holds it low
        taps = tap_edges(30)
        log = run(taps, toggle_clock(30, 4, False), toggle_clock(30, 4, True))
        self.assertAlmostEqual(figure(log, "duty_state0_pct"), 100 * 632.75 / 1227.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_state1_pct"), 100 * 602.75 / 1227.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_pct"), 100 * 632.75 / 1227.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "line_long_state0_ps"), 30, delta=0.05)
        self.assertAlmostEqual(figure(log, "state0_gap8_ps"), 598.75, delta=0.05)

    def test_shortened_high_time_is_worst_with_the_short_interval_high(self):
        taps = tap_edges(30)
        log = run(taps, toggle_clock(30, -4, False), toggle_clock(30, -4, True))
        self.assertAlmostEqual(figure(log, "duty_state0_pct"), 100 * 624.75 / 1227.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_pct"), 100 * 594.75 / 1227.5, delta=0.01)


class WorstCycle(unittest.TestCase):
    def test_low_cycle_first(self):
        log = run(tap_edges(30), cycle_clock([47, 51, 50, 50]), cycle_clock([50, 50, 50, 50]))
        self.assertAlmostEqual(figure(log, "duty_pct"), 47, delta=0.01)

    def test_high_cycle_last(self):
        log = run(tap_edges(30), cycle_clock([50, 49, 50, 53.5]), cycle_clock([51, 50, 50, 50]))
        self.assertAlmostEqual(figure(log, "duty_pct"), 53.5, delta=0.01)

    def test_worse_state_second(self):
        log = run(tap_edges(30), cycle_clock([51, 50, 50, 50]), cycle_clock([50, 50, 47.5, 50]))
        self.assertAlmostEqual(figure(log, "duty_pct"), 47.5, delta=0.01)


class LowestAndHighest(unittest.TestCase):
    def test_stretched_high_time_lowest_in_state_1_highest_in_state_0(self):
        # state 1 holds the short interval high, state 0 holds it low
        log = run(tap_edges(30), toggle_clock(30, 4, False), toggle_clock(30, 4, True))
        self.assertAlmostEqual(figure(log, "duty_low_pct"), 100 * 602.75 / 1227.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_high_pct"), 100 * 632.75 / 1227.5, delta=0.01)

    def test_shortened_high_time(self):
        log = run(tap_edges(30), toggle_clock(30, -4, False), toggle_clock(30, -4, True))
        self.assertAlmostEqual(figure(log, "duty_low_pct"), 100 * 594.75 / 1227.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_high_pct"), 100 * 624.75 / 1227.5, delta=0.01)

    def test_unequal_cycles_low_first(self):
        log = run(tap_edges(30), cycle_clock([47.5, 51, 50, 52.5]), cycle_clock([50, 50, 50, 50]))
        self.assertAlmostEqual(figure(log, "duty_low_pct"), 47.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_high_pct"), 52.5, delta=0.01)

    def test_unequal_cycles_high_first(self):
        log = run(tap_edges(30), cycle_clock([52.5, 50, 51, 47.5]), cycle_clock([50, 50, 50, 50]))
        self.assertAlmostEqual(figure(log, "duty_low_pct"), 47.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_high_pct"), 52.5, delta=0.01)

    def test_state_0_lowest_state_1_highest(self):
        log = run(tap_edges(30), cycle_clock([50, 48, 50.5, 50]), cycle_clock([49, 50, 50, 53]))
        self.assertAlmostEqual(figure(log, "duty_low_pct"), 48, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_high_pct"), 53, delta=0.01)

    def test_state_1_lowest_state_0_highest(self):
        log = run(tap_edges(30), cycle_clock([49, 50, 50, 53]), cycle_clock([50, 48, 50.5, 50]))
        self.assertAlmostEqual(figure(log, "duty_low_pct"), 48, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_high_pct"), 53, delta=0.01)

    def test_worse_state_is_not_the_lowest(self):
        # state 0 is furthest from 50% by its high cycle, the lowest cycle is state 1's
        log = run(tap_edges(30), cycle_clock([53.5, 50, 50, 50]), cycle_clock([50, 48.5, 50, 50]))
        self.assertAlmostEqual(figure(log, "duty_pct"), 53.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_low_pct"), 48.5, delta=0.01)
        self.assertAlmostEqual(figure(log, "duty_high_pct"), 53.5, delta=0.01)

    def test_garbled_output_fails(self):
        # one falling edge of the window lost, so a high time spans two cycles
        rises, falls = cycle_clock([50, 50, 50, 50])
        falls = falls[:4] + falls[5:]
        log = run(tap_edges(30), cycle_clock([50, 50, 50, 50]), (rises, falls))
        self.assertIsNone(figure(log, "duty_low_pct"))
        self.assertIsNone(figure(log, "duty_high_pct"))
        self.assertIn("no duty cycle", log)


class Refused(unittest.TestCase):
    def test_output_stuck(self):
        log = run(tap_edges(30), cycle_clock([50, 50, 50, 50]), ([], []))
        self.assertIsNone(figure(log, "duty_pct"))
        self.assertIsNone(figure(log, "duty_low_pct"))
        self.assertIsNone(figure(log, "duty_high_pct"))
        self.assertIn("no duty cycle", log)

    def test_run_ends_inside_the_window(self):
        # the fifth rising edge of the window falls after the stop, the taps do not
        log = run(tap_edges(30), cycle_clock([50, 50, 50, 50]), cycle_clock([50, 50, 50, 50]), stop=WINDOW + 4.5e-9)
        self.assertIsNone(figure(log, "duty_pct"))
        self.assertIsNone(figure(log, "duty_low_pct"))
        self.assertIsNone(figure(log, "duty_high_pct"))
        self.assertIn("no duty cycle", log)

    def test_missing_tap_edge(self):
        log = run(tap_edges(30, missing=8), cycle_clock([50, 50, 50, 50]), cycle_clock([50, 50, 50, 50]))
        self.assertIsNone(figure(log, "duty_pct"))
        self.assertIsNone(figure(log, "duty_low_pct"))
        self.assertIsNone(figure(log, "duty_high_pct"))
        self.assertIn("no duty cycle", log)

    def test_line_not_30_ps_long(self):
        log = run(tap_edges(40), toggle_clock(40, 0, False), toggle_clock(40, 0, True))
        self.assertAlmostEqual(figure(log, "line_long_state0_ps"), 40, delta=0.05)
        self.assertIsNone(figure(log, "duty_pct"))
        self.assertIsNone(figure(log, "duty_low_pct"))
        self.assertIsNone(figure(log, "duty_high_pct"))
        self.assertIn("no duty cycle", log)


if __name__ == "__main__":
    unittest.main()
