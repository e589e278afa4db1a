import math

from gila import area
from gila.errors import GilaError
from gila.equations import control, leakage, vcr
from gila.points import name as point_name

CELL = "gila_fe"
CELLS = control.CELLS

# SPECIFICATION
# key: (kind, low, high, unit), as gila.spec checks them
SPEC = {
    "vddh_v": ("number", 2.5, 5.5, "V"),
    "rvcr_kohm": ("list", 1.0, 1000.0, "kOhm"),
    "vbd_v": ("number", 1.0, 100.0, "V"),
    "vex_v": ("number", 0.5, 5.0, "V"),  # and at most vddh_v - 0.5 V
    "cj_ff": ("number", 20.0, 500.0, "fF"),
    "rs_kohm": ("number", 0.5, 5.0, "kOhm"),
    "sense_load_ff": ("number", 0.0, 1000.0, "fF"),
    "quench_delay_max_ns": ("number", 0.1, 100.0, "ns"),
    "dead_time_max_ns": ("number", 1.0, 1000.0, "ns"),
    "recovery_max_ns": ("number", 1.0, 1000.0, "ns"),
    "iq_max_ua": ("number", 0.001, 1000.0, "uA"),
    "r_min_max_kohm": ("number", 2.0, 100.0, "kOhm"),
}
HEADROOM_V = 0.5  # vex_v lies at least this far under vddh_v

# FIGURES
PULSE = ("pulse.quench_delay_ns", "pulse.holdoff_ns", "pulse.rch_width_ns", "pulse.dead_time_ns")
SETTINGS = {"vcr.vtune_low_v": min, "vcr.vtune_high_v": max}  # which setting of rvcr_kohm each VTUNE figure takes
CURRENTS = {"vcr.i_low_ua": min, "vcr.i_high_ua": max}  # and each current at ANODE = VDDH
DIGITS = 3  # significant digits of a predicted figure
MOST_SHOWN = 4  # refusals named in one message


def check_spec(section):
    """A problem across the keys of the specification's section, or None."""
    if section["vex_v"] > section["vddh_v"] - HEADROOM_V:
        return (f"vex_v = {section['vex_v']} V is out of range: at most vddh_v - {HEADROOM_V:g} V = "
                f"{section['vddh_v'] - HEADROOM_V:g} V, where the quench device still holds the SPAD under breakdown")
    if len(set(section["rvcr_kohm"])) != len(section["rvcr_kohm"]):
        return "rvcr_kohm names a setting twice"
    if min(section["rvcr_kohm"]) < section["r_min_max_kohm"]:
        return f"rvcr_kohm holds a setting below r_min_max_kohm = {section['r_min_max_kohm']}, which the VCR need not reach"
    return None


def rounded(value):
    value = float(value)
    if not math.isfinite(value):
        raise GilaError(f"a predicted figure is {value}")
    return float(f"{value:.{DIGITS}g}")


# VCR

def vcr_figures(spec, fits, circuit):
    """{point: {figure: value}} of the VCR bench at every corner and temperature, from the VCR's equations."""
    device = circuit.devices["MVCR"]
    vddh = spec[control.FRONT_END]["vddh_v"]
    settings = spec[control.FRONT_END]["rvcr_kohm"]
    table = {}
    for corner in spec["corners"]:
        for temp in spec["temperatures"]:
            fitted = fits.device(device.kind, corner, temp, control.fitted_length(device.kind, device.l))
            row = {"vcr.r_min_kohm": vcr.r_kohm(fitted, device.w, device.l, vddh, temp)}
            for figure, pick in SETTINGS.items():
                row[figure] = vcr.vtune_for(pick(settings), fitted, device.w, device.l, temp, vddh)
            for figure, pick in CURRENTS.items():
                vtune = vcr.vtune_for(pick(settings), fitted, device.w, device.l, temp, vddh)
                row[figure] = vcr.current_ua(vtune, vddh, fitted, device.w, device.l, temp)
            table[point_name(corner, {"temp": temp})] = row
    return table


# IDLE

def idle(spec, fits, circuit):
    """{point: {"idle.iq_ua": value}}; an idle current over the budget at any point is an error."""
    rows = control.Rows(fits, [(corner, temp) for corner in spec["corners"] for temp in spec["temperatures"]])
    found = leakage.currents(circuit, rows, control.supplies(spec))
    summed = leakage.check(found, rows, spec[control.FRONT_END]["iq_max_ua"])
    return {point_name(corner, {"temp": temp}): {"idle.iq_ua": value} for (corner, temp), value in zip(rows.keys, summed)}


