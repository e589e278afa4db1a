import math
import re
import statistics
import subprocess
from pathlib import Path

from gila import bench, design, fit, kit, render, sim, size, spec
from gila.equations import schmitt
from gila.errors import GilaError

LIMIT = 0.20  # relative miss
FIGURES = ("v_hl_mv", "v_lh_mv", "hysteresis_mv", "sigma_v_hl_mv", "sigma_v_lh_mv")
TEMPS = (-40, 27, 125)
SAMPLES = 40
SEED = 2207
STEPS = 4000  # time steps per ramp, 5 ns on the bench's 20 us
PENDING = Path("signoff/pending")
REPORT = Path("doc/predictions.md")
CASES = Path("tests/cases")
DEFAULT = "default"
ROW = re.compile(r"^miss:predict/(\S+)")
ATTEMPTS = "## Attempts"  # a heading of the report from which on the text is written, not generated


# COMPARISON

def error(predicted, simulated):
    """Relative error of a prediction against ngspice."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (predicted, simulated)):
        raise GilaError(f"cannot compare {predicted!r} with {simulated!r}")
    if simulated == 0:
        raise GilaError("ngspice gave exactly 0, so no relative error can be taken")
    return (predicted - simulated) / abs(simulated)


def compare(predicted, simulated):
    """Rows (figure, point, predicted, simulated, error) for every predicted figure; a missing one is an error."""
    rows = []
    for key, value in predicted.items():
        if key not in simulated:
            raise GilaError(f"ngspice gave no {key[0]} at {key[1]}")
        rows.append((key[0], key[1], value, simulated[key], error(value, simulated[key])))
    return rows


def worst(rows):
    """{figure: the row with the largest absolute error}."""
    found = {}
    for row in rows:
        if row[0] not in found or abs(row[4]) > abs(found[row[0]][4]):
            found[row[0]] = row
    return found


def misses(rows):
    return {figure: row for figure, row in worst(rows).items() if abs(row[4]) > LIMIT}


def listed(text):
    """Figures that signoff/pending lists as prediction misses."""
    return {match[1] for line in text.splitlines() if (match := ROW.match(line.strip()))}


def judge(missed, rows_listed, known):
    """Problems: a miss without a pending row, or a row whose figure now agrees or is not predicted.

    missed maps each missed figure to a short account of the miss.
    """
    problems = [f"{figure} {missed[figure]} and has no miss:predict/{figure} row" for figure in sorted(set(missed) - rows_listed)]
    for figure in sorted(rows_listed - set(missed)):
        problems.append(f"miss:predict/{figure} is listed, but {figure} " + ("now agrees" if figure in known else "is not predicted"))
    return problems


def accounts(missed):
    return {figure: f"misses by {row[4]:+.1%}" for figure, row in missed.items()}


def claims(study, table, simulated):
    """The sizer's own targets against ngspice: [(figure, target, worst simulated, holds)]."""
    floor, sigma_max = schmitt.targets(table)
    hysteresis = [value for (figure, _), value in simulated.items() if figure == f"{study}/schmitt.hysteresis_mv"]
    sigmas = [value for (figure, _), value in simulated.items()
              if figure in (f"{study}/schmitt.sigma_v_hl_mv", f"{study}/schmitt.sigma_v_lh_mv")]
    if not hysteresis or not sigmas:
        raise GilaError(f"ngspice gave no hysteresis or sigma for {study}")
    return [(f"{study}/sized.hysteresis_mv", floor, min(hysteresis), min(hysteresis) >= floor),
            (f"{study}/sized.sigma_mv", sigma_max, max(sigmas), max(sigmas) <= sigma_max)]


# SIMULATION

def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def deck(library, section, cell, vdd, copies, ramp, load):
    step = ramp / STEPS
    lines = [f"* gila predict gila_schmitt {section}", f".lib {library} {section}", f".include {cell}",
             f".option seed={SEED}", f"Vdd vdd 0 {vdd}", f"Vin in 0 PWL(0 0 {ramp:g} {vdd} {1.1 * ramp:g} {vdd} {2.1 * ramp:g} 0)"]
    for copy in range(copies):
        lines += [f"X{copy} in out{copy} vdd 0 gila_schmitt", f"C{copy} out{copy} 0 {load:g}"]
    lines.append(".control")
    for temp in TEMPS:
        lines += [f"option temp={temp}", f"tran {step:g} {2.1 * ramp:g} 0 {step:g}"]
        for copy in range(copies):
            lines += [f"meas tran v_hl_{copy}_{label(temp)} find v(in) when v(out{copy})={vdd / 2:g} fall=1",
                      f"meas tran v_lh_{copy}_{label(temp)} find v(in) when v(out{copy})={vdd / 2:g} rise=1"]
    return "\n".join(lines + [".endc", ".end", ""])


