# goslna UWB receive LNA

goslna's receive LNA is a hard macro for the UWB impulse-radio sensor node on IHP SG13G2. It is a fully differential 7.2 to 8.5 GHz amplifier that drives the on-chip pulse detector (50 fF per side) with at least 24 dB of differential voltage gain. The controller raises Vctrl for 30 ns around each expected OOK pulse, and the LNA draws no drain current for the rest of the 1 us symbol, so that it averages under 400 uW at 1 Mbps. It is built from sg13_lv MOS, cap_cmim and rppd for 1.08 to 1.32 V and -20 to 85 C, and follows the topology of Benamor et al., "A Fully Differential 7.2-8.5GHz LNA for a Self Synchronized and Duty-Cycled UWB OOK Receiver" (IEEE ICUWB 2015), sections III.A to III.C. The gain stages, the cascode switch and the trim DAC are drawn in Magic from the kit's device generators and simulated from their extraction. A continuous-time Verilog-A model, whose parameters come from block simulations at each corner, stands beside the transistors for the records that are too long for CI. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

The 100 ohm port feeds a second-order 0.5 dB Chebyshev ladder whose resonators are coupled by capacitive admittance inverters. It ends in the inductively degenerated pair Mn1/Mn2, whose ωT·Ls terminates it. Two cascode stages with load coils follow. Power switching drives the cascode gates (net cas) from Vctrl, so the input gates keep their bias and the outputs stay at vdd while off. A 4-bit trim DAC sets the bias of both stages through cascoded replicas, I_bias = 2.5 uA·(13 + code).

```
          +----- lna_match -----+   +---- lna_stage1 ----+            +---- lna_stage2 ----+
 rfp ---->| Chebyshev ladder    |-->| Mn1/Mn2  Mn3/Mn4   |--LD1--Cc-->| Mn5/Mn6  Mn7/Mn8   |--LD2--> outp
 rfn ---->| C inverters, Q 15   |-->| replica Mbc1/Mb1   |  lna_load1 | replica Mbc2/Mb2   |-------> outn
          +----------^----------+   +--------^-----------+     |      +--------^-----------+ lna_load2
                     | vb1 (Rb1)             | cas             | Rb2 from vb2  | cas
 vctrl ------------------------------> lna_switch -------------+---------------+
 iref, trim3..trim0 --> lna_trim_dac ------------------------> vb1, vb2 (replicas, 2.1 pF bypass)
           ^
           | trim[3:0]
 +---------+---------------------+
 | lna_trim_search (logic)       |<-- clk, rst_n, start, sample, load, code_in[3:0]
 | successive approximation,     |<-- above (the pulse detector's decision)
 | one bit for each window       |--> busy, done, pinned_low, pinned_high
 +-------------------------------+
```

The trim search is a synthesised block placed beside the macro. It trims the LNA on the chip in the receiver's own duty cycle, one bit for each calibration burst, and takes the pulse detector's decision against a threshold at 28.95 dB as its comparator (datasheet, section 7.1).

The cells below make up the LNA. The drawn ones are simulated from their extraction (capacitance only) in every row.

| Cell | Contents | View | Area |
|---|---|---|---|
| lna_match | Ladder (cap_cmim, Q 15 coils), Rb1 feed, degeneration coils | schematic | |
| lna_stage1 | Mn1/Mn2 in common centroid with dummies, Mn3/Mn4, replica | drawn, extracted | 45.2 x 23.8 um, 1073 um² |
| lna_load1 | Load coil LD1, coupling cap, Rb2, bias bypass | schematic | |
| lna_stage2 | Mn5/Mn6 in common centroid with dummies, Mn7/Mn8, replica | drawn, extracted | 29.3 x 13.2 um, 387 um² |
| lna_load2 | Load coil LD2, rppd and triode PMOS load | schematic | |
| lna_switch | Two inverters from vctrl to cas | drawn, extracted | 24.3 x 9.4 um, 229 um² |
| lna_trim_dac | Reference, NMOS mirror, 58 mirror units in common centroid with dummies, bit switches | drawn, extracted | 72.8 x 84.9 um, 6183 um² |

