.. ----------------------------------------------------------------------------
.. trim_range.rst    Trim range, gain exponent and replica ratio
.. ----------------------------------------------------------------------------

=================
1 Trim range run
=================

1.1 Design
==========

The trim DAC sources I_bias = I_unit·(N0 + code) into each replica, with
N0 = 13 and I_unit = 2.5 uA, so code 5 gives 45 uA and code 6, which the
typical corner picks, 47.5 uA. Both stages follow the code. With gain going
as I^k, the largest step is at code 0, 20·k·log10(1 + 1/N0), which is
0.80 dB for k = 1.25, and the range is 20·k·log10(1 + 15/N0), which
shrinks at the top codes wherever k falls there.

1.2 Testbench
=============

The trim_range bench of signoff/lna.toml sweeps the 16 codes with the LNA
on. At each code it reads the operating-point drain currents of the
replicas Mb1 and Mb2 and of Mn1 and Mn5, then the 7.9 GHz gain by .ac. The
exponent k is taken between adjacent codes from the gain step and the
measured replica current step. The replica-to-stage ratio is I(Mn1)/I(Mb1)
divided by the finger ratio of 26, and I(Mn5)/I(Mb2) divided by 20, at code
6. It reads device currents by their schematic names, so it runs on the
schematic of every cell, and no row reads it. It runs outside CI with::

    make trim-range

1.3 Results
===========

The table below gives the figures without mismatch at each corner (make
trim-range, 2026-12-22, schematic). Picked is the code that the trim search
picks on the schematic, untrimmed the 7.9 GHz gain at code 6.

=========  ======  ===========  ===========  ==========  ==========  ==========  ========  ========
Corner     Picked  k lowest     k highest    Range (dB)  Step (dB)   Untrimmed   Ratio 1   Ratio 2
=========  ======  ===========  ===========  ==========  ==========  ==========  ========  ========
tt         5       0.94         1.25         7.37        0.80        28.81       0.992     1.020
ss_hot     5       0.63         1.20         6.42        0.77        28.73       0.988     1.014
ss_cold    2       0.65         1.16         6.35        0.75        30.52       0.981     1.009
ff_cold    6       0.97         1.17         7.15        0.75        28.24       1.015     1.046
=========  ======  ===========  ===========  ==========  ==========  ==========  ========  ========

With 8 fixed-seed mismatch samples at each corner, the sample σ of the
replica ratio is 2.9 to 3.6% for stage 1 and 5.2 to 6.3% for stage 2, and
the largest step is 0.69 to 0.80 dB.

1.4 Findings
============

The low k at the ss corners is found at the top codes and is now 0.63
rather than the first cut's 0.34, since stage 2 no longer runs into
velocity saturation there. The range at ss grew from 5.5 to 6.4 dB on the
schematic and to 6.8 dB on the extracted core (trim bench of the CI run).

Both replicas are one 1.5 um finger of each device at 1/26 and 1/20 of
their side's current. The stage 2 replica's ratio σ is about 1.8 times
stage 1's, against the 3% that the off-current budget assumed. Two fingers
would cut it by √2 for 45 uA more off current (52 uW of average power), so
the trim covers it instead (Trim under mismatch, section 1.2).

On the extracted core the largest step is 0.86 dB at tt without mismatch
(CI run) and 0.92 dB over four mismatch samples (make mc), against the
schematic's 0.80 dB.
