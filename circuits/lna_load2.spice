* ----------------------------------------------------------------------------
* lna_load2.spice    Stage 2 tank into the detector
* ----------------------------------------------------------------------------

.subckt lna_load2 outp outn vdd vss

* ------------------------------------------------------------------ tank coils
* 4.6 nH tunes the extracted drain of Mn7 and the 50 fF detector to about
* 7.9 GHz
XLD2p  vdd   outp  ind_q10   l=4.6n
XLD2n  vdd   outn  ind_q10   l=4.6n

* ------------------------------------------------------------------ loading
* About 0.44 kohm to vdd sets the loaded Q near 1.4. A quarter of the
* conductance is a PMOS in deep triode, whose resistance rises at slow
* process, low supply and heat, where the stages lose gain, and does not
* follow the rppd corner. Neither part carries DC, so the outputs stay at
* vdd, and both damp the common mode.
XR2p   vdd   outp  vss  rppd  w=2u  l=4.32u                ; 0.59 kohm
XR2n   vdd   outn  vss  rppd  w=2u  l=4.32u
XP2p   outp  vss   vdd  vdd   sg13_lv_pmos  w=1.1u   l=0.13u ng=1   ; 1.8 kohm at tt
XP2n   outn  vss   vdd  vdd   sg13_lv_pmos  w=1.1u   l=0.13u ng=1

* ------------------------------------------------------------------ wire loads
XCwop  outp  vss   cparasitic  c=5f
XCwon  outn  vss   cparasitic  c=5f

.ends lna_load2
