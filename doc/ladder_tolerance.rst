.. ----------------------------------------------------------------------------
.. ladder_tolerance.rst    Input ladder synthesis, refinement and tolerance
.. ----------------------------------------------------------------------------

======================
1 Input ladder
======================

1.1 Design
==========

The input ladder lna_match is a second-order 0.5 dB Chebyshev bandpass with a
6.8 to 9.0 GHz ripple band, coupled by capacitive admittance inverters
(Benamor et al., "A Fully Differential 7.2-8.5GHz LNA for a Self Synchronized
and Duty-Cycled UWB OOK Receiver", IEEE ICUWB 2015, section III.A). The
first resonator is a Q 15 coil to ground on each side, the second is the
gate node of Mn1/Mn2 with a differential Q 15 coil, and the gate's series
impedance (Cgs with ωT·Ls) terminates it. Every capacitor is cap_cmim, so
the cap_cmim corner moves both resonators together.

1.2 Synthesis
=============

The prototype values are g1 = 1.4029, g2 = 0.7071 and g3 = 1.9841. Over the
ripple band (centre 7.823 GHz, fractional bandwidth 0.281) they give an
external Q of 4.989 at both ends and a coupling of 0.2824 between the
resonators.

The termination is measured, not fitted. The gate_impedance bench drives
the extracted stage 1 differentially at its gates, with its Rb1 feed, its
degeneration coils, the nominal bias of 45 uA per replica and the whole
signal path behind it. At tt it gives 93.0 - j241.6 ohm a side at the
centre frequency, which is 721 ohm in parallel with 73.3 fF. Its Q of 2.6
lies well below the external Q of 5.0, so resonator 2 has room for the
inverter capacitance and a positive shunt capacitor. The first cut's
figure of 4.3 came from a fitted stand-in of a single 40 um device rather
than from the pair in its circuit, and it wrongly left the synthesis with
negative capacitors.

The resonator 2 capacitance follows from the external Q and the parallel
resistance, the inverter C12 from the coupling and the impedance level of
resonator 1 (set by choosing C12 = 50 fF), and C01 from the source's 50 ohm
a side. The lossless synthesis, a refinement and the ladder as drawn are
listed in the following table, per side in differential mode.

=================  ==============  ==============  ===================
Element            Synthesis       Refined         Drawn in lna_match
=================  ==============  ==============  ===================
C01                142.8 fF        223.7 fF        205.4 fF (11.65 um)
L1                 1.858 nH        1.796 nH        1.887 nH
C1 (node 1)        41.5 fF         none            none
C12                50.0 fF         57.5 fF         55.7 fF (6.04 um)
L2 (differential)  5.879 nH        6.151 nH        5.433 nH
C2 (gate node)     13.5 fF         0.2 fF          19.5 fF (3.55 um)
Worst S11          -7.9 dB         -17.9 dB        -16.7 dB
=================  ==============  ==============  ===================

The lossless synthesis reaches only -7.9 dB at ff_cold, because it ignores
the coil loss and the termination's frequency dependence. The refinement
minimises the worst S11 from 7.2 to 8.5 GHz over the four corners, each with
its own measured termination and cap_cmim scale, with the Q 15 coils and the
wire loads of the cell. Node 1 is held without a shunt capacitor, and L1
takes up the difference. The optimum is flat: the drawn values came from
the same refinement on the termination before the last change of the bias
network, and lie within 1.2 dB of the present optimum at every corner, so
they were kept.

1.3 Tolerance
=============

The table below gives the worst in-band S11 of the drawn ladder on the tt
termination, with every cap_cmim scaled against the gate capacitance. A
larger gate capacitance is modelled as a smaller reactance of the whole
termination, which holds while the termination is mostly capacitive.

=================  ===========  ===========  ===========
cap_cmim offset    Cgs -4%      Cgs 0        Cgs +4%
=================  ===========  ===========  ===========
-10%               -17.5        -17.4        -16.8
0                  -18.7        -21.1        -20.1
+10%               -16.2        -17.0        -15.6
=================  ===========  ===========  ===========

The worst entry, -15.6 dB, leaves 9.6 dB to the specification's -6 dB limit
and 7.1 dB to the -8.5 dB stretch row. All figures of sections 1.2 and 1.3
come from make ladder of 2026-12-22 on the extracted stage 1::

    make ladder

1.4 Whole LNA
=============

On the whole LNA, with every drawn cell extracted and the code that the trim
picks at each corner, the worst in-band S11 is -21.4 dB at tt, -16.9 dB at
ss_hot, -16.8 dB at ss_cold and -16.8 dB at ff_cold (match bench, CI run of
2026-12-22). These agree with the model of the drawn ladder within 0.3 dB. Both
reflection zeros lie in the 6.8 to 9.0 GHz ripple band at every corner, the
lower at 6.87 GHz (ss corners) to 7.59 GHz (ff_cold) and the upper at 8.06
to 8.33 GHz (curves bench of make plots, 2026-12-22, extracted core).

1.5 Limits of the method
========================

The ladder model takes cap_cmim as its area and perimeter capacitance with
no series resistance, and scales every cap_cmim and wire load of the cell
together. The termination is measured at the nominal bias of 45.5 uA. The
trim moves the bias by up to a factor of 2.25 and with it ωT·Ls, which the
refinement does not cover. The match bench at the picked code does.
