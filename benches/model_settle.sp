UWB LNA turn-on settling with a 7.9 GHz tone, ports only
.include fixture.sp

* as the settle bench, with no probe inside the LNA, so that the
* behavioural model can stand in for the transistors
Vsp     sp       sref     dc 0 sin(0 {vs/2} {ftone})
Vctrl   vctrl_s  vssi  pwl(0 0 1n 0 1.1n {vdd})

.save v(vctrl) v(vssi) v(outp) v(outn)
.control
tran 2.5p 31n 0 2.5p
linearize
let vctl = v(vctrl)-v(vssi)
let vout = v(outp)-v(outn)
wrdata model_settle_wave.txt vctl vout
.endc
.end
