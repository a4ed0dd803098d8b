import argparse
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from measure.columns import read_columns
from measure.compliance import CODES as FULL_SCALE_CODES, LOAD_OHM, UNIT_A
from measure.model_sfdr import CYCLES, frequency_mhz
from measure.noise import read_spectrum
from measure.settle import FINAL_NS, clock_edges
from measure.waveform import (MeasurementError, column, crossing, entry, mean_over, read_table, read_timing,
                              value_at)

CORNERS = ["tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98"]
COLOURS = {"tt_027C_1v80": "tab:blue", "ss_n40C_1v62": "tab:red", "ff_085C_1v98": "tab:green"}
DPI = 100

plt.switch_backend("Agg")
plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})


def runs(folders, bench):
    """Every run folder of a bench under the given signoff output folders, by run name."""
    found = {}
    for folder in folders:
        for path in sorted((Path(folder) / "spec" / bench).glob("*/")):
            found[path.name] = path
    if not found:
        raise MeasurementError(f"no runs of {bench} under {', '.join(map(str, folders))}")
    return found


def printed(path):
    """Figures a post script printed as name = number."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path}: cannot read {line!r}") from None
    return figures


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


# LINEARITY

def read_codes(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["code", "current_ua", "inl_lsb", "dnl_lsb"]:
        raise MeasurementError(f"{path}: not a table of code, current, INL and DNL")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: not a number") from None
    if table.shape != (256, 4):
        raise MeasurementError(f"{path}: {table.shape[0]} rows where 256 codes were expected")
    return table


def plot_linearity(folders, output):
    tables = {name: read_codes(path / "linearity_codes.txt") for name, path in runs(folders, "linearity").items()}
    worst = max(tables, key=lambda name: np.nanmax(np.abs(tables[name][:, 3])))
    table = tables[worst]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.8), sharex=True)
    top.plot(table[:, 0], table[:, 2], color="tab:blue")
    top.set_ylabel("INL (LSB)")
    bottom.plot(table[:, 0], table[:, 3], color="tab:red", marker=".", markersize=2, linestyle="none")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    top.set_title(f"Endpoint INL and DNL, {worst.replace('_', ' ')}", fontsize=8)
    save(figure, output / "linearity.png")
    return worst


# SETTLING AT THE MAJOR CARRY

def carry(path):
    """Time from the clock edge and each output's departure from its final value at the first 127 to 128."""
    table, timing = read_table(path / "settle.dat"), read_timing(path / "settle_timing.txt")
    time = column(table, "time")
    lead, period = entry(timing, "lead_s"), entry(timing, "period_s")
    full_scale, zero = int(entry(timing, "full_scale_code")), int(entry(timing, "zero_code"))
    first = int(entry(timing, "carry_codes")[0])
    edges = clock_edges(time, column(table, "v(clk_pin)"), lead + period * np.arange(first + 3))
    start, stop = edges[first + 1], edges[first + 2]
    outp, outn = column(table, "v(outp)"), column(table, "v(outn)")
    traces = {}
    for name, output in (("outp", outp), ("outn", outn), ("differential", outn - outp)):
        ends = value_at(time, output, [edges[full_scale + 2] - FINAL_NS * 1e-9, edges[zero + 2] - FINAL_NS * 1e-9])
        lsb = abs(ends[0] - ends[1]) / 255.0
        final = mean_over(time, output, stop - FINAL_NS * 1e-9, stop)
        inside = (time >= start - 1e-9) & (time <= stop)
        traces[name] = ((time[inside] - start) * 1e9, (output[inside] - final) * 1e3, 0.5 * lsb * 1e3)
    return traces


