import json
import math
import os
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from gila import cells, devices, layout, render
from gila.errors import GilaError
from gila.layout import schmitt
from gila.layout.magic import (DIFF_SPACING, IMPLANT_ENCLOSURE, SPACING, WELL_ENCLOSURE, WELL_TO_NDIFF, Box, Mos, Tap,
                               nanometres, union)

FOLDER = Path("build/area")
SCRIPT, RESULTS, LOG = "boxes.tcl", "boxes.txt", "boxes.log"  # in a run folder of its own under FOLDER
DONE = "gila area: device boxes written"
CELLS = ("gila_hv", "gila_control", "gila_schmitt")
NETS = {"d": "d", "g": "g", "s": "s", "b": "b"}

# FLOORPLAN, NM
# Wiring channels grow every row of devices by half its bare height. The Schmitt trigger as gila/layout
# routes it is a fifth taller than its bare rows here, though diffusion sharing makes it a sixth narrower,
# and the control holds more nets per device.
ROUTING = 0.5
THICK_SPACING = 310  # the thick generators' diff_spacing, between devices inside one ring
MOAT = 2000  # HV n-well to LV n-well (nwell.8)
ASPECT = 2.0  # longest side over shortest; longer strips are not considered, although they can be slightly smaller
WELL_TO_RING = 430  # VDDH well to the p+ ring: 0.76 um between the taps (diff/tap.20) less the well's 0.33 um
RING_TO_THIN = 825  # MV diffusion to LV n-well (hvi.5 + nsd/psd.5)
GAPS = {frozenset(("hv_pmos", "hv_nmos")): WELL_TO_RING, frozenset(("hv_pmos", "control")): MOAT,
        frozenset(("hv_pmos", "schmitt")): MOAT, frozenset(("hv_nmos", "control")): RING_TO_THIN,
        frozenset(("hv_nmos", "schmitt")): RING_TO_THIN, frozenset(("control", "schmitt")): WELL_TO_NDIFF}


@dataclass(frozen=True)
class Thick:
    """A thick device as Magic's generator draws it, in nm: without a ring, and with its own ring (and well)."""
    core: Box
    ring: Box

    def margins(self):
        return (self.core.left - self.ring.left, self.core.bottom - self.ring.bottom,
                self.ring.right - self.core.right, self.ring.top - self.core.top)


@dataclass(frozen=True)
class Block:
    name: str
    width: int
    height: int


# DESIGN POINTS
def sizes(cell, name, device):
    where = f"design point of {cell}: devices.{name}"
    if not isinstance(device, dict) or any(key not in device for key in ("model", "w", "l", "nf")):
        raise GilaError(f"{where} must hold model, w, l and nf")
    try:
        kind = devices.of_model(device["model"])
    except GilaError as error:
        raise GilaError(f"{where}: {error}") from None
    return kind, device["w"], device["l"], device["nf"]


def devices_of(points):
    """(cell, name, kind, w, l, nf) of every device in gila_hv and gila_control."""
    missing = [cell for cell in CELLS if cell not in points]
    if missing:
        raise GilaError(f"the area estimate needs the design points of {', '.join(missing)}; run make size")
    for cell in CELLS:
        if not isinstance(points[cell], dict) or not isinstance(points[cell].get("devices"), dict):
            raise GilaError(f"design point of {cell}: devices must map device names to sizes")
    return [(cell, name, *sizes(cell, name, device)) for cell in CELLS[:2] for name, device in points[cell]["devices"].items()]


# THICK DEVICES FROM MAGIC
def key(model, w, l, nf):
    return f"{model}_w{nanometres(w)}_l{nanometres(l)}_nf{nf}"


def parameters(w, l, nf):
    # Gate contacts on one side only, as gila/layout draws its rows.
    return f"w {w / nf:.3f} l {l:.3f} nf {nf} m 1 topc 1 botc 0"


def load_entry(path, wanted):
    try:
        entry = json.loads(path.read_text())
        boxes = {name: Box(*(int(value) for value in entry[name])) for name in ("core", "ring")}
    except FileNotFoundError:
        return None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError, ValueError) as error:
        raise GilaError(f"{path}: not a device box ({type(error).__name__}: {error}); delete it to draw the device again") from None
    if entry.get("parameters") != wanted:
        return None
    if not all(box.width > 0 and box.height > 0 for box in boxes.values()) or not boxes["ring"].covers(boxes["core"]):
        raise GilaError(f"{path}: the ring box does not hold the device box; delete it to draw the device again")
    return Thick(**boxes)


