* ----------------------------------------------------------------------------
* lna_match.spice    Input ladder, degeneration and gate bias feed
* ----------------------------------------------------------------------------
* Second-order 0.5 dB Chebyshev ladder, 6.8 to 9.0 GHz ripple band, with
* capacitive admittance inverters, after Benamor et al., "A Fully Differential
* 7.2-8.5GHz LNA for a Self Synchronized and Duty-Cycled UWB OOK Receiver",
* IEEE ICUWB 2015, section III.A.
* Cgs of Mn1/Mn2 is the last inverter and omega_T*Ls the termination, so the
* gate node is the second resonator.
*
* The values come from the synthesis of the prototype against the drawn and
* extracted input pair (93 - j242 ohm a side at 7.82 GHz, tt), then a
* worst-case refinement over the four corners with the Q 15 coil loss and
* the cap_cmim corners. They hold only for that termination.

.subckt lna_match rfp rfn g1p g1n s1p s1n vb1 vss

* ---------------------------------------------------------------- input inverter
* The series cap also blocks DC at the port.
xc01p   rfp   n1p   cap_cmim  w=11.65u  l=11.65u      ; 205 fF, source inverter
xc01n   rfn   n1n   cap_cmim  w=11.65u  l=11.65u

* ---------------------------------------------------------------- resonator 1
* One coil per side gives n1p/n1n their DC path and keeps the common-mode
* resonance loaded by the 50 ohm source. Its shunt capacitance is the
* absorbed inverter parts and the wire load only, since the refinement
* reaches the same S11 without a shunt cap_cmim here.
xl1p    n1p   vss   ind_q15   l=1.887n                ; 7.8 GHz with C01 and C12
xl1n    n1n   vss   ind_q15   l=1.887n

* ---------------------------------------------------------------- inter-resonator inverter
xc12p   n1p   g1p   cap_cmim  w=6.04u   l=6.04u       ; 56 fF
xc12n   n1n   g1n   cap_cmim  w=6.04u   l=6.04u

* ---------------------------------------------------------------- resonator 2 (gate)
* Differential coil, so the gates take their DC only from Rb1 and see no
* coil in common mode. 5.43 nH is 2.72 nH per side in differential mode.
xl2     g1p   g1n   ind_q15   l=5.433n
xc2p    g1p   vss   cap_cmim  w=3.55u   l=3.55u       ; 19.5 fF, tracks resonator 1
xc2n    g1n   vss   cap_cmim  w=3.55u   l=3.55u

* ---------------------------------------------------------------- gate bias feed
* 6 kohm (5.4 to 6.6 kohm over res corners). With 10 kohm the turn-on kick
* on the extracted gates decayed too slowly and settling took 4.8 ns at
* ff_cold. The lower value costs under 0.1 dB of noise figure.
xrb1p   vb1   g1p   vss  rppd  w=1u  l=23u
xrb1n   vb1   g1n   vss  rppd  w=1u  l=23u

* ---------------------------------------------------------------- degeneration
* Sets the real input part omega_T*Ls of about 93 ohm with the 1.2 mA pair.
xlsp    s1p   vss   ind_q15   l=0.7n
xlsn    s1n   vss   ind_q15   l=0.7n

* ---------------------------------------------------------------- wire loads
xcwrp   rfp   vss   cparasitic  c=3f
xcwrn   rfn   vss   cparasitic  c=3f
xcw1p   n1p   vss   cparasitic  c=4f
xcw1n   n1n   vss   cparasitic  c=4f
xcwgp   g1p   vss   cparasitic  c=4f
xcwgn   g1n   vss   cparasitic  c=4f
xcwsp   s1p   vss   cparasitic  c=3f
xcwsn   s1n   vss   cparasitic  c=3f
xcwb    vb1   vss   cparasitic  c=2f

.ends lna_match
