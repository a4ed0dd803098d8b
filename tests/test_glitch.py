import numpy as np
import pytest

from measure.glitch import glitch_impulse, worst
from measure.waveform import MeasurementError

STEP = 1.5625e-3
REFERENCE_EDGE, EDGE, WINDOW = 5e-9, 15e-9, 10e-9
TIME = np.arange(0, 30e-9, 1e-12)


def ramp(start, width):
    """0 before start, 1 after start + width, linear between."""
    return np.clip((TIME - start) / width, 0.0, 1.0)


def triangle(start, base, peak):
    """A triangle of area peak x base / 2."""
    middle = start + base / 2
    return peak * np.clip(1.0 - np.abs(TIME - middle) / (base / 2), 0.0, None)


def output(step=STEP, peak=0.0, reference=1.0):
    """A large reference step, then a small step at EDGE with a triangle glitch on it."""
    values = 0.4 + reference * ramp(REFERENCE_EDGE + 0.3e-9, 0.5e-9)
    values += step * ramp(EDGE + 0.3e-9, 0.5e-9) + triangle(EDGE + 0.2e-9, 1e-9, peak)
    return values


def area(values):
    return glitch_impulse(TIME, values, EDGE, WINDOW, REFERENCE_EDGE)


# KNOWN ANSWERS

def test_clean_step_has_no_glitch():
    assert area(output()) == pytest.approx(0.0, abs=1e-16)


def test_triangle_of_known_area():
    # 10 mV over a 1 ns base is 5 pV s
    assert area(output(peak=10e-3)) == pytest.approx(5e-12, rel=1e-4)


def test_twice_the_triangle_is_twice_the_area():
    assert area(output(peak=20e-3)) == pytest.approx(10e-12, rel=1e-4)


def test_step_size_does_not_count():
    assert area(output(step=2 * STEP, peak=10e-3)) == pytest.approx(5e-12, rel=1e-4)
    assert area(output(step=-STEP, peak=10e-3)) == pytest.approx(5e-12, rel=1e-4)


def test_falling_reference_step():
    assert area(output(peak=10e-3, reference=-1.0)) == pytest.approx(5e-12, rel=1e-4)


def test_negative_triangle_gives_negative_area():
    assert area(output(peak=-10e-3)) == pytest.approx(-5e-12, rel=1e-4)


def test_doublet_nets_to_zero():
    values = output() + triangle(EDGE + 0.2e-9, 1e-9, 10e-3) + triangle(EDGE + 1.2e-9, 1e-9, -10e-3)
    assert area(values) == pytest.approx(0.0, abs=1e-16)


# LARGEST MAGNITUDE IN BOTH ORDERS

def test_worst_keeps_the_sign_in_either_order():
    assert worst([1e-12, -3e-12, 2e-12]) == -3e-12
    assert worst([2e-12, -3e-12, 1e-12][::-1]) == -3e-12
    assert worst([-1e-12, 3e-12]) == 3e-12
    assert worst([3e-12, -1e-12]) == 3e-12


# BAD INPUT

def test_no_transitions_fails():
    with pytest.raises(MeasurementError):
        worst([])


def test_reference_without_a_step_fails():
    with pytest.raises(MeasurementError):
        area(output(peak=10e-3, reference=0.0))


def test_window_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        glitch_impulse(TIME, output(), 25e-9, WINDOW, REFERENCE_EDGE)


def test_garbled_output_fails():
    values = output(peak=10e-3)
    values[15500] = np.nan
    with pytest.raises(MeasurementError):
        area(values)


def test_vectors_of_unequal_length_fail():
    with pytest.raises(MeasurementError):
        glitch_impulse(TIME[:-1], output(), EDGE, WINDOW, REFERENCE_EDGE)
