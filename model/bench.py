import os
import sys

import numpy as np

from . import decks
from .array import BITS, Side, differential_weights, lumped
from .charge import ChargeError, read_charge
from .decks import carry_code
from .files import FileFormatError, read_values, write_csv
from .linearity import LinearityError, SAMPLING_GAIN, dac_levels, input_inl, linearity, max_dnl_many
from .mismatch import ARRAYS, NetlistError, check_array, mismatch_weights, read_devices
from .noise import ktc_uvrms, sndr_db

TRANSIENT_RELTOL = 1e-4  # checked once against 1e-5: carries within 1e-4 LSB
RECIPROCITY_LIMIT = 1e-3  # C_TX read from TOP and from XL
SETTLE_LIMIT_LSB = 0.01  # TOP move over the last 5 ns before a read, per side
GENERATOR = "python3 -m model"

PRINTED_BITS = (9, 8, 5, 4, 0)
EIGHT_INPUTS = (-0.85, -0.607143, -0.364286, -0.121429, 0.121429, 0.364286, 0.607143, 0.85)  # as adc_dc
PRINTED_DIFFERENCES = {"low": -0.8, "high": 0.8}  # V, TOP_P - TOP_N


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VREF",
             "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff sim")
    settings = {name: os.environ[name] for name in names}
    settings["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", "")
    return settings


def note(text):
    print(f"model: {text}", file=sys.stderr)


# CAPACITANCES FROM AC

def capacitance_names(size_count):
    names = []
    for side in decks.SIDES:
        names += [f"c_top_{side}_b{bit}" for bit in BITS]
        names += [f"c_xl_{side}_b{bit}" for bit in BITS]
        names += [f"c_tt_{side}", f"c_xx_{side}", f"c_tx_{side}", f"c_xt_{side}"]
    names += [f"c_bare{index}" for index in range(size_count)]
    return names + ["preamp_gain", "noise_out_uv"]


def read_sides(path, sizes):
    values = read_values(path, capacitance_names(len(sizes)))
    sides = {}
    for side in decks.SIDES:
        from_top, from_xl = values[f"c_tx_{side}"], values[f"c_xt_{side}"]
        if abs(from_top - from_xl) > RECIPROCITY_LIMIT * abs(from_top):
            raise BenchError(f"{path}: C_TX of side {side} is {from_top:.4g} fF from TOP "
                             f"and {from_xl:.4g} fF from XL")
        try:
            sides[side] = Side({bit: values[f"c_top_{side}_b{bit}"] for bit in BITS},
                               {bit: values[f"c_xl_{side}_b{bit}"] for bit in BITS},
                               values[f"c_tt_{side}"], values[f"c_xx_{side}"], from_top, side)
        except ValueError as error:
            raise BenchError(f"{path}: {error}")
    bare = {size: values[f"c_bare{index}"] for index, size in enumerate(sizes)}
    if any(value <= 0 for value in bare.values()):
        raise BenchError(f"{path}: a bare device came out without capacitance")
    if values["preamp_gain"] <= 1 or values["noise_out_uv"] <= 0:
        raise BenchError(f"{path}: preamp gain or output noise out of range")
    return sides, bare, values


# BIT WEIGHTS FROM THE TRANSIENT

def step_names():
    names = []
    for label, _ in decks.read_points(decks.carry_schedule()):
        names += [f"top_p_late_{label}", f"top_p_early_{label}", f"top_n_late_{label}",
                  f"top_n_early_{label}", f"vref_late_{label}"]
    return names


def carry_inputs(weights, vref):
    """Inputs that put each carry within half a step of the comparison point."""
    levels = dac_levels(weights, vref)
    return {bit: (levels[carry_code(bit) - 1] + levels[carry_code(bit)]) / 2 for bit in BITS}


def weights_from_carries(carries):
    """Weights, B9 first, from the carry steps W_k - sum of the weights below k."""
    weights = {}
    below = 0.0
    for bit in reversed(BITS):
        weights[bit] = carries[bit] + below
        below += weights[bit]
    return np.array([weights[bit] for bit in BITS])


