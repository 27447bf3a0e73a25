UWB LNA two-port mu, differential or common mode
.include fixture.sp

* Port 1 is the source of the fixture, port 2 a 50 ohm termination on each
* output behind a DC block. nsign = -1 drives them differentially, +1 in
* common mode. Port 2 returns to the on-chip ground, where the detector
* sits, unless rchip and rboard swap it to board ground.
Vsp     sp       sref  dc 0 ac 1
Vctrl   vctrl_s  vssi  {vdd}
Rop     outp     op    50
Ron     outn     on    50
Cop     op       tp    1n
Con     on       tn    1n
Vtp     tp       tref  dc 0 ac 0
Vtn     tn       tref  dc 0 ac 0
Rchip   tref     vssi  {rchip}
Rboard  tref     0     {rboard}
.csparam portsign={nsign}

.control
ac dec 50 0.1g 30g
wrdata stability_in.txt v(rfp) v(rfn) v(sp) v(sn) v(sref) v(outp) v(outn) v(op) v(on) v(tref)
alter vsp ac = 0
alter vtp ac = 1
alter vtn ac = $&portsign
ac dec 50 0.1g 30g
wrdata stability_out.txt v(rfp) v(rfn) v(sp) v(sn) v(sref) v(outp) v(outn) v(op) v(on) v(tref)
.endc
.end
