import pytest

from measure import model
from measure.waveform import MeasurementError


def test_reference_current(tmp_path):
    path = tmp_path / "reference_current.txt"
    path.write_text("iin = 3.081007e-05\n")
    assert model.reference_current(path) == pytest.approx(30.81007e-6, rel=1e-12)


def test_reference_current_out_of_range_garbled_or_missing(tmp_path):
    path = tmp_path / "reference_current.txt"
    for text in ("iin = 3.081007e-02\n", "iin = 1.2e-05\n", "iin = x\n", "iref = 3.08e-05\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            model.reference_current(path)
    with pytest.raises(MeasurementError):
        model.reference_current(tmp_path / "absent.txt")
