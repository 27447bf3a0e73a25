# ----------------------------------------------------------------------------
# test_blocks.py    Block results into model parameters, without ngspice
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from goslna import blocks, fit, spice, tone

CASES = Path(__file__).parent / "cases"

INTERFACE = """
lad_a_n0 lad_a_n1 lad_a_n2 lad_a_d1 lad_a_d2 lad_b_n0 lad_b_n1 lad_b_n2 lad_b_d1 lad_b_d2
stage1_gm stage2_gm stage1_iref stage2_iref stage1_p stage2_p stage1_isat stage2_isat
ratio1 ratio2 ratio1_q ratio2_q ratio1_iref ratio2_iref tank1_r tank1_f0 tank1_q tank2_r tank2_f0 tank2_q tank2_rdc
dac1_i0 dac1_w0 dac1_w1 dac1_w2 dac1_w3 dac2_i0 dac2_w0 dac2_w1 dac2_w2 dac2_w3
iref_r iref_i sw_tau on1_tau on2_tau kick1_a kick2_a kick1_tau kick2_tau sup_off
""".split()


def test_parameters_are_the_interface_names():
    assert len(blocks.PARAMETERS) == len(set(blocks.PARAMETERS))
    assert sorted(blocks.PARAMETERS) == sorted(INTERFACE)


# ----------------------------------------------------------------------------
# Runs replaced by files
# ----------------------------------------------------------------------------

def fake_run(monkeypatch, tmp_path, writer):
    """blocks.run that writes its outputs into tmp_path instead of simulating."""
    calls = []

    def run(corner, name, code, expected=(), extra=None, writes=(), includes=()):
        calls.append((name, code, dict(extra or {}), list(includes)))
        return writer(name, dict(extra or {}), expected)

    monkeypatch.setattr(blocks, "run", run)
    return SimpleNamespace(folder=tmp_path, vdd=1.2), calls


def write_ac(path, frequency, vectors):
    columns = []
    for values in vectors:
        columns += [frequency, np.real(values), np.imag(values)]
    np.savetxt(path, np.column_stack(columns))


def write_real(path, scale, vectors):
    columns = []
    for values in vectors:
        columns += [scale, values]
    np.savetxt(path, np.column_stack(columns))


# ----------------------------------------------------------------------------
# Trim DAC, from the deck's own output at tt
# ----------------------------------------------------------------------------

def dac_figures(name, extra, expected):
    return spice.parse_figures((CASES / "blocks_dac_tt.log").read_text(), expected)


def test_dac_block_from_a_tt_run(monkeypatch, tmp_path):
    corner, _ = fake_run(monkeypatch, tmp_path, dac_figures)
    result, extra = blocks.dac_block(corner, 6)
    for output in (1, 2):
        assert result[f"dac{output}_i0"] == pytest.approx(13 * 2.5e-6, rel=0.01)
        for bit in range(4):
            assert result[f"dac{output}_w{bit}"] == pytest.approx(2.5e-6 * 2 ** bit, rel=0.01)
        assert extra[f"dac{output}_code_current"] == pytest.approx(47.7e-6, rel=0.01)
        assert extra[f"dac{output}_misfit"] < 1e-3
    assert extra["dac1_stage_ratio"] == pytest.approx(26, rel=0.03)
    assert extra["dac2_stage_ratio"] == pytest.approx(20, rel=0.03)
    # plain replicas of that run copy at a nearly constant ratio
    for output in (1, 2):
        assert abs(result[f"ratio{output}_q"]) < 0.05
        assert result[f"ratio{output}_iref"] == pytest.approx(47.7e-6, rel=0.01)
    assert result["iref_i"] == pytest.approx(20e-6)
    assert result["iref_r"] == pytest.approx(0.45355 / 20e-6, rel=1e-4)


def bent_dac_figures(exponents):
    """Figures of a DAC whose stages copy at 26 and 10 times (I/40 uA)^q."""
    def figures(name, extra, expected):
        text = (CASES / "blocks_dac_tt.log").read_text()
        values = spice.parse_figures(text, expected)
        for output, (ratio, exponent) in zip((1, 2), ((26, exponents[0]), (10, exponents[1]))):
            for code in range(16):
                current = values[f"dac{output}_{code}"]
                values[f"stage{output}_{code}"] = ratio * current * (current / 40e-6) ** exponent
        return values
    return figures


