# goslna UWB receive LNA

goslna's receive LNA is a hard macro for the UWB impulse-radio sensor node on IHP SG13G2. It is a fully differential 7.2 to 8.5 GHz amplifier that drives the on-chip pulse detector (50 fF per side) with at least 24 dB of differential voltage gain. The controller raises Vctrl for 30 ns around each expected OOK pulse, and the LNA draws no drain current for the rest of the 1 us symbol, so that it averages under 400 uW at 1 Mbps. It is built from sg13_lv MOS, cap_cmim and rppd for 1.08 to 1.32 V and -20 to 85 C, and follows the topology of Benamor et al., "A Fully Differential 7.2-8.5GHz LNA for a Self Synchronized and Duty-Cycled UWB OOK Receiver" (IEEE ICUWB 2015), sections III.A to III.C. Every device but the coils is drawn in Magic from the kit's device generators into one macro, lna_core, which is simulated from its extraction, and the coils stay lumped models beside it. A continuous-time Verilog-A model, whose parameters come from block simulations at each corner, stands beside the transistors for the records that are too long for CI. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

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

The top cell lna is the macro lna_core with the coils. The macro holds the cells below, and every whole-LNA row simulates its extraction (capacitance only). The four drawn cells also have their own configurations, and the passive groups and the blocks with their coils (lna_match, lna_load1, lna_load2) stay schematic subcircuits, so that the model's block benches can name them.

| Cell | Contents | View | Area |
|---|---|---|---|
| lna_core | The cells below and every route between them | drawn, extracted | 159.2 x 148.0 um, 23562 um² |
| lna_ladder | Ladder capacitors C01, C12, C2 (cap_cmim) and the Rb1 feed (rppd) | in lna_core | |
| lna_stage1 | Mn1/Mn2 in common centroid with dummies, Mn3/Mn4, replica | drawn cell in lna_core | 45.2 x 23.8 um, 1073 um² |
| lna_coupling | Coupling caps Cc, Rb2 and the two 2.1 pF bias bypass caps | in lna_core | |
| lna_stage2 | Mn5/Mn6 in common centroid with dummies, Mn7/Mn8, replica | drawn cell in lna_core | 29.3 x 13.2 um, 387 um² |
| lna_loading | rppd and triode PMOS output loading | in lna_core | |
| lna_switch | Two inverters from vctrl to cas | drawn cell in lna_core | 24.3 x 9.4 um, 229 um² |
| lna_trim_dac | Reference, NMOS mirror, 58 mirror units in common centroid with dummies, bit switches | drawn cell in lna_core | 72.8 x 84.9 um, 6183 um² |
| lna_ladder_coils, lna_tank1_coils, lna_tank2_coils | Ladder, degeneration and load coils (Q 15 and Q 10 models) | lumped, outside the macro | |

The macro is shown below, written by `make layout-plot` (layout/plot.py) from the GDS that `make layout` builds. The RF routes run on TopMetal1 and TopMetal2, mirrored about the axis of the two stages, with the ladder at the bottom edge, the tanks' pins at the top edge and the bias and trim DAC on the right.

![The drawn macro lna_core](doc/layout.png)

## 2 Results

### 2.1 Specification rows

