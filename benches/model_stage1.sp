Stage 1 transconductance and tank 1 for the behavioural model
* ----------------------------------------------------------------------------
* model_stage1.sp    Stage 1 gm, its bias law and tank 1
* ----------------------------------------------------------------------------
* The bench sets ibias1 and ibias2 (the DAC currents of the code), ilow
* and ihigh (the stage 1 DAC current at codes 0 and 15) and ramp (the final
* differential amplitude of the compression run's drive).

* ----------------------------------------------------------------------------
* Package and supply
* ----------------------------------------------------------------------------

Vboard   vdd_board  0          {vdd}
Lpkg     vdd_board  vdd_pkg    3n
Rpkg     vdd_pkg    vddi       1
Cdec     vddi       vssi       350p
Lgnd     vssi       0          1n

* ----------------------------------------------------------------------------
* Bias and gate drive
* ----------------------------------------------------------------------------

Ib1      vddi       vb1        {ibias1}
Ib2      vddi       vb2        {ibias2}

* each gate at vb1 plus or minus half of vdrive
* For the compression run, a 7.9 GHz drive in series with the AC source,
* which it leaves alone. Its amplitude steps every 1 ns in 15 equal ratios
* from 1% of {ramp} to {ramp}, so the tank settles within each step.
Vdrive   vdrive_ac  vssi       dc 0 ac 1
Bdrive   vdrive     vdrive_ac  v = {ramp}*pow(10, -2*(1 - min(floor(time/1n), 14)/14))*sin(2*pi*7.9g*time)
Ebiasp   gp_bias    vssi       vb1      vssi  1
Ebiasn   gn_bias    vssi       vb1      vssi  1
Edrivep  g1p        gp_bias    vdrive   vssi  0.5
Edriven  g1n        gn_bias    vdrive   vssi  -0.5

* ----------------------------------------------------------------------------
* Stage, degeneration and tank
* ----------------------------------------------------------------------------

* the ladder supplies the degeneration coils, its port terminated
xladder  rfp rfn n1p n1n g1p g1n vb1 vssi                  lna_ladder
xcoils1  n1p n1n g1p g1n s1p s1n vssi                      lna_ladder_coils
Rtermp   rfp        vssi       50
Rtermn   rfn        vssi       50

xstage1  g1p g1n s1p s1n d1p_stage d1n_stage vddi vb1 vddi vssi  lna_stage1
Vd1p     d1p        d1p_stage  0
Vd1n     d1n        d1n_stage  0

* Tank 1 with the stage 2 gates that load it. Stage 2 drives its own tank
* and the detector, because its input follows its load: with its drains at
* vdd, tank 1 read 0.07 dB low at 7.2 GHz and 0.22 dB high at 8.5 GHz
* against the whole LNA at tt.
xload1   d1p d1n g2p g2n vb1 vb2 vddi vssi                 lna_load1
xstage2  g2p g2n outp outn vddi vb2 vddi vssi              lna_stage2
xload2   outp outn vddi vssi                               lna_load2
Cdetp    outp       vssi       50f
Cdetn    outn       vssi       50f

* ----------------------------------------------------------------------------
* Wiring of the macro
* ----------------------------------------------------------------------------

* on the tank's side of the ammeters, which then read the stage's own current
xwiring  rfp rfn n1p n1n g1p g1n s1p s1n d1p d1n g2p g2n outp outn vssi  lna_wiring

.csparam ibias1={ibias1}
.csparam ilow={ilow}
.csparam ihigh={ihigh}

.control
* plain Newton fails on the replicas, so gmin stepping starts at once
option noopiter

* operating point and tank at the code
op
let current = (i(vd1p) + i(vd1n))/2
echo "stage_current = $&current"
ac lin 401 6g 10g
let vtank = v(g2p) - v(g2n)
let idrain = i(vd1p) - i(vd1n)
let vgate = v(g1p) - v(g1n)
wrdata model_stage1_ac.txt vtank idrain vgate
destroy all

* gm against bias current
foreach index 0 1 2 3 4
  setplot const
  let bias = ilow * (ihigh/ilow)^($index/4)
  alter ib1 dc = $&bias
  op
  let current = (i(vd1p) + i(vd1n))/2
  echo "sweep_current_$index = $&current"
  ac lin 1 7.9g 7.9g
  let gm = abs((i(vd1p) - i(vd1n))/(v(g1p) - v(g1n)))
  echo "sweep_gm_$index = $&gm"
  destroy all
end

* compression at 7.9 GHz, gate to tank, over the amplitude steps
setplot const
alter ib1 dc = $&ibias1
tran 2.5p 15n 0 2.5p
linearize
let vgate = v(g1p) - v(g1n)
let vtank = v(g2p) - v(g2n)
wrdata model_stage1_tran.txt vgate vtank
.endc
.end
