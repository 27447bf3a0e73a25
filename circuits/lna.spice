* ----------------------------------------------------------------------------
* lna.spice    Top cell of the UWB receive LNA
* ----------------------------------------------------------------------------
* The drawn macro lna_core with the coils that the integrator draws beside it.

.subckt lna rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss

xcore   rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss
+       n1p n1n g1p g1n s1p s1n d1p d1n                          lna_core

* coils of the ladder, the degeneration and both tanks
xcoils1 n1p n1n g1p g1n s1p s1n vss                              lna_ladder_coils
xcoils2 d1p d1n vdd                                              lna_tank1_coils
xcoils3 outp outn vdd                                            lna_tank2_coils

.ends lna
