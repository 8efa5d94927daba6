"""Instances of the converter: the binary search, transition levels, DNL, INL and SNDR."""

import numpy as np

CODES = 1024
SAMPLES = 4096
SIGNAL_CYCLES = 1999
AMPLITUDE_DBFS = -1.0


def convert(vin_held, levels, threshold):
    """Codes of the binary search, as the logic runs it.

    vin_held is the input held on the top plate, levels[c] the DAC level of
    trial code c and threshold(bit) the comparator's input-referred offset at
    that decision (volts, one value a sample or a scalar). A decision keeps the
    trial bit when the held input is at least the trial level less the
    offset, which is where CMP stays low.
    """
    code = np.zeros(np.shape(vin_held), dtype=int)
    for bit in range(9, -1, -1):
        trial = code | (1 << bit)
        keep = vin_held >= levels[trial] - threshold(bit)
        code = np.where(keep, trial, code)
    return code


def transitions(levels, offset_v):
    """Noise-free transition levels T(c), code c-1 to c, for c = 1..1023.

    Each code is the trial code of exactly one decision (its lowest set bit),
    so T(c) = D(c) less the offset.
    """
    return levels[..., 1:] - offset_v


def linearity(levels):
    """DNL of codes 1..1022 and INL of codes 1..1023 in LSB, endpoint fit, and the missing codes."""
    edges = transitions(levels, 0.0)
    lsb = (edges[..., -1] - edges[..., 0]) / (CODES - 2)
    widths = np.diff(edges, axis=-1) / lsb[..., None]
    dnl = widths - 1
    inl = (edges - edges[..., :1]) / lsb[..., None] - np.arange(CODES - 1)
    missing = (widths <= 0).sum(axis=-1)
    return dnl, inl, missing


def sine(vref):
    """Coherent -1 dBFS sine of SAMPLES samples around mid-scale."""
    amplitude = vref / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    phase = 2 * np.pi * SIGNAL_CYCLES * np.arange(SAMPLES) / SAMPLES
    return vref / 2 + amplitude * np.sin(phase)


def spectrum(codes):
    """Power of each bin in dB below a full-scale sine, DC removed."""
    values = codes - np.mean(codes)
    power = np.abs(np.fft.rfft(values)) ** 2
    full_scale = (CODES / 2) ** 2 * SAMPLES ** 2 / 4
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)


def sndr_db(codes):
    values = codes - np.mean(codes)
    power = np.abs(np.fft.rfft(values)) ** 2
    power[0] = 0
    signal = power[SIGNAL_CYCLES]
    return 10 * np.log10(signal / (power.sum() - signal))


def enob_bits(sndr):
    """ENOB from the SNDR at -1 dBFS, referred to a full-scale input."""
    return (sndr - AMPLITUDE_DBFS - 1.76) / 6.02
