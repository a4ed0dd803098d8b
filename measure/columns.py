from pathlib import Path

import numpy as np

from measure.decks import FAILURES
from measure.waveform import MeasurementError


def read_columns(path, names):
    """Columns of a wrdata file with wr_singlescale and wr_vecnames: the sweep and the named vectors.

    The first header field is the sweep's own name (v-sweep, frequency), which the caller does not name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0][1:]] != [name.lower() for name in names]:
        raise MeasurementError(f"{path}: the header does not name the sweep and {', '.join(names)}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path}: fewer than two rows of {len(names) + 1} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError(f"{path}: the sweep does not rise")
    return sweep, *(data[:, index + 1] for index in range(len(names)))


def check_log(folder, name="run.log"):
    """Stop on a failed operating point or analysis in the deck's log, which ngspice survives with exit 0."""
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        if FAILURES.search(line):
            raise MeasurementError(f"{path}: {line.strip()}")
