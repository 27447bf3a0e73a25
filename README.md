# goslna UWB receive LNA

goslna's receive LNA is a hard macro for the UWB impulse-radio sensor node on IHP SG13G2. It is a fully differential 7.2 to 8.5 GHz amplifier that drives the on-chip pulse detector (50 fF per side) with at least 24 dB of differential voltage gain. The controller raises Vctrl for 30 ns around each expected OOK pulse, and the LNA draws no drain current for the rest of the 1 us symbol, so that it averages under 400 uW at 1 Mbps. It is built from sg13_lv MOS, cap_cmim and rppd for 1.08 to 1.32 V and -20 to 85 C, and follows the topology of Benamor et al., "A Fully Differential 7.2-8.5GHz LNA for a Self Synchronized and Duty-Cycled UWB OOK Receiver" (IEEE ICUWB 2015), sections III.A to III.C. Every device but the coils is drawn in Magic from the kit's device generators into one macro, lna_core, which is simulated from its extraction, and the coils stay lumped models beside it. A continuous-time Verilog-A model, whose parameters come from block simulations at each corner, stands beside the transistors for the records that are too long for CI. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

The 100 ohm port feeds a second-order 0.5 dB Chebyshev ladder whose resonators are coupled by capacitive admittance inverters. It ends in the inductively degenerated pair Mn1/Mn2, whose ωT·Ls terminates it. Two cascode stages with load coils follow. Power switching drives the cascode gates (net cas) from Vctrl, so the input gates keep their bias and the outputs stay at vdd while off. A 4-bit trim DAC sets the bias of both stages through cascoded replicas, I_bias = 2.0 uA·(15 + code), and an NMOS in triode in each replica's source programs the overdrive as well, so that the steps in dB are more even and the gain holds against heat. Stage 2 runs at half the current density of stage 1.

