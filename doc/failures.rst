.. ----------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==================
1 Design failures
==================

Each failure met while the first cut was designed is noted below with its
cause and its fix. Figures are schematic, at the corner named. Those in
sections 1.1 to 1.3 come from the block testbenches used while each block was
designed, which are not kept in the repository. Those in sections 1.4 and 1.5
come from signoff sim of the named bench on 2026-12-21.

1.1 Ladder synthesis left negative capacitors
=============================================

The exact second-order 0.5 dB Chebyshev values for the 6.8 to 9.0 GHz ripple
band need an external Q of 5.0 at the gate resonator. The degenerated gate
(Ls 0.7 nH, 1.2 mA) has a Q of only 4.3, so the textbook synthesis left
negative shunt capacitors. The values were started from the prototype and
tuned in a lossy model with Q 15 coils and cap_cmim at ±10%, then shifted in
ngspice. The cell holds them only for that termination.

1.2 Level-shifted replica was too slow
======================================

A level shift between the replica's drain and its gate (an rppd with a small
sink) was tried so that the replica's drain would sit where Mn1's drain sits.
It left vb1 with about 60 kohm of source impedance into its bypass
capacitor, which would have spoiled the turn-on settling, while the ratio
spread stayed about the same. The plain cascoded replica with its cascode
gate at vdd was kept. Its ratio error is largest at ff_cold (about +2.6%),
where the replica cascode enters triode.

1.3 Plain DAC mirror lost 3 to 6% to drain voltage
==================================================

A plain NMOS mirror from the reference diode into the PMOS diode differed
from its diode by 3 to 6% through the drain-voltage difference, and a single
PMOS output device of eight times the area still moved 1.4% over the output
range at 1.08 V. Every mirror branch was made a self-cascode pair, a long
device at the rail with a wide short device above it, which holds each
output within 1% from 0.45 V to vdd - 0.25 V.

1.4 Search transient stopped at 4 fs
====================================

The first trim-search transient of the whole LNA (gain bench, tt) stopped at 4 fs with
"timestep too small" at the package node vdd_pkg, with and without Gear
integration. The default abstol of 1 pA is too tight for the 3 mA branch
current of the 3 nH package coil. abstol = 1e-10 in the [spice] options of
signoff/lna.toml cleared it at every corner. The switch testbench met the
same stop with Gear integration and ran with trapezoidal integration.

1.5 Gain 4.5 dB above the target at the nominal code
====================================================

Put together, the blocks gave 33.0 dB at 7.9 GHz at code 5 (trim_range
bench, tt), so the search pinned at code 0. The ladder's voltage gain to the gates is about
12 dB, more than the 6 to 8 dB assumed when the stages were sized. The tank
2 loading rppd was cut from 0.62 to 0.36 kohm, which lowers its loaded Q
from 1.7 to about 1.1 and puts the typical corner at code 5, 28.9 dB
(trim_range bench, tt). The
band also became flatter.
