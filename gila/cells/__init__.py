"""The cell table: one descriptor for each cell, CELL.toml in this folder.

A descriptor names the cell's ports, its equations module, its template, its layout module, its benches and the
figures that GILA predicts for it. Paths in a descriptor are relative to its own folder.
"""
import importlib
import importlib.util
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from gila import tomlfile
from gila.errors import GilaError

FOLDER = Path(__file__).parent
FIELDS = {"cell": str, "about": str, "section": str, "equations": str, "template": str, "layout": str,
          "doc": str, "ports": dict, "benches": dict, "figures": list, "targets": dict, "crosscheck": dict,
          "after": list}
OPTIONAL = {"doc", "targets", "crosscheck", "after"}
CROSSCHECK = ("bench", "falling", "rising")
ROLES = {"input": ("input", "signal"), "output": ("output", "signal"), "inout": ("inout", "signal"),
         "power": ("inout", "power"), "ground": ("inout", "ground")}
STATISTICS = ("sigma",)
FIGURE = re.compile(r"^(\w+)\.(\w+)(?:/(\w+))?$")
SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)
PRINTED = r"^\s*(?:\.?meas(?:ure)?\s+\w+\s+{name}\b|\.?print\b.*\b{name}\b|\.?echo\b.*\b{name}\s*=)"


@dataclass(frozen=True)
class Figure:
    name: str  # BENCH.FIGURE, or BENCH.FIGURE/STATISTIC
    bench: str
    printed: str  # the name that the bench prints
    statistic: str | None

    @property
    def measured(self):
        """The specification's name of the bench figure, without the statistic."""
        return f"{self.bench}.{self.printed}"


@dataclass(frozen=True)
class Cell:
    name: str
    about: str
    section: str  # its section of a GILA specification
    equations_module: str
    template: Path
    layout_module: str  # "" while the cell has no layout
    ports: dict  # name: role, in the subcircuit's order
    benches: dict  # name: deck
    figures: tuple  # of Figure
    doc: Path | None
    targets: dict  # key of its specification section: the figures whose rows it stands for
    crosscheck: dict | None  # bench, and the thresholds at which the output falls and rises
    source: Path
    after: tuple = ()  # cells whose design points its equations read, sized first

    @cached_property
    def equations(self):
        return importlib.import_module(self.equations_module)

    @cached_property
    def layout(self):
        return importlib.import_module(self.layout_module) if self.layout_module else None

    def design(self, root="."):
        return Path(root, "design", f"{self.name}.json")

    def netlist(self, root="."):
        return Path(root, "cells", f"{self.name}.spice")

    def uses(self):
        """{port: (direction, use)}, as the layout labels them."""
        return {port: ROLES[role] for port, role in self.ports.items()}

    def figure(self, name):
        for item in self.figures:
            if item.name == name:
                return item
        raise GilaError(f"cell {self.name}: no figure {name}")


def _module(where, field, name):
    try:
        found = importlib.util.find_spec(name)
    except (ImportError, ValueError):
        found = None
    if found is None:
        raise GilaError(f"{where}: {field} = {name!r} is not an importable module")


