from pathlib import Path

from gila import cells, kit, tomlfile
from gila.errors import GilaError

# SCHEMA
# key: (kind, low, high, unit); kind "list" holds numbers, "names" holds strings
TOP = {
    "kit": ("kit", None, None, ""),
    "corners": ("names", None, None, ""),
    "temperatures": ("list", -55.0, 150.0, "C"),
    "vdd": ("number", 1.62, 1.98, "V"),
}
# Each cell's section and its keys come from the cell's equations module (SPEC)


def _check(where, key, value, rule):
    kind, low, high, unit = rule
    name = f"{where}{key}"
    if kind == "kit":
        if not isinstance(value, str):
            raise GilaError(f"{name} must be a kit name, not {value!r}")
        kit.library(value)
        return
    if kind == "names":
        known = kit.CORNERS
        if not isinstance(value, list) or not value or any(item not in known for item in value):
            raise GilaError(f"{name} = {value!r} must be a list of corners from {', '.join(known)}")
        return
    values = value if kind == "list" else [value]
    if kind == "list" and (not isinstance(value, list) or not value):
        raise GilaError(f"{name} = {value!r} must be a non-empty list of numbers")
    for item in values:
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            raise GilaError(f"{name} = {value!r} must be a number")
        if not low <= item <= high:
            raise GilaError(f"{name} = {item} is out of range {low:g} to {high:g} {unit}".rstrip())


def load(path, table=None):
    """The specification as a dict, or GilaError naming the key that is wrong.

    table is the cell table whose sections it must hold; by default GILA's own.
    """
    path = Path(path)
    table = cells.load() if table is None else table
    sections = {"": TOP} | {cell.section: cell.equations.SPEC for cell in table.values()}
    spec = tomlfile.read(path, f"{path}: no such specification")

    for section, rules in sections.items():
        where = f"{section}." if section else ""
        block = spec.get(section, None) if section else spec
        if not isinstance(block, dict):
            raise GilaError(f"{path}: section [{section}] is missing")
        for key in block:
            if key not in rules and not (not section and key in sections):
                raise GilaError(f"{path}: unknown key {where}{key}")
        for key, rule in rules.items():
            if key not in block:
                raise GilaError(f"{path}: {where}{key} is missing")
            try:
                _check(where, key, block[key], rule)
            except GilaError as error:
                raise GilaError(f"{path}: {error}") from None

    for cell in table.values():
        check = getattr(cell.equations, "check_spec", None)
        if check and (problem := check(spec[cell.section])):
            raise GilaError(f"{path}: [{cell.section}] {problem}")
    return spec
