# ----------------------------------------------------------------------------
# vamodel.py    Parameter card and wrapper of the Verilog-A model
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from .spice import ROOT, TOP_CELL

SOURCE = ROOT / "model" / "lna.va"
OSDI = ROOT / "build" / "model" / "lna.osdi"
MODULE = "lna_model"

DECLARATION = re.compile(
    r"^\s*parameter\s+real\s+(\w+)\s*=\s*[^;]*?(\bfrom\s*\(\s*0\s*:\s*inf\s*\))?\s*;", re.MULTILINE)
MODULE_PORTS = re.compile(rf"^\s*module\s+{MODULE}\s*\(([^)]*)\)\s*;", re.MULTILINE)
SUBCKT_PORTS = re.compile(r"^\s*\.subckt\s+lna\s+(.+)$", re.MULTILINE | re.IGNORECASE)


# ----------------------------------------------------------------------------
# Declarations
# ----------------------------------------------------------------------------

def read_declarations(source=SOURCE):
    """Parameter names in declaration order, and those declared from (0:inf)."""
    text = Path(source).read_text()
    names = []
    positive = set()
    for match in DECLARATION.finditer(text):
        name = match.group(1)
        if name in names:
            raise ValueError(f"{source}: parameter {name} declared twice")
        names.append(name)
        if match.group(2):
            positive.add(name)
    if not names:
        raise ValueError(f"{source}: no parameter declarations")
    return tuple(names), frozenset(positive)


def read_module_ports(source=SOURCE):
    match = MODULE_PORTS.search(Path(source).read_text())
    if not match:
        raise ValueError(f"{source}: no module {MODULE}")
    return tuple(port.strip() for port in match.group(1).split(","))


def read_top_ports(top=TOP_CELL):
    match = SUBCKT_PORTS.search(Path(top).read_text())
    if not match:
        raise ValueError(f"{top}: no subcircuit lna")
    return tuple(match.group(1).split())


PARAMETERS, POSITIVE = read_declarations()
MODULE_PORT_ORDER = read_module_ports()
TOP_PORTS = read_top_ports()


# ----------------------------------------------------------------------------
# Card
# ----------------------------------------------------------------------------

def check_parameters(params):
    """Every declared parameter exactly once, finite, and positive where declared so."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = sorted(name for name in params if name not in PARAMETERS)
    if missing:
        raise ValueError("missing model parameters: " + ", ".join(missing))
    if unknown:
        raise ValueError("unknown model parameters: " + ", ".join(unknown))
    values = {}
    for name in PARAMETERS:
        raw = params[name]
        if isinstance(raw, bool):
            raise ValueError(f"{name} is not a number: {raw!r}")
        try:
            value = float(raw)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name} is not a number: {raw!r}") from error
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {value}")
        if name in POSITIVE and value <= 0:
            raise ValueError(f"{name} must be positive, got {value:.9g}")
        values[name] = value
    return values


def write_top(params, path, osdi_name="lna_va"):
    """The subcircuit lna around one model instance, and its .model card."""
    values = check_parameters(params)
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", osdi_name):
        raise ValueError(f"model name {osdi_name!r} is not a lower-case SPICE name")
    if set(MODULE_PORT_ORDER) != set(TOP_PORTS):
        raise ValueError(f"ports of {MODULE} and of the top cell lna differ")
    width = max(len(name) for name in PARAMETERS)
    lines = ["* " + "-" * 76,
             f"* {Path(path).name}    Behavioural LNA with its measured parameters",
             "* " + "-" * 76,
             "",
             f".subckt lna {' '.join(TOP_PORTS)}",
             f"N1 {' '.join(MODULE_PORT_ORDER)} {osdi_name}",
             ".ends lna",
             "",
             f".model {osdi_name} {MODULE}"]
    lines += [f"+ {name:<{width}} = {values[name]:.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def osdi_path():
    """Absolute path of the compiled model, which make model builds."""
    if not OSDI.is_file():
        raise FileNotFoundError(f"compiled model {OSDI} is missing (make model builds it)")
    return OSDI.resolve()
