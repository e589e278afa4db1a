from pathlib import Path

from gila import cells, design, fit, spec
from gila.errors import GilaError

FIT_WIDTH = 1.0  # um, the width at which VT, uCox and gamma are fitted
GENERATED = "make size (python -m gila size); do not edit by hand"


class Fits:
    """The device fits of a folder at the specification's corners, as the equations ask for them."""

    def __init__(self, folder, corners):
        self.corners = {corner: fit.load_corner(folder, corner) for corner in corners}
        self.mismatch = fit.load_mismatch(folder)

    def device(self, kind, corner, temp, length):
        if corner not in self.corners:
            raise GilaError(f"no fit at corner {corner}")
        return fit.lookup(self.corners[corner], kind, FIT_WIDTH, length, temp)

    def sigma_vt(self, kind, width, length):
        return fit.sigma_vt(self.mismatch, kind, width, length)


def size_cell(cell, table, fits, sized=None):
    """The design point of one cell, from its equations module; sized holds the points of the cells it comes after."""
    sized = sized or {}
    if missing := [name for name in cell.after if name not in sized]:
        raise GilaError(f"cell {cell.name} is sized after {', '.join(missing)}, which are not sized")
    point = cell.equations.design(table, fits, cell, {name: sized[name] for name in cell.after})
    table = point.get("predictions") or {}
    notes = list(point.pop("notes", []))
    if missing := [figure.name for figure in cell.figures if not any(figure.name in row for row in table.values())]:
        notes.append(f"the equations predict no {', '.join(missing)} at any point")
    return {"generated": GENERATED, "cell": cell.name} | point | ({"notes": notes} if notes else {})


def size_all(table, fits, cell_table=None, only=None):
    """{cell: design point} of every cell in the table, or of the cells in only and those that they come after;
    nothing is written here."""
    cell_table = cells.load() if cell_table is None else cell_table
    needed, waiting = set(), list(cell_table if only is None else only)
    while waiting:
        name = waiting.pop()
        if name not in cell_table:
            raise GilaError(f"no cell {name} in the cell table")
        if name not in needed:
            needed.add(name)
            waiting += cell_table[name].after
    sized = {}
    for name in cells.order(cell_table):
        if name in needed:
            sized[name] = size_cell(cell_table[name], table, fits, sized)
    return {name: sized[name] for name in cell_table if name in sized}


def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default="specs/default.toml", help="GILA specification (TOML)")
    parser.add_argument("--fits", default="build/fit", help="folder of the device fits")
    parser.add_argument("--out", default="design", help="folder for the design points")
    parser.add_argument("--cell", action="append", help="size only this cell and those it comes after (repeatable)")


def run(args):
    cell_table = cells.load()
    table = spec.load(args.spec, cell_table)
    fits = Fits(args.fits, table["corners"])
    sized = size_all(table, fits, cell_table, args.cell)
    for name, point in sized.items():
        path = Path(args.out, f"{name}.json")
        design.save(path, point)
        print(f"sized {name} into {path}")
        for device, sizes in point["devices"].items():
            print(f"  {device}  W = {sizes['w']:g} um  L = {sizes['l']:g} um")
        for key, value in point.get("area_um2", {}).items():
            print(f"  area estimate, {key}: {value:g} um2")
        for key, value in point.get("cell_area_um2", {}).items():
            print(f"  area estimate of {key}: {value:g} um2")
        for note in point.get("notes", []):
            print(f"  note: {note}")
