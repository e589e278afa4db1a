import math

from gila import devices, fit, render
from gila.equations import quench, recharge, schmitt, shifters, vcr
from gila.errors import GilaError
from gila.points import name as point_name

CELL = "gila_hv"
TRIGGER = "gila_schmitt"  # its input gates load DET, and its V_LH is where DET is detected
THICK_OXIDE = 3.9 * 8.854e-12 / 11.6e-9  # F/m2, thick gate oxide of the kit's cards (toxe 11.6 nm)
QUENCHED_V = 0.5  # V above vex, where the quench delay takes ANODE as quenched
READY = 0.1  # of vex, ANODE's level at the end of the dead time
ITERATIONS = 20  # of the widths on ANODE, a count rather than a time
WIDEST_DOWN = 20.0  # um, the widest MD that the detection margin may ask for
DOUBLINGS = 8  # of MD's width while the detection margin fails
NMOS = devices.find("n", "thick")
PMOS = devices.find("p", "thick")
PULLUP = devices.find("p", "thin")

# What the cell reads from other sections: the front end's targets, and the size of gila_control's pull-ups
FRONT_END = ("vddh_v", "rvcr_kohm", "vex_v", "cj_ff", "rs_kohm", "r_min_max_kohm")
CONTROL = ("pullup_width_um", "pullup_length_um")

# SPECIFICATION
# key: (kind, low, high, unit), as gila.spec checks them
SPEC = {
    "vcr_length_um": ("number", 0.5, 4.0, "um"),
    "r_min_margin": ("number", 1.0, 2.0, ""),
    "vtune_headroom_v": ("number", 0.0, 1.0, "V"),
    "quench_rise_ns": ("number", 0.05, 3.0, "ns"),
    "recharge_ns": ("number", 0.1, 40.0, "ns"),
    "detect_margin_v": ("number", 0.0, 1.0, "V"),
    "detect_fall_ns": ("number", 0.01, 3.0, "ns"),
    "shifter_ratio": ("number", 1.0, 10.0, ""),
    "sense_fraction": ("number", 0.01, 1.0, ""),
    "length_um": ("number", 0.5, 4.0, "um"),
    "sense_length_um": ("number", 0.5, 10.0, "um"),
    "junction_ff_per_um": ("number", 0.1, 5.0, "fF/um"),
}
DRAWN_KEYS = ("vcr_length_um", "length_um", "sense_length_um")


def fitted_lengths(kind):
    return next(device.lengths for device in fit.DEVICES if device.name == kind.name)


def fit_length(kind, length):
    """The fitted length that serves a device of this length: its own, or the longest below a longer one.

    A longer device is scaled from the longest fit by W/L alone.
    """
    lengths = fitted_lengths(kind)
    if any(math.isclose(length, fitted) for fitted in lengths):
        return length
    if length > max(lengths):
        return max(lengths)
    return None


def check_spec(section):
    """A problem across the keys of the specification's section, or None."""
    for key in DRAWN_KEYS:
        if abs(section[key] / quench.DRAWN - round(section[key] / quench.DRAWN)) > 1e-6:
            return f"{key} = {section[key]} is off the {quench.DRAWN:g} um drawing grid"
    for key, kind, exact in (("vcr_length_um", NMOS, True), ("length_um", NMOS, True),
                             ("sense_length_um", NMOS, False)):
        length = fit_length(kind, section[key])
        if length is None or (exact and not math.isclose(length, section[key])):
            lengths = ", ".join(f"{value:g}" for value in fitted_lengths(kind))
            longer = "" if exact else " nor above the longest"
            return f"{key} = {section[key]} um is not a fitted length of {kind.name} ({lengths} um){longer}"
    return None


def targets(spec):
    """The [hv] section, the front end's targets and the control's pull-up, or GilaError naming a missing key."""
    found = []
    for name, keys in (("front_end", FRONT_END), ("control", CONTROL)):
        section = spec.get(name)
        if not isinstance(section, dict):
            raise GilaError(f"the specification has no section [{name}], which {CELL} is sized from")
        for key in keys:
            if key not in section:
                raise GilaError(f"the specification has no {name}.{key}, which {CELL} is sized from")
        found.append(section)
    front_end, control = found
    values = front_end["rvcr_kohm"]
    if not isinstance(values, list) or len(values) < 2 or not all(isinstance(value, (int, float)) for value in values):
        raise GilaError(f"front_end.rvcr_kohm = {values!r} must list the VCR's settings in kOhm")
    if fit_length(PULLUP, control["pullup_length_um"]) is None:
        raise GilaError(f"control.pullup_length_um = {control['pullup_length_um']} um lies between the fitted lengths "
                        f"of {PULLUP.name}, so {CELL} has no fit for the pull-up")
    return spec["hv"], front_end, (control["pullup_width_um"], control["pullup_length_um"])


