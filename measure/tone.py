import argparse
import sys

import numpy as np

from measure import spectrum
from measure.decks import ROOT, cpu_seconds, run_deck
from measure.waveform import MeasurementError, column, read_table, report, run_folder

PERIOD_S = 10e-9
EDGE_S = 100e-12
SKEW_S = 2e-9  # code change after its rising edge
SAMPLE_BEFORE_S = 0.5e-9  # settled level, read before the next edge
UPDATES = 256
CYCLES = 3  # prime to the record length, 1.172 MHz
LEAD = 48  # updates before the record, over the 320 ns that the bias lines take after the first edge
BITS = 8

# The record reads settled levels and period means, so the truncation allowance is the ramp's, and the
# 1 ns step limit keeps each update resolved. The convergence run at trtol 20 is in Recorded runs.
TRUNCATION = 1000


def stimulus(codes, period=PERIOD_S, skew=SKEW_S, edge=EDGE_S, high="{vdd}"):
    """One PWL source a bit: code s is applied skew after rising edge s, with edges of the given time."""
    codes = np.asarray(codes, dtype=int)
    if codes.ndim != 1 or codes.size < 2 or codes.min() < 0 or codes.max() >= 2 ** BITS:
        raise MeasurementError("codes must be a list of two or more 8-bit values")
    lines = []
    for bit in range(BITS):
        levels = (codes >> bit) & 1
        points = [(0.0, levels[0])]
        for s in np.nonzero(np.diff(levels))[0] + 1:
            change = s * period + skew
            points += [(change, levels[s - 1]), (change + edge, levels[s])]
        text = " ".join(f"{t:.6g} {high if level else 0}" for t, level in points)
        lines.append(f"vd{bit} d{bit} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def played_codes(updates=UPDATES, cycles=CYCLES, lead=LEAD):
    """The run-in updates, taken from the end of the record so that the tone runs on unbroken, then the record."""
    record = spectrum.tone_codes(updates, cycles)
    return np.concatenate((record[updates - lead:], record))


def period_means(time, values, first_edge, period, count):
    """Mean of each update period from one capturing edge to the next, by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    edges = first_edge + period * np.arange(count + 1)
    if edges[0] < time[0] or edges[-1] > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"update periods from {edges[0]:.4g} to {edges[-1]:.4g} s lie outside the run")
    grid = np.union1d(time[(time > edges[0]) & (time < edges[-1])], edges)
    level = np.interp(grid, time, values)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))))
    at_edges = np.interp(edges, grid, area)
    return np.diff(at_edges) / period


def harmonic_dbc(samples, cycles, order):
    """Power of harmonic order of the carrier at bin cycles, folded into the first Nyquist zone, in dBc."""
    power = spectrum.power_spectrum(samples)
    size = 2 * (power.size - 1)
    folded = (order * cycles) % size
    folded = min(folded, size - folded)
    if not power[cycles] > 0:
        raise MeasurementError(f"bin {cycles} holds no carrier")
    return float(10 * np.log10(max(power[folded], 1e-30 * power[cycles]) / power[cycles]))


def analyse(table, updates=UPDATES, cycles=CYCLES, lead=LEAD):
    time = column(table, "time")
    differential = column(table, "v(outn)") - column(table, "v(outp)")
    # Update s is captured at edge s + 1, so the record's first update settles in the period after edge lead + 1.
    first_edge = (lead + 1) * PERIOD_S
    reads = first_edge + PERIOD_S * (np.arange(updates) + 1) - SAMPLE_BEFORE_S
    if reads[-1] > time[-1]:
        raise MeasurementError(f"the run ends at {time[-1]:.4g} s, before the last read at {reads[-1]:.4g} s")
    settled = np.interp(reads, time, differential)
    means = period_means(time, differential, first_edge, PERIOD_S, updates)
    staircase = 2.0 * spectrum.tone_codes(updates, cycles) - (2 ** BITS - 1)

    figures = {"frequency_mhz": cycles / (updates * PERIOD_S) * 1e-6}
    worst = np.inf
    for name, record in (("settled", settled), ("mean", means), ("staircase", staircase)):
        dbc, spur = spectrum.sfdr(record, cycles)
        figures[f"sfdr_{name}_dbc"] = dbc
        figures[f"spur_{name}_bin"] = spur
        for order in (2, 3):
            figures[f"h{order}_{name}_dbc"] = harmonic_dbc(record, cycles, order)
        if name != "staircase":
            worst = min(worst, dbc)
    figures["sfdr_dbc"] = worst
    for order in (2, 3):
        figures[f"h{order}_excess_db"] = max(
            abs(figures[f"h{order}_{name}_dbc"] - figures[f"h{order}_staircase_dbc"]) for name in ("settled", "mean"))

    inside = (time >= first_edge) & (time <= first_edge + updates * PERIOD_S)
    for net in ("vbn", "vbc"):
        line = column(table, f"v(xdut.xcore.{net})")[inside]
        figures[f"{net}_excursion_mv"] = float(np.ptp(line) * 1e3)
    return figures


# With no dem_en level given, dem_en is low and the thermometer is wired past vinca_dwa (bench fixture).
# A level takes the whole vinca_core, so that a run at each level draws the same mismatch.
MACROS = {None: ("macro_without_rotation", "0"), "low": ("macro_without_sequencer", "0"),
          "high": ("macro_without_sequencer", "{vdd}")}


def measure(folder, updates, cycles, lead, dem=None):
    codes = played_codes(updates, cycles, lead)
    (folder / "tone_codes.spice").write_text(stimulus(codes))
    stop = (lead + updates + 1) * PERIOD_S
    run_deck("tone", folder, ROOT / "benches" / "tone.sp",
             (("$STOP_TIME", f"{stop:.6g}"), ("$TRUNCATION", str(TRUNCATION)),
              ("$MACRO", MACROS[dem][0]), ("$DEM_LEVEL", MACROS[dem][1])))
    figures = analyse(read_table(folder / "tone.dat"), updates, cycles, lead)
    figures["cpu_s"] = cpu_seconds()
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tone")
    parser.add_argument("--updates", type=int, default=UPDATES)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--lead", type=int, default=LEAD)
    parser.add_argument("--dem", choices=["low", "high"], help="dem_en level, with vinca_dwa in the macro")
    options = parser.parse_args(arguments)
    try:
        if np.gcd(options.updates, options.cycles) != 1:
            raise MeasurementError(f"{options.cycles} cycles in {options.updates} updates are not coprime")
        figures = measure(run_folder(), options.updates, options.cycles, options.lead, options.dem)
    except MeasurementError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
