import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# IHP SG13G2 drawing layers as numbered in the kit's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
LATCHUP_UM = 20.0

# layer, wider than, run above, least space (um)
WIDE_SPACE = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(name, width, run, space) for name in ("Metal2", "Metal3", "Metal4", "Metal5")
      for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# The disk's corners are truncated towards the centre, so it lies inside the true circle and errs
# towards flagging, by up to 2 nm at 20 um.
DISK_CORNERS = 512


class RuleError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: top cell {tops[0].name} holds no shapes")
    return layout, tops[0]


def to_dbu(layout, um):
    units = um / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"{um} um is off the layout's {layout.dbu} um grid")
    return round(units)


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    points = []
    for step in range(DISK_CORNERS):
        angle = 2 * math.pi * step / DISK_CORNERS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    return region.minkowski_sum(disk(radius))


# LATCH-UP
# N+ Activ is Activ outside pSD and nSD:block, and a tie is Activ under pSD, as in the kit's deck. Both
# count only in the substrate, which lies outside NWell, PWell:block and the 1 nm rim of DigiSub.
# The kit's LU.b passes an N+ area that a grown tie merely touches, so here every part beyond 20 um
# is flagged instead.
def latchup(layout, top):
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    digisub = flat(layout, top, DIGISUB)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK) + (digisub - digisub.sized(-1))
    nplus = ((activ - psd - flat(layout, top, NSD_BLOCK)) - wells).merged()
    ties = ((activ & psd) - wells).merged()

    if nplus.is_empty():
        return nplus, 0, 0.0
    if ties.is_empty():
        raise RuleError("N+ Activ lies outside NWell but no substrate tie is drawn")

    limit = to_dbu(layout, LATCHUP_UM)
    beyond = nplus - grown(ties, limit)
    violating = nplus.overlapping(beyond)
    for polygon in violating.each():
        print(f"LU.b: N+ area at {polygon.bbox().to_dtype(layout.dbu)} lies partly beyond "
              f"{LATCHUP_UM:g} um of every tie", file=sys.stderr)

    # FARTHEST PART
    # Bisect on the distance, carrying only the N+ parts still uncovered and the ties that can reach them.
    def uncovered(part, radius):
        return part - grown(ties.interacting(part.sized(radius)), radius)

    near, far, rest = 0, limit, nplus
    if not beyond.is_empty():
        box = nplus.bbox() + ties.bbox()
        reach = math.ceil(1.001 * math.hypot(box.width(), box.height())) + 2
        near, far, rest = limit, reach, beyond
    while far - near > 1:
        middle = (near + far) // 2
        left = uncovered(rest, middle)
        if left.is_empty():
            far = middle
        else:
            near, rest = middle, left
    return nplus, violating.count(), far * layout.dbu


# WIDE-METAL SPACING
# A line is wide where it survives shrinking by half the width and growing back, which keeps exactly
# the parts wider than the width. Pairs closer than the space between a wide part and any shape of the
# same layer are kept where their edges project onto each other by more than the run.
def wide_space(layout, top):
    found = 0
    for name, width, run, space in WIDE_SPACE:
        metal = flat(layout, top, METALS[name]).merged()
        if metal.is_empty():
            continue
        half = to_dbu(layout, width / 2)
        wide = metal.sized(-half).sized(half) & metal

        # Shielding stays off, because a wide neighbour's own edge lies in both inputs and shields the
        # pair, which hides two wide lines side by side. A neighbour partly behind a shorter shape is
        # then reported over its whole run.
        pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Region.Euclidian, None,
                                       to_dbu(layout, run) + 1, None, False)

        # one marker a place, since two wide lines give the pair in both orders
        markers = pairs.polygons().merged()
        for marker in markers.each():
            print(f"{name}: closer than {space:g} um beside a line wider than {width:g} um over a run above "
                  f"{run:g} um, at {marker.bbox().to_dtype(layout.dbu)}", file=sys.stderr)
        found += markers.count()
    return found


def measure(path, expect_nplus=False):
    layout, top = load(path)
    nplus, lub_violations, lub_far_um = latchup(layout, top)
    if expect_nplus and nplus.is_empty():
        raise RuleError(f"{path}: no N+ Activ outside NWell, so LU.b has nothing to judge")
    decimals = max(0, -math.floor(math.log10(layout.dbu) + 1e-9))
    return {
        "lub_violations": str(lub_violations),
        "lub_far_um": f"{lub_far_um:.{decimals}f}",
        "space_violations": str(wide_space(layout, top)),
    }


def main():
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules on one IHP SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--expect-nplus", action="store_true",
                        help="fail when no N+ Activ lies outside NWell, for a block that holds NMOS")
    arguments = parser.parse_args()
    try:
        figures = measure(arguments.gds, arguments.expect_nplus)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
