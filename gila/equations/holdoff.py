import math

import numpy

from gila import model
from gila.errors import GilaError

# CAPACITANCE
# Per unit of the kit's devices, read from slow voltage ramps on the tt cards at 27 C in ngspice, drawn with the
# junctions of gila.render. The ss and ff cards give drains about 10 % above and below these. With the spread
# below, a pfet_01v8 capacitor's charge from 0 V to 0.6 to 1.0 V lies within 4 % of the ramps at every corner and
# temperature.
INVERSION_FF_UM2 = {"nfet_01v8": 8.0, "pfet_01v8": 7.6, "nfet_g5v0d10v5": 3.05, "pfet_g5v0d10v5": 2.9}
DEPLETION_FF_UM2 = {"nfet_01v8": 1.9, "pfet_01v8": 1.9, "nfet_g5v0d10v5": 1.5, "pfet_g5v0d10v5": 1.5}
GATE_EDGE_FF_UM = 0.1  # overlap to source and drain together
DRAIN_FF_UM = {"nfet_01v8": 0.75, "pfet_01v8": 0.53, "nfet_g5v0d10v5": 0.62, "pfet_g5v0d10v5": 0.60}  # with overlap
CV_SPREAD = 6.6  # thermal voltages over which a gate falls from inversion to depletion around VT

STEPS = 64  # intervals of the charging integral, a count rather than a time
GRID = 0.01  # um, the step of a sized capacitor length
LONGEST = 40.0  # um, the longest capacitor searched


def inverted(drive, vt, temp):
    """Share of a gate's area in inversion at a gate drive (VGS, or VSG of a PMOS) in V."""
    return occupied(drive, vt, CV_SPREAD * model.thermal_voltage(temp))


def occupied(drive, vt, spread):
    """The same, with the spread of the fall in V given."""
    return 1 / (1 + numpy.exp(-(drive - vt) / spread))


def gate(kind, w, l, vt, drive, temp):
    """Capacitance in F of a gate of W x L um at a gate drive in V."""
    area = DEPLETION_FF_UM2[kind] + (INVERSION_FF_UM2[kind] - DEPLETION_FF_UM2[kind]) * inverted(drive, vt, temp)
    return 1e-15 * w * (l * area + GATE_EDGE_FF_UM)


def drain(kind, w):
    """Capacitance in F that a drain of W um adds to its node."""
    return 1e-15 * DRAIN_FF_UM[kind] * w


# CURRENTS

def pull_up(fitted, w, l, temp, gate_level, level, supply):
    """Current in A into a node at level from a PMOS whose source and body sit at supply."""
    return model.current(fitted, supply - gate_level, supply - level, 0.0, w, l, temp)


def pull_down(fitted, w, l, temp, gate_level, level):
    """Current in A out of a node at level through an NMOS whose source and body sit at VSS."""
    return model.current(fitted, gate_level, level, 0.0, w, l, temp)


# CHARGING

def charge_time(current, capacitance, start, stop, steps=STEPS):
    """Time in s for a node to move from start to stop: the integral of C(V) dV / I(V), Simpson's rule.

    current(level) is the net current towards stop and capacitance(level) the node's capacitance, each an array
    with one entry per row. A node whose current does not flow towards stop everywhere on the way never arrives,
    which is an error.
    """
    start, stop = numpy.broadcast_arrays(numpy.asarray(start, float), numpy.asarray(stop, float))
    weights = numpy.ones(steps + 1)
    weights[1:-1:2], weights[2:-1:2] = 4.0, 2.0

    # Every level of the way at once, one row of levels for each
    share = (numpy.arange(steps + 1) / steps).reshape((steps + 1,) + (1,) * max(start.ndim, 1))
    levels = start + (stop - start) * share
    flowing, loaded = current(levels), capacitance(levels)
    shape = numpy.broadcast_shapes(levels.shape, numpy.shape(flowing), numpy.shape(loaded))
    levels, flowing = numpy.broadcast_to(levels, shape), numpy.broadcast_to(flowing, shape)
    if not numpy.all(flowing > 0):
        stalled = levels[numpy.logical_not(flowing > 0)]
        raise GilaError(f"a node stalls at {float(stalled[0]):.3f} V on its way from {float(start.flat[0]):.3f} V "
                        f"to {float(stop.flat[0]):.3f} V")
    total = numpy.tensordot(weights, numpy.broadcast_to(loaded, shape) / flowing, axes=1)
    return numpy.abs(stop - start) / (3 * steps) * total


def delay_time(charger, capacitance, stop, vdd):
    """Time in s for a weak PMOS, its gate at VSS, to charge a delay node from VSS to stop.

    charger is (fit, W, L, temp) of the PMOS and capacitance(level) the node's capacitance in F, its capacitor
    included. The node's own NMOS is off, and its leakage is left out.
    """
    fitted, w, l, temp = charger

    def current(level):
        return pull_up(fitted, w, l, temp, 0.0, level, vdd)

    return charge_time(current, capacitance, numpy.zeros_like(numpy.asarray(stop, float)), stop)


def switching_point(nmos, pmos, temp, vdd, iterations=48):
    """Input level in V at which an inverter's output equals its input, by bisection in each row.

    nmos and pmos are (fit, W, L); a stack enters as one device of the summed length.
    """
    low = numpy.zeros_like(numpy.asarray(temp, float))
    high = low + vdd
    for _ in range(iterations):
        middle = (low + high) / 2
        rising = pull_up(*pmos, temp, middle, middle, vdd) > pull_down(*nmos, temp, middle, middle)
        low, high = numpy.where(rising, middle, low), numpy.where(rising, high, middle)
    return (low + high) / 2


# SIZING

def size_length(slack_of, least, label):
    """Least capacitor length in um on GRID at which slack_of(length), in s in each row, is nowhere negative.

    The slack grows with the length.
    """
    def worst(length):
        found = float(numpy.min(slack_of(length)))
        if not math.isfinite(found):
            raise GilaError(f"{label}: the slack at L = {length:g} um is {found}")
        return found

    at_low = worst(least)
    if at_low >= 0:
        return least
    at_high = worst(LONGEST)
    if at_high < 0:
        raise GilaError(f"{label}: no capacitor up to L = {LONGEST:g} um is long enough")

    # The slack is close to linear in the length, so the bracket closes by regula falsi (Illinois)
    low, high, side = least, LONGEST, 0
    while high - low > GRID / 2:
        guess = min(max(low + (high - low) * at_low / (at_low - at_high), low + GRID / 4), high - GRID / 4)
        found = worst(guess)
        if found < 0:
            low, at_low = guess, found
            at_high = at_high / 2 if side == -1 else at_high
            side = -1
        else:
            high, at_high = guess, found
            at_low = at_low / 2 if side == 1 else at_low
            side = 1
    length = round(math.ceil(round(high / GRID, 6)) * GRID, 3)
    while worst(length) < 0:
        length = round(length + GRID, 3)
    while length - GRID >= least and worst(round(length - GRID, 3)) >= 0:
        length = round(length - GRID, 3)
    return length
