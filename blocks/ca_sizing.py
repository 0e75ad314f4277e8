#!/usr/bin/env python3
import math

# CAP_CMIM
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04
UNIT_SIDE_UM = 7.0

# ESTIMATED PARASITICS (fF)
UNIT_PARALLEL_FF = 0.5        # top-plate strap over its own bottom plate, per unit
CPL_TERMS_FF = {
    "lsb top-plate wiring": 20.0,  # 32 units at about 0.6 fF
    "xl_reset drains": 2.0,        # one NMOS and one PMOS drain, 0.5 x 0.3 um
    "xl route": 8.0,               # 60 um of Metal4 strap to the switch
    "ca bottom plate": 1.5,        # Metal5 plate of Ca to substrate
}


def mim_ff(width_um, length_um):
    return AREA_FF_PER_UM2 * width_um * length_um + PERIMETER_FF_PER_UM * 2 * (width_um + length_um)


def square_side_for(target_ff):
    # 1.5 w^2 + 0.16 w - C = 0
    a, b = AREA_FF_PER_UM2, 4 * PERIMETER_FF_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * target_ff)) / (2 * a)


def main():
    cu = mim_ff(UNIT_SIDE_UM, UNIT_SIDE_UM)
    chi = 1 + UNIT_PARALLEL_FF / cu
    cpl = sum(CPL_TERMS_FF.values())
    cl = 32 * cu * chi + cpl
    ca = cl / 31

    # MIM part tracks the units, metal part takes the fixed rest
    ca_mim_target = 32 / 31 * cu
    side = round(square_side_for(ca_mim_target), 3)
    ca_mim = mim_ff(side, side)
    ca_metal = ca - ca_mim - UNIT_PARALLEL_FF * ca_mim / cu

    print(f"cu_ff = {cu:.3f}")
    print(f"chi = {chi:.5f}")
    for name, value in CPL_TERMS_FF.items():
        print(f"cpl term {name}: {value:.2f} fF")
    print(f"cpl_ff = {cpl:.2f}")
    print(f"cl_ff = {cl:.2f}  (32 Cu chi + C_pL)")
    print(f"ca_ff = {ca:.3f}  (C_L / 31; 32/31 Cu would be {32 / 31 * cu:.3f})")
    print(f"ca mim side = {side:.3f} um  ({ca_mim:.3f} fF)")
    print(f"ca parallel part = {UNIT_PARALLEL_FF * ca_mim / cu:.3f} fF")
    print(f"ca metal part = {ca_metal:.3f} fF")


if __name__ == "__main__":
    main()
