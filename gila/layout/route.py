import itertools
from dataclasses import dataclass

from gila.errors import GilaError
from gila.layout.magic import (DIFF_SPACING, GATE_CONTACT_TO_TAP, GRID, LICON, M1_ACROSS, POLY_TO_TAP, RING_LI_INSET,
                               RING_M1_INSET, RING_TAP, RING_TO_RING, SPACING, TRACK, TRUNK, VIA1, VIA2, VIA_END,
                               WELL_ENCLOSURE, WELL_TO_NDIFF, Box, Layout, Mos, Ring, nanometres, union)

TRACK_PITCH = TRACK + SPACING["metal2"]
TRUNK_PITCH = TRUNK + SPACING["metal3"]
VIA_REACH = max(VIA1, VIA2) // 2 + VIA_END  # a track's end past the centre of its last via
STUB = LICON + 2 * M1_ACROSS  # metal1, as wide as a contact column's
STUB_CLEARANCE = VIA1 + SPACING["metal1"]  # stubs from the two rows this close must not overlap in height
SEPARATION_STEP = 10
SEPARATION_TRIES = 400
MIDDLE_PLACINGS = ("upper", "lower", "centre")
RING_INSET = {"locali": RING_LI_INSET, "metal1": RING_M1_INSET}


@dataclass
class Pin:
    net: str
    x: int
    end: int  # edge of the pad toward the channel
    channel: str
    side: int  # +1 where the pin reaches its channel upward


def snap(value):
    return GRID * round(value / GRID)


# DEVICES AND FLOORPLANS
def transistors(names, devices, nets, where):
    """A Mos for each named device of a design point that gila.design.load has read from where."""
    items = []
    for name in names:
        if name not in devices:
            raise GilaError(f"{where}: devices.{name} is missing")
        device = devices[name]
        try:
            items.append(Mos(name, device["model"], nanometres(device["w"]), nanometres(device["l"]), device["nf"], nets[name]))
        except GilaError as error:
            raise GilaError(f"{where}: devices.{error}") from None
    return items


def smallest(cell, floorplans, draw):
    """The layout of smallest bounding box that draw(upper, lower) gives for the floorplans that route."""
    best, failures = None, []
    for upper, lower in floorplans:
        try:
            layout = draw(upper, lower)
        except GilaError as error:
            failures.append(str(error))
            continue
        box = layout.bbox()
        if best is None or box.width * box.height < best[0]:
            best = (box.width * box.height, layout)
    if best is None:
        raise GilaError(f"{cell}: no floorplan routes: {'; '.join(failures)}")
    return best[1]


# ROW PLACEMENT
def sharing(left, right):
    """Whether right can take left's last source or drain column as its first, so that the two share diffusion."""
    if not (isinstance(left, Mos) and isinstance(right, Mos)) or left.model_name != right.model_name:
        return False
    # A gate end of the narrower device would sit against the wider one's diffusion.
    if left.finger_width != right.finger_width:
        return False
    if left.column_net(left.fingers) != right.column_net(0):
        return False
    if left.nets["g"] == right.nets["g"]:
        return True
    pitch = left.reach + right.reach
    return all(pitch - (left.gate_pad(layer)[0] + right.gate_pad(layer)[0]) / 2 >= SPACING[layer]
               for layer in ("poly", "locali", "metal1"))


def spacing(item):
    return item.model.spacing if isinstance(item, Mos) else DIFF_SPACING


def place_row(row):
    previous = None
    for item in row:
        if previous is not None and sharing(previous, item):
            item.x = previous.columns[-1][0] + item.fingers * item.reach
        else:
            left = previous.diffusion.right + max(spacing(previous), spacing(item)) if previous is not None else 0
            item.x = left + item.half_span
        previous = item


def spread(row):
    columns = {}
    for item in row:
        for x, net in item.columns:
            columns.setdefault(net, []).append(x)
    return sum(max(xs) - min(xs) for xs in columns.values())


def orient(row):
    """Flip devices so that the most neighbours share diffusion and gate bars, then so that each net's columns lie closest together."""
    devices = [item for item in row if isinstance(item, Mos)]
    best = None
    for flips in itertools.product((False, True), repeat=len(devices)):
        for device, flip in zip(devices, flips):
            device.flipped = flip
        place_row(row)
        shares = sum(sharing(left, right) for left, right in zip(row, row[1:]))
        key = (-shares, len(gate_groups(row)), spread(row), sum(flips))
        if best is None or key < best[0]:
            best = (key, flips)
    for device, flip in zip(devices, best[1]):
        device.flipped = flip
    place_row(row)


