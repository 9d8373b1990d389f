# ---------------------------------------------------------------------------
# test_datasheet.py  known-answer tests of the datasheet scripts
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots  # noqa: E402
import datasheet_table  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 5e-9


def regulation_table(stop=45e-6, vin=0.6, iload=2e-6):
    time = np.arange(0, stop + STEP / 2, STEP)
    return {
        "time": time,
        "v(vin)": np.full_like(time, vin),
        "v(vout)": 1.2 + 0.01 * np.sin(2 * np.pi * time / 500e-9),
        "i(vload)": np.full_like(time, iload),
    }


# ---------------------------------------------------------------------------
# run records
# ---------------------------------------------------------------------------
def test_spice_numbers():
    assert datasheet_plots.spice_number("3.5u") == pytest.approx(3.5e-6)
    assert datasheet_plots.spice_number("0.8") == pytest.approx(0.8)
    assert datasheet_plots.spice_number("150n") == pytest.approx(150e-9)
    with pytest.raises(MeasureError):
        datasheet_plots.spice_number("2uA")


def test_requested_settings():
    command = ("signoff sim bench/datasheet.toml regulation_load --corner tt --at vdd=0.6 "
               "--at iload=3.5u --samples 0")
    assert datasheet_plots.requested(command) == pytest.approx({"vdd": 0.6, "iload": 3.5e-6})
    with pytest.raises(MeasureError):
        datasheet_plots.requested(command + " --at vdd=0.8")


def test_figures_read_and_garbled_fails(tmp_path):
    good = tmp_path / "post.log"
    good.write_text("vout_mean_v = 1.20946\neta_pct = 52.2299\nregulates = 1\n")
    assert datasheet_plots.read_figures(good) == {"vout_mean_v": 1.20946, "eta_pct": 52.2299,
                                                  "regulates": 1.0}
    garbled = tmp_path / "garbled.log"
    garbled.write_text("vout_mean_v = 1.2\nmeasure.py: no table\n")
    with pytest.raises(MeasureError):
        datasheet_plots.read_figures(garbled)
    with pytest.raises(MeasureError):
        datasheet_plots.read_figures(tmp_path / "none.log")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(MeasureError):
        datasheet_plots.read_figures(empty)


def test_run_temperature(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 50.000000 and TNOM = 27.000000\n"
                   "Doing analysis at TEMP = 50.000000 and TNOM = 27.000000\n")
    assert datasheet_plots.run_temperature(log) == 50.0
    log.write_text("no analysis\n")
    with pytest.raises(MeasureError):
        datasheet_plots.run_temperature(log)
    log.write_text("Doing analysis at TEMP = 25.0 and TNOM = 27\nDoing analysis at TEMP = 70.0 and TNOM = 27\n")
    with pytest.raises(MeasureError):
        datasheet_plots.run_temperature(log)


def test_load_current_is_the_window_mean():
    table = regulation_table(iload=2e-6)
    # a different load before the window must not count
    table["i(vload)"][table["time"] < 20e-6] = 9e-6
    assert datasheet_plots.load_current(table) == pytest.approx(2e-6, rel=1e-3)


def test_check_point_catches_the_wrong_load_input_and_sign(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n")
    datasheet_plots.check_point(regulation_table(iload=2e-6), {"vdd": 0.6, "iload": 2e-6, "temp": 25}, log)
    with pytest.raises(MeasureError):
        datasheet_plots.check_point(regulation_table(iload=4e-6), {"iload": 2e-6}, log)
    with pytest.raises(MeasureError):
        datasheet_plots.check_point(regulation_table(iload=1e-6), {"iload": 2e-6}, log)
    with pytest.raises(MeasureError):
        datasheet_plots.check_point(regulation_table(iload=-2e-6), {"iload": 2e-6}, log)
    with pytest.raises(MeasureError):
        datasheet_plots.check_point(regulation_table(vin=0.8), {"vdd": 0.6}, log)
    with pytest.raises(MeasureError):
        datasheet_plots.check_point(regulation_table(), {"temp": 70}, log)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_largest_regulated_load_in_any_order(order):
    loads = np.array([5.0, 6.0, 7.0, 8.0])[order]
    regulated = np.array([True, True, False, False])[order]
    assert datasheet_plots.largest_regulated(loads, regulated) == (6.0, 7.0)


def test_largest_regulated_stops_at_the_first_failure():
    # a later step that regulates again does not lift the limit
    loads = np.array([5.0, 6.0, 7.0])
    assert datasheet_plots.largest_regulated(loads, np.array([True, False, True])) == (5.0, 6.0)
    assert datasheet_plots.largest_regulated(loads, np.array([True, True, True])) == (7.0, None)
    with pytest.raises(MeasureError):
        datasheet_plots.largest_regulated(loads, np.array([False, True, True]))


def test_missing_sweep_fails(tmp_path):
    out = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "datasheet_plots.py"),
                          str(tmp_path), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0 and "no sweep" in out.stderr


# ---------------------------------------------------------------------------
# electrical characteristics table
# ---------------------------------------------------------------------------
CONFIG = """name = "demo"
[[spec]]
name = "ripple"
figure = "regulation.ripple_mv"
max = 60
unit = "mV"
about = "ripple"

[[spec]]
name = "vout"
figure = "regulation.vout_mean_v"
min = 1.125
max = 1.275
unit = "V"
about = "mean output"

[[spec]]
name = "model_wake"
figure = "model.wake_err_pct"
max = 15
unit = "%"

[[spec]]
name = "model_wake_time"
figure = "model_fit.model_wake_us"
max = 50
unit = "us"
"""
HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, values, pending="demo:spec:ripple   69.7 mV at fast_hot\n"):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "pending").write_text(pending)
    return [str(tmp_path / name) for name in ("values.csv", "c.toml", "pending")]


