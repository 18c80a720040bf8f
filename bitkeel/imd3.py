import numpy as np
from scipy.interpolate import CubicSpline

from bitkeel import MeasureError
from bitkeel.raw import load_transient

SAMPLES_PER_PERIOD = 256


def spectrum_lines(time, envelope, spacing):
    """Complex amplitudes of the lower and upper tones and third-order products."""
    period = 2.0 / spacing
    count = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(
            f"record spans {(time[-1] - time[0]) * 1e9:.4g} ns, shorter than one "
            f"envelope period of {period * 1e9:.4g} ns")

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


def imd3_dbc(time, envelope, spacing):
    lines = spectrum_lines(time, envelope, spacing)
    tone = 0.5 * (abs(lines["lower_tone"]) ** 2 + abs(lines["upper_tone"]) ** 2)
    product = max(abs(lines["lower_im3"]) ** 2, abs(lines["upper_im3"]) ** 2)
    if tone <= 0 or product <= 0:
        raise MeasureError("tone or third-order product is exactly zero")
    return 10 * np.log10(product / tone)


def run(args, report):
    plot, time = load_transient(args.raw, [args.i, args.q], args.tstop)
    envelope = np.real(plot.vector(args.i)) + 1j * np.real(plot.vector(args.q))
    try:
        value = imd3_dbc(time, envelope, args.spacing)
    except MeasureError as error:
        raise MeasureError(f"{args.raw}: {error}") from None
    report(args.figure, value)
    return 0
