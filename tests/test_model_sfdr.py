import numpy as np
import pytest

from measure import model_sfdr, spectrum


def test_frequencies_of_the_cycle_counts():
    assert model_sfdr.frequency_mhz(83) == pytest.approx(83 / 8192 * 100, rel=1e-12)
    assert model_sfdr.frequency_mhz(4013) == pytest.approx(48.987, abs=1e-3)


def test_every_tone_is_coherent_and_below_nyquist():
    for cycles in model_sfdr.CYCLES:
        assert np.gcd(cycles, model_sfdr.UPDATES) == 1
        assert model_sfdr.frequency_mhz(cycles) < 50


def test_staircase_sfdr_is_the_same_at_every_frequency():
    # an odd cycle count takes the same codes in another order, up to ties in the rounding
    figures = [spectrum.sfdr(spectrum.tone_codes(model_sfdr.UPDATES, cycles), cycles)[0]
               for cycles in model_sfdr.CYCLES]
    assert max(figures) - min(figures) < 1e-3
