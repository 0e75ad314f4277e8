#!/usr/bin/env python3
import math
import sys

# CAP_CMIM
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04
UNIT_SIDE_UM = 7.0
GRID_UM = 0.005
FINGER_GRID_UM = 0.01  # the finger is centred on the spine, so both ends stay on the 5 nm grid

# METAL PART OF CA
# A TopMetal1 finger of TOP beside the XL spine. Extracted on the array alone
# with fingers of 0 to 25 um it adds 0.0856 fF/um. The layout accepts no
# finger, or 1.64 to 27.14 um.
FINGER_FF_PER_UM = 0.0856
FINGER_RANGE_UM = (1.64, 27.14)
CONVERGED_FF = 0.02  # about 0.008 LSB of Ca step, below the extraction's own spread

# LAYOUT ITERATIONS
# Finger drawn, then what cdac_ac measured on the extracted array with its
# loads at tt: Cu with its parallel parasitic, C_pL, C_L and all TOP-to-XL
# coupling (Ca). None marks an iteration not measured yet.
ITERATIONS = [
    # finger_um, cu_ff, cpl_ff, cl_ff, ca_ff
    (10.0, 75.413, 38.698, 2451.2, 78.938),
    (11.555, 75.413, 38.647, 2451.1, 79.069),
]


def mim_ff(width_um, length_um):
    return AREA_FF_PER_UM2 * width_um * length_um + PERIMETER_FF_PER_UM * 2 * (width_um + length_um)


def square_side_for(target_ff):
    # 1.5 w^2 + 0.16 w - C = 0
    a, b = AREA_FF_PER_UM2, 4 * PERIMETER_FF_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * target_ff)) / (2 * a)


def snap(value_um, grid_um=GRID_UM):
    return round(value_um / grid_um) * grid_um


def next_finger(finger_um, cl_ff, ca_ff):
    # Binary weighting needs 31 Ca = C_L. The MIM part already tracks the
    # units, so the whole error goes to the metal part.
    error_ff = cl_ff / 31 - ca_ff
    if abs(error_ff) < CONVERGED_FF:
        return snap(finger_um, FINGER_GRID_UM), error_ff
    finger = finger_um + error_ff / FINGER_FF_PER_UM
    low, high = FINGER_RANGE_UM
    if finger < low:
        raise ValueError(f"finger of {finger:.2f} um is below {low} um: Ca is too large without it")
    if finger > high:
        raise ValueError(f"finger of {finger:.2f} um is beyond {high} um")
    return snap(finger, FINGER_GRID_UM), error_ff


def main():
    unit_mim = mim_ff(UNIT_SIDE_UM, UNIT_SIDE_UM)
    side = snap(square_side_for(32 / 31 * unit_mim))
    print("# Written by blocks/ca_sizing.py. Read by layout/cdac_half.py.")
    print(f"unit_mim_ff = {unit_mim:.3f}")
    print(f"ca_mim_ff = {mim_ff(side, side):.3f}  (32/31 of a unit would be {32 / 31 * unit_mim:.3f})")
    print(f"ca_mim_side_um = {side:.3f}")

    finger = ITERATIONS[0][0]
    for number, (drawn, cu, cpl, cl, ca) in enumerate(ITERATIONS):
        if cl is None:
            print(f"# iteration {number}: finger {drawn:.3f} um, not measured yet")
            finger = drawn
            continue
        finger, error = next_finger(drawn, cl, ca)
        dnl = 31 * (cl - 31 * ca) / (cl + ca)
        print(f"# iteration {number}: finger {drawn:.3f} um, Cu {cu:.2f} fF, C_pL {cpl:.2f} fF,"
              f" C_L {cl:.2f} fF, Ca {ca:.3f} fF, C_L/31 - Ca {error:+.3f} fF, Ca step {dnl:+.3f} LSB")
    print(f"ca_metal_length_um = {finger:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
