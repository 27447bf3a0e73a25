* ----------------------------------------------------------------------------
* harness.sp    Package, source and detector load around the LNA
* ----------------------------------------------------------------------------
* Each bench sets .param nsign and rref, and drives sp (source EMF of the
* p side, from sref), vctrl_s (control before its 100 ohm) and the trim
* bits t3s to t0s (each before its 1 kohm). The n side EMF is nsign times
* the p side, so with nsign = -1 the differential EMF is 2·v(sp,sref). rref
* ties the source to board ground, 1 mohm for a grounded source and 1 Gohm
* for one whose common mode is left open.

* package
Vboard  vdd_board 0         {vdd}
Lpkg    vdd_board vdd_pkg   3n
Rpkg    vdd_pkg   vddi      1
Cdec    vddi      vssi      350p
Lgnd    vssi      0         1n

* 100 ohm differential source
Rref    sref 0    {rref}  noisy=0
Esn     sn   sref sp sref {nsign}
Rsp     sp   rfp  50     noisy=0
Rsn     sn   rfn  50     noisy=0

* control, trim drive resistors and reference
Rctrl   vctrl_s vctrl 100
Rtrim3  t3s  trim3 1k
Rtrim2  t2s  trim2 1k
Rtrim1  t1s  trim1 1k
Rtrim0  t0s  trim0 1k
Iref    vddi iref  20u

* detector load
Cdetp   outp vssi  50f
Cdetn   outn vssi  50f

xdut rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vddi vssi lna
