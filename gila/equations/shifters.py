import math

from scipy.optimize import brentq

from gila.equations.quench import drawn, least_width
from gila.errors import GilaError

TOLERANCE = 1e-6  # V
DOUBLINGS = 40  # of the trial width, a count rather than a time


def level(current_at, target_ua, low, high, what):
    """The level in [low, high] at which current_at(level) equals target_ua; the current must cross it there."""
    def gap(value):
        return current_at(value) - target_ua

    if not math.isfinite(target_ua) or target_ua <= 0:
        raise GilaError(f"{what}: the current to match is {target_ua!r} uA")
    if gap(low) * gap(high) > 0:
        raise GilaError(f"{what}: the current never reaches {target_ua:.3g} uA between {low:g} and {high:g} V")
    return brentq(gap, low, high, xtol=TOLERANCE)


# UP SHIFTER
# QON rises, MUN1 pulls QN down against MUP2, which is fully on until QNB rises. The kit's skewed corners
# (sf, fs) are not fitted, so the ratio is held at tt, ss and ff only.

def overpowers(nmos_ua, pmos_ua, ratio):
    """None if the NMOS sinks at least ratio times what the cross-coupled PMOS sources, otherwise the shortfall."""
    for name, value in (("NMOS", nmos_ua), ("PMOS", pmos_ua), ("ratio", ratio)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GilaError(f"up shifter: the {name} figure is {value!r}, not a positive number")
    if nmos_ua >= ratio * pmos_ua:
        return None
    return (f"the up shifter's NMOS sinks {nmos_ua:.1f} uA against {pmos_ua:.1f} uA from its PMOS, "
            f"{nmos_ua / pmos_ua:.2f} times, under the ratio {ratio:g}")


def up_width(cases, ratio, least):
    """Least NMOS width on the grid that holds the ratio in every case: (label, NMOS uA per um, PMOS uA),
    both with QN at VDDH/2 and the input at VDD."""
    needed = 0.0
    for label, nmos_ua, pmos_ua in cases:
        if not nmos_ua > 0:
            raise GilaError(f"up shifter at {label}: the NMOS sinks {nmos_ua!r} uA per um")
        needed = max(needed, ratio * pmos_ua / nmos_ua)
    return drawn(needed, least)


# DOWN SHIFTER
# MD pulls DET down against the always-on thin pull-up. The trigger switches as DET falls through its V_LH.

def down_width(cases, budget_ns, junction_ff_per_um, least):
    """Least MD width on the grid that takes DET from VDD to V_LH within budget_ns in every case:
    (label, DET's capacitance in fF without MD, MD's current per um, the pull-up's current, VDD, V_LH)."""
    needed = 0.0
    for label, capacitance_ff, drive, against, top, bottom in cases:
        needed = max(needed, least_width([(label, drive, against)], budget_ns, capacitance_ff, junction_ff_per_um,
                                         top, bottom))
    return drawn(needed, least)


# QUENCH-OFF SENSE
# QN rises, MS (a replica of MQ) turns off, and MSP pulls QS down through MSD's switching level, so QOFF
# rises. What MQ still passes at that instant flows against MR once RCH is asserted.

def sense_width(fraction_at, limit, least, what):
    """Least MS width on the grid at which fraction_at(width), MQ's residue over MR's current at the worst
    point, is at most limit; the fraction falls as MS widens."""
    if fraction_at(least) <= limit:
        return least
    low, high = least, 2 * least
    for _ in range(DOUBLINGS):
        if fraction_at(high) <= limit:
            break
        low, high = high, 2 * high
    else:
        raise GilaError(f"{what}: no replica within {high:g} um brings the residue under {limit:g} of the recharge current")
    return drawn(brentq(lambda width: fraction_at(width) - limit, low, high, xtol=1e-6), least)
