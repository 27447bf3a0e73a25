UWB LNA turn-on without a tone for the behavioural model
* ----------------------------------------------------------------------------
* model_turnon.sp    cas, stage currents and supply after the Vctrl edge
* ----------------------------------------------------------------------------
.include fixture.sp

* The stage currents are read from coils that carry them at DC, because the
* top cell has no ammeters. The degeneration coils carry the source
* currents of Mn1/Mn2, and the coils of tank 2 a fixed share of the drain
* currents of Mn7/Mn8, the rest flowing in its loading resistors.

Vsp      sp       sref     dc 0
Vctrl    vctrl_s  vssi     pwl(0 0 1n 0 1.1n {vdd})

.save v(vctrl) v(vssi) v(xdut.xcore.cas) i(vboard)
.save l.xdut.xcoils1.xlsp.l1#branch l.xdut.xcoils1.xlsn.l1#branch
.save l.xdut.xcoils3.xld2p.l1#branch l.xdut.xcoils3.xld2n.l1#branch

.control
* plain Newton fails on the replicas, so gmin stepping starts at once
option noopiter
tran 10p 30.1n 0 10p
linearize
let vctl = v(vctrl) - v(vssi)
let vcas = v(xdut.xcore.cas) - v(vssi)
let stage1 = (l.xdut.xcoils1.xlsp.l1#branch + l.xdut.xcoils1.xlsn.l1#branch)/2
let stage2 = (l.xdut.xcoils3.xld2p.l1#branch + l.xdut.xcoils3.xld2n.l1#branch)/2
let supply = -i(vboard)
wrdata model_turnon_wave.txt vctl vcas stage1 stage2 supply
.endc
.end
