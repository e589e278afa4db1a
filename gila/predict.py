import glob
import json
import math
import multiprocessing
import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from gila import cells, design, netlist, points, render, results, sim, size, spec, tomlfile
from gila.errors import GilaError

LIMIT = 0.20  # relative miss
PENDING = Path("signoff/pending")
REPORT = Path("doc/predictions.md")
CASES = Path("tests/cases")
DEFAULT = "default"
ROW = re.compile(r"^miss:predict/(\S+)")
FULL_ROW = re.compile(r"^miss:predict-full/(\S+)")  # a miss seen only at points that make predict does not run
ATTEMPTS = "## Attempts"  # a heading of the report from which on the text is written, not generated
TIMEOUT = 3600  # s, for one signoff sim of a study

# FRONT-END CASES
# The benches' corner params from the keys of the front end's section, each with its scale to the bench's unit
SPAD = {"vbd": ("vbd_v", 1.0), "vex": ("vex_v", 1.0), "cj": ("cj_ff", 1e-15), "rs": ("rs_kohm", 1e3), "vddh": ("vddh_v", 1.0)}
SETTINGS = "rvcr_kohm"
SETTING = "rvcr"  # a row's VCR setting in ohm
VCR_RANGE = ("rvcr_low", "rvcr_high")  # the VCR bench's lowest and highest setting in ohm
CI_POINTS = (("tt", 27.0), ("ss", 125.0), ("ff", -40.0))  # corner and temperature of each point run in CI
BARE_KEY = re.compile(r"^[A-Za-z0-9_-]+$")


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


def listed(text, full=False):
    """Figures that signoff/pending lists as prediction misses; with full, also those that only make predict-full
    sees."""
    patterns = (ROW, FULL_ROW) if full else (ROW,)
    return {match[1] for line in text.splitlines() for pattern in patterns if (match := pattern.match(line.strip()))}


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


# SIGNOFF'S VERDICTS ON A CASE'S ROWS

VERDICT = re.compile(r"^(?:signoff sim: )?row (\S+), ([^:]+): (.+)$")
MET = ("met", "met on the schematic")  # signoff's statuses of a row that holds


@dataclass(frozen=True)
class Verdict:
    key: str  # STUDY/spec/ROW
    figure: str  # the row's figure
    run: str  # the run folder that signoff sim judged it in
    status: str  # as signoff printed it
    detail: str

    @property
    def holds(self):
        return self.status in MET


def verdicts(study, out, figures):
    """[Verdict] of each row of figures {row: figure} in one signoff sim run, from its log; a row that it did not
    judge is not met."""
    path = Path(out, "sim.log")
    if not path.is_file():
        raise GilaError(f"{path} is missing")
    printed = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith(("row ", "signoff sim: row ")):
            continue
        if not (found := VERDICT.match(line)):
            raise GilaError(f"{path}:{number}: cannot read the row verdict {line!r}")
        name, status, detail = found.groups()
        if name in printed:
            raise GilaError(f"{path}:{number}: row {name} is judged twice")
        printed[name] = (status.strip(), detail.strip())
    return [Verdict(f"{study}/spec/{name}", figure, Path(out).name,
                    *printed.get(name, ("not judged", "signoff sim printed no verdict for it")))
            for name, figure in figures.items()]


def verdict_accounts(found):
    accounts = {}
    for verdict in found:
        if not verdict.holds:
            account = f"{verdict.status} in {verdict.run}: {verdict.detail}"
            accounts[verdict.key] = f"{accounts[verdict.key]}; {account}" if verdict.key in accounts else account
    return accounts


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

