import sys

import numpy as np

from measure.waveform import MeasurementError, run_folder

LISTED = 12


def read_ascii_raw(path):
    """Vectors of the first plot of an ngspice raw file written with filetype=ascii."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path}: not an ascii raw file") from None
    names = [lines[start + i].split()[1] for i in range(count)]
    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) < points * (count + 1):
        raise MeasurementError(f"{path}: {len(tokens)} values where {points} points of {count} vectors need more")
    table = np.array(tokens[: points * (count + 1)], dtype=float).reshape(points, count + 1)[:, 1:]
    if points < 2 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: fewer than two points or a value that is not finite")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def mean(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def on_vddd(name):
    """Devices of the blocks on vddd: every one inside the macro but the array and the bias."""
    return name.startswith("i(@m.xdut.") and ".xarray." not in name and ".xbias." not in name


def branches(vectors):
    """Mean drain current of each MOS device of the blocks on vddd, largest first, and the mean current out of vddd."""
    time = vectors.get("time")
    supply = vectors.get("i(vddd)")
    if time is None or supply is None:
        raise MeasurementError("no time or i(vddd) in the raw file")
    drains = [(name, mean(time, values)) for name, values in vectors.items()
              if on_vddd(name) and name.endswith("[id])")]
    if not drains:
        raise MeasurementError("no device currents in the raw file: was savecurrents set?")
    drains.sort(key=lambda item: -abs(item[1]))
    return -mean(time, supply), drains


def main():
    try:
        supply, drains = branches(read_ascii_raw(run_folder() / "branches.raw"))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("largest mean drain currents:")
    for name, current in drains[:LISTED]:
        print(f"  {current * 1e9:10.3f} nA  {name}")
    print(f"vddd_ua = {supply * 1e6:.6g}")
    print(f"largest_branch_na = {abs(drains[0][1]) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
