.. ----------------------------------------------------------------------------
.. datasheet.rst    Datasheet of the UWB receive LNA hard macro
.. ----------------------------------------------------------------------------

==========================================
goslna UWB receive LNA, IHP SG13G2
==========================================

1 Description
=============

The LNA is the receive front end of a UWB impulse-radio sensor node. It
amplifies the 7.2 to 8.5 GHz band from a 100 ohm differential port into the
on-chip pulse detector (50 fF per side) with at least 24 dB of differential
voltage gain. The controller raises Vctrl for 30 ns around each expected OOK
pulse, and the LNA draws no drain current for the rest of the 1 us symbol,
so that it averages 297.8 uW at 1 Mbps at tt (signoff run of 2026-12-23 at commit 78f83f5). A 4-bit DAC trims the bias of
both stages, and a search at start-up picks the code that gives 28.5 dB at
7.9 GHz. It is built from sg13_lv MOS, cap_cmim and rppd, drawn as one
macro (lna_core) with lumped coils beside it, and follows the topology of Benamor et al., "A Fully
Differential 7.2-8.5GHz LNA for a Self Synchronized and Duty-Cycled UWB OOK
Receiver" (IEEE ICUWB 2015), sections III.A to III.C.

The 100 ohm port feeds a second-order 0.5 dB Chebyshev ladder with
capacitive admittance inverters, which ends in the inductively degenerated
pair Mn1/Mn2. Two cascode stages with load coils follow. The power switch
drives the cascode gates (net cas) from Vctrl, so the input gates keep their
bias and the outputs stay at vdd while the LNA is off. The DAC sets the bias
of both stages through cascoded replicas, I_bias = 2.0 uA·(15 + code), whose
sources return through NMOS in triode that program the overdrive as well.

::

            +----- lna_match -----+   +---- lna_stage1 ----+            +---- lna_stage2 ----+
   rfp ---->| Chebyshev ladder    |-->| Mn1/Mn2  Mn3/Mn4   |--LD1--Cc-->| Mn5/Mn6  Mn7/Mn8   |--LD2--> outp
   rfn ---->| C inverters, Q 15   |-->| replica Mbc1/Mb1   |  lna_load1 | replica Mbc2/Mb2   |-------> outn
            +----------^----------+   +--------^-----------+     |      +--------^-----------+ lna_load2
                       | vb1 (Rb1)             | cas             | Rb2 from vb2  | cas
   vctrl ------------------------------> lna_switch -------------+---------------+
   iref, trim3..trim0 --> lna_trim_dac ------------------------> vb1, vb2 (replicas, 2.1 pF bypass)

2 Ports
=======

The top cell is ``.subckt lna rfp rfn outp outn vctrl trim3 trim2 trim1
trim0 iref vdd vss``. Its ports are listed below.

=============  =========  =====================================================
Port           Direction  Description
=============  =========  =====================================================
rfp, rfn       input      RF input, 100 ohm differential, AC-coupled by the ladder
outp, outn     output     To the pulse detector, DC at vdd less 13 mV at tt (model bench, signoff run of 2026-12-23 at commit 78f83f5)
vctrl          input      Power switch, high = on, CMOS levels, 100 ps edges
trim3..trim0   input      Trim code, static CMOS levels, trim3 is the MSB
iref           input      20 uA reference current into the macro
vdd            supply     1.08 to 1.32 V
vss            ground     Ground and substrate
=============  =========  =====================================================

3 Operating conditions
======================

Every figure of this datasheet is taken at the four corners below, within
the conditions of the second table. The corners combine the kit's MOS,
resistor and capacitor corners with the ends of the supply and temperature
ranges.

=========  =======  ======  ========  =========================
Corner     MOS      vdd     Temp.     rppd, cap_cmim
=========  =======  ======  ========  =========================
tt         tt       1.2 V   27 C      typical
ss_hot     ss       1.08 V  85 C      wcs
ss_cold    ss       1.08 V  -20 C     wcs
ff_cold    ff       1.32 V  -20 C     bcs
=========  =======  ======  ========  =========================

The kit's rppd and cap_cmim corners move independently of each other and
of the MOS corner. The trim's reach is also given at tt at both ends of the
supply and at five crossings, two of them with the passive corners mixed
(section 7.1), and the project's trim_margin rows hold at those crossings.

The conditions below hold for every figure.

================================  ==============================================
Condition                         Value
================================  ==============================================
Supply                            1.08 to 1.32 V, through 3 nH and 1 ohm, 350 pF on chip, 1 nH ground
Temperature                       -20 to 85 C
Source                            100 ohm differential, referred to board ground
Load                              50 fF per side (the pulse detector)
Reference current                 20 uA, drawn from the on-chip vdd
Vctrl                             100 ps edges through 100 ohm
Trim bits                         Static, through 1 kohm
Coils                             Lumped, Q 15 in the ladder, Q 10 in the tanks
================================  ==============================================

4 Electrical characteristics
============================

The tables below are generated from the spec/values.csv and report.json of
the sign-off run that they name. Every figure of the LNA is simulated with
the macro lna_core from its extraction (capacitance only) and the lumped
coils, and the rows of the trim search logic come from its RTL, on its own
or routed (section 7.3). The model's block runs take the passive groups as
schematics (section 9). The gain, noise, match, power, settling and
stability rows are taken at the code that the Python trim
search picks at that corner and sample, and the function rows at the code
that the trim search logic picks in closed loop (section 7.3).

.. begin generated characteristics

.. Generated by `python3 -m goslna.datasheet build/signoff/lna build/characteristics.rst 'signoff run of signoff/lna.toml on 2026-12-23 at commit 050ced2'` from the signoff run of signoff/lna.toml on 2026-12-23 at commit 050ced2. Do not edit.

Every figure below comes from the signoff run of signoff/lna.toml on 2026-12-23 at commit 050ced2, with the drawn cells (lna_core, lna_stage1, lna_stage2, lna_switch, lna_trim_dac) simulated from their extracted netlists and lna_ladder, lna_coupling, lna_loading, lna_ladder_coils, lna_tank1_coils, lna_tank2_coils, lna_match, lna_load1, lna_load2 from their schematics.

The corners of the run are listed below.

=======  =======  ==========  ================  ========
Corner   Process  Supply (V)  Temperature (°C)  Passives
=======  =======  ==========  ================  ========
tt       tt       1.2         27                typical
ss_hot   ss       1.08        85                wcs
ss_cold  ss       1.08        -20               wcs
ff_cold  ff       1.32        -20               bcs
=======  =======  ==========  ================  ========

The binding rows are summarised below over the corners and mismatch samples, with the typical value at tt (the mean of its samples where the row has them) and the verdict of the run.

