import json
import re
import weakref
from pathlib import Path

import numpy

from gila import devices, fit, model, render, spad
from gila.errors import GilaError
from gila.equations import holdoff, recharge, schmitt, vcr
from gila.points import name as point_name

CELL = "gila_control"
TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
TOP = "gila_fe"
FRONT_END = "front_end"  # the section that states the SPAD, the supplies and the VCR settings
CELLS = ("gila_hv", "gila_control", "gila_schmitt")  # placed in the top
SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)
INSTANCE = re.compile(r"^X(\S+)((?:[ \t]+[^\s{}]+)+)[ \t]*$", re.MULTILINE)
SUPPLIES = ("VDD", "VDDH", "VSS")

COUNT = 240  # grid steps of a wave in each window, a multiple of 4
STEPS = 20  # most integration steps in a window, per grid step
MOVE = 0.03  # V, the most that a node moves in one step
NUDGE = 1e-3  # V, for a node's own conductance
WINDOWS = 12  # windows of time that a stage may run for
MOST_NAMED = 4  # points named in one message
DEPTH = 4  # devices in the longest series stack
LATCH = spad.STATE_RESISTANCE * spad.STATE_CAPACITANCE  # s, the SPAD model's latch
QUENCHED = 0.5  # V above vex at which the quench delay ends
STALL = 1e-3  # V, a node moving less than this over the last part of a window has settled
SETTLING = 0.25  # of a window, the span over which a node must move less than STALL
TAIL = 4  # grid steps in one integration step, once a stage is done and its nodes only settle
PAST = 1e-15  # s, how far past its end a wave may be read without being settled
READY = 0.1  # of vex, ANODE's level at which the front end is ready again
TABLE_STEPS = 48  # levels of the trigger's input and output across the supply
FAST = 1.0e-9  # s, the first window of a logic stage
SLOW = 10e-9  # s, and of a weak PMOS charging a delay node
LEAD = 0.1e-9  # s, a stage starts this long before its input crosses VDD/2
EARLY = 0.3  # of VDD, where a delay node hands over to the gates that it drives
FLOOR = 1e-30  # A, keeps an off stack's resistance finite
TRIODE = 0.5  # of a gate's area coupled to a diffusion in triode
SATURATED = 0.4 * 2 / 3  # and to the drain in saturation
SET_NETS = ("ANODE", "DET", "SOUT", "SN", "L", "Q2", "LN", "SENSE", "QONB", "QON", "QN", "QNB", "QS", "QOFF")
TIMED_BEFORE = weakref.WeakKeyDictionary()  # fits: {what was timed: its result}


# CIRCUIT

def template(cell, folder=TEMPLATES):
    """(ports, {device: {"d", "g", "s", "b": net}}, [(instance, nets, cell)]) of a cell's template."""
    path = Path(folder) / f"{cell}.spice.j2"
    if not path.is_file():
        raise GilaError(f"no template for cell {cell} at {path}")
    text = path.read_text()
    lines = [match for match in SUBCKT.findall(text) if match[0] == cell]
    if len(lines) != 1:
        raise GilaError(f"{path}: {len(lines)} .subckt {cell} lines, not one")
    found = {name: {"d": drain, "g": gate, "s": source, "b": bulk}
             for _, drain, gate, source, bulk, name in render.DEVICE_LINE.findall(text)}
    instances = [(name, nets.split()[:-1], nets.split()[-1]) for name, nets in INSTANCE.findall(text)
                 if name not in found]
    return lines[0][1].split(), found, instances


