"""The kit's rules between diffusion and the thick-oxide implant (HVI, 75/20)
that neither of the sign-off's DRC decks runs.

Periphery rules of the kit, high-voltage diffusion and tap:
  diff/tap.21  diff or tap cannot straddle HVI
  diff/tap.23  diff or tap outside HVI keeps 0.18 um from HVI
The kit's KLayout deck has no diff/tap.23, and Magic's rule of that name
measures thin-oxide diffusion to thick-oxide diffusion (0.36 um), not a tap
to the implant's edge, so a p+ tap ring drawn with no HVI passes both at
0.09 um from a 5 V device's HVI.

    python3 layout/hvi_rules.py CELL.gds [CELL.gds ...]

Each file must hold a cell named as the file. Prints each place that breaks
a rule, in the cell's own um, and a line for each file. Exit status: 0 when
every file is clean, 1 when a rule is broken, 2 when a file cannot be read
or holds no diffusion to check.
"""
import pathlib
import sys

import klayout.db as db

HVI = (75, 20)
DIFF = (65, 20)
TAP = (65, 44)
SPACE_UM = 0.18   # diff/tap.23


class Unreadable(Exception):
    pass


def _region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _centre(box, dbu):
    centre = box.center()
    return (round(centre.x * dbu, 3), round(centre.y * dbu, 3))


def check(path):
    """Returns (rule, (x, y)) for each place that breaks diff/tap.21 or
    diff/tap.23 in the cell named as the file, sorted by rule and place."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a layout KLayout can read ({error})") from None
    cell = layout.cell(path.stem)
    if cell is None:
        raise Unreadable(f"{path}: no cell named {path.stem}")
    hvi = _region(layout, cell, HVI).merged()
    difftap = (_region(layout, cell, DIFF) + _region(layout, cell, TAP)).merged()
    if difftap.is_empty():
        raise Unreadable(f"{path}: no diffusion or tap in {path.stem}, nothing to check")

    found = []
    # A polygon that overlaps or touches HVI and is not wholly inside it.
    for polygon in difftap.interacting(hvi).not_inside(hvi).each():
        found.append(("diff/tap.21", _centre(polygon.bbox(), layout.dbu)))
    space = round(SPACE_UM / layout.dbu)
    for pair in difftap.outside(hvi).separation_check(hvi, space).each():
        found.append(("diff/tap.23", _centre(pair.bbox(), layout.dbu)))
    return sorted(found)


def main(paths):
    if not paths:
        print("usage: hvi_rules.py CELL.gds [CELL.gds ...]")
        return 2
    status = 0
    for path in paths:
        try:
            found = check(path)
        except Unreadable as error:
            print(f"hvi_rules: {error}")
            status = 2
            continue
        for rule, (x, y) in found:
            print(f"{pathlib.Path(path).stem}: {rule} at ({x}, {y})")
        counts = {rule: sum(1 for r, _ in found if r == rule) for rule in ("diff/tap.21", "diff/tap.23")}
        print(f"hvi_rules {pathlib.Path(path).stem}: " + ", ".join(f"{n} of {rule}" for rule, n in counts.items()))
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
