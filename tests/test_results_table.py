# ---------------------------------------------------------------------------
# test_results_table.py  known-answer tests of the README results table
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import results_table  # noqa: E402

BAND = {"name": "vout", "min": 1.125, "max": 1.275}


@pytest.mark.parametrize("values", [[1.20, 1.26, 1.13], [1.13, 1.26, 1.20]])
def test_worst_of_a_band_is_nearest_an_edge_in_either_order(values):
    assert results_table.worst(BAND, values) == 1.13


def test_worst_of_a_lone_limit():
    assert results_table.worst({"min": 10}, [12.0, 10.5, 30.0]) == 10.5
    assert results_table.worst({"max": 60}, [38.0, 59.0, 12.0]) == 59.0


def test_margin_sign():
    assert results_table.margin({"max": 60}, 69.7) == pytest.approx(-9.7)
    assert results_table.margin({"min": 40}, 52.3) == pytest.approx(12.3)
    assert results_table.margin(BAND, 1.13) == pytest.approx(0.005)


def write(tmp_path, csv_text):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "ripple"\nfigure = "r.r"\nmax = 60\nunit = "mV"\n')
    values = tmp_path / "values.csv"
    values.write_text(csv_text)
    return values, config


def test_table_takes_the_worst_of_each_corner(tmp_path):
    values, config = write(tmp_path, "row,where,value,unit,netlist\n"
                                     "ripple,tt vdd=0.6,38.5,mV,schematic\n"
                                     "ripple,tt vdd=0.8,41.0,mV,schematic\n"
                                     "ripple,fast_hot vdd=0.6,69.7,mV,extracted\n")
    out = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "results_table.py"),
                          str(values), str(config)], capture_output=True, text=True, check=True)
    line = out.stdout.splitlines()[2]
    assert "| 41 |" in line and "| 69.7 |" in line and "-9.7" in line
    assert "extracted, schematic" in line


def test_missing_values_file_fails(tmp_path):
    _, config = write(tmp_path, "")
    out = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "results_table.py"),
                          str(tmp_path / "none.csv"), str(config)], capture_output=True, text=True)
    assert out.returncode != 0
