#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from the sweep runs
# ---------------------------------------------------------------------------
"""Usage: datasheet_plots.py SWEEP_DIR DOC_DIR [--into DOC]

SWEEP_DIR is what scripts/datasheet.sh leaves (build/datasheet). The plots go
to DOC_DIR; with --into, tables of the curves' figures replace the lines
between the performance-figures markers of DOC. Each run is
checked against what it was asked for (input voltage, load current,
temperature) before its figures are used; a run that is missing, garbled or
off its point stops the script with a non-zero exit.
"""

import glob
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet_table  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LOAD_TOLERANCE = 0.02
VDD_TOLERANCE = 1e-3
TEMP_TOLERANCE = 0.01
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# ---------------------------------------------------------------------------
# run records
# ---------------------------------------------------------------------------
def spice_number(text):
    """A SPICE number with an optional scale suffix (2u, 3.5u, 0.6)."""
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def requested(command):
    """The --at settings of a signoff sim command line, as numbers."""
    settings = {}
    for name, value in re.findall(r"--at\s+(\w+)=(\S+)", command):
        if name in settings:
            raise MeasureError(f"{name} set twice in {command!r}")
        settings[name] = spice_number(value)
    return settings


def read_figures(path):
    """Figures a post script printed, one "name = number" a line."""
    if not os.path.isfile(path):
        raise MeasureError(f"no figures {path}")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise MeasureError(f"{path}:{number}: not a figure: {line.strip()!r}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}")
            if not np.isfinite(value):
                raise MeasureError(f"{path}:{number}: non-finite figure")
            figures[match.group(1)] = value
    if not figures:
        raise MeasureError(f"{path}: no figure")
    return figures


def run_temperature(path):
    """The one temperature ngspice reports it simulated at."""
    if not os.path.isfile(path):
        raise MeasureError(f"no log {path}")
    with open(path) as handle:
        found = set(re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", handle.read()))
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} analysis temperatures, expected one")
    return float(found.pop())


def load_current(table):
    """Mean load current over the regulation window (the last 20 us of whole periods)."""
    time = table["time"]
    start, stop = measure.whole_periods(time[-1] - measure.REGULATION_WINDOW, time[-1])
    return measure.mean(time, table["i(vload)"], start, stop)


def check_point(table, asked, log_path):
    """Raises unless the run simulated the input, load and temperature asked for."""
    if "vdd" in asked:
        vin = float(np.median(table["v(vin)"]))
        if abs(vin - asked["vdd"]) > VDD_TOLERANCE:
            raise MeasureError(f"input {vin:g} V, asked {asked['vdd']:g} V")
    if "iload" in asked:
        load = load_current(table)
        if abs(load - asked["iload"]) > LOAD_TOLERANCE * asked["iload"]:
            raise MeasureError(f"load {load * 1e6:.4g} uA, asked {asked['iload'] * 1e6:.4g} uA")
    if "temp" in asked:
        temp = run_temperature(log_path)
        if abs(temp - asked["temp"]) > TEMP_TOLERANCE:
            raise MeasureError(f"simulated at {temp:g} C, asked {asked['temp']:g} C")


class Run:
    """One signoff sim run of the sweep: its request, figures and table."""

    def __init__(self, sweep_dir, tag):
        command_path = os.path.join(sweep_dir, tag + ".cmd")
        if not os.path.isfile(command_path):
            raise MeasureError(f"run {tag} was never started ({command_path})")
        with open(command_path) as handle:
            command = handle.read()
        self.tag = tag
        self.bench = command.split()[3]
        self.asked = requested(command)
        folders = glob.glob(os.path.join(sweep_dir, tag, "spec", self.bench, "*"))
        if len(folders) != 1:
            raise MeasureError(f"run {tag}: {len(folders)} run folders, expected one")
        folder = folders[0]
        self.figures = read_figures(os.path.join(folder, "post.log"))
        columns = ["time", "v(vin)", "v(vout)"] + (["i(vload)"] if "iload" in self.asked else [])
        self.table = measure.read_table(os.path.join(folder, self.bench + ".dat"), columns)
        check_point(self.table, self.asked, os.path.join(folder, "run.log"))

    def figure(self, name):
        if name not in self.figures:
            raise MeasureError(f"run {self.tag} printed no {name}")
        return self.figures[name]


