UWB LNA input match across the band
.include fixture.sp

Vsp     sp       sref     dc 0 ac 0.5
Vctrl   vctrl_s  vssi  {vdd}

.control
ac lin 131 7.2g 8.5g
let iport = ((v(sp)-v(rfp)) - (v(sn)-v(rfn)))/100
let zin = (v(rfp)-v(rfn))/iport
let s11 = db((zin-100)/(zin+100))
let s11_max = vecmax(s11)
let s11_mid = s11[70]
echo "s11_max_db = $&s11_max"
echo "s11_7g9_db = $&s11_mid"
.endc
.end
