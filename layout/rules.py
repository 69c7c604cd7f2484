#!/usr/bin/env python3
# ============================================================================
# rules.py
# Latch-up reach and wide-metal spacing checks
# ============================================================================
import argparse
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rule values (um)
# ----------------------------------------------------------------------------
ACTIV = (1, 0)
CONT  = (6, 0)
PSD   = (14, 0)
NWELL = (31, 0)

METALS = {
    "M1": (8, 0),
    "M2": (10, 0),
    "M3": (30, 0),
    "M4": (50, 0),
    "M5": (67, 0),
}

TOPMETAL2 = (134, 0)

# space, width above which a line is wide, parallel run
WIDE_E_M1 = (0.22, 0.30, 1.0)
WIDE_E_MN = (0.24, 0.39, 1.0)
WIDE_F    = (0.60, 10.0, 10.0)
WIDE_TM2  = (5.00, 5.00, 50.0)

TIE_REACH = 20.0
TIE_STEP  = 0.5
SHOWN     = 3


class LayoutError(Exception):
    """The file or cell cannot be checked."""


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ----------------------------------------------------------------------------
# LU.b substrate tie reach
# ----------------------------------------------------------------------------
def tie_reach(layout, cell):
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, cell, layer)
                         for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell

    # A tie must carry a Cont here, while the kit deck counts any P+ active
    # outside NWell, so a floating P+ island does not hide a missing tie.
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))

    # Ties grow in 0.5 um steps with octagon corners, as in the kit deck. The
    # reach is then 20.0 um along the axes and the diagonal and at most about
    # 21.7 um in between, close to a round distance (a square grow would
    # reach 28.3 um past a tie corner).
    reach = ties
    for _ in range(round(TIE_REACH / TIE_STEP)):
        reach = reach.sized(round(TIE_STEP / dbu), 1)

    # Every part of N+ beyond the reach is reported. The kit deck flags only
    # N+ shapes that miss the reach entirely, so a long strip passes there.
    return [polygon.bbox().to_dtype(dbu) for polygon in (nplus - reach).each()]


# ----------------------------------------------------------------------------
# Mx.e and Mx.f wide-metal spacing
# ----------------------------------------------------------------------------
def wide_spacing(metal, rule, dbu):
    space, width, run = rule
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide part of a line lies on its own metal
    # edge, which would hide it from a facing wide line. The kit deck keeps
    # shielding on and so misses two facing wide lines. The extra dbu on the
    # run makes the limit "more than", as in the deck.
    pairs = metal.separation_check(wide, round(space / dbu),
                                   min_projection=round(run / dbu) + 1,
                                   shielded=False)

    # A gap between two wide lines is found from both sides
    gaps = pairs.polygons().merged()
    return [polygon.bbox().to_dtype(dbu) for polygon in gaps.each()]


def check(layout, cell):
    results = {"LU.b": tie_reach(layout, cell)}
    for name, layer in METALS.items():
        metal = region(layout, cell, layer)
        rule_e = WIDE_E_M1 if name == "M1" else WIDE_E_MN
        results[name + ".e"] = wide_spacing(metal, rule_e, layout.dbu)
        results[name + ".f"] = wide_spacing(metal, WIDE_F, layout.dbu)
    results["TM2.bR"] = wide_spacing(region(layout, cell, TOPMETAL2), WIDE_TM2, layout.dbu)
    return results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def load(path, cell_name=None):
    if not Path(path).is_file():
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{len(tops)} top cells in {path}, use --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} is empty")
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = check(layout, cell)
    for rule, boxes in results.items():
        places = "  ".join(f"({box.left:.3f},{box.bottom:.3f};"
                           f"{box.right:.3f},{box.top:.3f})"
                           for box in boxes[:SHOWN])
        print(f"{rule:<6} {len(boxes):>4}  {places}".rstrip())
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
