import itertools
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from gila import kit, sim
from gila.errors import GilaError

GENERATED = "python -m gila fit"
TEMPS = (-40, 27, 125)
VDS_LIN = 0.05  # V
GATE_STEPS = 180  # 10 mV at 1.8 V, 18.3 mV at 3.3 V
BODY_STEPS = 4
HALF_WINDOW = 2  # sweep points each side of the transconductance peak
FLAT = 1e-3  # relative spread of a flat transconductance top
SEED = 1301
SAMPLES = 40
MISMATCH_SECTION = "tt_mm"
MISMATCH_TEMP = 27
BOLTZMANN = 8.617333e-5  # eV/K
NI = 1.45e10  # cm^-3, silicon at 300 K as BSIM takes it
TNOM = 27.0  # C
KEYS = ("vt", "ucox", "vt_lin", "ucox_lin", "gamma", "phi", "ioff_per_um")
WORST_CORRELATION = 0.8  # between the draws of two instance groups


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    vdd: float  # V
    vsb: float  # V, top of the body sweep
    ndep: float  # cm^-3, channel doping of the model cards
    width: float  # um
    lengths: tuple  # um
    mismatch_widths: tuple  # um
    mismatch_lengths: tuple  # um
    design_lengths: tuple = ()  # um, tabulated for the design note

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def phi(self):
        # 2phiF at TNOM for every temperature, as the models hold their surface potential fixed at TNOM.
        return 2.0 * BOLTZMANN * (TNOM + 273.15) * math.log(self.ndep / NI)