```
          +----- lna_match -----+   +---- lna_stage1 ----+            +---- lna_stage2 ----+
 rfp ---->| Chebyshev ladder    |-->| Mn1/Mn2  Mn3/Mn4   |--LD1--Cc-->| Mn5/Mn6  Mn7/Mn8   |--LD2--> outp
 rfn ---->| C inverters, Q 15   |-->| replica, Md1       |  lna_load1 | replica, Md2       |-------> outn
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

The trim search is a synthesised block placed beside the macro. It trims the LNA on the chip in the receiver's own duty cycle, one bit for each calibration burst (7.9 GHz, at least 1 mV EMF), and takes the pulse detector's decision against a threshold at 28.95 dB as its comparator (datasheet, section 7.2).

The top cell lna is the macro lna_core with the coils. The macro holds the cells below, and every whole-LNA row simulates its extraction (capacitance only). The four drawn cells also have their own configurations, and the passive groups and the blocks with their coils (lna_match, lna_load1, lna_load2) stay schematic subcircuits, which name the blocks of the diagram. The model's block benches use lna_load1 and lna_load2, and place the ladder and its coils apart, so that the macro's extracted wiring reaches every RF net.

| Cell | Contents | View | Area |
|---|---|---|---|
| lna_core | The cells below and every route between them | drawn, extracted | 161.2 x 148.0 um, 23858 um² |
| lna_ladder | Ladder capacitors C01, C12, C2 (cap_cmim) and the Rb1 feed (rppd) | in lna_core | |
| lna_stage1 | Mn1/Mn2 in common centroid with dummies, Mn3/Mn4, replica with its triode degeneration Md1, and a dummy island opposite the replica | drawn cell in lna_core | 49.3 x 23.8 um, 1171 um² |
| lna_coupling | Coupling caps Cc, Rb2 and the two 2.1 pF bias bypass caps | in lna_core | |
| lna_stage2 | Mn5/Mn6 in common centroid with dummies, Mn7/Mn8, two-finger replica with its triode degeneration Md2 | drawn cell in lna_core | 31.8 x 13.2 um, 419 um² |
| lna_loading | rppd and triode PMOS output loading | in lna_core | |
| lna_switch | Two inverters from vctrl to cas | drawn cell in lna_core | 24.3 x 9.4 um, 229 um² |
| lna_trim_dac | Reference, NMOS mirror, 62 mirror units in common centroid with dummies, bit switches | drawn cell in lna_core | 72.8 x 84.9 um, 6183 um² |
| lna_ladder_coils, lna_tank1_coils, lna_tank2_coils | Ladder, degeneration and load coils (Q 15 and Q 10 models) | lumped, outside the macro | |

The macro is shown below, written by `make layout-plot` (layout/plot.py) from the GDS that `make layout` builds. Its RF half is an exact mirror image about the axis of the two stages, whose rows lie across it, with the RF routes on TopMetal1 and TopMetal2, the ladder at the bottom edge, the tanks' pins at the top edge and the bias and trim DAC on the right. The bias nets reach the RF half along the axis or on runs drawn alike on both sides.

![The drawn macro lna_core](doc/layout.png)

## 2 Results

### 2.1 Specification rows

The figures below come from the signoff run of signoff/lna.toml on 2026-12-23 at commit 050ced2, on the working tree of that commit, and from the cells' own signoff runs of the same day. Every configuration ended in SIGNOFF PASS. The clean-clone CI run of this landing (commit ebe0a36, section 3) gave the same figures. Every whole-LNA row simulates the extraction of the macro lna_core with the lumped coils. Each row of the LNA gives the worst value over the corners tt, ss_hot, ss_cold and ff_cold, with 8 fixed-seed mismatch samples on the trim rows. The function rows are taken at the code that the trim search logic picks in closed loop on the extracted macro, and the other rows at the code that the Python trim search picks. The rows of the logic come from its RTL, once, with no corner bearing on them.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| gain | gain.gain_min_db, lowest gain 7.2 to 8.5 GHz | at least 24 dB | 27.33 dB | ff_cold | extracted macro, signoff run 2026-12-23 |
| noise | noise.nf_max_db, highest NF in the band | at most 8 dB | 4.72 dB | ss_hot | extracted macro, signoff run 2026-12-23 |
| match | match.s11_max_db, highest S11 in the band | at most -6 dB | -12.65 dB | ss_cold | extracted macro, signoff run 2026-12-23 |
| settling | settle.settle_ns, envelope within 10% after the Vctrl edge | at most 5 ns | 1.14 ns | ff_cold | extracted macro, signoff run 2026-12-23 |
| power | power.average_uw, 3% duty at 1 Mbps | at most 400 uW | 297.9 uW | tt | extracted macro, signoff run 2026-12-23 |
| trim | trim.offset_db, 7.9 GHz gain after trim less 28.5 dB | -1 to +1 dB | -0.29 dB | ss_hot sample 7 | extracted macro, signoff run 2026-12-23 |
| trim_step | trim.step_max_db, largest step between codes | at most 1 dB | 0.89 dB | ss_hot | extracted macro, signoff run 2026-12-23 |
| model | model.error_db, model against transistors at 7.9 GHz | at most 1.5 dB | 0.009 dB | ff_cold | model and extracted macro, signoff run 2026-12-23 |
| function_typical | function.gain_db, pulse gain after the logic's search | at least 24 dB | 28.38 dB | tt | extracted macro and RTL, signoff run 2026-12-23 |
| function | function.gain_db, pulse gain after the logic's search | at least 24 dB | 28.27 dB | ss_cold | extracted macro and RTL, signoff run 2026-12-23 |
| search_bench | search_logic.failures, 13 cases around the model | at most 0 | 0 | no corner | RTL and model, signoff run 2026-12-23 |
| search_reset | search_reset.unknown_outputs, Icarus reset test | at most 0 | 0 | no corner | RTL, signoff run 2026-12-23 |
| search_routed | search_flow.violations, detailed-route DRC and antennas | at most 0 | 0 | no corner | routed RTL, signoff run 2026-12-23 |
| search_setup_slow | search_flow.setup_slack_slow_ns, 100 MHz, 5% derate | at least 0 ns | 4.296 ns | slow Liberty | routed RTL, signoff run 2026-12-23 |
| search_setup_fast | search_flow.setup_slack_fast_ns | at least 0 ns | 4.707 ns | fast Liberty | routed RTL, signoff run 2026-12-23 |
| search_hold_slow | search_flow.hold_slack_slow_ns | at least 0 ns | 0.354 ns | slow Liberty | routed RTL, signoff run 2026-12-23 |
| search_hold_fast | search_flow.hold_slack_fast_ns | at least 0 ns | 0.118 ns | fast Liberty | routed RTL, signoff run 2026-12-23 |
| untrimmed (reported) | trim.untrimmed_db, gain at code 6 before trim | none | 25.63 to 30.65 dB | all corners and samples | extracted macro, signoff run 2026-12-23 |
| match_stretch | match.s11_max_db | at most -8.5 dB | -12.65 dB | ss_cold | extracted macro, signoff run 2026-12-23 |
| noise_stretch | noise.nf_max_db | at most 6.5 dB | 4.72 dB | ss_hot | extracted macro, signoff run 2026-12-23 |

The Python trim search picks code 7 at tt, 5 at ss_hot, 4 at ss_cold and 9 at ff_cold, and codes 2 to 12 over the mismatch samples. The logic picks 7, 5, 4 and 10, the Python reference by its own rule at every corner, and the pulse gain at its code is 28.27 to 28.70 dB. The LNA draws 4.54 mA when on and 112.5 uA when off at tt. The model's gain lies within 0.01 dB of the transistors' at 7.9 GHz and within 0.05 dB over the band at the picked code, and it settles in 0.35 to 1.55 ns against 0.43 to 1.14 ns for the transistors. The full tables are in the datasheet, section 4.

### 2.2 Project rows

The project adds the rows below to the same configuration (signoff run 2026-12-23 at commit 050ced2, extracted macro). The trim margins keep two codes of reach at both ends, at the corners with 8 mismatch samples and at the crossings of the specification's ranges without mismatch, the two crossings whose rppd and cap_cmim corners differ included.

| Row | Figure | Limit | Worst | Where |
|---|---|---|---|---|
| stability_dm | stability.mu_dm_min, 0.1 to 30 GHz | at least 1 | 1.00001 at 0.1 GHz | all corners |
| stability_cm | stability.mu_cm_min, common-mode two-port | at least 1 | 1.00001 at 0.1 GHz | all corners |
| (printed) | stability.mu_dm_gain_min, where the differential gain is above 0 dB | none | 1.174 at 9.4 GHz | ss_hot |
| (printed) | stability.mu_cm_gain_min, the same frequencies | none | 1.057 at 9.4 GHz | ss_hot |
| settling_cm_open | settle_open.settle_ns, source common mode open | at most 5 ns | 1.14 ns | ff_cold |
| trim_margin | trim.picked_code, 8 samples | 2 to 13 | 2 to 12 | ss_cold sample 7 lowest |
| trim_margin_ff_hot | trim.picked_code, ff at 1.08 V and 85 C | 2 to 13 | 9 | |
| trim_margin_ss_bcs | trim.picked_code, ss with rppd and cap_cmim at bcs | 2 to 13 | 8 | |
| trim_margin_ff_wcs | trim.picked_code, ff with rppd and cap_cmim at wcs | 2 to 13 | 7 | |
| trim_margin_ss_mixed | trim.picked_code, ss with rppd at bcs and cap_cmim at wcs | 2 to 13 | 8 | |
| trim_margin_ff_mixed | trim.picked_code, ff with rppd at wcs and cap_cmim at bcs | 2 to 13 | 6 | |
| flatness | gain.flatness_db, highest less lowest gain over 7.2 to 8.5 GHz | at most 1.5 dB | 1.15 dB | ss_cold |
| flatness_typical | gain.flatness_db at tt | at most 1.2 dB | 1.10 dB | tt |
| balance_amplitude | gain.amplitude_imbalance_db, outp against -outn over the band | at most 0.05 dB | 0.0034 dB | ss_hot |
| balance_phase | gain.phase_imbalance_deg, the same | at most 1 degree | 0.028 degrees | ss_hot |
| cm_rejection | gain.cm_rejection_db, differential output in anti-phase over that in phase | at least 50 dB | 83.3 dB | ss_hot |
| model_step | model.step_max_db, the model's largest gain step between codes | at most 1 dB | 0.84 dB | tt |
| model_centre | model.error_db, the model against the transistors at 7.9 GHz | at most 0.2 dB | 0.009 dB | ff_cold |
| model_band | model.band_error_db, the same over 7.2 to 8.5 GHz | at most 0.5 dB | 0.044 dB | ss_hot |
| search_agreement | function.code_gap, the logic's code less the Python search's by the same rule | at most 1 | 0 | all corners |
| code_step | code_step.residual_max_steps, vb1 and vb2 at the deciding window after a code change | at most 0.1 | 0.0032 | ss_cold |

The lowest μ where the stages have gain lies at the upper edge of that band, where the differential gain falls through 0 dB; the datasheet (section 4) gives it at every corner.

### 2.3 Trim search logic

The trim search (rtl/lna_trim_search.sv) is judged by the checks below, in the same signoff run. The kit's stock OpenROAD flow places and routes it at 100 MHz in the run's own folder, and OpenSTA reads the routed netlist and its parasitics with one Liberty corner at a time and a 5% derate.

| Check | What runs | Result |
|---|---|---|
| Function, on the model | search_logic: the RTL in d_cosim through Icarus around the Verilog-A model, 13 cases (codes 0, 1, 6, 7, 8, 14, 15, both pinned cases, reset during a search, start while busy, sample while idle, load) | 0 of 13 failed; detector 0.013 dB off the model's gain |
| Reset and unknown values | search_reset: the RTL alone in Icarus, every input X during reset | 0 unknown outputs at 275 clk edges, 15 of 15 values right |
| Function, on the transistors | function bench at every corner: the RTL against the extracted macro with the step limiter, dac_bridge levels and the pulse after the search | codes 7, 5, 4, 10; equal to the Python reference |
| DAC settling | code_step bench at every corner | at most 0.0032 of a step at the deciding window |
| Routing | search_flow: detailed-route DRC and antenna reports | 0 and 0 violations, 152 cells |
| Timing | OpenSTA on the routed design, slow and fast Liberty | setup 4.297 and 4.707 ns, hold 0.354 and 0.118 ns |
| LVS | none: the flow's make lvs fails as installed, so the block has no LVS | not run |

### 2.4 Drawn cells

The macro and each drawn cell have their own configuration of kind analog with the four corners. The table below gives the row and the checks of each (signoff runs of 2026-12-23, extracted cell). The macro's configuration also checks its LEF abstract.

| Cell | Row | Limit | Worst | DRC, LVS | Wiring |
|---|---|---|---|---|---|
| lna_core | Gain at 7.9 GHz, code 6, lumped coils, at tt | at least 24 dB | 28.04 dB | zero errors, match | 1792 fF |
| lna_stage1 | Mn1 current at 40 uA into vb1, against kit devices of the schematic's sizes fed alike | 0.945 to 1.055 | 1.000 at every corner | zero errors, match | 101.3 fF |
| lna_stage2 | Mn5 and Mn6 current at 40 uA into vb2, the same way | 0.945 to 1.055 | 1.000 at every corner | zero errors, match | 83.1 fF |
| lna_switch | cas rise, 10 to 90%, into both stages | at most 150 ps | 84.7 ps at ss_hot | zero errors, match | 54.6 fF |
| lna_trim_dac | Output current error at code 5, 8 samples | at most 5% | 2.44% at ff_cold sample 1 | zero errors, match | 1380 fF |

The stages' rows compare the drawn cell with kit devices of its schematic's sizes, because the replicas' triode degeneration makes the copy ratio itself follow process and temperature by design (1.27 to 1.46 times the finger ratio at stage 1, 1.45 to 1.70 at stage 2, at code 5). Their limits allow one trim step at code 5 (1/20 of the current), which costs the search at most one code. The planted faults are caught in the same runs: the halved ladder coil fails match (S11 -2.44 to -1.15 dB), the DAC's MSB group of four units in place of eight, drawn and in the schematic and so in the macro too, fails model_step (1.75 to 1.97 dB), the trim search's trial bit kept when the detector fires, in the RTL, fails search_bench (11 of 13 cases), and the contact dropped in the DAC's mirror array fails lvs of lna_trim_dac.

### 2.5 Trim reach over the conditions

The trim must reach the 28.5 dB target with two codes to spare at both ends at every condition that the kit allows, whose res and cap corners vary independently. The table below gives the 7.9 GHz gain at code 6 and the reach, from `make conditions` (datasheet, section 7.1) on the mirrored macro (2026-12-23, commit 8b1914e), against the landing before the trim reach was widened.

| Figure, code 6, no mismatch | Landed macro (17e5eba) | This design |
|---|---|---|
| 7.9 GHz gain over the nine conditions of equal passive corners | 26.04 to 30.14 dB (4.10 dB) | 26.83 to 29.77 dB (2.94 dB) |
| The same over all eleven, with ss_mixed and ff_mixed | 26.00 to 30.14 dB (4.14 dB) | 26.83 to 29.77 dB (2.94 dB) |
| Lowest gain at code 13, highest at code 2 | 28.46 dB (ss_mixed), 27.89 dB (ss_cold) | 30.11 dB (ff_cold), 27.25 dB (ss_cold) |
| Narrowest range, codes 0 to 15 | 6.63 dB | 7.44 dB |
| Largest step | 0.85 dB | 0.90 dB |
| Flatness at tt, worst over the conditions | 1.94 dB, 2.27 dB | 1.10 dB, 1.48 dB |
| Highest NF in the band | 5.79 dB | 5.57 dB |

The landed macro's column comes from the same conditions bench run on commit 17e5eba on 2026-12-22. The heat term (ss_cold against ss_hot) fell from 1.94 to 0.53 dB, because the replicas' triode degeneration rises in resistance with heat, while the rppd term (ss_bcs against ss_hot) fell only from 1.98 to 1.63 dB. The attempts that led here, and those not taken, are in doc/failures.rst, section 6.

### 2.6 Balance of the macro

The macro's RF half is an exact mirror image about its axis, so that the halves see the same parasitics. The balance bench (benches/balance.sp, run by the gain bench at the picked code) drives the inputs from two 50 ohm sources of equal EMF, first in anti-phase and then in phase, and prints the largest amplitude and phase difference of outp and -outn over 7.2 to 8.5 GHz and the lowest ratio of the two runs' differential outputs. The table below gives the worst over the four corners, before the mirror redraw (commit 4164eca, signoff sim of the gain bench on 2026-12-23) and on the mirrored macro (signoff run of 2026-12-23 at commit 050ced2).

| Figure | Limit | Before the mirror | Mirrored macro |
|---|---|---|---|
| Amplitude imbalance | at most 0.05 dB | 0.233 dB | 0.0034 dB |
| Phase imbalance | at most 1 degree | 3.24 degrees | 0.028 degrees |
| Common-mode rejection | at least 50 dB | 41.5 dB | 83.3 dB |

Stage 1 had been placed turned by 270 degrees, and its d1n route crossed the axis with 2.1 fF more than d1p, which detuned one half of tank 1. The study that found it, and a balance island in stage 2 that was tried and not taken, are in doc/failures.rst, section 7.

### 2.7 Curves

The curves below show gain, S11 and noise figure from 6 to 10 GHz at every corner, at the picked code. The band is shaded and each limit is dashed. They are written by `make plots` (goslna/plots.py, from the curves bench) and were made on 2026-12-23 with the mirrored macro lna_core extracted (commit 8b1914e; the picture says "drawn cells extracted").

![Gain, S11 and noise figure against frequency](doc/curves.png)

The datasheet adds the model's curves from `make records` (doc/model_gain.png, gain_code.png, turn_on.png and large_signal.png): gain at all 16 codes at every corner, gain against code, the turn-on envelope and the large-signal records, each beside the transistors where they were run.

### 2.8 Runs outside CI

The runs below are make targets whose results are recorded in doc/, misses too.

| Run | Result | Record |
|---|---|---|
| make mc | On the mirrored macro, 40 samples a corner (2026-12-23, commit 8b1914e): codes 2 to 12, offsets -0.31 to +0.30 dB, untrimmed σ 0.45 to 0.63 dB, largest step 0.95 dB over 4 samples, every row met | Trim under mismatch |
| make crossings | On the mirrored macro (2026-12-23, commit 8b1914e), every row holds at ff_hot, ss_bcs, ff_wcs, ss_mixed and ff_mixed, and the picked codes span 4 to 11 over 40 samples. The logic in closed loop picks 10, 9, 7, 9 and 7, the Python reference at the first four and one code above it at ff_mixed, with pulse gains of 28.44 to 28.95 dB and no pinned flag. The balance holds at every crossing (at most 0.0037 dB and 0.027 degrees, at least 84.1 dB of common-mode rejection) | Crossings |
| make conditions | The 7.9 GHz gain at code 6 over the corners, tt at both supply ends and the five crossings, with the range, largest step, flatness, S11 and NF, on the mirrored macro (2026-12-23, commit 8b1914e): 26.83 to 29.77 dB, the target between codes 2 and 13 at every condition | Datasheet, section 7.1 |
| make flow | The trim search through the kit's OpenROAD flow and OpenSTA, as the search_flow bench of CI | Datasheet, section 7.3 |
| make noise-budget | Output noise by device group at tt and ss_hot on the mirrored macro, 7.2, 7.9 and 8.5 GHz (2026-12-23, commit 8b1914e): the source 34 to 42%, the ladder's coils 18 to 30%, Mn1/Mn2 9 to 13%, and NF 4.72 dB at worst (ss_hot, 7.2 GHz) | Datasheet, section 4.1 |
| make search-plot | One search in closed loop on the extracted macro at tt: trim code, busy, sample, the detector's decision and the output envelope (doc/search_timing.png, drawn by goslna/search_plot.py from the tt record of the function bench of the signoff run of 2026-12-23 above; the target runs that bench alone and draws the same picture) | Datasheet, section 7.2 |
| make ladder | Synthesis against the measured gate, refinement, and a worst S11 of -15.6 dB over cap_cmim ±10% against Cgs ±4% | Input ladder |
| make trim-range | Gain exponent, range and replica ratios on the schematic | Trim range run |
| make records | Run of 2026-12-23 (commit 050ced2), on the model at every corner, with the transistors beside it at tt: gain at all 16 codes, input P1dB -18.6 to -15.6 dBm (the transistors 0.51 dB down at the model's tt point, so the model compresses early there), IIP3 -9.5 to -6.5 dBm, a 1 Mbps OOK train, and the trim search on the model at the transistors' code at every corner. The model's pulse gain after turn-on lies 0.18 to 0.34 dB under the transistors' (datasheet, section 10) | Datasheet, section 10 |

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

`.ci/run` installs the Debian packages that it uses (make, patch, python3, python3-venv), checks that the tools, the kit and the flow above are present, and then calls `make check`. Its wall time for this landing was 1229 s on 8 cores, in a clean clone with an empty HOME on 2026-12-23 (commit ebe0a36), and every configuration ended in SIGNOFF PASS with the same figures as the signoff run of section 2. The landing before took 1688 s in the same way (commit 82fa749), and a clean clone of the landing before that 2365 s (UWB Receive LNA: Architecture, section 11).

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

An integrator places lna_core and draws the coils beside it. `make layout` writes its GDS (build/layout/lna_core.gds) and its LEF abstract (build/layout/lna_core.lef), and symbols/lna.sym is the xschem symbol of the top cell lna, with its pins in the order above. The macro is 161.2 x 148.0 um (23858 um²), and its RF half is an exact mirror image about the vertical line 38 um from its left edge. Its pins are listed below, in um from the lower-left corner of its outline, from layout/pins.py on the GDS of commit 050ced2 (2026-12-23). The datasheet's pin table (section 8) is written by `make datasheet` and also holds the drawn cells' pins.

| Edge | Pins (layer, x, y) |
|---|---|
| Bottom | n1p (Metal5, 5.50, 1.00), rfp (Metal5, 14.10, 1.00), g1p (Metal5, 28.50, 1.00), s1p (Metal5, 33.20, 1.00), s1n (Metal5, 42.80, 1.00), g1n (Metal5, 47.50, 1.00), rfn (Metal5, 61.90, 1.00), n1n (Metal5, 70.50, 1.00), iref (Metal4, 86.51, 0.20), trim3 to trim0 (Metal4, 131.91 to 149.91 in 6 um steps, 0.20), vss (Metal2, 1.00, 0.80) |
| Top | vdd (Metal3, 5.00, 147.00), d1p (Metal5, 18.50, 147.00), outp (Metal5, 35.45, 147.00), outn (Metal5, 40.55, 147.00), d1n (Metal5, 57.50, 147.00), vctrl (Metal4, 109.01, 147.70) |

The coil terminals n1p, n1n, g1p, g1n, s1p, s1n, d1p, d1n, outp and outn are pins of the macro beside the ports of the top cell.

| Coil | Between | Value | Q at 7.9 GHz |
|---|---|---|---|
| L1 (one a side) | n1p, n1n and vss | 1.887 nH | 15 |
| L2 (differential) | g1p and g1n | 5.433 nH | 15 |
| Ls (one a side) | s1p, s1n and vss | 0.7 nH | 15 |
| LD1 (one a side) | vdd and d1p, d1n | 4.7 nH | 10 |
| LD2 (one a side) | vdd and outp, outn | 4.0 nH | 10 |

The rows hold with these values as lumped models (models/coils.spice, L in series with the resistance that gives the stated Q). LD1 and LD2 were retuned on the extracted macro (from 4.3 and 4.6 nH), so that tank 1 sits below the band centre and tank 2 above it, for a flatness of 1.08 dB at tt and at most 1.46 dB over the eleven conditions of `make conditions` on the macro before its mirror redraw. The mirrored macro keeps the same coils, with a flatness of 1.10 dB at tt and at most 1.15 dB over the corners (signoff run of 2026-12-23 at commit 050ced2). A drawn coil's own capacitance and coupling are not in the simulations, and the ladder and tanks must be retuned against the coils as drawn.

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
