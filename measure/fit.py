import math
import re
from pathlib import Path

import numpy as np

from measure.linearity import BINARY, CODES, UNARY, read_currents
from measure.settle import FINAL_NS, clock_edges, time_constant
from measure.waveform import MeasurementError, column, crossing, entry, mean_over, read_values, value_at

CELLS = UNARY + BINARY
LOADS = ["load_outp", "load_outn"]


def cell_currents(path):
    """Current of each cell into outp, less the current that reaches outp with every cell off."""
    currents = read_currents(path)
    cells = {name: currents[name] - currents["off"] for name in CELLS}
    low = [name for name, current in cells.items() if not current > 0]
    if low:
        raise MeasurementError(f"{path}: no current in {', '.join(low)}")
    return cells


def load_resistance(path):
    """Mean of the two load resistances at the mid-scale drop."""
    loads = read_values(path, LOADS)
    if not all(400 * 0.5 < value < 400 * 2 for value in loads.values()):
        raise MeasurementError(f"{path}: load resistances {loads} are not near 400 ohm")
    return sum(loads.values()) / len(loads)


def step_transitions(table, timing):
    """The four output steps of a full-scale step up and back, as (time, output, start, stop, onto) each.

    'onto' marks the output that the cells turn onto (falling); the other is the one that they leave (rising).
    """
    time = column(table, "time")
    nominal = entry(timing, "edges_s")
    if len(np.atleast_1d(nominal)) != 3:
        raise MeasurementError("the step needs three clock edges: zero, full scale, zero")
    edges = clock_edges(time, column(table, "v(clk_pin)"), nominal)
    outp, outn = column(table, "v(outp)"), column(table, "v(outn)")
    before_up, before_down = value_at(time, outp - outn, [edges[1], edges[2]])
    if not (before_up > 0 > before_down):
        raise MeasurementError("the outputs do not show code 0 before the step up and full scale before the step down")
    up = (edges[1], edges[2])
    down = (edges[2], time[-1])
    return [(time, outp, *up, True), (time, outn, *down, True), (time, outn, *up, False), (time, outp, *down, False)]


def step_time_constants(table, timing):
    """Time constants of both outputs through a full-scale step up and back, as (on, off).

    'on' is the output that cells turn onto (falling), 'off' the one they leave (rising).
    """
    steps = step_transitions(table, timing)
    on = [time_constant(time, output, start, stop) for time, output, start, stop, onto in steps if onto]
    off = [time_constant(time, output, start, stop) for time, output, start, stop, onto in steps if not onto]
    return float(np.mean(on)), float(np.mean(off))


def step_delay(table, timing, tau_on, tau_off):
    """Dead time from the clock edge that a delayed single pole needs to cross 50% where the outputs do.

    Each step gives t50 - edge - tau ln 2 with its own output's time constant, and the four are averaged.
    """
    delays = []
    for time, output, start, stop, onto in step_transitions(table, timing):
        initial = value_at(time, output, start)
        final = mean_over(time, output, stop - FINAL_NS * 1e-9, stop)
        half = crossing(time, output, 0.5 * (initial + final), start, stop, rising=final > initial)
        delays.append(half - start - (tau_on if onto else tau_off) * math.log(2.0))
    return float(np.mean(delays))


# ngspice prefixes each printed vector with its plot, and code n must come from the (n + 1)th op.
SWEEP_LINE = re.compile(r"^(?:(\w+)\.)?(code|v\(outp\)|v\(outn\))\s*=\s*(\S+)$")


def read_sweep(path):
    """outp and outn of every code from the DC code sweep."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 3 * CODES:
        raise MeasurementError(f"{path}: {len(lines)} lines where {CODES} codes need {3 * CODES}")
    outp, outn = np.empty(CODES), np.empty(CODES)
    for code in range(CODES):
        fields = {}
        for offset, line in enumerate(lines[3 * code:3 * code + 3]):
            match = SWEEP_LINE.match(line)
            value = float(match.group(3)) if match and re.fullmatch(r"[-+.\deE]+", match.group(3)) else math.nan
            if not match or not math.isfinite(value):
                raise MeasurementError(f"{path}:{3 * code + offset + 1}: cannot read {line!r}")
            fields[match.group(2)] = (match.group(1), value)
        if set(fields) != {"code", "v(outp)", "v(outn)"} or fields["code"][1] != code:
            raise MeasurementError(f"{path}: the lines of code {code} are out of order")
        plot = f"op{code + 1}"
        if fields["v(outp)"][0] != plot or fields["v(outn)"][0] != plot:
            raise MeasurementError(f"{path}: code {code} was not read from its own operating point {plot}")
        outp[code], outn[code] = fields["v(outp)"][1], fields["v(outn)"][1]
    return outp, outn


def model_error(model, transistor):
    """Largest model error in LSB over every code of both outputs, with its code and output.

    model and transistor are (outp, outn) pairs of arrays by code. Each output's LSB is the
    transistor sweep's endpoint step, (level at code 0 - level at the last code) / (codes - 1).
    """
    worst = (-1.0, -1, "")
    for name, model_levels, levels in zip(("outp", "outn"), model, transistor):
        model_levels = np.asarray(model_levels, dtype=float)
        levels = np.asarray(levels, dtype=float)
        if model_levels.shape != levels.shape or levels.size < 3:
            raise MeasurementError(f"{name}: {model_levels.size} model codes against {levels.size} transistor codes")
        if not (np.all(np.isfinite(model_levels)) and np.all(np.isfinite(levels))):
            raise MeasurementError(f"{name}: a level is not finite")
        span = levels[0] - levels[-1] if name == "outp" else levels[-1] - levels[0]
        if not span > 0:
            raise MeasurementError(f"{name}: the transistor sweep does not move the right way from code 0 to the last")
        error = np.abs(model_levels - levels) / (span / (levels.size - 1))
        code = int(np.argmax(error))
        if error[code] > worst[0]:
            worst = (float(error[code]), code, name)
    return worst
