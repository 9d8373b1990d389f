# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the bench measurements
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

VIN = 0.6
STEP = 2e-9


# ---------------------------------------------------------------------------
# synthetic records
# ---------------------------------------------------------------------------
def record(stop, vout, iin=-15e-6, iload=5e-6, pa=None, pd=None):
    time = np.arange(0, stop + STEP / 2, STEP)
    clock = np.where(np.floor(time / 250e-9) % 2 == 0, VIN, 0.0)
    table = {
        "time": time,
        "v(vout)": vout(time),
        "v(vin)": np.full_like(time, VIN),
        "i(vvin)": np.full_like(time, iin),
        "v(clksrc)": clock,
        "i(vclk)": np.zeros_like(time),
        "v(vrefsrc)": np.full_like(time, 0.6),
        "i(vvref)": np.zeros_like(time),
        "v(xdut.pa)": pa(time) if pa else clock,
        "i(vload)": np.full_like(time, iload),
    }
    if pd is not None:
        table["v(pd)"] = pd(time)
    return table


def write(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def ramp_then(level, ripple=0.0, t_up=20e-6):
    def vout(time):
        saw = ripple * ((time / 1e-6) % 1.0 - 0.5)
        return np.where(time < t_up, level * time / t_up, level + saw)
    return vout


def skipping_phase(time):
    # toggles on three edges of every four: the pump runs and skips
    edge = np.floor(time / 250e-9)
    toggled = edge - np.floor(edge / 4)
    return np.where(toggled % 2 == 0, 0.0, VIN)


# ---------------------------------------------------------------------------
# primitives
# ---------------------------------------------------------------------------
def test_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 10001)
    edges = measure.crossings(time, np.sin(2 * np.pi * 2e6 * time), 0.5)
    period = 500e-9
    assert np.allclose(edges, np.array([1, 5, 13, 17]) * period / 12, atol=1e-10)


def test_integral_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.integral(time, np.array([0.0, 1.0, 2.0]), 0.5, 1.5) == pytest.approx(1.0)


def test_integral_refuses_a_window_outside_the_record():
    with pytest.raises(measure.MeasureError):
        measure.integral(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 2.0)


@pytest.mark.parametrize("peak_first", [True, False])
def test_extremes_in_both_orders(peak_first):
    time = np.linspace(0, 1, 101)
    value = np.zeros_like(time)
    value[10 if peak_first else 90] = 2.0
    value[90 if peak_first else 10] = -1.0
    assert measure.extremes(time, value, 0, 1) == (-1.0, 2.0)


@pytest.mark.parametrize("late_first", [True, False])
def test_settle_time_takes_the_last_excursion(late_first):
    time = np.arange(0, 60e-6, 1e-9)
    value = np.ones_like(time)
    early, late = (5e-6, 30e-6)
    for position in ((late, early) if late_first else (early, late)):
        value[(time > position) & (time < position + 1e-6)] = 2.0
    # a 1 us excursion of +100 % leaves a 10 us mean outside 2 % for 10.8 us
    settled = measure.settle_time(time, value, 1.0, 0.02)
    assert settled == pytest.approx(late + 1e-6 + 10e-6 - 0.2e-6, abs=5e-9)


def test_settle_time_never_settles():
    time = np.arange(0, 30e-6, 1e-9)
    assert np.isnan(measure.settle_time(time, time * 1e5, 1.0, 0.02))


