import numpy as np
import pytest

from measure import capture
from measure.waveform import MeasurementError
from tests.synthetic import VDD, clock

PERIOD = capture.PERIOD_S


def table_of(sets, input_changes, late=(), unresolved=()):
    """Driver inputs that move input_changes[k] after capture edge k - 1, pairs that follow 0.5 ns after edge k.

    A pair in late takes each set one capture late, and a pair in unresolved sits at half the supply.
    """
    sets = np.asarray(sets, dtype=bool)
    edges = capture.capture_times(len(sets))
    time = np.arange(0, edges[-1] + 1.2 * PERIOD, 20e-12)
    table = {"time": time, "v(clk_cells)": clock(time, capture.FIRST_CAPTURE_S, PERIOD)}
    for index, ((outp_name, outn_name), input_name) in enumerate(zip(capture.PAIRS, capture.INPUTS)):
        level = np.zeros_like(time)
        driven = np.zeros_like(time)
        for k, on in enumerate(sets[:, index]):
            delay = PERIOD if index in late else 0.0
            level[time >= edges[k] + 0.5e-9 + delay] = float(on)
            if k:
                driven[time >= edges[k - 1] + input_changes[k]] = float(on)
            else:
                driven[:] = float(on)
        table[input_name] = VDD * driven
        outp, outn = VDD * level, VDD * (1.0 - level)
        if index in unresolved:
            outp = outn = 0.5 * VDD * np.ones_like(time)
        table[outp_name], table[outn_name] = outp, outn
    return table


def test_expected_pairs_rotate_the_unary_cells_only():
    pairs = capture.expected_pairs([255, 31, 160, 96], [False, True, True, True])
    assert pairs[0].tolist() == [True] * 12
    assert pairs[1].tolist() == [False] * 7 + [True] * 5
    # 160 is five cells from the cleared pointer and 96 three more, wrapping to cell 1
    assert pairs[2].tolist() == [True] * 5 + [False, False] + [False] * 5
    assert pairs[3].tolist() == [True, False, False, False, False, True, True] + [False] * 5


def test_test_stimulus_launches_each_code_before_its_capture():
    text = capture.test_stimulus([0, 254, 255, 31], high="1.8")
    sources = {line.split()[0]: line for line in text.splitlines()}
    # bit 0 is 0 in 254 and 1 in 255 and 31: it changes 1 ns after the capture edge of 254 at 30 ns
    assert sources["vnext0"] == "vnext0 next0 0 pwl(0 0 3.1e-08 0 3.11e-08 1.8)"
    assert sources["vnext7"] == "vnext7 next7 0 pwl(0 0 2.1e-08 0 2.11e-08 1.8 4.1e-08 1.8 4.11e-08 0)"
    assert sources["vreset"] == "vreset rst_n 0 pwl(0 0 2.2e-08 0 2.21e-08 1.8)"
    assert sources["vtest"] == "vtest test_en 0 1.8"
    assert sources["vd3"] == "vd3 d3 0 0"


def test_test_stimulus_needs_the_reset_code_first():
    with pytest.raises(MeasurementError):
        capture.test_stimulus([254, 255])


def test_functional_stimulus_puts_codes_skew_after_the_edge():
    text = capture.functional_stimulus([0, 0, 255, 0, 7], rotated=3, skew=5e-9, high="1.8")
    sources = {line.split()[0]: line for line in text.splitlines()}
    # 255 goes on 5 ns after the edge of capture 1 (30 ns), 0 after that of capture 2
    assert sources["vd7"] == "vd7 d7 0 pwl(0 0 3.5e-08 0 3.51e-08 1.8 4.5e-08 1.8 4.51e-08 0)"
    assert sources["vd0"] == ("vd0 d0 0 pwl(0 0 3.5e-08 0 3.51e-08 1.8 4.5e-08 1.8 4.51e-08 0 "
                              "5.5e-08 0 5.51e-08 1.8)")
    assert sources["vdem"] == "vdem dem_en 0 pwl(0 0 3.2e-08 0 3.21e-08 1.8 5.2e-08 1.8 5.21e-08 0)"
    assert sources["vtest"] == "vtest test_en 0 0"


@pytest.mark.parametrize("skew, rotated", [(0.0, 3), (10e-9, 3), (2e-9, 1), (2e-9, 4)])
def test_functional_stimulus_refuses_bad_timing(skew, rotated):
    with pytest.raises(MeasurementError):
        capture.functional_stimulus([0, 0, 255, 0, 7], rotated=rotated, skew=skew)


