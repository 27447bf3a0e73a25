UWB LNA trim DAC settling after code changes, LNA off
* ----------------------------------------------------------------------------
* code_step.sp    Trim DAC outputs through a sequence of codes
* ----------------------------------------------------------------------------
* The bench sets the code sequence c0 to c5, the change times t1 to t5, the
* edge time tedge and the stop time tstop. The dc value of each trim source
* serves the operating points at each code, and the transient follows its pwl.

.include harness.sp

* LNA off, no source
Vsp     sp       sref  dc 0
Vctrl   vctrl_s  vssi  dc 0

* bits of a code
.func bit3(c) {floor(c/8)}
.func bit2(c) {floor(c/4) - 2*floor(c/8)}
.func bit1(c) {floor(c/2) - 2*floor(c/4)}
.func bit0(c) {c - 2*floor(c/2)}

* trim bits through the code sequence
Vtrim3  t3s  vssi  dc 0 pwl(0 {vdd*bit3(c0)}
+ {t1} {vdd*bit3(c0)} {t1+tedge} {vdd*bit3(c1)} {t2} {vdd*bit3(c1)} {t2+tedge} {vdd*bit3(c2)}
+ {t3} {vdd*bit3(c2)} {t3+tedge} {vdd*bit3(c3)} {t4} {vdd*bit3(c3)} {t4+tedge} {vdd*bit3(c4)}
+ {t5} {vdd*bit3(c4)} {t5+tedge} {vdd*bit3(c5)})
Vtrim2  t2s  vssi  dc 0 pwl(0 {vdd*bit2(c0)}
+ {t1} {vdd*bit2(c0)} {t1+tedge} {vdd*bit2(c1)} {t2} {vdd*bit2(c1)} {t2+tedge} {vdd*bit2(c2)}
+ {t3} {vdd*bit2(c2)} {t3+tedge} {vdd*bit2(c3)} {t4} {vdd*bit2(c3)} {t4+tedge} {vdd*bit2(c4)}
+ {t5} {vdd*bit2(c4)} {t5+tedge} {vdd*bit2(c5)})
Vtrim1  t1s  vssi  dc 0 pwl(0 {vdd*bit1(c0)}
+ {t1} {vdd*bit1(c0)} {t1+tedge} {vdd*bit1(c1)} {t2} {vdd*bit1(c1)} {t2+tedge} {vdd*bit1(c2)}
+ {t3} {vdd*bit1(c2)} {t3+tedge} {vdd*bit1(c3)} {t4} {vdd*bit1(c3)} {t4+tedge} {vdd*bit1(c4)}
+ {t5} {vdd*bit1(c4)} {t5+tedge} {vdd*bit1(c5)})
Vtrim0  t0s  vssi  dc 0 pwl(0 {vdd*bit0(c0)}
+ {t1} {vdd*bit0(c0)} {t1+tedge} {vdd*bit0(c1)} {t2} {vdd*bit0(c1)} {t2+tedge} {vdd*bit0(c2)}
+ {t3} {vdd*bit0(c2)} {t3+tedge} {vdd*bit0(c3)} {t4} {vdd*bit0(c3)} {t4+tedge} {vdd*bit0(c4)}
+ {t5} {vdd*bit0(c4)} {t5+tedge} {vdd*bit0(c5)})

.csparam vhigh={vdd}
.csparam stop={tstop}
.save v(xdut.xcore.vb1) v(xdut.xcore.vb2) v(vssi)

.control
* settled outputs at every code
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
  let vb1 = v(xdut.xcore.vb1) - v(vssi)
  let vb2 = v(xdut.xcore.vb2) - v(vssi)
  echo "level_vb1_$code = $&vb1"
  echo "level_vb2_$code = $&vb2"
  destroy
end

* code sequence, 1 ns steps while the LNA is off
setplot const
tran 1n $&stop 0 1n
let vb1 = v(xdut.xcore.vb1) - v(vssi)
let vb2 = v(xdut.xcore.vb2) - v(vssi)
wrdata code_step_wave.txt vb1 vb2
.endc
.end
