#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  figures of the whole-macro benches from wrdata tables
# ---------------------------------------------------------------------------
"""Reads the table a whole-macro deck writes with wrdata and prints its figures.

Usage: measure.py BENCH [TABLE]   (BENCH: regulation, regulation_duty35,
regulation_duty65, regulation_load, idle, powerdown, wake, wake_charged, wake_pd_pulse,
wake_clock_pause, load_step, clkgen_timing)

TABLE defaults to $SIGNOFF_DIR/BENCH.dat. Every failure to read or decide raises,
so the script exits non-zero and prints no figure.
"""

import math
import os
import sys

import numpy as np

CLOCK_PERIOD = 500e-9
MEAN_WINDOW = 10e-6
SETTLE_BAND = 0.02
REGULATION_WINDOW = 20e-6
VOUT_TARGET = 1.2
VOUT_TOLERANCE = 0.075
STARTED_MIN_V = 1.0
DECOUPLING = 200e-12
IDLE_SETTLE = 10e-6
IDLE_BURST_GAP = 2e-6
START_TOLERANCE = 0.05
HOLD_MIN = 2 * CLOCK_PERIOD
HOLD_GUARD = 300e-9
EXIT_WINDOW = 5e-6

# vout at t = 0 that each whole-macro deck sets with .ic; a failed operating
# point drops .ic silently, so a run that starts elsewhere is not measured
START_VOUT = {
    "regulation": 0.0, "regulation_duty35": 0.0, "regulation_duty65": 0.0,
    "regulation_load": 1.2, "idle": 1.19, "powerdown": 0.0, "wake": 0.0,
    "wake_charged": 1.0, "wake_pd_pulse": 1.2, "wake_clock_pause": 1.2, "load_step": 1.2,
}


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# table input
# ---------------------------------------------------------------------------
def read_table(path, required):
    """wrdata with wr_singlescale and wr_vecnames: one header line, then rows."""
    if not os.path.isfile(path):
        raise MeasureError(f"no table {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not header:
        raise MeasureError(f"{path}: empty")
    names = [name.lower() for name in header]
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table[names[0]]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table["time"] = table[names[0]]
    return table


# ---------------------------------------------------------------------------
# waveform primitives
# ---------------------------------------------------------------------------
def crossings(time, value, level):
    """Interpolated times at which value crosses level, either direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transitions(time, value, low, high):
    """Mid-level crossing times of whole swings between low and high.

    A swing counts once it has passed both levels (a Schmitt trigger), so a
    plate that wobbles around mid-level while its load switches gives one
    transition; its time is the first mid-level crossing of the swing.
    """
    if not low < high:
        raise MeasureError(f"hysteresis levels {low:g}, {high:g} out of order")
    mids = crossings(time, value, (low + high) / 2)
    state, left, found = None, -np.inf, []
    for index in np.nonzero((value > high) | (value < low))[0]:
        now = bool(value[index] > high)
        if state is not None and now != state:
            inside = mids[(mids > left) & (mids <= time[index])]
            found.append(float(inside[0]))
        state, left = now, time[index]
    return np.array(found)


def plate_transitions(time, value, vin):
    """Toggles of a plate driven from vin: whole swings between vin/4 and 3 vin/4."""
    return transitions(time, value, vin / 4, 3 * vin / 4)


def integral(time, value, start, stop):
    """Trapezoid integral of value over [start, stop], ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} outside {time[0]:g}..{time[-1]:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean(time, value, start, stop):
    return integral(time, value, start, stop) / (stop - start)


def extremes(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, value)
    samples = np.concatenate((value[inside], ends))
    return float(samples.min()), float(samples.max())


def running_mean(time, value, width, step=1e-9):
    """Trailing mean over width, on a uniform grid from time[0] + width."""
    if time[-1] - time[0] <= width:
        raise MeasureError("record shorter than the running-mean width")
    grid = np.arange(time[0], time[-1] + step / 2, step)
    uniform = np.interp(grid, time, value)
    cumulative = np.concatenate(([0.0], np.cumsum((uniform[1:] + uniform[:-1]) * step / 2)))
    lag = int(round(width / step))
    return grid[lag:], (cumulative[lag:] - cumulative[:-lag]) / width


def settle_time(time, value, final, band, width=MEAN_WINDOW):
    """First time after which the trailing mean stays within band * final."""
    grid, smooth = running_mean(time, value, width)
    outside = np.nonzero(np.abs(smooth - final) > band * abs(final))[0]
    if outside.size == 0:
        return float(grid[0])
    if outside[-1] == grid.size - 1:
        return math.nan
    return float(grid[outside[-1] + 1])


def whole_periods(start, stop, period=CLOCK_PERIOD):
    """The latest window of whole clock periods ending at stop."""
    count = math.floor((stop - start) / period + 1e-6)
    if count < 1:
        raise MeasureError("window shorter than one clock period")
    return stop - count * period, stop


def input_power(table):
    """Power from the input supply and the bench's clock and reference sources."""
    power = -table["v(vin)"] * table["i(vvin)"]
    power = power - table["v(clksrc)"] * table["i(vclk)"]
    power = power - table["v(vrefsrc)"] * table["i(vvref)"]
    return power


def toggles(table, start, stop, vin):
    """Phase toggles (pa transitions) and clock edges inside the window."""
    pa_edges = plate_transitions(table["time"], table["v(xdut.pa)"], vin)
    clk_edges = crossings(table["time"], table["v(clksrc)"], vin / 2)
    count = lambda edges: int(np.sum((edges >= start) & (edges < stop)))
    return count(pa_edges), count(clk_edges), pa_edges


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------
COMMON = ["time", "v(vout)", "v(vin)", "i(vvin)", "v(clksrc)", "i(vclk)", "v(vrefsrc)", "i(vvref)",
          "v(xdut.pa)"]


def check_start(table, level, tolerance=START_TOLERANCE):
    """vout at the first point must be the deck's .ic level within tolerance."""
    first = float(table["v(vout)"][0])
    if abs(first - level) > tolerance:
        raise MeasureError(f"vout starts at {first:.4g} V, not {level:g} V +- {tolerance:g} V: "
                           "the operating point failed and .ic was dropped")
    return first


def hold_windows(pa_edges, clk_edges, start, stop):
    """Windows of whole clock periods inside the holds between toggles.

    A hold is a gap of at least HOLD_MIN between phase toggles; its window runs
    from the first clock edge HOLD_GUARD after the toggle to the last clock edge
    of the same sense before the next toggle, so it holds whole clock periods.
    """
    inside = pa_edges[(pa_edges >= start) & (pa_edges <= stop)]
    windows = []
    for left, right in zip(inside[:-1], inside[1:]):
        if right - left < HOLD_MIN:
            continue
        edges = clk_edges[(clk_edges >= left + HOLD_GUARD) & (clk_edges < right)]
        if edges.size < 3:
            continue
        first = edges[0]
        last = edges[-1] if (edges.size - 1) % 2 == 0 else edges[-2]
        if last - first >= CLOCK_PERIOD:
            windows.append((float(first), float(last)))
    return windows


def held_currents(table, start, stop, vin):
    """Input current and the output's own drain while the phases are held.

    i_hold_vin_ua: mean current from the input supply over the holds (the
    clock generator held, decisions, and what the held pump returns to vin).
    i_hold_vout_na: current drawn from vout over the holds beyond the load,
    -C dv/dt - i_load (the comparator, divider, clamp and the held pump's
    back-current), from vout's slope over each hold.
    """
    time = table["time"]
    pa_edges = plate_transitions(time, table["v(xdut.pa)"], vin)
    clk_edges = crossings(time, table["v(clksrc)"], vin / 2)
    windows = hold_windows(pa_edges, clk_edges, start, stop)
    if not windows:
        # a loop that never holds a whole period gives no held figure; said so
        return {"hold_windows": 0}
    span = sum(right - left for left, right in windows)
    charge_in = sum(integral(time, table["i(vvin)"], left, right) for left, right in windows)
    drain = 0.0
    for left, right in windows:
        dv = np.interp(right, time, table["v(vout)"]) - np.interp(left, time, table["v(vout)"])
        load = integral(time, table["i(vload)"], left, right)
        drain += -DECOUPLING * dv - load
    return {"hold_windows": len(windows), "hold_us": span * 1e6,
            "i_hold_vin_ua": -charge_in / span * 1e6, "i_hold_vout_na": drain / span * 1e9}


def regulation(table):
    time, vout = table["time"], table["v(vout)"]
    vin = float(np.median(table["v(vin)"]))
    start, stop = whole_periods(time[-1] - REGULATION_WINDOW, time[-1])
    vout_mean = mean(time, vout, start, stop)
    low, high = extremes(time, vout, start, stop)
    load = integral(time, vout * table["i(vload)"], start, stop)
    stored = DECOUPLING / 2 * (np.interp(stop, time, vout) ** 2 - np.interp(start, time, vout) ** 2)
    supplied = integral(time, input_power(table), start, stop)
    if supplied <= 0:
        raise MeasureError("no input power in the window")
    settled = settle_time(time, vout, vout_mean, SETTLE_BAND)
    phase_toggles, clock_edges, _ = toggles(table, start, stop, vin)
    in_band = abs(vout_mean - VOUT_TARGET) <= VOUT_TOLERANCE
    regulates = in_band and 0 < phase_toggles < clock_edges and settled <= start
    return {
        "vout_mean_v": vout_mean,
        "ripple_mv": (high - low) * 1e3,
        "eta_pct": 100 * (load + stored) / supplied,
        "regulates": int(regulates),
        "settle_us": (settled if not math.isnan(settled) else time[-1]) * 1e6,
        "toggles": phase_toggles,
        "edges": clock_edges,
        "iin_ua": supplied / (stop - start) / vin * 1e6,
        **held_currents(table, start, stop, vin),
    }


def idle(table):
    time = table["time"]
    vin = float(np.median(table["v(vin)"]))
    _, _, pa_edges = toggles(table, time[0], time[-1], vin)
    settled = pa_edges[pa_edges >= IDLE_SETTLE]
    # toggles come in bursts when the output has drooped to its threshold; the window
    # runs from the first toggle of the first burst to the first toggle of the last
    bursts = settled[np.concatenate(([True], np.diff(settled) > IDLE_BURST_GAP))] \
        if settled.size else settled
    if bursts.size < 2:
        raise MeasureError(f"{bursts.size} toggle bursts after {IDLE_SETTLE * 1e6:g} us: "
                           "no whole idle cycle")
    start, stop = bursts[0] - 20e-9, bursts[-1] - 20e-9
    supplied = integral(time, input_power(table), start, stop)
    return {
        "iin_na": supplied / (stop - start) / vin * 1e9,
        "toggle_cycles": bursts.size - 1,
        "vout_mean_v": mean(time, table["v(vout)"], start, stop),
    }


def powerdown(table):
    time = table["time"]
    vin = float(np.median(table["v(vin)"]))
    start, stop = whole_periods(time[-1] / 2, time[-1])
    supplied = integral(time, input_power(table), start, stop)
    return {
        "iin_na": supplied / (stop - start) / vin * 1e9,
        "vout_max_mv": extremes(time, table["v(vout)"], start, stop)[1] * 1e3,
    }


def wake(table, enable):
    time, vout = table["time"], table["v(vout)"]
    start, stop = whole_periods(time[-1] - MEAN_WINDOW, time[-1])
    final = mean(time, vout, start, stop)
    after = time >= enable
    settled = settle_time(time[after], vout[after], final, SETTLE_BAND)
    started = (not math.isnan(settled)) and settled <= start and final >= STARTED_MIN_V
    return {
        "wake_us": ((settled if started else time[-1]) - enable) * 1e6,
        "started": int(started),
        "vout_final_v": final,
    }


def exit_figures(table, enable):
    """The pump's largest forward junction voltage and lowest top plate (or
    v1) from the end of power-down to EXIT_WINDOW after it, from the deck's
    vjvec and vplate columns."""
    time = table["time"]
    if not time[0] <= enable < enable + EXIT_WINDOW <= time[-1]:
        raise MeasureError("the record does not hold the power-down exit window")
    _, vj_max = extremes(time, table["vjvec"], enable, enable + EXIT_WINDOW)
    plate_min, _ = extremes(time, table["vplate"], enable, enable + EXIT_WINDOW)
    return {"exit_vj_mv": vj_max * 1e3, "exit_plate_min_v": plate_min}


def event_time(table):
    """The one rising edge of the bench's event marker v(mark), 0 to 1 V."""
    time, mark = table["time"], table["v(mark)"]
    edges = crossings(time, mark, 0.5)
    if edges.size != 1:
        raise MeasureError(f"the event marker crosses 0.5 V {edges.size} times, expected once")
    if np.interp(edges[0] + 1e-9, time, mark) < np.interp(edges[0] - 1e-9, time, mark):
        raise MeasureError("the event marker falls: no event edge")
    return float(edges[0])


def load_step(table):
    """Output excursion and pump activity after a load step at the event."""
    time, vout = table["time"], table["v(vout)"]
    vin = float(np.median(table["v(vin)"]))
    event = event_time(table)
    low, high = extremes(time, vout, event, time[-1])
    before, _, _ = toggles(table, event - 4e-6, event, vin)
    after, edges, _ = toggles(table, event, time[-1], vin)
    return {
        "vout_min_v": low,
        "vout_max_v": high,
        "toggles_before": before,
        "toggles_after": after,
        "regulates": int(0 < after < edges and low >= VOUT_TARGET - VOUT_TOLERANCE
                         and high <= VOUT_TARGET + VOUT_TOLERANCE),
    }


# clkgen_timing segments: (start, stop, result, toggles expected on each edge)
CLKGEN_SEGMENTS = (
    ("early_lo", 1e-6, 4e-6, 1),
    ("early_hi", 4e-6, 7e-6, 0),
    ("absent", 7e-6, 10e-6, 1),
    ("late_lo", 10e-6, 13e-6, 1),
    ("swept_lo", 13e-6, 16e-6, 1),
)
EDGE_GUARD = 100e-9


def edge_response(clk_edges, pa_edges, pb_edges, start, stop, toggling=True):
    """Clock edges and phase toggles inside a segment.

    Returns the edge count, the toggle count, the toggles that follow another
    within a quarter period (one edge acting twice), each edge's delay to the
    next toggle within a period, and each toggle's distance to the nearest pb
    transition (pa and pb switch together).
    """
    edges = clk_edges[(clk_edges >= start + EDGE_GUARD) & (clk_edges < stop)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} clock edges in {start * 1e6:g}-{stop * 1e6:g} us")
    delays = []
    for edge in edges:
        later = pa_edges[(pa_edges >= edge) & (pa_edges < edge + CLOCK_PERIOD)]
        if later.size:
            delays.append(later[0] - edge)
    # where every edge should toggle, toggles are counted over the edge window shifted
    # by the shortest edge-to-toggle delay, so a toggle owned by the edge before the
    # window is not counted in it
    lag = min(delays) if toggling and delays else 0.0
    toggles = pa_edges[(pa_edges >= start + EDGE_GUARD + lag) & (pa_edges < stop + lag)]
    doubles = int(np.sum(np.diff(toggles) < CLOCK_PERIOD / 4)) if toggles.size > 1 else 0
    if toggles.size and pb_edges.size == 0:
        raise MeasureError("pb never switches")
    skews = np.array([np.min(np.abs(pb_edges - toggle)) for toggle in toggles])
    return edges.size, toggles.size, doubles, np.array(delays), skews


def clkgen_timing(table):
    time = table["time"]
    vin = float(np.median(table["v(vin)"]))
    clk_edges = crossings(time, table["v(clksrc)"], vin / 2)
    pa_edges = plate_transitions(time, table["v(pa)"], vin)
    pb_edges = plate_transitions(time, table["v(pb)"], vin)
    figures, errors, doubles, skew = {}, 0, 0, 0.0
    for name, start, stop, expected in CLKGEN_SEGMENTS:
        edges, toggles, double, delays, skews = edge_response(clk_edges, pa_edges, pb_edges,
                                                             start, stop, expected > 0)
        errors += abs(toggles - expected * edges)
        doubles += double
        if skews.size:
            skew = max(skew, float(np.max(skews)))
        if expected:
            if delays.size == 0:
                raise MeasureError(f"segment {name} never toggled")
            figures[f"t_{name}_ns"] = float(np.max(delays)) * 1e9
    start, stop = whole_periods(CLKGEN_SEGMENTS[1][1] + EDGE_GUARD, CLKGEN_SEGMENTS[1][2])
    figures["toggle_errors"] = errors
    figures["double_toggles"] = doubles
    figures["skew_ns"] = skew * 1e9
    figures["i_hold_na"] = -mean(time, table["i(vvin)"], start, stop) * 1e9
    return figures


def enable_time(table):
    """The one falling edge of pd: the end of power-down."""
    time, pd = table["time"], table["v(pd)"]
    edges = crossings(time, pd, float(np.median(table["v(vin)"])) / 2)
    if edges.size != 1:
        raise MeasureError(f"pd crosses mid-supply {edges.size} times, expected once")
    if np.interp(edges[0] + 1e-9, time, pd) > np.interp(edges[0] - 1e-9, time, pd):
        raise MeasureError("pd rises: no enable edge")
    return float(edges[0])


def main(argv):
    if len(argv) not in (2, 3):
        raise MeasureError("usage: measure.py BENCH [TABLE]")
    bench = argv[1]
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), bench + ".dat")
    if bench in ("regulation", "regulation_duty35", "regulation_duty65", "regulation_load"):
        table = read_table(path, COMMON + ["i(vload)"])
        check_start(table, START_VOUT[bench])
        figures = regulation(table)
    elif bench == "idle":
        table = read_table(path, COMMON)
        check_start(table, START_VOUT[bench])
        figures = idle(table)
    elif bench == "powerdown":
        table = read_table(path, COMMON)
        check_start(table, START_VOUT[bench])
        figures = powerdown(table)
    elif bench == "wake":
        table = read_table(path, COMMON + ["v(pd)", "vjvec", "vplate"])
        check_start(table, START_VOUT[bench])
        enable = enable_time(table)
        figures = {**wake(table, enable), **exit_figures(table, enable)}
    elif bench in ("wake_charged", "wake_pd_pulse", "wake_clock_pause"):
        table = read_table(path, COMMON + ["v(mark)"])
        check_start(table, START_VOUT[bench])
        figures = wake(table, event_time(table))
    elif bench == "load_step":
        table = read_table(path, COMMON + ["v(mark)"])
        check_start(table, START_VOUT[bench])
        figures = load_step(table)
    elif bench == "clkgen_timing":
        figures = clkgen_timing(read_table(path, ["time", "v(vin)", "i(vvin)", "v(clksrc)", "v(pa)",
                                                  "v(pb)"]))
    else:
        raise MeasureError(f"unknown bench {bench}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
