import pytest

from measure import retention, wake
from measure.waveform import MeasurementError
from tests.test_wake import TIMING, bench


def test_release_is_read_from_the_waveform():
    table = bench(40.0, -10.0)
    timing = {name: value for name, value in TIMING.items() if name != "release_s"}
    assert retention.measure(table, timing)["wake_ns"] == pytest.approx(wake.measure(table, TIMING)["wake_ns"], abs=1e-6)


def test_a_release_that_never_comes_fails():
    table = bench(4.0, 4.0)
    table["v(pd_pin)"] = table["v(pd_pin)"] * 0.0
    with pytest.raises(MeasurementError):
        retention.measure(table, TIMING)
