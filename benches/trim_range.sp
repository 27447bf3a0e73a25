UWB LNA trim range, gain and bias currents against code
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
  op
  let replica1 = @n.xdut.xcore.xstage1.xmb1.nsg13_lv_nmos[ids]
  let stage1 = @n.xdut.xcore.xstage1.xmn1.nsg13_lv_nmos[ids]
  let replica2 = @n.xdut.xcore.xstage2.xmb2.nsg13_lv_nmos[ids]
  let stage2 = @n.xdut.xcore.xstage2.xmn5.nsg13_lv_nmos[ids]
  echo "code_replica1_$code = $&replica1"
  echo "code_stage1_$code = $&stage1"
  echo "code_replica2_$code = $&replica2"
  echo "code_stage2_$code = $&stage2"
  ac lin 1 7.9g 7.9g
  let gain = db((v(outp)-v(outn))/0.5)
  echo "code_gain_$code = $&gain"
end
.endc
.end
