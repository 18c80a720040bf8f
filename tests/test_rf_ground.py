import numpy as np
import pytest

from bitkeel.rf import mu
from test_raw import figures, run_measure
from test_rf import POZAR, STABLE, SWEEP, UNILATERAL, sweep_sets, write_s2p

# sweep indices at 1.738 and 1.995 GHz, inside the 1.7 to 2.2 GHz band, and at 10 GHz
LOW_IN_BAND, HIGH_IN_BAND, TOP = 62, 65, 100


@pytest.mark.parametrize("placed, band_lowest", [({LOW_IN_BAND: UNILATERAL, HIGH_IN_BAND: POZAR},
                                                  HIGH_IN_BAND),
                                                 ({LOW_IN_BAND: POZAR, HIGH_IN_BAND: UNILATERAL},
                                                  LOW_IN_BAND)])
def test_ground_sweep_and_band_minimum(tmp_path, placed, band_lowest):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    # the whole-band minimum sits at 10 GHz, outside the band
    sweep = write_s2p(tmp_path / "sweep.s2p", SWEEP,
                      sweep_sets({HIGH_IN_BAND: UNILATERAL, TOP: POZAR}))
    ground = write_s2p(tmp_path / "ground.s2p", SWEEP, sweep_sets(placed))
    result = run_measure("sparams", point, sweep, "--ground", f"gnd200p={ground}")
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["mu_min"] == pytest.approx(mu(POZAR), abs=1e-4)
    assert value["mu_min_ghz"] == pytest.approx(10.0)
    assert value["mu_band_min"] == pytest.approx(1 / 0.6, abs=1e-4)
    assert value["mu_band_min_ghz"] == pytest.approx(SWEEP[HIGH_IN_BAND] / 1e9, rel=1e-5)
    assert value["mu_min_gnd200p"] == pytest.approx(mu(POZAR), abs=1e-4)
    assert value["mu_min_gnd200p_ghz"] == pytest.approx(SWEEP[band_lowest] / 1e9, rel=1e-5)
    assert value["mu_band_min_gnd200p"] == pytest.approx(mu(POZAR), abs=1e-4)


def test_ground_sweep_missing_fails(tmp_path):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    sweep = write_s2p(tmp_path / "sweep.s2p", SWEEP, sweep_sets({}))
    result = run_measure("sparams", point, sweep, "--ground", f"gnd100p={tmp_path / 'none.s2p'}")
    assert result.returncode != 0
    assert result.stdout == ""


def test_ground_sweep_cut_short_fails(tmp_path):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    sweep = write_s2p(tmp_path / "sweep.s2p", SWEEP, sweep_sets({}))
    ground = write_s2p(tmp_path / "ground.s2p", SWEEP[:70], sweep_sets({})[:70])
    result = run_measure("sparams", point, sweep, "--ground", f"gnd100p={ground}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ground.s2p" in result.stderr


def test_ground_option_needs_a_name(tmp_path):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    result = run_measure("sparams", point, point, "--ground", str(point))
    assert result.returncode != 0
