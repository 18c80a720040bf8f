import sys

import numpy as np

from bitkeel import MeasureError
from bitkeel.idle import STARTED_UA
from bitkeel.raw import find_plot, read_raw

VECTORS = ["ipa", "idrv", "ibias", "iref", "prail"]


def run(args, report):
    plot = find_plot(read_raw(args.raw), VECTORS, args.raw)
    values = {}
    for name in VECTORS:
        vector = np.real(plot.vector(name))
        if len(vector) != 1:
            raise MeasureError(f"{args.raw}: {name} holds {len(vector)} points, "
                               "an operating point holds one")
        values[name] = float(vector[0])

    iref_ua = abs(values["iref"]) * 1e6
    report("iref_ua", iref_ua)
    if iref_ua < STARTED_UA:
        print(f"bitkeel.measure: bias_point: reference did not start ({iref_ua:.3g} uA), "
              "no current or power figures", file=sys.stderr)
        return 0

    report("iq_pa_ma", values["ipa"] * 1e3)
    report("iq_drv_ma", values["idrv"] * 1e3)
    report("iq_bias_ma", values["ibias"] * 1e3)
    report("pq_mw", values["prail"] * 1e3)
    report("pa_mirror_ratio", values["ipa"] / values["iref"])
    report("drv_mirror_ratio", values["idrv"] / values["iref"])
    return 0
