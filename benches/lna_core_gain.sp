UWB LNA macro, differential gain at 7.9 GHz with its coils
* ----------------------------------------------------------------------------
* lna_core_gain.sp    Macro gain at 7.9 GHz, trim code 6
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Package and supply
* ----------------------------------------------------------------------------

Vboard   vdd_board  0          {vdd}
Lpkg     vdd_board  vdd_pkg    3n
Rpkg     vdd_pkg    vddi       1
Cdec     vddi       vssi       350p
Lgnd     vssi       0          1n

* ----------------------------------------------------------------------------
* 100 ohm source, control, trim code 6 and reference
* ----------------------------------------------------------------------------

Vsp      sp         0          dc 0 ac 0.5
Vsn      sn         0          dc 0 ac 0.5 180
Rsp      sp         rfp        50   noisy=0
Rsn      sn         rfn        50   noisy=0

Vctrl    vctrl_s    vssi       {vdd}
Rctrl    vctrl_s    vctrl      100
Vtrim    trim_high  vssi       {vdd}
Rtrim3   vssi       trim3      1k
Rtrim2   trim_high  trim2      1k
Rtrim1   trim_high  trim1      1k
Rtrim0   vssi       trim0      1k
Iref     vddi       iref       20u

* ----------------------------------------------------------------------------
* Coils outside the macro and the detector load
* ----------------------------------------------------------------------------

XL1P     n1p        vssi       ind_q15  l=1.887n
XL1N     n1n        vssi       ind_q15  l=1.887n
XL2      g1p        g1n        ind_q15  l=5.433n
XLSP     s1p        vssi       ind_q15  l=0.7n
XLSN     s1n        vssi       ind_q15  l=0.7n
XLD1P    vddi       d1p        ind_q10  l=4.7n
XLD1N    vddi       d1n        ind_q10  l=4.7n
XLD2P    vddi       outp       ind_q10  l=4.0n
XLD2N    vddi       outn       ind_q10  l=4.0n
Cdetp    outp       vssi       50f
Cdetn    outn       vssi       50f

xdut     rfp rfn outp outn vctrl trim3 trim2 trim1 trim0 iref vddi vssi
+        n1p n1n g1p g1n s1p s1n d1p d1n  lna_core

.control
ac lin 1 7.9g 7.9g
let gain = db((v(outp) - v(outn)) / 0.5)
echo "gain_db = $&gain"
.endc
.end
