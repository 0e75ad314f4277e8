from dataclasses import dataclass

import numpy as np

RESOLUTION = 10
CODES = 1 << RESOLUTION
SAMPLING_GAIN = 1.0


class LinearityError(Exception):
    pass


def check_weights(weights):
    weights = np.asarray(weights, dtype=float)
    if weights.shape[-1] != RESOLUTION:
        raise LinearityError(f"expected {RESOLUTION} bit weights, got {weights.shape[-1]}")
    if not np.all(np.isfinite(weights)):
        raise LinearityError("a bit weight is not a number")
    if np.any(weights <= 0):
        raise LinearityError("every bit weight must be positive")
    return weights


def bit_matrix():
    """Bits of every code, B9 first: shape (1024, 10)."""
    codes = np.arange(CODES)
    return (codes[:, None] >> np.arange(RESOLUTION - 1, -1, -1)) & 1


def dac_levels(weights, vref=1.0):
    """Comparison level of each code x, so that the transition into code c is level(c - 1).

    Weights are the steps of TOP_P - TOP_N for a P plate going to VREF with its N plate
    going to VSS (DACN is the complement of DACP), B9 first, in volts for 1 V of
    reference. A kept decision of 1 takes the P plate to VSS, so after a conversion to
    code x the P plates hold NOT x, and the comparison that decides whether the input
    is above code c is made with the plates of code c - 1:

        T(c) = VREF (sum_i W_i b_i(c - 1) - sum_(i < 9) W_i)

    The code rises with VINP - VINN and is 512 just above zero.
    """
    weights = check_weights(weights)
    lower = weights[..., 1:].sum(axis=-1)
    return vref * (bit_matrix() @ weights[..., :, None])[..., 0] - vref * lower[..., None]


def convert(inputs, weights, vref=1.0, noise=None):
    """Run the binary search for each input; noise, if given, is added at each decision.

    inputs has shape (..., samples) with weights (..., 10); noise has the shape of
    inputs plus one axis of 10 decisions. A comparison exactly at a level keeps the bit.
    """
    weights = check_weights(weights)
    inputs = np.asarray(inputs, dtype=float)
    codes = np.zeros(inputs.shape, dtype=np.int64)
    lower = weights[..., 1:].sum(axis=-1)[..., None]
    for position in range(RESOLUTION):
        bit = RESOLUTION - 1 - position
        trial = codes | ((1 << bit) - 1)
        bits = (trial[..., None] >> np.arange(RESOLUTION - 1, -1, -1)) & 1
        level = vref * (bits * weights[..., None, :]).sum(axis=-1) - vref * lower
        residue = inputs - level
        if noise is not None:
            residue = residue + noise[..., position]
        codes = codes | ((residue >= 0).astype(np.int64) << bit)
    return codes


def transitions(weights, vref=1.0):
    """Input at which the output first reaches each code 1..1023, shape (..., 1023).

    With non-binary weights the search levels need not rise with the code. The
    transition into code c is then the lowest level at which the search gives c or
    more, so a missing code has the same transition as the next one.
    """
    levels = dac_levels(weights, vref)[..., :-1]
    sorted_levels = np.sort(levels, axis=-1)

    # Read the search between neighbouring levels, never on one, because a level summed
    # in another order can land an ulp to either side
    above = np.concatenate([(sorted_levels[..., 1:] + sorted_levels[..., :-1]) / 2,
                            sorted_levels[..., -1:] + vref], axis=-1)
    reached = np.maximum.accumulate(convert(above, weights, vref), axis=-1)
    result = np.empty(levels.shape)
    for index in np.ndindex(levels.shape[:-1]):
        first = np.searchsorted(reached[index], np.arange(1, CODES), side="left")
        result[index] = sorted_levels[index][first]
    return result


@dataclass
class Linearity:
    transitions: np.ndarray  # codes 1..1023
    dnl: np.ndarray  # codes 1..1022
    inl: np.ndarray  # codes 1..1023
    lsb: float
    offset_lsb: float
    gain_error_pct: float

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))

    def msb_half_steps(self):
        """DNL at the 31 codes where the LSB half rolls over into the MSB half."""
        codes = np.arange(32, CODES - 1, 32)
        return self.dnl[codes - 1]


def endpoint_linearity(edges, vref=1.0):
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (CODES - 1,):
        raise LinearityError(f"expected {CODES - 1} transitions, got {edges.shape}")
    span = edges[-1] - edges[0]
    if not span > 0:
        raise LinearityError("the transfer does not rise from code 1 to code 1023")
    lsb = span / (CODES - 2)
    codes = np.arange(1, CODES)
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - (codes - 1)

    # The line puts transition c at code c - 0.5, so code 511.5 is where T(512) should be
    line_code_at_zero = 0.5 - edges[0] / lsb
    offset = line_code_at_zero - (CODES / 2 - 0.5)
    ideal_lsb = 2 * vref / CODES
    gain_error = (ideal_lsb / lsb - 1) * 100
    return Linearity(edges, dnl, inl, lsb, offset, gain_error)


def linearity(weights, vref=1.0, held=None):
    """Transitions, DNL and INL of one converter, referred to the pins.

    The model assumes a sampling gain of one (SAMPLING_GAIN): TOP holds the input
    exactly at hold entry, and the pedestal is common to both sides, so the top-plate
    levels are also the inputs at the pins. With held given (a HeldCharge), each level
    is turned into the input whose held charge reaches it. DNL and INL are taken against
    the endpoint line through T(1) and T(1023). Offset and gain error come from the same
    line, as in the eight-input converter bench: the offset is the line's code at 0 V
    less 511.5, and the gain error its slope against 1024 codes over 2 VREF.
    """
    edges = transitions(weights, vref)
    if held is not None:
        edges = held.inputs(edges)
    return endpoint_linearity(edges / SAMPLING_GAIN, vref)


def max_dnl_many(weights, vref=1.0, held=None):
    """Max |DNL| of many converters at once, weights of shape (count, 10)."""
    edges = transitions(weights, vref)
    if held is not None:
        edges = held.inputs(edges)
    span = edges[:, -1] - edges[:, 0]
    if np.any(span <= 0):
        raise LinearityError("a converter does not rise from code 1 to code 1023")
    lsb = span / (CODES - 2)
    return np.max(np.abs(np.diff(edges, axis=1) / lsb[:, None] - 1), axis=1)


def input_positions(edges, inputs):
    """Position of each input in codes, transition c at c, by linear interpolation."""
    edges = np.asarray(edges, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if np.any(np.diff(edges) < 0):
        raise LinearityError("the transitions do not rise")
    if np.any(inputs < edges[0]) or np.any(inputs > edges[-1]):
        raise LinearityError("an input lies outside codes 1 to 1023")
    return np.interp(inputs, edges, np.arange(1, CODES))


def input_inl(edges, inputs):
    """INL of each input's position against the line through the first and the last."""
    inputs = np.asarray(inputs, dtype=float)
    places = input_positions(edges, inputs)
    slope = (places[-1] - places[0]) / (inputs[-1] - inputs[0])
    return places - (places[0] + slope * (inputs - inputs[0]))
