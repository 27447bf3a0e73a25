Stage 1 replica copy ratio at the nominal bias
* ----------------------------------------------------------------------------
* lna_stage1_ratio.sp    Copy ratio of the stage 1 replica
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

* Eighteen of the trim DAC's self-cascode units on each side, as at
* code 5, so vb1 sees the DAC's own output device at its own density.
Iref     pbias      vssi       45u
XT_DIODE diode_mid  pbias      vddi       vddi  sg13_lv_pmos  w=72u  l=2u   ng=18
XC_DIODE pbias      pbias      diode_mid  vddi  sg13_lv_pmos  w=288u l=0.5u ng=18
XT_OUT   out_mid    pbias      vddi       vddi  sg13_lv_pmos  w=72u  l=2u   ng=18
XC_OUT   ib1        pbias      out_mid    vddi  sg13_lv_pmos  w=288u l=0.5u ng=18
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
XLD1P    vddi       d1p        ind_q10  l=4.3n
XLD1N    vddi       d1n        ind_q10  l=4.3n

xdut     g1p g1n s1p s1n d1p d1n vddi vb1 vddi vssi  lna_stage1

.control
op
let replica = i(vib1)
let ratio_p = i(vs1p) / (26 * replica)
let ratio_n = i(vs1n) / (26 * replica)
let ib1_ua = 1e6 * replica
let id1p_ma = 1e3 * i(vs1p)
let bias = v(vb1)
echo "ib1_ua = $&ib1_ua"
echo "id1p_ma = $&id1p_ma"
echo "vb1_v = $&bias"
echo "ratio_n = $&ratio_n"
echo "ratio = $&ratio_p"
.endc
.end