# DEVICES AT ONE POINT

class Point:
    """The fitted devices at one corner and temperature, and the currents of the cell's devices in uA.

    Every device has its source on its bulk, so VSB is 0 throughout.
    """

    def __init__(self, fits, corner, temp, hv, front_end, pullup, vdd):
        self.label, self.temp = point_name(corner, {"temp": temp}), temp
        self.vdd, self.vddh = vdd, front_end["vddh_v"]
        self.length, self.vcr_length = hv["length_um"], hv["vcr_length_um"]
        self.sense_length = hv["sense_length_um"]
        self.pullup_size = pullup
        self.nmos = fits.device(NMOS.name, corner, temp, self.length)
        self.pmos = fits.device(PMOS.name, corner, temp, self.length)
        self.vcr = fits.device(NMOS.name, corner, temp, self.vcr_length)
        self.sense = fits.device(NMOS.name, corner, temp, fit_length(NMOS, self.sense_length))
        self.pullup = fits.device(PULLUP.name, corner, temp, fit_length(PULLUP, pullup[1]))

    def nmos_ua(self, vgs, vds, w):
        return vcr.ua(self.nmos, vgs, vds, w, self.length, self.temp)

    def pmos_ua(self, vsg, vsd, w):
        return vcr.ua(self.pmos, vsg, vsd, w, self.length, self.temp)

    def pullup_ua(self, level):
        """The thin pull-up's current into DET or QOFF at that node's level."""
        w, l = self.pullup_size
        return vcr.ua(self.pullup, self.vdd, self.vdd - level, w, l, self.temp)

    def sense_ua(self, gate, vds, w):
        """MSP's current; its gate is QN, so MS and MSP form an inverter on QN."""
        return vcr.ua(self.sense, gate, vds, w, self.sense_length, self.temp)

    def sink(self, vtune, w):
        """The VCR's current as a function of ANODE."""
        return lambda level: vcr.current_ua(vtune, level, self.vcr, w, self.vcr_length, self.temp)


# SIZING STEPS

def strongest(row):
    """VTUNE at the VCR's lowest setting in R."""
    return row["vtune_v"][min(row["vtune_v"])]


def weakest(row):
    """VTUNE at the VCR's highest setting in R."""
    return row["vtune_v"][max(row["vtune_v"])]


def size_vcr(points, hv, front_end, least):
    """The VCR's width, and at every point its R at VTUNE = VDDH and VTUNE at each setting."""
    r_max = front_end["r_min_max_kohm"] / hv["r_min_margin"]
    conditions = [(point.vcr, point.vcr_length, point.temp, point.vddh) for point in points]
    width = vcr.width_um(conditions, r_max, least)
    rows = {}
    for point in points:
        vtunes = {setting: vcr.vtune_for(setting, point.vcr, width, point.vcr_length, point.temp, point.vddh)
                  for setting in front_end["rvcr_kohm"]}
        rows[point.label] = {"vt_v": point.vcr["vt"], "vtune_v": vtunes,
                             "r_min_kohm": vcr.r_kohm(point.vcr, width, point.vcr_length, point.vddh, point.temp)}
        highest = max(vtunes)
        if vtunes[highest] < point.vcr["vt"] + hv["vtune_headroom_v"]:
            raise GilaError(f"at {point.label} the VCR (W = {width:g} um, L = {point.vcr_length:g} um) reaches {highest:g} kOhm "
                            f"at VTUNE = {vtunes[highest]:.3f} V, within hv.vtune_headroom_v = {hv['vtune_headroom_v']:g} V "
                            f"of VT = {point.vcr['vt']:.3f} V; a longer hv.vcr_length_um keeps it above")
    return width, rows


def det_capacitance_ff(trigger, pullup_width, junction):
    """DET without MD's drain: the trigger's input gates and the pull-up's drain."""
    gates = [name for name, (_, gate, _) in schmitt.DEVICES.items() if gate == "in"]
    missing = [name for name in gates if name not in trigger.get("devices", {})]
    if missing:
        raise GilaError(f"the design point of {TRIGGER} holds no {', '.join(missing)}")
    area = sum(trigger["devices"][name]["w"] * trigger["devices"][name]["l"] for name in gates)
    return schmitt.OXIDE * area * 1e3 + junction * pullup_width


