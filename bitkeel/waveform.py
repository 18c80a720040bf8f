import numpy as np

from bitkeel import MeasureError

CARRIER_HZ = 1.95e9
WINDOW_PERIODS = 39


def clip(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], values[inside], [edges[1]])))


def mean(time, values, start, stop):
    t, v = clip(time, values, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def extreme(time, values, start, stop, function):
    _, v = clip(time, values, start, stop)
    return function(v)


def period_means(time, values, start, stop, frequency):
    count = int(np.floor((stop - start) * frequency * (1 + 1e-9)))
    bounds = start + np.arange(count + 1) / frequency
    t = np.union1d(time[(time > start) & (time < bounds[-1])], bounds)
    v = np.interp(t, time, values)
    running = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    integral = np.interp(bounds, t, running)
    return 0.5 * (bounds[1:] + bounds[:-1]), np.diff(integral) * frequency


def phasor(time, values, start, stop, frequency, harmonics=9):
    """Complex amplitude A exp(j phi) of values ~ A sin(2 pi f t + phi) in a window.

    The samples are fitted by weighted least squares to a DC term and the first
    harmonics, each weighted by its share of the window. Integrating the linear
    interpolant instead would read a sine sampled at 20 ps about 0.02 dB low.
    """
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], values[inside]
    per_period = len(t) / ((stop - start) * frequency)
    harmonics = max(1, min(harmonics, int(per_period / 2) - 1))
    if len(t) < 2 * harmonics + 2:
        raise MeasureError(f"window at {start * 1e9:.4g} ns holds only {len(t)} samples")
    edges = np.concatenate(([start], 0.5 * (t[1:] + t[:-1]), [stop]))
    weight = np.sqrt(np.diff(edges))
    angle = 2 * np.pi * frequency * t
    order = np.arange(1, harmonics + 1)
    basis = np.column_stack((np.ones_like(t), np.sin(np.outer(angle, order)),
                             np.cos(np.outer(angle, order))))
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
    return solution[1] + 1j * solution[1 + harmonics]


def levels(time, pavs, minimum=1e-9):
    """Runs of constant pavs as (value, first time, last time); transition samples are dropped."""
    change = np.flatnonzero(np.abs(np.diff(pavs)) > 1e-9) + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change - 1, [len(pavs) - 1]))
    runs = []
    for first, last in zip(starts, stops):
        if time[last] - time[first] >= minimum:
            runs.append((float(pavs[first]), float(time[first]), float(time[last])))
    if not runs:
        raise MeasureError("the pavs staircase holds no level")
    return runs


def windows(time, pavs, frequency=CARRIER_HZ, label=""):
    length = WINDOW_PERIODS / frequency
    result = []
    previous_end = None
    for index, (value, first, last) in enumerate(levels(time, pavs)):
        begin = first if previous_end is None else previous_end
        if last - length < begin - 1e-15:
            raise MeasureError(
                f"{label}level {index} ({value:.3g} dBm) lasts {(last - begin) * 1e9:.3g} ns, "
                f"too short for its {length * 1e9:.3g} ns window")
        result.append({"pavs_dbm": value, "edge": begin, "start": last - length, "stop": last})
        previous_end = last
    return result


def crossing(x, compression, target=1.0):
    """First bracketing pair of compression >= target; returns (index, fraction) or None."""
    for index in range(len(x) - 1):
        below, above = compression[index], compression[index + 1]
        if below < target <= above:
            return index, (target - below) / (above - below)
    return None


def at(values, bracket):
    index, fraction = bracket
    return values[index] + fraction * (values[index + 1] - values[index])
