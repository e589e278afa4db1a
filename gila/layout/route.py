import itertools
from dataclasses import dataclass

from gila.errors import GilaError
from gila.layout.magic import (DIFF_SPACING, GRID, LICON, M1_ACROSS, SPACING, TRACK, TRUNK, VIA1, VIA2, VIA_END,
                               WELL_ENCLOSURE, WELL_TO_NDIFF, Box, Layout, Mos, union)

TRACK_PITCH = TRACK + SPACING["metal2"]
TRUNK_PITCH = TRUNK + SPACING["metal3"]
VIA_REACH = max(VIA1, VIA2) // 2 + VIA_END  # a track's end past the centre of its last via
STUB = LICON + 2 * M1_ACROSS  # metal1, as wide as a contact column's
STUB_CLEARANCE = VIA1 + SPACING["metal1"]  # stubs from the two rows this close must not overlap in height
SEPARATION_STEP = 10
SEPARATION_TRIES = 400
MIDDLE_PLACINGS = ("upper", "lower", "centre")


@dataclass
class Pin:
    net: str
    x: int
    end: int  # edge of the pad toward the channel
    channel: str
    side: int  # +1 where the pin reaches its channel upward


def snap(value):
    return GRID * round(value / GRID)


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


def place_row(row):
    previous = None
    for item in row:
        if previous is not None and sharing(previous, item):
            item.x = previous.columns[-1][0] + item.fingers * item.reach
        else:
            left = previous.diffusion.right + DIFF_SPACING if previous is not None else 0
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

    def __init__(self, cell, upper, lower, ports):
        self.cell, self.upper, self.lower, self.ports = cell, upper, lower, ports
        for row, polarity, where in ((upper, "p", "upper"), (lower, "n", "lower")):
            for item in row:
                if isinstance(item, Mos) and item.model.polarity != polarity:
                    raise GilaError(f"{cell}: {item.name} is not a {polarity}-channel device, so it cannot go in the {where} row")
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
        for item in self.upper:
            item.edge = separation
        for item in self.lower:
            item.edge = 0
        self.pins = self.make_pins()
        layout = Layout(self.cell)
        ys = self.track_ys(placing)

        # DEVICES, TAPS AND WELL
        wells = []
        for item in self.upper + self.lower:
            if isinstance(item, Mos):
                layout.add(item)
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

        # GATE BARS
        for group in self.groups:
            if len(group) < 2:
                continue
            device = group[0][0]
            for layer in ("poly", "locali", "metal1"):
                _, height = device.gate_pad(layer)
                left = min(x - member.gate_pad(layer)[0] // 2 for member, x in group)
                right = max(x + member.gate_pad(layer)[0] // 2 for member, x in group)
                layout.paint(layer, Box(left, device.contact_y - height // 2, right, device.contact_y + height // 2), device.nets["g"])

        # STUBS AND TRACKS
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

        # TRUNKS
        for net, x in self.trunks.items():
            levels = [ys[channel][self.tracks[channel][0][net]] for channel in self.segments if net in self.segments[channel]]
            for y in levels:
                layout.via2(x, y, net)
            reach = VIA2 // 2 + VIA_END
            layout.paint("metal3", Box(x - TRUNK // 2, min(levels) - reach, x + TRUNK // 2, max(levels) + reach), net)

        # PORTS
        for name, (direction, use) in self.ports.items():
            found = [box for (channel, net), box in boxes.items() if net == name]
            if not found:
                raise GilaError(f"{self.cell}: port {name} has no pin")
            layout.port(name, "metal2", max(found, key=lambda box: box.width), direction, use)

        layout.check()
        return layout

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