The drawn core is shown below, written by `make layout-plot` (layout/plot.py) from the GDS that `make layout` builds.

![The four drawn cells](doc/layout.png)

## 2 Results

### 2.1 Specification rows

The figures below come from the CI run of this landing on 2026-12-22 (commit a1ecebb, `.ci/run` in a clean clone, which runs `signoff run` on every configuration in signoff/). Every configuration ended in SIGNOFF PASS. The four drawn cells are extracted, and the ladder and tanks are schematics with their lumped coils. Each row of the LNA gives the worst value over the corners tt, ss_hot, ss_cold and ff_cold, with 8 fixed-seed mismatch samples on the trim rows. The function rows are taken at the code that the trim search logic picks in closed loop on the extracted core, and the other rows at the code that the Python trim search picks. The rows of the logic come from its RTL, once, with no corner bearing on them.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| gain | gain.gain_min_db, lowest gain 7.2 to 8.5 GHz | at least 24 dB | 27.03 dB | ss_cold | extracted core, CI run 2026-12-22 |
| noise | noise.nf_max_db, highest NF in the band | at most 8 dB | 5.07 dB | ss_hot | extracted core, CI run 2026-12-22 |
| match | match.s11_max_db, highest S11 in the band | at most -6 dB | -16.75 dB | ff_cold | extracted core, CI run 2026-12-22 |
| settling | settle.settle_ns, envelope within 10% after the Vctrl edge | at most 5 ns | 1.34 ns | ff_cold | extracted core, CI run 2026-12-22 |
| power | power.average_uw, 3% duty at 1 Mbps | at most 400 uW | 306.7 uW | tt | extracted core, CI run 2026-12-22 |
| trim | trim.offset_db, 7.9 GHz gain after trim less 28.5 dB | -1 to +1 dB | +0.32 dB | ss_cold sample 7 | extracted core, CI run 2026-12-22 |
| trim_step | trim.step_max_db, largest step between codes | at most 1 dB | 0.86 dB | tt | extracted core, CI run 2026-12-22 |
| model | model.error_db, model against transistors at 7.9 GHz | at most 1.5 dB | 0.070 dB | ss_hot | model and extracted core, CI run 2026-12-22 |
| function_typical | function.gain_db, pulse gain after the logic's search | at least 24 dB | 28.57 dB | tt | extracted core and RTL, CI run 2026-12-22 |
| function | function.gain_db, pulse gain after the logic's search | at least 24 dB | 28.57 dB | tt | extracted core and RTL, CI run 2026-12-22 |
| search_bench | search_logic.failures, 13 cases around the model | at most 0 | 0 | no corner | RTL and model, CI run 2026-12-22 |
| search_reset | search_reset.unknown_outputs, Icarus reset test | at most 0 | 0 | no corner | RTL, CI run 2026-12-22 |
| search_routed | search_flow.violations, detailed-route DRC and antennas | at most 0 | 0 | no corner | routed RTL, CI run 2026-12-22 |
| search_setup_slow | search_flow.setup_slack_slow_ns, 100 MHz, 5% derate | at least 0 ns | 4.297 ns | slow Liberty | routed RTL, CI run 2026-12-22 |
| search_setup_fast | search_flow.setup_slack_fast_ns | at least 0 ns | 4.707 ns | fast Liberty | routed RTL, CI run 2026-12-22 |
| search_hold_slow | search_flow.hold_slack_slow_ns | at least 0 ns | 0.354 ns | slow Liberty | routed RTL, CI run 2026-12-22 |
| search_hold_fast | search_flow.hold_slack_fast_ns | at least 0 ns | 0.118 ns | fast Liberty | routed RTL, CI run 2026-12-22 |
| untrimmed (reported) | trim.untrimmed_db, gain at code 6 before trim | none | 27.26 to 30.84 dB | all corners and samples | extracted core, CI run 2026-12-22 |
| match_stretch | match.s11_max_db | at most -8.5 dB | -16.75 dB | ff_cold | extracted core, CI run 2026-12-22 |
| noise_stretch | noise.nf_max_db | at most 6.5 dB | 5.07 dB | ss_hot | extracted core, CI run 2026-12-22 |

