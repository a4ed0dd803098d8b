from pathlib import Path

import pytest

from measure import dwa_logic
from measure.testmode import figure_of
from measure.waveform import MeasurementError

FINISH = "benches/dwa/dwa_tb.sv:281: $finish called at 9500000 (1ps)"
ROOT = Path(__file__).resolve().parent.parent


def test_sources_are_the_rtl_and_its_testbench():
    assert all((ROOT / source).is_file() for source in dwa_logic.SOURCES)
    assert dwa_logic.SOURCES[0] == "rtl/vinca_dwa.sv"


def test_errors_of_a_clean_run():
    log = f"captures = 945\nerrors = 0\n{FINISH}\n"
    assert figure_of(log, "errors") == 0


def test_mismatches_are_counted():
    log = ("dwa: capture at 9200.000 ns: cells 0110000, expected 0000011 (thermometer 0000011, pointer 0)\n"
           f"captures = 945\nerrors = 914\n{FINISH}\n")
    assert figure_of(log, "errors") == 914


@pytest.mark.parametrize("log", [
    f"captures = 945\n{FINISH}\n",          # no count
    "captures = 945\nerrors = 0\n",         # stopped before $finish
])
def test_garbled_logs_fail(log):
    with pytest.raises(MeasurementError):
        figure_of(log, "errors")


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dwa_logic.main([]) == 2
