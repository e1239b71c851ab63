import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class Slack(unittest.TestCase):
    def test_worst_path_of_each_corner_and_side(self):
        # the worst comes last in slow max and fast min, first in slow min and fast max
        self.assertEqual(flow.worst_slacks(case("flow_slack.txt")), {
            "setup_slack_slow_ns": -0.12, "hold_slack_slow_ns": 0.05,
            "setup_slack_fast_ns": 1.1, "hold_slack_fast_ns": 0.08})

    def test_missing_section_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "fast min"):
            flow.worst_slacks(case("flow_slack_no_section.txt"))

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable"):
            flow.worst_slacks(case("flow_slack_garbled.txt"))

    def test_section_without_paths_fails(self):
        text = case("flow_slack.txt").replace(
            "Path Group: path delay\nCorner: fast\n             1.1000   slack (MET)\n\n"
            "Path Group: clk_logic\nCorner: fast\n             3.3000   slack (MET)\n", "No paths found.\n")
        with self.assertRaisesRegex(flow.FlowError, "no path at fast max"):
            flow.worst_slacks(text)

    def test_unconstrained_slack_fails(self):
        text = case("flow_slack.txt").replace("0.0800   slack", "1000000000000000019884624838656.0000   slack")
        with self.assertRaisesRegex(flow.FlowError, "no constrained path"):
            flow.worst_slacks(text)

    def test_sign_against_its_verdict_fails(self):
        text = case("flow_slack.txt").replace("-0.1200   slack (VIOLATED)", "-0.1200   slack (MET)")
        with self.assertRaisesRegex(flow.FlowError, "marked MET"):
            flow.worst_slacks(text)

    def test_slack_outside_a_section_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks("             0.5000   slack (MET)\n" + case("flow_slack.txt"))

    def test_repeated_section_fails(self):
        text = case("flow_slack.txt")
        with self.assertRaisesRegex(flow.FlowError, "twice"):
            flow.worst_slacks(text + text)


class Power(unittest.TestCase):
    def test_total_in_milliwatts(self):
        self.assertAlmostEqual(flow.power_mw(case("flow_power.txt")), 0.615, delta=1e-9)

    def test_garbled_total_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable"):
            flow.power_mw(case("flow_power_garbled.txt"))

    def test_missing_total_fails(self):
        text = "\n".join(line for line in case("flow_power.txt").splitlines() if not line.startswith("Total"))
        with self.assertRaisesRegex(flow.FlowError, "0 Total rows"):
            flow.power_mw(text)

    def test_total_against_its_parts_fails(self):
        text = case("flow_power.txt").replace("6.15e-04 100.0%", "1.23e-03 100.0%")
        with self.assertRaisesRegex(flow.FlowError, "add up"):
            flow.power_mw(text)


class Route(unittest.TestCase):
    def test_last_count_agrees_with_the_report(self):
        self.assertEqual(flow.route_violations(case("flow_route.txt"), case("flow_route_drc.txt")), 2)

    def test_clean_route(self):
        log = case("flow_route.txt").replace("= 2.", "= 0.")
        self.assertEqual(flow.route_violations(log, ""), 0)

    def test_count_against_the_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "lists 0"):
            flow.route_violations(case("flow_route.txt"), "")

    def test_missing_count_fails(self):
        log = "\n".join(line for line in case("flow_route.txt").splitlines() if "DRT-0199" not in line)
        with self.assertRaisesRegex(flow.FlowError, "no violation count"):
            flow.route_violations(log, case("flow_route_drc.txt"))

    def test_garbled_count_fails(self):
        log = case("flow_route.txt").replace("= 2.", "= two.")
        with self.assertRaisesRegex(flow.FlowError, "unreadable"):
            flow.route_violations(log, case("flow_route_drc.txt"))

    def test_garbled_violation_fails(self):
        report = case("flow_route_drc.txt").replace("violation type: Short", "violation type:")
        with self.assertRaisesRegex(flow.FlowError, "unreadable"):
            flow.route_violations(case("flow_route.txt"), report)

    def test_last_antenna_check_counts(self):
        log = case("flow_route.txt")
        self.assertEqual(flow.antenna_violations(log), 1)
        swapped = log.replace("Found 3 net", "Found x net").replace("Found 1 net", "Found 3 net").replace(
            "Found x net", "Found 1 net")
        self.assertEqual(flow.antenna_violations(swapped), 3)

    def test_missing_antenna_check_fails(self):
        log = "\n".join(line for line in case("flow_route.txt").splitlines() if "ANT-0002" not in line)
        with self.assertRaises(flow.FlowError):
            flow.antenna_violations(log)


class Layout(unittest.TestCase):
    def test_items_counted(self):
        self.assertEqual(flow.layout_violations(case("flow_drc.txt")), 2)

    def test_missing_items_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "no items"):
            flow.layout_violations(case("flow_drc_no_items.txt"))

    def test_truncated_database_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "unreadable"):
            flow.layout_violations(case("flow_drc.txt")[:400])


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        for name, target in (("flow_route.txt", "logs/5_2_route.log"), ("flow_route_drc.txt", "reports/5_route_drc.rpt"),
                             ("flow_drc.txt", "reports/6_drc.lyrdb"), ("flow_slack.txt", "slack.rpt"),
                             ("flow_power.txt", "power.rpt")):
            kind, _, file = target.rpartition("/")
            path = self.folder / kind / flow.STAGES / file if kind else self.folder / file
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, path)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_route_violations_add_up(self):
        found = flow.figures(self.folder)
        self.assertEqual(found["route_violations"], 2 + 1 + 2)
        self.assertEqual(found["setup_slack_slow_ns"], -0.12)
        self.assertAlmostEqual(found["power_mw"], 0.615, delta=1e-9)

    def test_missing_report_fails(self):
        (self.folder / "reports" / flow.STAGES / "6_drc.lyrdb").unlink()
        with self.assertRaisesRegex(flow.FlowError, "6_drc.lyrdb is missing"):
            flow.figures(self.folder)


if __name__ == "__main__":
    unittest.main()
