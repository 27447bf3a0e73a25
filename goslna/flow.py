# ----------------------------------------------------------------------------
# flow.py    Trim search through the kit's OpenROAD flow
# ----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "lna_trim_search"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
PLATFORM = "ihp-sg13g2"
DESIGN_NAME = "lna_trim_search"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# half of the machine, which other jobs share
FLOW_THREADS = 4
LOG_TAIL = 20

# make's own variables, which would hand the caller's settings to the flow
PARENT_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$", re.MULTILINE)
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
NET_LINE = re.compile(r"^Net: \S")


def number(text, where):
    if not NUMBER.match(text):
        raise FlowError(f"{where}: unreadable number {text!r}")
    return float(text)


def worst_slack(text, path_type, where):
    """Worst slack in ns over the paths of a report_checks listing.

    Every path must be of the expected type (max for setup, min for hold),
    and its MET or VIOLATED must agree with the sign of its slack.
    """
    slacks = []
    for line in text.splitlines():
        kind = PATH_TYPE.match(line)
        if kind and kind.group(1) != path_type:
            raise FlowError(f"{where}: path of type {kind.group(1)} where {path_type} was expected")
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"{where}: unreadable slack line {line.strip()!r}")
        value = number(match.group(1), where)
        if (match.group(2) == "VIOLATED" and value > 0) or (match.group(2) == "MET" and value < 0):
            raise FlowError(f"{where}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    types = PATH_TYPE.findall(text)
    if not slacks:
        raise FlowError(f"{where}: no timed path")
    if len(types) != len(slacks):
        raise FlowError(f"{where}: {len(slacks)} slacks for {len(types)} paths")
    return min(slacks)


def last_count(pattern, log, where):
    counts = pattern.findall(log)
    if not counts:
        raise FlowError(f"{where}: no line matching {pattern.pattern!r}")
    return int(counts[-1])


def drc_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (count and line[0].isspace()):
            raise FlowError(f"route DRC report: unreadable line {line.strip()!r}")
    logged = last_count(DRC_COUNT, log, "detailed route log")
    if logged != count:
        raise FlowError(f"route DRC report lists {count} violations, its log {logged}")
    return count


def antenna_violations(report, log):
    """Nets in the antenna report after detailed routing, checked against its log."""
    nets = 0
    for line in report.splitlines():
        if NET_LINE.match(line):
            nets += 1
        elif line.strip() and not nets:
            raise FlowError(f"antenna report: unreadable line {line.strip()!r}")
    logged = last_count(ANTENNA_COUNT, log, "detailed route log")
    if logged != nets:
        raise FlowError(f"antenna report lists {nets} nets, its log {logged}")
    return nets


def check_annotation(text, connected, where):
    """Every driver has parasitics, except one whose output is connected to
    nothing (the clock tree's dummy loads); returns how many of those.

    text is report_parasitic_annotation -report_unannotated, and connected
    the names of every output pin that the routed netlist connects.
    """
    unconnected = 0
    for kind in ("unannotated", "partially unannotated"):
        found = re.search(rf"^Found (\d+) {kind} drivers\.$\n((?: \S+\n)*)", text + "\n",
                          re.MULTILINE)
        if not found:
            raise FlowError(f"{where}: no count of {kind} drivers")
        names = found.group(2).split()
        if len(names) != int(found.group(1)):
            raise FlowError(f"{where}: {found.group(1)} {kind} drivers, but {len(names)} listed")
        if kind == "partially unannotated" and names:
            raise FlowError(f"{where}: {len(names)} {kind} drivers")
        wired = [name for name in names if name in connected]
        if wired:
            raise FlowError(f"{where}: {len(wired)} {kind} drivers ({', '.join(wired)})")
        unconnected += len(names)
    return unconnected


def connected_pins(text, where):
    names = set()
    for line in text.splitlines():
        found = re.fullmatch(r"connected (\S+)", line.strip())
        if not found:
            raise FlowError(f"{where}: unreadable line {line.strip()!r}")
        names.add(found.group(1))
    if not names:
        raise FlowError(f"{where}: no connected output pins")
    return names


def check_setup(text, where):
    if text.strip():
        raise FlowError(f"{where}: constraints incomplete:\n{text.strip()}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def flow_home(environ):
    home = Path(environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {home} (FLOW_HOME): its Makefile is missing")
    return home


def run(command, log, environ, label):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environ,
                                stdin=subprocess.DEVNULL)
    if result.returncode:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-LOG_TAIL:])
        raise FlowError(f"{label} failed with exit {result.returncode}, see {log}:\n{tail}")


def run_flow(home, work):
    # a stale result would let make skip a step
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environ = {key: value for key, value in os.environ.items() if key not in PARENT_MAKE}
    run(["make", "-C", str(home), f"FLOW_HOME={home}", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={FLOW_THREADS}"],
        work / "flow.log", environ, "OpenROAD flow")


def run_sta(home, results, folder, corner):
    """OpenSTA on the routed netlist and SPEF with one corner's Liberty."""
    liberty = home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"missing Liberty {liberty}")
    reports = folder / f"sta_{corner}"
    reports.mkdir(parents=True, exist_ok=True)
    for name in ("check.rpt", "annotation.rpt", "connected.rpt", "setup.rpt", "hold.rpt"):
        (reports / name).unlink(missing_ok=True)
    environ = dict(os.environ, SEARCH_RESULTS=str(results), SEARCH_REPORTS=str(reports),
                   SEARCH_LIBERTY=str(liberty), SEARCH_SDC=str(DESIGN / "constraint.sdc"))
    run(["sta", "-no_init", "-no_splash", "-exit", str(DESIGN / "sta.tcl")],
        reports / "sta.log", environ, f"OpenSTA at {corner}")
    check_setup(read(reports / "check.rpt"), f"OpenSTA at {corner}")
    connected = connected_pins(read(reports / "connected.rpt"), f"pin list at {corner}")
    unconnected = check_annotation(read(reports / "annotation.rpt"), connected,
                                   f"OpenSTA at {corner}")
    cells = re.findall(r"^cells = (\d+)$", read(reports / "sta.log"), re.MULTILINE)
    if len(cells) != 1:
        raise FlowError(f"OpenSTA at {corner}: no cell count in its log")
    return {f"setup_slack_{corner}_ns": worst_slack(read(reports / "setup.rpt"), "max",
                                                    f"setup report at {corner}"),
            f"hold_slack_{corner}_ns": worst_slack(read(reports / "hold.rpt"), "min",
                                                   f"hold report at {corner}"),
            f"unconnected_drivers_{corner}": unconnected,
            "cells": int(cells[0])}


def measure(home, folder):
    work = folder / "orfs"
    run_flow(home, work)
    reports = work / "reports" / PLATFORM / DESIGN_NAME / "base"
    results = work / "results" / PLATFORM / DESIGN_NAME / "base"
    route_log = read(work / "logs" / PLATFORM / DESIGN_NAME / "base" / "5_2_route.log")

    drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_violations(read(reports / "drt_antennas.log"), route_log)
    figures = {"violations": drc + antennas, "drc_violations": drc, "antenna_violations": antennas}
    for corner in LIBERTY:
        figures.update(run_sta(home, results, folder, corner))
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m goslna.flow", file=sys.stderr)
        return 2
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise FlowError("SIGNOFF_DIR names no run folder")
        figures = measure(flow_home(os.environ), Path(os.environ["SIGNOFF_DIR"]).resolve())
    except (FlowError, OSError) as error:
        print(f"search_flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"search_flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU in the flow and OpenSTA")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
