"""Reading a sizes file."""

import tomllib
from pathlib import Path


class SizesError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except OSError as error:
        raise SizesError(f"{path}: can't be read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not a TOML file ({error})") from None


def value(sizes, key, where="sizes"):
    """The value under a dotted key such as 'core.t1_units'."""
    found = sizes
    for part in key.split("."):
        if not isinstance(found, dict) or part not in found:
            raise SizesError(f"{where}: {key} is missing")
        found = found[part]
    return found


def count(sizes, key, where="sizes", least=1, most=None):
    found = value(sizes, key, where)
    if isinstance(found, bool) or not isinstance(found, int):
        raise SizesError(f"{where}: {key} = {found!r} is not a whole number")
    if found < least or most is not None and found > most:
        bounds = f"from {least} to {most}" if most is not None else f"at least {least}"
        raise SizesError(f"{where}: {key} = {found} must be {bounds}")
    return found


def shape(sizes, key, where="sizes"):
    """A cluster shape [rows, columns]."""
    found = value(sizes, key, where)
    if (not isinstance(found, list) or len(found) != 2
            or not all(isinstance(one, int) and not isinstance(one, bool) and one > 0 for one in found)):
        raise SizesError(f"{where}: {key} = {found!r} must be [rows, columns] of whole numbers above 0")
    return tuple(found)
