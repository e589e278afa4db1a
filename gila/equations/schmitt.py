import itertools

import numpy

from gila import bench, cells, devices, model, render
from gila.points import name as point_name
from gila.errors import GilaError

CELL = "gila_schmitt"
BENCH = "hyst"  # its ramp and load set the thresholds that the trigger is sized for

STEP = 1e-3  # V, VT offset for the threshold sensitivities
GRID = 64  # output levels across the supply for the transfer curve
FINE = 17  # output levels across each fold
ITERATIONS = 80  # per root, a count rather than a time
TOLERANCE = 1e-10  # V
FLOOR = 1e-30  # A, keeps the logarithm of an empty sum finite
RAMP_STEPS = 12  # output steps from a fold to VDD/2, growing geometrically
FIRST = 1e-5  # the first of them, as a fraction of the way
RAMP_TOLERANCE = 1e-7  # V, on the input's travel in one step
SCREEN = 0.10  # relative sigma above the target at which the static folds drop a candidate before the ramp
BATCH = 32  # most candidates solved together; the first batch holds one, and each next twice as many
OXIDE = 3.9 * 8.854e-12 / 4.148e-9  # F/m2, thin gate oxide of the kit's cards (toxe 4.148 nm)

# Drain, gate and source of each device, from the cell's template; the NMOS bulk is VSS and the PMOS bulk VDD
DEVICES = {name: tuple(terminals[key].lower() for key in "dgs") for name, terminals in render.nets(cells.get(CELL)).items()}
NAMES = tuple(sorted(DEVICES))


# ROOTS

def root(function, low, high, tolerance=TOLERANCE):
    """Roots of a decreasing function on [low, high], elementwise (Illinois regula falsi)."""
    low, high = (numpy.array(value, float) for value in numpy.broadcast_arrays(low, high))
    at_low, at_high = function(low), function(high)
    if not ((at_low >= 0) & (at_high <= 0)).all():
        raise GilaError("a node has no operating point between its rails")
    side = numpy.zeros(low.shape)
    guess = low.copy()
    for _ in range(ITERATIONS):
        span = at_low - at_high
        step = numpy.where(span > 0, at_low / numpy.where(span > 0, span, 1.0), 0.5)
        previous, guess = guess, low + (high - low) * numpy.clip(step, 0.0, 1.0)
        value = function(guess)
        upper = value < 0
        # Illinois: halve the stale end's value when the same end moves twice
        at_low = numpy.where(upper & (side == 1), at_low / 2, at_low)
        at_high = numpy.where(~upper & (side == -1), at_high / 2, at_high)
        high, at_high = numpy.where(upper, guess, high), numpy.where(upper, value, at_high)
        low, at_low = numpy.where(upper, low, guess), numpy.where(upper, at_low, value)
        side = numpy.where(upper, 1, -1)
        if (numpy.abs(guess - previous) < tolerance).all() or (value == 0).all():
            return guess
    raise GilaError(f"a node did not settle within {ITERATIONS} iterations")


def balance(contributions):
    """log of the current into a node over the current out of it: decreasing in the node's voltage."""
    into = sum(numpy.maximum(current, 0) for current in contributions)
    out = sum(numpy.maximum(-current, 0) for current in contributions)
    return numpy.log(into + FLOOR) - numpy.log(out + FLOOR)


# CIRCUIT

def stack(rows):
    """Fitted devices, temperatures or offsets of several points as columns, one row per point."""
    return {key: numpy.array([row[key] for row in rows], float)[:, None] for key in rows[0]}


