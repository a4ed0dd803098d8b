import numpy as np
import pytest

from measure import dwa_cells
from measure.waveform import MeasurementError
from tests.synthetic import VDD, clock

PERIOD = dwa_cells.PERIOD_S


def cells(*numbers):
    """A cell set from the numbers of the cells that are on, 1 to 7."""
    return tuple(cell in numbers for cell in range(1, 8))


def gates(sets, swapped=(), unresolved=()):
    """Switch gates that take set s from 0.5 ns after capture edge s, one table column each for tp and tn."""
    time = np.arange(0, (len(sets) + 1.5) * PERIOD, 20e-12)
    table = {"time": time, "v(clk_cells)": clock(time, PERIOD, PERIOD)}
    for cell in range(7):
        level = np.zeros_like(time)
        for capture, on in enumerate(sets):
            start = (capture + 1) * PERIOD + 0.5e-9
            level[time >= start] = float(on[cell])
        if cell + 1 in swapped:
            level = 1.0 - level
        outp = VDD * level
        outn = VDD * (1.0 - level)
        if cell + 1 in unresolved:
            outn = outp = 0.5 * VDD * np.ones_like(time)
        table[f"v(tp{cell + 1})"] = outp
        table[f"v(tn{cell + 1})"] = outn
    return table


def test_rotation_walks_on_from_the_pointer():
    sets = dwa_cells.rotation([3, 2, 4, 0, 7], [True] * 5)
    assert [tuple(s) for s in sets] == [cells(1, 2, 3), cells(4, 5), cells(6, 7, 1, 2), cells(), cells(*range(1, 8))]


def test_rotation_wraps_and_restarts_when_not_active():
    sets = dwa_cells.rotation([6, 3, 2, 5, 1], [True, True, False, True, True])
    assert [tuple(s) for s in sets] == [cells(1, 2, 3, 4, 5, 6), cells(7, 1, 2), cells(1, 2),
                                        cells(1, 2, 3, 4, 5), cells(6)]


def test_sequence_of_the_bench_uses_every_cell_alike():
    active = dwa_cells.enabled(len(dwa_cells.COUNTS), dwa_cells.ROTATED)
    assert active[0] is False and active[1] is True and active[dwa_cells.ROTATED + 1] is False
    sets = dwa_cells.rotation(dwa_cells.COUNTS, active)
    uses = sets[1:dwa_cells.ROTATED + 1].sum(axis=0)
    assert list(uses) == [4] * 7
    assert [tuple(s) for s in sets[-3:]] == [cells(1, 2, 3, 4, 5), cells(1), cells(1, 2, 3)]


@pytest.mark.parametrize("counts, active", [([8], [True]), ([-1], [True]), ([1, 2], [True])])
def test_rotation_refuses_bad_input(counts, active):
    with pytest.raises(MeasurementError):
        dwa_cells.rotation(counts, active)


def test_stimulus_puts_the_count_on_the_msbs():
    text = dwa_cells.stimulus([0, 5, 2], rotated=1, high="1.8")
    sources = {line.split()[0]: line for line in text.splitlines()}
    # 5 is 101: d5 and d7 rise 2 ns after the first edge, then 2 (010) swaps them for d6
    assert sources["vd5"] == "vd5 d5 0 pwl(0 0 1.2e-08 0 1.21e-08 1.8 2.2e-08 1.8 2.21e-08 0)"
    assert sources["vd6"] == "vd6 d6 0 pwl(0 0 2.2e-08 0 2.21e-08 1.8)"
    assert sources["vd0"] == "vd0 d0 0 pwl(0 0)"
    assert sources["vdem"] == "vdem dem_en 0 pwl(0 1.8 2.2e-08 1.8 2.21e-08 0)"
    assert sources["voff"].startswith("voff off 0 pwl(0 1.8 3e-09 1.8")


def test_switch_states_read_each_period():
    sets = dwa_cells.rotation(dwa_cells.COUNTS, dwa_cells.enabled(len(dwa_cells.COUNTS), dwa_cells.ROTATED))
    states, unresolved = dwa_cells.switch_states(gates(sets), len(sets))
    assert unresolved == 0
    assert np.array_equal(states, sets)


def test_an_unresolved_pair_counts_at_every_capture():
    sets = [cells(1, 2)] * 4
    states, unresolved = dwa_cells.switch_states(gates(sets, unresolved=(3,)), 4)
    assert unresolved == 4


def test_judge_counts_wrong_sets_and_uneven_cells():
    expected = dwa_cells.rotation([3, 4, 5, 2], [True] * 4)
    wrong, uneven, uses = dwa_cells.judge(expected, expected, 0, 4)
    assert (wrong, uneven, list(uses)) == (0, 0, [2] * 7)

    # the pointer a cell short after the first code: every later set is wrong and cells 3 and 7 are off the pace
    short = np.array([cells(1, 2, 3), cells(3, 4, 5, 6), cells(6, 7, 1, 2, 3), cells(3, 4)])
    wrong, uneven, uses = dwa_cells.judge(short, expected, 0, 4)
    assert wrong == 3
    assert list(uses) == [2, 2, 4, 2, 1, 2, 1]
    assert uneven == 3


def test_judge_takes_uses_from_the_rotated_run_only():
    expected = dwa_cells.rotation([1, 7, 3, 1], [False, True, True, True])
    wrong, uneven, uses = dwa_cells.judge(expected, expected, 1, 3)
    assert list(uses) == [2, 2, 2, 1, 1, 1, 1]
    assert uneven == 3


def test_swapped_pair_is_a_wrong_set():
    sets = dwa_cells.rotation([2, 2, 2], [True] * 3)
    states, _ = dwa_cells.switch_states(gates(sets, swapped=(7,)), 3)
    wrong, _, _ = dwa_cells.judge(states, sets, 0, 3)
    assert wrong == 3


def test_garbled_runs_fail():
    sets = [cells(1)] * 3
    table = gates(sets)
    with pytest.raises(MeasurementError):
        dwa_cells.switch_states(table, 5)                   # ends before the last read
    flat = dict(table, **{"v(clk_cells)": np.zeros_like(table["time"])})
    with pytest.raises(MeasurementError):
        dwa_cells.switch_states(flat, 3)                    # no clock
    missing = {name: values for name, values in table.items() if name != "v(tn4)"}
    with pytest.raises(MeasurementError):
        dwa_cells.switch_states(missing, 3)
    with pytest.raises(MeasurementError):
        dwa_cells.judge(np.zeros((3, 6), dtype=bool), np.zeros((3, 7), dtype=bool), 0, 3)
