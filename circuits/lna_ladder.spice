* ----------------------------------------------------------------------------
* lna_ladder.spice    Capacitors of the input ladder and the gate bias feed
* ----------------------------------------------------------------------------
* The drawn part of the second-order 0.5 dB Chebyshev ladder (6.8 to 9.0 GHz
* ripple band) with capacitive admittance inverters, after Benamor et al.,
* "A Fully Differential 7.2-8.5GHz LNA for a Self Synchronized and
* Duty-Cycled UWB OOK Receiver", IEEE ICUWB 2015, section III.A. Its coils
* are outside the macro (lna_ladder_coils). Cgs of Mn1/Mn2 is the last
* inverter and omega_T*Ls the termination, so the gate node is the second
* resonator.
*
* The values come from the synthesis of the prototype against the drawn and
* extracted input pair (93 - j242 ohm a side at 7.82 GHz, tt), then a
* worst-case refinement over the four corners with the Q 15 coil loss and
* the cap_cmim corners. They hold only for that termination.

.subckt lna_ladder rfp rfn n1p n1n g1p g1n vb1 vss

* ---------------------------------------------------------------- input inverter
* The series cap also blocks DC at the port.
xc01p   rfp   n1p   cap_cmim  w=11.65u  l=11.65u      ; 205 fF, source inverter
xc01n   rfn   n1n   cap_cmim  w=11.65u  l=11.65u

* ---------------------------------------------------------------- inter-resonator inverter
* Resonator 1 has no shunt cap_cmim: its capacitance is the absorbed
* inverter parts and the wiring only, since the refinement reaches the same
* S11 without one.
xc12p   n1p   g1p   cap_cmim  w=6.04u   l=6.04u       ; 56 fF
xc12n   n1n   g1n   cap_cmim  w=6.04u   l=6.04u

* ---------------------------------------------------------------- resonator 2 (gate)
xc2p    g1p   vss   cap_cmim  w=3.55u   l=3.55u       ; 19.5 fF, tracks resonator 1
xc2n    g1n   vss   cap_cmim  w=3.55u   l=3.55u

* ---------------------------------------------------------------- gate bias feed
* 6 kohm (5.4 to 6.6 kohm over res corners). With 10 kohm the turn-on kick
* on the extracted gates decayed too slowly and settling took 4.8 ns at
* ff_cold. The lower value costs under 0.1 dB of noise figure.
xrb1p   vb1   g1p   vss  rppd  w=1u  l=23u
xrb1n   vb1   g1n   vss  rppd  w=1u  l=23u

.ends lna_ladder
