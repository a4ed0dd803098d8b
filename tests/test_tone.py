import numpy as np
import pytest

from measure import spectrum, tone
from measure.waveform import MeasurementError

PERIOD = tone.PERIOD_S


def staircase_table(codes, lead, bow=0.0, step=0.1e-9):
    """Outputs of a DAC whose update s moves within 0.2 ns after edge s + 1, with levels bowed by bow."""
    levels = codes * 1e-3
    levels = levels + bow * (levels - 0.1275) ** 3
    edges = PERIOD * np.arange(1, codes.size + 1)
    corners = np.ravel(np.column_stack((edges, edges + 0.2e-9)))
    stop = (codes.size + 1) * PERIOD
    time = np.union1d(np.arange(0.0, stop + step / 2, step), corners)
    held = np.ravel(np.column_stack((np.concatenate(([levels[0]], levels[:-1])), levels)))
    level = np.interp(time, corners, held)
    return {"time": time, "v(outp)": 1.8 - level, "v(outn)": 1.8 - (0.255 - level),
            "v(xdut.xcore.vbn)": 0.6 + 1e-4 * np.sin(time * 1e6), "v(xdut.xcore.vbc)": np.full(time.size, 1.0)}


# KNOWN ANSWERS

def test_period_means_of_a_ramp():
    # v = t, so the mean over [a, a + T] is a + T / 2
    time = np.linspace(0, 100e-9, 1001)
    means = tone.period_means(time, time, 20e-9, 10e-9, 5)
    assert means == pytest.approx(20e-9 + 10e-9 * np.arange(5) + 5e-9, rel=1e-9)


def test_period_means_hold_the_glitch_area():
    # a pulse of 0.5 V for 1 ns in one period adds 0.5e-9 / 10e-9 = 0.05 V to that period's mean alone
    time = np.linspace(0, 40e-9, 4001)
    values = np.where((time >= 12e-9) & (time < 13e-9), 0.5, 0.0)
    means = tone.period_means(time, values, 0.0, 10e-9, 4)
    assert means == pytest.approx([0.0, 0.05, 0.0, 0.0], abs=1e-4)


def test_period_means_of_twice_the_signal():
    time = np.linspace(0, 40e-9, 401)
    values = np.sin(time * 1e8)
    single = tone.period_means(time, values, 0.0, 10e-9, 4)
    assert tone.period_means(time, 2 * values, 0.0, 10e-9, 4) == pytest.approx(2 * single)


def test_harmonic_of_known_level():
    n = np.arange(512)
    signal = np.sin(2 * np.pi * 5 * n / 512) + 0.001 * np.sin(2 * np.pi * 15 * n / 512 + 0.4)
    assert tone.harmonic_dbc(signal, 5, 3) == pytest.approx(-60.0, abs=1e-6)
    assert tone.harmonic_dbc(signal, 5, 2) < -200


def test_harmonic_folds_beyond_nyquist():
    # harmonic 3 of bin 100 in 256 updates lands at 300 - 256 = 44 after folding
    n = np.arange(256)
    signal = np.sin(2 * np.pi * 100 * n / 256) + 0.01 * np.cos(2 * np.pi * 44 * n / 256)
    assert tone.harmonic_dbc(signal, 100, 3) == pytest.approx(-40.0, abs=1e-6)


def test_stimulus_applies_each_code_after_its_edge():
    text = tone.stimulus(np.array([0, 3, 1]), high="1.8")
    lines = text.splitlines()
    assert len(lines) == 8
    assert lines[0] == "vd0 d0 0 pwl(0 0 1.2e-08 0 1.21e-08 1.8)"
    assert lines[1] == "vd1 d1 0 pwl(0 0 1.2e-08 0 1.21e-08 1.8 2.2e-08 1.8 2.21e-08 0)"
    assert lines[7] == "vd7 d7 0 pwl(0 0)"


def test_played_codes_continue_the_tone():
    codes = tone.played_codes(512, 5, 48)
    record = spectrum.tone_codes(512, 5)
    assert codes.size == 560
    assert np.array_equal(codes[48:], record)
    assert np.array_equal(codes[:48], record[-48:])


