import pytest

from measure.testmode import figure_of, printed_figure
from measure.waveform import MeasurementError

FINISH = "benches/testmode/sequence_tb.sv:197: $finish called at 5650000 (1ps)"


def test_count_and_finish():
    log = f"testmode: 560 tester clocks checked\nfailures = 3\n{FINISH}\n"
    assert figure_of(log, "failures") == 3


def test_errors_of_other_modules_add_to_the_count():
    log = ("ERROR: rtl/vinca_dac_model.sv:81: vinca_dac_model: unknown code xxxxxxxx at 1000\n"
           "       Time: 1000  Scope: sequence_tb.dac\n"
           f"failures = 0\n{FINISH}\n")
    assert figure_of(log, "failures") == 1


def test_other_names_are_not_taken():
    log = f"unknown_outputs = 5\nfailures = 0\n{FINISH}\n"
    assert figure_of(log, "failures") == 0
    assert figure_of(log, "unknown_outputs") == 5


@pytest.mark.parametrize("log", [
    f"testmode: 560 tester clocks checked\n{FINISH}\n",        # no count
    f"failures = 0\nfailures = 0\n{FINISH}\n",                  # twice
    f"failures = none\n{FINISH}\n",                             # not a number
    f"failures = 1.5\n{FINISH}\n",                              # not a count
    f"failures = -1\n{FINISH}\n",                               # negative
    "failures = 0\n",                                           # stopped before $finish
    "",
])
def test_garbled_logs_fail(log):
    with pytest.raises(MeasurementError):
        figure_of(log, "failures")


def test_printed_figure_beside_the_count():
    log = f"undithered_error_lsb = 0.1875\nfailures = 0\n{FINISH}\n"
    assert printed_figure(log, "undithered_error_lsb") == pytest.approx(0.1875)
    assert figure_of(log, "failures") == 0


@pytest.mark.parametrize("log", [
    f"failures = 0\n{FINISH}\n",                                                   # missing
    "undithered_error_lsb = 0.1\nundithered_error_lsb = 0.2\n",                     # twice
    "undithered_error_lsb = wide\n",                                                # not a number
    "undithered_error_lsb = nan\n",                                                 # not finite
])
def test_garbled_printed_figure_fails(log):
    with pytest.raises(MeasurementError):
        printed_figure(log, "undithered_error_lsb")
