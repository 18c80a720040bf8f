import numpy as np
from scipy.optimize import brentq
import pytest

from test_raw import figures, run_measure, write_raw


def test_supply(tmp_path):
    op = write_raw(tmp_path / "op.raw", {"ipa": [-5e-3], "iref": [40e-6]},
                   plotname="Operating Point")
    frequency = np.logspace(0, 7, 71)
    ipa = 1e-3 / (1 + 1j * frequency / 1e3) + 2e-4
    vgate = 0.01 + 0.02j * frequency / 1e7
    ac = write_raw(tmp_path / "ac.raw",
                   {"frequency": frequency.astype(complex), "ipa": ipa, "vgate": vgate},
                   plotname="AC Analysis", binary=False)
    result = run_measure("supply", op, ac, "--vdd", "2")
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["iq_pa_ma"] == pytest.approx(5.0)
    assert value["iref_ua"] == pytest.approx(40.0)
    worst = np.argmax(np.abs(ipa))
    assert value["iq_sensitivity"] == pytest.approx(abs(ipa[worst]) / 5e-3 * 2, rel=1e-5)
    assert value["iq_sensitivity_hz"] == pytest.approx(1.0)
    assert value["pa_gate_ripple_10mhz"] == pytest.approx(abs(0.01 + 0.02j), rel=1e-5)


def idle_record(iref):
    time = np.linspace(0, 3e-6, 3001)
    vrail = 2.0 * np.clip((time - 0.1e-6) / 1e-6, 0, 1)
    on = np.clip(time - 1.05e-6, 0, None)
    ipa = 4e-3 * (1 - np.exp(-on / 100e-9)) * (1 + 1.5 * np.exp(-on / 150e-9))
    idrv = 2.5e-3 * (1 - np.exp(-on / 50e-9))
    reference = np.full_like(time, iref)
    return {
        "time": time,
        "vrail": vrail,
        "ipa": ipa,
        "idrv": idrv,
        "ibias": 0.9e-3 * vrail / 2,
        "iref": reference,
        "prail": vrail * (ipa + 5 * reference),
        "cg_pa": 1.6 * (1 - np.exp(-on / 150e-9)),
        "cg_drv": 1.6 * (1 - np.exp(-on / 100e-9)),
        "cg_source_spare": 0.4 * vrail / 2,
        "bias_lv_m1_g": 0.7 * vrail / 2,
        "bias_lv_m2_d": -1.4 * vrail / 2,
    }


def test_idle_started(tmp_path):
    path = write_raw(tmp_path / "idle.raw", idle_record(50e-6))
    result = run_measure("idle", path, "--tstop", "3u", "--vdd", "2")
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["iref_ua"] == pytest.approx(50.0)
    assert value["bias_lv_stress_v"] == pytest.approx(1.4)
    # rail at 90 % at 1.0 us; ipa rises from 1.05 us, overshoots and falls back inside 5 %
    # of its final value where its closed form crosses 1.05 times that value
    relative = lambda t: (1 - np.exp(-t / 100e-9)) * (1 + 1.5 * np.exp(-t / 150e-9)) - 1.05
    assert value["startup_ns"] == pytest.approx(50 + brentq(relative, 200e-9, 3e-6) * 1e9, abs=2)
    peak = np.max(idle_record(50e-6)["ipa"]) * 1e3
    assert 1.2 * 4 < peak < 1.25 * 4
    assert value["iq_pa_peak_ma"] == pytest.approx(peak, rel=1e-5)
    assert value["iq_drv_peak_ma"] == pytest.approx(2.5, rel=1e-3)
    # gates inside 2 % from 1.05 us + tau ln 50
    assert value["cg_pa_settle_ns"] == pytest.approx(50 + 150 * np.log(50), abs=2)
    assert value["cg_drv_settle_ns"] == pytest.approx(50 + 100 * np.log(50), abs=2)
    assert value["pq_mw"] == pytest.approx(2.0 * (4e-3 + 250e-6) * 1e3, rel=1e-4)
    assert value["cg_source_spare_v"] == pytest.approx(0.4)
    assert value["iq_pa_ma"] == pytest.approx(4.0, rel=1e-5)
    assert value["iq_drv_ma"] == pytest.approx(2.5, rel=1e-6)
    assert value["pa_mirror_ratio"] == pytest.approx(80.0, rel=1e-5)
    assert value["drv_mirror_ratio"] == pytest.approx(50.0, rel=1e-6)
    assert value["iq_bias_ma"] == pytest.approx(0.9, rel=1e-6)


