import json
import math
import sys
from pathlib import Path

from measure.waveform import MeasurementError, report

DESIGN = "sky130hd/vinca_testseq/base"
CORNERS = ("slow", "fast")
COUNTS = ("antenna_violations",)
CHECKS = ("max slew", "max capacitance", "max fanout")
# the pulse-width section has no title, only its column header
PULSE_WIDTH = ["Required", "Actual"]
SLACKS = tuple(f"{kind}_slack_{corner}" for kind in ("setup", "hold", "seq") for corner in CORNERS)
CLOCK = ("clock_period", "clock_fall")  # ns, as the SDC gives them
# beyond this a slack means that no path was timed
NO_PATH_NS = 1e3


def read_timing(path):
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
    for name in COUNTS + SLACKS + CLOCK:
        if name not in values:
            raise MeasurementError(f"{path}: no {name}")
    for name in COUNTS:
        if values[name] < 0 or values[name] != int(values[name]):
            raise MeasurementError(f"{path}: {name} is not a count")
    for name in SLACKS:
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


def measure(timing, drc_errors, checks):
    setup = min(timing[f"setup_slack_{corner}"] for corner in CORNERS)
    hold = min(timing[f"hold_slack_{corner}"] for corner in CORNERS)
    seq = min(timing[f"seq_slack_{corner}"] for corner in CORNERS)

    # seq launches on the falling edge and needs the low phase less its slack. The full-period paths
    # between registers bound the period on their own.
    period = timing["clock_period"]
    low_phase = period - timing["clock_fall"] - seq
    if not low_phase > 0:
        raise MeasurementError("the seq path needs no low phase, which cannot be")
    figures = {
        "violations": drc_errors + sum(int(timing[name]) for name in COUNTS) + sum(checks.values()),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[f"setup_slack_{corner}"]
        figures[f"hold_slack_{corner}_ns"] = timing[f"hold_slack_{corner}"]
    figures["seq_slack_ns"] = seq
    figures["seq_low_phase_ns"] = low_phase
    figures["tester_mhz_at_half_duty"] = 1e3 / (2.0 * low_phase)
    figures["tester_duty_pct_at_100mhz"] = 100.0 * (1.0 - low_phase / 10.0)
    return figures


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.flow WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(arguments[0])
    try:
        timing = read_timing(work / "timing.txt")
        drc_errors = read_routing(work / "logs" / DESIGN / "5_2_route.json")
        checks = read_checks(work / "checks.rpt")
        figures = measure(timing, drc_errors, checks)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