class Trigger:
    """The six devices at one or more points (rows), each device with its fit, size and VT offset.

    nmos and pmos hold the fitted parameters, temp the temperature and offsets each device's VT offset,
    each a number or a column with one row per point.
    """

    def __init__(self, vdd, nmos, pmos, widths, length, temp, offsets=None):
        self.vdd, self.temp, self.length, self.widths = vdd, temp, length, widths
        offsets = offsets or {}
        self.devices = {}
        for name in NAMES:
            fitted = dict(nmos if name[1] == "N" else pmos)
            fitted["vt"] = fitted["vt"] + offsets.get(name, 0.0)
            self.devices[name] = fitted
        columns = [numpy.asarray(value) for value in (temp, *offsets.values(), *nmos.values(), *pmos.values())]
        self.rows = max((column.shape[0] for column in columns if column.ndim), default=1)
        self.channels = self.made()

    def made(self):
        """Each device's channel, made once; its body bias is given at each call."""
        return {name: model.Channel(fitted, 0.0, self.widths[name], self.length, self.temp)
                for name, fitted in self.devices.items()}

    def doubled(self):
        """The same trigger with its rows taken twice, one block after the other."""
        def twice(value):
            return numpy.concatenate([value, value]) if numpy.ndim(value) else value

        other = Trigger.__new__(Trigger)
        other.vdd, other.length, other.rows = self.vdd, self.length, 2 * self.rows
        other.temp = twice(numpy.asarray(self.temp, float))
        other.widths = {name: twice(numpy.asarray(width, float)) for name, width in self.widths.items()}
        other.devices = {name: {key: twice(numpy.asarray(value, float)) for key, value in fitted.items()}
                         for name, fitted in self.devices.items()}
        other.channels = other.made()
        return other

    def current(self, name, nodes):
        """Current into the drain and out of the source of one device."""
        drain, gate, source = (nodes[terminal] for terminal in DEVICES[name])
        channel = self.channels[name]
        if name[1] == "N":
            return channel.terminal(gate, drain, source)
        return -channel.terminal(self.vdd - gate, self.vdd - drain, self.vdd - source)

    def node(self, name, nodes):
        contributions = []
        for device, (drain, _, source) in DEVICES.items():
            if name in (drain, source):
                current = self.current(device, nodes)
                contributions.append(-current if drain == name else current)
        return balance(contributions)

    def settle(self, vin, vout):
        """Node voltages with both middle nodes solved; each middle node sees devices of one type only."""
        nodes = {"vdd": self.vdd, "vss": 0.0, "in": vin, "out": vout}
        for middle in ("nmid", "pmid"):
            nodes[middle] = root(lambda level: self.node(middle, nodes | {middle: level}), numpy.zeros_like(vin),
                                 numpy.full_like(vin, self.vdd))
        return nodes

    def transfer(self, vout):
        """Input level that holds each output level in equilibrium; vout has one row per point."""
        vout = numpy.asarray(vout, float)
        return root(lambda vin: self.node("out", self.settle(vin, vout)), numpy.zeros(vout.shape),
                    numpy.full(vout.shape, self.vdd))


# FOLDS

def folds(trigger, labels, found=None):
    """Output windows around the two folds of each row's transfer curve: (V_LH windows, V_HL windows).

    The folds lie within a few per cent of the rails, so the output levels crowd towards them. A row without a
    fold is an error, unless found is given: a boolean array that is cleared for that row, whose windows then
    hold the first two output levels and must not be used.
    """
    grid = trigger.vdd * (1 - numpy.cos(numpy.pi * numpy.linspace(0, 1, GRID + 2)[1:-1])) / 2
    vin = trigger.transfer(numpy.broadcast_to(grid, (trigger.rows, GRID)))
    windows = []
    for index, (row, label) in enumerate(zip(vin, labels)):
        slope = numpy.sign(numpy.diff(row))
        turns = [step for step in range(1, len(slope)) if slope[step] != slope[step - 1] and slope[step] != 0]
        lows = [step for step in turns if slope[step] > 0]
        highs = [step for step in turns if slope[step] < 0 and lows and step > lows[0]]
        if not lows or not highs:
            if found is None:
                raise GilaError(f"no switching point at {label}: the transfer curve has no hysteresis fold")
            found[index] = False
            lows, highs = [1], [1]
        windows.append([(grid[step - 1], grid[step + 1]) for step in (lows[0], highs[0])])
    windows = numpy.array(windows)
    return windows[:, 0], windows[:, 1]


def extreme(trigger, windows, sense):
    """(input level, output level) at each row's fold: the input refined on a fine grid and a parabola through
    its best three points, the output at the best point of the grid."""
    steps = numpy.linspace(0, 1, FINE)
    vout = windows[:, :1] + (windows[:, 1:] - windows[:, :1]) * steps
    vin = trigger.transfer(vout)
    best = numpy.clip(numpy.argmax(sense * vin, axis=1), 1, FINE - 2)
    rows = numpy.arange(vin.shape[0])
    left, middle, right = (vin[rows, best + shift] for shift in (-1, 0, 1))
    curvature = left - 2 * middle + right
    safe = numpy.where(curvature == 0, 1.0, curvature)
    return numpy.where(curvature == 0, middle, middle - (right - left) ** 2 / (8 * safe)), vout[rows, best]


