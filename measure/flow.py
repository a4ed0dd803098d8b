import argparse
import json
import math
import sys
from pathlib import Path

from measure.waveform import MeasurementError, report

PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
# the output bus of each design that the drivers capture, timed by flow/sta.tcl
BUSES = {"vinca_testseq": "seq", "vinca_dwa": "cells"}
# designs timed a second time under their test-mode constraints
TEST_MODE = ("vinca_dwa",)
COUNTS = ("antenna_violations",)
CHECKS = ("max slew", "max capacitance", "max fanout")
# the pulse-width section has no title, only its column header
PULSE_WIDTH = ["Required", "Actual"]
CLOCK = ("clock_period", "clock_fall")  # ns, as the SDC gives them
# beyond this a slack means that no path was timed
NO_PATH_NS = 1e3


def flow_folder(design):
    """The design's folder under the flow's logs, reports and results."""
    return f"{PLATFORM}/{design}/base"


def slack_names(bus, test_mode=False):
    kinds = ("setup", "hold", bus) + (("test_setup", "test_hold") if test_mode else ())
    return tuple(f"{kind}_slack_{corner}" for kind in kinds for corner in CORNERS)


def read_timing(path, bus="seq", test_mode=False):
    """Lines of a name and a number written by flow/sta.tcl, closed by a line 'end'."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise MeasurementError(f"{path}: the report stops before its end line")
    values = {}
    for number, line in enumerate(lines[:-1], start=1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: not a name and one number: {line}")
        name, text = fields
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {text}") from None
    slacks = slack_names(bus, test_mode)
    for name in COUNTS + slacks + CLOCK:
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")
    for name in COUNTS:
        if values[name] < 0 or values[name] != int(values[name]):
            raise MeasurementError(f"{path}: {name} is not a count")
    for name in slacks:
        if not math.isfinite(values[name]) or abs(values[name]) > NO_PATH_NS:
            raise MeasurementError(f"{path}: {name} of {values[name]:g} ns, so no path was timed")
    if not 0 < values["clock_fall"] < values["clock_period"]:
        raise MeasurementError(f"{path}: a falling edge at {values['clock_fall']:g} ns in a period of "
                               f"{values['clock_period']:g} ns")
    return values


def read_routing(path):
    """Violations left by the detailed router, from the flow's metrics of the route step."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise MeasurementError(f"{path}: no {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise MeasurementError(f"{path}: {key} is not a count")
    return count


def read_size(path):
    """Standard cells of the final layout without the tap cells, and their area in um2; fill is never counted."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON: {error}") from None
    size = {}
    for figure, key in (("cells", "count"), ("area_um2", "area")):
        total = metrics.get(f"finish__design__instance__{key}__stdcell")
        taps = metrics.get(f"finish__design__instance__{key}__class:tap_cell", 0)
        if not isinstance(total, (int, float)) or not isinstance(taps, (int, float)):
            raise MeasurementError(f"{path}: no instance {key} of the standard cells")
        size[figure] = total - taps
        if not size[figure] > 0:
            raise MeasurementError(f"{path}: no cells besides the taps")
    return size


def read_checks(path):
    """Violations listed by report_check_types -violators, section by section; no violation leaves it empty."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    counts = {}
    section = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if text in CHECKS or text.split() == PULSE_WIDTH:
            section = text if text in CHECKS else "min pulse width"
            counts.setdefault(section, 0)
        elif text.endswith("(VIOLATED)"):
            if section is None:
                raise MeasurementError(f"{path}:{number}: a violation outside a section")
            counts[section] += 1
        elif text and not (section and (text.startswith("Pin ") or set(text) == {"-"})):
            raise MeasurementError(f"{path}:{number}: not read: {text}")
    return counts


def measure(timing, drc_errors, checks, bus="seq", test_mode=False):
    """Violations, and the worst slacks of both corners, of both modes where the design has a test mode."""
    modes = ("", "test_") if test_mode else ("",)
    setup = min(timing[f"{mode}setup_slack_{corner}"] for mode in modes for corner in CORNERS)
    hold = min(timing[f"{mode}hold_slack_{corner}"] for mode in modes for corner in CORNERS)
    outputs = min(timing[f"{bus}_slack_{corner}"] for corner in CORNERS)

    figures = {
        "violations": drc_errors + sum(int(timing[name]) for name in COUNTS) + sum(checks.values()),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[f"setup_slack_{corner}"]
        figures[f"hold_slack_{corner}_ns"] = timing[f"hold_slack_{corner}"]
    if test_mode:
        for corner in CORNERS:
            figures[f"test_setup_slack_{corner}_ns"] = timing[f"test_setup_slack_{corner}"]
            figures[f"test_hold_slack_{corner}_ns"] = timing[f"test_hold_slack_{corner}"]
    figures[f"{bus}_slack_ns"] = outputs
    if bus != "seq":
        return figures

    # seq launches on the falling edge and needs the low phase less its slack. The full-period paths
    # between registers bound the period on their own.
    period = timing["clock_period"]
    low_phase = period - timing["clock_fall"] - outputs
    if not low_phase > 0:
        raise MeasurementError("the seq path needs no low phase, which cannot be")
    figures["seq_low_phase_ns"] = low_phase
    figures["tester_mhz_at_half_duty"] = 1e3 / (2.0 * low_phase)
    figures["tester_duty_pct_at_100mhz"] = 100.0 * (1.0 - low_phase / 10.0)
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.flow")
    parser.add_argument("work")
    parser.add_argument("--design", default="vinca_testseq", choices=sorted(BUSES))
    options = parser.parse_args(arguments)
    work, bus, folder = Path(options.work), BUSES[options.design], flow_folder(options.design)
    test_mode = options.design in TEST_MODE
    try:
        timing = read_timing(work / "timing.txt", bus, test_mode)
        drc_errors = read_routing(work / "logs" / folder / "5_2_route.json")
        checks = read_checks(work / "checks.rpt")
        figures = measure(timing, drc_errors, checks, bus, test_mode)
        figures.update(read_size(work / "logs" / folder / "6_report.json"))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
