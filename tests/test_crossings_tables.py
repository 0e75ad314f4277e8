import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings_tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class CrossingsTables(unittest.TestCase):
    def test_rows_and_benches(self):
        text = crossings_tables.tables((CASES / "crossings_log.txt").read_text())
        self.assertIn("| ron | at most 300 | 217.989 ohm | slow_cold_fast_passives | 177.5 to 217.99 | met |", text)
        self.assertIn("| ron_max_ohm | 106.12 | 217.99 |", text)
        self.assertNotIn("vdd=1.32 |", text.split("### ")[1])

    def test_garbled_line_fails(self):
        text = (CASES / "crossings_log.txt").read_text() + "bootstrap fast_hot ron_max_ohm 12\n"
        with self.assertRaises(ValueError):
            crossings_tables.tables(text)

    def test_garbled_row_fails(self):
        text = (CASES / "crossings_log.txt").read_text() + "row ron, met somewhere\n"
        with self.assertRaises(ValueError):
            crossings_tables.tables(text)

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            crossings_tables.tables("")


if __name__ == "__main__":
    unittest.main()
