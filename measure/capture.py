import argparse
import sys

import numpy as np

from measure.decks import ROOT, cpu_seconds, run_deck
from measure.dwa_cells import rotation
from measure.waveform import (MeasurementError, clock_edges, column, level_crossings, pair_states, read_table,
                              report, run_folder)

PERIOD_S = 10e-9
EDGE_S = 100e-12
FIRST_CAPTURE_S = 20e-9  # the cell clock gate opens after the falling edge at 15 ns
READ_BEFORE_S = 1e-9  # switch gates read before the next capture
RESET_AFTER_EDGE_S = 2e-9  # rst_n released after the rising edge at 20 ns
NEXT_AFTER_EDGE_S = 1e-9  # register inputs change after each rising edge, ahead of the falling one
CELLS = 7
BITS = 5

# Test mode takes the longest high phase of the tester clock at 100 MHz that the datasheet allows, which leaves
# the least of the period between the sequencer's falling-edge launch and the capture.
TEST_HIGH_S = 5.19e-9
FUNCTIONAL_HIGH_S = 5e-9

# Test mode: the sequencer's registers are in reset at the first capture, then take these codes at successive
# falling edges. Every step in which unary cells turn off is there: the start of the first dwell (255 to 31),
# the dwell itself (32 to 31) and the end of the sequence (224 to 0), beside steps that only turn cells on.
TEST_CODES = (0, 254, 255, 31, 31, 32, 31, 255, 31, 31, 224, 0, 0)

# Functional mode: codes on the pins. dem_en is low at first, so vinca_dwa takes it low and clears its pointer
# whatever state the operating point left, and it is high from the third capture up to ROTATED. The first
# capture, which the operating point's registers steer, is not judged. All seven cells fall to none with the
# pointer at 0, 1, 3, 6 and 4 in turn, and three times in the fixed order, with the binary cells held, rising
# and falling.
FUNCTIONAL_CODES = (0, 0, 255, 0, 32, 255, 0, 64, 224, 31, 96, 255, 31, 160, 255, 0,
                    0, 255, 31, 224, 31, 255, 0, 0)
ROTATED = 15
DEM_AFTER_EDGE_S = 2e-9  # dem_en changes in the high phase, away from the falling edge that takes it

# The row reads settled gate levels, so the run takes the truncation allowance of dwa_cells. The input timing
# figures, which no row holds, carry the step error of that allowance.
TRUNCATION = 50

INPUTS = [f"v(u{cell})" for cell in range(1, CELLS + 1)] + [f"v(b{bit})" for bit in range(BITS)]
PAIRS = ([(f"v(tp{cell})", f"v(tn{cell})") for cell in range(1, CELLS + 1)]
         + [(f"v(bp{bit})", f"v(bn{bit})") for bit in range(BITS)])


def pwl(name, node, points, high):
    """A PWL source from (time, level) steps, each edge EDGE_S long."""
    values = [(0.0, points[0][1])]
    for moment, level in points[1:]:
        if level != values[-1][1]:
            values += [(moment, values[-1][1]), (moment + EDGE_S, level)]
    text = " ".join(f"{t:.6g} {high if level else 0}" for t, level in values)
    return f"{name} {node} 0 pwl({text})"


def clock_source(high_time, high):
    """clk rising every PERIOD_S from PERIOD_S, high for high_time between the 50% points."""
    if not EDGE_S < high_time < PERIOD_S - EDGE_S:
        raise MeasurementError(f"a clock high for {high_time:.3g} s of {PERIOD_S:.3g} s")
    return (f"vclk clk 0 pulse(0 {high} {PERIOD_S:.6g} {EDGE_S:.6g} {EDGE_S:.6g} {high_time - EDGE_S:.6g} "
            f"{PERIOD_S:.6g})")


def capture_times(count):
    return FIRST_CAPTURE_S + PERIOD_S * np.arange(count)


def test_stimulus(codes, high="{vdd}"):
    """Register inputs that the falling edge before capture k launches, with test_en high and rst_n released."""
    if codes[0] != 0:
        raise MeasurementError("the registers are in reset at the first capture, so the first code must be 0")
    edges = capture_times(len(codes))
    lines = [clock_source(TEST_HIGH_S, high)]
    for bit in range(8):
        points = [(0.0, 0)]
        for index, code in enumerate(codes[1:], start=1):
            points.append((edges[index - 1] + NEXT_AFTER_EDGE_S, (code >> bit) & 1))
        lines.append(pwl(f"vnext{bit}", f"next{bit}", points, high))
    for bit in range(8):
        lines.append(f"vd{bit} d{bit} 0 0")
    lines.append(f"vtest test_en 0 {high}")
    lines.append("vdem dem_en 0 0")
    release = edges[0] + RESET_AFTER_EDGE_S
    lines.append(pwl("vreset", "rst_n", [(0.0, 0), (release, 1)], high))
    return "\n".join(lines) + "\n"