# DESIGN POINT

def design(spec, fits, cell, sized=None):
    """The front end's design point: no devices of its own, the three cells that it places, and its figures.

    The pulse figures are the stage-by-stage timing of one event in gila.equations.control, and a figure over
    its row's limit at any point is an error.
    """
    sized = sized or {}
    if missing := [name for name in CELLS if name not in sized]:
        raise GilaError(f"{CELL} is sized after {', '.join(missing)}, whose design points are missing")
    points = {name: sized[name] for name in CELLS}
    rows, circuit, figures = control.pulse(spec, fits, points)
    section = spec[cell.section]
    limits = {"pulse.quench_delay_ns": ("quench_delay_max_ns", section["quench_delay_max_ns"]),
              "pulse.dead_time_ns": ("dead_time_max_ns", section["dead_time_max_ns"])}

    # A figure over its target at any point, or one that the equations cannot predict, is refused with all such
    # points named. A fault that scales a device is planted in the design point and built from make render.
    predictions, refused = {}, []
    for index, (corner, temp, setting) in enumerate(rows.keys):
        where = point_name(corner, {"rvcr": setting, "temp": temp})
        predictions[where] = {}
        for figure in PULSE:
            value = float(figures[figure][index])
            if not math.isfinite(value):
                refused.append(f"quench: at {where} ANODE never reaches vex + {control.QUENCHED:g} V, so "
                               f"{cell.section}.quench_delay_max_ns = {section['quench_delay_max_ns']:g} ns cannot hold")
                continue
            predictions[where][figure] = rounded(value)
            if figure in limits and value > limits[figure][1]:
                key, limit = limits[figure]
                refused.append(f"{figure} is predicted {value:.3g} ns at {where}, over {cell.section}.{key} = {limit:g} ns"
                               + (own_rise(spec, points, corner, temp, setting) if figure == "pulse.quench_delay_ns" else ""))
    if refused:
        shown = refused[:MOST_SHOWN] + ([f"and {len(refused) - MOST_SHOWN} more"] if len(refused) > MOST_SHOWN else [])
        raise GilaError(f"no size of {CELL} meets its targets: " + "; ".join(shown))
    for where, row in vcr_figures(spec, fits, circuit).items():
        predictions[where] = {figure: rounded(value) for figure, value in row.items()}
    for where, row in idle(spec, fits, circuit).items():
        predictions[where] |= {figure: rounded(value) for figure, value in row.items()}
    estimate = area.estimate(points)
    return {"vdd": spec["vdd"], "devices": {}, "cells": list(CELLS), "predictions": predictions,
            "area_um2": {key: round(value, 1) for key, value in estimate.items()},
            "cell_area_um2": {"gila_hv": area.thick_cell(points)}}


def own_rise(spec, points, corner, temp, setting):
    """The SPAD's own rise through rs to the detection threshold, rs C ln(L / (L - V_det)), as a clause."""
    section = spec[control.FRONT_END]
    model = points["gila_hv"].get("model", {})
    row = model.get("points", {}).get(point_name(corner, {"temp": temp}))
    if not row or "anode_ff" not in model:
        return ""
    level, threshold = row["avalanche_v"].get(f"{setting / 1e3:g} kOhm"), row["threshold_v"]
    if level is None or level <= threshold:
        return ""
    rise = section["rs_kohm"] * model["anode_ff"] * 1e-3 * math.log(level / (level - threshold))
    return (f"; the SPAD's own rise to the detection threshold ({threshold:.3g} V of {level:.3g} V, rs_kohm = "
            f"{section['rs_kohm']:g}, {model['anode_ff']:g} fF on ANODE) takes about {rise:.2g} ns of it")


def claims(spec):
    """[(figure, "max", target)]: what the front end is predicted to hold at every point."""
    section = spec[control.FRONT_END]
    return [("pulse.quench_delay_ns", "max", section["quench_delay_max_ns"]),
            ("pulse.dead_time_ns", "max", section["dead_time_max_ns"]),
            ("idle.iq_ua", "max", section["iq_max_ua"])]