# ---------------------------------------------------------------------------
# benches
# ---------------------------------------------------------------------------
def test_regulation_known_answer():
    table = record(60e-6, ramp_then(1.2, ripple=0.04), pa=skipping_phase)
    figures = measure.regulation(table)
    assert figures["vout_mean_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["ripple_mv"] == pytest.approx(40, abs=0.5)
    # 5 uA at 1.2 V from 15 uA at 0.6 V
    assert figures["eta_pct"] == pytest.approx(66.67, abs=0.2)
    assert figures["regulates"] == 1
    assert 0 < figures["toggles"] < figures["edges"] == 80


def test_regulation_counts_source_power():
    table = record(60e-6, ramp_then(1.2), pa=skipping_phase)
    table["i(vclk)"] = np.full_like(table["time"], -15e-6)
    table["v(clksrc)"] = np.where(table["v(clksrc)"] > 0, VIN, VIN)
    table["v(xdut.pa)"] = skipping_phase(table["time"])
    assert measure.regulation(table)["eta_pct"] == pytest.approx(33.33, abs=0.2)


def test_regulation_without_skipping_does_not_regulate():
    table = record(60e-6, ramp_then(1.2))
    figures = measure.regulation(table)
    assert figures["toggles"] == figures["edges"]
    assert figures["regulates"] == 0


def test_regulation_outside_the_band():
    figures = measure.regulation(record(60e-6, ramp_then(1.3), pa=skipping_phase))
    assert figures["vout_mean_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["regulates"] == 0


def test_regulation_still_settling_does_not_regulate():
    figures = measure.regulation(record(60e-6, ramp_then(1.2, t_up=45e-6), pa=skipping_phase))
    assert figures["regulates"] == 0


def test_regulation_with_the_current_sign_swapped_fails():
    with pytest.raises(measure.MeasureError):
        measure.regulation(record(60e-6, ramp_then(1.2), iin=15e-6, pa=skipping_phase))


def test_wake_of_a_step():
    enable = 5e-6
    step = lambda time: np.where(time < enable + 5e-6, 0.0, 1.2)
    high = lambda time: np.where(time < enable, VIN, 0.0)
    figures = measure.wake(record(80e-6, step, pd=high), measure.enable_time(record(80e-6, step, pd=high)))
    # the mean reaches 98 % of 1.2 V 9.8 us after the step
    assert figures["wake_us"] == pytest.approx(14.8, abs=0.01)
    assert figures["started"] == 1


def exit_record(vj_peak, plate_low, at):
    enable = 5e-6
    step = lambda time: np.where(time < enable + 5e-6, 0.0, 1.2)
    high = lambda time: np.where(time < enable, VIN, 0.0)
    table = record(30e-6, step, pd=high)
    time = table["time"]
    table["vjvec"] = np.where(np.abs(time - at) < 10e-9, vj_peak, 0.1)
    table["vplate"] = np.where(np.abs(time - at) < 10e-9, plate_low, 0.0)
    return table, measure.enable_time(table)


@pytest.mark.parametrize("at", [5.2e-6, 9.5e-6])
def test_exit_figures_known_answer(at):
    figures = measure.exit_figures(*exit_record(0.35, -0.12, at))
    assert figures["exit_vj_mv"] == pytest.approx(350, abs=1)
    assert figures["exit_plate_min_v"] == pytest.approx(-0.12, abs=1e-3)


def test_exit_figures_ignore_what_comes_before_the_enable():
    figures = measure.exit_figures(*exit_record(0.6, -0.5, 3e-6))
    assert figures["exit_vj_mv"] == pytest.approx(100, abs=1)
    assert figures["exit_plate_min_v"] == pytest.approx(0.0, abs=1e-3)


def test_exit_figures_refuse_a_short_record():
    table, enable = exit_record(0.3, 0.0, 6e-6)
    with pytest.raises(measure.MeasureError):
        measure.exit_figures(table, 27e-6)


def test_wake_refuses_a_rising_pd():
    rising = lambda time: np.where(time < 5e-6, 0.0, VIN)
    with pytest.raises(measure.MeasureError):
        measure.enable_time(record(40e-6, ramp_then(1.2), pd=rising))


def test_wake_stuck_low_has_not_started():
    enable = 5e-6
    high = lambda time: np.where(time < enable, VIN, 0.0)
    figures = measure.wake(record(80e-6, lambda time: 0.5 + 0 * time, pd=high), enable)
    assert figures["started"] == 0


def test_idle_current_over_whole_toggle_cycles():
    slow_phase = lambda time: np.where(np.floor(time / 7e-6) % 2 == 0, 0.0, VIN)
    table = record(60e-6, lambda time: 1.2 + 0 * time, iin=-800e-9, pa=slow_phase)
    figures = measure.idle(table)
    assert figures["iin_na"] == pytest.approx(800, rel=1e-3)
    assert figures["toggle_cycles"] >= 2


def test_idle_without_toggles_fails():
    table = record(60e-6, lambda time: 1.2 + 0 * time, pa=lambda time: 0 * time)
    with pytest.raises(measure.MeasureError):
        measure.idle(table)


def test_powerdown_current():
    table = record(40e-6, lambda time: 0 * time, iin=-75e-9)
    assert measure.powerdown(table)["iin_na"] == pytest.approx(75, rel=1e-3)


def sparse_phase(time):
    # one toggle every eighth edge: holds of three and a half periods between
    edge = np.floor(time / 250e-9)
    return np.where(np.floor(edge / 8) % 2 == 0, 0.0, VIN)


def drooping(level, slope):
    # a sawtooth: vout falls at slope (V/s) through each hold, back up at each toggle
    def vout(time):
        since = (time % 2e-6)
        return np.where(time < 20e-6, level * time / 20e-6, level - slope * since)
    return vout


def test_held_currents_known_answer():
    # 5 uA of load and 200 nA more drain 200 pF at 26 mV/us; 3 uA from the input
    slope = 5.2e-6 / 200e-12
    table = record(60e-6, drooping(1.2, slope), iin=-3e-6, pa=sparse_phase)
    figures = measure.regulation(table)
    assert figures["hold_windows"] >= 8
    assert figures["i_hold_vout_na"] == pytest.approx(200, abs=5)
    assert figures["i_hold_vin_ua"] == pytest.approx(3.0, abs=0.01)


def test_held_currents_a_rising_output_is_a_negative_drain():
    # vout rising through the holds at 2 uA net: the drain beyond the load is -7 uA
    table = record(60e-6, drooping(1.2, -2e-6 / 200e-12), pa=sparse_phase)
    assert measure.regulation(table)["i_hold_vout_na"] == pytest.approx(-7000, abs=20)


def test_held_currents_without_a_hold_says_so():
    figures = measure.regulation(record(60e-6, ramp_then(1.2), pa=skipping_phase))
    assert figures["hold_windows"] == 0 and "i_hold_vout_na" not in figures


def test_hold_windows_hold_whole_periods():
    clk = np.arange(0, 10e-6, 250e-9)
    windows = measure.hold_windows(np.array([1.0e-6, 4.0e-6, 4.2e-6]), clk, 0, 10e-6)
    assert len(windows) == 1
    left, right = windows[0]
    assert left == pytest.approx(1.5e-6) and (right - left) % 500e-9 == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("bench,level", [("regulation_load", 1.2), ("idle", 1.19), ("wake_charged", 1.0)])
def test_start_check_refuses_a_dropped_ic(tmp_path, bench, level):
    table = record(60e-6, lambda time: 0.17 + 0 * time, pa=skipping_phase)
    table["v(mark)"] = np.where(table["time"] > 10e-6, 1.0, 0.0)
    path = tmp_path / f"{bench}.dat"
    write(table, path)
    with pytest.raises(measure.MeasureError, match="operating point"):
        measure.main(["measure.py", bench, str(path)])
    assert measure.check_start(record(1e-6, lambda time: level + 0.04 + 0 * time), level) \
        == pytest.approx(level + 0.04)
    with pytest.raises(measure.MeasureError):
        measure.check_start(record(1e-6, lambda time: level - 0.06 + 0 * time), level)


# ---------------------------------------------------------------------------
# table input and the command line
# ---------------------------------------------------------------------------
def test_table_round_trip(tmp_path):
    table = record(60e-6, ramp_then(1.2, ripple=0.04), pa=skipping_phase)
    path = tmp_path / "regulation.dat"
    write(table, path)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "regulation", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["vout_mean_v"]) == pytest.approx(1.2, abs=1e-3)
    assert float(printed["regulates"]) == 1


def test_missing_table_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "regulation",
                             str(tmp_path / "none.dat")], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "idle.dat"
    write(record(10e-6, lambda time: 0 * time), path)
    with open(path, "a") as handle:
        handle.write("1.0e-5 nan? 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), measure.COMMON)


def test_missing_column_fails(tmp_path):
    table = record(10e-6, lambda time: 0 * time)
    del table["i(vclk)"]
    path = tmp_path / "idle.dat"
    write(table, path)
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), measure.COMMON)


