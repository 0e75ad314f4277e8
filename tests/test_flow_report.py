import importlib.util
import os
import subprocess
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "flow", "report.py")

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class TimerLog(unittest.TestCase):

    def test_known_slacks(self):
        slack = report.parse_timer(case("flow_timing_slow.log"))
        self.assertAlmostEqual(slack["setup_slack_ns"], 5.0572, places=4)
        self.assertAlmostEqual(slack["hold_slack_ns"], 0.1844, places=4)

    def test_negative_slack_keeps_sign(self):
        text = case("flow_timing_fast.log").replace("hold_slack_ns 0.1203", "hold_slack_ns -0.1203")
        self.assertAlmostEqual(report.parse_timer(text)["hold_slack_ns"], -0.1204, places=4)

    def test_truncated_log_fails(self):
        text = case("flow_timing_slow.log")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text[:text.index("timer hold_slack_ns")])

    def test_garbled_number_fails(self):
        text = case("flow_timing_slow.log").replace("setup_slack_ns 5.057", "setup_slack_ns 5,057")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text)

    def test_unconstrained_slack_fails(self):
        text = case("flow_timing_slow.log").replace("0.18440965942908555", "1e+30")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text)

    def test_repeated_figure_fails(self):
        text = case("flow_timing_slow.log").replace(
            "timer done", "timer hold_slack_ns 0.5\ntimer done")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text)

    def test_timer_error_fails(self):
        text = "[ERROR STA-0164] flow/sar_ctrl.sdc, 12 unknown command\n" + case("flow_timing_slow.log")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text)


class RouteCount(unittest.TestCase):

    def test_last_iteration_counts(self):
        self.assertEqual(report.parse_route_log(case("flow_route.log")), 0)

    def test_final_violations_are_read(self):
        text = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 7.")
        self.assertEqual(report.parse_route_log(text), 7)

    def test_truncated_route_log_fails(self):
        with self.assertRaises(report.ReportError):
            report.parse_route_log(case("flow_route_truncated.log"))

    def test_json_count(self):
        self.assertEqual(report.parse_route_json(case("flow_route.json")), 0)

    def test_larger_count_wins_in_both_orders(self):
        log_three = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 3.")
        json_five = case("flow_route.json").replace('drc_errors": 0,', 'drc_errors": 5,')
        self.assertEqual(report.route_violations(log_three, json_five), 5)
        log_five = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 5.")
        json_three = case("flow_route.json").replace('drc_errors": 0,', 'drc_errors": 3,')
        self.assertEqual(report.route_violations(log_five, json_three), 5)

    def test_garbled_json_fails(self):
        with self.assertRaises(report.ReportError):
            report.parse_route_json(case("flow_route.json")[:60])
        with self.assertRaises(report.ReportError):
            report.parse_route_json('{"detailedroute__route__drc_errors": "none"}')


class Command(unittest.TestCase):

    def run_report(self, slow, fast, *extra):
        return subprocess.run(
            [sys.executable, SCRIPT, "--slow", os.path.join(CASES, slow), "--fast", os.path.join(CASES, fast),
             "--route-log", os.path.join(CASES, "flow_route.log"), *extra],
            capture_output=True, text=True)

    def test_prints_the_five_figures(self):
        result = self.run_report("flow_timing_slow.log", "flow_timing_fast.log",
                                 "--route-json", os.path.join(CASES, "flow_route.json"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "setup_slack_slow_ns = 5.0572",
            "hold_slack_slow_ns = 0.1844",
            "setup_slack_fast_ns = 5.3859",
            "hold_slack_fast_ns = 0.1204",
            "route_violations = 0",
        ])

    def test_missing_log_fails(self):
        result = self.run_report("flow_timing_slow.log", "flow_timing_none.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
