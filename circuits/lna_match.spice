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
* The gate termination (Ls 0.7 nH, 1.2 mA, 98 + j(-422) ohm at 7.8 GHz) has a
* Q of 4.3 against the external Q of 5.0 that the prototype needs, which
* leaves the exact synthesis with negative shunt capacitance. The values
* below start from the prototype and are refined against the Q 15 coil loss
* and the cap_cmim corners, and they hold only for that termination.

.subckt lna_match rfp rfn g1p g1n s1p s1n vb1 vss

* ---------------------------------------------------------------- input inverter
* The series cap also blocks DC at the port.
xc01p   rfp   n1p   cap_cmim  w=13.15u  l=13.15u      ; 259 fF, source inverter
xc01n   rfn   n1n   cap_cmim  w=13.15u  l=13.15u

* ---------------------------------------------------------------- resonator 1
* One coil per side gives n1p/n1n their DC path and keeps the common-mode
* resonance loaded by the 50 ohm source. Its shunt capacitance is the
* absorbed inverter parts and the wire load only.
xl1p    n1p   vss   ind_q15   l=1.72n                 ; 7.8 GHz with C01 and C12
xl1n    n1n   vss   ind_q15   l=1.72n

* ---------------------------------------------------------------- inter-resonator inverter
xc12p   n1p   g1p   cap_cmim  w=6.32u   l=6.32u       ; 60 fF, above the lossless k12
xc12n   n1n   g1n   cap_cmim  w=6.32u   l=6.32u

* ---------------------------------------------------------------- resonator 2 (gate)
* Differential coil, so the gates take their DC only from Rb1 and see no
* coil in common mode. 6.8 nH is 3.4 nH per side in differential mode.
xl2     g1p   g1n   ind_q15   l=6.8n
xc2p    g1p   vss   cap_cmim  w=2.31u   l=2.31u       ; 8 fF, tracks resonator 1
xc2n    g1n   vss   cap_cmim  w=2.31u   l=2.31u

* ---------------------------------------------------------------- gate bias feed
* 10 kohm (9.0 to 11.0 kohm over res corners) adds about 0.2 dB of noise.
xrb1p   vb1   g1p   vss  rppd  w=1u  l=39u
xrb1n   vb1   g1n   vss  rppd  w=1u  l=39u

* ---------------------------------------------------------------- degeneration
* Sets the real input part omega_T*Ls of about 100 ohm with the 1.2 mA pair.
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
