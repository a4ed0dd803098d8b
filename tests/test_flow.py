import json

import pytest

from measure import flow
from measure.waveform import MeasurementError

TIMING = """clock_period 10.0
clock_fall 5.0
setup_slack_slow 0.2137
hold_slack_slow 0.5774
seq_slack_slow 0.2137
setup_slack_fast 1.2784
hold_slack_fast 0.1561
seq_slack_fast 1.2784
antenna_violations 0
end
"""

CHECKS = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_100_/B1                                0.45    0.47   -0.02 (VIOLATED)
_101_/B_N                               0.45    0.47   -0.02 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
place6/X                                  9     24    -15 (VIOLATED)

                                     Required  Actual
Pin                                    Width   Width   Slack
------------------------------------------------------------
seq[4]$_DFFE_NN0N_/CLK_N (high)         4.95    4.91   -0.04 (VIOLATED)
"""


def write(folder, timing=TIMING, checks="", drc=0):
    (folder / "timing.txt").write_text(timing)
    (folder / "checks.rpt").write_text(checks)
    route = folder / "logs" / flow.flow_folder("vinca_testseq") / "5_2_route.json"
    route.parent.mkdir(parents=True)
    route.write_text(json.dumps({"detailedroute__route__drc_errors": drc}))


def figures(folder):
    return flow.measure(flow.read_timing(folder / "timing.txt"),
                        flow.read_routing(folder / "logs" / flow.flow_folder("vinca_testseq") / "5_2_route.json"),
                        flow.read_checks(folder / "checks.rpt"))


def test_worst_corner_of_each_slack(tmp_path):
    write(tmp_path)
    result = figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(0.2137)
    assert result["hold_slack_ns"] == pytest.approx(0.1561)
    assert result["violations"] == 0


def test_worst_is_taken_in_both_orders(tmp_path):
    swapped = TIMING.replace("setup_slack_slow 0.2137", "setup_slack_slow 1.5").replace(
        "setup_slack_fast 1.2784", "setup_slack_fast -0.3")
    write(tmp_path, timing=swapped)
    assert figures(tmp_path)["setup_slack_ns"] == pytest.approx(-0.3)


def test_tester_rate_from_the_seq_slack(tmp_path):
    # 0.2137 ns of slack leaves a least low phase of 4.7863 ns: 104.47 MHz at half duty, 52.14% at 100 MHz
    write(tmp_path)
    result = figures(tmp_path)
    assert result["seq_low_phase_ns"] == pytest.approx(4.7863)
    assert result["tester_mhz_at_half_duty"] == pytest.approx(1e3 / (2 * 4.7863))
    assert result["tester_duty_pct_at_100mhz"] == pytest.approx(52.137)


def test_low_phase_follows_the_clock_waveform(tmp_path):
    # a high time of 6 ns leaves 4 ns of low phase, of which seq needs 4 - 0.2137 ns
    write(tmp_path, timing=TIMING.replace("clock_fall 5.0", "clock_fall 6.0"))
    assert figures(tmp_path)["seq_low_phase_ns"] == pytest.approx(3.7863)


def test_every_kind_of_violation_counts(tmp_path):
    write(tmp_path, timing=TIMING.replace("antenna_violations 0", "antenna_violations 2"), checks=CHECKS, drc=5)
    # 5 routing, 2 antenna, 2 slew, 1 fanout, 1 pulse width
    assert figures(tmp_path)["violations"] == 11
    assert flow.read_checks(tmp_path / "checks.rpt") == {"max slew": 2, "max fanout": 1, "min pulse width": 1}


@pytest.mark.parametrize("timing", [
    TIMING.replace("end\n", ""),                                        # stopped part way
    TIMING.replace("hold_slack_fast 0.1561\n", ""),                     # a corner missing
    TIMING.replace("seq_slack_slow 0.2137", "seq_slack_slow"),          # a path not found
    TIMING.replace("setup_slack_slow 0.2137", "setup_slack_slow 1e+30"),  # nothing timed
    TIMING.replace("antenna_violations 0", "antenna_violations 0.5"),
    TIMING.replace("clock_fall 5.0\n", ""),                              # no clock waveform
    TIMING.replace("clock_fall 5.0", "clock_fall 12.0"),                 # fall past the period
    TIMING.replace("hold_slack_slow 0.5774", "hold_slack_slow 0.5774\nhold_slack_slow 0.5"),
    "",
])
def test_garbled_timing_fails(tmp_path, timing):
    write(tmp_path, timing=timing)
    with pytest.raises(MeasurementError):
        figures(tmp_path)


def test_unread_check_line_fails(tmp_path):
    write(tmp_path, checks="max slew\nsomething else\n")
    with pytest.raises(MeasurementError):
        figures(tmp_path)


def test_missing_reports_fail(tmp_path):
    write(tmp_path)
    (tmp_path / "checks.rpt").unlink()
    with pytest.raises(MeasurementError):
        figures(tmp_path)
    with pytest.raises(MeasurementError):
        flow.read_routing(tmp_path / "nothing.json")
    (tmp_path / "route.json").write_text(json.dumps({"detailedroute__route__drc_errors__count": 0}))
    with pytest.raises(MeasurementError):
        flow.read_routing(tmp_path / "route.json")


# DATA-WEIGHTED AVERAGING
# vinca_dwa hands cells to the drivers, and is timed again in test mode.

DWA_TIMING = """clock_period 10.0
clock_fall 5.0
setup_slack_slow 0.5400
hold_slack_slow 0.6656
cells_slack_slow 0.5400
setup_slack_fast 1.7716
hold_slack_fast 0.3249
cells_slack_fast 1.7716
test_setup_slack_slow 0.2305
test_hold_slack_slow 1.0639
test_setup_slack_fast 1.0346
test_hold_slack_fast 0.4822
antenna_violations 0
end
"""

SIZE = {"finish__design__instance__count__stdcell": 125, "finish__design__instance__area__stdcell": 953.41,
        "finish__design__instance__count__class:tap_cell": 16,
        "finish__design__instance__area__class:tap_cell": 20.0192,
        "finish__design__instance__count__class:fill_cell": 131,
        "finish__design__instance__area__class:fill_cell": 725.696}


def dwa_figures(folder, timing=DWA_TIMING):
    (folder / "timing.txt").write_text(timing)
    return flow.measure(flow.read_timing(folder / "timing.txt", "cells", test_mode=True), 0, {}, "cells",
                        test_mode=True)


def test_test_mode_sets_the_worst_setup(tmp_path):
    result = dwa_figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(0.2305)
    assert result["hold_slack_ns"] == pytest.approx(0.3249)
    assert result["cells_slack_ns"] == pytest.approx(0.5400)
    assert result["test_setup_slack_slow_ns"] == pytest.approx(0.2305)
    assert "seq_low_phase_ns" not in result


def test_worst_of_the_modes_in_both_orders(tmp_path):
    swapped = DWA_TIMING.replace("test_setup_slack_slow 0.2305", "test_setup_slack_slow 2.0").replace(
        "test_hold_slack_fast 0.4822", "test_hold_slack_fast -0.02")
    result = dwa_figures(tmp_path, swapped)
    assert result["setup_slack_ns"] == pytest.approx(0.5400)
    assert result["hold_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("timing", [
    DWA_TIMING.replace("test_hold_slack_fast 0.4822\n", ""),              # test mode not timed
    DWA_TIMING.replace("cells_slack_slow", "seq_slack_slow"),              # another design's bus
    DWA_TIMING.replace("test_setup_slack_fast 1.0346", "test_setup_slack_fast 1e+30"),
])
def test_garbled_test_mode_fails(tmp_path, timing):
    with pytest.raises(MeasurementError):
        dwa_figures(tmp_path, timing)


def test_size_leaves_out_taps_and_fill(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(SIZE))
    size = flow.read_size(path)
    assert size["cells"] == 109
    assert size["area_um2"] == pytest.approx(933.39, abs=0.01)


@pytest.mark.parametrize("metrics", [
    {key: value for key, value in SIZE.items() if key != "finish__design__instance__area__stdcell"},
    dict(SIZE, **{"finish__design__instance__count__stdcell": 16}),      # taps alone
    dict(SIZE, **{"finish__design__instance__count__stdcell": "many"}),
])
def test_garbled_size_fails(tmp_path, metrics):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(MeasurementError):
        flow.read_size(path)
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(MeasurementError):
        flow.read_size(tmp_path / "broken.json")
