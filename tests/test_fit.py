import numpy as np
import pytest

from bitkeel import MeasureError, fit

COARSE = -20 + np.arange(10) * 20 / 9


def levels(pin, gain, phase=None):
    """Rows like measure_levels for a gain law gain(amplitude) with an optional phase law."""
    amplitude = fit.dbm_amplitude(pin)
    response = gain(amplitude)
    angle = np.zeros_like(amplitude) if phase is None else phase(amplitude)
    return [{"pavs_dbm": float(p), "gain_db": float(20 * np.log10(g)),
             "phase_deg": float(np.degrees(a))} for p, g, a in zip(pin, response, angle)]


def soft_limiter(amplitude, gain=10.0, saturation=1.2, smoothness=2.0):
    """Rapp's AM-AM law, whose gain falls smoothly to a flat output."""
    return gain / (1 + (gain * amplitude / saturation) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def p1db_of(pin, gain_db):
    rows = [{"pavs_dbm": p, "gain_db": g} for p, g in zip(pin, gain_db)]
    return fit.p1db_input(rows) + gain_db[0] - 1


def test_polynomial_law_is_recovered():
    x_top = float(fit.dbm_amplitude(0.0) ** 2)

    def law(amplitude):
        u = amplitude**2 / x_top
        return 10 * (1 + 0.2 * u - 0.6 * u**2 + 0.2 * u**3)

    rows = levels(np.concatenate(([-25.0], COARSE)), law,
                  phase=lambda a: 0.3 * a**2 / x_top)
    card = fit.fit_levels(rows, 0.0)
    assert card.deviation_db < 0.01
    assert card.deviation_deg < 0.1
    dense = np.linspace(-25, 0, 2001)
    amplitude = fit.dbm_amplitude(dense)
    expected = 20 * np.log10(law(amplitude))
    fitted = 20 * np.log10(np.abs(card.response(amplitude) / amplitude))
    assert p1db_of(dense, fitted) == pytest.approx(p1db_of(dense, expected), abs=0.05)


def test_p1db_of_a_soft_limiter_between_the_levels():
    # the fit sees the reference and the coarse levels only, and the 1 dB point falls
    # between two of them
    rows = levels(np.concatenate(([-25.0], COARSE)), soft_limiter)
    top = fit.fit_top(rows[1:])
    card = fit.fit_levels(rows, top)
    dense = np.linspace(-25, top, 3001)
    amplitude = fit.dbm_amplitude(dense)
    expected = 20 * np.log10(soft_limiter(amplitude))
    fitted = 20 * np.log10(np.abs(card.response(amplitude) / amplitude))
    assert p1db_of(dense, fitted) == pytest.approx(p1db_of(dense, expected), abs=0.1)


def test_top_is_the_first_coarse_level_well_above_p1db():
    rows = levels(COARSE, soft_limiter)
    p1db_in = fit.p1db_input(rows)
    top = fit.fit_top(rows)
    assert top >= p1db_in + fit.TOP_ABOVE_P1DB_DB
    assert top - 20 / 9 < p1db_in + fit.TOP_ABOVE_P1DB_DB
    assert top in COARSE


def test_top_of_an_expanding_stage_is_the_highest_level():
    # gain rises 4 dB and falls back to 0.5 dB under its first level's by the top
    x_top = float(fit.dbm_amplitude(0.0) ** 2)
    law = lambda amplitude: 10 * 10 ** ((4 * np.sin(np.pi * amplitude**2 / x_top)
                                         - 0.5 * amplitude**2 / x_top) / 20)
    rows = levels(COARSE, law)
    assert fit.p1db_input(rows) is None
    assert fit.fit_top(rows) == pytest.approx(COARSE[-1])


def test_top_without_compression_fails():
    rows = levels(COARSE, lambda amplitude: np.full_like(amplitude, 10.0))
    with pytest.raises(MeasureError, match="do not reach 1 dB"):
        fit.fit_top(rows)


def test_output_never_falls_and_is_flat_beyond_the_top():
    # a law whose output peaks and then falls inside the fitted range
    x_peak = float(fit.dbm_amplitude(-6.0) ** 2)
    rows = levels(np.concatenate(([-25.0], COARSE)),
                  lambda amplitude: 10 / (1 + amplitude**2 / x_peak))
    card = fit.fit_levels(rows, 0.0)
    assert card.top_dbm < 0.0
    amplitude = fit.dbm_amplitude(np.linspace(-25, 5, 3001))
    output = np.abs(card.response(amplitude))
    assert np.all(np.diff(output) >= -1e-12)
    beyond = amplitude**2 > card.x_top
    assert np.ptp(output[beyond]) < 1e-9 * output[beyond][0]


def test_too_few_levels_fail():
    rows = levels(np.array([-25.0, -20.0, -15.0, -10.0]), soft_limiter)
    with pytest.raises(MeasureError, match="at least 6"):
        fit.fit_levels(rows, -10.0)


def test_model_card_names_every_coefficient():
    rows = levels(np.concatenate(([-25.0], COARSE)), soft_limiter)
    card = fit.fit_levels(rows, fit.fit_top(rows[1:]))
    text = card.card()
    assert text.startswith(".model fitted bitkeel_pa\n")
    names = [line.split("=")[0][2:] for line in text.splitlines()[1:]]
    expected = ["x_top"] + [f"{symbol}{k}" for symbol in "ap" for k in range(fit.MAX_DEGREE + 1)]
    assert names == expected


def test_phase_across_180_degrees_is_unwrapped():
    # a small-signal phase of 178 degrees and 6 degrees of AM-PM wrap to -176 in the records
    x_top = float(fit.dbm_amplitude(0.0) ** 2)
    law = lambda amplitude: np.radians(178.0 + 6.0 * amplitude**2 / x_top)
    rows = levels(np.concatenate(([-25.0], COARSE)), soft_limiter, phase=law)
    for row in rows:
        row["phase_deg"] = (row["phase_deg"] + 180.0) % 360.0 - 180.0
    assert min(row["phase_deg"] for row in rows) < 0 < max(row["phase_deg"] for row in rows)
    card = fit.fit_levels(rows, fit.fit_top(rows[1:]))
    assert card.deviation_deg < 0.2
    amplitude = fit.dbm_amplitude(np.array([-25.0, -10.0]))
    change = np.degrees(np.diff(np.unwrap(np.angle(card.response(amplitude)))))[0]
    assert change == pytest.approx(6.0 * (amplitude[1] ** 2 - amplitude[0] ** 2) / x_top, abs=0.2)
