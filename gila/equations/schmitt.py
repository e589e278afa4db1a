import itertools

import numpy

from gila import model, render
from gila.errors import GilaError

STEP = 1e-3  # V, VT offset for the threshold sensitivities
GRID = 64  # output levels across the supply for the transfer curve
FINE = 17  # output levels across each fold
ITERATIONS = 80  # per root, a count rather than a time
TOLERANCE = 1e-10  # V
FLOOR = 1e-30  # A, keeps the logarithm of an empty sum finite

# Drain, gate and source of each device, from the cell's template; the NMOS bulk is VSS and the PMOS bulk VDD
DEVICES = {name: tuple(terminals[key].lower() for key in "dgs") for name, terminals in render.nets("gila_schmitt").items()}
NAMES = tuple(sorted(DEVICES))


# ROOTS

def root(function, low, high):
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
        if (numpy.abs(guess - previous) < TOLERANCE).all() or (value == 0).all():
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

    def current(self, name, nodes):
        """Current into the drain and out of the source of one device."""
        drain, gate, source = (nodes[terminal] for terminal in DEVICES[name])
        fitted, w = self.devices[name], self.widths[name]
        if name[1] == "N":
            return model.current(fitted, gate, drain, source, w, self.length, self.temp)
        return -model.current(fitted, self.vdd - gate, self.vdd - drain, self.vdd - source, w, self.length, self.temp)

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

def folds(trigger, labels):
    """Output windows around the two folds of each row's transfer curve: (V_LH windows, V_HL windows).

    The folds lie within a few per cent of the rails, so the output levels crowd towards them.
    """
    grid = trigger.vdd * (1 - numpy.cos(numpy.pi * numpy.linspace(0, 1, GRID + 2)[1:-1])) / 2
    vin = trigger.transfer(numpy.broadcast_to(grid, (trigger.rows, GRID)))
    windows = []
    for row, label in zip(vin, labels):
        slope = numpy.sign(numpy.diff(row))
        turns = [index for index in range(1, len(slope)) if slope[index] != slope[index - 1] and slope[index] != 0]
        lows = [index for index in turns if slope[index] > 0]
        highs = [index for index in turns if slope[index] < 0 and lows and index > lows[0]]
        if not lows or not highs:
            raise GilaError(f"no switching point at {label}: the transfer curve has no hysteresis fold")
        windows.append([(grid[index - 1], grid[index + 1]) for index in (lows[0], highs[0])])
    windows = numpy.array(windows)
    return windows[:, 0], windows[:, 1]


def extreme(trigger, windows, sense):
    """The input level at each row's fold, refined on a fine grid and a parabola through its best three points."""
    steps = numpy.linspace(0, 1, FINE)
    vout = windows[:, :1] + (windows[:, 1:] - windows[:, :1]) * steps
    vin = trigger.transfer(vout)
    best = numpy.clip(numpy.argmax(sense * vin, axis=1), 1, FINE - 2)
    rows = numpy.arange(vin.shape[0])
    left, middle, right = (vin[rows, best + shift] for shift in (-1, 0, 1))
    curvature = left - 2 * middle + right
    safe = numpy.where(curvature == 0, 1.0, curvature)
    return numpy.where(curvature == 0, middle, middle - (right - left) ** 2 / (8 * safe))


def thresholds(trigger, where):
    """(V_HL, V_LH) in V for each row, from the fold windows of folds()."""
    low, high = where
    return extreme(trigger, high, +1), extreme(trigger, low, -1)


def evaluate(vdd, points, widths, length, sigmas=None):
    """Figures in mV at each point, a list of (label, nmos, pmos, temp); sigmas maps MN1..MP3 to sigma VT in V.

    Without sigmas only the thresholds and the hysteresis are found.
    """
    labels = [label for label, *_ in points]
    nmos, pmos = stack([point[1] for point in points]), stack([point[2] for point in points])
    temps = numpy.array([point[3] for point in points], float)[:, None]
    nominal = Trigger(vdd, nmos, pmos, widths, length, temps)
    where = folds(nominal, labels)
    v_hl, v_lh = thresholds(nominal, where)
    rows = [{"v_hl_mv": 1e3 * high, "v_lh_mv": 1e3 * low, "hysteresis_mv": 1e3 * (high - low)}
            for high, low in zip(v_hl, v_lh)]
    if sigmas is None:
        return rows

    # Every device's VT offset at once: row block k shifts device k
    count = len(points)
    repeat = {key: numpy.tile(value, (len(NAMES), 1)) for key, value in nmos.items()}
    repeat_p = {key: numpy.tile(value, (len(NAMES), 1)) for key, value in pmos.items()}
    offsets = {name: numpy.repeat(numpy.eye(len(NAMES))[:, index], count)[:, None] * STEP for index, name in enumerate(NAMES)}
    shifted = Trigger(vdd, repeat, repeat_p, widths, length, numpy.tile(temps, (len(NAMES), 1)), offsets)
    shifted_hl, shifted_lh = thresholds(shifted, tuple(numpy.tile(window, (len(NAMES), 1)) for window in where))
    slopes_hl = (shifted_hl.reshape(len(NAMES), count) - v_hl) / STEP
    slopes_lh = (shifted_lh.reshape(len(NAMES), count) - v_lh) / STEP
    spread = numpy.array([sigmas[name] for name in NAMES])[:, None]
    for row, sigma_hl, sigma_lh in zip(rows, numpy.sqrt(((slopes_hl * spread) ** 2).sum(axis=0)),
                                       numpy.sqrt(((slopes_lh * spread) ** 2).sum(axis=0))):
        row |= {"sigma_v_hl_mv": 1e3 * sigma_hl, "sigma_v_lh_mv": 1e3 * sigma_lh}
    return rows


