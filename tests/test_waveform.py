import numpy as np
import pytest

from measure import waveform
from measure.waveform import (MeasurementError, crossing, endpoint_linearity, mean_over, read_table,
                              read_timing, settling_time, value_at)
from tests.synthetic import clock as clock_wave


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 20e-9, 20001)
    tau, start = 1e-9, 2e-9
    values = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    # the error falls below the band at start + tau ln(1 / band)
    result = settling_time(time, values, 1e-9, 20e-9, 1.0, 0.01)
    assert result == pytest.approx(1e-9 + tau * np.log(100), rel=1e-3)


def test_settling_time_is_zero_inside_the_band():
    time = np.linspace(0, 1e-9, 11)
    assert settling_time(time, np.full(11, 0.5), 0, 1e-9, 0.5, 0.01) == 0.0


def test_settling_time_counts_a_late_excursion():
    time = np.linspace(0, 10e-9, 10001)
    values = np.where((time > 6e-9) & (time < 7e-9), 0.2, 0.0)
    assert settling_time(time, values, 1e-9, 10e-9, 0.0, 0.1) == pytest.approx(6e-9, abs=2e-12)


def test_crossing_finds_the_edge_of_the_asked_sense():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where((time > 2e-9) & (time < 6e-9), 1.0, 0.0)
    assert crossing(time, values, 0.5, 0, 10e-9, rising=True) == pytest.approx(2e-9, abs=2e-11)
    assert crossing(time, values, 0.5, 0, 10e-9, rising=False) == pytest.approx(6e-9, abs=2e-11)
    with pytest.raises(MeasurementError):
        crossing(time, values, 0.5, 7e-9, 10e-9, rising=True)


def test_mean_over_a_ramp():
    time = np.linspace(0, 1.0, 11)
    assert mean_over(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        mean_over(time, time, 0.5, 1.5)


def test_value_outside_the_run_fails():
    time = np.linspace(0, 1.0, 11)
    with pytest.raises(MeasurementError):
        value_at(time, time, 1.1)


def test_endpoint_linearity_of_one_displaced_code():
    levels = 2.0 * np.arange(16)
    levels[5] += 0.6
    lsb, inl, dnl = endpoint_linearity(levels)
    assert lsb == pytest.approx(2.0)
    assert inl[5] == pytest.approx(0.3)
    assert dnl[4] == pytest.approx(0.3) and dnl[5] == pytest.approx(-0.3)
    assert np.max(np.abs(np.delete(inl, 5))) == pytest.approx(0.0, abs=1e-12)


def test_endpoint_linearity_refuses_a_falling_curve():
    with pytest.raises(MeasurementError):
        endpoint_linearity(-np.arange(16.0))


def test_read_table_and_timing(tmp_path):
    data = tmp_path / "run.dat"
    data.write_text(" time v(outp)\n 0 1.0\n 1e-9 2.0\n")
    table = read_table(data)
    assert list(table) == ["time", "v(outp)"] and table["v(outp)"][1] == 2.0
    timing = tmp_path / "timing.txt"
    timing.write_text("period_s 1e-08\ncodes 9 19\n")
    assert read_timing(timing) == {"period_s": 1e-8, "codes": [9.0, 19.0]}


@pytest.mark.parametrize("text", ["", " time v(outp)\n 0 1.0\n", " time v(outp)\n 0 1.0\n 1e-9\n",
                                  " time v(outp)\n 0 1.0\n 1e-9 x\n", " v(outp)\n 0\n 1\n",
                                  " time v(outp)\n 1e-9 1.0\n 0 2.0\n"])
def test_garbled_table_fails(tmp_path, text):
    data = tmp_path / "run.dat"
    data.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(data)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.dat")
    with pytest.raises(MeasurementError):
        read_timing(tmp_path / "none.txt")
    bad = tmp_path / "timing.txt"
    bad.write_text("period_s ten\n")
    with pytest.raises(MeasurementError):
        read_timing(bad)


def test_level_crossings_interpolate_each_crossing_in_the_window():
    time = np.linspace(0, 4e-9, 401)
    values = np.zeros_like(time)
    values[100:300] = 1.0                         # up between 0.99 and 1.00 ns, down between 2.99 and 3.00 ns
    found = waveform.level_crossings(time, values, 0.5, 0.5e-9, 3.5e-9)
    assert found == pytest.approx([0.995e-9, 2.995e-9], abs=1e-12)
    assert waveform.level_crossings(time, values, 0.5, 1.5e-9, 2.5e-9) == []


def test_clock_edges_take_the_rising_crossing_near_each_nominal_time():
    time = np.arange(0, 40e-9, 10e-12)
    clock = clock_wave(time, 10e-9, 10e-9)
    edges, level = waveform.clock_edges(time, clock, [10e-9, 20e-9, 30e-9], 10e-9)
    assert level == pytest.approx(0.9)
    assert edges == pytest.approx([10.05e-9, 20.05e-9, 30.05e-9], abs=2e-12)
    with pytest.raises(waveform.MeasurementError):
        waveform.clock_edges(time, 0.0 * clock, [10e-9], 10e-9)


def test_pair_states_read_each_pair_and_count_unresolved_ones():
    time = np.linspace(0, 10e-9, 101)
    table = {"time": time, "v(p1)": np.full_like(time, 1.8), "v(n1)": np.zeros_like(time),
             "v(p2)": np.where(time < 5e-9, 0.0, 1.8), "v(n2)": np.where(time < 5e-9, 1.8, 0.0),
             "v(p3)": np.full_like(time, 0.9), "v(n3)": np.full_like(time, 0.9)}
    states, unresolved = waveform.pair_states(table, [("v(p1)", "v(n1)"), ("v(p2)", "v(n2)"), ("v(p3)", "v(n3)")],
                                              np.array([2e-9, 8e-9]), 0.9)
    assert states.tolist() == [[True, False, False], [True, True, False]]
    assert unresolved == 2
    with pytest.raises(waveform.MeasurementError):
        waveform.pair_states(table, [("v(p1)", "v(n1)")], np.array([11e-9]), 0.9)
    with pytest.raises(waveform.MeasurementError):
        waveform.pair_states(table, [("v(p4)", "v(n4)")], np.array([2e-9]), 0.9)
