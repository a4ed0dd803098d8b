import re
import subprocess
import sys
from pathlib import Path

from measure.decks import ROOT, cpu_seconds
from measure.testmode import figure_of
from measure.waveform import MeasurementError, report, run_folder

TOP = "model_check_tb"
BENCH = ROOT / "benches" / "model" / "model_check_tb.sv"
MODEL = [ROOT / "rtl" / "vinca_dac_model.sv", ROOT / "rtl" / "vinca_testseq.sv", ROOT / "rtl" / "vinca_dwa.sv"]
MEASURED = re.compile(r"^measured (\w+) (\S+) against (\S+)$")


def measured(log):
    """The timing figures that the bench measured on the model, by name."""
    figures = {}
    for line in log.splitlines():
        match = MEASURED.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{match.group(1)}: not a number: {match.group(2)}") from None
    return figures


def simulate(folder, sources=None, overrides=None):
    """Compile and run the bench with the model, and return its log."""
    folder = Path(folder)
    sources = [BENCH, *MODEL] if sources is None else sources
    for source in sources:
        if not Path(source).is_file():
            raise MeasurementError(f"{source}: no such file")
    program = folder / "model_check.vvp"
    flags = [f"-P{TOP}.{name}={value}" for name, value in (overrides or {}).items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), *flags, *map(str, sources)],
                              capture_output=True, text=True)
    (folder / "model_check_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on the model bench:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "model_check.log").write_text(log)
    if ran.returncode != 0:
        raise MeasurementError(f"vvp failed on the model bench with exit {ran.returncode}")
    return log


def measure(folder, sources=None, overrides=None):
    log = simulate(folder, sources, overrides)
    for line in log.splitlines():
        if line.startswith("model_check:"):
            print(line, file=sys.stderr)
    figures = {"errors": figure_of(log, "errors")}
    figures.update(measured(log))
    return figures


def main():
    try:
        folder = run_folder()
        folder.mkdir(parents=True, exist_ok=True)
        figures = measure(folder)
    except (MeasurementError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = cpu_seconds()
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
