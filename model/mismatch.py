import re
from dataclasses import dataclass

import numpy as np

from .array import BITS, PORTS

SIGMA_AREA = 0.01  # sigma(dC/C) times sqrt(area in um^2)
SEED = 20240611
ARRAYS = 500

NET_OF_PORT = {port: bit for bit, port in PORTS.items()}
UNIT = {"": 1.0, "u": 1.0, "m": 1e3, "n": 1e-3, "p": 1e-6}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    plus: str
    minus: str
    width_um: float
    length_um: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def size(self):
        return (self.width_um, self.length_um)


def micrometres(text, context):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([umnp]?)", text.lower())
    if not match:
        raise NetlistError(f"{context}: cannot read the size '{text}'")
    value = float(match.group(1))
    if not match.group(2):
        value *= 1e6  # metres
    else:
        value *= UNIT[match.group(2)]
    return value


def subcircuit_lines(text, name):
    """Logical lines of one subcircuit, with continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(line)
    if body is None:
        raise NetlistError(f"no subcircuit {name}")
    raise NetlistError(f"subcircuit {name} has no .ends")


def read_devices(path, cell="cdac_half"):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")
    devices = []
    for line in subcircuit_lines(text, cell):
        words = line.split()
        if len(words) < 4 or words[3] != "cap_cmim":
            continue
        parameters = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{path}: {words[0]} has no w or l")
        context = f"{path}: {words[0]}"
        devices.append(Device(words[0], words[1], words[2],
                              micrometres(parameters["w"], context),
                              micrometres(parameters["l"], context)))
    if not devices:
        raise NetlistError(f"{path}: {cell} holds no cap_cmim device")
    return devices


def check_array(devices):
    """The map from devices to nets holds only for 31 units on TOP, 31 on LSB plates and a Ca.

    The 32nd LSB unit is the dummy from XL to VSS.
    """
    to_top = sum(1 for device in devices if device.plus == "TOP" and device.minus in NET_OF_PORT)
    to_xl = sum(1 for device in devices if device.plus == "XL" and device.minus in NET_OF_PORT)
    ca = sum(1 for device in devices if {device.plus, device.minus} == {"TOP", "XL"})
    if (to_top, to_xl) != (31, 31) or ca < 1:
        raise NetlistError(f"array holds {to_top} MSB units, {to_xl} LSB units on plates "
                           f"and {ca} Ca devices, expected 31, 31 and at least one")


def sensitivity(devices):
    """How each device's capacitance enters (c_iT, c_iX, C_TT, C_XX, C_TX).

    Returns a matrix of shape (devices, 23): ten c_iT, ten c_iX, then C_TT, C_XX, C_TX.
    A device between VSS and VSS, the dummy ring, enters nothing.
    """
    rows = []
    column = {("top", bit): index for index, bit in enumerate(BITS)}
    column.update({("xl", bit): 10 + index for index, bit in enumerate(BITS)})
    tt, xx, tx = 20, 21, 22
    for device in devices:
        row = np.zeros(23)
        nets = {device.plus, device.minus}
        for plate, node, total in (("top", "TOP", tt), ("xl", "XL", xx)):
            if node in nets:
                other = (nets - {node}) or {node}
                other = other.pop()
                row[total] += 1
                if other in NET_OF_PORT:
                    row[column[(plate, NET_OF_PORT[other])]] += 1
                elif other not in ("VSS", "TOP", "XL"):
                    raise NetlistError(f"{device.name} joins {node} to an unknown net {other}")
        if nets == {"TOP", "XL"}:
            row[tx] += 1
        elif not nets & {"TOP", "XL"} and not nets <= {"VSS"} | set(NET_OF_PORT):
            raise NetlistError(f"{device.name} joins unknown nets {sorted(nets)}")
        rows.append(row)
    return np.array(rows)


def nominal_vector(side):
    return np.array([side.c_top[bit] for bit in BITS] + [side.c_xl[bit] for bit in BITS]
                    + [side.c_tt, side.c_xx, side.c_tx])


def draw_sides(side, devices, device_capacitance, generator, count=ARRAYS):
    """count copies of one side, each with its own mismatch draw, as vectors (count, 23).

    Every cap_cmim of the extracted array takes its own draw of the kit's mismatch,
    sigma(dC/C) = 1% / sqrt(area in um^2), which is added to the nets it joins. A unit
    of the MSB half moves c_iT and C_TT, one of the LSB half c_iX and C_XX, and the MIM
    part of Ca moves C_TX, C_TT and C_XX.
    """
    matrix = sensitivity(devices)
    nominal = np.array([device_capacitance[device.size] for device in devices])
    sigma = SIGMA_AREA / np.sqrt(np.array([device.area_um2 for device in devices]))
    changes = nominal * sigma * generator.standard_normal((count, len(devices)))
    return nominal_vector(side)[None, :] + changes @ matrix


def weights_from_vectors(vectors):
    """Weights at TOP, B9 first, from capacitance vectors of shape (count, 23)."""
    top, xl = vectors[:, :10], vectors[:, 10:20]
    tt, xx, tx = vectors[:, 20:21], vectors[:, 21:22], vectors[:, 22:23]
    return (xx * top + tx * xl) / (tt * xx - tx ** 2)


def mismatch_weights(side_p, side_n, devices, device_capacitance, seed=SEED, count=ARRAYS):
    """Differential weights of count arrays, the P and N sides drawn apart."""
    generator = np.random.default_rng(seed)
    draws_p = draw_sides(side_p, devices, device_capacitance, generator, count)
    draws_n = draw_sides(side_n, devices, device_capacitance, generator, count)
    return weights_from_vectors(draws_p) + weights_from_vectors(draws_n)
