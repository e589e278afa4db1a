import tomllib
from pathlib import Path

from gila.errors import GilaError


def read(path, missing):
    """A TOML file as a dict; missing is the message for a file that is not there."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GilaError(missing) from None
    except IsADirectoryError:
        raise GilaError(f"{path} is a folder, not a TOML file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GilaError(f"{path}: not TOML ({error})") from None
