import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

# latch-up: n+ active outside a well within this reach of a p+ substrate tie
TIE_REACH_UM = 20.0

# the reach is an inscribed polygon, so a point up to 25 nm inside it may be flagged
REACH_SIDES = 64

# wide-line spacing, (layer, wider than, run above, space at least)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class RuleCheckError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"{path}: unreadable layout ({error})") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleCheckError(f"{path}: {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleCheckError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def reach_polygon(radius_dbu):
    points = []
    for k in range(REACH_SIDES):
        angle = 2 * math.pi * k / REACH_SIDES
        points.append(kdb.Point(round(radius_dbu * math.cos(angle)), round(radius_dbu * math.sin(angle))))
    return kdb.Polygon(points)


def latchup_violations(layout, cell, reach_um=TIE_REACH_UM):
    """Parts of n+ active outside a well farther than reach_um from any p+ tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)

    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return kdb.Region()
    if ties.is_empty():
        return nplus

    covered = ties.minkowski_sum(reach_polygon(reach_um / layout.dbu))
    return nplus - covered


def wide_space_violations(layout, cell, layer, wider_um, run_um, space_um):
    """Spaces under space_um, over a parallel run above run_um, beside metal wider than wider_um."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    half = round(wider_um / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    wide_edges = metal.edges() & wide.edges()
    pairs = metal.space_check(
        round(space_um / layout.dbu), False, kdb.Metrics.Projection, None,
        round(run_um / layout.dbu) + 1, None)

    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            on_wide = kdb.Edges([edge]) & wide_edges
            if on_wide.length() * layout.dbu > run_um:
                found.append(pair)
                break
    return found


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    figures = {}

    figures["lu_b_violations"] = latchup_violations(layout, cell).count()

    wide_total = 0
    for name, layer, wider, run, space in WIDE_RULES:
        wide_total += len(wide_space_violations(layout, cell, layer, wider, run, space))
    figures["wide_space_violations"] = wide_total
    return cell.name, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up reach and wide-line spacing on GDS files")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for path in args.gds:
        try:
            name, figures = check(path)
        except RuleCheckError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        for key, value in figures.items():
            print(f"{name}.{key} = {value}")
            failed |= value != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
