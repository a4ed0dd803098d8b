import os
import sys
from pathlib import Path

from measure.testmode import ERROR, figure_of, simulate
from measure.waveform import MeasurementError, report

SOURCES = ["rtl/vinca_dwa.sv", "benches/dwa/dwa_tb.sv"]


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    try:
        log = simulate("dwa", SOURCES, folder)
        for line in log.splitlines():
            if line.startswith("dwa:") or ERROR.match(line):
                print(line, file=sys.stderr)
        figures = {"errors": figure_of(log, "errors")}
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