@pytest.mark.parametrize("exponents", [(0.3, 0.1), (0.1, 0.3)])
def test_dac_block_fits_the_copy_ratio_exponent(monkeypatch, tmp_path, exponents):
    corner, _ = fake_run(monkeypatch, tmp_path, bent_dac_figures(exponents))
    result, extra = blocks.dac_block(corner, 9)
    for output, exponent in zip((1, 2), exponents):
        assert result[f"ratio{output}_q"] == pytest.approx(exponent, abs=1e-6)
        assert result[f"ratio{output}_iref"] == pytest.approx(extra[f"dac{output}_code_current"])
        assert extra[f"ratio{output}_misfit_db"] < 1e-6


def test_dac_block_with_a_falling_ratio_gives_a_negative_exponent(monkeypatch, tmp_path):
    corner, _ = fake_run(monkeypatch, tmp_path, bent_dac_figures((-0.2, 0.2)))
    result, _ = blocks.dac_block(corner, 6)
    assert result["ratio1_q"] == pytest.approx(-0.2, abs=1e-6)
    assert result["ratio2_q"] == pytest.approx(0.2, abs=1e-6)


def test_dac_block_reads_the_picked_code(monkeypatch, tmp_path):
    corner, _ = fake_run(monkeypatch, tmp_path, dac_figures)
    low = blocks.dac_block(corner, 2)[1]["dac1_code_current"]
    high = blocks.dac_block(corner, 9)[1]["dac1_code_current"]
    assert high - low == pytest.approx(7 * 2.5e-6, rel=0.01)


def test_dac_block_with_a_code_missing_fails(monkeypatch, tmp_path):
    text = (CASES / "blocks_dac_tt.log").read_text().replace("dac2_13 =", "dac2_x13 =")
    corner, _ = fake_run(monkeypatch, tmp_path,
                         lambda name, extra, expected: spice.parse_figures(text, expected))
    with pytest.raises(spice.SpiceError):
        blocks.dac_block(corner, 6)


def test_run_refuses_an_operating_point_from_a_transient(monkeypatch, tmp_path):
    # The case log is composed from ngspice 45's own message strings, since
    # no block run has yet fallen back to a transient operating point.
    def deck_figures(corner, name, code, expected, extra=None, stem=None, writes=(), includes=()):
        (corner.folder / f"{name}.log").write_text((CASES / "blocks_transient_op.log").read_text())
        return {}

    monkeypatch.setattr(blocks.decks, "deck_figures", deck_figures)
    with pytest.raises(blocks.BlockError):
        blocks.run(SimpleNamespace(folder=tmp_path), "model_dac", 6)


def test_run_accepts_a_clean_log(monkeypatch, tmp_path):
    def deck_figures(corner, name, code, expected, extra=None, stem=None, writes=(), includes=()):
        (corner.folder / f"{name}.log").write_text((CASES / "blocks_dac_tt.log").read_text())
        return {"dac1_0": 3.2657e-05}

    monkeypatch.setattr(blocks.decks, "deck_figures", deck_figures)
    assert blocks.run(SimpleNamespace(folder=tmp_path), "model_dac", 6) == {"dac1_0": 3.2657e-05}


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

FREQUENCY = np.linspace(6e9, 10e9, 401)
WIRING = Path("lna_wiring.spice")
DAC = {1: list(np.linspace(32.66e-6, 70.25e-6, 16)), 2: list(np.linspace(32.66e-6, 70.25e-6, 16))}


def stage_writer(tmp_path, gm, tank, sign=1.0, exponent=0.55, isat=14e-3):
    """A stage whose drain current is gm·vgate, into the tank (voltage -Z·i)."""
    r, f0, q = tank

    def writer(name, extra, expected):
        current = 26 * extra["ibias1"] if name.endswith("1") else 20 * extra["ibias2"]
        vgate = np.ones_like(FREQUENCY, dtype=complex)
        idrain = gm(FREQUENCY) * vgate
        vtank = -sign * fit.tank_response(FREQUENCY, r, f0, q) * idrain
        write_ac(tmp_path / f"{name}_ac.txt", FREQUENCY, [vtank, idrain, vgate])
        slope = abs(gm(np.array([7.9e9]))[0])
        time = np.arange(0, 15e-9 + 1e-12, 2.5e-12)
        step = np.minimum(np.floor(time / 1e-9), 14)
        voltage = blocks.COMPRESSION_DRIVE * 10 ** (-2 * (1 - step / 14)) * np.sin(2 * np.pi * 7.9e9 * time)
        write_real(tmp_path / f"{name}_tran.txt", time,
                   [voltage, 300 * isat * np.tanh(0.8 * slope * voltage / isat)])
        figures = {"stage_current": current, "output_drop": 21.7 * current}
        sweep = np.geomspace(0.7 * current, 1.45 * current, blocks.SWEEP_POINTS)
        for index, value in enumerate(sweep):
            figures[f"sweep_current_{index}"] = value
            figures[f"sweep_gm_{index}"] = slope * (value / current) ** exponent
        return figures

    return writer


