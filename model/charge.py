from dataclasses import dataclass

import numpy as np

from .files import read_values

CONSISTENCY_LIMIT = 1e-3  # sweep at balance against the AC deck's C_TT


class ChargeError(Exception):
    pass


def sweep_names(count):
    return [f"c_sweep_{side}_{index}" for index in range(count) for side in ("p", "n")]


@dataclass
class HeldCharge:
    """Charge on the floating top plates against the TOP difference d = TOP_P - TOP_N.

    c_p and c_n are the capacitances of everything on each TOP at each point of the
    sweep, read with the two TOPs driven in antiphase about the common mode. c_series
    is what XL takes out of a floating TOP, C_TX^2 / C_XX, which is linear. A DAC move
    that puts charge q on TOP_P and -q on TOP_N changes d where

        F(d) = integral from 0 to d of ((c_p + c_n) / 2 - c_series)

    changes by 2 q. The linear model takes F(d) = C_T d with C_T = F'(0), so its
    comparison level L of a code stands for the held input x with

        F(x) = C_T L.
    """
    differences: np.ndarray  # V, rising
    c_p: np.ndarray  # fF
    c_n: np.ndarray  # fF
    c_series: float  # fF

    def __post_init__(self):
        self.differences = np.asarray(self.differences, dtype=float)
        self.c_p = np.asarray(self.c_p, dtype=float)
        self.c_n = np.asarray(self.c_n, dtype=float)
        if not (self.differences.shape == self.c_p.shape == self.c_n.shape) or self.differences.size < 3:
            raise ChargeError("the sweep needs three or more points with both sides at each")
        if np.any(np.diff(self.differences) <= 0):
            raise ChargeError("the sweep differences must rise")
        if not self.differences[0] < 0 < self.differences[-1] or 0.0 not in self.differences:
            raise ChargeError("the sweep must hold d = 0 inside its range")
        if np.any(self.density() <= 0):
            raise ChargeError("the held capacitance is not positive over the sweep")

    def density(self):
        return (self.c_p + self.c_n) / 2 - self.c_series

    def balance(self):
        """C_T: the slope of F at d = 0 (fF)."""
        return float(self.density()[self.differences == 0.0][0])

    def charge(self):
        """F at each sweep point (fC), by the trapezoid rule from d = 0."""
        steps = np.diff(self.differences) * (self.density()[1:] + self.density()[:-1]) / 2
        cumulative = np.concatenate([[0.0], np.cumsum(steps)])
        return cumulative - cumulative[self.differences == 0.0][0]

    def inputs(self, levels):
        """Held inputs x whose charge F(x) equals C_T times each linear level (V)."""
        levels = np.asarray(levels, dtype=float)
        targets = self.balance() * levels
        charge = self.charge()
        if np.any(targets < charge[0]) or np.any(targets > charge[-1]):
            raise ChargeError(f"a level lies outside the sweep of +-{self.differences[-1]:g} V")
        return np.interp(targets, charge, self.differences)

    def levels(self, inputs):
        """The inverse: the linear level that a held input x stands for, F(x) / C_T (V)."""
        inputs = np.asarray(inputs, dtype=float)
        if np.any(inputs < self.differences[0]) or np.any(inputs > self.differences[-1]):
            raise ChargeError(f"an input lies outside the sweep of +-{self.differences[-1]:g} V")
        return np.interp(inputs, self.differences, self.charge()) / self.balance()


def read_charge(path, differences, sides):
    """HeldCharge from the sweep file, checked against C_T of the AC deck at balance."""
    values = read_values(path, sweep_names(len(differences)))
    c_p = [values[f"c_sweep_p_{index}"] for index in range(len(differences))]
    c_n = [values[f"c_sweep_n_{index}"] for index in range(len(differences))]
    series = np.mean([side.c_tx ** 2 / side.c_xx for side in sides])
    held = HeldCharge(differences, c_p, c_n, float(series))
    floating = np.mean([side.c_tt - side.c_tx ** 2 / side.c_xx for side in sides])
    if abs(held.balance() - floating) > CONSISTENCY_LIMIT * floating:
        raise ChargeError(f"{path}: C_T at balance is {held.balance():.5g} fF in the sweep "
                          f"and {floating:.5g} fF in the AC deck")
    return held