The figures below come from the CI run of this landing on 2026-12-22 (commit c934d85, `.ci/run` in a clean clone, which runs `signoff run` on every configuration in signoff/). Every configuration ended in SIGNOFF PASS. Every whole-LNA row simulates the extraction of the macro lna_core with the lumped coils. Each row of the LNA gives the worst value over the corners tt, ss_hot, ss_cold and ff_cold, with 8 fixed-seed mismatch samples on the trim rows. The function rows are taken at the code that the trim search logic picks in closed loop on the extracted macro, and the other rows at the code that the Python trim search picks. The rows of the logic come from its RTL, once, with no corner bearing on them.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| gain | gain.gain_min_db, lowest gain 7.2 to 8.5 GHz | at least 24 dB | 26.59 dB | ss_cold | extracted macro, CI run 2026-12-22 |
| noise | noise.nf_max_db, highest NF in the band | at most 8 dB | 4.81 dB | ss_hot | extracted macro, CI run 2026-12-22 |
| match | match.s11_max_db, highest S11 in the band | at most -6 dB | -12.92 dB | ss_cold | extracted macro, CI run 2026-12-22 |
| settling | settle.settle_ns, envelope within 10% after the Vctrl edge | at most 5 ns | 1.28 ns | ff_cold | extracted macro, CI run 2026-12-22 |
| power | power.average_uw, 3% duty at 1 Mbps | at most 400 uW | 306.7 uW | tt | extracted macro, CI run 2026-12-22 |
| trim | trim.offset_db, 7.9 GHz gain after trim less 28.5 dB | -1 to +1 dB | -0.30 dB | ss_cold sample 8 | extracted macro, CI run 2026-12-22 |
| trim_step | trim.step_max_db, largest step between codes | at most 1 dB | 0.85 dB | tt | extracted macro, CI run 2026-12-22 |
| model | model.error_db, model against transistors at 7.9 GHz | at most 1.5 dB | 0.56 dB | ss_hot | model and extracted macro, CI run 2026-12-22 |
| function_typical | function.gain_db, pulse gain after the logic's search | at least 24 dB | 28.62 dB | tt | extracted macro and RTL, CI run 2026-12-22 |
| function | function.gain_db, pulse gain after the logic's search | at least 24 dB | 28.62 dB | tt | extracted macro and RTL, CI run 2026-12-22 |
| search_bench | search_logic.failures, 13 cases around the model | at most 0 | 0 | no corner | RTL and model, CI run 2026-12-22 |
| search_reset | search_reset.unknown_outputs, Icarus reset test | at most 0 | 0 | no corner | RTL, CI run 2026-12-22 |
| search_routed | search_flow.violations, detailed-route DRC and antennas | at most 0 | 0 | no corner | routed RTL, CI run 2026-12-22 |
| search_setup_slow | search_flow.setup_slack_slow_ns, 100 MHz, 5% derate | at least 0 ns | 4.297 ns | slow Liberty | routed RTL, CI run 2026-12-22 |
| search_setup_fast | search_flow.setup_slack_fast_ns | at least 0 ns | 4.707 ns | fast Liberty | routed RTL, CI run 2026-12-22 |
| search_hold_slow | search_flow.hold_slack_slow_ns | at least 0 ns | 0.354 ns | slow Liberty | routed RTL, CI run 2026-12-22 |
| search_hold_fast | search_flow.hold_slack_fast_ns | at least 0 ns | 0.118 ns | fast Liberty | routed RTL, CI run 2026-12-22 |
| untrimmed (reported) | trim.untrimmed_db, gain at code 6 before trim | none | 27.54 to 30.59 dB | all corners and samples | extracted macro, CI run 2026-12-22 |
| match_stretch | match.s11_max_db | at most -8.5 dB | -12.92 dB | ss_cold | extracted macro, CI run 2026-12-22 |
| noise_stretch | noise.nf_max_db | at most 6.5 dB | 4.81 dB | ss_hot | extracted macro, CI run 2026-12-22 |

The Python trim search picks code 6 at tt, 7 at ss_hot, 3 at ss_cold and 8 at ff_cold, and codes 2 to 8 over the mismatch samples. The logic picks 7 at tt, 8 at ss_hot, 4 at ss_cold and 8 at ff_cold, and the pulse gain at its code is 28.62 to 28.73 dB. The LNA draws 4.53 mA when on and 120.5 uA when off at tt. The model's block runs take the ladder and tanks as schematics without the macro's routing, and its gain lies 0.48 to 0.56 dB from the transistors' at the picked code (0.03 to 0.07 dB before the macro was drawn). The model settles in 0.32 to 1.66 ns against 0.72 to 1.28 ns for the transistors. The full tables are in the datasheet, section 4.

### 2.2 Project rows

The project adds the rows below to the same configuration (CI run of 2026-12-22, extracted macro). The trim margins keep a code of reach at both ends, at the corners with 8 mismatch samples and at the crossings of the specification's ranges without mismatch.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| stability_dm | stability.mu_dm_min, 0.1 to 30 GHz | at least 1 | 1.00001 at 0.1 GHz | all corners |
| stability_cm | stability.mu_cm_min, common-mode two-port | at least 1 | 1.00001 at 0.1 GHz | all corners |
| (printed) | stability.mu_dm_gain_min, where the differential gain is above 0 dB | none | 1.245 at 10.3 GHz | ss_hot |
| (printed) | stability.mu_cm_gain_min, the same frequencies | none | 1.050 at 10.3 GHz | ss_hot |
| settling_cm_open | settle_open.settle_ns, source common mode open | at most 5 ns | 1.28 ns | ff_cold |
| trim_margin | trim.picked_code, 8 samples | 1 to 14 | 2 to 8 | ss_cold sample 1 lowest |
| trim_margin_ff_hot | trim.picked_code, ff at 1.08 V and 85 C | 1 to 14 | 12 | |
| trim_margin_ss_bcs | trim.picked_code, ss with rppd and cap_cmim at bcs | 1 to 14 | 13 | |
| trim_margin_ff_wcs | trim.picked_code, ff with rppd and cap_cmim at wcs | 1 to 14 | 4 | |
| model_step | model.step_max_db, the model's largest gain step between codes | at most 1 dB | 0.80 dB | ff_cold |
| search_agreement | function.code_gap, the logic's code less the Python search's by the same rule | at most 1 | 0 to 1 | ss_cold (1) |
| code_step | code_step.residual_max_steps, vb1 and vb2 at the deciding window after a code change | at most 0.1 | 0.00039 | ss_hot |