def test_unknown_bench_fails():
    with pytest.raises(measure.MeasureError):
        measure.main(["measure.py", "nosuchbench", "x.dat"])


# ---------------------------------------------------------------------------
# plate transitions and the clkgen timing bench
# ---------------------------------------------------------------------------
def test_transitions_ignore_a_wobble_at_mid_level():
    time = np.arange(0, 4e-6, 1e-9)
    value = np.where(time < 1e-6, 0.0, VIN)
    wobble = (time > 1e-6) & (time < 1.1e-6)
    value = np.where(wobble, VIN / 2 + 0.05 * np.sin(time * 2e8), value)
    value = np.where(time > 3e-6, 0.0, value)
    found = measure.transitions(time, value, VIN / 4, 3 * VIN / 4)
    assert found.size == 2
    assert found[0] == pytest.approx(1e-6, abs=10e-9)
    assert found[1] == pytest.approx(3e-6, abs=2e-9)


def test_transitions_refuse_swapped_levels():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.transitions(time, time, 0.4, 0.2)


def ramp_wave(time, events, start_high, rise=10e-9):
    """A rail-to-rail wave that flips at each event time with linear edges."""
    level = np.full_like(time, VIN if start_high else 0.0)
    state = start_high
    for event in sorted(events):
        target = 0.0 if state else VIN
        frac = np.clip((time - event) / rise + 0.5, 0, 1)
        level = np.where(time >= event - rise / 2, level + (target - level) * frac, level)
        state = not state
    return level


