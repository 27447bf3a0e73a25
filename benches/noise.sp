UWB LNA noise figure across the band
.include fixture.sp

Vsp     sp       sref     dc 0 ac 1
Vctrl   vctrl_s  vssi  {vdd}

.control
noise v(outp,outn) vsp lin 131 7.2g 8.5g
setplot noise1
* inoise refers to v(sp); the differential EMF is twice that
let nf = 10*log10(1 + 4*inoise_spectrum^2/(4*1.380649e-23*290*100))
let nf_max = vecmax(nf)
let nf_mid = nf[70]
echo "nf_max_db = $&nf_max"
echo "nf_7g9_db = $&nf_mid"
.endc
.end