def transient_weights(path, side_lsb):
    """Weights per volt of plate swing, per side, from the carry steps of the transient.

    The plates cross each carry and come back after the same time, so half the
    difference of the two steps cancels a steady leakage drift on TOP.
    """
    values = read_values(path, step_names())
    carries = {"p": {}, "n": {}}
    worst_settle = 0.0
    worst_drift = 0.0
    for entry in decks.carry_schedule():
        bit = entry["bit"]
        labels = [f"b{bit}_{index}" for index in range(3)]
        swing = values[f"vref_late_{labels[1]}"]
        for side, sign in (("p", -1), ("n", 1)):  # the carry lowers TOP_P and raises TOP_N
            late = [values[f"top_{side}_late_{label}"] for label in labels]
            early = [values[f"top_{side}_early_{label}"] for label in labels]
            for now, before in zip(late, early):
                worst_settle = max(worst_settle, abs(now - before) / side_lsb)
            away, back = late[1] - late[0], late[2] - late[1]
            carries[side][bit] = sign * (away - back) / 2 / swing
            worst_drift = max(worst_drift, abs(away + back) / 2 / side_lsb)
    if worst_settle > SETTLE_LIMIT_LSB:
        raise BenchError(f"{path}: TOP still moves by {worst_settle:.3g} LSB over the last "
                         f"5 ns before a read (limit {SETTLE_LIMIT_LSB})")
    weights = {side: weights_from_carries(carries[side]) for side in decks.SIDES}
    for side in decks.SIDES:
        if np.any(weights[side] <= 0):
            raise BenchError(f"{path}: a measured weight of side {side} is not positive")
    return (weights["p"], weights["n"]), worst_settle, worst_drift


# BENCH

