import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import endpoint  # noqa: E402

CASES = os.path.join(HERE, "cases")
INPUTS = [-0.85 + k * 1.7 / 7 for k in range(8)]


def points_from(codes):
    return list(zip(INPUTS, codes))


class EndpointLine(unittest.TestCase):

    def test_straight_codes_have_no_error(self):
        points = endpoint.read_codes(os.path.join(CASES, "codes_ideal.txt"))
        figures = endpoint.endpoint_figures(points)
        self.assertAlmostEqual(figures["max_error_lsb"], 0.0, places=3)
        self.assertEqual(figures["outer_code_error_lsb"], 0)
        self.assertAlmostEqual(figures["offset_lsb"], 0.5, places=6)

    def test_gain_of_expected_range(self):
        points = endpoint.read_codes(os.path.join(CASES, "codes_ideal.txt"))
        figures = endpoint.endpoint_figures(points)
        # 910 codes over 1.7 V against 870.4 for a 1 V reference
        self.assertAlmostEqual(figures["gain_error_pct"], (910 / 870.4 - 1) * 100, places=6)
        halved = endpoint.endpoint_figures(points, vref=0.5)
        self.assertAlmostEqual(halved["gain_error_pct"], (910 / 1740.8 - 1) * 100, places=6)

    def test_worst_point_in_either_place(self):
        line = [57 + 130 * k for k in range(8)]
        early = list(line)
        early[2] += 3
        early[5] -= 1
        late = list(line)
        late[2] -= 1
        late[5] += 3
        for codes in (early, late):
            figures = endpoint.endpoint_figures(points_from(codes))
            self.assertAlmostEqual(figures["max_error_lsb"], 3.0, places=6)

    def test_error_is_taken_from_the_endpoint_line(self):
        # A bowed transfer: the outer codes set the line, the middle misses it by 4
        codes = [60, 190, 321, 452, 580, 708, 836, 964]
        figures = endpoint.endpoint_figures(points_from(codes))
        line = [60 + (964 - 60) / 7 * k for k in range(8)]
        expected = max(abs(c - l) for c, l in zip(codes, line))
        self.assertAlmostEqual(figures["max_error_lsb"], expected, places=6)

    def test_outer_codes_checked_on_both_ends(self):
        low = [17 + 130 * k for k in range(7)] + [967]
        high = [57 + 130 * k for k in range(7)] + [1007]
        self.assertEqual(endpoint.endpoint_figures(points_from(low))["outer_code_error_lsb"], 40)
        self.assertEqual(endpoint.endpoint_figures(points_from(high))["outer_code_error_lsb"], 40)

    def test_stuck_converter_fails_the_outer_codes(self):
        figures = endpoint.endpoint_figures(points_from([0] * 8))
        self.assertEqual(figures["max_error_lsb"], 0.0)
        self.assertEqual(figures["outer_code_error_lsb"], endpoint.FOLDED_ERROR)

    def test_reversed_converter_fails_the_outer_codes(self):
        codes = [967 - 130 * k for k in range(8)]
        figures = endpoint.endpoint_figures(points_from(codes))
        self.assertEqual(figures["outer_code_error_lsb"], endpoint.FOLDED_ERROR)


class CodesFile(unittest.TestCase):

    def test_truncated_file_fails(self):
        with self.assertRaises(endpoint.CodesError):
            endpoint.read_codes(os.path.join(CASES, "codes_truncated.txt"))

    def test_garbled_file_fails(self):
        with self.assertRaises(endpoint.CodesError):
            endpoint.read_codes(os.path.join(CASES, "codes_garbled.txt"))

    def test_missing_file_fails(self):
        with self.assertRaises(endpoint.CodesError):
            endpoint.read_codes(os.path.join(CASES, "no_such_file.txt"))

    def test_code_out_of_range_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "codes.txt")
            with open(path, "w") as handle:
                for vin, code in points_from([57 + 130 * k for k in range(7)] + [1024]):
                    handle.write(f"{vin} {code}\n")
            with self.assertRaises(endpoint.CodesError):
                endpoint.read_codes(path)

    def test_script_exits_nonzero_and_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "endpoint.py")],
                                    env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_script_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(CASES, "codes_ideal.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "codes.txt"), "w") as handle:
                handle.write(text)
            codes = [int(line.split()[1]) for line in text.splitlines() if line.strip()]
            with open(os.path.join(folder, "residues.txt"), "w") as handle:
                handle.write(residue_lines([code + 0.5 for code in codes]))
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "endpoint.py")],
                                    env=environment, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertRegex(result.stdout, r"max_error_lsb = 0\.000\d\n")
        self.assertRegex(result.stdout, r"position_7 = 967\.5000\n")
        self.assertRegex(result.stdout, r"inl_inputs_max_lsb = 0\.0\d*\n")

    def test_script_with_unfitting_residues_prints_codes_only(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(CASES, "codes_ideal.txt")) as source:
                text = source.read()
            with open(os.path.join(folder, "codes.txt"), "w") as handle:
                handle.write(text)
            codes = [int(line.split()[1]) for line in text.splitlines() if line.strip()]
            lines = residue_lines([code + 0.5 for code in codes]).splitlines()
            for rise in (19, 20):
                value = float(lines[rise].split()[1]) - 3 * 1.9e-3
                lines[rise] = f"{rise} {value:.9g}"
            with open(os.path.join(folder, "residues.txt"), "w") as handle:
                handle.write("\n".join(lines) + "\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "endpoint.py")],
                                    env=environment, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        self.assertRegex(result.stdout, r"max_error_lsb = 0\.000\d\n")
        self.assertNotIn("position_", result.stdout)
        self.assertNotIn("inl_", result.stdout)
        self.assertIn("no input positions", result.stderr)
        self.assertNotIn("error", result.stderr.lower())

    def test_script_without_residues_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(CASES, "codes_ideal.txt")) as source, \
                    open(os.path.join(folder, "codes.txt"), "w") as handle:
                handle.write(source.read())
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "endpoint.py")],
                                    env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)


