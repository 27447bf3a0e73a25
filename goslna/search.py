# ----------------------------------------------------------------------------
# search.py    Trim search logic in closed loop around the LNA
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import agreement, decks, spice, tone, trim, vamodel
from .spice import BENCHES, ROOT

# Detector threshold, half a typical step above the 28.5 dB target
THRESHOLD_DB = 28.95

CONTROLLER = BENCHES / "search_control.sv"
RTL = ROOT / "rtl" / "lna_trim_search.sv"
STEP_LIMIT = ROOT / "build" / "model" / "step_limit.osdi"
DECK = "search_loop"

# names that benches/search_loop.sp uses in its run folder
IMAGE = "search_control.vvp"
WAVE = "search_wave.txt"
PULSE = "search_pulse.txt"

CODES = list(trim.CODES)
RESET_CODE = 6

# ----------------------------------------------------------------------------
# Timing, ns
# ----------------------------------------------------------------------------

WINDOW_NS = 1000
# d_cosim's output delay, which every controller output carries
OUTPUT_DELAY_NS = 1
# rising clk edges come this long after each input change
EDGE_AFTER_INPUT_NS = 5
# the trim search's capturing edge inside each sample pulse
SAMPLE_EDGE_NS = 65
# read points in a window, in the controller's time: trial code during the
# hold, held energy, decision before the sample edge, code after the sample
HOLD_READ_NS = 25
ENERGY_READ_NS = 50
ABOVE_READ_NS = 63
AFTER_READ_NS = 75

# apply window, then a settling and a deciding window for each of four bits
# and for the test of code 0
SEARCH_WINDOWS_MAX = 11


class SearchError(spice.SpiceError):
    """A closed-loop run that did not run, or whose record cannot be read."""


# ----------------------------------------------------------------------------
# Rule of the logic
# ----------------------------------------------------------------------------

def check_gains(gains_db):
    gains = [float(gain) for gain in gains_db]
    if len(gains) != len(CODES):
        raise ValueError(f"need a gain for each of the {len(CODES)} codes, got {len(gains)}")
    if not all(math.isfinite(gain) for gain in gains):
        raise ValueError("a gain is not finite")
    if any(after <= before for before, after in zip(gains, gains[1:])):
        raise ValueError("gain does not rise with code")
    return gains


def expected_code(gains_db, threshold_db=THRESHOLD_DB):
    """Code, pinned_low and pinned_high that the logic must give for these gains.

    The code is the largest whose gain is below the threshold, 0 if none
    is. The detector fires at or above the threshold.
    """
    gains = check_gains(gains_db)
    if not math.isfinite(threshold_db):
        raise ValueError("threshold is not finite")
    below = [code for code in CODES if gains[code] < threshold_db]
    if not below:
        return 0, True, False
    code = below[-1]
    return code, False, code == CODES[-1]


def expected_trials(gains_db, threshold_db=THRESHOLD_DB):
    """(trial code, detector fires) of each deciding window, in order."""
    gains = check_gains(gains_db)
    result = 0
    trials = []
    for bit in (3, 2, 1, 0):
        code = result | (1 << bit)
        above = gains[code] >= threshold_db
        trials.append((code, above))
        if not above:
            result = code
    if result == 0:
        trials.append((0, gains[0] >= threshold_db))
    return trials


# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Scenario:
    """Controller events of one run, in ns from its start."""
    name: str = "search"
    start_ns: int = 200
    start_again_ns: int = None
    reset_ns: tuple = None
    loads: tuple = ()
    idle_bursts: bool = False

    LOAD_KINDS = ("LOAD", "LOAD_BUSY", "LOAD_AFTER")

    @property
    def search_ns(self):
        """Start of the search whose windows are counted."""
        if self.reset_ns and self.start_again_ns:
            return self.start_again_ns
        return self.start_ns

    @property
    def apply_window(self):
        """Window whose sample applies the first trial code."""
        window = 1
        while window * WINDOW_NS + SAMPLE_EDGE_NS <= self.search_ns + EDGE_AFTER_INPUT_NS:
            window += 1
        return window

    @property
    def stop_ns(self):
        """End of the run should the pulse not end it, a window after the latest pulse window."""
        return (self.apply_window + SEARCH_WINDOWS_MAX + 1) * WINDOW_NS

    def defines(self):
        events = {"START_NS": self.start_ns}
        if self.start_again_ns is not None:
            events["START_AGAIN_NS"] = self.start_again_ns
        if self.reset_ns is not None:
            events["RESET_NS"], events["RESET_END_NS"] = self.reset_ns
        for kind, at, code in self.loads:
            if kind not in self.LOAD_KINDS:
                raise ValueError(f"unknown load {kind}")
            if code not in CODES:
                raise ValueError(f"load code {code} outside 0 to 15")
            events[f"{kind}_NS"] = at
            events[f"{kind}_CODE"] = code
        for name, at in events.items():
            if name.endswith("_NS") and (at <= 0 or at % 10):
                raise ValueError(f"{name} = {at} is not a positive whole 10 ns")
        flags = ["-DIDLE_BURSTS"] if self.idle_bursts else []
        return [f"-D{name}={value}" for name, value in events.items()] + flags


