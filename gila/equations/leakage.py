import numpy

from gila import devices, fit, model
from gila.errors import GilaError

# REST STATE
# Every net of the front end with no event: ANODE held at VSS by the VCR, the latch reset, the quench device and
# RCH off. Stack nodes between two off devices, or between an off device and a rail through on devices, are taken
# at the rail that puts the whole supply across one off device, which ignores the stack's own saving.
REST = {
    "ANODE": "VSS", "VTUNE": "VDDH", "HOLD_EXT": "VSS", "SENSE": "VSS",
    "QN": "VDDH", "QNB": "VSS", "QS": "VSS", "QON": "VSS", "QONB": "VDD", "RCH": "VSS",
    "DET": "VDD", "QOFF": "VDD", "SOUT": "VSS", "nmid": "VSS", "pmid": "VSS",
    "SN": "VDD", "set0": "VSS", "ARM": "VDD", "L": "VSS", "lat0": "VSS", "Q2": "VDD", "RN": "VDD", "laq0": "VDD",
    "LN": "VDD", "qb0": "VSS", "EB": "VDD", "D1": "VSS", "D1B": "VDD", "e0": "VSS", "e1": "VSS", "E": "VSS",
    "AN": "VDD", "an0": "VSS", "D2": "VSS", "rchd0": "VSS", "rst0": "VSS", "rst1": "VSS",
}
SUPPLIES = ("VDD", "VDDH", "VSS")
WORST = 3  # devices named when the budget is exceeded


def longest(kind):
    return max(max(item.lengths) for item in fit.DEVICES if item.name == kind)


def levels(circuit, supplies, rest=REST):
    """{net: level in V} at rest of every net of the circuit; a net that the table leaves out is an error."""
    nets = {net for device in circuit.devices.values() for net in (device.d, device.g, device.s, device.b)}
    if missing := sorted(nets - set(rest) - set(SUPPLIES)):
        raise GilaError(f"the rest state names no level for net {', '.join(missing)}")
    found = {}
    for net in nets:
        level = net if net in SUPPLIES else rest[net]
        if level not in supplies:
            raise GilaError(f"the rest state puts net {net} at {level!r}, which is not one of {', '.join(supplies)}")
        found[net] = supplies[level]
    return found


def off_current(fitted, w, temp, across, supply):
    """Leakage in A of an off device: the fitted off current at the full supply, which holds the drain junction,
    scaled down by the device's DIBL for a smaller drop."""
    factor = numpy.exp(-fitted["dibl"] * (supply - across) / (fitted["n"] * model.thermal_voltage(temp)))
    return w * fitted["ioff_per_um"] * numpy.minimum(factor, 1.0)


def currents(circuit, rows, supplies, rest=REST):
    """{device: leakage in A in each row} of every device at rest.

    A device whose gate sits at its source is off: with a drop across it, it leaks its off current. A device
    that is on, or off with no drop, leaks only through a diffusion held away from its body, and the off current
    of the longest fitted device of its kind stands in for that junction. Capacitors leak nothing here.
    """
    at = levels(circuit, supplies, rest)
    found = {}
    for name, device in circuit.devices.items():
        if device.capacitor:
            continue
        kind = devices.kind(device.kind)
        low, high = sorted((at[device.d], at[device.s]))
        gate, body = at[device.g], at[device.b]
        off = gate <= low if device.nmos else gate >= high
        across = high - low
        if off and across > 0:
            found[name] = off_current(rows.device(device.kind, device.l), device.w, rows.temp, across, kind.vdd)
        elif body not in (at[device.d], at[device.s]) or at[device.d] != at[device.s]:
            found[name] = device.w * rows.device(device.kind, longest(device.kind))["ioff_per_um"]
        else:
            found[name] = numpy.zeros(len(rows))
    return found


def total(found):
    return sum(found.values())


def worst(found, row, count=WORST):
    """The devices that leak most in one row, most first, as (name, current in A)."""
    ranked = sorted(((name, float(values[row])) for name, values in found.items()), key=lambda item: -item[1])
    return ranked[:count]


def check(found, rows, limit_ua, key="front_end.iq_max_ua"):
    """The idle current in uA in each row, or GilaError naming the worst row and its leakiest devices."""
    summed = 1e6 * total(found)
    row = int(numpy.argmax(summed))
    if summed[row] > limit_ua:
        corner, temp, *_ = rows.keys[row]
        named = ", ".join(f"{name} {1e9 * value:.3g} nA" for name, value in worst(found, row))
        raise GilaError(f"the idle current at {corner} {temp:g} C is {summed[row]:.3g} uA, over {key} = {limit_ua:g} uA; "
                        f"the leakiest devices: {named}")
    return summed
