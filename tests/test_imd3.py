import numpy as np
import pytest

from bitkeel.imd3 import demodulate, imd3_dbc
from test_raw import figures, run_measure, time_grid, write_raw

HALF_SPACING = 2.5e6


def envelope_grid(stop=2.1e-6):
    return time_grid(stop, seed=4, shortest=1e-9, longest=4e-9)


def write_envelope(path, time, envelope):
    return write_raw(path, {"time": time, "out_i": envelope.real, "out_q": envelope.imag})


def two_tone(time, products=(0.0, 0.0), tones=(1.0, 1.0)):
    theta = 2 * np.pi * HALF_SPACING * time
    return (tones[0] * np.exp(-1j * theta) + tones[1] * np.exp(1j * theta)
            + products[0] * np.exp(-3j * theta + 0.4j) + products[1] * np.exp(3j * theta))


def test_cubic_nonlinearity_matches_closed_form():
    # y = k1 x + k3 |x|^2 x on x = A (e^{j theta} + e^{-j theta}), a real envelope, puts
    # k1 A + 3 k3 A^3 in each tone and k3 A^3 in each third-order product
    time = envelope_grid()
    gain, cubic, amplitude = 1.0 * np.exp(0.3j), -0.05 * np.exp(0.5j), 1.0
    x = amplitude * two_tone(time).real
    y = gain * x + cubic * np.abs(x) ** 2 * x
    expected = 20 * np.log10(abs(cubic) * amplitude**3
                             / abs(gain * amplitude + 3 * cubic * amplitude**3))
    assert expected == pytest.approx(-24.645, abs=0.01)
    assert imd3_dbc(time, y, 5e6) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("products", [(10 ** (-30 / 20), 10 ** (-38 / 20)),
                                      (10 ** (-38 / 20), 10 ** (-30 / 20))])
def test_worse_side_is_picked(products):
    time = envelope_grid()
    envelope = two_tone(time, products, tones=(0.8, 1.0))
    expected = -30 - 10 * np.log10((0.8**2 + 1.0) / 2)
    assert imd3_dbc(time, envelope, 5e6) == pytest.approx(expected, abs=0.05)


def test_cli_prints_the_named_figure(tmp_path):
    time = envelope_grid()
    envelope = two_tone(time, (0.01, 0.02))
    path = write_raw(tmp_path / "env.raw",
                     {"time": time, "env_i": envelope.real, "env_q": envelope.imag})
    result = run_measure("imd3", path, "--i", "ENV_I", "--q", "env_q", "--tstop", "2.1u",
                         "--figure", "imd3_p1db_dbc")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"imd3_p1db_dbc": pytest.approx(20 * np.log10(0.02), abs=0.05)}


def test_record_shorter_than_one_period_fails(tmp_path):
    time = np.linspace(0, 300e-9, 301)
    envelope = two_tone(time)
    path = write_envelope(tmp_path / "env.raw", time, envelope)
    result = run_measure("imd3", path, "--tstop", "300n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "envelope period" in result.stderr


def settling_record(time):
    # tones and products of -30 and -36 dBc, with a start-up transient on the upper
    # product that dies out with a 100 ns time constant
    upper = 10 ** (-36 / 20) + np.exp(-time / 100e-9)
    return two_tone(time, (10 ** (-30 / 20), 0.0)) + upper * np.exp(3j * 2 * np.pi
                                                                   * HALF_SPACING * time)


def test_settling_interval_is_left_out():
    # 2 us is five envelope periods, so counting whole periods back from the end would
    # start at time zero, inside the transient
    time = envelope_grid(stop=2.0e-6)
    envelope = settling_record(time)
    counted = imd3_dbc(time, envelope, 5e6, settle=0.0)
    assert abs(counted - (-30)) > 1.0
    assert imd3_dbc(time, envelope, 5e6, settle=400e-9) == pytest.approx(-30, abs=0.05)


def test_cli_default_settling_gives_the_steady_answer(tmp_path):
    time = envelope_grid(stop=2.0e-6)
    envelope = settling_record(time)
    path = write_envelope(tmp_path / "env.raw", time, envelope)
    result = run_measure("imd3", path, "--tstop", "2u")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"imd3_dbc": pytest.approx(-30, abs=0.05)}