def output_current(trigger, vin, vout):
    """Net current into the output node, with both middle nodes settled."""
    nodes = trigger.settle(vin, vout)
    return -trigger.current("MP2", nodes) - trigger.current("MN2", nodes)


def ramped(trigger, vin, vout, sense, rate, capacitance):
    """Input level at which the output crosses VDD/2, with the input ramping at rate (V/s) from a fold.

    sense is +1 for V_HL (input rising, output falling) and -1 for V_LH, in each row. Each step moves the output by dV and
    the input on until the output current has done it in the time the ramp takes: |dVIN| I = rate C |dV|, with I
    the logarithmic mean of the currents at both ends of the step, since the current grows about exponentially.
    """
    vin, vout = vin[:, None], vout[:, None]
    sense = numpy.broadcast_to(numpy.asarray(sense, float), vin.shape[:1])[:, None]
    levels = vout + (trigger.vdd / 2 - vout) * numpy.concatenate([[0.0], numpy.geomspace(FIRST, 1.0, RAMP_STEPS)])
    end = numpy.where(sense > 0, trigger.vdd, 0.0)

    def flowing(level_in, level_out):
        return numpy.maximum(-sense * output_current(trigger, level_in, level_out), FLOOR)

    before = flowing(vin, levels[:, :1])
    for step in range(RAMP_STEPS):
        start, level = vin, levels[:, step + 1:step + 2]
        charge = rate * capacitance * numpy.abs(level - levels[:, step:step + 1])

        def mean(after):
            ratio = numpy.log(after / before)
            return numpy.where(numpy.abs(ratio) > 1e-9, (after - before) / numpy.where(ratio == 0, 1.0, ratio), after)

        # Falls as the input moves on, so the root is taken along the input's direction of travel
        def lag(travel):
            return numpy.log(charge) - numpy.log(mean(flowing(start + sense * travel, level))) - numpy.log(travel + TOLERANCE)

        vin = start + sense * root(lag, numpy.zeros_like(start), sense * (end - start), RAMP_TOLERANCE)
        before = flowing(vin, level)
    return vin[:, 0]


def output_capacitance(widths, length, load):
    """Load plus two thirds of the gate area of both feedback devices, whose gates hang on the output."""
    return load + 2 / 3 * OXIDE * length * (widths["MN3"] + widths["MP3"]) * 1e-12


def thresholds(trigger, where, ramp=None, static=False):
    """(V_HL, V_LH) in V for each row, from the fold windows of folds(); at the static folds, or where the
    output crosses VDD/2 on a ramp given as (rate in V/s, output capacitance in F). With static, the pair at the
    static folds follows the pair on the ramp."""
    low, high = where
    (v_hl, out_hl), (v_lh, out_lh) = extreme(trigger, high, +1), extreme(trigger, low, -1)
    if ramp is None:
        return v_hl, v_lh

    # Both edges ramp together, on the trigger taken twice
    rate, capacitance = ramp
    count = len(v_hl)
    both = trigger.doubled()
    sense = numpy.repeat([1.0, -1.0], count)
    found = ramped(both, numpy.concatenate([v_hl, v_lh]), numpy.concatenate([out_hl, out_lh]), sense, rate,
                   numpy.concatenate([numpy.broadcast_to(capacitance, (count, 1))] * 2))
    return (found[:count], found[count:]) + ((v_hl, v_lh) if static else ())


def per_point(values, count):
    return {name: numpy.broadcast_to(numpy.asarray(value, float), (count,)) for name, value in values.items()}