def plot_settle(folders, corners, output):
    found = runs(folders, "settle")
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasurementError(f"no settle run at {', '.join(missing)}")
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for corner in corners:
        traces = carry(found[corner])
        for axis, name in zip(axes, ("outp", "outn", "differential")):
            time, error, band = traces[name]
            axis.plot(time, error, color=COLOURS[corner], label=corner)
            for level in (-band, band):
                axis.axhline(level, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    for axis, name in zip(axes, ("outp", "outn", "outn - outp")):
        axis.set_ylabel(f"{name} (mV)")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[0].set_title("127 to 128 against the final value, 0.5 LSB band dotted", fontsize=8)
    axes[-1].set_xlabel("time from the clock edge at the pin (ns)")
    axes[-1].set_xlim(-1, 8)
    save(figure, output / "settle.png")


# WAKE

def plot_wake(folders, corner, output):
    found = runs(folders, "wake")
    if corner not in found:
        raise MeasurementError(f"no wake run at {corner}")
    table, timing = read_table(found[corner] / "wake.dat"), read_timing(found[corner] / "wake_timing.txt")
    time = column(table, "time")
    pd, outp, outn = column(table, "v(pd_pin)"), column(table, "v(outp)"), column(table, "v(outn)")
    release = entry(timing, "release_s")
    level = 0.5 * (pd.max() + pd.min())
    edge = crossing(time, pd, level, release - 5e-9, release + 5e-9, rising=False)
    stop = release + entry(timing, "window_s")

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6, 4.4))
    whole.plot(time * 1e6, pd, color="grey", label="pd")
    whole.plot(time * 1e6, outp, color="tab:blue", label="outp")
    whole.plot(time * 1e6, outn, color="tab:red", label="outn")
    whole.plot(time * 1e6, column(table, "v(xdut.xcore.vbn)"), color="tab:green", label="vbn")
    whole.plot(time * 1e6, column(table, "v(xdut.xcore.vbc)"), color="tab:purple", label="vbc")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(loc="center", fontsize=7, ncol=5)
    whole.set_title(f"10 us of power-down released into code 128, {corner}", fontsize=8)

    samples = [entry(timing, "full_scale_sample_s"), entry(timing, "zero_sample_s")]
    inside = (time >= edge - 5e-9) & (time <= edge + 40e-9)
    for name, output_trace, colour in (("outp", outp, "tab:blue"), ("outn", outn, "tab:red")):
        ends = value_at(time, output_trace, samples)
        lsb = abs(ends[0] - ends[1]) / 255.0
        final = mean_over(time, output_trace, stop - entry(timing, "final_s"), stop)
        zoom.plot((time[inside] - edge) * 1e9, (output_trace[inside] - final) / lsb, color=colour, label=name)
    for band in (-0.5, 0.5):
        zoom.axhline(band, color="black", linestyle=":", linewidth=0.8)
    zoom.set_ylim(-3, 3)
    zoom.set_xlim(-5, 40)
    zoom.set_xlabel("time from the falling edge of pd (ns)")
    zoom.set_ylabel("error (LSB)")
    zoom.legend(loc="upper right", fontsize=7)
    save(figure, output / "wake.png")


# POWER-DOWN CURRENT

def plot_powerdown(folders, output):
    found = runs(folders, "wake")
    corners = [corner for corner in CORNERS if corner in found]
    if len(corners) < len(CORNERS):
        raise MeasurementError(f"the wake runs cover {', '.join(corners) or 'no corner'}, not all three")
    parts = ("vdda", "vddd", "iref")
    currents = {}
    for corner in corners:
        figures = printed(found[corner] / "command.log")  # the wake bench is a command
        missing = [part for part in parts if f"ipd_{part}_ua" not in figures]
        if missing:
            raise MeasurementError(f"{corner}: no ipd part for {', '.join(missing)}")
        currents[corner] = [figures[f"ipd_{part}_ua"] * 1e3 for part in parts]

    figure, axis = plt.subplots(figsize=(6, 2.8))
    width = 0.25
    for index, corner in enumerate(corners):
        positions = np.arange(len(parts)) + (index - 1) * width
        axis.bar(positions, currents[corner], width, color=COLOURS[corner], label=corner)
    axis.set_xticks(np.arange(len(parts)), [f"into {part}" for part in parts])
    axis.set_yscale("symlog", linthresh=0.01)
    axis.set_ylim(0, 3 * max(max(values) for values in currents.values()))
    axis.set_ylabel("power-down current (nA)")
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title("Mean current in power-down with the clock running; the row holds the sum to 5000 nA",
                   fontsize=8)
    save(figure, output / "powerdown.png")
    return currents


# OUTPUT NOISE

