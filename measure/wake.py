import sys

from measure.settle import supply_current
from measure.waveform import column, crossing, entry, mean_over, run, settling_time, value_at

# The held lines are read 50 ns after the release, once the cells conduct again and before the lines are
# reconnected. While the cells are off the lines sit lower, because the devices out of saturation hold
# more channel charge, and they come back when the cells restart.
RESTARTED_S = 50e-9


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


if __name__ == "__main__":
    sys.exit(run(measure, "wake.dat", "wake_timing.txt"))
