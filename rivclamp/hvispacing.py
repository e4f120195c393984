# ----------------------------------------------------------------------------
# hvispacing.py  thick-oxide marker to thin diffusion and taps
# ----------------------------------------------------------------------------
"""Spacing of the thick-oxide marker hvi (75/20) to the diffusion and taps
that it does not mark, 0.175 um (diff/tap.23 of the kit's periphery rules).

The sign-off DRC run of the core does not report this spacing, so this
check stands in for it. It reads one cell of a GDS, merges hvi, takes the
parts of diff (65/20) and tap (65/44) outside hvi and returns every pair of
edges closer than the rule. Run it as

    python3 -m rivclamp.hvispacing build/gds/rivclamp_core.gds rivclamp_core

which prints each place and exits 1 on a miss, on a missing file or cell,
and on a cell with no hvi or no thin diffusion or tap to judge.
"""

import sys
from pathlib import Path

import klayout.db as db

HVI, DIFF, TAP = (75, 20), (65, 20), (65, 44)
SPACE_UM = 0.175


class LayoutError(RuntimeError):
    """A layout that the check can't judge."""


def layer_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_cell(layout, cell, space_um=SPACE_UM):
    """(places, thin pieces): the centre in um of each too-close edge pair, and
    how many merged pieces of thin diffusion and tap were judged."""
    hvi = layer_region(layout, cell, HVI)
    thin = (layer_region(layout, cell, DIFF) + layer_region(layout, cell, TAP)).merged() - hvi
    if hvi.is_empty():
        raise LayoutError(f"{cell.name}: no hvi to judge")
    if thin.is_empty():
        raise LayoutError(f"{cell.name}: no diffusion or tap outside hvi to judge")
    pairs = hvi.separation_check(thin, round(space_um / layout.dbu))
    places = []
    for pair in pairs.each():
        centre = pair.bbox().center()
        places.append((round(centre.x * layout.dbu, 3), round(centre.y * layout.dbu, 3)))
    return sorted(places), thin.count()


def check_gds(path, cell_name, space_um=SPACE_UM):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{path}: no cell {cell_name}")
    return check_cell(layout, layout.cell(cell_name), space_um)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rivclamp.hvispacing GDS CELL", file=sys.stderr)
        return 2
    try:
        places, pieces = check_gds(argv[1], argv[2])
    except LayoutError as error:
        print(f"FAIL hvi spacing: {error}")
        return 1
    for x, y in places:
        print(f"  hvi {SPACE_UM} um from thin diffusion or tap missed at ({x}, {y})")
    verdict = "FAIL" if places else "PASS"
    print(f"{verdict} hvi spacing: {len(places)} misses, {pieces} thin diffusion and tap pieces judged")
    return 1 if places else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