SEARCH = Scenario()


# ----------------------------------------------------------------------------
# Record of a run
# ----------------------------------------------------------------------------

RECORD_COLUMNS = ("trim3", "trim2", "trim1", "trim0", "busy", "done", "pinned_low",
                  "pinned_high", "sample", "above", "burst", "energy", "vctl", "envelope")
TRIM_BITS = ("trim3", "trim2", "trim1", "trim0")

# the probes sit at 0 or 1, and at 0.5 for an unknown level
LOW_LEVEL = 0.25
HIGH_LEVEL = 0.75


class Record:
    """The digital probes, the detector and the envelope on one uniform time grid."""

    def __init__(self, time, columns):
        self.time = time
        self.columns = columns
        self.step = float(time[1] - time[0])

    def index(self, at):
        position = (at - self.time[0]) / self.step
        if position < -1e-6 or position > len(self.time) - 1 + 1e-6:
            raise tone.WaveformError(f"{at * 1e9:.1f} ns lies outside the record")
        return int(round(position))

    def value(self, name, at):
        return float(self.columns[name][self.index(at)])

    def level(self, name, at):
        """0 or 1, or None where the probe shows an unknown level."""
        value = self.value(name, at)
        if value <= LOW_LEVEL:
            return 0
        if value >= HIGH_LEVEL:
            return 1
        return None

    def code(self, at):
        bits = [self.level(name, at) for name in TRIM_BITS]
        if None in bits:
            return None
        return sum(bit << (3 - index) for index, bit in enumerate(bits))

    def code_changes(self):
        """(time, code) at each grid point where the code differs from the one before."""
        changes = []
        previous = self.code(self.time[0])
        for index in range(1, len(self.time)):
            code = self.code(self.time[index])
            if code != previous:
                changes.append((float(self.time[index]), code))
                previous = code
        return changes

    def first_rise(self, name):
        """Time of the first grid point where the probe is high, or None."""
        high = np.flatnonzero(self.columns[name] >= HIGH_LEVEL)
        return float(self.time[high[0]]) if high.size else None


def read_record(path):
    """Record written by the deck: a line of names from time on, then rows of numbers."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise tone.WaveformError(f"cannot read {path}: {error}") from error
    if not lines:
        raise tone.WaveformError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise tone.WaveformError(f"{path}: first line names no time column")
    missing = [name for name in RECORD_COLUMNS if name not in names]
    if missing:
        raise tone.WaveformError(f"{path}: no column " + ", ".join(missing))
    if len(set(names)) != len(names):
        raise tone.WaveformError(f"{path}: a column is named twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise tone.WaveformError(f"{path} line {number}: {len(fields)} fields, "
                                     f"expected {len(names)}")
        try:
            rows.append([float(text) for text in fields])
        except ValueError as error:
            raise tone.WaveformError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if data.shape[0] < 2:
        raise tone.WaveformError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise tone.WaveformError(f"{path}: a value is not finite")
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0) or np.max(np.abs(steps - steps[0])) > 1e-6 * steps[0]:
        raise tone.WaveformError(f"{path}: time is not on a uniform rising grid")
    return Record(time, {name: data[:, index] for index, name in enumerate(names)})


# ----------------------------------------------------------------------------
# Windows and pulse
# ----------------------------------------------------------------------------

@dataclass
class Decision:
    window: int
    code: int
    above: int
    after: int
    detected_db: float


def probe_time(ns, offset_ns=0):
    """Record time, s, of an instant of the controller's own time."""
    return (ns + offset_ns + OUTPUT_DELAY_NS) * 1e-9


