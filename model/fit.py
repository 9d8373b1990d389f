#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# fit.py  fits the Sunlift model to block simulations, compares wake-up
# ---------------------------------------------------------------------------
"""The model bench: block decks at the corner signoff gives, the model's
parameters fitted to them, and the wake-up of the model against the
transistors', both measured by scripts/measure.py's wake function.

Usage: fit.py [--no-transistors]

Works in $SIGNOFF_DIR with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_VDD. Any failed simulation, unreadable table or fit out of bounds
raises, so the script exits non-zero.
"""

import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

DECKS = os.path.join(ROOT, "model", "decks")
MODEL_SOURCES = [os.path.join(ROOT, "model", "sunlift.sv"), os.path.join(ROOT, "model", "sunlift_tb.sv")]
WAKE_DECK = os.path.join(ROOT, "bench", "wake.sp")

# the macro benches' conditions (bench/macro_sources.spice, bench/wake.sp)
CLOCK_PERIOD = measure.CLOCK_PERIOD
HALF_PERIOD = CLOCK_PERIOD / 2
EDGE_MID = 2.5e-9
DECOUPLING = measure.DECOUPLING
LOAD = 5e-6
LOAD_FOLD = 0.05
VREF = 0.6
WAKE_ENABLE = 5e-6
WAKE_STOP = 75e-6

# the model's topology and integration
STAGES = 2
MODEL_STEP = 10e-9
TRACE_DT = 20e-9
TRACE_DV = 1e-3

# block decks
PUMP_LEVELS = (0.0, 0.3, 0.6, 0.9, 1.05, 1.15, 1.2, 1.25)
PUMP_LEVEL_TIME = 4e-6
PUMP_AVERAGE = 2e-6
PUMP_HOLD = (35e-6, 38e-6)
PUMP_PD = (40e-6, 42e-6)
CLKGEN_PD = (1e-6, 2e-6)
CLKGEN_START = (5e-6, 7e-6)
CLKGEN_RUN = (8e-6, 10e-6)
CLKGEN_HOLD = (10.5e-6, 13.5e-6)
CLKGEN_HOLD_START = 10e-6
CLKGEN_IDLE = (15e-6, 19e-6)
CLKGEN_ABSENT = (19.4e-6, 21e-6)
STAND_IN_RESULT = 0.1 / 3.33e6
COMP_WINDOW = (1.3e-6, 2.3e-6)
COMP_DECISIONS = 4
COMP_COUNT = 4
COMP_QUIET = (0.1e-6, 0.5e-6)
COMP_OFFSET_STEP = 0.5e-3
COMP_FLOOR_STEP = 6.25e-3
DIV_ON = (10e-6, 20e-6)
DIV_PD = (25e-6, 30e-6)
DIV_VOUT = 1.2
CLAMP_LEAK = (5e-6, 10e-6)
CLAMP_OPEN = 10e-6
CLAMP_RANGE = (0.1, 1.1)
CLAMP_VOUT = 1.2

NGSPICE_SECONDS = 1800
MODEL_SECONDS = 600


class FitError(Exception):
    pass


# ---------------------------------------------------------------------------
# least squares
# ---------------------------------------------------------------------------
def least_squares(columns, values, names, label):
    """Fits values = sum(p * column); prints the points, fit and residual."""
    matrix = np.column_stack(columns)
    values = np.asarray(values, dtype=float)
    if matrix.shape[0] < matrix.shape[1]:
        raise FitError(f"{label}: {matrix.shape[0]} points for {matrix.shape[1]} parameters")
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError(f"{label}: the points do not fix every parameter")
    fitted = matrix @ solution
    residual = float(np.sqrt(np.mean((fitted - values) ** 2)))
    scale = float(np.max(np.abs(values))) if values.size else 0.0
    print(f"fit {label}: " + ", ".join(f"{name} = {value:.6g}" for name, value in zip(names, solution))
          + f"; rms residual {residual:.4g} ({100 * residual / scale if scale else math.inf:.2f} % of the largest point)")
    return solution, residual


def pump_charge_fit(headroom, charge):
    """q_out = q0 + c1 x + c2 x^2 against the headroom x = (stages + 1) vin - vout."""
    headroom = np.asarray(headroom, dtype=float)
    return least_squares([np.ones_like(headroom), headroom, headroom ** 2], charge,
                         ["pump_q0", "pump_c1", "pump_c2"], "pump charge a toggle against headroom")


