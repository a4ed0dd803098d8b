import argparse
import sys
from pathlib import Path

from measure.linearity import CODES, FILENAME, REFERENCE, UNITS_PER_REFERENCE, code_currents, read_currents
from measure.waveform import MeasurementError, read_values, report, run_folder

UNIT_A = 1e-3 / 256  # nominal I_unit for 31.25 uA at iref
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 85.0}


def transfer(codes, reference):
    """Full scale, gain and offset of the outp transfer curve from its code currents (A).

        I_FS = I(255) - I(0)
        gain error against iref = I_FS / (255 I_ref / 8) - 1
        full-scale error = I_FS / (255 I_unit) - 1, with the nominal I_unit = 1 mA / 256
        offset = I(0), zero-scale error = I(0) / (I_FS / 255) in LSB
    """
    if len(codes) != CODES:
        raise MeasurementError(f"{len(codes)} code currents where {CODES} were expected")
    if not reference > 0:
        raise MeasurementError(f"the mirror's input current {reference:.4g} A is not positive")
    full_scale = codes[-1] - codes[0]
    if not full_scale > 0:
        raise MeasurementError("the full-scale current is not positive")
    lsb = full_scale / (CODES - 1)
    return {
        "full_scale_ma": full_scale * 1e3,
        "iref_ua": reference * 1e6,
        "gain_error_pct": (full_scale / ((CODES - 1) * reference / UNITS_PER_REFERENCE) - 1) * 100,
        "full_scale_error_pct": (full_scale / ((CODES - 1) * UNIT_A) - 1) * 100,
        "offset_na": codes[0] * 1e9,
        "zero_scale_lsb": codes[0] / lsb,
    }


def drift(cold, room, hot):
    """Mean temperature coefficient from -40 to 85 C against the value at 27 C, in ppm/K."""
    if not room > 0:
        raise MeasurementError(f"the value at 27 C, {room:.6g}, is not positive")
    span = TEMPERATURES["hot"] - TEMPERATURES["cold"]
    return (hot - cold) / (room * span) * 1e6


def printed(path):
    """The figures that this measurement printed into a run's post.log."""
    names = ["full_scale_ma", "iref_ua", "gain_error_pct", "full_scale_error_pct", "offset_na", "zero_scale_lsb"]
    return read_values(path, names)


def drift_report(folders):
    """Drift of full scale and of the gain error from three run folders at -40, 27 and 85 C."""
    figures = {name: printed(Path(folder) / "post.log") for name, folder in folders.items()}
    full_scale = drift(*(figures[name]["full_scale_ma"] for name in TEMPERATURES))
    # The gain error is already relative, so its drift is the change of its ratio per kelvin.
    ratio = [1 + figures[name]["gain_error_pct"] / 100 for name in TEMPERATURES]
    return {
        "full_scale_drift_ppm_per_k": full_scale,
        "gain_drift_ppm_per_k": drift(*ratio),
        "iref_drift_ppm_per_k": drift(*(figures[name]["iref_ua"] for name in TEMPERATURES)),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.transfer")
    parser.add_argument("--drift", nargs=3, metavar=("COLD", "ROOM", "HOT"),
                        help="run folders of this bench at -40, 27 and 85 C")
    options = parser.parse_args(arguments)
    try:
        if options.drift:
            figures = drift_report(dict(zip(TEMPERATURES, options.drift)))
        else:
            folder = run_folder()
            codes = code_currents(read_currents(folder / FILENAME))
            figures = transfer(codes, read_values(folder / REFERENCE, ["iin"])["iin"])
    except MeasurementError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