The Python trim search picks code 6 at tt and ss_hot, 2 at ss_cold and 7 at ff_cold, and codes 2 to 8 over the mismatch samples. The logic picks 6 at tt, 7 at ss_hot, 3 at ss_cold and 7 at ff_cold, and the pulse gain at its code is 28.57 to 28.71 dB. The LNA draws 4.53 mA when on and 120.5 uA when off at tt. The model's gain lies within 0.03 to 0.07 dB of the transistors at the picked code, and the model settles in 0.87 to 1.65 ns against 0.78 to 1.34 ns for the transistors. The full tables are in the datasheet, section 4.

### 2.2 Project rows

The project adds the rows below to the same configuration (CI run of 2026-12-22, extracted core). The trim margins keep a code of reach at both ends, at the corners with 8 mismatch samples and at the crossings of the specification's ranges without mismatch.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| stability_dm | stability.mu_dm_min, 0.1 to 30 GHz | at least 1 | 1.00001 at 0.1 GHz | all corners |
| stability_cm | stability.mu_cm_min, common-mode two-port | at least 1 | 1.00001 at 0.1 GHz | all corners |
| (printed) | stability.mu_dm_gain_min, where the differential gain is above 0 dB | none | 1.246 at 10.3 GHz | ss_hot |
| (printed) | stability.mu_cm_gain_min, the same frequencies | none | 1.050 at 11.3 GHz | ff_cold |
| settling_cm_open | settle_open.settle_ns, source common mode open | at most 5 ns | 1.34 ns | ff_cold |
| trim_margin | trim.picked_code, 8 samples | 1 to 14 | 2 to 8 | ss_cold sample 1 lowest |
| trim_margin_ff_hot | trim.picked_code, ff at 1.08 V and 85 C | 1 to 14 | 11 | |
| trim_margin_ss_bcs | trim.picked_code, ss with rppd and cap_cmim at bcs | 1 to 14 | 11 | |
| trim_margin_ff_wcs | trim.picked_code, ff with rppd and cap_cmim at wcs | 1 to 14 | 3 | |
| model_step | model.step_max_db, the model's largest gain step between codes | at most 1 dB | 0.80 dB | ff_cold |
| search_agreement | function.code_gap, the logic's code less the Python search's by the same rule | at most 1 | 0 to 1 | ss_hot (1) |
| code_step | code_step.residual_max_steps, vb1 and vb2 at the deciding window after a code change | at most 0.1 | 0.00039 | ss_hot |

At ss_hot the logic picks code 7, which its detector read at 28.94 dB, 0.01 dB under the 28.95 dB threshold, while the Python search's steady probe read 29.01 dB, so its reference is 6. The lowest μ where the stages have gain lies at the upper edge of that band, where the differential gain falls through 0 dB; the datasheet (section 4) gives it at every corner.

### 2.3 Trim search logic

The trim search (rtl/lna_trim_search.sv) is judged by the checks below, in the same CI run. The kit's stock OpenROAD flow places and routes it at 100 MHz in the run's own folder, and OpenSTA reads the routed netlist and its parasitics with one Liberty corner at a time and a 5% derate.

| Check | What runs | Result |
|---|---|---|
| Function, on the model | search_logic: the RTL in d_cosim through Icarus around the Verilog-A model, 13 cases (codes 0, 1, 6, 7, 8, 14, 15, both pinned cases, reset during a search, start while busy, sample while idle, load) | 0 of 13 failed; detector 0.072 dB off the model's gain |
| Reset and unknown values | search_reset: the RTL alone in Icarus, every input X during reset | 0 unknown outputs at 275 clk edges, 15 of 15 values right |
| Function, on the transistors | function bench at every corner: the RTL against the extracted core with the step limiter, dac_bridge levels and the pulse after the search | codes 6, 7, 3, 7; within one code of the Python reference |
| DAC settling | code_step bench at every corner | at most 0.00039 of a step at the deciding window |
| Routing | search_flow: detailed-route DRC and antenna reports | 0 and 0 violations, 152 cells |
| Timing | OpenSTA on the routed design, slow and fast Liberty | setup 4.297 and 4.707 ns, hold 0.354 and 0.118 ns |
| LVS | none: the flow's make lvs fails as installed, so the block has no LVS | not run |