def pump_loss_fit(vout, loss):
    """q_in - (stages + 1) q_out = q_loss0 + c_loss vout."""
    vout = np.asarray(vout, dtype=float)
    return least_squares([np.ones_like(vout), vout], loss, ["pump_loss_q0", "pump_loss_c"],
                         "pump input charge beyond the ideal against vout")


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"not set: {', '.join(missing)}")
    work, header, netlist = (os.environ[name] for name in names[:3])
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise FitError(f"no file {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise FitError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")
    os.makedirs(work, exist_ok=True)
    return work, header, netlist, vdd


def prepare(work, header, netlist):
    """The corner include every deck reads, and ngspice's settings for the folder."""
    with open(os.path.join(work, "corner.spice"), "w") as handle:
        handle.write(f".include {header}\n.include {netlist}\n")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                     f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def ngspice(work, deck, table):
    """Runs a deck in work; returns the path of the table it must write."""
    log = os.path.join(work, os.path.basename(deck).replace(".sp", ".log"))
    started = time.time()
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=work, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS,
                                  env={**os.environ, "ROOT": ROOT})
        except subprocess.TimeoutExpired:
            raise FitError(f"{deck}: no end in {NGSPICE_SECONDS} s")
    seconds = time.time() - started
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise FitError(f"{deck}: ngspice failed (exit {done.returncode}), see {log}")
    path = os.path.join(work, table)
    if not os.path.isfile(path):
        raise FitError(f"{deck}: wrote no {table}")
    print(f"ran {os.path.basename(deck)} in {seconds:.1f} s")
    return path, seconds


def block_deck(work, name):
    shutil.copy(os.path.join(DECKS, name + ".sp"), os.path.join(work, name + ".sp"))
    return ngspice(work, os.path.join(work, name + ".sp"), name + ".dat")[0]


def write_wake_deck(work):
    """bench/wake.sp through this corner's header and netlist."""
    with open(WAKE_DECK) as handle:
        lines = handle.readlines()
    path = os.path.join(work, "macro_wake.sp")
    with open(path, "w") as handle:
        handle.write("* macro_wake: bench/wake.sp at the corner of the fit\n.include corner.spice\n")
        handle.writelines(lines[1:])
    return path


# ---------------------------------------------------------------------------
# block figures
# ---------------------------------------------------------------------------
def rising(time, value, level):
    edges = measure.crossings(time, value, level)
    return np.array([edge for edge in edges if np.interp(edge + 1e-10, time, value) > level])


def pump_figures(table, vdd):
    time = table["time"]
    high_a = table["v(pa_s)"] > vdd / 2
    high_b = table["v(pb_s)"] > vdd / 2
    phase = -table["i(bpa)"] * high_a - table["i(bpb)"] * high_b
    points = []
    for index, level in enumerate(PUMP_LEVELS):
        stop = (index + 1) * PUMP_LEVEL_TIME
        start = stop - PUMP_AVERAGE
        held = measure.mean(time, table["v(vp)"], start, stop)
        if abs(held - level) > 1e-3:
            raise FitError(f"pump deck: vout {held:.4f} V where {level} V was set")
        toggles = 2 * PUMP_AVERAGE / CLOCK_PERIOD
        q_out = -measure.integral(time, table["i(vam)"], start, stop) / toggles
        q_direct = -measure.integral(time, table["i(vvin)"], start, stop) / toggles
        q_phase = measure.integral(time, phase, start, stop) / toggles
        points.append((level, q_out, q_direct, q_phase))
    print("pump points: vout V, q_out pC, q_in direct pC, q_in phases pC")
    for level, q_out, q_direct, q_phase in points:
        print(f"  {level:5.2f} {q_out * 1e12:8.4f} {q_direct * 1e12:8.4f} {q_phase * 1e12:8.4f}")
    vout = np.array([point[0] for point in points])
    q_out = np.array([point[1] for point in points])
    q_in = np.array([point[2] + point[3] for point in points])
    if np.any(q_out <= 0):
        raise FitError("pump deck: a level with no output charge")
    (q0, c1, c2), _ = pump_charge_fit((STAGES + 1) * vdd - vout, q_out)
    (loss_q0, loss_c), _ = pump_loss_fit(vout, q_in - (STAGES + 1) * q_out)
    q_phase_regulated = float(np.interp(measure.VOUT_TARGET, vout, [point[3] for point in points]))
    back_out = measure.mean(time, table["i(vam)"], *PUMP_HOLD)
    back_in = measure.mean(time, table["i(vvin)"], *PUMP_HOLD)
    return {"pump_q0": q0, "pump_c1": c1, "pump_c2": c2, "pump_loss_q0": loss_q0, "pump_loss_c": loss_c,
            "pump_back_out": back_out, "pump_back_in": back_in,
            "pump_pd": -measure.mean(time, table["i(vvin)"], *PUMP_PD)}, q_phase_regulated


