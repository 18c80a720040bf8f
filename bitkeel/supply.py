import numpy as np

from bitkeel import MeasureError
from bitkeel.raw import find_plot, read_raw


def run(args, report):
    operating = find_plot(read_raw(args.op), ["ipa", "iref"], args.op)
    iq = abs(operating.vector("ipa")[0])
    iref = abs(operating.vector("iref")[0])
    report("iq_pa_ma", iq * 1e3)
    report("iref_ua", iref * 1e6)
    if iq == 0:
        raise MeasureError(f"{args.op}: power-stage current is zero, no sensitivity")

    sweep = find_plot(read_raw(args.ac), ["frequency", "ipa", "vgate"], args.ac)
    frequency = np.real(sweep.vector("frequency"))
    ipa = np.abs(sweep.vector("ipa"))
    vgate = np.abs(sweep.vector("vgate"))
    if len(frequency) == 0:
        raise MeasureError(f"{args.ac}: AC sweep holds no points")

    # the rails are driven by ac 1 V, so |ipa| is already per volt of rail
    sensitivity = ipa / iq * args.vdd
    worst = int(np.argmax(sensitivity))
    report("iq_sensitivity", sensitivity[worst])
    report("iq_sensitivity_hz", frequency[worst])
    report("pa_gate_ripple_10mhz", vgate[int(np.argmax(frequency))])
    return 0
