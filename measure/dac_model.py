import subprocess
from pathlib import Path

import numpy as np

from measure.fit import CELLS
from measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "model" / "vinca_dac_model_tb.sv", ROOT / "rtl" / "vinca_dac_model.sv",
           ROOT / "rtl" / "vinca_testseq.sv", ROOT / "rtl" / "vinca_dwa.sv"]
TOP = "vinca_dac_model_tb"
CODE_FILE = "model_codes.txt"
SAMPLE_FILE = "model_samples.txt"
LOG_FILE = "model.log"


def parameters(cells, load_ohm, supply, reference, timing=None):
    """Parameters of vinca_dac_model from cell currents (A) fitted at a reference current (A), the load and
    the supply, and optionally the timing in ns (delay, time_constant_on, time_constant_off).

    The model is driven with that same reference, so its levels are the fitted ones until reference_in is
    changed.
    """
    missing = [name for name in CELLS if name not in cells]
    if missing:
        raise MeasurementError(f"no current for {', '.join(missing)}")
    values = {f"current_{name}": cells[name] for name in CELLS}
    values.update(reference=reference, reference_in=reference, load_resistance=load_ohm, supply=supply)
    timing = dict(timing or {})
    unknown = set(timing) - {"delay", "time_constant_on", "time_constant_off"}
    if unknown:
        raise MeasurementError(f"no timing parameter {', '.join(sorted(unknown))}")
    values.update(timing)
    for name, value in values.items():
        if not (np.isfinite(value) and (value > 0 or name == "delay" and value >= 0)):
            raise MeasurementError(f"model parameter {name} = {value} is not a positive number")
    return values


def execute(command, folder, mode):
    log = Path(folder) / LOG_FILE
    try:
        with log.open(mode) as handle:
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")
    # $error in the model leaves the exit status at 0
    if "ERROR" in log.read_text():
        raise MeasurementError(f"the model reported an error, see {log}")


def build(values, folder):
    """Compile the model and its bench with the given parameter overrides."""
    compiled = Path(folder) / "model.vvp"
    overrides = [f"-P{TOP}.{name}={value:.12e}" for name, value in values.items()]
    execute(["iverilog", "-g2012", "-o", str(compiled), *overrides, *map(str, SOURCES)], folder, "w")
    return compiled


def play(compiled, folder, dem_en=False):
    """Play the code file of the folder and return outp and outn at the end of every update."""
    folder = Path(folder)
    code_path, sample_path = folder / CODE_FILE, folder / SAMPLE_FILE
    sample_path.unlink(missing_ok=True)
    execute(["vvp", "-n", str(compiled), f"+codes={code_path}", f"+samples={sample_path}", f"+dem_en={int(dem_en)}"],
            folder, "a")
    count = sum(1 for line in code_path.read_text().splitlines() if line.strip())
    if not sample_path.is_file():
        raise MeasurementError(f"{sample_path}: the model wrote no samples")
    try:
        samples = np.loadtxt(sample_path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{sample_path}: {error}") from None
    if samples.shape != (count, 2) or not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{sample_path}: {samples.shape[0]} samples of {count} codes")
    return samples[:, 0], samples[:, 1]


def run(values, codes, folder, dem_en=False):
    """Play codes through the model in Icarus with the given parameters, the rotation on with dem_en."""
    codes = [int(code) for code in codes]
    if not codes or min(codes) < 0 or max(codes) > 255:
        raise MeasurementError("the model takes codes 0 to 255")
    (Path(folder) / CODE_FILE).write_text("".join(f"{code}\n" for code in codes))
    return play(build(values, folder), folder, dem_en)
