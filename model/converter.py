"""Instances of the converter: the binary search, transition levels, DNL, INL and SNDR."""

import math

import numpy as np

CODES = 1024
SAMPLES = 4096
SIGNAL_CYCLES = 1999
AMPLITUDE_DBFS = -1.0

# The transitions with memory are solved by iteration. The memory's slope is
# below one half, so this many steps leave no visible error.
MEMORY_ITERATIONS = 60


class MemoryFigureError(ValueError):
    pass


class Memory:
    """The comparator's memory of the trial before, as a shift of the next decision's threshold.

    r is the residue of the trial before, the held input less that trial's
    level, so r < 0 after a trial above the input. The next decision needs

        s_high * min(1, |r| / |o_high|)   for r < 0
        s_low  * min(1, |r| / |o_low|)    for r > 0

    more input to keep its trial bit, where s and o are the memory bench's
    shifts and the overdrives of its two trials. Beyond the bench's overdrive
    the preamp is clamped, so the shift stays at its measured value. The first
    decision after the reset has no trial before it. Shifts, overdrives and
    residues share one unit.
    """

    def __init__(self, shift_high, shift_low, overdrive_high, overdrive_low):
        values = {"shift_high": shift_high, "shift_low": shift_low,
                  "overdrive_high": overdrive_high, "overdrive_low": overdrive_low}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MemoryFigureError(f"memory figure {name} is {value!r}, no finite number")
        if overdrive_high * overdrive_low >= 0:
            raise MemoryFigureError(f"the memory bench's overdrives {overdrive_high:g} and {overdrive_low:g} "
                                    f"must be nonzero and of opposite signs")
        for side in ("high", "low"):
            if abs(values[f"shift_{side}"]) >= abs(values[f"overdrive_{side}"]) / 2:
                raise MemoryFigureError(f"the memory shift {values[f'shift_{side}']:g} is not small against its "
                                        f"overdrive {values[f'overdrive_{side}']:g}")
        self.shift_high, self.shift_low = float(shift_high), float(shift_low)
        self.overdrive_high, self.overdrive_low = float(overdrive_high), float(overdrive_low)

    @classmethod
    def from_figures(cls, figures, prefix="memory_"):
        names = ["shift_high_lsb", "shift_low_lsb", "overdrive_high_lsb", "overdrive_low_lsb"]
        missing = [prefix + name for name in names if prefix + name not in figures]
        if missing:
            raise MemoryFigureError(f"no memory figure {', '.join(missing)}")
        return cls(*(figures[prefix + name] for name in names))

    def scaled(self, factor):
        return Memory(self.shift_high * factor, self.shift_low * factor,
                      self.overdrive_high * factor, self.overdrive_low * factor)

    def shift(self, residue):
        residue = np.asarray(residue, dtype=float)
        above = residue < 0
        reach = np.where(above, abs(self.overdrive_high), abs(self.overdrive_low))
        return np.where(above, self.shift_high, self.shift_low) * np.minimum(1.0, np.abs(residue) / reach)


def convert(vin_held, levels, threshold, memory=None):
    """Codes of the binary search, as the logic runs it.

    vin_held is the input held on the top plate, levels[c] the DAC level of
    trial code c and threshold(bit) the comparator's input-referred offset at
    that decision (volts, one value a sample or a scalar). A decision keeps the
    trial bit when the held input is at least the trial level less the
    offset, which is where CMP stays low, plus the memory's shift after the
    trial before (a Memory in volts, or None).
    """
    code = np.zeros(np.shape(vin_held), dtype=int)
    residue = None
    for bit in range(9, -1, -1):
        trial = code | (1 << bit)
        level = levels[trial]
        shift = 0.0 if memory is None or residue is None else memory.shift(residue)
        keep = vin_held >= level - threshold(bit) + shift
        residue = vin_held - level
        code = np.where(keep, trial, code)
    return code


def previous_trials():
    """For each transition c-1 to c (c = 1..1023), the trial code of the decision before the one that sets it.

    Code c is set by its lowest set bit b. The decision before is bit b + 1,
    whose trial holds c's bits above b + 1 with bit b + 1 set. Mid-scale is
    set by the first decision, which has none (0).
    """
    codes = np.arange(1, CODES)
    lowest = codes & -codes
    previous = (codes & ~(4 * lowest - 1)) | (2 * lowest)
    return np.where(codes == CODES // 2, 0, previous)


def transitions(levels, offset_v, memory=None):
    """Noise-free transition levels T(c), code c-1 to c, for c = 1..1023.

    Each code is the trial code of exactly one decision (its lowest set bit),
    so T(c) = D(c) less the offset, plus the memory's shift for the residue
    T(c) - D(p) of the trial p before. The offset is a scalar or one value a
    row of levels.
    """
    edges = levels[..., 1:] - np.asarray(offset_v, dtype=float)[..., None]
    if memory is None:
        return edges
    previous = previous_trials()
    before = levels[..., previous]
    has_trial = previous > 0
    found = edges
    for _ in range(MEMORY_ITERATIONS):
        found = edges + np.where(has_trial, memory.shift(found - before), 0.0)
    return found


def linearity(levels, memory=None, offset_v=0.0):
    """DNL of codes 1..1022 and INL of codes 1..1023 in LSB, endpoint fit, and the missing codes.

    The offset moves every transition alike and enters only through the
    residues that the memory sees.
    """
    edges = transitions(levels, offset_v, memory)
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
