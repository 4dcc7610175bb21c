startup: enable to 90% amplitude from the circuit's own noise
.include ../spice/dband_lo.spice

* supply and bench drivers
vcc vcc 0 {vdd}
vtune_drive tune_drive 0 0
rtune_drive tune_drive vtune 100
ven en_drive 0 pulse(0 {vdd} 20p 20p 20p 1 2)
ren en_drive en 1k
iref vcc iref 0.5m

xlo vcc 0 vtune en iref rfout dband_lo
rload rfout 0 50

* base noise, seeded by the run: two grounded sources of 14.8 uA give 10.5 uA across the
* bases, no more than the kick bench's .noise figure (10.7 to 11.3 uA for 1 ps steps)
inoise_p 0 xlo.base_p dc 0 trrandom(2 1p 0 14.8u 0)
inoise_n 0 xlo.base_n dc 0 trrandom(2 1p 0 14.8u 0)

.control
save v(en) v(xlo.emit_p) v(xlo.emit_n)
set wr_vecnames
set wr_singlescale
set end_names = ( 0 12 )
set end_volts = ( 0 1.2 )
foreach side 1 2
    alter vtune_drive dc = $end_volts[$side]
    tran 0.2p 3n 0 0.2p
    set file = startup_vt{$end_names[$side]}.dat
    wrdata $file v(xlo.emit_p) v(xlo.emit_n) v(en)
    destroy all
end
.endc
.end
