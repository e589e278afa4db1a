import json
from pathlib import Path

from gila.errors import GilaError


def read(path, missing):
    """A JSON file's value; missing is the message for a file that is not there."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise GilaError(missing) from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise GilaError(f"{path}: not JSON ({error})") from None
