import sys

import numpy as np

from measure import wake
from measure.waveform import MeasurementError, column, crossing, entry, run


def crossings(time, values, level, start, stop):
    """Rising and falling crossings of level between start and stop."""
    inside = (time >= start) & (time <= stop)
    above = values[inside] > level
    steps = np.diff(above.astype(int))
    return int(np.sum(steps > 0)), int(np.sum(steps < 0))


def measure(table, timing):
    figures = wake.measure(table, timing)
    time = column(table, "time")
    short_release = entry(timing, "short_release_s")
    release = entry(timing, "release_s")
    end = time[-1]
    if not 0 < short_release < release < end:
        raise MeasurementError("the releases must fall inside the run in order")

    pd = column(table, "v(pd_pin)")
    ready = column(table, "v(xdut.xcore.ready)")
    iso = column(table, "v(xdut.xcore.xpd.iso)")
    level = 0.5 * np.max(pd)

    # EDGE COUNTS
    # Each window must hold exactly the edges its event calls for: supply-up sets ready and then iso,
    # a release clears both and a later ready sets both again, the last release clears both.
    windows = {"supply": (0.0, short_release), "short_wake": (short_release, release), "wake": (release, end)}
    for event, (start, stop) in windows.items():
        for name, values in (("ready", ready), ("iso", iso)):
            rises, falls = crossings(time, values, level, start, stop)
            figures[f"{name}_rises_{event}"] = rises
            figures[f"{name}_falls_{event}"] = falls

    # DELAYS
    figures["ready_first_us"] = crossing(time, ready, level, 0.0, short_release, rising=True) * 1e6
    for event, start, stop in (("short_wake", short_release, release), ("wake", release, end)):
        edge = crossing(time, pd, level, start - 5e-9, start + 5e-9, rising=False)
        reconnect = crossing(time, iso, level, edge, stop, rising=False)
        figures[f"reconnect_{event}_ns"] = (reconnect - edge) * 1e9
        if event == "short_wake":
            again = crossing(time, ready, level, reconnect, stop, rising=True)
            figures["ready_delay_us"] = (again - reconnect) * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, "wake.dat", "wake_timing.txt"))
