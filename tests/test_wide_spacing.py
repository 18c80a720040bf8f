import subprocess
import sys

import klayout.db as db
import pytest

from test_raw import ROOT

SCRIPT = ROOT / "layout" / "wide_spacing.py"
CORE = ROOT / "build" / "layout" / "core.gds"
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def write(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def pair(layer, width, other_width, gap, length):
    return [(layer, (0, 0, length, width)), (layer, (0, width + gap, length, width + gap + other_width))]


# two lines under a wide one, the other rule's layer clear
@pytest.mark.parametrize("boxes, rule", [
    (pair(METAL2, 0.5, 0.5, 0.22, 5.0), "M2.e"),
    (pair(METAL2, 0.5, 0.2, 0.22, 5.0), "M2.e"),
    (pair(TOPMETAL2, 6.0, 6.0, 2.3, 60.0), "TM2.bR"),
    (pair(TOPMETAL2, 6.0, 2.0, 4.9, 60.0), "TM2.bR"),
])
def test_close_wide_lines_fail(tmp_path, boxes, rule):
    other = TOPMETAL2 if rule == "M2.e" else METAL2
    boxes = boxes + [(other, (0, 100, 10, 110))]
    result = run(write(tmp_path / "case.gds", boxes))
    assert result.returncode == 1, result.stdout
    assert f"FAIL {rule}: 1 place where" in result.stdout


# at the space, both lines narrow, a short run, and a narrow line with a wide end beside a narrow one
@pytest.mark.parametrize("boxes", [
    pair(METAL2, 0.5, 0.5, 0.24, 5.0),
    pair(METAL2, 0.3, 0.3, 0.22, 5.0),
    pair(METAL2, 0.5, 0.5, 0.22, 0.9),
    [(METAL2, (0, 0, 5.0, 0.3)), (METAL2, (5.0, 0, 6.0, 1.0)), (METAL2, (0, 0.52, 4.5, 0.82))],
])
def test_metal2_clear(tmp_path, boxes):
    result = run(write(tmp_path / "case.gds", boxes + [(TOPMETAL2, (0, 100, 10, 110))]))
    assert result.returncode == 0, result.stdout
    assert "PASS M2.e: 0 places" in result.stdout


@pytest.mark.parametrize("boxes", [
    pair(TOPMETAL2, 6.0, 6.0, 5.0, 60.0),
    pair(TOPMETAL2, 4.0, 4.0, 2.3, 60.0),
    pair(TOPMETAL2, 6.0, 6.0, 2.3, 40.0),
])
def test_topmetal2_clear(tmp_path, boxes):
    result = run(write(tmp_path / "case.gds", boxes + [(METAL2, (0, 100, 10, 110))]))
    assert result.returncode == 0, result.stdout
    assert "PASS TM2.bR: 0 places" in result.stdout


def test_missing_layer_fails(tmp_path):
    result = run(write(tmp_path / "case.gds", pair(METAL2, 0.5, 0.5, 0.24, 5.0)))
    assert result.returncode == 1
    assert "holds no TopMetal2" in result.stdout


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "none.gds").returncode != 0


def test_drawn_core():
    assert CORE.is_file(), f"{CORE} is missing, so make layout has not run"
    result = run(CORE)
    assert result.returncode == 0, result.stdout
    assert "PASS M2.e: 0 places" in result.stdout
    assert "PASS TM2.bR: 0 places" in result.stdout