def residue_lines(places, step=1.9e-3):
    """residues.txt of an ideal converter: ten residues a conversion, the last two exact."""
    lines = ["rise residue_v"]
    rise = 1
    for place in places:
        code = int(place // 1)
        levels = [512.0] * 8 + [(code | 1) - ((2 if code & 2 else 0) - 1), code | 1]
        for level in levels:
            lines.append(f"{rise} {step * (place - level):.9g}")
            rise += 1
    return "\n".join(lines) + "\n"


class PrecisePositions(unittest.TestCase):

    PLACES = [57.3, 186.9, 317.5, 446.05, 577.75, 706.2, 836.6, 966.4]

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def points(self):
        return points_from([int(place // 1) for place in self.PLACES])

    def test_positions_recovered_for_both_last_bits(self):
        residues = endpoint.read_residues(self.write(residue_lines(self.PLACES)))
        places = endpoint.positions(self.points(), residues)
        for found, expected in zip(places, self.PLACES):
            self.assertAlmostEqual(found, expected, places=6)

    def test_step_size_cancels(self):
        for step in (1.0e-3, 2.0e-3):
            residues = endpoint.read_residues(self.write(residue_lines(self.PLACES, step)))
            self.assertAlmostEqual(endpoint.positions(self.points(), residues)[3], 446.05, places=6)

    def test_reversed_residues_fail(self):
        residues = [-value for value in endpoint.read_residues(self.write(residue_lines(self.PLACES)))]
        with self.assertRaises(endpoint.CodesError):
            endpoint.positions(self.points(), residues)

    def test_common_comparator_offset_is_accepted(self):
        offset = 3.4 * 1.9e-3
        lines = residue_lines(self.PLACES).splitlines()
        shifted = [lines[0]] + [f"{rise} {float(value) - offset:.9g}"
                                for rise, value in (line.split() for line in lines[1:])]
        residues = endpoint.read_residues(self.write("\n".join(shifted) + "\n"))
        places = endpoint.positions(self.points(), residues)
        for found, expected in zip(places, self.PLACES):
            self.assertAlmostEqual(found, expected - 3.4, places=6)

    def test_one_stray_residue_fails(self):
        residues = endpoint.read_residues(self.write(residue_lines(self.PLACES)))
        residues[5 * 10 + 8] -= 2.5 * 1.9e-3
        residues[5 * 10 + 9] -= 2.5 * 1.9e-3
        with self.assertRaises(endpoint.CodesError):
            endpoint.positions(self.points(), residues)

    def test_truncated_and_garbled_residues_fail(self):
        text = residue_lines(self.PLACES)
        with self.assertRaises(endpoint.CodesError):
            endpoint.read_residues(self.write(text[:len(text) // 2]))
        with self.assertRaises(endpoint.CodesError):
            endpoint.read_residues(self.write(text.replace("\n41 ", "\n41 x")))
        with self.assertRaises(endpoint.CodesError):
            endpoint.read_residues(self.write(text.replace("rise residue_v", "")))

    def test_straight_positions_have_no_inl(self):
        places = [57.25 + 129.9 * k for k in range(8)]
        inl = endpoint.position_inl(self.points(), places)
        self.assertLess(max(abs(value) for value in inl), 1e-9)

    def test_bow_is_taken_from_the_endpoint_line_in_both_places(self):
        line = [57.25 + 129.9 * k for k in range(8)]
        for index, bow in ((2, 0.3), (5, -0.3)):
            places = list(line)
            places[index] += bow
            inl = endpoint.position_inl(self.points(), places)
            worst = max(range(8), key=lambda k: abs(inl[k]))
            self.assertEqual(worst, index)
            self.assertAlmostEqual(inl[index], bow, places=9)


if __name__ == "__main__":
    unittest.main()