### 2.4 Drawn cells

Each drawn cell has its own configuration of kind analog with the four corners. The table below gives its row and its checks (CI run of 2026-12-22, extracted cell).

| Cell | Row | Limit | Worst | DRC, LVS | Wiring |
|---|---|---|---|---|---|
| lna_stage1 | Replica copy ratio I(Mn1)/(26·I(Mb1)) at 45 uA | 0.945 to 1.055 | 1.020 at ff_cold | zero errors, match | 87.7 fF |
| lna_stage2 | Replica copy ratio I(Mn5+Mn6)/(40·I(Mb2)) at 45 uA | 0.945 to 1.055 | 1.050 at ff_cold | zero errors, match | 79.8 fF |
| lna_switch | cas rise, 10 to 90%, into both stages | at most 150 ps | 84.5 ps at ss_hot | zero errors, match | 54.6 fF |
| lna_trim_dac | Output current error at code 5, 8 samples | at most 5% | 2.64% at ff_cold sample 6 | zero errors, match | 1334.5 fF |

The ratio limits allow one trim step at code 5 (1/18 of the current), which costs the search at most one code. The planted faults are caught in the same CI run: the halved ladder coil fails match (S11 -2.52 to -1.02 dB), the DAC's MSB group of four units in place of eight, drawn and in the schematic, fails model_step (1.55 to 1.81 dB), the trim search's trial bit kept when the detector fires, in the RTL, fails search_bench (11 of 13 cases), and the contact dropped in the DAC's mirror array fails lvs of lna_trim_dac.

### 2.5 Curves

The curves below show gain, S11 and noise figure from 6 to 10 GHz at every corner, at the picked code. The band is shaded and each limit is dashed. They are written by `make plots` (goslna/plots.py, from the curves bench) and were made on 2026-12-22 with the drawn cells extracted.

![Gain, S11 and noise figure against frequency](doc/curves.png)

The datasheet adds the model's curves from `make records` (doc/model_gain.png, gain_code.png, turn_on.png and large_signal.png): gain at all 16 codes at every corner, gain against code, the turn-on envelope and the large-signal records, each beside the transistors where they were run.

### 2.6 Runs outside CI

The runs below are make targets whose results are recorded in doc/, misses too.

