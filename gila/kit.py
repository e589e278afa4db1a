import os
from pathlib import Path

from gila.errors import GilaError

KITS = {
    "sky130": Path("sky130A/libs.tech/combined/sky130.lib.spice"),
}
CORNERS = ("tt", "ss", "ff")
SECTIONS = CORNERS + tuple(f"{corner}_mm" for corner in CORNERS)


def library(kit="sky130"):
    if kit not in KITS:
        raise GilaError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GilaError(f"PDK_ROOT is not set; it locates the {kit} model library")
    path = Path(root) / KITS[kit]
    if not path.is_file():
        raise GilaError(f"{kit} model library not found at {path}")
    return path


def section(name):
    if name not in SECTIONS:
        raise GilaError(f"unknown process corner {name!r}; known: {', '.join(SECTIONS)}")
    return name
