Stage 2 transconductance and tank 2 for the behavioural model
* ----------------------------------------------------------------------------
* model_stage2.sp    Stage 2 gm, its bias law and tank 2
* ----------------------------------------------------------------------------
* The bench sets ibias2 (the stage 2 DAC current of the code) and ilow and
* ihigh (the stage 2 DAC current at codes 0 and 15).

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
Vdrive   vdrive     vssi       dc 0 ac 1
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

* static compression of the differential drain current
setplot const
alter ib2 dc = $&ibias2
dc vdrive -1.2 1.2 0.01
let vgate = v(g2p) - v(g2n)
let idrain = i(voutp) - i(voutn)
wrdata model_stage2_dc.txt vgate idrain
.endc
.end
