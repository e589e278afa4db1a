import math

import numpy
from scipy.integrate import simpson
from scipy.optimize import brentq

from gila.errors import GilaError

DRAWN = 0.01  # um, Magic's drawing grid, a multiple of the kit's 0.005 um
SAMPLES = 401  # node levels across a swing, for the integral of C dV / I
DOUBLINGS = 40  # of the trial width, a count rather than a time
STALLED = 1e3  # stands for log(t / budget) where the node never gets there
TOLERANCE = 1e-6  # um, on a width


def drawn(width, least):
    """A width rounded up to the drawing grid, and at least the kit's finger."""
    steps = math.ceil(round(width / DRAWN, 6))
    return round(max(steps * DRAWN, least), 3)


# C dV / I

def slew_ns(width, capacitance_ff, junction_ff_per_um, drive_ua, against_ua, start, end):
    """Time in ns for a node to move from start to end, or None where it stalls on the way.

    drive_ua(levels) is the current of the sized device per um of width, against_ua(levels) the current that
    opposes it (negative where it helps), both towards end. The sized device's own drain junction adds
    junction_ff_per_um to the node. fF V / uA is ns.
    """
    levels = numpy.linspace(start, end, SAMPLES)
    net = width * drive_ua(levels) - against_ua(levels)
    if not (net > 0).all():
        return None
    capacitance = capacitance_ff + junction_ff_per_um * width
    return capacitance * abs(simpson(1.0 / net, x=levels))


def least_width(cases, budget_ns, capacitance_ff, junction_ff_per_um, start, end):
    """Least width in um, off the grid, at which the node moves from start to end within budget_ns in every case.

    cases holds (label, drive_ua, against_ua). The time falls as the width grows, towards the floor set by the
    device's own junction, so a budget at or under that floor has no width.
    """
    needed = 0.0
    for label, drive, against in cases:
        levels = numpy.linspace(start, end, SAMPLES)
        floor = junction_ff_per_um * abs(simpson(1.0 / drive(levels), x=levels))
        if budget_ns <= floor:
            raise GilaError(f"at {label} the device's own junction alone takes {floor:.3g} ns, not under {budget_ns:g} ns")

        def excess(width):
            time = slew_ns(width, capacitance_ff, junction_ff_per_um, drive, against, start, end)
            return STALLED if time is None else math.log(time / budget_ns)

        # From just past the width at which the node stalls, doubling until the budget holds
        low = max(float(numpy.max(against(levels) / drive(levels))), 0.0) * (1 + 1e-9) + TOLERANCE
        if excess(low) <= 0:
            needed = max(needed, low)
            continue
        high = 2 * low
        for _ in range(DOUBLINGS):
            if excess(high) <= 0:
                break
            low, high = high, 2 * high
        else:
            raise GilaError(f"at {label} no width within {high:g} um moves the node within {budget_ns:g} ns")
        needed = max(needed, brentq(excess, low, high, xtol=TOLERANCE))
    return needed


# QUENCH DEVICE

def width_um(cases, budget_ns, capacitance_ff, junction_ff_per_um, start, end, least):
    """MQ's width: ANODE lifted from start to end within budget_ns against the VCR, QN at 0 V, at every case.

    cases holds (label, MQ's current per um, the VCR's current) as functions of ANODE. The width returned is
    the one written into the design point, unchanged.
    """
    needed = least_width(cases, budget_ns, capacitance_ff, junction_ff_per_um, start, end)
    return drawn(needed, least)
