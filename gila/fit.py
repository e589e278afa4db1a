import itertools
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import least_squares, nnls

from gila import devices, kit, model, render, sim
from gila.errors import GilaError

GENERATED = "python -m gila fit"
TEMPS = (-40, 27, 125)
VDS_LIN = 0.05  # V
DRAIN_FRACTIONS = (1 / 6, 1 / 3, 1 / 2, 2 / 3, 1.0)  # of the supply, the drain levels after VDS_LIN
GATE_STEPS = 180  # 10 mV at 1.8 V, 18.3 mV at 3.3 V
BODY_STEPS = 4
HALF_WINDOW = 2  # sweep points each side of the transconductance peak
FLAT = 1e-3  # relative spread of a flat transconductance top
FIT_BELOW_VT = 0.3  # V, the model is fitted from this far below VT up to the supply
RANGE_BELOW_VT = 0.2  # V, and its error reported from this far below VT up
EVALUATIONS = 4000  # per fit, a count rather than a time
SEED = 1301  # of the first mismatch deck; each further deck takes the next
SAMPLES = 200  # draws per size, so that a sigma scatters by 5 % rather than the 11 % of 40
MISMATCH_SECTION = "tt_mm"
MISMATCH_CORNER = "tt"  # its nominal fit holds every parameter but VT and uCox of each draw
MISMATCH_TEMP = 27
NI = 1.45e10  # cm^-3, silicon at 300 K as BSIM takes it
TNOM = 27.0  # C
KEYS = model.PARAMETERS + ("phi", "ioff_per_um", "worst_error", "worst_error_body")
WORST_CORRELATION = 0.8  # between the draws of two instance groups
LAW_TOLERANCE = 0.25  # relative, of the mismatch law against a draw; a factor of sqrt(2) is 41 % up or 29 % down


@dataclass(frozen=True)
class Device:
    kind: devices.Kind  # model, polarity and supply, from the device table
    vsb: float  # V, top of the body sweep
    ndep: float  # cm^-3, channel doping of the model cards
    width: float  # um
    lengths: tuple  # um
    mismatch_widths: tuple  # um
    mismatch_lengths: tuple  # um
    design_lengths: tuple = ()  # um, tabulated for the design note
    mismatch_check: tuple = ()  # (w, l) in um off the mismatch grid, drawn to check the law there; l is fitted

    @property
    def name(self):
        return self.kind.name

    @property
    def model(self):
        return self.kind.model

    @property
    def polarity(self):
        return self.kind.polarity

    @property
    def vdd(self):
        return self.kind.vdd

    @property
    def sign(self):
        return self.kind.sign

    @property
    def phi(self):
        # 2phiF at TNOM for every temperature, as the models hold their surface potential fixed at TNOM.
        return 2.0 * model.thermal_voltage(TNOM) * math.log(self.ndep / NI)


# SWEEP PLAN
# The body sweep stops at two thirds of each device's supply.
DEVICES = (
    Device(devices.kind("nfet_01v8"), vsb=1.2, ndep=1.7e17, width=1.0, lengths=(0.15, 0.25, 0.5, 1.0, 2.0),
           mismatch_widths=(0.5, 1.0, 2.0, 4.0, 8.0), mismatch_lengths=(0.15, 0.5, 1.0), design_lengths=(0.5,),
           mismatch_check=(3.0, 0.25)),
    Device(devices.kind("pfet_01v8"), vsb=1.2, ndep=1.7e17, width=1.0, lengths=(0.15, 0.25, 0.5, 1.0, 2.0),
           mismatch_widths=(0.5, 1.0, 2.0, 4.0, 8.0), mismatch_lengths=(0.15, 0.5, 1.0), design_lengths=(0.5,),
           mismatch_check=(3.0, 0.25)),
    Device(devices.kind("nfet_g5v0d10v5"), vsb=2.2, ndep=1.7e17, width=1.0, lengths=(0.5, 1.0),
           mismatch_widths=(1.0, 2.0, 4.0), mismatch_lengths=(0.5, 1.0), design_lengths=(0.5, 1.0),
           mismatch_check=(3.0, 1.0)),
    Device(devices.kind("pfet_g5v0d10v5"), vsb=2.2, ndep=1.7e17, width=1.0, lengths=(0.5, 1.0),
           mismatch_widths=(1.0, 2.0, 4.0), mismatch_lengths=(0.5, 1.0), design_lengths=(0.5, 1.0),
           mismatch_check=(3.0, 1.0)),
)


