import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

from gila import cells, design, points, render, results, sim, size, spec
from gila.errors import GilaError

LIMIT = 0.20  # relative miss
PENDING = Path("signoff/pending")
REPORT = Path("doc/predictions.md")
CASES = Path("tests/cases")
DEFAULT = "default"
ROW = re.compile(r"^miss:predict/(\S+)")
ATTEMPTS = "## Attempts"  # a heading of the report from which on the text is written, not generated
TIMEOUT = 3600  # s, for one signoff sim of a study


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


def unpredicted(predicted, measured, study=DEFAULT):
    """Problems: a point at which signoff measured a predicted figure, but the design point predicts nothing there."""
    names = {name.split("/", 1)[1] for name, _ in predicted if name.startswith(f"{study}/")}
    have = {(name.split("/", 1)[1], where) for name, where in predicted if name.startswith(f"{study}/")}
    return [f"{figure} was measured at {where}, but {study} predicts nothing there"
            for figure, where in sorted(measured) if figure in names and (figure, where) not in have]


def accounts(missed):
    return {figure: f"misses by {row[4]:+.1%}" for figure, row in missed.items()}


def claims(study, wanted, simulated):
    """Sized targets against ngspice: [(STUDY/sized/FIGURE, target, worst simulated, holds)].

    wanted is [(figure, "min" or "max", target)], as an equations module's claims() gives it.
    """
    found = []
    for figure, sense, target in wanted:
        values = [value for (name, _), value in simulated.items() if name == f"{study}/{figure}"]
        if not values:
            raise GilaError(f"ngspice gave no {figure} for {study}")
        if sense not in ("min", "max"):
            raise GilaError(f"a sizing claim on {figure} is {sense!r}, not min or max")
        extreme = min(values) if sense == "min" else max(values)
        found.append((f"{study}/sized/{figure}", target, extreme, extreme >= target if sense == "min" else extreme <= target))
    return found


def promises(study, cell, wanted, predicted):
    """Problems where a design point's own predictions miss a target that it was sized for."""
    return [f"{study}: {cell} is sized for {target:.4g} of {figure.split('/sized/', 1)[1]} and predicts {extreme:.4g} at worst"
            for figure, target, extreme, holds in claims(study, wanted, predicted) if not holds]


# PREDICTIONS

def predictions(cell, point, source, study=DEFAULT):
    """{('STUDY/FIGURE', point): value} of every figure that the cell table lists for the cell."""
    if not cell.figures:
        return {}
    table = point.get("predictions")
    if not isinstance(table, dict) or not table:
        raise GilaError(f"{source}: key predictions is missing; run make size")
    found = {}
    names = {figure.name for figure in cell.figures}
    for where, row in table.items():
        if not isinstance(row, dict) or not row:
            raise GilaError(f"{source}: predictions.{where} holds no figure")
        if unknown := sorted(set(row) - names):
            raise GilaError(f"{source}: predictions.{where} holds {', '.join(unknown)}, which cell {cell.name} does not list")
        for name, value in row.items():
            found[(f"{study}/{name}", points.key(where))] = value
    if missing := sorted(names - {name.split("/", 1)[1] for name, _ in found}):
        raise GilaError(f"{source}: no point predicts {', '.join(missing)}")
    return found


# MEASURED FIGURES

def measured(folder, cell_table, rows):
    """{(figure, point): (value, netlist)} of what a signoff run or sim left in a folder.

    Row figures come from its values.csv; a bench's other figures from the logs of its nominal runs.
    """
    values = results.figures(results.read_values(Path(folder, results.VALUES)), rows)
    found = {key: (value.value, value.netlist) for key, value in values.items()}
    for cell in cell_table.values():
        for bench in {figure.bench for figure in cell.figures if figure.statistic is None}:
            if not Path(folder, "spec", bench).is_dir():
                continue

            # The logs were run on the netlist of the bench's rows
            netlists = {value.netlist for (figure, _), value in values.items() if figure.startswith(f"{bench}.")}
            if len(netlists) != 1:
                raise GilaError(f"{folder}: the rows of bench {bench} ran on {len(netlists)} kinds of netlist, not one")
            netlist = netlists.pop()
            printed = sorted({figure.printed for figure in cell.figures if figure.bench == bench and figure.statistic is None})
            for (name, where), value in results.logged(folder, bench, printed).items():
                found.setdefault((f"{bench}.{name}", where), (value, netlist))
    return found