At ss_cold the logic picks code 4, which its detector read at 28.90 dB, 0.05 dB under the 28.95 dB threshold, while the Python search's steady probe read 28.96 dB, so its reference is 3. The lowest μ where the stages have gain lies at the upper edge of that band, where the differential gain falls through 0 dB; the datasheet (section 4) gives it at every corner.

### 2.3 Trim search logic

The trim search (rtl/lna_trim_search.sv) is judged by the checks below, in the same CI run. The kit's stock OpenROAD flow places and routes it at 100 MHz in the run's own folder, and OpenSTA reads the routed netlist and its parasitics with one Liberty corner at a time and a 5% derate.

| Check | What runs | Result |
|---|---|---|
| Function, on the model | search_logic: the RTL in d_cosim through Icarus around the Verilog-A model, 13 cases (codes 0, 1, 6, 7, 8, 14, 15, both pinned cases, reset during a search, start while busy, sample while idle, load) | 0 of 13 failed; detector 0.039 dB off the model's gain |
| Reset and unknown values | search_reset: the RTL alone in Icarus, every input X during reset | 0 unknown outputs at 275 clk edges, 15 of 15 values right |
| Function, on the transistors | function bench at every corner: the RTL against the extracted macro with the step limiter, dac_bridge levels and the pulse after the search | codes 7, 8, 4, 8; within one code of the Python reference |
| DAC settling | code_step bench at every corner | at most 0.00039 of a step at the deciding window |
| Routing | search_flow: detailed-route DRC and antenna reports | 0 and 0 violations, 152 cells |
| Timing | OpenSTA on the routed design, slow and fast Liberty | setup 4.297 and 4.707 ns, hold 0.354 and 0.118 ns |
| LVS | none: the flow's make lvs fails as installed, so the block has no LVS | not run |

### 2.4 Drawn cells

The macro and each drawn cell have their own configuration of kind analog with the four corners. The table below gives the row and the checks of each (CI run of 2026-12-22, extracted cell). The macro's configuration also checks its LEF abstract.

| Cell | Row | Limit | Worst | DRC, LVS | Wiring |
|---|---|---|---|---|---|
| lna_core | Gain at 7.9 GHz, code 6, lumped coils, at tt | at least 24 dB | 28.40 dB | zero errors, match | 1724.8 fF |
| lna_stage1 | Replica copy ratio I(Mn1)/(26·I(Mb1)) at 45 uA | 0.945 to 1.055 | 1.020 at ff_cold | zero errors, match | 87.7 fF |
| lna_stage2 | Replica copy ratio I(Mn5+Mn6)/(40·I(Mb2)) at 45 uA | 0.945 to 1.055 | 1.050 at ff_cold | zero errors, match | 79.8 fF |
| lna_switch | cas rise, 10 to 90%, into both stages | at most 150 ps | 84.5 ps at ss_hot | zero errors, match | 54.6 fF |
| lna_trim_dac | Output current error at code 5, 8 samples | at most 5% | 2.64% at ff_cold sample 6 | zero errors, match | 1334.5 fF |

The ratio limits allow one trim step at code 5 (1/18 of the current), which costs the search at most one code. The planted faults are caught in the same CI run: the halved ladder coil fails match (S11 -2.54 to -1.19 dB), the DAC's MSB group of four units in place of eight, drawn and in the schematic and so in the macro too, fails model_step (1.55 to 1.81 dB), the trim search's trial bit kept when the detector fires, in the RTL, fails search_bench (11 of 13 cases), and the contact dropped in the DAC's mirror array fails lvs of lna_trim_dac.

### 2.5 Curves

The curves below show gain, S11 and noise figure from 6 to 10 GHz at every corner, at the picked code. The band is shaded and each limit is dashed. They are written by `make plots` (goslna/plots.py, from the curves bench) and were made on 2026-12-22 with the macro lna_core extracted (the picture says "drawn cells extracted").

![Gain, S11 and noise figure against frequency](doc/curves.png)

The datasheet adds the model's curves from `make records` (doc/model_gain.png, gain_code.png, turn_on.png and large_signal.png): gain at all 16 codes at every corner, gain against code, the turn-on envelope and the large-signal records, each beside the transistors where they were run.

### 2.6 Runs outside CI

The runs below are make targets whose results are recorded in doc/, misses too.