def evaluate(vdd, points, widths, length, sigmas=None, ramp=None, skip=False, static=False):
    """Figures in mV at each point, a list of (label, nmos, pmos, temp); sigmas maps MN1..MP3 to sigma VT in V.

    Without sigmas only the thresholds and the hysteresis are found. ramp is (time from 0 to VDD in s, load in F)
    of the bench; without it the thresholds are the static folds. widths and sigmas hold a number for each
    device, or an array with one entry per point, so that several candidates are solved together. With skip, a
    point whose transfer curve has no fold gives None; without it, that is an error. With static and a ramp,
    each point's figures at the static folds come under the key "static".
    """
    count = len(points)
    shifts = [None] + list(NAMES) if sigmas else [None]
    widths = per_point(widths, count)

    # Row block k shifts the VT of device k by STEP; block 0 is the nominal trigger
    nmos = {key: numpy.tile(value, (len(shifts), 1)) for key, value in stack([point[1] for point in points]).items()}
    pmos = {key: numpy.tile(value, (len(shifts), 1)) for key, value in stack([point[2] for point in points]).items()}
    temps = numpy.tile(numpy.array([point[3] for point in points], float)[:, None], (len(shifts), 1))
    offsets = {name: numpy.repeat([STEP * (shift == name) for shift in shifts], count)[:, None] for name in NAMES}
    rows_widths = {name: numpy.tile(width, len(shifts))[:, None] for name, width in widths.items()}
    trigger = Trigger(vdd, nmos, pmos, rows_widths, length, temps, offsets)
    found = numpy.ones(len(shifts) * count, bool) if skip else None
    where = folds(trigger, [label for label, *_ in points] * len(shifts), found)

    # Points without a fold are dropped and the rest solved again
    if skip and not found.all():
        good = found.reshape(len(shifts), count).all(axis=0)
        chosen = numpy.flatnonzero(good)
        rest = evaluate(vdd, [points[index] for index in chosen], {name: width[chosen] for name, width in widths.items()},
                        length, sigmas and {name: value[chosen] for name, value in per_point(sigmas, count).items()},
                        ramp, skip, static) if chosen.size else []
        solved = iter(rest)
        return [next(solved) if held else None for held in good]

    edges = None if ramp is None else (vdd / ramp[0], output_capacitance(rows_widths, length, ramp[1]))
    found = [values.reshape(len(shifts), count) for values in thresholds(trigger, where, edges, static)]
    rows = figures(*found[:2], sigmas and per_point(sigmas, count))
    for row, folded in zip(rows, figures(*found[2:], sigmas and per_point(sigmas, count)) if found[2:] else []):
        row["static"] = folded
    return rows


def figures(v_hl, v_lh, sigmas):
    """Rows of figures in mV from thresholds in V, a block of rows for each VT shift after the nominal one."""
    rows = [{"v_hl_mv": 1e3 * high, "v_lh_mv": 1e3 * low, "hysteresis_mv": 1e3 * (high - low)}
            for high, low in zip(v_hl[0], v_lh[0])]
    if sigmas:
        spread = numpy.array([sigmas[name] for name in NAMES])
        sigma_hl = numpy.sqrt((((v_hl[1:] - v_hl[0]) / STEP * spread) ** 2).sum(axis=0))
        sigma_lh = numpy.sqrt((((v_lh[1:] - v_lh[0]) / STEP * spread) ** 2).sum(axis=0))
        for row, high, low in zip(rows, sigma_hl, sigma_lh):
            row |= {"sigma_v_hl_mv": 1e3 * high, "sigma_v_lh_mv": 1e3 * low}
    return rows


def predict(vdd, nmos, pmos, widths, length, temp, sigmas, ramp=None):
    """V_HL, V_LH, hysteresis and both sigmas in mV at one corner and temperature."""
    return evaluate(vdd, [(f"{temp:g} C", nmos, pmos, temp)], widths, length, sigmas, ramp)[0]


# SPECIFICATION
# key: (kind, low, high, unit), as gila.spec checks them
SPEC = {
    "hysteresis_min_mv": ("number", 10.0, 1000.0, "mV"),
    "hysteresis_margin": ("number", 1.0, 3.0, ""),
    "sigma_max_mv": ("number", 1.0, 100.0, "mV"),
    "length_um": ("number", 0.15, 4.0, "um"),
    "width_min_um": ("number", 0.42, 20.0, "um"),
    "widths_um": ("list", 0.42, 20.0, "um"),
}
# Bench figure of each predicted figure
FIGURES = {"v_hl_mv": f"{BENCH}.v_hl_mv", "v_lh_mv": f"{BENCH}.v_lh_mv", "hysteresis_mv": f"{BENCH}.hysteresis_mv",
           "sigma_v_hl_mv": f"{BENCH}.v_hl_mv/sigma", "sigma_v_lh_mv": f"{BENCH}.v_lh_mv/sigma"}


def check_spec(section):
    """A problem across the keys of the specification's section, or None."""
    if min(section["widths_um"]) < section["width_min_um"]:
        return f"widths_um holds a width below width_min_um = {section['width_min_um']}"
    return None


