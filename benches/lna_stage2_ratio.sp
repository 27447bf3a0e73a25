Stage 2 pair current against the schematic's at the nominal bias
* ----------------------------------------------------------------------------
* lna_stage2_ratio.sp    Stage 2 pair current against the schematic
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

* The trim DAC's output at code 5 is 20 self-cascode units of 2.0 uA. The
* same devices, merged, drive vb2 here with the DAC's own output impedance.
Iref     pbias      vssi       40u
XT_DIODE diode_mid  pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_DIODE pbias      pbias      diode_mid  vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
XT_OUT   out_mid    pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_OUT   ib2        pbias      out_mid    vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
Vib2     ib2        vb2        0

* Rb2 and the bias bypass of the stage 1 tank
XRB2P    vb2        g2p        vssi  rppd      w=2u   l=2.5u
XRB2N    vb2        g2n        vssi  rppd      w=2u   l=2.5u
XCB2     vb2        vssi             cap_cmim  w=15u  l=15u

* ----------------------------------------------------------------------------
* Load coils and stage
* ----------------------------------------------------------------------------

XLD2P    vddi       outp_coil  ind_q10  l=4.0n
XLD2N    vddi       outn_coil  ind_q10  l=4.0n
Voutp    outp_coil  outp       0
Voutn    outn_coil  outn       0
Cdetp    outp       vssi       50f
Cdetn    outn       vssi       50f

xdut     g2p g2n outp outn vddi vb2 vddi vssi  lna_stage2

* ----------------------------------------------------------------------------
* Reference: the schematic's devices, fed alike
* ----------------------------------------------------------------------------

* The replica's triode degeneration sets a copy ratio (I(Mn5) + I(Mn6))/
* (20 I(Mb2)) of 1.45 to 1.70 that follows process and temperature by
* design, so the drawn cell is judged against kit devices of the
* schematic's sizes at the same corner.
XT_REF   ref_mid    pbias      vddi       vddi  sg13_lv_pmos  w=80u  l=2u   ng=20
XC_REF   vb2_ref    pbias      ref_mid    vddi  sg13_lv_pmos  w=320u l=0.5u ng=20
XRB2P_R  vb2_ref    g2p_ref    vssi  rppd      w=2u   l=2.5u
XCB2_R   vb2_ref    vssi             cap_cmim  w=15u  l=15u
XLD2P_R  vddi       outp_rc    ind_q10  l=4.0n
Voutp_r  outp_rc    outp_ref   0
Cdetp_r  outp_ref   vssi       50f
XMN5_R   x2p_ref    g2p_ref    vssi       vssi  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMN7_R   outp_ref   vddi       x2p_ref    vssi  sg13_lv_nmos  w=30u  l=0.13u  ng=20
XMBC2_R  vb2_ref    vddi       rd2_ref    vssi  sg13_lv_nmos  w=3u   l=0.13u  ng=2
XMB2_R   rd2_ref    vb2_ref    rs2_ref    vssi  sg13_lv_nmos  w=3u   l=0.13u  ng=2
XMD2_R   rs2_ref    vddi       vssi       vssi  sg13_lv_nmos  w=3u   l=0.68u  ng=1

* Mn5 and Mn6 each have 10 fingers for every replica finger
.control
op
let copies = 10
let replica = i(vib2)
let copy = (i(voutp) + i(voutn)) / (2 * copies * replica)
let ratio_p = i(voutp) / i(voutp_r)
let ratio_n = i(voutn) / i(voutp_r)
let ratio = (ratio_p + ratio_n) / 2
let ib2_ua = 1e6 * replica
let id5_ma = 1e3 * i(voutp)
let bias = v(vb2) - v(vssi)
echo "ib2_ua = $&ib2_ua"
echo "id5_ma = $&id5_ma"
echo "vb2_v = $&bias"
echo "copy_ratio = $&copy"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio = $&ratio"
.endc
.end