def clkgen_figures(table, vdd, q_phase_regulated):
    time = table["time"]
    clk = measure.crossings(time, table["v(clksrc)"], vdd / 2)
    pa = measure.plate_transitions(time, table["v(pa)"], vdd)
    opened = rising(time, table["v(cmp)"], vdd / 2)
    pd_edges = measure.crossings(time, table["v(pd)"], vdd / 2)
    if pd_edges.size != 1:
        raise FitError(f"clkgen deck: pd crosses mid-supply {pd_edges.size} times")
    count = lambda edges, window: int(np.sum((edges >= window[0]) & (edges < window[1])))

    # currents: static, a decision, a toggle
    windows = (CLKGEN_RUN, CLKGEN_HOLD, CLKGEN_IDLE)
    rates = [(count(opened, w) / (w[1] - w[0]), count(pa, w) / (w[1] - w[0])) for w in windows]
    currents = [-measure.mean(time, table["i(vvin)"], *w) for w in windows]
    print("clkgen points: window us, decisions/us, toggles/us, input nA")
    for window, (decided, toggled), current in zip(windows, rates, currents):
        print(f"  {window[0] * 1e6:5.1f}-{window[1] * 1e6:5.1f} {decided * 1e-6:6.2f} {toggled * 1e-6:6.2f}"
              f" {current * 1e9:10.2f}")
    (static, q_decision, q_toggle), _ = least_squares(
        [np.ones(3), [r[0] for r in rates], [r[1] for r in rates]], currents,
        ["clk_static", "clk_q_decision", "clk_q_toggle_all"], "clkgen input current against rates")
    print(f"clkgen toggle charge beyond the pump's plates at 1.2 V: {q_toggle * 1e12:.4f} - "
          f"{q_phase_regulated * 1e12:.4f} pC")

    # idle rate: holds before it, edges a decision in it
    held = opened[opened >= CLKGEN_HOLD_START]
    gaps = np.diff(held)
    first_gap = np.nonzero(gaps > 1.5 * HALF_PERIOD)[0]
    if first_gap.size == 0:
        raise FitError("clkgen deck: the idle rate never began")
    idle_holds = int(first_gap[0]) + 1
    idle_gaps = np.diff(opened[(opened >= CLKGEN_IDLE[0]) & (opened < CLKGEN_IDLE[1])])
    if idle_gaps.size < 2:
        raise FitError("clkgen deck: fewer than three idle-rate decisions")
    idle_divide = int(round(float(np.median(idle_gaps)) / HALF_PERIOD))

    # delays: edge to cmp, result to toggle, edge to toggle below pg, power-down
    # exit; a toggle on lo is timed from its own decision's cmp
    def delays(starts, later, window):
        found = []
        for start in starts[(starts >= window[0]) & (starts < window[1])]:
            after = later[(later > start) & (later < start + HALF_PERIOD)]
            if after.size:
                found.append(after[0] - start)
        if not found:
            raise FitError(f"clkgen deck: no response in {window[0] * 1e6:g}-{window[1] * 1e6:g} us")
        return float(np.mean(found))
    t_open = delays(clk, opened, CLKGEN_RUN)
    t_result_toggle = delays(opened, pa, CLKGEN_RUN) - STAND_IN_RESULT
    t_start = delays(clk, pa, CLKGEN_START)
    if count(pa, CLKGEN_ABSENT):
        raise FitError("clkgen deck: a decision with no result toggled the phases")
    # the exit ramps both plates low, then lifts one: the first plate rising
    # after pd falls ends the exit, on the last clock edge before it
    lifts = [edge for name in ("v(pa)", "v(pb)")
             for edge in measure.plate_transitions(time, table[name], vdd)
             if edge > pd_edges[0] and np.interp(edge + 5e-9, time, table[name]) > vdd / 2]
    if not lifts:
        raise FitError("clkgen deck: no plate lifted after power-down")
    edges_before = clk[(clk < min(lifts)) & (clk > pd_edges[0])]
    if edges_before.size == 0:
        raise FitError("clkgen deck: no clock edge between pd falling and the first lift")
    t_exit = max(0.0, float(edges_before[-1] - pd_edges[0]))
    for name, value in (("edge to cmp", t_open), ("result to toggle", t_result_toggle), ("edge to toggle below pg", t_start)):
        if not 0 < value < HALF_PERIOD:
            raise FitError(f"clkgen deck: {name} {value * 1e9:.1f} ns outside a half period")
    print(f"clkgen delays: edge to cmp {t_open * 1e9:.1f} ns, result to toggle {t_result_toggle * 1e9:.1f} ns"
          f" (stand-in result {STAND_IN_RESULT * 1e9:.1f} ns after cmp), below pg {t_start * 1e9:.1f} ns,"
          f" power-down exit {t_exit * 1e9:.1f} ns; idle rate after {idle_holds} holds, every"
          f" {idle_divide} edges")
    return {
        "idle_holds": idle_holds,
        "idle_divide": idle_divide,
        "clk_static": static,
        "clk_q_decision": q_decision,
        "clk_q_toggle": q_toggle - q_phase_regulated,
        "clk_pd": -measure.mean(time, table["i(vvin)"], *CLKGEN_PD),
        "clk_t_open": t_open,
        "clk_t_toggle": t_result_toggle,
        "clk_t_start": t_start,
        "clk_t_exit": t_exit,
    }


