UWB LNA with one or two tones, LNA on
.include fixture.sp

* EMF amplitudes vs and vs2 at ftone and ftone2, from t = 0, with the LNA
* on from its operating point
Bsp     sp       sref  v = {vs/2}*sin(2*pi*{ftone}*time) + {vs2/2}*sin(2*pi*{ftone2}*time)
Vctrl   vctrl_s  vssi  {vdd}

.csparam tend={tstop}
.save v(outp) v(outn)
.control
tran 2.5p $&tend 0 2.5p
linearize
let vout = v(outp)-v(outn)
wrdata tone_wave.txt vout
.endc
.end