def measured(folder, cell_table, rows, netlist=None):
    """{(figure, point): (value, netlist)} of what a signoff run or sim left in a folder.

    Row figures come from its values.csv; a bench's other figures from the logs of its nominal runs. netlist
    names what the logs ran on where no row of their bench gave a value.
    """
    values = results.figures(results.read_values(Path(folder, results.VALUES)), rows)
    found = {key: (value.value, value.netlist) for key, value in values.items()}
    given = {row.figure for row in rows.values()}
    for cell in cell_table.values():
        for bench in {figure.bench for figure in cell.figures if figure.statistic is None}:
            if not Path(folder, "spec", bench).is_dir():
                continue

            # The logs were run on the netlist of the bench's rows
            netlists = {value.netlist for (figure, _), value in values.items() if figure.startswith(f"{bench}.")}
            netlists = netlists or {netlist} - {None}
            if len(netlists) != 1:
                raise GilaError(f"{folder}: the rows of bench {bench} ran on {len(netlists)} kinds of netlist, not one")
            kind = netlists.pop()

            # A row's figure stands in values.csv alone, because a point where the row gave none prints nan
            printed = sorted({figure.printed for figure in cell.figures
                              if figure.bench == bench and figure.statistic is None and figure.name not in given})
            if not printed:
                continue
            for (name, where), value in results.logged(folder, bench, printed).items():
                found.setdefault((f"{bench}.{name}", where), (value, kind))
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


def simulate(config, benches, corners, params, samples, out, schematic):
    """signoff sim of some benches into their own folder, at the given corners and parameter values, or at each
    row's own where none are given."""
    benches = list(benches)
    if len(params) > 1:
        raise GilaError(f"signoff sim sweeps one parameter with --at; {' '.join(benches)} needs {', '.join(sorted(params))}")
    asked = ["--corner", ",".join(sorted(corners))] * bool(corners)
    for key, values in params.items():
        asked += ["--at", f"{key}={','.join(f'{value:g}' for value in sorted(values))}"]
    asked += ["--schematic"] * schematic
    command = ["signoff", "sim", str(config), *benches, "--samples", str(samples), "--out", str(out), "-j",
               str(sim.PARALLEL), *asked]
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
    return " ".join(["signoff", "sim", str(config), *benches, "--samples", str(samples), *asked])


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


# CONFIGURATIONS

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
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# FRONT-END CONFIGURATION

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)) and math.isfinite(value):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise GilaError(f"cannot write {value!r} into a signoff configuration")


def toml_key(key):
    return key if BARE_KEY.match(key) else json.dumps(key)


def toml_table(header, entries):
    return ["", header] + [f"{toml_key(key)} = {toml_value(value)}" for key, value in entries.items()]


def specification_table(project=results.CONFIG):
    """The locked specification table, the one file that the project's configuration includes."""
    found = results.included(project)
    if len(found) != 1:
        raise GilaError(f"{project} includes {len(found)} files, not the one specification table")
    return Path(found[0])


def locked(path):
    """kind, kit, corners and rows of the specification table; a missing or garbled table is an error. Its rows
    are read with the project's in front_end_config."""
    data = tomlfile.read(path, f"{path}, the specification table, is missing")
    for key in ("kind", "kit"):
        if not isinstance(data.get(key), str):
            raise GilaError(f"{path}: {key} is missing or not a string")
    for key in ("corner", "spec"):
        entries = data.get(key)
        if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
            raise GilaError(f"{path}: {key} is missing or not an array of tables")
    for corner in data["corner"]:
        if not isinstance(corner.get("name"), str) or not isinstance(corner.get("params"), dict):
            raise GilaError(f"{path}: a corner without a name or a params table")
    return data


def front_ends(cell_table):
    """The cells whose section states the SPAD, the supplies and the VCR settings that the benches take."""
    keys = {key for key, _ in SPAD.values()} | {SETTINGS}
    return tuple(name for name, cell in cell_table.items() if keys <= set(cell.equations.SPEC))


def bench_params(section):
    """Every corner's params for one case: its SPAD and supply, and the VCR bench's lowest and highest setting."""
    params = {name: float(f"{section[key] * scale:.12g}") for name, (key, scale) in SPAD.items()}
    ohms = sorted(1e3 * setting for setting in section[SETTINGS])
    return params | dict(zip(VCR_RANGE, (ohms[0], ohms[-1])))


