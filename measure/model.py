import sys

from measure import dac_model, fit
from measure.decks import cpu_seconds, run_deck, setting
from measure.linearity import CODES
from measure.waveform import MeasurementError, read_table, read_timing, read_values, report, run_folder

REFERENCE_UA = 31.25


def reference_current(path, name="iin"):
    """A reference current in A as a DC deck prints it, by default the mirror's input."""
    current = read_values(path, [name])[name]
    if not 0.5 * REFERENCE_UA * 1e-6 < current < 2 * REFERENCE_UA * 1e-6:
        raise MeasurementError(f"{path}: a reference of {current:.4g} A into {name} is not near {REFERENCE_UA} uA")
    return current


def fit_static(folder, tokens=()):
    """Cell currents, the reference current that they were taken at, and the load, from the DC decks."""
    run_deck("cell_currents", folder, tokens=tokens)
    cells = fit.cell_currents(folder / "cell_currents.txt")
    return cells, reference_current(folder / "reference_current.txt"), fit.load_resistance(folder / "load.txt")


def fit_timing(folder):
    """Delay and both time constants of the step through the drivers, in ns."""
    run_deck("step", folder)
    table, timing = read_table(folder / "step.dat"), read_timing(folder / "step_timing.txt")
    tau_on, tau_off = fit.step_time_constants(table, timing)
    delay = fit.step_delay(table, timing, tau_on, tau_off)
    return {"delay": delay * 1e9, "time_constant_on": tau_on * 1e9, "time_constant_off": tau_off * 1e9}


def measure(folder):
    supply = float(setting("SIGNOFF_VDD"))
    cells, reference, load = fit_static(folder)
    timing = fit_timing(folder)

    run_deck("sweep", folder)
    transistor = fit.read_sweep(folder / "code_sweep.txt")

    values = dac_model.parameters(cells, load, supply, reference, timing)
    model = dac_model.run(values, range(CODES), folder)
    error, code, output = fit.model_error(model, transistor)
    return {
        "error_lsb": error,
        "error_code": code,
        "error_on_outn": int(output == "outn"),
        "tau_ns": 0.5 * (timing["time_constant_on"] + timing["time_constant_off"]),
        "tau_on_ns": timing["time_constant_on"],
        "tau_off_ns": timing["time_constant_off"],
        "delay_ns": timing["delay"],
        "full_scale_ma": sum(cells.values()) * 1e3,
        "reference_ua": reference * 1e6,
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
