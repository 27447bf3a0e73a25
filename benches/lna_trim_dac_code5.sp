Trim DAC output currents at code 5 into the stage replicas
* ----------------------------------------------------------------------------
* lna_trim_dac_code5.sp    Trim DAC output currents at code 5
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
* Reference and trim bits, code 5
* ----------------------------------------------------------------------------

Iref     vddi       iref       20u
Rtrim3   trim3      vssi       1k
Rtrim2   trim2      vddi       1k
Rtrim1   trim1      vssi       1k
Rtrim0   trim0      vddi       1k

xdac     iref trim3 trim2 trim1 trim0 ib1 ib2 vddi vssi  lna_trim_dac

* ----------------------------------------------------------------------------
* Stage replicas as loads
* ----------------------------------------------------------------------------

* sizes of Mbc1/Mb1 and Mbc2/Mb2 in the two gain stages
xmbc1    ib1        vddi       rd1        vssi  sg13_lv_nmos  w=1.5u l=0.13u ng=1
xmb1     rd1        ib1        rs1        vssi  sg13_lv_nmos  w=1.5u l=0.13u ng=1
xmd1     rs1        vddi       vssi       vssi  sg13_lv_nmos  w=3u   l=0.68u ng=1
xmbc2    ib2        vddi       rd2        vssi  sg13_lv_nmos  w=3u   l=0.13u ng=2
xmb2     rd2        ib2        rs2        vssi  sg13_lv_nmos  w=3u   l=0.13u ng=2
xmd2     rs2        vddi       vssi       vssi  sg13_lv_nmos  w=3u   l=0.68u ng=1

.control
op
* 20 units of 2.0 uA at code 5
let itarget = 40e-6
let current1 = @n.xmbc1.nsg13_lv_nmos[ids]
let current2 = @n.xmbc2.nsg13_lv_nmos[ids]
let error1 = 100 * abs(current1 / itarget - 1)
let error2 = 100 * abs(current2 / itarget - 1)
let worst = max(error1, error2)
let ib1_ua = 1e6 * current1
let ib2_ua = 1e6 * current2
let vb1 = v(ib1)
let vb2 = v(ib2)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "vb1_v = $&vb1"
echo "vb2_v = $&vb2"
echo "error_pct = $&worst"
.endc
.end