def pulses(time, starts, width):
    out = np.zeros_like(time)
    for start in starts:
        out = np.where((time >= start) & (time < start + width), VIN, out)
    return out


def clkgen_record(delay, skip=None, double_at=None, skew=0.0, iin=-200e-9, idle_every=4,
                  below_pg_cmp=False, gate_lead=30e-9, gate_lag=40e-9):
    """An ideal clock generator following bench/clkgen_timing.sp's script."""
    time = np.arange(0, 36e-6, 1e-9)
    clock = np.where(np.floor((time - 2.5e-9) / 250e-9) % 2 == 0, VIN, 0.0)
    edges = np.arange(250e-9, 36e-6, 250e-9) + 2.5e-9
    toggles, cmps, his, los = [], [], [], []
    idle_count = 0
    for edge in edges:
        inside = [(n, k) for n, a, b, k in measure.CLKGEN_SEGMENTS if a <= edge < b]
        if not inside:
            continue
        name, kind = inside[0]
        decide = name != "start"
        if name == "idle":
            idle_count += 1
            decide = idle_count <= 16 or (idle_count - 16) % idle_every == 0
        if name == "back":
            idle_count += 1
            decide = (idle_count - 16) % idle_every == 0 or toggles and toggles[-1] > 33e-6
        if decide or (below_pg_cmp and name == "start"):
            cmps.append(edge + 20e-9)
        if name in ("lo", "swept") or (name == "back" and decide):
            los.append(edge + 75e-9)
        if name == "hi" or (name == "idle" and decide):
            his.append(edge + 75e-9)
        if kind in ("toggle", "once") or (name == "back" and decide):
            if not (skip and skip[0] <= edge < skip[1]):
                toggles.append(edge + delay)
                if double_at is not None and abs(edge - double_at) < 5e-9:
                    toggles.append(edge + delay + 20e-9)
    pa = ramp_wave(time, toggles, False)
    pb = ramp_wave(time, [t + skew for t in toggles], True)
    # gate phases: the gate of the side losing its plate rises before the toggle, the other falls after
    ga_events, gb_events = [], []
    for index, toggle in enumerate(toggles):
        to_a = index % 2 == 0          # pa rises on even toggles
        (gb_events if to_a else ga_events).append(toggle - gate_lead)
        (ga_events if to_a else gb_events).append(toggle + gate_lag)
    ga = ramp_wave(time, ga_events, True)
    gb = ramp_wave(time, [0.0] + gb_events, True)
    return {"time": time, "v(vin)": np.full_like(time, VIN), "i(vvin)": np.full_like(time, iin),
            "i(vvout)": np.full_like(time, -1e-9), "v(clksrc)": clock, "v(pa)": pa, "v(pb)": pb,
            "v(ga)": ga, "v(gb)": gb, "v(cmp)": pulses(time, cmps, 60e-9),
            "v(hi)": pulses(time, his, 10e-9), "v(lo)": pulses(time, los, 10e-9)}


