"""The specification table of a sign-off configuration."""

import dataclasses
import math
import tomllib
from pathlib import Path

KEYS = {"name", "figure", "min", "max", "unit", "about", "at", "corners", "samples", "statistic", "stretch", "reason", "out_of_reach", "cell"}
STATISTICS = {"sigma", "mean", "sigma/mean", "3sigma"}


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    about: str = ""
    at: dict = dataclasses.field(default_factory=dict)
    corners: tuple = ()
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    reason: str = ""
    out_of_reach: tuple = ()
    cell: str = ""

    def within(self, value):
        """Whether a figure (or, for a statistic row, the statistic over its samples) meets the row."""
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise SpecError(f"row {self.name}: {value!r} is not a number")
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


def _read(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise SpecError(f"{path} is included twice")
    seen.add(path.resolve())
    try:
        found = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from None
    parts = [found]
    includes = found.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts += _read(include, seen)
    return parts


def row(entry, where):
    unknown = set(entry) - KEYS
    if unknown:
        raise SpecError(f"{where}: row {entry.get('name', '?')} has the unknown key {', '.join(sorted(unknown))}")
    for key in ("name", "figure"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise SpecError(f"{where}: a row needs a {key}")
    for key in ("min", "max"):
        if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))):
            raise SpecError(f"{where}: row {entry['name']}: {key} = {entry[key]!r} is not a number")
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{where}: row {entry['name']} has neither min nor max")
    if entry.get("statistic", "") and entry["statistic"] not in STATISTICS:
        raise SpecError(f"{where}: row {entry['name']}: statistic = {entry['statistic']!r} is none of {', '.join(sorted(STATISTICS))}")
    if entry.get("statistic") and not entry.get("samples"):
        raise SpecError(f"{where}: row {entry['name']} has a statistic but no samples")
    return Row(**(entry | {"corners": tuple(entry.get("corners", ())), "out_of_reach": tuple(entry.get("out_of_reach", ()))}))


def load(path):
    """(corners, rows) of a configuration and the files that it includes, in reading order."""
    corners, rows = [], []
    for part in _read(path, set()):
        corners += part.get("corner", [])
        rows += [row(entry, str(path)) for entry in part.get("spec", [])]
    names = [one.name for one in rows]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: two rows share a name")
    known = {corner["name"] for corner in corners}
    for one in rows:
        if missing := set(one.corners) - known:
            raise SpecError(f"{path}: row {one.name} names the unknown corner {', '.join(sorted(missing))}")
    return corners, rows


def named(rows, name):
    for one in rows:
        if one.name == name:
            return one
    raise SpecError(f"there is no row {name}")


def options(path):
    """The [spice] options of a configuration and the files that it includes, which sign-off applies to every simulation."""
    found = [part.get("spice", {}).get("options", "") for part in _read(path, set())]
    if any(not isinstance(one, str) for one in found):
        raise SpecError(f"{path}: [spice] options is not a string")
    return " ".join(one for one in found if one)


def init(path):
    """The [spice] init lines of a configuration and the files that it includes, which sign-off adds to the
    .spiceinit of every simulation."""
    found = []
    for part in _read(path, set()):
        lines = part.get("spice", {}).get("init", [])
        if not isinstance(lines, list) or not all(isinstance(one, str) and one.strip() and "\n" not in one for one in lines):
            raise SpecError(f"{path}: [spice] init is not a list of single lines")
        found += lines
    return tuple(found)