| Run | Result | Record |
|---|---|---|
| make mc | On the macro, 40 samples a corner: codes 2 to 11, offsets -0.30 to +0.31 dB, untrimmed σ 0.49 to 0.63 dB, largest step 0.86 dB over 4 samples, every row met. The run before the macro found one sample at ss_cold that picked code 0 | Trim under mismatch |
| make crossings | On the macro, every row holds at ff_hot, ss_bcs and ff_wcs, and the picked codes span 3 to 13 over 8 samples. The logic in closed loop picks 13, 15 and 4, within one code of the Python reference, with pulse gains of 28.45 to 28.73 dB. At ss_bcs it pins high at code 15, so the top of the trim range is nearly used up there (not yet mended) | Crossings |
| make flow | The trim search through the kit's OpenROAD flow and OpenSTA, as the search_flow bench of CI | Datasheet, section 7.2 |
| make noise-budget | Output noise by device group at tt and ss_hot on the macro, 7.2, 7.9 and 8.5 GHz: the source 33 to 41%, the ladder's coils 18 to 29%, Mn1/Mn2 10 to 14% | Datasheet, section 4.1 |
| make search-plot | One search in closed loop on the extracted macro at tt: trim code, busy, sample, the detector's decision and the output envelope (doc/search_timing.png, drawn by goslna/search_plot.py from the tt record of the function bench of the CI run above; the target runs that bench alone and draws the same picture) | Datasheet, section 7.1 |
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

`.ci/run` installs the Debian packages that it uses (make, patch, python3, python3-venv), checks that the tools, the kit and the flow above are present, and then calls `make check`. Its wall time for this landing was 1262 s on 8 cores, in a clean clone with an empty HOME on 2026-12-22 (commit c934d85). Clean clones of the same day took 1512 s (a1ecebb), 1859 s and 1892 s before the project rows were ordered longest first and the model bench stopped repeating the settle bench's turn-on, and 1621 s after (04b303e, with other work on the machine).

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

### 4.1 Placing the macro

An integrator places lna_core and draws the coils beside it. `make layout` writes its GDS (build/layout/lna_core.gds) and its LEF abstract (build/layout/lna_core.lef), and symbols/lna.sym is the xschem symbol of the top cell lna, with its pins in the order above. The macro is 159.2 x 148.0 um (23562 um²). Its pins are listed below, in um from the lower-left corner of its outline, from layout/pins.py on the GDS of the CI run of 2026-12-22 (commit c934d85); the datasheet's pin table (section 8) holds the same with the drawn cells'.

| Edge | Pins (layer, x, y) |
|---|---|
| Bottom | n1p (Metal5, 5.50, 1.00), rfp (Metal5, 14.10, 1.00), g1p (Metal5, 28.50, 1.00), s1p (Metal5, 33.20, 1.00), s1n (Metal5, 42.80, 1.00), g1n (Metal5, 47.50, 1.00), rfn (Metal5, 61.90, 1.00), n1n (Metal5, 70.50, 1.00), iref (Metal4, 84.51, 0.20), trim3 to trim0 (Metal4, 129.91 to 147.91 in 6 um steps, 0.20), vss (Metal2, 1.00, 0.80) |
| Top | vdd (Metal3, 5.00, 147.00), d1p (Metal5, 18.50, 147.00), outp (Metal5, 35.45, 147.00), outn (Metal5, 40.55, 147.00), d1n (Metal5, 57.50, 147.00), vctrl (Metal4, 107.01, 147.70) |

The coil terminals n1p, n1n, g1p, g1n, s1p, s1n, d1p, d1n, outp and outn are pins of the macro beside the ports of the top cell.

| Coil | Between | Value | Q at 7.9 GHz |
|---|---|---|---|
| L1 (one a side) | n1p, n1n and vss | 1.887 nH | 15 |
| L2 (differential) | g1p and g1n | 5.433 nH | 15 |
| Ls (one a side) | s1p, s1n and vss | 0.7 nH | 15 |
| LD1 (one a side) | vdd and d1p, d1n | 4.3 nH | 10 |
| LD2 (one a side) | vdd and outp, outn | 4.6 nH | 10 |

The rows hold with these values as lumped models (models/coils.spice, L in series with the resistance that gives the stated Q). A drawn coil's own capacitance and coupling are not in the simulations, and the ladder and tanks must be retuned against the coils as drawn.

## 5 Layout of the repository

The folders below hold the sources. Nothing that a tool writes is committed, except the pictures in doc/ and the generated tables of the datasheet, each with its generator.

| Folder | Contents |
|---|---|
| circuits/ | One hand-written SPICE subcircuit per block: the drawn cells, the passive groups, the coil groups, the blocks with their coils that the model names, the macro lna_core.spice and the top cell lna.spice |
| rtl/ | The trim search in SystemVerilog (lna_trim_search.sv) |
| symbols/ | The xschem symbol of the top cell (lna.sym) |
| flow/ | The trim search's files for the kit's OpenROAD flow: config.mk, SDC, track and routing set-up, and the OpenSTA script |
| layout/ | Magic Tcl scripts of the four drawn cells and of the macro (lna_core.tcl), their shared procedures (lib.tcl), the batch driver, the pin table and the picture generator |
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