def sweep_runs(sweep_dir, name):
    """Every run of a sweep, in the order it was listed."""
    path = os.path.join(sweep_dir, name + ".runs")
    if not os.path.isfile(path):
        raise MeasureError(f"no sweep {path}")
    with open(path) as handle:
        tags = [line.split()[0] for line in handle if line.strip()]
    if not tags:
        raise MeasureError(f"{path}: no run")
    return [Run(sweep_dir, tag) for tag in tags]


def largest_regulated(loads, regulated):
    """Largest load below the first step that does not regulate.

    Returns (largest, first_failing); first_failing is None when every step
    regulated, so the limit is only known to lie above the largest step.
    """
    order = np.argsort(loads)
    largest, failing = None, None
    for index in order:
        if regulated[index]:
            largest = loads[index]
        else:
            failing = loads[index]
            break
    if largest is None:
        raise MeasureError("the first load step does not regulate")
    return largest, failing


# ---------------------------------------------------------------------------
# plots
# ---------------------------------------------------------------------------
def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.grid(alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path} written")


def plot_efficiency(runs, path):
    figure, axes = new_figure()
    for vdd in sorted({run.asked["vdd"] for run in runs}):
        points = sorted((run.asked["iload"] * 1e6, run.figure("eta_pct"))
                        for run in runs if run.asked["vdd"] == vdd)
        axes.plot(*zip(*points), marker="o", label=f"vin {vdd:g} V")
    axes.plot([5], [40], "^", color="tab:red", label="specification, 5 uA from 0.6 V")
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("Efficiency against load, typical, 25 C (schematic)", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_load(light, steps, path):
    """Mean output and ripple against load; the limit comes from the steps alone."""
    loads = np.array([run.asked["iload"] * 1e6 for run in steps])
    regulated = np.array([run.figure("regulates") == 1 for run in steps])
    largest, failing = largest_regulated(loads, regulated)
    runs = sorted(light + steps, key=lambda run: run.asked["iload"])
    loads = np.array([run.asked["iload"] * 1e6 for run in runs])
    means = np.array([run.figure("vout_mean_v") for run in runs])
    ripples = np.array([run.figure("ripple_mv") for run in runs])
    regulated = np.array([run.figure("regulates") == 1 for run in runs])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for axes, values in ((upper, means), (lower, ripples)):
        axes.plot(loads, values, color="tab:blue", linewidth=0.8)
        labels = ("regulates", "does not regulate") if axes is upper else (None, None)
        axes.plot(loads[regulated], values[regulated], "o", color="tab:blue", label=labels[0])
        axes.plot(loads[~regulated], values[~regulated], "o", markerfacecolor="white",
                  color="tab:blue", label=labels[1])
        axes.grid(alpha=0.3)
    upper.axhspan(1.125, 1.275, color="tab:green", alpha=0.12, label="1.2 V +-75 mV")
    upper.set_ylabel("mean output (V)")
    upper.legend(fontsize=7, loc="lower left")
    lower.axhline(60, color="tab:red", linestyle="--", linewidth=0.8, label="60 mV")
    lower.set_ylabel("ripple (mV)")
    lower.set_xlabel("load current (uA)")
    lower.legend(fontsize=7, loc="upper right")
    title = f"Output against load, slow_cold, 0.6 V: regulates to {largest:g} uA"
    if failing is None:
        title += " (every step)"
    upper.set_title(title + " (schematic)", fontsize=10)
    save(figure, path)
    return largest, failing


def plot_wake(run, path):
    table = run.table
    time = table["time"]
    if "v(pd)" not in table:
        raise MeasureError(f"run {run.tag} has no v(pd)")
    enable = measure.enable_time(table)
    wake_us = run.figure("wake_us")
    figure, axes = new_figure()
    axes.plot((time - enable) * 1e6, table["v(vout)"], linewidth=0.8, label="vout")
    axes.axvline(wake_us, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"wake-up {wake_us:.1f} us")
    axes.axhspan(1.125, 1.275, color="tab:green", alpha=0.12, label="1.2 V +-75 mV")
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("Wake-up at 5 uA, 200 pF, typical, 0.6 V (schematic)", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path)


def plot_ripple(runs, path, periods=10):
    figure, panels = plt.subplots(len(runs), 1, figsize=FIGURE_SIZE, sharex=True)
    for axes, (label, run) in zip(np.atleast_1d(panels), runs):
        time, vout = run.table["time"], run.table["v(vout)"]
        start = time[-1] - periods * measure.CLOCK_PERIOD
        inside = time >= start
        axes.plot((time[inside] - start) * 1e6, vout[inside] * 1e3, linewidth=0.8)
        axes.set_ylabel("vout (mV)")
        axes.set_title(f"{label}: ripple {run.figure('ripple_mv'):.1f} mV pk-pk over 20 us",
                       fontsize=9)
        axes.grid(alpha=0.3)
    axes.set_xlabel(f"time over the last {periods} clock periods (us)")
    save(figure, path)


def plot_powerdown(runs, path):
    figure, axes = new_figure()
    corners = []
    for run in runs:
        corner = run.tag.split(".")[1]
        if corner not in corners:
            corners.append(corner)
    for corner in corners:
        points = sorted((run.asked["temp"], run.figure("iin_na"))
                        for run in runs if run.tag.split(".")[1] == corner)
        axes.plot(*zip(*points), marker="o", label=corner)
    axes.plot([70], [150], "v", color="tab:red", label="specification, 70 C")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("power-down input current (nA)")
    axes.set_title("Power-down input current, 0.8 V, clock running (schematic)", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, path)


def figure_tables(commit, efficiency, slow_cold, largest, failing, wake, ripples, powerdown):
    """Markdown tables of the figures behind the plots."""
    lines = [f"These figures come from `make datasheet` at commit {commit} (schematic, no mismatch).",
             "The efficiency at typical and 25 C is given in the following table, in percent.", ""]
    supplies = sorted({run.asked["vdd"] for run in efficiency})
    loads = sorted({run.asked["iload"] for run in efficiency})
    lines.append("| load (uA) | " + " | ".join(f"vin {vdd:g} V" for vdd in supplies) + " |")
    lines.append("|---|" + "---|" * len(supplies))
    for load in loads:
        cells = []
        for vdd in supplies:
            found = [run for run in efficiency if run.asked["vdd"] == vdd and run.asked["iload"] == load]
            cells.append(f"{found[0].figure('eta_pct'):.1f}" if found else "not run")
        lines.append(f"| {load * 1e6:g} | " + " | ".join(cells) + " |")
    lines += ["", "The loads run at slow_cold and 0.6 V are given in the following table. "
              f"The output regulates up to {largest:g} uA"
              + (f" and not at {failing:g} uA." if failing is not None else
                 ", the largest step run, so the limit lies above it."), "",
              "| load (uA) | mean output (V) | ripple (mV pk-pk) | efficiency (%) | regulates |",
              "|---|---|---|---|---|"]
    for run in sorted(slow_cold, key=lambda run: run.asked["iload"]):
        lines.append(f"| {run.asked['iload'] * 1e6:g} | {run.figure('vout_mean_v'):.4f} | "
                     f"{run.figure('ripple_mv'):.1f} | {run.figure('eta_pct'):.1f} | "
                     f"{'yes' if run.figure('regulates') == 1 else 'no'} |")
    lines += ["", f"The wake-up time at typical and 0.6 V with 5 uA is {wake.figure('wake_us'):.1f} us. "
              "The ripple over the 20 us window at 5 uA is "
              + " and ".join(f"{run.figure('ripple_mv'):.1f} mV at {label}" for label, run in ripples) + ".",
              "", "The power-down input current at 0.8 V with the clock running is given in the following "
              "table, in nA.", ""]
    corners = []
    for run in powerdown:
        corner = run.tag.split(".")[1]
        if corner not in corners:
            corners.append(corner)
    lines.append("| temperature (C) | " + " | ".join(corners) + " |")
    lines.append("|---|" + "---|" * len(corners))
    for temp in sorted({run.asked["temp"] for run in powerdown}):
        cells = []
        for corner in corners:
            found = [run for run in powerdown
                     if run.tag.split(".")[1] == corner and run.asked["temp"] == temp]
            cells.append(f"{found[0].figure('iin_na'):.3g}" if found else "not run")
        lines.append(f"| {temp:g} | " + " | ".join(cells) + " |")
    return lines


def main(argv):
    arguments = argv[1:]
    into = None
    if "--into" in arguments:
        index = arguments.index("--into")
        if index + 1 >= len(arguments):
            raise MeasureError("--into needs a document")
        into = arguments[index + 1]
        del arguments[index:index + 2]
    if len(arguments) != 2:
        raise MeasureError("usage: datasheet_plots.py SWEEP_DIR DOC_DIR [--into DOC]")
    sweep_dir, doc_dir = arguments
    efficiency = sweep_runs(sweep_dir, "efficiency")
    light = sweep_runs(sweep_dir, "light")
    limit = sweep_runs(sweep_dir, "limit")
    curves = {run.tag: run for run in sweep_runs(sweep_dir, "curves")}
    powerdown = sweep_runs(sweep_dir, "powerdown")
    for tag in ("wake.tt", "ripple.fast_hot"):
        if tag not in curves:
            raise MeasureError(f"no run {tag} in the curves sweep")

    plot_efficiency(efficiency, os.path.join(doc_dir, "datasheet_efficiency.png"))
    largest, failing = plot_load(light, limit, os.path.join(doc_dir, "datasheet_load_limit.png"))
    plot_wake(curves["wake.tt"], os.path.join(doc_dir, "datasheet_wake.png"))
    typical = [run for run in efficiency
               if np.isclose(run.asked["vdd"], 0.6) and np.isclose(run.asked["iload"], 5e-6, rtol=1e-9, atol=0)]
    if len(typical) != 1:
        raise MeasureError("no 5 uA, 0.6 V run in the efficiency sweep")
    ripples = [("tt, 0.6 V", typical[0]), ("fast_hot, 0.8 V", curves["ripple.fast_hot"])]
    plot_ripple(ripples, os.path.join(doc_dir, "datasheet_ripple.png"))
    plot_powerdown(powerdown, os.path.join(doc_dir, "datasheet_powerdown.png"))
    print(f"largest regulated load at slow_cold 0.6 V = {largest:g} uA")
    print("first load step that does not regulate = "
          + (f"{failing:g} uA" if failing is not None else "none run"))
    if into:
        commit_path = os.path.join(sweep_dir, "commit.txt")
        if not os.path.isfile(commit_path):
            raise MeasureError(f"no {commit_path}")
        with open(commit_path) as handle:
            commit = handle.read().strip()
        lines = figure_tables(commit, efficiency, light + limit, largest, failing, curves["wake.tt"], ripples,
                              powerdown)
        try:
            datasheet_table.splice(into, "performance figures", "datasheet_plots.py", lines)
        except datasheet_table.TableError as error:
            raise MeasureError(str(error))
        print(f"{into}: performance figures written")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        sys.exit(1)