def thick_boxes(wanted, root="."):
    """{(model, w, l, nf): Thick}, from build/area where drawn before and from one Magic run for the rest."""
    folder = Path(root, FOLDER)
    found, missing = {}, {}
    for model, w, l, nf in sorted(set(wanted)):
        path = folder / f"{key(model, w, l, nf)}.json"
        entry = load_entry(path, parameters(w, l, nf))
        if entry is None:
            missing[(model, w, l, nf)] = path
        else:
            found[(model, w, l, nf)] = entry
    if missing:
        found |= generate(missing, root)
    return found


def generate(missing, root):
    # Sizing workers run side by side, each in a run folder of its own; one that draws cleanly is removed
    Path(root, FOLDER).mkdir(parents=True, exist_ok=True)
    made = tempfile.mkdtemp(prefix=f"run_{os.getpid()}_", dir=Path(root, FOLDER))
    run = Path(os.path.relpath(made, root))
    script, results, log = run / SCRIPT, run / RESULTS, run / LOG
    lines = ["units internal", f"set out [open {results.as_posix()} w]", 'puts $out "unit [cif scale out]"']
    for index, (model, w, l, nf) in enumerate(missing):
        channel = devices.of_model(model).layer
        # Magic names a generated cell by a weak hash of its parameter values, and two devices can share a
        # name, so the second would be drawn into the first cell. Each cell is renamed at once.
        lines += [f"foreach guard {{0 1}} {{",
                  f"    set made [magic::gencell_makecell sky130::{model} {parameters(w, l, nf)} guard $guard]",
                  f"    set cell gila_area_{index}_$guard",
                  "    cellname rename $made $cell",
                  "    load $cell",
                  "    select top cell",
                  "    set whole [select bbox]",
                  "    select clear",
                  "    select area *,-nwell",
                  "    set core [select bbox]",
                  "    select clear",
                  f"    select area {channel}",
                  "    set gate [select bbox]",
                  "    select clear",
                  f'    puts $out "{key(model, w, l, nf)} $guard $whole $core $gate"',
                  "}"]
    lines += ["close $out", f'puts "{DONE}"', "quit -noprompt", ""]
    Path(root, script).write_text("\n".join(lines))
    layout.run_magic(script, log, [results], DONE, root)
    found = read_results(Path(root, results), missing, log)
    shutil.rmtree(made)
    return found


def read_results(path, missing, log):
    """Check each drawn gate against its sizes and cache the boxes; returns {(model, w, l, nf): Thick}."""
    lines = path.read_text().splitlines()
    try:
        unit = 1000 * float(lines[0].split()[1])  # nm per internal unit
        rows = {}
        for line in lines[1:]:
            name, guard, *values = line.split()
            rows[name, int(guard)] = [round(int(value) * unit) for value in values]
    except (IndexError, ValueError):
        raise GilaError(f"{path}: unreadable line from Magic; see {log}") from None

    found = {}
    for (model, w, l, nf), target in missing.items():
        name = key(model, w, l, nf)
        if (name, 0) not in rows or (name, 1) not in rows or any(len(rows[name, guard]) != 12 for guard in (0, 1)):
            raise GilaError(f"Magic drew no boxes of {name}; see {log}")
        _, core, gate = (Box(*rows[name, 0][index:index + 4]) for index in (0, 4, 8))
        ring = Box(*rows[name, 1][:4])
        # The generator prints its own errors and draws on, so a device is checked by its gate.
        if abs(gate.height - nanometres(w / nf)) > 5 or gate.width < nf * nanometres(l) - 5 or not ring.covers(core):
            raise GilaError(f"Magic's generator drew {name} with a gate of {gate.width} x {gate.height} nm; see {log}")
        entry = {"model": model, "w": w, "l": l, "nf": nf, "parameters": parameters(w, l, nf),
                 "core": [core.left, core.bottom, core.right, core.top], "ring": [ring.left, ring.bottom, ring.right, ring.top]}
        # Written whole in the run folder and then renamed, as another worker may be reading the cache
        partial = path.parent / target.name
        partial.write_text(json.dumps(entry, indent=2) + "\n")
        os.replace(partial, target)
        found[(model, w, l, nf)] = Thick(core, ring)
    return found


