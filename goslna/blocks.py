# ----------------------------------------------------------------------------
# blocks.py    Block simulations for the behavioural model's parameters
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np

from . import decks, fit, spice, tone, trim, twoport, vamodel

CODES = list(trim.CODES)
BITS = 4
SWEEP_POINTS = 5

# Compression runs of the stages: the drive steps every 1 ns, 15 times, up
# to a differential amplitude past the 1 dB point at every corner (V)
COMPRESSION_DRIVE = 1.6
COMPRESSION_STEP = 1e-9
COMPRESSION_STEPS = 15

# Turn-on windows, in ns of the deck's time. Vctrl rises at 1 ns.
BEFORE_WINDOW_NS = (0.2, 0.9)
FINAL_WINDOW_NS = decks.FINAL_WINDOW_NS
KICK_END_NS = 15.0
TURN_ON_VECTORS = ["vctl", "vcas", "stage1", "stage2", "supply"]

# An operating point that only a transient reached is no DC result
UNCONVERGED = re.compile(r"transient op started", re.IGNORECASE)


class BlockError(spice.SpiceError):
    """A block simulation whose result cannot be used."""


def run(corner, name, code, expected=(), extra=None, writes=(), includes=()):
    figures = decks.deck_figures(corner, name, code, list(expected), extra, writes=writes,
                                 includes=includes)
    log = corner.folder / f"{name}.log"
    if UNCONVERGED.search(log.read_text()):
        raise BlockError(f"{name}: an operating point needed a transient (log {log})")
    return figures


# ----------------------------------------------------------------------------
# Wiring of the macro
# ----------------------------------------------------------------------------

# RF nets of lna_core in the port order of the wiring subcircuit, which
# ends in its ground
RF_NETS = ("rfp", "rfn", "n1p", "n1n", "g1p", "g1n", "s1p", "s1n", "d1p", "d1n",
           "g2p", "g2n", "outp", "outn")
GROUND = "vss"
MACRO = "lna_core"
MACRO_SCHEMATIC = spice.ROOT / "circuits" / "lna_core.spice"
DRAWN_STAGES = ("lna_stage1", "lna_stage2")
WIRING_CELL = "lna_wiring"
WIRING_FILE = "lna_wiring.spice"

# Residuals under 0.1 aF are the rounding of two extractions, and are left out
WIRING_FLOOR = 1e-19


def stage_instances(schematic=MACRO_SCHEMATIC, cells=DRAWN_STAGES):
    """Instance name and nets of each drawn stage where the macro's schematic places it."""
    body = spice.subcircuits(schematic, [MACRO])[MACRO][1]
    instances = {}
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] in cells:
            if words[-1] in instances:
                raise BlockError(f"{schematic}: {MACRO} places {words[-1]} twice")
            instances[words[-1]] = (words[0], words[1:-1])
    missing = [cell for cell in cells if cell not in instances]
    if missing:
        raise BlockError(f"{schematic}: {MACRO} places no " + ", ".join(missing))
    return instances


def cell_in_macro(pairs, ports, instance, nets):
    """A cell's capacitances under the flat macro's names: each port as the
    net that it connects to, and an internal net behind the instance name
    (x1p of xstage1 is xstage1_x1p)."""
    if len(ports) != len(nets):
        raise BlockError(f"{instance} connects {len(nets)} nets to {len(ports)} ports")
    names = dict(zip(ports, nets))
    renamed = {}
    for pair, value in pairs.items():
        first, second = sorted(names.get(net, f"{instance}_{net}") for net in pair)
        if first != second:
            renamed[(first, second)] = renamed.get((first, second), 0.0) + value
    return renamed


def net_wiring(coupling, ground, net):
    """Wiring capacitance of one net, to ground and to the other nets."""
    return ground[net] + sum(value for pair, value in coupling.items() if net in pair)


def wiring(macro, cells, nets=RF_NETS):
    """Capacitance of the macro's wiring on nets: the macro's extracted pairs less the cells'.

    A residual between two of the nets stays between them, and one to any
    other net is taken to ground. Returns ({pair: F}, {net: F to ground}).
    """
    present = {net for pair in macro for net in pair}
    absent = sorted({net for cell in cells for pair in cell for net in pair} - present)
    if absent:
        raise BlockError("cell nets missing from the macro's extraction: " + ", ".join(absent))
    missing = [net for net in nets if net not in present]
    if missing:
        raise BlockError("nets missing from the macro's extraction: " + ", ".join(missing))

    residual = dict(macro)
    for cell in cells:
        for pair, value in cell.items():
            residual[pair] = residual.get(pair, 0.0) - value

    coupling = {}
    ground = dict.fromkeys(nets, 0.0)
    for (first, second), value in residual.items():
        if first in ground and second in ground:
            coupling[(first, second)] = value
        elif first in ground:
            ground[first] += value
        elif second in ground:
            ground[second] += value
    coupling = {pair: value for pair, value in coupling.items() if abs(value) >= WIRING_FLOOR}

    for net in nets:
        total = net_wiring(coupling, ground, net)
        if total < -WIRING_FLOOR:
            raise BlockError(f"{net} holds {-1e15 * total:.3g} fF less in the macro "
                             "than in its cells")
    return coupling, ground


