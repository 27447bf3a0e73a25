# ----------------------------------------------------------------------------
# test_vamodel.py    Verilog-A model and its parameter card
# ----------------------------------------------------------------------------

import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from goslna import spice, tone, vamodel

FREQUENCY = 7.9e9
VDD = 1.2
STEP = 2.5e-12
FIXTURE = Path(__file__).resolve().parent.parent / "benches" / "fixture.sp"

# Ladder A is an exact all-pass (n1 = -d1, n2 = d2) and ladder B is exactly
# 1, which the residual form allows with d1 = d2 = 0. Every stage current
# differs from its iref, so the exponents enter the gain, and no two DAC
# weights are equal.
BASE = {
    "lad_a_n0":    1.0,     "lad_a_n1":    -0.6,    "lad_a_n2":    0.4,
    "lad_a_d1":    0.6,     "lad_a_d2":    0.4,
    "lad_b_n0":    1.0,     "lad_b_n1":    0.0,     "lad_b_n2":    0.0,
    "lad_b_d1":    0.0,     "lad_b_d2":    0.0,
    "stage1_gm":   40e-3,   "stage2_gm":   25e-3,
    "stage1_iref": 1.0e-3,  "stage2_iref": 0.8e-3,
    "stage1_p":    0.6,     "stage2_p":    0.8,
    "stage1_isat": 10.0,    "stage2_isat": 10.0,
    "ratio1":      26.0,    "ratio2":      10.0,
    "ratio1_q":    0.0,     "ratio2_q":    0.0,
    "ratio1_iref": 45e-6,   "ratio2_iref": 40e-6,
    "tank1_r":     250.0,   "tank1_f0":    7.7e9,   "tank1_q":     4.0,
    "tank2_r":     400.0,   "tank2_f0":    8.1e9,   "tank2_q":     6.0,
    "tank2_rdc":   20.0,
    "dac1_i0":     30e-6,   "dac1_w0":     2.4e-6,  "dac1_w1":     5.1e-6,
    "dac1_w2":     9.7e-6,  "dac1_w3":     20.6e-6,
    "dac2_i0":     28e-6,   "dac2_w0":     2.6e-6,  "dac2_w1":     4.9e-6,
    "dac2_w2":     10.3e-6, "dac2_w3":     19.4e-6,
    "iref_r":      25e3,    "iref_i":      20e-6,
    "sw_tau":      80e-12,  "on1_tau":     300e-12, "on2_tau":     700e-12,
    "kick1_a":     0.0,     "kick2_a":     0.0,
    "kick1_tau":   2e-9,    "kick2_tau":   1e-9,
    "sup_off":     120e-6,
}

SHAPED_LADDER = {
    "lad_a_n0": 0.8, "lad_a_n1": 0.3,  "lad_a_n2": 0.1, "lad_a_d1": 0.5, "lad_a_d2": 0.9,
    "lad_b_n0": 0.2, "lad_b_n1": 1.1,  "lad_b_n2": 0.0, "lad_b_d1": 0.7, "lad_b_d2": 1.3,
}


def card(**changes):
    params = dict(BASE)
    for name, value in changes.items():
        assert name in params, name
        params[name] = value
    return params


def without_stage(params, stage):
    """A card whose stage draws no current, so the supply shows the other alone."""
    params = dict(params)
    for name in ("i0", "w0", "w1", "w2", "w3"):
        params[f"dac{stage}_{name}"] = 0.0
    return params


# ----------------------------------------------------------------------------
# Closed forms
# ----------------------------------------------------------------------------

def biquad(params, name, frequency):
    s = 1j * frequency / FREQUENCY
    n0, n1, n2, d1, d2 = (params[f"lad_{name}_{key}"] for key in ("n0", "n1", "n2", "d1", "d2"))
    return (n0 + n1 * s + n2 * s * s) / (1 + d1 * s + d2 * s * s)


def tank(params, stage, frequency):
    r, f0, q = (params[f"tank{stage}_{key}"] for key in ("r", "f0", "q"))
    s = 1j * frequency / f0
    return r * (s / q) / (1 + s / q + s * s)