====================  =========  =========  ========  ====  ============  =====================================================  ===================  =======
Row                   Min        Typ        Max       Unit  Limit         Worst at                                               Source               Verdict
====================  =========  =========  ========  ====  ============  =====================================================  ===================  =======
gain                  27.33      27.54      27.56     dB    at least 24   ff_cold                                                extracted            pass
noise                 3.696      4.294      4.716     dB    at most 8     ss_hot                                                 extracted            pass
match                 -17.41     -16.33     -12.65    dB    at most -6    ss_cold                                                extracted            pass
settling              0.4259     0.8307     1.143     ns    at most 5     ff_cold                                                extracted            pass
power                 297.9      297.9      297.9     uW    at most 400   tt                                                     extracted            pass
trim                  -0.2913    0.1171     0.2881    dB    -1 to 1       ss_hot sample 7                                        extracted            pass
trim_step             0.8041     0.8844     0.8853    dB    at most 1     ss_hot                                                 extracted            pass
model                 0.004900   0.005600   0.009100  dB    at most 1.5   ff_cold                                                model and extracted  pass
function_typical      28.38      28.38      28.38     dB    at least 24   tt                                                     extracted            pass
function              28.27      28.38      28.70     dB    at least 24   ss_cold                                                extracted            pass
search_bench          0          0          0               at most 0     no corner                                              RTL and model        pass
search_reset          0          0          0               at most 0     no corner                                              RTL                  pass
search_routed         0          0          0               at most 0     no corner                                              routed RTL           pass
search_setup_slow     4.296      4.296      4.296     ns    at least 0    no corner                                              routed RTL           pass
search_setup_fast     4.707      4.707      4.707     ns    at least 0    no corner                                              routed RTL           pass
search_hold_slow      0.3540     0.3540     0.3540    ns    at least 0    no corner                                              routed RTL           pass
search_hold_fast      0.1181     0.1181     0.1181    ns    at least 0    no corner                                              routed RTL           pass
code_step             0.0003546  0.0004135  0.003184        at most 0.1   ss_cold                                                extracted            pass
settling_cm_open      0.4259     0.8382     1.143     ns    at most 5     ff_cold                                                extracted            pass
search_agreement      0          0          0               at most 1     tt                                                     extracted            pass
stability_dm          1.000      1.000      1.000           at least 1    tt                                                     extracted            pass
stability_cm          1.000      1.000      1.000           at least 1    tt                                                     extracted            pass
trim_margin           2          7          12              2 to 13       ss_cold sample 7                                       extracted            pass
trim_margin_ff_hot    9                     9               2 to 13       ff_cold temp=85 vdd=1.08                               extracted            pass
trim_margin_ss_bcs    8                     8               2 to 13       ss_hot cap_carea=1.35e-15 cap_cpara=0.9 rsh_rppd=234   extracted            pass
trim_margin_ff_wcs    7                     7               2 to 13       ff_cold cap_carea=1.65e-15 cap_cpara=1.1 rsh_rppd=286  extracted            pass
trim_margin_ss_mixed  8                     8               2 to 13       ss_hot rsh_rppd=234                                    extracted            pass
trim_margin_ff_mixed  6                     6               2 to 13       ff_cold rsh_rppd=286                                   extracted            pass
flatness              1.101      1.101      1.145     dB    at most 1.5   ss_cold                                                extracted            pass
flatness_typical      1.101      1.101      1.101     dB    at most 1.2   tt                                                     extracted            pass
balance_amplitude     0.002644   0.002873   0.003419  dB    at most 0.05  ss_hot                                                 extracted            pass
balance_phase         0.01301    0.02026    0.02778   deg   at most 1     ss_hot                                                 extracted            pass
cm_rejection          83.30      85.49      88.05     dB    at least 50   ss_hot                                                 extracted            pass
model_step            0.7119     0.8431     0.8431    dB    at most 1     tt                                                     model and extracted  pass
model_band            0.02103    0.02103    0.04442   dB    at most 0.5   ss_hot                                                 model and extracted  pass
model_centre          0.004900   0.005600   0.009100  dB    at most 0.2   ff_cold                                                model and extracted  pass
====================  =========  =========  ========  ====  ============  =====================================================  ===================  =======

The stretch rows are summarised in the same way below, and gate nothing.

=============  ======  ======  ======  ====  ============  ========  =========  ============
Row            Min     Typ     Max     Unit  Limit         Worst at  Source     Verdict
=============  ======  ======  ======  ====  ============  ========  =========  ============
untrimmed      25.63   27.90   30.65   dB    none                    extracted  printed only
match_stretch  -17.41  -16.33  -12.65  dB    at most -8.5  ss_cold   extracted  printed only
noise_stretch  3.696   4.294   4.716   dB    at most 6.5   ss_hot    extracted  printed only
=============  ======  ======  ======  ====  ============  ========  =========  ============

