"""Running an ngspice deck at a corner of the kit."""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

from . import models, spec

KIT = models.KIT
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("typ", "bcs", "wcs")
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt"}
LIBRARIES = (("cornerMOShv.lib", "mos", "process"), ("cornerHBT.lib", "hbt", "hbt"),
             ("cornerRES.lib", "res", "res"), ("cornerCAP.lib", "cap", "cap"))
# A deck line or model parameter that ngspice drops is only a warning ending in "ignored", so it fails the run too.
FAILURES = re.compile(r"\bError\b|\bERROR\b|aborted|is not available|Timestep too small|could not be simulated|ignored")
# ngspice's verdict on an operating point that the configuration's iteration and stepping limits could not find, and
# the lines of its steps that are quoted with it
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated")
STEPPING = re.compile(r"stepping failed|step failed")
VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=(.*)$")
QUOTED_LINES = 20


class RunError(RuntimeError):
    pass


class NoOperatingPoint(RunError):
    """ngspice found no operating point within the limits by count of the configuration's options."""


class ToolError(RuntimeError):
    """ngspice did not answer within the wall-clock guard: a failure of the tool, never a figure of the circuit."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt ss ff sf fs
    vdd: float
    temp: float
    res: str = "typ"  # typ bcs wcs
    cap: str = "typ"
    hbt: str = "typ"
    options: str = ""  # the configuration's [spice] options, which sign-off applies to every simulation
    init: tuple = ()   # the configuration's [spice] init lines, which sign-off adds to every .spiceinit


# CORNERS
def _number(entry, key, where):
    found = entry.get(key)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise RunError(f"{where}: corner {entry.get('name', '?')}: {key} = {found!r} is not a number")
    return float(found)


def _corner(entry, where):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise RunError(f"{where}: a corner needs a name")
    if unknown := set(entry) - CORNER_KEYS:
        raise RunError(f"{where}: corner {name} has the unknown key {', '.join(sorted(unknown))}")
    if entry.get("process") not in PROCESSES:
        raise RunError(f"{where}: corner {name}: process = {entry.get('process')!r} is none of {', '.join(PROCESSES)}")
    for key in ("res", "cap", "hbt"):
        if entry.get(key, "typ") not in LEVELS:
            raise RunError(f"{where}: corner {name}: {key} = {entry[key]!r} is none of {', '.join(LEVELS)}")
    return Corner(name=name, process=entry["process"], vdd=_number(entry, "vdd", where), temp=_number(entry, "temp", where),
                  res=entry.get("res", "typ"), cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))


def corners(config):
    """The corners of a sign-off configuration by name, in file order."""
    found = {}
    try:
        options, init = spec.options(config), spec.init(config)
    except spec.SpecError as error:
        raise RunError(str(error)) from None
    for entry in spec.load(config)[0]:
        one = dataclasses.replace(_corner(entry, str(config)), options=options, init=init)
        if one.name in found:
            raise RunError(f"{config}: two corners are named {one.name}")
        found[one.name] = one
    return found


def corner(config, name):
    found = corners(config)
    if name not in found:
        raise RunError(f"{config} has no corner {name}; its corners are {', '.join(found) or 'none'}")
    return found[name]


# KIT
def _kit_folder(kit):
    try:
        return models.kit_folder(kit)
    except models.ModelError as error:
        raise RunError(str(error)) from None


def sections(corner, mismatch=False, kit=KIT):
    """(library file, section) of each model library at a corner."""
    models = _kit_folder(kit) / "libs.tech/ngspice/models"
    found = []
    for name, prefix, field in LIBRARIES:
        path = models / name
        section = f"{prefix}_{getattr(corner, field)}" + ("_mismatch" if mismatch else "")
        try:
            text = path.read_text()
        except OSError as error:
            raise RunError(f"{path}: can't be read ({error.strerror})") from None
        for keyword in (".lib", ".endl"):
            if not re.search(rf"^\s*{re.escape(keyword)}\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
                raise RunError(f"{path} has no {keyword.upper()} {section} line")
        found.append((path, section))
    return found


def _text(value):
    return format(value, ".15g")


def header(corner, mismatch=False, seed=1, kit=KIT):
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise RunError(f"seed = {seed!r} is not a whole number")
    lines = [f".lib {path} {section}" for path, section in sections(corner, mismatch, kit)]
    lines += [f".temp {_text(corner.temp)}", f".param vdd={_text(corner.vdd)}", f".option seed={seed}"]
    lines += [f".option {corner.options}"] if corner.options else []
    return "\n".join(lines) + "\n"


# RESULT
@dataclasses.dataclass
class Result:
    folder: Path
    values: dict[str, float]
    log: str

    def value(self, name):
        """A printed value; ngspice lower-cases vector names, so a name matches regardless of case."""
        if name in self.values:
            return self.values[name]
        matches = [value for printed, value in self.values.items() if printed.lower() == name.lower()]
        if not matches:
            raise RunError(f"ngspice in {self.folder} printed no {name}")
        return matches[-1]

    def device(self, instance, parameter):
        return self.value(f"@{instance}[{parameter}]")

    def every(self, name):
        """Every value printed under a name, in the order printed, for a deck that prints a figure once per run of a loop."""
        printed = [match.group(2) for match in map(VALUE_LINE.match, self.log.splitlines()) if match and match.group(1).lower() == name.lower()]
        if not printed:
            raise RunError(f"ngspice in {self.folder} printed no {name}")
        found = [_finite(text) for text in printed]
        if None in found:
            raise RunError(f"ngspice in {self.folder} printed {name} as a value that is not a finite number")
        return found


# RUN
def _quote(lines):
    shown = lines[:QUOTED_LINES]
    more = f"\n  ... and {len(lines) - len(shown)} more lines" if len(lines) > len(shown) else ""
    return "\n".join(f"  {line}" for line in shown) + more


def _clear(folder):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for path in folder.iterdir():
            if path.is_symlink() or path.is_file():
                path.unlink()
    except OSError as error:
        raise RunError(f"{folder}: can't be prepared for a run ({error.strerror})") from None


def _finite(text):
    """A printed value as a number, or None where it is not a finite one."""
    try:
        value = float(text.strip())
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def values(stdout, path):
    """{name: value} of the 'name = value' lines of ngspice's output; a value that is not a finite number fails."""
    values, garbled = {}, []
    for line in stdout.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        value = _finite(match.group(2))
        if value is None:
            garbled.append(line)
            continue
        values[match.group(1)] = value
    if garbled:
        raise RunError(f"{path}: ngspice printed values that are not finite numbers:\n{_quote(garbled)}")
    return values


