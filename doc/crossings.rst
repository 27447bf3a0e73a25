.. ----------------------------------------------------------------------------
.. crossings.rst    Blocks at the crossings of the specification's ranges
.. ----------------------------------------------------------------------------

==============
1 Crossings
==============

1.1 Conditions
==============

The four corners of the specification's limits pair slow transistors with
low supply and slow passives, and fast transistors with high supply, cold
and fast passives. The crossings below are the remaining combinations that
the specification's ranges allow. Slow and cold is the corner ss_cold
itself, so it is not repeated.

=========  =======  ======  ======  ================  ===================================
Crossing   Process  Supply  Temp.   rppd, cap_cmim    Case
=========  =======  ======  ======  ================  ===================================
ff_hot     ff       1.08 V  85 C    bcs               Fast and hot at low supply
ss_bcs     ss       1.08 V  85 C    bcs               Slow transistors, fast passives
ff_wcs     ff       1.32 V  -20 C   wcs               Fast transistors, slow passives
ss_mixed   ss       1.08 V  85 C    bcs, wcs          Slow transistors, lowest rppd
ff_mixed   ff       1.32 V  -20 C   wcs, bcs          Fast transistors, highest rppd
=========  =======  ======  ======  ================  ===================================

They are corners of benches/crossings/corners.toml, which each configuration
in benches/crossings adds to one configuration of signoff/. The run is::

    make crossings

It simulates the shortest bench of each block on the extracted core: gain,
match and settling of the whole LNA for the ladder, the tanks and the
switch's effect on turn-on, the trim bench with 40 fixed-seed mismatch
samples for the trim (8 before section 1.5), the function bench with the trim search logic in
closed loop, and each drawn cell's own row.

1.2 Results
===========

Every row holds at every crossing (make crossings of 2026-12-22, extracted
core). The table below gives the figures, at the code that the trim picks
without mismatch.

=============================  ==========  ==========  ==========  ============
Figure                         ff_hot      ss_bcs      ff_wcs      Limit
=============================  ==========  ==========  ==========  ============
Picked code                    11          11          3           1 to 14
Picked code, 8 samples         10 to 12    11 to 13    3 to 5      1 to 14
Trim offset, 8 samples (dB)    -0.18 to    -0.04 to    -0.21 to    -1 to +1
                               +0.13       +0.15       +0.28
Largest trim step (dB)         0.85        0.83        0.80        at most 1
Trim range, codes 0-15 (dB)    7.61        6.84        7.53        none
gain.gain_min_db (dB)          27.25       26.79       27.13       at least 24
match.s11_max_db (dB)          -17.12      -17.64      -16.57      at most -6
settle.settle_ns (ns)          0.39        0.60        1.86        at most 5
Stage 1 copy ratio             1.004       0.990       1.020       0.945-1.055
Stage 2 copy ratio             1.031       1.015       1.050       0.945-1.055
cas rise (ps)                  60.6        83.3        43.4        at most 150
DAC error at code 5, 8 samp.   1.57%       1.93%       2.64%       at most 5%
=============================  ==========  ==========  ==========  ============

The crossing of slow transistors with fast passives picks the highest
codes, up to 13 over the samples, because both tank loads are then low.
The crossing of fast transistors with slow passives picks the lowest,
down to 3. Both leave a code of reach at their end. The stage 2 copy ratio
is closest to its limit at ff_wcs, where the replica's cascode is in triode
at 1.32 V.

The case is kept as rows of the project in CI: trim_margin_ff_hot,
trim_margin_ss_bcs and trim_margin_ff_wcs hold the picked code within 1 to
14 at each crossing without mismatch.

1.3 Trim search logic in closed loop
====================================

The function bench runs the trim search logic in closed loop on the
extracted transistors at each crossing, then the 2 ns pulse in the window
after the search, and runs the Python search beside it with the logic's own
rule (make crossings of 2026-12-22). The table below gives its figures.

=============================  ==========  ==========  ==========  ============
Figure                         ff_hot      ss_bcs      ff_wcs      Limit
=============================  ==========  ==========  ==========  ============
Code that the logic picks      12          13          4           none
Python reference, same rule    12          12          3           none
function.code_gap              0           1           1           at most 1
function.gain_db (dB)          28.68       28.67       28.93       at least 24
=============================  ==========  ==========  ==========  ============

