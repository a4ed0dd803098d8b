import argparse
import sys

from measure.decks import ROOT, cpu_seconds, run_deck
from measure.settle import supply_current
from measure.waveform import (MeasurementError, column, crossing, entry, mean_over, read_table, read_timing,
                              report, run_folder, settling_time, value_at)

# The held lines are read 50 ns after the release, once the cells conduct again and before the lines are
# reconnected. While the cells are off the lines sit lower, because the devices out of saturation hold
# more channel charge, and they come back when the cells restart.
RESTARTED_S = 50e-9
LEAKAGE_FROM_S = 100e-9  # the logic's currents are read over the second half of their run
LOGIC = {"sequencer": "i(vsequencer)", "rotation": "i(vrotation)"}


def measure(table, timing):
    time = column(table, "time")
    release = entry(timing, "release_s")
    stop = release + entry(timing, "window_s")
    pd = column(table, "v(pd_pin)")
    level = 0.5 * (max(pd) + min(pd))
    edge = crossing(time, pd, level, release - 5e-9, release + 5e-9, rising=False)

    outp, outn = column(table, "v(outp)"), column(table, "v(outn)")
    samples = [entry(timing, "full_scale_sample_s"), entry(timing, "zero_sample_s")]
    wake = {}
    for name, output in (("outp", outp), ("outn", outn), ("differential", outn - outp)):
        ends = value_at(time, output, samples)
        band = 0.5 * abs(ends[0] - ends[1]) / 255.0
        final = mean_over(time, output, stop - entry(timing, "final_s"), stop)
        wake[name] = settling_time(time, output, edge, stop, final, band)

    start, end = entry(timing, "powerdown_from_s"), entry(timing, "powerdown_to_s")
    parts = {
        "vdda": -column(table, "i(vdda)") - column(table, "i(vload)"),
        "vddd": -column(table, "i(vddd)"),
        "iref": column(table, "i(viref)"),
    }
    entered = entry(timing, "entry_s") + 100e-9
    figures = {
        "wake_ns": max(wake["outp"], wake["outn"]) * 1e9,
        "wake_outp_ns": wake["outp"] * 1e9,
        "wake_outn_ns": wake["outn"] * 1e9,
        "wake_differential_ns": wake["differential"] * 1e9,
        "ipd_ua": mean_over(time, supply_current(table), start, end) * 1e6,
    }
    for name, current in parts.items():
        figures[f"ipd_{name}_ua"] = mean_over(time, current, start, end) * 1e6
    for line in ("vbn", "vbc"):
        held = column(table, f"v(xdut.xcore.{line})")
        figures[f"{line}_droop_mv"] = (value_at(time, held, edge) - value_at(time, held, entered)) * 1e3
        figures[f"{line}_held_mv"] = (value_at(time, held, edge + RESTARTED_S) - value_at(time, held, stop)) * 1e3
    return figures


def logic_leakage(table):
    """Mean current into vddd of each routed block as power-down holds it, in A."""
    time = column(table, "time")
    return {name: mean_over(time, -column(table, vector), LEAKAGE_FROM_S, time[-1]) for name, vector in LOGIC.items()}


def with_logic(figures, leakage):
    """The macro's power-down current with the leakage of the routed blocks added to vddd."""
    figures = dict(figures)
    for name, current in leakage.items():
        figures[f"ipd_{name}_ua"] = current * 1e6
        figures["ipd_vddd_ua"] += current * 1e6
        figures["ipd_ua"] += current * 1e6
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake")
    parser.add_argument("--trtol", required=True, help="ngspice truncation allowance of the wake run")
    options = parser.parse_args(arguments)
    try:
        folder = run_folder()
        run_deck("wake", folder, ROOT / "benches" / "wake.sp", (("$TRUNCATION", options.trtol),))
        run_deck("logic_leakage", folder, ROOT / "benches" / "logic_leakage.sp")
        figures = measure(read_table(folder / "wake.dat"), read_timing(folder / "wake_timing.txt"))
        figures = with_logic(figures, logic_leakage(read_table(folder / "logic_leakage.dat")))
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