def functional_stimulus(codes, rotated, skew, high="{vdd}"):
    """Code k on the pins skew after the rising edge of clk before capture k, dem_en high from capture 2 to rotated."""
    if not 0 < skew < PERIOD_S:
        raise MeasurementError(f"a code change {skew:.3g} s after the edge")
    if not 2 <= rotated < len(codes) - 1:
        raise MeasurementError(f"a rotated run that ends at capture {rotated} of {len(codes)}")
    edges = capture_times(len(codes))
    lines = [clock_source(FUNCTIONAL_HIGH_S, high)]
    for bit in range(8):
        points = [(0.0, (codes[0] >> bit) & 1)]
        for index, code in enumerate(codes[1:], start=1):
            points.append((edges[index - 1] + skew, (code >> bit) & 1))
        lines.append(pwl(f"vd{bit}", f"d{bit}", points, high))
    for bit in range(8):
        lines.append(f"vnext{bit} next{bit} 0 0")
    lines.append("vtest test_en 0 0")
    lines.append(pwl("vdem", "dem_en", [(0.0, 0), (edges[1] + DEM_AFTER_EDGE_S, 1),
                                         (edges[rotated] + DEM_AFTER_EDGE_S, 0)], high))
    lines.append("vreset rst_n 0 0")
    return "\n".join(lines) + "\n"


def expected_pairs(codes, active):
    """Unary cells of the reference rotation, or of the thermometer where it is not active, then the binary bits."""
    unary = rotation([code >> 5 for code in codes], active)
    binary = np.array([[(code >> bit) & 1 for bit in range(BITS)] for code in codes], dtype=bool)
    return np.concatenate([unary, binary], axis=1)


def functional_active(count, rotated):
    """vinca_dwa takes dem_en high on the falling edge after capture 1, and low on the one after capture rotated."""
    return [2 <= index <= rotated for index in range(count)]


def input_timing(table, edges, level):
    """Least time from the last driver input crossing to the capture edge after it (setup), and from a capture
    edge to the first crossing after it (hold), over all captures."""
    time = column(table, "time")
    setup, hold = [], []
    for previous, edge in zip(edges[:-1], edges[1:]):
        moments = sorted(moment for name in INPUTS
                         for moment in level_crossings(time, column(table, name), level, previous, edge))
        if moments:
            setup.append(edge - moments[-1])
            hold.append(moments[0] - previous)
    if not setup:
        raise MeasurementError("no driver input changes between capture edges")
    return min(setup), min(hold)


def judge(table, codes, active, first_judged):
    """Wrong captures and unresolved pairs from capture first_judged on, and the least input setup and hold."""
    time = column(table, "time")
    edges, level = clock_edges(time, column(table, "v(clk_cells)"), capture_times(len(codes)), PERIOD_S)
    states, unresolved = pair_states(table, PAIRS, edges[first_judged:] + PERIOD_S - READ_BEFORE_S, level)
    expected = expected_pairs(codes, active)[first_judged:]
    wrong = int(np.count_nonzero(np.any(states != expected, axis=1)))
    setup, hold = input_timing(table, edges, level)
    return {"errors": wrong + unresolved, "wrong_captures": wrong, "unresolved_pairs": unresolved,
            "input_margin_ns": setup * 1e9, "input_hold_ns": hold * 1e9}


def measure(folder, mode, skew):
    if mode == "test":
        codes, active, first_judged = TEST_CODES, [False] * len(TEST_CODES), 0
        stimulus = test_stimulus(codes)
    else:
        codes, active, first_judged = FUNCTIONAL_CODES, functional_active(len(FUNCTIONAL_CODES), ROTATED), 1
        stimulus = functional_stimulus(codes, ROTATED, skew)
    (folder / "capture_stimulus.spice").write_text(stimulus)
    stop = capture_times(len(codes))[-1] + PERIOD_S + 2e-9
    run_deck("capture", folder, ROOT / "benches" / "capture.sp",
             (("$STOP_TIME", f"{stop:.6g}"), ("$TRUNCATION", str(TRUNCATION))))
    figures = judge(read_table(folder / "capture.dat"), codes, active, first_judged)
    figures["cpu_s"] = cpu_seconds()
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.capture")
    parser.add_argument("mode", choices=("test", "functional"))
    parser.add_argument("--skew", type=float, default=2.0, help="code change after the rising edge of clk, ns")
    options = parser.parse_args(arguments)
    try:
        figures = measure(run_folder(), options.mode, options.skew * 1e-9)
    except MeasurementError as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
