import sys

import numpy as np

from measure.columns import check_log, read_columns
from measure.waveform import MeasurementError, entry, read_timing, report, run_folder

UNIT_A = 1e-3 / 256
LOAD_OHM = 400.0
CODES = 256
BAND_LSB = 0.5


def compliance(voltage, current, supply):
    """Lowest output voltage at which the full-scale current stays within 0.5 LSB of its working value.

        V_FS = vdda - 255 I_unit R_load, I_FS = I(V_FS), LSB = I_FS / 255
        V_c = lowest V with |I(v) - I_FS| <= 0.5 LSB for every v from V up to V_FS

    The crossing of the band is interpolated between sweep points.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    level = supply - (CODES - 1) * UNIT_A * LOAD_OHM
    if voltage.shape != current.shape or voltage.size < 3:
        raise MeasurementError("the sweep's voltage and current differ in length or are too short")
    if not voltage[0] < level < voltage[-1]:
        raise MeasurementError(f"the sweep from {voltage[0]:.3g} to {voltage[-1]:.3g} V misses the "
                               f"full-scale level {level:.3g} V")
    full_scale = float(np.interp(level, voltage, current))
    if not full_scale > 0:
        raise MeasurementError("no full-scale current at the full-scale level")
    band = BAND_LSB * full_scale / (CODES - 1)
    error = np.abs(current - full_scale) - band
    below = np.nonzero((voltage <= level) & (error > 0))[0]
    if below.size == 0:
        raise MeasurementError("the current stays within the band down to the bottom of the sweep")
    last = below[-1]
    # error changes sign between point last (outside) and last + 1 (inside)
    fraction = error[last] / (error[last] - error[last + 1])
    lowest = voltage[last] + fraction * (voltage[last + 1] - voltage[last])
    above = voltage >= level
    return {
        "compliance_v": float(lowest),
        "headroom_v": float(level - lowest),
        "full_scale_level_v": float(level),
        "full_scale_ma": full_scale * 1e3,
        "rise_to_supply_lsb": float((current[above][-1] - full_scale) / (full_scale / (CODES - 1))),
    }


def main():
    try:
        folder = run_folder()
        check_log(folder)
        supply = entry(read_timing(folder / "compliance_levels.txt"), "supply_v")
        voltage, current = read_columns(folder / "compliance.txt", ["outp_a"])
        figures = compliance(voltage, current, supply)
    except MeasurementError as error:
        print(f"compliance: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
