Trim DAC currents of every code into the stage replicas
* ----------------------------------------------------------------------------
* model_dac.sp    Trim DAC and stage currents for the model
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Package and supply
* ----------------------------------------------------------------------------

Vboard   vdd_board  0          {vdd}
Lpkg     vdd_board  vdd_pkg    3n
Rpkg     vdd_pkg    vddi       1
Cdec     vddi       vssi       350p
Lgnd     vssi       0          1n

* ----------------------------------------------------------------------------
* Reference and trim bits
* ----------------------------------------------------------------------------

Iref     vddi       iref_s     20u
Viref    iref_s     iref       0
Vtrim3   t3s        vssi       0
Vtrim2   t2s        vssi       0
Vtrim1   t1s        vssi       0
Vtrim0   t0s        vssi       0
Rtrim3   t3s        trim3      1k
Rtrim2   t2s        trim2      1k
Rtrim1   t1s        trim1      1k
Rtrim0   t0s        trim0      1k

xdac     iref trim3 trim2 trim1 trim0 ib1 ib2 vddi vssi  lna_trim_dac

* ----------------------------------------------------------------------------
* Stages as the DAC's loads
* ----------------------------------------------------------------------------

* RF gates on their bias node and sources at ground, so each pair carries
* the current that its replica sets
Vib1     ib1        vb1        0
Vib2     ib2        vb2        0
Vd1p     vddi       d1p        0
Vd1n     vddi       d1n        0
Vd2p     vddi       d2p        0
Vd2n     vddi       d2n        0

xstage1  vb1 vb1 vssi vssi d1p d1n vddi vb1 vddi vssi    lna_stage1
xstage2  vb2 vb2 d2p d2n vddi vb2 vddi vssi              lna_stage2

.csparam vhigh={vdd}

.control
* Plain Newton never converges on the DAC and its replicas, so every
* operating point goes straight to gmin stepping, which halves the run.
option noopiter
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
  let dac1 = i(vib1)
  let dac2 = i(vib2)
  let stage1 = (i(vd1p) + i(vd1n))/2
  let stage2 = (i(vd2p) + i(vd2n))/2
  let reference = i(viref)
  let vref = v(iref) - v(vssi)
  echo "dac1_$code = $&dac1"
  echo "dac2_$code = $&dac2"
  echo "stage1_$code = $&stage1"
  echo "stage2_$code = $&stage2"
  echo "iref_$code = $&reference"
  echo "viref_$code = $&vref"
  destroy all
end
.endc
.end
