* ----------------------------------------------------------------------------
* lna_ladder_coils.spice    Coils of the input ladder and the degeneration, outside the macro
* ----------------------------------------------------------------------------
* Lumped coil models (models/coils.spice). The integrator draws these
* coils beside lna_core, and the top cell lna adds them to it.

.subckt lna_ladder_coils n1p n1n g1p g1n s1p s1n vss

* Resonator 1: one coil per side gives n1p/n1n their DC path and keeps the
* common-mode resonance loaded by the 50 ohm source.
xl1p    n1p   vss   ind_q15   l=1.887n                ; 7.8 GHz with C01 and C12
xl1n    n1n   vss   ind_q15   l=1.887n

* Resonator 2: a differential coil, so the gates take their DC only from Rb1
* and see no coil in common mode. 5.43 nH is 2.72 nH per side in
* differential mode.
xl2     g1p   g1n   ind_q15   l=5.433n

* Degeneration: sets the real input part omega_T*Ls of about 93 ohm with
* the 1.2 mA pair.
xlsp    s1p   vss   ind_q15   l=0.7n
xlsn    s1n   vss   ind_q15   l=0.7n

.ends lna_ladder_coils
