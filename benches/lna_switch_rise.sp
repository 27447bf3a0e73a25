Cascode gate switch, cas rise into both stages
* ----------------------------------------------------------------------------
* lna_switch_rise.sp    Rise time of cas after the Vctrl edge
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
* Control edge
* ----------------------------------------------------------------------------

Vctrl    vctrl_s    vssi       pwl(0 0 1n 0 1.1n {vdd})
Rctrl    vctrl_s    vctrl      100

* ----------------------------------------------------------------------------
* Bias feeds
* ----------------------------------------------------------------------------

* The trim DAC's output at code 5 is 20 self-cascode units of 2.0 uA on
* each side. The same devices, merged, drive vb1 and vb2.
Iref     pbias      vssi       40u
XT_DIODE diode_mid  pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_DIODE pbias      pbias      diode_mid  vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
XT_OUT1  out1_mid   pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_OUT1  vb1        pbias      out1_mid   vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
XT_OUT2  out2_mid   pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_OUT2  vb2        pbias      out2_mid   vddi  sg13_lv_pmos  w=320u l=0.5u ng=20

* gate feeds and bypass as in the ladder and the stage 1 tank
XRB1P    vb1        g1p        vssi  rppd      w=1u   l=23u
XRB1N    vb1        g1n        vssi  rppd      w=1u   l=23u
XCB1     vb1        vssi             cap_cmim  w=15u  l=15u
XRB2P    vb2        g2p        vssi  rppd      w=2u   l=2.5u
XRB2N    vb2        g2n        vssi  rppd      w=2u   l=2.5u
XCB2     vb2        vssi             cap_cmim  w=15u  l=15u

* ----------------------------------------------------------------------------
* Both stages on their coils
* ----------------------------------------------------------------------------

* Kit devices of the sizes in lna_stage1 and lna_stage2, wired as there, so
* cas drives every cascode gate at its own bias
XMN1     x1p        g1p        s1p        vssi  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMN2     x1n        g1n        s1n        vssi  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMN3     d1p        cas        x1p        vssi  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMN4     d1n        cas        x1n        vssi  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMBC1    vb1        vddi       rd1        vssi  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMB1     rd1        vb1        rs1        vssi  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMD1     rs1        vddi       vssi       vssi  sg13_lv_nmos  w=3u   l=0.68u  ng=1

XMN5     x2p        g2p        vssi       vssi  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMN6     x2n        g2n        vssi       vssi  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMN7     outp       cas        x2p        vssi  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMN8     outn       cas        x2n        vssi  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMBC2    vb2        vddi       rd2        vssi  sg13_lv_nmos  w=3u   l=0.13u  ng=2
XMB2     rd2        vb2        rs2        vssi  sg13_lv_nmos  w=3u   l=0.13u  ng=2
XMD2     rs2        vddi       vssi       vssi  sg13_lv_nmos  w=3u   l=0.68u  ng=1

XLSP     s1p        vssi       ind_q15  l=0.7n
XLSN     s1n        vssi       ind_q15  l=0.7n
XLD1P    vddi       d1p        ind_q10  l=4.7n
XLD1N    vddi       d1n        ind_q10  l=4.7n
XLD2P    vddi       outp       ind_q10  l=4.0n
XLD2N    vddi       outn       ind_q10  l=4.0n
Cdetp    outp       vssi       50f
Cdetn    outn       vssi       50f

* cas routing between the cells (15 fF, as in the top cell) and the cas
* wiring inside the two drawn stages (16 fF extracted from lna_stage2, the
* same taken for lna_stage1)
XCWCAS   cas        vssi       cparasitic  c=47f

xdut     vctrl cas vddi vssi  lna_switch

.save v(vctrl) v(cas) v(vssi) v(vddi)
.control
tran 1p 4n
let vctl = v(vctrl) - v(vssi)
let vcas = v(cas) - v(vssi)
let full = v(vddi) - v(vssi)
meas tran swing find full at=4n
let low = 0.1 * swing
let mid = 0.5 * swing
let high = 0.9 * swing
meas tran t_edge when vctl=$&mid rise=1
meas tran t_low when vcas=$&low rise=1
meas tran t_mid when vcas=$&mid rise=1
meas tran t_high when vcas=$&high rise=1
let rise = 1e12 * (t_high - t_low)
let delay = 1e12 * (t_mid - t_edge)
echo "delay_ps = $&delay"
echo "rise_ps = $&rise"
.endc
.end
