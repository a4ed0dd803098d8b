import numpy as np
import pytest

from measure import settle
from measure.waveform import MeasurementError
from tests.synthetic import LSB, VDD, clock, stepped_output

LEAD, PERIOD, DELAY, TAU = 40e-9, 10e-9, 0.3e-9, 0.6e-9
CODES = [255, 0] * 4 + [127, 128] * 6
TIMING = {"lead_s": LEAD, "period_s": PERIOD, "full_scale_code": 6.0, "zero_code": 7.0,
          "supply_codes": [0.0, 7.0], "carry_codes": [9.0, 19.0]}


def bench(glitch_outp, glitch_outn, dip=0.0):
    """Codes as the settle deck applies them; code n settles after edge n + 1, with an extra error at the carries."""
    time = np.arange(0, 255e-9, 5e-12)
    edges = LEAD + PERIOD * np.arange(len(CODES) + 1) + 50e-12
    codes = np.array([0] + CODES)
    carries = [(k >= 10) * 1.0 for k in range(len(codes))]
    outp = stepped_output(time, VDD - LSB * codes, edges, DELAY, TAU,
                          [glitch_outp * LSB * c for c in carries])
    outn = stepped_output(time, VDD - LSB * (255 - codes), edges, DELAY, TAU,
                          [glitch_outn * LSB * c for c in carries])
    common = np.full_like(time, 0.9)
    for edge in edges[10::2]:
        common -= dip * np.exp(-((time - edge - 0.4e-9) / 0.1e-9) ** 2)
    size = time.size
    return {"time": time, "v(clk_pin)": clock(time, LEAD, PERIOD), "v(outp)": outp, "v(outn)": outn,
            "v(xdut.xcore.xarray.common_t4)": common, "i(vdda)": np.full(size, -1.2e-3),
            "i(vload)": np.full(size, -1.0e-3), "i(vddd)": np.full(size, -0.3e-3),
            "i(viref)": np.full(size, 31.25e-6)}


def expected_ns(error_lsb):
    # the error error_lsb x LSB decays with TAU from DELAY after the clock's 50% point until it is 0.5 LSB
    return (DELAY + TAU * np.log(error_lsb / 0.5)) * 1e9


def test_settling_of_the_worse_output():
    figures = settle.measure(bench(12.0, 5.0), TIMING)
    # outp: 1 LSB step and 12 LSB of glitch add to 13 LSB on the 127 to 128 edge, 11 on the way back
    assert figures["settle_outp_ns"] == pytest.approx(expected_ns(13.0), abs=0.02)
    assert figures["settle_ns"] == pytest.approx(expected_ns(13.0), abs=0.02)


def test_worse_output_in_either_order():
    first = settle.measure(bench(12.0, 5.0), TIMING)["settle_ns"]
    second = settle.measure(bench(5.0, 12.0), TIMING)["settle_ns"]
    assert first == pytest.approx(second, abs=0.02)
    assert first == pytest.approx(expected_ns(13.0), abs=0.02)


def test_supply_current_signs():
    figures = settle.measure(bench(2.0, 2.0), TIMING)
    # 1.2 + 1.0 + 0.3 mA delivered by the supplies, and 31.25 uA into iref
    assert figures["idd_ma"] == pytest.approx(2.53125, rel=1e-6)


def test_time_constant_of_the_full_scale_step():
    figures = settle.measure(bench(2.0, 2.0), TIMING)
    assert figures["tau_ns"] == pytest.approx(TAU * 1e9, rel=0.02)


def test_common_node_dip():
    figures = settle.measure(bench(2.0, 2.0, dip=0.08), TIMING)
    assert figures["common_dip_v"] == pytest.approx(0.08, abs=1e-3)
    assert figures["common_min_v"] == pytest.approx(0.82, abs=1e-3)


def test_missing_vector_fails():
    table = bench(2.0, 2.0)
    del table["v(outn)"]
    with pytest.raises(MeasurementError):
        settle.measure(table, TIMING)


def test_missing_clock_edge_fails():
    table = bench(2.0, 2.0)
    table["v(clk_pin)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        settle.measure(table, TIMING)


def test_carry_codes_must_start_on_127():
    with pytest.raises(MeasurementError):
        settle.measure(bench(2.0, 2.0), {**TIMING, "carry_codes": [10.0, 19.0]})


def test_glitch_impulse_of_the_carry():
    # the extra error on each output decays with TAU, so its area is glitch x LSB x TAU, and the
    # differential outn - outp takes the difference of the two
    figures = settle.measure(bench(12.0, 5.0), TIMING)
    assert figures["glitch_outp_pvs"] == pytest.approx(12 * LSB * TAU * 1e12, rel=0.01)
    assert figures["glitch_outn_pvs"] == pytest.approx(5 * LSB * TAU * 1e12, rel=0.01)
    assert figures["glitch_pvs"] == pytest.approx(-7 * LSB * TAU * 1e12, rel=0.01)
    assert figures["glitch_back_pvs"] == pytest.approx(-7 * LSB * TAU * 1e12, rel=0.01)


def test_glitch_sign_follows_the_outputs():
    figures = settle.measure(bench(5.0, 12.0), TIMING)
    assert figures["glitch_pvs"] == pytest.approx(7 * LSB * TAU * 1e12, rel=0.01)


def test_common_mode_glitch_leaves_the_differential():
    figures = settle.measure(bench(6.0, 6.0), TIMING)
    assert figures["glitch_pvs"] == pytest.approx(0.0, abs=1e-3)
    assert figures["glitch_outp_pvs"] == pytest.approx(6 * LSB * TAU * 1e12, rel=0.01)


def test_rotation_kept_only_at_the_named_corners():
    assert settle.macro("tt_027C_1v80", ["tt_027C_1v80"]) == "macro_without_sequencer"
    assert settle.macro("ss_n40C_1v62", ["tt_027C_1v80"]) == "macro_without_rotation"
    assert settle.macro("tt_027C_1v80", []) == "macro_without_rotation"


def test_settle_command_passes_the_macro_and_truncation(tmp_path, monkeypatch):
    decks = []

    def stop_at_deck(name, folder, source, tokens):
        decks.append(dict(tokens))
        raise settle.MeasurementError("stopped before the simulation")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_027C_1v80")
    monkeypatch.setattr(settle, "run_deck", stop_at_deck)
    assert settle.main(["--trtol", "20", "--rotation-at", "tt_027C_1v80"]) == 1
    assert decks[0] == {"$TRUNCATION": "20", "$MACRO": "macro_without_sequencer"}
