* ----------------------------------------------------------------------------
* lna_load1.spice    Stage 1 tank with its coils, as the model's blocks name it
* ----------------------------------------------------------------------------
* The drawn coupling, Rb2 and bypass (lna_coupling) with the load coils LD1
* outside the macro.

.subckt lna_load1 d1p d1n g2p g2n vb1 vb2 vdd vss
xcoupling d1p d1n g2p g2n vb1 vb2 vss   lna_coupling
xcoils    d1p d1n vdd                   lna_tank1_coils
.ends lna_load1
