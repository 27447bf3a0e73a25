# ----------------------------------------------------------------------------
# noise_budget.py    Output noise of the LNA by device group
# ----------------------------------------------------------------------------

import math
import os
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import datasheet, spice, trim

BENCH = "noise_budget"
RAW_FILE = "noise_budget.raw"
TABLE_FILE = "noise_budget.rst"

FREQUENCIES = {"7p2": 7.2e9, "7p9": 7.9e9, "8p5": 8.5e9}
FREQUENCY_TOLERANCE_HZ = 1e3
SUM_TOLERANCE_PCT = 1.0
NF_TOLERANCE_DB = 0.01
DEVICES_LISTED = 8

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 100.0

GROUPS = {
    "source":       "Source (100 ohm port)",
    "ladder_coils": "Ladder coils (L1, L2, degeneration Ls)",
    "ladder_caps":  "Ladder capacitors",
    "rb1":          "Rb1",
    "mn1":          "Mn1/Mn2",
    "mn3":          "Mn3/Mn4",
    "rb2":          "Rb2",
    "tank1":        "Stage 1 tank coils",
    "stage2":       "Stage 2 (Mn5 to Mn8)",
    "loading":      "Loading (R2, P2, stage 2 tank coils)",
    "bias":         "Bias (DAC, replicas, switch, bypass)",
    "other":        "Coupling capacitors, shorted dummies, floating-net ties",
    "fixture":      "Test fixture (package, control and trim drives)",
}


class NetlistError(ValueError):
    """A netlist line or device that the budget cannot read or place."""


class BudgetError(ValueError):
    """Noise output that does not add up or cannot be matched to the netlist."""


# ----------------------------------------------------------------------------
# Nets and devices of the LNA
# ----------------------------------------------------------------------------

TOP_SUBCKT = "lna"
CORE_SUBCKT = "lna_core"

PORT_NETS = {"rfp", "rfn", "outp", "outn", "vctrl", "trim3", "trim2", "trim1", "trim0",
             "iref", "vdd", "vss"}
COIL_NETS = {"n1p", "n1n", "g1p", "g1n", "s1p", "s1n", "d1p", "d1n"}
CORE_NETS = {"cas", "vb1", "vb2", "g2p", "g2n"}
KNOWN_NETS = PORT_NETS | COIL_NETS | CORE_NETS

LADDER = {"n1p", "n1n", "g1p", "g1n", "s1p", "s1n"}
INPUT = {"rfp", "rfn", "n1p", "n1n", "g1p", "g1n"}
GATES1 = {"g1p", "g1n"}
DRAINS1 = {"d1p", "d1n"}
GATES2 = {"g2p", "g2n"}
OUTPUTS = {"outp", "outn"}
BIAS = {"vb1", "vb2", "cas", "vctrl", "iref", "trim3", "trim2", "trim1", "trim0"}
RF = LADDER | INPUT | DRAINS1 | GATES2 | OUTPUTS

# Kit devices are leaves. ngspice names their own elements, so their noise
# is found under the instance's path.
KIT_DEVICES = {
    "sg13_lv_nmos": ("nmos", ("d", "g", "s", "b")),
    "sg13_lv_pmos": ("pmos", ("d", "g", "s", "b")),
    "rppd":         ("rppd", ("a", "b", "body")),
    "cap_cmim":     ("cap_cmim", ("a", "b")),
}

ELEMENTS = {
    "r": ("resistor", 2),
    "l": ("inductor", 2),
    "c": ("capacitor", 2),
    "v": ("source", 2),
    "i": ("source", 2),
    "e": ("source", 4),
    "g": ("source", 4),
}

IGNORED_COMMANDS = {".param", ".option", ".options", ".temp", ".end"}


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    noisy: bool = False
    where: str = ""
    tie: bool = False


# signoff ties every floating net of an extraction to ground through 1e15 ohm
TIE_OHMS = 1e12


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict
    top: list


@dataclass
class Device:
    name: str
    kind: str
    nets: dict
    noisy: bool
    inside: bool
    kit: bool


@dataclass
class Circuit:
    devices: list
    labels: dict

    def label(self, net):
        return self.labels.get(net)


# ----------------------------------------------------------------------------
# Reading the deck and its netlists
# ----------------------------------------------------------------------------