def v_lh(trigger, label):
    try:
        return trigger["predictions"][label]["hyst.v_lh_mv"] / 1e3
    except (KeyError, TypeError):
        raise GilaError(f"the design point of {TRIGGER} predicts no V_LH at {label}") from None


def thresholds_at(points, trigger, width):
    """{point: ANODE's level at which MD of this width pulls DET down to the trigger's V_LH against the pull-up}."""
    found = {}
    for point in points:
        bottom = v_lh(trigger, point.label)
        found[point.label] = shifters.level(lambda anode: point.nmos_ua(anode, bottom, width), point.pullup_ua(bottom),
                                            0.0, point.vddh, f"down shifter at {point.label}")
    return found


def avalanche_v(vex, rs_kohm, sink_ua):
    """ANODE's level while an avalanche feeds (vex - V) / rs against a sink; vex R / (R + rs) for a resistor R."""
    return recharge.hold_v(0.0, lambda level: 0.0, sink_ua, vex, rs_kohm)


def detection(cases, margin):
    """The case with the least margin of the avalanche level over the detection threshold: (label, level,
    threshold), from cases of the same shape, and whether it clears margin."""
    if not cases:
        raise GilaError("the detection margin has no case to judge")
    worst = min(cases, key=lambda case: case[1] - case[2])
    return worst, worst[1] - worst[2] >= margin


def levels_at(points, front_end, vcr_width, settings):
    """[(label, setting, ANODE's avalanche level)] at every point, VCR setting and VTUNE = VDDH."""
    found = []
    for point in points:
        tunes = dict(settings[point.label]["vtune_v"]) | {"VTUNE = VDDH": point.vddh}
        for setting, vtune in tunes.items():
            where = setting if isinstance(setting, str) else f"{setting:g} kOhm"
            found.append((point.label, where, avalanche_v(front_end["vex_v"], front_end["rs_kohm"],
                                                          point.sink(vtune, vcr_width))))
    return found


def size_down(points, trigger, hv, front_end, pullup_width, levels, least):
    """MD's width from DET's fall with ANODE at vex, widened until the avalanche level clears the detection
    threshold by hv.detect_margin_v at every point and VCR setting, and its threshold referred to ANODE."""
    junction, vex = hv["junction_ff_per_um"], front_end["vex_v"]
    det = det_capacitance_ff(trigger, pullup_width, junction)
    cases = [(point.label, det, lambda level, point=point: point.nmos_ua(vex, level, 1.0), point.pullup_ua, point.vdd,
              v_lh(trigger, point.label)) for point in points]
    width = shifters.down_width(cases, hv["detect_fall_ns"], junction, least)

    def judged(trial):
        thresholds = thresholds_at(points, trigger, trial)
        worst, holds = detection([(f"{label} at {where}", level, thresholds[label]) for label, where, level in levels],
                                 hv["detect_margin_v"])
        return thresholds, worst, holds

    thresholds, worst, holds = judged(width)
    for _ in range(DOUBLINGS):
        if holds or width >= WIDEST_DOWN:
            break
        width = min(quench.drawn(2 * width, least), WIDEST_DOWN)
        thresholds, worst, holds = judged(width)
    if not holds:
        label, level, threshold = worst
        raise GilaError(f"detection: at {label} the avalanche holds ANODE at {level:.3f} V (vex_v = {vex:g} V through "
                        f"rs_kohm = {front_end['rs_kohm']:g} kOhm against the VCR), which clears the detection threshold "
                        f"{threshold:.3f} V by {level - threshold:.3f} V, under hv.detect_margin_v = "
                        f"{hv['detect_margin_v']:g} V, even with MD at W = {width:g} um; this SPAD would sit in an "
                        f"avalanche that is never detected")
    return width, det, thresholds


def size_up(points, hv, least):
    """The up shifter's NMOS width for the ratio, and at every point the ratio and the input at which it flips."""
    pmos = least
    cases = [(point.label, point.nmos_ua(point.vdd, point.vddh / 2, 1.0), point.pmos_ua(point.vddh, point.vddh / 2, pmos))
             for point in points]
    width = shifters.up_width(cases, hv["shifter_ratio"], least)
    rows = {}
    for point, (_, nmos_ua, pmos_ua) in zip(points, cases):
        if problem := shifters.overpowers(width * nmos_ua, pmos_ua, hv["shifter_ratio"]):
            raise GilaError(f"at {point.label} {problem}")
        flip = shifters.level(lambda vin: point.nmos_ua(vin, point.vddh / 2, width), pmos_ua, 0.0, point.vdd,
                              f"up shifter at {point.label}")
        rows[point.label] = {"ratio": width * nmos_ua / pmos_ua, "flip_v": flip}
    return width, pmos, rows


