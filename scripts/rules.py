# rules LU.b, M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the SG13G2 Layout Rules,
# sections 5.16, 5.17, 5.25 and 7.2

import math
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
# a metal that the cell does not use has no spacing to judge
OPTIONAL = {"nSD.block", "NWell", "PWell.block", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
            "TopMetal2"}

TIE_DISTANCE = 20.0

# name, layer, line wider than, parallel run above, minimum space (um)
SPACING = [("metal1_wide_space", "Metal1", 0.3, 1.0, 0.22),
           ("metal1_wide10_space", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING += [(f"metal{number}_wide_space", f"Metal{number}", 0.39, 1.0, 0.24),
                (f"metal{number}_wide10_space", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING.append(("topmetal2_wide_space", "TopMetal2", 5.0, 50.0, 5.0))

DISK_SIDES = 256


class CheckError(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise CheckError(f"cannot read {path}: {str(failure).splitlines()[0]}")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CheckError(f"{path} must hold exactly one top cell, found {names}")
    return layout, tops[0]


def read_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        if region.is_empty() and name not in OPTIONAL:
            raise CheckError(f"no {name} ({number}/{datatype}) in {cell.name}")
        regions[name] = region.merged()
    return regions


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    center = box.center()
    return f"{um(center.x, dbu)},{um(center.y, dbu)}"


# latch-up tie distance

def disk(radius):
    # inscribed in the circle, so a distance comes out long by at most
    # radius * (1 - cos(pi / DISK_SIDES)), 1.5 nm at 20 um
    step = 2 * math.pi / DISK_SIDES
    return db.Polygon([db.Point(round(radius * math.cos(side * step)), round(radius * math.sin(side * step)))
                       for side in range(DISK_SIDES)])


def uncovered(area, ties, radius):
    if radius == 0:
        return area - ties
    return area - ties.minkowski_sum(disk(radius))


def farthest(area, ties):
    # bisect for the smallest radius around the ties that covers every part of the area
    rest = uncovered(area, ties, 0)
    if rest.is_empty():
        return 0, area.bbox()
    box = area.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(area, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, rest.bbox()


def latch_up(layout, layers):
    dbu = layout.dbu
    outside = layers["NWell"] + layers["PWell.block"]

    # N+ and P+ are derived as in the kit's own DRC deck, nSD being implicit;
    # a tie must also carry a contact
    nplus = (layers["Activ"] - layers["pSD"] - layers["nSD.block"] - outside).merged()
    ties = ((layers["Activ"] & layers["pSD"]) - outside).merged().overlapping(layers["Cont"])
    if nplus.is_empty():
        raise CheckError("no N+ Activ in PWell")
    if ties.is_empty():
        raise CheckError("no substrate tie (contacted pSD Activ in PWell)")

    distance, spot = farthest(nplus, ties)
    violations = []
    limit = round(TIE_DISTANCE / dbu)
    if distance > limit:
        # no point lies farther than the largest distance from its nearest
        # tie, so an area only needs the ties within that distance
        for area in nplus.interacting(uncovered(nplus, ties, limit)).each():
            window = db.Region(area.bbox().enlarged(distance, distance))
            own, own_spot = farthest(db.Region(area), ties.interacting(window))
            violations.append((own, own_spot, area.bbox()))
        violations.sort(key=lambda violation: -violation[0])

    lines = [f"lu_b_max_distance_um = {um(distance, dbu)}",
             f"lu_b_violations = {len(violations)}",
             f"note: lu_b worst {um(distance, dbu)} um at {where(spot, dbu)}"]
    for own, own_spot, box in violations:
        lines.append(f"note: lu_b violation {um(own, dbu)} um at {where(own_spot, dbu)} in the N+ area "
                     f"{um(box.left, dbu)},{um(box.bottom, dbu)} {um(box.right, dbu)},{um(box.top, dbu)}")
    return lines, len(violations)


# wide-line spacing

def wide_spacing(layout, layers, name, layer, width, run, space):
    dbu = layout.dbu
    metal = layers[layer]
    if metal.is_empty():
        return [f"{name}_min_um = none",
                f"{name}_violations = 0",
                f"note: {name} not judged, {layer} holds no shapes"], 0
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # shielding is off because a wide line's own edges would otherwise shield
    # it from a wide neighbour; pairs up to twice the limit are kept to report
    # the closest one
    pairs = metal.separation_check(wide, round(2 * space / dbu), False, db.Region.Projection,
                                   None, round(run / dbu) + 1, None, False)
    found = sorted((pair.distance(), pair.bbox()) for pair in pairs.each())

    # a gap between two wide lines is found from both sides, so violations
    # are counted as merged markers
    limit = round(space / dbu)
    close = [(distance, box) for distance, box in found if distance < limit]
    markers = db.Region([box.enlarged(1, 1) for _, box in close]).merged()
    violations = sorted(min(item for item in close if marker.bbox().contains(item[1].center()))
                        for marker in markers.each())

    if found:
        lines = [f"{name}_min_um = {um(found[0][0], dbu)}",
                 f"{name}_violations = {len(violations)}",
                 f"note: {name} worst {um(found[0][0], dbu)} um at {where(found[0][1], dbu)}"]
    else:
        lines = [f"{name}_min_um = none",
                 f"{name}_violations = 0",
                 f"note: {name} has no wide-line pair closer than {2 * space:.3f} um"]
    for distance, box in violations:
        lines.append(f"note: {name} violation {um(distance, dbu)} um at {where(box, dbu)}")
    return lines, len(violations)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
        layers = read_layers(layout, cell)
        lines, count = latch_up(layout, layers)
        for rule in SPACING:
            more, found = wide_spacing(layout, layers, *rule)
            lines += more
            count += found
    except CheckError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