def gate_groups(row):
    """Gates joined by one bar: the fingers of a device, and neighbours that share diffusion and a gate net."""
    groups, previous = [], None
    for item in row:
        if isinstance(item, Mos):
            if groups and sharing(previous, item) and previous.nets["g"] == item.nets["g"]:
                groups[-1].extend((item, x) for x in item.gates)
            else:
                groups.append([(item, x) for x in item.gates])
        previous = item
    return groups


# CHANNELS
def vertical_order(pins):
    """Pairs (above, below) of middle-channel nets whose stubs from the two rows would otherwise cross."""
    pairs = set()
    for upper in (pin for pin in pins if pin.side < 0):
        for lower in (pin for pin in pins if pin.side > 0):
            if upper.net != lower.net and abs(upper.x - lower.x) < STUB_CLEARANCE:
                pairs.add((upper.net, lower.net))
    return pairs


def pack_tracks(segments, pairs, channel):
    """Left-edge packing of net segments into tracks, track 0 first; a net in pairs as (a, b) takes a lower track than b."""
    waiting = {net: {above for above, below in pairs if below == net} for net in segments}
    order = []
    while waiting:
        ready = sorted((net for net, above in waiting.items() if not above), key=lambda net: (segments[net][0], net))
        if not ready:
            raise GilaError(f"nets {', '.join(sorted(waiting))} cross each other in the {channel} channel; change the device order")
        order.append(ready[0])
        del waiting[ready[0]]
        for above in waiting.values():
            above.discard(ready[0])

    tracks, index = [], {}
    for net in order:
        left, right = segments[net]
        first = max((index[above] + 1 for above, below in pairs if below == net), default=0)
        for track in itertools.count(first):
            if track == len(tracks):
                tracks.append([])
            if all(left - other_right >= SPACING["metal2"] or other_left - right >= SPACING["metal2"]
                   for other_left, other_right in tracks[track]):
                tracks[track].append((left, right))
                index[net] = track
                break
    return index, len(tracks)