def run(settings):
    folder = settings["SIGNOFF_DIR"]
    root = os.getcwd()
    pdk_root = settings["PDK_ROOT"]
    vref = float(settings["SIGNOFF_VREF"])
    temperature = float(settings["SIGNOFF_TEMP"])

    devices = read_devices(settings["SIGNOFF_NETLIST"])
    check_array(devices)
    sizes = sorted({device.size for device in devices})
    paths = {"header": settings["SIGNOFF_HEADER"], "netlist": settings["SIGNOFF_NETLIST"],
             "root": root, "stdcell": os.path.join(pdk_root, decks.STDCELL)}
    for name, path in paths.items():
        if path and name != "root" and not os.path.isfile(path):
            raise BenchError(f"{path} is missing")

    decks.write_spiceinit(folder, pdk_root)
    for stale in (decks.CAPACITANCE_FILE, decks.CHARGE_FILE, decks.STEPS_FILE):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))

    # AC AND NOISE
    decks.run_ngspice(folder, "model_ac.sp", decks.ac_deck(paths, sizes))
    sides, bare, values = read_sides(os.path.join(folder, decks.CAPACITANCE_FILE), sizes)
    unit_size = max(sizes, key=lambda size: sum(device.size == size for device in devices))
    lumped_p = lumped(sides["p"], bare[unit_size])
    held = read_charge(os.path.join(folder, decks.CHARGE_FILE), decks.sweep_differences(),
                       (sides["p"], sides["n"]))

    # MODEL LINEARITY
    # The held TOP charge bends the transfer. The linear form is kept beside it.
    model_weights = differential_weights(sides["p"], sides["n"])
    model = linearity(model_weights, vref, held)
    model_linear = linearity(model_weights, vref)
    eight_inl = input_inl(model.transitions, EIGHT_INPUTS)

    # TRANSIENT
    inputs = carry_inputs(model_weights, vref)
    decks.run_ngspice(folder, "model_tran.sp",
                      decks.transient_deck(paths, TRANSIENT_RELTOL, inputs))
    (measured_p, measured_n), settle, drift = transient_weights(
        os.path.join(folder, decks.STEPS_FILE), vref * model.lsb / 2)
    measured_weights = measured_p + measured_n
    measured = linearity(measured_weights, vref, held)

    # MISMATCH
    device_capacitance = {size: bare[size] for size in sizes}
    draws = mismatch_weights(sides["p"], sides["n"], devices, device_capacitance)
    worst_dnl = max_dnl_many(draws, vref, held)

    # NOISE
    ktc = ktc_uvrms(sides["p"].sampled_capacitance(), sides["n"].sampled_capacitance(), temperature)
    comparator = values["noise_out_uv"] / values["preamp_gain"]
    sndr = sndr_db(model_weights, model.lsb, ktc * 1e-6, comparator * 1e-6, vref, held=held)

    # FIGURES
    figures = {
        "dnl_max_lsb": model.dnl_max,
        "inl_max_lsb": model.inl_max,
        "dnl_3sigma_lsb": float(worst_dnl.mean() + 3 * worst_dnl.std(ddof=1)),
        "dnl_mismatch_mean_lsb": float(worst_dnl.mean()),
        "dnl_agreement_lsb": abs(model.dnl_max - measured.dnl_max),
        "dnl_max_measured_lsb": measured.dnl_max,
        "inl_max_measured_lsb": measured.inl_max,
        "sndr_db": sndr,
        "gain_error_pct": model.gain_error_pct,
        "offset_lsb": model.offset_lsb,
        "inl_inputs_max_lsb": float(np.max(np.abs(eight_inl))),
        "inl_max_linear_lsb": model_linear.inl_max,
        "gain_error_linear_pct": model_linear.gain_error_pct,
        "c_held_balance_ff": held.balance(),
        "msb_half_step_lsb": float(np.max(np.abs(model.msb_half_steps()))),
        "cdac_ff": lumped_p.c_dac,
        "cpm_ff": lumped_p.c_pm,
        "cpl_ff": lumped_p.c_pl,
        "ca_ff": lumped_p.ca,
        "cu_ff": lumped_p.cu,
        "cl_ff": lumped_p.c_l,
        "chi": lumped_p.chi,
        "ca_dnl_lsb": abs(lumped_p.ca_dnl()),
        "ktc_uvrms": ktc,
        "noise_est_uvrms": comparator,
        "settle_residual_lsb": settle,
        "leakage_drift_lsb": drift,
    }
    for index, value in enumerate(eight_inl):
        figures[f"inl_{index}_lsb"] = float(value)
    density = held.density()
    for name, difference in PRINTED_DIFFERENCES.items():
        figures[f"c_held_{name}_ff"] = float(np.interp(difference, held.differences, density))
    for bit in PRINTED_BITS:
        position = BITS.index(bit)
        figures[f"c_top_b{bit}_ff"] = sides["p"].c_top[bit]
        figures[f"c_xl_b{bit}_ff"] = sides["p"].c_xl[bit]
        figures[f"weight_b{bit}_lsb"] = vref * model_weights[position] / model.lsb
        figures[f"weight_measured_b{bit}_lsb"] = vref * measured_weights[position] / measured.lsb

    # DATASHEET TABLES
    rows = []
    for index, code in enumerate(range(1, 1024)):
        dnl = model.dnl[index] if index < len(model.dnl) else ""
        rows.append((code, model.transitions[index], dnl, model.inl[index]))
    write_csv(os.path.join(folder, "linearity.csv"),
              ("code", "transition_v", "dnl_lsb", "inl_lsb"), rows, GENERATOR)
    write_csv(os.path.join(folder, "mismatch_max_dnl.csv"), ("array", "max_dnl_lsb"),
              [(index, value) for index, value in enumerate(worst_dnl)], GENERATOR)
    rows = []
    for position, bit in enumerate(BITS):
        rows.append((bit, sides["p"].c_top[bit], sides["p"].c_xl[bit], sides["n"].c_top[bit],
                     sides["n"].c_xl[bit], vref * model_weights[position] / model.lsb,
                     vref * measured_weights[position] / measured.lsb))
    write_csv(os.path.join(folder, "bits.csv"),
              ("bit", "c_top_p_ff", "c_xl_p_ff", "c_top_n_ff", "c_xl_n_ff", "weight_ac_lsb",
               "weight_transient_lsb"), rows, GENERATOR)

    note(f"corner {settings['SIGNOFF_CORNER']}, {len(devices)} cap_cmim devices in cdac_half")
    note(f"sampling gain {SAMPLING_GAIN:g} assumed: TOP holds the input exactly at hold entry, "
         "with the pedestal common to both sides")
    note(f"{ARRAYS} mismatch arrays per side; comparator noise is an estimate from .noise")
    return figures


def main():
    try:
        figures = run(environment())
    except (BenchError, decks.SimulationError, FileFormatError, NetlistError, LinearityError,
            ChargeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
