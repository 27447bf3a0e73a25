UWB LNA gain curve over the band for the model bench
* ----------------------------------------------------------------------------
* model_band.sp    Gain over 7.2 to 8.5 GHz at one code, written out
* ----------------------------------------------------------------------------
* The same sweep as gain.sp, run on the model and on the transistors.
.include fixture.sp

Vsp     sp       sref     dc 0 ac 0.5
Vctrl   vctrl_s  vssi  {vdd}

.control
ac lin 131 7.2g 8.5g
let gain = db((v(outp)-v(outn))/0.5)
wrdata band_gain.txt gain
.endc
.end
