* ----------------------------------------------------------------------------
* coils.spice    Lumped coil models of Q 15 and Q 10
* ----------------------------------------------------------------------------
* The kit has no inductor model. Each coil is L in series with the
* resistance that gives its stated Q at 7.9 GHz.

.subckt ind_q15 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*7.9e9*l/15}
.ends ind_q15

.subckt ind_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*7.9e9*l/10}
.ends ind_q10
