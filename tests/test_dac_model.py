import numpy as np
import pytest

from measure import dac_model, fit
from measure.waveform import MeasurementError

UNIT = 3.90625e-6
SUPPLY = 1.8
LOAD = 400.0
REFERENCE = 31.25e-6
NOMINAL = {**{f"t{k}": 32 * UNIT for k in range(1, 8)}, **{f"b{j}": 2 ** j * UNIT for j in range(5)}}


def timing(tau_on=0.43, tau_off=None, delay=0.0):
    return {"delay": delay, "time_constant_on": tau_on, "time_constant_off": tau_on if tau_off is None else tau_off}


def play(tmp_path, codes, cells=NOMINAL, tau=0.43, dem_en=False, **extra):
    values = dac_model.parameters(cells, LOAD, SUPPLY, REFERENCE, timing(tau))
    values.update(extra)
    return dac_model.run(values, codes, tmp_path, dem_en)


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


# The model starts with every cell off, so ten updates of code 0 settle before the step.
SETTLE = [0] * 10


def test_exponential_approach(tmp_path):
    # with a 1 ns update the sample sees exp(-1 / tau) of the step left, read at the last 10 ps update
    tau = 0.43
    outp, outn = play(tmp_path, SETTLE + [255], tau=tau, period=1.0, setup=0.5)
    step = LOAD * 255 * UNIT
    left_p = (outp[-1] - (SUPPLY - step)) / step
    left_n = (SUPPLY - outn[-1]) / step
    for left in (left_p, left_n):
        assert np.exp(-1.0 / tau) - 1e-9 <= left <= np.exp(-0.99 / tau) + 1e-9


def test_time_constant_twice_as_long(tmp_path):
    outp_short, _ = play(tmp_path, SETTLE + [255], tau=0.3, period=1.0, setup=0.5)
    outp_long, _ = play(tmp_path, SETTLE + [255], tau=0.6, period=1.0, setup=0.5)
    step = LOAD * 255 * UNIT
    left_short = (outp_short[-1] - (SUPPLY - step)) / step
    left_long = (outp_long[-1] - (SUPPLY - step)) / step
    assert left_short == pytest.approx(np.exp(-1.0 / 0.3), rel=0.05)
    assert left_long == pytest.approx(np.exp(-1.0 / 0.6), rel=0.03)


def step_left(tmp_path, tau_on, tau_off, delay=0.0):
    """Fractions of a full-scale step up left on outp (cells turn onto it) and outn (cells leave it) 1 ns on."""
    values = dac_model.parameters(NOMINAL, LOAD, SUPPLY, REFERENCE, timing(tau_on, tau_off, delay))
    values.update(period=1.0, setup=0.5)
    outp, outn = dac_model.run(values, SETTLE + [255], tmp_path)
    step = LOAD * 255 * UNIT
    return (outp[-1] - (SUPPLY - step)) / step, (SUPPLY - outn[-1]) / step


def test_output_that_the_cells_turn_onto_takes_tau_on(tmp_path):
    onto, leaving = step_left(tmp_path, 0.3, 0.6)
    assert onto == pytest.approx(np.exp(-1.0 / 0.3), rel=0.05)
    assert leaving == pytest.approx(np.exp(-1.0 / 0.6), rel=0.03)


def test_time_constants_the_other_way_round(tmp_path):
    onto, leaving = step_left(tmp_path, 0.6, 0.3)
    assert onto == pytest.approx(np.exp(-1.0 / 0.6), rel=0.03)
    assert leaving == pytest.approx(np.exp(-1.0 / 0.3), rel=0.05)


def test_delay_holds_the_step_back(tmp_path):
    # 0.25 ns of delay leaves the sample 0.75 ns into the approach
    onto, leaving = step_left(tmp_path, 0.4, 0.4, delay=0.25)
    assert onto == pytest.approx(np.exp(-0.75 / 0.4), rel=0.05)
    assert leaving == pytest.approx(np.exp(-0.75 / 0.4), rel=0.05)


