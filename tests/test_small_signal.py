import numpy as np
import pytest

from measure import compliance, impedance, rejection
from measure.columns import check_log, read_columns
from measure.waveform import MeasurementError

SUPPLY = 1.8
FULL_SCALE = 0.98e-3
LEVEL = SUPPLY - 255 * compliance.UNIT_A * compliance.LOAD_OHM


# COMPLIANCE
# A current that is flat above a knee and falls linearly below it: I = I_FS - s (V_k - V) for V < V_k. It
# leaves the 0.5 LSB band at V_k - 0.5 LSB / s.

def knee_curve(knee, slope, rise=0.0):
    voltage = np.arange(0.0, SUPPLY + 1e-9, 2e-3)
    current = FULL_SCALE + rise * (voltage - LEVEL) - slope * np.clip(knee - voltage, 0.0, None)
    return voltage, current


def test_compliance_at_a_known_knee():
    voltage, current = knee_curve(0.5, 2e-3)
    band = 0.5 * FULL_SCALE / 255
    figures = compliance.compliance(voltage, current, SUPPLY)
    assert figures["compliance_v"] == pytest.approx(0.5 - band / 2e-3, abs=1e-6)
    assert figures["headroom_v"] == pytest.approx(LEVEL - 0.5 + band / 2e-3, abs=1e-6)
    assert figures["full_scale_ma"] == pytest.approx(FULL_SCALE * 1e3, rel=1e-9)


def test_steeper_knee_is_closer_to_it():
    gentle = compliance.compliance(*knee_curve(0.5, 1e-3), SUPPLY)["compliance_v"]
    steep = compliance.compliance(*knee_curve(0.5, 4e-3), SUPPLY)["compliance_v"]
    assert gentle < steep < 0.5


def test_output_conductance_above_the_level():
    # 1 uA/V of rise over the 0.3984 V up to vdda
    figures = compliance.compliance(*knee_curve(0.5, 2e-3, rise=1e-6), SUPPLY)
    assert figures["rise_to_supply_lsb"] == pytest.approx(1e-6 * (SUPPLY - LEVEL) / (FULL_SCALE / 255), rel=1e-3)


def test_curve_that_never_leaves_the_band_fails():
    voltage = np.linspace(0, SUPPLY, 100)
    with pytest.raises(MeasurementError):
        compliance.compliance(voltage, np.full_like(voltage, FULL_SCALE), SUPPLY)


def test_sweep_that_misses_the_level_fails():
    voltage, current = knee_curve(0.5, 2e-3)
    keep = voltage < 1.2
    with pytest.raises(MeasurementError):
        compliance.compliance(voltage[keep], current[keep], SUPPLY)


# IMPEDANCE
# A resistor in parallel with a capacitor: Y = 1 / R + j 2 pi f C.

def rc(resistance, capacitance):
    frequency = 10 ** np.arange(0, 9.01, 0.1)
    return frequency, np.full_like(frequency, 1 / resistance), 2 * np.pi * frequency * capacitance


def test_impedance_of_parallel_rc():
    frequency, conductance, susceptance = rc(20e6, 0.3e-12)
    low, _ = impedance.impedance(frequency, conductance, susceptance, 1.0)
    spot, capacitance = impedance.impedance(frequency, conductance, susceptance, 10e6)
    assert low == pytest.approx(20e6, rel=1e-3)
    assert spot == pytest.approx(1 / abs(complex(1 / 20e6, 2 * np.pi * 10e6 * 0.3e-12)), rel=1e-6)
    assert capacitance == pytest.approx(0.3e-12, rel=1e-6)


def test_impedance_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        impedance.impedance(*rc(20e6, 0.3e-12), 2e9)


