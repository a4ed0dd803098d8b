import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 1e3 * 10 ** (np.arange(95) / 20)  # the bench's sweep, 1 kHz to 50.1 MHz
MOS = "m.xarray.x0.msky130_fd_pr__nfet_01v8"
LOAD = "r.xload.xresistor_p.rbody"
MIRROR = "m.xiref.xoutput.msky130_fd_pr__pfet_01v8"
SWITCH = "m.xpower.xm3.msky130_fd_pr__pfet_01v8_lvt"
SOURCE = "m.xbias.xsource1.msky130_fd_pr__nfet_01v8"


def spectrum_text(density):
    rows = "".join(f" {f:.10e}  {d:.10e}\n" for f, d in zip(FREQUENCY, density))
    return " frequency         onoise_spectrum\n" + rows


def totals_text(devices):
    """devices: name -> (thermal, flicker) powers in V^2, written as ngspice prints them in rms."""
    lines = [f"inoise_total = {1.0:.10e}",
             f"onoise_total = {math.sqrt(sum(t + f for t, f in devices.values())):.10e}"]
    for name, (thermal, flicker) in devices.items():
        lines.append(f"onoise_total.{name} = {math.sqrt(thermal + flicker):.10e}" if name.startswith("m.")
                     else f"onoise_total_{name} = {math.sqrt(thermal + flicker):.10e}")
        if name.startswith("m."):
            lines.append(f"onoise_total.{name}.1overf = {math.sqrt(flicker):.10e}")
            lines.append(f"onoise_total.{name}.id = {math.sqrt(thermal):.10e}")
        else:
            lines.append(f"onoise_total_{name}_1overf = {math.sqrt(flicker):.10e}")
            lines.append(f"onoise_total_{name}_thermal = {math.sqrt(thermal):.10e}")
    return "\n".join(lines) + "\n"


def white(density):
    return np.full(FREQUENCY.size, density)


def split(density, shares):
    """Device powers whose sum is the white density integrated over the sweep."""
    whole = density ** 2 * (FREQUENCY[-1] - FREQUENCY[0])
    return {name: (whole * thermal, whole * flicker) for name, (thermal, flicker) in shares.items()}


def write_folder(folder, middle=5e-9, full=10e-9, outp=1.6, outn=1.6, iso=0.0):
    (folder / "noise_levels.txt").write_text(
        f"load_supply_v 1.8\noutp_v {outp}\noutn_v {outn}\niso_v {iso}\nopen_v 0\nvddd_v 1.8\n")
    (folder / "noise_spectrum.txt").write_text(spectrum_text(white(middle)))
    (folder / "noise_totals.txt").write_text(totals_text(split(middle, {MOS: (0.6, 0.1), LOAD: (0.3, 0.0), MIRROR: (0.0, 0.0),
                                                                 SWITCH: (0.0, 0.0), SOURCE: (0.0, 0.0)})))
    (folder / "noise_full_scale_spectrum.txt").write_text(spectrum_text(white(full)))
    (folder / "noise_full_scale_totals.txt").write_text(
        totals_text(split(full, {MOS: (0.2, 0.0), LOAD: (0.1, 0.0), MIRROR: (0.3, 0.2), SWITCH: (0.2, 0.0),
                                     SOURCE: (0.0, 0.0)})))


def test_block_missing_from_the_summary_fails():
    with pytest.raises(MeasurementError):
        noise.share({"xarray": 70.0, "xload": 30.0}, "xiref")


# INTEGRATION

def test_white_noise_total():
    # 5 nV/sqrt(Hz) over 1 kHz to 50 MHz is 5e-9 sqrt(49.999e6)
    total = noise.integrated(FREQUENCY, white(5e-9), 1e3, 50e6)
    assert total == pytest.approx(5e-9 * math.sqrt(50e6 - 1e3), rel=1e-9)


def test_flicker_noise_total():
    # S = K / f integrates to K ln(f2 / f1)
    k = 1e-12
    total = noise.integrated(FREQUENCY, np.sqrt(k / FREQUENCY), 1e3, 1e6)
    assert total == pytest.approx(math.sqrt(k * math.log(1e3)), rel=1e-9)


def test_twice_the_density_is_twice_the_total():
    one = noise.integrated(FREQUENCY, white(5e-9), 1e3, 50e6)
    assert noise.integrated(FREQUENCY, white(10e-9), 1e3, 50e6) == pytest.approx(2 * one, rel=1e-12)


def test_density_between_points():
    density = np.sqrt(1e-12 / FREQUENCY)
    assert noise.density_at(FREQUENCY, density, 1.5e6) == pytest.approx(math.sqrt(1e-12 / 1.5e6), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasurementError):
        noise.integrated(FREQUENCY, white(5e-9), 1e3, 100e6)
    with pytest.raises(MeasurementError):
        noise.density_at(FREQUENCY, white(5e-9), 100)


