import sys

import numpy as np

from bitkeel import MeasureError
from bitkeel import waveform
from bitkeel.raw import load_transient

TAIL_S = 100e-9
STARTED_UA = 10.0
NODE_BAND = 0.02


def rise_time(time, values, level):
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def settled_time(time, values, final, band=0.05):
    outside = np.flatnonzero(np.abs(values - final) > band * abs(final))
    if outside.size == 0:
        return time[0]
    index = outside[-1]
    if index == len(values) - 1:
        return None
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    edge = final + np.sign(v0 - final) * band * abs(final)
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0)


def tail_settled(time, values, start, stop):
    """Mean over the tail window, and the time from which the values stay within 2 % of it."""
    level = waveform.mean(time, values, start, stop)
    return level, settled_time(time, values, level, band=NODE_BAND)


def run(args, report):
    plot, time = load_transient(args.raw, ["vrail", "ipa", "iref", "prail"], args.tstop)
    start, stop = time[-1] - TAIL_S, time[-1]
    if start < time[0]:
        raise MeasureError(f"{args.raw}: record is shorter than its 100 ns tail window")

    iref_ua = abs(waveform.mean(time, np.real(plot.vector("iref")), start, stop)) * 1e6
    report("iref_ua", iref_ua)

    bias = plot.prefixed("bias_lv_")
    if bias:
        report("bias_lv_stress_v", max(np.max(np.abs(np.real(v))) for v in bias.values()))
    else:
        print(f"bitkeel.measure: idle: {args.raw} holds no bias_lv_ vectors", file=sys.stderr)

    if iref_ua < STARTED_UA:
        print(f"bitkeel.measure: idle: reference did not start ({iref_ua:.3g} uA), "
              "no start-up or quiescent power figures", file=sys.stderr)
        return 0

    # start-up and quiescent power
    ipa = np.real(plot.vector("ipa"))
    final = waveform.mean(time, ipa, start, stop)
    rail_up = rise_time(time, np.real(plot.vector("vrail")), 0.9 * args.vdd)
    if rail_up is None:
        raise MeasureError(f"{args.raw}: vrail never reaches 90 % of {args.vdd:g} V")
    settled = settled_time(time, ipa, final)
    if settled is None or final == 0:
        raise MeasureError(f"{args.raw}: ipa does not settle within 5 % of its final value")
    report("ipa_settle_ns", max(0.0, settled - rail_up) * 1e9)

    # every bias node within 2 % of its final value
    nodes = plot.prefixed("node_")
    last_name = None
    for name, vector in nodes.items():
        values = np.real(vector)
        level, node_settled = tail_settled(time, values, start, stop)
        still_moving = np.ptp(values[time >= start]) > NODE_BAND * abs(level)
        if node_settled is None or node_settled > start or still_moving or level == 0:
            raise MeasureError(f"{args.raw}: {name} does not settle within 2 % of its final value "
                               "before the tail window")
        if node_settled > settled:
            settled, last_name = node_settled, name
    if nodes:
        print(f"bitkeel.measure: idle: {len(nodes)} bias nodes counted, last to settle: "
              f"{last_name or 'ipa'}", file=sys.stderr)
    report("startup_ns", max(0.0, settled - rail_up) * 1e9)

    # overshoot of the stage currents and settling of the common-gate gates
    idrv = np.real(plot.vector("idrv")) if plot.has("idrv") else None
    report("iq_pa_peak_ma", np.max(ipa) * 1e3)
    if idrv is not None:
        report("iq_drv_peak_ma", np.max(idrv) * 1e3)
    for name in ("cg_pa", "cg_drv"):
        if plot.has(name):
            _, level = tail_settled(time, np.real(plot.vector(name)), start, stop)
            if level is None:
                raise MeasureError(f"{args.raw}: {name} does not settle within 2 %")
            report(f"{name}_settle_ns", max(0.0, level - rail_up) * 1e9)
    report("pq_mw", waveform.mean(time, np.real(plot.vector("prail")), start, stop) * 1e3)

    if plot.has("cg_source_spare"):
        spare = np.real(plot.vector("cg_source_spare"))
        report("cg_source_spare_v", waveform.mean(time, spare, start, stop))

    # stage currents, and each over the reference current
    iref = waveform.mean(time, np.real(plot.vector("iref")), start, stop)
    report("iq_pa_ma", final * 1e3)
    report("pa_mirror_ratio", final / iref)
    if idrv is not None:
        report("iq_drv_ma", waveform.mean(time, idrv, start, stop) * 1e3)
        report("drv_mirror_ratio", waveform.mean(time, idrv, start, stop) / iref)
    if plot.has("ibias"):
        report("iq_bias_ma", waveform.mean(time, np.real(plot.vector("ibias")), start, stop) * 1e3)
    return 0
