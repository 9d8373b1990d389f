#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# burst.py  the model under the sensor node's burst load
# ---------------------------------------------------------------------------
"""The burst bench: the model, fitted at the corner by model/fit.py's code,
from a charged output under 5 uA for 1 ms in every 10 ms, over six periods.
Its figures are the model's, over the last five whole periods.

Usage: burst.py                 the bench (in $SIGNOFF_DIR, as signoff runs it)
       burst.py --compare DIR   in the folder of a finished burst run: the
                                transistors and the model over the same first
                                50 us, their wall times, and the burst plot
"""

import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import fit  # noqa: E402
import measure  # noqa: E402

BURST_PERIOD = 10e-3
BURST_ON = 1e-3
BURST_PERIODS = 6
BURST_SETTLE_PERIODS = 1
BURST_START_V = 1.2
BURST_TRACE_DT = 1e-6
IDLE_AFTER_LOAD = 2e-3
COMPARE_TIME = 50e-6
PLOT = os.path.join(ROOT, "doc", "burst_model.png")


def whole_period_window(table):
    start = BURST_SETTLE_PERIODS * BURST_PERIOD
    stop = BURST_PERIODS * BURST_PERIOD
    if table["time"][-1] < stop * (1 - 1e-9):
        raise fit.FitError(f"the burst trace ends at {table['time'][-1] * 1e3:.3f} ms, before {stop * 1e3:g} ms")
    return start, stop


def burst_figures(table, vin, decoupling=fit.DECOUPLING):
    """Extremes, mean input current and efficiency over whole burst periods."""
    time, vout = table["time"], table["v(vout)"]
    start, stop = whole_period_window(table)
    low, high = measure.extremes(time, vout, start, stop)
    at = lambda name, moment: float(np.interp(moment, time, table[name]))
    charge = at("q(vin)", stop) - at("q(vin)", start)
    load = at("e(load)", stop) - at("e(load)", start)
    stored = decoupling / 2 * (at("v(vout)", stop) ** 2 - at("v(vout)", start) ** 2)
    if charge <= 0:
        raise fit.FitError("no input charge over the burst periods")
    # no load: from 2 ms after the last burst to the end of its period
    idle_start, idle_stop = stop - BURST_PERIOD + BURST_ON + IDLE_AFTER_LOAD, stop
    idle_charge = at("q(vin)", idle_stop) - at("q(vin)", idle_start)
    return {
        "vout_min_v": low,
        "vout_max_v": high,
        "iin_mean_ua": charge / (stop - start) * 1e6,
        "eta_pct": 100 * (load + stored) / (vin * charge),
        "iin_idle_na": idle_charge / (idle_stop - idle_start) * 1e9,
        "periods": int(round((stop - start) / BURST_PERIOD)),
    }


def run_burst(work, vdd, parameters, binary):
    trace, seconds = fit.run_model(work, binary, parameters, os.path.join(work, "model_burst.dat"), vdd,
                                   BURST_PERIODS * BURST_PERIOD, load_period=BURST_PERIOD, load_on=BURST_ON,
                                   vout0=BURST_START_V, trace_dt=BURST_TRACE_DT)
    return fit.model_table(trace), seconds


def bench():
    work, header, netlist, vdd = fit.environment()
    fit.prepare(work, header, netlist)
    figures = fit.fit(work, vdd, parallel=True)
    parameters = fit.write_parameters(os.path.join(work, "sunlift_model.params"), figures)
    binary = fit.compile_model(work)
    table, seconds = run_burst(work, vdd, parameters, binary)
    print(f"burst figures from the model (model/sunlift.sv) fitted at this corner, over whole periods;"
          f" {BURST_PERIODS * BURST_PERIOD * 1e3:g} ms in {seconds:.1f} s")
    for name, value in burst_figures(table, vdd).items():
        print(f"{name} = {value:.6g}")
    return 0


