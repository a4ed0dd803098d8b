import numpy as np
import pytest

from measure import testmode_ramp
from measure.waveform import MeasurementError
from tests.synthetic import VDD, clock

PERIOD = 10e-9
TIMING = {"first_edge_s": 10e-9, "period_s": PERIOD, "captures": 288.0}


def logic(time, starts, bits):
    """A rail-to-rail signal taking bits[k] from starts[k] on, with 100 ps edges."""
    values = np.full_like(time, VDD * bits[0])
    for start, previous, bit in zip(starts[1:], bits[:-1], bits[1:]):
        if bit != previous:
            ramp = np.clip((time - start) / 100e-12, 0, 1)
            values = values + VDD * (bit - previous) * ramp
    return values


def bench(delay=1e-9, codes=None, done_at=None):
    """Decoder outputs change delay after each falling edge."""
    time = np.arange(0, 2895e-9, 20e-12)
    if codes is None:
        codes = testmode_ramp.expected_codes(288)
    bits = np.array([testmode_ramp.decoder_bits(code) for code in codes])
    decoder_starts = np.array([0.0] + [5e-9 + PERIOD * k + delay for k in range(1, 288)])
    done = np.zeros_like(time) if done_at is None else VDD * (time > done_at)
    table = {"time": time, "v(clk_cells)": clock(time, 10e-9, PERIOD), "v(done)": done}
    for column, name in enumerate(testmode_ramp.DECODER):
        table[name] = logic(time, decoder_starts, bits[:, column])
    return table


def test_sequence_of_the_ramp_and_first_dwell():
    codes = testmode_ramp.expected_codes(288)
    assert list(codes[:3]) == [0, 1, 2] and codes[255] == 255
    assert list(codes[256:272]) == [31] * 16 and list(codes[272:288]) == [32] * 16
    assert testmode_ramp.decoder_bits(160) == [1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert testmode_ramp.decoder_bits(31) == [0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1]


def test_clean_run():
    figures = testmode_ramp.measure(bench(), TIMING)
    assert figures["errors"] == 0
    assert figures["setup_margin_ns"] == pytest.approx(4.0, abs=0.05)


def test_margin_follows_the_delay():
    assert testmode_ramp.measure(bench(delay=2e-9), TIMING)["setup_margin_ns"] == pytest.approx(3.0, abs=0.05)


def test_one_missed_code_is_counted_once():
    codes = testmode_ramp.expected_codes(288).copy()
    codes[100] = 99
    assert testmode_ramp.measure(bench(codes=codes), TIMING)["errors"] == 1


def test_a_dwell_one_clock_short_is_caught():
    codes = testmode_ramp.expected_codes(288).copy()
    codes[271] = 32
    assert testmode_ramp.measure(bench(codes=codes), TIMING)["errors"] == 1


def test_late_decoder_misses_every_changing_code():
    # 5.7 ns after the falling edge is 0.7 ns after the capture edge, so the old code is read
    assert testmode_ramp.measure(bench(delay=5.7e-9), TIMING)["errors"] >= 255


def test_early_done_fails_each_code_after_it():
    # done rises 1 ns after edge 277 (at 2780 ns), so the last ten captures see it high
    assert testmode_ramp.measure(bench(done_at=2781e-9), TIMING)["errors"] == 10


def test_missing_output_fails():
    table = bench()
    del table["v(t4)"]
    with pytest.raises(MeasurementError):
        testmode_ramp.measure(table, TIMING)


def test_clock_that_never_rises_fails():
    table = bench()
    table["v(clk_cells)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        testmode_ramp.measure(table, TIMING)


def test_more_captures_than_the_sequence_fails():
    with pytest.raises(MeasurementError):
        testmode_ramp.expected_codes(481)