def stated(row, section, targets):
    """A row with the case's own limit where a key of its section stands for it (a VCR that need only reach
    100 kOhm is held to 100 kOhm, not to the default's 10)."""
    keys = [key for key, figures in targets.items() if row["figure"] in figures]
    if not keys:
        return row
    bounds = [bound for bound in ("min", "max") if bound in row]
    if len(keys) != 1 or len(bounds) != 1:
        raise GilaError(f"row {row.get('name')} has {len(bounds)} bounds and {len(keys)} keys that state it, not one each")
    return row | {bounds[0]: section[keys[0]]}


def front_end_config(folder, cell_table, studied, table, project=results.CONFIG):
    """A signoff configuration for a case that studies the front end, written out from the specification table.

    The case's SPAD, supply and VCR settings take the place of each corner's params and of each row's rvcr, so
    the table cannot be included. The rows are those of the studied cells' benches, the table's and the project's.
    """
    project = Path(project)
    settings = tomlfile.read(project, f"{project} is missing")
    limits = specification_table(project)
    data = locked(limits)
    fronts = [name for name in front_ends(cell_table) if name in studied]
    if len(fronts) != 1:
        raise GilaError(f"a front-end case studies {len(fronts)} cells that state the SPAD, not one")
    section = table[cell_table[fronts[0]].section]

    # CORNERS
    params = bench_params(section)
    corners = []
    for corner in data["corner"]:
        if unknown := sorted(set(corner["params"]) - set(params)):
            raise GilaError(f"{limits}: corner {corner['name']} sets {', '.join(unknown)}, which a case cannot state")
        corners.append(corner | {"params": params})

    # BENCHES
    entries = {entry.get("name"): entry for entry in settings.get("bench", []) if isinstance(entry, dict)}
    benches = []
    for name in studied:
        for bench, deck in cell_table[name].benches.items():
            if bench not in entries:
                raise GilaError(f"{project} has no [[bench]] {bench}, which cell {name} lists")
            if entries[bench].get("deck") != os.path.relpath(deck):
                raise GilaError(f"{project}: bench {bench} runs {entries[bench].get('deck')}, cell {name} lists "
                                f"{os.path.relpath(deck)}")
            benches.append(entries[bench])

    # ROWS
    ohms = [1e3 * setting for setting in section[SETTINGS]]
    names = {entry["name"] for entry in benches}
    rows = []
    for source, entries_of in ((limits, data["spec"]), (project, settings.get("spec", []))):
        for row in entries_of:
            if not isinstance(row, dict) or not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
                raise GilaError(f"{source}: a [[spec]] row without a name or figure")
            if not isinstance(row.get("at", {}), dict):
                raise GilaError(f"{source}: row {row['name']} has an at that is not a table")
            if row["figure"].split(".", 1)[0] not in names:
                continue
            if SETTING in row.get("at", {}):
                row = row | {"at": row["at"] | {SETTING: ohms}}
            rows.append(stated(row, section, cell_table[fronts[0]].targets))

    lines = ["# Generated by make predict for one front-end case of tests/cases from the specification table; not a "
             "sign-off", "", f"kind = {toml_value(data['kind'])}", f"kit = {toml_value(data['kit'])}"]
    lines += toml_table("[library]", {"cells": list(cell_table), "layout": "",
                                      "schematic": Path(folder, "cells").as_posix() + "/{cell}.spice"})
    if "spice" in settings:
        lines += toml_table("[spice]", settings["spice"])
    for corner in corners:
        lines += toml_table("[[corner]]", corner)
    for entry in benches:
        lines += toml_table("[[bench]]", entry)
    for row in rows:
        lines += toml_table("[[spec]]", row)
    path = Path(folder, "gila.toml")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# SUBCIRCUITS OF THE BENCHES

def subcircuits(text):
    return {found[1].lower() for line in text.splitlines() if (found := netlist.SUBCKT.match(line.strip()))}


