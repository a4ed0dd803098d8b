import sys

import numpy as np

from measure.waveform import column, endpoint_linearity, entry, run, value_at


def measure(table, timing):
    time = column(table, "time")
    codes = int(entry(timing, "codes"))
    samples = entry(timing, "first_sample_s") + entry(timing, "period_s") * np.arange(codes)
    outp = value_at(time, column(table, "v(outp)"), samples)
    outn = value_at(time, column(table, "v(outn)"), samples)

    # outp carries code x I_unit, so the differential output outn - outp rises with the code
    lsb, inl, dnl = endpoint_linearity(outn - outp)
    load = -value_at(time, column(table, "i(vload)"), samples[-1])
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "lsb_mv": lsb * 1e3,
        "full_scale_ma": load * 1e3,
    }


if __name__ == "__main__":
    sys.exit(run(measure, "ramp.dat", "ramp_timing.txt"))
