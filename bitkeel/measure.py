import argparse
import math
import sys

import numpy as np

from bitkeel import MeasureError
from bitkeel.units import parse_si


class Report:
    """Figures held back until every input of the subcommand has been read."""

    def __init__(self):
        self.figures = {}
        self.rejected = []

    def __call__(self, name, value):
        value = float(np.real(value))
        if not math.isfinite(value):
            self.rejected.append(name)
            print(f"bitkeel.measure: {name} is not finite, not printed", file=sys.stderr)
            return
        self.figures[name] = value

    def write(self, stream=sys.stdout):
        for name, value in self.figures.items():
            text = np.format_float_positional(value, precision=6, unique=False,
                                              fractional=False, trim="-")
            print(f"{name} = {text}", file=stream)


def named_file(text):
    name, separator, path = text.partition("=")
    if not separator or not name.isidentifier() or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=FILE, got {text!r}")
    return name, path


def parser():
    top = argparse.ArgumentParser(prog="python -m bitkeel.measure",
                                  description="Figures of the bitkeel testbenches.")
    commands = top.add_subparsers(dest="command", required=True)

    sparams = commands.add_parser("sparams", help="gain, match and stability from .s2p files")
    sparams.add_argument("point", help="Touchstone file holding the 1.95 GHz point")
    sparams.add_argument("sweep", help="Touchstone file of the 0.1 to 10 GHz sweep")
    sparams.add_argument("--per-decade", type=int, default=50,
                         help="points a decade that the sweep must hold (default 50)")
    sparams.add_argument("--ground", action="append", type=named_file, metavar="NAME=FILE",
                         help="the sweep again over a ground-return coil; mu_min_NAME is printed")
    sparams.add_argument("--bodies", help="AC record of every node at 1.95 GHz, for the largest "
                                          "body over drain voltage of the rf fingers")
    sparams.add_argument("--netlist", help="the extracted core that was simulated, with --bodies")
    sparams.add_argument("--schematic", default="netlist/core.spice",
                         help="schematic of the core (default netlist/core.spice)")
    sparams.add_argument("--prefix", default="xdut.xcore.",
                         help="path of the core's nodes in the record (default xdut.xcore.)")

    compression = commands.add_parser("compression", help="P1dB, PAE, stress and settling")
    compression.add_argument("fine", help="raw file of the fine pass")
    compression.add_argument("--coarse", required=True, help="raw file of the coarse pass")
    compression.add_argument("--tstop", required=True, type=parse_si,
                             help="stop time of the fine pass (e.g. 600n)")
    compression.add_argument("--coarse-tstop", type=parse_si,
                             help="stop time of the coarse pass, checked when given")
    compression.add_argument("--table", help="CSV file for the per-level table")

    steps = commands.add_parser("steps", help="P1dB, PAE and stress of a reference level and its "
                                              "steps, with no coarse pass")
    steps.add_argument("raw", help="raw file of the staircase")
    steps.add_argument("--tstop", required=True, type=parse_si,
                       help="stop time of the staircase (e.g. 144n)")
    steps.add_argument("--table", help="CSV file for the per-level table")

    imd3 = commands.add_parser("imd3", help="two-tone IMD3 of a complex envelope")
    imd3.add_argument("raw")
    imd3.add_argument("--i", help="in-phase vector (default out_i)")
    imd3.add_argument("--q", help="quadrature vector (default out_q)")
    imd3.add_argument("--carrier", type=parse_si,
                      help="carrier frequency of a passband record, demodulated before measuring")
    imd3.add_argument("--vector", help="passband vector, with --carrier (e.g. vout)")
    imd3.add_argument("--spacing", type=parse_si, default=5e6, help="tone spacing in Hz")
    imd3.add_argument("--tstop", type=parse_si, help="requested stop time")
    imd3.add_argument("--figure", default="imd3_dbc", help="figure name (default imd3_dbc)")
    imd3.add_argument("--settle", type=parse_si, default=400e-9,
                      help="start of the record left out while the envelope settles "
                           "(default 400n, one envelope period at 5 MHz spacing)")

    supply = commands.add_parser("supply", help="quiescent current and its rail sensitivity")
    supply.add_argument("op", help="raw file of the operating point")
    supply.add_argument("ac", help="raw file of the AC sweep with the rails at ac 1 V")
    supply.add_argument("--vdd", required=True, type=parse_si)

    idle = commands.add_parser("idle", help="start-up, reference and quiescent power")
    idle.add_argument("raw")
    idle.add_argument("--tstop", required=True, type=parse_si)
    idle.add_argument("--vdd", required=True, type=parse_si)

    bias_point = commands.add_parser("bias_point",
                                     help="stage currents, reference and quiescent power at the "
                                          "operating point")
    bias_point.add_argument("raw", help="raw file of the operating point")

    stress = commands.add_parser("stress", help="common-gate drain-gate stress at P1dB")
    stress.add_argument("raw")
    stress.add_argument("--tstop", required=True, type=parse_si)

    wiring = commands.add_parser("wiring", help="wiring resistance of the stages and the arms")
    wiring.add_argument("netlist", help="flat rc extraction of the core")
    wiring.add_argument("--schematic", default="netlist/core.spice",
                        help="schematic of the core (default netlist/core.spice)")
    wiring.add_argument("--pdk-root", help="kit root holding ihp-sg13g2 (default $PDK_ROOT)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "sparams":
        from bitkeel import rf as module
    elif args.command in ("compression", "steps"):
        from bitkeel import compression as module
    elif args.command == "imd3":
        from bitkeel import imd3 as module
    elif args.command == "supply":
        from bitkeel import supply as module
    elif args.command == "idle":
        from bitkeel import idle as module
    elif args.command == "bias_point":
        from bitkeel import bias_point as module
    elif args.command == "wiring":
        from bitkeel import wiring as module
    else:
        from bitkeel import stress as module

    report = Report()
    try:
        if args.command == "steps":
            status = module.run_steps(args, report)
        else:
            status = module.run(args, report)
    except MeasureError as error:
        print(f"bitkeel.measure: {args.command}: error: {error}", file=sys.stderr)
        return 2
    report.write()
    if report.rejected:
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
