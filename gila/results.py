"""What a signoff run or a signoff sim measured: spec/values.csv, report.json, the runs' logs and the commit."""
import csv
import hashlib
import json
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from gila import points, sim, tomlfile
from gila.errors import GilaError

CONFIG = Path("signoff/gila.toml")
VALUES = Path("spec/values.csv")
REPORT = "report.json"
COMMIT = "commit"  # written beside signoff's report by python -m gila stamp
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"layout": "extracted", "schematic": "schematic"}
SOURCES = ("gila", "cells", "design", "models", "specs", "benches", "signoff", "tests/cases", "tests/faults")


@dataclass(frozen=True)
class Row:
    name: str
    figure: str  # BENCH.FIGURE, or BENCH.FIGURE/STATISTIC as GILA names it
    cell: str
    samples: int  # 0 without mismatch
    low: float | None = None
    high: float | None = None
    unit: str = ""

    @property
    def limit(self):
        parts = ([f"at least {self.low:g}"] if self.low is not None else []) + ([f"at most {self.high:g}"] if self.high is not None else [])
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


@dataclass(frozen=True)
class Value:
    row: str
    point: str  # as gila.points.key spells it
    value: float
    unit: str
    netlist: str  # "extracted" or "schematic"


# SPECIFICATION ROWS

def included(config=CONFIG, data=None):
    """The files that a configuration includes, as it spells them."""
    data = tomlfile.read(config, f"{config} is missing") if data is None else data
    found = data.get("include", [])
    return [found] if isinstance(found, str) else list(found)


def rows(config=CONFIG):
    """{row: Row} of the configuration and the files that it includes."""
    config = Path(config)
    data = tomlfile.read(config, f"{config} is missing")
    found = {}
    for path in [config] + [Path(name) for name in included(config, data)]:
        table = data if path == config else tomlfile.read(path, f"{path}, included by {config}, is missing")
        for entry in table.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise GilaError(f"{path}: a [[spec]] row without a name or figure")
            statistic = entry.get("statistic")
            figure = entry["figure"] + (f"/{statistic}" if statistic else "")
            found[entry["name"]] = Row(entry["name"], figure, entry.get("cell", ""), int(entry.get("samples", 0)),
                                       entry.get("min"), entry.get("max"), entry.get("unit", ""))
    return found


# VALUES.CSV

