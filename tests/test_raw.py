import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bitkeel import MeasureError
from bitkeel.raw import check_stop, read_raw

ROOT = Path(__file__).resolve().parents[1]


def write_raw(path, vectors, plotname="Transient Analysis", binary=True, points=None,
              cut=0, append=False):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(np.iscomplexobj(column) for column in columns)
    count = len(columns[0])
    lines = ["Title: bitkeel synthetic record", "Date: synthetic",
             f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {count if points is None else points}",
             "Variables:"]
    for index, name in enumerate(names):
        kind = name if name in ("time", "frequency") else (
            "current" if name.startswith("i") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack(columns).astype(complex if is_complex else float)
    if binary:
        if is_complex:
            table = np.stack((table.real, table.imag), axis=-1)
        body = ("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes()
    else:
        rows = []
        for point, row in enumerate(table):
            texts = [f"{value.real:.17e},{value.imag:.17e}" if is_complex else f"{value:.17e}"
                     for value in row]
            rows.append(f"{point}\t{texts[0]}\n" + "".join(f"\t{text}\n" for text in texts[1:]))
        body = ("\n".join(lines) + "\nValues:\n" + "".join(rows)).encode()
    if cut:
        body = body[:-cut]
    with open(path, "ab" if append else "wb") as handle:
        handle.write(body)
    return path


def time_grid(stop, seed=1, shortest=5e-12, longest=20e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def run_measure(*args):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OPENBLAS_NUM_THREADS="1",
                       OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "bitkeel.measure", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT, env=environment,
                          timeout=60)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"malformed output line {line!r}"
        values[name] = float(number)
    return values


# reader

def test_binary_and_ascii_agree(tmp_path):
    time = np.linspace(0, 1e-9, 7)
    vectors = {"time": time, "V(Out)": np.sin(time * 1e9), "i(vdd)": -time,
               "v(lv_vds_m1)": time}
    binary = read_raw(write_raw(tmp_path / "b.raw", vectors))[0]
    ascii_ = read_raw(write_raw(tmp_path / "a.raw", vectors, binary=False))[0]
    for plot in (binary, ascii_):
        assert np.allclose(plot.vector("v(out)"), np.sin(time * 1e9), rtol=0, atol=1e-15)
        assert np.allclose(plot.vector("I(VDD)"), -time)
        assert np.allclose(plot.vector("out"), np.sin(time * 1e9), rtol=0, atol=1e-15)
        assert list(plot.prefixed("LV_VDS_")) == ["lv_vds_m1"]


def test_complex_and_several_plots(tmp_path):
    path = write_raw(tmp_path / "x.raw", {"ipa": [1e-3], "iref": [2e-5]},
                     plotname="Operating Point")
    frequency = np.logspace(0, 7, 5).astype(complex)
    write_raw(path, {"frequency": frequency, "vgate": 1j * frequency.real},
              plotname="AC Analysis", binary=False, append=True)
    write_raw(path, {"frequency": frequency, "vgate": (1 - 2j) * frequency.real},
              plotname="AC Analysis", append=True)
    plots = read_raw(path)
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis", "AC Analysis"]
    assert plots[1].vector("vgate")[-1] == pytest.approx(1e7j)
    assert plots[2].vector("vgate")[0] == pytest.approx(1 - 2j)


def test_truncated_binary_is_refused(tmp_path):
    time = np.linspace(0, 1e-9, 100)
    path = write_raw(tmp_path / "t.raw", {"time": time, "vout": time}, cut=12)
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_header_promising_more_points_is_refused(tmp_path):
    time = np.linspace(0, 1e-9, 100)
    for binary in (True, False):
        path = write_raw(tmp_path / "p.raw", {"time": time, "vout": time}, points=101,
                         binary=binary)
        with pytest.raises(MeasureError, match="truncated"):
            read_raw(path)


def test_stop_time_tolerance():
    check_stop(np.array([0.0, 600e-9 * (1 - 0.5e-6)]), 600e-9)
    with pytest.raises(MeasureError, match="short of the stop time"):
        check_stop(np.array([0.0, 600e-9 * (1 - 2e-6)]), 600e-9)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "g.raw"
    path.write_bytes(b"this is not a raw file\n\x00\x01\x02")
    with pytest.raises(MeasureError, match="garbled"):
        read_raw(path)


# command line failures

def test_cli_truncated_record_fails(tmp_path):
    time = time_grid(600e-9)
    vectors = {"time": time, "vout": 0 * time, "pavs": 0 * time - 25,
               "prail": 0 * time + 0.02, "irail": 0 * time + 0.01}
    fine = write_raw(tmp_path / "fine.raw", vectors, cut=1000)
    result = run_measure("compression", fine, "--coarse", fine, "--tstop", "600n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "truncated" in result.stderr


def test_cli_short_compression_record_fails(tmp_path):
    time = time_grid(500e-9)
    vectors = {"time": time, "vout": 0 * time, "pavs": 0 * time - 25,
               "prail": 0 * time + 0.02, "irail": 0 * time + 0.01}
    fine = write_raw(tmp_path / "fine.raw", vectors)
    result = run_measure("compression", fine, "--coarse", fine, "--tstop", "600n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "short of the stop time" in result.stderr


def test_cli_short_record_fails(tmp_path):
    time = np.linspace(0, 1e-6, 2001)
    path = write_raw(tmp_path / "short.raw",
                     {"time": time, "out_i": np.cos(1e7 * time), "out_q": 0 * time})
    result = run_measure("imd3", path, "--tstop", "2u")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "short of the stop time" in result.stderr


def test_cli_missing_and_garbled_files_fail(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nPlotname: y\nFlags: real\nNo. Variables: two\n")
    for path in (tmp_path / "absent.raw", garbled):
        result = run_measure("idle", path, "--tstop", "3u", "--vdd", "2")
        assert result.returncode != 0
        assert result.stdout == ""
        assert "error" in result.stderr and str(path.name) in result.stderr


def test_cli_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_raw(tmp_path / "v.raw", {"time": time, "out_i": time})
    result = run_measure("imd3", path)
    assert result.returncode != 0
    assert "missing vector" in result.stderr and "out_q" in result.stderr
