UWB LNA whole-circuit pulse gain after turn-on
.include fixture.sp

* Gaussian 7.9 GHz pulse, 400 uV EMF peak, sigma 0.4 ns (2 ns long),
* centred 6 ns after the Vctrl edge so that it starts 5 ns after it
Bsp     sp       sref     v = {vs/2}*exp(-0.5*((time-{tpulse})/0.4n)^2)*sin(2*pi*{ftone}*(time-{tpulse}))
Vctrl   vctrl_s  vssi  pwl(0 0 1n 0 1.1n {vdd})

.save v(vctrl) v(vssi) v(outp) v(outn)
.control
tran 2.5p 12n 0 2.5p
linearize
let vctl = v(vctrl)-v(vssi)
let vout = v(outp)-v(outn)
wrdata function_wave.txt vctl vout
.endc
.end
