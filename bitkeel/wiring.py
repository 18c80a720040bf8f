import argparse
import os
import re
import sys
import warnings

import numpy as np
from scipy.sparse import coo_matrix, csr_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import MatrixRankWarning, splu, spsolve

from bitkeel import MeasureError
from bitkeel.units import PATTERN, SCALE, parse_si

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
STAGES = {"pa": "xpa", "drv": "xdrv"}
REFERENCE = "xref"
# the common-source replica of each stage, whose source sets the stage's current beside its own
REPLICAS = {"pa": "xmirror.xm2", "drv": "xmirror.xm1"}
MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")


def number(text, where):
    match = PATTERN.match(text)
    if not match:
        raise MeasureError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def logical_lines(path):
    """Lines with continuations joined, each with its first line number."""
    raw = open_card(path).splitlines()
    lines = []
    for index, line in enumerate(raw, 1):
        text = line.split("$", 1)[0].strip() if not line.lstrip().startswith("*") else ""
        if text.startswith("+") and lines:
            lines[-1][1] += " " + text[1:]
        elif text:
            lines.append([index, text])
    return [(index, text) for index, text in lines]


def split_instance(words, where):
    """Nets, model and parameters of an X line."""
    model = len(words) - 1
    while model > 0 and "=" in words[model]:
        model -= 1
    if model < 2:
        raise MeasureError(f"{where}: instance line without nets and a model")
    params = {}
    for word in words[model + 1:]:
        key, _, text = word.partition("=")
        params[key.lower()] = text
    return words[1:model], words[model].lower(), params


class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets, self.params = name, model, tuple(nets), params

    def size(self, key, where):
        return number(self.params[key], where) if key in self.params else None

    def fingers(self):
        ng = number(self.params.get("ng", "1"), self.name)
        m = number(self.params.get("m", "1"), self.name)
        return ng * m