def dac_current(params, output, code, reference):
    weights = sum(params[f"dac{output}_w{bit}"] for bit in range(4) if code >> bit & 1)
    return reference / params["iref_i"] * (params[f"dac{output}_i0"] + weights)


def stage_current(params, stage, code, reference):
    current = dac_current(params, stage, code, reference)
    bend = (current / params[f"ratio{stage}_iref"]) ** params[f"ratio{stage}_q"]
    return params[f"ratio{stage}"] * current * bend


def transconductance(params, stage, code, reference):
    current = stage_current(params, stage, code, reference)
    return params[f"stage{stage}_gm"] * \
        (current / params[f"stage{stage}_iref"]) ** params[f"stage{stage}_p"]


def gain(params, frequency, code, reference=None):
    """v(outp, outn) over the port voltage, which is half the source EMF."""
    reference = params["iref_i"] if reference is None else reference
    return (biquad(params, "a", frequency) * biquad(params, "b", frequency)
            * transconductance(params, 1, code, reference) * tank(params, 1, frequency)
            * transconductance(params, 2, code, reference) * tank(params, 2, frequency))


def fundamental(isat, drive):
    """Fundamental of isat·tanh(drive·sin θ / isat), by the Fourier integral.

    A uniform grid over one period is exact here to rounding, since the
    integrand is smooth and periodic.
    """
    theta = 2 * math.pi * np.arange(4096) / 4096
    return 2 * np.mean(isat * np.tanh(drive / isat * np.sin(theta)) * np.sin(theta))


def supply(params, code, reference=None):
    reference = params["iref_i"] if reference is None else reference
    return params["sup_off"] + 2 * (stage_current(params, 1, code, reference)
                                    + stage_current(params, 2, code, reference))


def decibels(value):
    return 20 * math.log10(abs(value))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The model compiled from source into a folder of the session."""
    compiler = shutil.which("openvaf")
    if compiler is None:
        pytest.fail("openvaf is not on PATH, so the model cannot be compiled")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the model cannot be simulated")
    target = tmp_path_factory.mktemp("osdi") / "lna.osdi"
    result = subprocess.run([compiler, "--target_cpu", "generic", str(vamodel.SOURCE), "-o", str(target)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.is_file():
        pytest.fail("openvaf failed:\n" + result.stdout)
    return target


def prepare(folder, osdi, params):
    """Card and .spiceinit in a run folder; ngspice then loads the model by itself."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vamodel.write_top(params, folder / "top.spice")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return folder


def run(folder, osdi, params, control, code=6, vctrl=VDD, reference=None, source=("0", "0")):
    """One ngspice batch run of the model between a 100 ohm source and open outputs."""
    folder = prepare(folder, osdi, params)
    reference = params["iref_i"] if reference is None else reference
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {VDD if code >> bit & 1 else 0}"
                      for bit in range(4))
    deck = f"""vamodel test bench
.include top.spice
.option reltol=1e-4 abstol=1e-10 method=gear
Vdd   vdd   0    {VDD}
Vsp   sp    0    {source[0]}
Vsn   sn    0    {source[1]}
Rsp   sp    rfp  50
Rsn   sn    rfn  50
Vctrl vctrl 0    {vctrl}
Iref  0     iref {reference}
{trims}
xdut rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd 0 lna
.control
set numdgt=12
{control}
.endc
.end
"""
    return run_deck(folder, deck)


def run_deck(folder, deck):
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "deck.log").write_text(result.stdout)
    if result.returncode != 0:
        raise spice.SpiceError(f"ngspice exited {result.returncode}:\n{result.stdout}")
    spice.check_output(result.stdout)
    return result.stdout


AC_SOURCE = ("dc 0 ac 0.5", "dc 0 ac 0.5 180")


def ac_gain(folder, osdi, params, sweep, code=6, reference=None):
    """Complex v(outp, outn) over the port voltage (0.5 V) against frequency."""
    run(folder, osdi, params, f"ac {sweep}\nwrdata gain.txt v(outp,outn)", code=code,
        reference=reference, source=AC_SOURCE)
    frequency, blocks = tone.read_wrdata(folder / "gain.txt", ["vout"], 3, 1)
    values = blocks["vout"]
    return frequency, (values[:, 0] + 1j * values[:, 1]) / 0.5


