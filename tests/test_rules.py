import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "layout", "check_rules.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import check_rules  # noqa: E402
import rules_cases  # noqa: E402

NM = 0.001
FOLDER = None
CASES = {}


def setUpModule():
    global FOLDER
    FOLDER = tempfile.TemporaryDirectory(prefix="rules_cases_")
    CASES.update(rules_cases.write_cases(FOLDER.name))


def tearDownModule():
    FOLDER.cleanup()


def run(*names):
    stdout = io.StringIO()
    stderr = io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = check_rules.main([CASES[name] for name in names])
    figures = {}
    notes = []
    for line in stdout.getvalue().splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            figures[key] = float(value)
        else:
            notes.append(line)
    return code, figures, notes, stderr.getvalue()


class RuleCase(unittest.TestCase):

    def assertFigure(self, figures, name, worst, violations):
        if worst is None:
            self.assertNotIn(f"{name}_worst_um", figures)
        else:
            self.assertAlmostEqual(figures[f"{name}_worst_um"], worst, delta=NM)
        self.assertEqual(figures[f"{name}_violations"], violations)


# LU.b

class LatchUp(RuleCase):

    def test_area_within_reach_passes(self):
        # N+ and P+ inside the NWell, 34 um away, are not judged
        code, figures, _, _ = run("lu_pass")
        self.assertFigure(figures, "lu_b", 19.0, 0)
        self.assertEqual(code, 0)

    def test_area_out_of_reach_fails(self):
        code, figures, _, _ = run("lu_fail")
        self.assertFigure(figures, "lu_b", 21.0, 1)
        self.assertEqual(code, 1)

    def test_area_at_limit_passes(self):
        code, figures, _, _ = run("lu_at_limit")
        self.assertFigure(figures, "lu_b", 20.0, 0)
        self.assertEqual(code, 0)

    def test_worst_area_in_either_order(self):
        for name in ("lu_both_near_left", "lu_both_near_right"):
            with self.subTest(name):
                code, figures, _, _ = run(name)
                self.assertFigure(figures, "lu_b", 21.0, 1)
                self.assertEqual(code, 1)

    def test_distance_is_euclidean(self):
        # 12.6 um across and 16.8 um up: 29.4 as Manhattan, 16.8 as Chebyshev
        code, figures, _, _ = run("lu_diagonal")
        self.assertFigure(figures, "lu_b", 21.0, 1)

    def test_active_without_contact_is_no_tie(self):
        code, figures, _, _ = run("lu_no_contact")
        self.assertFigure(figures, "lu_b", 25.0, 1)

    def test_centre_inside_tie_ring(self):
        # The edges of the N+ area are only 14.5 um from the ring
        code, figures, _, _ = run("lu_ring")
        self.assertFigure(figures, "lu_b", 19.5, 0)
        self.assertEqual(code, 0)

    def test_layout_without_nplus_has_no_figure(self):
        code, figures, notes, _ = run("metal1_pass")
        self.assertIn("lu_b: no N+ area outside a well", notes)
        self.assertFigure(figures, "lu_b", None, 0)


# SPACE BESIDE WIDE LINES

class WideMetal1(RuleCase):

    def test_space_below_rule_fails(self):
        code, figures, _, _ = run("metal1_fail")
        self.assertFigure(figures, "metal1_wide_space", 0.21, 1)
        self.assertEqual(code, 1)

    def test_space_at_rule_margin_passes(self):
        code, figures, _, _ = run("metal1_pass")
        self.assertFigure(figures, "metal1_wide_space", 0.23, 0)
        self.assertEqual(code, 0)

    def test_worst_space_in_either_order(self):
        for name in ("metal1_both_near_left", "metal1_both_near_right"):
            with self.subTest(name):
                code, figures, _, _ = run(name)
                self.assertFigure(figures, "metal1_wide_space", 0.21, 1)
                self.assertEqual(code, 1)

    def test_narrow_lines_and_short_runs_not_judged(self):
        # 0.21 um beside lines exactly 0.3 um wide, and beside a run of exactly 1 um
        code, figures, _, _ = run("metal1_narrow")
        self.assertFigure(figures, "metal1_wide_space", 0.23, 0)
        self.assertEqual(code, 0)


class WideMetal2To5(RuleCase):

    def test_each_layer_judged_alone(self):
        code, figures, notes, _ = run("metal2_to_5")
        self.assertFigure(figures, "metal2_wide_space", 0.23, 1)
        self.assertFigure(figures, "metal3_wide_space", 0.25, 0)
        self.assertIn("metal1_wide_space: no Metal1 line wider than 0.3 um", notes)
        self.assertFigure(figures, "metal1_wide_space", None, 0)
        self.assertEqual(code, 1)

    def test_space_at_rule_passes(self):
        # Metal4 also holds a 0.22 um space beside a line exactly 0.39 um wide
        _, figures, _, _ = run("metal2_to_5")
        self.assertFigure(figures, "metal4_wide_space", 0.24, 0)

    def test_gaps_between_wide_plates(self):
        _, figures, _, _ = run("metal2_to_5")
        self.assertFigure(figures, "metal5_wide_space", 0.23, 4)


class VeryWideLines(RuleCase):

    def test_wide_and_long_lines(self):
        code, figures, notes, _ = run("very_wide")
        self.assertFigure(figures, "metal1_very_wide_space", 0.59, 1)
        self.assertFigure(figures, "metal3_very_wide_space", 0.61, 0)
        self.assertIn("metal4_very_wide_space: no Metal4 line wider than 10 um", notes)
        self.assertEqual(code, 1)

    def test_run_of_exactly_10um_not_judged(self):
        _, figures, _, _ = run("very_wide")
        self.assertFigure(figures, "metal2_very_wide_space", 0.55, 1)


class TopMetal2(RuleCase):

    def test_space_below_rule_fails(self):
        code, figures, _, _ = run("topmetal2_fail")
        self.assertFigure(figures, "topmetal2_wide_space", 4.9, 1)
        self.assertEqual(code, 1)

    def test_space_above_rule_passes(self):
        # Also holds a 4 um space over a run of exactly 50 um, and a line exactly 5 um wide
        code, figures, _, _ = run("topmetal2_pass")
        self.assertFigure(figures, "topmetal2_wide_space", 5.1, 0)
        self.assertEqual(code, 0)


# INPUTS THAT MUST FAIL

class BadInput(unittest.TestCase):

    def test_unusable_files_exit_2(self):
        for name in ("garbled", "missing", "empty", "no_cell", "two_tops"):
            with self.subTest(name):
                code, figures, _, error = run(name)
                self.assertEqual(code, 2)
                self.assertEqual(figures, {})
                self.assertIn("check_rules:", error)

    def test_bad_file_among_good_ones_exits_2(self):
        code, figures, _, _ = run("metal1_pass", "garbled")
        self.assertEqual(code, 2)
        self.assertIn("metal1_wide_space_worst_um", figures)


class CommandLine(unittest.TestCase):

    def test_exit_codes(self):
        for name, expected in (("metal1_pass", 0), ("lu_fail", 1), ("missing", 2)):
            with self.subTest(name):
                done = subprocess.run([sys.executable, SCRIPT, CASES[name]], capture_output=True, text=True)
                self.assertEqual(done.returncode, expected, done.stderr)

    def test_no_argument_exits_2(self):
        done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
        self.assertEqual(done.returncode, 2)


if __name__ == "__main__":
    unittest.main()