def decks(study, netlist, vdd, corners, conditions):
    library, ramp, load = kit.library(), conditions["ramp"], conditions["load"]
    found = {}
    for corner in corners:
        found[f"{study}_{corner}_nominal"] = deck(library, kit.section(corner), netlist, vdd, 1, ramp, load)
        found[f"{study}_{corner}_mismatch"] = deck(library, kit.section(f"{corner}_mm"), netlist, vdd, SAMPLES, ramp, load)
    return found


def figures(study, runs, corners):
    """ngspice's figures on the schematic of one study, {('STUDY/schmitt.FIGURE', 'corner temp'): value}."""
    found = {}
    for corner in corners:
        for temp in TEMPS:
            where, tag = f"{corner} {temp}", label(temp)
            nominal = runs[f"{study}_{corner}_nominal"].values([f"v_hl_0_{tag}", f"v_lh_0_{tag}"])
            v_hl, v_lh = 1e3 * nominal[f"v_hl_0_{tag}"], 1e3 * nominal[f"v_lh_0_{tag}"]
            names = [f"v_{edge}_{copy}_{tag}" for edge in ("hl", "lh") for copy in range(SAMPLES)]
            spread = runs[f"{study}_{corner}_mismatch"].values(names)
            values = {
                "v_hl_mv": v_hl, "v_lh_mv": v_lh, "hysteresis_mv": v_hl - v_lh,
                "sigma_v_hl_mv": 1e3 * statistics.stdev(spread[f"v_hl_{copy}_{tag}"] for copy in range(SAMPLES)),
                "sigma_v_lh_mv": 1e3 * statistics.stdev(spread[f"v_lh_{copy}_{tag}"] for copy in range(SAMPLES)),
            }
            found |= {(f"{study}/schmitt.{figure}", where): value for figure, value in values.items()}
    return found


def predictions(point, source, study=DEFAULT):
    table = point.get("predictions")
    if not isinstance(table, dict) or not table:
        raise GilaError(f"{source}: key predictions is missing; run make size")
    found = {}
    for where, row in table.items():
        for figure in FIGURES:
            if not isinstance(row, dict) or figure not in row:
                raise GilaError(f"{source}: predictions.{where}.{figure} is missing")
            found[(f"{study}/schmitt.{figure}", where)] = row[figure]
    return found


# STUDIES

def studies(design_path, spec_path, fits_folder, folder):
    """(name, specification, design point, netlist) of the committed design and of each own case, sized afresh."""
    found = [(DEFAULT, spec.load(spec_path), design.load(design_path), Path("cells/gila_schmitt.spice").resolve())]
    cases = sorted(CASES.glob("*.toml"))
    if not cases:
        raise GilaError(f"{CASES} holds no specification")
    for path in cases:
        table = spec.load(path)
        fits = {corner: fit.load_corner(fits_folder, corner) for corner in table["corners"]}
        point = size.size_schmitt(table, fits, fit.load_mismatch(fits_folder))
        netlist = render.write("gila_schmitt", point, path, Path(folder, path.stem, "gila_schmitt.spice"))
        found.append((path.stem, table, point, netlist.resolve()))
    for name, _, _, netlist in found:
        if not netlist.is_file():
            raise GilaError(f"{netlist} is missing; run make render")
    return found


# REPORT

def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "gila", "cells", "design", "specs", "tests/cases"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return f"commit {head}" + " with uncommitted changes to the sources" * bool(dirty)


def kept(text):
    """The written part of an earlier report, from its attempts heading on; the rest is generated."""
    return text[text.index(ATTEMPTS):] if ATTEMPTS in text else ""


