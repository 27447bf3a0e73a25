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


def compose(corner, name, params, top=TOP_CELL):
    """A deck at the corner; top is the file that defines the subcircuit lna."""
    title, body = bench_body(name, params)
    head = [title,
            f'.include "{corner.header}"',
            f'.include "{corner.netlist}"',
            f'.include "{Path(top).resolve()}"']
    return "\n".join(head + body) + "\n"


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
