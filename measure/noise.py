import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from measure.waveform import MeasurementError, entry, read_timing, report, run_folder

SPOT_HZ = 1e6
LOW_HZ = 1e3  # flicker noise makes the total grow as log(1 / LOW_HZ), so the band starts here
NYQUIST_HZ = 50e6
TOP = 5
BIAS_BLOCKS = ("xpower", "xbias")


def read_spectrum(path):
    """Frequency and output noise density (V/sqrt(Hz)) written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "onoise_spectrum"]:
        raise MeasurementError(f"{path}: the header is not 'frequency onoise_spectrum'")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasurementError(f"{path}: fewer than two rows of two columns")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(density > 0)):
        raise MeasurementError(f"{path}: a frequency or density is not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not rise")
    return frequency, density


def parse_totals(text, source="noise summary"):
    """Integrated output noise of the whole circuit and of each device and generator, in V rms."""
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("onoise_total"):
            continue
        name, equals, value = line.partition("=")
        try:
            total = float(value)
        except ValueError:
            total = math.nan
        if not equals or not math.isfinite(total) or total < 0:
            raise MeasurementError(f"{source}:{number}: cannot read {line!r}")
        totals[name.strip()] = total
    if "onoise_total" not in totals:
        raise MeasurementError(f"{source}: no onoise_total")
    return totals


def read_totals(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return parse_totals(path.read_text(), path)


def density_at(frequency, density, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:.4g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def integrated(frequency, density, low, high):
    """RMS noise over low..high, with the power density taken as a power law between points.

    On each segment S(f) = S1 (f / f1)^a, so its integral is S1 f1 ((f2 / f1)^(a + 1) - 1) / (a + 1),
    or S1 f1 ln(f2 / f1) where a = -1, as ngspice integrates its own totals.
    """
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise MeasurementError(f"the band {low:.4g} to {high:.4g} Hz is not inside the spectrum")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, f) ** 2 for f in points])
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        slope = math.log(s2 / s1) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def devices(totals):
    """Each device's noise power and the flicker part of it, from the per-generator totals.

    ngspice names a device's total after the device (onoise_total.m.xarray.x0.msky130_fd_pr__nfet_01v8,
    onoise_total_r.xload.xresistor_p.rbody) and each generator after the device with a suffix
    (.id, .1overf, _thermal, _1overf).
    """
    names = {name[len("onoise_total") + 1:]: value for name, value in totals.items() if name != "onoise_total"}
    power, flicker = {}, {}
    for name, value in names.items():
        owner = next((name[:cut] for cut in (name.rfind("."), name.rfind("_")) if cut > 0 and name[:cut] in names),
                     None)
        if owner is None:
            power[name] = value ** 2
        elif name[len(owner) + 1:] == "1overf":
            flicker[owner] = flicker.get(owner, 0.0) + value ** 2
    if not power:
        raise MeasurementError("no device totals in the noise summary")
    return power, flicker


def block(device):
    parts = device.split(".")
    if len(parts) < 3:
        raise MeasurementError(f"cannot tell the block of {device}")
    return parts[1]


def share(shares, block):
    """A block's share of the noise power; a block missing from the summary fails rather than reads zero."""
    if block not in shares:
        raise MeasurementError(f"no noise contribution of {block} in the summary")
    return shares[block]


def contributions(totals):
    power, flicker = devices(totals)
    whole = totals["onoise_total"] ** 2
    if not math.isclose(sum(power.values()), whole, rel_tol=0.01):
        raise MeasurementError("the device totals do not add up to onoise_total")
    blocks = defaultdict(float)
    for device, value in power.items():
        blocks[block(device)] += value
    shares = {name: 100 * value / whole for name, value in blocks.items()}
    top = sorted(power.items(), key=lambda item: -item[1])[:TOP]
    leaders = [(device, 100 * value / whole, 100 * flicker.get(device, 0.0) / value if value else 0.0)
               for device, value in top]
    return shares, 100 * sum(flicker.values()) / whole, leaders


def state(folder, name):
    """Spectrum, band total and shares of one code, checked against ngspice's own total."""
    frequency, density = read_spectrum(folder / f"{name}_spectrum.txt")
    totals = read_totals(folder / f"{name}_totals.txt")
    if not math.isclose(integrated(frequency, density, frequency[0], frequency[-1]), totals["onoise_total"],
                        rel_tol=0.02):
        raise MeasurementError(f"{name}: the spectrum and onoise_total disagree")
    shares, flicker, leaders = contributions(totals)
    return {
        "density": density_at(frequency, density, SPOT_HZ),
        "total": integrated(frequency, density, LOW_HZ, NYQUIST_HZ),
        "array": share(shares, "xarray"),
        "load": share(shares, "xload"),
        "reference": share(shares, "xiref"),
        "bias": sum(share(shares, block) for block in BIAS_BLOCKS),
        "flicker": flicker,
        "leaders": leaders,
    }


def measure(folder):
    levels = read_timing(folder / "noise_levels.txt")
    if max(entry(levels, "iso_v"), entry(levels, "open_v")) > 0.1 * entry(levels, "vddd_v"):
        raise MeasurementError("the isolation or iref switches are open at the operating point")
    supply = entry(levels, "load_supply_v")
    tone = ((supply - entry(levels, "outp_v")) + (supply - entry(levels, "outn_v"))) / math.sqrt(2)
    middle, full = state(folder, "noise"), state(folder, "noise_full_scale")

    # The bias noise that every unit shares enters the differential output in proportion to
    # k = (2 code - 255) / 255, so at code c the noise power is N128 + k^2 (N255 - N128), and a full-scale
    # sine, whose mean k^2 is 1/2, sees N128 + (N255 - N128) / 2.
    sine = math.sqrt(middle["total"] ** 2 + 0.5 * max(full["total"] ** 2 - middle["total"] ** 2, 0.0))

    figures = {
        "density_nv": middle["density"] * 1e9,
        "total_uv": middle["total"] * 1e6,
        "tone_rms_v": tone,
        "snr_db": 20 * math.log10(tone / middle["total"]),
        "sine_snr_db": 20 * math.log10(tone / sine),
    }
    for prefix, figures_of in (("", middle), ("full_scale_", full)):
        if prefix:
            figures[f"{prefix}density_nv"] = figures_of["density"] * 1e9
            figures[f"{prefix}total_uv"] = figures_of["total"] * 1e6
        for share in ("array", "load", "reference", "bias", "flicker"):
            figures[f"{prefix}{share}_pct"] = figures_of[share]
    return figures, {"code 128": middle["leaders"], "code 255": full["leaders"]}


def main():
    try:
        figures, leaders = measure(run_folder())
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    report(figures)
    for code, devices_of in leaders.items():
        for device, share, flicker in devices_of:
            print(f"contributor at {code}, {device}: {share:.2f}% of the output noise power, "
                  f"{flicker:.0f}% of it flicker")
    return 0


if __name__ == "__main__":
    sys.exit(main())
