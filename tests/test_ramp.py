import numpy as np
import pytest

from measure import ramp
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
