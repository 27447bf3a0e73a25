UWB LNA gain at a fixed code over the conditions, and against code
* ----------------------------------------------------------------------------
* conditions.sp    Gain at the nominal code and over all 16 codes
* ----------------------------------------------------------------------------
* No trim search: every condition is read at the same code, so that the
* spread that the trim must cover shows directly.

.param code=6 nsign=-1 rref=1e-3
.include fixture.sp
.include ../circuits/lna.spice

Vsp     sp       sref     dc 0 ac 0.5
Vctrl   vctrl_s  vssi  {vdd}
.csparam vhigh={vdd}

.control
* on-state supply current at the nominal code
op
let supply = -1000*i(vboard)
echo "supply_ma = $&supply"

* band at the nominal code
ac lin 131 7.2g 8.5g
let gain = db((v(outp)-v(outn))/0.5)
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
let flatness = gain_max - gain_min
let gain_mid = gain[70]
echo "band_min_db = $&gain_min"
echo "band_max_db = $&gain_max"
echo "flatness_db = $&flatness"
echo "nominal_db = $&gain_mid"
let iport = ((v(sp)-v(rfp)) - (v(sn)-v(rfn)))/100
let zin = (v(rfp)-v(rfn))/iport
let s11 = db((zin-100)/(zin+100))
let s11_max = vecmax(s11)
echo "s11_max_db = $&s11_max"

* noise figure at the nominal code; inoise refers to v(sp), half the EMF
noise v(outp,outn) vsp lin 131 7.2g 8.5g
setplot noise1
let nf = 10*log10(1 + 4*inoise_spectrum^2/(4*1.380649e-23*290*100))
let nf_max = vecmax(nf)
echo "nf_max_db = $&nf_max"

* 7.9 GHz gain at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let number = $code
  let level3 = vhigh*floor(number/8)
  let level2 = vhigh*(floor(number/4) - 2*floor(number/8))
  let level1 = vhigh*(floor(number/2) - 2*floor(number/4))
  let level0 = vhigh*(number - 2*floor(number/2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  ac lin 1 7.9g 7.9g
  let gain = db((v(outp)-v(outn))/0.5)
  echo "code_gain_$code = $&gain"
end
.endc
.end
