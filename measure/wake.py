import sys

from measure.settle import supply_current
from measure.waveform import column, crossing, entry, mean_over, run, settling_time, value_at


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
        held = column(table, f"v(xdut.{line})")
        at_release = value_at(time, held, edge)
        figures[f"{line}_droop_mv"] = (at_release - value_at(time, held, entered)) * 1e3
        figures[f"{line}_error_mv"] = (at_release - value_at(time, held, stop)) * 1e3
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, "wake.dat", "wake_timing.txt"))
