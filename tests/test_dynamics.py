import numpy as np
import pytest

from measure import dynamics
from measure.waveform import MeasurementError
from synthetic import VDD, clock, stepped_output

UNIT = 3.90625e-6
LOAD = 400.0
DELAY = 0.3e-9
TAU = 0.5e-9
PERIOD = dynamics.PERIOD_S
EDGE = 100e-12
CODES = dynamics.played_codes()
TIME = np.arange(0, (len(CODES) + 1) * PERIOD + 2e-9, 10e-12)
# window k starts at edge k (50% point at k x PERIOD + EDGE / 2) and settles to the code of update k - 1
EDGES = PERIOD * np.arange(len(CODES) + 2) + EDGE / 2


def outputs(extra=None, ripple=0.0):
    """outp and outn of an ideal single-pole DAC, with optional decaying errors per window on outp and a
    clock-rate ripple on both outputs over the held code."""
    codes = np.concatenate(([CODES[0]], CODES, [CODES[-1]]))
    outp = stepped_output(TIME, VDD - LOAD * UNIT * codes, EDGES, DELAY, TAU, extra)
    outn = stepped_output(TIME, VDD - LOAD * UNIT * (255 - codes), EDGES, DELAY, TAU)
    if ripple:
        # ripple over the first held code, and half of it over the second
        first = dynamics.held_run(CODES, dynamics.HELD_CODES[0])
        second = dynamics.held_run(CODES, dynamics.HELD_CODES[1])
        scale = np.where(TIME >= EDGES[second + 1], 0.5, np.where(TIME >= EDGES[first + 1], 1.0, 0.0))
        wave = ripple * np.sin(2 * np.pi * TIME / PERIOD) * scale
        outp, outn = outp + wave, outn - wave
    return {"time": TIME, "v(clk_pin)": clock(TIME, 0.0, PERIOD, EDGE), "v(outp)": outp, "v(outn)": outn}


# KNOWN ANSWERS
# A single pole settles a step of S to a band b at DELAY + TAU ln(S / b) after the edge: 0.5 LSB is a
# band of S / 510 and 0.1% one of S / 1000.

def test_full_scale_step_settling():
    figures = dynamics.analyse(outputs(), CODES)
    assert figures["step_half_lsb_ns"] == pytest.approx((DELAY + TAU * np.log(510)) * 1e9, abs=0.02)
    assert figures["step_0p1pct_ns"] == pytest.approx((DELAY + TAU * np.log(1000)) * 1e9, abs=0.02)
    assert figures["swing_differential_mv"] == pytest.approx(2 * 255 * LOAD * UNIT * 1e3, rel=1e-4)


def test_linear_steps_have_no_glitch():
    figures = dynamics.analyse(outputs(), CODES)
    assert abs(figures["glitch_differential_worst_pvs"]) < 1e-3


def test_glitch_on_one_carry_of_known_area():
    # an error of -A e^(-t / TAU) on outp adds +A TAU to outn - outp: 10 mV x 0.5 ns = 5 pV s
    extra = np.zeros(len(CODES) + 2)
    carry = dynamics.transitions(CODES, 95, 96)[0]
    extra[carry + 1] = -10e-3
    figures = dynamics.analyse(outputs(extra), CODES)
    # the synthetic error starts one 10 ps sample late, which adds A x 5 ps
    assert figures["glitch_up_96_pvs"] == pytest.approx(5.05, rel=1e-3)
    assert figures["glitch_differential_worst_pvs"] == pytest.approx(5.05, rel=1e-3)
    assert abs(figures["glitch_down_96_pvs"]) < 1e-3
    assert figures["glitch_outp_worst_pvs"] == pytest.approx(-5.05, rel=1e-3)


def test_larger_glitch_on_the_way_back_is_the_worst():
    extra = np.zeros(len(CODES) + 2)
    extra[dynamics.transitions(CODES, 31, 32)[0] + 1] = -4e-3
    extra[dynamics.transitions(CODES, 224, 223)[0] + 1] = 8e-3
    figures = dynamics.analyse(outputs(extra), CODES)
    assert figures["glitch_differential_worst_pvs"] == pytest.approx(-4.0, rel=0.01)
    assert figures["glitch_up_32_pvs"] == pytest.approx(2.0, rel=0.01)


def test_clock_feedthrough_amplitude():
    figures = dynamics.analyse(outputs(ripple=0.2e-3), CODES)
    assert figures["feedthrough_128_outp_mv"] == pytest.approx(0.2, rel=1e-3)
    assert figures["feedthrough_128_differential_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["feedthrough_128_differential_ptp_mv"] == pytest.approx(0.8, rel=1e-3)
    assert figures["feedthrough_255_outn_mv"] == pytest.approx(0.1, rel=1e-3)


def test_held_codes_are_found_in_order():
    assert dynamics.held_run(CODES, 128) == len(CODES) - 2 * dynamics.HELD
    assert dynamics.held_run(CODES, 255) == len(CODES) - dynamics.HELD
    with pytest.raises(MeasurementError):
        dynamics.held_run(CODES, 7)


def test_tone_amplitude_on_an_uneven_grid():
    # steps of 1 to 200 ps as the simulator takes them, and a DC level 16000 times the ripple
    steps = np.random.default_rng(3).uniform(1e-12, 200e-12, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    values = 1.6 + 1e-4 * np.cos(2 * np.pi * time / 10e-9 + 0.4) + 5e-5 * np.cos(4 * np.pi * time / 10e-9)
    assert dynamics.tone_amplitude(time, values, 10e-9, 10e-9, 8) == pytest.approx(1e-4, rel=2e-3)


def test_drift_does_not_count_as_ripple():
    # 1 uV/ns of drift would read 2 k / w = 3.2 uV at 100 MHz
    time = np.linspace(0, 100e-9, 20001)
    values = 1.4 + 1e3 * time + 1e-6 * np.cos(2 * np.pi * time / 10e-9)
    assert dynamics.tone_amplitude(time, values, 0.0, 10e-9, 10) == pytest.approx(1e-6, rel=1e-3)
    # 0.1 uV/ns of drift adds 10 uV over the window, but at most 1 uV within a period
    values = 1.4 + 1e2 * time + 1e-6 * np.cos(2 * np.pi * time / 10e-9)
    edges = 10e-9 * np.arange(11)
    assert 2e-6 < dynamics.ripple(time, values, edges) < 3e-6


def test_tone_amplitude_of_twice_the_ripple():
    time = np.linspace(0, 100e-9, 5001)
    values = 0.5 + 2e-4 * np.sin(2 * np.pi * time / 10e-9)
    assert dynamics.tone_amplitude(time, values, 0.0, 10e-9, 10) == pytest.approx(2e-4, rel=1e-4)


# BAD INPUT

def test_codes_without_a_full_scale_step_fail():
    codes = np.full(len(CODES), 128)
    with pytest.raises(MeasurementError):
        dynamics.analyse(outputs(), codes)


def test_feedthrough_window_past_the_run_fails():
    with pytest.raises(MeasurementError):
        dynamics.tone_amplitude(TIME, np.zeros_like(TIME), TIME[-1] - 5e-9, PERIOD, 2)


def test_run_cut_short_fails():
    table = {name: values[TIME < 300e-9] for name, values in outputs().items()}
    with pytest.raises(MeasurementError):
        dynamics.analyse(table, CODES)
