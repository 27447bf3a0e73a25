UWB LNA gain across the band
.include fixture.sp

Vsp     sp       sref     dc 0 ac 0.5
Vctrl   vctrl_s  vssi  {vdd}

.control
ac lin 131 7.2g 8.5g
let gain = db((v(outp)-v(outn))/0.5)
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
let gain_mid = gain[70]
echo "gain_min_db = $&gain_min"
echo "gain_max_db = $&gain_max"
echo "gain_7g9_db = $&gain_mid"
.endc
.end
