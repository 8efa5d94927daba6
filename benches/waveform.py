"""Reading ngspice wrdata tables and finding edges in them."""

import math
import pathlib


class WaveformError(Exception):
    pass


def read_table(path):
    """{vector name: [values]} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file; the simulation wrote no waveform")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise WaveformError(f"{path}, line {number}: {len(row)} values under {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}, line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time does not rise from row to row")
    return columns


def column(table, name):
    """A vector by name, whatever case ngspice gave it."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise WaveformError(f"the waveform has no vector {name} (it has {', '.join(table)})")


def crossings(time, values, level, rising):
    """Times where the values cross level upward (rising) or downward, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def at(time, values, when):
    """The value at time when, by linear interpolation."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])