| Run | Result | Record |
|---|---|---|
| make mc | 40 samples a corner: offsets -0.31 to +0.33 dB, untrimmed σ 0.40 to 0.52 dB, largest step 0.92 dB over 4 samples. One sample of 40 at ss_cold picks code 0 (listed in signoff/pending) | Trim under mismatch |
| make crossings | Every row holds at ff_hot, ss_bcs and ff_wcs, the picked codes span 3 to 13 over 8 samples. The logic in closed loop picks 12, 13 and 4, within one code of the Python reference, with pulse gains of 28.67 to 28.93 dB | Crossings |
| make flow | The trim search through the kit's OpenROAD flow and OpenSTA, as the search_flow bench of CI | Datasheet, section 7.2 |
| make search-plot | One search in closed loop on the extracted core at tt: trim code, busy, sample, the detector's decision and the output envelope (doc/search_timing.png, drawn by goslna/search_plot.py from the tt record of the function bench of the CI run above; the target runs that bench alone and draws the same picture) | Datasheet, section 7.1 |
| make ladder | Synthesis against the measured gate, refinement, and a worst S11 of -15.6 dB over cap_cmim ±10% against Cgs ±4% | Input ladder |
| make trim-range | Gain exponent, range and replica ratios on the schematic | Trim range run |
| make records | Run of 2026-12-22, on the model at every corner, with the transistors beside it at tt: gain at all 16 codes, input P1dB -21.0 to -16.7 dBm (transistors 0.96 dB down at the model's tt point), IIP3 -11.9 to -7.7 dBm, a 1 Mbps OOK train, and the trim search on the model within one code of the transistors' | Datasheet, section 10 |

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
| OpenVAF | OpenVAF-reloaded, as installed (it prints no version) | Compiling the behavioural model (model/lna.va) for ngspice |
| Python | 3.11, with venv | Command benches, the trim search, the model's fits and the unit tests (NumPy and pytest from requirements.txt) |
| GNU make, GNU patch | 4.4.1, 2.8 | The targets below, and the planted faults |
| Icarus Verilog | 13.0, with ngspice's d_cosim bridge (ivlng) | The trim search's reset test, and the search in closed loop inside ngspice |
| Yosys, with read_slang | 0.69 | Synthesis of the trim search inside the flow |
| OpenROAD, OpenSTA | 26Q2, 3.1.0 | Place and route of the trim search, and its slack at each corner |
| OpenROAD flow scripts | as installed under `$FLOW_HOME` (default `/opt/orfs/flow`), platform ihp-sg13g2 | The kit's stock flow, run by goslna/flow.py with the design's files in flow/ |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The main job, the whole LNA in transient at the typical corner (trim search, then a 7.9 GHz pulse 5 ns after turn-on):

    make lna

The tests, as CI runs them. The command creates build/venv from requirements.txt on first use, compiles the model and the benches' step limiter with OpenVAF, runs the unit tests, draws the core with Magic, and runs `signoff run` on every configuration in signoff/. Inside that run the trim search's benches compile the RTL with Icarus, and its flow bench runs the kit's OpenROAD flow in the run's own folder:

    make check

`.ci/run` installs the Debian packages that it uses (make, patch, python3, python3-venv), checks that the tools, the kit and the flow above are present, and then calls `make check`. Its wall time for this landing was 1621 s on 8 cores, in a clean clone with an empty HOME on 2026-12-22 (commit 04b303e), with other work on the machine. Earlier clean clones of the same day took 1512 s (a1ecebb), 1859 s and 1892 s, before the project rows were ordered longest first and the model bench stopped repeating the settle bench's turn-on.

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

The folders below hold the sources. Nothing that a tool writes is committed, except the pictures in doc/ and the generated tables of the datasheet, each with its generator.

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit per block, and the top cell lna.spice |
| rtl/ | The trim search in SystemVerilog (lna_trim_search.sv) |
| flow/ | The trim search's files for the kit's OpenROAD flow: config.mk, SDC, track and routing set-up, and the OpenSTA script |
| layout/ | Magic Tcl scripts of the four drawn cells, their shared procedures (lib.tcl), the batch driver and the picture generator |
| models/ | Lumped coil models ind_q15 and ind_q10 |
| model/ | The behavioural model of the LNA in Verilog-A (lna.va) |
| benches/ | ngspice decks: the harness (package, source, detector load) and its static trim drives, one deck per figure, the closed loop of the trim search with its bench controller (search_control.sv), detector and step limiter (step_limit.va), the Icarus reset test, the model's block decks and records, the cells' own benches, and the crossing configurations |
| goslna/ | Python trim search, envelope, μ and ladder synthesis, the model's block runs and fits, the records, the closed-loop and reset benches of the trim search logic, the flow's runner, the datasheet generators, and the command benches that run the decks |
| signoff/ | The LNA's configuration of kind models, one configuration of kind analog per drawn cell, the locked limits and the pending list |
| tests/ | Unit tests of the measurements, test cases and planted faults |
| doc/ | Datasheet, design review, failures, and the records of the runs outside CI |

## 6 Notes

The coil models are included through `[spice] include` and are also listed beside each schematic that uses them, because `signoff` requires every subcircuit of a schematic to be found in its files. ngspice therefore reports each coil model's second definition as ignored, and both copies are the same file.

The model bench and the records load build/model/lna.osdi through the .spiceinit that goslna/spice.py writes in their run folder, because `signoff` hands a command bench only its header and netlist. The same file is listed in `[spice] osdi` of signoff/lna.toml, which serves the plain decks.

The cells' own benches (the copy ratios and the cas rise time) load their cell with kit transistors of the sizes of the next stage, because `signoff` does not judge a row whose deck uses a cell without layout in that configuration. Those benches repeat the device sizes of the stages, the ladder's Rb1 and the tanks' Rb2 and coils, and must follow them when they change.