# The thick devices run at 3.3 V. Their shortest bin starts at L = 0.5 um, and their body sweep
# stops at two thirds of the supply, as the thin devices' does.
DEVICES = (
    Device(name="nfet_01v8", model="sky130_fd_pr__nfet_01v8", polarity="n", vdd=1.8, vsb=1.2, ndep=1.7e17,
           width=1.0, lengths=(0.15, 0.5, 1.0), mismatch_widths=(0.5, 1.0, 2.0, 4.0), mismatch_lengths=(0.15, 0.5, 1.0),
           design_lengths=(0.5,)),
    Device(name="pfet_01v8", model="sky130_fd_pr__pfet_01v8", polarity="p", vdd=1.8, vsb=1.2, ndep=1.7e17,
           width=1.0, lengths=(0.15, 0.5, 1.0), mismatch_widths=(0.5, 1.0, 2.0, 4.0), mismatch_lengths=(0.15, 0.5, 1.0),
           design_lengths=(0.5,)),
    Device(name="nfet_g5v0d10v5", model="sky130_fd_pr__nfet_g5v0d10v5", polarity="n", vdd=3.3, vsb=2.2, ndep=1.7e17,
           width=1.0, lengths=(0.5, 1.0), mismatch_widths=(1.0, 2.0, 4.0), mismatch_lengths=(0.5, 1.0),
           design_lengths=(0.5, 1.0)),
    Device(name="pfet_g5v0d10v5", model="sky130_fd_pr__pfet_g5v0d10v5", polarity="p", vdd=3.3, vsb=2.2, ndep=1.7e17,
           width=1.0, lengths=(0.5, 1.0), mismatch_widths=(1.0, 2.0, 4.0), mismatch_lengths=(0.5, 1.0),
           design_lengths=(0.5, 1.0)),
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
    return [f"V{prefix} {drain} d{prefix} 0",
            f"X{prefix} d{prefix} {gate} 0 {bulk} {device.model} w={w:g} l={l:g}",
            f".save i(v{prefix})"]


def sources(device):
    gain = device.sign * device.vdd / GATE_STEPS
    body = -device.sign * device.vsb / BODY_STEPS
    return [f"Eg_{device.name} g_{device.name} 0 gate 0 {gain:.9g}",
            f"Eb_{device.name} b_{device.name} 0 body 0 {body:.9g}",
            f"Vd_{device.name} d_{device.name} 0 {device.sign * device.vdd:g}"]


def drains(devices, triode):
    return [f"alter vd_{device.name} dc={device.sign * (VDS_LIN if triode else device.vdd):g}" for device in devices]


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
        label = temp_label(temp)
        lines.append(f"option temp={temp}")
        lines += drains(devices, triode=True)
        lines += [f"dc vgate 0 {GATE_STEPS} 1", f"write lin_{label}.raw"]
        lines += drains(devices, triode=False)
        lines += [f"dc vgate 0 {GATE_STEPS} 1 vbody 0 {BODY_STEPS} 1", f"write sat_{label}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def mismatch_groups(devices):
    return [(device, w, l) for device in devices
            for w, l in itertools.product(device.mismatch_widths, device.mismatch_lengths)]


def mismatch_deck(library, devices):
    lines = ["* gila fit mismatch", f".lib {library} {kit.section(MISMATCH_SECTION)}", f".option seed={SEED}",
             "Vgate gate 0 0", "Vbody body 0 0"]
    for device in devices:
        lines.append(f"* {device.name}")
        lines += sources(device)
    for group, (device, w, l) in enumerate(mismatch_groups(devices)):
        for sample in range(SAMPLES):
            lines += instance(f"{device.name}_{group}_{sample}", device, f"d_{device.name}", f"g_{device.name}",
                              f"b_{device.name}", w, l)
    lines += [".control", f"option temp={MISMATCH_TEMP}", f"dc vgate 0 {GATE_STEPS} 1", "write sat.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


# EXTRACTION

def current(sweep, prefix, deck, points):
    trace = f"i(v{prefix})"
    if trace not in sweep:
        raise sim.SimulationError(f"deck {deck}: no current {trace} in the sweep")
    if sweep[trace].size != points:
        raise sim.SimulationError(f"deck {deck}: {trace} has {sweep[trace].size} points, not {points}")
    return numpy.abs(sweep[trace])


def fit_corner(run, devices):
    triode = {temp: run.sweep(f"lin_{temp_label(temp)}") for temp in TEMPS}
    saturation = {temp: run.sweep(f"sat_{temp_label(temp)}") for temp in TEMPS}
    fitted = {}
    for device in devices:
        vgs = numpy.arange(GATE_STEPS + 1) * device.vdd / GATE_STEPS
        vsb = numpy.arange(BODY_STEPS + 1) * device.vsb / BODY_STEPS
        sizes = []
        for index, length in enumerate(device.lengths):
            prefix = f"{device.name}_{index}"
            temps = {}
            for temp in TEMPS:
                what = f"{run.deck} {device.name} l={length:g} {temp} C"
                lin = current(triode[temp], prefix, run.deck, GATE_STEPS + 1)
                vt_lin, ucox_lin = extract_triode(vgs, lin, VDS_LIN, device.width, length, what)

                sat = current(saturation[temp], prefix, run.deck, (BODY_STEPS + 1) * (GATE_STEPS + 1))
                sat = sat.reshape(BODY_STEPS + 1, GATE_STEPS + 1)
                vt, ucox = extract_saturation(vgs, sat[0], device.width, length, what)
                vt_body = [extract_saturation(vgs, ids, device.width, length, what)[0] for ids in sat]

                temps[str(temp)] = {"vt": vt, "ucox": ucox, "vt_lin": vt_lin, "ucox_lin": ucox_lin,
                                    "gamma": fit_gamma(vsb, vt_body, device.phi), "phi": device.phi,
                                    "ioff_per_um": float(sat[0][0] / device.width)}
            sizes.append({"w": device.width, "l": length, "temps": temps})
        fitted[device.name] = {"model": device.model, "polarity": device.polarity, "sizes": sizes}
    return fitted


def fit_mismatch(run, devices):
    sweep = run.sweep("sat")
    draws = {}
    for group, (device, w, l) in enumerate(mismatch_groups(devices)):
        vgs = numpy.arange(GATE_STEPS + 1) * device.vdd / GATE_STEPS
        vts = []
        for sample in range(SAMPLES):
            ids = current(sweep, f"{device.name}_{group}_{sample}", run.deck, GATE_STEPS + 1)
            what = f"{run.deck} {device.name} w={w:g} l={l:g} draw {sample}"
            vts.append(extract_saturation(vgs, ids, w, l, what)[0])
        draws[device.name, w, l] = numpy.array(vts)
    correlation = independence(draws)
    fitted = {device.name: [{"w": w, "l": l, "sigma_vt": float(numpy.std(draws[device.name, w, l], ddof=1))}
                            for (_, w, l) in mismatch_groups([device])] for device in devices}
    return fitted, correlation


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
    for name, sizes in field(data, "devices", source).items():
        for index, size in enumerate(sizes):
            for key in ("w", "l", "sigma_vt"):
                real(size, key, source, f"devices.{name}[{index}].")
    return data


def lookup(corner, device, w, l, temp):
    """The fitted values of one device, size and temperature in a loaded corner."""
    source = f"fit of corner {corner.get('corner')}"
    for size in field(field(corner, "devices", source), device, source, "devices.")["sizes"]:
        if math.isclose(size["w"], w) and math.isclose(size["l"], l):
            return field(size["temps"], str(temp), source, f"devices.{device}.sizes[w={w:g} l={l:g}].temps.")
    raise GilaError(f"{source}: no {device} of w={w:g} l={l:g}")


def sigma_vt(mismatch, device, w, l):
    source = "mismatch fit"
    for size in field(field(mismatch, "devices", source), device, source, "devices."):
        if math.isclose(size["w"], w) and math.isclose(size["l"], l):
            return size["sigma_vt"]
    raise GilaError(f"{source}: no {device} of w={w:g} l={l:g}")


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
    decks["mismatch"] = mismatch_deck(library, DEVICES)
    runs = sim.run(decks, out / "runs", parallel=args.parallel)

    corners = {}
    for corner in kit.CORNERS:
        corners[corner] = fit_corner(runs[corner], DEVICES)
        write(out / f"{corner}.json", {"generated": GENERATED, "kit": args.kit, "corner": corner,
                                       "devices": corners[corner]})
    mismatch, correlation = fit_mismatch(runs["mismatch"], DEVICES)
    write(out / "mismatch.json", {"generated": GENERATED, "kit": args.kit, "section": MISMATCH_SECTION,
                                  "seed": SEED, "samples": SAMPLES, "devices": mismatch})

    # Tables from the written files, with their rounded values
    written = {corner: load_corner(out, corner) for corner in kit.CORNERS}
    (out / "tables.md").write_text(markdown(written, load_mismatch(out), DEVICES))

    print(table(corners, mismatch, correlation, time.monotonic() - start))


def table(corners, mismatch, correlation, seconds):
    lines = ["corner device         l/um   vt/V at -40/27/125 C  ucox  vt_lin  ucox_lin  gamma  ioff/A/um at 27/125 C",
             "                                              uA/V2    V     uA/V2"]
    for corner, devices in corners.items():
        for name, device in devices.items():
            for size in device["sizes"]:
                temps = size["temps"]
                room = temps["27"]
                lines.append(f"{corner:6} {name:14} {size['l']:4.2f}  "
                             + " ".join(f"{temps[str(temp)]['vt']:6.3f}" for temp in TEMPS)
                             + f"  {room['ucox'] * 1e6:6.1f} {room['vt_lin']:6.3f} {room['ucox_lin'] * 1e6:8.1f}"
                             f"  {room['gamma']:5.3f}  {room['ioff_per_um']:8.2e} {temps['125']['ioff_per_um']:8.2e}")
    lines.append(f"sigma_vt/mV at {MISMATCH_SECTION}, {SAMPLES} draws, seed {SEED}, "
                 f"largest |r| between groups {correlation:.2f}")
    for name, sizes in mismatch.items():
        lines.append(f"{name:14} " + "  ".join(f"{size['w']:g}x{size['l']:g} {size['sigma_vt'] * 1e3:.1f}"
                                                 for size in sizes))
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
                  "| Corner | Temp (C) | L (um) | VT (V) | uCox (uA/V2) | Gamma (V^0.5) | Ioff (pA/um) |",
                  "|---|---|---|---|---|---|---|"]
        for length in device.design_lengths:
            for corner, data in corners.items():
                for temp in TEMPS:
                    point = lookup(data, device.name, device.width, length, temp)
                    lines.append(f"| {corner} | {temp} | {length:g} | {point['vt']:.3f} | {point['ucox'] * 1e6:.1f} "
                                 f"| {point['gamma']:.3f} | {significant(point['ioff_per_um'] * 1e12)} |")
        lines.append("")

    lengths = sorted({length for device in devices for length in device.mismatch_lengths})
    lines += ["### Sigma VT", "",
              "| Device | W (um) | " + " | ".join(f"L = {length:g} um (mV)" for length in lengths) + " |",
              "|---|---|" + "---|" * len(lengths)]
    for device in devices:
        for width in device.mismatch_widths:
            cells = [f"{sigma_vt(mismatch, device.name, width, length) * 1e3:.1f}"
                     if length in device.mismatch_lengths else "" for length in lengths]
            lines.append(f"| {device.name} | {width:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
