import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import endpoint  # noqa: E402
from model import linearity  # noqa: E402
from model.array import BITS, LSB_BITS, MSB_BITS, UNITS, Side, differential_weights  # noqa: E402

IDEAL = 2.0 ** np.arange(9, -1, -1) * 2 / 1024  # differential weights for 1 V of reference
LSB = 2 / 1024


def split_side(cu=75.4, c_pm=67.6, c_pl=38.6, ca=None):
    """One side of a lumped split array, with the LSB dummy on XL."""
    c_l = 32 * cu + c_pl
    if ca is None:
        ca = c_l / 31
    c_top = {bit: UNITS[bit] * cu if bit in MSB_BITS else 0.0 for bit in BITS}
    c_xl = {bit: UNITS[bit] * cu if bit in LSB_BITS else 0.0 for bit in BITS}
    return Side(c_top, c_xl, 31 * cu + c_pm + ca, c_l + ca, ca)


def ca_step(cu, c_pl, ca):
    c_l = 32 * cu + c_pl
    return 31 * (c_l - 31 * ca) / (c_l + ca)


def carries(weights):
    """Step at the carry into each bit, B0 first."""
    return np.array([weights[9 - bit] - weights[10 - bit:].sum() for bit in range(10)])


def from_carries(steps):
    """Weights, B9 first, whose carry into bit k is steps[k] LSB."""
    weights = []
    for step in steps:
        weights.append(step * LSB + sum(weights))
    return np.array(weights[::-1])


def direct_linearity(weights):
    """Transitions straight from the levels, valid while the levels rise."""
    codes = np.arange(1023)
    bits = (codes[:, None] >> np.arange(9, -1, -1)) & 1
    edges = bits @ weights - weights[1:].sum()
    lsb = (edges[-1] - edges[0]) / 1022
    return np.diff(edges) / lsb - 1, (edges - edges[0]) / lsb - codes


class IdealConverter(unittest.TestCase):

    def test_binary_weights_are_linear(self):
        result = linearity.linearity(IDEAL)
        self.assertAlmostEqual(result.dnl_max, 0.0, places=9)
        self.assertAlmostEqual(result.inl_max, 0.0, places=9)
        self.assertAlmostEqual(result.offset_lsb, 0.0, places=9)
        self.assertAlmostEqual(result.gain_error_pct, 0.0, places=9)

    def test_code_512_starts_just_above_zero(self):
        edges = linearity.transitions(IDEAL)
        self.assertEqual(edges.shape, (1023,))
        self.assertAlmostEqual(edges[511], 0.0, places=12)  # into code 512
        self.assertAlmostEqual(edges[0], -511 * LSB, places=12)
        self.assertAlmostEqual(edges[-1], 511 * LSB, places=12)

    def test_code_rises_with_the_input(self):
        inputs = np.array([-0.85, -0.1, 0.3 * LSB, 0.85])
        codes = linearity.convert(inputs, IDEAL)
        self.assertEqual(list(codes), [76, 460, 512, 947])

    def test_gain_error_as_the_endpoint_bench(self):
        # The eight-input bench, fed code centres of a converter short by 3%
        weights = 0.97 * IDEAL
        result = linearity.linearity(weights)
        self.assertAlmostEqual(result.gain_error_pct, (1 / 0.97 - 1) * 100, places=6)
        codes = [57 + 130 * k for k in range(8)]
        inputs = [(result.transitions[code - 1] + result.transitions[code]) / 2 for code in codes]
        figures = endpoint.endpoint_figures(list(zip(inputs, codes)))
        self.assertAlmostEqual(figures["gain_error_pct"], result.gain_error_pct, places=6)
        self.assertAlmostEqual(figures["offset_lsb"], result.offset_lsb, places=6)

    def test_offset_sign(self):
        # A heavy MSB moves the upper half up, so the line reads fewer codes at 0 V
        heavy = IDEAL.copy()
        heavy[0] += 2 * LSB
        self.assertAlmostEqual(linearity.linearity(heavy).offset_lsb, 511 * (1022 / 1024 - 1), places=6)
        light = IDEAL.copy()
        light[0] -= 2 * LSB
        self.assertAlmostEqual(linearity.linearity(light).offset_lsb, 511 * (1022 / 1020 - 1), places=6)