def read(path):
    """One descriptor, or GilaError naming the cell and the field that is wrong."""
    path = Path(path)
    data = tomlfile.read(path, f"cell descriptor {path} is missing")
    where = f"cell {data.get('cell', path.stem)} ({path})"
    for field, kind in FIELDS.items():
        if field not in data:
            if field in OPTIONAL:
                continue
            raise GilaError(f"{where}: field {field} is missing")
        if not isinstance(data[field], kind):
            raise GilaError(f"{where}: field {field} must be a {kind.__name__}")
    if unknown := sorted(set(data) - set(FIELDS)):
        raise GilaError(f"{where}: unknown field {', '.join(unknown)}")
    if data["cell"] != path.stem:
        raise GilaError(f"{where}: field cell = {data['cell']!r} differs from the file's name {path.stem}")

    # MODULES
    _module(where, "equations", data["equations"])
    if data["layout"]:
        _module(where, "layout", data["layout"])

    # PORTS AGAINST THE TEMPLATE
    ports = data["ports"]
    for port, role in ports.items():
        if role not in ROLES:
            raise GilaError(f"{where}: field ports.{port} = {role!r} is not one of {', '.join(ROLES)}")
    template = (path.parent / data["template"]).resolve()
    if not template.is_file():
        raise GilaError(f"{where}: field template = {data['template']!r}: no such file {template}")
    lines = [match for match in SUBCKT.findall(template.read_text()) if match[0] == data["cell"]]
    if len(lines) != 1:
        raise GilaError(f"{where}: field template holds {len(lines)} .subckt {data['cell']} lines, not one")
    if lines[0][1].split() != list(ports):
        raise GilaError(f"{where}: field ports lists {' '.join(ports)}, the template's subcircuit {lines[0][1].strip()}")

    # BENCHES AND FIGURES
    benches = {}
    for bench, deck in data["benches"].items():
        if not isinstance(deck, str) or not (path.parent / deck).is_file():
            raise GilaError(f"{where}: field benches.{bench} = {deck!r} is not a deck")
        benches[bench] = (path.parent / deck).resolve()
    figures = []
    for name in data["figures"]:
        match = FIGURE.match(name) if isinstance(name, str) else None
        if not match:
            raise GilaError(f"{where}: field figures holds {name!r}, not BENCH.FIGURE or BENCH.FIGURE/STATISTIC")
        bench, printed, statistic = match.groups()
        if bench not in benches:
            raise GilaError(f"{where}: field figures holds {name}, but {bench} is not in field benches")
        if not re.search(PRINTED.format(name=re.escape(printed)), benches[bench].read_text(), re.IGNORECASE | re.MULTILINE):
            raise GilaError(f"{where}: field figures holds {name}, but bench {bench} prints no {printed}")
        if statistic is not None and statistic not in STATISTICS:
            raise GilaError(f"{where}: field figures holds {name}, whose statistic is not one of {', '.join(STATISTICS)}")
        figures.append(Figure(name, bench, printed, statistic))
    if len({figure.name for figure in figures}) != len(figures):
        raise GilaError(f"{where}: field figures names a figure twice")
    names = {figure.name for figure in figures}
    for key, listed in data.get("targets", {}).items():
        if not isinstance(listed, list) or not listed or any(name not in names for name in listed):
            raise GilaError(f"{where}: field targets.{key} must list figures of field figures")

    # CROSS-CHECK
    crosscheck = data.get("crosscheck")
    if crosscheck is not None:
        if sorted(crosscheck) != sorted(CROSSCHECK):
            raise GilaError(f"{where}: field crosscheck must hold exactly {', '.join(CROSSCHECK)}")
        if crosscheck["bench"] not in benches:
            raise GilaError(f"{where}: field crosscheck.bench = {crosscheck['bench']!r} is not in field benches")
        for key in ("falling", "rising"):
            if f"{crosscheck['bench']}.{crosscheck[key]}" not in names:
                raise GilaError(f"{where}: field crosscheck.{key} = {crosscheck[key]!r} is not a figure of its bench")
        roles = list(ports.values())
        if roles.count("input") != 1 or roles.count("output") != 1:
            raise GilaError(f"{where}: field crosscheck needs exactly one input and one output port")
    after = data.get("after", [])
    if any(not isinstance(name, str) for name in after) or len(set(after)) != len(after) or data["cell"] in after:
        raise GilaError(f"{where}: field after must list other cells by name, each once")
    doc = (path.parent / data["doc"]).resolve() if "doc" in data else None
    return Cell(data["cell"], data["about"], data["section"], data["equations"], template, data["layout"], dict(ports),
                benches, tuple(figures), doc, data.get("targets", {}), crosscheck, path, tuple(after))


def load(folder=FOLDER):
    """{name: Cell} of every descriptor in a folder, by name."""
    paths = sorted(Path(folder).glob("*.toml"))
    if not paths:
        raise GilaError(f"{folder} holds no cell descriptor")
    found = {}
    for path in paths:
        cell = read(path)
        found[cell.name] = cell
    sections = [cell.section for cell in found.values()]
    if len(set(sections)) != len(sections):
        raise GilaError(f"{folder}: two cells share a specification section")

    # A figure is predicted by one cell, and a bench name means one deck
    owners, decks = {}, {}
    for cell in found.values():
        for figure in cell.figures:
            if figure.name in owners:
                raise GilaError(f"cells {owners[figure.name]} and {cell.name} both predict {figure.name}")
            owners[figure.name] = cell.name
        for bench, deck in cell.benches.items():
            if decks.setdefault(bench, deck) != deck:
                raise GilaError(f"cell {cell.name}: bench {bench} is {deck}, another cell's is {decks[bench]}")
    order(found)
    return found


def order(table):
    """The cells' names in sizing order: each after the cells that its field after names."""
    done, placed = [], set()
    waiting = dict(table)
    while waiting:
        ready = [name for name, cell in waiting.items() if all(other in placed for other in cell.after)]
        if not ready:
            for name, cell in waiting.items():
                if unknown := [other for other in cell.after if other not in table]:
                    raise GilaError(f"cell {name}: field after names {', '.join(unknown)}, which the cell table does not hold")
            raise GilaError(f"cells {', '.join(sorted(waiting))} wait on each other in their fields after")
        for name in ready:
            done.append(name)
            placed.add(name)
            del waiting[name]
    return done


def get(name, folder=FOLDER):
    table = load(folder)
    if name not in table:
        raise GilaError(f"no cell {name}; the cell table holds {', '.join(table)}")
    return table[name]
