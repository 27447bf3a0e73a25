* ----------------------------------------------------------------------------
* lna_stage1.spice    Degenerated cascode input pair with replica
* ----------------------------------------------------------------------------

.subckt lna_stage1 g1p g1n s1p s1n d1p d1n cas ib1 vb1 vdd vss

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
XMbc1  ib1  vdd  rd1  vss  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMb1   rd1  vb1  vss  vss  sg13_lv_nmos  w=1.5u l=0.13u  ng=1

* diode link, carries no DC, keeps ib1 and vb1 as separate ports for LVS
XRdl1  ib1  vb1  vss  rppd  w=1u  l=1u

* ------------------------------------------------------------------ wire loads
XCg1p  g1p  vss  cparasitic  c=4f
XCg1n  g1n  vss  cparasitic  c=4f
XCs1p  s1p  vss  cparasitic  c=4f
XCs1n  s1n  vss  cparasitic  c=4f
XCx1p  x1p  vss  cparasitic  c=2f
XCx1n  x1n  vss  cparasitic  c=2f
XCd1p  d1p  vss  cparasitic  c=5f
XCd1n  d1n  vss  cparasitic  c=5f
XCcas  cas  vss  cparasitic  c=6f
XCib1  ib1  vss  cparasitic  c=2f
XCrd1  rd1  vss  cparasitic  c=1f
XCvb1  vb1  vss  cparasitic  c=2f

.ends lna_stage1