def parse_element(tokens, where):
    name = tokens[0]
    if name.startswith("x"):
        positional = []
        for token in tokens[1:]:
            if "=" in token or token == "params:":
                break
            positional.append(token)
        if len(positional) < 2:
            raise NetlistError(f"{where}: subcircuit instance {name} without nodes and a name")
        return Element(name, positional[:-1], positional[-1], where=where)
    if name[0] not in ELEMENTS:
        raise NetlistError(f"{where}: element {name} is of a kind the noise budget does not read")
    kind, count = ELEMENTS[name[0]]
    needed = count + (1 if kind == "source" else 2)
    if len(tokens) < needed:
        raise NetlistError(f"{where}: element {name} has too few fields")
    noisy = kind == "resistor" and "noisy=0" not in tokens[count + 1:]
    tie = kind == "resistor" and ohms(tokens[count + 1]) >= TIE_OHMS
    return Element(name, tokens[1:count + 1], noisy=noisy, where=where, tie=tie)


def ohms(text):
    """A plain resistance value; one given by a parameter or expression is no tie."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        return 0.0
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def include_path(tokens, folder, where):
    if len(tokens) != 2:
        raise NetlistError(f"{where}: include without one path")
    return (folder / tokens[1].strip("\"'")).resolve()


def under(path, root):
    return root is not None and Path(path).resolve().is_relative_to(Path(root).resolve())


def read_deck(path, kit_root=None):
    """The subcircuits and top-level elements of a deck and every file it includes.

    The kit's own model files are not read, and the first definition of a
    subcircuit is kept, as ngspice keeps it.
    """
    netlist = Netlist({}, [])
    read_file(Path(path).resolve(), netlist, kit_root, title=True, stack=())
    return netlist


def read_file(path, netlist, kit_root, title, stack):
    if path in stack:
        raise NetlistError(f"{path} includes itself")
    if not path.is_file():
        raise NetlistError(f"missing netlist file {path}")
    current = None
    in_control = False
    try:
        lines = spice.logical_lines(path.read_text(), path, title)
    except spice.SpiceError as error:
        raise NetlistError(str(error)) from error
    for line, where in lines:
        written = line.split()
        tokens = [token.lower() for token in written]
        command = tokens[0]
        if in_control:
            in_control = command != ".endc"
            continue
        if command == ".control":
            in_control = True
        elif command in (".include", ".inc"):
            included = include_path(written, path.parent, where)
            if not under(included, kit_root):
                read_file(included, netlist, kit_root, False, stack + (path,))
        elif command == ".lib":
            if len(written) < 2 or not under(include_path(written[:2], path.parent, where), kit_root):
                raise NetlistError(f"{where}: library outside the kit")
        elif command == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: subcircuit inside subcircuit {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: subcircuit without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subckt(tokens[1], ports)
        elif command == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            netlist.subckts.setdefault(current.name, current)
            current = None
        elif command in IGNORED_COMMANDS:
            continue
        elif command.startswith("."):
            raise NetlistError(f"{where}: unexpected command {command}")
        else:
            element = parse_element(tokens, where)
            (current.elements if current is not None else netlist.top).append(element)
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if in_control:
        raise NetlistError(f"{path}: .control block has no .endc")


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

def flatten(netlist):
    """Every element of the deck down to the kit's devices, with nets named at the LNA's levels.

    Nets of the top cell lna and of lna_core keep their names when they are
    ports or labelled internal nets of lna_core, and every other net is
    internal. Names follow ngspice (r.xdut.xcoils1.xl1p.r1).
    """
    devices = []
    labels = {}
    instances = []

    def expand(elements, path, netmap, inside, labelled, stack):
        for element in elements:
            nets = []
            for node in element.nodes:
                if node in ("0", "gnd"):
                    nets.append("0")
                elif node in netmap:
                    nets.append(netmap[node])
                else:
                    net = "/".join(path + [node])
                    if labelled and node in KNOWN_NETS:
                        labels[net] = node
                    nets.append(net)
            if not element.model:
                kind, _ = ELEMENTS[element.name[0]]
                kind = "tie" if element.tie else kind
                name = ".".join([element.name[0]] + path + [element.name]) if path else element.name
                terminals = ("a", "b", "c", "d")[:len(nets)]
                devices.append(Device(name, kind, dict(zip(terminals, nets)), element.noisy, inside, False))
                continue
            if element.model in KIT_DEVICES:
                kind, terminals = KIT_DEVICES[element.model]
                if len(nets) != len(terminals):
                    raise NetlistError(f"{element.where}: {element.name} has {len(nets)} nodes, "
                                       f"{element.model} takes {len(terminals)}")
                devices.append(Device(".".join(path + [element.name]), kind, dict(zip(terminals, nets)),
                                      True, inside, True))
                continue
            subckt = netlist.subckts.get(element.model)
            if subckt is None:
                raise NetlistError(f"{element.where}: no subcircuit {element.model} for {element.name}")
            if element.model in stack:
                raise NetlistError(f"{element.where}: subcircuit {element.model} instantiates itself")
            if len(nets) != len(subckt.ports):
                raise NetlistError(f"{element.where}: {element.name} has {len(nets)} nodes, "
                                   f"{element.model} has {len(subckt.ports)} ports")
            child_labelled = False
            if element.model == TOP_SUBCKT:
                if inside:
                    raise NetlistError(f"{element.where}: {TOP_SUBCKT} inside {TOP_SUBCKT}")
                instances.append(element.name)
                for port, net in zip(subckt.ports, nets):
                    if port in KNOWN_NETS:
                        labels[net] = port
                child_labelled = True
            elif element.model == CORE_SUBCKT and labelled:
                child_labelled = True
            expand(subckt.elements, path + [element.name], dict(zip(subckt.ports, nets)),
                   inside or element.model == TOP_SUBCKT, child_labelled, stack + (element.model,))

    expand(netlist.top, [], {}, False, False, ())
    if len(instances) != 1:
        raise NetlistError(f"the deck holds {len(instances)} instances of {TOP_SUBCKT}, not one")
    return Circuit(devices, labels)


# ----------------------------------------------------------------------------
# Placing devices in groups
# ----------------------------------------------------------------------------

CONDUCTING = {"nmos": ("d", "s"), "pmos": ("d", "s"), "rppd": ("a", "b"),
              "resistor": ("a", "b"), "inductor": ("a", "b")}


@dataclass
class View:
    """A device as the rules see it: its kind and the labels of its terminals."""
    kind: str
    terminals: dict
    ends: tuple = ()
    reach: frozenset = frozenset()
    shorted: bool = False

    @property
    def mos(self):
        return self.kind in ("nmos", "pmos")

    @property
    def gate(self):
        return self.terminals.get("g")

    @property
    def channel(self):
        return {self.terminals.get("d"), self.terminals.get("s")}

    def between(self, first, second):
        a, b = self.ends
        return (a in first and b in second) or (b in first and a in second)

    def touches(self, nets):
        return bool((set(self.terminals.values()) | self.reach) & nets)


RULES = (
    # shorted dummies and ties of floating nets
    ("other",        lambda v: v.mos and v.shorted),
    ("other",        lambda v: v.kind == "tie"),

    # input ladder and stage 1
    ("ladder_coils", lambda v: v.kind == "coil" and v.between(LADDER, LADDER | {"vss"})),
    ("ladder_caps",  lambda v: v.kind == "cap_cmim" and v.between(INPUT, INPUT | {"vss"})),
    ("rb1",          lambda v: v.kind == "rppd" and v.between({"vb1"}, GATES1)),
    ("mn1",          lambda v: v.kind == "nmos" and v.gate in GATES1),
    ("mn3",          lambda v: v.kind == "nmos" and v.gate == "cas" and bool(v.channel & DRAINS1)),

    # stage 1 tank and coupling
    ("rb2",          lambda v: v.kind == "rppd" and v.between({"vb2"}, GATES2)),
    ("tank1",        lambda v: v.kind == "coil" and v.between({"vdd"}, DRAINS1)),
    ("other",        lambda v: v.kind == "cap_cmim" and v.between(DRAINS1, GATES2)),

    # stage 2 and its loading
    ("stage2",       lambda v: v.kind == "nmos" and v.gate in GATES2),
    ("stage2",       lambda v: v.kind == "nmos" and v.gate == "cas" and bool(v.channel & OUTPUTS)),
    ("loading",      lambda v: v.kind in ("rppd", "coil") and v.between({"vdd"}, OUTPUTS)),
    ("loading",      lambda v: v.kind == "pmos" and v.channel in ({"vdd", "outp"}, {"vdd", "outn"})),

    # Bias devices are those on a bias net, or joined to one through
    # internal nets, that reach no RF net the same way.
    ("bias",         lambda v: v.kind == "cap_cmim" and v.between({"vb1", "vb2"}, {"vss"})),
    ("bias",         lambda v: v.mos and v.touches(BIAS) and not v.touches(RF)),
)


def attached(circuit):
    """Devices on each net, with the terminal by which each is attached."""
    table = defaultdict(list)
    for device in circuit.devices:
        for terminal, net in device.nets.items():
            table[net].append((device, terminal))
    return table


def coil_ends(device, circuit, table):
    """The outer nets of a resistor in series with one inductor through an internal net, else None."""
    for terminal, other in (("a", "b"), ("b", "a")):
        net = device.nets[terminal]
        if circuit.label(net) is not None:
            continue
        neighbours = [(peer, end) for peer, end in table[net] if peer is not device]
        if len(neighbours) == 1 and neighbours[0][0].kind == "inductor":
            inductor, end = neighbours[0]
            far = inductor.nets["b" if end == "a" else "a"]
            return device.nets[other], far
    return None


def clusters(circuit):
    """Labels reached from each internal net through conducting terminals (drain to source, resistor ends).

    Internal nets that a device conducts between are joined, and a cluster
    holds the labels of every terminal of the devices that conduct into it.
    """
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def internal(net):
        return circuit.label(net) is None and net != "0"

    for device in circuit.devices:
        ends = [device.nets[terminal] for terminal in CONDUCTING.get(device.kind, ())]
        inner = [net for net in ends if internal(net)]
        for net in inner[1:]:
            parent[root(net)] = root(inner[0])
    labels = defaultdict(set)
    for device in circuit.devices:
        ends = [device.nets[terminal] for terminal in CONDUCTING.get(device.kind, ())]
        seen = {circuit.label(net) for net in device.nets.values()} - {None}
        for net in ends:
            if internal(net):
                labels[root(net)] |= seen
    return {net: frozenset(labels[root(net)]) for net in parent}


def view_of(device, circuit, table, reached):
    kind = device.kind
    terminals = {terminal: circuit.label(net) for terminal, net in device.nets.items()}
    ends = ()
    if kind == "resistor":
        outer = coil_ends(device, circuit, table)
        if outer is not None:
            kind = "coil"
            ends = tuple(circuit.label(net) for net in outer)
    elif kind in ("rppd", "cap_cmim"):
        ends = (terminals["a"], terminals["b"])
    reach = frozenset().union(*(reached.get(net, frozenset()) for net in device.nets.values()))
    shorted = kind in ("nmos", "pmos") and len({device.nets[terminal] for terminal in ("d", "g", "s")}) == 1
    return View(kind, terminals, ends, reach, shorted)


def place(circuit):
    """The group of every noisy device; a device of the LNA that no rule places fails."""
    table = attached(circuit)
    reached = clusters(circuit)
    placements = {}
    for device in circuit.devices:
        if not device.noisy:
            continue
        if not device.inside:
            placements[device.name] = "fixture"
            continue
        view = view_of(device, circuit, table, reached)
        group = next((group for group, rule in RULES if rule(view)), None)
        if group is None:
            described = ", ".join(f"{terminal} {label or 'internal'}"
                                  for terminal, label in view.terminals.items())
            raise NetlistError(f"device {device.name} ({view.kind}; {described}) fits no group")
        placements[device.name] = group
    return placements


# ----------------------------------------------------------------------------
# Noise output
# ----------------------------------------------------------------------------

def read_raw(path):
    """An ngspice ASCII raw file of one real plot: its vector names and a row of values per point."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"missing noise output {path}")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise BudgetError(f"{path}: no variable or point count") from error
    if header.get("Flags") != "real":
        raise BudgetError(f"{path}: flags {header.get('Flags')!r}, a real plot is needed")
    names = []
    for offset, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[1] != str(offset):
            raise BudgetError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    start = index + 1 + count
    if len(names) != count or start >= len(lines) or lines[start] != "Values:":
        raise BudgetError(f"{path}: variable list cut short")
    values = [line for line in lines[start + 1:] if line.strip()]
    if len(values) != count * points:
        raise BudgetError(f"{path}: {len(values)} values, {count * points} expected")
    rows = []
    for point in range(points):
        block = values[point * count:(point + 1) * count]
        head = block[0].split()
        if len(head) != 2 or head[0] != str(point):
            raise BudgetError(f"{path}: point {point} is out of order")
        try:
            row = [float(head[1])] + [float(line) for line in block[1:]]
        except ValueError as error:
            raise BudgetError(f"{path}: unreadable value at point {point}") from error
        if not all(math.isfinite(value) for value in row):
            raise BudgetError(f"{path}: a value at point {point} is not finite")
        rows.append(row)
    return names, rows


