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
* Two fingers of each at 1/10 of a side's current, so the pair runs at half
* the current density of stage 1. At the full density the top trim codes
* added only 0.2 dB each at ss and 1.08 V, where the cascodes leave the pair
* little drain voltage.
XMbc2  vb2   vdd  rd2  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=2
XMb2   rd2   vb2  rs2  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=2

* triode source degeneration as in stage 1
XMd2   rs2   vdd  vss  vss  sg13_lv_nmos  w=3u   l=0.68u  ng=1

.ends lna_stage2
