UWB LNA turn-on settling with a 7.9 GHz tone
.include fixture.sp

* 400 uV EMF tone throughout, Vctrl rises at 1 ns in 100 ps
Vsp     sp       sref     dc 0 sin(0 {vs/2} {ftone})
Vctrl   vctrl_s  vssi  pwl(0 0 1n 0 1.1n {vdd})

.save v(vctrl) v(vssi) v(outp) v(outn) v(xdut.g1p) v(xdut.g1n) v(xdut.xcore.g2p) v(xdut.xcore.g2n)
.control
tran 2.5p 31n 0 2.5p
linearize
let vctl = v(vctrl)-v(vssi)
let vout = v(outp)-v(outn)
let g1cm = (v(xdut.g1p)+v(xdut.g1n))/2-v(vssi)
let g2cm = (v(xdut.xcore.g2p)+v(xdut.xcore.g2n))/2-v(vssi)
wrdata settle_wave.txt vctl vout g1cm g2cm
.endc
.end
