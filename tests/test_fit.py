# ---------------------------------------------------------------------------
# test_fit.py  known-answer tests of the model fit, the model and its burst
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import burst  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
FITTED = os.path.join(CASES, "sunlift_model_tt.params")
VIN = 0.6


# ---------------------------------------------------------------------------
# least squares
# ---------------------------------------------------------------------------
def test_pump_charge_fit_returns_known_parameters():
    known = (2.1e-12, 2.0e-12, -0.2e-12)
    headroom = 3 * VIN - np.array(fit.PUMP_LEVELS)
    charge = known[0] + known[1] * headroom + known[2] * headroom ** 2
    (q0, c1, c2), residual = fit.pump_charge_fit(headroom, charge)
    assert q0 == pytest.approx(known[0], rel=0.02)
    assert c1 == pytest.approx(known[1], rel=0.02)
    assert c2 == pytest.approx(known[2], rel=0.02)
    assert residual < 1e-16


def test_pump_charge_fit_with_noise_stays_within_two_percent():
    known = (2.1e-12, 2.0e-12, -0.2e-12)
    headroom = 3 * VIN - np.linspace(0, 1.25, 40)
    charge = known[0] + known[1] * headroom + known[2] * headroom ** 2
    noise = 1e-16 * np.sin(np.arange(headroom.size) * 2.3)
    (q0, c1, _), residual = fit.pump_charge_fit(headroom, charge + noise)
    assert q0 == pytest.approx(known[0], rel=0.02)
    assert c1 == pytest.approx(known[1], rel=0.02)
    assert residual == pytest.approx(np.sqrt(np.mean(noise ** 2)), rel=0.2)


def test_pump_loss_fit_returns_known_line():
    vout = np.array(fit.PUMP_LEVELS)
    (q0, c), _ = fit.pump_loss_fit(vout, 0.12e-12 + 0.32e-12 * vout)
    assert q0 == pytest.approx(0.12e-12, rel=0.02)
    assert c == pytest.approx(0.32e-12, rel=0.02)


def test_least_squares_refuses_too_few_points():
    with pytest.raises(fit.FitError):
        fit.least_squares([np.ones(1), np.ones(1)], [1.0], ["a", "b"], "two unknowns, one point")


def test_least_squares_refuses_points_that_fix_nothing():
    with pytest.raises(fit.FitError):
        fit.least_squares([np.ones(4), np.ones(4)], [1.0, 1.0, 1.0, 1.0], ["a", "b"], "collinear")


