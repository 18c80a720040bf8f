import numpy as np
from scipy.interpolate import CubicSpline

from bitkeel import MeasureError
from bitkeel.raw import load_transient

SAMPLES_PER_PERIOD = 256
AGREEMENT_DB = 0.2


def spectrum_lines(time, envelope, spacing, settle=0.0, periods=None):
    """Complex amplitudes of the tones and third-order products over whole envelope periods.

    The periods are counted back from the end of the record and never reach into the first
    settle seconds. periods=None takes as many as fit.
    """
    period = 2.0 / spacing
    start = time[0] + settle
    fit = int(np.floor((time[-1] - start) / period * (1 + 1e-9)))
    if fit < 1:
        raise MeasureError(
            f"record spans {(time[-1] - time[0]) * 1e9:.4g} ns, so after {settle * 1e9:.4g} ns "
            f"of settling it holds no whole envelope period of {period * 1e9:.4g} ns")
    count = fit if periods is None else periods
    if count > fit:
        raise MeasureError(f"record holds {fit} whole envelope periods after settling, "
                           f"{count} are needed")

    # uniform resampling of the last whole periods
    unique = np.concatenate((np.diff(time) > 0, [True]))
    time, envelope = time[unique], envelope[unique]
    points = count * SAMPLES_PER_PERIOD
    grid = time[-1] - count * period + np.arange(points) * (count * period / points)
    samples = (CubicSpline(time, envelope.real)(grid)
               + 1j * CubicSpline(time, envelope.imag)(grid))
    bins = np.fft.fft(samples) / points
    return {"lower_tone": bins[-count], "upper_tone": bins[count],
            "lower_im3": bins[-3 * count], "upper_im3": bins[3 * count]}


def lines_dbc(lines):
    tone = 0.5 * (abs(lines["lower_tone"]) ** 2 + abs(lines["upper_tone"]) ** 2)
    product = max(abs(lines["lower_im3"]) ** 2, abs(lines["upper_im3"]) ** 2)
    if tone <= 0 or product <= 0:
        raise MeasureError("tone or third-order product is exactly zero")
    return 10 * np.log10(product / tone), 10 * np.log10(tone)


def imd3_dbc(time, envelope, spacing, settle=0.0):
    return lines_dbc(spectrum_lines(time, envelope, spacing, settle))[0]


def check_steady(time, envelope, spacing, settle=0.0):
    """Refuse a record whose last two envelope periods disagree, which is still settling."""
    period = 2.0 / spacing
    last = lines_dbc(spectrum_lines(time, envelope, spacing, settle, periods=1))
    cut = time <= time[-1] - period * (1 - 1e-12)
    if np.count_nonzero(cut) < 4:
        raise MeasureError("record holds fewer than two whole envelope periods after settling")
    earlier = lines_dbc(spectrum_lines(time[cut], envelope[cut], spacing, settle, periods=1))
    for name, now, then in zip(("IMD3", "tone power"), last, earlier):
        if abs(now - then) > AGREEMENT_DB:
            raise MeasureError(
                f"{name} of the last two envelope periods differs by {abs(now - then):.3g} dB "
                f"(more than {AGREEMENT_DB} dB), so the record has not settled")


def run(args, report):
    plot, time = load_transient(args.raw, [args.i, args.q], args.tstop)
    envelope = np.real(plot.vector(args.i)) + 1j * np.real(plot.vector(args.q))
    try:
        check_steady(time, envelope, args.spacing, args.settle)
        value = imd3_dbc(time, envelope, args.spacing, args.settle)
    except MeasureError as error:
        raise MeasureError(f"{args.raw}: {error}") from None
    report(args.figure, value)
    return 0
