UWB LNA output balance with the sources in anti-phase and in phase
* ----------------------------------------------------------------------------
* balance.sp    Output imbalance and common mode to differential gain
* ----------------------------------------------------------------------------
* Each 50 ohm source has an EMF of 0.5 V, first in anti-phase, then in
* phase. The common-mode rejection is the differential output of the first
* run over that of the second, at each frequency.

.include fixture.sp

Vsp     sp       sref     dc 0 ac 0.5
Vctrl   vctrl_s  vssi  {vdd}

.control
* anti-phase: outp against -outn
alter esn gain = -1
ac lin 131 7.2g 8.5g
let ratio = v(outp)/(-v(outn))
let amplitude = abs(db(ratio))
let phase = abs(ph(ratio))*180/pi
let differential = db((v(outp)-v(outn))/0.5)
let amplitude_max = vecmax(amplitude)
let phase_max = vecmax(phase)
echo "amplitude_imbalance_db = $&amplitude_max"
echo "phase_imbalance_deg = $&phase_max"

* in phase
alter esn gain = 1
ac lin 131 7.2g 8.5g
let common = db((v(outp)-v(outn))/0.5)
let rejection = ac1.differential - common
let common_max = vecmax(common)
let rejection_min = vecmin(rejection)
echo "cm_to_dm_db = $&common_max"
echo "cm_rejection_db = $&rejection_min"
.endc
.end
