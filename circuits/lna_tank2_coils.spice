* ----------------------------------------------------------------------------
* lna_tank2_coils.spice    Load coils of the stage 2 tank, outside the macro
* ----------------------------------------------------------------------------
* Lumped coil models (models/coils.spice). The integrator draws these
* coils beside lna_core, and the top cell lna adds them to it.

.subckt lna_tank2_coils outp outn vdd

* 4.0 nH tunes the extracted drain of Mn7 and the 50 fF detector above the
* band centre, against tank 1 below it
XLD2p  vdd   outp  ind_q10   l=4.0n
XLD2n  vdd   outn  ind_q10   l=4.0n

.ends lna_tank2_coils
