UWB LNA output noise by device at 7.2, 7.9 and 8.5 GHz
* ----------------------------------------------------------------------------
* noise_budget.sp    Output noise of every device, for the noise budget
* ----------------------------------------------------------------------------
* The port resistors of the harness are noiseless, so the command bench
* computes the source's share from the gain, at 290 K as the noise figure
* takes it.

.include fixture.sp

Vsp     sp       sref     dc 0 ac 1
Vctrl   vctrl_s  vssi  {vdd}

.control
* A summary at every point makes each noisy device write its own vector to
* noise1. The 0.1 GHz steps hold 7.2, 7.9 and 8.5 GHz at indices 0, 7 and 13.
noise v(outp,outn) vsp lin 14 7.2g 8.5g 1
setplot noise1
set filetype=ascii
write noise_budget.raw all

* noise figure as the noise bench takes it, to check the budget against
let nf = 10*log10(1 + 4*inoise_spectrum^2/(4*1.380649e-23*290*100))
let nf_low  = nf[0]
let nf_mid  = nf[7]
let nf_high = nf[13]
echo "nf_7p2_db = $&nf_low"
echo "nf_7p9_db = $&nf_mid"
echo "nf_8p5_db = $&nf_high"
.endc
.end
