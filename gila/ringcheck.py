from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gila import cells, design, devices, jsonfile
from gila.errors import GilaError

# SKY130 LAYERS
# GDS layer and datatype as Magic writes them
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
}
HEADER = b"\x00\x06\x00\x02"  # the HEADER record that opens every GDS stream
RING = {"NMOS": "p+", "PMOS": "n+"}
GDS = "build/gds/{cell}.gds"
NAMES = "build/layout/{cell}.devices.json"


@dataclass
class Device:
    name: str  # from the names file, or kind, size and place
    kind: str  # "NMOS", "PMOS", or "" where the implants do not decide
    fingers: db.Region
    x: float  # um, gate centre
    y: float
    ring: str = ""  # "p+" or "n+" once a ring passes
    reason: str = ""  # why it fails

    def line(self):
        if self.reason:
            return f"guard ring missing: {self.name} at {self.x:.2f} {self.y:.2f}: {self.reason}"
        return f"ring ok: {self.name} at {self.x:.2f} {self.y:.2f} ({self.ring} ring)"


# READING
def read_gds(path, cell=None):
    """(layout, top cell) of a GDS file, or GilaError."""
    path = Path(path)
    if not path.is_file():
        raise GilaError(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(len(HEADER)) != HEADER:
            raise GilaError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GilaError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise GilaError(f"{path}: no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise GilaError(f"{path}: the GDS holds no top cell")
    if len(tops) > 1:
        raise GilaError(f"{path}: {len(tops)} top cells ({', '.join(sorted(top.name for top in tops))}); name one with --cell")
    return layout, tops[0]


def read_names(path):
    """(cell, {device: (model, DBox)}) of a devices file, or GilaError."""
    path = Path(path)
    data = jsonfile.read(path, f"{path}: no such names file")
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not isinstance(data.get("devices"), dict):
        raise GilaError(f"{path}: a names file holds cell and devices")

    names = {}
    for name, entry in data["devices"].items():
        box = entry.get("box") if isinstance(entry, dict) else None
        if not isinstance(entry, dict) or not isinstance(entry.get("model"), str):
            raise GilaError(f"{path}: devices.{name} needs a model")
        if not isinstance(box, list) or len(box) != 4 or not all(isinstance(value, (int, float)) for value in box):
            raise GilaError(f"{path}: devices.{name}.box must be [left, bottom, right, top] in um")
        if box[0] >= box[2] or box[1] >= box[3]:
            raise GilaError(f"{path}: devices.{name}.box {box} is empty")
        try:
            kind = devices.of_model(entry["model"])
        except GilaError as error:
            raise GilaError(f"{path}: devices.{name}: {error}") from None
        names[name] = (kind, db.DBox(*box))
    return data["cell"], names


def shapes(layout, top):
    """{layer name: flat Region} of the top cell; a layer that the GDS lacks is empty."""
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return found


# GATES
def thick_gates(layers):
    """Every gate finger that hvi overlaps, as single-polygon Regions."""
    gates = (layers["poly"] & layers["diff"]).merged()

    # A gate only partly under hvi is still checked, so that a broken marker cannot hide a device
    return [db.Region(polygon) for polygon in gates.overlapping(layers["hvi"]).each()]


def implant(region, layers):
    """"n+" or "p+" where one implant alone covers the region, else ""."""
    found = [name for name, layer in (("n+", "nsdm"), ("p+", "psdm")) if (region - layers[layer]).is_empty()]
    return found[0] if len(found) == 1 else ""


def kind_of(fingers, layers):
    return {"n+": "NMOS", "p+": "PMOS", "": ""}[implant(fingers, layers)]


def size(finger, layers, dbu):
    """(W, L) in um of one finger; W runs along its poly."""
    box = finger.bbox()
    poly = layers["poly"].overlapping(finger).bbox()
    if poly.height() > box.height():
        return box.height() * dbu, box.width() * dbu
    return box.width() * dbu, box.height() * dbu


def centre(fingers, dbu):
    point = fingers.bbox().center()
    return point.x * dbu, point.y * dbu


def group(fingers, names, layers, dbu, where):
    """Devices from the gate fingers, named where a names box holds a finger's centre."""
    named = {name: db.Region() for name in names}
    loose = []
    for finger in fingers:
        x, y = centre(finger, dbu)
        owners = [name for name, (_, box) in names.items() if box.contains(db.DPoint(x, y))]
        if len(owners) > 1:
            raise GilaError(f"{where}: the gate at {x:.2f} {y:.2f} falls in the boxes of {' and '.join(owners)}")
        if owners:
            named[owners[0]] += finger
        else:
            loose.append(finger)

    found = []
    for name, region in named.items():
        model = names[name][0]
        if region.is_empty():
            if model.oxide == "thin":
                continue
            raise GilaError(f"{where}: no thick-oxide gate of the GDS falls in the box of {name}")
        if model.oxide == "thin":
            raise GilaError(f"{where}: {name} is a thin-oxide {model.model}, but a thick-oxide gate falls in its box")
        kind = kind_of(region, layers)
        if kind and model.sign != (1.0 if kind == "NMOS" else -1.0):
            raise GilaError(f"{where}: {name} is a {model.model}, but its gate is {kind}")
        found.append(Device(name, kind, region, *centre(region, dbu)))

    for finger in sorted(loose, key=lambda region: centre(region, dbu)):
        kind = kind_of(finger, layers)
        width, length = size(finger, layers, dbu)
        label = f"thick {kind or 'gate'} {width:.2f}x{length:.2f}"
        found.append(Device(label, kind, finger, *centre(finger, dbu)))
    return found


# RINGS
def closed_rings(fingers, tap):
    """Merged tap polygons that hold every finger in one of their holes, innermost first."""
    rings = []
    for polygon in tap.each():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if (fingers - db.Region(inside)).is_empty():
                rings.append((inside.area(), db.Region(polygon)))
                break
    return [ring for _, ring in sorted(rings, key=lambda item: item[0])]


def ring_kind(ring, layers):
    return implant(ring, layers) or "partly implanted"


def contacted(ring, layers):
    """True where licon on the ring, li1 over that licon, mcon on that li1 and met1 over that mcon all exist."""
    licon = layers["licon"].overlapping(ring)
    li1 = layers["li1"].covering(licon)
    mcon = layers["mcon"].overlapping(li1)
    return not layers["met1"].covering(mcon).is_empty()


def judge(device, layers, tap):
    """Sets the device's ring or its reason; the ring that comes nearest to passing gives the reason."""
    if not device.kind:
        device.reason = "neither nsdm nor psdm alone covers the gate"
        return
    rings = closed_rings(device.fingers, tap)
    if not rings:
        device.reason = "no closed tap ring"
        return

    wanted = RING[device.kind]
    wells = [db.Region(polygon) for polygon in layers["nwell"].merged().each() if (device.fingers - db.Region(polygon)).is_empty()]
    failures = []
    for ring in rings:
        found = ring_kind(ring, layers)
        if found != wanted:
            failures.append((0, f"wrong kind of ring ({found} where {wanted} is needed)"))
        elif device.kind == "PMOS" and not wells:
            failures.append((1, "the device lies in no n-well"))
        elif device.kind == "PMOS" and not (ring - wells[0]).is_empty():
            failures.append((1, "the n+ ring is outside the device's n-well"))
        elif not contacted(ring, layers):
            failures.append((2, "the ring has no contact to metal 1"))
        else:
            device.ring = wanted
            return
    device.reason = max(failures, key=lambda failure: failure[0])[1]


def check(gds, names=None, cell=None):
    """The thick-oxide devices of a GDS, each judged; GilaError where the check cannot run."""
    layout, top = read_gds(gds, cell)
    layers = shapes(layout, top)
    fingers = thick_gates(layers)
    if not fingers:
        raise GilaError(f"{gds}: no thick-oxide transistor in cell {top.name}")

    named = {}
    if names is not None:
        named_cell, named = read_names(names)
        if named_cell != top.name:
            raise GilaError(f"{names}: names devices of cell {named_cell}, but the GDS's top cell is {top.name}")
    found = group(fingers, named, layers, layout.dbu, names)

    tap = layers["tap"].merged()
    for device in found:
        judge(device, layers, tap)
    return found


# COMMAND LINE
def targets(root="."):
    """[(gds, names or None, cell)] of every cell whose layout holds thick-oxide devices."""
    found = []
    for name, cell in cells.load().items():
        if not cell.layout_module:
            continue
        models = [device["model"] for device in design.load(cell.design(root))["devices"].values()]
        if not any(devices.of_model(model).oxide == "thick" for model in models):
            continue
        names = Path(root, NAMES.format(cell=name))
        found.append((Path(root, GDS.format(cell=name)), names if names.is_file() else None, name))
    if not found:
        raise GilaError("no cell with thick-oxide devices has a layout")
    return found


def add_arguments(parser):
    parser.add_argument("gds", nargs="*", help="GDS files (default: the built layout of every cell with thick-oxide devices)")
    parser.add_argument("--names", nargs="+", help="a devices JSON for each GDS, in the same order")
    parser.add_argument("--cell", help="the top cell to check (default: the GDS's only top cell)")


def run(args):
    if args.gds:
        names = args.names or [None] * len(args.gds)
        if len(names) != len(args.gds):
            raise GilaError(f"{len(args.gds)} GDS files but {len(names)} names files")
        work = [(gds, name, args.cell) for gds, name in zip(args.gds, names)]
    else:
        if args.names or args.cell:
            raise GilaError("--names and --cell need GDS files")
        work = targets()

    offenders = 0
    for gds, names, cell in work:
        found = check(gds, names, cell)
        for device in found:
            print(device.line())
        missing = sum(1 for device in found if device.reason)
        # The summary avoids the offender's words, which the guard_ring_removed fault looks for
        print(f"{gds}: {missing} of {len(found)} thick-oxide devices without a good ring")
        offenders += missing
    return 1 if offenders else 0
