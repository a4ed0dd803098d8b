import os
import re
import sys

import numpy as np

from measure import dac_model, fit
from measure.decks import cpu_seconds, run_deck, setting
from measure.model import fit_static, reference_current
from measure.waveform import (MeasurementError, column, endpoint_linearity, entry, read_table, read_timing,
                              report, run_folder, value_at)

HEADER = "ramp_header.spice"


def levels(table, timing):
    """outp and outn at the end of every update of the ramp, code by code."""
    time = column(table, "time")
    codes = int(entry(timing, "codes"))
    samples = entry(timing, "first_sample_s") + entry(timing, "period_s") * np.arange(codes)
    return value_at(time, column(table, "v(outp)"), samples), value_at(time, column(table, "v(outn)"), samples)


def measure(table, timing):
    time = column(table, "time")
    outp, outn = levels(table, timing)

    # outp carries code x I_unit, so the differential output outn - outp rises with the code
    lsb, inl, dnl = endpoint_linearity(outn - outp)
    last = entry(timing, "first_sample_s") + entry(timing, "period_s") * (int(entry(timing, "codes")) - 1)
    load = -value_at(time, column(table, "i(vload)"), last)
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "lsb_mv": lsb * 1e3,
        "full_scale_ma": load * 1e3,
    }


def deck_header(deck, netlist_name="cells.spice"):
    """The models and options that signoff put ahead of the netlist in the run's own deck."""
    lines = deck.splitlines()
    include = re.compile(rf"^\.include\s+\"?{re.escape(netlist_name)}\"?\s*$", re.IGNORECASE)
    ends = [number for number, line in enumerate(lines) if include.match(line.strip())]
    if not ends:
        raise MeasurementError(f"the run's deck does not include {netlist_name}")
    header = lines[:ends[0]]
    if not any(line.lower().startswith(".param vdd") for line in header):
        raise MeasurementError("the run's deck sets no vdd ahead of its netlist")
    return "\n".join(header) + "\n"


def model_agreement(folder, outp, outn):
    """The model against the ramp's settled levels, fitted from the DC decks in the ramp's own folder.

    A deck bench's post gets no header file, so the decks take the models and options from the lines
    ahead of the netlist in the ramp's own deck. The model is driven with the current that the bench source
    gives through vinca_pd's iref switch, which lowers it by about 0.1% against the DC decks' direct feed.
    """
    header = folder / HEADER
    header.write_text(deck_header((folder / "run.sp").read_text()))
    tokens = (("$SIGNOFF_HEADER", str(header)),)
    cells, reference, load = fit_static(folder, tokens)
    run_deck("reference", folder, tokens=tokens)
    iref = reference_current(folder / "iref_current.txt", "iref")

    values = dac_model.parameters(cells, load, float(setting("SIGNOFF_VDD")), reference)
    values["reference_in"] = iref
    model = dac_model.run(values, range(len(outp)), folder)
    error, code, output = fit.model_error(model, (outp, outn))
    return {
        "model_error_lsb": error,
        "model_error_code": code,
        "model_error_on_outn": int(output == "outn"),
        "model_iref_ua": iref * 1e6,
        "model_reference_ua": reference * 1e6,
        "model_cpu_s": cpu_seconds(),
    }


def compares_model(environment=os.environ):
    """Whether the run holds no mismatch sample.

    The DC decks would draw a mismatch sample of their own, not the ramp's, so the model is compared only
    with the ramp of the nominal devices.
    """
    return not environment.get("SIGNOFF_SEED")


def main():
    try:
        folder = run_folder()
        table, timing = read_table(folder / "ramp.dat"), read_timing(folder / "ramp_timing.txt")
        figures = measure(table, timing)
        if compares_model():
            figures |= model_agreement(folder, *levels(table, timing))
    except MeasurementError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
