# goslna UWB receive LNA

goslna's receive LNA is a hard macro for the UWB impulse-radio sensor node on IHP SG13G2. It is a fully differential 7.2 to 8.5 GHz amplifier that drives the on-chip pulse detector (50 fF per side) with at least 24 dB of differential voltage gain. The controller raises Vctrl for 30 ns around each expected OOK pulse, and the LNA draws no drain current for the rest of the 1 us symbol, so that it averages under 400 uW at 1 Mbps. It is built from sg13_lv MOS, cap_cmim and rppd for 1.08 to 1.32 V and -20 to 85 C, and follows the topology of Benamor et al., "A Fully Differential 7.2-8.5GHz LNA for a Self Synchronized and Duty-Cycled UWB OOK Receiver" (IEEE ICUWB 2015), sections III.A to III.C.

## 1 Block diagram

The 100 ohm port feeds a second-order 0.5 dB Chebyshev ladder whose resonators are coupled by capacitive admittance inverters. It ends in the inductively degenerated pair Mn1/Mn2, whose ωT·Ls terminates it. Two cascode stages with load coils follow. Power switching drives the cascode gates (net cas) from Vctrl, so the input gates keep their bias and the outputs stay at vdd while off. A 4-bit trim DAC sets the bias of both stages through cascoded replicas.

```
          +----- lna_match -----+   +---- lna_stage1 ----+        +---- lna_stage2 ----+
 rfp ---->| Chebyshev ladder    |-->| Mn1/Mn2  Mn3/Mn4   |--LD1--Cc-->| Mn5/Mn6  Mn7/Mn8 |--LD2--> outp
 rfn ---->| C inverters, Q 15   |-->| (Ls in lna_match)  |  lna_load1 | (lna_load2)      |-------> outn
          +----------^----------+   +--------^-----------+     |      +--------^---------+
                     | vb1 (Rb1)             | cas             | Rb2 from vb2  | cas
 vctrl ------------------------------> lna_switch -------------+---------------+
 iref, trim3..trim0 --> lna_trim_dac --> ib1, ib2 --> replicas Mb1, Mb2 --> vb1, vb2
```

## 2 Results

The figures below come from `signoff run signoff/lna.toml` of 2026-12-21 (the CI run of this landing), on the schematic of every block. No block is drawn yet, so none is extracted. Each row gives the worst value over the corners tt, ss_hot, ss_cold and ff_cold, at the code that the trim search picks there, with 8 fixed-seed mismatch samples on the trim rows.

The table below lists every row of the specification and the project's own rows.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| gain | gain.gain_min_db, lowest gain 7.2 to 8.5 GHz | at least 24 dB | 26.91 dB | ss_hot | schematic, CI run 2026-12-21 |
| noise | noise.nf_max_db, highest NF in the band | at most 8 dB | 4.04 dB | ss_hot | schematic, CI run 2026-12-21 |
| match | match.s11_max_db, highest S11 in the band | at most -6 dB | -8.76 dB | ss_cold | schematic, CI run 2026-12-21 |
| settling | settle.settle_ns, envelope within 10% after the Vctrl edge | at most 5 ns | 1.59 ns | ff_cold | schematic, CI run 2026-12-21 |
| power | power.average_uw, 3% duty at 1 Mbps | at most 400 uW | 294.6 uW | tt | schematic, CI run 2026-12-21 |
| trim | trim.offset_db, 7.9 GHz gain after trim less 28.5 dB | -1 to +1 dB | -0.29 dB | ss_cold sample 6 | schematic, CI run 2026-12-21 |
| trim_step | trim.step_max_db, largest step between codes | at most 1 dB | 0.81 dB | tt | schematic, CI run 2026-12-21 |
| model | model.error_db, model against transistors at 7.9 GHz | at most 1.5 dB | not measured | | pending: no model yet |
| function_typical | function.gain_db, pulse gain after turn-on | at least 24 dB | 28.82 dB | tt | schematic, CI run 2026-12-21 |
| function | function.gain_db, pulse gain after turn-on | at least 24 dB | 28.28 dB | ss_hot | schematic, CI run 2026-12-21 |
| untrimmed (reported) | trim.untrimmed_db, gain at code 5 before trim | none | 27.63 to 30.70 dB | all corners and samples | schematic, CI run 2026-12-21 |
| match_stretch | match.s11_max_db | at most -8.5 dB | -8.76 dB | ss_cold | schematic, CI run 2026-12-21 |
| noise_stretch | noise.nf_max_db | at most 6.5 dB | 4.04 dB | ss_hot | schematic, CI run 2026-12-21 |
| stability_dm | stability.mu_dm_min, 0.1 to 30 GHz | at least 1 | 1.00001 at 0.1 GHz | ff_cold | schematic, CI run 2026-12-21 |
| stability_cm | stability.mu_cm_min, common-mode two-port | at least 1 | 1.00001 at 0.1 GHz | ff_cold | schematic, CI run 2026-12-21 |
| settling_cm_open | settle_open.settle_ns, source common mode open | at most 5 ns | 1.59 ns | ff_cold | schematic, CI run 2026-12-21 |

