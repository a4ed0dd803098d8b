import numpy as np

LSB = 1.5625e-3  # single-ended LSB of 400 ohm x I_unit
VDD = 1.8


def clock(time, lead, period, edge=100e-12):
    phase = np.mod(time - lead + period, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def stepped_output(time, levels, edges, delay, tau, extra=None):
    """A level per window with an exponential approach after each edge plus an optional decaying error."""
    values = np.full_like(time, levels[0])
    for k, edge in enumerate(edges[1:], start=1):
        after = time >= edge + delay
        previous = values[after][0] if np.any(after) else levels[k - 1]
        step = levels[k] - previous
        values[after] = levels[k] - step * np.exp(-(time[after] - edge - delay) / tau)
        if extra is not None and extra[k]:
            values[after] += extra[k] * np.exp(-(time[after] - edge - delay) / tau)
    return values