def transient(folder, osdi, params, control_source, stop, vectors, source=("0", "0")):
    names = " ".join(vectors)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in vectors.items())
    control = f"tran {STEP} {stop} 0 {STEP}\nlinearize\n{lets}\nwrdata wave.txt {names}"
    run(folder, osdi, params, control, vctrl=control_source, source=source)
    return tone.read_columns(folder / "wave.txt", list(vectors))


def sine_source(amplitude):
    return (f"dc 0 sin(0 {amplitude:.9g} {FREQUENCY})", f"dc 0 sin(0 {-amplitude:.9g} {FREQUENCY})")


def assert_complex_close(measured, expected, decibel=0.01, degrees=0.1):
    assert decibels(measured) == pytest.approx(decibels(expected), abs=decibel)
    error = math.degrees(cmath.phase(measured / expected))
    assert abs(error) < degrees, f"phase off by {error:.3f} degrees"


# ----------------------------------------------------------------------------
# Card writer
# ----------------------------------------------------------------------------

def test_parameters_are_the_declarations():
    assert len(vamodel.PARAMETERS) == len(BASE) == 51
    assert set(vamodel.PARAMETERS) == set(BASE)
    # the exponents and reference currents of gm too, since gm must vanish with the current
    positive = {"sw_tau", "on1_tau", "on2_tau", "kick1_tau", "kick2_tau", "iref_r", "iref_i"}
    for stage in (1, 2):
        positive.add(f"ratio{stage}_iref")
        positive |= {f"tank{stage}_{key}" for key in ("r", "f0", "q")}
        positive |= {f"stage{stage}_{key}" for key in ("gm", "iref", "p", "isat")}
    assert vamodel.POSITIVE == positive


def test_module_ports_are_the_top_cell_ports():
    assert vamodel.MODULE_PORT_ORDER == vamodel.TOP_PORTS


def read_card(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            name, value = line[1:].split("=")
            assert name.strip() not in values
            values[name.strip()] = float(value)
    return values


def test_card_round_trip(tmp_path):
    params = card(tank1_f0=7.712345678e9, kick2_a=-0.123456789, dac1_w3=2.0612345678e-5)
    vamodel.write_top(params, tmp_path / "top.spice", osdi_name="lna_card")
    text = (tmp_path / "top.spice").read_text()
    assert ".model lna_card lna_model" in text
    assert "N1 rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss lna_card" in text
    assert ".subckt lna rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss" in text
    values = read_card(tmp_path / "top.spice")
    assert list(values) == list(vamodel.PARAMETERS)
    for name in vamodel.PARAMETERS:
        assert values[name] == pytest.approx(params[name], rel=1e-8, abs=0)


def test_card_refuses_a_missing_parameter(tmp_path):
    params = card()
    del params["on2_tau"]
    with pytest.raises(ValueError, match="on2_tau"):
        vamodel.write_top(params, tmp_path / "top.spice")
    assert not (tmp_path / "top.spice").exists()


def test_card_refuses_an_unknown_parameter(tmp_path):
    with pytest.raises(ValueError, match="tank3_r"):
        vamodel.write_top(dict(BASE, tank3_r=100.0), tmp_path / "top.spice")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "fast", None])
def test_card_refuses_a_value_that_is_not_a_finite_number(tmp_path, value):
    with pytest.raises(ValueError, match="kick1_a"):
        vamodel.write_top(card(kick1_a=value), tmp_path / "top.spice")


@pytest.mark.parametrize("name", ["sw_tau", "kick2_tau", "tank1_r", "tank2_f0", "tank1_q",
                                  "stage2_isat", "stage1_gm", "iref_r", "iref_i"])
@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_card_refuses_a_wrongly_signed_value(tmp_path, name, value):
    with pytest.raises(ValueError, match=name):
        vamodel.write_top(card(**{name: value}), tmp_path / "top.spice")


def test_card_takes_negative_kicks_and_coefficients(tmp_path):
    vamodel.write_top(card(kick1_a=-0.4, lad_a_n1=-2.0), tmp_path / "top.spice")


