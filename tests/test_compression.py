import numpy as np
import pytest

from bitkeel.compression import dbm_to_watt, fit_settling, pae
from test_raw import figures, run_measure, time_grid, write_raw

F = 1.95e9
GAIN_DB = 16.0
CENTRE_DBM = -5.0


def staircase(time, bounds, values):
    index = np.searchsorted(bounds, time, side="right") - 1
    return np.asarray(values)[np.clip(index, 0, len(values) - 1)]


def record(bounds, pavs, compression, pdc_w, irail_steps=(), seed=1):
    """Amplifier record whose level k has the given compression (dB) and DC power.

    The RF amplitude moves on a 2 ns raised-cosine edge at every bound, and vout
    carries a DC offset and harmonics that the projection must reject.
    """
    stop = bounds[-1]
    time = time_grid(stop, seed)
    level = np.clip(np.searchsorted(bounds, time, side="right") - 1, 0, len(pavs) - 1)
    pout = dbm_to_watt(np.asarray(pavs) + GAIN_DB - np.asarray(compression))
    amplitude = np.sqrt(2 * 50 * pout)
    phase = np.radians(20 + 4 * np.asarray(compression))
    start = np.asarray(bounds)[level]
    ramp = np.clip((time - start) / 2e-9, 0, 1)
    blend = 0.5 - 0.5 * np.cos(np.pi * ramp)
    previous = np.maximum(level - 1, 0)
    envelope = amplitude[previous] + blend * (amplitude[level] - amplitude[previous])
    theta = 2 * np.pi * F * time + phase[level]
    vout = 0.05 + envelope * (np.sin(theta) + 0.2 * np.sin(2 * theta + 1) + 0.1 * np.sin(3 * theta))

    swing = 0.3 + 0.1 * np.asarray(compression)
    vectors = {
        "time": time,
        "vout": vout,
        "pavs": np.asarray(pavs)[level],
        "prail": np.asarray(pdc_w)[level] * (1 + 0.3 * np.sin(2 * theta)),
        "lv_vds_m1": 0.6 + swing[level] * np.sin(theta),
        "lv_vds_m2": 0.5 + 0.5 * swing[level] * np.sin(theta),
        "hv_vds_m3": 1.8 + 2 * swing[level] * np.sin(theta),
        "drain_cs": 0.7 + swing[level] * np.sin(theta),
        # starts at its 0.9 V operating point, rises with the current peaks
        "hv_vgs_pa": 0.9 + 0.4 * swing[level] * (1 + np.sin(theta)) * (time > 1e-9),
        "lv_vgs_pa": 0.55 + 1.5 * swing[level] * np.sin(theta),
        # gate to drain swings below zero further than above it, so its magnitude peaks there
        "lv_vgd_pa": -0.1 - 2 * swing[level] * np.sin(theta),
    }
    irail = np.asarray(pdc_w)[level] / 2.0
    for index, (tau, step) in enumerate(irail_steps, start=1):
        inside = level == index
        final = irail[inside][0]
        irail[inside] = final * (1 + step * np.exp(-(time[inside] - bounds[index]) / tau))
    vectors["irail"] = irail * (1 + 0.2 * np.sin(2 * theta))
    return vectors, swing


def fine_pass(offsets, compression, taus=(5e-9,) * 7):
    bounds = np.concatenate(([0.0], 40e-9 + 80e-9 * np.arange(8)))
    pavs = np.concatenate(([-25.0], CENTRE_DBM + np.asarray(offsets)))
    pdc = 0.020 + 0.002 * np.arange(8)
    return bounds, pavs, pdc, record(bounds, pavs, compression, pdc,
                                     [(tau, 0.2) for tau in taus])


def coarse_pass():
    bounds = 30e-9 * np.arange(11)
    pavs = -25.0 + 3.0 * np.arange(10)
    compression = np.exp((pavs - CENTRE_DBM) / 3.0)
    compression[0] = 0.0
    vectors, _ = record(bounds, pavs, compression, 0.02 + 0 * pavs, seed=2)
    return pavs, compression, vectors