def decisions(record, threshold_db=THRESHOLD_DB, since_ns=0):
    """Each window after since_ns that carried a burst, read from the record."""
    found = []
    window = max(1, math.ceil(since_ns / WINDOW_NS))
    while probe_time(window * WINDOW_NS, AFTER_READ_NS) <= record.time[-1]:
        base = window * WINDOW_NS
        if record.level("burst", probe_time(base, HOLD_READ_NS)) != 0:
            energy = record.value("energy", probe_time(base, ENERGY_READ_NS))
            detected = threshold_db + 10 * math.log10(energy) if energy > 0 else -math.inf
            found.append(Decision(window, record.code(probe_time(base, HOLD_READ_NS)),
                                  record.level("above", probe_time(base, ABOVE_READ_NS)),
                                  record.code(probe_time(base, AFTER_READ_NS)), detected))
        window += 1
    return found


# ----------------------------------------------------------------------------
# Closed-loop run
# ----------------------------------------------------------------------------

@dataclass
class LoopResult:
    code: int
    done: int
    pinned_low: int
    pinned_high: int
    result_code: int
    done_ns: float
    decisions: list
    wave: Path
    pulse: Path
    gain_db: float
    steps: int
    record: Record = field(repr=False)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise SearchError(f"{name} is not on the PATH")
    return path


def compile_controller(folder, scenario):
    for source in (CONTROLLER, RTL):
        if not source.is_file():
            raise SearchError(f"missing source {source}")
    image = Path(folder) / IMAGE
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", "search_control", "-o", str(image)]
    command += scenario.defines() + [str(CONTROLLER), str(RTL)]
    compiled = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, stdin=subprocess.DEVNULL)
    if compiled.returncode != 0 or not image.is_file():
        raise SearchError(f"iverilog exited {compiled.returncode}: {compiled.stdout.strip()}")


def step_limit_path():
    if not STEP_LIMIT.is_file():
        raise SearchError(f"compiled step limiter {STEP_LIMIT} is missing (make model builds it)")
    return STEP_LIMIT.resolve()


def run_loop(corner, top=spice.TOP_CELL, osdi=(), stem="search_loop", scenario=SEARCH,
             threshold_db=THRESHOLD_DB):
    """One closed-loop run of the LNA that top defines; osdi lists its compiled models."""
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_controller(folder, scenario)
    params = dict(trim.SOURCE_GROUNDED, vs=trim.TONE_EMF, ftone=trim.FREQUENCY,
                  threshold_db=threshold_db, pulse_delay=decks.PULSE_DELAY_NS,
                  tstop=f"{scenario.stop_ns}n")
    wave, pulse = folder / f"{stem}_wave.txt", folder / f"{stem}_pulse.txt"
    for path in (folder / WAVE, folder / PULSE, wave, pulse):
        path.unlink(missing_ok=True)
    text = spice.run_batch(spice.compose(corner, DECK, params, top), folder, stem,
                           list(osdi) + [step_limit_path()])
    steps = int(spice.parse_figures(text, ["steps"])["steps"])

    if not (folder / WAVE).is_file():
        raise SearchError(f"{DECK} wrote no {WAVE} (log {folder / stem}.log)")
    (folder / WAVE).rename(wave)
    record = read_record(wave)
    end = float(record.time[-1])
    done_at = record.first_rise("done")

    # A run whose done rose a window or more before its end has reached the
    # pulse window, so its pulse record must be there.
    gain = None
    if (folder / PULSE).is_file():
        (folder / PULSE).rename(pulse)
        time, columns = tone.read_columns(pulse, ["vctl", "vout"])
        gain = decks.pulse_gain_db(time, columns["vctl"], columns["vout"], corner.vdd)
    elif done_at is not None and end - done_at > WINDOW_NS * 1e-9:
        raise SearchError(f"{DECK} wrote no {PULSE} after done rose (log {folder / stem}.log)")
    else:
        pulse = None

    return LoopResult(code=record.code(end), done=record.level("done", end),
                      pinned_low=record.level("pinned_low", end),
                      pinned_high=record.level("pinned_high", end),
                      result_code=record.code(done_at) if done_at is not None else None,
                      done_ns=done_at * 1e9 if done_at is not None else None,
                      decisions=decisions(record, threshold_db, scenario.search_ns),
                      wave=wave, pulse=pulse, gain_db=gain, steps=steps, record=record)


# ----------------------------------------------------------------------------
# Function bench: the whole LNA trims itself
# ----------------------------------------------------------------------------