def run_table(paths):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "datasheet_table.py")] + paths,
                          capture_output=True, text=True)


def line_of(output, row):
    return next(line for line in output.splitlines() if line.startswith(f"| {row} |"))


@pytest.mark.parametrize("rows", [
    ["ripple,tt vdd=0.8,41.0,mV,schematic", "ripple,tt vdd=0.6,38.5,mV,schematic",
     "ripple,fast_hot vdd=0.6,69.7,mV,extracted"],
    ["ripple,fast_hot vdd=0.6,69.7,mV,extracted", "ripple,tt vdd=0.6,38.5,mV,schematic",
     "ripple,tt vdd=0.8,41.0,mV,schematic"],
])
def test_min_typ_max_in_either_order(tmp_path, rows):
    out = run_table(write(tmp_path, HEADER + "\n".join(rows) + "\n"))
    assert out.returncode == 0, out.stderr
    cells = [cell.strip() for cell in line_of(out.stdout, "ripple").split("|")]
    # min, typ (tt at the lowest vin), max
    assert cells[4:7] == ["38.5", "38.5", "69.7"]
    assert cells[9] == "unmet, pending"
    assert cells[10] == "extracted, schematic"
    assert "vin 0.6 and 0.8 V" in cells[3]


def test_model_rows_say_they_come_from_the_model(tmp_path):
    values = HEADER + "model_wake,tt vdd=0.6,1.8,%,schematic\nripple,tt,40,mV,schematic\n"
    out = run_table(write(tmp_path, values, pending=""))
    assert out.returncode == 0, out.stderr
    model = [cell.strip() for cell in line_of(out.stdout, "model_wake").split("|")]
    ripple = [cell.strip() for cell in line_of(out.stdout, "ripple").split("|")]
    assert model[10] == "model, fitted to the schematic"
    assert ripple[10] == "schematic"


def test_model_fit_rows_say_they_come_from_the_model(tmp_path):
    values = HEADER + "model_wake_time,slow_cold vdd=0.6,40.6,us,schematic\nripple,tt,40,mV,schematic\n"
    out = run_table(write(tmp_path, values, pending=""))
    assert out.returncode == 0, out.stderr
    model = [cell.strip() for cell in line_of(out.stdout, "model_wake_time").split("|")]
    assert model[10] == "model, fitted to the schematic"
    assert model[11] == "model_fit"


def test_band_status_and_mismatch_typical(tmp_path):
    values = HEADER + "".join(f"vout,tt sample {n},{v},V,schematic\n" for n, v in ((1, 1.20), (2, 1.22)))
    values += "vout,slow_cold sample 1,1.26,V,schematic\n"
    out = run_table(write(tmp_path, values, pending=""))
    cells = [cell.strip() for cell in line_of(out.stdout, "vout").split("|")]
    assert cells[4:7] == ["1.2", "1.21", "1.26"]
    assert cells[9] == "met"
    assert "2 mismatch samples a corner" in cells[3]
    # the same band missed on the low side
    values = HEADER + "vout,tt,1.10,V,schematic\n"
    out = run_table(write(tmp_path, values, pending=""))
    assert "| unmet |" in line_of(out.stdout, "vout")


def test_where_settings_with_scale_suffixes():
    corner, settings, sample = datasheet_table.parse_where("tt iload=3.5u temp=50.0 vdd=0.8")
    assert corner == "tt" and sample is None
    assert settings == pytest.approx({"iload": 3.5e-6, "temp": 50.0, "vdd": 0.8})
    assert datasheet_table.parse_where("fast_hot sample 3") == ("fast_hot", {}, 3)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.parse_where("tt iload=2uA")


def test_row_without_figure_is_said(tmp_path):
    out = run_table(write(tmp_path, HEADER + "ripple,tt,38.5,mV,schematic\n"))
    assert "| no figure |" in line_of(out.stdout, "model_wake")


@pytest.mark.parametrize("values", [
    "",
    "row,where,value\nripple,tt,38.5\n",
    HEADER + "ripple,tt,garbage,mV,schematic\n",
    HEADER + "ripple,tt,nan,mV,schematic\n",
    HEADER + "ripple,typical,38.5,mV,schematic\n",
])
def test_garbled_values_fail(tmp_path, values):
    out = run_table(write(tmp_path, values))
    assert out.returncode != 0 and "datasheet_table.py:" in out.stderr


def test_missing_inputs_fail(tmp_path):
    paths = write(tmp_path, HEADER + "ripple,tt,38.5,mV,schematic\n")
    for index in range(3):
        broken = list(paths)
        broken[index] = str(tmp_path / "none")
        assert run_table(broken).returncode != 0


def test_splice_replaces_only_the_block(tmp_path):
    document = tmp_path / "sheet.md"
    begin = datasheet_table.BEGIN.format(name="electrical table", script="datasheet_table.py")
    end = datasheet_table.END.format(name="electrical table")
    document.write_text(f"intro\n{begin}\nold\n{end}\nafter\n")
    paths = write(tmp_path, HEADER + "ripple,tt,38.5,mV,schematic\n")
    out = run_table(paths + ["--into", str(document)])
    assert out.returncode == 0, out.stderr
    text = document.read_text()
    assert text.startswith(f"intro\n{begin}\nThe electrical") and text.endswith(f"{end}\nafter\n")
    assert "\n| row |" in text
    assert "old" not in text
    document.write_text("intro\nno markers\n")
    assert run_table(paths + ["--into", str(document)]).returncode != 0
