import sys

import numpy as np

from measure.waveform import MeasurementError, clock_edges, column, entry, level_crossings, run, value_at

SAMPLE_BEFORE_S = 0.5e-9  # decoder outputs are read 0.5 ns before a capture edge
RAMP = 256
DWELL = 16


def expected_codes(captures):
    """The sequencer's codes edge by edge: the full ramp, then 16 clocks on 32k - 1 and 16 on 32k for each k."""
    codes = list(range(RAMP))
    for k in range(1, 8):
        codes += [32 * k - 1] * DWELL + [32 * k] * DWELL
    if captures > len(codes):
        raise MeasurementError(f"{captures} captures is more than the sequence's {len(codes)} codes")
    return np.array(codes[:captures])


def decoder_bits(code):
    """t1..t7 as the thermometer of the three MSBs, then b0..b4."""
    return [int((code >> 5) >= i) for i in range(1, 8)] + [(code >> j) & 1 for j in range(5)]


DECODER = [f"v(t{i})" for i in range(1, 8)] + [f"v(b{j})" for j in range(5)]


def measure(table, timing):
    time = column(table, "time")
    clock = column(table, "v(clk_cells)")
    period = entry(timing, "period_s")
    captures = int(entry(timing, "captures"))
    codes = expected_codes(captures)
    nominal = entry(timing, "first_edge_s") + period * np.arange(captures)
    edges, level = clock_edges(time, clock, nominal, period)

    decoder = np.array([value_at(time, column(table, name), edges - SAMPLE_BEFORE_S) > level
                        for name in DECODER]).T
    wanted = np.array([decoder_bits(code) for code in codes], dtype=bool)
    errors = np.any(decoder != wanted, axis=1)

    # last crossing of any decoder output between the previous capture edge and this one
    margins = []
    for k in range(1, captures):
        moments = [moment for name in DECODER
                   for moment in level_crossings(time, column(table, name), level, edges[k - 1], edges[k])]
        if moments:
            margins.append(edges[k] - max(moments))
    if not margins:
        raise MeasurementError("no decoder output changes between capture edges")

    # done must stay low until the sequence ends, which is after the first dwell
    done = value_at(time, column(table, "v(done)"), edges) > level
    errors |= done
    return {
        "errors": int(np.count_nonzero(errors)),
        "setup_margin_ns": float(min(margins)) * 1e9,
    }


if __name__ == "__main__":
    sys.exit(run(measure, "testmode_ramp.dat", "testmode_ramp_timing.txt"))