def wiring_deck(coupling, ground, nets=RF_NETS):
    """The wiring as the subcircuit lna_wiring, its ports nets then ground."""
    elements = [(f"C{net}", net, GROUND, value) for net, value in ground.items()
                if abs(value) >= WIRING_FLOOR]
    elements += [(f"C{first}_{second}", first, second, value)
                 for (first, second), value in sorted(coupling.items())]
    lines = ["* " + "-" * 76,
             f"* {WIRING_FILE}    Wiring of {MACRO} on its RF nets",
             "* " + "-" * 76,
             "",
             f".subckt {WIRING_CELL} {' '.join(nets)} {GROUND}"]
    lines += [f"{name:<12} {first:<5} {second:<5} {value:.6e}"
              for name, first, second, value in elements]
    lines.append(f".ends {WIRING_CELL}")
    return "\n".join(lines) + "\n"


def wiring_names(nets=RF_NETS):
    return [f"wiring_{net}_ff" for net in nets]


def wiring_figures(coupling, ground, nets=RF_NETS):
    """Wiring capacitance of each net in fF."""
    return {name: 1e15 * net_wiring(coupling, ground, net)
            for name, net in zip(wiring_names(nets), nets)}


def macro_wiring(corner):
    """The macro's wiring from this run's netlist, written into the run's folder."""
    netlist = spice.subcircuits(corner.netlist, (MACRO,) + DRAWN_STAGES)
    macro = spice.capacitances(netlist[MACRO][1])
    cells = []
    for cell, (instance, nets) in stage_instances().items():
        ports, body = netlist[cell]
        cells.append(cell_in_macro(spice.capacitances(body), ports, instance, nets))
    coupling, ground = wiring(macro, cells)
    path = corner.folder / WIRING_FILE
    path.write_text(wiring_deck(coupling, ground))
    return path, wiring_figures(coupling, ground)


# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------

DAC_QUANTITIES = ("dac1", "dac2", "stage1", "stage2", "iref", "viref")


def dac_block(corner, code):
    names = [f"{quantity}_{each}" for quantity in DAC_QUANTITIES for each in CODES]
    figures = run(corner, "model_dac", code, names)
    series = {quantity: np.array([figures[f"{quantity}_{each}"] for each in CODES])
              for quantity in DAC_QUANTITIES}
    if np.any(series["iref"] <= 0) or np.any(series["viref"] <= 0):
        raise BlockError("reference current or voltage is not positive")

    result = {"iref_i": float(series["iref"][code]),
              "iref_r": float(series["viref"][code] / series["iref"][code])}
    extra = {}
    for output in (1, 2):
        currents = series[f"dac{output}"]
        offset, weights, misfit = fit.bit_weights(CODES, currents, BITS)
        result[f"dac{output}_i0"] = offset
        for bit, weight in enumerate(weights):
            result[f"dac{output}_w{bit}"] = weight
        extra[f"dac{output}_misfit"] = misfit
        extra[f"dac{output}_code_current"] = float(currents[code])
        extra[f"dac{output}_stage_ratio"] = float(series[f"stage{output}"][code] / currents[code])

        # copy ratio against DAC current, which the replica's degeneration bends
        exponent, misfit = fit.power_exponent(currents, series[f"stage{output}"] / currents)
        result[f"ratio{output}_q"] = exponent
        result[f"ratio{output}_iref"] = float(currents[code])
        extra[f"ratio{output}_misfit_db"] = misfit
        for each in CODES:
            extra[f"dac{output}_current_{each}"] = float(currents[each])
    return result, extra


# ----------------------------------------------------------------------------
# Gain stages
# ----------------------------------------------------------------------------

