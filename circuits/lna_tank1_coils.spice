* ----------------------------------------------------------------------------
* lna_tank1_coils.spice    Load coils of the stage 1 tank, outside the macro
* ----------------------------------------------------------------------------
* Lumped coil models (models/coils.spice). The integrator draws these
* coils beside lna_core, and the top cell lna adds them to it.

.subckt lna_tank1_coils d1p d1n vdd

* 4.7 nH tunes the extracted drain node of Mn3, with Cc and the Mn5 gate,
* below the band centre, and tank 2 sits above it, so that the two tanks
* flatten the band together on the macro
XLD1p  vdd   d1p   ind_q10   l=4.7n
XLD1n  vdd   d1n   ind_q10   l=4.7n

.ends lna_tank1_coils