Row gain (gain.gain_min_db, limit at least 24 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential voltage gain, port to detector, 7.2 to 8.5 GHz, lowest

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       27.54
   ss_hot   27.56
   ss_cold  27.48
   ff_cold  27.33
   =======  ==========

Row noise (noise.nf_max_db, limit at most 8 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Noise figure across 7.2 to 8.5 GHz, highest, from .noise

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       4.294
   ss_hot   4.716
   ss_cold  3.696
   ff_cold  4.192
   =======  ==========

Row match (match.s11_max_db, limit at most -6 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential S11 across 7.2 to 8.5 GHz, highest

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       -16.33
   ss_hot   -12.95
   ss_cold  -12.65
   ff_cold  -17.41
   =======  ==========

Row settling (settle.settle_ns, limit at most 5 ns) is given below at each corner, simulated on the extracted netlists.

.. table:: Output envelope within 10% of its final value after a 100 ps Vctrl edge

   =======  ==========
   Where    Value (ns)
   =======  ==========
   tt       0.8307
   ss_hot   0.4483
   ss_cold  0.4259
   ff_cold  1.143
   =======  ==========

Row power (power.average_uw, limit at most 400 uW) is given below at tt, simulated on the extracted netlists.

.. table:: Average supply power at 3% duty and 1 Mbps

   =====  ==========
   Where  Value (uW)
   =====  ==========
   tt     297.9
   =====  ==========

Row trim (trim.offset_db, limit -1 to 1 dB) is given below as its spread over 8 fixed-seed mismatch samples at each corner, simulated on the extracted netlists.

.. table:: Gain at 7.9 GHz after trim, less the trim target

   =======  =======  ==========  =========  =============  ==========
   Corner   Samples  Least (dB)  Mean (dB)  Greatest (dB)  Sigma (dB)
   =======  =======  ==========  =========  =============  ==========
   tt       8        -0.1568     0.1171     0.2531         0.1290
   ss_hot   8        -0.2913     -0.09938   0.1831         0.1856
   ss_cold  8        -0.2031     0.1094     0.2881         0.1522
   ff_cold  8        -0.1946     -0.006734  0.2016         0.1290
   =======  =======  ==========  =========  =============  ==========

Row trim_step (trim.step_max_db, limit at most 1 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Largest change of 7.9 GHz gain between adjacent trim codes

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.8844
   ss_hot   0.8853
   ss_cold  0.8406
   ff_cold  0.8041
   =======  ==========

Row model (model.error_db, limit at most 1.5 dB) is given below at each corner, from the model and the extracted netlists.

.. table:: Model gain at 7.9 GHz against extracted transistors

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.005600
   ss_hot   0.004900
   ss_cold  0.005300
   ff_cold  0.009100
   =======  ==========

Row function_typical (function.gain_db, limit at least 24 dB) is given below at tt, simulated on the extracted netlists.

.. table:: Whole LNA in transient, pulse gain after turn-on, typical corner

   =====  ==========
   Where  Value (dB)
   =====  ==========
   tt     28.38
   =====  ==========

Row function (function.gain_db, limit at least 24 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Whole LNA in transient, pulse gain after turn-on

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       28.38
   ss_hot   28.30
   ss_cold  28.27
   ff_cold  28.70
   =======  ==========

Row search_bench (search_logic.failures, limit at most 0) is given below as one run that no corner bears on (the logic's cases are placed by shifting the model's gain, so a corner would only move every case by the same shift), from the RTL in closed loop with the model.

.. table:: Failed cases of the self-checking bench of the trim search around the model

   =========  =====
   Where      Value
   =========  =====
   no corner  0
   =========  =====

Row search_reset (search_reset.unknown_outputs, limit at most 0) is given below as one run that no corner bears on (the Icarus test of the RTL alone simulates no device, so no corner bears on it), from the RTL alone in Icarus.

.. table:: Unknown outputs of the trim search in the Icarus reset test

   =========  =====
   Where      Value
   =========  =====
   no corner  0
   =========  =====

Row search_routed (search_flow.violations, limit at most 0) is given below as one run that no corner bears on (the flow times the routed logic at its own slow and fast Liberty corners, whatever the analog corner), from the RTL placed and routed by the kit's OpenROAD flow.

.. table:: Routing and antenna violations of the trim search after the kit's OpenROAD flow

   =========  =====
   Where      Value
   =========  =====
   no corner  0
   =========  =====

Row search_setup_slow (search_flow.setup_slack_slow_ns, limit at least 0 ns) is given below as one run that no corner bears on (the flow times the routed logic at its own slow and fast Liberty corners, whatever the analog corner), from the RTL placed and routed by the kit's OpenROAD flow.

.. table:: Setup slack of the routed trim search, slow corner, 5% derate

   =========  ==========
   Where      Value (ns)
   =========  ==========
   no corner  4.296
   =========  ==========

Row search_setup_fast (search_flow.setup_slack_fast_ns, limit at least 0 ns) is given below as one run that no corner bears on (the flow times the routed logic at its own slow and fast Liberty corners, whatever the analog corner), from the RTL placed and routed by the kit's OpenROAD flow.

.. table:: Setup slack of the routed trim search, fast corner, 5% derate

   =========  ==========
   Where      Value (ns)
   =========  ==========
   no corner  4.707
   =========  ==========

Row search_hold_slow (search_flow.hold_slack_slow_ns, limit at least 0 ns) is given below as one run that no corner bears on (the flow times the routed logic at its own slow and fast Liberty corners, whatever the analog corner), from the RTL placed and routed by the kit's OpenROAD flow.

.. table:: Hold slack of the routed trim search, slow corner, 5% derate

   =========  ==========
   Where      Value (ns)
   =========  ==========
   no corner  0.3540
   =========  ==========

Row search_hold_fast (search_flow.hold_slack_fast_ns, limit at least 0 ns) is given below as one run that no corner bears on (the flow times the routed logic at its own slow and fast Liberty corners, whatever the analog corner), from the RTL placed and routed by the kit's OpenROAD flow.

.. table:: Hold slack of the routed trim search, fast corner, 5% derate

   =========  ==========
   Where      Value (ns)
   =========  ==========
   no corner  0.1181
   =========  ==========

Row untrimmed (trim.untrimmed_db, stretch limit none) is given below as its spread over 8 fixed-seed mismatch samples at each corner, simulated on the extracted netlists.

.. table:: Gain at 7.9 GHz at the nominal code, before trim (spread reported)

   =======  =======  ==========  =========  =============  ==========
   Corner   Samples  Least (dB)  Mean (dB)  Greatest (dB)  Sigma (dB)
   =======  =======  ==========  =========  =============  ==========
   tt       8        26.85       27.90      28.93          0.7426
   ss_hot   8        28.27       29.11      29.94          0.5850
   ss_cold  8        28.57       29.62      30.65          0.7295
   ff_cold  8        25.63       26.72      27.80          0.7800
   =======  =======  ==========  =========  =============  ==========

Row match_stretch (match.s11_max_db, stretch limit at most -8.5 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential S11 across the band, stretch

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       -16.33
   ss_hot   -12.95
   ss_cold  -12.65
   ff_cold  -17.41
   =======  ==========

Row noise_stretch (noise.nf_max_db, stretch limit at most 6.5 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Noise figure across the band, stretch

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       4.294
   ss_hot   4.716
   ss_cold  3.696
   ff_cold  4.192
   =======  ==========

Row code_step (code_step.residual_max_steps, limit at most 0.1) is given below at each corner, simulated on the extracted netlists.

.. table:: Trim DAC outputs vb1 and vb2 at the deciding window after the changes 6 to 8, 8 to 12, 12 to 14 and 8 to 4, off their settled values, in steps of the new code

   =======  =========
   Where    Value
   =======  =========
   tt       0.0004135
   ss_hot   0.0004920
   ss_cold  0.003184
   ff_cold  0.0003546
   =======  =========

Row settling_cm_open (settle_open.settle_ns, limit at most 5 ns) is given below at each corner, simulated on the extracted netlists.

.. table:: Turn-on settling with the source's common mode left open

   =======  ==========
   Where    Value (ns)
   =======  ==========
   tt       0.8382
   ss_hot   0.4458
   ss_cold  0.4259
   ff_cold  1.143
   =======  ==========

Row search_agreement (function.code_gap, limit at most 1) is given below at each corner, simulated on the extracted netlists.

.. table:: Code that the trim search logic picks on the transistors, less the Python search's code by the same rule

   =======  =====
   Where    Value
   =======  =====
   tt       0
   ss_hot   0
   ss_cold  0
   ff_cold  0
   =======  =====

Row stability_dm (stability.mu_dm_min, limit at least 1) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential two-port mu, lowest over 0.1 to 30 GHz

   =======  =====
   Where    Value
   =======  =====
   tt       1.000
   ss_hot   1.000
   ss_cold  1.000
   ff_cold  1.000
   =======  =====

Row stability_cm (stability.mu_cm_min, limit at least 1) is given below at each corner, simulated on the extracted netlists.

.. table:: Common-mode two-port mu (rfp tied to rfn, outp tied to outn), lowest over 0.1 to 30 GHz

   =======  =====
   Where    Value
   =======  =====
   tt       1.000
   ss_hot   1.000
   ss_cold  1.000
   ff_cold  1.000
   =======  =====

Row trim_margin (trim.picked_code, limit 2 to 13) is given below as its spread over 8 fixed-seed mismatch samples at each corner, simulated on the extracted netlists.

.. table:: Code that the trim search picks, with two codes to spare at both ends

   =======  =======  =====  =====  ========  =====
   Corner   Samples  Least  Mean   Greatest  Sigma
   =======  =======  =====  =====  ========  =====
   tt       8        5      7.250  9         1.389
   ss_hot   8        3      4.750  6         1.035
   ss_cold  8        2      4.250  6         1.389
   ff_cold  8        7      9.500  12        1.773
   =======  =======  =====  =====  ========  =====

Row trim_margin_ff_hot (trim.picked_code, limit 2 to 13) is given below at ff_cold with temp=85 and vdd=1.08, simulated on the extracted netlists.

.. table:: As trim_margin, fast transistors at 1.08 V and 85 C

   ========================  =====
   Where                     Value
   ========================  =====
   ff_cold temp=85 vdd=1.08  9
   ========================  =====

Row trim_margin_ss_bcs (trim.picked_code, limit 2 to 13) is given below at ss_hot with cap_carea=1.35e-15, cap_cpara=0.9 and rsh_rppd=234, simulated on the extracted netlists.

.. table:: As trim_margin, slow transistors with rppd and cap_cmim at bcs

   ====================================================  =====
   Where                                                 Value
   ====================================================  =====
   ss_hot cap_carea=1.35e-15 cap_cpara=0.9 rsh_rppd=234  8
   ====================================================  =====

Row trim_margin_ff_wcs (trim.picked_code, limit 2 to 13) is given below at ff_cold with cap_carea=1.65e-15, cap_cpara=1.1 and rsh_rppd=286, simulated on the extracted netlists.

.. table:: As trim_margin, fast transistors with rppd and cap_cmim at wcs

   =====================================================  =====
   Where                                                  Value
   =====================================================  =====
   ff_cold cap_carea=1.65e-15 cap_cpara=1.1 rsh_rppd=286  7
   =====================================================  =====

Row trim_margin_ss_mixed (trim.picked_code, limit 2 to 13) is given below at ss_hot with rsh_rppd=234, simulated on the extracted netlists.

.. table:: As trim_margin, slow transistors with rppd at bcs and cap_cmim at wcs

   ===================  =====
   Where                Value
   ===================  =====
   ss_hot rsh_rppd=234  8
   ===================  =====

Row trim_margin_ff_mixed (trim.picked_code, limit 2 to 13) is given below at ff_cold with rsh_rppd=286, simulated on the extracted netlists.

.. table:: As trim_margin, fast transistors with rppd at wcs and cap_cmim at bcs

   ====================  =====
   Where                 Value
   ====================  =====
   ff_cold rsh_rppd=286  6
   ====================  =====

Row flatness (gain.flatness_db, limit at most 1.5 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Highest less lowest gain over 7.2 to 8.5 GHz at the picked code

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       1.101
   ss_hot   1.129
   ss_cold  1.145
   ff_cold  1.124
   =======  ==========

Row flatness_typical (gain.flatness_db, limit at most 1.2 dB) is given below at tt, simulated on the extracted netlists.

.. table:: As flatness, at the typical corner, the tanks' tuning target

   =====  ==========
   Where  Value (dB)
   =====  ==========
   tt     1.101
   =====  ==========

Row balance_amplitude (gain.amplitude_imbalance_db, limit at most 0.05 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Largest amplitude difference of outp and -outn over 7.2 to 8.5 GHz, sources in anti-phase

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.002873
   ss_hot   0.003419
   ss_cold  0.003322
   ff_cold  0.002644
   =======  ==========

Row balance_phase (gain.phase_imbalance_deg, limit at most 1 deg) is given below at each corner, simulated on the extracted netlists.

.. table:: Largest phase difference of outp and -outn over 7.2 to 8.5 GHz, sources in anti-phase

   =======  ===========
   Where    Value (deg)
   =======  ===========
   tt       0.02026
   ss_hot   0.02778
   ss_cold  0.02604
   ff_cold  0.01301
   =======  ===========

Row cm_rejection (gain.cm_rejection_db, limit at least 50 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential output with the sources in anti-phase over that with them in phase, lowest over 7.2 to 8.5 GHz

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       85.49
   ss_hot   83.30
   ss_cold  83.61
   ff_cold  88.05
   =======  ==========

Row model_step (model.step_max_db, limit at most 1 dB) is given below at each corner, from the model and the extracted netlists.

.. table:: Largest change of the model's 7.9 GHz gain between adjacent trim codes

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.8431
   ss_hot   0.7119
   ss_cold  0.7277
   ff_cold  0.7925
   =======  ==========

Row model_band (model.band_error_db, limit at most 0.5 dB) is given below at each corner, from the model and the extracted netlists.

.. table:: Largest difference of the model's gain from the transistors' over 7.2 to 8.5 GHz at the picked code

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.02103
   ss_hot   0.04442
   ss_cold  0.02831
   ff_cold  0.02373
   =======  ==========

Row model_centre (model.error_db, limit at most 0.2 dB) is given below at each corner, from the model and the extracted netlists.

.. table:: Model gain at 7.9 GHz against the extracted transistors, to the project's own limit

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.005600
   ss_hot   0.004900
   ss_cold  0.005300
   ff_cold  0.009100
   =======  ==========

.. end generated characteristics

The stability rows give the lowest μ over 0.1 to 30 GHz, which lies at
0.1 GHz, where the input is a nearly lossless reflection and μ of any
passive two-port tends to 1. The stability bench also prints the lowest μ
over the frequencies where the differential gain is above 0 dB, which gives
the margin where the stages have gain. Those figures are given below from
the stability bench of the same CI run, and gate nothing.

=======  ===============  ======================  =====================
Corner   Gain above 0 dB  Lowest μ, differential  Lowest μ, common mode
=======  ===============  ======================  =====================
tt       6.2 to 10.3 GHz  1.286 at 10.3 GHz       1.053 at 10.3 GHz
ss_hot   5.9 to 10.3 GHz  1.245 at 10.3 GHz       1.050 at 10.3 GHz
ss_cold  5.9 to 9.9 GHz   1.253 at 9.9 GHz        1.054 at 9.9 GHz
ff_cold  6.2 to 10.8 GHz  1.339 at 10.8 GHz       1.053 at 10.8 GHz
=======  ===============  ======================  =====================

The lowest μ in that band lies at its upper edge, where the differential
gain falls through 0 dB. With the common-mode output returned to board
ground instead of the chip's, μ falls to -0.83 to -0.80 at the same
frequencies. The detector on the chip offers no such return, so that figure
(mu_cm_board_min) is printed and gates nothing (design review, section 1.2).

4.1 Noise budget by device
--------------------------

The share of each device group in the output noise is given below in
percent, at the code that the trim search picks, from ``make noise-budget``
(goslna/noise_budget.py) on 2026-12-23 on the mirrored macro lna_core,
extracted (commit 8b1914e). ngspice's .noise gives each device's own output noise, and the
source's share is taken from the gain at 290 K. The shares add to 100% at
each frequency, and the noise figure that they give equals the noise
bench's.

=======================================================  ======  ======  ======  ==========  ==========  ==========
Group                                                    tt 7.2  tt 7.9  tt 8.5  ss_hot 7.2  ss_hot 7.9  ss_hot 8.5
=======================================================  ======  ======  ======  ==========  ==========  ==========
Source (100 ohm port)                                    37.2    41.6    40.9    33.8        36.4        34.6
Ladder coils (L1, L2, degeneration Ls)                   29.6    23.0    18.9    27.9        22.4        18.1
Ladder capacitors                                        0.1     0.1     0.1     0.1         0.1         0.1
Rb1                                                      5.5     5.1     5.1     4.7         4.7         4.5
Mn1/Mn2                                                  10.8    9.6     9.3     13.3        11.6        11.9
Mn3/Mn4                                                  5.4     6.0     6.4     6.5         7.4         7.8
Rb2                                                      3.8     5.6     7.3     4.6         6.6         8.5
Stage 1 tank coils                                       1.5     1.4     1.3     1.9         1.7         1.6
Stage 2 (Mn5 to Mn8)                                     4.0     5.0     6.9     5.0         6.2         8.6
Loading (R2, P2, stage 2 tank coils)                     2.1     2.7     3.8     2.3         3.0         4.2
Bias (DAC, replicas, switch, bypass)                     0.0     0.0     0.0     0.0         0.0         0.0
Coupling capacitors, shorted dummies, floating-net ties  0.0     0.0     0.0     0.0         0.0         0.0
Test fixture (package, control and trim drives)          0.0     0.0     0.0     0.0         0.0         0.0
Noise figure (dB)                                        4.29    3.81    3.89    4.72        4.39        4.61
=======================================================  ======  ======  ======  ==========  ==========  ==========


The source takes a third of the output noise and the ladder's coils a
quarter, most of it in the 5.43 nH differential coil L2, so the coils' Q
sets most of the noise figure. The highest noise figure lies at the low
band edge, 4.72 dB at ss_hot, against 4.73 dB before the macro was redrawn
as a mirror image (commit 78f83f5) and 4.81 dB on the macro as it landed
before the replicas were degenerated (make noise-budget of 2026-12-22).
Stage 2 at half its former current density takes 5.0 to 8.6% of the
noise at ss_hot, against 4.6 to 6.6% before, while the input pair's share
at 7.2 GHz fell from 14.2 to 13.3%.

5 Typical curves
================

The curves below show gain, S11 and noise figure from 6 to 10 GHz at every
corner, at the picked code, on the extracted macro (make plots of 2026-12-23). They are written by
``make plots`` (goslna/plots.py).

.. image:: curves.png

The curves below come from ``make records``, which runs the records bench at
every corner and, at tt, the transistors beside the model. They are drawn by
``make record-plots`` (goslna/record_plots.py) and name their run. The first
shows the model's gain at all 16 codes at every corner, with the code that
the search picks on the transistors in colour, and the extracted
transistors at that code at tt.

.. image:: model_gain.png

The 7.9 GHz gain against code is shown below for the model at every corner
and for the transistors at tt.

.. image:: gain_code.png

The turn-on envelope at tt is shown below for the transistors and the model,
with the ±10% band of the settling row shaded.

.. image:: turn_on.png

6 Power switching and timing
============================

The LNA is on while Vctrl is high. The switch (lna_switch) drives the
cascode gates of both stages from Vctrl through two inverters. The input
gates, the DAC and the replicas stay biased while the LNA is off, so the
turn-on is limited by the cascode gates, the stage currents and the decay of
the gate-bias kicks, not by the bias network. The power figures below come from the
signoff run of 2026-12-23 at commit 78f83f5, with the macro extracted, and the cas rise from the signoff
run of signoff/lna_switch.toml of the same day.
The power row is taken at tt only, as the specification sets it.

=====================================  =======  =======  =======  =======  ===========
Figure                                 tt       ss_hot   ss_cold  ff_cold  Limit
=====================================  =======  =======  =======  =======  ===========
Supply current on (mA)                 4.54                                
Supply current off (uA)                112.5                               
Average power, 30 ns on per 1 us (uW)  297.8                               at most 400
cas rise, 10 to 90% (ps)               58.0     84.7     80.4     43.1     at most 150
=====================================  =======  =======  =======  =======  ===========

The cas rise is the row of signoff/lna_switch.toml, the cell loaded with the
cascode gates of both stages. The settling time runs from the 50% point of
the Vctrl edge to the last time that the envelope at 7.9 GHz lies outside
±10% of its final value, and is limited by the decay of the stage 1 gate
kick through Rb1 (kick1_tau, section 9.2). The transistors' settling at each
corner is the row settling of section 4, and section 9.2 gives the model's
(settle_ns) beside it (settle_transistor_ns). The supply current off is that of the DAC,
the replicas and the reference, which stay on.

7 Trim
======

The DAC (lna_trim_dac) mirrors the 20 uA reference into 15 base units and
binary groups of 8, 4, 2 and 1 units on each of its two outputs, 2.0 uA a
unit (40 uA over the reference diode's 20 fingers). Each output feeds the
cascoded replica of its stage, one finger of the pair at stage 1 and two
at stage 2, so the pairs' finger ratios are 26 and 10. A bit switches the
gates of its units, so no switch sits in the output path.

Each replica's source returns to ground through an NMOS in triode (3 by
0.68 um, gate at vdd). Its drop adds overdrive to the stage's gate that
grows with the DAC current, so the stages copy 1.27 to 1.46 times (stage 1)
and 1.45 to 1.70 times (stage 2) the finger ratio at code 5 (the cells'
own benches at the four corners, signoff runs of 2026-12-23), more at the
top codes than at the bottom. The steps in dB are then more even, and the
triode's resistance rises with heat, where the pairs' gm at a fixed
current falls. Stage 2 runs at half the current density of stage 1, so
that its pair keeps its drain voltage at the top codes at ss and 1.08 V.

The trim search (goslna/trim.py) applies a 7.9 GHz tone of 400 uV EMF,
probes the gain at codes 0 and 15, and then narrows the bracket by
interpolation in the log of the bias current and by bisection. It picks the
code whose gain lies closest to 28.5 dB, and says so when the target lies
outside the range. Each probe is a 2 ns transient from the on-state
operating point, whose outputs and supply current are checked before its
gain is read. The trim rows of section 4 and the records below give the
codes picked, the offsets from the target, the untrimmed spread and the
largest step.

7.1 Reach over the conditions
-----------------------------

The trim must find the 28.5 dB target between codes 2 and 13 at every
condition that the kit allows, so that two codes remain at both ends for
the mismatch of the replicas. The table below gives the gain at a fixed
code over the corners, the supply ends at tt and the crossings, the
passive ones mixed too, because the kit's rppd and cap_cmim corners move
independently of each other and of the MOS corner. It is written by
``make conditions`` (goslna/conditions.py).

.. begin generated conditions

.. Generated by make conditions (goslna/conditions.py) from make conditions, 2026-12-23. Do not edit.

The figures below come from make conditions, 2026-12-23, with the trim held at code 6 at every condition and no trim search, which leaves the spread that the trim must cover in view. The gains are taken at 7.9 GHz, and the flatness, S11 and NF over 7.2 to 8.5 GHz at code 6. The range is the gain at code 15 less that at code 0, and the largest step is the largest change of gain between adjacent codes.

=========  =======  ==========  ===============  =======  ========  ===================  ===================  ====================  ==========  =================  =============  ========  =======
Condition  Process  Supply (V)  Temperature (C)  rppd     cap_cmim  Gain at code 6 (dB)  Gain at code 0 (dB)  Gain at code 15 (dB)  Range (dB)  Largest step (dB)  Flatness (dB)  S11 (dB)  NF (dB)
=========  =======  ==========  ===============  =======  ========  ===================  ===================  ====================  ==========  =================  =============  ========  =======
tt         tt       1.2         27               typical  typical   28.04                23.58                32.21                 8.63        0.88               1.10           -16.19    4.36
tt_1v08    tt       1.08        27               typical  typical   28.40                23.92                32.32                 8.40        0.90               1.08           -15.84    4.35
tt_1v32    tt       1.32        27               typical  typical   27.89                23.60                32.02                 8.41        0.85               1.12           -16.45    4.37
ss_hot     ss       1.08        85               wcs      wcs       29.24                24.97                32.42                 7.44        0.89               1.13           -12.99    4.65
ss_cold    ss       1.08        -20              wcs      wcs       29.77                25.64                33.25                 7.61        0.84               1.14           -12.81    3.58
ff_cold    ff       1.32        -20              bcs      bcs       26.86                22.78                30.86                 8.07        0.80               1.13           -17.58    4.35
ff_hot     ff       1.08        85               bcs      bcs       26.83                22.42                30.84                 8.43        0.88               1.03           -17.68    5.48
ss_bcs     ss       1.08        85               bcs      bcs       27.62                23.34                30.80                 7.46        0.89               1.28           -19.18    5.57
ff_wcs     ff       1.32        -20              wcs      wcs       28.35                24.26                32.36                 8.10        0.80               1.48           -12.93    3.54
ss_mixed   ss       1.08        85               bcs      wcs       27.43                23.14                30.62                 7.48        0.89               1.10           -12.98    4.85
ff_mixed   ff       1.32        -20              wcs      bcs       28.53                24.47                32.51                 8.04        0.80               1.19           -17.56    4.19
=========  =======  ==========  ===============  =======  ========  ===================  ===================  ====================  ==========  =================  =============  ========  =======

Over the nine conditions whose rppd and cap_cmim share a corner, the gain at code 6 spans 2.94 dB, from 26.83 dB at ff_hot to 29.77 dB at ss_cold. Over all eleven it spans 2.94 dB, from 26.83 dB at ff_hot to 29.77 dB at ss_cold.

The least gain at code 13 is 30.11 dB (ff_cold) and the greatest at code 2 is 27.25 dB (ss_cold). The target of 28.5 dB therefore lies within codes 2 to 13 at every condition, as the trim search logic needs.

.. end generated conditions

7.2 Calibration mode
--------------------

The trim search runs on the chip in the receiver's own duty cycle, so that
the node can retrim in the field. It is a separate synthesised block,
lna_trim_search (rtl/lna_trim_search.sv), placed beside the macro, whose
outputs trim[3:0] drive trim3 to trim0. Its ports are listed below.

=================  =========  ==============================================================
Port               Direction  Description
=================  =========  ==============================================================
clk                input      Controller clock, 100 MHz
rst_n              input      Reset, active low, asserted asynchronously, released through two flops
start              input      A rising edge starts a search, ignored while busy
sample             input      One clk cycle high at the end of every window, when the detector's decision is valid
above              input      The detector's decision, asynchronous, taken through two flops
load, code_in      input      Loads code_in[3:0] into the result register while idle
trim[3:0]          output     To trim3 to trim0, from flops: the trial code while busy, the result after
busy               output     High from start to the last decision, from its own flop
done               output     High while a result from a search is held, cleared by start, load and reset
pinned_low         output     The result is 0 and the detector still fires at code 0
pinned_high        output     The result is 15, whose gain is still below the threshold
=================  =========  ==============================================================

While the search runs, the controller keeps its 1 us symbol and raises
Vctrl for 30 ns in each, and a calibration source sends a 7.9 GHz burst of
at least 1 mV EMF in each deciding window. The receiver's pulse detector
decides for each burst whether the output envelope exceeds its calibration
threshold, and the search takes that decision as its comparator. The
search is successive approximation, MSB first. For each bit the trial code
is the result so far with that bit set, and a decision above the threshold
clears the bit again. The result is the largest code whose gain lies below
the threshold, so the threshold is set half a typical step above the
28.5 dB target, at 28.95 dB. When the result is 0, code 0 itself is tested
in one more window. After reset, trim holds the nominal code 6, one below
the code 7 that tt picks, so that the LNA works before any search.

The trim code changes only at the sample that ends a window, while the LNA
is off. The window after a change only lets the DAC settle, and the bit is
decided in the one after it, so the DAC has almost two symbols to settle.
One symbol was not enough at ss_cold, where turning the MSB group on left
the bias 0.12 of a step short at the next window (the record of design
failures, section 4.5). The
sequence below is that of the benches.

=======================================  ==================================
Event, in a window of 1000 ns            Time
=======================================  ==================================
Vctrl high                               0 to 30 ns
Calibration burst (deciding windows)     18 to 30 ns
Detector averages v(outp,outn)²          20 to 30 ns
Decision valid                           30 ns
sample high, code changes at clk edge    60 to 70 ns (edge at 65 ns)
Settling window after a change           the next window, no burst
Deciding window starts averaging         1954 ns after the change
=======================================  ==================================

A search takes one window to apply the first trial code and two for each
bit, and two more when the result is 0, so 9 or 11 symbols. sample must come at
least three clk cycles after the decision is valid, so that the
synchronised above has settled. A start during a search, a sample while
idle and a load while busy are ignored. A reset during a search returns
trim to code 6 at once, and the LNA needs the same microsecond after that
change as after any other before its gain is within a tenth of a step.

The trimmed gain is as accurate as the detector's threshold. The search
asks the detector for a decision on the mean square of v(outp,outn) over the
last 10 ns of the window against that of a 7.9 GHz tone at 28.95 dB of gain
from the calibration source's EMF. An error of the threshold in dB moves the
trimmed gain by the same amount, and the benches model the detector and its
threshold as exact. The LNA's own output noise also enters each 10 ns
reading, and no transient bench carries it. With a burst of 400 uV EMF it
scatters the decisions enough that the trimmed spread fails the
specification's 2 dB (an estimate from .noise of the whole LNA and the
search's RTL fed with readings that carry that noise, not a bench of the
project).

.. figure:: search_timing.png

   One search on the extracted macro at tt: trim code, busy, sample, the
   detector's decision and the output envelope against time. Drawn by
   goslna/search_plot.py from the tt record of the function bench of the
   signoff run of signoff/lna.toml on 2026-12-23 (commit 78f83f5); make
   search-plot runs that bench alone and draws the same picture.

7.3 Calibration figures
-----------------------

The table below gives the trim search's figures on the extracted macro at
each corner, from the function and code_step benches of the signoff run of
signoff/lna.toml on 2026-12-23 (commit 78f83f5). The function rows of
section 4 are taken in the same runs, at the code that the logic picked.
Each trial gives the code tried and the detector's reading in dB of gain,
with + where it fired above the 28.95 dB threshold. The reference is the
Python search's code taken by the logic's rule, the largest code whose
steady gain lies below the threshold.

=======  =======================================  =====  =========  ===  ==========  ============
Corner   Trials, detector gain (dB)               Logic  Reference  Gap  Pulse gain  DAC residual
                                                  code   code            (dB)        (steps)
=======  =======================================  =====  =========  ===  ==========  ============
tt       8 28.97+, 4 26.59, 6 27.86, 7 28.43      7      7          0    28.36       0.00041
ss_hot   8 30.03+, 4 27.90, 6 29.06+, 5 28.50     5      5          0    28.28       0.00049
ss_cold  8 30.57+, 4 28.44, 6 29.59+, 5 29.03+    4      4          0    28.26       0.0032
ff_cold  8 27.72, 12 29.51+, 10 28.66, 11 29.09+  10     10         0    28.69       0.00035
=======  =======================================  =====  =========  ===  ==========  ============

Every search ended at 9067 ns, after 9 windows, with neither pinned flag
set, and the logic picked the reference code at every corner. On the model
the logic bench reads the detector 0.013 dB off the model's gain. The DAC
residual is the code_step row: the largest error of vb1 and vb2 at the
deciding window after the changes 6 to 8, 8 to 12, 12 to 14 and 8 to 4, in
steps of the new code. It is largest at ss_cold after 6 to 8, where the
diode that recharges pbias is slowest.

The logic's own checks run once, with no corner bearing on them. The
self-checking bench around the model (search_logic) runs 13 cases and the
reset test in Icarus (search_reset) checks every output at every clk edge.
The kit's stock OpenROAD flow places and routes the search, and OpenSTA
reads the routed netlist and its parasitics with one corner's Liberty at a
time and a 5% derate. The flow's make lvs fails as installed, so the block
has no LVS.

The figures below come from the same CI run.

=====================================================  ==========  ==================
Figure                                                 Value       Limit
=====================================================  ==========  ==================
search_logic: cases, failed cases                      13, 0       no failed case
search_logic: detector error against the model         0.013 dB    none
search_reset: clk edges checked, unknown outputs       275, 0      no unknown output
search_reset: values checked, wrong values             15, 0       none, or it fails
Flow: cells after routing                              152         none
Flow: detailed-route DRC and antenna violations        0 and 0     none in all
Setup slack, slow Liberty corner, 5% derate            4.297 ns    at least 0
Setup slack, fast Liberty corner, 5% derate            4.707 ns    at least 0
Hold slack, slow Liberty corner, 5% derate             0.354 ns    at least 0
Hold slack, fast Liberty corner, 5% derate             0.118 ns    at least 0
=====================================================  ==========  ==================

The clock is 100 MHz (10 ns), as the controller's. The planted fault
search_trial_bit_kept, which keeps a trial bit when the detector fires,
failed 11 of the 13 cases of search_logic in the same run.

8 Layout
========

Every device but the coils is drawn in one macro, lna_core, from the kit's
Magic device generators and wired by hand in Tcl (layout/). It holds the
four drawn cells, the ladder's capacitors and Rb1, the coupling caps, Rb2,
both bias bypass caps and the output loading. The RF half is an exact
mirror image about the vertical axis of the macro. Both stages lie across
the axis with their rows horizontal, and stage 1 brings its p pins out left
of the axis and its n pins at the mirror positions, on Metal4 risers from
its twisted bus pairs. A dummy island at the end of stage 1 opposite the
replica carries the replica's vb1 wiring, so the outer p and n columns see
the same metal. The RF routes run on TopMetal1 and TopMetal2. The bias
nets reach the RF half along the axis or on runs drawn alike on both sides,
and they turn into the channel beside the bias block only beyond 30 um
from the axis, which is more than the extraction's 8 um side halo away from
every RF net. ``make layout`` writes the GDS and the LEF abstract, and the
picture below is written by ``make layout-plot`` (layout/plot.py).

.. image:: layout.png

The areas of the macro and its drawn cells are given below. The coils are
not drawn, and their terminals are pins of the macro.

=============  ==================  ===========
Cell           Outline             Area
=============  ==================  ===========
lna_core       161.2 x 148.0 um    23858 um²
lna_stage1     49.3 x 23.8 um      1171 um²
lna_stage2     31.8 x 13.2 um      419 um²
lna_switch     24.3 x 9.4 um       229 um²
lna_trim_dac   72.8 x 84.9 um      6183 um²
=============  ==================  ===========

The pin positions below are measured from the lower-left corner of each
cell's outline. An inner label names a net of the macro for probes and is
not a pin. The table is generated from the GDS by ``make datasheet``
(layout/pins.py).

.. begin generated pins

============  =================  ======  ======  ======
Cell          Pin                Layer   x (um)  y (um)
============  =================  ======  ======  ======
lna_stage1    g1p                Metal4  15.14   0.53
lna_stage1    g1n                Metal4  34.14   0.53
lna_stage1    s1p                Metal4  19.84   0.53
lna_stage1    s1n                Metal4  29.44   0.53
lna_stage1    d1p                Metal4  12.19   23.23
lna_stage1    d1n                Metal4  37.09   23.23
lna_stage1    vb1                Metal4  24.64   0.33
lna_stage1    vss                Metal3  0.53    0.53
lna_stage1    vdd                Metal3  48.75   22.23
lna_stage1    cas                Metal5  48.75   15.05
lna_stage1    (outline)                  49.28   23.76
lna_stage2    g2p                Metal4  16.61   0.15
lna_stage2    g2n                Metal4  21.70   0.15
lna_stage2    outp               Metal4  16.61   13.04
lna_stage2    outn               Metal4  21.70   13.04
lna_stage2    vb2                Metal4  1.50    0.15
lna_stage2    cas                Metal4  19.16   13.04
lna_stage2    vdd                Metal3  0.15    9.09
lna_stage2    vss                Metal3  15.98   0.50
lna_stage2    (outline)                  31.77   13.19
lna_switch    vctrl              Metal4  1.19    4.77
lna_switch    cas                Metal4  23.92   4.77
lna_switch    vdd                Metal3  12.16   9.04
lna_switch    vss                Metal3  12.16   0.30
lna_switch    (outline)                  24.31   9.43
lna_trim_dac  vdd                Metal1  0.46    34.50
lna_trim_dac  vss                Metal1  33.21   0.25
lna_trim_dac  trim3              Metal4  47.91   0.20
lna_trim_dac  trim2              Metal4  53.91   0.20
lna_trim_dac  trim1              Metal4  59.91   0.20
lna_trim_dac  trim0              Metal4  65.91   0.20
lna_trim_dac  ib1                Metal4  29.71   84.70
lna_trim_dac  ib2                Metal4  30.71   84.70
lna_trim_dac  iref               Metal4  2.51    0.20
lna_trim_dac  (outline)                  72.83   84.90
lna_core      rfp                Metal5  14.10   1.00
lna_core      n1p                Metal5  5.50    1.00
lna_core      rfn                Metal5  61.90   1.00
lna_core      n1n                Metal5  70.50   1.00
lna_core      g1p                Metal5  28.50   1.00
lna_core      g1n                Metal5  47.50   1.00
lna_core      s1p                Metal5  33.20   1.00
lna_core      s1n                Metal5  42.80   1.00
lna_core      d1p                Metal5  18.50   147.00
lna_core      d1n                Metal5  57.50   147.00
lna_core      outp               Metal5  35.45   147.00
lna_core      outn               Metal5  40.55   147.00
lna_core      vb1 (inner label)  Metal4  78.90   50.00
lna_core      vb2 (inner label)  Metal4  80.30   100.00
lna_core      cas (inner label)  Metal4  77.70   130.00
lna_core      g2p (inner label)  Metal4  35.45   115.15
lna_core      g2n (inner label)  Metal4  40.55   115.15
lna_core      trim3              Metal4  131.91  0.20
lna_core      trim2              Metal4  137.91  0.20
lna_core      trim1              Metal4  143.91  0.20
lna_core      trim0              Metal4  149.91  0.20
lna_core      iref               Metal4  86.51   0.20
lna_core      vctrl              Metal4  109.01  147.70
lna_core      vdd                Metal3  5.00    147.00
lna_core      vss                Metal2  1.00    0.80
lna_core      (outline)                  161.20  148.00
============  =================  ======  ======  ======

Generated by make datasheet (layout/pins.py) from the GDS that make layout builds.

.. end generated pins

9 Behavioural model
===================

9.1 Equations
-------------

model/lna.va is one Verilog-A module, lna_model, with the ports of the top
cell. It is continuous in time and uses no events, so that OpenVAF compiles
it correctly, and ``make model`` compiles it into build/model/lna.osdi,
which ngspice loads through the configuration's ``[spice] osdi``. The model
bench writes a subcircuit lna around one instance of it, with every
parameter measured in the same run, and includes it in place of the
transistors.

- The input presents 50 ohm per side to vss, so the model's gain is referred
  to the source EMF and the model does not cover S11.
- The ladder's transfer from the source to the differential gate voltage is
  the product of two biquads in s/(2π·7.9 GHz).
- Stage k drives its tank with a differential current
  isat_k·tanh(gm_k·v_k/isat_k). gm_k = stage_k_gm·(I_k/stage_k_iref)^p_k
  follows the stage's DC current I_k = ratio_k·I_dac,k·(I_dac,k/ratio_k_iref)^ratio_k_q,
  where ratio_k_iref is the DAC current at the picked code and the
  exponent carries the replica's triode degeneration.
- Each tank is a parallel RLC with R, f0 and Q. Tank 1's voltage drives
  stage 2, and tank 2's voltage is the output, which sits at vdd less the
  load coil's IR drop.
- The DAC's current is I_dac = i0 + Σ w_b·bit_b, scaled by the reference
  current, with each bit a smooth threshold at vdd/2.
- At turn-on, cas follows Vctrl through two equal lags (sw_tau), each
  stage's current follows cas through its own lag (on_k_tau), and a kick of
  relative size kick_k_a decays with kick_k_tau.
- The model draws sup_off plus both stages' currents from vdd.

9.2 Parameters from block simulations
-------------------------------------

The model bench (``python3 -m goslna.bench model``, in signoff/lna.toml)
runs the trim search on the extracted transistors, and then simulates the
blocks at that corner and sample and at the picked code (goslna/blocks.py,
benches/model_*.sp). The blocks and what each gives are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Block
     - Simulation
     - Parameters
   * - DAC
     - lna_trim_dac into both stage replicas, 16 codes by .op
     - dac1 and dac2 weights, iref_r, iref_i
   * - Stage 1
     - Gates driven at V(vb1) ± v/2, sources on the degeneration, drains
       into lna_load1 and stage 2, which drives lna_load2 and 50 fF a side.
       .ac at the code and at five currents, and a 7.9 GHz drive in 15
       steps of 1 ns for compression
     - stage1_gm, stage1_p, stage1_isat, ratio1, tank 1
   * - Stage 2
     - Gates driven at V(vb2) ± v/2, drains into lna_load2 and 50 fF a
       side, with the same runs as stage 1
     - stage2_gm, stage2_p, stage2_isat, ratio2, tank 2
   * - Ladder
     - The ladder and its coils from 100 ohm into biased stage 1, whose
       drains feed lna_load1 and stage 2 with its own load as above. .ac
       from 6 to 10 GHz
     - both ladder biquads
   * - Turn-on
     - The core at the picked code with no tone, a 100 ps Vctrl edge,
       .tran at 10 ps
     - sw_tau, on1_tau, on2_tau, the kicks, sup_off

Every block run also holds the macro's wiring on the RF nets (rf, n1, g1,
s1, d1, g2 and out of both halves). The bench reads it from the extraction
of lna_core that signoff hands it, less what the extracted stage cells
already hold between the same nets. A remainder between two RF nets stays
between them, and one to any other net is taken to vss. The bench prints
the wiring of each net (wiring_d1p_ff and the others). Stage 2's input
admittance depends on what its outputs drive, so the stage 1 and ladder
runs give stage 2 its tank and the detector load.

The fits (goslna/fit.py) are least squares, and each refuses input that it
cannot fit. The tank's f0 and Q come from the stage's voltage gain over the
magnitude of its gm at 7.9 GHz, and its R from the exact magnitude at
7.9 GHz. The ladder's fourth-order rational fit is factored into the two
biquads and scaled to the exact magnitude at 7.9 GHz. A kick whose decay
does not stand out of the tank and package ringing is set to 0 and printed
as unresolved (stage 2 at every corner run so far).

The table below gives the model bench's figures and every parameter at each
corner, from the sign-off run that it names.

.. begin generated model

====================  =========  =========  =========  =========
Name                  tt         ss_hot     ss_cold    ff_cold
====================  =========  =========  =========  =========
picked_code           7          5          4          9
gain_db               28.62      28.68      28.61      28.41
gain_transistor_db    28.62      28.68      28.61      28.4
error_db              0.0056     0.0049     0.0053     0.0091
band_error_db         0.02103    0.04442    0.02831    0.02373
band_error_ghz        8.5        8.5        8.5        7.38
step_max_db           0.8431     0.7119     0.7277     0.7925
settle_ns             1.177      0.3625     0.3475     1.555
settle_transistor_ns  0.8307     0.4483     0.4259     1.143
lad_a_n0              0.1535     0.1614     0.1563     0.1432
lad_a_n1              -0.4891    -0.535     -0.529     -0.4374
lad_a_n2              0.98       1.127      1.129      0.8417
lad_a_d1              0.3147     0.3334     0.3375     0.3059
lad_a_d2              1.477      1.553      1.556      1.396
lad_b_n0              0.2219     0.1955     0.1919     0.2441
lad_b_n1              0.4539     0.4783     0.4681     0.4269
lad_b_n2              0.9061     0.8876     0.8958     0.9285
lad_b_d1              0.4648     0.4823     0.4886     0.4483
lad_b_d2              0.8495     0.9027     0.9122     0.8023
stage1_gm             0.0111     0.009919   0.01031    0.01213
stage2_gm             0.007691   0.00756    0.007376   0.008147
stage1_iref           0.001537   0.001522   0.001265   0.001618
stage2_iref           0.0006695  0.0006796  0.0005433  0.000718
stage1_p              0.4952     0.3264     0.3861     0.5182
stage2_p              0.7742     0.6772     0.7036     0.7868
stage1_isat           0.005961   0.005153   0.005449   0.00589
stage2_isat           0.00822    0.005681   0.006412   0.01018
ratio1                34.75      38.06      33.37      33.4
ratio2                15.12      16.97      14.31      14.81
ratio1_q              0.1637     0.1964     0.151      0.08663
ratio2_q              0.2025     0.3091     0.2225     0.08453
ratio1_iref           4.423e-05  3.999e-05  3.79e-05   4.846e-05
ratio2_iref           4.426e-05  4.004e-05  3.795e-05  4.849e-05
tank1_r               342.5      354.6      353.8      330.9
tank1_f0              7.207e+09  7.223e+09  7.231e+09  7.197e+09
tank1_q               2.47       2.483      2.496      2.486
tank2_r               387.2      419.7      415.9      348.1
tank2_f0              8.59e+09   8.565e+09  8.596e+09  8.624e+09
tank2_q               2.413      2.773      2.719      2.046
tank2_rdc             19.29      19.38      19.36      19.16
dac1_i0               3.018e-05  3.006e-05  2.996e-05  3.031e-05
dac1_w0               2.007e-06  1.982e-06  1.983e-06  2.016e-06
dac1_w1               4.013e-06  3.964e-06  3.966e-06  4.032e-06
dac1_w2               8.026e-06  7.931e-06  7.932e-06  8.064e-06
dac1_w3               1.605e-05  1.588e-05  1.587e-05  1.613e-05
dac2_i0               3.02e-05   3.006e-05  2.999e-05  3.032e-05
dac2_w0               2.009e-06  1.996e-06  1.991e-06  2.018e-06
dac2_w1               4.018e-06  3.992e-06  3.982e-06  4.036e-06
dac2_w2               8.036e-06  7.984e-06  7.963e-06  8.072e-06
dac2_w3               1.607e-05  1.597e-05  1.593e-05  1.614e-05
iref_r                2.133e+04  2.319e+04  2.358e+04  1.951e+04
iref_i                2e-05      2e-05      2e-05      2e-05
sw_tau                1.705e-11  2.539e-11  2.385e-11  1.226e-11
on1_tau               2.185e-11  3.387e-11  3.529e-11  1.421e-11
on2_tau               6.948e-12  1.08e-11   8.313e-12  5.872e-12
kick1_a               0.4405     0.2674     0.3196     0.6438
kick2_a               0          0          0          0
kick1_tau             1.308e-09  1.33e-09   1.433e-09  1.172e-09
kick2_tau             1.366e-08  1.359e-08  1.359e-08  1.37e-08
sup_off               9.254e-05  8.407e-05  7.987e-05  0.000101
====================  =========  =========  =========  =========

Generated by make datasheet (goslna/model_table.py) from the model and settle benches of the signoff run of signoff/lna.toml on 2026-12-23 at commit 050ced2.

.. end generated model

9.3 Accuracy
------------

The specification holds the model's 7.9 GHz gain within 1.5 dB of the
extracted transistors at the picked code (row model), and the project holds
the model's largest gain step between adjacent codes under 1 dB (row
model_step). Both are judged at every corner in CI, with the figures in
section 4. The model's settling time is printed beside the transistors' and
is not a row. The model leaves out noise, S11, the common mode, the supply
rejection and any effect of vdd on its parameters, which are measured at
the corner's own supply.

The project holds the model within 0.2 dB of the transistors at 7.9 GHz
(row model_centre) and within 0.5 dB over 7.2 to 8.5 GHz (row model_band,
the largest difference over the 131 points of the gain bench's grid, from
one .ac of each at the picked code). The stage currents follow the DAC
current through the copy ratio's power law, whose exponent the DAC block
fits over the 16 codes (ratio1_q and ratio2_q).

10 Records on the model
=======================

The records below are too long for CI. ``make records`` runs them on the
model at every corner, with the extracted transistors beside it at tt, and
prints every figure, failures too (build/records.log).

.. begin generated records

===============================================  =====  ======  =======  =======
Figure                                           tt     ss_hot  ss_cold  ff_cold
===============================================  =====  ======  =======  =======
Code picked on the transistors                   7      5       4        9
Code picked by the search on the model           7      5       4        9
Model's gain at its code less 28.5 dB (dB)       +0.02  +0.08   +0.02    -0.20
Model gain at 7.9 GHz, picked code (dB)          28.62  28.68   28.61    28.41
Transistor gain at 7.9 GHz, picked code (dB)     28.62  28.68   28.61    28.40
Input 1 dB compression, model (dBm)              -16.3  -18.6   -17.7    -15.6
IIP3 from tones of -45 dBm, model (dBm)          -7.2   -9.5    -8.6     -6.5
IIP3 from tones of -40 dBm, model (dBm)          -7.2   -9.5    -8.6     -6.5
OOK train, spectral peak, model (GHz)            7.89   7.89    7.89     7.88
OOK train, width 10 dB down, model (GHz)         1.16   1.15    1.15     1.16
Pulse gain after turn-on, model (dB)             28.11  28.12   28.06    27.92
Pulse gain after turn-on, transistors (dB)       28.38  28.30   28.28    28.26
Settling, model (ns)                             1.18   0.36    0.35     1.55
Settling, transistors (ns)                       0.83   0.45    0.43     1.14
Transistor gain at -50 dBm, tone transient (dB)  28.52
Transistor gain at the model's P1dB input (dB)   28.01
===============================================  =====  ======  =======  =======

Generated by make record-plots (goslna/record_plots.py) from make records, 2026-12-23.

.. end generated records

The model's pulse gain after turn-on lies 0.18 to 0.34 dB under the
transistors', though its 7.9 GHz gain agrees within 0.01 dB and its gain in
a steady -50 dBm tone within 0.02 dB at tt (28.53 against 28.52 dB). Its
group delay runs 22 to 27 ps shorter than the transistors' over 7 to
8.8 GHz at tt, with the same slope. Both pulse gains read about 0.1 dB low at the
bench's 2.5 ps step of Gear integration: at a 0.5 ps step the tt figures
are 28.21 dB for the model and 28.49 dB for the transistors. The rest of
the difference has not been traced, and no row rests on it.

The compression and the spectrum of a 1 Mbps OOK train of 16 symbols
(pattern 0xB2E3, a 2 ns Gaussian 7.9 GHz pulse of 400 uV EMF in each one)
are shown below.

.. image:: large_signal.png

11 Verification
===============

11.1 Configurations
-------------------

CI (.ci/run) builds the layout and the model from source, runs the unit
tests, and runs ``signoff run`` on every configuration below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Configuration
     - Kind
     - Judges
   * - signoff/lna.toml
     - models
     - Every row of the specification and the project's rows, the whole LNA
       on the extraction of the macro lna_core at four corners with the trim search logic acting in the function
       rows, the trim rows with 8 mismatch samples, the outputs' balance,
       the model against the transistors at 7.9 GHz and over the band, the
       logic's own bench, reset test and flow, and three planted faults
   * - signoff/lna_core.toml
     - analog
     - DRC, LVS, extraction and LEF abstract of the macro, and its 7.9 GHz
       gain at code 6 with the lumped coils at tt
   * - signoff/lna_stage1.toml
     - analog
     - DRC, LVS, extraction, replica copy ratio of stage 1
   * - signoff/lna_stage2.toml
     - analog
     - DRC, LVS, extraction, replica copy ratio of stage 2
   * - signoff/lna_switch.toml
     - analog
     - DRC, LVS, extraction, cas rise time
   * - signoff/lna_trim_dac.toml
     - analog
     - DRC, LVS, extraction, DAC current at code 5 with 8 samples, and a
       planted layout fault

11.2 Planted faults
-------------------

Each planted fault is a patch in tests/faults/ that signoff applies to a
copy of the project, and each must fail the check named below.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Fault
     - Slip
     - Must fail
   * - ladder_shunt_coil_half
     - The ladder's shunt coil at half its value
     - spec:match
   * - dac_msb_group_half
     - Four units in the DAC's MSB group in place of eight, in the schematic
       and the layout script together, so LVS still matches, and the macro
       is drawn again around the changed DAC
     - spec:model_step
   * - mirror_contact_dropped
     - A contact dropped in the DAC's mirror array
     - lvs of lna_trim_dac
   * - search_trial_bit_kept
     - The trim search's trial bit left set when the detector fires, in
       the RTL
     - spec:search_bench

In the signoff runs of 2026-12-23 (commit 050ced2) every fault was caught
on the macro. The halved coil gave S11 of -2.44 to -1.15 dB at the four
corners, the MSB fault, drawn again inside the macro, gave the model a step
of 1.75 to 1.97 dB, the kept trial bit failed 11 of the 13 cases of the
logic's bench, and the dropped contact failed LVS of lna_trim_dac.

11.3 Runs outside CI
--------------------

The runs below are make targets whose results are recorded in doc/,
failures too.

==================  ================================================================
Run                 Record
==================  ================================================================
make mc             Trim under mismatch, 40 samples a corner
make crossings      Crossings of supply, temperature and passives, with 40 samples on the trim and the logic's closed loop
make conditions     The gain at a fixed code over the conditions, section 7.1
make ladder         Input ladder synthesis, refinement and tolerance
make trim-range     Trim range and replica ratios on the schematic
make records        Section 10 of this datasheet
make flow           The trim search through the kit's OpenROAD flow, as in CI
make search-plot    The timing picture of section 7.2
make noise-budget   The noise budget by device of section 4.1
==================  ================================================================

11.4 Open items
---------------

signoff/pending lists what is not met or not yet built, and CI prints it.
It is empty. make mc (40 samples at the four corners) and make crossings
(40 samples at the five crossings) of 2026-12-23 on the mirrored macro
picked codes 2 to 12, so every condition keeps two codes of reach at both
ends (Trim under mismatch, section 1.7, and Crossings, section 1.7).
