import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model.array import BITS, Side  # noqa: E402
from model.charge import ChargeError, HeldCharge, read_charge  # noqa: E402
from model.files import FileFormatError  # noqa: E402
from model.linearity import input_inl, linearity  # noqa: E402

DIFFERENCES = np.round(np.linspace(-1.0, 1.0, 401), 6)
C_TOTAL = 2490.0
SERIES = 2.5
DROP = 12.0  # fF less on each TOP at the ends of the sweep


def side(c_tt=C_TOTAL, c_tx=79.0, c_xx=79.0 ** 2 / SERIES):
    return Side({bit: 75.0 for bit in BITS}, {bit: 0.0 for bit in BITS}, c_tt, c_xx, c_tx)


def bowed(drop=DROP, series=SERIES):
    """Each TOP loses drop * d^2 of its capacitance, so F(d) = C_T d - drop d^3 / 3."""
    density = C_TOTAL - drop * DIFFERENCES ** 2
    return HeldCharge(DIFFERENCES, density, density, series)


class Mapping(unittest.TestCase):

    def test_flat_sweep_keeps_the_levels(self):
        held = bowed(drop=0.0)
        levels = np.array([-0.9, -0.3, 0.0, 0.2, 0.95])
        np.testing.assert_allclose(held.inputs(levels), levels, atol=1e-12)

    def test_cubic_charge_is_solved(self):
        held = bowed()
        balance = C_TOTAL - SERIES
        for x in (-0.85, -0.4, 0.3, 0.85):
            charge = balance * x - DROP * x ** 3 / 3
            self.assertAlmostEqual(held.inputs([charge / balance])[0], x, places=5)

    def test_inverse_returns_the_level(self):
        held = bowed()
        levels = np.array([-0.8, -0.1, 0.45, 0.9])
        np.testing.assert_allclose(held.levels(held.inputs(levels)), levels, atol=1e-9)

    def test_series_part_is_taken_out_once(self):
        self.assertAlmostEqual(bowed(series=SERIES).balance(), C_TOTAL - SERIES)
        self.assertAlmostEqual(bowed(series=2 * SERIES).balance(), C_TOTAL - 2 * SERIES)

    def test_sides_in_either_order(self):
        lower = C_TOTAL - 20 * np.clip(DIFFERENCES, 0, None)
        upper = C_TOTAL - 5 * np.clip(-DIFFERENCES, 0, None)
        first = HeldCharge(DIFFERENCES, lower, upper, SERIES).inputs([-0.7, 0.7])
        second = HeldCharge(DIFFERENCES, upper, lower, SERIES).inputs([-0.7, 0.7])
        np.testing.assert_allclose(first, second, atol=1e-12)

    def test_level_outside_the_sweep_fails(self):
        with self.assertRaises(ChargeError):
            bowed().inputs([1.2])
        with self.assertRaises(ChargeError):
            bowed().levels([-1.1])

    def test_sweep_without_balance_or_rising_fails(self):
        density = np.full(4, C_TOTAL)
        with self.assertRaises(ChargeError):
            HeldCharge([-0.5, -0.1, 0.2, 0.5], density, density, SERIES)
        with self.assertRaises(ChargeError):
            HeldCharge([-0.5, 0.0, -0.2, 0.5], density, density, SERIES)


class Transfer(unittest.TestCase):

    def weights(self):
        return np.array([2.0 ** bit for bit in BITS]) / 1024 * 1.96

    def test_bow_bends_the_eight_inputs_oddly(self):
        inputs = np.array([-0.85, -0.607143, -0.364286, -0.121429, 0.121429, 0.364286, 0.607143, 0.85])
        straight = input_inl(linearity(self.weights()).transitions, inputs)
        bent = input_inl(linearity(self.weights(), held=bowed()).transitions, inputs)
        self.assertLess(np.max(np.abs(straight)), 0.02)
        # Less capacitance away from balance: the middle inputs sit below the line on the
        # negative side and above it on the positive side
        self.assertLess(bent[2], -0.1)
        self.assertGreater(bent[5], 0.1)
        self.assertAlmostEqual(bent[2], -bent[5], places=2)

    def test_gain_error_falls_with_the_lost_charge(self):
        plain = linearity(self.weights()).gain_error_pct
        bent = linearity(self.weights(), held=bowed()).gain_error_pct
        self.assertLess(bent, plain)


class SweepFile(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def text(self, differences, c_p, c_n):
        lines = []
        for index, (value_p, value_n) in enumerate(zip(c_p, c_n)):
            lines.append(f"c_sweep_p_{index} = {value_p:.12e}")
            lines.append(f"c_sweep_n_{index} = {value_n:.12e}")
        return "\n".join(lines) + "\n"

    def test_file_is_read_and_checked_at_balance(self):
        differences = [-1.0, -0.5, 0.0, 0.5, 1.0]
        values = [C_TOTAL - 10, C_TOTAL - 3, C_TOTAL, C_TOTAL - 3, C_TOTAL - 10]
        path = self.write(self.text(differences, values, values))
        held = read_charge(path, differences, (side(), side()))
        self.assertAlmostEqual(held.balance(), C_TOTAL - SERIES, places=6)
        with self.assertRaises(ChargeError):
            read_charge(path, differences, (side(c_tt=C_TOTAL + 10), side(c_tt=C_TOTAL + 10)))

    def test_truncated_and_garbled_files_fail(self):
        differences = [-1.0, 0.0, 1.0]
        text = self.text(differences, [C_TOTAL] * 3, [C_TOTAL] * 3)
        with self.assertRaises(FileFormatError):
            read_charge(self.write(text[:len(text) // 2]), differences, (side(), side()))
        with self.assertRaises(FileFormatError):
            read_charge(self.write(text.replace("c_sweep_n_1 = ", "c_sweep_n_1 = x")), differences,
                        (side(), side()))


if __name__ == "__main__":
    unittest.main()