def report(found, rows, missed, checked, problems, run, conditions, written=""):
    lines = ["# Predictions against ngspice", "",
             f"Generated by `make predict` (`python -m gila predict`) on {run}. It compares every figure that GILA "
             f"predicts for `gila_schmitt` with ngspice on the schematic, at each corner and temperature, for the "
             f"committed design point (`design/gila_schmitt.json` from `specs/default.toml`) and for each specification "
             f"in `{CASES}`, which it sizes and renders afresh from the fits in `build/fit`. Thresholds come from "
             f"{conditions['ramp'] * 1e6:g} us ramps into {conditions['load'] * 1e15:g} fF, the ramp and load of "
             f"`{size.BENCH}`. Sigmas come from {SAMPLES} mismatch samples (seed {SEED}) in one deck of the "
             f"corner's mismatch section. A prediction more than {LIMIT:.0%} from ngspice is a miss, and so is a "
             f"specification whose simulated worst hysteresis or sigma misses the target that it was sized for.", ""]
    for study, table, point, _ in found:
        asked = table["schmitt"]
        widths = ", ".join(f"{name} {device['w']:g}" for name, device in sorted(point["devices"].items()))
        source = "specs/default.toml" if study == DEFAULT else f"{CASES}/{study}.toml"
        lines += [f"## {study}", "",
                  f"Sized from `{source}` for {asked['hysteresis_min_mv']:g} mV x {asked['hysteresis_margin']:g} "
                  f"of hysteresis and {asked['sigma_max_mv']:g} mV of sigma, from widths "
                  f"{', '.join(f'{width:g}' for width in asked['widths_um'])} um at L = {asked['length_um']:g} um. "
                  f"Widths (um): {widths}.", "",
                  "| Figure | Corner and temperature | Predicted | ngspice | Error |", "|---|---|---|---|---|"]
        lines += [f"| {figure.split('/', 1)[1]} | {where} C | {value:.1f} | {simulated:.1f} | {relative:+.1%} |"
                  for figure, where, value, simulated, relative in rows if figure.startswith(f"{study}/")]
        lines += ["", "| Sizing target | Target | Worst in ngspice | Held |", "|---|---|---|---|"]
        lines += [f"| {figure.split('/', 1)[1]} | {target:.1f} | {worst:.1f} | {'yes' if holds else 'no'} |"
                  for figure, target, worst, holds in checked if figure.startswith(f"{study}/")]
        lines.append("")
    lines += ["## Misses", ""]
    lines += [f"- {figure}: worst {row[4]:+.1%} at {row[1]} C ({row[2]:.1f} predicted, {row[3]:.1f} from ngspice)"
              for figure, row in sorted(missed.items())]
    lines += [f"- {figure}: {worst:.1f} in ngspice against a sized target of {target:.1f}"
              for figure, target, worst, holds in checked if not holds]
    if lines[-1] == "":
        lines.append("None.")
    if problems:
        lines += ["", "## Pending list out of date", ""] + [f"- {problem}" for problem in problems]
    text = "\n".join(lines) + "\n"
    return text + "\n" + written if written else text


def add_arguments(parser):
    parser.add_argument("--design", default="design/gila_schmitt.json")
    parser.add_argument("--spec", default="specs/default.toml", help="the specification of the committed design")
    parser.add_argument("--fits", default="build/fit", help="folder of the device fits, for the own cases")
    parser.add_argument("--corners", default="tt,ss,ff", help="process corners, with commas")
    parser.add_argument("--runs", default="build/predict", help="folder for the ngspice runs")


def run(args):
    if not PENDING.is_file():
        raise GilaError(f"{PENDING} is missing")
    corners = args.corners.split(",")
    conditions = bench.parameters(size.BENCH, ["ramp", "load"])
    found = studies(args.design, args.spec, args.fits, args.runs)

    predicted, work = {}, {}
    for study, table, point, netlist in found:
        source = args.design if study == DEFAULT else f"{CASES}/{study}.toml"
        chosen = {key: value for key, value in predictions(point, source, study).items() if key[1].split()[0] in corners}
        if not chosen:
            raise GilaError(f"{source} predicts nothing at corners {args.corners}")
        predicted |= chosen
        work |= decks(study, netlist, point["vdd"], corners, conditions)
    runs = sim.run(work, args.runs)
    simulated = {}
    for study, *_ in found:
        simulated |= figures(study, runs, corners)

    rows = compare(predicted, simulated)
    missed = misses(rows)
    checked = [claim for study, table, *_ in found for claim in claims(study, table, simulated)]
    failed = accounts(missed) | {figure: f"misses its sized target ({worst:.1f} against {target:.1f})"
                                 for figure, target, worst, holds in checked if not holds}
    known = {figure for figure, *_ in rows} | {figure for figure, *_ in checked}
    problems = judge(failed, listed(PENDING.read_text()), known)
    written = kept(REPORT.read_text()) if REPORT.is_file() else ""
    REPORT.write_text(report(found, rows, missed, checked, problems, revision(), conditions, written))

    for figure, where, value, simulated_value, relative in rows:
        print(f"{figure:40} {where:8} {value:9.1f} {simulated_value:9.1f} {relative:+7.1%}")
    for figure, target, worst, holds in checked:
        print(f"{figure:40} target {target:7.1f} worst {worst:7.1f} {'held' if holds else 'MISSED'}")
    print("misses:" if failed else "misses: none")
    for figure, account in sorted(failed.items()):
        print(f"  {figure}: {account}")
    for problem in problems:
        print(f"gila predict: {problem}")
    return 1 if problems else 0
