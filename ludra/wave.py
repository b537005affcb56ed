"""Reading the waveform tables that the benches write with ngspice's wrdata."""
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by vector name, the first being the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few lines ({len(lines)}) for a waveform")
    names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WaveformError(f"{path}: no header line of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: the scale ({names[0]}) does not rise steadily")
    return {name: data[:, column] for column, name in enumerate(names)}


def need(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise WaveformError(f"missing vectors: {', '.join(missing)}")
    return [table[name] for name in names]


def need_span(t, start, stop, what):
    """Fail unless the record covers start to stop."""
    if t[0] > start + 1e-12 or t[-1] < stop - 1e-12:
        raise WaveformError(
            f"{what}: the record covers {t[0]*1e6:.3f} to {t[-1]*1e6:.3f} us, "
            f"but {start*1e6:.3f} to {stop*1e6:.3f} us is needed")
