* ----------------------------------------------------------------------------
* lna_tank2_coils.spice    Load coils of the stage 2 tank, outside the macro
* ----------------------------------------------------------------------------
* Lumped coil models (models/coils.spice). The integrator draws these
* coils beside lna_core, and the top cell lna adds them to it.

.subckt lna_tank2_coils outp outn vdd

* 4.6 nH tunes the extracted drain of Mn7 and the 50 fF detector to about
* 7.9 GHz
XLD2p  vdd   outp  ind_q10   l=4.6n
XLD2n  vdd   outn  ind_q10   l=4.6n

.ends lna_tank2_coils