def function(corner, result):
    """The logic's search on the LNA, then the pulse in the next window at its code.

    result is the Python search towards the detector's threshold, whose
    reference code is taken by the logic's own rule.
    """
    if result.target_db != THRESHOLD_DB:
        raise SearchError(f"reference search aimed at {result.target_db} dB, not at the "
                          f"threshold {THRESHOLD_DB} dB")
    loop = run_loop(corner)
    if loop.result_code is None or loop.gain_db is None:
        raise SearchError(f"the search gave no result and pulse within the run (record {loop.wave})")
    reference = trim.code_below(result)
    for decision in loop.decisions:
        print(f"window {decision.window}: code {decision.code}, detector "
              f"{decision.detected_db:.2f} dB, above {decision.above}, then code {decision.after}")
    return {"picked_code": loop.result_code,
            "gain_db": loop.gain_db,
            "python_code": reference,
            "code_gap": abs(loop.result_code - reference),
            "pinned_low": loop.pinned_low,
            "pinned_high": loop.pinned_high,
            "done_ns": loop.done_ns,
            "steps": loop.steps}


# ----------------------------------------------------------------------------
# Logic bench on the model
# ----------------------------------------------------------------------------

# Scaling the output tank's resistance moves the gain by the same dB at
# every code, so a case is placed by one shift of the model's own sweep.
SHIFTED_PARAMETER = "tank2_r"
PINNED_MARGIN_DB = 1.0


@dataclass(frozen=True)
class Case:
    name: str
    code: int
    pinned: str = ""
    scenario: Scenario = SEARCH


CASES = (
    Case("code_0", 0),
    Case("code_1", 1),
    Case("code_6", 6),
    Case("code_7", 7),
    Case("code_8", 8),
    Case("code_14", 14),
    Case("code_15", 15),
    Case("pinned_low", 0, "low"),
    Case("pinned_high", 15, "high"),
    Case("reset", 7, scenario=Scenario("reset", reset_ns=(2500, 2600), start_again_ns=2700)),
    Case("start_busy", 8, scenario=Scenario("start_busy", start_again_ns=3500)),
    Case("sample_idle", 1, scenario=Scenario("sample_idle", start_ns=2100, idle_bursts=True)),
    # the search ends in window 9 with four decisions, so the last load
    # falls between done and the pulse window
    Case("load", 14, scenario=Scenario("load", start_ns=500, loads=(
        ("LOAD", 300, 11), ("LOAD_BUSY", 2500, 3), ("LOAD_AFTER", 9300, 5)))),
)


def case_shift_db(case, gains, threshold_db=THRESHOLD_DB):
    """Gain shift that puts the threshold half a step above the case's code."""
    gains = check_gains(gains)
    if case.pinned == "low":
        return threshold_db - gains[0] + PINNED_MARGIN_DB
    if case.pinned == "high":
        return threshold_db - gains[-1] - PINNED_MARGIN_DB
    if case.code == CODES[-1]:
        return threshold_db - gains[-1] - (gains[-1] - gains[-2]) / 2
    return threshold_db - (gains[case.code] + gains[case.code + 1]) / 2


def intended(case):
    return case.code, case.pinned == "low", case.pinned == "high" or case.code == CODES[-1]


def model_gains(corner, params, stem, osdi):
    """The model's 7.9 GHz gain at each code, with its card written beside."""
    top = Path(corner.folder) / f"{stem}_model.spice"
    return top, agreement.model_sweep(corner, params, top, osdi, f"{stem}_codes")


def scenario_failures(case, result):
    """Checks of the events that the case's controller adds."""
    record = result.record
    scenario = case.scenario
    failures = []

    def expect(what, got, wanted):
        if got != wanted:
            failures.append(f"{what} {got}, expected {wanted}")

    if scenario.reset_ns:
        reset = scenario.reset_ns[0]
        if record.code(probe_time(reset, -10)) == RESET_CODE:
            failures.append(f"code was already {RESET_CODE} before the reset")
        expect("code after reset", record.code(probe_time(reset, 2)), RESET_CODE)
        expect("busy after reset", record.level("busy", probe_time(reset, 2)), 0)
        expect("done after reset", record.level("done", probe_time(reset, 2)), 0)
    if scenario.start_again_ns and not scenario.reset_ns:
        expect("busy at the second start", record.level("busy", probe_time(scenario.start_again_ns, -10)), 1)
    if scenario.idle_bursts:
        for window in range(1, scenario.apply_window):
            base = window * WINDOW_NS
            expect(f"above at idle sample {window}", record.level("above", probe_time(base, ABOVE_READ_NS)), 1)
            expect(f"code after idle sample {window}", record.code(probe_time(base, AFTER_READ_NS)), RESET_CODE)
            expect(f"busy after idle sample {window}", record.level("busy", probe_time(base, AFTER_READ_NS)), 0)
            expect(f"done after idle sample {window}", record.level("done", probe_time(base, AFTER_READ_NS)), 0)
    for kind, when, code in scenario.loads:
        before = record.code(probe_time(when, -10))
        if kind == "LOAD_BUSY":
            expect("busy at the load", record.level("busy", probe_time(when, -10)), 1)
            expect("code after a load while busy", record.code(probe_time(when, 20)), before)
        else:
            expect(f"code after {kind.lower()}", record.code(probe_time(when, 20)), code)
            expect(f"done after {kind.lower()}", record.level("done", probe_time(when, 20)), 0)
    return failures