def sensed(point, widths, replica, least):
    """(QS's switching level, QN at the sensed point, MQ's residue in uA, its fraction of MR's current)."""
    target = point.pullup_ua(point.vdd / 2)
    qs = shifters.level(lambda gate: point.nmos_ua(gate, point.vdd / 2, least), target, 0.0, point.vddh,
                        f"quench-off sense at {point.label}")
    qn = shifters.level(lambda gate: point.pmos_ua(point.vddh - gate, point.vddh - qs, replica) / point.sense_ua(gate, qs, least),
                        1.0, 0.0, point.vddh, f"replica at {point.label}")
    residue = point.pmos_ua(point.vddh - qn, point.vddh, widths["MQ"])
    return qs, qn, residue, residue / point.nmos_ua(point.vdd, point.vddh, widths["MR"])


def quench_ceiling(point, width, sink):
    """ANODE's level at which MQ, fully on, sources what the VCR sinks."""
    return shifters.level(lambda level: point.pmos_ua(point.vddh, point.vddh - level, width) - sink(level), 1e-9, 0.0,
                          point.vddh, f"quench ceiling at {point.label}")


def size_sense(points, widths, hv, least):
    def worst(replica):
        return max(sensed(point, widths, replica, least)[3] for point in points)

    return shifters.sense_width(worst, hv["sense_fraction"], least, "quench-off sense")


def size_anode(points, hv, front_end, fixed_ff, vcr_width, settings, least):
    """MQ, MR and MS, whose widths load ANODE or follow from those that do, settled together."""
    junction, vex, vddh = hv["junction_ff_per_um"], front_end["vex_v"], front_end["vddh_v"]
    quench_cases = [(point.label, lambda level, point=point: point.pmos_ua(point.vddh, point.vddh - level, 1.0),
                     point.sink(strongest(settings[point.label]), vcr_width)) for point in points]
    widths = {"MQ": least, "MR": least, "MS": least}
    for _ in range(ITERATIONS):
        previous = dict(widths)
        widths["MQ"] = quench.width_um(quench_cases, hv["quench_rise_ns"], fixed_ff + junction * widths["MR"], junction,
                                       vex, vex + QUENCHED_V, least)
        widths["MS"] = size_sense(points, widths, hv, least)
        residues = {point.label: sensed(point, widths, widths["MS"], least)[2] for point in points}
        recharge_cases = []
        for point in points:
            helps = point.sink(weakest(settings[point.label]), vcr_width)
            recharge_cases.append((point.label, lambda level, point=point: point.nmos_ua(point.vdd, level, 1.0),
                                   lambda level, helps=helps, residue=residues[point.label]: residue - helps(level)))
        widths["MR"] = recharge.device(recharge_cases, hv["recharge_ns"], fixed_ff + junction * widths["MQ"], junction,
                                       vddh, READY * vex, least)

        # Settled once no width moves by more than a drawing step, so a swing between two grid values ends too
        if all(abs(widths[name] - previous[name]) <= quench.DRAWN + 1e-9 for name in widths):
            return widths, quench_cases, recharge_cases
    raise GilaError(f"the widths on ANODE did not settle within {ITERATIONS} rounds: {widths}")


# DESIGN POINT

