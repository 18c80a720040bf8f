import os
import subprocess
import sys

import numpy as np
import pytest

from bitkeel import MeasureError, fit, model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture
def bench(tmp_path):
    if not os.path.isfile(os.path.join(ROOT, model.MODEL_OSDI)):
        pytest.fail(f"{model.MODEL_OSDI} is missing; run make osdi first")
    bench = model.Bench(ROOT, str(tmp_path), "unused", "unused")
    bench.write_spiceinit()
    return bench


def cubic_card(bench, gain, cubic, x_top):
    """a(u) = gain (1 + cubic u), so the output is gain (x + cubic |x|^2 x / x_top)."""
    card = fit.Fit(x_top, np.array([gain, gain * cubic]), np.array([0.4]), 0.0, 0.0)
    with open(bench.path("fit.inc"), "w") as handle:
        handle.write(card.card())
    return card


def test_cw_sweep_follows_the_polynomial(bench):
    card = cubic_card(bench, 10.0, -0.3, float(fit.dbm_amplitude(0.0) ** 2))
    pin, gain = bench.sweep(card)
    amplitude = fit.dbm_amplitude(pin)
    expected = card.response(amplitude) / amplitude
    assert np.max(np.abs(gain / expected - 1)) < 1e-4
    assert np.angle(gain[0]) == pytest.approx(0.4, abs=1e-9)


def test_output_is_held_beyond_the_top(bench):
    x_top = float(fit.dbm_amplitude(-10.0) ** 2)
    card = cubic_card(bench, 10.0, -0.3, x_top)
    pin, gain = bench.sweep(card)
    output = np.abs(gain) * fit.dbm_amplitude(pin)
    beyond = pin > -10.0 + 0.05
    assert np.ptp(output[beyond]) < 1e-6 * output[beyond][0]
    assert output[beyond][0] == pytest.approx(10.0 * 0.7 * np.sqrt(x_top), rel=1e-6)


def test_two_tone_imd3_matches_closed_form(bench):
    # tones A each: y = g (x + c x^3 / x_top) on x = 2 A cos puts g (A + 3 c A^3 / x_top)
    # in each tone and g c A^3 / x_top in each third-order product
    gain, cubic, tone = 10.0, -0.2, 0.05
    x_top = 1.0
    cubic_card(bench, gain, cubic, x_top)
    raw, total = bench.twotone("twotone", tone)
    expected_tone = gain * (tone + 3 * cubic * tone**3 / x_top)
    product = abs(gain * cubic * tone**3 / x_top)
    assert total == pytest.approx(float(fit.envelope_dbm(np.sqrt(2) * expected_tone)), abs=0.01)
    result = subprocess.run([sys.executable, "-m", "bitkeel.measure", "imd3", raw],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    assert value == pytest.approx(20 * np.log10(product / abs(expected_tone)), abs=0.05)


def test_level_search_reaches_its_target(bench):
    cubic_card(bench, 10.0, -0.3, float(fit.dbm_amplitude(-5.0) ** 2))
    raw, amplitude, total = bench.level("twotone", 5.0, float(fit.dbm_amplitude(-20.0)))
    assert total == pytest.approx(5.0, abs=model.LEVEL_TOLERANCE_DB)
    assert os.path.isfile(raw)


def test_failed_run_raises(bench):
    with open(bench.path("broken.sp"), "w") as handle:
        handle.write("broken deck\nv1 a 0 1\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="broken.sp"):
        bench.ngspice("broken.sp", 60)


def test_log_naming_an_aborted_step_raises(bench):
    # a run that stops with 'timestep too small' can still exit with 0 and leave a record
    with open(bench.path("short.sp"), "w") as handle:
        handle.write("short deck\nv1 a 0 1\nr1 a 0 1k\n.control\n"
                     "echo \"doAnalyses: TRAN:  Timestep too small; time = 3.5e-07\"\n"
                     "tran 1n 10n\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="(?i)timestep too small"):
        bench.ngspice("short.sp", 60)


def test_bench_outside_signoff_exits_2(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_level_above_the_held_output_is_unreachable(bench):
    # the output is held at 10 * 0.7 * sqrt(x_top) beyond the top, about -7.1 dBm, so two
    # tones can never deliver -5 dBm in total
    cubic_card(bench, 10.0, -0.3, float(fit.dbm_amplitude(-25.0) ** 2))
    with pytest.raises(model.Unreachable, match="reach at most"):
        bench.level("twotone", -5.0, float(fit.dbm_amplitude(-40.0)))


def test_record_left_from_an_earlier_run_is_removed(bench):
    # a run that writes nothing must not leave the previous run's record to be measured
    with open(bench.path("twotone_run.raw"), "w") as handle:
        handle.write("stale")
    with open(bench.path("silent.sp"), "w") as handle:
        handle.write("silent deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    bench.ngspice("silent.sp", 60, ("twotone_run.raw",))
    assert not os.path.exists(bench.path("twotone_run.raw"))


def flattening(ceiling_dbm):
    """Total output that rises with the tones and flattens toward ceiling_dbm."""
    def total(name, amplitude):
        linear = 10 ** (float(fit.envelope_dbm(10.0 * amplitude)) / 10)
        ceiling = 10 ** (ceiling_dbm / 10)
        return "none.raw", float(10 * np.log10(linear * ceiling / (linear + ceiling)))
    return total


@pytest.mark.parametrize("ceiling_dbm", [13.2, 13.105])
def test_level_search_just_under_the_ceiling(bench, monkeypatch, ceiling_dbm):
    # a secant step from the linear region overshoots far past the knee; with a ceiling of
    # 13.105 dBm the target of 13.1 dBm needs tones about 25 dB past the knee
    runs = []
    total = flattening(ceiling_dbm)
    monkeypatch.setattr(bench, "twotone", lambda name, amplitude: runs.append(amplitude)
                        or total(name, amplitude))
    raw, amplitude, value = bench.level("twotone", 13.1, float(fit.dbm_amplitude(-20.0)))
    assert value == pytest.approx(13.1, abs=model.LEVEL_TOLERANCE_DB)
    assert len(runs) <= model.LEVEL_RUNS


def test_level_over_a_flat_ceiling_is_unreachable(bench, monkeypatch):
    total = flattening(13.0)
    monkeypatch.setattr(bench, "twotone", total)
    with pytest.raises(model.Unreachable, match="reach at most"):
        bench.level("twotone", 13.1, float(fit.dbm_amplitude(-20.0)))
