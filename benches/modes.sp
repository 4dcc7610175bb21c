modes: start-up with a common-mode and with a differential kick, each on its own copy of the LO
.include ../spice/dband_lo.spice

* supply and bench drivers
vcc vcc 0 {vdd}
vtune_drive tune_drive 0 0
ven en_drive 0 pulse(0 {vdd} 20p 20p 20p 1 2)

* two copies: noise plus a common-mode kick, noise plus a differential kick
xlo_cm vcc 0 vtune_cm en_cm iref_cm rfout_cm dband_lo
xlo_dm vcc 0 vtune_dm en_dm iref_dm rfout_dm dband_lo
rtune_cm tune_drive vtune_cm 100
rtune_dm tune_drive vtune_dm 100
ren_cm en_drive en_cm 1k
ren_dm en_drive en_dm 1k
iref_cm vcc iref_cm 0.5m
iref_dm vcc iref_dm 0.5m
rload_cm rfout_cm 0 50
rload_dm rfout_dm 0 50

* base noise as in the startup bench
inoise_cm_p 0 xlo_cm.base_p dc 0 trrandom(2 1p 0 14.8u 0)
inoise_cm_n 0 xlo_cm.base_n dc 0 trrandom(2 1p 0 14.8u 0)
inoise_dm_p 0 xlo_dm.base_p dc 0 trrandom(2 1p 0 14.8u 0)
inoise_dm_n 0 xlo_dm.base_n dc 0 trrandom(2 1p 0 14.8u 0)

* kicks ten times the noise: common mode into ct, differential across the bases
ikick_cm 0 xlo_cm.ct dc 0 trrandom(2 1p 0 105u 0)
ikick_dm xlo_dm.base_n xlo_dm.base_p dc 0 trrandom(2 1p 0 105u 0)

.control
save v(en_cm) v(en_dm) v(xlo_cm.emit_p) v(xlo_cm.emit_n) v(xlo_dm.emit_p) v(xlo_dm.emit_n)
set wr_vecnames
set wr_singlescale
set end_names = ( 0 12 )
set end_volts = ( 0 1.2 )
foreach side 1 2
    alter vtune_drive dc = $end_volts[$side]
    tran 0.2p 3n 0 0.2p
    set file = startup_cm_vt{$end_names[$side]}.dat
    wrdata $file v(xlo_cm.emit_p) v(xlo_cm.emit_n) v(en_cm)
    set file = startup_dm_vt{$end_names[$side]}.dat
    wrdata $file v(xlo_dm.emit_p) v(xlo_dm.emit_n) v(en_dm)
    destroy all
end
.endc
.end