def predict(vdd, nmos, pmos, widths, length, temp, sigmas):
    """V_HL, V_LH, hysteresis and both sigmas in mV at one corner and temperature."""
    return evaluate(vdd, [(f"{temp:g} C", nmos, pmos, temp)], widths, length, sigmas)[0]


# SIZING

def targets(spec):
    """The worst hysteresis and the greatest sigma in mV that the trigger is sized for."""
    schmitt = spec["schmitt"]
    return schmitt["hysteresis_min_mv"] * schmitt["hysteresis_margin"], schmitt["sigma_max_mv"]


def size(spec, device_at, sigma_of):
    """Smallest trigger that holds the hysteresis and sigma targets at every point.

    device_at(kind, corner, temp, length) gives a fitted device ("nfet_01v8" or "pfet_01v8"),
    sigma_of(kind, width, length) its fitted sigma VT. Returns (widths, predictions).
    Candidates are taken by area; of those of the least area that hold, the one best centred on VDD/2.
    """
    schmitt, vdd = spec["schmitt"], spec["vdd"]
    length = schmitt["length_um"]
    floor, sigma_max = targets(spec)
    keys = [(corner, temp) for corner in spec["corners"] for temp in spec["temperatures"]]
    points = [(f"{corner} {temp:g} C", device_at("nfet_01v8", corner, temp, length),
               device_at("pfet_01v8", corner, temp, length), temp) for corner, temp in keys]

    candidates = []
    for wn1, wn3, wp1, wp3 in itertools.product(schmitt["widths_um"], repeat=4):
        widths = {"MN1": wn1, "MN2": wn1, "MN3": wn3, "MP1": wp1, "MP2": wp1, "MP3": wp3}
        candidates.append((sum(widths.values()) * length, widths))
    candidates.sort(key=lambda item: item[0])

    held, least, hysteresis_held = [], None, False
    for area, widths in candidates:
        if least is not None and area > least:
            break
        sigmas = {name: sigma_of("nfet_01v8" if name[1] == "N" else "pfet_01v8", width, length)
                  for name, width in widths.items()}
        rows, missed = assess(vdd, points, widths, length, sigmas, floor, sigma_max)
        hysteresis_held |= missed != "hysteresis"
        if missed:
            continue
        least = area
        centre = sum(row["v_hl_mv"] + row["v_lh_mv"] for row in rows) / (2 * len(rows))
        held.append((abs(centre - 500 * vdd), widths, dict(zip(keys, rows))))

    where = f"no trigger in widths {schmitt['widths_um']} um at L = {length} um"
    if not hysteresis_held:
        raise GilaError(f"{where} holds {floor:.0f} mV of hysteresis (schmitt.hysteresis_min_mv times "
                        f"schmitt.hysteresis_margin) at every point")
    if not held:
        raise GilaError(f"{where} that holds the hysteresis also holds {schmitt['sigma_max_mv']} mV of sigma "
                        f"(schmitt.sigma_max_mv) at every point")
    _, widths, table = min(held, key=lambda item: item[0])
    return widths, table


def assess(vdd, points, widths, length, sigmas, floor, sigma_max):
    """(predictions at every point, None), or (None, the target missed); hysteresis first, as it is cheaper."""
    try:
        rows = evaluate(vdd, points, widths, length)
    except GilaError:
        return None, "hysteresis"
    if min(row["hysteresis_mv"] for row in rows) < floor:
        return None, "hysteresis"
    # One point first: the sigmas hardly move between points, so most misses show there
    for chosen in (points[:1], points):
        rows = evaluate(vdd, chosen, widths, length, sigmas)
        if max(max(row["sigma_v_hl_mv"], row["sigma_v_lh_mv"]) for row in rows) > sigma_max:
            return None, "sigma"
    return rows, None