def kind_of(name):
    return devices.find("n" if name[1] == "N" else "p", "thin").name


def design(spec, fits, cell, sized=None):
    """The design point of the trigger: sizes and predictions at every corner and temperature.

    fits gives device(kind, corner, temp, length) and sigma_vt(kind, width, length). The trigger reads no other
    cell's point, so sized is unused.
    """
    conditions = bench.parameters(cell.benches[BENCH], ["ramp", "load"])
    widths, table = size(spec, fits.device, fits.sigma_vt, (conditions["ramp"], conditions["load"]))
    length = spec[cell.section]["length_um"]
    return {
        "vdd": spec["vdd"],
        "devices": {name: {"model": devices.kind(kind_of(name)).model, "w": width, "l": length, "nf": 1}
                    for name, width in sorted(widths.items())},
        "predictions": {point_name(corner, {"temp": temp}): {FIGURES[key]: round(value, 1) for key, value in row.items()}
                        for (corner, temp), row in table.items()},
    }


def claims(spec):
    """[(figure, "min" or "max", target)]: what the trigger is sized for, to be held in ngspice at every point."""
    floor, sigma_max = targets(spec)
    return [(FIGURES["hysteresis_mv"], "min", floor), (FIGURES["sigma_v_hl_mv"], "max", sigma_max),
            (FIGURES["sigma_v_lh_mv"], "max", sigma_max)]


# SIZING

def targets(spec):
    """The worst hysteresis and the greatest sigma in mV that the trigger is sized for."""
    schmitt = spec["schmitt"]
    return schmitt["hysteresis_min_mv"] * schmitt["hysteresis_margin"], schmitt["sigma_max_mv"]


def size(spec, device_at, sigma_of, ramp=None):
    """Smallest trigger that holds the hysteresis and sigma targets at every point.

    device_at(kind, corner, temp, length) gives a fitted device ("nfet_01v8" or "pfet_01v8"),
    sigma_of(kind, width, length) its fitted sigma VT, and ramp the bench's (ramp time, load) at which the
    figures are predicted. Returns (widths, predictions).
    Candidates are taken by area; of those of the least area that hold, the one best centred on VDD/2.
    """
    schmitt, vdd = spec["schmitt"], spec["vdd"]
    length = schmitt["length_um"]
    floor, sigma_max = targets(spec)
    keys = [(corner, temp) for corner in spec["corners"] for temp in spec["temperatures"]]
    nmos, pmos = devices.find("n", "thin").name, devices.find("p", "thin").name
    points = [(f"{corner} {temp:g} C", device_at(nmos, corner, temp, length),
               device_at(pmos, corner, temp, length), temp) for corner, temp in keys]

    # Every width against the mismatch fit's range before any candidate
    for width in schmitt["widths_um"]:
        for name in ("MN1", "MP1"):
            sigma_of(kind_of(name), width, length)

    candidates = []
    for wn1, wn3, wp1, wp3 in itertools.product(schmitt["widths_um"], repeat=4):
        widths = {"MN1": wn1, "MN2": wn1, "MN3": wn3, "MP1": wp1, "MP2": wp1, "MP3": wp3}
        candidates.append((sum(widths.values()) * length, widths))
    candidates.sort(key=lambda item: item[0])

    # Batches in order of area, each closed at a change of area, up to the first that holds a trigger
    held, hysteresis_held, start, count = [], False, 0, 1
    while start < len(candidates) and not held:
        end = min(start + count, len(candidates))
        while end < len(candidates) and candidates[end][0] == candidates[end - 1][0]:
            end += 1
        batch = candidates[start:end]
        sigmas = [{name: sigma_of(kind_of(name), width, length) for name, width in widths.items()} for _, widths in batch]
        results = assess(vdd, points, [widths for _, widths in batch], length, sigmas, floor, sigma_max, ramp)
        for (area, widths), (rows, missed) in zip(batch, results):
            hysteresis_held |= missed != "hysteresis"
            if not missed:
                centre = sum(row["v_hl_mv"] + row["v_lh_mv"] for row in rows) / (2 * len(rows))
                held.append((area, abs(centre - 500 * vdd), widths, dict(zip(keys, rows))))
        start, count = end, min(2 * count, BATCH)

    where = f"no trigger in widths {schmitt['widths_um']} um at L = {length} um"
    if not hysteresis_held:
        raise GilaError(f"{where} holds {floor:.0f} mV of hysteresis (schmitt.hysteresis_min_mv times "
                        f"schmitt.hysteresis_margin) at every point")
    if not held:
        raise GilaError(f"{where} that holds the hysteresis also holds {schmitt['sigma_max_mv']} mV of sigma "
                        f"(schmitt.sigma_max_mv) at every point")
    least = min(area for area, *_ in held)
    _, _, widths, table = min((item for item in held if item[0] == least), key=lambda item: item[1])
    return widths, table


