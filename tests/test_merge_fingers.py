import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"


def run_merge(target, *options):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                           str(CASES / "fingers.spice"), str(target), str(CASES / "core.spice"),
                           *options], capture_output=True, text=True)


def devices(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (words[1:5], params)
    return found


def number(text):
    scale = {"p": 1e-12, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_fingers_merge_into_one_finger_width_times_m(tmp_path):
    result = run_merge(tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    merged = devices(tmp_path / "merged.spice")
    nets, params = merged["X0"]
    assert nets == ["xpa.mid", "pa_in", "vss", "vss"]
    assert number(params["w"]) == pytest.approx(5e-6)
    assert params["ng"] == "1" and params["m"] == "3"

    # the reversed finger X1 keeps its areas with its own terminals
    assert number(params["ad"]) == pytest.approx(1.9e-12)
    assert number(params["as"]) == pytest.approx((3.4 + 2.5 + 1.9) / 3 * 1e-12)
    assert number(params["pd"]) == pytest.approx(10.38e-6)
    assert number(params["ps"]) == pytest.approx((20.68 + 12 + 10.38) / 3 * 1e-6)


def test_ng_instances_count_their_fingers(tmp_path):
    assert run_merge(tmp_path / "merged.spice").returncode == 0
    nets, params = devices(tmp_path / "merged.spice")["X6"]
    assert nets == ["pa_out", "vdd", "xpa.mid", "vss"]
    assert number(params["w"]) == pytest.approx(10e-6)
    assert params["m"] == "3"
    assert number(params["ad"]) == pytest.approx(2 * 1.9e-12 / 3)


def test_other_widths_lengths_and_mirrors_stay_apart(tmp_path):
    assert run_merge(tmp_path / "merged.spice").returncode == 0
    merged = devices(tmp_path / "merged.spice")
    assert sorted(merged) == ["X0", "X3", "X4", "X5", "X6", "X8"]
    assert number(merged["X3"][1]["w"]) == pytest.approx(4e-6)
    assert merged["X4"][1]["l"] == "0.2u"
    assert merged["X5"][0][0] == "xref.mirror"
    assert merged["X8"][0] == ["xref.mirror", "vss", "cap_cmim", "l=10u"]
    assert all(merged[name][1]["m"] == "1" for name in ("X3", "X4", "X5"))


def test_fingers_option_renames_only(tmp_path):
    result = run_merge(tmp_path / "fingers.spice", "--fingers")
    assert result.returncode == 0, result.stderr
    kept = devices(tmp_path / "fingers.spice")
    assert sorted(kept, key=lambda name: int(name[1:])) == [f"X{i}" for i in range(9)]
    assert kept["X1"][0] == ["vss", "pa_in", "xpa.mid", "vss"]
    assert kept["X1"][1]["ad"] == "2.5p"
    assert "ng" not in kept["X1"][1] and "m" not in kept["X1"][1]
    assert "C0 xpa.mid vss 1e-15" in (tmp_path / "fingers.spice").read_text()
