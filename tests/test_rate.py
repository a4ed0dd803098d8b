import numpy as np
import pytest

from measure import rate
from measure.waveform import MeasurementError


def table(vdda=-0.1e-3, load=-1.0e-3, vddd=-1.2e-3, iref=31e-6, spike=0.0):
    """Constant supply currents as ngspice signs them, with an optional spike into vddd at 5 ns."""
    time = np.linspace(0, 20e-9, 2001)
    digital = np.full_like(time, vddd) - spike * (np.abs(time - 5e-9) < 0.5e-9)
    return {"time": time, "i(vdda)": np.full_like(time, vdda), "i(vload)": np.full_like(time, load),
            "i(vddd)": digital, "i(viref)": np.full_like(time, iref)}


# KNOWN ANSWERS

def test_supply_signs_and_loads():
    means = rate.supply_currents(table(), 0.0, 20e-9)
    assert means["vdda"] == pytest.approx(1.1e-3, rel=1e-9)
    assert means["vddd"] == pytest.approx(1.2e-3, rel=1e-9)
    assert means["iref"] == pytest.approx(31e-6, rel=1e-9)


def test_spike_adds_its_charge():
    # 2 mA for 1 ns over a 20 ns window is 0.1 mA
    means = rate.supply_currents(table(spike=2e-3), 0.0, 20e-9)
    assert means["vddd"] == pytest.approx(1.3e-3, rel=1e-3)


def test_charge_fit_known_line():
    rates = [10e6, 25e6, 50e6, 100e6]
    static, charge = rate.charge_fit(rates, [0.05e-3 + 11e-12 * f for f in rates])
    assert static == pytest.approx(0.05e-3, rel=1e-6)
    assert charge == pytest.approx(11e-12, rel=1e-6)


def test_charge_fit_in_either_order():
    rates = [100e6, 10e6]
    assert rate.charge_fit(rates, [1.2e-3, 0.3e-3]) == pytest.approx((0.2e-3, 10e-12), rel=1e-6)


def test_patterns_are_fixed_and_busy():
    first, second = rate.patterns(), rate.patterns()
    assert np.array_equal(first["busy"], second["busy"])
    assert np.all(first["held"] == rate.HELD_CODE)
    assert len(set(first["busy"].tolist())) > 10


# BAD INPUT

def test_charge_fit_with_one_rate_fails():
    with pytest.raises(MeasurementError):
        rate.charge_fit([100e6], [1e-3])


def test_window_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        rate.supply_currents(table(), 0.0, 30e-9)


def test_missing_supply_fails():
    broken = table()
    del broken["i(vddd)"]
    with pytest.raises(MeasurementError):
        rate.supply_currents(broken, 0.0, 20e-9)


# TEST-MODE RAMP

def ramp_table(steps):
    time = np.linspace(0, 100e-9, 10001)
    codes = np.clip(np.floor((time - 0.3e-9) / 10e-9), 0, None)
    codes = np.minimum(codes, steps)
    return {"time": time, "v(outp)": 1.8 - rate.UNIT_A * rate.LOAD_OHM * codes}


def test_ramp_that_steps_passes():
    rate.check_ramp(ramp_table(100), 10e-9, 10e-9, 8)


def test_ramp_that_stalls_fails():
    with pytest.raises(MeasurementError):
        rate.check_ramp(ramp_table(4), 10e-9, 10e-9, 8)
