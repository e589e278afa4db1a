import re
from pathlib import Path

from gila import devices
from gila.errors import GilaError

SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
TERMINALS = "dgsb"


def read(path, cell):
    """(ports, {device: {"d", "g", "s", "b": net, "model": model}}) of one subcircuit of a rendered netlist.

    Every instance line inside it must be a kit transistor; a continued or unreadable line is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise GilaError(f"netlist {path} is missing; run make render")
    ports, found, inside = None, {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if match := SUBCKT.match(text):
            inside = match[1] == cell
            if inside:
                if ports is not None:
                    raise GilaError(f"{path}:{number}: a second .subckt {cell}")
                ports = match[2].split()
            continue
        if not inside:
            continue
        if text.lower().startswith(".ends"):
            inside = False
            continue
        words = text.split()
        if not words[0].upper().startswith("X") or len(words) < 6 or text.startswith("+"):
            raise GilaError(f"{path}:{number}: not a device line of {cell}: {text[:80]}")
        name, model = words[0][1:], words[5]
        if model not in devices.BY_MODEL:
            raise GilaError(f"{path}:{number}: X{name} is a {model}, not a kit transistor")
        if name in found:
            raise GilaError(f"{path}:{number}: X{name} twice")
        found[name] = dict(zip(TERMINALS, words[1:5])) | {"model": model}
    if ports is None:
        raise GilaError(f"{path}: no .subckt {cell}")
    if inside:
        raise GilaError(f"{path}: .subckt {cell} has no .ends")
    if not found:
        raise GilaError(f"{path}: .subckt {cell} holds no device")
    return ports, found