class SplitArray(unittest.TestCase):

    def check_ca_step(self, c_pl, ca):
        side = split_side(c_pl=c_pl, ca=ca)
        result = linearity.linearity(differential_weights(side, side))
        expected = ca_step(75.4, c_pl, ca)
        steps = result.msb_half_steps()
        self.assertEqual(len(steps), 31)
        np.testing.assert_allclose(steps, expected, rtol=0.03)

        # The endpoint line spreads 1/31 of the step over the other codes
        others = np.delete(result.dnl, np.arange(31, 1022, 32))
        self.assertLess(np.max(np.abs(others)), abs(expected) / 31 * 1.05)
        self.assertAlmostEqual(result.dnl_max, max(abs(steps)), places=12)
        return steps

    def test_ca_too_small_gives_a_wide_code(self):
        c_l = 32 * 75.4 + 38.6
        steps = self.check_ca_step(38.6, c_l / 31 - 1.0)
        self.assertTrue(np.all(steps > 0.3))

    def test_ca_too_large_gives_a_narrow_code(self):
        c_l = 32 * 75.4 + 38.6
        steps = self.check_ca_step(38.6, c_l / 31 + 1.0)
        self.assertTrue(np.all(steps < -0.3))

    def test_ca_of_one_ff_is_about_0_38_lsb(self):
        c_l = 32 * 75.4 + 38.6
        steps = self.check_ca_step(38.6, c_l / 31 - 1.0)
        self.assertAlmostEqual(steps[0], 0.38, delta=0.02)

    def test_doubled_c_pl_is_caught(self):
        # Ca sized for 38.6 fF, array built with twice that
        ca = (32 * 75.4 + 38.6) / 31
        steps = self.check_ca_step(2 * 38.6, ca)
        self.assertAlmostEqual(steps[0], 31 * 38.6 / (32 * 75.4 + 2 * 38.6 + ca), delta=0.01)
        self.assertGreater(steps[0], 0.45)

    def test_top_parasitic_moves_gain_only(self):
        small = linearity.linearity(differential_weights(split_side(c_pm=20.0), split_side(c_pm=20.0)))
        large = linearity.linearity(differential_weights(split_side(c_pm=120.0), split_side(c_pm=120.0)))
        self.assertAlmostEqual(small.dnl_max, 0.0, places=9)
        self.assertAlmostEqual(large.dnl_max, 0.0, places=9)
        # 100 fF more on TOP against a C_dac of about 32 units
        self.assertAlmostEqual(large.gain_error_pct - small.gain_error_pct, 100 * 100 / (32 * 75.4),
                               delta=0.05)


class WorstCode(unittest.TestCase):

    def steps(self, seventh, third):
        steps = np.ones(10)
        steps[7], steps[3] = seventh, third
        return from_carries(steps)

    def test_worst_dnl_in_either_order(self):
        for seventh, third in ((1.3, 0.75), (0.75, 1.3)):
            weights = self.steps(seventh, third)
            result = linearity.linearity(weights)
            dnl, _ = direct_linearity(weights)
            self.assertAlmostEqual(result.dnl_max, np.max(np.abs(dnl)), places=9)
            self.assertAlmostEqual(result.dnl_max, 0.3, delta=0.03)

    def test_worst_of_many_in_either_order(self):
        weights = np.array([self.steps(1.3, 0.75), self.steps(0.55, 1.2), IDEAL])
        worst = linearity.max_dnl_many(weights)
        self.assertEqual(worst.shape, (3,))
        for index in range(3):
            self.assertAlmostEqual(worst[index], linearity.linearity(weights[index]).dnl_max, places=9)
        self.assertAlmostEqual(worst[0], 0.3, delta=0.03)
        self.assertAlmostEqual(worst[1], 0.45, delta=0.01)
        self.assertAlmostEqual(worst[2], 0.0, places=9)

    def test_worst_inl_in_either_order(self):
        for eighth, sixth in ((1.8, 0.5), (0.5, 1.8)):
            steps = np.ones(10)
            steps[8], steps[6] = eighth, sixth
            weights = from_carries(steps)
            result = linearity.linearity(weights)
            _, inl = direct_linearity(weights)
            self.assertAlmostEqual(result.inl_max, np.max(np.abs(inl)), places=9)
            np.testing.assert_allclose(result.inl, inl, atol=1e-9)


class MissingCode(unittest.TestCase):

    def test_light_msb_drops_code_512(self):
        # B9 falls 1.5 LSB short of the rest, so the search levels no longer rise
        weights = IDEAL.copy()
        weights[0] = IDEAL[1:].sum() - 0.5 * LSB
        result = linearity.linearity(weights)
        self.assertAlmostEqual(result.dnl[511], -1.0, places=9)  # code 512
        self.assertAlmostEqual(result.dnl[512], -0.5, delta=0.01)  # code 513
        self.assertAlmostEqual(result.dnl[510], 0.0, delta=0.01)  # code 511
        self.assertTrue(np.all(np.diff(result.transitions) >= 0))

    def test_search_agrees_with_the_transitions(self):
        weights = IDEAL * (1 + 0.01 * np.sin(np.arange(10)))
        weights[0] = weights[1:].sum() - 0.5 * LSB
        edges = linearity.transitions(weights)
        inputs = np.linspace(edges[0] - LSB, edges[-1] + LSB, 20001)
        codes = linearity.convert(inputs, weights)
        expected = np.searchsorted(edges, inputs, side="right")
        self.assertTrue(np.array_equal(codes, expected))


class BadWeights(unittest.TestCase):

    def test_wrong_count_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.linearity(IDEAL[:9])

    def test_negative_or_missing_weight_fails(self):
        for bad in (-1.0, float("nan")):
            weights = IDEAL.copy()
            weights[4] = bad
            with self.assertRaises(linearity.LinearityError):
                linearity.linearity(weights)


if __name__ == "__main__":
    unittest.main()
