* ----------------------------------------------------------------------------
* balance_standin.spice    Ideal LNA with a known output imbalance
* ----------------------------------------------------------------------------
* The inputs draw no current, so that none flows in the harness's ground
* coil and each input follows its source EMF. outp is gp times rfp, and
* outn is gn times rfn through rn into the harness's 50 fF detector load,
* a pole that lags outn.

.subckt lna rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vdd vss
Rinp  rfp   vss   1g
Rinn  rfn   vss   1g
Ep    outp  vss   rfp  vss  {gp}
En    xn    vss   rfn  vss  {gn}
Rn    xn    outn  {rn}
Rref  iref  vss   1k
.ends lna
