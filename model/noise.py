import numpy as np

from .linearity import CODES, convert

BOLTZMANN = 1.380649e-23
SEED = 20240612
SAMPLES = 4096
CYCLES = 2047  # odd, so coherent with 4096 samples, and just below Nyquist
LEVEL_DBFS = -0.5


def ktc_uvrms(c_tt_p_ff, c_tt_n_ff, temperature_c):
    """Sampled noise of TOP_P - TOP_N, each TOP taking kT/C of its own sampled array."""
    kelvin = temperature_c + 273.15
    variance = BOLTZMANN * kelvin * (1 / c_tt_p_ff + 1 / c_tt_n_ff) * 1e15
    return 1e6 * np.sqrt(variance)


def sndr_db(weights, lsb, ktc_v, comparator_v, vref=1.0, seed=SEED, held=None):
    """SNDR of a coherent sine just below Nyquist through the model converter.

    The weights carry the systematic DAC errors, and held, if given, the held TOP
    charge that bends the transfer. Each sample takes its own kT/C draw and
    each of its ten decisions its own comparator noise draw. The amplitude is LEVEL_DBFS
    of 512 endpoint LSB.
    """
    generator = np.random.default_rng(seed)
    phase = generator.uniform(0, 2 * np.pi)
    amplitude = 10 ** (LEVEL_DBFS / 20) * (CODES / 2) * lsb
    index = np.arange(SAMPLES)
    inputs = amplitude * np.sin(2 * np.pi * CYCLES * index / SAMPLES + phase)
    inputs = inputs + ktc_v * generator.standard_normal(SAMPLES)
    if held is not None:
        inputs = held.levels(inputs)
    decisions = comparator_v * generator.standard_normal((SAMPLES, 10))
    codes = convert(inputs, weights, vref, noise=decisions)

    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[CYCLES]
    rest = spectrum[1:].sum() - signal
    if not rest > 0:
        raise ValueError("no noise or distortion in the output spectrum")
    return 10 * np.log10(signal / rest)
