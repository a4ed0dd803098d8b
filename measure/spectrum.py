import sys

import numpy as np

from measure import dac_model
from measure.decks import cpu_seconds, setting
from measure.model import fit_static, fit_timing
from measure.waveform import MeasurementError, report, run_folder

UPDATES = 8192
CYCLES = 83  # prime to the record length, so no two samples share a phase

# Samples sit a whole update, over 15 time constants, after their edge, so the model steps its exponentials
# coarsely to save time.
TIME_STEP_NS = 0.1


def tone_codes(updates=UPDATES, cycles=CYCLES):
    """Full-scale sine codes round(127.5 + 127.5 sin(2 pi cycles n / updates)), halves to even."""
    n = np.arange(updates)
    return np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / updates)).astype(int)


def power_spectrum(samples):
    """Power of each bin from DC to Nyquist of a coherently sampled record, no window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or samples.size % 2:
        raise MeasurementError(f"a record of {samples.size} samples; an even number of 8 or more is needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("a sample is not finite")
    return np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2


def sfdr(samples, cycles=CYCLES):
    """Carrier over the largest other bin up to Nyquist, in dB, and the bin of that spur."""
    power = power_spectrum(samples)
    if not 0 < cycles < power.size - 1:
        raise MeasurementError(f"the carrier bin {cycles} lies outside 1 to {power.size - 2}")
    carrier = power[cycles]
    if not carrier > 1e-12 * np.sum(power):
        raise MeasurementError(f"bin {cycles} holds no carrier")
    spurs = power.copy()
    spurs[[0, cycles]] = 0.0
    spur = int(np.argmax(spurs))
    if not spurs[spur] > 0:
        raise MeasurementError("no power outside the carrier")
    return float(10 * np.log10(carrier / spurs[spur])), spur


def write_spectrum(path, samples, cycles=CYCLES):
    """Each bin in dB below the carrier, for the plot."""
    power = power_spectrum(samples)
    relative = 10 * np.log10(np.maximum(power, 1e-30 * power[cycles]) / power[cycles])
    path.write_text("".join(f"{k} {level:.4f}\n" for k, level in enumerate(relative)))


def measure(folder):
    supply = float(setting("SIGNOFF_VDD"))
    cells, reference, load = fit_static(folder)
    timing = fit_timing(folder)

    values = dac_model.parameters(cells, load, supply, reference, timing)
    values["time_step"] = TIME_STEP_NS
    outp, outn = dac_model.run(values, tone_codes(), folder)
    differential = outn - outp
    dbc, spur = sfdr(differential)
    write_spectrum(folder / "spectrum.txt", differential)
    return {
        "sfdr_dbc": dbc,
        "spur_bin": spur,
        "full_scale_ma": sum(cells.values()) * 1e3,
        "tau_on_ns": timing["time_constant_on"],
        "tau_off_ns": timing["time_constant_off"],
        "cpu_s": cpu_seconds(),
    }


def main():
    try:
        figures = measure(run_folder())
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
