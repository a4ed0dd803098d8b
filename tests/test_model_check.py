import pytest

from measure import model_check
from measure.decks import ROOT
from measure.waveform import MeasurementError

LOG = """measured tau_on_ns 0.4903 against 0.4900
measured wake_ns 16.3500 against 16.8200
model_check: wake_ns 18.0 ns against the transistor's 16.82 ns
errors = 1
"""


def test_measured_figures():
    assert model_check.measured(LOG) == {"tau_on_ns": 0.4903, "wake_ns": 16.35}


def test_measured_figure_garbled():
    with pytest.raises(MeasurementError):
        model_check.measured("measured wake_ns 1.6x1 against 16.82\n")


def test_no_figures_in_an_empty_log():
    assert model_check.measured("") == {}


def test_slipped_rotation_fails(tmp_path):
    sources = [model_check.BENCH, ROOT / "rtl" / "vinca_dac_model.sv", ROOT / "rtl" / "vinca_testseq.sv",
               ROOT / "tests" / "cases" / "vinca_dwa_slipped.sv"]
    figures = model_check.measure(tmp_path, sources)
    assert figures["errors"] > 10


def test_swapped_time_constants_fail(tmp_path):
    # 0.530 ns where 0.490 ns is measured is 8% off, beyond the bench's 5%
    figures = model_check.measure(tmp_path, overrides={"TAU_ON": 0.530, "TAU_OFF": 0.490})
    assert figures["errors"] >= 2
    assert figures["tau_on_ns"] == pytest.approx(0.530, abs=0.002)
    assert figures["tau_off_ns"] == pytest.approx(0.490, abs=0.002)


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_check.measure(tmp_path, [tmp_path / "absent.sv"])