def design(spec, fits, cell, sized=None):
    """The design point of the thick-oxide cell: sizes, and under "model" what the front end's predictions use.

    fits gives device(kind, corner, temp, length); sized must hold the trigger's point, whose input gates load
    DET and whose V_LH sets the detection threshold.
    """
    hv, front_end, pullup = targets(spec)
    sized = sized or {}
    if TRIGGER not in sized:
        raise GilaError(f"{CELL} is sized after {TRIGGER}, whose design point is missing")
    trigger = sized[TRIGGER]
    vex, vddh, least = front_end["vex_v"], front_end["vddh_v"], NMOS.width_min
    points = [Point(fits, corner, temp, hv, front_end, pullup, spec["vdd"]) for corner in spec["corners"]
              for temp in spec["temperatures"]]

    # Quench target under VDDH: ANODE never reaches VDDH while the VCR draws current
    if vex + QUENCHED_V >= vddh:
        raise GilaError(f"quench: vex_v + {QUENCHED_V:g} V = {vex + QUENCHED_V:g} V, where the SPAD is held under "
                        f"breakdown, does not lie below vddh_v = {vddh:g} V, which ANODE never reaches while the VCR "
                        f"draws current")

    # VCR, DOWN SHIFTER, UP SHIFTER
    vcr_width, settings = size_vcr(points, hv, front_end, least)
    levels = levels_at(points, front_end, vcr_width, settings)
    down_width, det_ff, thresholds = size_down(points, trigger, hv, front_end, pullup[0], levels, least)
    up_width, up_pmos, flips = size_up(points, hv, least)

    # ANODE
    junction = hv["junction_ff_per_um"]
    fixed_ff = front_end["cj_ff"] + junction * vcr_width + THICK_OXIDE * down_width * hv["length_um"] * 1e3
    widths, quench_cases, recharge_cases = size_anode(points, hv, front_end, fixed_ff, vcr_width, settings, least)
    anode_ff = fixed_ff + junction * (widths["MQ"] + widths["MR"])

    # AVALANCHE DURING RECHARGE, AND THE FIGURES AT EACH POINT
    # A second avalanche during the RCH pulse is held at hold_v against MR. Below the detection threshold it is
    # detected once the pulse ends and MR lets go, at the level that the detection margin holds, so the hold
    # level decides only when it is seen and is not a condition of its own.
    rows = {}
    for point, (_, source, sink), (_, pull, against) in zip(points, quench_cases, recharge_cases):
        hold = recharge.hold_v(widths["MR"], pull, sink, vex, front_end["rs_kohm"])
        ceiling = quench_ceiling(point, widths["MQ"], point.sink(point.vddh, vcr_width))
        if ceiling <= vex:
            raise GilaError(f"quench: at {point.label} with VTUNE = VDDH, MQ (W = {widths['MQ']:g} um) and the VCR "
                            f"settle ANODE at {ceiling:.3f} V, not above vex_v = {vex:g} V, so the SPAD is never held "
                            f"under breakdown")
        qs, qn, residue, fraction = sensed(point, widths, widths["MS"], least)
        currents = {setting: point.sink(vtune, vcr_width)(vddh) for setting, vtune in settings[point.label]["vtune_v"].items()}
        rows[point.label] = {
            "vcr": settings[point.label] | {"i_vddh_ua": currents, "i_quenched_ua": sink(vex + QUENCHED_V)},
            "quench_ns": quench.slew_ns(widths["MQ"], anode_ff - junction * widths["MQ"], junction, source, sink,
                                        vex, vex + QUENCHED_V),
            "recharge_ns": quench.slew_ns(widths["MR"], anode_ff - junction * widths["MR"], junction, pull, against,
                                          vddh, READY * vex),
            "threshold_v": thresholds[point.label], "hold_v": hold, "ceiling_v": ceiling,
            "avalanche_v": {where: level for label, where, level in levels if label == point.label},
            "up": flips[point.label],
            "sense": {"qs_v": qs, "qn_v": qn, "residue_ua": residue, "fraction": fraction}}

    sizes = {"MVCR": (NMOS, vcr_width, hv["vcr_length_um"]), "MQ": (PMOS, widths["MQ"], hv["length_um"]),
             "MR": (NMOS, widths["MR"], hv["length_um"]), "MD": (NMOS, down_width, hv["length_um"]),
             "MUN1": (NMOS, up_width, hv["length_um"]), "MUN2": (NMOS, up_width, hv["length_um"]),
             "MUP1": (PMOS, up_pmos, hv["length_um"]), "MUP2": (PMOS, up_pmos, hv["length_um"]),
             "MS": (PMOS, widths["MS"], hv["length_um"]), "MSP": (NMOS, least, hv["sense_length_um"]),
             "MSD": (NMOS, least, hv["length_um"])}
    drawn = set(render.nets(cell))
    if drawn != set(sizes):
        raise GilaError(f"the template of {CELL} draws {', '.join(sorted(drawn))}, and the equations size "
                        f"{', '.join(sorted(sizes))}")
    return {
        "vdd": vddh,
        "devices": {name: {"model": kind.model, "w": w, "l": l, "nf": 1} for name, (kind, w, l) in sizes.items()},
        "predictions": {},
        "model": {"anode_ff": round(anode_ff, 2), "det_ff": round(det_ff, 2), "points": rounded(rows)},
    }


def rounded(value):
    """Figures to four decimals, with setting keys as text, for the design point's JSON."""
    if isinstance(value, dict):
        return {f"{key:g}" if isinstance(key, (int, float)) else key: rounded(item) for key, item in value.items()}
    return None if value is None else round(float(value), 4)


def claims(spec):
    """Nothing of its own: the rows that these sizes serve are measured on gila_fe and claimed there."""
    return []
