import sys
import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from bitkeel import MeasureError
from bitkeel import waveform
from bitkeel.raw import load_transient

LOAD_OHM = 50.0
SETTLE_BAND = 0.02
REQUIRED = ["vout", "pavs", "prail", "irail"]


def dbm_to_watt(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm) / 10)


def watt_to_dbm(watt):
    return 10 * np.log10(np.asarray(watt) / 1e-3)


def pae(pout_w, pavs_w, pdc_w):
    return (pout_w - pavs_w) / pdc_w


def measure_levels(plot, time, frequency=waveform.CARRIER_HZ, label=""):
    vout = np.real(plot.vector("vout"))
    prail = np.real(plot.vector("prail"))
    groups = {prefix: [np.real(v) for v in plot.prefixed(prefix).values()]
              for prefix in ("lv_vds_", "hv_vds_", "drain_", "lv_vgs_", "lv_vgd_")}
    # the record starts at the operating point, before the stimulus rises
    vgs = np.real(plot.vector("hv_vgs_pa")) if plot.has("hv_vgs_pa") else None
    rows = []
    for window in waveform.windows(time, np.real(plot.vector("pavs")), frequency, label):
        start, stop = window["start"], window["stop"]
        amplitude = waveform.phasor(time, vout, start, stop, frequency)
        pavs_w = dbm_to_watt(window["pavs_dbm"])
        pout_w = abs(amplitude) ** 2 / (2 * LOAD_OHM)
        pdc_w = waveform.mean(time, prail, start, stop)
        row = dict(window)
        row.update(
            pout_w=pout_w,
            pout_dbm=float(watt_to_dbm(pout_w)),
            gain_db=float(10 * np.log10(pout_w / pavs_w)),
            phase_deg=float(np.degrees(np.angle(amplitude))),
            pdc_w=pdc_w,
            pae=float(pae(pout_w, pavs_w, pdc_w)),
        )
        if groups["lv_vds_"]:
            row["lv_vds_peak_v"] = max(waveform.extreme(time, v, start, stop, np.max)
                                       for v in groups["lv_vds_"])
            row["lv_vds_min_v"] = min(waveform.extreme(time, v, start, stop, np.min)
                                      for v in groups["lv_vds_"])
        if groups["hv_vds_"]:
            row["hv_vds_peak_v"] = max(waveform.extreme(time, v, start, stop, np.max)
                                       for v in groups["hv_vds_"])
        # the rating holds either way round, so gate to drain is taken as a magnitude
        if groups["lv_vgs_"]:
            row["lv_vgs_peak_v"] = max(waveform.extreme(time, v, start, stop, np.max)
                                       for v in groups["lv_vgs_"])
        if groups["lv_vgd_"]:
            row["lv_vgd_peak_v"] = max(waveform.extreme(time, np.abs(v), start, stop, np.max)
                                       for v in groups["lv_vgd_"])
        if groups["drain_"]:
            row["drain_min_v"] = min(waveform.extreme(time, v, start, stop, np.min)
                                     for v in groups["drain_"])
        if vgs is not None:
            row["hv_vgs_rise_v"] = waveform.extreme(time, vgs, start, stop, np.max) - vgs[0]
        rows.append(row)
    return rows


def p1db(rows, reference):
    """Bracket of the first 1 dB compression over rows, against the gain of reference."""
    pin = np.array([row["pavs_dbm"] for row in rows])
    compression = reference["gain_db"] - np.array([row["gain_db"] for row in rows])
    bracket = waveform.crossing(pin, compression)
    if bracket is None:
        return None
    return bracket, waveform.at(pin, bracket)


def settle_time(tau, amplitude, final):
    if abs(amplitude) <= SETTLE_BAND * abs(final):
        return 0.0
    return tau * np.log(abs(amplitude) / (SETTLE_BAND * abs(final)))


def _decay(t, final, amplitude, tau):
    return final + amplitude * np.exp(-t / tau)


