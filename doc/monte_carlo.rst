.. ----------------------------------------------------------------------------
.. monte_carlo.rst    Trim under mismatch, 40 samples on the extracted core
.. ----------------------------------------------------------------------------

=======================
1 Trim under mismatch
=======================

1.1 Run
=======

The trim bench runs the trim search with 40 fixed-seed mismatch samples at
each corner, with every drawn cell extracted. It records the picked code,
the offset of the trimmed gain from the 28.5 dB target, and the untrimmed
gain at code 6, the code that the typical corner picks. The trim_sweep
bench adds the 16-code sweep by .ac at 4 samples, for the largest step and
the range under mismatch. The run is::

    make mc

The figures below come from make mc of 2026-12-22 on the core before the
macro was drawn, with the four drawn cells extracted and the passives as
schematics with estimated wire loads. The target stopped after
the trim bench at ss_cold, because a missed row ended it, and the
ss_cold sweep and both ff_cold benches were run afterwards with the same
commands. The target now runs every bench to its end and fails afterwards.

1.2 Results
===========

The table below gives the spread over the samples at each corner.

=========  ============  ==================  ================  =================  ==============
Corner     Picked code   Offset (dB)         Untrimmed σ (dB)  Largest step (dB)  Range (dB)
=========  ============  ==================  ================  =================  ==============
tt         3 to 8        -0.28 to +0.27      0.50              0.82 to 0.92       7.45 to 8.41
ss_hot     4 to 8        -0.22 to +0.22      0.40              0.79 to 0.90       6.48 to 7.61
ss_cold    0 to 5        -0.31 to +0.33      0.45              0.75 to 0.87       6.31 to 7.50
ff_cold    4 to 9        -0.25 to +0.24      0.52              0.76 to 0.85       7.23 to 8.07
=========  ============  ==================  ================  =================  ==============

Every sample meets the trim row (-1 to +1 dB) with at least 0.67 dB to
spare, and every step of the sweeps is at most 0.92 dB. The untrimmed gain
spans 26.79 to 31.69 dB over the 160 samples, against the 24 dB gain row
at the band edges after trim.

1.3 Misses
==========

At ss_cold, sample 21 of 40 picks code 0, with the gain at code 0 0.11 dB
below the target, so the project's row trim_margin (a code of reach at both
ends) misses there. The 8 samples of CI pick codes 2 to 8 at that corner
and meet it. The ss_cold corner has the most gain before trim, because the
stages' gm rises in the cold at a fixed bias current, and the tanks' rppd
load is at its highest. A lower nominal gain would move the slow and
fast-passive crossing, which already picks codes up to 13 over 8 samples,
to the top of the range, so the centre was left where it is.

1.4 On the drawn macro
======================

make mc was run again on 2026-12-22 with every device but the coils drawn
in the macro lna_core and simulated from its extraction. Every sample met
every row, and the target ended without a miss. The table below gives the
spread over the samples at each corner.

=========  ============  ==================  ================  =================  ==============
Corner     Picked code   Offset (dB)         Untrimmed σ (dB)  Largest step (dB)  Range (dB)
=========  ============  ==================  ================  =================  ==============
tt         5 to 9        -0.24 to +0.25      0.60              0.81 to 0.86       7.29 to 7.79
ss_hot     6 to 10       -0.23 to +0.18      0.49              0.77 to 0.83       6.26 to 6.88
ss_cold    2 to 6        -0.30 to +0.31      0.55              0.74 to 0.80       6.10 to 6.76
ff_cold    6 to 11       -0.23 to +0.22      0.63              0.75 to 0.80       7.11 to 7.53
=========  ============  ==================  ================  =================  ==============

The gain before trim spans 26.08 to 30.68 dB over the 160 samples, the
picked codes are one or two higher than before the macro, and the sample at
ss_cold that picked code 0 (section 1.3) is gone. Every sample keeps a code
of reach at both ends, and the project's row trim_margin holds with 40
samples too.

1.5 Replicas
============

Each stage's replica is one 1.5 um finger of its pair and of its cascode,
at 45 uA at code 5. A second finger on the stage 2 replica would lower its
ratio σ (5.2 to 6.3% on the schematic, Trim range run, section 1.3) by √2
and add 45 uA of off current, 52 uW of average power at 3% duty. The
untrimmed σ of 0.40 to 0.52 dB above is well inside the trim range, so one
finger was kept.

1.6 With the triode-degenerated replicas
========================================

make mc was run again on 2026-12-23 (commit 78f83f5), after the replicas
gained their triode degeneration, stage 2 its second replica finger and
the DAC its base of 15 units of 2.0 uA (Design failures, section 6.5).
Every sample met every row, the project's row trim_margin now at codes 2 to
13, and the target ended without a miss. The table below gives the spread
over the samples at each corner.

=========  ============  ==================  ================  =================  ==============
Corner     Picked code   Offset (dB)         Untrimmed σ (dB)  Largest step (dB)  Range (dB)
=========  ============  ==================  ================  =================  ==============
tt         5 to 9        -0.27 to +0.27      0.48              0.86 to 0.91       8.28 to 8.94
ss_hot     4 to 6        -0.28 to +0.26      0.37              0.85 to 0.92       6.97 to 7.84
ss_cold    3 to 6        -0.31 to +0.32      0.47              0.81 to 0.88       7.16 to 8.01
ff_cold    8 to 12       -0.19 to +0.23      0.52              0.78 to 0.83       7.78 to 8.36
=========  ============  ==================  ================  =================  ==============

The gain at code 6 before trim spans 25.68 to 30.51 dB over the 160
samples. The untrimmed σ fell from 0.49 to 0.63 dB to 0.37 to 0.52 dB,
because stage 2's replica has two fingers. The lowest pick is code 3 and
the highest 12, so every corner keeps three codes of reach at both ends.
The largest step is 0.92 dB, in one of the four swept samples at ss_hot,
0.08 dB inside the row trim_step, where the 16-code sweep of the same
corner without mismatch gives 0.88 dB.

1.7 On the mirrored macro
=========================

make mc was run again on 2026-12-23 (commit 8b1914e, whose layout is that
of commit 050ced2), after the macro was redrawn as a mirror image about its
axis with stage 1 across it (Design failures, section 7.1). Every sample
met every row, and the target ended without a miss. The table below gives
the spread over the samples at each corner.

=========  ============  ==================  ================  =================  ==============
Corner     Picked code   Offset (dB)         Untrimmed σ (dB)  Largest step (dB)  Range (dB)
=========  ============  ==================  ================  =================  ==============
tt         5 to 9        -0.26 to +0.28      0.59              0.87 to 0.94       8.51 to 9.22
ss_hot     3 to 6        -0.29 to +0.26      0.45              0.87 to 0.95       7.30 to 8.26
ss_cold    2 to 6        -0.31 to +0.30      0.57              0.82 to 0.91       7.48 to 8.39
ff_cold    7 to 12       -0.23 to +0.21      0.63              0.79 to 0.85       7.95 to 8.58
=========  ============  ==================  ================  =================  ==============

The lowest pick is code 2 (ss_cold, sample 7) and the highest 12, so every
corner keeps two codes of reach at both ends. The gain at code 6 before
trim spans 25.61 to 30.79 dB over the 160 samples. The untrimmed σ reads
0.45 to 0.63 dB against 0.37 to 0.52 dB in section 1.6. The devices are
the same, but the extraction of the new layout numbers them anew, so each
seed draws another set of mismatches, and an estimate of σ from 40 samples
has a spread of about 11% of its own. The largest step under mismatch is
0.95 dB, in one of the four swept samples at ss_hot.
