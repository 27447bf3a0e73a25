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
so that it averages about 310 uW at 1 Mbps. A 4-bit DAC trims the bias of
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
outp, outn     output     To the pulse detector, DC at vdd less about 22 mV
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
the sign-off run that they name. Every figure is simulated with the four
drawn cells from their extraction (capacitance only) and the ladder and
tanks as schematics with their lumped coils. The gain, noise, match, power,
settling and function rows are taken at the code that the trim search picks
at that corner and sample.

.. begin generated characteristics

.. end generated characteristics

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
the gate-bias kicks, not by the bias network. Power and timing figures are
given in the table below.

.. begin generated timing

.. end generated timing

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

=============  ======================================================  =========================================
Block          Simulation                                              Parameters
=============  ======================================================  =========================================
DAC            lna_trim_dac into both stage replicas, 16 codes by .op  dac*_i0, dac*_w*, iref_r, iref_i
Stage 1        Gates driven at V(vb1) ± v/2, sources on the            stage1_gm, p, isat, ratio1, tank1_*
               degeneration, drains into lna_load1 and stage 2; .ac
               at five currents, .dc for compression
Stage 2        Gates driven at V(vb2) ± v/2, drains into lna_load2     stage2_gm, p, isat, ratio2, tank2_*
               and 50 fF a side
Ladder         lna_match from 100 ohm into biased stage 1, whose       lad_a_*, lad_b_*
               drains feed lna_load1 and stage 2; .ac 6 to 10 GHz
Turn-on        The core at the picked code with no tone, a 100 ps     sw_tau, on*_tau, kick*_a, kick*_tau,
               Vctrl edge, .tran at 10 ps                              sup_off
=============  ======================================================  =========================================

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

======================  =========  ============================================================
Configuration           Kind       Judges
======================  =========  ============================================================
signoff/lna.toml        models     Every row of the specification and the project's rows, the
                                   whole LNA at four corners, the trim rows with 8 mismatch
                                   samples, and two planted faults
signoff/lna_stage1.toml analog     DRC, LVS, extraction, replica copy ratio of stage 1
signoff/lna_stage2.toml analog     DRC, LVS, extraction, replica copy ratio of stage 2
signoff/lna_switch.toml analog     DRC, LVS, extraction, cas rise time
signoff/lna_trim_dac    analog     DRC, LVS, extraction, DAC current at code 5 with 8 samples,
.toml                              and a planted layout fault
======================  =========  ============================================================

11.2 Planted faults
-------------------

Each planted fault is a patch in tests/faults/ that signoff applies to a
copy of the project, and each must fail the check named below.

==========================  ============================================  ==================
Fault                       Slip                                          Must fail
==========================  ============================================  ==================
ladder_shunt_coil_half      The ladder's shunt coil at half its value     spec:match
dac_msb_group_half          Four units in the DAC's MSB group in place    spec:model_step
                            of eight, in the schematic and the layout
                            script together, so LVS still matches
mirror_contact_dropped      A contact dropped in the DAC's mirror array   lvs of lna_trim_dac
==========================  ============================================  ==================

11.3 Runs outside CI
--------------------

The runs below are make targets whose results are recorded in doc/,
failures too.

==================  ================================================================
Run                 Record
==================  ================================================================
make mc             Trim under mismatch, 40 samples a corner
make crossings      Crossings of supply, temperature and passives with 8 samples
make ladder         Input ladder synthesis, refinement and tolerance
make trim-range     Trim range and replica ratios on the schematic
make records        Section 10 of this datasheet
==================  ================================================================

11.4 Open items
---------------

signoff/pending lists what is not met, and CI prints it. One item is open.
make mc, with 40 samples at each corner, found one sample at ss_cold whose
search picks code 0, 0.11 dB below the target, which leaves no code of reach
below it (project item trim_margin_mc). The trim row itself holds there, and
the row trim_margin holds in CI with its 8 samples.
