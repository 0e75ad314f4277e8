import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from model import bench, decks, mismatch  # noqa: E402
from model.array import differential_weights  # noqa: E402
from model.files import FileFormatError, read_values  # noqa: E402
from model.linearity import linearity  # noqa: E402

CASES = os.path.join(HERE, "cases")
SIZES = [(7.0, 7.0), (7.115, 7.115)]


def case(name):
    return os.path.join(CASES, name)


class CapacitanceFile(unittest.TestCase):
    # model_capacitance.txt and model_steps.txt are the AC and transient outputs of
    # one run at tt on the extracted array

    def test_sides_are_read(self):
        sides, bare, values = bench.read_sides(case("model_capacitance.txt"), SIZES)
        self.assertAlmostEqual(sides["p"].c_top[9], 1206.18, delta=0.01)
        self.assertAlmostEqual(sides["n"].c_xl[0], 75.41, delta=0.01)
        self.assertAlmostEqual(bare[(7.0, 7.0)], 74.62, delta=0.01)
        result = linearity(differential_weights(sides["p"], sides["n"]))
        self.assertLess(result.dnl_max, 0.1)

    def test_truncated_file_fails(self):
        with self.assertRaisesRegex(FileFormatError, "missing"):
            bench.read_sides(case("model_capacitance_truncated.txt"), SIZES)

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(FileFormatError, "not a number|cannot parse"):
            bench.read_sides(case("model_capacitance_garbled.txt"), SIZES)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(FileFormatError, "cannot read"):
            bench.read_sides(case("model_no_such_file.txt"), SIZES)

    def test_unequal_coupling_from_the_two_plates_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "capacitance.txt")
            with open(case("model_capacitance.txt")) as source, open(path, "w") as handle:
                for line in source:
                    handle.write("c_xt_n = 8.0e+01\n" if line.startswith("c_xt_n") else line)
            with self.assertRaisesRegex(bench.BenchError, "C_TX of side n"):
                bench.read_sides(path, SIZES)

    def test_repeated_or_unexpected_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.txt")
            with open(path, "w") as handle:
                handle.write("a = 1\na = 2\n")
            with self.assertRaisesRegex(FileFormatError, "twice"):
                read_values(path, ["a"])
            with open(path, "w") as handle:
                handle.write("a = 1\nb = 2\n")
            with self.assertRaisesRegex(FileFormatError, "unexpected"):
                read_values(path, ["a"])


class StepsFile(unittest.TestCase):

    def setUp(self):
        sides, _, _ = bench.read_sides(case("model_capacitance.txt"), SIZES)
        self.model = differential_weights(sides["p"], sides["n"])
        self.side_lsb = linearity(self.model).lsb / 2

    def test_carries_give_the_model_weights(self):
        (side_p, side_n), settle, drift = bench.transient_weights(case("model_steps.txt"),
                                                                  self.side_lsb)
        np.testing.assert_allclose(side_p + side_n, self.model, rtol=2e-4)
        self.assertLess(settle, bench.SETTLE_LIMIT_LSB)
        self.assertLess(drift, 0.01)

    def test_weights_from_carries(self):
        # A step of exactly one LSB at every carry is the binary array
        carries = {bit: 1.0 for bit in range(10)}
        np.testing.assert_allclose(bench.weights_from_carries(carries), 2.0 ** np.arange(9, -1, -1))
        carries[9] = 3.0
        weights = bench.weights_from_carries(carries)
        self.assertAlmostEqual(weights[0], 514.0)
        self.assertAlmostEqual(weights[1], 256.0)

    def test_truncated_file_fails(self):
        with self.assertRaisesRegex(FileFormatError, "missing"):
            bench.transient_weights(case("model_steps_truncated.txt"), self.side_lsb)

    def test_failed_measure_fails(self):
        with self.assertRaisesRegex(FileFormatError, "top_n_late_b5_1 failed"):
            bench.transient_weights(case("model_steps_failed.txt"), self.side_lsb)

    def test_unsettled_top_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "steps.txt")
            with open(case("model_steps.txt")) as source, open(path, "w") as handle:
                for line in source:
                    if line.startswith("top_p_early_b7_1"):
                        value = float(line.split("=")[1]) + 0.2 * self.side_lsb
                        line = f"top_p_early_b7_1 = {value:.9e}\n"
                    handle.write(line)
            with self.assertRaisesRegex(bench.BenchError, "still moves"):
                bench.transient_weights(path, self.side_lsb)


