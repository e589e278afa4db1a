import math
from dataclasses import dataclass, field

from gila import devices
from gila.errors import GilaError

GRID = 5  # nm, Magic's internal unit for sky130A

# KIT RULES AND GENERATOR GEOMETRY, NM
LICON = 170
DIFF_ENCLOSURE = 60  # diffusion around a licon, as the generator draws it
GATE_TO_DIFF_CONTACT = 145
GATE_EXTENSION = 130
POLY_ENCLOSURE = 80  # poly around a licon
LI_ENCLOSURE = 80  # local interconnect past a licon, along the pad
M1_ALONG = 60  # metal1 past an mcon, along the pad
M1_ACROSS = 30
EFFECTIVE_LENGTH_MIN = 185  # the generator's min_effl: fingers of shorter gates keep this pitch
DIFF_SPACING = 270
IMPLANT_ENCLOSURE = 125  # nsdm and psdm around diffusion, which the GDS carries
WELL_ENCLOSURE = 180
WELL_TO_NDIFF = 340
SPACING = {"poly": 210, "locali": 170, "metal1": 140, "metal2": 140, "metal3": 300}
VIA1 = 260  # Magic's via1 box, the cut with its enclosure
VIA2 = 280
VIA_END = 50  # wire past a via's box along the wire
TRACK = 280  # metal2, wide enough for a via2 box
TRUNK = 330  # metal3, a via2 box and 0.025 um either side
TAP_CONTACT = 250  # length of a tap's licon strip, long enough for the tap's and metal1's minimum areas
TAP_DIFF_END = 120
SIZE_STEP = 10  # the generator centres fingers on the 5 nm grid only for widths and lengths in 10 nm steps


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    @classmethod
    def around(cls, x, y, width, height):
        return cls(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    @classmethod
    def spanning(cls, x_from, y_from, x_to, y_to):
        return cls(min(x_from, x_to), min(y_from, y_to), max(x_from, x_to), max(y_from, y_to))

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom), max(self.right, other.right), max(self.top, other.top))

    def grown(self, amount):
        return Box(self.left - amount, self.bottom - amount, self.right + amount, self.top + amount)

    def shifted(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def covers(self, other):
        return self.left <= other.left and self.bottom <= other.bottom and self.right >= other.right and self.top >= other.top

    def gap(self, other):
        """Clearance to another box, the larger of the two axes; zero where they touch, negative where they overlap."""
        return max(other.left - self.right, self.left - other.right, other.bottom - self.top, self.bottom - other.top)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom


def union(boxes):
    boxes = list(boxes)
    total = boxes[0]
    for box in boxes[1:]:
        total = total.union(box)
    return total


# GENERATOR GEOMETRY BY DEVICE LAYER, NM
GATE_TO_CONTACT = {"nmos": 275, "pmos": 320, "mvnmos": 275, "mvpmos": 320}  # the generator's gate_to_polycont
DEVICE_SPACING = {"nmos": DIFF_SPACING, "pmos": DIFF_SPACING, "mvnmos": 310, "mvpmos": 310}  # its diff_spacing
WELL_AROUND = {"pmos": WELL_ENCLOSURE, "mvpmos": 330}  # n-well around the diffusion (diff/tap.8, diff/tap.17)
TAP_CLEARANCE = {"mvnmos": 370, "mvpmos": 270}  # diffusion to a guard ring's tap (diff/tap.15b, diff/tap.3)


@dataclass(frozen=True)
class Model:
    polarity: str  # "n" or "p"
    channel_layer: str  # Magic's type for the gate area
    gate_to_contact: int
    length_min: int
    width_min: int

    @property
    def thick(self):
        return self.channel_layer.startswith("mv")

    @property
    def spacing(self):
        return DEVICE_SPACING[self.channel_layer]

    @property
    def tap_clearance(self):
        if self.channel_layer not in TAP_CLEARANCE:
            raise GilaError(f"a {self.channel_layer} device gets no guard ring here; only thick devices do")
        return TAP_CLEARANCE[self.channel_layer]


def model_of(name, model):
    """Layout geometry of a kit model, from the device table."""
    try:
        kind = devices.of_model(model)
    except GilaError:
        kind = None
    if kind is None or kind.layer not in GATE_TO_CONTACT:
        known = [item.model for item in devices.KINDS if item.layer in GATE_TO_CONTACT]
        raise GilaError(f"{name}.model = {model} has no layout here (known: {', '.join(known)})")
    return Model(kind.polarity, kind.layer, GATE_TO_CONTACT[kind.layer], nanometres(kind.length_min), nanometres(kind.width_min))


def microns(value):
    return f"{value / 1000:.3f}um"


def nanometres(value):
    return int(round(value * 1000))


class Mos:
    """A transistor from Magic's generator, placed by the centre of its fingers (x) and by its diffusion edge on the gate side.

    facing is +1 where the gate contacts lie above the diffusion and -1 where they lie below. The contact columns
    alternate drain and source from the left, starting with the source where the device is flipped.
    width is the total over all fingers, in nm, as the schematic's W.
    """

    def __init__(self, name, model, width, length, fingers, nets):
        self.name, self.model_name, self.model = name, model, model_of(name, model)
        self.width, self.length, self.fingers, self.nets = width, length, fingers, nets
        self.finger_width = width // fingers
        if self.finger_width * fingers != width or self.finger_width % SIZE_STEP:
            raise GilaError(f"{name}.w = {width / 1000:g} um in {fingers} fingers is off the {SIZE_STEP / 1000:g} um grid a finger")
        if self.finger_width < self.model.width_min:
            raise GilaError(f"{name}.w = {width / 1000:g} um in {fingers} fingers is below the kit's "
                            f"{self.model.width_min / 1000:g} um a finger")
        if length % SIZE_STEP or length < self.model.length_min:
            raise GilaError(f"{name}.l = {length / 1000:g} um must be at least {self.model.length_min / 1000:g} um "
                            f"on the {SIZE_STEP / 1000:g} um grid")
        half = length / 2 if fingers == 1 else max(length, EFFECTIVE_LENGTH_MIN) / 2
        self.reach = GRID * math.ceil((half + GATE_TO_DIFF_CONTACT) / GRID)  # finger centre to contact centre
        self.x, self.edge, self.facing, self.flipped = 0, 0, 1, False

    # GEOMETRY
    @property
    def half_span(self):
        return self.fingers * self.reach + LICON // 2 + DIFF_ENCLOSURE

    @property
    def outer_end(self):
        return self.edge - self.facing * self.finger_width

    @property
    def diffusion(self):
        return Box.spanning(self.x - self.half_span, self.edge, self.x + self.half_span, self.outer_end)

    @property
    def contact_y(self):
        return self.edge + self.facing * self.model.gate_to_contact

    def column_net(self, index):
        return self.nets["d" if (index % 2 == 0) != self.flipped else "s"]

    @property
    def columns(self):
        return [(self.x + (2 * index - self.fingers) * self.reach, self.column_net(index)) for index in range(self.fingers + 1)]

    @property
    def gates(self):
        return [self.x + (2 * index + 1 - self.fingers) * self.reach for index in range(self.fingers)]

    def gate_pad(self, layer):
        """Width and height of one gate contact's pad on poly, locali or metal1, or of its cut (licon)."""
        cut = max(self.length - 2 * POLY_ENCLOSURE, LICON)
        return {"poly": (cut + 2 * POLY_ENCLOSURE, LICON + 2 * POLY_ENCLOSURE),
                "locali": (cut + 2 * LI_ENCLOSURE, LICON),
                "metal1": (cut + 2 * M1_ALONG, LICON + 2 * M1_ACROSS),
                "licon": (cut, LICON)}[layer]

    @property
    def well(self):
        """The n-well that the generator draws around a PMOS: diffusion and gate stems grown by 0.18 um."""
        stems = Box.spanning(self.x - self.half_span, self.contact_y, self.x + self.half_span, self.outer_end - self.facing * GATE_EXTENSION)
        return self.diffusion.union(stems).grown(WELL_AROUND[self.model.channel_layer])

    def shapes(self):
        """Poly, local interconnect and metal1 that the generator draws, with their nets."""
        diffusion = self.diffusion
        for x, net in self.columns:
            yield "metal1", Box(x - LICON // 2 - M1_ACROSS, diffusion.bottom, x + LICON // 2 + M1_ACROSS, diffusion.top), net
            overhang = LI_ENCLOSURE - DIFF_ENCLOSURE
            yield "locali", Box(x - LICON // 2, diffusion.bottom - overhang, x + LICON // 2, diffusion.top + overhang), net
        for x in self.gates:
            for layer in ("poly", "locali", "metal1"):
                yield layer, Box.around(x, self.contact_y, *self.gate_pad(layer)), self.nets["g"]
            far = self.outer_end - self.facing * GATE_EXTENSION
            yield "poly", Box.spanning(x - self.length // 2, far, x + self.length // 2, self.contact_y), self.nets["g"]

    def parameters(self):
        above = self.facing > 0
        # min_allc 0 keeps the generator from staggering the contacts of short fingers to both
        # sides; every contact stays on the channel side and a gate bar joins them.
        return (f"w {self.finger_width / 1000:.3f} l {self.length / 1000:.3f} nf {self.fingers} m 1 guard 0 "
                f"topc {int(above)} botc {int(not above)} min_allc 0")

    @property
    def gate_box(self):
        """All fingers' gate area, in nm."""
        diffusion = self.diffusion
        return Box(self.gates[0] - self.length // 2, diffusion.bottom, self.gates[-1] + self.length - self.length // 2, diffusion.top)

    def gate_area(self):
        """Size of the generator's gate area in Magic's internal units, checked after each device is drawn."""
        return ((2 * (self.fingers - 1) * self.reach + self.length) // GRID, self.finger_width // GRID)


class Tap:
    """A well or substrate tap: one licon strip with local interconnect and metal1, placed in a row like a device."""

    def __init__(self, polarity, net):
        self.polarity, self.net = polarity, net
        self.x, self.edge, self.facing = 0, 0, 1
        self.half_span = LICON // 2

    @property
    def diffusion(self):
        far = self.edge - self.facing * (TAP_CONTACT + 2 * TAP_DIFF_END)
        return Box.spanning(self.x - LICON // 2, self.edge, self.x + LICON // 2, far)

    @property
    def contact(self):
        diffusion = self.diffusion
        return Box.around(self.x, (diffusion.bottom + diffusion.top) // 2, LICON, TAP_CONTACT)

    @property
    def pad(self):
        contact = self.contact
        return Box(contact.left - M1_ACROSS, contact.bottom - M1_ALONG, contact.right + M1_ACROSS, contact.top + M1_ALONG)

    @property
    def outer_end(self):
        return self.pad.bottom if self.facing > 0 else self.pad.top

    @property
    def columns(self):
        return [(self.x, self.net)]

    def shapes(self):
        contact = self.contact
        yield "metal1", self.pad, self.net
        yield "locali", Box(contact.left, contact.bottom - LI_ENCLOSURE, contact.right, contact.top + LI_ENCLOSURE), self.net

    def paint(self, layout):
        layout.paint("nsd" if self.polarity == "n" else "psd", self.diffusion)
        for layer, box, net in self.shapes():
            layout.paint(layer, box, net)
        layout.contact("mcon", self.contact)
        layout.contact("nsc" if self.polarity == "n" else "psc", self.contact)


# GUARD RING, NM
RING_TAP = 290  # tap width: a licon and 0.06 um of tap either side
RING_LI_INSET = 60
RING_M1_INSET = 30
RING_CORNER = 200  # each side's contacts stop this far short of the hole's corner, clear of the next side's
RING_HVI = 185  # thick-oxide marker that Magic grows around the ring's tap
POLY_TO_TAP = 55
GATE_CONTACT_TO_TAP = {"n": 190, "p": 235}  # licon.14, and licon.9 with psdm.5a for a p+ tap
RING_WELL = 330  # n-well around an HV n+ tap (diff/tap.19)
RING_TO_RING = 760  # n+ tap in the HV well to the p+ tap outside it (diff/tap.20 with diff/tap.17 and .19)


class Ring:
    """A closed thick-oxide tap ring around the box hole: p+ in the substrate, or n+ with the n-well that it taps,
    contacted all round and strapped in metal1."""

    def __init__(self, hole, polarity, net):
        self.hole, self.polarity, self.net = hole, polarity, net
        self.outer = hole.grown(RING_TAP)

    def frame(self, inset):
        """The four sides of the ring, inset from both of its edges."""
        outer, inner = self.outer.grown(-inset), self.hole.grown(inset)
        return {"bottom": Box(outer.left, outer.bottom, outer.right, inner.bottom),
                "top": Box(outer.left, inner.top, outer.right, outer.top),
                "left": Box(outer.left, inner.bottom, inner.left, inner.top),
                "right": Box(inner.right, inner.bottom, outer.right, inner.top)}

    def strap(self, side):
        return self.frame(RING_M1_INSET)[side]

    def contacts(self):
        hole, sides = self.hole, self.frame(RING_LI_INSET)
        yield Box(hole.left + RING_CORNER, sides["bottom"].bottom, hole.right - RING_CORNER, sides["bottom"].top)
        yield Box(hole.left + RING_CORNER, sides["top"].bottom, hole.right - RING_CORNER, sides["top"].top)
        yield Box(sides["left"].left, hole.bottom + RING_CORNER, sides["left"].right, hole.top - RING_CORNER)
        yield Box(sides["right"].left, hole.bottom + RING_CORNER, sides["right"].right, hole.top - RING_CORNER)

    def shapes(self):
        for layer, inset in (("locali", RING_LI_INSET), ("metal1", RING_M1_INSET)):
            for box in self.frame(inset).values():
                yield layer, box, self.net

    def paint(self, layout):
        layout.rings.append(self)
        for box in self.frame(0).values():
            layout.paint("mvnsd" if self.polarity == "n" else "mvpsd", box)
        for layer, box, net in self.shapes():
            layout.paint(layer, box, net)
        for box in self.contacts():
            layout.contact("mvnsc" if self.polarity == "n" else "mvpsc", box)
            layout.contact("mcon", box)
        if self.polarity == "n":
            layout.paint("nwell", self.outer.grown(RING_WELL))
        else:
            layout.extent(self.outer.grown(RING_HVI))


@dataclass
class Layout:
    cell: str
    devices: list = field(default_factory=list)
    shapes: list = field(default_factory=list)  # (layer, Box, net)
    contacts: list = field(default_factory=list)  # (layer, Box), painted after the wiring
    ports: list = field(default_factory=list)  # (name, layer, Box, direction, use)
    extents: list = field(default_factory=list)  # layers that Magic grows from painted ones, for the bounding box
    rings: list = field(default_factory=list)

    def extent(self, box):
        self.extents.append(box)

    def paint(self, layer, box, net=None):
        self.shapes.append((layer, box, net))

    def contact(self, layer, box):
        self.contacts.append((layer, box))

    def via1(self, x, y, net):
        # Both metals run past the via along the track, so that stubs of two nets can reach
        # adjacent tracks in one column.
        self.paint("metal1", Box.around(x, y, VIA1 + 2 * VIA_END, VIA1), net)
        self.paint("metal2", Box.around(x, y, VIA1 + 2 * VIA_END, VIA1), net)
        self.contact("via1", Box.around(x, y, VIA1, VIA1))

    def via2(self, x, y, net):
        self.paint("metal2", Box.around(x, y, VIA2 + 2 * VIA_END, VIA2), net)
        self.paint("metal3", Box.around(x, y, TRUNK, VIA2 + 2 * VIA_END), net)
        self.contact("via2", Box.around(x, y, VIA2, VIA2))

    def port(self, name, layer, box, direction, use):
        self.ports.append((name, layer, box, direction, use))

    def add(self, device):
        self.devices.append(device)

    # CHECKS
    def wiring(self):
        for device in self.devices:
            yield from device.shapes()
        yield from ((layer, box, net) for layer, box, net in self.shapes if layer in SPACING)

    def check(self):
        """Raises on the first two shapes of one layer that neither overlap nor keep the layer's spacing.

        Two shapes of one net may come closer where a third of that net fills the gap between them.
        """
        by_layer = {}
        for layer, box, net in self.wiring():
            by_layer.setdefault(layer, []).append((box, net))
        for layer, shapes in by_layer.items():
            spacing = SPACING[layer]
            shapes.sort(key=lambda item: item[0].left)
            for index, (box, net) in enumerate(shapes):
                for other, other_net in shapes[index + 1:]:
                    if other.left - box.right >= spacing:
                        break
                    gap = box.gap(other)
                    if gap >= spacing or (net == other_net and (gap <= 0 or self.filled(box, other, net, shapes))):
                        continue
                    raise GilaError(f"{self.cell}: {layer} of {net} and {other_net} closer than "
                                    f"{spacing / 1000:g} um near ({microns(box.left)}, {microns(box.bottom)})")

    @staticmethod
    def filled(box, other, net, shapes):
        between = Box.spanning(max(box.left, other.left), max(box.bottom, other.bottom),
                               min(box.right, other.right), min(box.top, other.top))
        return any(own_net == net and own.covers(between) for own, own_net in shapes)

    def bbox(self):
        boxes = [box for _, box, _ in self.shapes] + [device.diffusion.grown(IMPLANT_ENCLOSURE) for device in self.devices]
        boxes += [device.well for device in self.devices if device.model.polarity == "p"]
        return union(boxes + self.extents)

    def gate_boxes(self):
        """{device: {"model", "box"}}, each device's gate area in um as the GDS places it."""
        origin = self.bbox()
        found = {}
        for device in self.devices:
            box = device.gate_box.shifted(-origin.left, -origin.bottom)
            found[device.name] = {"model": device.model_name, "box": [value / 1000 for value in
                                                                      (box.left, box.bottom, box.right, box.top)]}
        return found

    # TCL
    def tcl(self, mag, gds, done):
        origin = self.bbox()

        def box(rect):
            rect = rect.shifted(-origin.left, -origin.bottom)
            return f"box values {microns(rect.left)} {microns(rect.bottom)} {microns(rect.right)} {microns(rect.top)}"

        lines = [DEVICE_PROC.strip(), "", "units internal", f"cellname create {self.cell}", f"load {self.cell}", "", "# DEVICES"]
        for device in self.devices:
            centre = device.diffusion
            x, y = device.x - origin.left, (centre.bottom + centre.top) // 2 - origin.bottom
            width, height = device.gate_area()
            lines.append(f"device {device.name} {device.model_name} {device.model.channel_layer} {self.cell} "
                         f"{microns(x)} {microns(y)} {{{device.parameters()}}} {width} {height}")
        lines += ["", "# WIRING"]
        lines += [f"{box(rect)}; paint {layer}" for layer, rect, _ in self.shapes]
        lines += ["", "# CONTACTS AND VIAS"]
        lines += [f"{box(rect)}; paint {layer}" for layer, rect in self.contacts]
        lines += ["", "# PORTS"]
        for index, (name, layer, rect, direction, use) in enumerate(self.ports, start=1):
            lines.append(f"{box(rect)}; label {name} c {layer}; port make {index}; port class {direction}; port use {use}")
        # Write the GDS first: save with a path renames the cell after the path.
        lines += ["", "# SAVE", f"gds write {gds}", f"save {mag}", f'puts "{done}"', "quit -noprompt", ""]
        return "\n".join(lines)


DEVICE_PROC = """
# Generate a device, check its gate area against the expected size and drop it, flattened, with
# the centre of that area at x y.
proc device {name model channel parent x y parameters width height} {
    set cell [magic::gencell_makecell sky130::$model {*}$parameters]
    load $cell
    select top cell
    box values {*}[select bbox]
    select clear
    select area $channel
    lassign [select bbox] left bottom right top
    select clear
    if {$right - $left != $width || $top - $bottom != $height} {
        error "$name: the generator drew a gate area of [expr {$right - $left}] x [expr {$top - $bottom}], not $width x $height"
    }
    load $parent
    set instance [getcell $cell child [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}] parent $x $y]
    select cell $instance
    flatten -doinplace
    select clear
    cellname delete $cell
}
"""
