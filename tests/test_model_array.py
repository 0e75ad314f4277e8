import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import mismatch, noise  # noqa: E402
from model.array import BITS, LSB_BITS, MSB_BITS, UNITS, Side, differential_weights, lumped  # noqa: E402
from model.linearity import linearity  # noqa: E402

CASES = os.path.join(HERE, "cases")
CU = 75.4
C_PM = 67.6
C_PL = 38.6
BARE = 74.62


def lumped_side(ca=None, c_pm=C_PM, c_pl=C_PL):
    c_l = 32 * CU + c_pl
    ca = c_l / 31 if ca is None else ca
    c_top = {bit: UNITS[bit] * CU if bit in MSB_BITS else 0.0 for bit in BITS}
    c_xl = {bit: UNITS[bit] * CU if bit in LSB_BITS else 0.0 for bit in BITS}
    return Side(c_top, c_xl, 31 * CU + c_pm + ca, c_l + ca, ca)


class Weights(unittest.TestCase):

    def test_weights_solve_the_node_equations(self):
        side = lumped_side()
        side.c_top[4] = 0.7  # an LSB plate that also reaches TOP
        side.c_xl[8] = 2.4  # an MSB plate that also reaches XL
        matrix = np.array([[side.c_tt, -side.c_tx], [-side.c_tx, side.c_xx]])
        for position, bit in enumerate(BITS):
            top, _ = np.linalg.solve(matrix, [side.c_top[bit], side.c_xl[bit]])
            self.assertAlmostEqual(side.weights()[position], top, places=12)

    def test_lumped_weights_of_the_paper(self):
        side = lumped_side(ca=80.0)
        c_l, c_m = 32 * CU + C_PL, 31 * CU + C_PM
        determinant = (c_l + 80.0) * (c_m + 80.0) - 80.0 ** 2
        weights = side.weights()
        self.assertAlmostEqual(weights[0], 16 * CU * (c_l + 80.0) / determinant, places=12)
        self.assertAlmostEqual(weights[5], 16 * CU * 80.0 / determinant, places=12)

    def test_lsb_plate_to_top_weighs_about_32_times(self):
        base = lumped_side()
        coupled = lumped_side()
        coupled.c_top[0] = 0.1
        change = coupled.weights()[9] - base.weights()[9]
        unit = base.weights()[9]  # one LSB unit through Ca
        self.assertAlmostEqual(change / unit, 32 * 0.1 / CU, delta=0.002)

    def test_msb_plate_to_top_moves_its_carry(self):
        # One LSB is a 32nd of an MSB unit on each side, and only the P side moves
        base = lumped_side()
        coupled = lumped_side()
        coupled.c_top[9] += 0.3
        before = linearity(differential_weights(base, base))
        after = linearity(differential_weights(coupled, base))
        step = after.dnl[511] - before.dnl[511]
        self.assertAlmostEqual(step, 0.3 / (CU / 32) / 2, delta=0.002)

    def test_side_rejects_missing_or_impossible_values(self):
        side = lumped_side()
        with self.assertRaises(ValueError):
            Side({bit: 1.0 for bit in BITS[1:]}, side.c_xl, side.c_tt, side.c_xx, side.c_tx)
        with self.assertRaises(ValueError):
            Side(side.c_top, side.c_xl, 10.0, 10.0, 20.0)


class LumpedForm(unittest.TestCase):

    def test_parameters_come_back(self):
        side = lumped_side(ca=80.0)
        side.c_xl[0] = BARE * 1.0106
        result = lumped(side, BARE)
        self.assertAlmostEqual(result.ca, 80.0, places=9)
        self.assertAlmostEqual(result.cu, CU, places=9)
        self.assertAlmostEqual(result.chi, 1.0106, places=9)
        # The dummy counts as one more B0 unit
        self.assertAlmostEqual(result.c_pl, C_PL + 2 * (CU - side.c_xl[0]), places=9)
        self.assertAlmostEqual(result.c_l, 32 * CU + C_PL, places=9)

    def test_top_parasitic_and_dac_capacitance(self):
        side = lumped_side()
        result = lumped(side, BARE)
        floating = side.c_tt - side.c_tx ** 2 / side.c_xx
        self.assertAlmostEqual(result.c_dac + result.c_pm, floating, places=9)
        self.assertAlmostEqual(result.c_dac, 31 * CU + side.c_tx * 31 * CU / side.c_xx, places=9)

    def test_ca_residual_sign(self):
        c_l = 32 * CU + C_PL
        self.assertGreater(lumped(lumped_side(ca=c_l / 31 - 1), BARE).ca_dnl(), 0.3)
        self.assertLess(lumped(lumped_side(ca=c_l / 31 + 1), BARE).ca_dnl(), -0.3)


