#!/usr/bin/env python3
"""Merges the parallel fingers of the extracted core into one device each.

The extraction lists every finger and dummy as its own MOS device, which makes the long
transients about ten times slower than the schematic. Fingers that share all four nets, the
model, the length and the finger width are one device with ng fingers, so they are written as
one instance with the widths, areas and perimeters summed. Nets inside the core's blocks come
out of the extraction as xref_rsrc; they are written back as xref.rsrc, so that a bench reaches
them by the schematic's path (v(xdut.xcore.xref.rsrc)) on either netlist.
"""
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def rename(net, blocks):
    head, underscore, tail = net.partition("_")
    return f"{head}.{tail}" if underscore and head in blocks else net


def merge(lines, blocks):
    devices = {}
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            drain, gate, source, bulk = (rename(net, blocks) for net in words[1:5])
            params = dict(word.split("=", 1) for word in words[6:])
            ng = int(float(params.pop("ng", "1")))
            key = (words[5], min(drain, source), max(drain, source), gate, bulk, params["l"],
                   value(params["w"]) / ng, params.get("pre_layout", ""))
            if key not in devices:
                devices[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "ng": 0,
                                **{name: 0.0 for name in SUMMED}}
                out.append(key)
            merged = devices[key]

            # a finger drawn the other way round keeps its areas with its own terminals
            if drain != merged["nets"][0]:
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            merged["ng"] += ng
            for name in SUMMED:
                merged[name] += value(params.get(name, "0"))
            continue
        nodes = []
        for word in words[1:]:
            if "=" in word:
                break
            nodes.append(word)
        out.append(" ".join([words[0], *(rename(net, blocks) for net in nodes),
                             *words[1 + len(nodes):]]))

    text = []
    for item in out:
        if isinstance(item, tuple):
            model, length, pre_layout = item[0], item[5], item[7]
            merged = devices[item]
            drain, gate, source, bulk = merged["nets"]
            sizes = " ".join(f"{name}={merged[name]:.6g}" for name in SUMMED)
            extra = f" pre_layout={pre_layout}" if pre_layout else ""
            text.append(f"{merged['name']} {drain} {gate} {source} {bulk} {model} {sizes} "
                        f"l={length} ng={merged['ng']}{extra}")
        else:
            text.append(item)
    return text


def main(source, target, schematic):
    blocks = set(re.findall(r"^\s*(x\w+)\s", open(schematic).read(), re.MULTILINE | re.IGNORECASE))
    with open(source) as handle:
        lines = handle.read().splitlines()
    merged = merge(lines, {block.lower() for block in blocks})
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {mos_count(lines)} MOS fingers into {mos_count(merged)} devices")


def mos_count(lines):
    return sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS)


if __name__ == "__main__":
    main(*sys.argv[1:4])
