import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waveform import MeasurementError, report

SEQUENCER = "rtl/vinca_testseq.sv"
MODEL = ["rtl/vinca_dac_model.sv", "rtl/vinca_dwa.sv"]
BENCHES = {
    "sequence": ([SEQUENCER, *MODEL, "benches/testmode/sequence_tb.sv"], "failures"),
    "reset": ([SEQUENCER, "benches/testmode/reset_tb.sv"], "unknown_outputs"),
}

# Figures that a bench prints beside its count, reported and not judged
PRINTED = {"sequence": ["undithered_error_lsb"]}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FINISH = re.compile(r"\$finish called at")
# Icarus prints $error and $fatal of any module, the model's unknown code among them, with this prefix
ERROR = re.compile(r"^(ERROR|FATAL)\b")


def figure_of(log, name):
    """The bench's count under name, plus every error that a module reported through $error or $fatal."""
    values = []
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == name:
            try:
                values.append(int(match.group(2)))
            except ValueError:
                raise MeasurementError(f"{name}: not a count: {match.group(2)}") from None
    if not values:
        raise MeasurementError(f"the bench printed no {name}")
    if len(values) > 1:
        raise MeasurementError(f"the bench printed {name} {len(values)} times")
    if values[0] < 0:
        raise MeasurementError(f"{name}: a negative count")
    if not any(FINISH.search(line) for line in log.splitlines()):
        raise MeasurementError("the bench did not reach $finish")
    errors = sum(1 for line in log.splitlines() if ERROR.match(line.strip()))
    return values[0] + errors


def printed_figure(log, name):
    """A number that the bench printed exactly once under name."""
    values = [match.group(2) for match in map(FIGURE.match, (line.strip() for line in log.splitlines()))
              if match and match.group(1) == name]
    if len(values) != 1:
        raise MeasurementError(f"the bench printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{name}: not a number: {values[0]}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasurementError(f"{name}: not finite")
    return value


def simulate(name, sources, folder):
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    for source in sources:
        if not Path(source).is_file():
            raise MeasurementError(f"{source}: no such file")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *sources],
                              capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on the {name} bench:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise MeasurementError(f"vvp failed on the {name} bench with exit {ran.returncode}")
    return ran.stdout + ran.stderr


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, (sources, figure) in BENCHES.items():
            log = simulate(name, sources, folder)
            for line in log.splitlines():
                if line.startswith("testmode:") or ERROR.match(line):
                    print(line, file=sys.stderr)
            figures[figure] = figure_of(log, figure)
            for extra in PRINTED.get(name, []):
                figures[extra] = printed_figure(log, extra)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