def test_clkgen_timing_known_answer():
    figures = measure.clkgen_timing(clkgen_record(120e-9, skew=3e-9))
    assert figures["toggle_errors"] == 0
    assert figures["double_toggles"] == 0
    assert figures["t_toggle_ns"] == pytest.approx(120 + 3, abs=2)
    assert figures["t_start_ns"] == pytest.approx(120 + 3, abs=2)
    assert figures["t_result_ns"] == pytest.approx(75 - 2.5 + 2.5, abs=3)
    assert figures["skew_ns"] == pytest.approx(3, abs=1.5)
    assert figures["dead_ns"] == pytest.approx(70 + 3 - 3, abs=4)
    assert figures["i_hold_na"] == pytest.approx(200, rel=0.01)
    assert figures["i_hold_vout_na"] == pytest.approx(1, rel=0.01)
    # gates low from 40 ns after one toggle to 30 ns before the next: 180 of 250 ns
    assert figures["window_pct"] == pytest.approx(72, abs=2)
    assert figures["q_vout_toggle_pc"] == pytest.approx(1e-9 * 250e-9 * 1e12, rel=0.01)


def test_clkgen_timing_counts_missing_toggles():
    figures = measure.clkgen_timing(clkgen_record(120e-9, skip=(12e-6, 13e-6)))
    assert figures["toggle_errors"] == 4


def test_clkgen_timing_counts_a_double_toggle():
    figures = measure.clkgen_timing(clkgen_record(120e-9, double_at=12e-6 + 2.5e-9))
    assert figures["double_toggles"] == 1


def test_clkgen_timing_counts_decisions_below_pg_and_a_wrong_idle_rate():
    assert measure.clkgen_timing(clkgen_record(120e-9, below_pg_cmp=True))["toggle_errors"] > 0
    assert measure.clkgen_timing(clkgen_record(120e-9, idle_every=2))["toggle_errors"] > 0


def test_clkgen_timing_dead_margin_goes_negative_when_the_gates_overlap_the_plates():
    good = measure.clkgen_timing(clkgen_record(120e-9))
    late_break = measure.clkgen_timing(clkgen_record(120e-9, gate_lead=-20e-9, gate_lag=25e-9))
    assert good["dead_margin_ns"] > 0
    assert late_break["dead_margin_ns"] < 0


def test_clkgen_timing_without_toggles_fails():
    with pytest.raises(measure.MeasureError):
        measure.clkgen_timing(clkgen_record(120e-9, skip=(0, 36e-6)))


def test_idle_ignores_toggles_before_it_settles():
    # a burst of start-up toggles at a high current must not enter the window
    phase = lambda time: np.where(time < 5e-6, np.where(np.floor(time / 1e-6) % 2 == 0, 0.0, VIN),
                                  np.where(np.floor(time / 15e-6) % 2 == 0, 0.0, VIN))
    table = record(80e-6, lambda time: 1.2 + 0 * time, iin=-800e-9, pa=phase)
    table["i(vvin)"] = np.where(table["time"] < 5e-6, -20e-6, -800e-9)
    figures = measure.idle(table)
    assert figures["iin_na"] == pytest.approx(800, rel=1e-3)


