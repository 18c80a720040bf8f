import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The post scripts call python3, which must be this interpreter, so that they measure with the
# bitkeel package of this clone.
ENVIRONMENT = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")


def simulate_form(config, form, bench, rows, defines=()):
    """One bench at tt on build/extracted/core_FORM.spice, with the rows that it must give."""
    netlist = ROOT / "build" / "extracted" / f"core_{form}.spice"
    assert netlist.is_file(), f"{netlist} is missing, so make pex has not run"
    name = Path(config).stem
    folder = ROOT / "build" / "signoff" / f"{name}-{form}.sim.{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", "tt", "--samples", "0",
               "-D", f"form={form}", "--out", str(folder)]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(command, cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True,
                            timeout=3600)
    values = {}
    table = folder / "spec" / "values.csv"
    if table.is_file():
        with open(table) as handle:
            for row in csv.DictReader(handle):
                if row["where"] == "tt" and row["value"]:
                    values[row["row"]] = float(row["value"])
    missing = [row for row in rows if row not in values]
    assert not missing, (f"{bench} on core_{form}.spice gave no {', '.join(missing)} "
                         f"(exit {result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values
