UWB LNA gain, S11 and noise figure from 6 to 10 GHz
.include fixture.sp

Vsp     sp       sref  dc 0 ac 1
Vctrl   vctrl_s  vssi  {vdd}

.control
ac lin 401 6g 10g
let gain = db((v(outp)-v(outn))/1)
let iport = ((v(sp)-v(rfp)) - (v(sn)-v(rfn)))/100
let zin = (v(rfp)-v(rfn))/iport
let s11 = db((zin-100)/(zin+100))
wrdata curves_ac.txt gain s11
noise v(outp,outn) vsp lin 401 6g 10g
setplot noise1
let nf = 10*log10(1 + 4*inoise_spectrum^2/(4*1.380649e-23*290*100))
wrdata curves_noise.txt nf
.endc
.end