def test_osdi_path_of_the_build(monkeypatch, tmp_path):
    assert vamodel.OSDI == vamodel.ROOT / "build" / "model" / "lna.osdi"
    monkeypatch.setattr(vamodel, "OSDI", tmp_path / "absent" / "lna.osdi")
    with pytest.raises(FileNotFoundError, match="make model"):
        vamodel.osdi_path()
    (tmp_path / "lna.osdi").write_bytes(b"")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(vamodel, "OSDI", Path("lna.osdi"))
    assert vamodel.osdi_path() == tmp_path / "lna.osdi"


# ----------------------------------------------------------------------------
# Small-signal gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, reference", [(6, 20e-6), (0, 20e-6), (15, 26e-6)])
def test_gain_at_7g9_is_the_product_of_the_factors(tmp_path, osdi, code, reference):
    frequency, measured = ac_gain(tmp_path, osdi, BASE, f"lin 1 {FREQUENCY} {FREQUENCY}",
                                  code, reference)
    assert frequency[0] == pytest.approx(FREQUENCY)
    assert abs(biquad(BASE, "a", FREQUENCY)) == pytest.approx(1, abs=1e-12)
    assert_complex_close(measured[0], gain(BASE, FREQUENCY, code, reference))


def test_gain_follows_ladder_and_tanks_across_the_band(tmp_path, osdi):
    params = card(**SHAPED_LADDER)
    frequency, measured = ac_gain(tmp_path, osdi, params, "lin 9 6g 10g")
    for point, value in zip(frequency, measured):
        assert_complex_close(value, gain(params, point, 6))


@pytest.mark.parametrize("stage, f0", [(1, 7.6e9), (2, 8.3e9)])
def test_peak_of_a_high_q_tank_is_its_f0(tmp_path, osdi, stage, f0):
    # the other tank at Q 0.02 is flat to 1e-4 across the sweep
    other = 3 - stage
    params = card(**{f"tank{stage}_f0": f0, f"tank{stage}_q": 25.0, f"tank{other}_q": 0.02})
    frequency, measured = ac_gain(tmp_path, osdi, params, "lin 4001 7g 9g")
    peak = frequency[np.argmax(np.abs(measured))]
    assert peak == pytest.approx(f0, rel=0.005)


def test_model_refuses_a_wrongly_signed_value_itself(tmp_path, osdi):
    # the range (0:inf) of the declaration is checked when ngspice sets up the card
    folder = prepare(tmp_path, osdi, BASE)
    lines = (folder / "top.spice").read_text().splitlines()
    lines = ["+ tank1_q = -4" if line.split("=")[0].strip() == "+ tank1_q" else line
             for line in lines]
    (folder / "top.spice").write_text("\n".join(lines) + "\n")
    deck = "out of range\n.include top.spice\nVdd vdd 0 1.2\n" \
           "xdut 0 0 outp outn 0 0 0 0 0 0 vdd 0 lna\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        run_deck(folder, deck)
    assert "out of bounds" in (folder / "deck.log").read_text()


def test_stages_off_pass_no_signal(tmp_path, osdi):
    run(tmp_path, osdi, BASE, "ac lin 1 7.9g 7.9g\nwrdata gain.txt v(outp,outn)",
        vctrl=0, source=AC_SOURCE)
    _, blocks = tone.read_wrdata(tmp_path / "gain.txt", ["vout"], 3, 1)
    assert abs(complex(*blocks["vout"][0])) / 0.5 < 1e-6 * abs(gain(BASE, FREQUENCY, 6))


def test_gain_in_the_fixture_at_7g9(tmp_path, osdi):
    """The gain bench through the package, with the detector load on the outputs."""
    title, body = spice.bench_body("gain", {"code": 6, "nsign": -1, "rref": 1e-3, "vdd": VDD})
    prepare(tmp_path, osdi, BASE)
    text = run_deck(tmp_path, "\n".join([title, ".include top.spice"] + body) + "\n")
    figures = spice.parse_figures(text, ["gain_7g9_db"])
    assert figures["gain_7g9_db"] == pytest.approx(decibels(gain(BASE, FREQUENCY, 6)), abs=0.01)


# ----------------------------------------------------------------------------
# Trim DAC and supply
# ----------------------------------------------------------------------------

