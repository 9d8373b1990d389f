#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py  figures of the whole-macro benches from wrdata tables
# ---------------------------------------------------------------------------
"""Reads the table a whole-macro deck writes with wrdata and prints its figures.

Usage: measure.py BENCH [TABLE]   (BENCH: regulation, regulation_duty35,
regulation_duty65, regulation_load, idle, powerdown, wake, wake_charged, wake_pd_pulse,
wake_clock_pause, load_step, clkgen_timing, clkgen_pd)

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


# clkgen_timing script (bench/clkgen_timing.sp): (name, start, stop, kind)
#   toggle: every clk edge toggles once; hold: none toggles; once: at most one
#   toggle an edge (answers swept across the next edge); back: from the first
#   toggle on, every edge toggles (the idle rate left on the first lo)
CLKGEN_SEGMENTS = (
    ("lo", 11e-6, 14e-6, "toggle"),
    ("hi", 14e-6, 17e-6, "hold"),
    ("swept", 17e-6, 20e-6, "once"),
    ("absent", 20e-6, 23e-6, "hold"),
    ("start", 23e-6, 25e-6, "toggle"),
    ("idle", 25e-6, 33e-6, "hold"),
    ("back", 33e-6, 36e-6, "back"),
)
CLKGEN_HOLD_WINDOW = (14.5e-6, 16.5e-6)    # hi on every edge, phases held
CLKGEN_TOGGLE_WINDOW = (11.5e-6, 13.5e-6)  # lo on every edge: a toggle an edge
CLKGEN_PLATE_C = 2 * 14.6e-12 + 0.47e-12   # one plate's load in the bench (two MIMs, wiring)
CLKGEN_SETTLED = 11.5e-6                   # after the exit and the first lift (ready by 10 us at ss 0 C)
CLKGEN_BUSY = (25.1e-6, 28.9e-6)           # the 16 holds before the idle rate: a decision an edge
CLKGEN_IDLE = (29.1e-6, 33e-6)             # the idle rate: a decision on every fourth edge
EDGE_GUARD = 100e-9


def segment_toggles(clk_edges, pa_edges, start, stop, toggling):
    """Clock edges in a segment and the plate toggles that belong to them.

    Toggles are counted over the edge window shifted by the shortest
    edge-to-toggle delay, so a toggle owned by the edge before the window is
    not counted in it. Returns the edges and the toggles.
    """
    edges = clk_edges[(clk_edges >= start + EDGE_GUARD) & (clk_edges < stop)]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} clock edges in {start * 1e6:g}-{stop * 1e6:g} us")
    delays = [float(pa_edges[(pa_edges >= e) & (pa_edges < e + CLOCK_PERIOD)][0] - e)
              for e in edges if np.any((pa_edges >= e) & (pa_edges < e + CLOCK_PERIOD))]
    lag = min(delays) if toggling and delays else 0.0
    toggles = pa_edges[(pa_edges >= start + EDGE_GUARD + lag) & (pa_edges < stop + lag)]
    return edges, toggles


def edge_delays(edges, events, limit=CLOCK_PERIOD / 2):
    """Delay from each edge to the first event within limit; edges with none are left out."""
    out = []
    for edge in edges:
        later = events[(events >= edge) & (events < edge + limit)]
        if later.size:
            out.append(float(later[0] - edge))
    return np.array(out)


def rising(time, value, level):
    """Upward crossings of level."""
    cross = crossings(time, value, level)
    return np.array([c for c in cross if np.interp(c + 1e-10, time, value) > level])


def falling(time, value, level):
    cross = crossings(time, value, level)
    return np.array([c for c in cross if np.interp(c + 1e-10, time, value) < level])


def clkgen_timing(table):
    time = table["time"]
    vin = float(np.median(table["v(vin)"]))
    half = vin / 2
    clk_edges = crossings(time, table["v(clksrc)"], half)
    pa_edges = plate_transitions(time, table["v(pa)"], vin)
    pb_edges = plate_transitions(time, table["v(pb)"], vin)
    if pa_edges.size == 0 or pb_edges.size == 0:
        raise MeasureError("a plate never switches")
    errors, doubles, all_toggles = 0, 0, []
    figures = {}
    for name, start, stop, kind in CLKGEN_SEGMENTS:
        edges, toggles = segment_toggles(clk_edges, pa_edges, start, stop, kind != "hold")
        all_toggles.extend(toggles)
        if kind == "toggle":
            errors += abs(toggles.size - edges.size)
        elif kind == "hold":
            errors += toggles.size
        elif kind == "back":
            if toggles.size == 0:
                raise MeasureError(f"segment {name} never toggled")
            after = edges[edges >= toggles[0] - CLOCK_PERIOD / 2]
            errors += abs(toggles.size - after.size)
            figures["back_edges"] = int(np.sum(edges < toggles[0]))
            if figures["back_edges"] > 4:
                errors += figures["back_edges"] - 4
        figures[f"toggles_{name}"] = int(toggles.size)
    all_toggles = np.sort(np.array(all_toggles))
    doubles = int(np.sum(np.diff(all_toggles) < CLOCK_PERIOD / 4))

    # skew: each pa toggle against the nearest pb toggle, at mid-swing
    skews = np.array([np.min(np.abs(pb_edges - t)) for t in pa_edges if t > CLKGEN_SETTLED])
    figures["skew_ns"] = float(np.max(skews)) * 1e9

    # edge to result (hi or lo mid-swing) with the bench's 70 ns answers
    results = np.sort(np.concatenate((rising(time, table["v(hi)"], half),
                                      rising(time, table["v(lo)"], half))))
    lo_seg, hi_seg, start_seg = CLKGEN_SEGMENTS[0], CLKGEN_SEGMENTS[1], CLKGEN_SEGMENTS[4]
    answered = clk_edges[(clk_edges >= lo_seg[1] + EDGE_GUARD) & (clk_edges < hi_seg[2])]
    t_result = edge_delays(answered, results)
    if t_result.size < answered.size:
        raise MeasureError(f"{answered.size - t_result.size} decisions in the lo and hi segments "
                           "got no result within half a period")
    figures["t_result_ns"] = float(np.max(t_result)) * 1e9

    # edge to plate mid-swing, the later plate of the pair. After lo: the first
    # plate edge after the edge's lo result (a toggle follows its result), so a
    # toggle that lands past the next edge is still owned by its own edge.
    # Below pg: toggles paired with edges in order within the segment.
    pa_mid, pb_mid = crossings(time, table["v(pa)"], half), crossings(time, table["v(pb)"], half)
    los = rising(time, table["v(lo)"], half)

    def later_plate(after):
        a, b = pa_mid[pa_mid > after], pb_mid[pb_mid > after]
        return max(a[0], b[0]) if a.size and b.size else math.nan

    lo_edges = clk_edges[(clk_edges >= lo_seg[1] + EDGE_GUARD) & (clk_edges < lo_seg[2])]
    delays = []
    for edge in lo_edges:
        result = los[(los > edge) & (los < edge + CLOCK_PERIOD / 2)]
        if result.size == 0:
            raise MeasureError(f"no lo result for the edge at {edge * 1e6:.3f} us")
        plate = later_plate(result[0])
        if plate - result[0] < CLOCK_PERIOD:
            delays.append(plate - edge)
    if not delays:
        raise MeasureError("no toggle after any lo")
    figures["t_toggle_ns"] = float(np.max(delays)) * 1e9
    edges, toggles = segment_toggles(clk_edges, pa_edges, start_seg[1], start_seg[2], True)
    if toggles.size == 0:
        raise MeasureError("no toggle below pg")
    count = min(edges.size, toggles.size)
    figures["t_start_ns"] = float(np.max([later_plate(e) - e for e in edges[:count]])) * 1e9

    # gate phases around every plate edge: the losing side's gate rises (break)
    # before either plate leaves its rail, the winning side's falls (make) after
    # both have arrived; the dead time (both high) covers the edge and the skew
    ga, gb = table["v(ga)"], table["v(gb)"]
    ups = np.sort(np.concatenate((rising(time, ga, half), rising(time, gb, half))))
    downs = np.sort(np.concatenate((falling(time, ga, half), falling(time, gb, half))))
    both_low = np.sum((ga < half) & (gb < half) & (time > CLKGEN_SETTLED))
    margins, deads, plate_edges, breaks, makes = [], [], [], [], []
    for toggle in pa_edges[pa_edges > CLKGEN_SETTLED]:
        near = ups[np.abs(ups - toggle) < CLOCK_PERIOD / 2]
        if near.size == 0:
            raise MeasureError(f"no gate-phase break around the toggle at {toggle * 1e6:.3f} us")
        up = near[np.argmin(np.abs(near - toggle))]
        down = downs[downs > up]
        if down.size == 0:
            continue            # the record ends before this make
        dead = down[0] - up
        starts, ends = [], []
        for plate in ("v(pa)", "v(pb)"):
            low = crossings(time, table[plate], 0.1 * vin)
            high = crossings(time, table[plate], 0.9 * vin)
            t10 = low[np.argmin(np.abs(low - toggle))]
            t90 = high[np.argmin(np.abs(high - toggle))]
            starts.append(min(t10, t90))
            ends.append(max(t10, t90))
        edge = max(e - s for s, e in zip(starts, ends))
        skew = float(np.min(np.abs(pb_edges - toggle)))
        deads.append(dead)
        plate_edges.append(edge)
        breaks.append(min(starts) - up)
        makes.append(down[0] - max(ends))
        margins.append(min(dead - edge, dead - skew, breaks[-1], makes[-1]))
    if not margins:
        raise MeasureError("no toggle with its break and make in the record")
    figures["dead_ns"] = float(np.min(deads)) * 1e9
    figures["plate_edge_ns"] = float(np.max(plate_edges)) * 1e9
    figures["break_margin_ns"] = float(np.min(breaks)) * 1e9
    figures["make_margin_ns"] = float(np.min(makes)) * 1e9
    figures["dead_margin_ns"] = float(np.min(margins)) * 1e9
    if both_low:
        figures["dead_margin_ns"] = min(figures["dead_margin_ns"], -1.0)
    figures["gates_both_low_points"] = int(both_low)

    # conduction window below pg: each whole stretch of a gate phase low (its
    # transfer PMOS on) in the start segment, against the half period
    lows = []
    for gate in (ga, gb):
        down_t, up_t = falling(time, gate, half), rising(time, gate, half)
        for t_down in down_t[(down_t >= start_seg[1] + EDGE_GUARD) & (down_t < start_seg[2])]:
            later = up_t[up_t > t_down]
            if later.size and later[0] < start_seg[2] + CLOCK_PERIOD / 2:
                lows.append(float(later[0] - t_down))
    if not lows:
        raise MeasureError("no whole gate-phase low stretch below pg")
    figures["window_pct"] = 100 * min(lows) / (CLOCK_PERIOD / 2)

    # decisions: a cmp pulse on each edge before the idle rate, one in four in it; none below pg
    cmp_up = rising(time, table["v(cmp)"], half)
    busy = int(np.sum((cmp_up >= CLKGEN_BUSY[0]) & (cmp_up < CLKGEN_BUSY[1])))
    idle = int(np.sum((cmp_up >= CLKGEN_IDLE[0]) & (cmp_up < CLKGEN_IDLE[1])))
    below = int(np.sum((cmp_up >= start_seg[1] + EDGE_GUARD) & (cmp_up < start_seg[2])))
    figures["decisions_busy"] = busy
    figures["decisions_idle"] = idle
    figures["decisions_below_pg"] = below
    errors += abs(busy - 15) + abs(idle - 4) + below

    figures["toggle_errors"] = errors
    figures["double_toggles"] = doubles
    # charge a toggle while every edge toggles (lo on every edge): from vout
    # (the driver wells' rail) and from vin less the plates' own C*V (the
    # drivers' crossing, the pre-drivers, the gate phases and the logic)
    start, stop = whole_periods(*CLKGEN_TOGGLE_WINDOW)
    toggles = int(round((stop - start) / (CLOCK_PERIOD / 2)))
    figures["q_vout_toggle_pc"] = -mean(time, table["i(vvout)"], start, stop) * (stop - start) / toggles * 1e12
    q_in = -mean(time, table["i(vvin)"], start, stop) * (stop - start) / toggles
    figures["q_in_extra_toggle_pc"] = (q_in - CLKGEN_PLATE_C * vin) * 1e12
    start, stop = whole_periods(*CLKGEN_HOLD_WINDOW)
    figures["i_hold_na"] = -mean(time, table["i(vvin)"], start, stop) * 1e9
    figures["i_hold_vout_na"] = -mean(time, table["i(vvout)"], start, stop) * 1e9
    return figures


# clkgen_pd script (bench/clkgen_pd.sp)
CLKGEN_PD_WINDOW = (26e-6, 30e-6)      # pd high since 12 us, clk running
CLKGEN_PD_EXIT = 30e-6                 # pd falls: the exit measured
CLKGEN_PD_END = 43e-6
EXIT_LOW_V = 0.05                      # both plates below this before pdg falls


def clkgen_pd(table):
    time = table["time"]
    vin = float(np.median(table["v(vin)"]))
    figures = {}
    start, stop = whole_periods(*CLKGEN_PD_WINDOW)
    figures["i_pd_na"] = -mean(time, table["i(vvin)"], start, stop) * 1e9
    figures["i_pd_vout_na"] = -mean(time, table["i(vvout)"], start, stop) * 1e9
    parked = [float(np.interp(start, time, table[n])) for n in ("v(pa)", "v(pb)", "v(ga)", "v(gb)", "v(pdg)")]
    figures["parked_min_v"] = min(parked)
    parked_ok = min(parked) > 0.9 * vin

    after = time >= CLKGEN_PD_EXIT
    t, pa, pb, pdg = time[after], table["v(pa)"][after], table["v(pb)"][after], table["v(pdg)"][after]
    pdg_fall = falling(t, pdg, vin / 2)
    if pdg_fall.size == 0:
        raise MeasureError("pdg never falls after the exit")
    pdg_fall = float(pdg_fall[0])
    ramp_times, low_times = [], []
    for plate in (pa, pb):
        t90, t10 = falling(t, plate, 0.9 * vin), falling(t, plate, 0.1 * vin)
        low = falling(t, plate, EXIT_LOW_V)
        if t90.size == 0 or t10.size == 0 or low.size == 0:
            raise MeasureError("a plate does not ramp low after the exit")
        ramp_times.append(float(t10[0] - t90[0]))
        low_times.append(float(low[0]))
    figures["ramp_us"] = min(ramp_times) * 1e6
    figures["pdg_after_ramp_ns"] = (pdg_fall - max(low_times)) * 1e9
    window = (time >= CLKGEN_PD_EXIT) & (time <= pdg_fall)
    figures["i_ramp_ua"] = float(np.max(np.abs(np.concatenate((table["i(vmpa)"][window],
                                                                 table["i(vmpb)"][window]))))) * 1e6

    # ready: after pdg falls, one plate rises first while its twin stays low,
    # its gate phase then falls, and the phases toggle from there on
    up_a, up_b = rising(t, pa, vin / 2), rising(t, pb, vin / 2)
    up_a, up_b = up_a[up_a > pdg_fall], up_b[up_b > pdg_fall]
    if up_a.size == 0 and up_b.size == 0:
        figures.update(ready_ok=0, first_lift_ok=0)
        figures["exit_ok"] = 0
        return figures
    first_is_a = up_b.size == 0 or (up_a.size and up_a[0] < up_b[0])
    lift = float(up_a[0] if first_is_a else up_b[0])
    twin = pb if first_is_a else pa
    gate = table["v(ga)" if first_is_a else "v(gb)"][after]
    twin_max = float(np.max(twin[(t > pdg_fall) & (t < lift + 100e-9)]))
    gate_fall = falling(t, gate, vin / 2)
    gate_fall = gate_fall[gate_fall > lift]
    figures["first_lift_us"] = (lift - CLKGEN_PD_EXIT) * 1e6
    figures["first_lift_ok"] = int(twin_max < 0.25 * vin and gate_fall.size > 0
                                   and gate_fall[0] - lift < CLOCK_PERIOD / 2)
    toggles = plate_transitions(t, pa, vin)
    figures["toggles_after_ready"] = int(np.sum(toggles > lift + CLOCK_PERIOD))
    figures["ready_ok"] = int(figures["toggles_after_ready"] >= 4 and parked_ok)
    figures["exit_ok"] = int(figures["ready_ok"] and figures["first_lift_ok"]
                             and figures["pdg_after_ramp_ns"] > 0)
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
        figures = clkgen_timing(read_table(path, ["time", "v(vin)", "i(vvin)", "i(vvout)", "v(clksrc)",
                                                  "v(pa)", "v(pb)", "v(ga)", "v(gb)", "v(cmp)",
                                                  "v(hi)", "v(lo)"]))
    elif bench == "clkgen_pd":
        figures = clkgen_pd(read_table(path, ["time", "v(vin)", "i(vvin)", "i(vvout)", "v(pa)", "v(pb)",
                                              "v(ga)", "v(gb)", "v(pdg)", "i(vmpa)", "i(vmpb)"]))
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
