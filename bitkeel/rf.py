import numpy as np

from bitkeel import MeasureError

POINT_HZ = 1.95e9
SWEEP_HZ = (0.1e9, 10e9)
BAND_HZ = (1.7e9, 2.2e9)


def delta(s):
    return s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]


def mu(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    return (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta(s)) + abs(s12 * s21))


def rollet_k(s):
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        return ((1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta(s)) ** 2)
                / (2 * abs(s12 * s21)))


def db(value):
    return 20 * np.log10(np.abs(value))


def read_touchstone(path):
    import skrf

    try:
        network = skrf.Network(str(path))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2 or len(network.f) == 0:
        raise MeasureError(f"{path}: expected a two-port with at least one frequency")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: non-finite S-parameters")
    return network.f, network.s


def check_sweep(path, frequency, per_decade):
    """Refuse a sweep that stops short of either end or thins out between them."""
    low, high = SWEEP_HZ
    if abs(frequency[0] / low - 1) > 1e-3 or abs(frequency[-1] / high - 1) > 1e-3:
        raise MeasureError(f"{path}: sweep spans {frequency[0] / 1e9:.6g} to "
                           f"{frequency[-1] / 1e9:.6g} GHz, not {low / 1e9:g} to "
                           f"{high / 1e9:g} GHz")
    steps = np.diff(np.log10(frequency))
    if np.any(steps <= 0) or np.max(steps) > (1 + 1e-3) / per_decade:
        raise MeasureError(f"{path}: sweep does not rise at {per_decade} or more points "
                           f"a decade")


def read_sweep(path, per_decade):
    frequency, s = read_touchstone(path)
    check_sweep(path, frequency, per_decade)
    return frequency, s


def report_mu(frequency, s, suffix, report):
    values = mu(s)
    lowest = int(np.argmin(values))
    report(f"mu_min{suffix}", values[lowest])
    report(f"mu_min{suffix}_ghz", frequency[lowest] / 1e9)
    band_minimum(frequency, values, f"mu_band_min{suffix}", report)


def run(args, report):
    point_frequency, point_s = read_touchstone(args.point)
    frequency, s = read_sweep(args.sweep, args.per_decade)
    grounds = [(name, read_sweep(path, args.per_decade)) for name, path in args.ground or []]

    index = int(np.argmin(abs(point_frequency - POINT_HZ)))
    if abs(point_frequency[index] - POINT_HZ) > 1e6:
        raise MeasureError(f"{args.point}: no point at {POINT_HZ / 1e9:g} GHz "
                           f"(nearest {point_frequency[index] / 1e9:.6g} GHz)")
    point = point_s[index]
    report("gain_db", db(point[1, 0]))
    report("s11_db", db(point[0, 0]))
    report("s22_db", db(point[1, 1]))

    report_mu(frequency, s, "", report)
    k = rollet_k(s)
    k = k[np.isfinite(k)]
    if k.size:
        report("k_min", np.min(k))

    # the same sweep over a ground-return coil
    for name, (frequency, s) in grounds:
        report_mu(frequency, s, f"_{name}", report)

    if args.bodies:
        if not args.netlist:
            raise MeasureError("--bodies needs --netlist, the extracted core that was simulated")
        from bitkeel.wiring import body_ratios
        body_ratios(args.bodies, args.netlist, args.schematic, args.prefix, report)
    return 0


def band_minimum(frequency, values, name, report):
    inside = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    if not np.any(inside):
        raise MeasureError(f"no sweep point from {BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
    lowest = np.flatnonzero(inside)[int(np.argmin(values[inside]))]
    report(name, values[lowest])
    report(f"{name}_ghz", frequency[lowest] / 1e9)
