import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path):
    """Columns written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasurementError(f"{path}: no header of vector names")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasurementError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: time runs backwards or a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_timing(path):
    """Lines of a name and one or more numbers, written by the deck beside its data."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    timing = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise MeasurementError(f"{path}:{number}: a name with no value")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        timing[fields[0]] = values[0] if len(values) == 1 else values
    return timing


def read_values(path, names):
    """Lines of name = number, each of the given names exactly once and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or name not in names or not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no vector {name} in the data") from None


def entry(timing, name):
    try:
        return timing[name]
    except KeyError:
        raise MeasurementError(f"no {name} in the timing") from None


def value_at(time, values, at):
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError(f"a sample at {at.min():.4g} to {at.max():.4g} s lies outside the run")
    result = np.interp(at, time, values)
    return result if result.size > 1 else float(result[0])


def mean_over(time, values, start, stop):
    """Time average by the trapezoidal rule, with the ends interpolated."""
    if not stop > start:
        raise MeasurementError("an empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def crossing(time, values, level, start, stop, rising):
    """First crossing of level in the window, by linear interpolation."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    v = values[inside] - level
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if found.size == 0:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")
    i = inside[found[0]]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def clock_edges(time, clock, nominal, period):
    """The rising crossing of half the clock's peak near each nominal edge time, and that level."""
    level = 0.5 * np.max(clock)
    if not level > 0.25:
        raise MeasurementError("the clock never rises")
    edges = np.array([crossing(time, clock, level, t - 0.2 * period, t + 0.4 * period, rising=True)
                      for t in np.atleast_1d(nominal)])
    return edges, level


def level_crossings(time, values, level, start, stop):
    """Every crossing of level strictly between start and stop, by linear interpolation."""
    window = (time > start) & (time < stop)
    t, v = time[window], values[window]
    found = np.nonzero((v[1:] > level) != (v[:-1] > level))[0]
    return [float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])) for i in found]


def pair_states(table, pairs, reads, level):
    """Each switch pair at each read time: on where its outp gate is above its outn gate. Also the count of
    reads at which a pair's gates lie within level of each other, unresolved."""
    time = column(table, "time")
    if np.max(reads) > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the last read at {np.max(reads):.4g} s")
    states, unresolved = [], 0
    for outp_name, outn_name in pairs:
        outp = value_at(time, column(table, outp_name), reads)
        outn = value_at(time, column(table, outn_name), reads)
        states.append(np.atleast_1d(outp > outn))
        unresolved += int(np.count_nonzero(np.abs(outp - outn) < level))
    return np.array(states).T, unresolved


def settling_time(time, values, start, stop, final, band):
    """Time from start to the last exit of values from final +- band before stop; zero if never outside."""
    if not band > 0:
        raise MeasurementError("the settling band must be positive")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
    error = np.abs(values[inside] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == inside.size - 1:
        return float(time[inside[last]] - start)
    i, j = inside[last], inside[last + 1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[i] + fraction * (time[j] - time[i]) - start)


def endpoint_linearity(levels):
    """Endpoint INL and DNL in LSB of a transfer curve given code by code, LSB from its end points."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3 or not np.all(np.isfinite(levels)):
        raise MeasurementError("a transfer curve needs three or more finite levels")
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if not lsb > 0:
        raise MeasurementError("the transfer curve does not rise from the first code to the last")
    inl = (levels - levels[0]) / lsb - np.arange(levels.size)
    dnl = np.diff(levels) / lsb - 1.0
    return lsb, inl, dnl


def report(figures, stream=sys.stdout):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)


def run(measure, data_name, timing_name):
    try:
        folder = run_folder()
        figures = measure(read_table(folder / data_name), read_timing(folder / timing_name))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