def supply_by_code(folder, osdi, params, reference=None):
    """Supply current in .op at every code, then with the stages off at code 0."""
    lines = []
    for code in range(16):
        lines += [f"alter vtrim{bit} dc = {VDD if code >> bit & 1 else 0}" for bit in range(4)]
        lines += ["op", f"let supply_{code} = -i(vdd)", f"print supply_{code}"]
    lines += [f"alter vtrim{bit} dc = 0" for bit in range(4)]
    lines += ["alter vctrl dc = 0", "op", "let supply_off = -i(vdd)", "print supply_off",
              "let v_iref = v(iref)", "print v_iref"]
    text = run(folder, osdi, params, "\n".join(lines), reference=reference)
    names = [f"supply_{code}" for code in range(16)] + ["supply_off", "v_iref"]
    figures = spice.parse_figures(text, names)
    supplies = [figures[f"supply_{code}"] for code in range(16)]
    return supplies, figures["supply_off"], figures["v_iref"]


def bit_step_errors(supplies, params):
    """Largest relative error of each bit's step, over the 8 pairs of codes it joins."""
    errors = []
    for bit in range(4):
        expected = 2 * (params["ratio1"] * params[f"dac1_w{bit}"]
                        + params["ratio2"] * params[f"dac2_w{bit}"])
        steps = [supplies[code | 1 << bit] - supplies[code]
                 for code in range(16) if not code >> bit & 1]
        errors.append(max(abs(step / expected - 1) for step in steps))
    return errors


@pytest.fixture(scope="module")
def dac_run(tmp_path_factory, osdi):
    return supply_by_code(tmp_path_factory.mktemp("dac"), osdi, BASE)


def test_dac_steps_are_the_bit_weights(dac_run):
    supplies, _, _ = dac_run
    assert max(bit_step_errors(supplies, BASE)) < 1e-6


def test_dac_swapped_bit_weight_is_caught(tmp_path, osdi):
    swapped = card(dac1_w1=BASE["dac1_w2"], dac1_w2=BASE["dac1_w1"])
    supplies, _, _ = supply_by_code(tmp_path, osdi, swapped)
    errors = bit_step_errors(supplies, BASE)
    assert errors[0] < 1e-6 and errors[3] < 1e-6
    assert errors[1] > 0.1 and errors[2] > 0.1


def test_supply_at_each_code_and_off(dac_run):
    supplies, off, v_iref = dac_run
    for code in range(16):
        assert supplies[code] == pytest.approx(supply(BASE, code), rel=1e-6)
    assert off == pytest.approx(BASE["sup_off"], rel=1e-6)
    assert v_iref == pytest.approx(BASE["iref_i"] * BASE["iref_r"], rel=1e-6)


def test_copy_ratio_bends_with_the_dac_current(tmp_path, osdi):
    # unequal exponents of opposite sign, so a swap or a lost sign shows
    bent = card(ratio1_q=0.3, ratio2_q=-0.2)
    supplies, _, _ = supply_by_code(tmp_path, osdi, bent)
    for code in range(16):
        assert supplies[code] == pytest.approx(supply(bent, code), rel=1e-6)
    swapped = card(ratio1_q=-0.2, ratio2_q=0.3)
    assert max(abs(supplies[code] / supply(swapped, code) - 1) for code in range(16)) > 0.01


def test_logic_threshold_is_half_the_supply(tmp_path, osdi):
    # trims at 0.4 and 0.6 of the supply with the stages on, then vctrl alone
    cases = [(0.4, 1.0, 0), (0.6, 1.0, 15), (0.0, 0.4, None), (0.0, 0.6, 0)]
    lines = []
    for index, (trim_level, vctrl_level, _) in enumerate(cases):
        lines += [f"alter vtrim{bit} dc = {trim_level * VDD}" for bit in range(4)]
        lines += [f"alter vctrl dc = {vctrl_level * VDD}", "op",
                  f"let supply_{index} = -i(vdd)", f"print supply_{index}"]
    names = [f"supply_{index}" for index in range(len(cases))]
    figures = spice.parse_figures(run(tmp_path, osdi, BASE, "\n".join(lines)), names)
    swing = supply(BASE, 15) - BASE["sup_off"]
    for name, (_, _, code) in zip(names, cases):
        expected = BASE["sup_off"] if code is None else supply(BASE, code)
        assert figures[name] == pytest.approx(expected, abs=1e-3 * swing), name


