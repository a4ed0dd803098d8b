import numpy as np
import pytest

from measure import dac_model, fit
from measure.waveform import MeasurementError

UNIT = 3.90625e-6
SUPPLY = 1.8
LOAD = 400.0
NOMINAL = {**{f"t{k}": 32 * UNIT for k in range(1, 8)}, **{f"b{j}": 2 ** j * UNIT for j in range(5)}}


def play(tmp_path, codes, cells=NOMINAL, tau=0.43, **extra):
    values = dac_model.parameters(cells, tau, LOAD, SUPPLY)
    values.update(extra)
    return dac_model.run(values, codes, tmp_path)


# KNOWN ANSWERS

def test_nominal_levels(tmp_path):
    codes = [0, 1, 2, 31, 32, 127, 128, 254, 255]
    outp, outn = play(tmp_path, codes)
    expected = np.array(codes, dtype=float)
    assert np.allclose(outp, SUPPLY - LOAD * UNIT * expected, rtol=0, atol=1e-9)
    assert np.allclose(outn, SUPPLY - LOAD * UNIT * (255 - expected), rtol=0, atol=1e-9)


def test_defaults_are_the_nominal_design(tmp_path):
    # an empty override list leaves every parameter at its default in the source
    outp, outn = dac_model.run({}, [0, 100, 255], tmp_path)
    assert np.allclose(outp, SUPPLY - LOAD * UNIT * np.array([0, 100, 255]), rtol=0, atol=1e-9)
    assert np.allclose(outn, SUPPLY - LOAD * UNIT * np.array([255, 155, 0]), rtol=0, atol=1e-9)


def test_each_cell_by_its_own_current(tmp_path):
    # every cell a different current, so a wrong thermometer order or bit weight shows
    cells = {name: current * (1 + 0.01 * index) for index, (name, current) in enumerate(NOMINAL.items())}
    codes = [16, 1, 32, 64, 96, 224, 255, 0b10101]
    outp, outn = play(tmp_path, codes, cells)
    total = sum(cells.values())
    for code, level_p, level_n in zip(codes, outp, outn):
        steered = sum(cells[f"t{k}"] for k in range(1, code // 32 + 1))
        steered += sum(cells[f"b{j}"] for j in range(5) if code >> j & 1)
        assert level_p == pytest.approx(SUPPLY - LOAD * steered, abs=1e-9)
        assert level_n == pytest.approx(SUPPLY - LOAD * (total - steered), abs=1e-9)


def test_bit_four_is_sixteen_units(tmp_path):
    outp, _ = play(tmp_path, [16])
    assert outp[0] == pytest.approx(SUPPLY - LOAD * 16 * UNIT, abs=1e-9)


def test_exponential_approach(tmp_path):
    # with a 1 ns update the sample sees exp(-1 / tau) of the step left, read at the last 10 ps update
    tau = 0.43
    outp, outn = play(tmp_path, [0, 255], tau=tau, period=1.0, setup=0.5)
    step = LOAD * 255 * UNIT
    left_p = (outp[1] - (SUPPLY - step)) / step
    left_n = (SUPPLY - outn[1]) / step
    for left in (left_p, left_n):
        assert np.exp(-1.0 / tau) - 1e-9 <= left <= np.exp(-0.99 / tau) + 1e-9


def test_time_constant_twice_as_long(tmp_path):
    outp_short, _ = play(tmp_path, [0, 255], tau=0.3, period=1.0, setup=0.5)
    outp_long, _ = play(tmp_path, [0, 255], tau=0.6, period=1.0, setup=0.5)
    step = LOAD * 255 * UNIT
    left_short = (outp_short[1] - (SUPPLY - step)) / step
    left_long = (outp_long[1] - (SUPPLY - step)) / step
    assert left_short == pytest.approx(np.exp(-1.0 / 0.3), rel=0.05)
    assert left_long == pytest.approx(np.exp(-1.0 / 0.6), rel=0.03)


# BAD INPUT

def test_parameters_must_be_positive():
    for name in fit.CELLS:
        cells = dict(NOMINAL)
        cells[name] = -cells[name]
        with pytest.raises(MeasurementError):
            dac_model.parameters(cells, 0.43, LOAD, SUPPLY)
    with pytest.raises(MeasurementError):
        dac_model.parameters(NOMINAL, float("nan"), LOAD, SUPPLY)


def test_missing_cell():
    cells = dict(NOMINAL)
    del cells["b3"]
    with pytest.raises(MeasurementError):
        dac_model.parameters(cells, 0.43, LOAD, SUPPLY)


def test_codes_out_of_range(tmp_path):
    with pytest.raises(MeasurementError):
        play(tmp_path, [0, 256])
    with pytest.raises(MeasurementError):
        play(tmp_path, [])


def test_unknown_parameter(tmp_path):
    with pytest.raises(MeasurementError):
        play(tmp_path, [0, 1], current_t8=1e-6)


def test_garbled_code_file(tmp_path):
    # the bench stops on a line that is not a code, which the command must report
    values = dac_model.parameters(NOMINAL, 0.43, LOAD, SUPPLY)
    dac_model.run(values, [0, 1], tmp_path)
    (tmp_path / "model_codes.txt").write_text("0\nabc\n")
    with pytest.raises(MeasurementError):
        dac_model.play(tmp_path / "model.vvp", tmp_path)
