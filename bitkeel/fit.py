from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from bitkeel import MeasureError, compression

LOAD_OHM = 50.0
MAX_DEGREE = 10
DEGREES = range(4, MAX_DEGREE + 1)
TOP_ABOVE_P1DB_DB = 4.5
GRID_DB = 0.1


@dataclass
class Fit:
    """Envelope gain a(u) exp(j p(u)) with u = min(|in|^2, x_top) / x_top."""

    x_top: float
    gain: np.ndarray
    phase: np.ndarray
    deviation_db: float
    deviation_deg: float

    @property
    def degree(self):
        return len(self.gain) - 1

    @property
    def top_dbm(self):
        return float(envelope_dbm(np.sqrt(self.x_top)))

    def response(self, amplitude):
        """Complex output envelope for a real input envelope amplitude (peak volts)."""
        x = np.asarray(amplitude, dtype=float) ** 2
        u = np.minimum(x, self.x_top) / self.x_top
        hold = np.sqrt(np.minimum(1.0, self.x_top / np.maximum(x, 1e-300)))
        gain = np.polynomial.polynomial.polyval(u, self.gain)
        phase = np.polynomial.polynomial.polyval(u, self.phase)
        return hold * gain * amplitude * np.exp(1j * phase)

    def card(self, name="fitted"):
        """ngspice .model line for the bitkeel_pa Verilog-A model."""
        values = [f"x_top={self.x_top:.12g}"]
        for symbol, coefficients in (("a", self.gain), ("p", self.phase)):
            padded = np.zeros(MAX_DEGREE + 1)
            padded[:len(coefficients)] = coefficients
            values += [f"{symbol}{k}={value:.15g}" for k, value in enumerate(padded)]
        return f".model {name} bitkeel_pa\n" + "".join(f"+ {value}\n" for value in values)


def dbm_amplitude(dbm):
    """Peak envelope on a matched 50 ohm load for an available power in dBm."""
    return np.sqrt(2 * LOAD_OHM * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def envelope_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * LOAD_OHM) / 1e-3)


def fit_top(coarse):
    """Highest level fitted: the first coarse level TOP_ABOVE_P1DB_DB above the coarse P1dB.

    Deep compression makes a polynomial in |in|^2 ring between the sparse top levels, so the
    fit stops a little above where the two-tone peaks reach, and the model is flat beyond.
    A stage near class B expands first, and its gain can fall back through the coarse range
    without dropping 1 dB below the first level's. Once it has fallen 1 dB from its peak, the
    coarse range holds its compression, and the fit runs to the highest coarse level.
    """
    found = p1db_input(coarse)
    if found is None:
        gains = np.array([row["gain_db"] for row in coarse])
        if gains[-1] <= np.max(gains) - 1.0:
            return float(coarse[-1]["pavs_dbm"])
        raise MeasureError("the coarse levels do not reach 1 dB of compression, so the "
                           "fitted range has no top")
    levels = np.array([row["pavs_dbm"] for row in coarse])
    above = levels[levels >= found + TOP_ABOVE_P1DB_DB - 1e-9]
    return float(above[0]) if len(above) else float(levels[-1])


def p1db_input(rows, reference=None):
    """Input power of the first 1 dB compression against reference (default the first row)."""
    found = compression.p1db(rows, rows[0] if reference is None else reference)
    return None if found is None else float(found[1])


def fit_levels(rows, top_dbm):
    """Fit a(u) and p(u) to levels (pavs_dbm, gain_db, phase_deg) up to top_dbm.

    The levels are interpolated monotonically in dB against dBm on a 0.1 dB grid first, so
    that the polynomial follows the curve between the sparse top levels. Where a polynomial's
    output peaks below top_dbm, the model's top moves down to that peak, so its output never
    falls as the input rises. Of the degrees 4 to 10, the one closest to the curve is kept.
    """
    rows = sorted((row for row in rows if row["pavs_dbm"] <= top_dbm + 1e-9),
                  key=lambda row: row["pavs_dbm"])
    pin = np.array([row["pavs_dbm"] for row in rows])
    if len(pin) < 6 or np.any(np.diff(pin) <= 0):
        raise MeasureError(f"{len(pin)} distinct levels up to {top_dbm:.3g} dBm, "
                           "at least 6 are needed for the fit")
    gain_db = np.array([row["gain_db"] for row in rows])
    phase = np.unwrap(np.radians([row["phase_deg"] for row in rows]))

    grid = np.arange(pin[0], pin[-1] + 1e-9, GRID_DB)
    grid_gain_db = PchipInterpolator(pin, gain_db)(grid)
    grid_phase = PchipInterpolator(pin, phase)(grid)
    x_top = float(dbm_amplitude(pin[-1]) ** 2)
    amplitude = dbm_amplitude(grid)
    u = amplitude ** 2 / x_top
    magnitude = 10 ** (grid_gain_db / 20)

    best = None
    for degree in DEGREES:
        basis = np.vander(u, degree + 1, increasing=True)
        gain, *_ = np.linalg.lstsq(basis / magnitude[:, None], np.ones_like(u), rcond=None)
        phase_fit, *_ = np.linalg.lstsq(basis, grid_phase, rcond=None)
        output = (basis @ gain) * amplitude
        falling = np.flatnonzero(np.diff(output) <= 0)
        peak = u[falling[0]] if len(falling) else 1.0
        if peak < u[0] or np.any(basis[u <= peak] @ gain <= 0):
            continue
        scale = peak ** np.arange(degree + 1)
        candidate = Fit(peak * x_top, gain * scale, phase_fit * scale, 0.0, 0.0)
        response = candidate.response(amplitude) / amplitude
        candidate.deviation_db = float(np.max(np.abs(20 * np.log10(np.abs(response))
                                                     - grid_gain_db)))
        candidate.deviation_deg = float(np.degrees(np.max(np.abs(
            np.unwrap(np.angle(response)) - grid_phase))))
        if best is None or candidate.deviation_db < best.deviation_db:
            best = candidate
    if best is None:
        raise MeasureError(f"no polynomial of degree {DEGREES.start} to {DEGREES.stop - 1} "
                           "has a positive gain over the fitted range")
    return best
