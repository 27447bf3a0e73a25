UWB LNA average supply power at 3% duty
.include fixture.sp

* no tone; Vctrl high for 30 ns of each 1 us period
Vsp     sp       sref     dc 0
Vctrl   vctrl_s  vssi  pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)

.save v(vctrl) v(vssi) i(vboard)
.control
tran 10p 1.01u 0 1n
let isup = -i(vboard)
let vctl = v(vctrl)-v(vssi)
wrdata power_wave.txt isup vctl
.endc
.end
