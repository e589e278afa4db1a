import math
import re

from gila.errors import GilaError

WHERE = re.compile(r"^(\w+)((?:\s+\w+=\S+?)*)(?:,\s*(.*))?$")


def name(corner, params):
    """A point as signoff names it: 'tt temp=27'."""
    return " ".join([corner] + [f"{key}={value:g}" for key, value in sorted(params.items())])


def parse(text):
    """(corner, {param: value}, note) of a point such as 'tt temp=27.0, sigma of 40 samples'."""
    match = WHERE.match(text.strip()) if isinstance(text, str) else None
    if not match:
        raise GilaError(f"cannot read the point {text!r}")
    params = {}
    for pair in match[2].split():
        key, _, value = pair.partition("=")
        try:
            params[key] = float(value)
        except ValueError:
            raise GilaError(f"cannot read {pair!r} in the point {text!r}") from None
        if not math.isfinite(params[key]):
            raise GilaError(f"cannot read {pair!r} in the point {text!r}")
    return match[1], params, match[3] or ""


def key(text):
    """A point's name in one spelling, so that 'tt temp=27.0' and 'tt temp=27' are the same point."""
    corner, params, _ = parse(text)
    return name(corner, params)
