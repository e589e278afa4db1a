import json
import os
import shutil
import subprocess
from pathlib import Path

from gila import cells, design, netlist
from gila.errors import GilaError

TIMEOUT = 300  # s
DONE = "gila layout: {cell} written"


def paths(cell):
    return {"design": Path("design", f"{cell}.json"), "script": Path("build/layout", f"{cell}.tcl"),
            "devices": Path("build/layout", f"{cell}.devices.json"),
            "log": Path("build/layout", f"{cell}.log"), "mag": Path("build/mag", f"{cell}.mag"),
            "gds": Path("build/gds", f"{cell}.gds")}


def nets(cell, point, root="."):
    """Terminal nets of each device, from the cell's rendered netlist, which must hold the design point's devices."""
    path = cell.netlist(root)
    ports, found = netlist.read(path, cell.name)
    if ports != list(cell.ports):
        raise GilaError(f"{path}: .subckt {cell.name} has ports {' '.join(ports)}, the cell table {' '.join(cell.ports)}")
    if set(found) != set(point["devices"]):
        only_netlist, only_point = sorted(set(found) - set(point["devices"])), sorted(set(point["devices"]) - set(found))
        raise GilaError(f"{path} and {cell.design(root)} differ in their devices "
                        f"(only in the netlist: {', '.join(only_netlist) or 'none'}; "
                        f"only in the design point: {', '.join(only_point) or 'none'}); run make render")
    for name, device in found.items():
        if device["model"] != point["devices"][name]["model"]:
            raise GilaError(f"{path}: X{name} is a {device['model']}, the design point's a {point['devices'][name]['model']}; "
                            f"run make render")
    return {name: {key: device[key] for key in netlist.TERMINALS} for name, device in found.items()}


def write_script(cell, root="."):
    """Write build/layout/CELL.tcl from the cell's design point and netlist; returns the layout that it draws."""
    if cell.layout is None:
        raise GilaError(f"cell {cell.name} has no layout module yet")
    where = paths(cell.name)
    point = design.load(cell.design(root))
    layout = cell.layout.draw(point, where["design"], nets(cell, point, root), cell.uses())
    script = Path(root, where["script"])
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(layout.tcl(where["mag"].with_suffix("").as_posix(), where["gds"].as_posix(), DONE.format(cell=cell.name)))
    Path(root, where["devices"]).write_text(json.dumps({"cell": cell.name, "devices": layout.gate_boxes()}, indent=2) + "\n")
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
    where = paths(cell.name)
    for output in (where["mag"], where["gds"]):
        Path(root, output).unlink(missing_ok=True)
    layout = write_script(cell, root)
    run_magic(where["script"], where["log"], [where["mag"], where["gds"]], DONE.format(cell=cell.name), root)
    return layout


def add_arguments(parser):
    parser.add_argument("--cell", action="append", help="cell to draw (default: every cell with a layout module)")


def run(args):
    table = cells.load()
    for name in args.cell or [name for name, cell in table.items() if cell.layout_module]:
        if name not in table:
            raise GilaError(f"no cell {name}; the cell table holds {', '.join(table)}")
        box = draw(table[name]).bbox()
        print(f"{name}: {paths(name)['gds']}, {box.width / 1000:.2f} x {box.height / 1000:.2f} um "
              f"({box.width * box.height / 1e6:.1f} um2)")