def flat_gm(value, phase_degrees):
    return lambda frequency: value * np.exp(1j * np.radians(phase_degrees)) * np.ones_like(frequency)


def test_stage_block_of_a_flat_gm(monkeypatch, tmp_path):
    corner, calls = fake_run(monkeypatch, tmp_path,
                             stage_writer(tmp_path, flat_gm(12.6e-3, -40), (270.0, 7.75e9, 2.4)))
    result, extra = blocks.stage_block(corner, 1, 6, DAC, WIRING)
    assert calls[0][2]["ibias1"] == DAC[1][6]
    assert calls[0][3] == [WIRING]
    assert calls[0][2]["ilow"] == DAC[1][0] and calls[0][2]["ihigh"] == DAC[1][15]
    assert result["stage1_gm"] == pytest.approx(12.6e-3, rel=1e-9)
    assert result["tank1_r"] == pytest.approx(270.0, rel=1e-6)
    assert result["tank1_f0"] == pytest.approx(7.75e9, rel=1e-6)
    assert result["tank1_q"] == pytest.approx(2.4, rel=1e-6)
    assert result["stage1_p"] == pytest.approx(0.55, rel=1e-6)
    assert result["ratio1"] == pytest.approx(26, rel=1e-9)
    assert result["stage1_iref"] == pytest.approx(26 * DAC[1][6], rel=1e-9)
    # the tone's fundamental compresses at the same gate amplitude with the 7.9 GHz gm
    assert result["stage1_isat"] == pytest.approx(14e-3 / 0.8, rel=0.01)
    tank = abs(fit.tank_response([7.9e9], 270.0, 7.75e9, 2.4)[0])
    assert extra["stage1_gain_db"] == pytest.approx(20 * np.log10(12.6e-3 * tank), abs=1e-9)


def test_stage_tank_keeps_the_shape_of_the_gain(monkeypatch, tmp_path):
    # gm falls 3 dB over 6 to 10 GHz, so the tank is fitted to gm·Z over |gm(7.9 GHz)|
    def falling(frequency):
        return 12.6e-3 * 10 ** (-3 / 20 * (frequency - 7.9e9) / 4e9)

    corner, _ = fake_run(monkeypatch, tmp_path,
                         stage_writer(tmp_path, falling, (330.0, 8.25e9, 1.63)))
    result, extra = blocks.stage_block(corner, 2, 6, DAC, WIRING)
    assert result["stage2_gm"] == pytest.approx(12.6e-3, rel=1e-9)
    assert result["tank2_rdc"] == pytest.approx(21.7, rel=1e-9)
    assert result["ratio2"] == pytest.approx(20, rel=1e-9)
    fitted = result["stage2_gm"] * np.abs(fit.tank_response(
        FREQUENCY, result["tank2_r"], result["tank2_f0"], result["tank2_q"]))
    measured = np.abs(falling(FREQUENCY) * fit.tank_response(FREQUENCY, 330.0, 8.25e9, 1.63))
    band = (FREQUENCY >= 7.2e9) & (FREQUENCY <= 8.5e9)
    assert np.max(np.abs(20 * np.log10(fitted[band] / measured[band]))) == pytest.approx(
        extra["tank2_misfit_db"], rel=1e-6)
    assert extra["tank2_misfit_db"] < 0.1
    assert result["tank2_r"] * result["stage2_gm"] == pytest.approx(
        abs(falling(np.array([7.9e9]))[0]) * 330.0 *
        abs(fit.tank_response([7.9e9], 1.0, 8.25e9, 1.63)[0]) /
        abs(fit.tank_response([7.9e9], 1.0, result["tank2_f0"], result["tank2_q"])[0]), rel=1e-9)


def test_stage_that_does_not_invert_fails(monkeypatch, tmp_path):
    corner, _ = fake_run(monkeypatch, tmp_path,
                         stage_writer(tmp_path, flat_gm(12.6e-3, -40), (270.0, 7.75e9, 2.4), -1.0))
    with pytest.raises(fit.FitError):
        blocks.stage_block(corner, 1, 6, DAC, WIRING)


