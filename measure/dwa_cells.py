import sys

import numpy as np

from measure.decks import ROOT, cpu_seconds, run_deck
from measure.waveform import MeasurementError, clock_edges, column, pair_states, read_table, report, run_folder

PERIOD_S = 10e-9
EDGE_S = 100e-12
SKEW_S = 2e-9  # code change after its rising edge
RELEASE_S = 3e-9  # off falls, before the first falling edge of the clock
READ_BEFORE_S = 1e-9  # switch gates read before the next capture
CELLS = 7

# Cells on at each capture. The first is captured before the enable register has seen dem_en, the next
# seven rotate and use every cell four times, and the last three follow dem_en low.
COUNTS = (2, 5, 3, 7, 3, 0, 4, 6, 5, 1, 3)
ROTATED = 7

# Run to a time that this truncation allowance reaches; only settled gate levels are read.
TRUNCATION = 50


def rotation(counts, active):
    """Cell sets of each capture, walking the cells from the pointer; a pointer that is not active restarts at cell 1."""
    if len(counts) != len(active):
        raise MeasurementError("a count and an enable are needed for every capture")
    pointer, sets = 0, []
    for count, rotating in zip(counts, active):
        if not 0 <= count <= CELLS:
            raise MeasurementError(f"a count of {count} cells")
        if not rotating:
            pointer = 0
            sets.append(tuple(cell < count for cell in range(CELLS)))
            continue
        taken = [False] * CELLS
        for step in range(count):
            taken[(pointer + step) % CELLS] = True
        pointer = (pointer + count) % CELLS
        sets.append(tuple(taken))
    return np.array(sets, dtype=bool)


def stimulus(counts, rotated, period=PERIOD_S, skew=SKEW_S, edge=EDGE_S, high="{vdd}"):
    """Sources of d[7:0], dem_en and off: count s on the MSBs skew after edge s, dem_en low after the rotated captures."""
    lines = []
    for bit in range(8):
        points = [(0.0, 0)]
        for index, count in enumerate(counts):
            level = (count >> (bit - 5)) & 1 if bit >= 5 else 0
            if level != points[-1][1]:
                change = index * period + skew
                points += [(change, points[-1][1]), (change + edge, level)]
        text = " ".join(f"{t:.6g} {high if level else 0}" for t, level in points)
        lines.append(f"vd{bit} d{bit} 0 pwl({text})")
    fall = (rotated + 1) * period + skew
    lines.append(f"vdem dem_en 0 pwl(0 {high} {fall:.6g} {high} {fall + edge:.6g} 0)")
    lines.append(f"voff off 0 pwl(0 {high} {RELEASE_S:.6g} {high} {RELEASE_S + edge:.6g} 0)")
    return "\n".join(lines) + "\n"


def enabled(captures, rotated):
    """Whether the enable register holds dem_en at each capture: from the second capture to the last rotated one."""
    return [1 <= index <= rotated for index in range(captures)]


def switch_states(table, captures, period=PERIOD_S):
    """Each unary pair at the end of each capture's period: on when its outp gate is above its outn gate."""
    time = column(table, "time")
    edges, level = clock_edges(time, column(table, "v(clk_cells)"), period * (np.arange(captures) + 1), period)
    pairs = [(f"v(tp{cell})", f"v(tn{cell})") for cell in range(1, CELLS + 1)]
    return pair_states(table, pairs, edges + period - READ_BEFORE_S, level)


def judge(states, expected, rotated_from, rotated_to):
    """Captures with a wrong cell set, cells whose use in the rotated run differs from the others', and each cell's uses."""
    states, expected = np.asarray(states, dtype=bool), np.asarray(expected, dtype=bool)
    if states.shape != expected.shape or states.ndim != 2 or states.shape[1] != CELLS:
        raise MeasurementError(f"{states.shape} switch states against {expected.shape} expected")
    wrong = int(np.count_nonzero(np.any(states != expected, axis=1)))
    uses = states[rotated_from:rotated_to].sum(axis=0)
    most_common = np.bincount(uses).argmax()
    uneven = int(np.count_nonzero(uses != most_common))
    return wrong, uneven, uses


def measure(folder, counts=COUNTS, rotated=ROTATED):
    (folder / "dwa_cells_stimulus.spice").write_text(stimulus(counts, rotated))
    stop = (len(counts) + 1) * PERIOD_S
    run_deck("dwa_cells", folder, ROOT / "benches" / "dwa" / "dwa_cells.sp",
             (("$STOP_TIME", f"{stop:.6g}"), ("$TRUNCATION", str(TRUNCATION))))
    states, unresolved = switch_states(read_table(folder / "dwa_cells.dat"), len(counts))
    expected = rotation(counts, enabled(len(counts), rotated))
    wrong, uneven, uses = judge(states, expected, 1, rotated + 1)
    figures = {"errors": wrong + uneven + unresolved, "wrong_sets": wrong, "uneven_cells": uneven,
               "unresolved_pairs": unresolved}
    for cell, count in enumerate(uses, start=1):
        figures[f"uses_t{cell}"] = int(count)
    figures["cpu_s"] = cpu_seconds()
    return figures


def main():
    if sum(COUNTS[1:ROTATED + 1]) % CELLS:
        print("dwa_cells: the rotated counts do not sum to a multiple of seven", file=sys.stderr)
        return 1
    try:
        figures = measure(run_folder())
    except MeasurementError as error:
        print(f"dwa_cells: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