def device_totals(names):
    """Vectors that hold a device's whole noise, leaving out its generators (onoise_r1_thermal)."""
    known = set(names)
    totals = []
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [match.start() for match in re.finditer("_", name)][1:]
        if any(name[:cut] in known for cut in cuts):
            continue
        totals.append(name)
    repeated = sorted(name for name, count in Counter(totals).items() if count > 1)
    if repeated:
        raise BudgetError("noise vectors written twice: " + ", ".join(repeated[:3]))
    return totals


def owner(total, devices):
    """The device of the netlist that a total vector belongs to."""
    name = total[len("onoise_"):]
    if name in devices and not devices[name].kit:
        return devices[name]
    parts = name.split(".")
    for length in range(len(parts) - 1, 1, -1):
        path = ".".join(parts[1:length])
        if path in devices and devices[path].kit:
            return devices[path]
    raise BudgetError(f"noise vector {total} belongs to no device of the netlist")


def contributions(names, rows, circuit):
    """Output noise power (V^2/Hz) of every noisy device at every point."""
    devices = {device.name: device for device in circuit.devices}
    position = {name: index for index, name in enumerate(names)}
    columns = defaultdict(list)
    for total in device_totals(names):
        device = owner(total, devices)
        if not device.noisy:
            raise BudgetError(f"noise vector {total} belongs to noiseless {device.name}")
        columns[device.name].append(position[total])
    silent = [device.name for device in circuit.devices if device.noisy and device.name not in columns]
    if silent:
        raise BudgetError(f"{len(silent)} noisy devices wrote no noise, the first {silent[0]}")
    return [{name: sum(row[column] ** 2 for column in indices) for name, indices in columns.items()}
            for row in rows]


