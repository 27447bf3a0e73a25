Stage 2 transconductance and tank 2 for the behavioural model
* ----------------------------------------------------------------------------
* model_stage2.sp    Stage 2 gm, its bias law and tank 2
* ----------------------------------------------------------------------------
* The bench sets ibias2 (the stage 2 DAC current of the code), ilow and
* ihigh (the stage 2 DAC current at codes 0 and 15) and ramp (the final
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

Ib2      vddi       vb2        {ibias2}

* each gate at vb2 plus or minus half of vdrive
* For the compression run, a 7.9 GHz drive in series with the AC source,
* which it leaves alone. Its amplitude steps every 1 ns in 15 equal ratios
* from 1% of {ramp} to {ramp}, so the tank settles within each step.
Vdrive   vdrive_ac  vssi       dc 0 ac 1
Bdrive   vdrive     vdrive_ac  v = {ramp}*pow(10, -2*(1 - min(floor(time/1n), 14)/14))*sin(2*pi*7.9g*time)
Ebiasp   gp_bias    vssi       vb2      vssi  1
Ebiasn   gn_bias    vssi       vb2      vssi  1
Edrivep  g2p        gp_bias    vdrive   vssi  0.5
Edriven  g2n        gn_bias    vdrive   vssi  -0.5

* ----------------------------------------------------------------------------
* Stage, tank and detector
* ----------------------------------------------------------------------------

xstage2  g2p g2n outp_stage outn_stage vddi vb2 vddi vssi  lna_stage2
Voutp    outp       outp_stage  0
Voutn    outn       outn_stage  0

xload2   outp outn vddi vssi                               lna_load2
Cdetp    outp       vssi       50f
Cdetn    outn       vssi       50f

* ----------------------------------------------------------------------------
* Wiring of the macro
* ----------------------------------------------------------------------------

* on the tank's side of the ammeters; the nets ahead of stage 2 are not in
* this bench, so their wiring ends at vssi
xwiring  vssi vssi vssi vssi vssi vssi vssi vssi vssi vssi g2p g2n outp outn vssi  lna_wiring

.csparam ibias2={ibias2}
.csparam ilow={ilow}
.csparam ihigh={ihigh}

.control
* plain Newton fails on the replicas, so gmin stepping starts at once
option noopiter

* operating point and tank at the code
op
let current = (i(voutp) + i(voutn))/2
let drop = v(vddi) - (v(outp) + v(outn))/2
echo "stage_current = $&current"
echo "output_drop = $&drop"
ac lin 401 6g 10g
let vtank = v(outp) - v(outn)
let idrain = i(voutp) - i(voutn)
let vgate = v(g2p) - v(g2n)
wrdata model_stage2_ac.txt vtank idrain vgate
destroy all

* gm against bias current
foreach index 0 1 2 3 4
  setplot const
  let bias = ilow * (ihigh/ilow)^($index/4)
  alter ib2 dc = $&bias
  op
  let current = (i(voutp) + i(voutn))/2
  echo "sweep_current_$index = $&current"
  ac lin 1 7.9g 7.9g
  let gm = abs((i(voutp) - i(voutn))/(v(g2p) - v(g2n)))
  echo "sweep_gm_$index = $&gm"
  destroy all
end

* compression at 7.9 GHz, gate to tank, over the amplitude steps
setplot const
alter ib2 dc = $&ibias2
tran 2.5p 15n 0 2.5p
linearize
let vgate = v(g2p) - v(g2n)
let vtank = v(outp) - v(outn)
wrdata model_stage2_tran.txt vgate vtank
.endc
.end