def run(deck, corner, folder, *, expect=(), seed=1, mismatch=False, timeout=900, kit=KIT):
    """Run an ngspice deck at a corner in a folder of its own and read back the values that it printed."""
    title, _, body = deck.partition("\n")
    return execute(f"{title}\n{header(corner, mismatch, seed, kit)}{body}", folder, expect=expect, timeout=timeout, kit=kit,
                   init=corner.init)


def spiceinit(kit=KIT, init=()):
    """The text of a run folder's .spiceinit: the kit's, with ngspice held to one thread, and the configuration's init lines."""
    path = _kit_folder(kit) / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    # ngspice built with OpenMP runs two threads unless told otherwise
    return path.read_text() + "\nset num_threads=1\n" + "".join(f"{line}\n" for line in init)


def environment(kit=KIT):
    """The environment of an ngspice process: the kit, and one OpenMP thread."""
    return os.environ | {"PDK": kit, "OMP_NUM_THREADS": "1"}


def failure(where, returncode, log):
    """The error of a run whose log reports a failure or which exited with a code other than 0, or None; a failed
    operating point is named as such."""
    lines = log.splitlines()
    if any(NO_OPERATING_POINT.search(line) for line in lines):
        steps = [line for line in lines if FAILURES.search(line) or STEPPING.search(line)]
        return NoOperatingPoint(f"{where}: ngspice found no operating point within the iteration and stepping limits:\n{_quote(steps)}")
    offending = [line for line in lines if FAILURES.search(line)]
    if returncode:
        return RunError(f"{where}: ngspice exited with {returncode}:\n{_quote(offending or lines[-QUOTED_LINES:])}")
    if offending:
        return RunError(f"{where}: ngspice reported:\n{_quote(offending)}")
    return None


def execute(text, folder, *, expect=(), timeout=900, kit=KIT, init=()):
    """Run a whole ngspice deck, models included, in a folder of its own and read back the values that it printed.
    timeout is a guard against a process that stops answering, and reaching it is a ToolError."""
    folder = Path(folder)
    startup = spiceinit(kit, init)
    _clear(folder)
    path = folder / "run.sp"
    try:
        (folder / ".spiceinit").write_text(startup)
        path.write_text(text)
    except OSError as error:
        raise RunError(f"{folder}: can't be written ({error.strerror})") from None

    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env=environment(kit))
    except FileNotFoundError:
        raise RunError("ngspice is not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise ToolError(f"ngspice in {folder} did not finish in the {timeout} s guard, a failure of the tool and not of the circuit") from None
    log = done.stdout + done.stderr

    # FAILURES
    if error := failure(path, done.returncode, log):
        raise error

    # VALUES
    result = Result(folder=folder, values=values(done.stdout, path), log=log)
    missing = []
    for name in expect:
        try:
            result.value(name)
        except RunError:
            missing.append(name)
    if missing:
        raise RunError(f"{path}: ngspice printed no {', '.join(missing)}")
    return result