def point_index(frequencies, target):
    matches = [index for index, frequency in enumerate(frequencies)
               if abs(frequency - target) <= FREQUENCY_TOLERANCE_HZ]
    if len(matches) != 1:
        raise BudgetError(f"the noise output holds {len(matches)} points at {target / 1e9:.1f} GHz, not one")
    return matches[0]


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

@dataclass
class Budget:
    frequency: float
    shares: dict
    total: float
    nf_db: float


def source_power(onoise, inoise):
    """Output noise of the 100 ohm port at 290 K.

    inoise refers to v(sp), which is half the differential EMF, so the gain
    from the EMF is onoise / (2 inoise) and 4kT·100 of EMF noise gives
    kT·100·(onoise / inoise)^2 at the output.
    """
    if not (onoise > 0 and inoise > 0):
        raise BudgetError("output or input noise is not positive")
    return BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS * (onoise / inoise) ** 2


def group_shares(placements, powers, output, source, frequency):
    """Each group's share in percent of the output noise, the source's included.

    output is ngspice's own total of the devices (onoise squared), and the
    shares must add to 100% of it with the source within SUM_TOLERANCE_PCT.
    """
    sums = {group: 0.0 for group in GROUPS}
    sums["source"] = source
    for name, power in powers.items():
        if name not in placements:
            raise BudgetError(f"device {name} has noise but no group")
        sums[placements[name]] += power
    total = output + source
    shares = {group: 100.0 * value / total for group, value in sums.items()}
    added = sum(shares.values())
    if abs(added - 100.0) > SUM_TOLERANCE_PCT:
        raise BudgetError(f"shares at {frequency / 1e9:.1f} GHz add to {added:.2f}%, not 100%")
    grouped = sum(sums.values())
    return Budget(frequency, shares, grouped, 10 * math.log10(grouped / source))


