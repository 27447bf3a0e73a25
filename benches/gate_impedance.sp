UWB LNA input pair impedance, the termination of the ladder
* ----------------------------------------------------------------------------
* gate_impedance.sp    Differential impedance at the Mn1/Mn2 gates
* ----------------------------------------------------------------------------
* The stages are biased as the trim DAC biases them at the nominal code, and
* the gate pair sees its Rb1 feed, its degeneration coils and the rest of the
* signal path. A differential current into g1p/g1n gives the impedance per
* side that the ladder must terminate in.

.param ibias = 42u
.param ls    = 0.7n

* supply, control and bias
Vdd     vdd   0     {vdd}
Ib1     vdd   vb1   {ibias}
Ib2     vdd   vb2   {ibias}
XCb1    vb1   0     cap_cmim  w=37u  l=37u
XCb2    vb2   0     cap_cmim  w=37u  l=37u

* gate bias feed and degeneration, as in the ladder cell
xrb1p   vb1   g1p   0  rppd  w=1u  l=23u
xrb1n   vb1   g1n   0  rppd  w=1u  l=23u
xlsp    s1p   0     ind_q15   l={ls}
xlsn    s1n   0     ind_q15   l={ls}

* signal path
xstage1 g1p g1n s1p s1n d1p d1n vdd vb1 vdd 0        lna_stage1
xload1  d1p d1n g2p g2n vb1 vb2 vdd 0                lna_load1
xstage2 g2p g2n outp outn vdd vb2 vdd 0              lna_stage2
xload2  outp outn vdd 0                              lna_load2
Cdetp   outp  0  50f
Cdetn   outn  0  50f

* differential test current
Iinp    0     g1p   dc 0 ac 1
Iinn    0     g1n   dc 0 ac -1

.control
ac lin 221 6.8g 9.0g
let zside = (v(g1p)-v(g1n))/2
wrdata gate_impedance.txt real(zside) imag(zside)
let r = real(zside)
let x = imag(zside)
meas ac r_center_ohm find r at=7.823g
meas ac x_center_ohm find x at=7.823g
meas ac r_low_ohm find r at=6.8g
meas ac x_low_ohm find x at=6.8g
meas ac r_high_ohm find r at=9.0g
meas ac x_high_ohm find x at=9.0g
.endc
.end
