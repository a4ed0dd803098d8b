import sys

from measure import dac_model, fit, spectrum
from measure.decks import cpu_seconds, run_deck, setting
from measure.waveform import MeasurementError, report, run_folder

UPDATES = spectrum.UPDATES
RATE_HZ = 100e6
# Odd cycle counts, so each is prime to the 8192 updates, from 1 MHz to just under Nyquist.
CYCLES = (83, 411, 821, 1229, 2049, 3277, 4013)


def frequency_mhz(cycles, updates=UPDATES):
    return cycles / updates * RATE_HZ * 1e-6


def measure(folder):
    supply = float(setting("SIGNOFF_VDD"))
    run_deck("cell_currents", folder)
    cells = fit.cell_currents(folder / "cell_currents.txt")
    load = fit.load_resistance(folder / "load.txt")
    values = dac_model.parameters(cells, spectrum.TIME_CONSTANT_NS, load, supply)
    values["time_step"] = spectrum.TIME_STEP_NS
    compiled = dac_model.build(values, folder)

    # Each tone is sampled at the end of its updates, as the sfdr row takes it, so the output network's
    # time constant does not enter and only the static transfer and the code pattern change with frequency.
    figures = {}
    for cycles in CYCLES:
        codes = spectrum.tone_codes(UPDATES, cycles)
        (folder / dac_model.CODE_FILE).write_text("".join(f"{code}\n" for code in codes))
        outp, outn = dac_model.play(compiled, folder)
        dbc, spur = spectrum.sfdr(outn - outp, cycles)
        staircase, _ = spectrum.sfdr(codes, cycles)
        label = f"{frequency_mhz(cycles):.3f}".replace(".", "p")
        figures[f"sfdr_{label}mhz_dbc"] = dbc
        figures[f"spur_{label}mhz_bin"] = spur
        figures[f"staircase_{label}mhz_dbc"] = staircase
    figures["sfdr_worst_dbc"] = min(value for name, value in figures.items()
                                    if name.startswith("sfdr_") and name.endswith("mhz_dbc"))
    figures["cpu_s"] = cpu_seconds()
    return figures


def main():
    try:
        figures = measure(run_folder())
    except MeasurementError as error:
        print(f"model_sfdr: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