def stage_block(corner, stage, code, dac_currents, wiring_file):
    """gm, its bias law, tank and compression of one stage at the code's bias."""
    name = f"model_stage{stage}"
    written = [f"{name}_ac.txt", f"{name}_tran.txt"]
    own = dac_currents[stage][code]
    params = {"ibias1": dac_currents[1][code], "ibias2": dac_currents[2][code],
              "ilow": dac_currents[stage][0], "ihigh": dac_currents[stage][-1],
              "ramp": COMPRESSION_DRIVE}
    names = ["stage_current"] + [f"sweep_{quantity}_{index}" for quantity in ("current", "gm")
                                 for index in range(SWEEP_POINTS)]
    if stage == 2:
        names.append("output_drop")
    figures = run(corner, name, code, names, params, written, [wiring_file])

    frequency, ac = twoport.read_ac(corner.folder / written[0], ["vtank", "idrain", "vgate"])
    gm = abs(fit.sample_at(frequency, ac["idrain"] / ac["vgate"], fit.FREQUENCY))
    # The tank is fitted to the stage's voltage gain over |gm(7.9 GHz)|, so
    # that the model's real gm with this tank keeps the gain's shape over
    # the band, where gm itself falls as the transimpedance rises.
    transimpedance = -(ac["vtank"] / ac["vgate"]) / gm
    tank = fit.tank_fit(frequency, transimpedance)

    sweep_current = [figures[f"sweep_current_{index}"] for index in range(SWEEP_POINTS)]
    sweep_gm = [figures[f"sweep_gm_{index}"] for index in range(SWEEP_POINTS)]
    exponent, law_misfit = fit.power_exponent(sweep_current, sweep_gm)

    time, wave = tone.read_columns(corner.folder / written[1], ["vgate", "vtank"])
    point, _ = fit.stepped_compression(time, wave["vgate"], wave["vtank"], fit.FREQUENCY,
                                       COMPRESSION_STEP, COMPRESSION_STEPS)

    # The ratio is taken here rather than in the DAC block, because here the
    # sources sit on the degeneration coils as in the LNA. With them at vss
    # stage 1 carried 3% more current at tt.
    current = figures["stage_current"]
    if current <= 0:
        raise BlockError(f"stage {stage} carries no current")
    result = {f"stage{stage}_gm": gm,
              f"stage{stage}_iref": current,
              f"stage{stage}_p": exponent,
              f"stage{stage}_isat": fit.rf_saturation_current(gm, point),
              f"ratio{stage}": current / own,
              f"tank{stage}_r": tank["r"],
              f"tank{stage}_f0": tank["f0"],
              f"tank{stage}_q": tank["q"]}
    if stage == 2:
        if figures["output_drop"] <= 0:
            raise BlockError("outputs sit above vdd")
        result["tank2_rdc"] = figures["output_drop"] / current
    extra = {f"tank{stage}_misfit_db": tank["misfit_db"],
             f"stage{stage}_law_misfit_db": law_misfit,
             f"stage{stage}_compression_v": point,
             f"stage{stage}_gain_db": float(20 * np.log10(gm * abs(
                 fit.sample_at(frequency, transimpedance, fit.FREQUENCY))))}
    return result, extra


# ----------------------------------------------------------------------------
# Input ladder
# ----------------------------------------------------------------------------

def ladder_block(corner, code, dac_currents, wiring_file):
    written = ["model_ladder_ac.txt"]
    params = {"ibias1": dac_currents[1][code], "ibias2": dac_currents[2][code]}
    run(corner, "model_ladder", code, (), params, written, [wiring_file])
    frequency, ac = twoport.read_ac(corner.folder / written[0], ["ladder"])
    first, second, misfit = fit.ladder_fit(frequency, ac["ladder"])
    result = {}
    for label, biquad in (("a", first), ("b", second)):
        for key in ("n0", "n1", "n2", "d1", "d2"):
            result[f"lad_{label}_{key}"] = biquad[key]
    reference = abs(fit.sample_at(frequency, ac["ladder"], fit.FREQUENCY))
    return result, {"ladder_misfit_db": misfit, "ladder_gain_db": float(20 * np.log10(reference))}


# ----------------------------------------------------------------------------
# Turn-on
# ----------------------------------------------------------------------------