def test_impedance_post_reads_three_codes(tmp_path):
    for code, resistance in zip(impedance.CODES, (1e9, 40e6, 20e6)):
        frequency, conductance, susceptance = rc(resistance, 0.1e-12 + code * 1e-15)
        rows = "\n".join(f"{f:.10e} {g:.10e} {b:.10e}" for f, g, b in zip(frequency, conductance, susceptance))
        (tmp_path / f"impedance_code_{code}.txt").write_text(f"frequency admittance_re admittance_im\n{rows}\n")
    figures = impedance.measure(tmp_path)
    assert figures["code_255_dc_mohm"] == pytest.approx(20, rel=1e-3)
    assert figures["code_128_dc_mohm"] == pytest.approx(40, rel=1e-3)
    assert figures["code_128_capacitance_pf"] == pytest.approx(0.228, rel=1e-6)


# REJECTION
# A first-order transfer H = k / (1 + j f / f_p), so |H(1 MHz)| = k / sqrt(1 + (1 MHz / f_p)^2).

def transfer(gain, pole):
    frequency = 10 ** np.arange(3, 8.01, 0.1)
    value = gain / (1 + 1j * frequency / pole)
    return frequency, value.real, value.imag


def write_rejection_run(folder, iref_pin):
    """The four transfers of a rejection run, vddd 40 dB below vdda and code 255 6 dB below code 128, and
    the iref pin's lines."""
    for supply, gain in (("vdda", 1e-4), ("vddd", 1e-2)):
        for code in rejection.CODES:
            frequency, real, imaginary = transfer(gain * (2 if code == 255 else 1), 1e9)
            rows = "\n".join(f"{f:.10e} {r:.10e} {i:.10e}" for f, r, i in zip(frequency, real, imaginary))
            (folder / f"rejection_{supply}_code_{code}.txt").write_text(f"frequency gain_re gain_im\n{rows}\n")
    (folder / "iref_pin.txt").write_text(iref_pin)


def test_rejection_of_a_known_transfer():
    assert rejection.rejection(*transfer(1e-3, 1e9)) == pytest.approx(60.0, abs=1e-3)
    expected = -20 * np.log10(1e-2 / np.sqrt(2))
    assert rejection.rejection(*transfer(1e-2, 1e6)) == pytest.approx(expected, abs=1e-3)


def test_larger_transfer_is_less_rejection():
    assert rejection.rejection(*transfer(1e-2, 1e9)) < rejection.rejection(*transfer(1e-3, 1e9))


def test_rejection_with_no_transfer_fails():
    frequency = 10 ** np.arange(3, 8.01, 0.1)
    with pytest.raises(MeasurementError):
        rejection.rejection(frequency, np.zeros_like(frequency), np.zeros_like(frequency))


def test_rejection_post_names_each_supply_and_code(tmp_path):
    write_rejection_run(tmp_path, "iref_pin_v = 1.2\niref_pin_ua = 31.0\niref_source_margin_v = 0.2\n"
                                  "iref_switch_v = 0.01\n")
    figures = rejection.measure(tmp_path)
    assert figures["vdda_code_128_db"] == pytest.approx(80.0, abs=1e-3)
    assert figures["vddd_code_255_db"] == pytest.approx(40.0 - 20 * np.log10(2), abs=1e-3)
    assert figures["iref_pin_v"] == pytest.approx(1.2)


def test_rejection_post_without_the_iref_pin_fails(tmp_path):
    write_rejection_run(tmp_path, "iref_pin_v = 1.2\niref_pin_ua = 31.0\n")
    with pytest.raises(MeasurementError):
        rejection.measure(tmp_path)


# COLUMNS AND LOGS

def test_columns_with_a_wrong_header_fail(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("frequency gain_re\n1 2\n2 3\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["gain_re", "gain_im"])


def test_columns_with_a_garbled_value_fail(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("v-sweep outp_a\n0 1e-3\n0.002 x\n")
    with pytest.raises(MeasurementError):
        read_columns(path, ["outp_a"])


def test_missing_columns_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "none.txt", ["outp_a"])


def test_log_with_a_transient_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nNote: Transient op started\n")
    with pytest.raises(MeasurementError):
        check_log(tmp_path)


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    check_log(tmp_path)
