import pytest

from measure import fit, sfdr_seeds
from measure.waveform import MeasurementError

UNIT = 3.90625e-6
WEIGHTS = {**{f"t{k}": 32 for k in range(1, 8)}, **{f"b{j}": 2 ** j for j in range(5)}}


def write_sample(folder, errors=None):
    folder.mkdir(parents=True)
    off = 2e-11
    lines = [f"off = {off:.12e}"]
    lines += [f"{name} = {off + (weight + (errors or {}).get(name, 0.0)) * UNIT:.12e}" for name, weight in WEIGHTS.items()]
    (folder / "cell_currents.txt").write_text("\n".join(lines) + "\n")


# SAMPLE FOLDERS

def test_samples_by_corner(tmp_path):
    root = tmp_path / "spec" / "linearity"
    for name in ("tt_027C_1v80_sample_2", "tt_027C_1v80_sample_10", "ss_n40C_1v62_sample_1"):
        (root / name).mkdir(parents=True)
    (root / "tt_027C_1v80").mkdir()
    found = sfdr_seeds.samples(tmp_path)
    assert sorted(found) == ["ss_n40C_1v62", "tt_027C_1v80"]
    assert sorted(found["tt_027C_1v80"]) == [2, 10]


def test_no_linearity_runs(tmp_path):
    with pytest.raises(MeasurementError):
        sfdr_seeds.samples(tmp_path)
    (tmp_path / "spec" / "linearity" / "tt_027C_1v80").mkdir(parents=True)
    with pytest.raises(MeasurementError):
        sfdr_seeds.samples(tmp_path)


# SUMMARY

def test_summary_picks_the_worst_seed_in_either_order():
    table = {1: (66.0, 68.0), 2: (63.5, 68.1), 3: (64.0, 67.9)}
    figures = sfdr_seeds.summary(table)
    assert figures["low"] == (63.5, 64.0, 66.0)
    assert figures["high"] == (67.9, 68.0, 68.1)
    assert figures["worst_sample"] == 2
    assert figures["worst_high_sample"] == 3
    reversed_table = {1: (63.5, 67.9), 2: (66.0, 68.1), 3: (64.0, 68.0)}
    figures = sfdr_seeds.summary(reversed_table)
    assert figures["worst_sample"] == 1
    assert figures["worst_high_sample"] == 1


def test_empty_summary_fails():
    with pytest.raises(MeasurementError):
        sfdr_seeds.summary({})


# MODEL RUNS

def test_rotation_spreads_a_unary_error(tmp_path):
    # one unary cell a unit high gives harmonics with dem_en low (56.2 dBc) that the rotation spreads
    # into a floor (64.4 dBc)
    write_sample(tmp_path / "sample", {"t4": 1.0})
    cells = fit.cell_currents(tmp_path / "sample" / "cell_currents.txt")
    low, high = sfdr_seeds.sample_sfdr(cells, tmp_path / "run")
    assert low == pytest.approx(56.15, abs=0.1)
    assert high == pytest.approx(64.36, abs=0.1)


def test_table_of_a_run_folder(tmp_path, capsys):
    write_sample(tmp_path / "run" / "spec" / "linearity" / "tt_027C_1v80_sample_1")
    assert sfdr_seeds.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("exact staircase: 68.2")
    row = next(line for line in lines if line.startswith("tt_027C_1v80 1 "))
    low, high = (float(value) for value in row.split()[2:])
    assert low == pytest.approx(68.22, abs=0.02) and high == pytest.approx(68.22, abs=0.1)
    assert any(line.startswith("tt_027C_1v80 1 dem_en_low 68.2") for line in lines)


def test_garbled_currents_fail(tmp_path):
    folder = tmp_path / "run" / "spec" / "linearity" / "tt_027C_1v80_sample_1"
    write_sample(folder)
    (folder / "cell_currents.txt").write_text("off = 1e-11\nt1 = x\n")
    assert sfdr_seeds.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 1
