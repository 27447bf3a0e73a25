* ----------------------------------------------------------------------------
* lna_tank1_coils.spice    Load coils of the stage 1 tank, outside the macro
* ----------------------------------------------------------------------------
* Lumped coil models (models/coils.spice). The integrator draws these
* coils beside lna_core, and the top cell lna adds them to it.

.subckt lna_tank1_coils d1p d1n vdd

* 4.3 nH tunes the extracted drain node of Mn3, with Cc and the Mn5 gate,
* a little above the band centre, against the fall of the input pair's
* drive with frequency
XLD1p  vdd   d1p   ind_q10   l=4.3n
XLD1n  vdd   d1n   ind_q10   l=4.3n

.ends lna_tank1_coils