def wanted(cell_table, need):
    """{bench: (corners, {param: values})} that the (figure, point) pairs need."""
    found = {}
    for figure, where in need:
        bench = figure.split(".", 1)[0]
        if not any(bench in cell.benches for cell in cell_table.values()):
            raise GilaError(f"no cell lists the bench of {figure}")
        corners, params = found.setdefault(bench, (set(), {}))
        corner, values, _ = points.parse(where)
        corners.add(corner)
        for key, value in values.items():
            params.setdefault(key, set()).add(value)
    return found


def samples_of(rows, figure):
    """The samples of the specification row that gives a figure's statistic."""
    counts = {row.samples for row in rows.values() if row.figure == figure and row.samples}
    if len(counts) != 1:
        raise GilaError(f"no single specification row gives the samples of {figure}")
    return counts.pop()


def simulate(config, bench, corners, params, samples, out, schematic):
    """signoff sim of one bench at the given corners and parameter values, into its own folder."""
    # signoff sim takes one --at, so a point with two swept parameters cannot be asked for yet
    if len(params) != 1:
        raise GilaError(f"signoff sim sweeps one parameter with --at; {bench} needs {', '.join(sorted(params)) or 'none'}")
    (key, values), = params.items()
    command = ["signoff", "sim", str(config), bench, "--samples", str(samples), "--out", str(out), "-j", str(sim.PARALLEL),
               "--corner", ",".join(sorted(corners)), "--at", f"{key}={','.join(f'{value:g}' for value in sorted(values))}"]
    command += ["--schematic"] * schematic
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise GilaError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise GilaError(f"{' '.join(command)} did not finish in {TIMEOUT} s") from None
    Path(out).mkdir(parents=True, exist_ok=True)
    Path(out, "sim.log").write_text(done.stdout + done.stderr)
    # signoff sim exits 1 where a row misses its limit, which a candidate specification may do; its figures stand.
    if done.returncode not in (0, 1) or not Path(out, results.VALUES).is_file():
        raise GilaError(f"{' '.join(command)} exited with {done.returncode}; see {out}/sim.log")
    return " ".join(command[:6] + command[10:])


def areas(points_sized, report, study=DEFAULT):
    """Each cell's area estimate beside the bounding box that signoff measured of its layout.

    Returns ({('STUDY/CELL.area_um2', 'layout'): estimate}, {the same key: measured}).
    """
    estimates = {}
    for name, point in points_sized.items():
        for cell, value in point.get("cell_area_um2", {}).items():
            if cell in estimates:
                raise GilaError(f"two design points estimate the area of {cell}")
            estimates[cell] = value
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise GilaError("signoff's report holds no figures")
    predicted, drawn = {}, {}
    for cell, value in sorted(estimates.items()):
        key = (f"{study}/{cell}.area_um2", "layout")
        if f"{cell}.area_um2" not in figures:
            raise GilaError(f"signoff measured no {cell}.area_um2, whose area make size estimates; is {cell} laid out?")
        predicted[key], drawn[key] = value, figures[f"{cell}.area_um2"]
    return predicted, drawn


# STUDIES

def case_config(folder, cell_table, studied=None):
    """A signoff configuration that holds one study's schematics and the benches of the cells it studies."""
    lines = ["# Generated by make predict for one specification of tests/cases; not a sign-off", "",
             f"include = {json.dumps(results.included(results.CONFIG))}", "", "[library]",
             f"cells = {json.dumps(list(cell_table))}", 'layout = ""',
             f"schematic = {json.dumps(Path(folder, 'cells').as_posix() + '/{cell}.spice')}"]
    for cell in cell_table.values():
        if studied is not None and cell.name not in studied:
            continue
        for bench, deck in cell.benches.items():
            lines += ["", "[[bench]]", f"name = {json.dumps(bench)}", f"deck = {json.dumps(os.path.relpath(deck))}",
                      f"cell = {json.dumps([cell.name])}"]
    path = Path(folder, "gila.toml")
    path.write_text("\n".join(lines) + "\n")
    return path


