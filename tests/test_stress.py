import numpy as np
import pytest

from bitkeel.compression import dbm_to_watt
from test_raw import figures, run_measure, time_grid, write_raw

F = 1.95e9
BOUNDS = np.array([0.0, 40e-9, 120e-9, 200e-9, 280e-9])
SWING = np.array([0.2, 1.0, 1.2, 1.4])


def copy(time, pavs, compression):
    level = np.clip(np.searchsorted(BOUNDS, time, side="right") - 1, 0, 3)
    amplitude = np.sqrt(2 * 50 * dbm_to_watt(np.asarray(pavs) + 15 - np.asarray(compression)))
    theta = 2 * np.pi * F * time + 0.4
    return np.asarray(pavs)[level], amplitude[level] * np.sin(theta), SWING[level], theta


def record(compression_b):
    time = time_grid(BOUNDS[-1], seed=5, shortest=10e-12, longest=25e-12)
    pavs_a, vout_a, swing_a, theta = copy(time, [-25, -6, -5, -4], [0, 0.5, 1.2, 2.0])
    pavs_b, vout_b, swing_b, _ = copy(time, [-25, -7, -6, -5], compression_b)
    return {
        "time": time, "vout_a": vout_a, "vout_b": vout_b, "pavs_a": pavs_a, "pavs_b": pavs_b,
        "vdg_a_m1": 0.3 + swing_a * np.sin(theta),
        "vdg_a_m2": -0.1 + 1.3 * swing_a * np.sin(theta),
        "vdg_b_m1": 0.2 + 0.8 * swing_b * np.sin(theta),
    }


def test_stress_ratio(tmp_path):
    path = write_raw(tmp_path / "stress.raw", record([0, 0.3, 0.9, 1.5]))
    result = run_measure("stress", path, "--tstop", "280n")
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["p1db_a_dbm"] == pytest.approx(-6 + 0.5 / 0.7, abs=0.01)
    assert value["p1db_b_dbm"] == pytest.approx(-6 + 0.1 / 0.6, abs=0.01)
    # copy a peaks on the negative swing of m2, so the peak must be taken in magnitude
    peak_a = 0.1 + 1.3 * (1.0 + 0.2 * 0.5 / 0.7)
    peak_b = 0.2 + 0.8 * (1.2 + 0.2 * 0.1 / 0.6)
    assert value["vdg_peak_a_v"] == pytest.approx(peak_a, rel=2e-3)
    assert value["vdg_peak_b_v"] == pytest.approx(peak_b, rel=2e-3)
    assert value["vdg_ratio"] == pytest.approx(peak_a / peak_b, rel=4e-3)


def test_unbracketed_copy_fails(tmp_path):
    path = write_raw(tmp_path / "stress.raw", record([0, 0.1, 0.2, 0.4]))
    result = run_measure("stress", path, "--tstop", "280n")
    assert result.returncode != 0
    assert "copy b" in result.stderr
    assert set(figures(result)) == {"p1db_a_dbm", "vdg_peak_a_v"}
