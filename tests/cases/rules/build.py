# writes one case of rectangles as a GDS, run as: build.py CASE.txt OUT.gds
#
# a case holds lines "LAYER x1 y1 x2 y2" in um and "include FILE"; every shape
# goes into cell "shapes", placed once in the top cell "top", so that the
# checker must read through the hierarchy

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def rectangles(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "include" and len(words) == 2:
            yield from rectangles(os.path.join(os.path.dirname(path), words[1]))
        elif words[0] in LAYERS and len(words) == 5:
            yield words[0], [float(word) for word in words[1:]]
        else:
            sys.exit(f"{path}:{number}: unparsed line: {line}")


def main(case, output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    body = layout.create_cell("shapes")
    top.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    for layer, (left, bottom, right, top_edge) in rectangles(case):
        index = layout.layer(*LAYERS[layer])
        body.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: build.py CASE.txt OUT.gds")
    main(*sys.argv[1:])