def final_expectation(case, code, low, high):
    """Code, done and pinned flags at the end of the run."""
    after = [load for load in case.scenario.loads if load[0] == "LOAD_AFTER"]
    if after:
        return after[-1][2], 0, 0, 0
    return code, 1, int(low), int(high)


# a trial's mark in the printed line: the detector fired, or did not
MARKS = {1: "+", 0: "-"}


def run_case(corner, case, base_params, base_gains, osdi, threshold_db=THRESHOLD_DB):
    """One case; returns its failures and the line that describes it."""
    shift = case_shift_db(case, base_gains, threshold_db)
    params = dict(base_params)
    params[SHIFTED_PARAMETER] *= 10 ** (shift / 20)
    stem = f"search_{case.name}"
    top, gains = model_gains(corner, params, stem, osdi)
    code, low, high = expected_code(gains, threshold_db)
    trials = [(trial, int(above)) for trial, above in expected_trials(gains, threshold_db)]
    result = run_loop(corner, top, osdi, stem, case.scenario, threshold_db)

    failures = []
    if (code, low, high) != intended(case):
        failures.append(f"the shift gave code {code} low {int(low)} high {int(high)}")
    if result.result_code != code:
        failures.append(f"result code {result.result_code}, expected {code}")
    got = [(decision.code, decision.above) for decision in result.decisions]
    if got != trials:
        failures.append(f"windows {got}, expected {trials}")
    final = (result.code, result.done, result.pinned_low, result.pinned_high)
    wanted = final_expectation(case, code, low, high)
    if final != wanted:
        failures.append("final code, done, low, high {} {} {} {}, expected {} {} {} {}"
                        .format(*final, *wanted))
    if result.gain_db is None:
        failures.append("no pulse window")
    failures += scenario_failures(case, result)

    errors = [abs(decision.detected_db - gains[decision.code]) for decision in result.decisions
              if decision.code is not None]
    margin = min(abs(gains[trial] - threshold_db) for trial, _ in trials)
    pulse = "none" if result.gain_db is None else f"{result.gain_db:.2f} dB"
    line = (f"case {case.name}: shift {shift:+.2f} dB; expected code {code} low {int(low)} "
            f"high {int(high)}, end {wanted[0]} done {wanted[1]}; got code {result.result_code}, "
            f"end {final[0]} done {final[1]} low {final[2]} high {final[3]}; trials "
            + " ".join(f"{trial}{MARKS.get(above, '?')}" for trial, above in got)
            + f"; margin {margin:.2f} dB; pulse {pulse}; {result.steps} steps; "
            + ("pass" if not failures else "FAIL: " + "; ".join(failures)))
    return failures, line, max(errors, default=math.nan)


def logic_bench(corner, cases=CASES, threshold_db=THRESHOLD_DB):
    """Model parameters from the tt block runs, then every case; returns the printed lines."""
    params, _ = agreement.measured_parameters(corner, decks.NOMINAL_CODE)
    osdi = [vamodel.osdi_path()]
    _, base_gains = model_gains(corner, params, "search_base", osdi)

    lines, failed, detector_error = [], 0, 0.0
    for case in cases:
        failures, line, error = run_case(corner, case, params, base_gains, osdi, threshold_db)
        lines.append(line)
        failed += bool(failures)
        if math.isfinite(error):
            detector_error = max(detector_error, error)
    lines += [f"failures = {failed}", f"cases = {len(cases)}",
              f"detector_error_db = {detector_error:.4g}"]
    return lines


def main(argv):
    if len(argv) != 2 or argv[1] != "logic":
        print("usage: python3 -m goslna.search logic", file=sys.stderr)
        return 2
    try:
        lines = logic_bench(spice.Corner())
    except (spice.SpiceError, tone.WaveformError, ValueError, OSError) as error:
        print(f"search_logic: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