# ---------------------------------------------------------------------------
# block tables with known answers
# ---------------------------------------------------------------------------
def pump_table(q_out, q_direct, q_phase, back_out=30e-9, back_in=34e-9, step=5e-9):
    """A pump deck's table whose every level moves the given charges a toggle."""
    time = np.arange(0, 42e-6 + step / 2, step)
    level = np.minimum((time // fit.PUMP_LEVEL_TIME).astype(int), len(fit.PUMP_LEVELS) - 1)
    vout = np.array(fit.PUMP_LEVELS)[level]
    running = time < len(fit.PUMP_LEVELS) * fit.PUMP_LEVEL_TIME
    vout = np.where(running, vout, np.where(time < 38e-6, 1.2, 0.0))
    rate = 2 / fit.CLOCK_PERIOD
    pa = np.where((time // (fit.CLOCK_PERIOD / 2)) % 2 == 0, VIN, 0.0)
    return {
        "time": time,
        "v(vp)": vout,
        "i(vam)": np.where(running, -q_out(vout) * rate, back_out),
        "i(vvin)": np.where(running, -q_direct(vout) * rate, np.where(time < 38e-6, back_in, -2e-9)),
        # the high phase source supplies the plates
        "i(bpa)": np.where(running & (pa > 0), -q_phase(vout) * rate, 0.0),
        "i(bpb)": np.where(running & (pa == 0), -q_phase(vout) * rate, 0.0),
        "v(pa_s)": pa,
        "v(pb_s)": VIN - pa,
    }


def test_pump_figures_recover_the_charge_a_toggle():
    q_out = lambda v: 2.2e-12 + 2.0e-12 * (3 * VIN - v) - 0.15e-12 * (3 * VIN - v) ** 2
    q_direct = lambda v: q_out(v)
    q_phase = lambda v: 2 * q_out(v) + 0.1e-12 + 0.3e-12 * v
    figures, q_phase_regulated = fit.pump_figures(pump_table(q_out, q_direct, q_phase), VIN)
    assert figures["pump_q0"] == pytest.approx(2.2e-12, rel=0.02)
    assert figures["pump_c1"] == pytest.approx(2.0e-12, rel=0.02)
    assert figures["pump_c2"] == pytest.approx(-0.15e-12, rel=0.02)
    assert figures["pump_loss_q0"] == pytest.approx(0.1e-12, rel=0.02)
    assert figures["pump_loss_c"] == pytest.approx(0.3e-12, rel=0.02)
    assert figures["pump_back_out"] == pytest.approx(30e-9, rel=0.02)
    assert figures["pump_back_in"] == pytest.approx(34e-9, rel=0.02)
    assert figures["pump_pd"] == pytest.approx(2e-9, rel=0.02)
    assert q_phase_regulated == pytest.approx(q_phase(1.2), rel=0.02)


def test_pump_figures_refuse_a_level_that_was_not_held():
    q = lambda v: 3e-12 + 0 * v
    table = pump_table(q, q, q)
    table["v(vp)"] = table["v(vp)"] + 0.01
    with pytest.raises(fit.FitError):
        fit.pump_figures(table, VIN)


def write_table(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_missing_table_fails_the_fit(tmp_path):
    missing = str(tmp_path / "pump_charge.dat")
    with pytest.raises(measure.MeasureError):
        fit.figures_from_tables(VIN, missing, missing, missing, missing, missing)


def test_garbled_table_fails_the_fit(tmp_path):
    q = lambda v: 3e-12 + 0 * v
    path = tmp_path / "pump_charge.dat"
    write_table(pump_table(q, q, q, step=50e-9), path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        fit.figures_from_tables(VIN, str(path), str(path), str(path), str(path), str(path))


def test_table_without_a_column_fails_the_fit(tmp_path):
    q = lambda v: 3e-12 + 0 * v
    table = pump_table(q, q, q, step=50e-9)
    del table["i(bpb)"]
    path = tmp_path / "pump_charge.dat"
    write_table(table, path)
    with pytest.raises(measure.MeasureError):
        fit.figures_from_tables(VIN, str(path), str(path), str(path), str(path), str(path))


def test_bench_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_VDD="0.6")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "fit.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "wake_err_pct" not in done.stdout


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_simulation_fails_the_fit(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 nonsense\n.tran 1n 10n\n.control\nrun\n"
                    "wrdata broken.dat v(a)\n.endc\n.end\n")
    with pytest.raises(fit.FitError):
        fit.ngspice(str(tmp_path), str(deck), "broken.dat")


# ---------------------------------------------------------------------------
# the model in Icarus
# ---------------------------------------------------------------------------
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def parameters_with(path, changes):
    values = {}
    with open(FITTED) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            name, value = line.split()
            values[name] = float(value)
    for name, factor in changes.items():
        values[name] *= factor
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9e}\n")
    return str(path)


def model_wake(tmp_path, name, changes):
    binary = fit.compile_model(str(tmp_path))
    parameters = parameters_with(tmp_path / f"{name}.params", changes)
    trace, _ = fit.run_model(str(tmp_path), binary, parameters, str(tmp_path / f"{name}.dat"), VIN,
                             fit.WAKE_STOP, enable=fit.WAKE_ENABLE)
    return fit.wake_of(fit.model_table(trace))


PUMP_CHARGE = {"pump_q0": 1, "pump_c1": 1, "pump_c2": 1}


@needs_icarus
def test_model_wakes_and_settles_in_the_band(tmp_path):
    wake = model_wake(tmp_path, "fitted", {})
    assert wake["started"] == 1
    assert abs(wake["vout_final_v"] - measure.VOUT_TARGET) < measure.VOUT_TOLERANCE
    assert 10 < wake["wake_us"] < 50


@needs_icarus
def test_doubled_flying_capacitance_shortens_the_wake(tmp_path):
    # the pump's charge a toggle scales with its flying capacitance
    base = model_wake(tmp_path, "fitted", {})
    double = model_wake(tmp_path, "double", {name: 2 for name in PUMP_CHARGE})
    half = model_wake(tmp_path, "half", {name: 0.5 for name in PUMP_CHARGE})
    assert double["wake_us"] < 0.8 * base["wake_us"]
    assert half["wake_us"] > 1.25 * base["wake_us"]


@needs_icarus
def test_model_refuses_a_missing_parameter(tmp_path):
    binary = fit.compile_model(str(tmp_path))
    lines = open(FITTED).read().splitlines()
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in lines if not line.startswith("pump_c1 ")) + "\n")
    with pytest.raises(fit.FitError):
        fit.run_model(str(tmp_path), binary, str(path), str(tmp_path / "short.dat"), VIN, 10e-6)


@needs_icarus
def test_model_refuses_a_garbled_parameter_file(tmp_path):
    binary = fit.compile_model(str(tmp_path))
    path = tmp_path / "garbled.params"
    path.write_text(open(FITTED).read().replace("pump_c1 ", "pump_c1 x"))
    with pytest.raises(fit.FitError):
        fit.run_model(str(tmp_path), binary, str(path), str(tmp_path / "garbled.dat"), VIN, 10e-6)


def test_parameter_file_needs_every_figure(tmp_path):
    with pytest.raises(fit.FitError):
        fit.write_parameters(str(tmp_path / "p.params"), {"pump_q0": 1e-12})


@pytest.mark.skipif(shutil.which("verilator") is None, reason="Verilator is not installed")
def test_model_lints_clean():
    done = subprocess.run(["make", "-s", "model-lint"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stdout + done.stderr


# ---------------------------------------------------------------------------
# burst figures
# ---------------------------------------------------------------------------
def burst_trace(low=1.19, high=1.22, current=3e-6, load_power=0.6e-6):
    time = np.arange(0, burst.BURST_PERIODS * burst.BURST_PERIOD + 1e-6, 1e-6)
    saw = low + (high - low) * ((time / 100e-6) % 1.0)
    return {"time": time, "v(vout)": saw, "v(vin)": np.full_like(time, VIN), "q(vin)": current * time,
            "e(load)": load_power * time}


def test_burst_figures_known_answer():
    figures = burst.burst_figures(burst_trace(), VIN)
    assert figures["vout_min_v"] == pytest.approx(1.19, abs=1e-3)
    assert figures["vout_max_v"] == pytest.approx(1.22, abs=1e-3)
    assert figures["iin_mean_ua"] == pytest.approx(3.0, rel=1e-3)
    # 0.6 uW out of 0.6 V x 3 uA, with the stored energy unchanged over whole saw periods
    assert figures["eta_pct"] == pytest.approx(100 * 0.6 / 1.8, rel=1e-2)
    assert figures["iin_idle_na"] == pytest.approx(3000, rel=1e-3)
    assert figures["periods"] == burst.BURST_PERIODS - burst.BURST_SETTLE_PERIODS


def test_burst_idle_current_is_read_after_the_load():
    trace = burst_trace()
    # 1 uA more while the load is on, 0.5 uA while unloaded
    on = (trace["time"] % burst.BURST_PERIOD) < burst.BURST_ON
    current = np.where(on, 1e-6, 0.5e-6)
    trace["q(vin)"] = np.concatenate(([0.0], np.cumsum(current[1:] * np.diff(trace["time"]))))
    figures = burst.burst_figures(trace, VIN)
    assert figures["iin_idle_na"] == pytest.approx(500, rel=1e-2)
    assert figures["iin_mean_ua"] == pytest.approx(0.1 * 1.0 + 0.9 * 0.5, rel=1e-2)


def test_burst_figures_refuse_a_short_trace():
    trace = burst_trace()
    keep = trace["time"] < 30e-3
    with pytest.raises(fit.FitError):
        burst.burst_figures({name: values[keep] for name, values in trace.items()}, VIN)


def test_burst_figures_refuse_no_input_charge():
    with pytest.raises(fit.FitError):
        burst.burst_figures(burst_trace(current=0.0), VIN)