def test_cli_record_still_settling_fails(tmp_path):
    # the upper product grows by 1 dB from one envelope period to the next
    time = envelope_grid(stop=2.0e-6)
    growth = 10 ** (time / 400e-9 / 20)
    envelope = two_tone(time) + 0.03 * growth * np.exp(3j * 2 * np.pi * HALF_SPACING * time)
    path = write_envelope(tmp_path / "env.raw", time, envelope)
    result = run_measure("imd3", path, "--tstop", "2u")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not settled" in result.stderr


# passband records

CARRIER = 1.95e9


def passband_grid(stop=1.201e-6):
    return time_grid(stop, seed=7, shortest=2e-12, longest=5e-12)


def write_passband(path, time, values, name="vout"):
    return write_raw(path, {"time": time, name: values, "irail": np.full_like(time, 0.02)})


def test_demodulate_follows_the_envelope_convention():
    time = passband_grid(stop=50e-9)
    carrier = 2 * np.pi * CARRIER * time
    values = 0.3 * np.sin(carrier) - 0.7 * np.cos(carrier) + 0.2 * np.sin(2 * carrier)
    centre, envelope = demodulate(time, values, CARRIER)
    assert centre[0] > 0 and centre[-1] < time[-1]
    assert np.allclose(envelope, 0.3 - 0.7j, rtol=0, atol=1e-6)


def test_passband_cubic_nonlinearity_matches_closed_form(tmp_path):
    # y = k1 x + k2 x^2 + k3 x^3 on x = 2 A cos(theta) sin(wc t) puts k1 A + 9/4 k3 A^3 in each
    # tone and 3/4 k3 A^3 in each third-order product, and k2 only at DC and twice the carrier
    time = passband_grid()
    linear, square, cubic, amplitude = 1.0, 0.3, -0.05, 1.0
    theta = 2 * np.pi * HALF_SPACING * time
    x = amplitude * 2 * np.cos(theta) * np.sin(2 * np.pi * CARRIER * time)
    y = linear * x + square * x**2 + cubic * x**3
    expected = 20 * np.log10(abs(0.75 * cubic * amplitude**3)
                             / abs(linear * amplitude + 2.25 * cubic * amplitude**3))
    assert expected == pytest.approx(-27.483, abs=0.01)

    envelope_time, envelope = demodulate(time, y, CARRIER)
    assert envelope_time[-1] > time[-1] - 1e-9
    assert imd3_dbc(envelope_time, envelope, 5e6, settle=400e-9) == pytest.approx(expected,
                                                                                 abs=0.1)

    path = write_passband(tmp_path / "twotone.raw", time, y)
    result = run_measure("imd3", path, "--carrier", "1.95G", "--vector", "vout",
                         "--tstop", "1.201u", "--figure", "imd3_transistor_dbc")
    assert result.returncode == 0, result.stderr
    assert figures(result) == {"imd3_transistor_dbc": pytest.approx(expected, abs=0.1)}


@pytest.mark.parametrize("options", [("--carrier", "1.95G"),
                                     ("--vector", "vout"),
                                     ("--carrier", "1.95G", "--vector", "vmissing"),
                                     ("--carrier", "1.95G", "--vector", "vout", "--i", "vout")])
def test_passband_option_errors_fail(tmp_path, options):
    time = passband_grid(stop=20e-9)
    path = write_passband(tmp_path / "twotone.raw", time,
                          np.sin(2 * np.pi * CARRIER * time))
    result = run_measure("imd3", path, *options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