def test_full_scale_follows_iref(tmp_path):
    values = dac_model.parameters(NOMINAL, LOAD, SUPPLY, REFERENCE)
    values["reference_in"] = 0.5 * REFERENCE
    outp, outn = dac_model.run(values, [0, 200, 255], tmp_path)
    assert outp[1] == pytest.approx(SUPPLY - 0.5 * LOAD * 200 * UNIT, abs=1e-9)
    assert outn[0] == pytest.approx(SUPPLY - 0.5 * LOAD * 255 * UNIT, abs=1e-9)
    assert outp[2] == pytest.approx(SUPPLY - 0.5 * LOAD * 255 * UNIT, abs=1e-9)


def rotation(codes):
    """Unary cells on for each code with data-weighted averaging, pointer from 0: cell k when
    ((k - 1) - pointer) mod 7 is below the count, then the pointer moves on by the count."""
    pointer, cells = 0, []
    for code in codes:
        count = code // 32
        cells.append([((k - 1 - pointer) % 7) < count for k in range(1, 8)])
        pointer = (pointer + count) % 7
    return cells


def test_dem_en_rotates_the_unary_cells(tmp_path):
    # each unary cell its own current, so the level tells which cells are on
    cells = dict(NOMINAL)
    for k in range(1, 8):
        cells[f"t{k}"] = (32 + 0.01 * 2 ** (k - 1)) * UNIT
    codes = [96, 64, 160, 31, 224, 32, 128, 255, 0, 100]
    outp, _ = play(tmp_path, codes, cells, dem_en=True)
    for code, level, unary in zip(codes, outp, rotation(codes)):
        steered = sum(cells[f"t{k}"] for k in range(1, 8) if unary[k - 1])
        steered += sum(cells[f"b{j}"] for j in range(5) if code >> j & 1)
        assert level == pytest.approx(SUPPLY - LOAD * steered, abs=1e-9)
    thermometer, _ = play(tmp_path, codes, cells, dem_en=False)
    assert thermometer[0] == pytest.approx(SUPPLY - LOAD * sum(cells[f"t{k}"] for k in (1, 2, 3)), abs=1e-9)
    assert thermometer[1] == pytest.approx(SUPPLY - LOAD * sum(cells[f"t{k}"] for k in (1, 2)), abs=1e-9)
    assert abs(outp[1] - thermometer[1]) > 1e-5


# BAD INPUT

def test_parameters_must_be_positive():
    for name in fit.CELLS:
        cells = dict(NOMINAL)
        cells[name] = -cells[name]
        with pytest.raises(MeasurementError):
            dac_model.parameters(cells, LOAD, SUPPLY, REFERENCE)
    with pytest.raises(MeasurementError):
        dac_model.parameters(NOMINAL, LOAD, SUPPLY, REFERENCE, timing(float("nan")))
    with pytest.raises(MeasurementError):
        dac_model.parameters(NOMINAL, LOAD, SUPPLY, REFERENCE, timing(delay=-0.1))
    with pytest.raises(MeasurementError):
        dac_model.parameters(NOMINAL, LOAD, SUPPLY, -REFERENCE)


def test_missing_cell():
    cells = dict(NOMINAL)
    del cells["b3"]
    with pytest.raises(MeasurementError):
        dac_model.parameters(cells, LOAD, SUPPLY, REFERENCE)


def test_unknown_timing_parameter():
    with pytest.raises(MeasurementError):
        dac_model.parameters(NOMINAL, LOAD, SUPPLY, REFERENCE, {"time_constant": 0.43})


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
    values = dac_model.parameters(NOMINAL, LOAD, SUPPLY, REFERENCE)
    dac_model.run(values, [0, 1], tmp_path)
    (tmp_path / "model_codes.txt").write_text("0\nabc\n")
    with pytest.raises(MeasurementError):
        dac_model.play(tmp_path / "model.vvp", tmp_path)