def instances(text):
    """Names of the subcircuits that a deck's X lines instantiate; the title line and the control section are skipped."""
    circuit = re.sub(r"(?ims)^[ \t]*\.control\b.*?^[ \t]*\.endc\b", "", text.split("\n", 1)[-1])
    found = set()
    for line in circuit.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "xX" and len(words) > 1:
            found.add(words[-1].lower())
    return found


def check_models(config):
    """Fails where a bench of a configuration instantiates a subcircuit that no cell and no [spice] include defines."""
    data = tomlfile.read(config, f"{config} is missing")
    defined = {name.lower() for name in data.get("library", {}).get("cells", [])}
    for entry in data.get("spice", {}).get("include", []):
        paths = glob.glob(os.path.expandvars(entry))
        if not paths:
            raise GilaError(f"{config}: [spice] include {entry} is missing")
        for path in paths:
            defined |= subcircuits(Path(path).read_text(errors="replace"))
    for entry in data.get("bench", []):
        deck = Path(entry.get("deck", ""))
        if not deck.is_file():
            raise GilaError(f"{config}: bench {entry.get('name')} has no deck at {deck}")
        text = deck.read_text(errors="replace")
        if unknown := sorted(instances(text) - defined - subcircuits(text)):
            raise GilaError(f"{config}: bench {entry['name']} instantiates {', '.join(unknown)}, which no cell of the "
                            f"library and no [spice] include defines")


# STUDIES

@dataclass
class Study:
    name: str
    table: dict  # the specification
    config: Path | None  # None for the committed design, which signoff's own run measured
    studied: tuple  # the cells whose figures are compared
    differs: tuple = ()  # the cells whose section differs from the committed design's
    needed: tuple = ()  # the cells that are sized
    front_end: bool = False
    sized: dict = field(default_factory=dict)  # {cell: design point}


def measured_on(cell_table, differs):
    """The cells whose benches measure a change: each changed cell, and for one without benches of its own the
    cells placed after it, up to those that have benches."""
    found, waiting = set(differs), [name for name in differs if not cell_table[name].benches]
    while waiting:
        name = waiting.pop()
        for other, cell in cell_table.items():
            if name in cell.after and other not in found:
                found.add(other)
                if not cell.benches:
                    waiting.append(other)
    return tuple(name for name in cell_table if name in found)


def plan(spec_path, folder, cell_table, project=results.CONFIG):
    """[Study]: the committed design, then each own case with its configuration written and checked; nothing is
    sized or run here.

    An own case studies the cells whose section of the specification differs from the committed design's, and the
    cells that measure them. Those are sized with the cells that they come after, whose points their equations
    read, and no others.
    """
    default = spec.load(spec_path, cell_table)
    found = [Study(DEFAULT, default, None, tuple(cell_table), needed=tuple(cell_table),
                   sized={name: design.load(cell.design()) for name, cell in cell_table.items()})]
    cases = sorted(CASES.glob("*.toml"))
    if not cases:
        raise GilaError(f"{CASES} holds no specification")
    fronts = front_ends(cell_table)
    for path in cases:
        table = spec.load(path, cell_table)
        differs = tuple(name for name, cell in cell_table.items() if table[cell.section] != default[cell.section])
        if not differs:
            raise GilaError(f"{path} sizes every cell as specs/default.toml does, so it studies nothing")
        studied = measured_on(cell_table, differs)
        needed, waiting = set(), list(studied)
        while waiting:
            name = waiting.pop()
            if name not in needed:
                needed.add(name)
                waiting += cell_table[name].after
        needed = tuple(name for name in cells.order(cell_table) if name in needed)
        subset = {name: cell for name, cell in cell_table.items() if name in needed}
        where = Path(folder, path.stem)
        front_end = any(name in fronts for name in studied)
        if front_end:
            config = front_end_config(where, subset, studied, table, project)
        else:
            config = case_config(where, subset, studied)
        check_models(config)
        found.append(Study(path.stem, table, config, studied, differs, needed, front_end))
    return found


