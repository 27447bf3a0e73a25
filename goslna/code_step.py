# ----------------------------------------------------------------------------
# code_step.py    Trim DAC settling after code changes
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import spice, tone, trim

# Codes in order. The change 14 to 8 only sets up 8 to 4.
SEQUENCE = (6, 8, 12, 14, 8, 4)
MEASURED = ((6, 8), (8, 12), (12, 14), (8, 4))
OUTPUTS = ("vb1", "vb2")

# The code changes at the clk edge inside sample (65 ns) and reaches the
# DAC 1 ns later. The search lets one window pass after a change and
# decides in the next, whose detector averages from 20 to 30 ns.
WINDOW_NS = 1000.0
CHANGE_NS = 66.0
HOLD_WINDOWS = 4
DECIDE_NS = (2 * WINDOW_NS + 20.0 - CHANGE_NS, 2 * WINDOW_NS + 30.0 - CHANGE_NS)
EDGE_NS = 0.1

# The settled value of a code is its output 10 ns before the next change.
# It must have moved by less than STEADY_STEPS over the last window, and lie
# within LEVEL_STEPS of the operating point at that code.
SETTLED_NS = HOLD_WINDOWS * WINDOW_NS - 10.0
STEADY_STEPS = 0.01
LEVEL_STEPS = 0.25


def change_times_ns():
    return [(1 + HOLD_WINDOWS * index) * WINDOW_NS + CHANGE_NS
            for index in range(len(SEQUENCE) - 1)]


def deck_params():
    times = change_times_ns()
    params = dict(trim.SOURCE_GROUNDED)
    params.update({f"c{index}": code for index, code in enumerate(SEQUENCE)})
    params.update({f"t{index + 1}": f"{time:g}n" for index, time in enumerate(times)})
    params["tedge"] = f"{EDGE_NS * 1e3:g}p"
    params["tstop"] = f"{times[-1] + HOLD_WINDOWS * WINDOW_NS:g}n"
    return params


# ----------------------------------------------------------------------------
# Steps and residuals
# ----------------------------------------------------------------------------

def code_step(levels, code):
    """The smaller of the two steps next to code, from the settled outputs of all codes."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(trim.CODES),) or not np.all(np.isfinite(levels)):
        raise tone.WaveformError(f"need {len(trim.CODES)} finite settled levels")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise tone.WaveformError("settled output is not monotonic in the code")
    if code not in trim.CODES:
        raise tone.WaveformError(f"code {code} outside 0 to 15")
    beside = [abs(steps[index]) for index in (code - 1, code) if 0 <= index < steps.size]
    return float(min(beside))


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise tone.WaveformError(f"{at * 1e9:.1f} ns outside the waveform")
    return float(np.interp(at, time, values))


def residual_steps(time, values, change, settled, step):
    """Largest distance from settled over the deciding window after change, in steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise tone.WaveformError("time and values must be equal 1-D arrays")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(values)):
        raise tone.WaveformError("waveform time does not increase or holds a non-number")
    if not step > 0:
        raise tone.WaveformError("code step must be positive")
    begin, end = (change + offset * 1e-9 for offset in DECIDE_NS)
    if not (time[0] <= begin and end <= time[-1]):
        raise tone.WaveformError("deciding window outside the waveform")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    return float(np.max(np.abs(np.interp(points, time, values) - settled)) / step)


def settled_value(time, values, change, step):
    """Output at the end of the hold after change, once it has stopped moving."""
    settled = value_at(time, values, change + SETTLED_NS * 1e-9)
    earlier = value_at(time, values, change + (SETTLED_NS - WINDOW_NS) * 1e-9)
    if abs(settled - earlier) > STEADY_STEPS * step:
        raise tone.WaveformError(f"output still moves by {abs(settled - earlier) / step:.3g} "
                                 "steps over the last window of its hold")
    return settled


def figures(time, wave, levels):
    """Residual at the deciding window of each measured change, per output, in steps."""
    changes = dict(zip(zip(SEQUENCE, SEQUENCE[1:]), change_times_ns()))
    result = {}
    level_error = 0.0
    for before, after in MEASURED:
        change = changes[(before, after)] * 1e-9
        for output in OUTPUTS:
            step = code_step(levels[output], after)
            settled = settled_value(time, wave[output], change, step)
            error = abs(settled - levels[output][after]) / step
            if error > LEVEL_STEPS:
                raise tone.WaveformError(f"{output} held at code {after} lies {error:.3g} steps "
                                         "from its operating point")
            level_error = max(level_error, error)
            result[f"residual_{before}_{after}_{output}_steps"] = residual_steps(
                time, wave[output], change, settled, step)
    result["residual_max_steps"] = max(result.values())
    result["level_error_max_steps"] = level_error
    return result


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def levels_from_output(text):
    """Settled outputs at every code, from the operating points that the deck prints."""
    names = [f"level_{output}_{code}" for output in OUTPUTS for code in trim.CODES]
    printed = spice.parse_figures(text, names)
    return {output: [printed[f"level_{output}_{code}"] for code in trim.CODES]
            for output in OUTPUTS}


def run(corner):
    wave_file = corner.folder / "code_step_wave.txt"
    wave_file.unlink(missing_ok=True)
    text = spice.run_batch(spice.compose(corner, "code_step", deck_params()),
                           corner.folder, "code_step")
    levels = levels_from_output(text)
    time, wave = tone.read_columns(wave_file, list(OUTPUTS))
    return figures(time, wave, levels)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m goslna.code_step", file=sys.stderr)
        return 2
    try:
        result = run(spice.Corner())
    except (spice.SpiceError, tone.WaveformError) as error:
        print(f"code_step: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