def largest(values, leave_out=()):
    """Key of the largest value, leaving out some keys."""
    candidates = [key for key in values if key not in leave_out]
    if not candidates:
        raise BudgetError("nothing to rank")
    return max(candidates, key=lambda key: values[key])


def analyse(deck, raw, kit_root=None):
    """Budgets at FREQUENCIES from a deck and the raw file its noise run wrote."""
    circuit = flatten(read_deck(deck, kit_root))
    placements = place(circuit)
    names, rows = read_raw(raw)
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in names:
            raise BudgetError(f"the noise output has no vector {needed}")
    powers = contributions(names, rows, circuit)
    frequencies = [row[names.index("frequency")] for row in rows]
    budgets = {}
    devices = {}
    for key, frequency in FREQUENCIES.items():
        index = point_index(frequencies, frequency)
        onoise = rows[index][names.index("onoise_spectrum")]
        inoise = rows[index][names.index("inoise_spectrum")]
        budgets[key] = group_shares(placements, powers[index], onoise ** 2,
                                    source_power(onoise, inoise), frequency)
        devices[key] = {name: (placements[name], 100.0 * power / budgets[key].total)
                        for name, power in powers[index].items()}
    return budgets, devices


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def table_rows(budgets):
    """The budget as reStructuredText simple table lines, a column per frequency."""
    header = ["Group"] + [f"{budget.frequency / 1e9:.1f} GHz (%)" for budget in budgets.values()]
    lines = [[label] + [f"{budget.shares[group]:.1f}" for budget in budgets.values()]
             for group, label in GROUPS.items()]
    lines.append(["Noise figure (dB)"] + [f"{budget.nf_db:.2f}" for budget in budgets.values()])
    return datasheet.table(header, lines)