class CarrySchedule(unittest.TestCase):

    def test_each_hold_crosses_its_own_carry(self):
        schedule = decks.carry_schedule()
        self.assertEqual([entry["bit"] for entry in schedule], list(range(9, -1, -1)))
        for entry in schedule:
            below, at = entry["moves"][0][1], entry["moves"][1][1]
            # DACP is the complement of the code, so the code rises by one at the carry
            self.assertEqual((at ^ 1023) - (below ^ 1023), 1)
            self.assertEqual(((at ^ 1023) & -(at ^ 1023)), 1 << entry["bit"])
            self.assertGreater(entry["moves"][0][0], entry["hold"])
            self.assertTrue(all(read > move for read, (move, _) in zip(entry["reads"], entry["moves"])))

    def test_code_sources_follow_the_schedule(self):
        schedule = decks.carry_schedule()
        text = decks.code_sources(schedule)
        lines = [line for line in text.splitlines() if line.startswith("VP9 ")]
        # B9 is set in the sampling code and falls at the carry into 512
        carry = decks.ns(schedule[0]["moves"][1][0])
        after = decks.ns(schedule[0]["moves"][1][0] + 1e-9)
        self.assertIn(f"20n {{vdd}} {carry} {{vdd}} {after} 0 ", lines[0])


class NgspiceLog(unittest.TestCase):

    def test_clean_log_passes(self):
        decks.check_log(case("model_ngspice.log"))

    def test_error_in_log_fails(self):
        with self.assertRaisesRegex(decks.SimulationError, "no such plot"):
            decks.check_log(case("model_ngspice_error.log"))

    def test_unfinished_log_fails(self):
        with self.assertRaisesRegex(decks.SimulationError, "did not finish"):
            decks.check_log(case("model_ngspice_cut.log"))

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(decks.SimulationError, "exited"):
            decks.check_log(case("model_ngspice.log"), returncode=1)


class Netlist(unittest.TestCase):

    def test_broken_netlists_fail(self):
        with open(case("model_cdac_half.spice")) as handle:
            text = handle.read()
        broken = {
            "no_ends": text.replace(".ends cdac_half", ""),
            "no_devices": "\n".join(line for line in text.splitlines() if "cap_cmim" not in line),
            "bad_size": text.replace("l=7u w=7u", "l=7q w=7u", 1),
            "other_cell": text.replace("cdac_half", "cdac_other"),
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, body in broken.items():
                path = os.path.join(folder, name + ".spice")
                with open(path, "w") as handle:
                    handle.write(body)
                with self.subTest(name):
                    with self.assertRaises(mismatch.NetlistError):
                        mismatch.read_devices(path)

    def test_continuation_lines_are_joined(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.spice")
            with open(path, "w") as handle:
                handle.write(".subckt cdac_half TOP XL VSS\nX1 TOP XL cap_cmim\n+ l=7.1u w=7.1u\n.ends\n")
            devices = mismatch.read_devices(path)
        self.assertEqual(devices[0].size, (7.1, 7.1))


class Command(unittest.TestCase):

    def test_without_signoff_it_fails_and_prints_no_figure(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_missing_kit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(case("model_cdac_half.spice"), os.path.join(folder, "cells.spice"))
            with open(os.path.join(folder, "header.spice"), "w") as handle:
                handle.write("* nokit\n")
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_TEMP="27", SIGNOFF_VREF="1.0",
                               SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                               SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                               PDK_ROOT=os.path.join(folder, "nokit"))
            result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)
        self.assertIn("missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