def ring_block(boxes):
    """Interior (width, height) of one row of devices inside a shared ring, and the ring's margins on each side."""
    width = sum(box.core.width for box in boxes) + THICK_SPACING * (len(boxes) - 1)
    height = max(box.core.height for box in boxes)
    margins = [max(box.margins()[side] for box in boxes) for side in range(4)]
    return width, height, margins


# THIN DEVICES AS GILA/LAYOUT DRAWS THEM
def thin_device(cell, name, kind, w, l, nf):
    try:
        return Mos(name, kind.model, nanometres(w), nanometres(l), nf, NETS)
    except GilaError as error:
        raise GilaError(f"design point of {cell}: devices.{error}") from None


def footprint(item):
    boxes = [item.diffusion.grown(IMPLANT_ENCLOSURE)] + [box for _, box, _ in item.shapes()]
    if isinstance(item, Mos) and item.model.polarity == "p":
        boxes.append(item.well)
    if isinstance(item, Tap) and item.polarity == "n":
        boxes.append(item.diffusion.grown(WELL_ENCLOSURE))
    return union(boxes)


def place(items, edge, facing):
    """Items side by side from x = 0, diffusions DIFF_SPACING apart; returns the row's footprint."""
    cursor = 0
    for item in items:
        item.edge, item.facing = edge, facing
        item.x = cursor + item.half_span
        cursor = item.diffusion.right + DIFF_SPACING
    return union(footprint(item) for item in items)


