import argparse
import sys

import numpy as np

from measure.decks import ROOT, cpu_seconds, run_deck
from measure.glitch import glitch_impulse, worst
from measure.settle import FINAL_NS, clock_edges
from measure.tone import period_means, stimulus
from measure.waveform import MeasurementError, column, mean_over, read_table, report, run_folder, settling_time

PERIOD_S = 10e-9
LEAD = 4  # updates of code 0 before the first step
STEPS = [255, 0, 255, 0, 255, 0]
CARRIES = [32 * k for k in range(1, 8)]
HELD_CODES = (128, 255)  # mid-scale, where the outputs are alike, and full scale, where they differ most
HELD = 12  # updates of each held code
HELD_SKIP = 2  # updates after a held code lands before the feedthrough is read
FULL_SCALE_BAND = 1e-3  # 0.1% of the output's full-scale swing


def played_codes():
    """Code 0 as a lead-in, full-scale steps up and down, each major carry up and back, then the held codes."""
    codes = [0] * LEAD + STEPS
    for carry in CARRIES:
        codes += [carry - 1, carry, carry - 1]
    for code in HELD_CODES:
        codes += [code] * HELD
    return np.array(codes)


def transitions(codes, before, after):
    """Indices s at which the code steps from before to after; code s settles between edges s + 1 and s + 2."""
    return [s for s in range(1, len(codes)) if codes[s - 1] == before and codes[s] == after]


def tone_amplitude(time, values, start, period, count):
    """Amplitude of the component at 1 / period over count whole periods from start:

        a = (2 / T) |integral from start to start + T of v(t) exp(-j w t) dt|, T = count x period, w = 2 pi / period

    with v(t) linear between the simulator's time points, so that each segment is integrated in closed
    form. The output's DC level, a thousand times the ripple, then cancels exactly over whole periods,
    which the trapezoidal rule on uneven steps does not do. The line through the period means is taken
    off first, because a drift of the bias lines of k V/s would add 2k / w.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + count * period
    if count < 2 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s of two or more periods lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    slope, offset = np.polyfit(start + period * (np.arange(count) + 0.5),
                               period_means(time, values, start, period, count), 1)
    level = np.interp(grid, time, values) - (offset + slope * grid)
    rate = -2j * np.pi / period
    phase = np.exp(rate * (grid - start))
    width = np.diff(grid)
    keep = width > 0
    first, last = phase[:-1][keep], phase[1:][keep]
    low, slope = level[:-1][keep], (np.diff(level)[keep] / width[keep])
    segments = low * (last - first) / rate + slope * ((width[keep] / rate - 1 / rate ** 2) * last + first / rate ** 2)
    return float(2 * abs(np.sum(segments)) / (stop - start))


def analyse(table, codes):
    time = column(table, "time")
    # edges[k] is rising edge k at the pin; code s is applied after edge s and settles from edge s + 1 to s + 2
    count = len(codes) + 2
    edges = np.concatenate(([np.nan], clock_edges(time, column(table, "v(clk_pin)"), PERIOD_S * np.arange(1, count))))
    outp, outn = column(table, "v(outp)"), column(table, "v(outn)")
    outputs = {"outp": outp, "outn": outn, "differential": outn - outp}
    up, down = transitions(codes, 0, 255), transitions(codes, 255, 0)
    if not up or not down:
        raise MeasurementError("the codes hold no full-scale step in each direction")

    def level(output, s):
        return mean_over(time, output, edges[s + 2] - FINAL_NS * 1e-9, edges[s + 2])

    figures = {}

    # FULL-SCALE STEPS
    for name, output in outputs.items():
        swing = abs(level(output, up[-1]) - level(output, down[-1]))
        for band_name, band in (("half_lsb", 0.5 * swing / 255), ("0p1pct", FULL_SCALE_BAND * swing)):
            for direction, starts in (("up", up), ("down", down)):
                times = [settling_time(time, output, edges[s + 1], edges[s + 2], level(output, s), band)
                         for s in starts]
                figures[f"step_{direction}_{band_name}_{name}_ns"] = max(times) * 1e9
        figures[f"swing_{name}_mv"] = swing * 1e3
    for band_name in ("half_lsb", "0p1pct"):
        figures[f"step_{band_name}_ns"] = max(figures[f"step_{direction}_{band_name}_{name}_ns"]
                                              for direction in ("up", "down") for name in ("outp", "outn"))

    # GLITCH AT EVERY MAJOR CARRY
    # The ideal transition of each carry is the output's own last full-scale step up, scaled.
    reference = edges[up[-1] + 1]
    areas = {name: [] for name in outputs}
    for carry in CARRIES:
        for direction, found in (("up", transitions(codes, carry - 1, carry)),
                                 ("down", transitions(codes, carry, carry - 1))):
            if len(found) != 1:
                raise MeasurementError(f"the carry {carry - 1} to {carry} is not played exactly once each way")
            s = found[0]
            for name, output in outputs.items():
                area = glitch_impulse(time, output, edges[s + 1], edges[s + 2] - edges[s + 1], reference) * 1e12
                areas[name].append(area)
                if name == "differential":
                    figures[f"glitch_{direction}_{carry}_pvs"] = area
    for name in outputs:
        figures[f"glitch_{name}_worst_pvs"] = worst(areas[name])

    # CLOCK FEEDTHROUGH AT THE HELD CODES
    for code in HELD_CODES:
        first = held_run(codes, code)
        start, stop = edges[first + 1 + HELD_SKIP], edges[first + 1 + HELD]
        periods = HELD - HELD_SKIP
        for name, output in outputs.items():
            amplitude = tone_amplitude(time, output, start, (stop - start) / periods, periods)
            figures[f"feedthrough_{code}_{name}_mv"] = amplitude * 1e3
            figures[f"feedthrough_{code}_{name}_ptp_mv"] = ripple(time, output, edges[first + 1 + HELD_SKIP:
                                                                                       first + 2 + HELD]) * 1e3
    return figures


def ripple(time, values, edges):
    """Largest peak to peak within one clock period, so that a slow drift over the window does not count."""
    spans = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"no samples between {start:.4g} and {stop:.4g} s")
        spans.append(np.ptp(values[inside]))
    if not spans:
        raise MeasurementError("no clock period to take a ripple from")
    return float(max(spans))


def held_run(codes, code):
    """Index of the first of HELD updates of code at the end of the codes or just before another held run."""
    for first in range(len(codes) - HELD + 1):
        if np.all(codes[first:first + HELD] == code) and (first == 0 or codes[first - 1] != code):
            return first
    raise MeasurementError(f"the codes hold no run of {HELD} updates of code {code}")


def measure(folder, truncation):
    codes = played_codes()
    (folder / "dynamics_codes.spice").write_text(stimulus(codes))
    stop = (len(codes) + 1) * PERIOD_S + 2e-9
    run_deck("dynamics", folder, ROOT / "benches" / "datasheet" / "dynamics.sp",
             (("$STOP_TIME", f"{stop:.6g}"), ("$TRUNCATION", str(truncation))))
    figures = analyse(read_table(folder / "dynamics.dat"), codes)
    figures["cpu_s"] = cpu_seconds()
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.dynamics")
    parser.add_argument("--trtol", type=float, required=True, help="ngspice's truncation allowance")
    options = parser.parse_args(arguments)
    try:
        figures = measure(run_folder(), options.trtol)
    except MeasurementError as error:
        print(f"dynamics: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
