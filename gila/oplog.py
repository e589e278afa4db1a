"""Operating points of a fault's runs: a cut net must not leave ngspice on a fallback solution."""
import re
from pathlib import Path

from gila import results
from gila.errors import GilaError

# ngspice's own words once gmin stepping has failed: source stepping, then a transient operating point.
# Dynamic gmin stepping that completes is its usual path to the same solution, and the clean runs take
# it too at cold points.
FALLBACK = re.compile(r"gmin stepping failed|source stepping|transient op|no convergence", re.IGNORECASE)
LOG = "run.log"


def fallbacks(folder):
    """[(log, line)] of every fallback operating point in a fault's runs; a folder without run logs is an error."""
    folder = Path(folder)
    logs = sorted(folder.glob(f"spec/*/*/{LOG}"))
    if not logs:
        raise GilaError(f"{folder}: no {LOG} under spec/BENCH/POINT; was the fault run?")
    found = []
    for log in logs:
        text = log.read_text(errors="replace")
        if not text.strip():
            raise GilaError(f"{log} is empty")
        found += [(log, line.strip()) for line in text.splitlines() if FALLBACK.search(line)]
    return found


def add_arguments(parser):
    parser.add_argument("faults", nargs="+", help="faults of signoff/gila.toml whose patch cuts a net")
    parser.add_argument("--config", default=str(results.CONFIG), help="the signoff configuration that was run")


def run(args):
    runs = results.run_folder(args.config) / "faults"
    problems = 0
    for fault in args.faults:
        found = fallbacks(runs / fault / "run")
        by_log = {}
        for log, line in found:
            by_log.setdefault(log, []).append(line)
        for log, lines in by_log.items():
            print(f"{fault}: fallback operating point in {log} ({len(lines)} lines, first: {lines[0]})")
        problems += len(found)
        if not found:
            print(f"{fault}: {len(list((runs / fault / 'run').glob(f'spec/*/*/{LOG}')))} runs, no fallback operating point")
    return 1 if problems else 0