class Schematic:
    """The core's schematic, flattened to kit devices named by their path (xpa.xcs)."""

    def __init__(self, path, top):
        self.subcircuits = {}
        self.read(path)
        if top not in self.subcircuits:
            raise MeasureError(f"{path}: no subcircuit {top}")
        self.ports = self.subcircuits[top][0]
        self.blocks = {name.lower() for name, _, _, _ in self.subcircuits[top][1]}
        self.devices = {}
        self.flatten(top, "", {})

    def read(self, path):
        current = None
        for index, text in logical_lines(path):
            where = f"{path}:{index}"
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".include":
                self.read(os.path.join(os.path.dirname(path), words[1].strip("'\"")))
            elif keyword == ".subckt":
                current = words[1].lower()
                self.subcircuits[current] = ([word.lower() for word in words[2:]
                                              if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif keyword[0] == "x" and current is not None:
                nets, model, params = split_instance(words, where)
                self.subcircuits[current][1].append(
                    (words[0].lower(), [net.lower() for net in nets], model, params))
            else:
                raise MeasureError(f"{where}: cannot read '{text}'")

    def flatten(self, name, prefix, outer):
        ports, instances = self.subcircuits[name]
        for instance, nets, model, params in instances:
            inner = [outer.get(net, prefix + net) for net in nets]
            if model in self.subcircuits:
                self.flatten(model, f"{prefix}{instance}.",
                             dict(zip(self.subcircuits[model][0], inner)))
            else:
                path = prefix + instance
                self.devices[path] = Device(path, model, inner, params)

    def device(self, path):
        if path not in self.devices:
            raise MeasureError(f"the schematic has no device {path}")
        return self.devices[path]


class Extraction:
    """Resistors and device terminals of a flat rc extraction."""

    def __init__(self, path, rc=True):
        self.path = path
        self.name = None
        self.ports = []
        self.resistors = []
        self.devices = []
        for index, text in logical_lines(path):
            where = f"{path}:{index}"
            words = text.split()
            kind = words[0][0].lower()
            if words[0].lower() == ".subckt":
                if self.name is not None:
                    raise MeasureError(f"{where}: a second subcircuit in a flat extraction")
                self.name = words[1].lower()
                self.ports = words[2:]
            elif words[0].lower() in (".ends", ".end"):
                continue
            elif kind == "r":
                if len(words) != 4:
                    raise MeasureError(f"{where}: cannot read the resistor '{text}'")
                ohm = number(words[3], where)
                if not ohm > 0:
                    raise MeasureError(f"{where}: resistor of {words[3]} ohm")
                # Magic ties floating pieces to ground through 1e15 ohm; they carry no path
                if "0" not in words[1:3]:
                    self.resistors.append((words[1], words[2], ohm))
            elif kind == "c":
                if len(words) != 4:
                    raise MeasureError(f"{where}: cannot read the capacitor '{text}'")
                number(words[3], where)
            elif kind == "x":
                nets, model, params = split_instance(words, where)
                self.devices.append(Device(words[0], model, nets, params))
                self.devices[-1].line = index
            else:
                raise MeasureError(f"{where}: cannot read '{text}'")
        if self.name is None:
            raise MeasureError(f"{path}: no .subckt line")
        if rc and not self.resistors:
            raise MeasureError(f"{path}: holds no wiring resistors, so it is no rc extraction")
        self.nodes = {node for a, b, _ in self.resistors for node in (a, b)}
        for device in self.devices:
            self.nodes.update(device.nets)


def base_net(node, blocks):
    """The schematic net of an extracted piece: xpa_mid__a_36610_n1210t48 is xpa.mid."""
    net = node.split("__", 1)[0].lower()
    head, underscore, tail = net.partition("_")
    return f"{head}.{tail}" if underscore and head in blocks else net


def close(a, b):
    return a is not None and b is not None and abs(a - b) <= 1e-3 * max(abs(a), abs(b))


class Wiring:
    def __init__(self, extraction, schematic):
        self.extraction = extraction
        self.schematic = schematic
        blocks = schematic.blocks
        self.base = {node: base_net(node, blocks) for node in extraction.nodes}
        self.matches = {}
        for device in extraction.devices:
            self.matches[device.name] = [path for path, drawn in schematic.devices.items()
                                         if self.same(device, drawn)]

    def same(self, device, drawn):
        if device.model != drawn.model or len(device.nets) != len(drawn.nets):
            return False
        nets = [self.base[node] for node in device.nets]
        if device.model in MOS:
            d, g, s, b = nets
            where = f"{self.extraction.path}: {device.name}"
            return (g == drawn.nets[1] and b == drawn.nets[3]
                    and sorted((d, s)) == sorted((drawn.nets[0], drawn.nets[2]))
                    and close(device.size("l", where), drawn.size("l", drawn.name))
                    and close(device.size("w", where) / number(device.params.get("ng", "1"), where),
                              drawn.size("w", drawn.name) / number(drawn.params.get("ng", "1"),
                                                                   drawn.name)))
        return sorted(nets) == sorted(drawn.nets)

    def parts(self, paths):
        """Extracted devices of the schematic devices in paths."""
        paths = set(paths)
        found = []
        for device in self.extraction.devices:
            matched = set(self.matches[device.name])
            if matched & paths:
                if not matched <= paths:
                    raise MeasureError(f"{self.extraction.path}: {device.name} could be "
                                       f"{' or '.join(sorted(matched))}")
                found.append(device)
        if not found:
            raise MeasureError(f"{self.extraction.path}: no device of {', '.join(sorted(paths))}")
        drawn = [self.schematic.device(path) for path in paths]
        if all(device.model in MOS for device in drawn):
            fingers = sum(device.fingers() for device in found)
            expected = sum(device.fingers() for device in drawn)
            if fingers != expected:
                raise MeasureError(f"{self.extraction.path}: {fingers:g} fingers of "
                                   f"{', '.join(sorted(paths))}, the schematic has {expected:g}")
        return found

    def terminals(self, path, role):
        """Nodes of the drain, gate, source or bulk terminals of one schematic MOS device."""
        drawn = self.schematic.device(path)
        position = {"d": 0, "g": 1, "s": 2, "b": 3}[role]
        net = drawn.nets[position]
        nodes = set()
        for device in self.parts([path]):
            if role in ("g", "b"):
                nodes.add(device.nets[position])
                continue
            sides = [node for node in (device.nets[0], device.nets[2]) if self.base[node] == net]
            if len(sides) != 1:
                raise MeasureError(f"{self.extraction.path}: {device.name} has "
                                   f"{len(sides)} terminals on {net}")
            nodes.add(sides[0])
        return nodes

    def ends(self, path, net):
        """Nodes of one schematic resistor's terminals on a net."""
        nodes = set()
        for device in self.parts([path]):
            sides = [node for node in device.nets[:2] if self.base[node] == net]
            if len(sides) != 1:
                raise MeasureError(f"{self.extraction.path}: {device.name} has "
                                   f"{len(sides)} terminals on {net}")
            nodes.add(sides[0])
        return nodes

    def port(self, net):
        if net not in [port.lower() for port in self.extraction.ports]:
            raise MeasureError(f"{self.extraction.path}: {net} is not a port of "
                               f"{self.extraction.name}")
        nodes = {node for node in self.extraction.nodes if node.lower() == net}
        if not nodes:
            raise MeasureError(f"{self.extraction.path}: no node of the port {net}")
        return nodes

    def resistance(self, name, first, second, shorts=()):
        return resistance(name, self.extraction.resistors, self.extraction.nodes,
                          first, second, shorts)


def resistance(name, resistors, nodes, first, second, shorts=()):
    """Effective resistance between two groups of nodes, each group and each short joined."""
    index = {node: i for i, node in enumerate(sorted(nodes))}
    for node in [*first, *second, *(node for short in shorts for node in short)]:
        if node not in index:
            raise MeasureError(f"{name}: no node {node}")
    parent = list(range(len(index)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def join(nodes):
        nodes = [index[node] for node in nodes]
        for node in nodes[1:]:
            parent[root(node)] = root(nodes[0])

    for group in (first, second):
        if not group:
            raise MeasureError(f"{name}: an empty terminal group")
    for short in shorts:
        join(short)
    join(first)
    join(second)
    a, b = root(index[next(iter(first))]), root(index[next(iter(second))])
    if a == b:
        raise MeasureError(f"{name}: both ends are one node, with no wiring between them")

    roots = np.array([root(i) for i in range(len(index))])
    labels, merged = np.unique(roots, return_inverse=True)
    rows, cols, conductance = [], [], []
    for node_a, node_b, ohm in resistors:
        i, j = merged[index[node_a]], merged[index[node_b]]
        if i != j:
            rows.append(i)
            cols.append(j)
            conductance.append(1.0 / ohm)
    size = len(labels)
    graph = coo_matrix((conductance, (rows, cols)), shape=(size, size)).tocsr()
    _, component = connected_components(graph, directed=False)
    start, end = merged[a], merged[b]
    if component[start] != component[end]:
        raise MeasureError(f"{name}: no resistive path between the two groups")

    # the Laplacian of the connected part, with the second group as ground
    keep = np.flatnonzero(component == component[start])
    local = -np.ones(size, dtype=int)
    local[keep] = np.arange(len(keep))
    rows, cols, conductance = np.array(rows), np.array(cols), np.array(conductance)
    inside = (local[rows] >= 0)
    i, j, g = local[rows[inside]], local[cols[inside]], conductance[inside]
    n = len(keep)
    laplacian = coo_matrix((np.concatenate([-g, -g, g, g]),
                            (np.concatenate([i, j, i, j]), np.concatenate([j, i, i, j]))),
                           shape=(n, n)).tocsr()
    ground = local[end]
    free = np.flatnonzero(np.arange(n) != ground)
    reduced = csr_matrix(laplacian[free][:, free])
    current = np.zeros(n - 1)
    position = int(np.searchsorted(free, local[start]))
    current[position] = 1.0
    with warnings.catch_warnings():
        warnings.simplefilter("error", MatrixRankWarning)
        try:
            voltage = spsolve(reduced.tocsc(), current)
        except (MatrixRankWarning, RuntimeError) as error:
            raise MeasureError(f"{name}: singular network ({error})") from None
    voltage = np.atleast_1d(voltage)
    residual = np.max(np.abs(reduced @ voltage - current))
    ohm = float(voltage[position])
    if not np.all(np.isfinite(voltage)) or residual > 1e-9 or not ohm > 0:
        raise MeasureError(f"{name}: singular network (residual {residual:.3g} A)")
    return ohm


def worst_node(name, resistors, nodes, targets, port):
    """Largest resistance from one node of targets, the others left open, to the port's nodes."""
    if not targets:
        raise MeasureError(f"{name}: no nodes to measure")
    for node in [*targets, *port]:
        if node not in nodes:
            raise MeasureError(f"{name}: no node {node}")
    index = {node: i for i, node in enumerate(sorted(nodes - set(port)))}
    ground = len(index)
    row = {**index, **{node: ground for node in port}}
    i = np.array([row[a] for a, _, _ in resistors])
    j = np.array([row[b] for _, b, _ in resistors])
    g = np.array([1.0 / ohm for _, _, ohm in resistors])
    keep = i != j
    i, j, g = i[keep], j[keep], g[keep]
    size = ground + 1
    graph = coo_matrix((g, (i, j)), shape=(size, size)).tocsr()
    _, component = connected_components(graph, directed=False)
    reached = [node for node in targets if component[row[node]] == component[ground]]
    if len(reached) != len(targets):
        lost = sorted(set(targets) - set(reached))[0]
        raise MeasureError(f"{name}: no resistive path from {lost} to the port")

    # the Laplacian of the port's part with the port as ground
    inside = np.flatnonzero(component == component[ground])
    inside = inside[inside != ground]
    local = -np.ones(size, dtype=int)
    local[inside] = np.arange(len(inside))
    n = len(inside)
    both = (local[i] >= 0) & (local[j] >= 0)
    a, b = local[i[both]], local[j[both]]
    diagonal = np.zeros(n)
    np.add.at(diagonal, local[i[local[i] >= 0]], g[local[i] >= 0])
    np.add.at(diagonal, local[j[local[j] >= 0]], g[local[j] >= 0])
    matrix = coo_matrix((np.concatenate([-g[both], -g[both], diagonal]),
                         (np.concatenate([a, b, np.arange(n)]),
                          np.concatenate([b, a, np.arange(n)]))), shape=(n, n)).tocsc()
    columns = sorted({int(local[row[node]]) for node in targets})
    with warnings.catch_warnings():
        warnings.simplefilter("error", MatrixRankWarning)
        try:
            factor = splu(matrix)
        except (MatrixRankWarning, RuntimeError) as error:
            raise MeasureError(f"{name}: singular network ({error})") from None
    unit = np.zeros((n, len(columns)))
    unit[columns, np.arange(len(columns))] = 1.0
    voltage = factor.solve(unit)
    ohm = voltage[columns, np.arange(len(columns))]
    if not np.all(np.isfinite(ohm)) or not np.all(ohm > 0):
        raise MeasureError(f"{name}: singular network")
    return float(ohm.max())


def body_ratios(raw_path, netlist_path, schematic_path, prefix, report, frequency_hz=1.95e9):
    """Largest body over drain voltage of each rf device's fingers at frequency_hz of an AC record.

    Nodes of the core are found in the record under prefix (xdut.xcore. in the benches). A
    finger whose body or drain sits on a port node cannot be named inside the core, so it stops
    the measurement rather than being left out.
    """
    from bitkeel.raw import find_plot, read_raw

    extraction = Extraction(netlist_path)
    schematic = Schematic(schematic_path, extraction.name)
    wiring = Wiring(extraction, schematic)
    plot = find_plot(read_raw(raw_path), ["frequency"], raw_path)
    if not plot.complex:
        raise MeasureError(f"{raw_path}: the plot holding frequency is not an AC record")
    frequency = np.real(plot.vector("frequency"))
    index = int(np.argmin(abs(frequency - frequency_hz)))
    if abs(frequency[index] - frequency_hz) > 1e6:
        raise MeasureError(f"{raw_path}: no point at {frequency_hz / 1e9:g} GHz")
    ports = {port.lower() for port in extraction.ports}

    def voltage(node, device):
        if node.lower() in ports:
            raise MeasureError(f"{netlist_path}: {device.name} has a terminal on the port node "
                               f"{node}, which the record names outside the core")
        return abs(plot.vector(prefix + node)[index])

    largest = 0.0
    for stage, block in STAGES.items():
        for kind in ("cs", "cg"):
            path = f"{block}.x{kind}"
            drain_net = schematic.device(path).nets[0]
            worst = 0.0
            for device in wiring.parts([path]):
                drains = [node for node in (device.nets[0], device.nets[2])
                          if wiring.base[node] == drain_net]
                if len(drains) != 1:
                    raise MeasureError(f"{netlist_path}: {device.name} has {len(drains)} "
                                       f"terminals on {drain_net}")
                drain = voltage(drains[0], device)
                if not drain > 0:
                    raise MeasureError(f"{raw_path}: no drain swing on {device.name}")
                worst = max(worst, voltage(device.nets[3], device) / drain)
            report(f"body_ratio_{stage}_{kind}", worst)
            largest = max(largest, worst)
    report("body_ratio_max", largest)


def arm(schematic, cg_net):
    """The feedback arm on one cg gate: its MIMs, their other plates and the damper."""
    mims = [path for path, device in schematic.devices.items()
            if device.model == "cap_cmim" and cg_net in device.nets]
    if not mims:
        raise MeasureError(f"the schematic has no MIM on {cg_net}")
    plates = {net for path in mims for net in schematic.devices[path].nets if net != cg_net}
    dampers = [path for path, device in schematic.devices.items()
               if device.model in RESISTORS and set(device.nets[:2]) & plates]
    if len(dampers) != 1:
        raise MeasureError(f"the arm on {cg_net} has {len(dampers)} damping resistors, not one")
    damper = schematic.devices[dampers[0]]
    returns = [net for net in damper.nets[:2] if net not in plates]
    if len(returns) != 1:
        raise MeasureError(f"the damper {damper.name} has no return end apart from its plates")
    return mims, damper, returns[0]


def loop(schematic):
    """The beta multiplier's loop: the k-fold device, the unit device and the two resistors, with
    the nets from the k-fold device's source through the resistors to the unit device's source."""
    pair, unit, upper, lower = (f"{REFERENCE}.{name}" for name in ("xn2", "xn1", "xr", "xrsil"))
    source = schematic.device(pair).nets[2]
    ends = schematic.device(upper).nets[:2]
    if source not in ends:
        raise MeasureError(f"{upper} does not end on {pair}'s source {source}")
    split = ends[1 - ends.index(source)]
    ends = schematic.device(lower).nets[:2]
    if split not in ends:
        raise MeasureError(f"{lower} does not end on {split}")
    ground = ends[1 - ends.index(split)]
    if schematic.device(unit).nets[2] != ground:
        raise MeasureError(f"{lower} does not return to {unit}'s source")
    return pair, unit, upper, lower, source, split, ground


def rppd_ohm(w, l, pdk_root):
    """Nominal rppd resistance at typical, from the kit's card: sheet, ends and widening."""
    models = os.path.join(pdk_root, MODELS)
    card = open_card(os.path.join(models, "resistors_mod.lib"))
    match = re.search(r"^\.subckt\s+rppd\s.*?\n(.*?)^NR1", card, re.MULTILINE | re.DOTALL | re.I)
    if not match:
        raise MeasureError(f"{models}/resistors_mod.lib: no subckt rppd")
    text = match.group(1).replace("\n+", " ").replace(".param", " ")
    values = {"w": w, "l": l}
    for key, expression in re.findall(r"(\w+)\s*=\s*(\S+)", text):
        if key in ("w", "l"):
            continue
        try:
            values[key] = float(eval(expression, {"__builtins__": {}}, dict(values)))
        except Exception:
            raise MeasureError(f"rppd card: cannot evaluate {key}={expression}") from None
    corners = open_card(os.path.join(models, "cornerRES.lib"))
    typical = re.search(r"^\.LIB\s+res_typ\s*\n(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
    sheet = typical and re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", typical.group(1))
    if not sheet:
        raise MeasureError(f"{models}/cornerRES.lib: no rsh_rppd at res_typ")
    for key in ("leff", "weff", "rzspec"):
        if key not in values:
            raise MeasureError(f"rppd card: no {key}")
    return float(sheet.group(1)) * values["leff"] / values["weff"] + 2 * values["rzspec"] / w


def open_card(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def paths(wiring, pdk_root, report):
    schematic = wiring.schematic
    for stage, block in STAGES.items():
        cs, cg = f"{block}.xcs", f"{block}.xcg"
        source_net = schematic.device(cs).nets[2]
        drain_net = schematic.device(cg).nets[0]
        sources = wiring.terminals(cs, "s")
        gates = wiring.terminals(cg, "g")

        report(f"{stage}_source_ohm",
               wiring.resistance(f"{stage}_source_ohm", sources, wiring.port(source_net)))
        gate_net = schematic.device(cs).nets[1]
        report(f"{stage}_gate_ohm",
               wiring.resistance(f"{stage}_gate_ohm", wiring.terminals(cs, "g"),
                                 wiring.port(gate_net)))
        bulk_net = schematic.device(cs).nets[3]
        report(f"{stage}_bulk_ohm",
               wiring.resistance(f"{stage}_bulk_ohm",
                                 wiring.terminals(cs, "b") | wiring.terminals(cg, "b"),
                                 wiring.port(bulk_net)))
        replica = schematic.device(REPLICAS[stage])
        report(f"{stage}_replica_source_ohm",
               wiring.resistance(f"{stage}_replica_source_ohm", wiring.terminals(replica.name, "s"),
                                 wiring.port(replica.nets[2])))

        # each rf finger's body on its own, the worst of each device
        for device in ("cs", "cg"):
            report(f"{stage}_{device}_body_ohm",
                   worst_node(f"{stage}_{device}_body_ohm", wiring.extraction.resistors,
                              wiring.extraction.nodes, wiring.terminals(f"{block}.x{device}", "b"),
                              wiring.port(bulk_net)))
        report(f"{stage}_mid_ohm",
               wiring.resistance(f"{stage}_mid_ohm", wiring.terminals(cs, "d"),
                                 wiring.terminals(cg, "s")))
        report(f"{stage}_drain_ohm",
               wiring.resistance(f"{stage}_drain_ohm", wiring.terminals(cg, "d"),
                                 wiring.port(drain_net)))

        # through the arm, each MIM and the damper taken as shorts
        mims, damper, _ = arm(schematic, schematic.device(cg).nets[1])
        shorts = [device.nets for device in wiring.parts(mims)]
        shorts += [device.nets[:2] for device in wiring.parts([damper.name])]
        arm_ohm = wiring.resistance(f"{stage}_arm_wiring_ohm", gates, sources, shorts)
        report(f"{stage}_arm_wiring_ohm", arm_ohm)
        cg_plates = {node for device in wiring.parts(mims) for node in device.nets
                     if wiring.base[node] == schematic.device(cg).nets[1]}
        report(f"{stage}_arm_gate_ohm",
               wiring.resistance(f"{stage}_arm_gate_ohm", gates, cg_plates))
        if damper.model != "rppd":
            raise MeasureError(f"the damper {damper.name} is {damper.model}, not rppd")
        nominal = rppd_ohm(damper.size("w", damper.name), damper.size("l", damper.name),
                           pdk_root)
        report(f"{stage}_damper_ohm", nominal)
        report(f"{stage}_arm_ohm", arm_ohm + nominal)

    # reference loop, each link between the terminals of the devices at its ends
    pair, unit, upper, lower, source, split, ground = loop(schematic)
    report("ref_source_ohm",
           wiring.resistance("ref_source_ohm", wiring.terminals(pair, "s"),
                             wiring.ends(upper, source)))
    report("ref_resistor_ohm",
           wiring.resistance("ref_resistor_ohm", wiring.ends(upper, split),
                             wiring.ends(lower, split)))
    report("ref_return_ohm",
           wiring.resistance("ref_return_ohm", wiring.ends(lower, ground),
                             wiring.terminals(unit, "s")))


def run(args, report):
    pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set and no --pdk-root is given")
    extraction = Extraction(args.netlist)
    schematic = Schematic(args.schematic, extraction.name)
    paths(Wiring(extraction, schematic), pdk_root, report)
    return 0


def insert(merged_path, rc_path, schematic_path, target, inductance, pdk_root,
           inductive=None, amplifier=None):
    """The merged core with each stage's and each arm's drawn wiring in series.

    Every stage's cs source, cs drain, cs gate and cg drain move to nodes of their own, each
    joined to its old node by the path's resistance, and so do the bulk terminals of both its
    devices, whose taps reach vss through the rings, and the source of the stage's common-source
    replica. The damper's return end moves too, and reaches the
    stage's own cs source node through the arm's wiring resistance, because the arm's figure is
    measured to those source terminals. The sign-off's match takes no inductor in an extraction,
    so the arms' wiring inductance goes only into a copy named core_arm_inductance (inductive),
    with the amplifier around it as bitkeel_arm_inductance, for a bench of its own.

    In the reference loop, xn2's source and both ends of xrsil move likewise, each joined to its
    old node by the link that the rc extraction puts there. The links hold the resistors' contacts,
    so xr and xrsil take postsim=1, as on the rc netlist, and the card leaves its contact term out.
    """
    extraction = Extraction(rc_path)
    schematic = Schematic(schematic_path, extraction.name)
    figures = {}
    paths(Wiring(extraction, schematic), pdk_root, figures.__setitem__)

    merged = Wiring(Extraction(merged_path, rc=False), schematic)
    if merged.extraction.name != extraction.name:
        raise MeasureError(f"{merged_path} holds {merged.extraction.name}, "
                           f"{rc_path} holds {extraction.name}")
    with open(merged_path) as handle:
        lines = handle.read().splitlines()
    moves = {}

    def move(path, net, node, role="sd"):
        for device in merged.parts([path]):
            positions = [i for i, name in enumerate(device.nets) if merged.base[name] == net]
            if device.model in MOS:
                allowed = {"sd": (0, 2), "g": (1,), "b": (3,)}[role]
                positions = [i for i in positions if i in allowed]
            else:
                positions = [i for i in positions if i < 2]
            if len(positions) != 1:
                raise MeasureError(f"{merged_path}: {device.name} has {len(positions)} "
                                   f"terminals on {net}")
            moves.setdefault(device.line, {})[positions[0] + 1] = node

    added = []
    coils = []
    for stage, block in STAGES.items():
        cs, cg = schematic.device(f"{block}.xcs"), schematic.device(f"{block}.xcg")
        source, mid, drain, gate = cs.nets[2], cs.nets[0], cg.nets[0], cs.nets[1]
        mims, damper, return_net = arm(schematic, cg.nets[1])
        cs_source, cs_drain, cg_drain, cs_gate = (f"{block}.cs_source", f"{block}.cs_drain",
                                                  f"{block}.cg_drain", f"{block}.cs_gate")
        damper_return = f"{damper.name}_return"
        arm_node = f"{damper.name}_wiring"
        move(cs.name, source, cs_source)
        move(cs.name, mid, cs_drain)
        move(cg.name, drain, cg_drain)
        move(cs.name, gate, cs_gate, role="g")
        bulk = f"{block}.bulk"
        move(cs.name, cs.nets[3], bulk, role="b")
        move(cg.name, cg.nets[3], bulk, role="b")
        move(damper.name, return_net, damper_return)
        replica = schematic.device(REPLICAS[stage])
        replica_source = f"{replica.name}_source"
        move(replica.name, replica.nets[2], replica_source)
        added += [
            f"rwiring_{stage}_source {cs_source} {source} {figures[f'{stage}_source_ohm']:.6g}",
            f"rwiring_{stage}_mid {cs_drain} {mid} {figures[f'{stage}_mid_ohm']:.6g}",
            f"rwiring_{stage}_drain {cg_drain} {drain} {figures[f'{stage}_drain_ohm']:.6g}",
            f"rwiring_{stage}_gate {cs_gate} {gate} {figures[f'{stage}_gate_ohm']:.6g}",
            f"rwiring_{stage}_bulk {bulk} {cs.nets[3]} {figures[f'{stage}_bulk_ohm']:.6g}",
            f"rwiring_{stage}_replica_source {replica_source} {replica.nets[2]} "
            f"{figures[f'{stage}_replica_source_ohm']:.6g}",
        ]

        arm_ohm = f"{figures[f'{stage}_arm_wiring_ohm']:.6g}"
        if inductance[stage] <= 0:
            raise MeasureError(f"arm inductance {inductance[stage]:g} H for {stage}, "
                               "a drawn arm has some")
        added.append(f"rwiring_{stage}_arm {damper_return} {cs_source} {arm_ohm}")
        coils.append((f"rwiring_{stage}_arm {damper_return} {cs_source} {arm_ohm}",
                      [f"rwiring_{stage}_arm {damper_return} {arm_node} {arm_ohm}",
                       f"lwiring_{stage}_arm {arm_node} {cs_source} {inductance[stage]:.6g}"]))

    # reference loop
    pair, unit, upper, lower, source, split, ground = loop(schematic)
    pair_source, lower_split, lower_return = (f"{pair}_source", f"{lower}_split",
                                              f"{lower}_return")
    move(pair, source, pair_source)
    move(lower, split, lower_split)
    move(lower, ground, lower_return)
    contacts = {device.line for device in merged.parts([upper, lower])}
    added += [
        f"rwiring_ref_source {pair_source} {source} {figures['ref_source_ohm']:.6g}",
        f"rwiring_ref_resistor {lower_split} {split} {figures['ref_resistor_ohm']:.6g}",
        f"rwiring_ref_return {lower_return} {ground} {figures['ref_return_ohm']:.6g}",
    ]

    out = []
    for line_number, line in enumerate(lines, 1):
        if line_number in moves or line_number in contacts:
            words = line.split()
            for position, node in moves.get(line_number, {}).items():
                words[position] = node
            if line_number in contacts:
                words = [word for word in words if not word.lower().startswith("postsim=")]
                words.append("postsim=1")
            line = " ".join(words)
        if line.strip().lower().startswith(".ends"):
            out += ["* drawn wiring of the stages, the feedback arms and the reference loop, "
                    "from the rc extraction", *added]
        out.append(line)
    if len(out) != len(lines) + len(added) + 1:
        raise MeasureError(f"{merged_path}: no .ends line")
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    if inductive:
        write_inductive(out, coils, merged.extraction.name, amplifier, inductive)
    return figures


def write_inductive(core_lines, coils, core_name, amplifier, target):
    """The wired core with each arm's inductance, and the amplifier around it, under new names."""
    lines = []
    for line in core_lines:
        words = line.split()
        if words[:2] == [".subckt", core_name]:
            line = " ".join([".subckt", "core_arm_inductance", *words[2:]])
        elif words[:2] == [".ends", core_name]:
            line = ".ends core_arm_inductance"
        for resistor, replacement in coils:
            if line == resistor:
                line = "\n".join(replacement)
        lines.append(line)
    top = open_card(amplifier).splitlines()
    renamed = []
    for line in top:
        words = line.split("$", 1)[0].split()
        if words and words[0].lower() == ".include":
            continue
        if words[:2] == [".subckt", "bitkeel"]:
            line = " ".join([".subckt", "bitkeel_arm_inductance", *words[2:]])
        elif words[:2] == [".ends", "bitkeel"]:
            line = ".ends bitkeel_arm_inductance"
        elif words and words[-1] == core_name and words[0].lower().startswith("x"):
            line = " ".join(words[:-1] + ["core_arm_inductance"])
        renamed.append(line)
    if not any(line.startswith(".subckt bitkeel_arm_inductance") for line in renamed):
        raise MeasureError(f"{amplifier}: no .subckt bitkeel line")
    if not any(line.endswith(" core_arm_inductance") for line in renamed):
        raise MeasureError(f"{amplifier}: no instance of {core_name}")
    with open(target, "w") as handle:
        handle.write("* generated by python -m bitkeel.wiring from the merged core and "
                     f"{amplifier}\n")
        handle.write("\n".join(lines + renamed) + "\n")


def inductance_pair(text):
    stage, separator, value = text.partition("=")
    if not separator or stage not in STAGES:
        raise argparse.ArgumentTypeError(f"expected pa=HENRY or drv=HENRY, got {text!r}")
    return stage, parse_si(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bitkeel.wiring",
                                     description="Insert the drawn wiring into the merged core.")
    parser.add_argument("merged", help="merged core netlist, without wiring")
    parser.add_argument("rc", help="rc extraction of the same layout")
    parser.add_argument("target", help="merged core netlist with wiring, to write")
    parser.add_argument("--schematic", default="netlist/core.spice")
    parser.add_argument("--arm-inductance", action="append", type=inductance_pair,
                        required=True, metavar="STAGE=HENRY",
                        help="wiring inductance of the stage's feedback arm (pa and drv)")
    parser.add_argument("--pdk-root", help="kit root holding ihp-sg13g2 (default $PDK_ROOT)")
    parser.add_argument("--inductive", metavar="FILE",
                        help="write the core and amplifier with the arms' inductance here")
    parser.add_argument("--amplifier", default="netlist/bitkeel.spice")
    args = parser.parse_args(argv)
    inductance = dict(args.arm_inductance)
    missing = sorted(set(STAGES) - set(inductance))
    if missing:
        parser.error(f"no --arm-inductance for {', '.join(missing)}")
    pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise MeasureError("PDK_ROOT is not set and no --pdk-root is given")
        figures = insert(args.merged, args.rc, args.schematic, args.target, inductance,
                         pdk_root, args.inductive, args.amplifier)
    except MeasureError as error:
        print(f"bitkeel.wiring: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for stage, value in inductance.items():
        print(f"{stage}_arm_inductance_h = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
