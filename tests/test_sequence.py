import numpy as np
import pytest

from measure import sequence
from measure.waveform import MeasurementError
from tests.synthetic import VDD
from tests.test_wake import RELEASE, TIMING, bench

SHORT_RELEASE, SHORT_RETURN = 0.25e-6, 0.3e-6
RECONNECT, READY_DELAY = 50e-9, 0.1e-6


def level(time, rises, falls):
    """A logic level that rises at each time in rises and falls at each time in falls."""
    state = np.zeros_like(time)
    for t, high in sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls]):
        state[time >= t] = high
    return VDD * state


def sequence_bench(glitch=False):
    table = bench(4.0, 4.0)
    time = table["time"]
    asleep = ((time < SHORT_RELEASE) | (time >= SHORT_RETURN)) & (time < RELEASE)
    table["v(pd_pin)"] = np.where(asleep, VDD, 0.0)
    reconnect = SHORT_RELEASE + RECONNECT
    again = reconnect + READY_DELAY
    ready_rises = [0.05e-6, again] + ([again + 5e-9] if glitch else [])
    ready_falls = [SHORT_RELEASE + 2e-9, RELEASE + 2e-9] + ([again + 3e-9] if glitch else [])
    table["v(xdut.xcore.ready)"] = level(time, ready_rises, ready_falls)
    table["v(xdut.xcore.xpd.iso)"] = level(time, [0.06e-6, again + 10e-9], [reconnect, RELEASE + RECONNECT])
    return table


TIMING_SEQUENCE = dict(TIMING, short_release_s=SHORT_RELEASE)


def test_one_edge_per_event_and_the_delays():
    figures = sequence.measure(sequence_bench(), TIMING_SEQUENCE)
    for name in ("ready", "iso"):
        assert (figures[f"{name}_rises_supply"], figures[f"{name}_falls_supply"]) == (1, 0)
        assert (figures[f"{name}_rises_short_wake"], figures[f"{name}_falls_short_wake"]) == (1, 1)
        assert (figures[f"{name}_rises_wake"], figures[f"{name}_falls_wake"]) == (0, 1)
    assert figures["ready_first_us"] == pytest.approx(0.05, abs=2e-3)
    assert figures["reconnect_short_wake_ns"] == pytest.approx(RECONNECT * 1e9, abs=1.0)
    assert figures["reconnect_wake_ns"] == pytest.approx(RECONNECT * 1e9, abs=1.0)
    assert figures["ready_delay_us"] == pytest.approx(READY_DELAY * 1e6, abs=2e-3)
    assert "wake_ns" in figures


def test_chatter_is_counted():
    figures = sequence.measure(sequence_bench(glitch=True), TIMING_SEQUENCE)
    assert figures["ready_rises_short_wake"] == 2
    assert figures["ready_falls_short_wake"] == 2


def test_missing_short_release_fails():
    with pytest.raises(MeasurementError):
        sequence.measure(sequence_bench(), TIMING)
