* ----------------------------------------------------------------------------
* lna_switch.spice    Cascode gate driver for power switching
* ----------------------------------------------------------------------------

.subckt lna_switch vctrl cas vdd vss

* ----------------------------------------------------------------------------
* Input inverter
* ----------------------------------------------------------------------------

XMP1  drive  vctrl  vdd  vdd  sg13_lv_pmos  w=10u  l=0.13u  ng=5    $ fanout 6 into the driver
XMN1  drive  vctrl  vss  vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------

* The pull-up is sized for the ss corner at 1.08 V. It charges about 300 fF of
* cascode gates and wire in under 80 ps there, leaving room for drawn wiring.
XMP2  cas    drive  vdd  vdd  sg13_lv_pmos  w=64u  l=0.13u  ng=32
XMN2  cas    drive  vss  vss  sg13_lv_nmos  w=24u  l=0.13u  ng=12   $ fall matched to rise

.ends lna_switch
