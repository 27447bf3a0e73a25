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
xladder  rfp rfn n1p n1n g1p g1n vb1 vssi                  lna_ladder
xcoils1  n1p n1n g1p g1n s1p s1n vssi                      lna_ladder_coils
xstage1  g1p g1n s1p s1n d1p d1n vddi vb1 vddi vssi        lna_stage1

* Stage 1 drives its own tank. With its drains at vdd instead, the gates
* lose the Miller load that reaches them through the cascodes, and the
* ladder read 0.5 dB above its share of the whole LNA's gain at tt. Stage 2
* is loaded as in the LNA, since tank 1 follows its load.
xload1   d1p d1n g2p g2n vb1 vb2 vddi vssi                 lna_load1
xstage2  g2p g2n outp outn vddi vb2 vddi vssi              lna_stage2
xload2   outp outn vddi vssi                               lna_load2
Cdetp    outp       vssi       50f
Cdetn    outn       vssi       50f

* ----------------------------------------------------------------------------
* Wiring of the macro
* ----------------------------------------------------------------------------

* the ladder and its coils are placed apart from lna_match, so that the
* wiring reaches n1p and n1n
xwiring  rfp rfn n1p n1n g1p g1n s1p s1n d1p d1n g2p g2n outp outn vssi  lna_wiring

.control
* plain Newton fails on the replicas, so gmin stepping starts at once
option noopiter
ac lin 401 6g 10g
let ladder = (v(g1p) - v(g1n))/0.5
wrdata model_ladder_ac.txt ladder
.endc
.end
