"""ngspice wrdata files and clocked sampling of their waveforms."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or cannot be read."""


def read_wrdata(path, names):
    """Read a wrdata file written with one vector per name.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns. Returns the time axis and a dict of the named vectors.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
            if len(values) != 2 * len(names):
                raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)} for {', '.join(names)}")
            rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: holds {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveformError(f"sample instants {instants.min():.4g} to {instants.max():.4g} s lie outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, values)


def period_ends(first_edge, period, count, margin=0.02):
    """Instants just before each of count clock edges after first_edge.

    The output of a period is read at its end, a small margin before the next
    edge moves it again.
    """
    return first_edge + period * (np.arange(1, count + 1) - margin)
