import argparse
import sys

import numpy as np

from measure.decks import ROOT, cpu_seconds, run_deck, setting
from measure.glitch import glitch_impulse, worst
from measure.waveform import (MeasurementError, column, crossing, entry, mean_over, read_table, read_timing,
                              report, run_folder, settling_time, value_at)

FINAL_NS = 0.5  # final value: mean of the last 0.5 ns before the next clock edge


def clock_edges(time, clock, nominal):
    """50% points of the rising clock edges at the macro pin, each searched near its nominal time."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    return [crossing(time, clock, level, t - 1e-9, t + 2e-9, rising=True) for t in nominal]


def supply_current(table):
    # ngspice gives a source's current into its positive node, so a supply that delivers reads negative
    # and the iref ammeter, whose positive node faces the bench mirror, reads positive
    return (-column(table, "i(vdda)") - column(table, "i(vload)") - column(table, "i(vddd)")
            + column(table, "i(viref)"))


def carry_settling(time, output, edges, first, last, band):
    """Worst settling over codes first..last; code n settles between edges n+1 and n+2."""
    times = []
    for n in range(first, last + 1):
        start, stop = edges[n + 1], edges[n + 2]
        final = mean_over(time, output, stop - FINAL_NS * 1e-9, stop)
        times.append(settling_time(time, output, start, stop, final, band))
    return max(times)


def time_constant(time, output, start, stop):
    """Single-pole estimate from the 10% and 90% points of a step: tau = (t90 - t10) / ln 9."""
    initial = value_at(time, output, start)
    final = mean_over(time, output, stop - FINAL_NS * 1e-9, stop)
    rising = final > initial
    t10 = crossing(time, output, initial + 0.1 * (final - initial), start, stop, rising)
    t90 = crossing(time, output, initial + 0.9 * (final - initial), start, stop, rising)
    return (t90 - t10) / np.log(9.0)


def measure(table, timing):
    time = column(table, "time")
    lead, period = entry(timing, "lead_s"), entry(timing, "period_s")
    full_scale, zero = int(entry(timing, "full_scale_code")), int(entry(timing, "zero_code"))
    supply_first, supply_last = (int(n) for n in entry(timing, "supply_codes"))
    carry_first, carry_last = (int(n) for n in entry(timing, "carry_codes"))
    if carry_first % 2 == 0 or carry_last <= carry_first:
        raise MeasurementError("the carry codes must start at an odd code (127 to 128) and span two or more")

    # edge k is the one that captures code k - 1
    count = carry_last + 3
    edges = clock_edges(time, column(table, "v(clk_pin)"), lead + period * np.arange(count))
    outp, outn = column(table, "v(outp)"), column(table, "v(outn)")
    differential = outn - outp

    def lsb(output):
        ends = value_at(time, output, [edges[full_scale + 2] - FINAL_NS * 1e-9, edges[zero + 2] - FINAL_NS * 1e-9])
        return abs(ends[0] - ends[1]) / 255.0

    settle = {}
    for name, output in (("outp", outp), ("outn", outn), ("differential", differential)):
        settle[name] = carry_settling(time, output, edges, carry_first, carry_last, 0.5 * lsb(output))

    common = column(table, "v(xdut.xcore.xarray.common_t4)")
    dips, lows = [], []
    for n in range(carry_first, carry_last + 1, 2):
        start, stop = edges[n + 1], edges[n + 2]
        inside = (time >= start) & (time <= stop)
        lows.append(float(np.min(common[inside])))
        dips.append(value_at(time, common, start) - lows[-1])

    # GLITCH IMPULSE
    # Odd codes of the carry run are 128, so they start at 127 to 128, and even ones at 128 to 127.
    def glitch(output, first):
        return worst([glitch_impulse(time, output, edges[n + 1], edges[n + 2] - edges[n + 1], edges[full_scale + 1])
                      for n in range(first, carry_last + 1, 2)]) * 1e12

    idd = mean_over(time, supply_current(table), edges[supply_first + 1], edges[supply_last + 2])
    tau = time_constant(time, outp, edges[full_scale + 1], edges[full_scale + 2])
    return {
        "settle_ns": max(settle["outp"], settle["outn"]) * 1e9,
        "settle_outp_ns": settle["outp"] * 1e9,
        "settle_outn_ns": settle["outn"] * 1e9,
        "settle_differential_ns": settle["differential"] * 1e9,
        "idd_ma": idd * 1e3,
        "tau_ns": tau * 1e9,
        "common_min_v": min(lows),
        "common_dip_v": max(dips),
        "glitch_pvs": glitch(differential, carry_first),
        "glitch_back_pvs": glitch(differential, carry_first + 1),
        "glitch_outp_pvs": glitch(outp, carry_first),
        "glitch_outn_pvs": glitch(outn, carry_first),
    }


def macro(corner, rotation_corners):
    """The whole vinca_core at the corners named, the macro wired past vinca_dwa elsewhere."""
    return "macro_without_sequencer" if corner in rotation_corners else "macro_without_rotation"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.settle")
    parser.add_argument("--trtol", required=True, help="ngspice truncation allowance of the run")
    parser.add_argument("--rotation-at", default="", help="corners, with commas, that keep vinca_dwa in place")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder()
        chosen = macro(setting("SIGNOFF_CORNER"), [name for name in options.rotation_at.split(",") if name])
        run_deck("settle", folder, ROOT / "benches" / "settle.sp", (("$TRUNCATION", options.trtol), ("$MACRO", chosen)))
        figures = measure(read_table(folder / "settle.dat"), read_timing(folder / "settle_timing.txt"))
    except MeasurementError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    figures["rotation_in_place"] = int(chosen == "macro_without_sequencer")
    figures["cpu_s"] = cpu_seconds()
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