# ---------------------------------------------------------------------------
# make burst: transistors against the model, and the plot
# ---------------------------------------------------------------------------
def write_start_deck(work):
    path = os.path.join(work, "burst_start.sp")
    with open(os.path.join(fit.DECKS, "burst_start.sp")) as source, open(path, "w") as handle:
        handle.write(source.read())
    return path


def compare(work):
    work = os.path.abspath(work)
    for name in ("header.spice", "cells.spice", "sunlift_model.params", "model_burst.dat"):
        if not os.path.isfile(os.path.join(work, name)):
            raise fit.FitError(f"{work} holds no {name}: run the burst bench there first")
    vdd = float(np.median(fit.model_table(os.path.join(work, "model_burst.dat"))["v(vin)"]))
    fit.prepare(work, os.path.join(work, "header.spice"), os.path.join(work, "cells.spice"))
    parameters = os.path.join(work, "sunlift_model.params")
    burst = burst_figures(fit.model_table(os.path.join(work, "model_burst.dat")), vdd)
    print("burst figures from the model, over whole periods:")
    for name, value in burst.items():
        print(f"  {name} = {value:.6g}")

    path, macro_seconds = fit.ngspice(work, write_start_deck(work), "burst_start.dat")
    macro = measure.read_table(path, ["time", "v(vout)"])
    binary = fit.compile_model(work)
    trace, model_seconds = fit.run_model(work, binary, parameters, os.path.join(work, "model_start.dat"), vdd,
                                         COMPARE_TIME, vout0=BURST_START_V)
    model = fit.model_table(trace)
    simulated_ms = COMPARE_TIME * 1e3
    print(f"first {COMPARE_TIME * 1e6:g} us of the burst from {BURST_START_V} V, 5 uA on, tt {vdd} V:")
    print(f"  transistors: {macro_seconds / simulated_ms:.4g} s of wall time per simulated ms,"
          f" mean vout {measure.mean(macro['time'], macro['v(vout)'], 0, COMPARE_TIME):.4f} V")
    print(f"  model:       {model_seconds / simulated_ms:.4g} s of wall time per simulated ms,"
          f" mean vout {measure.mean(model['time'], model['v(vout)'], 0, COMPARE_TIME):.4f} V")
    print(f"  ratio:       {macro_seconds / model_seconds:.4g} (transistors over model)")
    plot(fit.model_table(os.path.join(work, "model_burst.dat")), vdd)
    print(f"plot: {PLOT}")


def plot(table, vdd):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, vout = table["time"], table["v(vout)"]
    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=100)
    for axis, (start, stop) in ((whole, (0, time[-1])), (zoom, (BURST_PERIOD - 0.1e-3, BURST_PERIOD + 1.3e-3))):
        inside = (time >= start) & (time <= stop)
        axis.plot(time[inside] * 1e3, vout[inside], linewidth=0.6, color="tab:blue")
        for band in (measure.VOUT_TARGET - measure.VOUT_TOLERANCE, measure.VOUT_TARGET + measure.VOUT_TOLERANCE):
            axis.axhline(band, color="grey", linewidth=0.6, linestyle="--")
        for period in range(BURST_PERIODS):
            axis.axvspan(period * BURST_PERIOD * 1e3, (period * BURST_PERIOD + BURST_ON) * 1e3,
                         color="tab:orange", alpha=0.15, linewidth=0)
        axis.set_xlim(start * 1e3, stop * 1e3)
        axis.set_ylabel("vout (V)")
    whole.set_title(f"Model, burst load 5 uA for 1 ms in 10 ms, tt {vdd} V", fontsize=9)
    zoom.set_xlabel("time (ms)")
    figure.tight_layout()
    figure.savefig(PLOT)


def main(argv):
    if len(argv) == 1:
        return bench()
    if len(argv) == 3 and argv[1] == "--compare":
        return compare(argv[2])
    raise fit.FitError("usage: burst.py [--compare DIR]")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (fit.FitError, measure.MeasureError) as error:
        print(f"burst.py: {error}", file=sys.stderr)
        sys.exit(1)
