# ----------------------------------------------------------------------------
# trim.py    Trim code search by a 7.9 GHz tone
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from . import spice, tone

TARGET_DB = 28.5
BASE_UNITS = 15     # N0 of the trim DAC, I_bias = I_unit·(N0 + code)

# Probes placed by interpolation; the rest bisect, so that a gain far from
# the expected shape costs at most three probes more than bisection alone
INTERPOLATED_PROBES = 5
FREQUENCY = 7.9e9
CODES = range(16)
TONE_EMF = 400e-6
SOURCE_GROUNDED = {"nsign": -1, "rref": 1e-3}

# Search transient: started from the on-state operating point, the tone
# switches on at t = 0. Its gain read from 1.0 ns on lies within 0.01 dB of
# one read from 2.5 ns on, and a 4 ps step already reads 0.26 dB low.
STEP = 2.5e-12
WINDOW_START = 1.0e-9
WINDOW_PERIODS = 8

# Operating point of a search run. The outputs sit at vdd less the load
# coils' IR drop (about 30 mV), and the on current stays within half to
# twice the 4.5 mA budget from code 0 to code 15 at every corner.
PROBE_VECTORS = ["vout", "outp", "outn", "vdd", "isupply"]
OUTPUT_DROP_MAX = 0.1
SUPPLY_RANGE = (2.25e-3, 9e-3)


class TrimError(RuntimeError):
    """A search that cannot give a code."""


@dataclass
class TrimResult:
    code: int
    gain_db: float
    target_db: float
    pinned: str = ""
    probes: dict = field(default_factory=dict)

    @property
    def offset_db(self):
        return self.gain_db - self.target_db

    def message(self):
        if self.pinned == "high":
            return (f"trim pinned at code 15: gain {self.gain_db:.2f} dB is "
                    f"{-self.offset_db:.2f} dB below the {self.target_db} dB target")
        if self.pinned == "low":
            return (f"trim pinned at code 0: gain {self.gain_db:.2f} dB is "
                    f"{self.offset_db:.2f} dB above the {self.target_db} dB target")
        return f"trim code {self.code}: gain {self.gain_db:.2f} dB, offset {self.offset_db:+.2f} dB"


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def pick_code(measure, target=TARGET_DB):
    """The code whose gain lies closest to target, gain rising with code.

    measure(code) returns the gain in dB. The ends are probed first, so a
    target outside the range pins the code and says so. The bracket is then
    narrowed at the code that interpolation points to, and bisected once
    interpolation has had its probes.
    """
    if not math.isfinite(target):
        raise TrimError(f"target {target} is not a number")
    probes = {}

    def probe(code):
        if code not in probes:
            gain = measure(code)
            if not isinstance(gain, (int, float)) or not math.isfinite(gain):
                raise TrimError(f"gain at code {code} is not a number: {gain!r}")
            probes[code] = float(gain)
        return probes[code]

    low, high = CODES[0], CODES[-1]
    if not probe(high) > probe(low):
        raise TrimError(f"gain does not rise with code: {probes[low]:.2f} dB at code {low}, "
                        f"{probes[high]:.2f} dB at code {high}")
    if target <= probes[low]:
        return TrimResult(low, probes[low], target, "low", probes)
    if target >= probes[high]:
        return TrimResult(high, probes[high], target, "high", probes)

    while high - low > 1:
        if len(probes) < INTERPOLATED_PROBES:
            middle = interpolate(low, high, probes[low], probes[high], target)
        else:
            middle = (low + high) // 2
        gain = probe(middle)
        if not probes[low] <= gain <= probes[high]:
            raise TrimError(f"gain is not monotonic in code: {gain:.2f} dB at code {middle} "
                            f"outside {probes[low]:.2f} to {probes[high]:.2f} dB")
        if gain < target:
            low = middle
        else:
            high = middle

    if target - probes[low] <= probes[high] - target:
        code = low
    else:
        code = high
    return TrimResult(code, probes[code], target, "", probes)


