UWB LNA trim search in closed loop with the bench detector
* ----------------------------------------------------------------------------
* search_loop.sp    Trim search logic in d_cosim around the LNA
* ----------------------------------------------------------------------------
* The bench sets .param nsign, rref, vs, ftone, threshold_db, pulse_delay
* and tstop, and compiles benches/search_control.sv into
* search_control.vvp in its run folder before each run.

.include harness.sp

* ----------------------------------------------------------------------------
* Controller and trim search
* ----------------------------------------------------------------------------

* Outputs leave the controller 1 ns after its own time. With a shorter delay
* d_cosim cuts the analog step at each output change, and the steps that
* ngspice then rejects would run Icarus backwards (time reversal).
.model control d_cosim simulation="ivlng" sim_args=["search_control.vvp"] delay=1n

* d_cosim holds every output at 0 for the operating point, so trim2 and
* trim1, which reset to 1, leave the controller inverted and are inverted
* back here. The operating point then has code 6.
Acontrol [above_d]
+ [trim3_d ~trim2_d ~trim1_d trim0_d busy_d done_d low_d high_d sample_d start_d rst_d
+  vctrl_d burst_d pulse_d fine_d integrate_d clear_d finish_d] control

* The XSPICE defaults (1 ns edges, 1.0 V high) would leave a trim bit's
* off switch near threshold at a high supply.
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model gate  dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p
.model probe dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

Atrim   [trim3_d trim2_d trim1_d trim0_d]
+       [%vd(t3s vssi) %vd(t2s vssi) %vd(t1s vssi) %vd(t0s vssi)] drive
Actrl   [vctrl_d] [%vd(vctrl_s vssi)] drive
Agates  [burst_d pulse_d fine_d integrate_d clear_d finish_d]
+       [burst_g pulse_g fine_g integrate_g clear_g finish_g] gate
Aprobe  [trim3_d trim2_d trim1_d trim0_d busy_d done_d low_d high_d sample_d above_d]
+       [trim3_p trim2_p trim1_p trim0_p busy_p done_p low_p high_p sample_p above_p] probe

* ----------------------------------------------------------------------------
* Calibration burst and function pulse
* ----------------------------------------------------------------------------

* age is the time since the pulse window's control edge, 1 V a ns, since
* the pulse gate and vctrl_s leave the controller together
Bage    0        age      i = 1m*v(pulse_g)
Cage    age      0        1p
Rage    age      0        1T

Bburst  sp       spulse   v = v(burst_g)*{vs/2}*sin(2*pi*{ftone}*time)
Bpulse  spulse   sref     v = v(pulse_g)*{vs/2}*exp(-0.5*((v(age)-{pulse_delay})/0.4)^2)
+                             *sin(2*pi*{ftone}*(v(age)-{pulse_delay})*1n)

* ----------------------------------------------------------------------------
* Bench detector
* ----------------------------------------------------------------------------

* energy reaches 1 V when the mean square over the 10 ns hold equals that
* of a tone at the threshold gain
.param hold = 10n
.param square_threshold = {(vs/2*pwr(10, threshold_db/20))**2/2}
Benergy 0        energy   i = 1p*v(integrate_g)*v(outp,outn)^2/({square_threshold}*{hold})
Cenergy energy   0        1p
Sclear  energy   0        clear_g  0  clear_switch
.model clear_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

Aabove  [%v(energy)] [above_d] compare
.model compare adc_bridge in_low=1 in_high=1 rise_delay=10p fall_delay=10p

* envelope for the record, mean square over about 0.5 ns
Bpower  0        power    i = 2m*v(outp,outn)^2
Rpower  power    0        1k
Cpower  power    0        0.5p

* ----------------------------------------------------------------------------
* Time step
* ----------------------------------------------------------------------------

.model limiter step_limit
Nlimit  fine_g   0        limiter

.csparam tstop = {tstop}
.save v(outp) v(outn) v(vctrl) v(vssi) v(burst_g) v(pulse_g) v(finish_g) v(power) v(energy)
+ v(trim3_p) v(trim2_p) v(trim1_p) v(trim0_p) v(busy_p) v(done_p) v(low_p) v(high_p)
+ v(sample_p) v(above_p)

.control
stop when v(finish_g) > 0.5
tran 1n $&tstop 0 1n
let vout = v(outp)-v(outn)
let vctl = v(vctrl)-v(vssi)
let envelope = sqrt(abs(v(power)))
let trim3 = v(trim3_p)
let trim2 = v(trim2_p)
let trim1 = v(trim1_p)
let trim0 = v(trim0_p)
let busy = v(busy_p)
let done = v(done_p)
let pinned_low = v(low_p)
let pinned_high = v(high_p)
let sample = v(sample_p)
let above = v(above_p)
let burst = v(burst_g)
let energy = v(energy)
let pulse = v(pulse_g)
let last = time[length(time)-1]
let pulsed = vecmax(pulse)
set run = $curplot
set last = "$&last"
let steps = length(time)
echo "steps = $&steps"

* whole run on a 1 ns grid
setplot new
compose time start=0 stop=$last step=1n
settype time time
setscale time
let trim3 = interpolate({$run}.trim3)
let trim2 = interpolate({$run}.trim2)
let trim1 = interpolate({$run}.trim1)
let trim0 = interpolate({$run}.trim0)
let busy = interpolate({$run}.busy)
let done = interpolate({$run}.done)
let pinned_low = interpolate({$run}.pinned_low)
let pinned_high = interpolate({$run}.pinned_high)
let sample = interpolate({$run}.sample)
let above = interpolate({$run}.above)
let burst = interpolate({$run}.burst)
let energy = interpolate({$run}.energy)
let vctl = interpolate({$run}.vctl)
let envelope = interpolate({$run}.envelope)
set numdgt=6
set wr_singlescale
set wr_vecnames
wrdata search_wave.txt trim3 trim2 trim1 trim0 busy done pinned_low pinned_high
+ sample above burst energy vctl envelope
unset wr_singlescale
unset wr_vecnames
set numdgt=10

* pulse window on the 2.5 ps grid of the function bench
setplot $run
if pulsed > 0.5
  meas tran pulse_at when v(pulse_g)=0.5 rise=1
  let first = pulse_at - 1n
  set first = "$&first"
  setplot new
  compose time start=$first stop=$last step=2.5p
  settype time time
  setscale time
  let vctl = interpolate({$run}.vctl)
  let vout = interpolate({$run}.vout)
  wrdata search_pulse.txt vctl vout
end
.endc
.end
