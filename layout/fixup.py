import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# nSD and EXTBlock reach 0.18 um past the resistor poly, as in the kit's own cells
ENCLOSURE_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))

    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        # one rectangle over the heads (GatPoly) and the body (PolyRes)
        shapes = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
        body = db.Region(shapes.bbox()).sized(grow)
        cell.shapes(extblock).insert(body)
        if kind == "rhigh":
            cell.shapes(nsd).insert(body)

    layout.top_cell().name = "core"
    layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
