import csv
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/merge_exact.toml"
FORMS = ("fingers", "merged_unwired")
BENCHES = {"sparams": ("gain", "stability"), "idle": ("iq_pa", "iq_drv")}


def simulate(form, bench):
    netlist = ROOT / "build" / "extracted" / f"core_{form}.spice"
    assert netlist.is_file(), f"{netlist} is missing, so make pex has not run"
    folder = ROOT / "build" / "signoff" / f"merge_exact-{form}.sim.{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0",
                             "-D", f"form={form}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    values = {}
    table = folder / "spec" / "values.csv"
    if table.is_file():
        with open(table) as handle:
            for row in csv.DictReader(handle):
                if row["where"] == "tt" and row["value"]:
                    values[row["row"]] = float(row["value"])
    missing = [row for row in BENCHES[bench] if row not in values]
    assert not missing, (f"{bench} on core_{form}.spice gave no {', '.join(missing)} "
                         f"(exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


@pytest.fixture(scope="module")
def figures():
    jobs = [(form, bench) for form in FORMS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: simulate(*job), jobs))
    found = {form: {} for form in FORMS}
    for (form, _), values in zip(jobs, results):
        found[form].update(values)
    return found


def test_merged_gain_equals_the_fingers(figures):
    assert abs(figures["merged_unwired"]["gain"] - figures["fingers"]["gain"]) <= 0.01


def test_merged_mu_equals_the_fingers(figures):
    assert abs(figures["merged_unwired"]["stability"] - figures["fingers"]["stability"]) <= 0.005


@pytest.mark.parametrize("row", ["iq_pa", "iq_drv"])
def test_merged_stage_currents_equal_the_fingers(figures, row):
    fingers, merged = figures["fingers"][row], figures["merged_unwired"][row]
    assert abs(merged - fingers) <= 1e-3 * abs(fingers)