def comp_figures(table, vdd):
    time = table["time"]
    opened = rising(time, table["v(cmp)"], vdd / 2)
    answered = rising(time, table["v(hit)"], vdd / 2)
    window = [edge for edge in opened if COMP_WINDOW[0] - HALF_PERIOD / 2 <= edge < COMP_WINDOW[1]]
    decide = []
    for edge in window:
        after = answered[(answered > edge) & (answered < edge + HALF_PERIOD)]
        if after.size == 0:
            raise FitError(f"comp deck: no hi for the decision at {edge * 1e6:.3f} us")
        decide.append(after[0] - edge)
    if len(decide) < 2:
        raise FitError("comp deck: fewer than two timed decisions")

    def first_trip(line, what):
        trips = rising(time, table[line], vdd / 2)
        if trips.size == 0:
            raise FitError(f"comp deck: the {what} comparator never said hi")
        before = opened[opened < trips[0]]
        if before.size == 0:
            raise FitError(f"comp deck: the {what} comparator said hi before any decision")
        return before[-1]
    offset = float(np.interp(first_trip("v(hio)", "offset"), time, table["v(fbo)"])) - VREF - COMP_OFFSET_STEP / 2
    floor = float(np.interp(first_trip("v(hif)", "supply floor"), time, table["v(voutf)"])) - COMP_FLOOR_STEP / 2
    pg_rise = rising(time, table["v(pgf)"], vdd / 2)
    pg_fall = measure.crossings(time, table["v(pgp)"], vdd / 2)
    if pg_rise.size != 1 or pg_fall.size != 1:
        raise FitError(f"comp deck: pg rose {pg_rise.size} times on the up ramp and crossed "
                       f"{pg_fall.size} times on the down ramp, once each expected")
    v_pg = float(np.interp(pg_rise[0], time, table["v(voutf)"]))
    pg_hyst = v_pg - float(np.interp(pg_fall[0], time, table["v(voutp)"]))
    q_vout = -measure.integral(time, table["i(vvot)"], *COMP_WINDOW) / COMP_DECISIONS
    q_vin = -measure.integral(time, table["i(vvin)"], *COMP_WINDOW) / COMP_DECISIONS / COMP_COUNT
    figures = {
        "comp_t_decide": float(np.mean(decide)),
        "comp_offset": offset,
        "comp_hi_floor": floor,
        "comp_v_pg": v_pg,
        "comp_pg_hyst": pg_hyst,
        "comp_q_vout": q_vout,
        "comp_q_vin": q_vin,
        "comp_i_off": -measure.mean(time, table["i(vvin)"], *COMP_QUIET) / COMP_COUNT,
    }
    print("comp: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return figures


def div_figures(table):
    time = table["time"]
    ratio = measure.mean(time, table["v(fb)"], *DIV_ON) / measure.mean(time, table["v(vout)"], *DIV_ON)
    figures = {
        "div_ratio": ratio,
        "div_g": -measure.mean(time, table["i(vout)"], *DIV_ON) / DIV_VOUT,
        "div_g_pd": -measure.mean(time, table["i(vout)"], *DIV_PD) / DIV_VOUT,
    }
    print("div: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return figures


def clamp_figures(table):
    time, vout = table["time"], table["v(vout)"]
    inside = (time > CLAMP_OPEN) & (vout > CLAMP_RANGE[0]) & (vout < CLAMP_RANGE[1])
    if np.sum(inside) < 5:
        raise FitError("clamp deck: the output never discharged through its range")
    slope = np.gradient(vout, time)
    (current, conductance), _ = least_squares([np.ones(int(np.sum(inside))), vout[inside]],
                                              -DECOUPLING * slope[inside], ["clamp_i_on", "clamp_g_on"],
                                              "clamp discharge current against vout")
    return {"clamp_g_off": measure.mean(time, table["i(vam)"], *CLAMP_LEAK) / CLAMP_VOUT,
            "clamp_i_on": current, "clamp_g_on": conductance}


# ---------------------------------------------------------------------------
# model
# ---------------------------------------------------------------------------
MODEL_PARAMETERS = (
    "stages", "c_decouple", "step", "idle_holds", "idle_divide",
    "pump_q0", "pump_c1", "pump_c2", "pump_loss_q0", "pump_loss_c", "pump_back_out", "pump_back_in", "pump_pd",
    "clk_static", "clk_q_decision", "clk_q_toggle", "clk_pd", "clk_t_open", "clk_t_toggle", "clk_t_start",
    "clk_t_exit",
    "comp_t_decide", "comp_offset", "comp_hi_floor", "comp_v_pg", "comp_pg_hyst", "comp_q_vout", "comp_q_vin",
    "comp_i_off",
    "div_ratio", "div_g", "div_g_pd", "clamp_g_off", "clamp_i_on", "clamp_g_on",
)


def write_parameters(path, figures):
    values = dict(figures, stages=STAGES, c_decouple=DECOUPLING, step=MODEL_STEP)
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise FitError(f"no figure for {', '.join(missing)}")
    for name in MODEL_PARAMETERS:
        if not math.isfinite(values[name]):
            raise FitError(f"{name} is not finite")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    with open(path, "w") as handle:
        handle.write(f"# model parameters written by model/fit.py at {corner}, vin {os.environ.get('SIGNOFF_VDD')} V\n")
        for name in MODEL_PARAMETERS:
            handle.write(f"{name} {values[name]:.9e}\n")
    return path


def compile_model(work):
    binary = os.path.abspath(os.path.join(work, "sunlift_model.vvp"))
    done = subprocess.run(["iverilog", "-g2012", "-o", binary] + MODEL_SOURCES, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.isfile(binary):
        raise FitError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def run_model(work, binary, parameters, trace, vin, stop, enable=-1.0, load=LOAD, load_period=0.0,
              load_on=0.0, vout0=0.0, trace_dt=TRACE_DT, trace_dv=TRACE_DV):
    """Runs the model in Icarus; returns the trace path and the wall time."""
    binary, parameters, trace = (os.path.abspath(path) for path in (binary, parameters, trace))
    arguments = {
        "params": parameters, "trace": trace, "vin": vin, "vref": VREF, "period": CLOCK_PERIOD, "duty": 0.5,
        "enable": enable, "load": load, "load_period": load_period, "load_on": load_on, "stop": stop,
        "trace_dt": trace_dt, "trace_dv": trace_dv, "edge_mid": EDGE_MID, "load_fold": LOAD_FOLD,
        "step": MODEL_STEP, "vout0": vout0,
    }
    command = ["vvp", "-n", binary] + [f"+{name}={value}" for name, value in arguments.items()]
    started = time.time()
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=MODEL_SECONDS)
    except subprocess.TimeoutExpired:
        raise FitError(f"the model did not end in {MODEL_SECONDS} s")
    seconds = time.time() - started
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout or not os.path.isfile(trace):
        raise FitError(f"the model failed: {done.stdout.strip()} {done.stderr.strip()}")
    return trace, seconds


def model_table(path):
    return measure.read_table(path, ["time", "v(vout)", "v(vin)", "v(pd)", "q(vin)", "e(load)", "i(load)"])


def wake_of(table):
    return measure.wake(table, measure.enable_time(table))


def fit(work, vdd, parallel):
    """Every block deck (two at a time when parallel); the model's parameter figures."""
    names = ("pump_charge", "clkgen_run", "comp_decide", "div_split", "clamp_off")
    if parallel:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            clkgen = pool.submit(block_deck, work, "clkgen_run")
            paths = {name: block_deck(work, name) for name in names if name != "clkgen_run"}
            paths["clkgen_run"] = clkgen.result()
    else:
        paths = {name: block_deck(work, name) for name in names}
    return figures_from_tables(vdd, *(paths[name] for name in names))


def figures_from_tables(vdd, pump_path, clkgen_path, comp_path, div_path, clamp_path):
    pump, q_phase = pump_figures(measure.read_table(pump_path, [
        "time", "v(vp)", "i(vam)", "i(vvin)", "i(bpa)", "i(bpb)", "v(pa_s)", "v(pb_s)"]), vdd)
    clkgen = clkgen_figures(measure.read_table(clkgen_path, [
        "time", "i(vvin)", "v(clksrc)", "v(pa)", "v(pb)", "v(cmp)", "v(pd)"]), vdd, q_phase)
    comp = comp_figures(measure.read_table(comp_path, [
        "time", "i(vvin)", "i(vvot)", "v(voutf)", "v(voutp)", "v(cmp)", "v(hit)", "v(hio)", "v(hif)", "v(fbo)",
        "v(pgf)", "v(pgp)"]), vdd)
    divider = div_figures(measure.read_table(div_path, ["time", "v(vout)", "v(fb)", "i(vout)"]))
    clamp = clamp_figures(measure.read_table(clamp_path, ["time", "v(vout)", "i(vam)"]))
    return {**pump, **clkgen, **comp, **divider, **clamp}


def model_wake(work, vdd, figures):
    """The model's wake-up at this corner, as bench/wake.sp runs the transistors."""
    parameters = write_parameters(os.path.join(work, "sunlift_model.params"), figures)
    binary = compile_model(work)
    trace, _ = run_model(work, binary, parameters, os.path.join(work, "model_wake.dat"), vdd, WAKE_STOP,
                         enable=WAKE_ENABLE)
    return wake_of(model_table(trace))


def main(argv):
    transistors = "--no-transistors" not in argv[1:]
    unknown = [argument for argument in argv[1:] if argument != "--no-transistors"]
    if unknown:
        raise FitError(f"unknown argument {unknown[0]}")
    work, header, netlist, vdd = environment()
    prepare(work, header, netlist)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        # the macro's wake takes one ngspice slot and the block decks the other
        wake_run = pool.submit(ngspice, work, write_wake_deck(work), "wake.dat") if transistors else None
        figures = fit(work, vdd, parallel=not transistors)
        # a wake-up that never settles prints the record's length, as measure.py does
        model = model_wake(work, vdd, figures)
        print(f"model_wake_us = {model['wake_us']:.6g}")
        print(f"model_started = {model['started']}")
        print(f"model_vout_final_v = {model['vout_final_v']:.6g}")
        if wake_run is None:
            return 0
        path, _ = wake_run.result()
    macro = wake_of(measure.read_table(path, measure.COMMON + ["v(pd)"]))
    print(f"transistor_wake_us = {macro['wake_us']:.6g}")
    print(f"transistor_started = {macro['started']}")
    print(f"transistor_vout_final_v = {macro['vout_final_v']:.6g}")
    print(f"wake_err_pct = {100 * abs(model['wake_us'] - macro['wake_us']) / macro['wake_us']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (FitError, measure.MeasureError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
