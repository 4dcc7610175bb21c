kick: base noise current of the enabled LO at its operating point, for the start-up kick
.include ../spice/dband_lo.spice

vcc vcc 0 {vdd}
vtune_drive tune_drive 0 0.6
rtune_drive tune_drive vtune 100
ven en 0 {vdd}
iref vcc iref 0.5m

xlo vcc 0 vtune en iref rfout dband_lo
rload rfout 0 50
iprobe xlo.base_p xlo.base_n dc 0 ac 1

.control
* KLU breaks .noise
option sparse
op
noise v(xlo.base_p, xlo.base_n) iprobe lin 3 65g 75g
setplot noise1

* input-referred current across the bases at 70 GHz, and the standard deviation of a
* white trrandom source with 1 ps steps that has the same one-sided density
let base_noise_pa = inoise_spectrum[1] * 1e12
let kick_sigma_ua = inoise_spectrum[1] / sqrt(2 * 1e-12) * 1e6
print base_noise_pa kick_sigma_ua
.endc
.end