def plot_noise(folders, output):
    found = runs(folders, "noise")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"plot_datasheet: no noise run at {', '.join(missing)}")
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        for name, style, label in (("noise_spectrum.txt", "-", "code 128"),
                                   ("noise_full_scale_spectrum.txt", "--", "code 255")):
            frequency, density = read_spectrum(found[corner] / name)
            axis.loglog(frequency, density * 1e9, color=COLOURS[corner], linestyle=style,
                        label=f"{corner}, {label}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outn - outp (nV/sqrt(Hz))")
    axis.set_xlim(1e3, 5e7)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Differential output noise density, estimated from .noise", fontsize=8)
    save(figure, output / "noise.png")


# OUTPUT COMPLIANCE

def plot_compliance(folders, output):
    found = runs(folders, "compliance")
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise MeasurementError(f"no compliance run at {', '.join(missing)}")
    figure, axis = plt.subplots(figsize=(6, 2.8))
    for corner in CORNERS:
        supply = entry(read_timing(found[corner] / "compliance_levels.txt"), "supply_v")
        voltage, current = read_columns(found[corner] / "compliance.txt", ["outp_a"])
        level = supply - (FULL_SCALE_CODES - 1) * UNIT_A * LOAD_OHM
        full_scale = float(np.interp(level, voltage, current))
        lsb = full_scale / (FULL_SCALE_CODES - 1)
        axis.plot(voltage, (current - full_scale) / lsb, color=COLOURS[corner], label=corner)
        axis.axvline(level, color=COLOURS[corner], linestyle=":", linewidth=0.8)
    for band in (-0.5, 0.5):
        axis.axhline(band, color="black", linestyle=":", linewidth=0.8)
    axis.set_ylim(-3, 1)
    axis.set_xlim(0, 2)
    axis.set_xlabel("outp (V)")
    axis.set_ylabel("error from the full-scale level (LSB)")
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("outp current at code 255 against its value at the full-scale level (dotted)", fontsize=8)
    save(figure, output / "compliance.png")


# OUTPUT IMPEDANCE