def unchanged(study, default, cell_table):
    """The needed cells that read nothing but their own section and the top keys, all as the default states them."""
    top = ("kit", "corners", "temperatures", "vdd")
    if any(study.table[key] != default[key] for key in top):
        return ()
    return tuple(name for name in study.needed if name not in study.differs and not cell_table[name].after
                 and name not in study.studied and study.table[cell_table[name].section] == default[cell_table[name].section])


def size_case(path, fits_folder, folder, needed, committed=()):
    """{cell: design point} of one own case, each rendered into the case's folder; runs in a worker process.

    A cell in committed takes the committed design point, which CI holds to a fresh sizing of the default.
    """
    cell_table = cells.load()
    table = spec.load(path, cell_table)
    fits, sized = size.Fits(fits_folder, table["corners"]), {}
    for name in needed:
        if name in committed:
            sized[name] = design.load(cell_table[name].design())
        else:
            sized[name] = size.size_cell(cell_table[name], table, fits, sized)
    where = Path(folder, Path(path).stem)
    for name, point in sized.items():
        design.save(where / "design" / f"{name}.json", point)
        render.write(cell_table[name], point, path, where / "cells" / f"{name}.spice")
    return sized


# SIMULATION

def gather(study, predicted, config, folder, cell_table, rows, first=None, asked=None):
    """{('STUDY/FIGURE', point): value}, the netlist sources, the commands, all that was measured of one study, and
    signoff's verdicts on the rows of a case, none here.

    What no earlier run measured is simulated, in one signoff sim for the benches that are asked for alike, or
    with asked, one for each of those (corner, temperature) pairs, since one signoff sim runs every pair of its
    corners and temperatures.
    """
    have, commands = dict(first or {}), []
    wants = {(name.split("/", 1)[1], where) for name, where in predicted}
    groups = [(None, wants - set(have))] if asked is None else \
        [(point, {key for key in wants - set(have) if asked_at(key[1], [point])}) for point in asked]
    for point, group in groups:
        alike = {}
        for bench, (corners, params) in wanted(cell_table, group).items():
            statistics = {figure for figure, _ in group if figure.startswith(f"{bench}.") and "/" in figure}
            samples = max((samples_of(rows, figure) for figure in statistics), default=0)
            key = (tuple(sorted(corners)), tuple((name, tuple(sorted(values))) for name, values in sorted(params.items())),
                   samples)
            alike.setdefault(key, []).append(bench)
        for (corners, params, samples), benches in alike.items():
            out = Path(folder, study, "signoff", "+".join(sorted(benches)))
            out = out if point is None else out / f"{point[0]}_temp_{point[1]:g}"
            commands.append(simulate(config, sorted(benches), set(corners), {key: set(values) for key, values in params},
                                     samples, out, schematic=study != DEFAULT))
            for key, value in measured(out, cell_table, rows).items():
                have.setdefault(key, value)
    found = {(f"{study}/{figure}", where): value for (figure, where), (value, _) in have.items() if (figure, where) in wants}
    return found, {have[key][1] for key in wants if key in have}, commands, have, []


def asked_at(where, asked):
    """Whether a point lies at one of the asked (corner, temperature) pairs; None asks for every point."""
    corner, params, _ = points.parse(where)
    return asked is None or (corner, params.get("temp")) in asked