Where the two codes differ, the gain of the logic's code lies within 0.07 dB
of the 28.95 dB threshold. At ss_bcs the Python search reads code 13 at
28.99 dB, and the bench detector reads it at 28.92 dB in its deciding
window, so the logic keeps the bit. At ff_wcs code 4 reads 28.98 and
28.92 dB. The detector averages 20 to 30 ns after turn-on with the burst
starting at 18 ns, while the Python probe reads the steady on state. On the
model, the detector and the model's .ac gain agree within 0.072 dB
(search_logic bench). The codes lie within one of each other at every
crossing, so the row search_agreement holds there too.

1.4 On the drawn macro
======================

make crossings was run again on 2026-12-22 with every device but the coils
drawn in the macro lna_core and simulated from its extraction. Every row
held at every crossing, and the target ended without a miss. The table
below gives its figures.

=============================  ==========  ==========  ==========  ============
Figure                         ff_hot      ss_bcs      ff_wcs      Limit
=============================  ==========  ==========  ==========  ============
Picked code, 8 samples         11 to 13    12 to 13    3 to 5      1 to 14
Trim offset, 8 samples (dB)    -0.14 to    -0.08 to    -0.27 to    -1 to +1
                               +0.11       +0.13       +0.28
gain.gain_min_db (dB)          27.06       27.18       26.71       at least 24
match.s11_max_db (dB)          -19.13      -19.73      -12.99      at most -6
settle.settle_ns (ns)          0.75        0.90        1.76        at most 5
Code that the logic picks      13          15          4           none
Python reference, same rule    13          14          4           none
function.gain_db (dB)          28.58       28.73       28.45       at least 24
=============================  ==========  ==========  ==========  ============

The codes are one or two higher than in section 1.2, because the macro
gives less 7.9 GHz gain at a given code. At ss_bcs the trim search logic ran out of
range: every trial up to code 15 read below the 28.95 dB threshold, so it
kept code 15 and set pinned_high, although the pulse gain there is still
28.73 dB. The Python search picks 13 with 8 samples, one code inside the
row trim_margin, so the top of the trim range is nearly used up at that
crossing. A higher gain at the nominal code, or a DAC base of fewer units,
could restore the margin, and the ladder and tanks have not been retuned
against the macro yet. The cells' own rows held at the crossings as
before (copy ratios 0.990 to 1.050, cas rise at most 83.3 ps, DAC error at
most 2.64%).

1.5 With the trim reach at every passive corner
===============================================

The kit's rppd and cap_cmim corners vary independently of each other and
of the MOS corner, so two crossings mix them: ss_mixed (ss, 1.08 V, 85 C,
rppd at bcs, cap_cmim at wcs) and ff_mixed (ff, 1.32 V, -20 C, rppd at wcs,
cap_cmim at bcs). make crossings was run on 2026-12-23 (commit 78f83f5)
with the triode-degenerated replicas, stage 2 at half density, the DAC base
of 15 units and the retuned tanks (Design failures, section 6.5), with 40
fixed-seed samples on the trim bench at every crossing. Every row held at
every crossing. The table below gives its figures.

=============================  ========  ========  ========  ========  ========  ============
Figure                         ff_hot    ss_bcs    ff_wcs    ss_mixed  ff_mixed  Limit
=============================  ========  ========  ========  ========  ========  ============
Picked code                    9         8         7         8         6         2 to 13
Picked code, 40 samples        8 to 11   7 to 9    5 to 8    7 to 10   4 to 8    2 to 13
Trim offset, 40 samples (dB)   -0.24 to  -0.22 to  -0.27 to  -0.20 to  -0.26 to  -1 to +1
                               +0.23     +0.23     +0.26     +0.20     +0.26
Untrimmed σ, 40 samples (dB)   0.41      0.37      0.52      0.37      0.52      none
Largest trim step (dB)         0.88      0.89      0.80      0.89      0.80      at most 1
Trim range, codes 0-15 (dB)    8.42      7.46      8.08      7.48      8.03      none
gain.gain_min_db (dB)          27.43     27.32     27.54     27.35     27.37     at least 24
gain.flatness_db (dB)          1.02      1.26      1.46      1.07      1.19      at most 1.5
match.s11_max_db (dB)          -18.77    -20.63    -13.72    -13.75    -18.96    at most -6
settle.settle_ns (ns)          0.73      0.86      1.30      0.83      1.49      at most 5
Code that the logic picks      10        9         7         9         7         2 to 13
Python reference, same rule    10        9         7         9         7         none
function.gain_db (dB)          28.58     28.63     28.74     28.44     28.92     at least 24
=============================  ========  ========  ========  ========  ========  ============