def fit_settling(time, current, edge, stop, frequency=waveform.CARRIER_HZ):
    """Settling time in seconds of current after edge, or None when the fit fails."""
    centre, means = waveform.period_means(time, current, edge, stop, frequency)
    if len(means) < 4:
        return None
    t = (centre - edge) * 1e9
    scale = np.max(np.abs(means)) or 1.0
    y = means / scale
    final = np.mean(y[-max(3, len(y) // 20):])
    amplitude = y[0] - final
    span = t[-1] - t[0]
    # several starting time constants, best fit kept
    best = None
    for tau in (span / 4, span / 20, span, 10 * span):
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", OptimizeWarning)
                parameters, _ = curve_fit(
                    _decay, t, y, p0=(final, amplitude, tau),
                    bounds=([-np.inf, -np.inf, 1e-6], [np.inf, np.inf, np.inf]),
                    maxfev=4000)
        except (RuntimeError, ValueError):
            continue
        if not np.all(np.isfinite(parameters)):
            continue
        cost = np.sum((_decay(t, *parameters) - y) ** 2)
        if best is None or cost < best[0]:
            best = (cost, parameters)
    if best is None:
        return None
    final, amplitude, tau = best[1]
    if final == 0:
        return None
    settle = settle_time(tau, amplitude, final) * 1e-9
    return settle if np.isfinite(settle) else None


def write_table(path, passes):
    columns = ("pass", "pavs_dbm", "pout_dbm", "gain_db", "phase_deg", "pdc_mw", "pae_pct")
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for name, rows in passes:
            for row in rows:
                values = (row["pavs_dbm"], row["pout_dbm"], row["gain_db"], row["phase_deg"],
                          row["pdc_w"] * 1e3, row["pae"] * 100)
                handle.write(name + "," + ",".join(f"{value:.6g}" for value in values) + "\n")


def report_steps(reference, steps, report, command="compression"):
    """P1dB, PAE and peak device voltages of the steps, against the reference level's gain.

    Returns the P1dB bracket and input level, or None when the steps do not bracket it.
    """
    found = p1db(steps, reference)
    if found is None:
        print(f"bitkeel.measure: {command}: the fine steps do not bracket the 1 dB "
              "compression point, no P1dB figures", file=sys.stderr)
    else:
        bracket, pin = found
        report("p1db_dbm", pin + reference["gain_db"] - 1.0)
        report("p1db_in_dbm", pin)
    report("gain_ss_db", reference["gain_db"])
    for name in ("lv_vds_peak", "lv_vgs_peak", "lv_vgd_peak"):
        if f"{name}_v" in reference:
            report(f"{name}_all_v", max(row[f"{name}_v"] for row in steps))
    if found is None:
        return None
    report("pae_pct", 100 * waveform.at([row["pae"] for row in steps], bracket))
    for name in ("lv_vds_peak_v", "hv_vds_peak_v", "drain_min_v", "lv_vds_min_v",
                 "hv_vgs_rise_v", "lv_vgs_peak_v", "lv_vgd_peak_v"):
        if name in reference:
            report(name, waveform.at([row[name] for row in steps], bracket))
        else:
            print(f"bitkeel.measure: {command}: no vectors for {name}", file=sys.stderr)
    report("first_step_offset_db", steps[0]["pavs_dbm"] - pin)
    report("last_step_offset_db", steps[-1]["pavs_dbm"] - pin)
    return found


def run(args, report):
    plot, time = load_transient(args.fine, REQUIRED, args.tstop)
    fine = measure_levels(plot, time, label=f"{args.fine}: ")
    coarse_plot, coarse_time = load_transient(args.coarse, REQUIRED, args.coarse_tstop)
    coarse = measure_levels(coarse_plot, coarse_time, label=f"{args.coarse}: ")
    if len(fine) < 3:
        raise MeasureError(f"{args.fine}: {len(fine)} levels, need a reference and two steps")
    if len(coarse) < 2:
        raise MeasureError(f"{args.coarse}: {len(coarse)} levels, need at least two")

    if args.table:
        write_table(args.table, [("coarse", coarse), ("fine", fine)])

    reference, steps = fine[0], fine[1:]
    found = report_steps(reference, steps, report)
    status = 0 if found else 1
    coarse_found = p1db(coarse, coarse[0])

    # coarse estimate
    if coarse_found is None:
        print("bitkeel.measure: compression: the coarse levels do not bracket the 1 dB "
              "compression point", file=sys.stderr)
    else:
        report("coarse_p1db_in_dbm", coarse_found[1])

    # supply current settling
    irail = np.real(plot.vector("irail"))
    settles = []
    for index, step in enumerate(steps, start=1):
        settle = fit_settling(time, irail, step["edge"], step["stop"])
        if settle is None:
            print(f"bitkeel.measure: compression: settling fit of step {index} "
                  f"({step['pavs_dbm']:.3g} dBm) failed, no settle_ns", file=sys.stderr)
            settles = None
            break
        settles.append(settle)
    if settles:
        report("settle_ns", max(settles) * 1e9)
    return status


def run_steps(args, report):
    """The fine pass alone, a reference level and its steps, read as in run."""
    plot, time = load_transient(args.raw, REQUIRED, args.tstop)
    levels = measure_levels(plot, time, label=f"{args.raw}: ")
    if len(levels) < 3:
        raise MeasureError(f"{args.raw}: {len(levels)} levels, need a reference and two steps")
    if args.table:
        write_table(args.table, [("steps", levels)])
    found = report_steps(levels[0], levels[1:], report, command="steps")
    return 0 if found else 1
