import argparse
import re
import statistics
import sys
from pathlib import Path

from measure import dac_model, fit
from measure.linearity import FILENAME
from measure.spectrum import TIME_STEP_NS, sfdr, tone_codes
from measure.waveform import MeasurementError

SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
LOAD_OHM = 400.0  # the static SFDR of outn - outp does not depend on the load or the supply
SUPPLY = 1.8
REFERENCE = 31.25e-6
UNITS = {**{f"t{k}": 32 for k in range(1, 8)}, **{f"b{j}": 2 ** j for j in range(5)}}
UNIT = REFERENCE / 8  # vinca_bias takes 8 units at iin


def samples(run):
    """Every linearity sample folder of a signoff run folder, as {corner: {sample: folder}}."""
    root = Path(run) / "spec" / "linearity"
    if not root.is_dir():
        raise MeasurementError(f"{root}: no linearity runs")
    found = {}
    for folder in sorted(root.iterdir()):
        match = SAMPLE.match(folder.name)
        if match and folder.is_dir():
            found.setdefault(match.group(1), {})[int(match.group(2))] = folder
    if not found:
        raise MeasurementError(f"{root}: no CORNER_sample_K folders")
    return found


def sample_sfdr(cells, folder):
    """Model SFDR of the full-scale tone with dem_en low and high, in dBc, from one set of cell currents."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = dac_model.parameters(cells, LOAD_OHM, SUPPLY, REFERENCE)
    values["time_step"] = TIME_STEP_NS
    codes = tone_codes()
    (folder / dac_model.CODE_FILE).write_text("".join(f"{code}\n" for code in codes))
    compiled = dac_model.build(values, folder)
    result = []
    for dem_en in (False, True):
        outp, outn = dac_model.play(compiled, folder, dem_en)
        result.append(sfdr(outn - outp)[0])
    return tuple(result)


def summary(table):
    """Min, median and max of each mode, and the seed of the lowest figure with dem_en low."""
    if not table:
        raise MeasurementError("no samples to summarise")
    low = {sample: figures[0] for sample, figures in table.items()}
    high = {sample: figures[1] for sample, figures in table.items()}
    worst = min(low, key=lambda sample: (low[sample], sample))
    return {
        "low": (min(low.values()), statistics.median(low.values()), max(low.values())),
        "high": (min(high.values()), statistics.median(high.values()), max(high.values())),
        "worst_sample": worst,
        "worst_high_sample": min(high, key=lambda sample: (high[sample], sample)),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.sfdr_seeds")
    parser.add_argument("run", help="signoff run folder, for example build/signoff/vinca")
    parser.add_argument("--out", default="build/sfdr_seeds", help="folder for the model runs")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    try:
        found = samples(options.run)
        staircase = sample_sfdr({name: units * UNIT for name, units in UNITS.items()}, out / "staircase")
        print(f"exact staircase: {staircase[0]:.2f} dBc, dem_en high {staircase[1]:.2f} dBc")
        print("corner sample sfdr_dem_low_dbc sfdr_dem_high_dbc")
        results = {}
        for corner, folders in found.items():
            results[corner] = {}
            for sample, folder in sorted(folders.items()):
                cells = fit.cell_currents(folder / FILENAME)
                results[corner][sample] = sample_sfdr(cells, out / f"{corner}_sample_{sample}")
                print(f"{corner} {sample} {results[corner][sample][0]:.2f} {results[corner][sample][1]:.2f}",
                      flush=True)
        print("corner samples mode min median max worst_sample")
        for corner, table in results.items():
            figures = summary(table)
            for mode in ("low", "high"):
                least, middle, most = figures[mode]
                worst = figures["worst_sample" if mode == "low" else "worst_high_sample"]
                print(f"{corner} {len(table)} dem_en_{mode} {least:.2f} {middle:.2f} {most:.2f} {worst}")
    except MeasurementError as error:
        print(f"sfdr_seeds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
