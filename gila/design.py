import json
from pathlib import Path

from gila import devices, jsonfile
from gila.errors import GilaError

MODELS = tuple(devices.BY_MODEL)
GRID = 0.005  # um, the kit's manufacturing grid


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def load(path):
    """A design point, or GilaError naming the key that is missing or wrong."""
    path = Path(path)
    point = jsonfile.read(path, f"{path}: no such design point; run make size")
    if not isinstance(point, dict):
        raise GilaError(f"{path}: a design point is a JSON object")
    for key in ("cell", "devices"):
        if key not in point:
            raise GilaError(f"{path}: key {key} is missing")
    subcells = point.get("cells", [])
    if not isinstance(subcells, list) or any(not isinstance(name, str) for name in subcells):
        raise GilaError(f"{path}: cells must list the cells that it places, by name")
    if not isinstance(point["devices"], dict) or not (point["devices"] or subcells):
        raise GilaError(f"{path}: devices must map device names to sizes")
    for name, device in point["devices"].items():
        where = f"{path}: devices.{name}"
        if not isinstance(device, dict):
            raise GilaError(f"{where} must hold model, w, l and nf")
        for key in ("model", "w", "l", "nf"):
            if key not in device:
                raise GilaError(f"{where}.{key} is missing")
        if device["model"] not in MODELS:
            raise GilaError(f"{where}.model = {device['model']!r} is not one of {', '.join(MODELS)}")
        kind = devices.of_model(device["model"])
        if isinstance(device["nf"], bool) or not isinstance(device["nf"], int) or not 1 <= device["nf"] <= 32:
            raise GilaError(f"{where}.nf = {device['nf']!r} must be a whole number from 1 to 32")
        for key, least in (("w", kind.width_min * device["nf"]), ("l", kind.length_min)):
            value = device[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value <= 100 or not on_grid(value):
                raise GilaError(f"{where}.{key} = {value!r} must be {least:g} to 100 um on the {GRID} um grid "
                                f"for {kind.name} in {device['nf']} finger(s)")
    return point


def save(path, point):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(point, indent=2) + "\n")
