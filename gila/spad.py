import math
from pathlib import Path

import jinja2

from gila import tomlfile
from gila.errors import GilaError

TABLE = Path("signoff/gila.limits.toml")
TEMPLATE = Path(__file__).parent / "templates" / "spad.spice.j2"
TARGET = Path("models/spad.spice")
CORNER = "tt"
PARAMETERS = ("vbd", "cj", "rs")

# LATCH
STATE_RESISTANCE = 1e3  # ohm
STATE_CAPACITANCE = 10e-15  # F, 10 ps with the resistance
BREAKDOWN_WIDTH = 0.01  # V of V(K,A) - vbd
LOGIC_WIDTH = 0.05  # V of the event, hold and state steps
LOGIC_THRESHOLD = 0.5  # V


def defaults(path):
    """vbd, cj and rs of the typical corner in a specification table."""
    table = tomlfile.read(path, f"specification table {path} is missing")
    corners = table.get("corner")
    if not isinstance(corners, list) or not all(isinstance(corner, dict) for corner in corners):
        raise GilaError(f"{path}: corner is missing or is not an array of tables")

    typical = [corner for corner in corners if corner.get("name") == CORNER]
    if len(typical) != 1:
        raise GilaError(f"{path}: {len(typical)} corners are named {CORNER}, not one")
    params = typical[0].get("params")
    if not isinstance(params, dict):
        raise GilaError(f"{path}: corner {CORNER} has no params table")

    values = {}
    for name in PARAMETERS:
        key = f"corner {CORNER} params.{name}"
        if name not in params:
            raise GilaError(f"{path}: {key} is missing")
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, int | float) or not math.isfinite(value) or value <= 0:
            raise GilaError(f"{path}: {key} = {value!r} is not a positive number")
        values[name] = float(value)
    return values


def text(root="."):
    """The model file, rendered from the template and the typical corner of the table under root."""
    values = defaults(Path(root, TABLE))
    numbers = dict(values, state_resistance=STATE_RESISTANCE, state_capacitance=STATE_CAPACITANCE,
                   breakdown_width=BREAKDOWN_WIDTH, logic_width=LOGIC_WIDTH, threshold=LOGIC_THRESHOLD)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE.parent), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(TEMPLATE.name).render({name: f"{value:.6g}" for name, value in numbers.items()})


def render(root="."):
    """Write models/spad.spice under root; returns its path. Nothing is written when the table is unusable."""
    content = text(root)
    target = Path(root, TARGET)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(content)
    return target
