* ----------------------------------------------------------------------------
* lna_stage2.spice    Cascode second stage with replica
* ----------------------------------------------------------------------------

.subckt lna_stage2 g2p g2n outp outn cas vb2 vdd vss

* ------------------------------------------------------------------ RF pair
* 1.5 um fingers at the current density of stage 1. At 1 um the pair ran
* into velocity saturation at ss and 85 C, where the top trim codes then
* added only 0.1 dB each and the trim range fell to 5.5 dB.
XMn5   x2p   g2p  vss  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMn6   x2n   g2n  vss  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=20

* cascodes as wide as the pair, so the replica cascode is one finger of them
XMn7   outp  cas  x2p  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMn8   outn  cas  x2n  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=20

* ------------------------------------------------------------------ replica
* one finger of each at 1/20 of a side's current, as in stage 1
XMbc2  vb2   vdd  rd2  vss  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMb2   rd2   vb2  vss  vss  sg13_lv_nmos  w=1.5u l=0.13u  ng=1

.ends lna_stage2
