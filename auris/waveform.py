# Waveform files
import pathlib

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, columns, end=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Every named column must be present, every row complete and finite, time must not run
    backwards, and the file must reach `end` seconds when it is given, so that a
    simulation that stopped early is never measured.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    if names[0] != "time":
        raise WaveformError(f"{path}: the first column is {names[0]!r}, not time")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if end is not None and data[-1, 0] < end * (1 - 1e-6):
        raise WaveformError(f"{path}: truncated at {data[-1, 0]:.4g} s, expected {end:.4g} s")
    return {name: data[:, index] for index, name in enumerate(names)}