def gather_front_end(study, predicted, folder, cell_table, asked=CI_POINTS):
    """As gather, for a case that studies the front end: every bench of the case in one signoff sim at each asked
    (corner, temperature), or one at each row's own corners and temperatures where asked is None, with signoff's
    verdict on each binding row of the case in each run."""
    rows = results.rows(study.config)
    binding = {entry["name"]: rows[entry["name"]].figure
               for entry in tomlfile.read(study.config, f"{study.config} is missing").get("spec", []) if not entry.get("stretch")}
    benches = [bench for name in study.studied for bench in cell_table[name].benches]

    def one(point):
        corners, params = (set(), {}) if point is None else ({point[0]}, {"temp": {point[1]}})
        label = "every_point" if point is None else f"{point[0]}_temp_{point[1]:g}"
        out = Path(folder, study.name, "signoff", label)
        return simulate(study.config, benches, corners, params, 0, out, schematic=True), out

    # The points run side by side, so that no core waits on the last run of one of them
    asked = [None] if asked is None else list(asked)
    with ThreadPoolExecutor(len(asked)) as pool:
        done = list(pool.map(one, asked))
    have, commands, judged = {}, [], []
    for command, out in done:
        commands.append(command)
        judged += verdicts(study.name, out, binding)
        for key, value in measured(out, cell_table, rows, "schematic").items():
            have.setdefault(key, value)
    wants = {(name.split("/", 1)[1], where) for name, where in predicted}
    found = {(f"{study.name}/{figure}", where): value for (figure, where), (value, _) in have.items()
             if (figure, where) in wants}
    return found, {have[key][1] for key in wants if key in have}, commands, have, judged


def predicted_by(study, cell_table):
    """{('STUDY/FIGURE', point): value} of every cell that a study compares."""
    found = {}
    for name in study.studied:
        source = cell_table[name].design() if study.name == DEFAULT else f"{CASES}/{study.name}.toml"
        found |= predictions(cell_table[name], study.sized[name], source, study.name)
    return found


def run_studies(found, args, cell_table, rows, first, clock):
    """{study: what gather gave}. The own cases are sized in worker processes, and each study is simulated as soon
    as its design points are there, beside the sizing of the others."""
    asked = None if args.full else CI_POINTS
    jobs, sizes = {}, {}

    def done(name, job):
        if not job.cancelled() and job.exception() is None:
            print(f"predict: {name} simulated at {clock():.0f} s", flush=True)

    context = multiprocessing.get_context("spawn")  # the simulations' threads are running when a worker starts
    with ThreadPoolExecutor(sim.PARALLEL) as runs, ProcessPoolExecutor(sim.PARALLEL, mp_context=context) as sizing:
        try:
            default = found[0]
            jobs[DEFAULT] = runs.submit(gather, DEFAULT, predicted_by(default, cell_table), args.config, args.runs,
                                        cell_table, rows, first)
            jobs[DEFAULT].add_done_callback(lambda job: done(DEFAULT, job))
            sizes = {sizing.submit(size_case, CASES / f"{study.name}.toml", args.fits, args.runs, study.needed,
                                   unchanged(study, default.table, cell_table)): study
                     for study in found[1:]}
            for future in as_completed(sizes):
                study = sizes[future]
                study.sized = future.result()
                print(f"predict: {study.name} sized at {clock():.0f} s", flush=True)
                compared = {key: value for key, value in predicted_by(study, cell_table).items() if asked_at(key[1], asked)}
                if study.front_end:
                    jobs[study.name] = runs.submit(gather_front_end, study, compared, args.runs, cell_table, asked)
                else:
                    jobs[study.name] = runs.submit(gather, study.name, compared, study.config, args.runs, cell_table, rows,
                                                   None, asked)
                jobs[study.name].add_done_callback(lambda job, name=study.name: done(name, job))
            outcomes = {name: job.result() for name, job in jobs.items()}
        except BaseException:
            for job in [*jobs.values(), *sizes]:
                job.cancel()
            raise
    return outcomes


# REPORT

def kept(text):
    """The written part of an earlier report, from its attempts heading on; the rest is generated."""
    return text[text.index(ATTEMPTS):] if ATTEMPTS in text else ""


