import re
from pathlib import Path

import jinja2

from gila import cells, design, devices, spad
from gila.errors import GilaError

DEVICE_LINE = re.compile(r'^X(\S+) (\S+) (\S+) (\S+) (\S+) \{\{ device\("(\S+)"\) \}\}\s*$', re.MULTILINE)


def nets(cell):
    """{device: {"d", "g", "s", "b": net}} of each kit device in a cell's template."""
    path = cell.template
    if not path.is_file():
        raise GilaError(f"no template for cell {cell.name} at {path}")
    found = {}
    for instance, drain, gate, source, bulk, name in DEVICE_LINE.findall(path.read_text()):
        if instance != name:
            raise GilaError(f"{path}: instance X{instance} renders device {name}")
        found[name] = {"d": drain, "g": gate, "s": source, "b": bulk}
    if not found:
        raise GilaError(f"{path}: no device lines")
    return found


def diffusion(model=None):
    """Drain and source length along the channel, in um, of a kit model as Magic draws it."""
    if model is not None:
        return devices.of_model(model).diffusion
    lengths = {kind.diffusion for kind in devices.KINDS}
    if len(lengths) > 1:
        raise GilaError("the kit's devices are drawn with different diffusion lengths; name the model")
    return lengths.pop()


def junctions(w, nf=1, model=None):
    """Drain and source areas and perimeters of the drawn device, with the inner columns as drains.

    The perimeters include the gate edge, as Magic's extraction gives them.
    """
    length = diffusion(model)
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (f"ad={drains * finger * length:.6g} as={sources * finger * length:.6g} "
            f"pd={2 * drains * (finger + length):.6g} ps={2 * sources * (finger + length):.6g}")


def device_card(device):
    """Model and sizes of one kit device, with diffusion areas as Magic draws them."""
    w, l, nf, model = device["w"], device["l"], device["nf"], device["model"]
    length = diffusion(model)
    return (f"{model} L={l:g} W={w:g} nf={nf} {junctions(w, nf, model)} "
            f"nrd={length / w:.6g} nrs={length / w:.6g} sa=0 sb=0 sd=0")


def render(cell, root="."):
    """Write cells/CELL.spice from its design point; returns the path."""
    source, target = cell.design(root), cell.netlist(root)
    return write(cell, design.load(source), source, target)


def write(cell, point, source, target):
    """Render one design point into a netlist at target; source names the point in errors."""
    devices = point["devices"]
    used = set()

    def device(name):
        if name not in devices:
            raise GilaError(f"{source}: devices.{name} is missing")
        used.add(name)
        return device_card(devices[name])

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(cell.template.parent), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    text = environment.get_template(cell.template.name).render(device=device)
    if extra := sorted(set(devices) - used):
        raise GilaError(f"{source}: devices {', '.join(extra)} are not in the template of {cell.name}")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def add_arguments(parser):
    parser.add_argument("--cell", action="append", help="cell to render (default: every cell)")


def run(args):
    table = cells.load()
    for name in args.cell or table:
        if name not in table:
            raise GilaError(f"no cell {name}; the cell table holds {', '.join(table)}")
        print(f"rendered {render(table[name])}")
    if not args.cell:
        print(f"rendered {spad.render()}")