def test_idle_reference_not_started(tmp_path):
    path = write_raw(tmp_path / "idle.raw", idle_record(0.2e-6))
    result = run_measure("idle", path, "--tstop", "3u", "--vdd", "2")
    assert result.returncode == 0
    assert set(figures(result)) == {"iref_ua", "bias_lv_stress_v"}
    assert "did not start" in result.stderr


def test_idle_counts_the_last_bias_node(tmp_path):
    # ipa settles within 5 % near 630 ns after the rail; a slow node within 2 % only at
    # 50 ns + 400 ns ln 50, a fast one well before either
    record = idle_record(50e-6)
    on = np.clip(record["time"] - 1.05e-6, 0, None)
    record["node_slow"] = 1.5 * (1 - np.exp(-on / 400e-9))
    record["node_fast"] = 0.6 * (1 - np.exp(-on / 20e-9))
    path = write_raw(tmp_path / "idle.raw", record)
    result = run_measure("idle", path, "--tstop", "3u", "--vdd", "2")
    assert result.returncode == 0, result.stderr
    value = figures(result)
    relative = lambda t: (1 - np.exp(-t / 100e-9)) * (1 + 1.5 * np.exp(-t / 150e-9)) - 1.05
    assert value["ipa_settle_ns"] == pytest.approx(50 + brentq(relative, 200e-9, 3e-6) * 1e9, abs=2)
    # the final level is the mean of the last 100 ns, which the slow node has not quite reached
    tail = record["time"] >= 2.9e-6
    final = np.mean(record["node_slow"][tail])
    inside = brentq(lambda t: 1.5 * (1 - np.exp(-t / 400e-9)) - 0.98 * final, 100e-9, 2e-6)
    assert value["startup_ns"] == pytest.approx(50 + inside * 1e9, abs=3)
    assert value["startup_ns"] > value["ipa_settle_ns"] + 500
    assert "last to settle: node_slow" in result.stderr


def test_idle_node_that_never_settles_fails(tmp_path):
    record = idle_record(50e-6)
    record["node_drifting"] = 0.2 + 0.5 * record["time"] / 3e-6
    path = write_raw(tmp_path / "idle.raw", record)
    result = run_measure("idle", path, "--tstop", "3u", "--vdd", "2")
    assert result.returncode != 0
    assert "node_drifting does not settle" in result.stderr
    assert "startup_ns" not in figures(result)


def bias_point_record(iref):
    return {"vrail": [2.0], "ipa": [6.5e-3], "idrv": [3.25e-3], "ibias": [0.9e-3],
            "iref": [iref], "prail": [2.0 * (6.5e-3 + 3.25e-3 + 0.9e-3)]}


def test_bias_point_started(tmp_path):
    path = write_raw(tmp_path / "bias_point.raw", bias_point_record(50e-6),
                     plotname="Operating Point")
    result = run_measure("bias_point", path)
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["iref_ua"] == pytest.approx(50.0)
    assert value["iq_pa_ma"] == pytest.approx(6.5)
    assert value["iq_drv_ma"] == pytest.approx(3.25)
    assert value["iq_bias_ma"] == pytest.approx(0.9)
    assert value["pq_mw"] == pytest.approx(21.3)
    assert value["pa_mirror_ratio"] == pytest.approx(130.0)
    assert value["drv_mirror_ratio"] == pytest.approx(65.0)


def test_bias_point_reference_not_started(tmp_path):
    path = write_raw(tmp_path / "bias_point.raw", bias_point_record(9.9e-6),
                     plotname="Operating Point")
    result = run_measure("bias_point", path)
    assert result.returncode == 0
    assert set(figures(result)) == {"iref_ua"}
    assert "did not start" in result.stderr


def test_bias_point_missing_vector_fails(tmp_path):
    record = bias_point_record(50e-6)
    del record["ibias"]
    path = write_raw(tmp_path / "bias_point.raw", record, plotname="Operating Point")
    result = run_measure("bias_point", path)
    assert result.returncode == 2
    assert "ibias" in result.stderr
    assert figures(result) == {}


def test_bias_point_refuses_a_transient(tmp_path):
    record = {name: values * 3 for name, values in bias_point_record(50e-6).items()}
    path = write_raw(tmp_path / "bias_point.raw", {"time": [0.0, 1e-9, 2e-9], **record})
    result = run_measure("bias_point", path)
    assert result.returncode == 2
    assert "an operating point holds one" in result.stderr


def test_bias_point_missing_file_fails(tmp_path):
    result = run_measure("bias_point", tmp_path / "absent.raw")
    assert result.returncode == 2
    assert "no such file" in result.stderr
