* ----------------------------------------------------------------------------
* lna.spice    Top cell of the UWB receive LNA
* ----------------------------------------------------------------------------

.subckt lna rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss

* input ladder and degeneration
xmatch  rfp rfn g1p g1n s1p s1n vb1 vss                 lna_match

* stage 1 and its tank
xstage1 g1p g1n s1p s1n d1p d1n cas vb1 vdd vss         lna_stage1
xload1  d1p d1n g2p g2n vb1 vb2 vdd vss                 lna_load1

* stage 2 and its tank
xstage2 g2p g2n outp outn cas vb2 vdd vss               lna_stage2
xload2  outp outn vdd vss                               lna_load2

* power switch and bias
xswitch vctrl cas vdd vss                               lna_switch
xdac    iref trim3 trim2 trim1 trim0 vb1 vb2 vdd vss    lna_trim_dac

* routing between the drawn cells, which is not drawn
xcwcas  cas  vss  cparasitic  c=15f
xcwvb1  vb1  vss  cparasitic  c=5f
xcwvb2  vb2  vss  cparasitic  c=5f

.ends lna