def write_table(budgets, path):
    Path(path).write_text("\n".join(table_rows(budgets)) + "\n")


def report(budgets, devices):
    lines = table_rows(budgets) + [""]
    for key, budget in budgets.items():
        group = largest(budget.shares, leave_out=("source",))
        lines.append(f"Largest device group at {budget.frequency / 1e9:.1f} GHz: "
                     f"{GROUPS[group]}, {budget.shares[group]:.1f}%")
    middle = devices["7p9"]
    shares = {name: share for name, (_, share) in middle.items()}
    lines += ["", "Largest devices at 7.9 GHz:"]
    for _ in range(min(DEVICES_LISTED, len(shares))):
        name = largest(shares)
        lines.append(f"  {shares.pop(name):5.1f}%  {GROUPS[middle[name][0]]:<48}  {name}")
    return lines


def figures(budgets):
    values = {}
    for key, budget in budgets.items():
        for group in GROUPS:
            values[f"share_{group}_{key}_pct"] = budget.shares[group]
        values[f"nf_{key}_db"] = budget.nf_db
    return values


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def run(corner, code):
    """The noise deck at a code, its budgets, and their check against the deck's noise figure."""
    raw = corner.folder / RAW_FILE
    raw.unlink(missing_ok=True)
    deck = spice.compose(corner, BENCH, dict(trim.SOURCE_GROUNDED, code=code))
    log = spice.run_batch(deck, corner.folder, BENCH)
    checks = spice.parse_figures(log, [f"nf_{key}_db" for key in FREQUENCIES])
    if not os.environ.get("PDK_ROOT"):
        raise BudgetError("PDK_ROOT is not set")
    kit_root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    budgets, devices = analyse(corner.folder / f"{BENCH}.sp", raw, kit_root)
    for key, budget in budgets.items():
        gap = budget.nf_db - checks[f"nf_{key}_db"]
        if abs(gap) > NF_TOLERANCE_DB:
            raise BudgetError(f"budget gives NF {budget.nf_db:.3f} dB at {key.replace('p', '.')} GHz, "
                              f"the deck {checks[f'nf_{key}_db']:.3f} dB")
    return budgets, devices


def noise_budget(corner, result):
    """The command bench's body after the trim search: the table, the report and the figures."""
    budgets, devices = run(corner, result.code)
    write_table(budgets, corner.folder / TABLE_FILE)
    print(f"Output noise by device group at {corner.name}, code {result.code}")
    print("\n".join(report(budgets, devices)))
    return figures(budgets)
