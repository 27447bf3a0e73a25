UWB LNA gain from 6 to 10 GHz at every trim code
.include fixture.sp

Vsp     sp       sref  dc 0 ac 0.5
Vctrl   vctrl_s  vssi  {vdd}
.csparam vhigh={vdd}

.control
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let number = $code
  let level3 = vhigh*floor(number/8)
  let level2 = vhigh*(floor(number/4) - 2*floor(number/8))
  let level1 = vhigh*(floor(number/2) - 2*floor(number/4))
  let level0 = vhigh*(number - 2*floor(number/2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  ac lin 401 6g 10g
  let gain = db((v(outp)-v(outn))/0.5)
  wrdata sweep_code_$code gain
end
.endc
.end