def test_functional_rotation_runs_from_capture_two():
    assert capture.functional_active(6, 4) == [False, False, True, True, True, False]


def test_judge_passes_captures_in_time():
    codes = capture.TEST_CODES
    sets = capture.expected_pairs(codes, [False] * len(codes))
    changes = [0.0] + [7e-9] * (len(codes) - 1)
    figures = capture.judge(table_of(sets, changes), codes, [False] * len(codes), 0)
    assert figures["errors"] == 0
    assert figures["input_margin_ns"] == pytest.approx(3.0, abs=0.06)


def test_a_pair_one_capture_late_is_a_wrong_capture_at_every_change():
    codes = (0, 224, 0, 0, 255, 31)
    sets = capture.expected_pairs(codes, [False] * len(codes))
    changes = [0.0] + [7e-9] * (len(codes) - 1)
    figures = capture.judge(table_of(sets, changes, late=(0,)), codes, [False] * len(codes), 0)
    # t1 changes at 224, at 0 and at 255 and again at 31
    assert figures["wrong_captures"] == 4
    assert figures["errors"] == 4


def test_unresolved_pairs_count_at_every_capture():
    codes = (0, 255, 0)
    sets = capture.expected_pairs(codes, [False] * 3)
    figures = capture.judge(table_of(sets, [0.0, 7e-9, 7e-9], unresolved=(8,)), codes, [False] * 3, 0)
    assert figures["unresolved_pairs"] == 3


def test_captures_before_the_first_judged_one_do_not_count():
    codes = (0, 255, 0)
    sets = capture.expected_pairs(codes, [False] * 3)
    wrong_first = np.array(sets)
    wrong_first[0] = ~wrong_first[0]
    table = table_of(wrong_first, [0.0, 7e-9, 7e-9])
    assert capture.judge(table, codes, [False] * 3, 1)["errors"] == 0
    assert capture.judge(table, codes, [False] * 3, 0)["errors"] == 1


@pytest.mark.parametrize("changes, margin, hold", [([0.0, 6e-9, 8.5e-9, 7e-9], 1.5, 6.0),
                                                   ([0.0, 8.5e-9, 6e-9, 7e-9], 1.5, 6.0),
                                                   ([0.0, 9.2e-9, 1.2e-9, 8e-9], 0.8, 1.2),
                                                   ([0.0, 1.2e-9, 9.2e-9, 8e-9], 0.8, 1.2)])
def test_input_setup_and_hold_are_the_least_over_captures(changes, margin, hold):
    codes = (0, 255, 0, 255)
    sets = capture.expected_pairs(codes, [False] * 4)
    figures = capture.judge(table_of(sets, changes), codes, [False] * 4, 0)
    assert figures["input_margin_ns"] == pytest.approx(margin, abs=0.06)
    assert figures["input_hold_ns"] == pytest.approx(hold, abs=0.06)


def test_garbled_runs_fail():
    codes = (0, 255, 0)
    sets = capture.expected_pairs(codes, [False] * 3)
    table = table_of(sets, [0.0, 7e-9, 7e-9])
    with pytest.raises(MeasurementError):
        capture.judge(table, codes + (255,), [False] * 4, 0)          # ends before the last read
    flat = dict(table, **{"v(clk_cells)": np.zeros_like(table["time"])})
    with pytest.raises(MeasurementError):
        capture.judge(flat, codes, [False] * 3, 0)                    # no clock
    missing = {name: values for name, values in table.items() if name != "v(bn4)"}
    with pytest.raises(MeasurementError):
        capture.judge(missing, codes, [False] * 3, 0)                 # a pair not saved
    still = dict(table, **{name: np.zeros_like(table["time"]) for name in capture.INPUTS})
    with pytest.raises(MeasurementError):
        capture.judge(still, codes, [False] * 3, 0)                   # no input ever moves


def test_clock_sources_of_the_two_modes():
    test = {line.split()[0]: line for line in capture.test_stimulus([0, 255], high="1.8").splitlines()}
    functional = {line.split()[0]: line for line in
                  capture.functional_stimulus([0, 0, 255, 0], rotated=2, skew=2e-9, high="1.8").splitlines()}
    # high between the 50% points: the edge plus the pulse width
    assert test["vclk"] == "vclk clk 0 pulse(0 1.8 1e-08 1e-10 1e-10 5.09e-09 1e-08)"
    assert functional["vclk"] == "vclk clk 0 pulse(0 1.8 1e-08 1e-10 1e-10 4.9e-09 1e-08)"
    with pytest.raises(MeasurementError):
        capture.clock_source(10e-9, "1.8")

