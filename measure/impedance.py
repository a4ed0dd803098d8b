import sys

import numpy as np

from measure.columns import check_log, read_columns
from measure.waveform import MeasurementError, report, run_folder

CODES = (0, 128, 255)
LOW_HZ = 1.0  # stands for DC
SPOT_HZ = 10e6


def at_frequency(frequency, values, spot):
    """A value of a logarithmic sweep at spot, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= spot <= frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"{spot:.4g} Hz lies outside the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return np.interp(np.log10(spot), np.log10(frequency), values)


def impedance(frequency, conductance, susceptance, spot):
    """Output impedance Z = 1 / Y with Y = G + jB the small-signal current into outp per volt, and the
    capacitance C = B / (2 pi f) at spot."""
    real = at_frequency(frequency, conductance, spot)
    imaginary = at_frequency(frequency, susceptance, spot)
    magnitude = abs(complex(real, imaginary))
    if not magnitude > 0:
        raise MeasurementError(f"no admittance at {spot:.4g} Hz")
    return 1.0 / magnitude, imaginary / (2 * np.pi * spot)


def measure(folder):
    figures = {}
    for code in CODES:
        frequency, conductance, susceptance = read_columns(folder / f"impedance_code_{code}.txt",
                                                           ["admittance_re", "admittance_im"])
        low, _ = impedance(frequency, conductance, susceptance, LOW_HZ)
        spot, capacitance = impedance(frequency, conductance, susceptance, SPOT_HZ)
        figures[f"code_{code}_dc_mohm"] = low * 1e-6
        figures[f"code_{code}_10mhz_kohm"] = spot * 1e-3
        figures[f"code_{code}_capacitance_pf"] = capacitance * 1e12
    return figures


def main():
    try:
        folder = run_folder()
        check_log(folder)
        figures = measure(folder)
    except MeasurementError as error:
        print(f"impedance: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