# SQUARE LAW

def fit_saturation(vgs, ids, w, l):
    """VT and uCox of I = uCox/2 W/L (VGS - VT)^2 through the points, by a line in sqrt(I)."""
    slope, intercept = numpy.polyfit(numpy.asarray(vgs, float), numpy.sqrt(numpy.asarray(ids, float)), 1)
    return float(-intercept / slope), float(2.0 * slope**2 * l / w)


def fit_triode(vgs, ids, vds, w, l):
    """VT and uCox of I = uCox W/L ((VGS - VT) VDS - VDS^2/2) through the points."""
    slope, intercept = numpy.polyfit(numpy.asarray(vgs, float), numpy.asarray(ids, float), 1)
    return float(-intercept / slope - vds / 2.0), float(slope * l / (w * vds))


def peak_window(vgs, response, what):
    gain = numpy.gradient(response, vgs)
    if not numpy.isfinite(gain).all() or gain.max() <= 0:
        raise GilaError(f"{what}: the current does not rise with the gate")
    # Centre on the middle of a flat top: an ideal square law has one and argmax would take its first point.
    top = numpy.flatnonzero(gain >= gain.max() * (1 - FLAT))
    peak = int(top[len(top) // 2])
    if peak < HALF_WINDOW or peak > len(vgs) - 1 - HALF_WINDOW:
        raise GilaError(f"{what}: transconductance peaks at the sweep edge, VGS = {vgs[peak]:.3f} V")
    return slice(peak - HALF_WINDOW, peak + HALF_WINDOW + 1)


def extract_saturation(vgs, ids, w, l, what):
    window = peak_window(vgs, numpy.sqrt(ids), what)
    return fit_saturation(vgs[window], ids[window], w, l)


def extract_triode(vgs, ids, vds, w, l, what):
    window = peak_window(vgs, ids, what)
    return fit_triode(vgs[window], ids[window], vds, w, l)


def fit_gamma(vsb, vt, phi):
    """Gamma of VT = VT0 + gamma (sqrt(phi + VSB) - sqrt(phi)), VT0 taken at the first point."""
    vsb = numpy.asarray(vsb, float)
    rise = numpy.asarray(vt, float) - vt[0]
    body = numpy.sqrt(phi + vsb) - math.sqrt(phi)
    return float(body @ rise / (body @ body))


# DECKS

def instance(prefix, device, drain, gate, bulk, w, l):
    # Drain and source junctions as the schematic draws them, so the off current carries the drain leakage
    return [f"V{prefix} {drain} d{prefix} 0",
            f"X{prefix} d{prefix} {gate} 0 {bulk} {device.model} w={w:g} l={l:g} {render.junctions(w)}",
            f".save i(v{prefix})"]


def sources(device):
    gain = device.sign * device.vdd / GATE_STEPS
    body = -device.sign * device.vsb / BODY_STEPS
    return [f"Eg_{device.name} g_{device.name} 0 gate 0 {gain:.9g}",
            f"Eb_{device.name} b_{device.name} 0 body 0 {body:.9g}",
            f"Vd_{device.name} d_{device.name} 0 {device.sign * device.vdd:g}"]


def gate_levels(device):
    return numpy.arange(GATE_STEPS + 1) * device.vdd / GATE_STEPS


def body_levels(device):
    return numpy.arange(BODY_STEPS + 1) * device.vsb / BODY_STEPS


def drain_levels(device):
    return (VDS_LIN,) + tuple(fraction * device.vdd for fraction in DRAIN_FRACTIONS)


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def corner_deck(library, corner, devices):
    # Lower gmin: the default 1e-12 S passes 1.8 pA across each drain junction, more than a cold device leaks.
    lines = [f"* gila fit {corner}", f".lib {library} {corner}", ".option gmin=1e-18",
             "Vgate gate 0 0", "Vbody body 0 0"]
    for device in devices:
        lines.append(f"* {device.name}")
        lines += sources(device)
        for index, length in enumerate(device.lengths):
            lines += instance(f"{device.name}_{index}", device, f"d_{device.name}", f"g_{device.name}",
                              f"b_{device.name}", device.width, length)

    lines.append(".control")
    for temp in TEMPS:
        lines.append(f"option temp={temp}")
        for level in range(len(DRAIN_FRACTIONS) + 1):
            lines += [f"alter vd_{device.name} dc={device.sign * drain_levels(device)[level]:.9g}" for device in devices]
            lines += [f"dc vgate 0 {GATE_STEPS} 1 vbody 0 {BODY_STEPS} 1", f"write iv_{temp_label(temp)}_{level}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def mismatch_groups(devices):
    """(device, w, l) of every drawn size: the grid of each device, then the check sizes."""
    grid = [(device, w, l) for device in devices
            for w, l in itertools.product(device.mismatch_widths, device.mismatch_lengths)]
    return grid + [(device, *device.mismatch_check) for device in devices if device.mismatch_check]


def mismatch_decks(library, devices):
    """One deck for each instance group, so that each raw file stays small; each deck draws from its own seed."""
    decks = {}
    for group, (device, w, l) in enumerate(mismatch_groups(devices)):
        lines = [f"* gila fit mismatch {device.name} w={w:g} l={l:g}", f".lib {library} {kit.section(MISMATCH_SECTION)}",
                 f".option seed={SEED + group}", "Vgate gate 0 0", "Vbody body 0 0"]
        lines += sources(device)
        for sample in range(SAMPLES):
            lines += instance(f"{device.name}_{group}_{sample}", device, f"d_{device.name}", f"g_{device.name}",
                              f"b_{device.name}", w, l)
        lines += [".control", f"option temp={MISMATCH_TEMP}", f"dc vgate 0 {GATE_STEPS} 1", "write sat.raw",
                  ".endc", ".end", ""]
        decks[f"mismatch_{group}"] = "\n".join(lines)
    return decks


# MODEL FIT

@dataclass
class Curves:
    """Drain current magnitudes of one device over the gate, drain and body sweeps."""
    vgs: numpy.ndarray
    vds: numpy.ndarray
    vsb: numpy.ndarray
    ids: numpy.ndarray

    def select(self, keep):
        return Curves(self.vgs[keep], self.vds[keep], self.vsb[keep], self.ids[keep])


def seed(device, curves, w, l, what):
    """Square-law starting values: VT and uCox in triode, gamma and DIBL from the saturation VTs."""
    gate = gate_levels(device)
    grid = curves.ids.reshape(len(DRAIN_FRACTIONS) + 1, BODY_STEPS + 1, GATE_STEPS + 1)
    vt_lin, ucox_lin = extract_triode(gate, grid[0, 0], VDS_LIN, w, l, what)
    vt_body = [extract_saturation(gate, ids, w, l, what)[0] for ids in grid[-1]]
    return {"vt": vt_lin, "n": 1.3, "ucox": ucox_lin, "theta": 0.1, "theta_vds": 0.1,
            "gamma": max(fit_gamma(body_levels(device), vt_body, device.phi), 0.0), "phi": device.phi,
            "dibl": min(max((vt_lin - vt_body[0]) / device.vdd, 0.0), 0.2), "clm": 0.05}


# Fitted as log(uCox); every bound is wide of the kit's devices.
LOWER = {"vt": -0.5, "n": 1.0, "ucox": math.log(1e-7), "theta": 0.0, "theta_vds": -3.0, "gamma": 0.0, "dibl": -0.1,
         "clm": 0.0}
UPPER = {"vt": 2.0, "n": 4.0, "ucox": math.log(1e-2), "theta": 5.0, "theta_vds": 5.0, "gamma": 2.0, "dibl": 0.5,
         "clm": 2.0}


def relative_errors(device, curves, w, l, temp):
    return model.channel(device, curves.vgs, curves.vds, curves.vsb, w, l, temp) / curves.ids - 1


def in_range(device, curves, below):
    return curves.vgs >= model.threshold(device, 0.0, curves.vsb) - below


def fit_model(curves, start, free, w, l, temp, what):
    """Least squares of log current over the points from FIT_BELOW_VT under VT up; returns the device."""
    points = curves.select(in_range(start, curves, FIT_BELOW_VT) & (curves.ids > 0))
    if points.ids.size < 2 * len(free):
        raise GilaError(f"{what}: {points.ids.size} points above the fit floor, too few to fit")
    fixed = dict(start)

    def device_of(values):
        device = dict(fixed)
        device.update(zip(free, values))
        device["ucox"] = math.exp(device["ucox"])
        return device

    def residual(values):
        with numpy.errstate(over="ignore", invalid="ignore", divide="ignore"):
            predicted = model.channel(device_of(values), points.vgs, points.vds, points.vsb, w, l, temp)
            return numpy.log(numpy.maximum(predicted, 1e-30)) - numpy.log(points.ids)

    initial = [math.log(start["ucox"]) if name == "ucox" else start[name] for name in free]
    initial = numpy.clip(initial, [LOWER[name] for name in free], [UPPER[name] for name in free])
    try:
        result = least_squares(residual, initial, bounds=([LOWER[name] for name in free], [UPPER[name] for name in free]),
                               x_scale="jac", max_nfev=EVALUATIONS)
    except ValueError as error:
        raise GilaError(f"{what}: the model fit failed: {error}") from error
    if result.status <= 0 or not numpy.isfinite(result.x).all() or not numpy.isfinite(result.fun).all():
        raise GilaError(f"{what}: the model fit did not converge ({result.message})")
    return device_of(result.x)


def curves_of(device, sweeps, prefix, deck):
    """The sweeps of one instance at one temperature, flattened, with the bias of each point."""
    points = (BODY_STEPS + 1) * (GATE_STEPS + 1)
    vsb, vgs = numpy.meshgrid(body_levels(device), gate_levels(device), indexing="ij")
    parts = []
    for level, sweep in enumerate(sweeps):
        ids = current(sweep, prefix, deck, points)
        parts.append((vgs.ravel(), numpy.full(points, drain_levels(device)[level]), vsb.ravel(), ids))
    return Curves(*(numpy.concatenate(column) for column in zip(*parts)))


def current(sweep, prefix, deck, points):
    trace = f"i(v{prefix})"
    if trace not in sweep:
        raise sim.SimulationError(f"deck {deck}: no current {trace} in the sweep")
    if sweep[trace].size != points:
        raise sim.SimulationError(f"deck {deck}: {trace} has {sweep[trace].size} points, not {points}")
    return numpy.abs(sweep[trace])


def fit_corner(run, devices):
    levels = range(len(DRAIN_FRACTIONS) + 1)
    sweeps = {temp: [run.sweep(f"iv_{temp_label(temp)}_{level}") for level in levels] for temp in TEMPS}
    fitted = {}
    for device in devices:
        sizes = []
        for index, length in enumerate(device.lengths):
            temps = {}
            for temp in TEMPS:
                what = f"{device.name} l={length:g} at {run.deck} {temp} C"
                curves = curves_of(device, sweeps[temp], f"{device.name}_{index}", run.deck)
                start = seed(device, curves, device.width, length, what)
                fitted_device = fit_model(curves, start, model.PARAMETERS, device.width, length, temp, what)
                near = curves.select(in_range(fitted_device, curves, RANGE_BELOW_VT))
                errors = numpy.abs(relative_errors(fitted_device, near, device.width, length, temp))
                off = (curves.vds == curves.vds.max()) & (curves.vsb == 0) & (curves.vgs == 0)
                temps[str(temp)] = fitted_device | {
                    "ioff_per_um": float(curves.ids[off][0] / device.width),
                    "worst_error": float(errors[near.vsb == 0].max()),
                    "worst_error_body": float(errors.max())}
            sizes.append({"w": device.width, "l": length, "temps": temps})
        fitted[device.name] = {"model": device.model, "polarity": device.polarity, "sizes": sizes}
    return fitted


def fit_mismatch(runs, devices, nominal):
    """Sigma of the model's VT over the draws, each draw fitted in VT and uCox with the rest held at the
    nominal fit of its length; then each device's law over its grid, checked at its check size."""
    draws = {}
    for group, (device, w, l) in enumerate(mismatch_groups(devices)):
        run = runs[f"mismatch_{group}"]
        sweep = run.sweep("sat")
        gate = gate_levels(device)
        start = lookup(nominal, device.name, device.width, l, MISMATCH_TEMP)
        start = {name: start[name] for name in model.PARAMETERS + ("phi",)}
        vts = []
        for sample in range(SAMPLES):
            ids = current(sweep, f"{device.name}_{group}_{sample}", run.deck, GATE_STEPS + 1)
            curves = Curves(gate, numpy.full(gate.size, device.vdd), numpy.zeros(gate.size), ids)
            what = f"{device.name} w={w:g} l={l:g} draw {sample} at {MISMATCH_SECTION}"
            vts.append(fit_model(curves, start, ("vt", "ucox"), w, l, MISMATCH_TEMP, what)["vt"])
        draws[device.name, w, l] = numpy.array(vts)
    correlation = independence(draws)

    fitted = {}
    for device in devices:
        sizes = [{"w": w, "l": l, "sigma_vt": float(numpy.std(draws[device.name, w, l], ddof=1))}
                 for w, l in itertools.product(device.mismatch_widths, device.mismatch_lengths)]
        law = fit_law(sizes, device.name)
        fitted[device.name] = {"sizes": sizes, "law": law}
        if device.mismatch_check:
            w, l = device.mismatch_check
            fresh = float(numpy.std(draws[device.name, w, l], ddof=1))
            predicted = law_sigma(law, w, l)
            error = predicted / fresh - 1
            if abs(error) > LAW_TOLERANCE:
                raise GilaError(f"{device.name}: the mismatch law gives {predicted * 1e3:.2f} mV at w={w:g} l={l:g}, "
                                f"{SAMPLES} fresh draws {fresh * 1e3:.2f} mV ({error:+.0%}, beyond {LAW_TOLERANCE:.0%})")
            fitted[device.name]["check"] = {"w": w, "l": l, "sigma_vt": fresh, "law": predicted, "error": error}
    return fitted, correlation


# MISMATCH LAW
# sigma_VT^2 = A^2 / (W L) + B^2 / (W L)^2: Pelgrom's area law, and a second term that the kit's nfet_01v8 shows
# at narrow widths and short lengths, where it scales its VT slope by the same geometry factors as its corner
# shift. B is kept only where the draws ask for it.

def law_sigma(law, w, l):
    area = w * l
    return math.sqrt(law["a_v_um"] ** 2 / area + law["b_v_um2"] ** 2 / area**2)


def fit_law(sizes, name):
    """The law through the drawn sizes, by non-negative least squares of the relative error in sigma^2."""
    area = numpy.array([size["w"] * size["l"] for size in sizes])
    variance = numpy.array([size["sigma_vt"] for size in sizes]) ** 2
    terms = numpy.column_stack([1 / area, 1 / area**2]) / variance[:, None]
    if len(set(numpy.round(area, 9))) < 2:
        terms = terms[:, :1]  # one area can't tell the two terms apart
    coefficients, _ = nnls(terms, numpy.ones(len(sizes)))
    a, b = (math.sqrt(value) for value in numpy.append(coefficients, 0.0)[:2])
    law = {"a_v_um": a, "b_v_um2": b,
           "w_um": [min(size["w"] for size in sizes), max(size["w"] for size in sizes)],
           "l_um": [min(size["l"] for size in sizes), max(size["l"] for size in sizes)]}
    errors = [law_sigma(law, size["w"], size["l"]) / size["sigma_vt"] - 1 for size in sizes]
    worst = max(range(len(sizes)), key=lambda index: abs(errors[index]))
    if abs(errors[worst]) > LAW_TOLERANCE:
        size = sizes[worst]
        raise GilaError(f"{name}: the mismatch law misses its own draw at w={size['w']:g} l={size['l']:g} by "
                        f"{errors[worst]:+.0%}, beyond {LAW_TOLERANCE:.0%}")
    return law | {"worst_error": abs(errors[worst])}


def independence(draws):
    """Largest correlation between the draws of two instance groups; shared draws are an error."""
    worst = 0.0
    for key, values in draws.items():
        if len(set(numpy.round(values, 9))) < len(values):
            raise GilaError(f"mismatch draws repeat within {key[0]} w={key[1]:g} l={key[2]:g}")
    for a, b in itertools.combinations(draws.values(), 2):
        worst = max(worst, abs(float(numpy.corrcoef(a, b)[0, 1])))
    if worst > WORST_CORRELATION:
        raise GilaError(f"mismatch draws of separate instances are correlated, |r| = {worst:.2f}")
    return worst


# FILES

def rounded(value):
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(rounded(data), indent=1) + "\n")


def read(path):
    if not path.is_file():
        raise GilaError(f"fit file {path} is missing; run python -m gila fit")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GilaError(f"fit file {path} is garbled: {error}") from error


def field(data, key, source, trail=""):
    if not isinstance(data, dict) or key not in data:
        raise GilaError(f"{source}: key {trail}{key} is missing")
    return data[key]


def real(data, key, source, trail=""):
    value = field(data, key, source, trail)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GilaError(f"{source}: key {trail}{key} is not a number: {value!r}")
    return float(value)


def load_corner(folder, corner):
    path = Path(folder) / f"{corner}.json"
    source = f"fit file {path}"
    data = read(path)
    if field(data, "corner", source) != corner:
        raise GilaError(f"{source}: corner is {data['corner']!r}, not {corner!r}")
    for name, device in field(data, "devices", source).items():
        trail = f"devices.{name}."
        field(device, "model", source, trail)
        field(device, "polarity", source, trail)
        for index, size in enumerate(field(device, "sizes", source, trail)):
            spot = f"{trail}sizes[{index}]."
            real(size, "w", source, spot)
            real(size, "l", source, spot)
            for temp in TEMPS:
                point = field(field(size, "temps", source, spot), str(temp), source, f"{spot}temps.")
                for key in KEYS:
                    real(point, key, source, f"{spot}temps.{temp}.")
    return data


def load_mismatch(folder):
    path = Path(folder) / "mismatch.json"
    source = f"fit file {path}"
    data = read(path)
    for name, device in field(data, "devices", source).items():
        trail = f"devices.{name}."
        sizes = field(device, "sizes", source, trail)
        if not isinstance(sizes, list) or not sizes:
            raise GilaError(f"{source}: {name} has no table of drawn sizes")
        for index, size in enumerate(sizes):
            for key in ("w", "l", "sigma_vt"):
                real(size, key, source, f"{trail}sizes[{index}].")
        law = field(device, "law", source, trail)
        for key in ("a_v_um", "b_v_um2", "worst_error"):
            if real(law, key, source, f"{trail}law.") < 0:
                raise GilaError(f"{source}: key {trail}law.{key} is negative")
        for key in ("w_um", "l_um"):
            span = field(law, key, source, f"{trail}law.")
            if (not isinstance(span, list) or len(span) != 2
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                               for value in span) or span[0] > span[1]):
                raise GilaError(f"{source}: key {trail}law.{key} is not a range of two sizes: {span!r}")
        if law["a_v_um"] == 0 and law["b_v_um2"] == 0:
            raise GilaError(f"{source}: the mismatch law of {name} is zero")
    return data


def lookup(corner, device, w, l, temp):
    """The fitted values of one device, size and temperature in a loaded corner."""
    source = f"fit of corner {corner.get('corner')}"
    for size in field(field(corner, "devices", source), device, source, "devices.")["sizes"]:
        if math.isclose(size["w"], w) and math.isclose(size["l"], l):
            return field(size["temps"], str(temp), source, f"devices.{device}.sizes[w={w:g} l={l:g}].temps.")
    raise GilaError(f"{source}: no {device} of w={w:g} l={l:g}")


def mismatch_entry(mismatch, device, key):
    source = "mismatch fit"
    return field(field(field(mismatch, "devices", source), device, source, "devices."), key, source, f"devices.{device}.")


def drawn(mismatch, device, w, l):
    """The sigma VT drawn at one size of the grid."""
    source = "mismatch fit"
    for size in mismatch_entry(mismatch, device, "sizes"):
        if math.isclose(size["w"], w) and math.isclose(size["l"], l):
            return size["sigma_vt"]
    raise GilaError(f"{source}: no {device} of w={w:g} l={l:g} was drawn")


def within(value, span):
    return span[0] * (1 - 1e-9) <= value <= span[1] * (1 + 1e-9)


def sigma_vt(mismatch, device, w, l):
    """Sigma VT from the device's law, at any size within the drawn range."""
    source = "mismatch fit"
    law = mismatch_entry(mismatch, device, "law")
    if not (within(w, law["w_um"]) and within(l, law["l_um"])):
        raise GilaError(f"{source}: {device} of w={w:g} l={l:g} um lies outside the fitted range, W = "
                        f"{law['w_um'][0]:g} to {law['w_um'][1]:g} um and L = {law['l_um'][0]:g} to {law['l_um'][1]:g} um")
    return law_sigma(law, w, l)


# COMMAND

def add_arguments(parser):
    parser.add_argument("--kit", default="sky130", help="process kit (default sky130)")
    parser.add_argument("--out", default="build/fit", help="folder of the fit files (default build/fit)")
    parser.add_argument("--parallel", type=int, default=sim.PARALLEL,
                        help=f"ngspice runs at a time (default {sim.PARALLEL})")


def run(args):
    start = time.monotonic()
    library = kit.library(args.kit)
    out = Path(args.out)
    decks = {corner: corner_deck(library, kit.section(corner), DEVICES) for corner in kit.CORNERS}
    decks |= mismatch_decks(library, DEVICES)
    runs = sim.run(decks, out / "runs", parallel=args.parallel)

    # Every fit before any file, so a failed fit leaves the old files whole
    corners = {corner: fit_corner(runs[corner], DEVICES) for corner in kit.CORNERS}
    nominal = {"corner": MISMATCH_CORNER, "devices": corners[MISMATCH_CORNER]}
    mismatch, correlation = fit_mismatch(runs, DEVICES, nominal)

    for corner in kit.CORNERS:
        write(out / f"{corner}.json", {"generated": GENERATED, "kit": args.kit, "corner": corner,
                                       "devices": corners[corner]})
    write(out / "mismatch.json", {"generated": GENERATED, "kit": args.kit, "section": MISMATCH_SECTION,
                                  "seed": SEED, "samples": SAMPLES, "devices": mismatch})

    # Tables from the written files, with their rounded values
    written = {corner: load_corner(out, corner) for corner in kit.CORNERS}
    (out / "tables.md").write_text(markdown(written, load_mismatch(out), DEVICES))

    print(table(corners, mismatch, correlation, time.monotonic() - start))


def table(corners, mismatch, correlation, seconds):
    lines = ["corner device         l/um  vt/V at -40/27/125 C   n    ucox   theta  dibl  worst error  ioff/A/um",
             "                                                        uA/V2   1/V         at 27 C      at 125 C"]
    for corner, devices in corners.items():
        for name, device in devices.items():
            for size in device["sizes"]:
                temps = size["temps"]
                room = temps["27"]
                lines.append(f"{corner:6} {name:14} {size['l']:4.2f}  "
                             + " ".join(f"{temps[str(temp)]['vt']:6.3f}" for temp in TEMPS)
                             + f"  {room['n']:4.2f} {room['ucox'] * 1e6:6.1f} {room['theta']:6.3f} {room['dibl']:5.3f}"
                             f"  {max(temps[str(temp)]['worst_error'] for temp in TEMPS):6.1%}"
                             f"      {temps['125']['ioff_per_um']:8.2e}")
    lines.append(f"sigma_vt/mV at {MISMATCH_SECTION}, {SAMPLES} draws, seed {SEED}, "
                 f"largest |r| between groups {correlation:.2f}")
    for name, device in mismatch.items():
        lines.append(f"{name:14} " + "  ".join(f"{size['w']:g}x{size['l']:g} {size['sigma_vt'] * 1e3:.1f}"
                                                 for size in device["sizes"]))
        law, check = device["law"], device.get("check")
        lines.append(f"{'':14} law A {law['a_v_um'] * 1e3:.2f} mV um, B {law['b_v_um2'] * 1e3:.2f} mV um2, "
                     f"worst {law['worst_error']:.1%} over the grid"
                     + (f"; at {check['w']:g}x{check['l']:g} {check['law'] * 1e3:.2f} against {check['sigma_vt'] * 1e3:.2f} "
                        f"drawn ({check['error']:+.1%})" if check else ""))
    lines.append(f"fit took {seconds:.0f} s")
    return "\n".join(lines)


# DESIGN NOTE TABLES

def significant(value):
    return f"{value:.0f}" if value >= 100 else f"{value:#.3g}"


def markdown(corners, mismatch, devices):
    """Markdown tables of the fit at each device's design lengths and of the sigma VT grid."""
    lines = []
    for device in devices:
        lines += [f"### {device.name}", "",
                  "| Corner | Temp (C) | L (um) | VT (V) | n | uCox (uA/V2) | Theta (1/V) | Theta VDS (1/V) "
                  "| Gamma (V^0.5) | DIBL | CLM (1/V) | Ioff (pA/um) | Worst error | With body |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for length in device.design_lengths:
            for corner, data in corners.items():
                for temp in TEMPS:
                    point = lookup(data, device.name, device.width, length, temp)
                    lines.append(f"| {corner} | {temp} | {length:g} | {point['vt']:.3f} | {point['n']:.2f} "
                                 f"| {point['ucox'] * 1e6:.1f} | {point['theta']:.3f} | {point['theta_vds']:.3f} "
                                 f"| {point['gamma']:.3f} | {point['dibl']:.3f} | {point['clm']:.3f} "
                                 f"| {significant(point['ioff_per_um'] * 1e12)} | {point['worst_error']:.1%} "
                                 f"| {point['worst_error_body']:.1%} |")
        lines.append("")

    lines += ["### Worst current error", "",
              "Over the three temperatures, at VSB = 0 and, in brackets, over the body sweep as well.", "",
              "| Device | L (um) | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for device in devices:
        for length in device.lengths:
            cells = []
            for data in corners.values():
                points = [lookup(data, device.name, device.width, length, temp) for temp in TEMPS]
                cells.append(f"{max(point['worst_error'] for point in points):.1%} "
                             f"({max(point['worst_error_body'] for point in points):.1%})")
            lines.append(f"| {device.name} | {length:g} | " + " | ".join(cells) + " |")
    lines.append("")

    lengths = sorted({length for device in devices for length in device.mismatch_lengths})
    lines += ["### Sigma VT", "",
              "Drawn, and in brackets the law's value.", "",
              "| Device | W (um) | " + " | ".join(f"L = {length:g} um (mV)" for length in lengths) + " |",
              "|---|---|" + "---|" * len(lengths)]
    for device in devices:
        for width in device.mismatch_widths:
            cells = [f"{drawn(mismatch, device.name, width, length) * 1e3:.1f} "
                     f"({sigma_vt(mismatch, device.name, width, length) * 1e3:.1f})"
                     if length in device.mismatch_lengths else "" for length in lengths]
            lines.append(f"| {device.name} | {width:g} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["### Law coefficients", "",
              "| Device | A (mV um) | B (mV um2) | W (um) | L (um) | Worst over the grid | Check size (um) "
              "| Law (mV) | Drawn (mV) | Error |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for device in devices:
        entry = mismatch["devices"][device.name]
        law, check = entry["law"], entry.get("check")
        row = (f"| {device.name} | {law['a_v_um'] * 1e3:.2f} | {law['b_v_um2'] * 1e3:.2f} "
               f"| {law['w_um'][0]:g} to {law['w_um'][1]:g} | {law['l_um'][0]:g} to {law['l_um'][1]:g} "
               f"| {law['worst_error']:.1%} |")
        if check:
            row += (f" {check['w']:g} x {check['l']:g} | {check['law'] * 1e3:.2f} | {check['sigma_vt'] * 1e3:.2f} "
                    f"| {check['error']:+.1%} |")
        else:
            row += " none | | | |"
        lines.append(row)
    return "\n".join(lines) + "\n"
