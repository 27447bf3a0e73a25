* ----------------------------------------------------------------------------
* lna_loading.spice    Output loading of the stage 2 tank
* ----------------------------------------------------------------------------
* The drawn part of the stage 2 tank; its load coils LD2 are outside the
* macro (lna_tank2_coils).

.subckt lna_loading outp outn vdd vss

* About 0.68 kohm to vdd with the PMOS. Stage 2 runs at half the current
* density of stage 1 and needs the higher load for its gain. Some 40% of
* the conductance is a PMOS in deep triode, whose resistance rises at slow
* process, low supply and heat, where the stages lose gain, and does not
* follow the rppd corner. Neither part carries DC, so the outputs stay at
* vdd, and both damp the common mode.
XR2p   vdd   outp  vss  rppd  w=1u  l=4u                   ; 1.1 kohm
XR2n   vdd   outn  vss  rppd  w=1u  l=4u
XP2p   outp  vss   vdd  vdd   sg13_lv_pmos  w=1.1u   l=0.13u ng=1   ; 1.8 kohm at tt
XP2n   outn  vss   vdd  vdd   sg13_lv_pmos  w=1.1u   l=0.13u ng=1

.ends lna_loading
