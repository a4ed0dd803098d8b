import numpy as np
import pytest

import synthetic
from measure import fit
from measure.waveform import MeasurementError

UNIT = 3.90625e-6
OFF = 2e-11
WEIGHTS = {**{f"t{k}": 32 for k in range(1, 8)}, **{f"b{j}": 2 ** j for j in range(5)}}
SUPPLY = 1.8
LOAD = 400.0


# CELL CURRENTS AND LOAD

def currents_file(tmp_path, text=None, **errors):
    if text is None:
        lines = [f"off = {OFF:.12e}"]
        lines += [f"{name} = {OFF + (weight + errors.get(name, 0.0)) * UNIT:.12e}" for name, weight in WEIGHTS.items()]
        text = "\n".join(lines) + "\n"
    path = tmp_path / "cell_currents.txt"
    path.write_text(text)
    return path


def test_cell_currents_less_the_off_current(tmp_path):
    cells = fit.cell_currents(currents_file(tmp_path, b4=0.5))
    assert cells["t3"] == pytest.approx(32 * UNIT, rel=1e-12)
    assert cells["b4"] == pytest.approx(16.5 * UNIT, rel=1e-12)
    assert cells["b0"] == pytest.approx(UNIT, rel=1e-12)
    assert sum(cells.values()) == pytest.approx(255.5 * UNIT, rel=1e-12)


def test_cell_with_no_current(tmp_path):
    with pytest.raises(MeasurementError):
        fit.cell_currents(currents_file(tmp_path, b2=-4))


def test_cell_current_missing_or_garbled(tmp_path):
    good = currents_file(tmp_path).read_text().splitlines()
    with pytest.raises(MeasurementError):
        fit.cell_currents(currents_file(tmp_path, "\n".join(good[:-1]) + "\n"))
    with pytest.raises(MeasurementError):
        fit.cell_currents(currents_file(tmp_path, "\n".join(good).replace("t5 = ", "t5 = x") + "\n"))
    with pytest.raises(MeasurementError):
        fit.cell_currents(tmp_path / "absent.txt")


