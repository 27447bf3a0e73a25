UWB LNA trim search, 7.9 GHz tone with the LNA on
.include fixture.sp

Vsp     sp       sref     dc 0 sin(0 {vs/2} {ftone})
Vctrl   vctrl_s  vssi  {vdd}

.save v(outp) v(outn) v(vddi) v(vssi) i(vboard)
.end