# CONTRIBUTIONS

def test_shares_of_each_block_and_of_flicker():
    totals = noise.parse_totals(totals_text({MOS: (6e-10, 1e-10), LOAD: (3e-10, 0.0)}))
    shares, flicker, leaders = noise.contributions(totals)
    assert shares["xarray"] == pytest.approx(70.0, rel=1e-6)
    assert shares["xload"] == pytest.approx(30.0, rel=1e-6)
    assert flicker == pytest.approx(10.0, rel=1e-6)
    assert leaders[0][0] == MOS
    assert leaders[0][2] == pytest.approx(100 / 7, rel=1e-6)


def test_leaders_in_either_order():
    first = noise.contributions(noise.parse_totals(totals_text({MOS: (1e-10, 0), LOAD: (3e-10, 0)})))
    second = noise.contributions(noise.parse_totals(totals_text({LOAD: (1e-10, 0), MOS: (3e-10, 0)})))
    assert first[2][0][0] == LOAD
    assert second[2][0][0] == MOS


def test_totals_that_do_not_add_up_fail():
    text = totals_text({MOS: (6e-10, 0.0), LOAD: (3e-10, 0.0)}).replace("onoise_total = ", "onoise_total = 2")
    with pytest.raises(MeasurementError):
        noise.contributions(noise.parse_totals(text))


# WHOLE MEASUREMENT

def test_known_folder(tmp_path):
    write_folder(tmp_path)
    figures, leaders = noise.measure(tmp_path)
    total = 5e-9 * math.sqrt(50e6 - 1e3)
    tone = 0.4 / math.sqrt(2)
    assert figures["density_nv"] == pytest.approx(5.0, rel=1e-6)
    assert figures["total_uv"] == pytest.approx(total * 1e6, rel=1e-6)
    assert figures["tone_rms_v"] == pytest.approx(tone, rel=1e-9)
    assert figures["snr_db"] == pytest.approx(20 * math.log10(tone / total), abs=1e-6)
    # half of the extra power at full scale: (1 + (4 - 1) / 2) = 2.5 times the mid-scale power
    assert figures["sine_snr_db"] == pytest.approx(20 * math.log10(tone / total) - 10 * math.log10(2.5), abs=1e-6)
    assert figures["full_scale_density_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["array_pct"] == pytest.approx(70.0, rel=1e-4)
    assert figures["full_scale_reference_pct"] == pytest.approx(50.0, rel=1e-4)
    assert figures["full_scale_bias_pct"] == pytest.approx(20.0, rel=1e-4)
    assert figures["full_scale_flicker_pct"] == pytest.approx(20.0, rel=1e-4)
    assert leaders["code 255"][0][0] == MIRROR


def test_open_isolation_switch_fails(tmp_path):
    write_folder(tmp_path, iso=1.8)
    with pytest.raises(MeasurementError):
        noise.measure(tmp_path)


def test_spectrum_that_disagrees_with_the_totals_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "noise_spectrum.txt").write_text(spectrum_text(white(7e-9)))
    with pytest.raises(MeasurementError):
        noise.measure(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    " time  onoise_spectrum\n 1e3 1e-9\n 1e4 1e-9\n",
    " frequency  onoise_spectrum\n 1e3 1e-9\n",
    " frequency  onoise_spectrum\n 1e3 1e-9\n 1e4 x\n",
    " frequency  onoise_spectrum\n 1e4 1e-9\n 1e3 1e-9\n",
    " frequency  onoise_spectrum\n 1e3 1e-9\n 1e4 0\n",
    " frequency  onoise_spectrum\n 1e3 1e-9\n 1e4 nan\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        noise.read_spectrum(path)


@pytest.mark.parametrize("text", [
    "inoise_total = 1.0\n",
    "onoise_total = 1.0\nonoise_total_r.xload.xresistor_p.rbody = abc\n",
    "onoise_total = 1.0\nonoise_total.m.xarray.x0.msky130_fd_pr__nfet_01v8 -1\n",
])
def test_garbled_totals_fail(tmp_path, text):
    path = tmp_path / "noise_totals.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        noise.read_totals(path)


def test_missing_file_fails_the_bench(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "noise_full_scale_totals.txt").unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise_full_scale_totals.txt" in result.stderr


def test_good_folder_prints_figures_and_contributors(tmp_path):
    write_folder(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "density_nv = 5" in result.stdout
    assert f"contributor at code 255, {MIRROR}" in result.stdout
