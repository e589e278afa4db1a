import math
import re
import statistics
import subprocess
from pathlib import Path

from gila import design, kit, sim
from gila.errors import GilaError

LIMIT = 0.20  # relative miss
FIGURES = ("v_hl_mv", "v_lh_mv", "hysteresis_mv", "sigma_v_hl_mv", "sigma_v_lh_mv")
TEMPS = (-40, 27, 125)
SAMPLES = 40
SEED = 2207
RAMP = 100e-6  # s, slow enough to read near the static trip points
STEPS = 2000  # time steps per ramp
PENDING = Path("signoff/pending")
REPORT = Path("doc/predictions.md")
ROW = re.compile(r"^miss:predict/(\S+)")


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
    """Problems: a miss without a pending row, or a row whose figure now agrees or is not predicted."""
    problems = [f"{figure} misses by {missed[figure][4]:+.1%} and has no miss:predict/{figure} row" for figure in sorted(set(missed) - rows_listed)]
    for figure in sorted(rows_listed - set(missed)):
        problems.append(f"miss:predict/{figure} is listed, but {figure} " + ("now agrees" if figure in known else "is not predicted"))
    return problems


# SIMULATION

def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def deck(library, section, cell, vdd, copies):
    ramp, step = RAMP, RAMP / STEPS
    lines = [f"* gila predict gila_schmitt {section}", f".lib {library} {section}", f".include {cell}",
             f".option seed={SEED}", f"Vdd vdd 0 {vdd}", f"Vin in 0 PWL(0 0 {ramp:g} {vdd} {1.1 * ramp:g} {vdd} {2.1 * ramp:g} 0)"]
    for copy in range(copies):
        lines += [f"X{copy} in out{copy} vdd 0 gila_schmitt", f"C{copy} out{copy} 0 5f"]
    lines.append(".control")
    for temp in TEMPS:
        lines += [f"option temp={temp}", f"tran {step:g} {2.1 * ramp:g} 0 {step:g}"]
        for copy in range(copies):
            lines += [f"meas tran v_hl_{copy}_{label(temp)} find v(in) when v(out{copy})={vdd / 2:g} fall=1",
                      f"meas tran v_lh_{copy}_{label(temp)} find v(in) when v(out{copy})={vdd / 2:g} rise=1"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(point, corners, folder, parallel=2):
    """ngspice's figures on the schematic, {('schmitt.FIGURE', 'corner temp'): value}."""
    library, cell = kit.library(), Path("cells/gila_schmitt.spice").resolve()
    if not cell.is_file():
        raise GilaError(f"{cell} is missing; run make render")
    vdd = point["vdd"]
    decks = {}
    for corner in corners:
        decks[f"{corner}_nominal"] = deck(library, kit.section(corner), cell, vdd, 1)
        decks[f"{corner}_mismatch"] = deck(library, kit.section(f"{corner}_mm"), cell, vdd, SAMPLES)
    runs = sim.run(decks, folder, parallel)

    found = {}
    for corner in corners:
        for temp in TEMPS:
            where, tag = f"{corner} {temp}", label(temp)
            nominal = runs[f"{corner}_nominal"].values([f"v_hl_0_{tag}", f"v_lh_0_{tag}"])
            v_hl, v_lh = 1e3 * nominal[f"v_hl_0_{tag}"], 1e3 * nominal[f"v_lh_0_{tag}"]
            names = [f"v_{edge}_{copy}_{tag}" for edge in ("hl", "lh") for copy in range(SAMPLES)]
            spread = runs[f"{corner}_mismatch"].values(names)
            figures = {
                "v_hl_mv": v_hl, "v_lh_mv": v_lh, "hysteresis_mv": v_hl - v_lh,
                "sigma_v_hl_mv": 1e3 * statistics.stdev(spread[f"v_hl_{copy}_{tag}"] for copy in range(SAMPLES)),
                "sigma_v_lh_mv": 1e3 * statistics.stdev(spread[f"v_lh_{copy}_{tag}"] for copy in range(SAMPLES)),
            }
            found |= {(f"schmitt.{figure}", where): value for figure, value in figures.items()}
    return found


def predictions(point, source):
    table = point.get("predictions")
    if not isinstance(table, dict) or not table:
        raise GilaError(f"{source}: key predictions is missing; run make size")
    found = {}
    for where, row in table.items():
        for figure in FIGURES:
            if not isinstance(row, dict) or figure not in row:
                raise GilaError(f"{source}: predictions.{where}.{figure} is missing")
            found[(f"schmitt.{figure}", where)] = row[figure]
    return found


# REPORT

def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "gila", "cells", "design", "specs"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return f"commit {head}" + " with uncommitted changes to the sources" * bool(dirty)


def report(rows, missed, problems, run):
    lines = ["# Predictions against ngspice", "",
             f"Generated by `make predict` (`python -m gila predict`) on {run}. It compares every figure that GILA "
             f"predicts for `gila_schmitt` in `design/gila_schmitt.json` with ngspice on the schematic "
             f"`cells/gila_schmitt.spice`, at each corner and temperature. Thresholds come from {RAMP * 1e6:g} us ramps. "
             f"Sigmas come from {SAMPLES} mismatch samples (seed {SEED}) in one deck of the corner's mismatch section. "
             f"A prediction more than {LIMIT:.0%} from ngspice is a miss.", "",
             "| Figure | Corner and temperature | Predicted | ngspice | Error |", "|---|---|---|---|---|"]
    lines += [f"| {figure} | {where} C | {value:.1f} | {simulated:.1f} | {relative:+.1%} |" for figure, where, value, simulated, relative in rows]
    lines += ["", "## Misses", ""]
    lines += [f"- {figure}: worst {row[4]:+.1%} at {row[1]} C ({row[2]:.1f} predicted, {row[3]:.1f} from ngspice)"
              for figure, row in sorted(missed.items())] or ["None."]
    if problems:
        lines += ["", "## Pending list out of date", ""] + [f"- {problem}" for problem in problems]
    return "\n".join(lines) + "\n"


def add_arguments(parser):
    parser.add_argument("--design", default="design/gila_schmitt.json")
    parser.add_argument("--corners", default="tt,ss,ff", help="process corners, with commas")
    parser.add_argument("--runs", default="build/predict", help="folder for the ngspice runs")


def run(args):
    point = design.load(args.design)
    predicted = predictions(point, args.design)
    corners = args.corners.split(",")
    predicted = {key: value for key, value in predicted.items() if key[1].split()[0] in corners}
    if not predicted:
        raise GilaError(f"{args.design} predicts nothing at corners {args.corners}")
    if not PENDING.is_file():
        raise GilaError(f"{PENDING} is missing")

    rows = compare(predicted, simulate(point, corners, args.runs))
    missed = misses(rows)
    problems = judge(missed, listed(PENDING.read_text()), {figure for figure, *_ in rows})
    REPORT.write_text(report(rows, missed, problems, revision()))

    for figure, where, value, simulated, relative in rows:
        print(f"{figure:26} {where:8} {value:9.1f} {simulated:9.1f} {relative:+7.1%}")
    print("misses:" if missed else "misses: none")
    for figure, row in sorted(missed.items()):
        print(f"  {figure}: worst {row[4]:+.1%} at {row[1]} C")
    for problem in problems:
        print(f"gila predict: {problem}")
    return 1 if problems else 0
