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
        self.assertAlmostEqual(slack["setup_slack_ns"], 5.0721, places=4)
        self.assertAlmostEqual(slack["hold_slack_ns"], 0.2011, places=4)
        self.assertAlmostEqual(slack["gating_setup_slack_ns"], 39.3541, places=4)
        self.assertAlmostEqual(slack["gating_hold_slack_ns"], 0.8298, places=4)
        self.assertEqual(slack["clock_gate_cells"], 1)
        self.assertEqual(slack["unconstrained"], [])

    def test_negative_slack_keeps_sign(self):
        text = case("flow_timing_fast.log").replace("hold_slack_ns 0.1201", "hold_slack_ns -0.1201")
        self.assertAlmostEqual(report.parse_timer(text)["hold_slack_ns"], -0.1202, places=4)
        text = case("flow_timing_fast.log").replace("gating_hold_slack_ns 0.3", "gating_hold_slack_ns -0.3")
        self.assertAlmostEqual(report.parse_timer(text)["gating_hold_slack_ns"], -0.3076, places=4)

    def test_truncated_log_fails(self):
        text = case("flow_timing_slow.log")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text[:text.index("timer hold_slack_ns")])

    def test_garbled_number_fails(self):
        text = case("flow_timing_slow.log").replace("setup_slack_ns 5.072", "setup_slack_ns 5,072")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text)

    def test_unconstrained_slack_fails(self):
        text = case("flow_timing_slow.log").replace("0.20114677159902875", "1e+30")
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



class Constraints(unittest.TestCase):

    def test_cmp_clk_port_is_allowed(self):
        self.assertEqual(report.parse_check_setup(case("flow_timing_slow.log")), [])

    def test_other_unconstrained_endpoint_counts(self):
        text = case("flow_timing_slow.log").replace(
            "There is 1 unconstrained endpoint.\n  cmp_clk",
            "There are 2 unconstrained endpoints.\n  cmp_clk\n  gate_latched$_DLATCH_N_/D")
        self.assertEqual(report.parse_check_setup(text), ["gate_latched$_DLATCH_N_/D"])

    def test_names_under_any_warning_count(self):
        text = case("flow_timing_slow.log").replace(
            "timer check_setup end",
            "Warning: There is 1 unclocked register/latch pin.\n  running$_DFFE_PN0P_/CLK\ntimer check_setup end")
        self.assertEqual(report.parse_check_setup(text), ["running$_DFFE_PN0P_/CLK"])

    def test_short_list_fails(self):
        text = case("flow_timing_slow.log").replace("There is 1 unconstrained endpoint.", "There are 2 unconstrained endpoints.")
        with self.assertRaises(report.ReportError):
            report.parse_check_setup(text)

    def test_unread_line_fails(self):
        text = case("flow_timing_slow.log").replace("timer check_setup end", "No such check.\ntimer check_setup end")
        with self.assertRaises(report.ReportError):
            report.parse_check_setup(text)

    def test_missing_block_fails(self):
        text = case("flow_timing_slow.log").replace("timer check_setup begin\n", "")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text)


class ClockGates(unittest.TestCase):

    def two_gates(self, first, second):
        text = case("flow_timing_slow.log")
        text = text.replace("timer clock_gate_cells 1", "timer clock_gate_cells 2")
        lines = "timer gating_setup_slack_ns 39.0\ntimer gating_hold_slack_ns %s\n" % first
        lines += "timer gating_setup_slack_ns 38.0\ntimer gating_hold_slack_ns %s\n" % second
        head, tail = text.split("timer gating_setup_slack_ns")
        return head + lines + "timer done\n"

    def test_worst_gate_in_both_orders(self):
        for first, second in (("0.9", "0.4"), ("0.4", "0.9")):
            slack = report.parse_timer(self.two_gates(first, second))
            self.assertAlmostEqual(slack["gating_hold_slack_ns"], 0.4)
            self.assertAlmostEqual(slack["gating_setup_slack_ns"], 38.0)

    def test_missing_gate_slack_fails(self):
        text = case("flow_timing_slow.log").replace("timer clock_gate_cells 1", "timer clock_gate_cells 2")
        with self.assertRaises(report.ReportError):
            report.parse_timer(text)

    def test_no_gate_gives_no_gating_slack(self):
        text = case("flow_timing_slow.log").replace("timer clock_gate_cells 1", "timer clock_gate_cells 0")
        text = "\n".join(line for line in text.splitlines() if not line.startswith("timer gating")) + "\n"
        slack = report.parse_timer(text)
        self.assertEqual(slack["clock_gate_cells"], 0)
        self.assertNotIn("gating_hold_slack_ns", slack)

    def test_untimed_enable_counts_as_unconstrained(self):
        text = case("flow_timing_slow.log").replace(
            "timer gating_setup_slack_ns 39.354057\ntimer gating_hold_slack_ns 0.829838",
            "timer gating_untimed u_cmp_clk_gate/GATE\ntimer gating_untimed u_cmp_clk_gate/GATE")
        slack = report.parse_timer(text)
        self.assertEqual(slack["unconstrained"], ["u_cmp_clk_gate/GATE"])

    def test_missing_gate_count_fails(self):
        text = case("flow_timing_slow.log").replace("timer clock_gate_cells 1\n", "")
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

    def test_prints_the_figures(self):
        result = self.run_report("flow_timing_slow.log", "flow_timing_fast.log",
                                 "--route-json", os.path.join(CASES, "flow_route.json"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "setup_slack_slow_ns = 5.0721",
            "hold_slack_slow_ns = 0.2011",
            "gating_setup_slack_slow_ns = 39.3541",
            "gating_hold_slack_slow_ns = 0.8298",
            "gating_slack_slow_ns = 0.8298",
            "setup_slack_fast_ns = 5.3919",
            "hold_slack_fast_ns = 0.1202",
            "gating_setup_slack_fast_ns = 40.5829",
            "gating_hold_slack_fast_ns = 0.3076",
            "gating_slack_fast_ns = 0.3076",
            "clock_gate_cells = 1",
            "unconstrained_endpoints = 0",
            "route_violations = 0",
        ])

    def test_missing_log_fails(self):
        result = self.run_report("flow_timing_slow.log", "flow_timing_none.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