class Device:
    def __init__(self, name, sizes, nets, where="design point"):
        self.name = name
        for key in ("model", "w", "l"):
            if not isinstance(sizes, dict) or key not in sizes:
                raise GilaError(f"{where}: devices.{name}.{key} is missing")
        for key in ("w", "l"):
            value = sizes[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise GilaError(f"{where}: devices.{name}.{key} = {value!r} is not a size in um")
        self.kind = devices.of_model(sizes["model"]).name
        self.w, self.l = float(sizes["w"]), float(sizes["l"])
        self.d, self.g, self.s, self.b = nets["d"], nets["g"], nets["s"], nets["b"]
        self.nmos = devices.kind(self.kind).polarity == "n"

    @property
    def capacitor(self):
        return self.d == self.s == self.b


class Circuit:
    """The devices of the front end, flattened: subcell nets keep their own names, ports take the top's.

    points maps each cell of the top to its design point; a cell's own nets must not share a name with another's.
    """

    def __init__(self, points, top=TOP, folder=TEMPLATES):
        _, _, instances = template(top, folder)
        self.devices, owner, inside = {}, {}, {}
        for instance, nets, cell in instances:
            if cell not in points:
                raise GilaError(f"{top} places {cell}, whose design point is missing")
            ports, found, _ = template(cell, folder)
            if len(ports) != len(nets):
                raise GilaError(f"{top}: instance X{instance} gives {len(nets)} nets to the {len(ports)} ports of {cell}")
            mapping = dict(zip(ports, nets))
            sizes = points[cell].get("devices") if isinstance(points[cell], dict) else None
            if not isinstance(sizes, dict):
                raise GilaError(f"design point of {cell}: devices is missing")
            for name, terminals in found.items():
                if name not in sizes:
                    raise GilaError(f"design point of {cell}: devices.{name} is missing")
                if name in self.devices:
                    raise GilaError(f"device {name} is in both {owner[name]} and {cell}")
                local = {key: mapping.get(net, net) for key, net in terminals.items()}
                for net in local.values():
                    if net not in mapping.values() and inside.setdefault(net, cell) != cell:
                        raise GilaError(f"net {net} is inside both {inside[net]} and {cell}")
                self.devices[name] = Device(name, sizes[name], local, f"design point of {cell}")
                owner[name] = cell
        # The templates name the nodes inside a series stack in lower case
        self.internal = {net for device in self.devices.values() for net in (device.d, device.s)
                         if net[0].islower()}

    def stacks(self, net):
        """Series paths from a net to a supply: [(supply, [device, ...])], through stack nodes only."""
        found = []

        def walk(node, path):
            for device in self.devices.values():
                if device.capacitor or device in path or node not in (device.d, device.s):
                    continue
                other = device.s if device.d == node else device.d
                if other in SUPPLIES:
                    found.append((other, path + [device]))
                elif other in self.internal and len(path) + 1 < DEPTH:
                    walk(other, path + [device])

        walk(net, [])
        return found

    def capacitance(self, net):
        """Capacitance in F of the diffusions on a net and on the stack nodes behind its paths."""
        nodes = {net} | {node for _, path in self.stacks(net) for device in path[:-1]
                         for node in (device.d, device.s) if node in self.internal}
        return sum(holdoff.drain(device.kind, device.w) for device in self.devices.values() if not device.capacitor
                   for node in (device.d, device.s) if node in nodes)

    def gates(self, net):
        return [device for device in self.devices.values() if device.g == net]


# POINTS

def fitted_length(kind, length):
    """The longest fitted length of a device kind that is not above length, or the shortest fitted one."""
    for item in fit.DEVICES:
        if item.name == kind:
            shorter = [value for value in item.lengths if value <= length + 1e-9]
            return max(shorter) if shorter else min(item.lengths)
    raise GilaError(f"no fit of {kind}")


def supplies(spec):
    return {"VDD": spec["vdd"], "VDDH": spec[FRONT_END]["vddh_v"], "VSS": 0.0}


def pulse_rows(spec, fits):
    """Rows of the pulse bench's points: every corner, temperature and VCR setting (rvcr in ohms)."""
    return Rows(fits, [(corner, temp, 1e3 * setting) for corner in spec["corners"] for temp in spec["temperatures"]
                       for setting in spec[FRONT_END]["rvcr_kohm"]])


def vtunes(spec, rows, circuit):
    """VTUNE in V at which the VCR reads each row's rvcr, from the VCR's equations."""
    device = circuit.devices["MVCR"]
    found = []
    for corner, temp, setting in rows.keys:
        fitted = rows.fits.device(device.kind, corner, temp, fitted_length(device.kind, device.l))
        found.append(vcr.vtune_for(setting / 1e3, fitted, device.w, device.l, temp, spec[FRONT_END]["vddh_v"]))
    return numpy.array(found)


class Rows:
    """The points of a prediction as rows: each fitted parameter is a column with one entry per point.

    keys holds (corner, temp, extra) for each row; extra is any further parameter of the point, such as rvcr.
    """

    def __init__(self, fits, keys):
        self.fits, self.keys = fits, list(keys)
        self.temp = numpy.array([key[1] for key in self.keys], float)
        self.cache = {}

    def __len__(self):
        return len(self.keys)

    def device(self, kind, length):
        length = fitted_length(kind, length)
        if (kind, length) not in self.cache:
            table = [self.fits.device(kind, corner, int(temp) if float(temp).is_integer() else temp, length)
                     for corner, temp, *_ in self.keys]
            self.cache[kind, length] = {key: numpy.array([row[key] for row in table], float) for key in model.PARAMETERS
                                        + ("phi", "ioff_per_um")}
        return self.cache[kind, length]


# WAVES

class Wave:
    """A node's level in each row on a uniform grid of that row's own: start + step k seconds.

    Before its start a wave holds its first level, the node's rest level. Past its end only a settled wave
    can be read, at its last level; reading an unsettled one there is an error.
    """

    def __init__(self, start, step, values, settled=False, what="a wave"):
        self.start, self.step, self.values = numpy.asarray(start, float), numpy.asarray(step, float), values
        self.settled, self.what = settled, what
        self.rows = numpy.arange(values.shape[0])
        self.end = self.start + self.step * (values.shape[1] - 1)

    def check(self, time):
        if self.settled:
            return
        beyond = numpy.asarray(time, float) - self.end
        if numpy.any(beyond > PAST):
            raise GilaError(f"{self.what} is read {1e9 * float(numpy.max(beyond)):.3g} ns past its end, where it has "
                            f"not settled")

    @property
    def last(self):
        return self.values[:, -1]

    def at(self, time):
        self.check(time)
        position = (time - self.start) / self.step
        index = numpy.clip(numpy.floor(position), 0, self.values.shape[1] - 2).astype(int)
        share = numpy.clip(position - index, 0.0, 1.0)
        return self.values[self.rows, index] * (1 - share) + self.values[self.rows, index + 1] * share

    def slope(self, time):
        """dV/dt in V/s at time, held at zero outside the wave."""
        return self.both(time)[1]

    def both(self, time):
        """The level and dV/dt at time; the slope is held at zero outside the wave."""
        self.check(time)
        position = (time - self.start) / self.step
        last = self.values.shape[1] - 1
        index = numpy.minimum(numpy.maximum(numpy.floor(position), 0), last - 1).astype(int)
        below, above = self.values[self.rows, index], self.values[self.rows, index + 1]
        share = numpy.minimum(numpy.maximum(position - index, 0.0), 1.0)
        inside = (position >= 0) & (position <= last)
        return below * (1 - share) + above * share, numpy.where(inside, (above - below) / self.step, 0.0)

    def crossing(self, level, rising, after=None):
        """The first time in each row at which the node crosses level in the given sense, NaN where it does not."""
        level = numpy.broadcast_to(numpy.asarray(level, float), self.start.shape)[:, None]
        values = self.values if rising else -self.values
        level = level if rising else -level
        below, above = values[:, :-1] < level, values[:, 1:] >= level
        times = self.start[:, None] + self.step[:, None] * numpy.arange(self.values.shape[1])
        hits = below & above
        if after is not None:
            hits &= times[:, 1:] > numpy.asarray(after, float)[:, None]
        found = numpy.full(self.start.shape, numpy.nan)
        for row in range(self.values.shape[0]):
            index = numpy.flatnonzero(hits[row])
            if index.size:
                k = index[0]
                share = (level[row, 0] - values[row, k]) / (values[row, k + 1] - values[row, k])
                found[row] = times[row, k] + share * self.step[row]
        return found

    def then(self, later):
        """This wave up to the start of a later one, and the later one from there, on the finer step."""
        step = numpy.minimum(self.step, later.step)
        count = int(numpy.max(numpy.ceil((later.end - self.start) / step))) + 1
        times = self.start[:, None] + step[:, None] * numpy.arange(count)
        values = numpy.empty(times.shape)
        for k in range(count):
            moment = times[:, k]
            values[:, k] = numpy.where(moment < later.start, self.at(numpy.minimum(moment, later.start)),
                                       later.at(numpy.maximum(moment, later.start)))
        return Wave(self.start, step, values, later.settled, later.what)


class Bundle:
    """Several waves read together at one time in each row: their rows stacked, each padded with its last level.

    Each wave keeps its own grid, end and settling, so a read gives what each wave's own both() gives.
    """

    def __init__(self, waves):
        self.waves = list(waves)
        longest = max(wave.values.shape[1] for wave in self.waves)
        self.values = numpy.concatenate([numpy.pad(wave.values, ((0, 0), (0, longest - wave.values.shape[1])), mode="edge")
                                         for wave in self.waves])
        self.start, self.step, self.end = (numpy.concatenate([getattr(wave, key) for wave in self.waves])
                                           for key in ("start", "step", "end"))
        self.last = numpy.concatenate([numpy.full(wave.values.shape[0], wave.values.shape[1] - 1) for wave in self.waves])
        self.moving = numpy.concatenate([numpy.full(wave.values.shape[0], not wave.settled) for wave in self.waves])
        self.rows = numpy.arange(self.values.shape[0])
        self.shape = (len(self.waves), self.values.shape[0] // len(self.waves))

    def both(self, time):
        """(levels, dV/dt) of every wave at time, one row of waves each."""
        time = numpy.tile(time, self.shape[0])
        if numpy.any(self.moving & (time - self.end > PAST)):
            for wave, part in zip(self.waves, numpy.split(time, self.shape[0])):
                wave.check(part)
        position = (time - self.start) / self.step
        index = numpy.minimum(numpy.maximum(numpy.floor(position), 0), self.last - 1).astype(int)
        below, above = self.values[self.rows, index], self.values[self.rows, index + 1]
        share = numpy.minimum(numpy.maximum(position - index, 0.0), 1.0)
        inside = (position >= 0) & (position <= self.last)
        return ((below * (1 - share) + above * share).reshape(self.shape),
                numpy.where(inside, (above - below) / self.step, 0.0).reshape(self.shape))


def level(source, time):
    return source.at(time) if isinstance(source, Wave) else source


def first(wave, level_at, rising, what, rows, after=None):
    """Crossing times that must exist in every row; a row without one is an error naming its point."""
    times = wave.crossing(level_at, rising, after)
    if numpy.isnan(times).any():
        missing = [rows.keys[index] for index in numpy.flatnonzero(numpy.isnan(times))]
        raise GilaError(f"{what} never happens at {', '.join(f'{corner} {temp:g} C' for corner, temp, *_ in missing)}")
    return times


# NODES

def stacked(tables, key):
    """One parameter of several fitted devices as rows of an array."""
    return numpy.array([numpy.broadcast_to(table[key], table["vt"].shape) for table in tables], float)


class Nodes:
    """Nets of the circuit integrated together; every gate that they see is a wave, a level or one of them.

    Every device of every net is evaluated in one model call per step, for every row, with the nets at their
    levels and each net nudged by NUDGE on a second layer, which gives each node its own conductance.
    """

    def __init__(self, circuit, rows, nets, inputs, supplies, extra=None, custom=None, loads=None):
        self.rows, self.nets = rows, list(nets)
        self.inputs, self.supplies, self.extra, self.custom = dict(inputs), dict(supplies), extra or {}, custom or {}
        count, index = len(rows), {net: place for place, net in enumerate(self.nets)}

        # Sources of a gate: the nets, each input wave, then each fixed level
        self.waves = list({id(source): source for source in self.inputs.values() if isinstance(source, Wave)}.values())
        wave_of = {id(wave): len(self.nets) + place for place, wave in enumerate(self.waves)}
        fixed, fixed_of = [], {}

        def source(net):
            if net in index:
                return index[net]
            if net in self.supplies:
                given = self.supplies[net]
            elif isinstance(self.inputs[net], Wave):
                return wave_of[id(self.inputs[net])]
            else:
                given = self.inputs[net]
            if net not in fixed_of:
                fixed_of[net] = len(self.nets) + len(self.waves) + len(fixed)
                fixed.append(numpy.broadcast_to(numpy.asarray(given, float), (count,)))
            return fixed_of[net]

        # Series stacks, entered device by device, stack by stack
        devices, self.stack_net, self.stack_top, self.stack_sign, starts = [], [], [], [], []
        for net in self.nets:
            if net in self.custom:
                continue
            for supply, nmos, stack in self.stacks(circuit, rows, net):
                starts.append(len(devices))
                self.stack_net.append(index[net])
                self.stack_top.append(self.supplies[supply])
                self.stack_sign.append(1.0 if nmos else -1.0)
                devices += [(fitted, w, l, source(gate), len(starts) - 1) for fitted, w, l, gate in stack]
        self.starts = numpy.array(starts, int)
        self.stack_net = numpy.array(self.stack_net, int)
        self.stack_top = numpy.array(self.stack_top, float)[:, None]
        self.stack_sign = numpy.array(self.stack_sign, float)[:, None]
        if devices:
            tables = [fitted for fitted, *_ in devices]
            self.channel = model.Channel({key: stacked(tables, key) for key in model.PARAMETERS + ("phi",)}, 0.0,
                                         numpy.array([[w] for _, w, *_ in devices], float),
                                         numpy.array([[l] for _, _, l, *_ in devices], float), rows.temp)
            self.gate_source = numpy.array([place for *_, place, _ in devices], int)
            self.device_stack = numpy.array([stack for *_, stack in devices], int)
            self.device_sign = self.stack_sign[self.device_stack]
            self.device_top = self.stack_top[self.device_stack]
            # A gate on the stack's own net moves with that net's nudge; every other gate stays
            own = NUDGE * (self.gate_source == self.stack_net[self.device_stack])[:, None]
            self.own_gate = numpy.stack([numpy.zeros(own.shape), own])
        # Each net's stacks summed into its current, pull-downs taken negative
        self.net_stacks = numpy.zeros((len(self.nets), len(starts)))
        for stack, net in enumerate(self.stack_net):
            self.net_stacks[net, stack] = -self.stack_sign[stack, 0]

        # Gates on each net, and devices whose diffusion on a net is coupled to a moving input gate
        gates, couplings = [], []
        self.fixed = numpy.zeros((len(self.nets), 1))
        for net in self.nets:
            self.fixed[index[net], 0] = circuit.capacitance(net) + (loads or {}).get(net, 0.0)
            gates += [(index[net], device, supplies[device.b]) for device in circuit.gates(net)]
            couplings += [(index[net], device, supplies[device.b]) for device in circuit.devices.values()
                          if net in (device.d, device.s) and not device.capacitor
                          and isinstance(self.inputs.get(device.g), Wave)]
        self.gates = self.table(gates, rows, len(self.nets))
        self.couplings = self.table(couplings, rows, len(self.nets))
        if couplings:
            self.coupling_wave = numpy.array([wave_of[id(self.inputs[device.g])] - len(self.nets)
                                              for _, device, _ in couplings], int)
        self.fixed_levels = numpy.array(fixed, float).reshape(len(fixed), count)
        self.bundle = Bundle(self.waves) if self.waves else None

    @staticmethod
    def table(entries, rows, nets):
        """Arrays of gate entries (net, device, bulk level): sizes and constants as columns, VT in each row."""
        if not entries:
            return None
        kinds = [device.kind for _, device, _ in entries]
        column = lambda values: numpy.array(values, float)[:, None]
        found = {"w": column([device.w for _, device, _ in entries]), "l": column([device.l for _, device, _ in entries]),
                 "sign": column([1.0 if device.nmos else -1.0 for _, device, _ in entries]),
                 "bulk": column([bulk for *_, bulk in entries]),
                 "inversion": column([holdoff.INVERSION_FF_UM2[kind] for kind in kinds]),
                 "depletion": column([holdoff.DEPLETION_FF_UM2[kind] for kind in kinds]),
                 "vt": numpy.array([rows.device(device.kind, device.l)["vt"] for _, device, _ in entries], float),
                 "net": numpy.array([net for net, *_ in entries], int)}
        found["sum"] = numpy.zeros((nets, len(entries)))
        found["sum"][found["net"], numpy.arange(len(entries))] = 1.0
        found["spread"] = holdoff.CV_SPREAD * model.thermal_voltage(rows.temp)
        found["swing"] = found["inversion"] - found["depletion"]
        found["scale"] = 1e-15 * found["w"]
        found["area"] = 1e-15 * found["w"] * found["l"] * found["inversion"]
        found["edge"] = 1e-15 * found["w"] * holdoff.GATE_EDGE_FF_UM / 2
        return found

    def stacks(self, circuit, rows, net):
        found = []
        for supply, path in circuit.stacks(net):
            if len({device.kind for device in path}) != 1 or path[0].nmos != (supply == "VSS"):
                raise GilaError(f"net {net}: the path {'-'.join(device.name for device in path)} to {supply} "
                                f"is not a plain series stack")
            for device in path:
                if device.g not in self.nets and device.g not in self.inputs and device.g not in self.supplies:
                    raise GilaError(f"net {net}: the gate of {device.name} ({device.g}) is neither simulated nor given")
            found.append((supply, path[0].nmos, [(rows.device(device.kind, device.l), device.w, device.l, device.g)
                                                 for device in path]))
        return found

    def coupled(self, levels, inputs, slopes):
        """Capacitance in F from each node to the moving gates of devices on it, and the current that they inject.

        A device couples half its channel to each diffusion in triode, and 40 % of the channel charge to its
        drain in saturation (the kit's xpart = 0), so an input that turns such a device on or off kicks the node
        the other way first. The device's far side is taken at its rail.
        """
        table = self.couplings
        if table is None:
            return 0.0, 0.0
        drive = table["sign"] * (inputs[self.coupling_wave] - table["bulk"])
        across = numpy.abs(levels[:, table["net"]] - table["bulk"])
        triode = holdoff.occupied(drive - across, table["vt"], table["spread"])
        saturated = numpy.maximum(holdoff.occupied(drive, table["vt"], table["spread"]) - triode, 0.0)
        area, edge = table["area"], table["edge"]

        # The saturated channel's share does not follow the drain, so it only injects
        share = edge + area * TRIODE * triode
        injected = (share + area * SATURATED * saturated) * slopes[self.coupling_wave]
        return table["sum"] @ share, table["sum"] @ injected

    def capacitance(self, levels):
        table = self.gates
        if table is None:
            return self.fixed
        drive = table["sign"] * (levels[:, table["net"]] - table["bulk"])
        area = table["depletion"] + table["swing"] * holdoff.occupied(drive, table["vt"], table["spread"])
        return self.fixed + table["sum"] @ (table["scale"] * (table["l"] * area + holdoff.GATE_EDGE_FF_UM))

    def current(self, time, levels, sources):
        """Net current in A into each node, at the nets' levels and with each nudged alone; sources holds the
        level of every gate's source, unnudged."""
        total = numpy.zeros(levels.shape)
        if len(self.starts):
            # A stack passes the harmonic sum of its devices' currents, each taken with the whole drop across it
            drop = self.stack_sign * (levels[:, self.stack_net] - self.stack_top)
            gates = sources[self.gate_source] + self.own_gate
            drive = self.device_sign * (gates - self.device_top)
            flowing = self.channel(drive, numpy.abs(drop)[:, self.device_stack])
            resistance = numpy.add.reduceat(1 / numpy.maximum(flowing, FLOOR), self.starts, axis=1)
            total = self.net_stacks @ (numpy.sign(drop) / resistance)
        # A custom or extra current sees its own net on both layers at once and every other net unnudged
        for place, net in enumerate(self.nets):
            if net in self.custom or net in self.extra:
                state = dict(zip(self.nets, levels[0])) | {net: levels[:, place]}
                if net in self.custom:
                    total[:, place] = self.custom[net](time, state)
                else:
                    total[:, place] = total[:, place] + self.extra[net](time, state)
        return total

    def rates(self, time, state):
        """dV/dt of every node in V/s, and its derivative in its own level (1/s), by a small difference."""
        levels = numpy.empty((2,) + state.shape)
        levels[0], levels[1] = state, state + NUDGE
        if self.bundle is None:
            inputs = slopes = numpy.zeros((0, len(self.rows)))
        else:
            inputs, slopes = self.bundle.both(time)
        sources = numpy.concatenate([state, inputs, self.fixed_levels])
        coupled, injected = self.coupled(levels, inputs, slopes)
        found = (self.current(time, levels, sources) + injected) / (self.capacitance(levels) + coupled)
        return found[0], numpy.minimum((found[1] - found[0]) / NUDGE, 0.0)


def resample(times, values, start, span, count):
    """Values recorded at uneven times in each row, on an even grid of count steps over span from start."""
    grid = start[:, None] + span[:, None] * numpy.linspace(0.0, 1.0, count + 1)
    return numpy.array([numpy.interp(grid[row], times[row], values[row]) for row in range(len(start))])


def settled(waves, window):
    """Where every wave has moved by less than STALL over the last SETTLING of a window."""
    found = True
    for wave in waves.values():
        span = numpy.clip(SETTLING * window, 0.0, wave.end - wave.start)
        found = found & (numpy.abs(wave.last - wave.at(wave.end - span)) < STALL) & (wave.end - wave.start >= span)
    return found


def label(rows, index):
    corner, temp, *extra = rows.keys[index]
    return point_name(corner, {"rvcr": extra[0], "temp": temp} if extra else {"temp": temp})


def simulate(nodes, start, window, initial, done, what, count=COUNT, settle=True, limit=None):
    """Waves of the nodes from start (s, each row), window by window, until done(waves) holds in every row.

    With settle, the nodes must also have settled, and their waves can then be read past their ends. A stage
    whose nodes are still moving when it ends (a delay node, ANODE stalled on its way) is run without.
    initial maps each net to its level at start. Each node takes a linearly implicit Euler step, with its own
    conductance taken by a small difference so that a node much faster than the step stays stable. A step is
    at most a count-th of the window, or TAIL of them once done holds and the nodes only settle, and moves no
    node by more than MOVE. Whole windows run until done holds, then quarters until the nodes have settled, for
    at most WINDOWS windows or, where limit is given as (time in s, what sets it), up to that time. A stage that
    has not ended by then is a fault of the circuit at that point, and the error names the nets' levels there.
    """
    start = numpy.broadcast_to(numpy.asarray(start, float), (len(nodes.rows),)).copy()
    window = numpy.broadcast_to(numpy.asarray(window, float), start.shape).copy()
    state = numpy.array([numpy.broadcast_to(numpy.asarray(initial[net], float), start.shape) for net in nodes.nets])
    longest = numpy.maximum(WINDOWS * window, limit[0] if limit else 0.0)
    time = start.copy()
    times, columns = [time], [state]
    quarters, finished = 0, False
    while numpy.all(window * (quarters + (1 if finished else 4)) / 4 <= longest * (1 + 1e-9)):
        quarters += 1 if finished else 4
        end = start + window * quarters / 4
        for _ in range(STEPS * count):
            remaining = end - time
            if numpy.all(remaining <= 0):
                break
            rates, gains = nodes.rates(time, state)
            fastest = numpy.max(numpy.abs(rates), axis=0)
            widest = window / count * (TAIL if finished else 1)
            step = numpy.minimum(numpy.minimum(widest, numpy.maximum(remaining, 0.0)), MOVE / numpy.maximum(fastest, 1.0))
            state = state + step * rates / (1 - step * gains)
            time = time + step
            times.append(time)
            columns.append(state)
        else:
            raise GilaError(f"{what} took more than {STEPS * count} steps in one window")
        recorded, values = numpy.stack(times, axis=1), numpy.stack(columns, axis=2)
        span, points = window * quarters / 4, count * quarters // 4
        waves = {net: Wave(start, span / points, resample(recorded, values[place], start, span, points),
                           what=f"{net} of {what}")
                 for place, net in enumerate(nodes.nets)}
        finished = finished or bool(numpy.all(done(waves)))
        if finished and (not settle or numpy.all(settled(waves, window))):
            for wave in waves.values():
                wave.settled = settle
            return waves
    raise GilaError(unended(nodes, waves, done, what, window, limit, finished))


def unended(nodes, waves, done, what, window, limit, finished):
    """Why a stage did not end: its nodes stalled short of the event, still moving, or not yet settled."""
    ran = 1e9 * float(next(iter(waves.values())).end[0] - next(iter(waves.values())).start[0])
    bound = f", the longest that {limit[1]} allows" if limit and limit[0] >= WINDOWS * float(window[0]) else ""

    def moved(index, span):
        return {net: float(wave.last[index] - wave.at(wave.end - span)[index]) for net, wave in waves.items()}

    if not finished:
        missing = numpy.flatnonzero(numpy.logical_not(done(waves)))
        index = int(missing[0])
        where = ", ".join(label(nodes.rows, row) for row in missing[:MOST_NAMED]) + (" and more" if len(missing) > MOST_NAMED else "")
        levels = ", ".join(f"{net} at {wave.last[index]:.3f} V" for net, wave in waves.items())
        if all(abs(value) < STALL for value in moved(index, window).values()):
            return f"{what} never happens at {where}: the stage stalls with {levels}"
        return f"{what} has not happened {ran:.3g} ns into its stage at {where}{bound}: the stage ends with {levels}"
    unsettled = numpy.flatnonzero(numpy.logical_not(settled(waves, window)))
    index = int(unsettled[0])
    span = SETTLING * window[index]
    net, change = max(moved(index, span).items(), key=lambda item: abs(item[1]))
    return (f"{what} has not settled {ran:.3g} ns into its stage at {label(nodes.rows, index)}{bound}: {net} stands at "
            f"{waves[net].last[index]:.3f} V and moved by {1e3 * change:+.2f} mV in the last {1e9 * span:.3g} ns")


# TRIGGER

class Trigger:
    """The Schmitt trigger's output current, tabulated in each row over its input and output levels."""

    def __init__(self, rows, point, vdd):
        sizes = point["devices"]
        lengths = {device["l"] for device in sizes.values()}
        if len(lengths) != 1:
            raise GilaError("the trigger's equations take one length for all six devices")
        length = lengths.pop()
        widths = {name: device["w"] for name, device in sizes.items()}

        # Once for each corner and temperature, whatever else a row sets
        pairs = [(corner, temp) for corner, temp, *_ in rows.keys]
        unique = list(dict.fromkeys(pairs))
        picked = Rows(rows.fits, unique)
        nmos = {key: value[:, None] for key, value in picked.device(schmitt.kind_of("MN1"), length).items()}
        pmos = {key: value[:, None] for key, value in picked.device(schmitt.kind_of("MP1"), length).items()}
        self.levels = numpy.linspace(0.0, vdd, TABLE_STEPS + 1)
        vin, vout = (numpy.broadcast_to(grid.ravel(), (len(unique), grid.size))
                     for grid in numpy.meshgrid(self.levels, self.levels, indexing="ij"))
        trigger = schmitt.Trigger(vdd, nmos, pmos, widths, length, picked.temp[:, None])
        table = schmitt.output_current(trigger, vin, vout).reshape(len(unique), len(self.levels), len(self.levels))
        self.table = table[[unique.index(pair) for pair in pairs]]

    def current(self, vin, vout):
        """Current in A into the output node, by bilinear interpolation in each row."""
        spacing = self.levels[1]
        rows = numpy.arange(self.table.shape[0])
        position = []
        for value in (vin, vout):
            scaled = numpy.clip(numpy.asarray(value, float) / spacing, 0.0, TABLE_STEPS - 1e-9)
            index = numpy.floor(scaled).astype(int)
            position.append((index, scaled - index))
        (i, a), (j, b) = position
        return ((1 - a) * (1 - b) * self.table[rows, i, j] + a * (1 - b) * self.table[rows, i + 1, j]
                + (1 - a) * b * self.table[rows, i, j + 1] + a * b * self.table[rows, i + 1, j + 1])


# PULSE

def crossed(net, level_at, rising):
    def done(waves):
        return numpy.isfinite(waves[net].crossing(level_at, rising))
    return done


def crossed_or_stalled(net, level_at, rising, window, after):
    """Done where the net has crossed level_at, or has moved by less than STALL over the last window, which
    must begin at or after the instant (s, each row) from which the net could move on."""
    def done(waves):
        wave = waves[net]
        moved = numpy.abs(wave.last - wave.at(wave.end - window))
        begun = wave.end - numpy.maximum(wave.start, after) > window
        return numpy.isfinite(wave.crossing(level_at, rising)) | (begun & (moved < STALL))
    return done


class Pulse:
    """One event on the front end at every row, stage by stage: the set, the hold-off, the release, the
    recharge, and the latch setting again as after an event during recharge. Each stage integrates its own nets
    from the waves of the stages before it, so every figure is a sum of stage delays. HOLD_EXT is low.

    Times are in s from the event's 50 % edge.
    """

    def __init__(self, spec, rows, circuit, trigger, vtune):
        self.rows, self.circuit, self.trigger, self.vtune = rows, circuit, trigger, vtune
        section = spec[FRONT_END]
        self.vdd, self.vddh, self.vex = spec["vdd"], section["vddh_v"], section["vex_v"]
        self.half = self.vdd / 2
        self.rs = 1e3 * section["rs_kohm"]
        self.loads = {"ANODE": 1e-15 * section["cj_ff"], "SENSE": 1e-15 * section["sense_load_ff"]}
        self.supplies = supplies(spec)
        self.limit = (1e-9 * section["dead_time_max_ns"], f"front_end.dead_time_max_ns = {section['dead_time_max_ns']:g} ns")
        self.waves, self.times = {}, {}
        self.zero = numpy.zeros(len(rows))

    def nodes(self, nets, inputs, extra=None, custom=None):
        return Nodes(self.circuit, self.rows, nets, inputs, self.supplies, extra, custom, self.loads)

    def run(self, nets, inputs, start, window, initial, done, what, extra=None, custom=None, settle=True):
        # No stage of one event can outlast the dead time that the specification allows
        return simulate(self.nodes(nets, inputs, extra, custom), start, window, initial, done, what, settle=settle,
                        limit=self.limit)

    def time(self, wave, level_at, rising, what, after=None):
        return first(wave, level_at, rising, what, self.rows, after)

    # SET

    def anyway(self, waves):
        """Done at once, so that a stage ends only once its nodes have settled."""
        return numpy.ones(len(self.rows), bool)

    def avalanche(self, time, state):
        latched = numpy.where(time > 0, 1 - numpy.exp(-numpy.maximum(time, 0.0) / LATCH), 0.0)
        return latched * numpy.maximum(self.vex - state["ANODE"], 0.0) / self.rs

    def sout(self, vin):
        return lambda time, state: self.trigger.current(level(vin, time), state["SOUT"])

    def set(self):
        vdd, half = self.vdd, self.half
        fixed = {"VTUNE": self.vtune, "RCH": 0.0}
        # ANODE and DET together, so that a slow SPAD's rise is followed until the detection fires or ANODE settles
        found = self.run(["ANODE", "DET"], fixed | {"QN": self.vddh}, self.zero, 2 * FAST, {"ANODE": 0.0, "DET": vdd},
                         self.anyway, "the avalanche", {"ANODE": self.avalanche})
        det = found["DET"]
        if numpy.isnan(crossing := det.crossing(half, False)).any():
            index = int(numpy.flatnonzero(numpy.isnan(crossing))[0])
            corner, temp, setting = self.rows.keys[index]
            raise GilaError(f"at {point_name(corner, {'rvcr': setting, 'temp': temp})} the avalanche settles ANODE at "
                            f"{found['ANODE'].last[index]:.3f} V, where DET does not fall: the event is never detected")
        start = self.time(det, half, False, "DET falling") - LEAD
        sout = self.run(["SOUT"], {"DET": det}, start, FAST, {"SOUT": 0.0}, crossed("SOUT", 0.9 * vdd, True),
                        "SOUT rising", custom={"SOUT": self.sout(det)})["SOUT"]
        start = self.time(sout, half, True, "SOUT rising") - LEAD
        sn = self.run(["SN"], {"SOUT": sout, "ARM": vdd}, start, FAST, {"SN": vdd}, crossed("SN", 0.1 * vdd, False),
                      "SN falling")["SN"]
        start = self.time(sn, half, False, "SN falling") - LEAD
        latch = self.run(["L", "Q2"], {"SN": sn, "RN": vdd}, start, FAST, {"L": 0.0, "Q2": vdd},
                         crossed("L", 0.9 * vdd, True), "the latch setting")
        start = self.time(latch["L"], half, True, "L rising") - LEAD
        sense = self.run(["LN", "SENSE"], {"L": latch["L"]}, start, FAST, {"LN": vdd, "SENSE": 0.0},
                         crossed("SENSE", 0.9 * vdd, True), "SENSE rising")
        quench = self.run(["QONB", "QON"], {"L": latch["L"], "EB": vdd}, start, FAST, {"QONB": vdd, "QON": 0.0},
                          crossed("QON", 0.9 * vdd, True), "QON rising")
        start = self.time(quench["QON"], half, True, "QON rising") - LEAD
        shifter = self.run(["QN", "QNB", "QS", "QOFF"], {"QON": quench["QON"], "QONB": quench["QONB"]}, start, FAST,
                           {"QN": self.vddh, "QNB": 0.0, "QS": 0.0, "QOFF": vdd}, crossed("QOFF", 0.1 * vdd, False),
                           "the up shifter setting")
        # A quench device too weak for the VCR stalls ANODE below vex + 0.5 V: that row has no quench delay. ANODE
        # rests at the avalanche level until QN falls, which is no stall.
        falls = self.time(shifter["QN"], self.vddh / 2, False, "QN falling")
        anode = self.run(["ANODE"], fixed | {"QN": shifter["QN"]}, self.zero, 2 * FAST, {"ANODE": 0.0},
                         crossed_or_stalled("ANODE", self.vex + QUENCHED, True, FAST, falls), "the quench",
                         {"ANODE": self.avalanche}, settle=False)["ANODE"]
        self.waves |= {"ANODE": anode, "DET": det, "L": latch["L"], "LN": sense["LN"], "QN": shifter["QN"]}
        self.times["sense"] = self.time(sense["SENSE"], half, True, "SENSE rising")
        self.times["quenched"] = anode.crossing(self.vex + QUENCHED, True)
        self.times["qon"] = self.time(quench["QON"], half, True, "QON rising")
        self.times["sout"] = self.time(sout, half, True, "SOUT rising")

    # HOLD-OFF

    def hold(self):
        vdd, half, waves = self.vdd, self.half, self.waves
        start = self.time(waves["LN"], half, False, "LN falling") - LEAD
        d1 = self.run(["D1"], {"LN": waves["LN"]}, start, SLOW, {"D1": 0.0}, crossed("D1", 0.7 * vdd, True),
                      "the hold-off delay")["D1"]
        start = self.time(d1, EARLY * vdd, True, "the hold-off delay")
        gates = self.run(["D1B", "E", "EB", "QONB", "QON"], {"D1": d1, "LN": waves["LN"], "L": waves["L"],
                                                            "HOLD_EXT": 0.0}, start, 2 * FAST,
                         {"D1B": vdd, "E": 0.0, "EB": vdd, "QONB": 0.0, "QON": vdd}, crossed("QON", 0.1 * vdd, False),
                         "the end of the hold-off")
        self.waves |= {"E": gates["E"], "QON_OFF": gates["QON"], "QONB_OFF": gates["QONB"]}
        self.times["qon_off"] = self.time(gates["QON"], half, False, "QON falling")

    # RELEASE

    def release(self):
        vdd, half, waves = self.vdd, self.half, self.waves
        start = self.times["qon_off"] - LEAD
        shifter = self.run(["QN", "QNB", "QS", "QOFF"], {"QON": waves["QON_OFF"], "QONB": waves["QONB_OFF"]}, start,
                           2 * FAST, {"QN": 0.0, "QNB": self.vddh, "QS": self.vddh, "QOFF": 0.0},
                           crossed("QOFF", 0.9 * vdd, True), "the quench device sensed off")
        start = self.time(shifter["QOFF"], half, True, "QOFF rising") - LEAD
        pulse = self.run(["AN", "RCH"], {"E": waves["E"], "QOFF": shifter["QOFF"], "D2": 0.0}, start, FAST,
                         {"AN": vdd, "RCH": 0.0}, crossed("RCH", 0.9 * vdd, True), "RCH rising")
        start = self.time(pulse["AN"], half, False, "AN falling") - LEAD
        d2 = self.run(["D2"], {"AN": pulse["AN"]}, start, SLOW, {"D2": 0.0}, crossed("D2", 0.7 * vdd, True),
                      "the recharge delay")["D2"]
        start = self.time(d2, EARLY * vdd, True, "the recharge delay")
        reset = self.run(["RCH", "RN", "Q2", "L", "LN", "SENSE"],
                         {"AN": pulse["AN"], "D2": d2, "E": waves["E"], "QOFF": shifter["QOFF"], "SN": vdd}, start,
                         2 * FAST, {"RCH": vdd, "RN": vdd, "Q2": 0.0, "L": vdd, "LN": 0.0, "SENSE": vdd},
                         crossed("SENSE", 0.1 * vdd, False), "the latch resetting")
        self.waves |= {"QN_OFF": shifter["QN"], "RCH": pulse["RCH"].then(reset["RCH"]), "L_RESET": reset["L"]}
        self.times["rch"] = self.time(pulse["RCH"], half, True, "RCH rising")
        self.times["rch_off"] = self.time(reset["RCH"], half, False, "RCH falling")
        self.times["sense_off"] = self.time(reset["SENSE"], half, False, "SENSE falling")
        self.times["l_off"] = self.time(reset["L"], half, False, "L falling")

    # RECHARGE

    def recharge(self):
        vdd, waves, times = self.vdd, self.waves, self.times
        settle = times["qon_off"]
        ended = waves["ANODE"].end
        held = self.run(["ANODE"], {"VTUNE": self.vtune, "QN": waves["QN"], "RCH": 0.0}, ended,
                        numpy.maximum(settle - ended, 0.1 * FAST),
                        {"ANODE": waves["ANODE"].last}, lambda found: found["ANODE"].end >= settle - 1e-15,
                        "ANODE held by the quench", settle=False)["ANODE"]
        anode = self.run(["ANODE"], {"VTUNE": self.vtune, "QN": waves["QN_OFF"], "RCH": waves["RCH"]}, settle,
                         4 * FAST, {"ANODE": held.last}, crossed("ANODE", READY * self.vex, False), "the recharge")["ANODE"]
        det = self.run(["DET"], {"ANODE": anode}, settle, 2 * FAST, {"DET": waves["DET"].last},
                       crossed("DET", 0.9 * vdd, True), "DET rising")["DET"]
        start = self.time(det, self.half, True, "DET rising") - 2 * LEAD
        sout = self.run(["SOUT"], {"DET": det}, start, FAST, {"SOUT": vdd}, crossed("SOUT", 0.1 * vdd, False),
                        "SOUT falling", custom={"SOUT": self.sout(det)})["SOUT"]
        times["ready"] = self.time(anode, READY * self.vex, False, "the recharge")
        times["return"] = self.time(sout, self.half, False, "SOUT falling")

    # REARM

    def rearm(self):
        """The latch setting again once ARM has charged, the trigger still high from an event during recharge."""
        vdd, half, times = self.vdd, self.half, self.times
        arm = self.run(["ARM"], {"L": self.waves["L_RESET"]}, times["l_off"] - LEAD, 2 * FAST, {"ARM": 0.0},
                       crossed("ARM", 0.7 * vdd, True), "ARM charging")["ARM"]
        start = self.time(arm, EARLY * vdd, True, "ARM charging")
        again = self.run(["SN", "L", "Q2", "LN", "SENSE"], {"SOUT": vdd, "ARM": arm, "RN": vdd}, start, 2 * FAST,
                         {"SN": vdd, "L": 0.0, "Q2": vdd, "LN": vdd, "SENSE": 0.0}, crossed("SENSE", 0.9 * vdd, True),
                         "the latch setting again")
        times["sense_again"] = self.time(again["SENSE"], half, True, "SENSE rising again")

    def figures(self):
        """{figure: values in each row} of the pulse bench, and of the control's own timing, from the waves and
        times of set()."""
        self.hold()
        self.release()
        self.recharge()
        self.rearm()
        times = self.times
        ready = numpy.maximum(numpy.maximum(times["ready"], times["sense_off"]), times["rch_off"])
        return {"pulse.quench_delay_ns": 1e9 * numpy.maximum(times["sense"], times["quenched"]),
                "pulse.holdoff_ns": 1e9 * (times["qon_off"] - times["qon"]),
                "pulse.rch_width_ns": 1e9 * (times["rch_off"] - times["rch"]),
                "pulse.dead_time_ns": 1e9 * ready,
                "return_ns": 1e9 * (times["return"] - times["rch"]),
                "sense_low_ns": 1e9 * (times["sense_again"] - times["sense_off"])}


# SPECIFICATION
# key: (kind, low, high, unit), as gila.spec checks them
SPEC = {
    "holdoff_min_ns": ("number", 1.0, 100.0, "ns"),
    "rch_margin": ("number", 1.0, 5.0, ""),
    "sense_low_min_ns": ("number", 0.1, 100.0, "ns"),
    "nmos_length_um": ("number", 0.15, 4.0, "um"),
    "pmos_length_um": ("number", 0.25, 4.0, "um"),  # an off pfet_01v8 of L 0.15 um leaks 160 nA/um at ff and 125 C
    "logic_nmos_width_um": ("number", 0.42, 20.0, "um"),
    "logic_pmos_width_um": ("number", 0.42, 20.0, "um"),
    "stack_nmos_width_um": ("number", 0.42, 20.0, "um"),
    "driver_nmos_width_um": ("number", 0.42, 20.0, "um"),
    "driver_pmos_width_um": ("number", 0.42, 20.0, "um"),
    "pullup_width_um": ("number", 0.42, 20.0, "um"),
    "pullup_length_um": ("number", 0.5, 20.0, "um"),
    "capacitor_width_um": ("number", 0.42, 20.0, "um"),
}

# ROLES
# Every other device of the template is a logic gate's.
PULLUPS = ("MPUD", "MPUQ")  # always on
CHARGERS = {"MCDH": "MDHP", "MCDR": "MDRP", "MCDL": "MDLP"}  # each delay capacitor and the weak PMOS that charges it
STACKS = ("MSETN1", "MSETN2", "MQBN1", "MQBN2")  # the NMOS stacks on the quench path
DRIVERS = ("MSNSN", "MSNSP", "MQONN", "MQONP", "MRCHDN1", "MRCHDN2", "MRCHDP1", "MRCHDP2")
# Each delay node, the gate that it drives and that gate's devices on it
DELAYS = {"MCDH": ("D1", "D1B", "MD1BN", "MD1BP"), "MCDR": ("D2", "RCH", "MRCHDN2", "MRCHDP2"),
          "MCDL": ("ARM", "SN", "MSETN2", "MSETP2")}
STARTING = {"MCDH": 4.0, "MCDR": 4.0, "MCDL": 0.5}  # um, the capacitor lengths that the sizing starts from
TIMED = {"MCDH": "pulse.holdoff_ns", "MCDR": "pulse.rch_width_ns", "MCDL": "sense_low_ns"}  # what each one sets
LABELS = {"MCDH": "the least hold-off (control.holdoff_min_ns)",
          "MCDR": "the RCH width over the trigger's return (control.rch_margin)",
          "MCDL": "SENSE's least low time (control.sense_low_min_ns)"}
ROUNDS = 8  # of sizing and timing the three delays, a count rather than a time


def check_spec(section):
    """A problem across the keys of the specification's section, or None."""
    weak = section["pullup_width_um"] / section["pullup_length_um"]
    logic = section["logic_pmos_width_um"] / section["pmos_length_um"]
    if weak >= logic / 2:
        return (f"the pull-up (pullup_width_um / pullup_length_um = {weak:.2f}) is not weak beside a logic PMOS "
                f"({logic:.2f}); it must stay under half of it")
    for key in ("stack_nmos_width_um", "driver_nmos_width_um"):
        if section[key] < section["logic_nmos_width_um"]:
            return f"{key} = {section[key]} lies below logic_nmos_width_um = {section['logic_nmos_width_um']}"
    if section["driver_pmos_width_um"] < section["logic_pmos_width_um"]:
        return f"driver_pmos_width_um lies below logic_pmos_width_um = {section['logic_pmos_width_um']}"
    return None


def sizes(section, lengths):
    """{device: (kind, W, L)} of every device in the template; lengths holds each capacitor's length."""
    _, found, _ = template(CELL)
    named = set(PULLUPS) | set(CHARGERS) | set(CHARGERS.values()) | set(STACKS) | set(DRIVERS)
    if missing := sorted(named - set(found)):
        raise GilaError(f"the template of {CELL} draws no {', '.join(missing)}")
    nmos, pmos = devices.find("n", "thin").name, devices.find("p", "thin").name
    table = {}
    for name, terminals in found.items():
        if terminals["b"] not in ("VDD", "VSS"):
            raise GilaError(f"the template of {CELL} gives {name} the body {terminals['b']}, not VDD or VSS")
        if terminals["b"] == "VDD":
            if name in CHARGERS:
                table[name] = (pmos, section["capacitor_width_um"], lengths[name])
            elif name in PULLUPS or name in CHARGERS.values():
                table[name] = (pmos, section["pullup_width_um"], section["pullup_length_um"])
            else:
                width = section["driver_pmos_width_um"] if name in DRIVERS else section["logic_pmos_width_um"]
                table[name] = (pmos, width, section["pmos_length_um"])
        else:
            width = (section["driver_nmos_width_um"] if name in DRIVERS else section["stack_nmos_width_um"]
                     if name in STACKS else section["logic_nmos_width_um"])
            table[name] = (nmos, width, section["nmos_length_um"])
    return table


def point(spec, section, lengths):
    return {"vdd": spec["vdd"],
            "devices": {name: {"model": devices.kind(kind).model, "w": w, "l": l, "nf": 1}
                        for name, (kind, w, l) in sorted(sizes(section, lengths).items())}}


# TIMING

def remembered(fits, key, make):
    """What make() gives, timed once for each key and set of fits; the result must not be changed."""
    found = TIMED_BEFORE.setdefault(fits, {})
    if key not in found:
        found[key] = make()
    return found[key]


def pulse(spec, fits, points):
    """(rows, circuit, {figure: values in each row}) of one event at every point of the pulse bench.

    A pulse is timed once for the same fits, specification and devices. The trigger's table, and the set up to
    the quench, are shared by pulses whose circuits differ in the delay capacitors alone, because no net of the
    set carries a capacitor.
    """
    devices = {name: point.get("devices") for name, point in points.items()}

    def timed():
        rows = pulse_rows(spec, fits)
        circuit = Circuit(points)
        trigger = remembered(fits, json.dumps(["trigger", rows.keys, devices[schmitt.CELL], spec["vdd"]], sort_keys=True),
                             lambda: Trigger(rows, points[schmitt.CELL], spec["vdd"]))
        run = Pulse(spec, rows, circuit, trigger, vtunes(spec, rows, circuit))
        carried = {net for name in CHARGERS for net in (circuit.devices[name].d, circuit.devices[name].g)}
        shared = devices
        if not carried & set(SET_NETS):
            shared = devices | {CELL: {name: device for name, device in devices[CELL].items() if name not in CHARGERS}}

        def quench():
            run.set()
            return dict(run.waves), dict(run.times)

        waves, times = remembered(fits, json.dumps(["set", spec, shared], sort_keys=True), quench)
        run.waves, run.times = dict(waves), dict(times)
        return rows, circuit, run.figures()

    return remembered(fits, json.dumps(["pulse", spec, devices], sort_keys=True), timed)


def node_capacitance(circuit, rows, net, levels):
    """C(V) in F of a net: its diffusions, and every gate on it at its own drive."""
    fixed = circuit.capacitance(net)
    gates = [(device.kind, device.w, device.l, rows.device(device.kind, device.l)["vt"], device.nmos, levels[device.b])
             for device in circuit.gates(net)]

    def capacitance(level_at):
        total = fixed
        for kind, w, l, vt, nmos, bulk in gates:
            total = total + holdoff.gate(kind, w, l, vt, level_at - bulk if nmos else bulk - level_at, rows.temp)
        return total

    return capacitance


def threshold(circuit, rows, output, nmos_name, pmos_name, vdd):
    """Level of a delay node at which the gate that it drives switches: that gate's NMOS against its PMOS,
    each with the length of its whole stack to the gate's output."""
    picked = []
    for name in (nmos_name, pmos_name):
        device = circuit.devices[name]
        stacks = [path for _, path in circuit.stacks(output) if device in path]
        if len(stacks) != 1:
            raise GilaError(f"{name} lies on {len(stacks)} paths from {output}, not one")
        picked.append((rows.device(device.kind, device.l), device.w, sum(item.l for item in stacks[0])))
    return holdoff.switching_point(picked[0], picked[1], rows.temp, vdd)


def charging(circuit, rows, capacitor, vdd, levels, stop=None):
    """Time in s in each row for the delay node of a capacitor to charge to the switching level of its gate,
    or to stop (V in each row) where given."""
    net, output, nmos_name, pmos_name = DELAYS[capacitor]
    charger = circuit.devices[CHARGERS[capacitor]]
    fitted = rows.device(charger.kind, charger.l)
    if stop is None:
        stop = threshold(circuit, rows, output, nmos_name, pmos_name, vdd)
    return holdoff.delay_time((fitted, charger.w, charger.l, rows.temp), node_capacitance(circuit, rows, net, levels),
                              stop, vdd)


# SIZING

def returns(spec, rows, circuit, points, margin, timed=0.0):
    """(RCH width in s that each row needs, the trigger's return in s), from recharge.width; timed is the
    return of the event's timing in s."""
    section, vdd = spec[FRONT_END], spec["vdd"]
    levels = supplies(spec)
    vddh, vex = section["vddh_v"], section["vex_v"]
    trigger = points[schmitt.CELL]
    v_hl = []
    for corner, temp, _ in rows.keys:
        where = point_name(corner, {"temp": temp})
        try:
            v_hl.append(trigger["predictions"][where]["hyst.v_hl_mv"] / 1e3)
        except (KeyError, TypeError):
            raise GilaError(f"the design point of {schmitt.CELL} predicts no hyst.v_hl_mv at {where}") from None
    v_hl = numpy.array(v_hl)
    mr, vcr_device, md, pullup = (circuit.devices[name] for name in ("MR", "MVCR", "MD", "MPUD"))
    fitted = {device.name: rows.device(device.kind, device.l) for device in (mr, vcr_device, md, pullup)}
    vtune = vtunes(spec, rows, circuit)

    def sunk(level_at):
        return (holdoff.pull_down(fitted["MR"], mr.w, mr.l, rows.temp, vdd, level_at)
                + holdoff.pull_down(fitted["MVCR"], vcr_device.w, vcr_device.l, rows.temp, vtune, level_at))

    def pulled(level_at):
        return holdoff.pull_up(fitted["MPUD"], pullup.w, pullup.l, rows.temp, 0.0, level_at, vdd)

    detect = shifter_threshold(fitted["MD"], md, fitted["MPUD"], pullup, rows.temp, v_hl, vddh, vdd)
    anode = (node_capacitance(circuit, rows, "ANODE", levels), sunk, 1e-15 * section["cj_ff"], vddh, detect,
             READY * vex)
    det = (node_capacitance(circuit, rows, "DET", levels), pulled, numpy.zeros(len(rows)), v_hl)
    return recharge.width(anode, det, margin, timed)


def shifter_threshold(md_fit, md, pullup_fit, pullup, temp, det, vddh, vdd):
    """ANODE's level at which the down shifter's MD sinks just the pull-up's current, DET at det."""
    low, high = numpy.zeros_like(temp), numpy.full_like(temp, vddh)
    target = holdoff.pull_up(pullup_fit, pullup.w, pullup.l, temp, 0.0, det, vdd)
    for _ in range(48):
        middle = (low + high) / 2
        above = holdoff.pull_down(md_fit, md.w, md.l, temp, middle, det) > target
        low, high = numpy.where(above, low, middle), numpy.where(above, middle, high)
    return (low + high) / 2


def design(spec, fits, cell, sized=None):
    """The design point of the control: the logic sizes from its section, and the three delay capacitors sized
    for the least hold-off, the RCH width over the trigger's return and SENSE's least low time.

    Each capacitor's delay is the weak PMOS charging it, from holdoff, plus the gates around it, which the event's
    timing gives at the present lengths; the two are settled in turn. sized holds the design points of gila_hv and
    gila_schmitt, whose devices load the control's nets.
    """
    section, vdd = spec[cell.section], spec["vdd"]
    sized = sized or {}
    if missing := [name for name in CELLS if name != CELL and name not in sized]:
        raise GilaError(f"{CELL} is sized after {', '.join(missing)}, whose design points are missing")
    others = {name: sized[name] for name in CELLS if name != CELL}
    levels = supplies(spec)
    lengths = dict(STARTING)
    for _ in range(ROUNDS):
        rows, circuit, figures = pulse(spec, fits, others | {CELL: point(spec, section, lengths)})
        needed, _ = returns(spec, rows, circuit, others, section["rch_margin"], 1e-9 * figures["return_ns"])
        targets = {"MCDH": 1e-9 * section["holdoff_min_ns"], "MCDR": needed, "MCDL": 1e-9 * section["sense_low_min_ns"]}
        chosen = {}
        for capacitor, figure in TIMED.items():
            # The gate that a delay node drives switches at a level that its capacitor does not move
            stop = threshold(circuit, rows, *DELAYS[capacitor][1:], vdd)
            around = 1e-9 * figures[figure] - charging(circuit, rows, capacitor, vdd, levels, stop)

            def slack(length, capacitor=capacitor, around=around, stop=stop):
                trial = Circuit(others | {CELL: point(spec, section, dict(lengths, **{capacitor: length}))})
                return charging(trial, rows, capacitor, vdd, levels, stop) + around - targets[capacitor]

            chosen[capacitor] = holdoff.size_length(slack, section["pmos_length_um"], LABELS[capacitor])

        # A length may swing by a grid step between rounds; the longer one holds both
        if all(abs(chosen[name] - lengths[name]) <= 2 * holdoff.GRID for name in chosen):
            final = {name: max(chosen[name], lengths[name]) for name in chosen}
            return point(spec, section, final) | {"predictions": {}}
        lengths = chosen
    raise GilaError(f"the delay capacitors of {CELL} did not settle within {ROUNDS} rounds: {lengths}")


def claims(spec):
    """Nothing of its own: the pulse figures that these delays set are measured on gila_fe and claimed there."""
    return []
