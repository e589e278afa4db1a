from gila import devices, points

LENGTH = 0.5  # um, a length that the device fits hold
FIGURE = "transfer.v_switch_mv"

# SPECIFICATION
# key: (kind, low, high, unit), as gila.spec checks them
SPEC = {
    "width_n_um": ("number", 0.42, 20.0, "um"),
    "width_p_um": ("number", 0.42, 20.0, "um"),
}


def threshold(vdd, nmos, pmos, widths):
    """Switching threshold in V from the square law with both devices saturated; the PMOS fit holds its VT as a magnitude."""
    ratio = (pmos["ucox"] * widths["MP"] / (nmos["ucox"] * widths["MN"])) ** 0.5
    return (nmos["vt"] + ratio * (vdd - pmos["vt"])) / (1 + ratio)


def design(spec, fits, cell, sized=None):
    """The widths of the section, and the switching threshold at every corner and temperature."""
    section, vdd = spec[cell.section], spec["vdd"]
    kinds = {"MN": devices.find("n", "thin"), "MP": devices.find("p", "thin")}
    widths = {"MN": section["width_n_um"], "MP": section["width_p_um"]}
    predictions = {}
    for corner in spec["corners"]:
        for temp in spec["temperatures"]:
            nmos, pmos = (fits.device(kinds[name].name, corner, temp, LENGTH) for name in ("MN", "MP"))
            predictions[points.name(corner, {"temp": temp})] = {FIGURE: round(1e3 * threshold(vdd, nmos, pmos, widths), 1)}
    return {
        "vdd": vdd,
        "devices": {name: {"model": kind.model, "w": widths[name], "l": LENGTH, "nf": 1} for name, kind in kinds.items()},
        "predictions": predictions,
    }


def claims(spec):
    return []
