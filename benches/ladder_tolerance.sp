UWB LNA input ladder S11 against cap_cmim and Cgs tolerance
* ----------------------------------------------------------------------------
* ladder_tolerance.sp    Ladder S11 over cap_cmim and Cgs spread
* ----------------------------------------------------------------------------
* rppd needs the r3_cmc OSDI model, so the kit's .spiceinit must sit in the
* working folder (make ladder does this).

.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../models/coils.spice
.include ../circuits/lna_match.spice

* ---------------------------------------------------------------- settings
.param cgscale    = 1.0
.param cgs        = 27.4f
.param cgate      = 21.9f
.param rterm      = 315
.temp 27

* ---------------------------------------------------------------- source
* 100 ohm differential, referred to ground
vin     vs    0     dc 0 ac 1
ep      ep    0     vs 0  0.5
en      en    0     vs 0 -0.5
rsp     ep    xp    50
rsn     en    xn    50
vport   xp    rfp   0
vreturn xn    rfn   0

* ---------------------------------------------------------------- ladder
xmatch  rfp rfn g1p g1n s1p s1n vb1 0   lna_match
vb1     vb1   0     0.638

* ---------------------------------------------------------------- gate termination
* Fit of the sg13_lv_nmos w=40u l=0.13u ng=20 gate at 1.2 mA, tt, 27 C, over
* 6.5 to 9.5 GHz. The series C is Cgs and rterm is omega_T*Ls without Ls,
* which stays in the cell. The shunt part (Cgd, Cgb) is scaled with Cgs.
cgsp    g1p   tp    {cgs*cgscale}
rtp     tp    s1p   {rterm}
cgdp    g1p   0     {cgate*cgscale}
cgsn    g1n   tn    {cgs*cgscale}
rtn     tn    s1n   {rterm}
cgdn    g1n   0     {cgate*cgscale}

.control
set num_threads=1
echo "cap_cmim  Cgs   worst S11 over 7.2 to 8.5 GHz (dB)"

* ---------------------------------------------------------------- sweep
foreach kc 0.9 1.0 1.1
  foreach kg 0.96 1.0 1.04
    let area = 1.5e-15*$kc
    alterparam cap_carea = $&area
    alterparam cap_cpara = $kc
    alterparam cgscale = $kg
    reset
    ac lin 131 7.2e9 8.5e9
    let zin = (v(rfp)-v(rfn))/i(vport)
    let s11 = db((zin-100)/(zin+100))
    meas ac worst max s11
    echo "RESULT $kc $kg $&worst"
  end
end
.endc

.end
