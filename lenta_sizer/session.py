"""An ngspice process with one deck loaded once at a corner, which evaluates candidates by alterparam and reset."""

import os
import re
import select
import subprocess
import time
from pathlib import Path

from . import runner

PROMPT = re.compile(r"^ngspice \d+ -> ")
DONE = "@@lenta done"
SEGMENT = "@@lenta segment"


class SessionError(runner.RunError):
    pass


# DECKS
def params(text, where):
    """{name: value text} of the .param lines of a deck outside its control section, continuations joined."""
    lines, inside, found = [], False, {}
    for line in text.split("\n")[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for line in lines:
        lower = line.strip().lower()
        inside = (inside or lower == ".control") and lower != ".endc"
        if inside or not lower.startswith(".param"):
            continue
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)(?=\s|$)", line.strip()[len(".param"):])
        if not pairs or re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)(?=\s|$)", "", line.strip()[len(".param"):]).strip():
            raise SessionError(f"{where}: can't read the line {line.strip()!r}")
        found.update(pairs)
    return found


def split(text, where):
    """(the deck without its control section, the control section's lines) of a deck with one .control block."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SessionError(f"{where} has not one .control section with its .endc")
    return "\n".join(lines[:starts[0]] + lines[ends[0] + 1:]), "\n".join(lines[starts[0] + 1:ends[0]])


# SESSION
class Session:
    """ngspice in pipe mode with one deck loaded, in a folder of its own, on one thread."""

    def __init__(self, deck, corner, folder, *, params=None, probes=None, seed=1, timeout=900, kit=runner.KIT):
        """params: the values that the deck gives the parameters that candidates change; probes: for each, one
        device value that it reaches. timeout guards each command against a process that stops answering."""
        title, _, body = deck.partition("\n")
        self.text = f"{title}\n{runner.header(corner, False, seed, kit)}{body}"
        self.corner = corner
        self.folder = Path(folder)
        self.timeout = timeout
        self.kit = kit
        self.process = None
        self.log = None
        self.fresh = True  # the folder is cleared at the first start only, so that a restart keeps the log
        self.count = 0
        self.params = dict(params or {})
        self.probes = dict(probes or {})
        if set(self.params) != set(self.probes):
            raise SessionError(f"the parameters {sorted(self.params)} and the probed ones {sorted(self.probes)} differ")
        self.values = {}     # parameter: value in the loaded deck
        self.readback = {}   # parameter: its device value after the last reset

    # PROCESS
    def start(self):
        init = runner.spiceinit(self.kit, self.corner.init)
        if self.fresh:
            runner._clear(self.folder)
            self.fresh = False
        try:
            (self.folder / ".spiceinit").write_text(init)
            (self.folder / "session.sp").write_text(self.text)
            self.log = open(self.folder / "session.log", "a")
        except OSError as error:
            raise SessionError(f"{self.folder}: can't be written ({error.strerror})") from None
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, env=runner.environment(self.kit))
        except FileNotFoundError:
            raise SessionError("ngspice is not found on PATH") from None
        self.command("source session.sp\nset numdgt=10", "loading the deck")
        self.values, self.readback = dict(self.params), self._probe([], "reading the loaded devices")

    def close(self):
        if self.process and self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.process = None
        if self.log:
            self.log.close()
            self.log = None

    def __enter__(self):
        self.start()
        return self

    def __exit__(self, *_):
        self.close()

    def _read(self, marker, deadline):
        """The output up to a line equal to marker."""
        stream, buffer, lines = self.process.stdout, b"", []
        while True:
            while b"\n" in buffer:
                line, buffer = buffer.split(b"\n", 1)
                text = line.decode("utf-8", "replace").rstrip("\r")
                self.log.write(text + "\n")
                if text.strip() == marker:
                    return lines
                lines.append(text)
            left = deadline - time.monotonic()
            if left <= 0:
                raise TimeoutError
            ready, _, _ = select.select([stream], [], [], left)
            if ready:
                chunk = os.read(stream.fileno(), 65536)
                if not chunk:
                    raise EOFError("\n".join(lines))
                buffer += chunk

    def command(self, text, what):
        """Send lines and return the output that they print. An error line or a crash fails as a RunError, a failed
        operating point as a runner.NoOperatingPoint, and the time-out as a runner.ToolError."""
        if not self.process or self.process.poll() is not None:
            raise SessionError(f"ngspice in {self.folder} is not running")
        self.count += 1
        marker = f"{DONE} {self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n".encode())
            self.process.stdin.flush()
            lines = self._read(marker, time.monotonic() + self.timeout)
        except TimeoutError:
            self.kill()
            raise runner.ToolError(f"ngspice in {self.folder} did not finish {what} in the {self.timeout} s guard, "
                                   "a failure of the tool and not of the circuit") from None
        except (EOFError, BrokenPipeError) as error:
            # the configuration's strict error handling ends ngspice at a failed operating point
            self.kill()
            found = runner.failure(f"ngspice in {self.folder} while {what}", 1, str(error))
            if isinstance(found, runner.NoOperatingPoint):
                raise found from None
            raise SessionError(f"ngspice in {self.folder} stopped while {what}:\n"
                               f"{runner._quote(str(error).splitlines()[-runner.QUOTED_LINES:])}") from None
        finally:
            self.log.flush()
        printed = [line for line in lines if not PROMPT.match(line)]
        found = runner.failure(f"ngspice in {self.folder} while {what}", 0, "\n".join(printed))
        if isinstance(found, runner.NoOperatingPoint):
            raise found
        if found:
            raise SessionError(str(found))
        return printed

    def kill(self):
        if self.process and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.process = None

    # CANDIDATES
    def _probe(self, lines, what):
        printed = runner.values("\n".join(self.command("\n".join(lines + [f"print {probe}" for probe in self.probes.values()]), what)),
                                f"{self.folder} ({what})")
        found = {}
        for name, probe in self.probes.items():
            matches = [value for key, value in printed.items() if key.lower() == probe.lower()]
            if not matches:
                raise SessionError(f"ngspice in {self.folder} printed no {probe} while {what}")
            found[name] = matches[-1]
        return found

    def change(self, values):
        """Set parameters by alterparam and reset, and read back one device value for each. A parameter that
        changed while its device value did not move fails the candidate (DR-10)."""
        if not self.process:
            self.start()
        if unknown := set(values) - set(self.probes):
            raise SessionError(f"{', '.join(sorted(unknown))} has no probed device")
        lines = [f"alterparam {name}={_text(value)}" for name, value in values.items()]
        found = self._probe(lines + ["reset"], "setting the candidate")
        stuck = [name for name, value in values.items()
                 if _moved(value, self.values[name]) and found[name] == self.readback[name]]
        self.values.update(values)
        self.readback = found
        if stuck:
            raise SessionError(f"alterparam of {', '.join(stuck)} moved no device value ({', '.join(self.probes[name] for name in stuck)})")
        return found

    def run(self, name, body, before=()):
        """One bench's control section from a clean plot list, as a Result of the values that it printed."""
        lines = self.command("\n".join([*before, "destroy all", body]), f"running {name}")
        return runner.Result(self.folder, runner.values("\n".join(lines), f"{self.folder} ({name})"), "\n".join(lines))


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(value):
    """A parameter value as a number, where a text may carry an ngspice scale such as 40.05u or 2k."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\s*", str(value), re.IGNORECASE)
    if not found:
        raise SessionError(f"{value!r} is not a parameter value that the session reads")
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def _moved(new, old):
    new, old = number(new), number(old)
    return abs(new - old) > 1e-9 * max(abs(new), abs(old))


def _text(value):
    return value if isinstance(value, str) else format(value, ".12g")
