from dataclasses import dataclass

import numpy as np

BITS = tuple(range(9, -1, -1))  # B9 first, the order of pitsa_side
MSB_BITS = (9, 8, 7, 6, 5)
LSB_BITS = (4, 3, 2, 1, 0)
UNITS = {9: 16, 8: 8, 7: 4, 6: 2, 5: 1, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}

# cdac_half port of each pitsa_side bottom-plate net
PORTS = {9: "BM4", 8: "BM3", 7: "BM2", 6: "BM1", 5: "BM0",
         4: "BL4", 3: "BL3", 2: "BL2", 1: "BL1", 0: "BL0"}


@dataclass
class Side:
    """One side of the split array as the charge equations of its two top plates, in fF.

    TOP carries the MSB half and C_pM, XL carries the LSB half and C_pL, and Ca joins
    them. Every bottom-plate net i has its own capacitance c_iT to TOP and c_iX to XL.
    With TOP and XL floating, a step dV_i on net i gives

        [ C_TT  -C_TX ] [dV_TOP]   [c_iT]
        [-C_TX   C_XX ] [dV_XL ] = [c_iX] dV_i

    where C_TT and C_XX are everything on TOP and XL, and C_TX is Ca with any stray
    coupling between the two. The weight of net i at TOP is therefore

        w_i = (C_XX c_iT + C_TX c_iX) / (C_TT C_XX - C_TX^2).
    """
    c_top: dict  # bit -> c_iT
    c_xl: dict  # bit -> c_iX
    c_tt: float
    c_xx: float
    c_tx: float
    name: str = ""

    def __post_init__(self):
        for bit in BITS:
            if bit not in self.c_top or bit not in self.c_xl:
                raise ValueError(f"side {self.name}: no capacitance for B{bit}")
        if self.c_tt <= 0 or self.c_xx <= 0 or self.c_tx <= 0:
            raise ValueError(f"side {self.name}: C_TT, C_XX and C_TX must be positive")
        if self.determinant() <= 0:
            raise ValueError(f"side {self.name}: C_TT C_XX - C_TX^2 is not positive")

    def determinant(self):
        return self.c_tt * self.c_xx - self.c_tx ** 2

    def weights(self):
        """Step at the floating TOP for 1 V on each bottom-plate net, B9 first."""
        top = np.array([self.c_top[bit] for bit in BITS])
        xl = np.array([self.c_xl[bit] for bit in BITS])
        return (self.c_xx * top + self.c_tx * xl) / self.determinant()

    def sampled_capacitance(self):
        """TOP capacitance while sampling, with XL and every plate held (fF)."""
        return self.c_tt


@dataclass
class Lumped:
    """The paper's four parameters and what they are built from, in fF."""
    c_dac: float
    c_pm: float
    c_pl: float
    ca: float
    cu: float
    c_l: float
    chi: float

    def ca_dnl(self):
        """DNL step at each MSB-half transition from the Ca error, in LSB."""
        return 31 * (self.c_l - 31 * self.ca) / (self.c_l + self.ca)


def lumped(side, bare_unit):
    """The paper's lumped form, with the definitions of the cdac_ac bench.

    chi = 1 + dC/C0 is a unit with its parallel parasitic over the bare unit. C_dac is
    the charge into a held TOP when every plate moves with XL floating, and C_pM the
    rest of the floating TOP. The LSB dummy sits at VSS inside the array and is taken
    as one more B0 unit, so it is not part of C_pL.
    """
    lsb_to_xl = sum(side.c_xl[bit] for bit in LSB_BITS)
    all_to_xl = sum(side.c_xl[bit] for bit in BITS)
    all_to_top = sum(side.c_top[bit] for bit in BITS)
    c_dac = all_to_top + side.c_tx * all_to_xl / side.c_xx
    c_top_floating = side.c_tt - side.c_tx ** 2 / side.c_xx
    c_pl = side.c_xx - lsb_to_xl - side.c_xl[0] - side.c_tx
    return Lumped(c_dac=c_dac, c_pm=c_top_floating - c_dac, c_pl=c_pl, ca=side.c_tx,
                  cu=side.c_top[5], c_l=side.c_xx - side.c_tx, chi=side.c_xl[0] / bare_unit)


def differential_weights(side_p, side_n):
    """Step of TOP_P - TOP_N for 1 V on a P plate, with its N plate moving the other way."""
    return side_p.weights() + side_n.weights()
