import sys

from measure import wake
from measure.waveform import MeasurementError, column, crossing, run


def measure(table, timing):
    # The deck echoes its times to six digits, which is coarser than a nanosecond after a long hold, so the
    # release is taken from the last falling edge of pd in the waveform itself.
    time = column(table, "time")
    pd = column(table, "v(pd_pin)")
    level = 0.5 * (max(pd) + min(pd))
    high = pd > level
    falls = [i for i in range(1, time.size) if high[i - 1] and not high[i]]
    if not falls:
        raise MeasurementError("pd never falls")
    last = falls[-1]
    release = crossing(time, pd, level, time[last - 1], time[last], rising=False)
    return wake.measure(table, dict(timing, release_s=release))


if __name__ == "__main__":
    sys.exit(run(measure, "wake.dat", "wake_timing.txt"))
