from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, stop, vectors=None):
    """Read an ngspice wrdata file into (time, values), values[:, k] being vector k.

    Every vector is written as a time column and a value column. The run must
    have reached `stop` (same unit as the file's time).
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric line {line.strip()[:60]!r}") from None
    if not rows:
        raise WaveformError(f"{path}: no samples")

    width = 2 * vectors if vectors else len(rows[0])
    if width < 2 or width % 2:
        raise WaveformError(f"{path}: {width} columns, not time and value pairs")
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise WaveformError(f"{path}: sample {number} has {len(row)} columns, expected {width}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    time = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], width // 2, axis=1)):
        raise WaveformError(f"{path}: vectors are on different time scales")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time does not increase")

    # XSPICE event steps can repeat a time point; the last sample at that time stands
    last = np.append(np.diff(time) > 0, True)
    data, time = data[last], time[last]
    if len(time) < 2:
        raise WaveformError(f"{path}: time does not increase")

    # ngspice can abort and still exit with code 0
    if time[-1] < stop * (1 - 1e-9):
        raise WaveformError(f"{path}: run ends at {time[-1]:.6g}, before the stop time {stop:.6g}")
    return time, data[:, 1::2]