def turn_on(time, wave, vdd, reference_current):
    """Switch, stage and supply parameters from the turn-on waveforms."""
    missing = [name for name in TURN_ON_VECTORS if name not in wave]
    if missing:
        raise BlockError("turn-on waveform lacks " + ", ".join(missing))
    time = np.asarray(time, dtype=float)
    edge = tone.rising_edge(time, wave["vctl"], vdd / 2)
    before = [t * 1e-9 for t in BEFORE_WINDOW_NS]
    after = [t * 1e-9 for t in FINAL_WINDOW_NS]
    if not before[1] < edge < after[0]:
        raise BlockError("Vctrl edge lies outside the windows")

    def levels(values):
        return (decks.window_mean(time, values, *before), decks.window_mean(time, values, *after))

    result, extra = {}, {}
    initial, final = levels(wave["vcas"])
    cas_low, cas_high = fit.rise_time(time, wave["vcas"], initial, final)
    onset = fit.rise_time(time, wave["vcas"], initial, final, 0.5, 0.9)[0]
    result["sw_tau"] = (cas_high - cas_low) / fit.TWO_LAG_RISE
    extra["cas_rise_ps"] = 1e12 * (cas_high - cas_low)
    extra["cas_delay_ps"] = float(1e12 * (onset - edge))

    step = float(time[1] - time[0])
    period = 1 / (trim.FREQUENCY * step)
    for stage in (1, 2):
        current = wave[f"stage{stage}"]
        initial, final = levels(current)
        low, high = fit.rise_time(time, current, initial, final)
        on_tau = (high - low) / fit.ONE_LAG_RISE

        # The tank rings in its coil current at turn-on, so the deviation is
        # smoothed over two periods at 7.9 GHz and read from one period after
        # the rise, where the smoothing no longer reaches back into it.
        deviation = fit.smooth(current, period) / final - 1
        window = (time >= high + period * step) & (time <= KICK_END_NS * 1e-9)
        amplitude, kick_tau, misfit = fit.exponential_decay(time[window], deviation[window], onset)
        resolved = fit.decay_resolved(time[window], onset, amplitude, kick_tau, misfit)
        if resolved:
            kick = amplitude
        else:
            # A kick lost in the supply ring, which the model does not
            # have, is left out. Its time constant is then the window's
            # span, the longest that the window can show.
            kick = 0.0
            kick_tau = float(time[window][-1] - time[window][0])
        result[f"on{stage}_tau"] = on_tau
        result[f"kick{stage}_a"] = kick
        result[f"kick{stage}_tau"] = kick_tau
        extra[f"stage{stage}_rise_ps"] = 1e12 * (high - low)
        extra[f"kick{stage}_resolved"] = int(resolved)
        extra[f"kick{stage}_misfit"] = misfit

    # the reference is drawn from the supply but enters the model at iref
    supply_before, supply_after = levels(wave["supply"])
    result["sup_off"] = supply_before - reference_current
    extra["supply_off_ua"] = 1e6 * supply_before
    extra["supply_on_ma"] = 1e3 * supply_after
    if result["sup_off"] <= 0:
        raise BlockError("supply draws less than the reference while off")
    return result, extra


def turn_on_block(corner, code, reference_current):
    written = ["model_turnon_wave.txt"]
    run(corner, "model_turnon", code, (), None, written)
    time, wave = tone.read_columns(corner.folder / written[0], TURN_ON_VECTORS)
    tone.check_uniform(time, wave["vcas"])
    return turn_on(time, wave, corner.vdd, reference_current)


# ----------------------------------------------------------------------------
# All blocks
# ----------------------------------------------------------------------------

# the model's own declarations are the list of what the blocks must give
PARAMETERS = vamodel.PARAMETERS


def measure(corner, code):
    """Every model parameter at the corner and code, and figures worth printing."""
    if code not in CODES:
        raise BlockError(f"code {code} outside 0 to 15")
    wiring_file, figures = macro_wiring(corner)
    parameters, extra = dac_block(corner, code)
    figures.update(extra)
    dac_currents = {output: [figures[f"dac{output}_current_{each}"] for each in CODES]
                    for output in (1, 2)}
    for stage in (1, 2):
        result, extra = stage_block(corner, stage, code, dac_currents, wiring_file)
        parameters.update(result)
        figures.update(extra)
    result, extra = ladder_block(corner, code, dac_currents, wiring_file)
    parameters.update(result)
    figures.update(extra)
    result, extra = turn_on_block(corner, code, parameters["iref_i"])
    parameters.update(result)
    figures.update(extra)

    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BlockError("no value for " + ", ".join(missing))
    figures["blocks_gain_db"] = (figures["ladder_gain_db"] + figures["stage1_gain_db"] +
                                 figures["stage2_gain_db"])
    measured = {name: parameters[name] for name in PARAMETERS}
    measured.update(figures)
    return measured


def main(argv):
    if len(argv) != 2 or not re.fullmatch(r"\d+", argv[1]) or int(argv[1]) not in CODES:
        print("usage: python3 -m goslna.blocks CODE (0 to 15)", file=sys.stderr)
        return 2
    try:
        values = measure(spice.Corner(), int(argv[1]))
    except (spice.SpiceError, tone.WaveformError, BlockError, ValueError) as error:
        print(f"model blocks: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
