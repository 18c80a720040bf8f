import glob
import os
import re
import subprocess
import sys

import numpy as np

from bitkeel import MeasureError, compression, fit, imd3
from bitkeel.raw import find_plot, load_transient, read_raw

SWEEP_DECK = "bench/compression.sp"
CW_DECK = "bench/model_sweep.sp"
TWOTONE_DECK = "bench/model_twotone.sp"
MODEL_OSDI = "build/model/bitkeel_pa.osdi"
COARSE_TSTOP = 300e-9
FINE_TSTOP = 600e-9
TWOTONE_TSTOP = 1.3e-6
HALF_SPACING_HZ = 2.5e6
REFERENCE_DBM = -25.0
LEVEL_TOLERANCE_DB = 0.01
LEVEL_RUNS = 16
SECANT_RUNS = 6
TRANSISTOR_LIMIT_S = 1800
MODEL_LIMIT_S = 120

# lines of an ngspice log that void a run even when it exits with 0
FAILED = re.compile(r"timestep too small|aborted|error", re.IGNORECASE)


class Unreachable(MeasureError):
    """A two-tone level above what the model's held output can deliver."""


class Bench:
    def __init__(self, root, folder, header, netlist):
        self.root = root
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.figures = []

    def path(self, name):
        return os.path.join(self.folder, name)

    def report(self, name, value):
        self.figures.append((name, float(value)))

    def write_spiceinit(self):
        kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        libraries = sorted(glob.glob(os.path.join(kit, "*.osdi")))
        if not libraries:
            raise MeasureError(f"no compiled device models in {kit}")
        model = os.path.join(self.root, MODEL_OSDI)
        if not os.path.isfile(model):
            raise MeasureError(f"{model} is missing; make osdi compiles model/bitkeel_pa.va")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
                 f"setcs sourcepath = ( $sourcepath '{self.root}' )"]
        lines += [f"osdi '{library}'" for library in libraries + [model]]
        with open(self.path(".spiceinit"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def deck(self, source, name, header_lines):
        with open(os.path.join(self.root, source)) as handle:
            title, *body = handle.read().splitlines()
        with open(self.path(name), "w") as handle:
            handle.write("\n".join([title] + header_lines + body) + "\n")
        return name

    def ngspice(self, deck, limit, records=()):
        """Run a deck, after removing the records it writes, so none can be left from before."""
        log = os.path.splitext(deck)[0] + ".log"
        for name in records + (log,):
            if os.path.exists(self.path(name)):
                os.remove(self.path(name))
        try:
            result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=self.folder,
                                    stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=limit)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{deck}: ngspice did not finish within {limit} s") from None
        try:
            with open(self.path(log)) as handle:
                text = handle.read()
        except FileNotFoundError:
            raise MeasureError(f"{deck}: ngspice wrote no log") from None
        text += result.stdout + result.stderr
        failed = [line for line in text.splitlines() if FAILED.search(line)]
        if result.returncode != 0 or failed:
            detail = failed[0].strip() if failed else f"exit status {result.returncode}"
            raise MeasureError(f"{deck}: ngspice run failed ({detail}), see {log}")
        return text

    def transistors(self):
        """The compression sweep of the amplifier, coarse and fine passes."""
        includes = [f".include {self.header}", f".include {self.netlist}"]
        self.ngspice(self.deck(SWEEP_DECK, "sweep.sp", includes), TRANSISTOR_LIMIT_S,
                     ("coarse.raw", "compression.raw"))
        plot, time = load_transient(self.path("compression.raw"), compression.REQUIRED,
                                    FINE_TSTOP)
        fine = compression.measure_levels(plot, time, label="compression.raw: ")
        plot, time = load_transient(self.path("coarse.raw"), compression.REQUIRED,
                                    COARSE_TSTOP)
        coarse = compression.measure_levels(plot, time, label="coarse.raw: ")
        if len(fine) < 3 or len(coarse) < 2:
            raise MeasureError(f"{len(fine)} fine and {len(coarse)} coarse levels")
        compression.write_table(self.path("levels.csv"), [("coarse", coarse), ("fine", fine)])
        return coarse, fine

    def sweep(self, card):
        """The model's CW amplitude sweep as (pavs_dbm, complex gain)."""
        # beyond the top the held output loses 1 dB of gain per dB, so 20 dB above it the gain
        # is below the reference even after strong expansion
        stop = float(fit.dbm_amplitude(card.top_dbm + 20.0))
        start = float(fit.dbm_amplitude(REFERENCE_DBM - 1.0))
        lines = [".include fit.inc", f".param amplitude_start={start:.6g}",
                 f".param amplitude_stop={stop:.6g}"]
        self.ngspice(self.deck(CW_DECK, "model_sweep.sp", lines), MODEL_LIMIT_S,
                     ("model_sweep.raw",))
        plot = find_plot(read_raw(self.path("model_sweep.raw")), ["out_i", "out_q"],
                         "model_sweep.raw")
        amplitude = np.real(plot.vector("in_i"))
        output = np.real(plot.vector("out_i")) + 1j * np.real(plot.vector("out_q"))
        if len(amplitude) < 100 or amplitude[-1] < 0.999 * stop:
            raise MeasureError("model_sweep.raw ends short of its stop amplitude")
        return fit.envelope_dbm(amplitude), output / amplitude

    def twotone(self, name, tone_amplitude):
        lines = [".include fit.inc", f".param tone={tone_amplitude:.9g}"]
        self.ngspice(self.deck(TWOTONE_DECK, name + ".sp", lines), MODEL_LIMIT_S,
                     ("twotone_run.raw",))
        raw = self.path(name + ".raw")
        if not os.path.isfile(self.path("twotone_run.raw")):
            raise MeasureError(f"{name}.sp wrote no twotone_run.raw")
        os.replace(self.path("twotone_run.raw"), raw)
        plot, time = load_transient(raw, ["out_i", "out_q"], TWOTONE_TSTOP)
        envelope = np.real(plot.vector("out_i")) + 1j * np.real(plot.vector("out_q"))
        lines = imd3.spectrum_lines(time, envelope, 2 * HALF_SPACING_HZ, settle=400e-9)
        tones = abs(lines["lower_tone"]) ** 2 + abs(lines["upper_tone"]) ** 2
        return raw, float(fit.envelope_dbm(np.sqrt(tones)))

    def level(self, name, target_dbm, guess_amplitude):
        """Tone amplitude whose two tones give target_dbm of total output.

        Secant steps on the log of the amplitude until runs lie on both sides of the target, then
        false position kept a tenth of the bracket inside its ends, so the bracket shrinks on every
        run even where the output flattens toward the held output's ceiling.
        """
        runs = []

        def attempt(x):
            raw, total = self.twotone(name, float(np.exp(x)))
            runs.append((x, total))
            return raw, float(np.exp(x)), total

        result = attempt(np.log(guess_amplitude))
        while abs(result[2] - target_dbm) > LEVEL_TOLERANCE_DB:
            if len(runs) >= LEVEL_RUNS:
                raise MeasureError(f"{name}: total output {result[2]:.4g} dBm after "
                                   f"{len(runs)} runs, {target_dbm:.4g} dBm wanted")
            below = [run for run in runs if run[1] < target_dbm]
            above = [run for run in runs if run[1] > target_dbm]
            low = max(below) if below else None
            high = min((run for run in above if low is None or run[0] > low[0]), default=None)
            if low and high:
                (x0, y0), (x1, y1) = low, high
                margin = 0.1 * (x1 - x0)
                x = min(max(x0 + (target_dbm - y0) * (x1 - x0) / (y1 - y0), x0 + margin),
                        x1 - margin)
            elif not above and len(runs) >= SECANT_RUNS:
                # tones 20 dB above the largest tried hold the output near its flat top nearly all
                # the time, which gives the most total output the model can deliver
                result = attempt(max(x for x, _ in runs) + np.log(10))
                if result[2] < target_dbm - LEVEL_TOLERANCE_DB:
                    raise Unreachable(f"{name}: the two tones reach at most {result[2]:.4g} dBm "
                                      f"of total output, {target_dbm:.4g} dBm wanted")
                continue
            elif len(runs) < 2:
                x = runs[-1][0] + (target_dbm - result[2]) / (20 / np.log(10))
            else:
                (x0, y0), (x1, y1) = runs[-2:]
                slope = (y1 - y0) / (x1 - x0) if x1 != x0 else 20 / np.log(10)
                x = runs[-1][0] + (target_dbm - result[2]) / max(slope, 0.5)
            result = attempt(x)
        return result

    def measure_imd3(self, raw, figure):
        result = subprocess.run(
            [sys.executable, "-m", "bitkeel.measure", "imd3", raw, "--tstop",
             f"{TWOTONE_TSTOP:g}", "--figure", figure],
            cwd=self.root, capture_output=True, text=True, timeout=MODEL_LIMIT_S)
        sys.stderr.write(result.stderr)
        match = re.fullmatch(rf"{figure} = (\S+)\s*", result.stdout)
        if result.returncode != 0 or not match:
            raise MeasureError(f"imd3 of {raw} failed (exit status {result.returncode})")
        self.report(figure, float(match.group(1)))


def model_p1db(pin, gain):
    """Output P1dB of the model's sweep against its gain at the reference level."""
    gain_db = 20 * np.log10(np.abs(gain))
    reference = float(np.interp(REFERENCE_DBM, pin, gain_db))
    rows = [{"pavs_dbm": p, "gain_db": g} for p, g in zip(pin, gain_db) if p >= REFERENCE_DBM]
    found = fit.p1db_input(rows, {"gain_db": reference})
    if found is None:
        raise MeasureError("the model's sweep does not reach 1 dB of compression")
    return found + reference - 1.0, reference


def write_sweep(path, pin, gain):
    with open(path, "w") as handle:
        handle.write("pavs_dbm,pout_dbm,gain_db,phase_deg\n")
        for p, g in zip(pin, gain):
            gain_db = 20 * np.log10(abs(g))
            handle.write(f"{p:.6g},{p + gain_db:.6g},{gain_db:.6g},"
                         f"{np.degrees(np.angle(g)):.6g}\n")


def run(bench):
    bench.write_spiceinit()

    # transistors
    coarse, fine = bench.transistors()
    reference, steps = fine[0], fine[1:]
    found = compression.p1db(steps, reference)
    if found is None:
        raise MeasureError("the fine steps do not bracket the transistors' P1dB")
    transistor_p1db = found[1] + reference["gain_db"] - 1.0
    bench.report("transistor_p1db_dbm", transistor_p1db)

    # fit on the reference and coarse levels only
    top = fit.fit_top(coarse)
    card = fit.fit_levels([reference] + coarse, top)
    with open(bench.path("fit.inc"), "w") as handle:
        handle.write(card.card())
    bench.report("fit_degree", card.degree)
    bench.report("fit_top_dbm", card.top_dbm)
    bench.report("fit_deviation_db", card.deviation_db)
    bench.report("fit_deviation_deg", card.deviation_deg)

    # model P1dB
    pin, gain = bench.sweep(card)
    write_sweep(bench.path("model_sweep.csv"), pin, gain)
    p1db, gain_ss = model_p1db(pin, gain)
    bench.report("model_gain_ss_db", gain_ss)
    bench.report("model_p1db_dbm", p1db)
    bench.report("p1db_error_db", p1db - transistor_p1db)

    # two tones, total output 3 dB below P1dB
    twotone(bench, "twotone", p1db - 3.0, gain_ss, "")
    bench.measure_imd3(bench.path("twotone.raw"), "imd3_dbc")

    # and at P1dB, which a stage with strong gain expansion may not reach with two tones,
    # because its P1dB then lies close to the saturated output that the envelope peaks meet
    try:
        twotone(bench, "twotone_p1db", p1db, gain_ss, "_p1db")
    except Unreachable as error:
        print(f"bitkeel.model: imd3_p1db_dbc not measured: {error}", file=sys.stderr)
        return
    bench.measure_imd3(bench.path("twotone_p1db.raw"), "imd3_p1db_dbc")


def twotone(bench, name, target, gain_ss, suffix):
    guess = float(fit.dbm_amplitude(target - 3.0 - gain_ss))
    raw, amplitude, total = bench.level(name, target, guess)
    bench.report(f"tone_pavs{suffix}_dbm", fit.envelope_dbm(amplitude))
    bench.report(f"twotone_pout{suffix}_dbm", total)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"bitkeel.model: {missing.args[0]} is not set; the model bench runs under "
              "signoff sim or signoff run", file=sys.stderr)
        return 2
    bench = Bench(os.getcwd(), folder, header, netlist)
    try:
        run(bench)
    except MeasureError as error:
        print(f"bitkeel.model: error: {error}", file=sys.stderr)
        return 1
    for name, value in bench.figures:
        if not np.isfinite(value):
            print(f"bitkeel.model: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in bench.figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
