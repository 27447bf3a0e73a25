# ----------------------------------------------------------------------------
# search_reset.py    Icarus reset test of the trim search
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .spice import ROOT

RTL = ROOT / "rtl" / "lna_trim_search.sv"
TESTBENCH = ROOT / "benches" / "search_reset_tb.sv"
TOP = "search_reset_tb"
STEM = "search_reset"

# Edges from the first one to the end of the load, and the value checks on the way
EXPECTED_EDGES = 275
EXPECTED_CHECKS = 15

REPORT_NAMES = ("checked_edges", "unknown_outputs", "value_checks", "value_failures")
REPORT_LINE = re.compile(r"^search_reset\s+(\S+)\s*=\s*(.*?)\s*$")


class ResetTestError(RuntimeError):
    """A reset test that did not run, or whose report cannot be read."""


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def parse_report(text):
    """Counts printed by the testbench as 'search_reset NAME = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = REPORT_LINE.match(line.strip())
        if not match:
            continue
        name, raw = match.groups()
        if name not in REPORT_NAMES:
            raise ResetTestError(f"unknown report line: {line.strip()!r}")
        if not re.fullmatch(r"\d+", raw):
            raise ResetTestError(f"unreadable count for {name}: {raw!r}")
        if name in found:
            raise ResetTestError(f"{name} reported twice")
        found[name] = int(raw)
    absent = [name for name in REPORT_NAMES if name not in found]
    if absent:
        raise ResetTestError("testbench reported no " + ", ".join(absent))
    return found


def judge(report, text):
    """Raise when the test saw less than its sequence holds, or a value was wrong."""
    if report["checked_edges"] < EXPECTED_EDGES:
        raise ResetTestError(f"checked {report['checked_edges']} clk edges, "
                             f"expected {EXPECTED_EDGES}")
    if report["value_checks"] < EXPECTED_CHECKS:
        raise ResetTestError(f"made {report['value_checks']} value checks, "
                             f"expected {EXPECTED_CHECKS}")
    if report["value_failures"] > 0:
        failed = [line for line in text.splitlines() if line.startswith("FAIL")]
        raise ResetTestError(f"{report['value_failures']} value checks failed: "
                             + "; ".join(failed[:4]))


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResetTestError(f"{name} is not on the PATH")
    return path


def run(folder, rtl=RTL, testbench=TESTBENCH):
    """Compile and run the testbench in folder; returns the report and the output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in (rtl, testbench):
        if not Path(source).is_file():
            raise ResetTestError(f"missing source {source}")
    iverilog, vvp = tool("iverilog"), tool("vvp")

    image = folder / f"{STEM}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run([iverilog, "-g2012", "-s", TOP, "-o", str(image),
                               str(testbench), str(rtl)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              stdin=subprocess.DEVNULL)
    (folder / f"{STEM}_compile.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog exited {compiled.returncode}: {compiled.stdout.strip()}")

    result = subprocess.run([vvp, "-n", str(image)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / f"{STEM}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise ResetTestError(f"vvp exited {result.returncode} (log {folder / STEM}.log)")
    return parse_report(result.stdout), result.stdout


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m goslna.search_reset", file=sys.stderr)
        return 2
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ResetTestError("started without SIGNOFF_DIR")
        report, text = run(folder)
        for name in REPORT_NAMES:
            print(f"{name} = {report[name]}")
        judge(report, text)
    except ResetTestError as error:
        print(f"search_reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
