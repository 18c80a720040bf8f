import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/merge_rc.toml"
PARASITICS = {"rc": "rc", "merged": "c"}
BENCHES = {"sparams": ("gain", "stability"), "bias_point": ("iref", "iq_pa", "iq_drv", "iq_bias")}
CURRENTS = ("iq_pa", "iq_drv", "iq_bias")

# The post scripts call python3, which must be this interpreter, so that they measure with the
# bitkeel package of this clone.
ENVIRONMENT = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")

# the rc sparams run is the longest, so two workers finish as soon as four would
JOBS = [("rc", "sparams"), ("rc", "bias_point"), ("merged", "sparams"), ("merged", "bias_point")]


def simulate(form, bench):
    netlist = ROOT / "build" / "extracted" / f"core_{form}.spice"
    assert netlist.is_file(), f"{netlist} is missing, so make pex has not run"
    folder = ROOT / "build" / "signoff" / f"merge_rc-{form}.sim.{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0",
                             "-D", f"form={form}", "-D", f"parasitics={PARASITICS[form]}",
                             "--out", str(folder)],
                            cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True, timeout=3600)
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
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: simulate(*job), JOBS))
    found = {form: {} for form in PARASITICS}
    for (form, _), values in zip(JOBS, results):
        found[form].update(values)
    print()
    for row in ("gain", "stability", "iref", *CURRENTS):
        print(f"merge_rc tt {row}: rc {found['rc'][row]:.6g}, merged {found['merged'][row]:.6g}")
    return found


def test_merged_gain_follows_rc(figures):
    rc, merged = figures["rc"]["gain"], figures["merged"]["gain"]
    assert abs(merged - rc) <= 0.3, f"gain {merged:.3f} dB merged against {rc:.3f} dB on rc"


def test_merged_mu_follows_rc(figures):
    rc, merged = figures["rc"]["stability"], figures["merged"]["stability"]
    assert abs(merged - rc) <= 0.02, f"mu_min {merged:.4f} merged against {rc:.4f} on rc"


@pytest.mark.parametrize("row", CURRENTS)
def test_merged_stage_currents_follow_rc(figures, row):
    rc, merged = figures["rc"][row], figures["merged"][row]
    assert abs(merged - rc) <= 0.02 * abs(rc), (
        f"{row} {merged:.4f} mA merged against {rc:.4f} mA on rc, "
        f"{100 * (merged - rc) / rc:+.2f} %")
