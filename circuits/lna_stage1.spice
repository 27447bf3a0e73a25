* ----------------------------------------------------------------------------
* lna_stage1.spice    Degenerated cascode input pair with replica
* ----------------------------------------------------------------------------

.subckt lna_stage1 g1p g1n s1p s1n d1p d1n cas vb1 vdd vss

* ------------------------------------------------------------------ RF pair
* 26 fingers of 1.5 um so that the replica is one whole finger at 1/26 of
* the current. Cgg and gm stay within 3% of the 40 um, 20 finger device.
XMn1   x1p  g1p  s1p  vss  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMn2   x1n  g1n  s1n  vss  sg13_lv_nmos  w=39u  l=0.13u  ng=26

* cascodes, same fingers as the pair so that the replica cascode matches
XMn3   d1p  cas  x1p  vss  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMn4   d1n  cas  x1n  vss  sg13_lv_nmos  w=39u  l=0.13u  ng=26

* ------------------------------------------------------------------ replica
* One finger of Mn1 under one finger of Mn3 with its gate at vdd, diode
* connected from the cascode drain. Its drain then tracks the drain of Mn1
* at every corner except ff, where the cascode enters triode and the copy
* ratio rises by about 3%.
XMbc1  vb1  vdd  rd1  vss  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMb1   rd1  vb1  rs1  vss  sg13_lv_nmos  w=1.5u l=0.13u  ng=1

* Triode source degeneration of the replica, gate at vdd. Its drop adds
* overdrive that grows with the trim current, so the steps at the top codes
* stay near 0.35 dB, and its resistance rises with heat where the pair's gm
* falls.
XMd1   rs1  vdd  vss  vss  sg13_lv_nmos  w=3u   l=0.68u  ng=1

.ends lna_stage1
