# ----------------------------------------------------------------------------
# ladder.py    Input ladder synthesis and refinement against the gate
# ----------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .tone import WaveformError, read_wrdata

RIPPLE_DB = 0.5
RIPPLE_BAND = (6.8e9, 9.0e9)
BAND = (7.2e9, 8.5e9)
SOURCE_OHM = 50.0
COIL_Q = 15
COIL_Q_AT = 7.9e9

# Wire loads that lna_match carries on its nodes (per side)
WIRE_PORT = 3e-15
WIRE_NODE = 4e-15

# cap_cmim: area and perimeter capacitance of the kit's typical model
CMIM_AREA = 1.5e-15        # F/um²
CMIM_PERIMETER = 40e-18    # F/um

# cap_cmim and cparasitic scale of each corner's cap library
CAP_SCALE = {"tt": 1.0, "ss_hot": 1.1, "ss_cold": 1.1, "ff_cold": 0.9}


class LadderError(ValueError):
    """A termination or element set that cannot be used."""


@dataclass
class Ladder:
    """Half-circuit elements of lna_match in differential mode (per side)."""
    c01: float
    l1: float
    c1: float
    c12: float
    l2: float          # the differential gate coil, twice the half-circuit value
    c2: float

    def values(self):
        return [getattr(self, item.name) for item in fields(self)]

    def describe(self):
        return (f"C01 {self.c01 * 1e15:.1f} fF, L1 {self.l1 * 1e9:.3f} nH, "
                f"C1 {self.c1 * 1e15:.1f} fF, C12 {self.c12 * 1e15:.1f} fF, "
                f"L2 {self.l2 * 1e9:.3f} nH (differential), C2 {self.c2 * 1e15:.1f} fF")


# ----------------------------------------------------------------------------
# Prototype and lossless synthesis
# ----------------------------------------------------------------------------

def chebyshev_g(order, ripple_db):
    """Low-pass prototype values g0 to g(order+1) of a Chebyshev response."""
    if order < 1 or ripple_db <= 0:
        raise LadderError("order must be 1 or more and ripple positive")
    beta = math.log(1 / math.tanh(ripple_db / 17.37))
    gamma = math.sinh(beta / (2 * order))
    a = [math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]
    b = [gamma ** 2 + math.sin(k * math.pi / order) ** 2 for k in range(1, order + 1)]
    g = [1.0, 2 * a[0] / gamma]
    for k in range(2, order + 1):
        g.append(4 * a[k - 2] * a[k - 1] / (b[k - 2] * g[k - 1]))
    g.append(1.0 if order % 2 else 1 / math.tanh(beta / 4) ** 2)
    return g


def series_to_parallel(resistance, reactance):
    """Parallel R and X equal to a series R + jX at one frequency."""
    if resistance <= 0:
        raise LadderError(f"termination resistance {resistance} ohm is not positive")
    q = abs(reactance) / resistance
    return resistance * (1 + q * q), reactance * (1 + 1 / (q * q)) if q else math.inf


def synthesise(termination, c12, band=RIPPLE_BAND, ripple_db=RIPPLE_DB, source=SOURCE_OHM):
    """Lossless second-order ladder with capacitive inverters into the gate.

    termination is the gate's series impedance per side at the centre
    frequency, capacitive. c12 sets the impedance level of resonator 1.
    """
    low, high = band
    centre = math.sqrt(low * high)
    omega = 2 * math.pi * centre
    bandwidth = (high - low) / centre
    g = chebyshev_g(2, ripple_db)
    q_source = g[0] * g[1] / bandwidth
    q_load = g[2] * g[3] / bandwidth
    coupling = bandwidth / math.sqrt(g[1] * g[2])

    if termination.imag >= 0:
        raise LadderError("the gate termination must be capacitive")
    r_parallel, x_parallel = series_to_parallel(termination.real, termination.imag)
    c_gate = -1 / (omega * x_parallel)
    c_res2 = q_load / (omega * r_parallel)
    c2 = c_res2 - c_gate - c12 - WIRE_NODE
    c_res1 = (c12 / coupling) ** 2 / c_res2
    r_node1 = q_source / (omega * c_res1)
    if r_node1 <= source:
        raise LadderError("resonator 1 is too large to be fed from the source")
    q_feed = math.sqrt(r_node1 / source - 1)
    c01 = 1 / (omega * source * q_feed)
    c1 = c_res1 - c01 * q_feed ** 2 / (1 + q_feed ** 2) - c12 - WIRE_NODE
    ladder = Ladder(c01, 1 / (omega ** 2 * c_res1), c1, c12, 2 / (omega ** 2 * c_res2), c2)
    summary = {"centre_hz": centre, "bandwidth": bandwidth, "q_source": q_source,
               "q_load": q_load, "coupling": coupling, "r_parallel": r_parallel,
               "c_gate": c_gate, "c_res1": c_res1, "c_res2": c_res2}
    return ladder, summary