def assess(vdd, points, candidates, length, sigmas, floor, sigma_max, ramp=None):
    """[(predictions at every point, None) or (None, the target missed)] for each candidate's widths, with
    sigmas the sigma VT of each candidate's devices. Each stage solves every candidate still in together.

    The static folds screen each candidate first, because they are cheap. On a ramp the trip comes later than
    the fold, so a hysteresis that holds statically holds on the ramp. A candidate whose static sigma is more than
    SCREEN above the target is dropped without the ramp; in the four specifications run, the ramp lowered a sigma
    by 0.003 mV at most and raised it by up to 25 %.
    """
    results = [(None, "hysteresis")] * len(candidates)

    def solve(indices, chosen, conditions, with_sigmas, static=False):
        """{candidate: rows at the chosen points, or None where a point has no fold}."""
        batch = [point for _ in indices for point in chosen]
        widths = {name: numpy.repeat([candidates[index][name] for index in indices], len(chosen)) for name in NAMES}
        spread = ({name: numpy.repeat([sigmas[index][name] for index in indices], len(chosen)) for name in NAMES}
                  if with_sigmas else None)
        rows = evaluate(vdd, batch, widths, length, spread, conditions, skip=True, static=static)
        found = {}
        for place, index in enumerate(indices):
            part = rows[place * len(chosen):(place + 1) * len(chosen)]
            found[index] = None if any(row is None for row in part) else part
        return found

    # Static hysteresis; a candidate that can't be solved is dropped, also when solved alone
    try:
        static = solve(range(len(candidates)), points, None, False)
    except GilaError:
        static = {}
        for index in range(len(candidates)):
            try:
                static |= solve([index], points, None, False)
            except GilaError:
                static[index] = None
    live = [index for index in static if static[index] is not None]
    short = [index for index in live if min(row["hysteresis_mv"] for row in static[index]) < floor]
    if short and ramp is not None:
        ramped_rows = solve(short, points, ramp, False)
        short = [index for index in short
                 if ramped_rows[index] is None or min(row["hysteresis_mv"] for row in ramped_rows[index]) < floor]
    live = [index for index in live if index not in short]

    # Sigma at the coldest point first, where the ramp raises it most, then at every point. Each stage only
    # drops candidates, so their order sets the time and not the result; the static screen at every point
    # comes last, since few candidates reach it.
    # The stages at every point judge the coldest one as well, so a lone candidate skips its screens there.
    coldest = [min(points, key=lambda point: point[3])]
    screen = sigma_max * (1 + SCREEN) if ramp is not None else sigma_max
    stages = [(coldest, None, screen)] if len(live) > 1 else []
    if ramp is not None:
        stages += [(coldest, ramp, sigma_max)] if len(live) > 1 else []
        stages += [(points, ramp, sigma_max)]
    stages += [(points, None, screen)]
    # The ramp at every point solves the static folds on its way, which the last screen takes
    final, folded = {}, {}
    for chosen, conditions, limit in stages:
        if not live:
            break
        if chosen is points and conditions is None and folded:
            found = {index: folded[index] for index in live}
        else:
            found = solve(live, chosen, conditions, True, static=chosen is points and conditions is not None)
        if chosen is points and conditions is not None:
            folded = {index: rows and [row.pop("static") for row in rows] for index, rows in found.items()}
        for index in live:
            if found[index] is None or max(max(row["sigma_v_hl_mv"], row["sigma_v_lh_mv"]) for row in found[index]) > limit:
                results[index] = (None, "sigma")
        live = [index for index in live if results[index][1] != "sigma"]
        if chosen is points and conditions is ramp:
            final = found
    for index in live:
        if min(row["hysteresis_mv"] for row in final[index]) < floor:
            continue
        results[index] = (final[index], None)
    return results
