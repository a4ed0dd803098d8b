import numpy as np
import pytest

from measure import wake
from measure.waveform import MeasurementError
from tests.synthetic import LSB, VDD

RELEASE, TAU = 2.0e-6, 20e-9
TIMING = {"full_scale_sample_s": 0.1e-6, "zero_sample_s": 0.2e-6, "entry_s": 0.3e-6, "release_s": RELEASE,
          "window_s": 1.5e-6, "final_s": 0.2e-6, "powerdown_from_s": 0.5e-6, "powerdown_to_s": 1.9e-6}


def bench(error_outp, error_outn, droop=0.1e-3):
    """255, then 0, power-down from 0.3 us, release into 128 with a decaying error of so many LSB."""
    time = np.arange(0, RELEASE + 1.6e-6, 1e-9)
    code = np.where(time < 0.15e-6, 255, np.where(time < RELEASE, 0, 128))
    after = time >= RELEASE
    decay = np.where(after, np.exp(-(time - RELEASE) / TAU), 0.0)
    asleep = (time >= 0.3e-6) & (time < RELEASE)
    outp = np.where(asleep, VDD, VDD - LSB * code) + error_outp * LSB * decay
    outn = np.where(asleep, VDD, VDD - LSB * (255 - code)) + error_outn * LSB * decay
    pd = np.where(asleep, VDD, 0.0)
    vbn = 0.7 - np.clip((time - 0.3e-6) / (RELEASE - 0.3e-6), 0, 1) * droop
    currents = np.where(asleep, 1.0, 1000.0)
    return {"time": time, "v(pd_pin)": pd, "v(outp)": outp, "v(outn)": outn, "v(xdut.xcore.vbn)": vbn,
            "v(xdut.xcore.vbc)": np.full_like(time, 1.0), "i(vdda)": -1.0e-6 * currents,
            "i(vload)": -0.5e-6 * currents, "i(vddd)": -0.25e-6 * currents, "i(viref)": 0.01e-6 * currents}


def expected_ns(error_lsb):
    # pd falls across one 1 ns step, so its 50% point is 0.5 ns before the release sample
    return (TAU * np.log(error_lsb / 0.5) + 0.5e-9) * 1e9


def test_wake_time_of_the_worse_output():
    figures = wake.measure(bench(40.0, -10.0), TIMING)
    assert figures["wake_outp_ns"] == pytest.approx(expected_ns(40.0), abs=1.0)
    assert figures["wake_ns"] == pytest.approx(expected_ns(40.0), abs=1.0)


def test_worse_output_in_either_order():
    first = wake.measure(bench(40.0, -10.0), TIMING)["wake_ns"]
    second = wake.measure(bench(-10.0, 40.0), TIMING)["wake_ns"]
    assert first == pytest.approx(second, abs=1.0)


def test_power_down_current_and_its_parts():
    figures = wake.measure(bench(4.0, 4.0), TIMING)
    assert figures["ipd_vdda_ua"] == pytest.approx(1.5, rel=1e-6)
    assert figures["ipd_vddd_ua"] == pytest.approx(0.25, rel=1e-6)
    assert figures["ipd_iref_ua"] == pytest.approx(0.01, rel=1e-6)
    assert figures["ipd_ua"] == pytest.approx(1.76, rel=1e-6)


def test_held_line_droop():
    figures = wake.measure(bench(4.0, 4.0, droop=0.2e-3), TIMING)
    # the line falls linearly over the power-down, and is read from 100 ns after entry
    assert figures["vbn_droop_mv"] == pytest.approx(-0.2 * (1.7 - 0.1) / 1.7, abs=2e-3)
    assert figures["vbn_held_mv"] == pytest.approx(0.0, abs=2e-3)


def test_release_edge_must_exist():
    table = bench(4.0, 4.0)
    table["v(pd_pin)"] = np.zeros_like(table["time"])
    table["v(pd_pin)"][0] = VDD
    with pytest.raises(MeasurementError):
        wake.measure(table, TIMING)


def test_missing_timing_fails():
    timing = dict(TIMING)
    del timing["window_s"]
    with pytest.raises(MeasurementError):
        wake.measure(bench(4.0, 4.0), timing)


def test_logic_leakage_is_added_to_vddd_and_the_total():
    leakage = {"sequencer": 0.02e-6, "rotation": 0.01e-6}
    figures = wake.with_logic(wake.measure(bench(4.0, 4.0), TIMING), leakage)
    assert figures["ipd_sequencer_ua"] == pytest.approx(0.02, rel=1e-9)
    assert figures["ipd_rotation_ua"] == pytest.approx(0.01, rel=1e-9)
    assert figures["ipd_vddd_ua"] == pytest.approx(0.28, rel=1e-6)
    assert figures["ipd_ua"] == pytest.approx(1.79, rel=1e-6)
    assert figures["ipd_vdda_ua"] == pytest.approx(1.5, rel=1e-6)


def test_logic_leakage_is_read_after_its_start():
    time = np.arange(0, 200e-9 + 1e-12, 1e-9)
    sequencer = np.where(time < 50e-9, -5e-6, -3e-9)
    rotation = np.where(time < 50e-9, -2e-6, -4e-9)
    leakage = wake.logic_leakage({"time": time, "i(vsequencer)": sequencer, "i(vrotation)": rotation})
    assert leakage["sequencer"] == pytest.approx(3e-9, rel=1e-9)
    assert leakage["rotation"] == pytest.approx(4e-9, rel=1e-9)


def test_missing_block_current_fails():
    time = np.arange(0, 200e-9 + 1e-12, 1e-9)
    with pytest.raises(MeasurementError):
        wake.logic_leakage({"time": time, "i(vsequencer)": np.full(time.size, -3e-9)})
