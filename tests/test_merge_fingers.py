# ---------------------------------------------------------------------------
# test_merge_fingers.py  tests of the finger merge of extracted netlists
# ---------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(CASE))
    assert sorted(merged) == ["X0", "X3", "X4", "X5", "X6"]
    switch = params(merged["X0"])
    assert float(switch["w"]) == pytest.approx(30)
    assert switch["nf"] == "3"
    assert float(switch["ad"]) == pytest.approx(3.5)
    assert float(switch["ps"]) == pytest.approx(24)
    assert merged["X0"][1:5] == ["a", "g", "b", "vss"]


def test_other_gate_or_length_stays_apart():
    merged = devices(merge_fingers.merge(CASE))
    assert merged["X3"][2] == "b"
    assert float(params(merged["X3"])["w"]) == pytest.approx(1)
    assert params(merged["X4"])["l"] == "0.35"
    assert params(merged["X5"])["l"] == "1"


def test_capacitors_pass_unchanged():
    text = merge_fingers.merge(CASE)
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in text
    assert "C0 a vss 1.5e-15" in text


@pytest.mark.parametrize("garbled", [
    CASE.replace(" ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35", " w=1 l=0.35"),
    CASE.replace("w=10 l=0.35\nX1", "w=ten l=0.35\nX1"),
    CASE.replace(".ends cell\n", ""),
    CASE.replace("X3 a b g vss", "X3 a b vss"),
    "",
])
def test_garbled_netlist_fails(garbled):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(garbled)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
