import math
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from gila import bench, cells, kit, sim
from gila.errors import GilaError

CONFIG = "signoff/gila.toml"
CORNER = "tt"
TEMP = 27  # C
PARAMETERS = ("vdd", "ramp", "step", "load")  # the .param lines that the sweep copies from the bench
NETS = {"input": "in", "output": "out", "power": "vdd", "ground": "vss"}
TOLERANCE_MV = 10.0
TOLERANCE_RELATIVE = 0.10
PARTS = ("thresholds",)  # each threshold bench against a triangle sweep

ROW_LINE = re.compile(r"^row (\S+), ([^:]*):", re.MULTILINE)


# CELLS AND BENCHES

@dataclass(frozen=True)
class Setup:
    cell: str
    bench: str
    deck: Path
    figures: tuple  # printed names of the falling and the rising threshold, in mV
    nets: tuple  # the sweep's net on each port, in the subcircuit's order
    vdd: float  # V
    ramp: float  # s from 0 to vdd
    step: float  # s
    load: float  # F


def prepare(cell):
    """What the sweep of one cell takes from its descriptor and from its bench's .param lines."""
    name = cell.crosscheck["bench"]
    figures = (cell.crosscheck["falling"], cell.crosscheck["rising"])
    for key, figure in zip(("falling", "rising"), figures):
        if not figure.endswith("_mv"):
            raise GilaError(f"cell {cell.name}: crosscheck.{key} = {figure} is not a figure in mV, as the tolerance is")
    roles = list(cell.ports.values())
    for role in NETS:
        if roles.count(role) != 1:
            raise GilaError(f"cell {cell.name}: the sweep needs one {role} port, and the cell has {roles.count(role)}")
    if other := [port for port, role in cell.ports.items() if role not in NETS]:
        raise GilaError(f"cell {cell.name}: the sweep cannot drive port {', '.join(other)}")
    values = bench.parameters(cell.benches[name], PARAMETERS)
    return Setup(cell.name, name, cell.benches[name], figures, tuple(NETS[role] for role in roles), **values)


def crosschecked(table=None):
    """Setup of every cell whose descriptor has a crosscheck table."""
    table = cells.load() if table is None else table
    found = [prepare(cell) for cell in table.values() if cell.crosscheck]
    if not found:
        raise GilaError("no cell descriptor has a crosscheck table")
    return found


# SIGNOFF RUNS

def signoff(*words, missed_rows=False):
    command = ["signoff", *words]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise GilaError("signoff is not on the PATH") from error

    # signoff sim exits 1 when a row misses its limit although every figure was measured, as a row on the
    # difference of the thresholds does under swapped measures; accept that exit so that the figures are judged here.
    if done.returncode == 0 or (missed_rows and done.returncode == 1 and only_missed(done.stdout)):
        return done.stdout
    tail = " | ".join((done.stdout + done.stderr).strip().splitlines()[-4:])
    raise GilaError(f"{' '.join(command)} failed with exit code {done.returncode}: {tail or 'no output'}")


def only_missed(text):
    """Whether signoff sim measured every row that it judged, and missed at least one."""
    statuses = {status for _, status in ROW_LINE.findall(text)}
    return "missed" in statuses and statuses <= {"met", "missed"}


def extract(cell, out):
    """Extract the cell into the cross-check's own folder and return the netlist."""
    folder = out / "extracted"
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    signoff("extract", CONFIG, cell, "--out", str(out / "extract"), "--to", str(folder), "-j", "1")
    if not netlist.is_file():
        raise GilaError(f"signoff extract wrote no extracted netlist {netlist}")
    return netlist


def bench_thresholds(setup, out):
    text = signoff("sim", CONFIG, setup.bench, "--corner", CORNER, "--samples", "0", "--at", f"temp={TEMP}",
                   "--out", str(out / "signoff"), "-j", "1", missed_rows=True)
    for row in re.findall(r"^row .*$", text, re.MULTILINE):
        print(f"signoff sim: {row}")
    return read_bench(text, setup.bench, setup.figures)


