.. ----------------------------------------------------------------------------
.. trim_range.rst    Trim range, gain exponent and replica ratio
.. ----------------------------------------------------------------------------

=================
1 Trim range run
=================

1.1 Design
==========

The trim DAC sources I_bias = I_unit·(N0 + code) into each replica, with
N0 = 12 and I_unit = 2.67 uA at tt, so code 5 gives 45.5 uA. Both stages
follow the code. With gain going as I^k, the largest step is at code 0,
20·k·log10(1 + 1/N0), which is 0.83 dB for k = 1.2 and N0 = 12. The typical
corner picks code 5, the dB midpoint of the range.

1.2 Testbench
=============

The trim_range bench of signoff/lna.toml sweeps the 16 codes at the corner
with the LNA on. At each code it reads the operating-point drain currents of
the replicas Mb1 and Mb2 and of Mn1 and Mn5, then the 7.9 GHz gain by .ac.
The exponent k is taken between adjacent codes from the gain step and the
measured replica current step. The replica-to-stage ratio is I(Mn1)/I(Mb1)
divided by the finger ratio of 26, and I(Mn5)/I(Mb2) divided by 20, at code
5. No row reads the bench, so CI does not run it. It runs outside CI with::

    make trim-range

1.3 Results
===========

The table below gives the figures without mismatch at each corner (make
trim-range, 2026-12-21, schematic). Picked is the code that the trim search
picks there, untrimmed the 7.9 GHz gain at code 5.

=========  ======  ===========  ===========  ==========  ==========  ==========  ========  ========
Corner     Picked  k lowest     k highest    Range (dB)  Step (dB)   Untrimmed   Ratio 1   Ratio 2
=========  ======  ===========  ===========  ==========  ==========  ==========  ========  ========
tt         5       0.79         1.16         7.03        0.81        28.86       0.993     1.015
ss_hot     6       0.33         1.07         5.48        0.75        28.03       0.989     1.011
ss_cold    3       0.38         1.06         5.57        0.74        29.87       0.982     1.007
ff_cold    4       0.88         1.11         7.07        0.77        28.93       1.019     1.031
=========  ======  ===========  ===========  ==========  ==========  ==========  ========  ========

With 8 fixed-seed mismatch samples at each corner, the untrimmed gain spans
27.76 to 30.83 dB over all four corners, against a range of 4.5 to 7.2 dB
above code 0 and the -1 to +1 dB trim row. The picked codes span 1 to 7, so
no sample pins. The sample σ of the replica ratio is 3.0 to 3.7% for stage 1
and 7.6 to 9.4% for stage 2, whose replica is a single 1 um finger. The σ of
the untrimmed gain is 0.37 to 0.56 dB per corner.

1.4 Findings
============

N0 = 12 holds the largest step below 0.95 dB. The highest k measured, 1.18
in a mismatch sample at tt, gives 20·1.18·log10(13/12) = 0.82 dB at code 0,
and the largest step seen at any corner or sample is 0.82 dB.

The spread before trim is small against the range. The corners move the
picked code by only 3 codes, because the replicas hold the stage currents
within 3% and the trim restores gm rather than a fixed current. The low k at
the ss corners is found at the top codes, where the input pair's drain
headroom at 1.08 V compresses the gain. It makes the upper steps smaller and
does not threaten the step row.

The stage-2 replica misses the σ of about 3% that the off budget assumed.
Its mismatch costs gain spread that the trim must cover, about 0.4 dB σ at
present. A larger replica at the same finger geometry would need more off
current, so the choice is left to the layout pass.
