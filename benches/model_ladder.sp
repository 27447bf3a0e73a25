Input ladder transfer for the behavioural model
* ----------------------------------------------------------------------------
* model_ladder.sp    Ladder transfer from the source EMF to the gates
* ----------------------------------------------------------------------------
* The bench sets ibias1 and ibias2, the DAC currents of the code.

* ----------------------------------------------------------------------------
* Package and supply
* ----------------------------------------------------------------------------

Vboard   vdd_board  0          {vdd}
Lpkg     vdd_board  vdd_pkg    3n
Rpkg     vdd_pkg    vddi       1
Cdec     vddi       vssi       350p
Lgnd     vssi       0          1n

* ----------------------------------------------------------------------------
* 100 ohm source, 1 V differential EMF
* ----------------------------------------------------------------------------

Vsp      sp         0          dc 0 ac 0.5
Vsn      sn         0          dc 0 ac 0.5 180
Rsp      sp         rfp        50  noisy=0
Rsn      sn         rfn        50  noisy=0

* ----------------------------------------------------------------------------
* Ladder into the biased stage 1 gates
* ----------------------------------------------------------------------------

Ib1      vddi       vb1        {ibias1}
Ib2      vddi       vb2        {ibias2}
xmatch   rfp rfn g1p g1n s1p s1n vb1 vssi                  lna_match
xstage1  g1p g1n s1p s1n d1p d1n vddi vb1 vddi vssi        lna_stage1

* Stage 1 drives its own tank. With its drains at vdd instead, the gates
* lose the Miller load that reaches them through the cascodes, and the
* ladder read 0.5 dB above its share of the whole LNA's gain at tt.
xload1   d1p d1n g2p g2n vb1 vb2 vddi vssi                 lna_load1
xstage2  g2p g2n vddi vddi vddi vb2 vddi vssi              lna_stage2

.control
* plain Newton fails on the replicas, so gmin stepping starts at once
option noopiter
ac lin 401 6g 10g
let ladder = (v(g1p) - v(g1n))/0.5
wrdata model_ladder_ac.txt ladder
.endc
.end
