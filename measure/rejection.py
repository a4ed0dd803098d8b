import sys

import numpy as np

from measure.columns import check_log, read_columns
from measure.impedance import at_frequency
from measure.waveform import MeasurementError, read_values, report, run_folder

SUPPLIES = ("vdda", "vddd")
CODES = (128, 255)
SPOT_HZ = 1e6
IREF_PIN = ("iref_pin_v", "iref_pin_ua", "iref_source_margin_v", "iref_switch_v")


def rejection(frequency, real, imaginary, spot=SPOT_HZ):
    """Supply rejection in dB at spot: PSRR = -20 log10 |v_diff / v_supply|, from the transfer of a unit
    supply signal into outn - outp."""
    gain = abs(complex(at_frequency(frequency, real, spot), at_frequency(frequency, imaginary, spot)))
    if not gain > 0:
        raise MeasurementError(f"no transfer at {spot:.4g} Hz")
    return float(-20 * np.log10(gain))


def measure(folder):
    figures = {}
    for supply in SUPPLIES:
        for code in CODES:
            frequency, real, imaginary = read_columns(folder / f"rejection_{supply}_code_{code}.txt",
                                                      ["gain_re", "gain_im"])
            figures[f"{supply}_code_{code}_db"] = rejection(frequency, real, imaginary)
    figures.update(read_values(folder / "iref_pin.txt", IREF_PIN))
    return figures


def main():
    try:
        folder = run_folder()
        check_log(folder)
        figures = measure(folder)
    except MeasurementError as error:
        print(f"rejection: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
