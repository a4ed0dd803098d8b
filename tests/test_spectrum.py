import numpy as np
import pytest

from measure import spectrum
from measure.waveform import MeasurementError

UPDATES = spectrum.UPDATES
CYCLES = spectrum.CYCLES


def tone(*spurs, carrier=1.0, offset=0.0):
    """A coherent carrier at bin CYCLES plus (bin, amplitude) spurs."""
    n = np.arange(UPDATES)
    signal = offset + carrier * np.sin(2 * np.pi * CYCLES * n / UPDATES)
    for index, amplitude in spurs:
        signal = signal + amplitude * np.sin(2 * np.pi * index * n / UPDATES + 0.3)
    return signal


# KNOWN ANSWERS

def test_tone_codes():
    codes = spectrum.tone_codes()
    assert codes.size == 8192
    assert codes.min() == 0 and codes.max() == 255
    assert codes[0] == 128  # 127.5 rounds to the even 128
    assert codes[np.argmax(np.sin(2 * np.pi * 83 * np.arange(8192) / 8192))] == 255


def test_ideal_quantiser_on_this_tone():
    # An exact 8-bit staircase carries only quantisation error, whose largest spur on this record is
    # at bin 449, 68.2 dB below the carrier. The same test is what the spectrum bench plays.
    dbc, spur = spectrum.sfdr(2 * spectrum.tone_codes() - 255.0)
    assert dbc == pytest.approx(68.2, abs=0.05)
    assert spur == 449


def test_third_harmonic():
    dbc, spur = spectrum.sfdr(tone((3 * CYCLES, 0.01)))
    assert dbc == pytest.approx(40.0, abs=1e-6)
    assert spur == 3 * CYCLES


def test_spur_of_twice_the_amplitude():
    # 20 log 2 lower, which a power taken as amplitude would halve
    dbc, spur = spectrum.sfdr(tone((3 * CYCLES, 0.02)))
    assert dbc == pytest.approx(40.0 - 20 * np.log10(2), abs=1e-6)


def test_carrier_below_a_spur_gives_a_negative_figure():
    dbc, spur = spectrum.sfdr(tone((500, 2.0)))
    assert dbc == pytest.approx(-20 * np.log10(2), abs=1e-6)
    assert spur == 500


def test_sign_and_offset_do_not_matter():
    # the inverted output and a common level give the same figure, so outn - outp and outp - outn agree
    dbc, _ = spectrum.sfdr(-tone((2 * CYCLES, 0.001), offset=1.6))
    assert dbc == pytest.approx(60.0, abs=1e-6)


def test_aliased_harmonic_beyond_nyquist():
    # harmonic 50 of bin 83 lands at 8192 - 4150 = 4042 after folding
    n = np.arange(UPDATES)
    signal = tone() + 0.003 * np.sin(2 * np.pi * 50 * CYCLES * n / UPDATES)
    dbc, spur = spectrum.sfdr(signal)
    assert dbc == pytest.approx(-20 * np.log10(0.003), abs=1e-6)
    assert spur == UPDATES - 50 * CYCLES


# LARGEST SPUR IN BOTH ORDERS

def test_larger_spur_at_the_lower_bin():
    dbc, spur = spectrum.sfdr(tone((2 * CYCLES, 10 ** (-45 / 20)), (5 * CYCLES, 10 ** (-50 / 20))))
    assert dbc == pytest.approx(45.0, abs=1e-6)
    assert spur == 2 * CYCLES


def test_larger_spur_at_the_higher_bin():
    dbc, spur = spectrum.sfdr(tone((2 * CYCLES, 10 ** (-50 / 20)), (5 * CYCLES, 10 ** (-45 / 20))))
    assert dbc == pytest.approx(45.0, abs=1e-6)
    assert spur == 5 * CYCLES


# BAD INPUT

def test_not_finite():
    signal = tone((3 * CYCLES, 0.01))
    signal[100] = np.nan
    with pytest.raises(MeasurementError):
        spectrum.sfdr(signal)


def test_odd_or_short_record():
    with pytest.raises(MeasurementError):
        spectrum.sfdr(tone()[:-1])
    with pytest.raises(MeasurementError):
        spectrum.sfdr([1.0, -1.0])


def test_carrier_outside_the_record():
    with pytest.raises(MeasurementError):
        spectrum.sfdr(tone(), cycles=UPDATES // 2)
    with pytest.raises(MeasurementError):
        spectrum.sfdr(tone(), cycles=0)


def test_no_carrier():
    n = np.arange(UPDATES)
    with pytest.raises(MeasurementError):
        spectrum.sfdr(np.sin(2 * np.pi * 100 * n / UPDATES))


def test_pure_carrier_has_no_spur():
    # a spectrum that is exactly clean has no spur to compare against, and the figure would be infinite
    with pytest.raises(MeasurementError):
        spectrum.sfdr(np.zeros(UPDATES))


def test_spectrum_file(tmp_path):
    path = tmp_path / "spectrum.txt"
    spectrum.write_spectrum(path, tone((3 * CYCLES, 0.01)))
    levels = np.loadtxt(path)
    assert levels.shape == (UPDATES // 2 + 1, 2)
    assert levels[CYCLES, 1] == pytest.approx(0.0, abs=1e-9)
    assert levels[3 * CYCLES, 1] == pytest.approx(-40.0, abs=1e-6)