def test_idle_window_runs_from_burst_to_burst():
    # bursts of two toggles every 20 us; the current is high only inside a burst
    def phase(time):
        in_cycle = time % 20e-6
        count = np.floor(time / 20e-6) * 2 + (in_cycle > 1e-6) + (in_cycle > 1.5e-6)
        return np.where(count % 2 == 0, 0.0, VIN)
    table = record(80e-6, lambda time: 1.2 + 0 * time, pa=phase)
    burst = (table["time"] % 20e-6 > 1e-6) & (table["time"] % 20e-6 < 1.5e-6)
    table["i(vvin)"] = np.where(burst, -40e-6, -500e-9)
    figures = measure.idle(table)
    expected = (0.5e-6 * 40e-6 + 19.5e-6 * 500e-9) / 20e-6
    assert figures["iin_na"] == pytest.approx(expected * 1e9, rel=0.01)
    assert figures["toggle_cycles"] == 2


# ---------------------------------------------------------------------------
# restart cases and the load step
# ---------------------------------------------------------------------------
def marked(table, event, falling=False):
    level = np.where(table["time"] < event, 0.0, 1.0)
    table["v(mark)"] = 1.0 - level if falling else level
    return table


def test_event_time_finds_the_marker_edge():
    table = marked(record(20e-6, ramp_then(1.2)), 7.3e-6)
    assert measure.event_time(table) == pytest.approx(7.3e-6, abs=2 * STEP)


def test_event_time_refuses_a_falling_marker():
    with pytest.raises(measure.MeasureError):
        measure.event_time(marked(record(20e-6, ramp_then(1.2)), 7.3e-6, falling=True))


def test_event_time_refuses_a_missing_edge():
    table = record(20e-6, ramp_then(1.2))
    table["v(mark)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.event_time(table)


def test_recovery_after_a_pause_is_timed_from_the_event():
    event = 20e-6
    dip = lambda time: np.where((time > event - 10e-6) & (time < event + 6e-6), 0.7, 1.2)
    table = marked(record(80e-6, dip), event)
    figures = measure.wake(table, measure.event_time(table))
    # the 10 us mean is within 2 % of 1.2 V once 0.48 us of the 0.5 V dip is left in it
    assert figures["wake_us"] == pytest.approx(15.52, abs=0.05)
    assert figures["started"] == 1


def step_droop(depth, at):
    def vout(time):
        return 1.2 - depth * np.exp(-((time - at - 1e-6) / 0.5e-6) ** 2)
    return vout


@pytest.mark.parametrize("depth", [0.03, 0.12])
def test_load_step_known_droop(depth):
    table = marked(record(30e-6, step_droop(depth, 12e-6), pa=skipping_phase), 12e-6)
    figures = measure.load_step(table)
    assert figures["vout_min_v"] == pytest.approx(1.2 - depth, abs=1e-3)
    assert figures["regulates"] == int(depth < 0.075)


def test_load_step_with_no_toggle_after_the_step_does_not_regulate():
    table = marked(record(30e-6, lambda time: 1.2 + 0 * time, pa=lambda time: 0 * time), 12e-6)
    assert measure.load_step(table)["regulates"] == 0


def test_load_step_excursion_in_both_orders():
    bump = lambda time: 1.2 + 0.05 * np.exp(-((time - 14e-6) / 0.3e-6) ** 2) \
        - 0.04 * np.exp(-((time - 20e-6) / 0.3e-6) ** 2)
    dip_first = lambda time: 1.2 - 0.04 * np.exp(-((time - 14e-6) / 0.3e-6) ** 2) \
        + 0.05 * np.exp(-((time - 20e-6) / 0.3e-6) ** 2)
    for vout in (bump, dip_first):
        figures = measure.load_step(marked(record(30e-6, vout, pa=skipping_phase), 12e-6))
        assert figures["vout_min_v"] == pytest.approx(1.16, abs=1e-3)
        assert figures["vout_max_v"] == pytest.approx(1.25, abs=1e-3)
