import numpy as np
from scipy.interpolate import CubicSpline

from bitkeel import MeasureError
from bitkeel.raw import load_transient

SAMPLES_PER_PERIOD = 256
SAMPLES_PER_CARRIER = 64
AGREEMENT_DB = 0.2


def demodulate(time, values, carrier):
    """Complex envelope a + j b of a passband record a sin(2 pi fc t) + b cos(2 pi fc t).

    Each envelope sample is the mean of the mixed record over exactly one carrier period of a
    uniform grid, so the terms at twice the carrier and at the carrier harmonics cancel.
    """
    unique = np.concatenate((np.diff(time) > 0, [True]))
    time, values = time[unique], np.real(values[unique])
    step = 1.0 / (carrier * SAMPLES_PER_CARRIER)
    points = int(np.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    if points < 2 * SAMPLES_PER_CARRIER:
        raise MeasureError(f"record spans {(time[-1] - time[0]) * 1e9:.4g} ns, "
                           f"shorter than two carrier periods")
    grid = time[0] + np.arange(points) * step
    samples = CubicSpline(time, values)(grid)

    # mixing and the one-period mean
    angle = 2 * np.pi * carrier * grid
    mixed = 2 * samples * (np.sin(angle) + 1j * np.cos(angle))
    running = np.concatenate(([0.0], np.cumsum(mixed)))
    envelope = (running[SAMPLES_PER_CARRIER:]
                - running[:-SAMPLES_PER_CARRIER]) / SAMPLES_PER_CARRIER
    centre = grid[:len(envelope)] + 0.5 * (SAMPLES_PER_CARRIER - 1) * step
    return centre, envelope


def spectrum(time, envelope, spacing, settle=0.0, periods=None):
    """FFT bins of the envelope over whole envelope periods, with the period count and step.

    The periods are counted back from the end of the record and never reach into the first
    settle seconds. periods=None takes as many as fit. Bin k * count lies at k * spacing / 2.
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
    step = count * period / points
    grid = time[-1] - count * period + np.arange(points) * step
    samples = (CubicSpline(time, envelope.real)(grid)
               + 1j * CubicSpline(time, envelope.imag)(grid))
    return np.fft.fft(samples) / points, count, step


def spectrum_lines(time, envelope, spacing, settle=0.0, periods=None):
    """Complex amplitudes of the tones and third-order products over whole envelope periods."""
    bins, count, _ = spectrum(time, envelope, spacing, settle, periods)
    return lines_at(bins, count)


def lines_at(bins, count):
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
    if args.carrier is None:
        if args.vector is not None:
            raise MeasureError("--vector needs --carrier")
        i, q = args.i or "out_i", args.q or "out_q"
        plot, time = load_transient(args.raw, [i, q], args.tstop)
        envelope = np.real(plot.vector(i)) + 1j * np.real(plot.vector(q))
    else:
        if args.vector is None:
            raise MeasureError("--carrier needs --vector, the passband record to demodulate")
        if args.i is not None or args.q is not None:
            raise MeasureError("--carrier takes one passband --vector, not --i and --q")
        if args.carrier <= 0:
            raise MeasureError("--carrier must be positive")
        plot, time = load_transient(args.raw, [args.vector], args.tstop)
        time, envelope = demodulate(time, plot.vector(args.vector), args.carrier)
    try:
        check_steady(time, envelope, args.spacing, args.settle)
        value = imd3_dbc(time, envelope, args.spacing, args.settle)
    except MeasureError as error:
        raise MeasureError(f"{args.raw}: {error}") from None
    report(args.figure, value)
    return 0
