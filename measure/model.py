import sys

from measure import dac_model, fit
from measure.decks import cpu_seconds, run_deck, setting
from measure.linearity import CODES
from measure.waveform import MeasurementError, read_table, read_timing, report, run_folder


def measure(folder):
    supply = float(setting("SIGNOFF_VDD"))

    run_deck("cell_currents", folder)
    cells = fit.cell_currents(folder / "cell_currents.txt")
    load = fit.load_resistance(folder / "load.txt")

    run_deck("step", folder)
    tau_on, tau_off = fit.step_time_constants(read_table(folder / "step.dat"), read_timing(folder / "step_timing.txt"))
    tau = 0.5 * (tau_on + tau_off)

    run_deck("sweep", folder)
    transistor = fit.read_sweep(folder / "code_sweep.txt")

    values = dac_model.parameters(cells, tau * 1e9, load, supply)
    model = dac_model.run(values, range(CODES), folder)
    error, code, output = fit.model_error(model, transistor)
    return {
        "error_lsb": error,
        "error_code": code,
        "error_on_outn": int(output == "outn"),
        "tau_ns": tau * 1e9,
        "tau_on_ns": tau_on * 1e9,
        "tau_off_ns": tau_off * 1e9,
        "full_scale_ma": sum(cells.values()) * 1e3,
        "load_ohm": load,
        "lsb_mv": float(transistor[0][0] - transistor[0][-1]) / (CODES - 1) * 1e3,
        "cpu_s": cpu_seconds(),
    }


def main():
    try:
        figures = measure(run_folder())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