def studies(spec_path, fits_folder, folder, cell_table):
    """[(name, specification, {cell: design point}, signoff configuration or None, cells studied)]: the committed
    design, then each own case.

    An own case studies the cells whose section of the specification differs from the committed design's. Those
    cells are sized with the cells that they come after, whose points their equations read, and no others.
    """
    default = spec.load(spec_path, cell_table)
    found = [(DEFAULT, default, {name: design.load(cell.design()) for name, cell in cell_table.items()}, None,
              tuple(cell_table))]
    cases = sorted(CASES.glob("*.toml"))
    if not cases:
        raise GilaError(f"{CASES} holds no specification")
    for path in cases:
        table = spec.load(path, cell_table)
        studied = tuple(name for name, cell in cell_table.items() if table[cell.section] != default[cell.section])
        if not studied:
            raise GilaError(f"{path} sizes every cell as specs/default.toml does, so it studies nothing")
        needed, waiting = set(), list(studied)
        while waiting:
            name = waiting.pop()
            if name not in needed:
                needed.add(name)
                waiting += cell_table[name].after
        fits, sized = size.Fits(fits_folder, table["corners"]), {}
        for name in cells.order(cell_table):
            if name in needed:
                sized[name] = size.size_cell(cell_table[name], table, fits, sized)
        where = Path(folder, path.stem)
        for name, point in sized.items():
            design.save(where / "design" / f"{name}.json", point)
            render.write(cell_table[name], point, path, where / "cells" / f"{name}.spice")
        found.append((path.stem, table, sized, case_config(where, {name: cell_table[name] for name in sized}, studied),
                      studied))
    return found


def gather(study, predicted, config, folder, cell_table, rows, first=None):
    """{('STUDY/FIGURE', point): value}, the netlist sources and the commands of one study.

    What no earlier run measured is simulated.
    """
    have, commands = dict(first or {}), []
    wants = {(name.split("/", 1)[1], where) for name, where in predicted}
    for bench, (corners, params) in wanted(cell_table, wants - set(have)).items():
        statistics = {figure for figure, _ in wants - set(have) if figure.startswith(f"{bench}.") and "/" in figure}
        samples = max((samples_of(rows, figure) for figure in statistics), default=0)
        out = Path(folder, study, "signoff", bench)
        commands.append(simulate(config, bench, corners, params, samples, out, schematic=study != DEFAULT))
        for key, value in measured(out, cell_table, rows).items():
            have.setdefault(key, value)
    found = {(f"{study}/{figure}", where): value for (figure, where), (value, _) in have.items() if (figure, where) in wants}
    return found, {have[key][1] for key in wants if key in have}, commands


# REPORT

def kept(text):
    """The written part of an earlier report, from its attempts heading on; the rest is generated."""
    return text[text.index(ATTEMPTS):] if ATTEMPTS in text else ""


def report(found, rows, missed, checked, problems, notes, written=""):
    lines = ["# Predictions against ngspice", "",
             f"Generated by `make predict` (`python -m gila predict`) on {notes['revision']}. It compares every figure that "
             f"GILA predicts with what the benches measure, at each corner and temperature. The committed design "
             f"(`design/` from `specs/default.toml`) is read from signoff's run of {notes['signoff']} on the extracted "
             f"netlists, or on the schematic of a cell that has no layout yet, and what no row of that run measures is "
             f"simulated by `signoff sim` on the same netlists. Each "
             f"specification in `{CASES}` is sized afresh from the fits in `build/fit`, rendered, and simulated by "
             f"`signoff sim` on its schematic. Benches: {', '.join(f'`{deck}`' for deck in notes['benches'])}. A sigma "
             f"is taken over the samples of the specification row that gives it, with signoff's draws. The area that "
             f"`make size` estimates for a drawn cell is set beside the bounding box that signoff measured of its "
             f"layout (point `layout`). A prediction more than {LIMIT:.0%} from what was measured is a miss, and so is a specification whose worst simulated figure "
             f"misses the target that it was sized for. The run took {notes['seconds']:.0f} s on {sim.PARALLEL} cores.", ""]
    for study, table, points_sized, _, studied in found:
        source = "specs/default.toml" if study == DEFAULT else f"{CASES}/{study}.toml"
        sizes = "; ".join(f"{name}: " + ", ".join(f"{device} {sizes['w']:g}/{sizes['l']:g}" for device, sizes in
                                                  sorted(points_sized[name]["devices"].items()))
                          for name in studied if points_sized[name]["devices"])
        scope = "" if study == DEFAULT else f"It differs from the committed design in {', '.join(studied)} only, so " \
                                            f"only the figures of {'that cell' if len(studied) == 1 else 'those cells'} are compared. "
        lines += [f"## {study}", "",
                  f"Sized from `{source}`. {scope}Devices (W/L in um): {sizes}. Measured on the "
                  f"{' and '.join(sorted(notes['sources'][study]))} netlist by {' and '.join(notes['runs'][study])}.", "",
                  "| Figure | Point | Predicted | Measured | Error |", "|---|---|---|---|---|"]
        lines += [f"| {figure.split('/', 1)[1]} | {where} | {value:.4g} | {simulated:.4g} | {relative:+.1%} |"
                  for figure, where, value, simulated, relative in rows if figure.startswith(f"{study}/")]
        lines += ["", "| Sizing target | Target | Worst in ngspice | Held |", "|---|---|---|---|"]
        lines += [f"| {figure.split('/', 2)[2]} | {target:.4g} | {extreme:.4g} | {'yes' if holds else 'no'} |"
                  for figure, target, extreme, holds in checked if figure.startswith(f"{study}/")]
        lines.append("")
    lines += ["## Misses", ""]
    lines += [f"- {figure}: worst {row[4]:+.1%} at {row[1]} ({row[2]:.4g} predicted, {row[3]:.4g} measured)"
              for figure, row in sorted(missed.items())]
    lines += [f"- {figure}: {extreme:.4g} in ngspice against a sized target of {target:.4g}"
              for figure, target, extreme, holds in checked if not holds]
    if lines[-1] == "":
        lines.append("None.")
    if problems:
        lines += ["", "## Pending list out of date", ""] + [f"- {problem}" for problem in problems]
    text = "\n".join(lines) + "\n"
    return text + "\n" + written if written else text


