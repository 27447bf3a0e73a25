* ----------------------------------------------------------------------------
* lna_stage2.spice    Cascode second stage with replica
* ----------------------------------------------------------------------------

.subckt lna_stage2 g2p g2n outp outn cas vb2 vdd vss

* ------------------------------------------------------------------ RF pair
* 1 um fingers run at 1.5 times the current density of stage 1, so the
* overdrive is about 65 mV higher and a gate kick moves the current less.
XMn5   x2p   g2p  vss  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=20
XMn6   x2n   g2n  vss  vss  sg13_lv_nmos  w=20u  l=0.13u  ng=20

* cascodes 1.5 times wider than the pair so that Mn5 keeps its Vdsat at ss
XMn7   outp  cas  x2p  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMn8   outn  cas  x2n  vss  sg13_lv_nmos  w=30u  l=0.13u  ng=20

* ------------------------------------------------------------------ replica
XMbc2  vb2   vdd  rd2  vss  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMb2   rd2   vb2  vss  vss  sg13_lv_nmos  w=1u   l=0.13u  ng=1

.ends lna_stage2
