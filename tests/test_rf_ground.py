import numpy as np
import pytest

from bitkeel.rf import mu
from test_raw import figures, run_measure
from test_rf import POZAR, STABLE, UNILATERAL, write_s2p

FREQUENCIES = [0.1e9, 1.7e9, 1.95e9, 2.2e9, 10e9]


@pytest.mark.parametrize("order, band_lowest", [((STABLE, UNILATERAL, POZAR, STABLE, STABLE), 2),
                                                ((STABLE, POZAR, UNILATERAL, STABLE, STABLE), 1)])
def test_ground_sweep_and_band_minimum(tmp_path, order, band_lowest):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    # the whole-band minimum sits at 10 GHz, outside the band
    sweep = write_s2p(tmp_path / "sweep.s2p", FREQUENCIES,
                      [STABLE, STABLE, UNILATERAL, STABLE, POZAR])
    ground = write_s2p(tmp_path / "ground.s2p", FREQUENCIES, order)
    result = run_measure("sparams", point, sweep, "--ground", f"gnd200p={ground}")
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["mu_min"] == pytest.approx(mu(POZAR), abs=1e-4)
    assert value["mu_min_ghz"] == pytest.approx(10.0)
    assert value["mu_band_min"] == pytest.approx(1 / 0.6, abs=1e-4)
    assert value["mu_band_min_ghz"] == pytest.approx(1.95)
    assert value["mu_min_gnd200p"] == pytest.approx(mu(POZAR), abs=1e-4)
    assert value["mu_min_gnd200p_ghz"] == pytest.approx(FREQUENCIES[band_lowest] / 1e9)
    assert value["mu_band_min_gnd200p"] == pytest.approx(mu(POZAR), abs=1e-4)


def test_ground_sweep_missing_fails(tmp_path):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    sweep = write_s2p(tmp_path / "sweep.s2p", FREQUENCIES, [STABLE] * 5)
    result = run_measure("sparams", point, sweep, "--ground", f"gnd100p={tmp_path / 'none.s2p'}")
    assert result.returncode != 0
    assert "mu_min_gnd100p" not in figures(result)


def test_ground_option_needs_a_name(tmp_path):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    result = run_measure("sparams", point, point, "--ground", str(point))
    assert result.returncode != 0
