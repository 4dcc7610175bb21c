lo: whole LO at Vtune = 0.6 V, rfout into 50 ohm
.include ../spice/dband_lo.spice

* supply and bench drivers
vcc vcc 0 {vdd}
vtune_drive tune_drive 0 0.6
rtune_drive tune_drive vtune 100
ven en_drive 0 pulse(0 {vdd} 20p 20p 20p 1 2)
ren en_drive en 1k
iref vcc iref 0.5m

xlo vcc 0 vtune en iref rfout dband_lo
rload rfout 0 50

* seeded noise to start the oscillation, about half the base noise that .noise gives
ikick xlo.base_p xlo.base_n dc 0 trrandom(2 1p 0 6u 0)

.control
save v(vcc) v(xlo.emit_p) v(xlo.emit_n) v(rfout) v(xlo.base_p) v(xlo.base_n) v(xlo.dbase_p) v(xlo.dbase_n) i(vcc)
+ v(xlo.tail_p) v(xlo.tail_n) v(xlo.xtail.degen_p) v(xlo.xtail.degen_n)
tran 0.2p 4n 0 0.2p
meas tran supply_current avg i(vcc) from=3n to=4n
meas tran supply_volts avg v(vcc) from=3n to=4n
let pdc_mw = -supply_current * supply_volts * 1000
print pdc_mw

* tail headroom at its collector's trough, and the base level the varactor oxide sits on
let settled = time ge 3n
let tail_vce = min(v(xlo.tail_p) - v(xlo.xtail.degen_p), v(xlo.tail_n) - v(xlo.xtail.degen_n))
let tail_vce_min_v = vecmin(tail_vce + 10 * (1 - settled))
meas tran base_dc_v avg v(xlo.base_p) from=3n to=4n
let base_peak = max(v(xlo.base_p), v(xlo.base_n))
let base_peak_v = vecmax(base_peak * settled)
print tail_vce_min_v base_dc_v base_peak_v
set wr_vecnames
set wr_singlescale
wrdata lo.dat v(xlo.emit_p) v(xlo.emit_n) v(rfout) v(xlo.base_p) v(xlo.base_n) v(xlo.dbase_p) v(xlo.dbase_n)
.endc
.end