def write_coarse(tmp_path):
    pavs, compression, vectors = coarse_pass()
    return write_raw(tmp_path / "coarse.raw", vectors), pavs, compression


def expected_p1db(pin, compression):
    for index in range(len(pin) - 1):
        if compression[index] < 1 <= compression[index + 1]:
            fraction = (1 - compression[index]) / (compression[index + 1] - compression[index])
            return index, fraction, pin[index] + fraction * (pin[index + 1] - pin[index])
    return None


OFFSETS = np.arange(-3.0, 4.0)
# 1 dB crossing 0.7 of the way from the +1 dB to the +2 dB step, 1.7 dB above the centre
OFF_CENTRE = np.array([0.0, 0.05, 0.1, 0.2, 0.35, 0.58, 1.18, 2.0])


def test_pae_swap_is_caught():
    right = pae(pout_w=0.010, pavs_w=0.001, pdc_w=0.05)
    swapped = pae(pout_w=0.001, pavs_w=0.010, pdc_w=0.05)
    assert right == pytest.approx(0.18)
    assert swapped == pytest.approx(-0.18)


def test_off_centre_p1db(tmp_path):
    bounds, pavs, pdc, (vectors, swing) = fine_pass(OFFSETS, OFF_CENTRE,
                                                    taus=(4e-9, 6e-9, 20e-9, 8e-9, 5e-9, 3e-9, 7e-9))
    fine = write_raw(tmp_path / "fine.raw", vectors)
    coarse, coarse_pavs, coarse_compression = write_coarse(tmp_path)
    table = tmp_path / "levels.csv"
    result = run_measure("compression", fine, "--coarse", coarse, "--tstop", "600n",
                         "--table", table)
    assert result.returncode == 0, result.stderr
    value = figures(result)

    assert value["p1db_in_dbm"] == pytest.approx(CENTRE_DBM + 1.7, abs=0.01)
    assert value["p1db_dbm"] == pytest.approx(CENTRE_DBM + 1.7 + GAIN_DB - 1, abs=0.01)
    assert value["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert value["first_step_offset_db"] == pytest.approx(-4.7, abs=0.01)
    assert value["last_step_offset_db"] == pytest.approx(1.3, abs=0.01)

    step = 5
    fraction = 0.7
    pout_w = dbm_to_watt(pavs + GAIN_DB - OFF_CENTRE)
    efficiency = (pout_w - dbm_to_watt(pavs)) / pdc
    assert value["pae_pct"] == pytest.approx(
        100 * (efficiency[step] + fraction * (efficiency[step + 1] - efficiency[step])), rel=2e-3)
    peak = swing[step] + fraction * (swing[step + 1] - swing[step])
    assert value["lv_vds_peak_v"] == pytest.approx(0.6 + peak, abs=3e-3)
    assert value["lv_vds_peak_all_v"] == pytest.approx(0.6 + np.max(swing), abs=3e-3)
    assert np.max(swing) > peak + 0.05
    assert value["lv_vds_min_v"] == pytest.approx(0.6 - peak, abs=3e-3)
    assert value["hv_vds_peak_v"] == pytest.approx(1.8 + 2 * peak, abs=6e-3)
    assert value["drain_min_v"] == pytest.approx(0.7 - peak, abs=3e-3)
    assert value["hv_vgs_rise_v"] == pytest.approx(0.8 * peak, abs=3e-3)
    assert value["lv_vgs_peak_v"] == pytest.approx(0.55 + 1.5 * peak, abs=4e-3)
    assert value["lv_vgs_peak_all_v"] == pytest.approx(0.55 + 1.5 * np.max(swing), abs=4e-3)
    assert value["lv_vgd_peak_v"] == pytest.approx(0.1 + 2 * peak, abs=6e-3)
    assert value["lv_vgd_peak_all_v"] == pytest.approx(0.1 + 2 * np.max(swing), abs=6e-3)

    _, _, coarse_p1db = expected_p1db(coarse_pavs, coarse_compression)
    assert value["coarse_p1db_in_dbm"] == pytest.approx(coarse_p1db, abs=0.01)
    assert value["settle_ns"] == pytest.approx(20 * np.log(10), rel=0.03)

    rows = table.read_text().splitlines()
    assert rows[0] == "pass,pavs_dbm,pout_dbm,gain_db,phase_deg,pdc_mw,pae_pct"
    assert len(rows) == 1 + 10 + 8
    last = rows[-1].split(",")
    assert last[0] == "fine"
    assert float(last[3]) == pytest.approx(GAIN_DB - 2.0, abs=0.01)
    assert float(last[4]) == pytest.approx(20 + 8.0, abs=0.05)
    assert float(last[5]) == pytest.approx(pdc[-1] * 1e3, rel=1e-3)


def test_unbracketed_steps_fail(tmp_path):
    compression = np.array([0.0, 0.02, 0.04, 0.06, 0.1, 0.2, 0.4, 0.8])
    _, _, _, (vectors, _) = fine_pass(OFFSETS, compression)
    fine = write_raw(tmp_path / "fine.raw", vectors)
    coarse, _, _ = write_coarse(tmp_path)
    result = run_measure("compression", fine, "--coarse", coarse, "--tstop", "600n")
    assert result.returncode != 0
    assert "bracket" in result.stderr
    value = figures(result)
    assert "p1db_dbm" not in value and "pae_pct" not in value
    assert "lv_vds_peak_v" not in value


def test_incomplete_window_fails(tmp_path):
    _, _, _, (vectors, _) = fine_pass(OFFSETS, OFF_CENTRE)
    keep = vectors["time"] <= 530e-9
    short = {name: column[keep] for name, column in vectors.items()}
    fine = write_raw(tmp_path / "fine.raw", short)
    stop = f"{short['time'][-1] * 1e9:.6f}n"
    result = run_measure("compression", fine, "--coarse", fine, "--tstop", stop)
    assert result.returncode != 0
    assert "too short for its" in result.stderr


def settling_step(tau, step=0.2, length=80e-9, final=0.012):
    time = time_grid(length, seed=3, shortest=10e-12, longest=30e-12)
    theta = 2 * np.pi * F * time
    current = final * (1 + step * np.exp(-time / tau)) * (1 + 0.3 * np.sin(2 * theta))
    return time, current


@pytest.mark.parametrize("tau", [10e-9, 40e-9])
def test_settling_reads_the_fitted_tail(tau):
    time, current = settling_step(tau)
    settle = fit_settling(time, current, 0.0, time[-1])
    assert settle == pytest.approx(tau * np.log(10), rel=0.02)


def test_slow_tail_never_reads_small():
    time, current = settling_step(500e-9)
    settle = fit_settling(time, current, 0.0, time[-1])
    assert settle is None or settle > 500e-9


def test_small_step_settles_at_once():
    time, current = settling_step(10e-9, step=0.015)
    assert fit_settling(time, current, 0.0, time[-1]) == 0.0


@pytest.mark.parametrize("taus", [(40e-9, 10e-9, 5e-9), (5e-9, 10e-9, 40e-9)])
def test_longest_settling_is_picked_in_either_order(taus):
    settles = []
    for tau in taus:
        time, current = settling_step(tau)
        settles.append(fit_settling(time, current, 0.0, time[-1]))
    assert max(settles) == pytest.approx(40e-9 * np.log(10), rel=0.02)


def test_slow_step_in_record_gives_no_small_settle(tmp_path):
    _, _, _, (vectors, _) = fine_pass(OFFSETS, OFF_CENTRE,
                                      taus=(5e-9, 5e-9, 500e-9, 5e-9, 5e-9, 5e-9, 5e-9))
    fine = write_raw(tmp_path / "fine.raw", vectors)
    coarse, _, _ = write_coarse(tmp_path)
    result = run_measure("compression", fine, "--coarse", coarse, "--tstop", "600n")
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert "p1db_dbm" in value
    assert "settle_ns" not in value or value["settle_ns"] > 500


# steps alone, 24 ns a level, the 1 dB crossing 0.8 of the way from the +1 dB to the +2 dB step
SHORT_OFFSETS = np.arange(-1.0, 4.0)
SHORT_COMPRESSION = np.array([0.0, 0.1, 0.25, 0.6, 1.1, 2.0])


def short_steps(compression=SHORT_COMPRESSION):
    bounds = 24e-9 * np.arange(7)
    pavs = np.concatenate(([-25.0], CENTRE_DBM + SHORT_OFFSETS))
    pdc = 0.020 + 0.002 * np.arange(6)
    return pavs, pdc, record(bounds, pavs, compression, pdc)


def test_steps_known_p1db(tmp_path):
    pavs, pdc, (vectors, swing) = short_steps()
    table = tmp_path / "levels.csv"
    result = run_measure("steps", write_raw(tmp_path / "steps.raw", vectors), "--tstop", "144n",
                         "--table", table)
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["p1db_in_dbm"] == pytest.approx(CENTRE_DBM + 1.8, abs=0.01)
    assert value["p1db_dbm"] == pytest.approx(CENTRE_DBM + 1.8 + GAIN_DB - 1, abs=0.01)
    assert value["gain_ss_db"] == pytest.approx(GAIN_DB, abs=0.01)
    step, fraction = 3, 0.8
    pout_w = dbm_to_watt(pavs + GAIN_DB - SHORT_COMPRESSION)
    efficiency = (pout_w - dbm_to_watt(pavs)) / pdc
    assert value["pae_pct"] == pytest.approx(
        100 * (efficiency[step] + fraction * (efficiency[step + 1] - efficiency[step])), rel=2e-3)
    peak = swing[step] + fraction * (swing[step + 1] - swing[step])
    assert value["lv_vds_peak_v"] == pytest.approx(0.6 + peak, abs=3e-3)
    assert value["hv_vds_peak_v"] == pytest.approx(1.8 + 2 * peak, abs=6e-3)
    assert value["lv_vgs_peak_v"] == pytest.approx(0.55 + 1.5 * peak, abs=4e-3)
    assert value["lv_vgd_peak_v"] == pytest.approx(0.1 + 2 * peak, abs=6e-3)
    assert "settle_ns" not in value and "coarse_p1db_in_dbm" not in value

    rows = table.read_text().splitlines()
    assert rows[0] == "pass,pavs_dbm,pout_dbm,gain_db,phase_deg,pdc_mw,pae_pct"
    assert [float(row.split(",")[1]) for row in rows[1:]] == pytest.approx(list(pavs))
    assert all(row.startswith("steps,") for row in rows[1:])


def test_steps_read_as_the_fine_pass(tmp_path):
    _, _, _, (vectors, _) = fine_pass(OFFSETS, OFF_CENTRE)
    fine = write_raw(tmp_path / "fine.raw", vectors)
    coarse, _, _ = write_coarse(tmp_path)
    whole = figures(run_measure("compression", fine, "--coarse", coarse, "--tstop", "600n"))
    alone = figures(run_measure("steps", fine, "--tstop", "600n"))
    shared = set(whole) - {"coarse_p1db_in_dbm", "settle_ns"}
    assert "p1db_dbm" in shared and "hv_vds_peak_v" in shared
    assert set(alone) == shared
    for name in shared:
        assert alone[name] == whole[name], name


def test_unbracketed_short_steps_fail(tmp_path):
    _, _, (vectors, _) = short_steps(np.array([0.0, 0.05, 0.1, 0.2, 0.4, 0.8]))
    result = run_measure("steps", write_raw(tmp_path / "steps.raw", vectors), "--tstop", "144n")
    assert result.returncode == 1
    assert "bracket" in result.stderr
    value = figures(result)
    assert "p1db_dbm" not in value and "pae_pct" not in value
    assert "gain_ss_db" in value


def test_short_steps_cut_early_fail(tmp_path):
    _, _, (vectors, _) = short_steps()
    keep = vectors["time"] <= 130e-9
    path = write_raw(tmp_path / "steps.raw", {name: column[keep] for name, column in vectors.items()})
    result = run_measure("steps", path, "--tstop", "144n")
    assert result.returncode == 2
    assert "short of the stop time" in result.stderr
    assert figures(result) == {}
