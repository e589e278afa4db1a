import os
import shutil
import subprocess
from pathlib import Path

from gila import design
from gila.errors import GilaError
from gila.layout import schmitt

CELLS = {"gila_schmitt": schmitt}
TIMEOUT = 300  # s
DONE = "gila layout: {cell} written"


def paths(cell):
    return {"design": Path("design", f"{cell}.json"), "script": Path("build/layout", f"{cell}.tcl"),
            "log": Path("build/layout", f"{cell}.log"), "mag": Path("build/mag", f"{cell}.mag"),
            "gds": Path("build/gds", f"{cell}.gds")}


def write_script(cell, root="."):
    """Write build/layout/CELL.tcl from the cell's design point; returns the layout that it draws."""
    if cell not in CELLS:
        raise GilaError(f"no layout for cell {cell}; there are {', '.join(CELLS)}")
    where = paths(cell)
    point = design.load(Path(root, where["design"]))
    layout = CELLS[cell].draw(point, where["design"])
    script = Path(root, where["script"])
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(layout.tcl(where["mag"].with_suffix("").as_posix(), where["gds"].as_posix(), DONE.format(cell=cell)))
    return layout


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GilaError("PDK_ROOT is not set; it must point at the folder that holds the sky130A kit")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root, kit, "libs.tech/magic", f"{kit}.magicrc")
    if not path.is_file():
        raise GilaError(f"{path}: no Magic set-up for {kit}")
    return path


def run_magic(script, log, outputs, done, root="."):
    """Run a Tcl script in batch Magic from root; raises unless it prints done and leaves every output."""
    magic = shutil.which("magic")
    if magic is None:
        raise GilaError("magic is not on the PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    for output in outputs:
        Path(root, output).unlink(missing_ok=True)
        Path(root, output).parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise GilaError(f"magic did not finish {script} in {TIMEOUT} s") from None
    Path(root, log).parent.mkdir(parents=True, exist_ok=True)
    Path(root, log).write_text(result.stdout + result.stderr)

    problems = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or done not in result.stdout or problems:
        reason = problems[0] if problems else f"exit status {result.returncode}, no end message"
        raise GilaError(f"magic failed on {script} ({reason}); see {log}")
    missing = [str(output) for output in outputs if not Path(root, output).is_file() or Path(root, output).stat().st_size == 0]
    if missing:
        raise GilaError(f"magic wrote no {', '.join(missing)} from {script}; see {log}")


def draw(cell, root="."):
    where = paths(cell)
    for output in (where["mag"], where["gds"]):
        Path(root, output).unlink(missing_ok=True)
    layout = write_script(cell, root)
    run_magic(where["script"], where["log"], [where["mag"], where["gds"]], DONE.format(cell=cell), root)
    return layout


def add_arguments(parser):
    parser.add_argument("--cell", action="append", choices=sorted(CELLS), help="cell to draw (default: every cell)")


def run(args):
    for cell in args.cell or CELLS:
        box = draw(cell).bbox()
        print(f"{cell}: {paths(cell)['gds']}, {box.width / 1000:.2f} x {box.height / 1000:.2f} um "
              f"({box.width * box.height / 1e6:.1f} um2)")
