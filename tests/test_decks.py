import pytest

from measure import decks
from measure.waveform import MeasurementError

PATHS = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "PDK_ROOT": "/kit"}


@pytest.fixture
def settings(monkeypatch):
    for name, value in PATHS.items():
        monkeypatch.setenv(name, value)


def includes(path):
    return [line.split()[1] for line in path.read_text().splitlines() if line.lower().startswith(".include")]


def test_every_deck_resolves(tmp_path, settings):
    for name in ("cell_currents", "sweep", "step"):
        resolved = includes(decks.write_deck(name, tmp_path))
        assert resolved[:2] == [PATHS["SIGNOFF_HEADER"], PATHS["SIGNOFF_NETLIST"]]
        assert str(decks.ROOT / "benches" / "fixture.spice") in resolved
        assert all("$" not in include for include in resolved)


def test_step_includes_the_kit_cells(tmp_path, settings):
    resolved = includes(decks.write_deck("step", tmp_path))
    assert "/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in resolved


def test_missing_setting(tmp_path, settings, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasurementError):
        decks.write_deck("sweep", tmp_path)


def test_missing_deck(tmp_path, settings):
    with pytest.raises(MeasurementError):
        decks.write_deck("absent", tmp_path)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(outp)",
    "Note: Transient op started",
    "doAnalyses: op simulation(s) aborted",
    "Warning: source stepping failed",
    "Error: timestep too small",
])
def test_failures_in_the_log(line):
    assert decks.FAILURES.search(line)


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Using KLU as Direct Linear Solver",
    "Note: Simulation executed from .control section",
])
def test_recoveries_in_the_log(line):
    assert not decks.FAILURES.search(line)
