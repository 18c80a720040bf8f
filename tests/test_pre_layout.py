import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from signoff_sim import ENVIRONMENT, ROOT

RF_DEVICES = {"driver_stage.spice": 2, "power_stage.spice": 2}
FIGURES = ("gain_db", "cg_ratio_drv", "cg_ratio_pa")


def pre_layout_schematic():
    """netlist/ copied with the rf devices written as the extraction writes them."""
    target = ROOT / "build" / "pre_layout" / "netlist"
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(ROOT / "netlist", target)
    for name, count in RF_DEVICES.items():
        path = target / name
        text, found = re.subn(r"^(x\w+ .* sg13_[lh]v_nmos [^$]*?)(\s*\$)", r"\1 pre_layout=0\2",
                              path.read_text(), flags=re.MULTILINE)
        assert found == count, f"{name}: {found} rf devices found, {count} expected"
        path.write_text(text)


def simulate(config, folder):
    out = ROOT / "build" / "pre_layout" / folder
    shutil.rmtree(out, ignore_errors=True)
    result = subprocess.run(["signoff", "sim", config, "sparams", "--corner", "tt",
                             "--samples", "0", "--out", str(out)],
                            cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True, timeout=1800)
    line = re.search(r"^sparams tt: (.*)$", result.stdout, re.MULTILINE)
    assert line, f"sparams on {config} printed no figures (exit {result.returncode}):\n" \
                 f"{result.stdout[-2000:]}{result.stderr[-2000:]}"
    values = dict(pair.split("=", 1) for pair in line.group(1).split(", "))
    missing = [name for name in FIGURES if name not in values]
    assert not missing, f"sparams on {config} gave no {', '.join(missing)}"
    return {name: float(values[name]) for name in FIGURES}


@pytest.fixture(scope="module")
def figures():
    merged = ROOT / "build" / "extracted" / "core_merged.spice"
    assert merged.is_file(), f"{merged} is missing, so make pex has not run"
    pre_layout_schematic()
    jobs = [("tests/cases/pre_layout.toml", "schematic"), ("signoff/bitkeel.toml", "merged")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        schematic, extracted = pool.map(lambda job: simulate(*job), jobs)
    return schematic, extracted


# The extraction writes every device with pre_layout=0, under which the kit's cards leave out
# overlap and fringe that Magic's rules do not extract back. With the schematic in that form,
# what remains between the two is the drawn wiring.
def test_gain_of_the_extraction_form(figures):
    schematic, extracted = figures
    assert abs(extracted["gain_db"] - schematic["gain_db"]) <= 0.5


@pytest.mark.parametrize("name", ["cg_ratio_drv", "cg_ratio_pa"])
def test_cg_ratio_of_the_extraction_form(figures, name):
    schematic, extracted = figures
    assert abs(extracted[name] - schematic[name]) <= 0.01