def plot_impedance(folders, corner, output):
    found = runs(folders, "impedance")
    if corner not in found:
        raise MeasurementError(f"no impedance run at {corner}")
    figure, axis = plt.subplots(figsize=(6, 2.8))
    for code, colour in ((0, "tab:grey"), (128, "tab:blue"), (255, "tab:red")):
        frequency, conductance, susceptance = read_columns(found[corner] / f"impedance_code_{code}.txt",
                                                           ["admittance_re", "admittance_im"])
        axis.loglog(frequency, 1 / np.abs(conductance + 1j * susceptance), color=colour, label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z| into outp (ohm)")
    axis.set_xlim(1, 1e9)
    axis.legend(fontsize=7)
    axis.set_title(f"Output impedance of outp, {corner}", fontsize=8)
    save(figure, output / "impedance.png")


# SFDR AGAINST FREQUENCY

def plot_sfdr(model_folders, tone_folders, output):
    model = runs(model_folders, "model_sfdr")
    figure, axis = plt.subplots(figsize=(6, 2.8))
    frequencies = [frequency_mhz(cycles) for cycles in CYCLES]
    for index, (name, path) in enumerate(sorted(model.items())):
        figures = printed(path / "command.log")
        labels = [f"{frequency:.3f}".replace(".", "p") for frequency in frequencies]
        axis.plot(frequencies, [figures[f"sfdr_{label}mhz_dbc"] for label in labels], marker="o", markersize=3,
                  color="tab:blue", linestyle="-" if index == 0 else "--", label=f"model, {name.replace('_', ' ')}")
        if index == 0:
            axis.plot(frequencies, [figures[f"staircase_{label}mhz_dbc"] for label in labels], color="black",
                      linestyle=":", label="exact staircase, 8192 updates")
    settled, means = [], []
    for bench in ("tone", "tone_10mhz", "tone_25mhz"):
        found = runs(tone_folders, bench)
        if "tt_027C_1v80" not in found:
            raise MeasurementError(f"no {bench} run at tt_027C_1v80")
        figures = printed(found["tt_027C_1v80"] / "command.log")
        settled.append((figures["frequency_mhz"], figures["sfdr_settled_dbc"], figures["sfdr_staircase_dbc"]))
        means.append((figures["frequency_mhz"], figures["sfdr_mean_dbc"]))
    axis.plot([f for f, _, _ in settled], [s for _, s, _ in settled], "s", color="tab:red", markersize=4,
              label="transistors, settled levels")
    axis.plot([f for f, _ in means], [m for _, m in means], "^", color="tab:orange", markersize=4,
              label="transistors, period means")
    axis.plot([f for f, _, _ in settled], [s for _, _, s in settled], "x", color="black", markersize=4,
              label="exact staircase, 256 updates")
    axis.set_xlabel("output frequency (MHz)")
    axis.set_ylabel("SFDR (dBc)")
    axis.set_xlim(0, 50)
    axis.set_ylim(45, 70)
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    axis.set_title("SFDR of a full-scale tone at 100 MS/s, tt_027C_1v80", fontsize=8)
    save(figure, output / "sfdr.png")


# SUPPLY CURRENT AGAINST RATE

def plot_rate(folders, output):
    figures = {}
    for bench in ("rate_busy", "rate_held"):
        found = runs(folders, bench)
        if "tt_027C_1v80" not in found:
            raise MeasurementError(f"no {bench} run at tt_027C_1v80")
        figures.update(printed(found["tt_027C_1v80"] / "command.log"))
    rates = sorted({float(name.split("_")[1][:-3]) for name in figures if name.startswith("busy_")
                    and name.endswith("mhz_total_ma")})
    if len(rates) < 2:
        raise MeasurementError("the rate run holds fewer than two rates")
    figure, axis = plt.subplots(figsize=(6, 2.8))
    for pattern, style in (("busy", "-"), ("held", "--")):
        for supply, colour in (("vdda", "tab:blue"), ("vddd", "tab:red"), ("total", "black")):
            axis.plot(rates, [figures[f"{pattern}_{rate:g}mhz_{supply}_ma"] for rate in rates], marker="o",
                      markersize=3, color=colour, linestyle=style, label=f"{supply}, {pattern} codes")
    axis.set_xlabel("update rate (MS/s)")
    axis.set_ylabel("mean supply current (mA)")
    axis.set_xlim(0, 105)
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Supply current of the macro, vdda with the loads, tt_027C_1v80", fontsize=8)
    save(figure, output / "rate.png")


def main():
    parser = argparse.ArgumentParser(description="Curves of the datasheet from signoff run folders")
    parser.add_argument("--linearity", nargs="+", help="folders with linearity runs")
    parser.add_argument("--settle", nargs="+", help="folders with settle runs")
    parser.add_argument("--settle-corners", default="tt_027C_1v80,ss_n40C_1v62")
    parser.add_argument("--wake", nargs="+", help="folders with the wake run to plot")
    parser.add_argument("--wake-corner", default="tt_027C_1v80")
    parser.add_argument("--powerdown", nargs="+", help="folders with wake runs at three corners")
    parser.add_argument("--noise", nargs="+", help="folders with noise runs")
    parser.add_argument("--static", nargs="+", help="folders with compliance and impedance runs")
    parser.add_argument("--impedance-corner", default="tt_027C_1v80")
    parser.add_argument("--model-sfdr", nargs="+", help="folders with model_sfdr runs")
    parser.add_argument("--tone", nargs="+", help="folders with tone, tone_10mhz and tone_25mhz runs")
    parser.add_argument("--rate", nargs="+", help="folders with a rate_busy and a rate_held run")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    output = Path(arguments.out)
    if (arguments.model_sfdr is None) != (arguments.tone is None):
        parser.error("--model-sfdr and --tone go together")
    plots = [
        (arguments.linearity, lambda: print(f"linearity: worst DNL in {plot_linearity(arguments.linearity, output)}")),
        (arguments.settle, lambda: plot_settle(arguments.settle, arguments.settle_corners.split(","), output)),
        (arguments.wake, lambda: plot_wake(arguments.wake, arguments.wake_corner, output)),
        (arguments.powerdown, lambda: plot_powerdown(arguments.powerdown, output)),
        (arguments.noise, lambda: plot_noise(arguments.noise, output)),
        (arguments.static, lambda: plot_compliance(arguments.static, output)),
        (arguments.static, lambda: plot_impedance(arguments.static, arguments.impedance_corner, output)),
        (arguments.model_sfdr, lambda: plot_sfdr(arguments.model_sfdr, arguments.tone, output)),
        (arguments.rate, lambda: plot_rate(arguments.rate, output)),
    ]
    if not any(folders for folders, _ in plots):
        parser.error("give the run folders of at least one plot")
    try:
        for folders, draw in plots:
            if folders:
                draw()
    except MeasurementError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