def test_stage_2_whose_outputs_rise_above_vdd_fails(monkeypatch, tmp_path):
    writer = stage_writer(tmp_path, flat_gm(8.6e-3, -50), (330.0, 8.25e9, 1.63), isat=5e-3)

    def raised(name, extra, expected):
        return dict(writer(name, extra, expected), output_drop=-1e-3)

    corner, _ = fake_run(monkeypatch, tmp_path, raised)
    with pytest.raises(blocks.BlockError):
        blocks.stage_block(corner, 2, 6, DAC, WIRING)


def test_stage_with_a_garbled_ac_file_fails(monkeypatch, tmp_path):
    writer = stage_writer(tmp_path, flat_gm(12.6e-3, -40), (270.0, 7.75e9, 2.4))

    def garbled(name, extra, expected):
        figures = writer(name, extra, expected)
        (tmp_path / f"{name}_ac.txt").write_text("6e9 1.0 0.0 6e9\n")
        return figures

    corner, _ = fake_run(monkeypatch, tmp_path, garbled)
    with pytest.raises(tone.WaveformError):
        blocks.stage_block(corner, 1, 6, DAC, WIRING)


# ----------------------------------------------------------------------------
# Ladder
# ----------------------------------------------------------------------------

def test_ladder_block_names_both_biquads(monkeypatch, tmp_path):
    first = {"n0": 0.0, "n1": 0.35, "n2": 0.9, "d1": 0.32, "d2": 1.39}
    second = {"n0": 0.1, "n1": -0.2, "n2": 1.1, "d1": 0.47, "d2": 0.79}
    transfer = 2.9 * fit.biquad_response(FREQUENCY, first) * fit.biquad_response(FREQUENCY, second)

    def writer(name, extra, expected):
        write_ac(tmp_path / "model_ladder_ac.txt", FREQUENCY, [transfer])
        return {}

    corner, calls = fake_run(monkeypatch, tmp_path, writer)
    result, extra = blocks.ladder_block(corner, 6, DAC, WIRING)
    assert calls[0][2] == {"ibias1": DAC[1][6], "ibias2": DAC[2][6]}
    assert calls[0][3] == [WIRING]
    a = {key: result[f"lad_a_{key}"] for key in ("n0", "n1", "n2", "d1", "d2")}
    b = {key: result[f"lad_b_{key}"] for key in ("n0", "n1", "n2", "d1", "d2")}
    assert np.allclose(fit.biquad_response(FREQUENCY, a) * fit.biquad_response(FREQUENCY, b),
                       transfer, rtol=1e-6)
    assert extra["ladder_gain_db"] == pytest.approx(
        20 * np.log10(abs(fit.sample_at(FREQUENCY, transfer, 7.9e9))))


# ----------------------------------------------------------------------------
# Turn-on
# ----------------------------------------------------------------------------

TIME = np.arange(0, 31e-9, 10e-12)
VDD = 1.2


def relative_current(time, onset, on_tau, kick, kick_tau):
    """en·(1 + a·ε) of the model, by forward Euler on the deck's time step."""
    substeps = 20
    fine = np.arange(time[0], time[-1] + 1e-15, (time[1] - time[0]) / substeps)
    step = fine[1] - fine[0]
    enable = np.zeros_like(fine)
    epsilon = np.zeros_like(fine)
    for index in range(1, fine.size):
        drive = 1.0 if fine[index - 1] >= onset else 0.0
        change = step * (drive - enable[index - 1]) / on_tau
        enable[index] = enable[index - 1] + change
        epsilon[index] = epsilon[index - 1] * (1 - step / kick_tau) + change
    return np.interp(time, fine, enable * (1 + kick * epsilon))


def turn_on_wave(sw_tau=17e-12, kicks=((0.55, 1.1e-9), (-0.2, 1.6e-9)), on_taus=(22e-12, 36e-12)):
    vctl = VDD * np.clip((TIME - 1e-9) / 0.1e-9, 0, 1)
    start = 1.05e-9 + 0.1e-9
    elapsed = np.clip(TIME - start, 0, None)
    vcas = VDD * (1 - (1 + elapsed / sw_tau) * np.exp(-elapsed / sw_tau))
    onset = start + 1.678 * sw_tau
    wave = {"vctl": vctl, "vcas": vcas,
            "supply": np.where(TIME > 1.2e-9, 4.5e-3, 120e-6)}
    for stage, ((kick, kick_tau), on_tau, final) in enumerate(zip(kicks, on_taus, (1.23e-3, 0.92e-3)), 1):
        wave[f"stage{stage}"] = final * relative_current(TIME, onset, on_tau, kick, kick_tau)
    return wave