def report(found, rows, missed, checked, judged, problems, notes, written=""):
    points_run = ("every corner and temperature of the specification table (`python -m gila predict --full`)"
                  if notes["full"] else
                  "three points, " + ", ".join(f"{corner} at {temp:g} C" for corner, temp in CI_POINTS[:-1]) +
                  f" and {CI_POINTS[-1][0]} at {CI_POINTS[-1][1]:g} C, a front-end case at every VCR setting of its "
                  "rows (`python -m gila predict --full` runs every corner and temperature, and also reads the "
                  "`miss:predict-full/` rows of misses that only it sees)")
    lines = ["# Predictions against ngspice", "",
             f"Generated by `make predict` (`python -m gila predict`) on {notes['revision']}. It compares every figure that "
             f"GILA predicts with what the benches measure, at each corner and temperature. The committed design "
             f"(`design/` from `specs/default.toml`) is read from signoff's run of {notes['signoff']} on the extracted "
             f"netlists, or on the schematic of a cell that has no layout yet, and what no row of that run measures is "
             f"simulated by `signoff sim` on the same netlists. Each "
             f"specification in `{CASES}` is sized afresh from the fits in `build/fit`, rendered, and simulated by "
             f"`signoff sim` on its schematic at {points_run}. A case that studies the front end runs on a "
             f"configuration written from the specification table with the case's SPAD, supply and VCR settings, and "
             f"`signoff sim` must find every row of its benches met. Benches: {', '.join(f'`{deck}`' for deck in notes['benches'])}. A sigma "
             f"is taken over the samples of the specification row that gives it, with signoff's draws. The area that "
             f"`make size` estimates for a drawn cell is set beside the bounding box that signoff measured of its "
             f"layout (point `layout`). A prediction more than {LIMIT:.0%} from what was measured is a miss, and so is a specification whose worst simulated figure "
             f"misses the target that it was sized for. The run took {notes['seconds']:.0f} s on {sim.PARALLEL} cores.", ""]
    for study in found:
        name = study.name
        source = "specs/default.toml" if name == DEFAULT else f"{CASES}/{name}.toml"
        sizes = "; ".join(f"{cell}: " + ", ".join(f"{device} {sizes['w']:g}/{sizes['l']:g}" for device, sizes in
                                                  sorted(study.sized[cell]["devices"].items()))
                          for cell in study.needed if study.sized[cell]["devices"])
        scope = ""
        if name != DEFAULT:
            which = ", ".join(study.studied)
            if study.studied == study.differs:
                which = "that cell" if len(study.studied) == 1 else "those cells"
            scope = f"It differs from the committed design in {', '.join(study.differs)} only, so only the figures of " \
                    f"{which} are compared. "
        lines += [f"## {name}", "",
                  f"Sized from `{source}`. {scope}Devices (W/L in um): {sizes or 'none of its own'}. Measured on the "
                  f"{' and '.join(sorted(notes['sources'][name]))} netlist by {' and '.join(notes['runs'][name])}.", "",
                  "| Figure | Point | Predicted | Measured | Error |", "|---|---|---|---|---|"]
        lines += [f"| {figure.split('/', 1)[1]} | {where} | {value:.4g} | {simulated:.4g} | {relative:+.1%} |"
                  for figure, where, value, simulated, relative in rows if figure.startswith(f"{name}/")]
        lines += ["", "| Sizing target | Target | Worst in ngspice | Held |", "|---|---|---|---|"]
        lines += [f"| {figure.split('/', 2)[2]} | {target:.4g} | {extreme:.4g} | {'yes' if holds else 'no'} |"
                  for figure, target, extreme, holds in checked if figure.startswith(f"{name}/")]
        if study.front_end:
            lines += ["", "| Row | Run | signoff sim | Worst, limit and point |", "|---|---|---|---|"]
            lines += [f"| {verdict.key.split('/', 2)[2]} | {verdict.run} | {verdict.status} | {verdict.detail} |"
                      for verdict in judged if verdict.key.startswith(f"{name}/")]
        lines.append("")
    lines += ["## Misses", ""]
    lines += [f"- {figure}: worst {row[4]:+.1%} at {row[1]} ({row[2]:.4g} predicted, {row[3]:.4g} measured)"
              for figure, row in sorted(missed.items())]
    lines += [f"- {figure}: {extreme:.4g} in ngspice against a sized target of {target:.4g}"
              for figure, target, extreme, holds in checked if not holds]
    lines += [f"- {key}: {account}" for key, account in sorted(verdict_accounts(judged).items())]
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
    parser.add_argument("--full", action="store_true",
                        help="run the front-end cases at every corner and temperature, not at the three points of CI")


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
    found = plan(args.spec, args.runs, cell_table, args.config)
    outcomes = run_studies(found, args, cell_table, rows, first, lambda: time.monotonic() - start)
    asked = None if args.full else CI_POINTS
    predicted, simulated, sources, runs, checked, unkept, judged, unmeasured = {}, {}, {}, {}, [], [], [], []
    for study in found:
        mine = predicted_by(study, cell_table)
        values, sources[study.name], commands, have, verdicts_of = outcomes[study.name]
        judged += verdicts_of
        compared, excused = mine, set()
        if study.name == DEFAULT:
            estimated, drawn = areas(study.sized, signoff_report)
            compared = mine | estimated
            values |= drawn
        else:
            # A point without a value, of a row that signoff did not find met, is left to that row's miss
            unmet = {verdict.figure for verdict in verdicts_of if not verdict.holds}
            asked_keys = {key for key in mine if asked_at(key[1], asked)}
            excused = {key for key in asked_keys if (figure := key[0].split("/", 1)[1]) in unmet and (figure, key[1]) not in have}
            compared = {key: value for key, value in mine.items() if key in asked_keys - excused}
        if study.name != DEFAULT:
            unmeasured += unpredicted(mine, have, study.name)
        runs[study.name] = ([f"`signoff run {args.config}` at {signoff_commit}"] if study.name == DEFAULT else []) + \
            [f"`{command}`" for command in commands]
        predicted |= compared
        simulated |= values

        # A sized target whose figure has no value at any point is left to the row that misses it
        unmet = {name for name, _ in excused} - {name for name, _ in compared}
        for name in study.studied:
            wanted = cell_table[name].equations.claims(study.table)
            measurable = [claim for claim in wanted if f"{study.name}/{claim[0]}" not in unmet]
            checked += claims(study.name, measurable, {key: simulated[key] for key in compared if key in simulated})
            unkept += promises(study.name, name, wanted, mine)

    rows_compared = compare(predicted, simulated)
    missed = misses(rows_compared)
    failed = accounts(missed) | {figure: f"misses its sized target ({extreme:.4g} against {target:.4g})"
                                 for figure, target, extreme, holds in checked if not holds} | verdict_accounts(judged)
    known = {figure for figure, *_ in rows_compared} | {figure for figure, *_ in checked} | {verdict.key for verdict in judged}
    problems = judge(failed, listed(PENDING.read_text(), args.full), known) + unpredicted(predicted, first) + unmeasured + unkept
    notes = {"revision": results.revision(), "signoff": signoff_commit, "sources": sources, "runs": runs,
             "benches": sorted({os.path.relpath(deck) for cell in cell_table.values() for deck in cell.benches.values()}),
             "full": args.full, "seconds": time.monotonic() - start}
    written = kept(REPORT.read_text()) if REPORT.is_file() else ""
    REPORT.write_text(report(found, rows_compared, missed, checked, judged, problems, notes, written))

    for figure, where, value, simulated_value, relative in rows_compared:
        print(f"{figure:40} {where:14} {value:10.4g} {simulated_value:10.4g} {relative:+7.1%}")
    for figure, target, extreme, holds in checked:
        print(f"{figure:40} target {target:8.4g} worst {extreme:8.4g} {'held' if holds else 'MISSED'}")
    for verdict in judged:
        print(f"{verdict.key:40} {verdict.run:14} {verdict.status}: {verdict.detail}")
    print("misses:" if failed else "misses: none")
    for figure, account in sorted(failed.items()):
        print(f"  {figure}: {account}")
    for problem in problems:
        print(f"gila predict: {problem}")
    print(f"predict took {notes['seconds']:.0f} s")
    return 1 if problems else 0