def row_pair(upper, lower):
    """Bare footprint of a PMOS row over an NMOS row, gates facing, each row with a tap at either end."""
    rows = []
    for members, polarity in ((upper, "n"), (lower, "p")):
        rows.append([Tap(polarity, "b")] + members + [Tap(polarity, "b")] if members else [])
    upper, lower = rows
    if not upper or not lower:
        return place(upper or lower, 0, 1)
    below = place(lower, 0, 1)
    pads = max(item.contact_y + item.gate_pad("metal1")[1] // 2 for item in lower if isinstance(item, Mos))
    above = place(upper, 0, -1)
    well = min(item.well.bottom for item in upper if isinstance(item, Mos))
    upper_pads = min(item.contact_y - item.gate_pad("metal1")[1] // 2 for item in upper if isinstance(item, Mos))
    separation = max(WELL_TO_NDIFF - well, pads + SPACING["metal1"] - upper_pads, 0)
    return below.union(above.shifted(0, separation))


def spread(items, count):
    """The items in count rows of nearly equal length, widest first."""
    rows = [[] for _ in range(count)]
    lengths = [0] * count
    for item in sorted(items, key=lambda item: (-item.half_span, item.name)):
        index = lengths.index(min(lengths))
        rows[index].append(item)
        lengths[index] += 2 * item.half_span + DIFF_SPACING
    return rows


def control_block(thin, count):
    """Bare (width, height) of the thin devices in count row pairs."""
    pmos = [item for item in thin if item.model.polarity == "p"]
    nmos = [item for item in thin if item.model.polarity == "n"]
    pairs = [row_pair(upper, lower) for upper, lower in zip(spread(pmos, count), spread(nmos, count)) if upper or lower]
    return max(pair.width for pair in pairs), sum(pair.height for pair in pairs)


def schmitt_box(point):
    cell = cells.get("gila_schmitt")
    return schmitt.draw(point, "design point of gila_schmitt", render.nets(cell), cell.uses()).bbox()


# FLOORPLAN
def floorplans(blocks):
    """(width, height, moat area, arrangement) of every slicing floorplan of the blocks, joined side by side (|) or stacked (/)."""
    if len(blocks) == 1:
        yield blocks[0].width, blocks[0].height, 0, blocks[0].name
        return
    first, rest = blocks[0], blocks[1:]
    for mask in range(2 ** len(rest)):
        left = [first] + [block for index, block in enumerate(rest) if mask >> index & 1]
        right = [block for index, block in enumerate(rest) if not mask >> index & 1]
        if not right:
            continue
        gap = max(GAPS[frozenset((a.name, b.name))] for a in left for b in right)
        moat = gap if gap == MOAT else 0
        for width, height, moats, arrangement in floorplans(left):
            for other_width, other_height, other_moats, other in floorplans(right):
                yield (width + gap + other_width, max(height, other_height),
                       moats + other_moats + moat * min(height, other_height), f"({arrangement} | {other})")
                yield (max(width, other_width), height + gap + other_height,
                       moats + other_moats + moat * min(width, other_width), f"({arrangement} / {other})")


def best_floorplan(blocks):
    plans = [plan for plan in floorplans(blocks) if max(plan[:2]) <= ASPECT * min(plan[:2])]
    return min(plans, key=lambda plan: (plan[0] * plan[1], plan[0], plan[2], plan[3]), default=None)


# ESTIMATE
def thick_blocks(thick, root="."):
    """Blocks of the thick NMOS in their ring and the thick PMOS in their well and ring, with their parts in nm2.

    thick holds (cell, name, kind, w, l, nf) of each thick device.
    """
    boxes = thick_boxes([(kind.model, w, l, nf) for _, _, kind, w, l, nf in thick], root)
    blocks, parts, routing = [], {}, 0
    for polarity, name, enclosure in (("n", "hv_nmos", "ring"), ("p", "hv_pmos", "well_ring")):
        group = [boxes[(kind.model, w, l, nf)] for _, _, kind, w, l, nf in thick if kind.polarity == polarity]
        if not group:
            continue
        width, height, (left, bottom, right, top) = ring_block(group)
        outer = Block(name, width + left + right, math.ceil(height * (1 + ROUTING)) + bottom + top)
        blocks.append(outer)
        parts[f"{name}_devices"] = width * height
        routing += width * height * ROUTING
        parts[f"{name}_{enclosure}"] = outer.width * outer.height - width * height * (1 + ROUTING)
    return blocks, parts, routing


def estimate(points, root="."):
    """Bounding-box area of gila_fe in um2, part by part, from the design points {cell: point} of its three cells."""
    found = devices_of(points)
    thick = [item for item in found if item[2].oxide == "thick"]
    thin = [thin_device(cell, name, kind, w, l, nf) for cell, name, kind, w, l, nf in found if kind.oxide == "thin"]
    drawn = schmitt_box(points["gila_schmitt"])

    fixed, parts, routing = thick_blocks(thick, root)
    fixed.append(Block("schmitt", drawn.width, drawn.height))
    parts["schmitt"] = drawn.width * drawn.height

    best = None
    for count in range(1, max(1, len(thin)) + 1):
        width, height = control_block(thin, count) if thin else (0, 0)
        blocks = fixed + ([Block("control", width, math.ceil(height * (1 + ROUTING)))] if thin else [])
        plan = best_floorplan(blocks)
        if plan is not None and (best is None or plan[0] * plan[1] < best[0][0] * best[0][1]):
            best = (plan, width, height)
    if best is None:
        raise GilaError(f"no floorplan of the front end keeps its sides within {ASPECT:g} to 1")
    (total_width, total_height, moats, _), width, height = best
    parts["control_devices"] = width * height
    parts["routing"] = routing + width * height * ROUTING
    parts["moats"] = moats
    total = total_width * total_height
    parts["spacing_and_unused"] = total - sum(parts.values())
    parts["total"] = total
    return {name: round(value / 1e6, 1) for name, value in parts.items()}


def thick_cell(points, root="."):
    """Bounding-box area of gila_hv in um2: its two ring blocks in their best floorplan."""
    thick = [item for item in devices_of(points) if item[0] == "gila_hv"]
    if not thick or any(kind.oxide != "thick" for _, _, kind, *_ in thick):
        raise GilaError("design point of gila_hv: the area estimate needs thick devices only")
    blocks, _, _ = thick_blocks(thick, root)
    plan = best_floorplan(blocks)
    if plan is None:
        raise GilaError(f"no floorplan of gila_hv keeps its sides within {ASPECT:g} to 1")
    return round(plan[0] * plan[1] / 1e6, 1)