def test_outputs_sit_below_vdd_by_the_coil_drop(tmp_path, osdi):
    control = "op\nlet drop_p = v(vdd)-v(outp)\nlet drop_n = v(vdd)-v(outn)\nprint drop_p drop_n"
    figures = spice.parse_figures(run(tmp_path, osdi, BASE, control, code=9), ["drop_p", "drop_n"])
    expected = BASE["tank2_rdc"] * stage_current(BASE, 2, 9, BASE["iref_i"])
    assert figures["drop_p"] == pytest.approx(expected, rel=1e-4)
    assert figures["drop_n"] == pytest.approx(expected, rel=1e-4)


def test_dac_follows_the_reference_current(tmp_path, osdi):
    reference = 1.5 * BASE["iref_i"]
    supplies, off, v_iref = supply_by_code(tmp_path, osdi, BASE, reference)
    assert v_iref == pytest.approx(reference * BASE["iref_r"], rel=1e-6)
    for code in (0, 9):
        assert supplies[code] - off == pytest.approx(supply(BASE, code, reference) - off, rel=1e-6)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def output_fundamental(folder, osdi, params, emf):
    """Output tone over 20 periods from 3 ns, for a differential EMF of emf."""
    time, wave = transient(folder, osdi, params, VDD, 6e-9, {"vout": "v(outp)-v(outn)"},
                           source=sine_source(emf / 2))
    return tone.tone_amplitude(time, wave["vout"], FREQUENCY, 3e-9, 20)


def stage1_tone(params, drive):
    """Differential EMF for a stage 1 tanh argument of drive, and the expected output tone."""
    gm1 = transconductance(params, 1, 6, params["iref_i"])
    gate = drive * params["stage1_isat"] / gm1
    emf = 2 * gate / abs(biquad(params, "a", FREQUENCY) * biquad(params, "b", FREQUENCY))
    after = abs(tank(params, 1, FREQUENCY) * transconductance(params, 2, 6, params["iref_i"])
                * tank(params, 2, FREQUENCY))
    return emf, fundamental(params["stage1_isat"], gm1 * gate) * after


def test_stage1_tanh_fundamental(tmp_path, osdi):
    params = card(stage1_isat=0.5e-3)
    emf, expected = stage1_tone(params, 3.0)
    assert decibels(expected / (emf / 2)) < decibels(gain(params, FREQUENCY, 6)) - 3
    measured = output_fundamental(tmp_path, osdi, params, emf)
    assert decibels(measured) == pytest.approx(decibels(expected), abs=0.1)


def test_small_tone_gives_the_linear_gain(tmp_path, osdi):
    params = card(stage1_isat=0.5e-3)
    emf, _ = stage1_tone(params, 0.01)
    measured = output_fundamental(tmp_path, osdi, params, emf)
    assert decibels(measured / (emf / 2)) == pytest.approx(decibels(gain(params, FREQUENCY, 6)),
                                                           abs=0.1)


def test_stage2_tanh_fundamental(tmp_path, osdi):
    params = card(stage2_isat=0.5e-3)
    gm2 = transconductance(params, 2, 6, params["iref_i"])
    gate = 0.01
    ahead = abs(biquad(params, "a", FREQUENCY) * biquad(params, "b", FREQUENCY))
    drive = gm2 * abs(tank(params, 1, FREQUENCY)) \
        * transconductance(params, 1, 6, params["iref_i"]) * gate
    assert drive / params["stage2_isat"] > 2
    expected = fundamental(params["stage2_isat"], drive) * abs(tank(params, 2, FREQUENCY))
    measured = output_fundamental(tmp_path, osdi, params, 2 * gate / ahead)
    assert decibels(measured) == pytest.approx(decibels(expected), abs=0.1)


# ----------------------------------------------------------------------------
# Turn-on
# ----------------------------------------------------------------------------

EDGE = 1e-9
EDGE_SOURCE = f"pwl(0 0 {EDGE} 0 {EDGE + 1e-12} {VDD})"