# COMMAND

def add_arguments(parser):
    parser.add_argument("--spec", default="specs/default.toml", help="the specification of the committed design")
    parser.add_argument("--fits", default="build/fit", help="folder of the device fits, for the own cases")
    parser.add_argument("--config", default=str(results.CONFIG), help="the signoff configuration that was run")
    parser.add_argument("--runs", default="build/predict", help="folder for the studies and their runs")


def run(args):
    start = time.monotonic()
    if not PENDING.is_file():
        raise GilaError(f"{PENDING} is missing")
    cell_table = cells.load()
    rows = results.rows(args.config)

    # SIGNOFF'S RUN
    folder, signoff_report = results.last_run(args.config)
    signoff_commit = results.read_commit(folder)
    first = measured(folder, cell_table, rows)

    # STUDIES
    found = studies(args.spec, args.fits, args.runs, cell_table)
    predicted, simulated, sources, runs, checked, unkept = {}, {}, {}, {}, [], []
    for study, table, sized, config, studied in found:
        mine = {}
        for name in studied:
            source = cell_table[name].design() if study == DEFAULT else f"{CASES}/{study}.toml"
            mine |= predictions(cell_table[name], sized[name], source, study)
        values, sources[study], commands = gather(study, mine, config or args.config, args.runs, cell_table, rows,
                                                  first if study == DEFAULT else None)
        if study == DEFAULT:
            estimated, drawn = areas(sized, signoff_report)
            mine |= estimated
            values |= drawn
        runs[study] = ([f"`signoff run {args.config}` at {signoff_commit}"] if study == DEFAULT else []) + \
            [f"`{command}`" for command in commands]
        predicted |= mine
        simulated |= values
        for name in studied:
            wanted = cell_table[name].equations.claims(table)
            checked += claims(study, wanted, {key: simulated[key] for key in mine})
            unkept += promises(study, name, wanted, mine)

    rows_compared = compare(predicted, simulated)
    missed = misses(rows_compared)
    failed = accounts(missed) | {figure: f"misses its sized target ({extreme:.4g} against {target:.4g})"
                                 for figure, target, extreme, holds in checked if not holds}
    known = {figure for figure, *_ in rows_compared} | {figure for figure, *_ in checked}
    problems = judge(failed, listed(PENDING.read_text()), known) + unpredicted(predicted, first) + unkept
    notes = {"revision": results.revision(), "signoff": signoff_commit, "sources": sources, "runs": runs,
             "benches": sorted({os.path.relpath(deck) for cell in cell_table.values() for deck in cell.benches.values()}),
             "seconds": time.monotonic() - start}
    written = kept(REPORT.read_text()) if REPORT.is_file() else ""
    REPORT.write_text(report(found, rows_compared, missed, checked, problems, notes, written))

    for figure, where, value, simulated_value, relative in rows_compared:
        print(f"{figure:40} {where:14} {value:10.4g} {simulated_value:10.4g} {relative:+7.1%}")
    for figure, target, extreme, holds in checked:
        print(f"{figure:40} target {target:8.4g} worst {extreme:8.4g} {'held' if holds else 'MISSED'}")
    print("misses:" if failed else "misses: none")
    for figure, account in sorted(failed.items()):
        print(f"  {figure}: {account}")
    for problem in problems:
        print(f"gila predict: {problem}")
    print(f"predict took {notes['seconds']:.0f} s")
    return 1 if problems else 0
