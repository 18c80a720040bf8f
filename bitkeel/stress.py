import sys

import numpy as np

from bitkeel import MeasureError
from bitkeel import waveform
from bitkeel.compression import LOAD_OHM, dbm_to_watt
from bitkeel.raw import load_transient


def measure_copy(plot, time, copy, label):
    vout = np.real(plot.vector(f"vout_{copy}"))
    stress = [np.real(v) for v in plot.prefixed(f"vdg_{copy}_").values()]
    if not stress:
        raise MeasureError(f"{label}missing vectors vdg_{copy}_*")
    rows = []
    for window in waveform.windows(time, np.real(plot.vector(f"pavs_{copy}")), label=label):
        start, stop = window["start"], window["stop"]
        amplitude = waveform.phasor(time, vout, start, stop, waveform.CARRIER_HZ)
        pout_w = abs(amplitude) ** 2 / (2 * LOAD_OHM)
        rows.append({
            "pavs_dbm": window["pavs_dbm"],
            "gain_db": float(10 * np.log10(pout_w / dbm_to_watt(window["pavs_dbm"]))),
            "vdg_peak_v": max(waveform.extreme(time, np.abs(v), start, stop, np.max)
                              for v in stress),
        })
    return rows


def run(args, report):
    names = ["vout_a", "vout_b", "pavs_a", "pavs_b"]
    plot, time = load_transient(args.raw, names, args.tstop)
    status = 0
    peaks = {}
    for copy in ("a", "b"):
        rows = measure_copy(plot, time, copy, f"{args.raw}: copy {copy}: ")
        steps = rows[1:]
        pin = np.array([row["pavs_dbm"] for row in steps])
        compression = rows[0]["gain_db"] - np.array([row["gain_db"] for row in steps])
        bracket = waveform.crossing(pin, compression)
        if bracket is None:
            print(f"bitkeel.measure: stress: the steps of copy {copy} do not bracket "
                  "the 1 dB compression point", file=sys.stderr)
            status = 1
            continue
        report(f"p1db_{copy}_dbm", waveform.at(pin, bracket))
        peaks[copy] = waveform.at([row["vdg_peak_v"] for row in steps], bracket)
    for copy in ("a", "b"):
        if copy in peaks:
            report(f"vdg_peak_{copy}_v", peaks[copy])
    if len(peaks) == 2:
        report("vdg_ratio", peaks["a"] / peaks["b"])
    return status