def test_turn_on_without_kicks_returns_the_lags():
    result, extra = blocks.turn_on(TIME, turn_on_wave(kicks=((0.0, 1e-9), (0.0, 1e-9))), VDD, 20e-6)
    assert result["sw_tau"] == pytest.approx(17e-12, rel=0.03)
    assert result["on1_tau"] == pytest.approx(22e-12, rel=0.03)
    assert result["on2_tau"] == pytest.approx(36e-12, rel=0.03)
    assert result["kick1_a"] == 0.0 and result["kick2_a"] == 0.0
    assert result["sup_off"] == pytest.approx(100e-6)
    assert extra["supply_on_ma"] == pytest.approx(4.5)
    assert extra["supply_off_ua"] == pytest.approx(120.0)


def test_turn_on_returns_the_kicks():
    # the fit returns a·kick_tau/(kick_tau - on_tau), within 3% of a here
    result, extra = blocks.turn_on(TIME, turn_on_wave(), VDD, 20e-6)
    assert result["kick1_a"] == pytest.approx(0.55, rel=0.03)
    assert result["kick1_tau"] == pytest.approx(1.1e-9, rel=0.03)
    assert result["kick2_a"] == pytest.approx(-0.2, rel=0.03)
    assert result["kick2_tau"] == pytest.approx(1.6e-9, rel=0.03)
    assert extra["kick1_resolved"] == 1 and extra["kick2_resolved"] == 1


def test_turn_on_keeps_each_stage_its_own_kick():
    result, _ = blocks.turn_on(TIME, turn_on_wave(kicks=((-0.2, 1.6e-9), (0.55, 1.1e-9))), VDD, 20e-6)
    assert result["kick1_a"] == pytest.approx(-0.2, rel=0.03)
    assert result["kick2_a"] == pytest.approx(0.55, rel=0.03)
    assert result["kick1_tau"] == pytest.approx(1.6e-9, rel=0.03)
    assert result["kick2_tau"] == pytest.approx(1.1e-9, rel=0.03)


def test_turn_on_leaves_out_a_kick_lost_in_a_ring():
    wave = turn_on_wave()
    ring = 1 + 0.006 + 0.02 * np.sin(2 * np.pi * TIME / 7.5e-9) * np.exp(-TIME / 40e-9)
    wave["stage2"] = 0.92e-3 * relative_current(TIME, 1.18e-9, 36e-12, 0.0, 1e-9) * \
        np.where(TIME > 1.5e-9, ring, 1.0)
    result, extra = blocks.turn_on(TIME, wave, VDD, 20e-6)
    assert extra["kick2_resolved"] == 0
    assert result["kick2_a"] == 0.0
    assert result["kick1_a"] == pytest.approx(0.55, rel=0.03)


def test_turn_on_without_a_vector_fails():
    wave = turn_on_wave()
    del wave["stage2"]
    with pytest.raises(blocks.BlockError):
        blocks.turn_on(TIME, wave, VDD, 20e-6)


def test_turn_on_whose_cas_stays_low_fails():
    wave = turn_on_wave()
    wave["vcas"] = np.zeros_like(TIME)
    with pytest.raises(ValueError):
        blocks.turn_on(TIME, wave, VDD, 20e-6)


def test_turn_on_with_a_supply_below_the_reference_fails():
    wave = turn_on_wave()
    wave["supply"] = np.where(TIME > 1.2e-9, 4.5e-3, 15e-6)
    with pytest.raises(blocks.BlockError):
        blocks.turn_on(TIME, wave, VDD, 20e-6)


def test_turn_on_with_a_garbled_value_fails():
    wave = turn_on_wave()
    wave["stage1"][500] = np.nan
    with pytest.raises(ValueError):
        blocks.turn_on(TIME, wave, VDD, 20e-6)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("argv", [["blocks"], ["blocks", "16"], ["blocks", "six"], ["blocks", "-1"],
                                  ["blocks", "6", "7"]])
def test_main_refuses_a_bad_code(argv):
    assert blocks.main(argv) == 2


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main(["blocks", "6"]) == 1


def test_measure_refuses_a_code_out_of_range():
    with pytest.raises(blocks.BlockError):
        blocks.measure(SimpleNamespace(folder=Path(".")), 16)
