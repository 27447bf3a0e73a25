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
so that it averages 306.7 uW at 1 Mbps at tt (CI run of 2026-12-22). A 4-bit DAC trims the bias of
both stages, and a search at start-up picks the code that gives 28.5 dB at
7.9 GHz. It is built from sg13_lv MOS, cap_cmim and rppd, with lumped coils
outside the drawn core, and follows the topology of Benamor et al., "A Fully
Differential 7.2-8.5GHz LNA for a Self Synchronized and Duty-Cycled UWB OOK
Receiver" (IEEE ICUWB 2015), sections III.A to III.C.

The 100 ohm port feeds a second-order 0.5 dB Chebyshev ladder with
capacitive admittance inverters, which ends in the inductively degenerated
pair Mn1/Mn2. Two cascode stages with load coils follow. The power switch
drives the cascode gates (net cas) from Vctrl, so the input gates keep their
bias and the outputs stay at vdd while the LNA is off. The DAC sets the bias
of both stages through cascoded replicas, I_bias = 2.5 uA·(13 + code).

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
outp, outn     output     To the pulse detector, DC at vdd less 21 mV at tt (model bench, CI run of 2026-12-22)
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
the four drawn cells from their extraction (capacitance only) and the ladder
and tanks as schematics with their lumped coils, and the rows of the trim
search logic come from its RTL, on its own or routed (section 7.2). The gain, noise, match, power,
settling and stability rows are taken at the code that the Python trim
search picks at that corner and sample, and the function rows at the code
that the trim search logic picks in closed loop (section 7.2).

.. begin generated characteristics

.. Generated by `python3 -m goslna.datasheet build/signoff/lna build/characteristics.rst 'CI run of 2026-12-22 (commit a1ecebb, clean clone)'` from the CI run of 2026-12-22 (commit a1ecebb, clean clone). Do not edit.

Every figure below comes from the CI run of 2026-12-22 (commit a1ecebb, clean clone), with the drawn cells (lna_stage1, lna_stage2, lna_switch, lna_trim_dac) simulated from their extracted netlists and lna_match, lna_load1, lna_load2 from their schematics.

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

==================  =========  =========  =========  ====  ===========  =====================================================  ===================  =======
Row                 Min        Typ        Max        Unit  Limit        Worst at                                               Source               Verdict
==================  =========  =========  =========  ====  ===========  =====================================================  ===================  =======
gain                27.03      27.66      27.66      dB    at least 24  ss_cold                                                extracted            pass
noise               4.080      4.694      5.068      dB    at most 8    ss_hot                                                 extracted            pass
match               -21.35     -21.35     -16.75     dB    at most -6   ff_cold                                                extracted            pass
settling            0.7759     1.151      1.343      ns    at most 5    ff_cold                                                extracted            pass
power               306.7      306.7      306.7      uW    at most 400  tt                                                     extracted            pass
trim                -0.3105    -0.01086   0.3172     dB    -1 to 1      ss_cold sample 7                                       extracted            pass
trim_step           0.7954     0.8574     0.8574     dB    at most 1    tt                                                     extracted            pass
model               0.02760    0.04750    0.06990    dB    at most 1.5  ss_hot                                                 model and extracted  pass
function_typical    28.57      28.57      28.57      dB    at least 24  tt                                                     extracted            pass
function            28.57      28.57      28.71      dB    at least 24  tt                                                     extracted            pass
search_bench        0          0          0                at most 0    no corner                                              RTL and model        pass
search_reset        0          0          0                at most 0    no corner                                              RTL                  pass
search_routed       0          0          0                at most 0    no corner                                              routed RTL           pass
search_setup_slow   4.296      4.296      4.296      ns    at least 0   no corner                                              routed RTL           pass
search_setup_fast   4.707      4.707      4.707      ns    at least 0   no corner                                              routed RTL           pass
search_hold_slow    0.3540     0.3540     0.3540     ns    at least 0   no corner                                              routed RTL           pass
search_hold_fast    0.1181     0.1181     0.1181     ns    at least 0   no corner                                              routed RTL           pass
stability_dm        1.000      1.000      1.000            at least 1   tt                                                     extracted            pass
stability_cm        1.000      1.000      1.000            at least 1   tt                                                     extracted            pass
trim_margin         2          6          8                1 to 14      ss_cold sample 1                                       extracted            pass
trim_margin_ff_hot  11                    11               1 to 14      ff_cold temp=85 vdd=1.08                               extracted            pass
trim_margin_ss_bcs  11                    11               1 to 14      ss_hot cap_carea=1.35e-15 cap_cpara=0.9 rsh_rppd=234   extracted            pass
trim_margin_ff_wcs  3                     3                1 to 14      ff_cold cap_carea=1.65e-15 cap_cpara=1.1 rsh_rppd=286  extracted            pass
model_step          0.6642     0.7916     0.8032     dB    at most 1    ff_cold                                                model and extracted  pass
settling_cm_open    0.7784     1.151      1.343      ns    at most 5    ff_cold                                                extracted            pass
search_agreement    0          0          1                at most 1    ss_hot                                                 extracted            pass
code_step           0.0001464  0.0003269  0.0003912        at most 0.1  ss_hot                                                 extracted            pass
==================  =========  =========  =========  ====  ===========  =====================================================  ===================  =======