class TwoRows:
    """Two rows of devices whose gates face a middle channel, each row with an outer channel for sources, drains and taps.

    Nets run as metal2 tracks along the channels, reach their pins by metal1 stubs and change channel on metal3 trunks.
    upper and lower list devices and taps from left to right, PMOS above in one n-well and NMOS below. ports maps each port
    to its direction and use, and is labelled on the longest track of its net.
    """
    THICK = False  # the oxide of every device; the taps and the well are drawn for thin devices

    def __init__(self, cell, upper, lower, ports):
        self.cell, self.upper, self.lower, self.ports = cell, upper, lower, ports
        for row, polarity, where in ((upper, "p", "upper"), (lower, "n", "lower")):
            for item in row:
                if isinstance(item, Mos) and item.model.polarity != polarity:
                    raise GilaError(f"{cell}: {item.name} is not a {polarity}-channel device, so it cannot go in the {where} row")
                if isinstance(item, Mos) and item.model.thick != self.THICK:
                    raise GilaError(f"{cell}: {item.name} is a {'thick' if item.model.thick else 'thin'}-oxide device, "
                                    f"which {type(self).__name__} does not draw")
        for row, facing in ((upper, -1), (lower, 1)):
            for item in row:
                item.facing = facing
            orient(row)
        self.groups = gate_groups(upper) + gate_groups(lower)
        self.pins = self.make_pins()

        self.channels = {}
        for pin in self.pins:
            self.channels.setdefault(pin.net, set()).add(pin.channel)
        self.order = vertical_order([pin for pin in self.pins if pin.channel == "middle"])
        self.trunks = self.place_trunks()
        self.segments = self.spans(self.trunks)
        self.tracks = self.pack(self.segments)

    def spans(self, trunks):
        xs = {}
        for pin in self.pins:
            xs.setdefault(pin.channel, {}).setdefault(pin.net, []).append(pin.x)
        for net, x in trunks.items():
            for channel in self.channels[net]:
                xs[channel][net].append(x)
        return {channel: {net: (min(found) - VIA_REACH, max(found) + VIA_REACH) for net, found in nets.items()}
                for channel, nets in xs.items()}

    def pack(self, segments):
        return {channel: pack_tracks(nets, self.order if channel == "middle" else set(), channel)
                for channel, nets in segments.items()}

    def make_pins(self):
        pins = {}
        for row, outer in ((self.upper, "upper"), (self.lower, "lower")):
            for item in row:
                for x, net in item.columns:
                    pin = Pin(net, x, item.outer_end, outer, -item.facing)
                    known = pins.get((outer, x))
                    if known is None or (pin.end - known.end) * pin.side > 0:
                        pins[(outer, x)] = pin
        for group in self.groups:
            device = group[0][0]
            x = snap((group[0][1] + group[-1][1]) / 2)
            end = device.contact_y + device.facing * device.gate_pad("metal1")[1] // 2
            pins[("middle", x, device.facing)] = Pin(device.nets["g"], x, end, "middle", device.facing)
        return list(pins.values())

    def place_trunks(self):
        """Trunks one at a time, each where the channels need the fewest tracks, and inside the rows where it can be."""
        crossing = sorted((net for net, found in self.channels.items() if len(found) > 1),
                          key=lambda net: (-len(self.channels[net]), net))
        left = min(item.diffusion.left for item in self.upper + self.lower) + TRUNK // 2
        right = max(item.diffusion.right for item in self.upper + self.lower) - TRUNK // 2
        trunks = {}
        for net in crossing:
            own = [pin.x for pin in self.pins if pin.net == net]
            centre = (min(own) + max(own)) / 2
            best = None
            for x in range(snap(left) - TRUNK_PITCH, snap(right) + TRUNK_PITCH, GRID):
                if any(abs(x - other) < TRUNK_PITCH for other in trunks.values()):
                    continue
                # A via2 stays off the via1s of its own track rather than stacking on one.
                if any(abs(x - pin_x) < (VIA1 + VIA2) // 2 for pin_x in own):
                    continue
                trial = trunks | {net: x}
                tracks = sum(count for _, count in self.pack(self.spans(trial)).values())
                cost = (tracks, max(0, left - x, x - right), abs(x - centre))
                if best is None or cost < best[0]:
                    best = (cost, x)
            if best is None:
                raise GilaError(f"{self.cell}: no room for the metal3 trunk of {net}")
            trunks[net] = best[1]
        return trunks

    # VERTICAL PLACEMENT AND DRAWING
    def draw(self):
        """The layout at the smallest row separation that keeps the n-well rule and every spacing the router checks."""
        failure, floor = None, self.separation_floor()
        for step in range(SEPARATION_TRIES):
            separation = floor + step * SEPARATION_STEP
            for placing in MIDDLE_PLACINGS:
                try:
                    return self.build(separation, placing)
                except GilaError as error:
                    failure = error
        raise GilaError(f"{self.cell}: no row separation up to {separation / 1000:g} um routes cleanly; last: {failure}")

    def separation_floor(self):
        """The row separation at which the n-well keeps its distance from the lower row's diffusion."""
        depths = [item.well.bottom - item.edge for item in self.upper if isinstance(item, Mos) and item.model.polarity == "p"]
        return max(0, WELL_TO_NDIFF - min(depths)) if depths else 0

    def build(self, separation, placing):
        self.place_rows(separation)
        layout = Layout(self.cell)
        ys = self.track_ys(placing)
        self.draw_devices(layout)
        self.draw_taps_and_well(layout)
        self.draw_gate_bars(layout)
        boxes = self.draw_tracks(layout, ys)
        self.draw_trunks(layout, ys)
        self.label_ports(layout, boxes)
        layout.check()
        return layout

    def place_rows(self, separation):
        for item in self.upper:
            item.edge = separation
        for item in self.lower:
            item.edge = 0
        self.pins = self.make_pins()

    def draw_devices(self, layout):
        for item in self.upper + self.lower:
            if isinstance(item, Mos):
                layout.add(item)

    def draw_taps_and_well(self, layout):
        wells = []
        for item in self.upper + self.lower:
            if isinstance(item, Mos):
                if item.model.polarity == "p":
                    wells.append(item.well)
            else:
                item.paint(layout)
                if item.polarity == "n":
                    wells.append(item.diffusion.grown(WELL_ENCLOSURE))
        if wells:
            well = union(wells)
            for item in self.lower:
                if isinstance(item, Mos) and item.model.polarity == "n" and well.gap(item.diffusion) < WELL_TO_NDIFF:
                    raise GilaError(f"{self.cell}: n-well within {WELL_TO_NDIFF / 1000:g} um of {item.name}")
            layout.paint("nwell", well)

    def draw_gate_bars(self, layout):
        for group in self.groups:
            if len(group) < 2:
                continue
            device = group[0][0]
            for layer in ("poly", "locali", "metal1"):
                _, height = device.gate_pad(layer)
                left = min(x - member.gate_pad(layer)[0] // 2 for member, x in group)
                right = max(x + member.gate_pad(layer)[0] // 2 for member, x in group)
                layout.paint(layer, Box(left, device.contact_y - height // 2, right, device.contact_y + height // 2), device.nets["g"])

    def draw_tracks(self, layout, ys):
        """Stubs, via1s and metal2 tracks; returns each track's box by (channel, net)."""
        for pin in self.pins:
            y = ys[pin.channel][self.tracks[pin.channel][0][pin.net]]
            if (y - pin.end) * pin.side > 0:
                layout.paint("metal1", Box(pin.x - STUB // 2, min(y, pin.end), pin.x + STUB // 2, max(y, pin.end)), pin.net)
            layout.via1(pin.x, y, pin.net)
        boxes = {}
        for channel, nets in self.segments.items():
            for net, (left, right) in nets.items():
                y = ys[channel][self.tracks[channel][0][net]]
                boxes[(channel, net)] = Box(left, y - TRACK // 2, right, y + TRACK // 2)
                layout.paint("metal2", boxes[(channel, net)], net)
        return boxes

    def draw_trunks(self, layout, ys):
        for net, x in self.trunks.items():
            levels = [ys[channel][self.tracks[channel][0][net]] for channel in self.segments if net in self.segments[channel]]
            for y in levels:
                layout.via2(x, y, net)
            reach = VIA2 // 2 + VIA_END
            layout.paint("metal3", Box(x - TRUNK // 2, min(levels) - reach, x + TRUNK // 2, max(levels) + reach), net)

    def label_ports(self, layout, boxes, elsewhere=None):
        """Each port on the longest track of its net, or on the metal that elsewhere gives for a net without one."""
        elsewhere = elsewhere or {}
        for name, (direction, use) in self.ports.items():
            found = [box for (channel, net), box in boxes.items() if net == name]
            if found:
                layout.port(name, "metal2", max(found, key=lambda box: box.width), direction, use)
            elif name in elsewhere:
                layout.port(name, *elsewhere[name], direction, use)
            else:
                raise GilaError(f"{self.cell}: port {name} has no pin")

    def track_ys(self, placing):
        """Track heights; the middle block of tracks hangs from the upper gate contacts, stands on the lower ones or is centred."""
        ys = {}
        upper_end = max(pin.end for pin in self.pins if pin.channel == "upper")
        lower_end = min(pin.end for pin in self.pins if pin.channel == "lower")
        ys["upper"] = [upper_end - VIA1 // 2 + track * TRACK_PITCH for track in range(self.tracks["upper"][1])]
        ys["lower"] = [lower_end + VIA1 // 2 - track * TRACK_PITCH for track in range(self.tracks["lower"][1])]

        count = self.tracks["middle"][1]
        ceiling = min(item.contact_y for item in self.upper if isinstance(item, Mos))
        floor = max(item.contact_y for item in self.lower if isinstance(item, Mos))
        top = {"upper": ceiling, "lower": floor + (count - 1) * TRACK_PITCH,
               "centre": snap((ceiling + floor) / 2 + (count - 1) * TRACK_PITCH / 2)}[placing]
        ys["middle"] = [top - track * TRACK_PITCH for track in range(count)]
        if ys["middle"][0] > ceiling or ys["middle"][-1] < floor:
            raise GilaError(f"{count} middle tracks do not fit between the gate contacts")
        return ys


class RingedRows(TwoRows):
    """Two rows of thick devices, each in a guard ring of its own: the PMOS above in an n+ ring with its n-well, the
    NMOS below in a p+ ring. Each ring holds its row's outer channel and half of the middle channel, so the middle
    channel is split in two and nets change channel on metal3 trunks, which pass over the rings' metal1. Sources on
    a ring's own net (the bulk of its row) reach the ring's outer strap by metal1 stubs and take no track.
    """
    THICK = True

    def __init__(self, cell, upper, lower, ports):
        self.ring_nets = {}
        for row, where in ((upper, "upper"), (lower, "lower")):
            if not row:
                raise GilaError(f"{cell}: the {where} row is empty")
            if not all(isinstance(item, Mos) for item in row):
                raise GilaError(f"{cell}: the {where} row holds a tap; its ring taps it")
            bulks = {item.nets["b"] for item in row}
            if len(bulks) != 1:
                raise GilaError(f"{cell}: {', '.join(item.name for item in row)} share a ring but not a bulk net")
            self.ring_nets[where] = bulks.pop()
        if self.ring_nets["upper"] == self.ring_nets["lower"]:
            raise GilaError(f"{cell}: both rings would be on {self.ring_nets['upper']}")
        self.straps, self.rings = [], {}
        super().__init__(cell, upper, lower, ports)

    def make_pins(self):
        pins, self.straps = [], []
        for pin in super().make_pins():
            if pin.channel == "middle":
                pin.channel = "upper_middle" if pin.side < 0 else "lower_middle"
                if pin.net in self.ring_nets.values():
                    raise GilaError(f"{self.cell}: a gate on {pin.net}, the net of a ring, is not routed here")
            elif pin.net == self.ring_nets[pin.channel]:
                self.straps.append(pin)
                continue
            elif pin.net in self.ring_nets.values():
                raise GilaError(f"{self.cell}: {pin.net} reaches the {pin.channel} row, inside the other ring")
            pins.append(pin)
        return pins

    # VERTICAL PLACEMENT
    def draw(self):
        """The layout at the smallest row separation that keeps the rings their distance apart."""
        self.place_rows(0)
        ys = self.track_ys(None)
        lower_top, upper_bottom = self.hole("lower", ys).top, self.hole("upper", ys).bottom
        floor = GRID * -(-(lower_top + 2 * RING_TAP + RING_TO_RING - upper_bottom) // GRID)
        failure = None
        for step in range(SEPARATION_TRIES):
            separation = floor + step * SEPARATION_STEP
            try:
                return self.build(separation, None)
            except GilaError as error:
                failure = error
        raise GilaError(f"{self.cell}: no row separation up to {separation / 1000:g} um routes cleanly; last: {failure}")

    def track_ys(self, placing):
        """Outer tracks from the devices' far ends outward, middle tracks from each row's gate contacts inward."""
        ys = {}
        for channel, row, side in (("upper", self.upper, 1), ("lower", self.lower, -1)):
            count = self.tracks.get(channel, (None, 0))[1]
            end = max(side * pin.end for pin in self.pins + self.straps if pin.channel == channel) * side
            ys[channel] = [end - side * VIA1 // 2 + side * track * TRACK_PITCH for track in range(count)]
            contact = max(-side * item.contact_y for item in row) * -side
            count = self.tracks.get(f"{channel}_middle", (None, 0))[1]
            ys[f"{channel}_middle"] = [contact - side * track * TRACK_PITCH for track in range(count)]
        return ys

    def hole(self, where, ys):
        """The hole of a row's ring: everything of the row, each layer grown by its distance to the ring."""
        row = self.upper if where == "upper" else self.lower
        boxes = []
        for item in row:
            boxes.append(item.diffusion.grown(item.model.tap_clearance))
            for layer, box, _ in item.shapes():
                boxes.append(box.grown(POLY_TO_TAP if layer == "poly" else SPACING[layer] - RING_INSET[layer]))
            clearance = GATE_CONTACT_TO_TAP["n" if where == "upper" else "p"]
            boxes += [Box.around(x, item.contact_y, *item.gate_pad("licon")).grown(clearance) for x in item.gates]
        for pin in self.pins:
            if pin.channel in (where, f"{where}_middle"):
                y = ys[pin.channel][self.tracks[pin.channel][0][pin.net]]
                boxes.append(Box.around(pin.x, y, VIA1 + 2 * VIA_END, VIA1).grown(SPACING["metal1"] - RING_INSET["metal1"]))
        found = union(boxes)
        return Box(GRID * (found.left // GRID), GRID * (found.bottom // GRID),
                   GRID * -(-found.right // GRID), GRID * -(-found.top // GRID))

    # DRAWING
    def build(self, separation, placing):
        self.place_rows(separation)
        layout = Layout(self.cell)
        ys = self.track_ys(placing)
        self.draw_devices(layout)
        self.rings = {where: Ring(self.hole(where, ys), "n" if where == "upper" else "p", self.ring_nets[where])
                      for where in ("upper", "lower")}
        gap = self.rings["lower"].outer.gap(self.rings["upper"].outer)
        if gap < RING_TO_RING:
            raise GilaError(f"{self.cell}: the rings are {gap / 1000:g} um apart, not {RING_TO_RING / 1000:g} um")
        for ring in self.rings.values():
            ring.paint(layout)
        self.draw_straps(layout)
        self.draw_gate_bars(layout)
        boxes = self.draw_tracks(layout, ys)
        self.draw_trunks(layout, ys)
        sides = {"upper": "top", "lower": "bottom"}
        self.label_ports(layout, boxes, {ring.net: ("metal1", ring.strap(sides[where])) for where, ring in self.rings.items()})
        layout.check()
        return layout

    def draw_straps(self, layout):
        for pin in self.straps:
            strap = self.rings[pin.channel].strap("top" if pin.channel == "upper" else "bottom")
            middle = (strap.bottom + strap.top) // 2
            layout.paint("metal1", Box(pin.x - STUB // 2, min(middle, pin.end), pin.x + STUB // 2, max(middle, pin.end)), pin.net)