def cmim_side(capacitance):
    """Side in um of the square cap_cmim of this capacitance."""
    if capacitance <= 0:
        raise LadderError(f"capacitance {capacitance} F is not positive")
    a, b = CMIM_AREA, 4 * CMIM_PERIMETER
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


# ----------------------------------------------------------------------------
# Lossy response against the measured gate
# ----------------------------------------------------------------------------

def coil_impedance(frequency, inductance):
    """ind_q15: L in series with the resistance of Q 15 at 7.9 GHz."""
    return 1j * 2 * math.pi * frequency * inductance + 2 * math.pi * COIL_Q_AT * inductance / COIL_Q


def input_impedance(frequency, termination, ladder, cap_scale=1.0):
    """Impedance per side seen from the port, differential mode."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    c01, l1, c1, c12, l2, c2 = ladder.values()
    admittance = (1 / termination + 1j * omega * (c2 + WIRE_NODE) * cap_scale
                  + 1 / coil_impedance(frequency, l2 / 2))
    impedance = 1 / admittance + 1 / (1j * omega * c12 * cap_scale)
    admittance = (1 / impedance + 1j * omega * (c1 + WIRE_NODE) * cap_scale
                  + 1 / coil_impedance(frequency, l1))
    impedance = 1 / admittance + 1 / (1j * omega * c01 * cap_scale)
    return 1 / (1 / impedance + 1j * omega * WIRE_PORT * cap_scale)


def s11_db(frequency, termination, ladder, cap_scale=1.0, source=SOURCE_OHM):
    impedance = input_impedance(frequency, termination, ladder, cap_scale)
    return 20 * np.log10(np.abs((impedance - source) / (impedance + source)))


INSTANCE = re.compile(r"^\s*(x\w+)\s+\S+\s+\S+\s+(cap_cmim|ind_q15)\s+(.*?)\s*(;.*)?$",
                      re.IGNORECASE)
VALUE = re.compile(r"(\w+)\s*=\s*([0-9.]+)([unp]?)", re.IGNORECASE)
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1.0}
DRAWN = {"c01": "xc01p", "l1": "xl1p", "c1": "xc1p", "c12": "xc12p", "l2": "xl2", "c2": "xc2p"}


def cmim_capacitance(width_um, length_um):
    return CMIM_AREA * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def drawn_ladder(*paths):
    """The ladder that the files hold (its capacitors in lna_ladder.spice and
    its coils in lna_ladder_coils.spice); a part they leave out is zero."""
    lines = []
    for path in paths:
        try:
            lines.extend(Path(path).read_text().splitlines())
        except OSError as error:
            raise LadderError(f"cannot read {path}: {error}") from error
    path = " and ".join(str(path) for path in paths)
    parts = {}
    for line in lines:
        match = INSTANCE.match(line)
        if not match:
            continue
        name, model, rest = match.group(1).lower(), match.group(2).lower(), match.group(3)
        values = {key.lower(): float(number) * SCALE[unit.lower()]
                  for key, number, unit in VALUE.findall(rest)}
        if model == "cap_cmim":
            if "w" not in values or "l" not in values:
                raise LadderError(f"{name} in {path} has no w and l")
            parts[name] = cmim_capacitance(values["w"] * 1e6, values["l"] * 1e6)
        else:
            if "l" not in values:
                raise LadderError(f"{name} in {path} has no l")
            parts[name] = values["l"]
    required = [instance for element, instance in DRAWN.items() if element != "c1"]
    absent = [instance for instance in required if instance not in parts]
    if absent:
        raise LadderError(f"{path} has no " + ", ".join(absent))
    return Ladder(**{element: parts.get(instance, 0.0) for element, instance in DRAWN.items()})


def read_termination(path):
    """Gate impedance per side written by the gate_impedance bench."""
    frequency, blocks = read_wrdata(path, ["r", "x"], 2, 16)
    return frequency, blocks["r"][:, 0] + 1j * blocks["x"][:, 0]


def worst_s11(cases, ladder, band=BAND):
    """Highest in-band S11 over the cases, and the case where it lies."""
    worst, where = -math.inf, None
    for name, frequency, termination, cap_scale in cases:
        inside = (frequency >= band[0]) & (frequency <= band[1])
        if not np.any(inside):
            raise LadderError(f"{name}: no termination points in the band")
        value = float(np.max(s11_db(frequency[inside], termination[inside], ladder, cap_scale)))
        if value > worst:
            worst, where = value, name
    return worst, where


def tolerance(frequency, termination, values, cap_scales=(0.9, 1.0, 1.1),
              gate_scales=(0.96, 1.0, 1.04)):
    """Worst in-band S11 with every cap_cmim scaled against the gate capacitance.

    A larger gate capacitance is taken as a smaller reactance of the whole
    termination, which holds while the termination is mostly capacitive.
    """
    table = {}
    for cap_scale in cap_scales:
        for gate_scale in gate_scales:
            scaled = termination.real + 1j * termination.imag / gate_scale
            case = [("tolerance", frequency, scaled, cap_scale)]
            table[cap_scale, gate_scale] = worst_s11(case, values)[0]
    return table


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

def refine(cases, start, held=(), iterations=4000):
    """Least worst-case S11 by a Nelder-Mead search, every element kept positive.

    The elements named in held keep their starting values.
    """
    names = [item.name for item in fields(Ladder)]
    free = [name for name in names if name not in held]

    def ladder_of(point):
        values = dict(zip(names, start.values()))
        values.update(zip(free, point))
        return Ladder(**values)

    def cost(point):
        if np.any(point <= 0):
            return math.inf
        return worst_s11(cases, ladder_of(point))[0]

    points = [np.array([getattr(start, name) for name in free])]
    for index in range(len(points[0])):
        point = points[0].copy()
        point[index] *= 1.2
        points.append(point)
    costs = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(costs)
        points = [points[i] for i in order]
        costs = [costs[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = 2 * centre - points[-1]
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = 3 * centre - 2 * points[-1]
            expanded_cost = cost(expanded)
            if expanded_cost < reflected_cost:
                points[-1], costs[-1] = expanded, expanded_cost
            else:
                points[-1], costs[-1] = reflected, reflected_cost
        elif reflected_cost < costs[-2]:
            points[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = (centre + points[-1]) / 2
            contracted_cost = cost(contracted)
            if contracted_cost < costs[-1]:
                points[-1], costs[-1] = contracted, contracted_cost
            else:
                points = [(point + points[0]) / 2 for point in points]
                costs = [cost(point) for point in points]
    best = int(np.argmin(costs))
    return ladder_of(points[best]), costs[best]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def print_corners(label, cases, values):
    for case in cases:
        worst, _ = worst_s11([case], values)
        print(f"{label} worst S11 {worst:.2f} dB at {case[0]}")


def main(argv):
    """python3 -m goslna.ladder FILE[,FILE] C12_FF CORNER=TABLE [CORNER=TABLE ...]"""
    if len(argv) < 4:
        print(main.__doc__, file=sys.stderr)
        return 2
    try:
        drawn = drawn_ladder(*argv[1].split(","))
        c12 = float(argv[2]) * 1e-15
        cases = []
        for item in argv[3:]:
            name, _, path = item.partition("=")
            if name not in CAP_SCALE or not path:
                raise LadderError(f"expected CORNER=TABLE with a corner of {sorted(CAP_SCALE)}: {item}")
            frequency, termination = read_termination(Path(path))
            cases.append((name, frequency, termination, CAP_SCALE[name]))
        name, frequency, termination, _ = next(case for case in cases if case[0] == "tt")
    except StopIteration:
        print("ladder: the tt corner's termination is needed for the synthesis", file=sys.stderr)
        return 1
    except (LadderError, WaveformError, ValueError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1

    centre = math.sqrt(RIPPLE_BAND[0] * RIPPLE_BAND[1])
    at_centre = complex(np.interp(centre, frequency, termination.real),
                        np.interp(centre, frequency, termination.imag))
    try:
        ladder, summary = synthesise(at_centre, c12)
    except LadderError as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    print(f"termination at {centre / 1e9:.3f} GHz: {at_centre.real:.1f} {at_centre.imag:+.1f}j ohm, "
          f"parallel {summary['r_parallel']:.0f} ohm and {summary['c_gate'] * 1e15:.1f} fF")
    print(f"prototype: Qe {summary['q_source']:.3f} and {summary['q_load']:.3f}, "
          f"k12 {summary['coupling']:.4f}")
    print(f"synthesis: {ladder.describe()}")
    worst, where = worst_s11(cases, ladder)
    print(f"synthesis worst S11 {worst:.2f} dB at {where}")
    if min(ladder.values()) <= 0:
        print("synthesis leaves a negative element; refined from its absolute values")
        ladder = Ladder(*[max(abs(value), 1e-16) for value in ladder.values()])

    # Node 1 keeps only its wire load, and L1 takes up the difference. The
    # refinement reaches the same S11 without a shunt cap_cmim there, and
    # the cell has one part fewer.
    ladder.c1 = 0.0
    refined, _ = refine(cases, ladder, held=("c1",))
    print(f"refined: {refined.describe()}")
    print("refined cap_cmim squares: " + ", ".join(
        f"{name} {cmim_side(getattr(refined, name)):.2f} um"
        for name in ("c01", "c12", "c2")))
    print_corners("refined", cases, refined)

    print(f"drawn: {drawn.describe()}")
    print_corners("drawn", cases, drawn)
    print("drawn tolerance at tt, worst in-band S11 (dB): cap_cmim scale, gate capacitance scale")
    for (cap_scale, gate_scale), value in tolerance(frequency, termination, drawn).items():
        print(f"RESULT {cap_scale:.2f} {gate_scale:.2f} {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