The stretch rows are summarised in the same way below, and gate nothing.

=============  ======  ======  ======  ====  ============  ========  =========  ============
Row            Min     Typ     Max     Unit  Limit         Worst at  Source     Verdict
=============  ======  ======  ======  ====  ============  ========  =========  ============
untrimmed      27.26   28.63   30.84   dB    none                    extracted  printed only
match_stretch  -21.35  -21.35  -16.75  dB    at most -8.5  ff_cold   extracted  printed only
noise_stretch  4.080   4.694   5.068   dB    at most 6.5   ss_hot    extracted  printed only
=============  ======  ======  ======  ====  ============  ========  =========  ============

Row gain (gain.gain_min_db, limit at least 24 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential voltage gain, port to detector, 7.2 to 8.5 GHz, lowest

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       27.66
   ss_hot   27.36
   ss_cold  27.03
   ff_cold  27.35
   =======  ==========

Row noise (noise.nf_max_db, limit at most 8 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Noise figure across 7.2 to 8.5 GHz, highest, from .noise

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       4.694
   ss_hot   5.068
   ss_cold  4.080
   ff_cold  4.662
   =======  ==========

Row match (match.s11_max_db, limit at most -6 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential S11 across 7.2 to 8.5 GHz, highest

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       -21.35
   ss_hot   -16.88
   ss_cold  -16.84
   ff_cold  -16.75
   =======  ==========

Row settling (settle.settle_ns, limit at most 5 ns) is given below at each corner, simulated on the extracted netlists.

.. table:: Output envelope within 10% of its final value after a 100 ps Vctrl edge

   =======  ==========
   Where    Value (ns)
   =======  ==========
   tt       1.151
   ss_hot   0.7759
   ss_cold  1.063
   ff_cold  1.343
   =======  ==========

Row power (power.average_uw, limit at most 400 uW) is given below at tt, simulated on the extracted netlists.

.. table:: Average supply power at 3% duty and 1 Mbps

   =====  ==========
   Where  Value (uW)
   =====  ==========
   tt     306.7
   =====  ==========

Row trim (trim.offset_db, limit -1 to 1 dB) is given below as its spread over 8 fixed-seed mismatch samples at each corner, simulated on the extracted netlists.

.. table:: Gain at 7.9 GHz after trim, less the trim target

   =======  =======  ==========  =========  =============  ==========
   Corner   Samples  Least (dB)  Mean (dB)  Greatest (dB)  Sigma (dB)
   =======  =======  ==========  =========  =============  ==========
   tt       8        -0.2754     -0.01086   0.1750         0.1534
   ss_hot   8        -0.2244     -0.04420   0.1988         0.1380
   ss_cold  8        -0.3105     0.02643    0.3172         0.2146
   ff_cold  8        -0.1856     0.03210    0.2022         0.1503
   =======  =======  ==========  =========  =============  ==========

Row trim_step (trim.step_max_db, limit at most 1 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Largest change of 7.9 GHz gain between adjacent trim codes

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.8574
   ss_hot   0.8265
   ss_cold  0.7954
   ff_cold  0.7975
   =======  ==========

Row model (model.error_db, limit at most 1.5 dB) is given below at each corner, from the model and the extracted netlists.

.. table:: Model gain at 7.9 GHz against extracted transistors

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.04750
   ss_hot   0.06990
   ss_cold  0.03830
   ff_cold  0.02760
   =======  ==========

Row function_typical (function.gain_db, limit at least 24 dB) is given below at tt, simulated on the extracted netlists.

.. table:: Whole LNA in transient, pulse gain after turn-on, typical corner

   =====  ==========
   Where  Value (dB)
   =====  ==========
   tt     28.57
   =====  ==========

Row function (function.gain_db, limit at least 24 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Whole LNA in transient, pulse gain after turn-on

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       28.57
   ss_hot   28.71
   ss_cold  28.62
   ff_cold  28.60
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
   tt       8        27.81       28.63      29.09          0.3975
   ss_hot   8        27.84       28.45      28.84          0.3007
   ss_cold  8        29.70       30.40      30.84          0.3480
   ff_cold  8        27.26       28.15      28.61          0.4323
   =======  =======  ==========  =========  =============  ==========

Row match_stretch (match.s11_max_db, stretch limit at most -8.5 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Differential S11 across the band, stretch

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       -21.35
   ss_hot   -16.88
   ss_cold  -16.84
   ff_cold  -16.75
   =======  ==========

Row noise_stretch (noise.nf_max_db, stretch limit at most 6.5 dB) is given below at each corner, simulated on the extracted netlists.

.. table:: Noise figure across the band, stretch

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       4.694
   ss_hot   5.068
   ss_cold  4.080
   ff_cold  4.662
   =======  ==========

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

Row trim_margin (trim.picked_code, limit 1 to 14) is given below as its spread over 8 fixed-seed mismatch samples at each corner, simulated on the extracted netlists.

.. table:: Code that the trim search picks, with a code to spare at both ends

   =======  =======  =====  =====  ========  ======
   Corner   Samples  Least  Mean   Greatest  Sigma
   =======  =======  =====  =====  ========  ======
   tt       8        5      5.750  7         0.7071
   ss_hot   8        5      6.000  7         0.5345
   ss_cold  8        2      2.625  4         0.7440
   ff_cold  8        6      6.750  8         0.7071
   =======  =======  =====  =====  ========  ======

Row trim_margin_ff_hot (trim.picked_code, limit 1 to 14) is given below at ff_cold, simulated on the extracted netlists.

.. table:: As trim_margin, fast transistors at 1.08 V and 85 C

   ========================  =====
   Where                     Value
   ========================  =====
   ff_cold temp=85 vdd=1.08  11
   ========================  =====

Row trim_margin_ss_bcs (trim.picked_code, limit 1 to 14) is given below at ss_hot, simulated on the extracted netlists.

.. table:: As trim_margin, slow transistors with rppd and cap_cmim at bcs

   ====================================================  =====
   Where                                                 Value
   ====================================================  =====
   ss_hot cap_carea=1.35e-15 cap_cpara=0.9 rsh_rppd=234  11
   ====================================================  =====

Row trim_margin_ff_wcs (trim.picked_code, limit 1 to 14) is given below at ff_cold, simulated on the extracted netlists.

.. table:: As trim_margin, fast transistors with rppd and cap_cmim at wcs

   =====================================================  =====
   Where                                                  Value
   =====================================================  =====
   ff_cold cap_carea=1.65e-15 cap_cpara=1.1 rsh_rppd=286  3
   =====================================================  =====

Row model_step (model.step_max_db, limit at most 1 dB) is given below at each corner, from the model and the extracted netlists.

.. table:: Largest change of the model's 7.9 GHz gain between adjacent trim codes

   =======  ==========
   Where    Value (dB)
   =======  ==========
   tt       0.7916
   ss_hot   0.6826
   ss_cold  0.6642
   ff_cold  0.8032
   =======  ==========

Row settling_cm_open (settle_open.settle_ns, limit at most 5 ns) is given below at each corner, simulated on the extracted netlists.

.. table:: Turn-on settling with the source's common mode left open

   =======  ==========
   Where    Value (ns)
   =======  ==========
   tt       1.151
   ss_hot   0.7784
   ss_cold  1.063
   ff_cold  1.343
   =======  ==========

Row search_agreement (function.code_gap, limit at most 1) is given below at each corner, simulated on the extracted netlists.

.. table:: Code that the trim search logic picks on the transistors, less the Python search's code by the same rule

   =======  =====
   Where    Value
   =======  =====
   tt       0
   ss_hot   1
   ss_cold  0
   ff_cold  0
   =======  =====

Row code_step (code_step.residual_max_steps, limit at most 0.1) is given below at each corner, simulated on the extracted netlists.

.. table:: Trim DAC outputs vb1 and vb2 at the deciding window after the changes 6 to 8, 8 to 12, 12 to 14 and 8 to 4, off their settled values, in steps of the new code

   =======  =========
   Where    Value
   =======  =========
   tt       0.0003269
   ss_hot   0.0003912
   ss_cold  0.0001464
   ff_cold  0.0002790
   =======  =========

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
tt       6.2 to 10.8 GHz  1.283 at 10.8 GHz       1.050 at 10.8 GHz
ss_hot   6.2 to 10.3 GHz  1.246 at 10.3 GHz       1.050 at 10.3 GHz
ss_cold  6.2 to 10.3 GHz  1.249 at 10.3 GHz       1.050 at 10.3 GHz
ff_cold  6.2 to 11.3 GHz  1.335 at 11.3 GHz       1.050 at 11.3 GHz
=======  ===============  ======================  =====================

The lowest μ in that band lies at its upper edge, where the differential
gain falls through 0 dB. With the common-mode output returned to board
ground instead of the chip's, μ falls to -0.83 to -0.81 at the same
frequencies. The detector on the chip offers no such return, so that figure
(mu_cm_board_min) is printed and gates nothing (design review, section 1.2).

5 Typical curves
================

The curves below show gain, S11 and noise figure from 6 to 10 GHz at every
corner, at the picked code, on the extracted core. They are written by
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
the gate-bias kicks, not by the bias network. The power and timing figures below come from the CI run
of 2026-12-22 (commit 37e4c66, clean clone), with the drawn cells extracted.
The power row is taken at tt only, as the specification sets it.

=====================================  =======  =======  =======  =======  ===========
Figure                                 tt       ss_hot   ss_cold  ff_cold  Limit
=====================================  =======  =======  =======  =======  ===========
Supply current on (mA)                 4.53                                
Supply current off (uA)                120.5                               
Average power, 30 ns on per 1 us (uW)  306.7                               at most 400
cas rise, 10 to 90% (ps)               57.8     84.5     80.4     42.9     at most 150
Settling, transistors (ns)             1.15     0.78     1.06     1.34     at most 5
Settling, model (ns)                   1.49     0.87     1.08     1.65     none
=====================================  =======  =======  =======  =======  ===========

The cas rise is the row of signoff/lna_switch.toml, the cell loaded with the
cascode gates of both stages. The settling time runs from the 50% point of
the Vctrl edge to the last time that the envelope at 7.9 GHz lies outside
±10% of its final value, and is limited by the decay of the stage 1 gate
kick through Rb1 (kick1_tau of 1.13 ns at tt in the model bench of the same run,
section 9.2). The supply current off is that of the DAC,
the replicas and the reference, which stay on.

7 Trim
======

The DAC (lna_trim_dac) mirrors the 20 uA reference into 13 base units and
binary groups of 8, 4, 2 and 1 units on each of its two outputs, 2.5 uA a
unit. Each output feeds the cascoded replica of its stage, which sets the
stage's current at 26 times (stage 1) and 20 times (stage 2) the replica's.
A bit switches the gates of its units, so no switch sits in the output path.

The trim search (goslna/trim.py) applies a 7.9 GHz tone of 400 uV EMF,
probes the gain at codes 0 and 15, and then narrows the bracket by
interpolation in the log of the bias current and by bisection. It picks the
code whose gain lies closest to 28.5 dB, and says so when the target lies
outside the range. Each probe is a 2 ns transient from the on-state
operating point, whose outputs and supply current are checked before its
gain is read. The trim rows of section 4 and the records below give the
codes picked, the offsets from the target, the untrimmed spread and the
largest step.

7.1 Calibration mode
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
known amplitude in each deciding window. The receiver's pulse detector
decides for each burst whether the output envelope exceeds its calibration
threshold, and the search takes that decision as its comparator. The
search is successive approximation, MSB first. For each bit the trial code
is the result so far with that bit set, and a decision above the threshold
clears the bit again. The result is the largest code whose gain lies below
the threshold, so the threshold is set half a typical step above the
28.5 dB target, at 28.95 dB. When the result is 0, code 0 itself is tested
in one more window. After reset, trim holds code 6, the code that tt picks,
so that the LNA works before any search.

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
threshold as exact.

.. figure:: search_timing.png

   One search on the extracted core at tt: trim code, busy, sample, the
   detector's decision and the output envelope against time. Drawn by
   goslna/search_plot.py from the tt record of the function bench of the CI
   run of 2026-12-22 (commit a1ecebb, clean clone); make search-plot runs
   that bench alone and draws the same picture.

7.2 Calibration figures
-----------------------

The table below gives the trim search's figures on the extracted core at
each corner, from the function and code_step benches of the CI run of
2026-12-22 (commit a1ecebb, clean clone). The function rows of section 4
are taken in the same runs, at the code that the logic picked. Each trial
gives the code tried and the detector's reading in dB of gain, with + where
it fired above the 28.95 dB threshold. The reference is the Python search's
code taken by the logic's rule, the largest code whose steady gain lies
below the threshold.

=======  ======================================  =====  =========  ===  ==========  ============
Corner   Trials, detector gain (dB)              Logic  Reference  Gap  Pulse gain  DAC residual
                                                 code   code            (dB)        (steps)
=======  ======================================  =====  =========  ===  ==========  ============
tt       8 29.66+, 4 27.52, 6 28.67, 7 29.18+    6      6          0    28.57       0.00033
ss_hot   8 29.36+, 4 27.44, 6 28.48, 7 28.94     7      6          1    28.71       0.00039
ss_cold  8 31.29+, 4 29.41+, 2 28.18, 3 28.82    3      3          0    28.62       0.00015
ff_cold  8 29.14+, 4 27.08, 6 28.18, 7 28.67     7      7          0    28.60       0.00028
=======  ======================================  =====  =========  ===  ==========  ============

Every search ended at 9067 ns, after 9 windows, with neither pinned flag
set. At ss_hot the detector read code 7 at 28.94 dB, 0.01 dB below the
threshold, while the Python search's steady probe gave it 29.01 dB, so the
two codes differ by one there (row search_agreement allows one). The
difference is that of the detector's 10 ns average on the envelope against
the steady probe, about the 0.07 dB that the logic bench reports as its
detector error on the model. The DAC residual is the code_step row: the largest error of
vb1 and vb2 at the deciding window after the changes 6 to 8, 8 to 12, 12 to
14 and 8 to 4, in steps of the new code.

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
search_logic: detector error against the model         0.072 dB    none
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

The four drawn cells are placed from the kit's Magic device generators and
wired in Tcl (layout/), and ``make layout`` writes their GDS. The picture
below is written by ``make layout-plot`` (layout/plot.py).

.. image:: layout.png

The areas of the drawn cells are given below. The ladder, the tanks and the
routing between the cells are not drawn.

=============  ==================  ===========
Cell           Outline             Area
=============  ==================  ===========
lna_stage1     45.2 x 23.8 um      1073 um²
lna_stage2     29.3 x 13.2 um      387 um²
lna_switch     24.3 x 9.4 um       229 um²
lna_trim_dac   72.8 x 84.9 um      6183 um²
=============  ==================  ===========

The pin positions below are measured from the lower-left corner of each
cell's outline. The table is generated from the GDS by ``make datasheet``
(layout/pins.py).

.. begin generated pins

============  =========  ======  ======  ======
Cell          Pin        Layer   x (um)  y (um)
============  =========  ======  ======  ======
lna_stage1    g1p        Metal3  0.53    4.33
lna_stage1    g1n        Metal3  0.53    2.73
lna_stage1    s1p        Metal3  0.53    8.33
lna_stage1    s1n        Metal3  0.53    6.33
lna_stage1    vb1        Metal3  0.53    1.73
lna_stage1    vss        Metal3  0.53    0.53
lna_stage1    d1p        Metal3  44.62   19.53
lna_stage1    d1n        Metal3  44.62   17.13
lna_stage1    vdd        Metal3  44.62   22.23
lna_stage1    cas        Metal5  44.62   15.05
lna_stage1    (outline)          45.15   23.76
lna_stage2    g2p        Metal4  13.98   0.15
lna_stage2    g2n        Metal4  19.08   0.15
lna_stage2    outp       Metal4  13.98   13.04
lna_stage2    outn       Metal4  19.08   13.04
lna_stage2    vb2        Metal4  1.50    0.15
lna_stage2    cas        Metal3  29.19   8.52
lna_stage2    vdd        Metal3  0.15    9.09
lna_stage2    vss        Metal3  14.67   0.50
lna_stage2    (outline)          29.34   13.19
lna_switch    vctrl      Metal4  1.19    4.77
lna_switch    cas        Metal4  23.92   4.77
lna_switch    vdd        Metal3  12.16   9.04
lna_switch    vss        Metal3  12.16   0.30
lna_switch    (outline)          24.31   9.43
lna_trim_dac  vdd        Metal1  0.46    34.50
lna_trim_dac  vss        Metal1  33.21   0.25
lna_trim_dac  trim3      Metal4  47.91   0.20
lna_trim_dac  trim2      Metal4  53.91   0.20
lna_trim_dac  trim1      Metal4  59.91   0.20
lna_trim_dac  trim0      Metal4  65.91   0.20
lna_trim_dac  ib1        Metal4  29.71   84.70
lna_trim_dac  ib2        Metal4  30.71   84.70
lna_trim_dac  iref       Metal4  2.51    0.20
lna_trim_dac  (outline)          72.83   84.90
============  =========  ======  ======  ======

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
  follows the stage's DC current I_k = ratio_k·I_dac,k.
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
       into lna_load1 and stage 2. .ac at the code and at five currents, and
       a 7.9 GHz drive in 15 steps of 1 ns for compression
     - stage1_gm, stage1_p, stage1_isat, ratio1, tank 1
   * - Stage 2
     - Gates driven at V(vb2) ± v/2, drains into lna_load2 and 50 fF a
       side, with the same runs as stage 1
     - stage2_gm, stage2_p, stage2_isat, ratio2, tank 2
   * - Ladder
     - lna_match from 100 ohm into biased stage 1, whose drains feed
       lna_load1 and stage 2. .ac from 6 to 10 GHz
     - both ladder biquads
   * - Turn-on
     - The core at the picked code with no tone, a 100 ps Vctrl edge,
       .tran at 10 ps
     - sw_tau, on1_tau, on2_tau, the kicks, sup_off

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
picked_code           6          6          2          7
gain_db               28.88      28.73      28.38      28.86
gain_transistor_db    28.83      28.66      28.35      28.83
error_db              0.0475     0.0699     0.0383     0.0276
step_max_db           0.7916     0.6826     0.6642     0.8032
settle_ns             1.488      0.8675     1.083      1.653
settle_transistor_ns  1.151      0.7759     1.063      1.343
lad_a_n0              -0.07298   -0.1838    -0.1494    0.07763
lad_a_n1              0.1014     0.2304     0.1939     -0.3131
lad_a_n2              0.7933     0.8306     0.8815     0.7276
lad_a_d1              0.3208     0.3545     0.3569     0.2978
lad_a_d2              1.392      1.476      1.481      1.308
lad_b_n0              0.08715    0.1524     0.1306     0.1711
lad_b_n1              -0.01405   -0.07373   -0.05724   0.413
lad_b_n2              0.9751     1.059      1.028      0.9398
lad_b_d1              0.4721     0.496      0.495      0.4507
lad_b_d2              0.7922     0.8482     0.8645     0.7437
stage1_gm             0.01262    0.01135    0.01126    0.01419
stage2_gm             0.008592   0.007838   0.00774    0.009482
stage1_iref           0.00123    0.001219   0.0009577  0.001326
stage2_iref           0.0009734  0.000962   0.0007552  0.001053
stage1_p              0.5543     0.4886     0.4646     0.5523
stage2_p              0.6781     0.5768     0.5729     0.6978
stage1_isat           0.00715    0.005866   0.006219   0.007597
stage2_isat           0.007428   0.004505   0.005083   0.01001
ratio1                25.79      25.7       25.63      26.29
ratio2                20.4       20.28      20.21      20.87
tank1_r               266.8      279.1      279.3      254.1
tank1_f0              7.754e+09  7.74e+09   7.738e+09  7.77e+09
tank1_q               2.402      2.412      2.429      2.424
tank2_r               328.5      362.8      356.6      290.5
tank2_f0              8.247e+09  8.188e+09  8.213e+09  8.314e+09
tank2_q               1.633      1.857      1.824      1.404
tank2_rdc             21.72      21.87      21.84      21.51
dac1_i0               3.266e-05  3.25e-05   3.242e-05  3.281e-05
dac1_w0               2.507e-06  2.488e-06  2.479e-06  2.519e-06
dac1_w1               5.013e-06  4.976e-06  4.958e-06  5.037e-06
dac1_w2               1.003e-05  9.952e-06  9.917e-06  1.007e-05
dac1_w3               2.005e-05  1.991e-05  1.983e-05  2.015e-05
dac2_i0               3.266e-05  3.25e-05   3.242e-05  3.281e-05
dac2_w0               2.507e-06  2.488e-06  2.479e-06  2.519e-06
dac2_w1               5.013e-06  4.976e-06  4.958e-06  5.037e-06
dac2_w2               1.003e-05  9.952e-06  9.917e-06  1.007e-05
dac2_w3               2.005e-05  1.991e-05  1.983e-05  2.015e-05
iref_r                2.268e+04  2.482e+04  2.476e+04  2.065e+04
iref_i                2e-05      2e-05      2e-05      2e-05
sw_tau                1.697e-11  2.536e-11  2.38e-11   1.223e-11
on1_tau               2.169e-11  3.415e-11  3.504e-11  1.381e-11
on2_tau               3.627e-11  3.832e-11  1.858e-11  1.073e-11
kick1_a               0.5777     0.3547     0.4361     0.8343
kick2_a               0          0          0          0
kick1_tau             1.128e-09  1.253e-09  1.278e-09  9.805e-10
kick2_tau             1.36e-08   1.353e-08  1.357e-08  1.369e-08
sup_off               0.0001005  9.99e-05   7.975e-05  0.0001059
====================  =========  =========  =========  =========

Generated by make datasheet (goslna/model_table.py) from the model bench of the CI run of 2026-12-22 (commit a1ecebb, clean clone).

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

10 Records on the model
=======================

The records below are too long for CI. ``make records`` runs them on the
model at every corner, with the extracted transistors beside it at tt, and
prints every figure, failures too (build/records.log).

.. begin generated records

===============================================  =====  ======  =======  =======
Figure                                           tt     ss_hot  ss_cold  ff_cold
===============================================  =====  ======  =======  =======
Code picked on the transistors                   6      6       2        7
Code picked by the search on the model           5      6       2        6
Model's gain at its code less 28.5 dB (dB)       -0.29  +0.13   -0.21    -0.28
Model gain at 7.9 GHz, picked code (dB)          28.88  28.73   28.38    28.86
Transistor gain at 7.9 GHz, picked code (dB)     28.83  28.66   28.35    28.83
Input 1 dB compression, model (dBm)              -17.9  -21.0   -19.8    -16.7
IIP3 from tones of -45 dBm, model (dBm)          -8.9   -11.9   -10.7    -7.7
IIP3 from tones of -40 dBm, model (dBm)          -8.8   -11.8   -10.7    -7.7
OOK train, spectral peak, model (GHz)            7.89   7.89    7.89     7.89
OOK train, width 10 dB down, model (GHz)         1.16   1.15    1.15     1.16
Pulse gain after turn-on, model (dB)             28.34  28.14   27.80    28.32
Pulse gain after turn-on, transistors (dB)       28.56  28.26   28.00    28.61
Settling, model (ns)                             1.49   0.87    1.08     1.65
Settling, transistors (ns)                       1.15   0.78    1.06     1.34
Transistor gain at -50 dBm, tone transient (dB)  28.73
Transistor gain at the model's P1dB input (dB)   27.78
===============================================  =====  ======  =======  =======

Generated by make record-plots (goslna/record_plots.py) from make records, 2026-12-22.

.. end generated records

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
       at four corners with the trim search logic acting in the function
       rows, the trim rows with 8 mismatch samples, the model against the
       transistors, the logic's own bench, reset test and flow, and three
       planted faults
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
       and the layout script together, so LVS still matches
     - spec:model_step
   * - mirror_contact_dropped
     - A contact dropped in the DAC's mirror array
     - lvs of lna_trim_dac
   * - search_trial_bit_kept
     - The trim search's trial bit left set when the detector fires, in
       the RTL
     - spec:search_bench

In the CI run of 2026-12-22 (commit a1ecebb, clean clone) every fault was
caught. The halved coil gave S11 of -2.52 to -1.02 dB at the four corners,
the MSB fault gave the model a step of 1.55 to 1.81 dB, the kept trial bit
failed 11 of the 13 cases of the logic's bench, and the dropped contact
left two nets of the layout unmatched in LVS of lna_trim_dac.

11.3 Runs outside CI
--------------------

The runs below are make targets whose results are recorded in doc/,
failures too.

==================  ================================================================
Run                 Record
==================  ================================================================
make mc             Trim under mismatch, 40 samples a corner
make crossings      Crossings of supply, temperature and passives, with 8 samples on the trim and the logic's closed loop
make ladder         Input ladder synthesis, refinement and tolerance
make trim-range     Trim range and replica ratios on the schematic
make records        Section 10 of this datasheet
make flow           The trim search through the kit's OpenROAD flow, as in CI
make search-plot    The timing picture of section 7.1
==================  ================================================================

11.4 Open items
---------------

signoff/pending lists what is not met or not yet built, and CI prints it.
Two items are open. The drawn macro of every device but the coils
(lna_core) is not built yet: the passives and the routes between the four
drawn cells are schematic with estimated wire loads. make mc of 2026-12-22, with 40 samples at each corner, found one sample at ss_cold whose
search picks code 0, 0.11 dB below the target, which leaves no code of reach
below it (project item trim_margin_mc). The trim row itself holds there, and
the row trim_margin holds in CI with its 8 samples.
