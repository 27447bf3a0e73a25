UWB LNA output under a 1 Mbps OOK pulse train
.include fixture.sp

* Symbol n (1 us each) carries bit n of the pattern, LSB first. A one is a
* Gaussian 7.9 GHz pulse of sigma 0.4 ns and {vs} EMF peak, 6 ns after the
* Vctrl edge of its symbol. Vctrl is high for 30 ns of every symbol.
.param pattern=45795 symbols=16 tpulse=7.05n
Bsp     sp       sref  v = {vs/2}
+ * (floor({pattern}/pow(2, floor(time/1u))) - 2*floor({pattern}/pow(2, floor(time/1u) + 1)))
+ * exp(-0.5*((time - 1u*floor(time/1u) - {tpulse})/0.4n)^2)
+ * sin(2*pi*{ftone}*time)
Vctrl   vctrl_s  vssi  pulse(0 {vdd} 1n 100p 100p 30n 1u)

.csparam tend={symbols*1u}
.save v(vctrl) v(vssi) v(outp) v(outn)
.control
tran 25p $&tend 0 2.5p
linearize
let vout = v(outp)-v(outn)
wrdata ook_wave.txt vout
.endc
.end