Over the five crossings and 200 samples the Python search picks codes 4 to
11, and with the four corners of make mc (Trim under mismatch, section 1.6)
codes 3 to 12, so two codes of reach remain at both ends everywhere. The
logic picks the Python reference at every crossing and sets neither pinned
flag, where it pinned high at ss_bcs on the macro as it landed (section
1.4). The flatness at ff_wcs, 1.46 dB, is the closest to its row's 1.5 dB.
The cells' own rows held at every crossing: the stages' currents equal
their schematic's (1.000), the copy ratio at code 5 spans 1.27 to 1.46
(stage 1) and 1.46 to 1.70 (stage 2), the cas rise is at most 84.6 ps and
the DAC's error at code 5 at most 2.44% over 8 samples.

The target itself ended with an error in that run, because signoff sim
judges every row at the corners that it is given, and the row
flatness_typical, which holds at tt alone, read 1.46 dB at ff_wcs. The
target now prints the misses of the rows that hold at tt alone
(function_typical, power and flatness_typical) and fails on any other.

1.6 Failures met here
=====================

The first run of make crossings on the extracted core missed the settling
row at ff_wcs with 5.06 ns. The bias bypass capacitors were enlarged (Design
failures of the drawn core, section 2.15), and the results above come from
the run after that change. The cells' own benches could not take the passives' corners
through `--at` (signoff refuses a parameter that a plain deck never uses),
which is why the crossings are corners of their own.

1.7 On the mirrored macro
=========================

make crossings was run again on 2026-12-23 (commit 8b1914e, whose layout
is that of commit 050ced2), after the macro was redrawn as a mirror image
about its axis (Design failures, section 7.1), with 40 fixed-seed samples
on the trim bench at every crossing. Every row held at every crossing, and
the target ended without an error. The table below gives its figures,
with the balance bench's beside them.

=============================  ========  ========  ========  ========  ========  ============
Figure                         ff_hot    ss_bcs    ff_wcs    ss_mixed  ff_mixed  Limit
=============================  ========  ========  ========  ========  ========  ============
Picked code                    9         8         7         8         6         2 to 13
Picked code, 40 samples        8 to 11   6 to 10   4 to 9    7 to 10   4 to 8    2 to 13
Trim offset, 40 samples (dB)   -0.24 to  -0.21 to  -0.27 to  -0.23 to  -0.28 to  -1 to +1
                               +0.21     +0.22     +0.28     +0.21     +0.25
Untrimmed σ, 40 samples (dB)   0.50      0.45      0.63      0.45      0.62      none
Largest trim step (dB)         0.88      0.89      0.80      0.89      0.80      at most 1
Trim range, codes 0-15 (dB)    8.43      7.46      8.10      7.48      8.04      none
gain.gain_min_db (dB)          27.43     27.32     27.54     27.33     27.39     at least 24
gain.flatness_db (dB)          1.03      1.28      1.47      1.10      1.19      at most 1.5
Amplitude imbalance (dB)       0.0030    0.0037    0.0024    0.0036    0.0024    at most 0.05
Phase imbalance (degrees)      0.019     0.026     0.013     0.027     0.012     at most 1
Common-mode rejection (dB)     85.9      84.1      87.6      84.6      86.6      at least 50
match.s11_max_db (dB)          -17.42    -19.01    -13.05    -13.04    -17.56    at most -6
settle.settle_ns (ns)          0.34      0.46      1.33      0.45      1.54      at most 5
Code that the logic picks      10        9         7         9         7         2 to 13
Python reference, same rule    10        9         7         9         6         none
function.gain_db (dB)          28.61     28.65     28.76     28.44     28.95     at least 24
=============================  ========  ========  ========  ========  ========  ============

Over the five crossings and 200 samples the Python search picks codes 4 to
11, and with the four corners of make mc (Trim under mismatch, section 1.7)
codes 2 to 12, so two codes of reach remain at both ends everywhere. The
logic sets neither pinned flag. At ff_mixed it picks code 7, one above the
Python reference of 6, which the project's row search_agreement allows
(at most one code), where both picked 7 before the redraw. The flatness at
ff_wcs, 1.47 dB, is again the closest to its row's 1.5 dB. The cells' own
rows held at every crossing: the stages' currents equal their schematic's
(1.000), the copy ratio at code 5 spans 1.27 to 1.46 (stage 1) and 1.46
to 1.70 (stage 2), the cas rise is at most 84.6 ps and the DAC's error at
code 5 at most 2.44% over 8 samples. As before, the row flatness_typical,
which holds at tt alone, was printed as missed at ss_bcs and ff_wcs, and
the target does not fail on it.
