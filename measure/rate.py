import argparse
import sys

import numpy as np

from measure.decks import ROOT, cpu_seconds, run_deck
from measure.tone import stimulus
from measure.waveform import MeasurementError, column, mean_over, read_table, report, run_folder

RATES_MHZ = (10, 25, 50, 100)
LEAD = 4  # updates before the mean is taken
UPDATES = 20
SEED = 1
HELD_CODE = 128
UNIT_A = 1e-3 / 256
LOAD_OHM = 400.0
TEST_PERIOD_S = 10e-9
TEST_FIRST_EDGE_S = 60e-9  # the tester clock rises at 10 ns and each 10 ns after; code 0 is taken at 20 ns
TEST_UPDATES = 12
RUN_ON_S = 1e-9  # past the last edge, which the simulator's final time point may fall just short of


def patterns(updates=LEAD + UPDATES, seed=SEED):
    """A busy pattern of uniform random codes from a fixed seed, in which each bit toggles on half of the
    updates, and a held mid-scale code with the clock running."""
    generator = np.random.default_rng(seed)
    return {"busy": generator.integers(0, 256, updates), "held": np.full(updates, HELD_CODE)}


def supply_currents(table, start, stop):
    """Mean current into the macro from each supply over start to stop, in A. The loads return to vdda in the
    application, so their source counts as vdda. ngspice gives a source's current into its positive node."""
    time = column(table, "time")
    currents = {
        "vdda": -column(table, "i(vdda)") - column(table, "i(vload)"),
        "vddd": -column(table, "i(vddd)"),
        "iref": column(table, "i(viref)"),
    }
    return {name: mean_over(time, current, start, stop) for name, current in currents.items()}


def check_ramp(table, first_edge, period, count, step_v=UNIT_A * LOAD_OHM):
    """The sequencer must step outp down by one code at each of count updates from first_edge: every step
    between 0.5 and 1.5 times the nominal 400 ohm x I_unit, read 0.5 ns before each edge."""
    time, outp = column(table, "time"), column(table, "v(outp)")
    reads = first_edge + period * np.arange(count + 1) - 0.5e-9
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise MeasurementError("the test-mode reads lie outside the run")
    steps = -np.diff(np.interp(reads, time, outp)) / step_v
    if not np.all((steps > 0.5) & (steps < 1.5)):
        raise MeasurementError(f"outp does not step one code an update in test mode: {np.round(steps, 2).tolist()}")


def charge_fit(rates_hz, currents):
    """Least-squares line I = I_0 + Q f through the mean current at each update rate: the current with the
    clock stopped, I_0, and the charge drawn per update, Q."""
    rates_hz = np.asarray(rates_hz, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if rates_hz.size < 2 or rates_hz.shape != currents.shape or np.ptp(rates_hz) <= 0:
        raise MeasurementError("the fit needs two or more distinct rates, each with one current")
    charge, static = np.polyfit(rates_hz, currents, 1)
    return float(static), float(charge)


def measure(folder, truncation, test_truncation, rates_mhz, chosen, dem="low"):
    figures = {}
    for pattern, codes in patterns().items():
        if pattern not in chosen:
            continue
        vddd = []
        for rate in rates_mhz:
            period = 1e-6 / rate
            name = f"rate_{pattern}_{rate:g}mhz"
            (folder / f"{name}_codes.spice").write_text(stimulus(codes, period=period))
            stop = (len(codes) + 1) * period
            run_deck(name, folder, ROOT / "benches" / "datasheet" / "rate.sp",
                     (("$STOP_TIME", f"{stop + RUN_ON_S:.6g}"), ("$PERIOD", f"{period:.6g}"), ("$TRUNCATION", str(truncation)),
                      ("$CODES", f"{name}_codes.spice"), ("$DATA", f"{name}.dat"),
                      ("$DEM_LEVEL", "{vdd}" if dem == "high" else "0")))
            # code s is captured at edge s + 1, so the measured updates run from edge LEAD + 1 to the end
            means = supply_currents(read_table(folder / f"{name}.dat"), (LEAD + 1) * period, stop)
            for supply, current in means.items():
                scale = 1e6 if supply == "iref" else 1e3
                unit = "ua" if supply == "iref" else "ma"
                figures[f"{pattern}_{rate:g}mhz_{supply}_{unit}"] = current * scale
            figures[f"{pattern}_{rate:g}mhz_total_ma"] = (means["vdda"] + means["vddd"] + means["iref"]) * 1e3
            vddd.append(means["vddd"])
        static, charge = charge_fit([rate * 1e6 for rate in rates_mhz], vddd)
        figures[f"{pattern}_vddd_static_ma"] = static * 1e3
        figures[f"{pattern}_vddd_charge_pc"] = charge * 1e12

    # TEST MODE
    # The whole macro with its routed sequencer stepping the ramp at 100 MHz.
    if "test" not in chosen:
        figures["cpu_s"] = cpu_seconds()
        return figures
    stop = TEST_FIRST_EDGE_S + TEST_UPDATES * TEST_PERIOD_S
    run_deck("rate_test_100mhz", folder, ROOT / "benches" / "datasheet" / "testmode_supply.sp",
             (("$STOP_TIME", f"{stop + RUN_ON_S:.6g}"), ("$TRUNCATION", str(test_truncation)),
              ("$DATA", "rate_test_100mhz.dat")))
    table = read_table(folder / "rate_test_100mhz.dat")
    check_ramp(table, TEST_FIRST_EDGE_S, TEST_PERIOD_S, TEST_UPDATES)
    means = supply_currents(table, TEST_FIRST_EDGE_S, stop)
    figures["test_100mhz_vdda_ma"] = means["vdda"] * 1e3
    figures["test_100mhz_vddd_ma"] = means["vddd"] * 1e3
    figures["test_100mhz_iref_ua"] = means["iref"] * 1e6
    figures["test_100mhz_total_ma"] = (means["vdda"] + means["vddd"] + means["iref"]) * 1e3
    figures["cpu_s"] = cpu_seconds()
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.rate")
    parser.add_argument("--trtol", type=float, required=True, help="ngspice's truncation allowance")
    parser.add_argument("--test-trtol", type=float, required=True,
                        help="the truncation allowance of the test-mode run, at which the sequencer counts right")
    parser.add_argument("--patterns", default="busy,held,test", help="any of busy, held and test")
    parser.add_argument("--rates", default=",".join(str(rate) for rate in RATES_MHZ), help="update rates in MHz")
    parser.add_argument("--dem", choices=["low", "high"], default="low", help="dem_en level of the code patterns")
    options = parser.parse_args(arguments)
    try:
        rates = [float(rate) for rate in options.rates.split(",")]
        if min(rates) <= 0:
            raise MeasurementError("update rates must be positive")
        chosen = options.patterns.split(",")
        unknown = [name for name in chosen if name not in ("busy", "held", "test")]
        if unknown or not chosen:
            raise MeasurementError(f"unknown patterns {', '.join(unknown)}")
        figures = measure(run_folder(), options.trtol, options.test_trtol, rates, chosen, options.dem)
    except (MeasurementError, ValueError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