The curves below show gain, S11 and noise figure from 6 to 10 GHz at every corner, at the picked code. The band is shaded and each limit is dashed. They are written by `make plots` (goslna/plots.py, from the curves bench) and were made on 2026-12-21 from the schematic.

![Gain, S11 and noise figure against frequency](doc/curves.png)

The trim search picks code 5 at tt, 6 at ss_hot, 3 at ss_cold and 4 at ff_cold, and codes 1 to 7 over the mismatch samples. The LNA draws 4.32 mA when on and 116.4 uA when off at tt. Everything that is not met or not built yet is listed in signoff/pending: the model row, the layouts and their extraction, two of the three planted faults and the crossing runs.

## 3 Set-up

The project runs on one Linux machine with the tools below on the PATH. The versions are those that the CI runs of this landing used.

| Tool | Version | Used for |
|---|---|---|
| ngspice | 45, with its OSDI loader | Every bench |
| IHP SG13G2 open PDK | 0.3.0, under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) | Models (PSP 103 and r3_cmc through OSDI), Magic technology and device generators, KLayout DRC deck |
| Magic | 8.3.629 | Drawing the core from the kit's generators, and extraction inside `signoff` |
| Netgen | 1.5.321 | LVS inside `signoff` |
| KLayout | 0.30.8 | DRC inside `signoff`, and `make layout-plot` |
| signoff | 1.6c | The project's sign-off |
| Python | 3.11, with venv | Command benches, the trim search and the unit tests (NumPy and pytest from requirements.txt) |
| GNU make, GNU patch | 4.4.1, 2.8 | The targets below, and the planted faults |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The main job, the whole LNA in transient at the typical corner (trim search, then a 7.9 GHz pulse 5 ns after turn-on):

    make lna

The tests, as CI runs them. The command creates build/venv from requirements.txt on first use, runs the unit tests of the measurements, draws the core with Magic, and runs `signoff run` on every configuration in signoff/:

    make check

`.ci/run` installs the Debian packages that it uses (make, patch, python3, python3-venv), checks that the tools and the kit above are present, and then calls `make check`.

## 4 Ports

The top cell keeps the order `.subckt lna rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss`.

| Port | Direction | Description |
|---|---|---|
| rfp, rfn | input | RF input, 100 ohm differential port, AC-coupled by the ladder |
| outp, outn | output | To the pulse detector, DC at vdd |
| vctrl | input | Power switch, high = on, CMOS levels |
| trim3 to trim0 | input | Trim code, static CMOS levels, trim3 is the MSB |
| iref | input | 20 uA reference current into the IP |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | Substrate and ground |

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit per block, and the top cell lna.spice |
| models/ | Lumped coil models ind_q15 and ind_q10 |
| benches/ | ngspice decks: the fixture (package, source, detector load, drives) and one deck per figure |
| goslna/ | Trim search, envelope and μ measurements, and the command benches that run the decks |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurements, test cases and planted faults |
| doc/ | Design review, failures, and the runs outside CI (ladder tolerance, trim range) |

## 6 Notes

The coil models are included through `[spice] include` and are also listed beside each schematic that uses them, because `signoff` requires every subcircuit of a schematic to be found in its files. ngspice therefore reports each coil model's second definition as ignored, and both copies are the same file.

The runs outside CI are `make ladder` (the ladder alone with cap_cmim at ±10% against Cgs at ±4%), `make trim-range` (gain exponent, untrimmed spread and replica ratio at every corner) and `make plots` (the curves above, which needs matplotlib). Their results are in doc/ladder_tolerance.rst and doc/trim_range.rst.