class Mismatch(unittest.TestCase):

    def setUp(self):
        self.devices = mismatch.read_devices(os.path.join(CASES, "model_cdac_half.spice"))
        self.sizes = {device.size for device in self.devices}

    def test_drawn_array_is_read(self):
        mismatch.check_array(self.devices)
        self.assertEqual(len(self.devices), 112)
        self.assertEqual(self.sizes, {(7.0, 7.0), (7.115, 7.115)})

    def test_devices_enter_their_own_nets(self):
        devices = [mismatch.Device("a", "TOP", "BM4", 7, 7), mismatch.Device("b", "XL", "BL0", 7, 7),
                   mismatch.Device("c", "TOP", "XL", 7, 7), mismatch.Device("d", "XL", "VSS", 7, 7),
                   mismatch.Device("e", "VSS", "VSS", 7, 7)]
        rows = mismatch.sensitivity(devices)
        self.assertEqual(list(np.nonzero(rows[0])[0]), [0, 20])  # c_iT of B9 and C_TT
        self.assertEqual(list(np.nonzero(rows[1])[0]), [19, 21])  # c_iX of B0 and C_XX
        self.assertEqual(list(np.nonzero(rows[2])[0]), [20, 21, 22])
        self.assertEqual(list(np.nonzero(rows[3])[0]), [21])
        self.assertFalse(np.any(rows[4]))

    def test_draws_follow_the_area_rule(self):
        side = lumped_side()
        capacitance = {size: BARE for size in self.sizes}
        generator = np.random.default_rng(1)
        draws = mismatch.draw_sides(side, self.devices, capacitance, generator, count=20000)
        # B9 holds 16 units, each with 1% / 7 of its own capacitance
        expected = np.sqrt(16) * BARE * 0.01 / 7
        self.assertAlmostEqual(np.std(draws[:, 0]) / expected, 1.0, delta=0.03)
        self.assertAlmostEqual(np.mean(draws[:, 0]), side.c_top[9], delta=expected * 0.05)

    def test_sides_are_drawn_apart_with_a_fixed_seed(self):
        side = lumped_side()
        capacitance = {size: BARE for size in self.sizes}
        first = mismatch.mismatch_weights(side, side, self.devices, capacitance, count=50)
        again = mismatch.mismatch_weights(side, side, self.devices, capacitance, count=50)
        self.assertTrue(np.array_equal(first, again))
        generator = np.random.default_rng(mismatch.SEED)
        p = mismatch.weights_from_vectors(mismatch.draw_sides(side, self.devices, capacitance,
                                                              generator, 50))
        self.assertFalse(np.allclose(first, 2 * p))

    def test_count_of_units_is_checked(self):
        short = [device for device in self.devices if device.minus != "BM0"]
        with self.assertRaises(mismatch.NetlistError):
            mismatch.check_array(short)

    def test_unknown_net_fails(self):
        with self.assertRaises(mismatch.NetlistError):
            mismatch.sensitivity([mismatch.Device("x", "TOP", "B9", 7, 7)])


class Noise(unittest.TestCase):

    def test_ktc_of_two_sides(self):
        # kT/C of 1 pF at 300 K is 64.4 uV, and the two sides add in power
        self.assertAlmostEqual(noise.ktc_uvrms(1000, 1000, 300 - 273.15), 64.36 * np.sqrt(2), delta=0.05)
        self.assertAlmostEqual(noise.ktc_uvrms(2490, 2490, 27), 57.7, delta=0.1)

    def test_ideal_converter_sndr(self):
        ideal = 2.0 ** np.arange(9, -1, -1) * 2 / 1024
        lsb = 2 / 1024
        quiet = noise.sndr_db(ideal, lsb, 0.0, 0.0)
        self.assertAlmostEqual(quiet, 6.02 * 10 + 1.76 + noise.LEVEL_DBFS, delta=0.3)

    def test_comparator_noise_adds_in_power(self):
        ideal = 2.0 ** np.arange(9, -1, -1) * 2 / 1024
        lsb = 2 / 1024
        quiet = noise.sndr_db(ideal, lsb, 0.0, 0.0)
        noisy = noise.sndr_db(ideal, lsb, 0.0, lsb / np.sqrt(12))
        self.assertAlmostEqual(quiet - noisy, 10 * np.log10(2), delta=0.4)
        sampled = noise.sndr_db(ideal, lsb, lsb / np.sqrt(12), 0.0)
        self.assertAlmostEqual(quiet - sampled, 10 * np.log10(2), delta=0.4)


if __name__ == "__main__":
    unittest.main()
