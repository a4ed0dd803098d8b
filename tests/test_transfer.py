import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import linearity, transfer
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
UNIT = 3.85e-6
OFF = 2e-11


def codes(unit=UNIT, off=OFF):
    return [off + code * unit for code in range(256)]


# KNOWN ANSWERS
# 255 units of 3.85 uA against 255 x 30.8 uA / 8 = 255 x 3.85 uA gives no gain error, and against the
# nominal 1 mA / 256 a full-scale error of 3.85 / 3.90625 - 1.

def test_full_scale_and_gain():
    figures = transfer.transfer(codes(), 30.8e-6)
    assert figures["full_scale_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-9)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["full_scale_error_pct"] == pytest.approx((UNIT / (1e-3 / 256) - 1) * 100, rel=1e-9)


def test_gain_error_sign_follows_the_reference():
    assert transfer.transfer(codes(), 30.8e-6 / 1.01)["gain_error_pct"] == pytest.approx(1.0, rel=1e-9)
    assert transfer.transfer(codes(), 30.8e-6 * 1.02)["gain_error_pct"] == pytest.approx(-1.9607843, rel=1e-6)


def test_offset_and_zero_scale_error():
    figures = transfer.transfer(codes(off=UNIT / 4), 30.8e-6)
    assert figures["offset_na"] == pytest.approx(UNIT / 4 * 1e9, rel=1e-9)
    assert figures["zero_scale_lsb"] == pytest.approx(0.25, rel=1e-9)


def test_offset_does_not_move_full_scale():
    assert transfer.transfer(codes(off=1e-6), 30.8e-6)["full_scale_ma"] == pytest.approx(255 * UNIT * 1e3)


def test_drift_known_slope():
    # 1000 ppm over 125 K against the value at 27 C
    assert transfer.drift(0.9995, 1.0, 1.0005) == pytest.approx(8.0, rel=1e-9)
    assert transfer.drift(1.0005, 1.0, 0.9995) == pytest.approx(-8.0, rel=1e-9)


def test_drift_report_from_runs(tmp_path):
    folders = {}
    for name, full_scale, gain in (("cold", 0.98, 0.01), ("room", 0.97, 0.02), ("hot", 0.96, 0.03)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "post.log").write_text(
            f"full_scale_ma = {full_scale}\niref_ua = 30.8\ngain_error_pct = {gain}\n"
            "full_scale_error_pct = -1.4\noffset_na = 0.02\nzero_scale_lsb = 5e-06\n")
        folders[name] = folder
    figures = transfer.drift_report(folders)
    assert figures["full_scale_drift_ppm_per_k"] == pytest.approx(-0.02 / (0.97 * 125) * 1e6, rel=1e-9)
    assert figures["gain_drift_ppm_per_k"] == pytest.approx(0.0002 / (1.0002 * 125) * 1e6, rel=1e-6)
    assert figures["iref_drift_ppm_per_k"] == pytest.approx(0.0, abs=1e-9)


# BAD INPUT

def test_reference_must_be_positive():
    with pytest.raises(MeasurementError):
        transfer.transfer(codes(), 0.0)


def test_falling_curve_fails():
    with pytest.raises(MeasurementError):
        transfer.transfer(codes()[::-1], 30.8e-6)


def test_wrong_number_of_codes_fails():
    with pytest.raises(MeasurementError):
        transfer.transfer(codes()[:255], 30.8e-6)


def test_drift_report_with_a_missing_figure_fails(tmp_path):
    for name in ("cold", "room", "hot"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "post.log").write_text("full_scale_ma = 0.98\n")
    with pytest.raises(MeasurementError):
        transfer.drift_report({name: tmp_path / name for name in ("cold", "room", "hot")})


def test_post_reads_the_linearity_files(tmp_path):
    weights = {name: 32 for name in linearity.UNARY}
    weights.update({f"b{j}": 2 ** j for j in range(5)})
    lines = [f"off = {OFF:.12e}"] + [f"{name} = {OFF + weight * UNIT:.12e}" for name, weight in weights.items()]
    (tmp_path / linearity.FILENAME).write_text("\n".join(lines) + "\n")
    (tmp_path / linearity.REFERENCE).write_text("iin = 3.08e-05\n")
    result = subprocess.run([sys.executable, "-m", "measure.transfer"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_error_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["full_scale_ma"]) == pytest.approx(255 * UNIT * 1e3, rel=1e-6)


def test_post_without_the_reference_fails(tmp_path):
    (tmp_path / linearity.FILENAME).write_text("off = 1e-11\n")
    result = subprocess.run([sys.executable, "-m", "measure.transfer"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 1
