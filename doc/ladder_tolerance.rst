Input ladder tolerance
======================

1 Design
--------

The input ladder lna_match is a second-order 0.5 dB Chebyshev bandpass with a
6.8 to 9.0 GHz ripple band, coupled by capacitive admittance inverters
(Benamor et al., "A Fully Differential 7.2-8.5GHz LNA for a Self Synchronized
and Duty-Cycled UWB OOK Receiver", IEEE ICUWB 2015, section III.A). The gate
capacitance of Mn1/Mn2 is the last inverter and ωT·Ls is the termination.
Every ladder capacitor is cap_cmim and the coils are fixed, so the cap_cmim
corner shifts the band by about ±5%. Resonator 1 is all cap_cmim and about
60% of the gate resonator is cap_cmim, so both resonators move in the same
direction.

2 Testbench
-----------

The testbench benches/ladder_tolerance.sp drives the ladder from the 100 ohm
differential source and terminates each gate in a fixed fit of the
sg13_lv_nmos w=40u l=0.13u ng=20 gate at 1.2 mA (tt, 27 C). The fit matches
the transistor input to within 0.1% from 6.5 to 9.5 GHz and is given below.

==========================  =========  ==========================================
Element                     Value      Note
==========================  =========  ==========================================
Series gate capacitance     27.4 fF    Cgs, scaled in the sweep
Shunt gate capacitance      21.9 fF    Cgd and Cgb, scaled with Cgs
Series resistance           315 ohm    ωT·Ls without Ls, held fixed
Degeneration coil           0.7 nH     The cell's own ind_q15
==========================  =========  ==========================================

Every cap_cmim and cparasitic is scaled through the kit's cap_carea and
cap_cpara, and the gate capacitance through a deck parameter. S11 is
20·log10|(Zin - 100)/(Zin + 100)| with Zin = v(rfp,rfn)/i(port), taken from
7.2 to 8.5 GHz in 10 MHz steps. The deck runs outside CI, with the kit's
.spiceinit in its working folder because rppd needs the r3_cmc model::

    make ladder

3 Results
---------

The worst in-band S11 for each pair of cap_cmim and Cgs offsets is given in
the following table, in dB (make ladder, 2026-12-21).

=================  ===========  ===========  ===========
cap_cmim offset    Cgs -4%      Cgs 0        Cgs +4%
=================  ===========  ===========  ===========
-10%               -11.9        -12.7        -13.5
0                  -11.1        -11.8        -12.4
+10%               -10.4        -10.4        -10.2
=================  ===========  ===========  ===========

The worst case is -10.2 dB at +10% cap_cmim and +4% Cgs, at 8.5 GHz, which
leaves 4.2 dB to the specification's -6 dB limit and meets the -8.5 dB
stretch row. The nominal entry equals the transistor stand-in at tt
(-11.8 dB). With the stand-in transistors at their corners the worst in-band
S11 is -11.8 dB at tt, -10.2 dB at ss_hot, -10.7 dB at ss_cold and -13.9 dB
at ff_cold (the stand-in testbench used while the ladder was designed, which
is not kept in the repository). The high cap_cmim side is the weak one because the upper band edge
then falls outside the shifted ripple band.

4 Whole LNA
-----------

The final input pair (39 um in 26 fingers, under its cascode) shows more gate
capacitance than the 40 um stand-in with its drain held, so the ladder ends
less well matched in the whole LNA. There, at the code that the trim picks,
the worst in-band S11 is -10.7 dB at tt, -9.0 dB at ss_hot, -8.8 dB at
ss_cold and -12.3 dB at ff_cold (match bench, signoff run of 2026-12-21,
schematic). The ss corners now sit closest to the -8.5 dB stretch row. The
curves of doc/curves.png (make plots, 2026-12-21) show why: the reflection
zero lies at 6.6 to 6.8 GHz, below the band, so S11 rises towards 8.5 GHz. A
retune of the gate resonator to the final pair would centre it.

5 Limits of this testbench
--------------------------

The termination is a linear fit of the stand-in and its resistance is held
fixed. It has not been refitted to the final input pair. A change of gm with
the trim code moves ωT·Ls, which this testbench does not cover.
