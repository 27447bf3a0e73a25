Stage 2 replica copy ratio at the nominal bias
* ----------------------------------------------------------------------------
* lna_stage2_ratio.sp    Copy ratio of the stage 2 replica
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

* The trim DAC's output at code 5 is 18 self-cascode units of 2.5 uA. The
* same devices, merged, drive vb2 here with the DAC's own output impedance.
Iref     pbias      vssi       45u
XT_DIODE diode_mid  pbias      vddi       vddi  sg13_lv_pmos  w=72u  l=2u   ng=18
XC_DIODE pbias      pbias      diode_mid  vddi  sg13_lv_pmos  w=288u l=0.5u ng=18
XT_OUT   out_mid    pbias      vddi       vddi  sg13_lv_pmos  w=72u  l=2u   ng=18
XC_OUT   ib2        pbias      out_mid    vddi  sg13_lv_pmos  w=288u l=0.5u ng=18
Vib2     ib2        vb2        0

* Rb2 and the bias bypass of the stage 1 tank
XRB2P    vb2        g2p        vssi  rppd      w=2u   l=2.5u
XRB2N    vb2        g2n        vssi  rppd      w=2u   l=2.5u
XCB2     vb2        vssi             cap_cmim  w=15u  l=15u

* ----------------------------------------------------------------------------
* Load coils and stage
* ----------------------------------------------------------------------------

XLD2P    vddi       outp_coil  ind_q10  l=4.6n
XLD2N    vddi       outn_coil  ind_q10  l=4.6n
Voutp    outp_coil  outp       0
Voutn    outn_coil  outn       0
Cdetp    outp       vssi       50f
Cdetn    outn       vssi       50f

xdut     g2p g2n outp outn vddi vb2 vddi vssi  lna_stage2

* Mn5 and Mn6 each have 20 fingers for every replica finger
.control
op
let copies = 20
let replica = i(vib2)
let ratio_p = i(voutp) / (copies * replica)
let ratio_n = i(voutn) / (copies * replica)
let ratio = (ratio_p + ratio_n) / 2
let ib2_ua = 1e6 * replica
let id5_ma = 1e3 * i(voutp)
let bias = v(vb2) - v(vssi)
echo "ib2_ua = $&ib2_ua"
echo "id5_ma = $&id5_ma"
echo "vb2_v = $&bias"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "ratio = $&ratio"
.endc
.end