# 1 - exp(-x)·(1 + x) = 1/2, two equal lags to the cascode's half swing
CAS_HALF = 1.678346990


def supply_wave(folder, osdi, params, stop):
    time, wave = transient(folder, osdi, params, EDGE_SOURCE, stop,
                           {"isup": "-i(vdd)", "vctl": "v(vctrl)"})
    edge = tone.rising_edge(time, wave["vctl"], VDD / 2)
    return time, wave["isup"], edge


@pytest.mark.parametrize("stage", [1, 2])
def test_stage_current_rises_with_its_own_lag(tmp_path, osdi, stage):
    params = without_stage(BASE, 3 - stage)
    time, current, edge = supply_wave(tmp_path, osdi, params, 12e-9)
    before = current[time < EDGE - 0.1e-9]
    final = np.mean(current[time > 11e-9])
    assert np.max(np.abs(before - BASE["sup_off"])) < 1e-9
    assert final == pytest.approx(supply(params, 6), rel=1e-4)
    level = before[-1] + (1 - math.exp(-1)) * (final - before[-1])
    crossing = tone.rising_edge(time, current, level)
    expected = CAS_HALF * params["sw_tau"] + params[f"on{stage}_tau"]
    assert crossing - edge == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("stage, amplitude, decay", [(1, 0.3, 2e-9), (2, -0.25, 1e-9)])
def test_kick_decays_with_its_sign_and_time_constant(tmp_path, osdi, stage, amplitude, decay):
    lag = 150e-12
    params = without_stage(card(sw_tau=50e-12, on1_tau=lag, on2_tau=lag,
                                **{f"kick{stage}_a": amplitude, f"kick{stage}_tau": decay}),
                           3 - stage)
    time, current, edge = supply_wave(tmp_path, osdi, params, 25e-9)
    start = edge + CAS_HALF * params["sw_tau"]
    final = np.mean(current[time > 22e-9])
    deviation = (current - final) / (final - params["sup_off"])

    # Past eight lags the enable has settled, and the deviation is the kick
    # alone, a·τk/(τk - τon)·exp(-t/τk) from the cascode's half swing
    window = (time > start + 8 * lag) & (np.abs(deviation) > 0.01)
    assert np.count_nonzero(window) > 200
    assert np.all(np.sign(deviation[window]) == np.sign(amplitude))
    slope, intercept = np.polyfit(time[window] - start, np.log(np.abs(deviation[window])), 1)
    assert -1 / slope == pytest.approx(decay, rel=0.05)
    assert math.exp(intercept) == pytest.approx(abs(amplitude) * decay / (decay - lag), rel=0.05)


def test_turn_on_in_the_fixture(tmp_path, osdi):
    """A 30 ns transient at 2.5 ps through the package, from a cold .op."""
    prepare(tmp_path, osdi, BASE)
    emf = 400e-6
    deck = f"""model turn-on in the fixture
.param vdd={VDD} code=6 nsign=-1 rref=1e-3
.include top.spice
.include "{FIXTURE}"
.option reltol=1e-4 abstol=1e-10 method=gear
Vsp     sp       sref  dc 0 sin(0 {emf / 2} {FREQUENCY})
Vctrl   vctrl_s  vssi  pwl(0 0 1n 0 1.1n {VDD})
.control
tran {STEP} 31n 0 {STEP}
linearize
let vctl = v(vctrl)-v(vssi)
let vout = v(outp)-v(outn)
wrdata wave.txt vctl vout
.endc
.end
"""
    run_deck(tmp_path, deck)
    time, wave = tone.read_columns(tmp_path / "wave.txt", ["vctl", "vout"])
    settled, final = tone.settle_time(time, wave["vctl"], wave["vout"], FREQUENCY, VDD,
                                      (20e-9, 30e-9))
    assert decibels(final / (emf / 2)) == pytest.approx(decibels(gain(BASE, FREQUENCY, 6)), abs=0.1)
    assert 0 < settled < 5e-9
    before = tone.tone_amplitude(time, wave["vout"], FREQUENCY, 0.2e-9, 6)
    assert before < 1e-6 * final
