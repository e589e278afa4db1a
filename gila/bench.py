import re
from pathlib import Path

from gila.errors import GilaError

PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parameters(path, names):
    """The numbers of a deck's .param lines, by name; a missing deck, name or number is an error."""
    path = Path(path)
    if not path.is_file():
        raise GilaError(f"bench {path} is missing")
    found = {name.lower(): token for name, token in PARAM.findall(path.read_text())}
    values = {}
    for name in names:
        if name.lower() not in found:
            raise GilaError(f"bench {path} has no .param {name}")
        match = VALUE.fullmatch(found[name.lower()])
        if not match:
            raise GilaError(f"bench {path}: .param {name} = {found[name.lower()]} is not a number")
        values[name] = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    return values
