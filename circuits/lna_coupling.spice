* ----------------------------------------------------------------------------
* lna_coupling.spice    Interstage coupling, Rb2 and the bias bypass
* ----------------------------------------------------------------------------
* The drawn part of the stage 1 tank; its load coils LD1 are outside the
* macro (lna_tank1_coils).

.subckt lna_coupling d1p d1n g2p g2n vb1 vb2 vss

* ------------------------------------------------------------------ coupling
* 150 fF against about 40 fF of Mn5 gate and wiring loses 2 dB
XCcp   d1p   g2p   cap_cmim  w=10u  l=10u
XCcn   d1n   g2n   cap_cmim  w=10u  l=10u

* ------------------------------------------------------------------ Rb2
* About 0.36 kohm sets the loaded Q of tank 1 near 1.5 for a flat band and
* gives the Mn5 gate a bias time constant with Cc of about 0.07 ns.
XRb2p  vb2   g2p   vss  rppd  w=2u  l=2.5u
XRb2n  vb2   g2n   vss  rppd  w=2u  l=2.5u

* ------------------------------------------------------------------ bias bypass
* 2.1 pF each. The turn-on kick and the package ring reach vb1 and vb2
* through Rb1, Rb2 and the junctions of the DAC's output devices to vdd,
* and 340 fF left the envelope 10% high 5 ns after the edge at ff with wcs
* passives.
XCb1   vb1   vss   cap_cmim  w=37u  l=37u
XCb2   vb2   vss   cap_cmim  w=37u  l=37u

.ends lna_coupling
