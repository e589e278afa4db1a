import logging
import math
import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy
from spicelib import RawRead, SpiceReadException
from spicelib.sim.sim_runner import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from gila.errors import GilaError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PARALLEL = len(os.sched_getaffinity(0))  # one ngspice run per core that this process may use
TIMEOUT = 1200.0  # seconds; only a hung run reaches it

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*\bfailed!", re.IGNORECASE | re.MULTILINE)
TROUBLE = re.compile(r"^[ \t]*(Error\b[^\n]*:[ \t]*\n[^\n]*|Error\b[^\n]*|[^\n]*Timestep too small[^\n]*"
                     r"|[^\n]*vector \S+ is not available[^\n]*|[^\n]*is not a valid [^\n]* line, ignored[^\n]*)$", re.MULTILINE)

# The runner logs a missing -r raw file for every control-section deck; check() reports what matters.
logging.getLogger("spicelib.RunTask").setLevel(logging.CRITICAL)


class SimulationError(GilaError):
    pass


class NGspice(NGspiceSimulator):
    _compatibility_mode = None  # the run folder's .spiceinit sets ngbehavior

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None,
            exe_log=False):
        # Run inside the deck's own folder so that ngspice reads that folder's .spiceinit.
        return super().run(netlist_file, cmd_line_switches, timeout, stdout, stderr,
                           cwd=Path(netlist_file).parent, exe_log=exe_log)


def simulator():
    """The ngspice that PATH gives, which signoff runs too; spicelib would take its own fixed path first."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimulationError("ngspice is not on PATH")
    return type("PathNGspice", (NGspice,), {"spice_exe": [exe], "process_name": Path(exe).name})


class Runner(SimRunner):
    def kill_all_spice(self):
        # Never end ngspice by name: other runs share the host, and each run's own time-out ends it.
        pass


@dataclass
class Run:
    deck: str
    folder: Path
    log: str

    def values(self, names):
        return read_values(self.log, names, self.deck)

    def sweep(self, name):
        """The traces of one raw file that the deck wrote, by name."""
        path = self.folder / f"{name}.raw"
        if not path.is_file():
            raise SimulationError(f"deck {self.deck}: sweep {name} wrote no {path.name}")
        try:
            raw = RawRead(path, verbose=False)
            traces = {trace: numpy.asarray(raw.get_wave(trace)) for trace in raw.get_trace_names()}
        except (SpiceReadException, IndexError) as error:
            raise SimulationError(f"deck {self.deck}: sweep {name} is unreadable: {error}") from error
        if not traces or any(wave.ndim != 1 or not wave.size or not numpy.isfinite(wave).all()
                             for wave in traces.values()):
            raise SimulationError(f"deck {self.deck}: sweep {name} holds no usable data")
        return traces


# NAME = VALUE LINES

def read_values(text, names, deck):
    failed = {match.group(1).lower() for match in FAILED_MEASURE.finditer(text)}
    values = {}
    for name in names:
        if name.lower() in failed:
            raise SimulationError(f"deck {deck}: measure {name} failed")
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", text, re.IGNORECASE | re.MULTILINE)
        if not found:
            raise SimulationError(f"deck {deck}: measure {name} is missing")
        values[name] = number(found[-1], name, deck)
    return values


def number(token, name, deck):
    if not NUMBER.fullmatch(token) or not math.isfinite(float(token)):
        raise SimulationError(f"deck {deck}: measure {name} has a garbled value {token!r}")
    return float(token)


# BATCH RUNS

def run(decks, folder, parallel=PARALLEL, timeout=TIMEOUT):
    """Run each named deck in its own folder under `folder`, at most `parallel` at a time."""
    folder = Path(folder)
    runner = Runner(simulator=simulator(), parallel_sims=parallel, timeout=timeout)
    tasks = {}
    try:
        for name, text in decks.items():
            place = folder / name
            if place.exists():
                shutil.rmtree(place)
            place.mkdir(parents=True)
            (place / ".spiceinit").write_text(SPICEINIT)
            source = place / f"{name}.deck"
            source.write_text(text)
            tasks[name] = runner.run(source, run_filename=f"{name}.cir", exe_log=True)
            source.unlink()
    finally:
        for task in tasks.values():
            if task is not None:
                task.join()
        runner.update_completed()

    return {name: check(name, folder / name, task, timeout) for name, task in tasks.items()}


def check(name, place, task, timeout):
    if task is None:
        raise SimulationError(f"deck {name}: no free ngspice slot within {timeout:.0f} s")
    logs = [place / f"{name}.log", place / f"{name}.fail"]
    text = "".join(path.read_text(errors="replace") for path in logs if path.is_file())
    console = place / f"{name}.exe.log"
    trouble = TROUBLE.findall(text + (console.read_text(errors="replace") if console.is_file() else ""))
    detail = f": {' '.join(trouble[0].split())}" if trouble else ""

    if task.exception_text and "Timeout" in task.exception_text:
        raise SimulationError(f"deck {name}: ngspice did not finish within {timeout:.0f} s")
    if task.retcode != 0:
        reason = task.exception_text or f"ngspice exit code {task.retcode}"
        raise SimulationError(f"deck {name}: {reason}{detail}")
    if not text:
        raise SimulationError(f"deck {name}: ngspice wrote no log")
    failed = FAILED_MEASURE.findall(text)
    if failed:
        raise SimulationError(f"deck {name}: measure {failed[0]} failed")
    if trouble:
        raise SimulationError(f"deck {name}{detail}")
    return Run(name, place, text)