def code_below(result):
    """Largest code whose gain lies below the result's target, from its probes.

    A search ends on a bracket of adjacent probed codes, so this is the
    bracket's lower code. It is 0 when the search pinned low and 15 when it
    pinned high, as the on-chip search's rule gives.
    """
    gains = result.probes
    if not gains or any(code not in CODES for code in gains):
        raise TrimError("search result without probes of valid codes")
    if result.pinned == "low":
        return CODES[0]
    below = [code for code, gain in gains.items() if gain < result.target_db]
    if not below:
        raise TrimError("no probed code lies below the target of an unpinned search")
    code = max(below)
    above = [other for other, gain in gains.items() if gain >= result.target_db]
    if code != CODES[-1] and (not above or min(above) != code + 1):
        raise TrimError(f"the probes do not bracket the target next to code {code}")
    return code


def interpolate(low, high, gain_low, gain_high, target):
    """Code between low and high where the gain would reach target.

    Gain in dB goes nearly linearly with the log of the bias current, which
    is I_unit·(BASE_UNITS + code), so the interpolation is done in that.
    """
    span = [math.log(BASE_UNITS + code) for code in (low, high)]
    fraction = (target - gain_low) / (gain_high - gain_low)
    estimate = math.exp(span[0] + fraction * (span[1] - span[0])) - BASE_UNITS
    return min(max(round(estimate), low + 1), high - 1)


def trim_levels(code, vdd):
    if code not in CODES:
        raise TrimError(f"code {code} outside 0 to 15")
    return {f"vtrim{bit}": vdd * ((code >> bit) & 1) for bit in range(4)}


# ----------------------------------------------------------------------------
# Tone gain in one ngspice session
# ----------------------------------------------------------------------------

def check_operating_point(columns):
    """Refuse a search run whose LNA is not in its on state."""
    vdd = float(np.mean(columns["vdd"]))
    for name in ("outp", "outn"):
        drop = vdd - float(np.mean(columns[name]))
        if not 0 <= drop <= OUTPUT_DROP_MAX:
            raise TrimError(f"{name} sits {drop * 1e3:.0f} mV below vdd, outside 0 to "
                            f"{OUTPUT_DROP_MAX * 1e3:.0f} mV")
    current = float(np.mean(columns["isupply"]))
    low, high = SUPPLY_RANGE
    if not low <= current <= high:
        raise TrimError(f"supply current {current * 1e3:.2f} mA outside "
                        f"{low * 1e3:.2f} to {high * 1e3:.2f} mA")


def gain_from_probe(path):
    """Tone gain in dB from one search transient, after its operating point is checked."""
    time, columns = tone.read_columns(path, PROBE_VECTORS)
    check_operating_point(columns)
    amplitude = tone.tone_amplitude(time, columns["vout"], FREQUENCY,
                                    WINDOW_START, WINDOW_PERIODS)
    # 60 dB below the source is taken as no output at all
    if amplitude < 1e-3 * TONE_EMF / 2:
        raise TrimError(f"no tone at the output in {path}")
    return 20 * math.log10(amplitude / (TONE_EMF / 2))


def search(corner, target=TARGET_DB, extra_codes=(), top=spice.TOP_CELL, osdi=(), stem="trim_search"):
    """The trim code of the LNA that top defines, transistors unless a model is given."""
    stop = WINDOW_START + WINDOW_PERIODS / FREQUENCY
    deck = spice.compose(corner, "trim_search",
                         dict(SOURCE_GROUNDED, code=0, vs=TONE_EMF, ftone=FREQUENCY), top)
    probe_file = corner.folder / f"{stem}_probe.txt"

    with spice.Session(deck, corner.folder, stem, osdi) as session:
        def measure(code):
            alters = [f"alter {source} dc={level:.6g}"
                      for source, level in trim_levels(code, corner.vdd).items()]
            if probe_file.exists():
                probe_file.unlink()
            # a recovered singular point is accepted because the probe's
            # operating point is checked before its gain is read
            session.command(*alters,
                            f"tran {STEP:.4g} {stop:.6g} {WINDOW_START - 2 * STEP:.6g} {STEP:.4g}",
                            "linearize v(outp) v(outn) v(vddi) v(vssi) i(vboard)",
                            f"wrdata {probe_file.name} v(outp)-v(outn) v(outp)-v(vssi) "
                            "v(outn)-v(vssi) v(vddi)-v(vssi) 0-i(vboard)",
                            "destroy all", allow_recovered=True)
            return gain_from_probe(probe_file)

        result = pick_code(measure, target)
        for code in extra_codes:
            if code not in result.probes:
                result.probes[code] = measure(code)
        return result
