# ----------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP_CELL = ROOT / "circuits" / "lna.spice"

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Lines that void a run even when ngspice exits 0
FATAL_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
)

# A singular matrix that gmin or source stepping then solved is a recovered
# operating point, which a caller may accept once it has checked the point.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """A simulation that failed or printed something that cannot be read."""


# ----------------------------------------------------------------------------
# Environment of a run
# ----------------------------------------------------------------------------

class Corner:
    """The corner and sample that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SpiceError("command bench started without " + ", ".join(missing))
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.seed = environ.get("SIGNOFF_SEED", "").strip()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"missing file {path}")

    @property
    def seeded(self):
        return self.seed != ""


def write_spiceinit(folder, extra_osdi=()):
    """ngspice reads .spiceinit from its working folder: kit models, one thread,
    and any compiled model of the project's own."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    osdi_folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in OSDI_MODELS:
        path = osdi_folder / model
        if not path.is_file():
            raise SpiceError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    for path in extra_osdi:
        if not Path(path).is_file():
            raise SpiceError(f"missing OSDI model {path}")
        lines.append(f"osdi {Path(path).resolve()}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_body(name, params):
    """A bench deck from benches/, its includes made absolute, parameters set first."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise SpiceError(f"missing bench deck {path}")
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f'.include "{(path.parent / match.group(1)).resolve()}"'
        body.append(line)
    settings = [f".param {key}={value}" for key, value in params.items()]
    return lines[0], settings + body


def compose(corner, name, params, top=TOP_CELL, includes=()):
    """A deck at the corner; top is the file that defines the subcircuit lna,
    and includes are further files that the bench's own subcircuits need."""
    title, body = bench_body(name, params)
    head = [title,
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"',
            f'.include "{Path(top).resolve()}"']
    for path in includes:
        if not Path(path).is_file():
            raise SpiceError(f"missing include {path}")
        head.append(f'.include "{Path(path).resolve()}"')
    return "\n".join(head + body) + "\n"


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?")


def spice_number(raw):
    """A SPICE value with an optional scale (1.5e-15, 2.3f, 4meg)."""
    match = NUMBER.fullmatch(raw.strip().lower())
    if not match:
        raise SpiceError(f"unreadable value {raw!r}")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def logical_lines(text, origin="", title=False):
    """Lines with continuations joined, comments dropped and no space around
    an equals sign, each with its place (origin:line). title skips line 1."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = re.split(r"(?:^|\s)[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"{origin}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1])
            continue
        lines.append((line, f"{origin}:{number}"))
    return [(re.sub(r"\s*=\s*", "=", line), where) for line, where in lines]


def subcircuits(path, names):
    """Ports and element lines of the named subcircuits of a netlist, in lower case.

    A netlist may define a subcircuit more than once when several cells
    include the same file, which is accepted only where the copies agree.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing netlist {path}")
    wanted = {name.lower() for name in names}
    found = {}
    current = None
    for line, _ in logical_lines(path.read_text().lower(), path):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SpiceError(f"{path}: subcircuit {words[1]} inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise SpiceError(f"{path}: .ends outside a subcircuit")
            name, ports, body = current
            if name in wanted:
                if name in found and found[name] != (ports, body):
                    raise SpiceError(f"{path}: subcircuit {name} defined twice, differently")
                found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise SpiceError(f"{path}: subcircuit {current[0]} has no .ends")
    missing = sorted(wanted - set(found))
    if missing:
        raise SpiceError(f"{path}: no subcircuit " + ", ".join(missing))
    return found


def capacitances(lines):
    """Capacitance between each pair of nets, summed over the C elements of
    a subcircuit's lines; a pair is a sorted tuple of two net names."""
    pairs = {}
    for line in lines:
        words = line.split()
        if not words[0].startswith("c"):
            continue
        if len(words) != 4:
            raise SpiceError(f"capacitor not read: {line}")
        first, second = words[1:3]
        value = spice_number(words[3])
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


# ----------------------------------------------------------------------------
# Batch runs
# ----------------------------------------------------------------------------

def check_output(text, allow_recovered=False):
    """Raise on the first fatal line. Returns True when a singular operating
    point was recovered by stepping, which only allow_recovered accepts."""
    lines = text.splitlines()
    recovered = False
    for index, line in enumerate(lines):
        if allow_recovered and SINGULAR.search(line):
            if any(RECOVERED.search(later) for later in lines[index + 1:]):
                recovered = True
                continue
        for pattern in FATAL_PATTERNS:
            if pattern.search(line):
                raise SpiceError(f"ngspice: {line.strip()}")
    return recovered


def run_batch(deck_text, folder, stem, osdi=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi)
    deck = folder / f"{stem}.sp"
    deck.write_text(deck_text)
    log = folder / f"{stem}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, stdin=subprocess.DEVNULL)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {deck} (log {log})")
    check_output(result.stdout)
    return result.stdout


def parse_figures(text, expected):
    """Values printed as 'name = number' by a deck; every expected name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        key, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            raise SpiceError(f"unreadable value for {key}: {raw!r}") from error
        if value != value or value in (float("inf"), float("-inf")):
            raise SpiceError(f"{key} is not finite: {raw}")
        if key in found:
            raise SpiceError(f"{key} printed twice")
        found[key] = value
    absent = [key for key in expected if key not in found]
    if absent:
        raise SpiceError("deck printed no " + ", ".join(absent))
    return found


# ----------------------------------------------------------------------------
# Interactive session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, for searches that decide between runs."""

    SENTINEL = "goslna_step_done"

    def __init__(self, deck_text, folder, stem, osdi=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder, osdi)
        deck = self.folder / f"{stem}.sp"
        deck.write_text(deck_text)
        self.log = open(self.folder / f"{stem}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, *lines, allow_recovered=False):
        """Send lines, read until the sentinel; a fatal line or an early exit raises."""
        if self.process.poll() is not None:
            raise SpiceError("ngspice session has ended")
        for line in lines + (f"echo {self.SENTINEL}",):
            self.log.write(f">>> {line}\n")
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if line == "":
                self.log.flush()
                raise SpiceError(f"ngspice session ended early (log {self.log.name})")
            self.log.write(line)
            if line.strip() == self.SENTINEL:
                break
            output.append(line)
        text = "".join(output)
        check_output(text, allow_recovered)
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
