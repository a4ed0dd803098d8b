import numpy as np
import pytest

from measure import model, ramp
from measure.waveform import MeasurementError
from tests.synthetic import LSB, VDD

TIMING = {"first_sample_s": 59.5e-9, "period_s": 10e-9, "codes": 256.0}


def bench(code_error):
    """Outputs that step every 10 ns, with one code displaced by code_error LSB on outn."""
    time = np.arange(0, 2610e-9, 0.5e-9)
    code = np.clip(np.floor((time - 50e-9) / 10e-9), 0, 255)
    error = np.where(code == 100, code_error * LSB, 0.0)
    return {"time": time, "v(outp)": VDD - LSB * code, "v(outn)": VDD - LSB * (255 - code) + error,
            "i(vload)": np.full_like(time, -255 * 3.90625e-6)}


def test_ramp_of_one_displaced_code():
    figures = ramp.measure(bench(0.8), TIMING)
    # the differential LSB is twice the single-ended one, so 0.8 LSB on one side is 0.4 LSB of the difference
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-3)
    assert figures["lsb_mv"] == pytest.approx(2 * LSB * 1e3, rel=1e-3)
    assert figures["full_scale_ma"] == pytest.approx(0.99609375, rel=1e-6)


def test_sign_of_the_error_does_not_matter():
    assert ramp.measure(bench(-0.8), TIMING)["inl_lsb"] == pytest.approx(0.4, abs=1e-3)


def test_swapped_outputs_fail():
    table = bench(0.0)
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    with pytest.raises(MeasurementError):
        ramp.measure(table, TIMING)


def test_short_run_fails():
    table = {name: values[:4000] for name, values in bench(0.0).items()}
    with pytest.raises(MeasurementError):
        ramp.measure(table, TIMING)


# HEADER OF THE RUN'S OWN DECK

DECK = """* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 reltol=1e-4 klu
.temp 27
.param vdd=1.8
.include cells.spice
.subckt bench_iref iref vbench
.ends bench_iref
.param vdd=1.8
"""


def test_header_is_what_precedes_the_netlist():
    header = ramp.deck_header(DECK)
    assert header.splitlines()[-1] == ".param vdd=1.8"
    assert ".include /kit/models_fet.spice" in header
    assert "cells.spice" not in header and "bench_iref" not in header


def test_header_with_a_quoted_netlist_name():
    header = ramp.deck_header(DECK.replace(".include cells.spice", '.include "cells.spice"'))
    assert header.splitlines()[-1] == ".param vdd=1.8"


def test_deck_without_its_netlist_or_supply_fails():
    with pytest.raises(MeasurementError):
        ramp.deck_header(DECK.replace(".include cells.spice", ".include other.spice"))
    with pytest.raises(MeasurementError):
        ramp.deck_header(DECK.replace(".param vdd=1.8\n.include", ".include"))


# LEVELS AND REFERENCE

def test_levels_code_by_code():
    outp, outn = ramp.levels(bench(0.0), TIMING)
    assert outp.size == 256 and outn.size == 256
    assert outp[0] == pytest.approx(VDD, abs=1e-12)
    assert outp[100] == pytest.approx(VDD - 100 * LSB, abs=1e-9)
    assert outn[100] == pytest.approx(VDD - 155 * LSB, abs=1e-9)


def test_iref_current(tmp_path):
    path = tmp_path / "iref_current.txt"
    path.write_text("iref = 3.077735967783e-05\n")
    assert model.reference_current(path, "iref") == pytest.approx(30.77735967783e-6, rel=1e-12)


def test_iref_current_out_of_range_garbled_or_missing(tmp_path):
    path = tmp_path / "iref_current.txt"
    path.write_text("iref = 3.08e-08\n")
    with pytest.raises(MeasurementError):
        model.reference_current(path, "iref")
    path.write_text("iin = 3.08e-05\n")
    with pytest.raises(MeasurementError):
        model.reference_current(path, "iref")
    with pytest.raises(MeasurementError):
        model.reference_current(tmp_path / "absent.txt", "iref")


def test_model_compared_only_without_a_mismatch_sample():
    assert ramp.compares_model({"SIGNOFF_SEED": ""})
    assert ramp.compares_model({})
    assert not ramp.compares_model({"SIGNOFF_SEED": "70001"})
