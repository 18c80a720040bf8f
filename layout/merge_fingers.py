#!/usr/bin/env python3
"""Merges the parallel fingers of the extracted core into one instance each.

The extraction lists every finger and dummy as its own MOS device, which makes the long
transients about ten times slower than the schematic. Fingers that share all four nets, the
model, the length and the finger width are one device. It is written as the layout draws it,
one finger's width with ng=1 and m equal to the finger count, and with the areas and
perimeters of the average finger. The kit's MOS cards add gate resistance, bulk resistance and
outer fringe once per instance, so m fingers in one instance equal the separate fingers, where
one instance with ng fingers would not. Nets inside the core's blocks come out of the
extraction as xref_rsrc. They are written back as xref.rsrc, so that a bench reaches them by
the schematic's path (v(xdut.xcore.xref.rsrc)) on either netlist. With --fingers only the nets
are renamed, and every finger stays as drawn.
"""
import argparse
import re

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def rename(net, blocks):
    head, underscore, tail = net.partition("_")
    return f"{head}.{tail}" if underscore and head in blocks else net


def merge(lines, blocks, fingers=False):
    devices = {}
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            out.append(line)
            continue
        if words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS and not fingers:
            drain, gate, source, bulk = (rename(net, blocks) for net in words[1:5])
            params = dict(word.split("=", 1) for word in words[6:])
            ng = int(float(params.pop("ng", "1")))
            copies = int(float(params.pop("m", "1")))
            width = value(params["w"]) / ng
            key = (words[5], min(drain, source), max(drain, source), gate, bulk, params["l"],
                   f"{width:.6g}", params.get("pre_layout", ""))
            if key not in devices:
                devices[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "count": 0,
                                "w": width, **{name: 0.0 for name in SUMMED}}
                out.append(key)
            merged = devices[key]

            # a finger drawn the other way round keeps its areas with its own terminals
            if drain != merged["nets"][0]:
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            merged["count"] += ng * copies
            for name in SUMMED:
                merged[name] += value(params.get(name, "0")) * copies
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
            count = merged["count"]
            sizes = " ".join(f"{name}={merged[name] / count:.9g}" for name in SUMMED)
            extra = f" pre_layout={pre_layout}" if pre_layout else ""
            text.append(f"{merged['name']} {drain} {gate} {source} {bulk} {model} "
                        f"w={merged['w']:.6g} l={length} ng=1 m={count} {sizes}{extra}")
        else:
            text.append(item)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the extracted core's fingers.")
    parser.add_argument("source", help="Magic's netlist of the core")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("schematic", help="the core's schematic, which names its blocks")
    parser.add_argument("--fingers", action="store_true",
                        help="rename the nets only, keeping every finger")
    args = parser.parse_args(argv)
    blocks = set(re.findall(r"^\s*(x\w+)\s", open(args.schematic).read(),
                            re.MULTILINE | re.IGNORECASE))
    with open(args.source) as handle:
        lines = handle.read().splitlines()
    merged = merge(lines, {block.lower() for block in blocks}, args.fingers)
    with open(args.target, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {mos_count(lines)} MOS fingers into {mos_count(merged)} devices")


def mos_count(lines):
    return sum(1 for line in lines if line.split()[5:6] and line.split()[5] in MOS)


if __name__ == "__main__":
    main()
