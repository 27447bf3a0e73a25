* ----------------------------------------------------------------------------
* lna_core.spice    Drawn macro: every device of the LNA but the coils
* ----------------------------------------------------------------------------
* The four drawn cells and the three passive groups. The coil terminals
* n1p, n1n, g1p, g1n, s1p, s1n, d1p, d1n, outp and outn are ports, and the
* top cell lna adds the coils (lna_ladder_coils, lna_tank1_coils and
* lna_tank2_coils).

.subckt lna_core rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss
+ n1p n1n g1p g1n s1p s1n d1p d1n

* input ladder's capacitors and Rb1, and stage 1
xladder   rfp rfn n1p n1n g1p g1n vb1 vss           lna_ladder
xstage1   g1p g1n s1p s1n d1p d1n cas vb1 vdd vss   lna_stage1

* coupling, Rb2 and bypass, and stage 2 with its loading
xcoupling d1p d1n g2p g2n vb1 vb2 vss               lna_coupling
xstage2   g2p g2n outp outn cas vb2 vdd vss         lna_stage2
xloading  outp outn vdd vss                         lna_loading

* power switch and bias
xswitch   vctrl cas vdd vss                         lna_switch
xdac      iref trim3 trim2 trim1 trim0 vb1 vb2 vdd vss  lna_trim_dac

.ends lna_core