def test_load_resistance_is_the_mean(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text("load_outp = 4.0015e+02\nload_outn = 3.9995e+02\n")
    assert fit.load_resistance(path) == pytest.approx(400.05, abs=1e-9)


def test_load_resistance_out_of_range_or_missing(tmp_path):
    path = tmp_path / "load.txt"
    path.write_text("load_outp = 4.0015e+05\nload_outn = 4.0015e+05\n")
    with pytest.raises(MeasurementError):
        fit.load_resistance(path)
    path.write_text("load_outp = 4.0015e+02\n")
    with pytest.raises(MeasurementError):
        fit.load_resistance(path)
    path.write_text("load_outp = 4.0015e+02\nload_outp = 4.0015e+02\nload_outn = 4.0e+02\n")
    with pytest.raises(MeasurementError):
        fit.load_resistance(path)


# TIME CONSTANTS

def step_table(tau_on, tau_off, dt=2e-12, delay=0.0):
    """Clock edges at 2, 12 and 22 ns; code 0, full scale, then 0, with the edge's 50% point as start."""
    time = np.arange(0, 32e-9 + dt / 2, dt)
    clock = synthetic.clock(time, 2e-9, 10e-9)
    edges = [2.05e-9 + delay, 12.05e-9 + delay, 22.05e-9 + delay]
    high, low = SUPPLY, SUPPLY - LOAD * 255 * UNIT

    def output(first, second, tau_first, tau_second):
        values = np.full_like(time, first)
        after = time >= edges[1]
        values[after] = second + (first - second) * np.exp(-(time[after] - edges[1]) / tau_first)
        at_down = second + (first - second) * np.exp(-(edges[2] - edges[1]) / tau_first)
        after = time >= edges[2]
        values[after] = first + (at_down - first) * np.exp(-(time[after] - edges[2]) / tau_second)
        return values

    table = {"time": time, "v(clk_pin)": clock,
             "v(outp)": output(high, low, tau_on, tau_off),
             "v(outn)": output(low, high, tau_off, tau_on)}
    return table, {"edges_s": [2e-9, 12e-9, 22e-9]}


def test_time_constants_on_and_off():
    on, off = fit.step_time_constants(*step_table(0.40e-9, 0.55e-9))
    assert on == pytest.approx(0.40e-9, rel=0.005)
    assert off == pytest.approx(0.55e-9, rel=0.005)


def test_time_constants_other_order():
    on, off = fit.step_time_constants(*step_table(0.55e-9, 0.40e-9))
    assert on == pytest.approx(0.55e-9, rel=0.005)
    assert off == pytest.approx(0.40e-9, rel=0.005)


def test_step_that_starts_at_full_scale():
    table, timing = step_table(0.4e-9, 0.5e-9)
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    with pytest.raises(MeasurementError):
        fit.step_time_constants(table, timing)


def test_step_missing_a_column_or_an_edge():
    table, timing = step_table(0.4e-9, 0.5e-9)
    del table["v(outn)"]
    with pytest.raises(MeasurementError):
        fit.step_time_constants(table, timing)
    table, timing = step_table(0.4e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        fit.step_time_constants(table, {"edges_s": [2e-9, 12e-9]})


def test_delay_of_the_step():
    table, timing = step_table(0.40e-9, 0.55e-9, delay=0.3e-9)
    assert fit.step_delay(table, timing, 0.40e-9, 0.55e-9) == pytest.approx(0.3e-9, abs=3e-12)


def test_delay_of_a_step_with_no_dead_time():
    table, timing = step_table(0.55e-9, 0.40e-9)
    assert fit.step_delay(table, timing, 0.55e-9, 0.40e-9) == pytest.approx(0.0, abs=3e-12)


def test_delay_takes_each_output_with_its_own_time_constant():
    # a time constant 0.2 ns too long on the outputs that the cells turn onto moves two of the four 50%
    # points by 0.2 ln 2, and the mean by half of that
    table, timing = step_table(0.40e-9, 0.55e-9, delay=0.3e-9)
    longer_on = fit.step_delay(table, timing, 0.60e-9, 0.55e-9)
    longer_off = fit.step_delay(table, timing, 0.40e-9, 0.75e-9)
    assert longer_on == pytest.approx(0.3e-9 - 0.1e-9 * np.log(2), abs=3e-12)
    assert longer_off == pytest.approx(0.3e-9 - 0.1e-9 * np.log(2), abs=3e-12)


def test_delay_of_a_step_that_starts_at_full_scale():
    table, timing = step_table(0.4e-9, 0.5e-9, delay=0.3e-9)
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    with pytest.raises(MeasurementError):
        fit.step_delay(table, timing, 0.4e-9, 0.5e-9)


# CODE SWEEP

def sweep_lines(outp, outn):
    lines = []
    for code in range(len(outp)):
        lines += [f"const.code = {float(code):.12e}",
                  f"op{code + 1}.v(outp) = {outp[code]:.12e}",
                  f"op{code + 1}.v(outn) = {outn[code]:.12e}"]
    return lines


def ideal_levels():
    codes = np.arange(256)
    return SUPPLY - LOAD * UNIT * codes, SUPPLY - LOAD * UNIT * (255 - codes)


def write_sweep(tmp_path, lines):
    path = tmp_path / "code_sweep.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_read_back(tmp_path):
    outp, outn = ideal_levels()
    read_outp, read_outn = fit.read_sweep(write_sweep(tmp_path, sweep_lines(outp, outn)))
    assert np.allclose(read_outp, outp, rtol=0, atol=1e-12)
    assert np.allclose(read_outn, outn, rtol=0, atol=1e-12)


def test_sweep_missing_a_code(tmp_path):
    lines = sweep_lines(*ideal_levels())
    with pytest.raises(MeasurementError):
        fit.read_sweep(write_sweep(tmp_path, lines[:-3]))


def test_sweep_from_a_stale_operating_point(tmp_path):
    # a failed op leaves the previous plot current, so code 10 would print the levels of code 9
    lines = sweep_lines(*ideal_levels())
    lines[31] = lines[31].replace("op11.", "op10.")
    with pytest.raises(MeasurementError):
        fit.read_sweep(write_sweep(tmp_path, lines))


def test_sweep_out_of_order_or_garbled(tmp_path):
    lines = sweep_lines(*ideal_levels())
    swapped = lines[:]
    swapped[3:6], swapped[6:9] = lines[6:9], lines[3:6]
    with pytest.raises(MeasurementError):
        fit.read_sweep(write_sweep(tmp_path, swapped))
    garbled = lines[:]
    garbled[100] = garbled[100].split("=")[0] + "= nan"
    with pytest.raises(MeasurementError):
        fit.read_sweep(write_sweep(tmp_path, garbled))
    with pytest.raises(MeasurementError):
        fit.read_sweep(tmp_path / "absent.txt")


# MODEL AGAINST TRANSISTORS

def test_model_error_in_lsb():
    outp, outn = ideal_levels()
    model_outp = outp.copy()
    model_outp[100] += 0.3 * LOAD * UNIT
    error, code, output = fit.model_error((model_outp, outn), (outp, outn))
    assert error == pytest.approx(0.3, abs=1e-9)
    assert (code, output) == (100, "outp")


def test_model_error_lsb_from_the_transistor_ends():
    # transistor full scale 2% short: the LSB is 0.98 of the ideal one and the model is off by 5.1 LSB at 255
    outp, outn = ideal_levels()
    short_outp = SUPPLY - 0.98 * (SUPPLY - outp)
    short_outn = SUPPLY - 0.98 * (SUPPLY - outn)
    error, code, output = fit.model_error((outp, outn), (short_outp, short_outn))
    assert error == pytest.approx(0.02 * 255 / 0.98, rel=1e-9)
    assert code in (0, 255)


def test_model_error_worse_on_outn():
    outp, outn = ideal_levels()
    model_outp, model_outn = outp.copy(), outn.copy()
    model_outp[20] -= 0.1 * LOAD * UNIT
    model_outn[200] -= 0.2 * LOAD * UNIT
    error, code, output = fit.model_error((model_outp, model_outn), (outp, outn))
    assert error == pytest.approx(0.2, abs=1e-9)
    assert (code, output) == (200, "outn")


def test_model_error_worse_on_outp():
    outp, outn = ideal_levels()
    model_outp, model_outn = outp.copy(), outn.copy()
    model_outp[20] -= 0.2 * LOAD * UNIT
    model_outn[200] -= 0.1 * LOAD * UNIT
    error, code, output = fit.model_error((model_outp, model_outn), (outp, outn))
    assert error == pytest.approx(0.2, abs=1e-9)
    assert (code, output) == (20, "outp")


def test_model_with_outputs_swapped():
    outp, outn = ideal_levels()
    error, code, output = fit.model_error((outn, outp), (outp, outn))
    assert error == pytest.approx(255.0, abs=1e-6)


def test_transistor_sweep_the_wrong_way_or_short():
    outp, outn = ideal_levels()
    with pytest.raises(MeasurementError):
        fit.model_error((outp, outn), (outn, outp))
    with pytest.raises(MeasurementError):
        fit.model_error((outp[:100], outn[:100]), (outp, outn))
    bad = outp.copy()
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        fit.model_error((bad, outn), (outp, outn))