def read_values(path):
    """[Value] of a spec/values.csv; a missing file, a missing column or an unreadable line is an error."""
    path = Path(path)
    if not path.is_file():
        raise GilaError(f"{path} is missing; run signoff first")
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except (csv.Error, UnicodeDecodeError) as error:
        raise GilaError(f"{path}: not CSV ({error})") from None
    if not lines or lines[0] != COLUMNS:
        raise GilaError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise GilaError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError:
            raise GilaError(f"{path}:{number}: {row} has the value {value!r}") from None
        if not math.isfinite(number_value):
            raise GilaError(f"{path}:{number}: {row} has the value {value!r}")
        if netlist not in NETLISTS:
            raise GilaError(f"{path}:{number}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
        try:
            point = points.key(where.split(",")[0])
        except GilaError as error:
            raise GilaError(f"{path}:{number}: {error}") from None
        found.append(Value(row, point, number_value, unit, NETLISTS[netlist]))
    if not found:
        raise GilaError(f"{path} holds no value")
    return found


def figures(values, table):
    """{(figure, point): Value} for every value whose row the specification table names."""
    found = {}
    for value in values:
        if value.row not in table:
            raise GilaError(f"values.csv holds row {value.row}, which the specification does not name")
        found[(table[value.row].figure, value.point)] = value
    return found


# RUN LOGS

def run_point(name):
    """The point of a run folder such as tt_temp_-40 or tt_temp_27.0; None for a sample's folder."""
    if "_sample_" in name:
        return None
    corner, *pairs = name.split("_")
    if len(pairs) % 2:
        raise GilaError(f"cannot read the point of run folder {name}")
    return points.key(" ".join([corner] + [f"{key}={value}" for key, value in zip(pairs[::2], pairs[1::2])]))


def logged(folder, bench, names):
    """{(name, point): value} of what the nominal runs of one bench printed, from their logs."""
    runs = Path(folder, "spec", bench)
    if not runs.is_dir():
        raise GilaError(f"{runs} is missing; signoff ran no {bench} bench there")
    found = {}
    for run in sorted(runs.iterdir()):
        point = run_point(run.name)
        if point is None:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise GilaError(f"{run}: no run.log")
        printed = sim.read_values(log.read_text(errors="replace"), names, log)
        found |= {(name, point): printed[name] for name in names}
    if not found:
        raise GilaError(f"{runs} holds no nominal run")
    return found


# REPORT AND COMMIT

def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_report(folder):
    """signoff's report.json of a run, which must name the inputs it read."""
    path = Path(folder, REPORT)
    if not path.is_file():
        raise GilaError(f"{path} is missing; run signoff first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GilaError(f"{path}: not JSON ({error})") from None
    for key in ("verdict", "inputs", "checks"):
        if not isinstance(report, dict) or key not in report:
            raise GilaError(f"{path}: key {key} is missing")
    return report


def stale(report, root="."):
    """The inputs of a report that differ now from what the run read."""
    return sorted(path for path, value in report["inputs"].items()
                  if not Path(root, path).is_file() or digest(Path(root, path)) != value)


def revision(root="."):
    """'commit abc1234', with a note where the sources hold uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=root, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise GilaError("git cannot name the commit of this tree") from None
    return f"commit {head}" + " with uncommitted changes to the sources" * bool(dirty)


def read_commit(folder, root="."):
    """The commit recorded beside a run; a design point changed since the run is an error.

    The stamp holds the commit on its first line and then 'PATH SHA256' of each design point, because the
    report's inputs are the netlists and layouts, and predictions beside the run's figures come from the points.
    """
    path = Path(folder, COMMIT)
    if not path.is_file():
        raise GilaError(f"{path} is missing: the run has no commit recorded; run make signoff")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("commit ") or len(lines[0].split()) < 2:
        raise GilaError(f"{path}: {(lines or [''])[0][:60]!r} names no commit")
    points_recorded = {}
    for line in lines[1:]:
        words = line.split()
        if len(words) != 2 or len(words[1]) != 64:
            raise GilaError(f"{path}: cannot read {line[:80]!r}")
        points_recorded[words[0]] = words[1]
    if not points_recorded:
        raise GilaError(f"{path} records no design point")
    for key in sorted(points_recorded):
        if not Path(root, key).is_file():
            raise GilaError(f"{key}, recorded in {path}, is missing")
    for name in sorted(Path(root, "design").glob("*.json")):
        key = name.relative_to(root).as_posix()
        if key not in points_recorded:
            raise GilaError(f"{key} is not in {path}; run make signoff again")
        if digest(name) != points_recorded[key]:
            raise GilaError(f"{key} changed after the run; run make signoff again")
    return lines[0]


def stamp(root="."):
    """The text of the stamp: the commit, then each design point's hash."""
    designs = sorted(Path(root, "design").glob("*.json"))
    if not designs:
        raise GilaError(f"{Path(root, 'design')} holds no design point")
    return "\n".join([revision(root)] + [f"{path.relative_to(root).as_posix()} {digest(path)}" for path in designs]) + "\n"


def run_folder(config=CONFIG):
    """build/signoff/NAME, where signoff run leaves a configuration's report."""
    return Path("build/signoff", Path(config).stem)


def add_arguments(parser):
    parser.add_argument("--config", default=str(CONFIG))


def last_run(config=CONFIG):
    """(folder, report) of signoff's last run of a configuration, made from the files of the tree as they are now."""
    folder = run_folder(config)
    report = read_report(folder)
    if changed := stale(report):
        raise GilaError(f"{folder} was made from other versions of {', '.join(changed)}; run make signoff again")
    return folder, report


def run(args):
    """Record the commit of the tree beside signoff's report; run right after signoff run."""
    folder, _ = last_run(args.config)
    text = stamp()
    Path(folder, COMMIT).write_text(text)
    print(f"{folder}: {text.splitlines()[0]}")
