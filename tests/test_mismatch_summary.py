import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "mismatch_summary.py")


def write_samples(folder, bench, records):
    for number, figures in enumerate(records, 1):
        run = Path(folder) / bench / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def converter(max_error, offset=0.5, gain=1.9):
    return {"max_error_lsb": max_error, "offset_lsb": offset, "gain_error_pct": gain,
            "sampled_error_lsb": 0.1, "residue_min_lsb": 0.2, "inl_inputs_max_lsb": 0.3}


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


class MismatchSummary(unittest.TestCase):

    def test_statistics_of_known_samples(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, "adc_dc", [converter(1.0), converter(2.0), converter(3.0)])
            write_samples(folder, "comparator", [{"offset_mv": -4.0}, {"offset_mv": 2.0}, {"offset_mv": 5.0}])
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| adc_dc.max_error_lsb | 2.000 | 1.000 | 1.000 | 3.000 |", result.stdout)
        # mean 1, sample sigma sqrt(21) = 4.583
        self.assertIn("| comparator.offset_mv | 1.000 | 4.583 | -4.000 | 5.000 |", result.stdout)
        self.assertIn("3 sigma = 14.75 mV", result.stdout)
        self.assertIn("| 3 | 3 | 0.5 | 1.9 | 0.1 | 0.2 | 0.3 |", result.stdout)
        self.assertIn("| 1 | -4 |", result.stdout)

    def test_negative_mean_offset_counts_by_size(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, "adc_dc", [converter(1.0), converter(1.0)])
            write_samples(folder, "comparator", [{"offset_mv": -6.0}, {"offset_mv": -4.0}])
            result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        # |-5| + 3 * 1.414
        self.assertIn("3 sigma = 9.24 mV", result.stdout)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            record = converter(1.0)
            del record["gain_error_pct"]
            write_samples(folder, "adc_dc", [converter(1.0), record])
            write_samples(folder, "comparator", [{"offset_mv": 1.0}, {"offset_mv": 2.0}])
            result = run(folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no gain_error_pct", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, "adc_dc", [converter(1.0), converter("1.O")])
            write_samples(folder, "comparator", [{"offset_mv": 1.0}, {"offset_mv": 2.0}])
            result = run(folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("unreadable value", result.stderr)

    def test_no_samples_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_samples(folder, "comparator", [{"offset_mv": 1.0}, {"offset_mv": 2.0}])
            result = run(folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no mismatch samples of adc_dc", result.stderr)


if __name__ == "__main__":
    unittest.main()