def test_exact_staircase_matches_itself():
    codes = tone.played_codes(512, 5, 48)
    figures = tone.analyse(staircase_table(codes, 48), 512, 5, 48)
    assert figures["frequency_mhz"] == pytest.approx(0.9765625)
    assert figures["sfdr_settled_dbc"] == pytest.approx(figures["sfdr_staircase_dbc"], abs=1e-6)
    assert figures["h3_settled_dbc"] == pytest.approx(figures["h3_staircase_dbc"], abs=1e-6)
    # each period mean lags by half the 0.2 ns move over the 10 ns period
    record = codes[48:].astype(float)
    previous = codes[47:-1].astype(float)
    means = 2 * (record - 0.01 * (record - previous)) - 255
    assert figures["sfdr_mean_dbc"] == pytest.approx(spectrum.sfdr(means, 5)[0], abs=1e-6)
    assert figures["h2_mean_dbc"] == pytest.approx(tone.harmonic_dbc(means, 5, 2), abs=1e-6)
    assert figures["vbn_excursion_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["vbc_excursion_mv"] == 0.0


def test_a_bowed_transfer_curve_raises_the_third_harmonic():
    codes = tone.played_codes(512, 5, 48)
    figures = tone.analyse(staircase_table(codes, 48, bow=20.0), 512, 5, 48)
    levels = spectrum.tone_codes(512, 5) * 1e-3
    bowed = levels + 20.0 * (levels - 0.1275) ** 3
    assert figures["h3_settled_dbc"] == pytest.approx(tone.harmonic_dbc(bowed, 5, 3), abs=1e-6)
    assert figures["h3_excess_db"] > 0.5
    # the inverted record gives the same harmonics, so outn - outp and outp - outn agree
    assert tone.harmonic_dbc(-bowed, 5, 3) == pytest.approx(figures["h3_settled_dbc"], abs=1e-9)


def test_a_glitch_proportional_to_the_step_shows_in_the_mean_only():
    codes = tone.played_codes(512, 5, 48)
    table = staircase_table(codes, 48)
    steps = np.abs(np.diff(np.concatenate(([codes[0]], codes))))
    time = table["time"]
    index = np.clip(np.floor(time / PERIOD + 1e-9).astype(int) - 1, 0, codes.size - 1)
    # a glitch whose area grows with the square of the step is a distortion of the mean
    pulse = np.where((time % PERIOD) < 1e-9, 2e-4 * steps[index] ** 2, 0.0)
    table["v(outn)"] = table["v(outn)"] + pulse
    figures = tone.analyse(table, 512, 5, 48)
    assert figures["sfdr_settled_dbc"] == pytest.approx(figures["sfdr_staircase_dbc"], abs=1e-6)
    assert figures["sfdr_mean_dbc"] < figures["sfdr_staircase_dbc"] - 1
    assert figures["sfdr_dbc"] == figures["sfdr_mean_dbc"]


# MISSING OR GARBLED INPUT

def test_missing_bias_line_fails():
    codes = tone.played_codes(512, 5, 48)
    table = staircase_table(codes, 48)
    del table["v(xdut.xcore.vbc)"]
    with pytest.raises(MeasurementError):
        tone.analyse(table, 512, 5, 48)


def test_run_that_ends_early_fails():
    codes = tone.played_codes(512, 5, 48)
    table = staircase_table(codes, 48)
    keep = table["time"] < 3e-6
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(MeasurementError):
        tone.analyse(short, 512, 5, 48)


def test_codes_out_of_range_fail():
    with pytest.raises(MeasurementError):
        tone.stimulus(np.array([0, 256]))


def test_cycles_sharing_a_factor_with_the_record_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tone.main(["--updates", "512", "--cycles", "4"]) == 1


@pytest.mark.parametrize("arguments, macro, level", [
    ([], "macro_without_rotation", "0"),
    (["--dem", "low"], "macro_without_sequencer", "0"),
    (["--dem", "high"], "macro_without_sequencer", "{vdd}"),
])
def test_dem_option_sets_the_macro_and_the_pin(tmp_path, monkeypatch, arguments, macro, level):
    decks = []

    def stop_at_deck(name, folder, source, tokens):
        decks.append(dict(tokens))
        raise MeasurementError("stopped before the simulation")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(tone, "run_deck", stop_at_deck)
    assert tone.main(arguments) == 1
    assert decks[0]["$MACRO"] == macro
    assert decks[0]["$DEM_LEVEL"] == level
