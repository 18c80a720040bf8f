import re

import numpy as np

from bitkeel import MeasureError


WRAPPED = re.compile(r"^[vi]\((.+)\)$")


class Plot:
    def __init__(self, title, name, flags, names, data):
        self.title = title
        self.name = name
        self.flags = flags
        self.names = names
        self.data = dict(data)
        # ngspice may write a node as v(name) or a current as i(name), so the bare name
        # is accepted too unless it is taken by another vector
        for name, values in data.items():
            match = WRAPPED.match(name)
            if match and match.group(1) not in self.data:
                self.data[match.group(1)] = values

    @property
    def complex(self):
        return "complex" in self.flags

    def has(self, name):
        return name.lower() in self.data

    def vector(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise MeasureError(f"missing vector '{name}' in plot '{self.name}'") from None

    def prefixed(self, prefix):
        prefix = prefix.lower()
        found = {}
        for name in self.names:
            match = WRAPPED.match(name)
            bare = match.group(1) if match else name
            if bare.startswith(prefix):
                found[bare] = self.data[name]
        return found


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    if not blob.strip():
        raise MeasureError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _read_plot(path, blob, position)
        plots.append(plot)
    return plots


def _read_plot(path, blob, position):
    # header
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data section")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{path}: garbled header line '{line[:60]}'")
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _header_int(path, fields, "no. variables")
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"{path}: variable list is cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3 or not words[0].isdigit():
                    raise MeasureError(f"{path}: garbled variable line '{' '.join(words)[:60]}'")
                names.append(words[1].lower())
            continue
        fields[key] = value.strip()

    if not names:
        raise MeasureError(f"{path}: header lists no variables")
    for required in ("plotname", "flags", "no. points"):
        if required not in fields:
            raise MeasureError(f"{path}: header has no '{required}' line")
    count = len(names)
    points = _header_int(path, fields, "no. points")
    flags = fields["flags"].lower()
    is_complex = "complex" in flags

    # data
    if key == "binary":
        width = 2 if is_complex else 1
        size = points * count * width * 8
        if len(blob) - position < size:
            have = (len(blob) - position) // (count * width * 8)
            raise MeasureError(
                f"{path}: truncated, header promises {points} points, data holds {have}")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count, width)
        if is_complex:
            table = values[..., 0] + 1j * values[..., 1]
        else:
            table = values[..., 0].copy()
    else:
        table, position = _read_ascii(path, blob, position, points, count, is_complex)

    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data contain non-finite values")
    data = {name: table[:, index] for index, name in enumerate(names)}
    if len(data) != count:
        raise MeasureError(f"{path}: duplicate variable names")
    plot = Plot(fields.get("title", ""), fields["plotname"], flags, names, data)
    return plot, position


def _header_int(path, fields, key):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no valid '{key}' line") from None
    if value < 0:
        raise MeasureError(f"{path}: negative '{key}'")
    return value


def _read_ascii(path, blob, position, points, count, is_complex):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = blob[position:].split(b"\n")
    used = 0
    index = 0

    def next_words():
        nonlocal index, used
        while index < len(lines):
            line = lines[index]
            index += 1
            used += len(line) + 1
            if line.strip():
                return line.decode("latin-1").split()
        return None

    def number(text):
        try:
            if is_complex:
                real, _, imaginary = text.partition(",")
                return complex(float(real), float(imaginary or 0.0))
            return float(text)
        except ValueError:
            raise MeasureError(f"{path}: garbled value '{text[:40]}'") from None

    for point in range(points):
        words = next_words()
        if words is None:
            raise MeasureError(
                f"{path}: truncated, header promises {points} points, data holds {point}")
        if len(words) < 2 or not words[0].isdigit():
            raise MeasureError(f"{path}: garbled data line at point {point}")
        row = [number(words[1])]
        row += [number(word) for word in words[2:]]
        while len(row) < count:
            words = next_words()
            if words is None:
                raise MeasureError(
                    f"{path}: truncated, header promises {points} points, data holds {point}")
            row += [number(word) for word in words]
        if len(row) != count:
            raise MeasureError(f"{path}: garbled data at point {point}")
        table[point] = row
    return table, min(position + used, len(blob))


def find_plot(plots, names, path=""):
    for plot in plots:
        if all(plot.has(name) for name in names):
            return plot
    missing = [name for name in names if not any(plot.has(name) for plot in plots)]
    label = f"{path}: " if path else ""
    if missing:
        raise MeasureError(f"{label}missing vector(s) {', '.join(missing)}")
    raise MeasureError(f"{label}no single plot holds all of {', '.join(names)}")


def check_stop(time, tstop, path=""):
    label = f"{path}: " if path else ""
    if len(time) < 2:
        raise MeasureError(f"{label}transient holds fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{label}time is not monotonic")
    if tstop is not None and tstop - time[-1] > 1e-6 * tstop:
        raise MeasureError(
            f"{label}record ends at {time[-1] * 1e9:.6g} ns, short of the stop time "
            f"{tstop * 1e9:.6g} ns")


def load_transient(path, names, tstop=None):
    plot = find_plot(read_raw(path), ["time", *names], path)
    time = np.real(plot.vector("time"))
    check_stop(time, tstop, path)
    return plot, time
