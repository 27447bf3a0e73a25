Stage 1 pair current against the schematic's at the nominal bias
* ----------------------------------------------------------------------------
* lna_stage1_ratio.sp    Stage 1 pair current against the schematic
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
* Bias feed
* ----------------------------------------------------------------------------

* Twenty of the trim DAC's self-cascode units of 2.0 uA on each side, as
* at code 5, so vb1 sees the DAC's own output device at its own density.
Iref     pbias      vssi       40u
XT_DIODE diode_mid  pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_DIODE pbias      pbias      diode_mid  vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
XT_OUT   out_mid    pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_OUT   ib1        pbias      out_mid    vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
Vib1     ib1        vb1        0

* Rb1 of the input ladder
XRB1P    vb1        g1p        vssi  rppd  w=1u  l=23u
XRB1N    vb1        g1n        vssi  rppd  w=1u  l=23u

* ----------------------------------------------------------------------------
* Coils and stage
* ----------------------------------------------------------------------------

XLSP     s1p_coil   vssi       ind_q15  l=0.7n
XLSN     s1n_coil   vssi       ind_q15  l=0.7n
Vs1p     s1p        s1p_coil   0
Vs1n     s1n        s1n_coil   0
XLD1P    vddi       d1p        ind_q10  l=4.7n
XLD1N    vddi       d1n        ind_q10  l=4.7n

xdut     g1p g1n s1p s1n d1p d1n vddi vb1 vddi vssi  lna_stage1

* ----------------------------------------------------------------------------
* Reference: the schematic's devices, fed alike
* ----------------------------------------------------------------------------

* The replica's triode degeneration sets a copy ratio I(Mn1)/(26 I(Mb1))
* of 1.27 to 1.46 that follows process and temperature by design, so the
* drawn cell is judged against kit devices of the schematic's sizes at the
* same corner.
XT_REF   ref_mid    pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_REF   vb1_ref    pbias      ref_mid    vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
XRB1P_R  vb1_ref    g1p_ref    vssi  rppd  w=1u  l=23u
XLSP_R   s1p_ref    vssi       ind_q15  l=0.7n
Vs1p_ref s1p_rf     s1p_ref    0
XLD1P_R  vddi       d1p_ref    ind_q10  l=4.7n
XMN1_R   x1p_ref    g1p_ref    s1p_rf     vssi  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMN3_R   d1p_ref    vddi       x1p_ref    vssi  sg13_lv_nmos  w=39u  l=0.13u  ng=26
XMBC1_R  vb1_ref    vddi       rd1_ref    vssi  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMB1_R   rd1_ref    vb1_ref    rs1_ref    vssi  sg13_lv_nmos  w=1.5u l=0.13u  ng=1
XMD1_R   rs1_ref    vddi       vssi       vssi  sg13_lv_nmos  w=3u   l=0.68u  ng=1

.control
op
let replica = i(vib1)
let copy_p = i(vs1p) / (26 * replica)
let copy_n = i(vs1n) / (26 * replica)
let ratio_p = i(vs1p) / i(vs1p_ref)
let ratio_n = i(vs1n) / i(vs1p_ref)
let ib1_ua = 1e6 * replica
let id1p_ma = 1e3 * i(vs1p)
let bias = v(vb1)
echo "ib1_ua = $&ib1_ua"
echo "id1p_ma = $&id1p_ma"
echo "vb1_v = $&bias"
echo "copy_ratio = $&copy_p"
echo "copy_ratio_n = $&copy_n"
echo "ratio_n = $&ratio_n"
echo "ratio = $&ratio_p"
.endc
.end