def read_bench(text, name, figures):
    """The bench's falling and rising thresholds in mV from what signoff sim prints for tt at 27 C."""
    lines = re.findall(rf"^{re.escape(name)}\s+(\S+)\s+temp=(\S+):\s*(.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise GilaError(f"signoff sim printed {len(lines)} lines of bench {name}, not one for {CORNER} at {TEMP} C")
    corner, temp, printed = lines[0]
    if corner != CORNER or not sim.NUMBER.fullmatch(temp) or float(temp) != TEMP:
        raise GilaError(f"signoff sim ran bench {name} at {corner} temp={temp}, not {CORNER} at {TEMP} C")

    values = {}
    for pair in printed.split(","):
        figure, equals, value = pair.strip().partition("=")
        if figure in figures:
            if figure in values:
                raise GilaError(f"bench {name} printed {figure} twice")
            if not equals or not sim.NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise GilaError(f"bench {name} printed a garbled {figure}: {pair.strip()!r}")
            values[figure] = float(value)
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise GilaError(f"bench {name} printed no {', '.join(missing)}: {printed[:200]!r}")
    return tuple(values[figure] for figure in figures)


# OWN SWEEP

def sweep_deck(setup, library, netlist):
    return "\n".join([
        f"* gila crosscheck: {setup.cell} under a triangle at {CORNER} {TEMP} C",
        f".lib {library} {kit.section(CORNER)}",
        f".include {netlist.resolve()}",
        f".temp {TEMP}",
        f"Vdd vdd 0 {setup.vdd:g}",
        "Vss vss 0 0",
        f"Vin in 0 PWL(0 0 {setup.ramp:g} {setup.vdd:g} {2 * setup.ramp:g} 0)",
        f"Xdut {' '.join(setup.nets)} {setup.cell}",
        f"Cload out vss {setup.load:g}",
        ".control",
        f"tran {setup.step:g} {2 * setup.ramp:g}",
        "write triangle.raw v(in) v(out)",
        ".endc",
        ".end",
        "",
    ])


def sweep_thresholds(setup, netlist, out):
    runs = sim.run({"sweep": sweep_deck(setup, kit.library(), netlist)}, out, parallel=1)
    traces = runs["sweep"].sweep("triangle")
    for trace in ("v(in)", "v(out)"):
        if trace not in traces:
            raise GilaError(f"sweep: no trace {trace} in triangle.raw")
    vin, vout = traces["v(in)"], traces["v(out)"]
    return tuple(1e3 * value for value in switching_thresholds(vin, vout, setup.vdd))


def crossings(vin, vout, level):
    """v(in) at each crossing of v(out) through the level, with the output's direction there (+1 rising)."""
    above = vout >= level
    found = []
    for index in numpy.flatnonzero(above[1:] != above[:-1]):
        before, after = vout[index], vout[index + 1]
        share = (level - before) / (after - before)
        found.append((float(vin[index] + share * (vin[index + 1] - vin[index])), 1 if after > before else -1))
    return found


def switching_thresholds(vin, vout, vdd):
    """V_HL and V_LH in V, read from the direction in which the output switches."""
    vin, vout = numpy.asarray(vin, float), numpy.asarray(vout, float)
    if vin.shape != vout.shape or vin.ndim != 1 or vin.size < 2:
        raise GilaError(f"sweep: v(in) and v(out) hold {vin.shape} and {vout.shape} points")
    found = crossings(vin, vout, vdd / 2)

    thresholds = []
    for name, way, direction in (("V_HL", "falls", -1), ("V_LH", "rises", 1)):
        inputs = [value for value, sense in found if sense == direction]
        if len(inputs) != 1:
            at = f" (v(in) = {', '.join(f'{1e3 * value:.1f}' for value in inputs)} mV)" if inputs else ""
            raise GilaError(f"sweep: the output {way} through VDD/2 {len(inputs)} times{at}; "
                            f"{name} needs exactly one")
        thresholds.append(inputs[0])
    return tuple(thresholds)


# COMPARISON

@dataclass(frozen=True)
class Threshold:
    name: str
    bench: float  # mV
    sweep: float  # mV

    @property
    def difference(self):
        return self.sweep - self.bench

    @property
    def allowed(self):
        return min(TOLERANCE_MV, TOLERANCE_RELATIVE * abs(self.bench))

    @property
    def agrees(self):
        return abs(self.difference) <= self.allowed


@dataclass(frozen=True)
class Verdict:
    thresholds: tuple
    swapped: bool

    @property
    def worst(self):
        return max(self.thresholds, key=lambda threshold: abs(threshold.difference) / threshold.allowed)

    @property
    def failures(self):
        high, low = self.thresholds
        found = []
        if self.swapped:
            found.append(f"swapped: the bench's V_HL {high.bench:.1f} mV lies below its V_LH {low.bench:.1f} mV")
        found += [f"{threshold.name}: the sweep differs from the bench by {threshold.difference:+.1f} mV, "
                  f"more than {threshold.allowed:.1f} mV" for threshold in self.thresholds if not threshold.agrees]
        return found

    @property
    def passed(self):
        return not self.failures

    @property
    def reason(self):
        return "swapped" if self.swapped else f"worst {self.worst.name}"


def compare(bench, sweep):
    """Judge the bench's (V_HL, V_LH) against the sweep's, both in mV."""
    thresholds = tuple(Threshold(name, float(measured), float(swept))
                       for name, measured, swept in zip(("V_HL", "V_LH"), bench, sweep))
    return Verdict(thresholds, swapped=thresholds[0].bench < thresholds[1].bench)


def table(setup, verdict):
    lines = [f"bench {setup.bench} against the switching sweep, extracted {setup.cell}, {CORNER} {TEMP} C",
             "threshold  bench/mV  sweep/mV  difference/mV  allowed/mV"]
    for threshold in verdict.thresholds:
        lines.append(f"{threshold.name:9} {threshold.bench:9.1f} {threshold.sweep:9.1f} "
                     f"{threshold.difference:+14.1f} {threshold.allowed:11.1f}")
    return "\n".join(lines)


# COMMAND

def add_arguments(parser):
    parser.add_argument("--out", default="build/crosscheck", help="folder of the runs, one per cell (default build/crosscheck)")
    parser.add_argument("--only", choices=PARTS, help="run this part alone; by default every part runs")


def check(setup, out):
    netlist = extract(setup.cell, out)
    bench = bench_thresholds(setup, out)
    sweep = sweep_thresholds(setup, netlist, out)
    verdict = compare(bench, sweep)

    print(table(setup, verdict))
    for failure in verdict.failures:
        print(failure)
    if verdict.passed:
        worst = verdict.worst
        print(f"agree: worst {worst.name}, {worst.difference:+.1f} mV of {worst.allowed:.1f} mV allowed")
    return verdict


def run(args):
    start = time.monotonic()
    parts = [args.only] if args.only else list(PARTS)
    print(f"crosscheck: {', '.join(parts)}")
    verdicts = {item.cell: check(item, Path(args.out, item.cell)) for item in crosschecked()}
    print(f"crosscheck took {time.monotonic() - start:.0f} s")
    if failed := [f"{cell} ({verdict.reason})" for cell, verdict in verdicts.items() if not verdict.passed]:
        raise GilaError(f"the bench and the sweep disagree for {', '.join(failed)}")
