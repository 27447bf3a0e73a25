* ----------------------------------------------------------------------------
* lna_load2.spice    Stage 2 tank into the detector
* ----------------------------------------------------------------------------

.subckt lna_load2 outp outn vdd vss

* ------------------------------------------------------------------ tank coils
* 5.3 nH tunes Mn7 and the 50 fF detector to about 7.85 GHz
XLD2p  vdd   outp  ind_q10   l=5.3n
XLD2n  vdd   outn  ind_q10   l=5.3n

* ------------------------------------------------------------------ loading
* About 0.36 kohm to vdd sets the loaded Q near 1.1 and brings the 7.9 GHz
* gain at the nominal code to the 28.5 dB target. It carries no DC, so the
* outputs stay at vdd, and it also damps the common mode.
XR2p   vdd   outp  vss  rppd  w=2u  l=2.4u
XR2n   vdd   outn  vss  rppd  w=2u  l=2.4u

* ------------------------------------------------------------------ wire loads
XCwop  outp  vss   cparasitic  c=5f
XCwon  outn  vss   cparasitic  c=5f

.ends lna_load2
