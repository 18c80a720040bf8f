import numpy as np
import pytest

from bitkeel.rf import delta, mu, rollet_k
from test_raw import figures, run_measure


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]])


# HFET at 2 GHz from Pozar, Microwave Engineering, 4th ed., Example 12.1 (Example 11.1
# in the 3rd ed.). The book prints |Delta| = 0.696, K = 0.607 and mu = 0.86 and calls the
# device potentially unstable. The test derives these from the four S-parameters below
# and compares them to the printed digits.
POZAR = two_port(polar(0.894, -60.6), polar(3.122, 123.6), polar(0.020, 62.4),
                 polar(0.781, -27.6))
UNILATERAL = two_port(polar(0.3, 20), polar(4.0, 100), 0.0, polar(0.6, -50))
STABLE = two_port(polar(0.2, -30), polar(3.0, 150), polar(0.05, 40), polar(0.3, -60))


def write_s2p(path, frequencies, sets):
    lines = ["! bitkeel test network", "# Hz S RI R 50"]
    for frequency, s in zip(frequencies, sets):
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{frequency:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pozar_hfet():
    assert round(abs(delta(POZAR)), 3) == 0.696
    assert round(rollet_k(POZAR), 3) == 0.607
    assert round(mu(POZAR), 2) == 0.86


def test_unilateral_mu_is_inverse_s22():
    assert mu(UNILATERAL) == pytest.approx(1 / 0.6, rel=1e-12)


SWEEP = np.logspace(8, 10, 101)


def sweep_sets(placed):
    """STABLE at every sweep point except the indices given, which take their own set."""
    return [placed.get(index, STABLE) for index in range(len(SWEEP))]


@pytest.mark.parametrize("placed, lowest", [({3: UNILATERAL, 60: POZAR}, 60),
                                            ({3: POZAR, 60: UNILATERAL}, 3)])
def test_cli_picks_lowest_mu(tmp_path, placed, lowest):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    sweep = write_s2p(tmp_path / "sweep.s2p", SWEEP, sweep_sets(placed))
    result = run_measure("sparams", point, sweep)
    assert result.returncode == 0, result.stderr
    value = figures(result)
    assert value["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-4)
    assert value["s11_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert value["s22_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
    assert value["mu_min"] == pytest.approx(mu(POZAR), abs=1e-4)
    assert value["mu_min_ghz"] == pytest.approx(SWEEP[lowest] / 1e9, rel=1e-5)
    assert value["k_min"] == pytest.approx(0.607, abs=1e-3)


def test_cli_garbled_touchstone_fails(tmp_path):
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("# Hz S RI R 50\n1e9 0.1 0.2 nonsense\n")
    result = run_measure("sparams", garbled, garbled)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "garbled.s2p" in result.stderr


def refused_sweep(tmp_path, frequencies, sets):
    point = write_s2p(tmp_path / "point.s2p", [1.95e9], [STABLE])
    sweep = write_s2p(tmp_path / "sweep.s2p", frequencies, sets)
    result = run_measure("sparams", point, sweep)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


def test_cli_sweep_cut_at_a_line_boundary_fails(tmp_path):
    # a sweep file that ends cleanly after the 0.87 GHz line reads as a valid Touchstone file
    kept = SWEEP <= 0.871e9
    assert SWEEP[kept][-1] == pytest.approx(0.8710e9, rel=1e-3)
    assert "sweep spans" in refused_sweep(tmp_path, SWEEP[kept],
                                          sweep_sets({3: POZAR})[:kept.sum()])


def test_cli_thinned_sweep_fails(tmp_path):
    assert "points a decade" in refused_sweep(tmp_path, SWEEP[::2], sweep_sets({})[::2])
