core: drawn Colpitts core with its tank, tail filter, tail and doubler load at Vtune = 0.6 V
.include ../spice/dband_lo.spice

* supply and bench drivers
vcc vcc 0 {vdd}
vtune_drive tune_drive 0 0.6
rtune_drive tune_drive vtune 100
ven en_drive 0 pulse(0 {vdd} 20p 20p 20p 1 2)
ren en_drive en 1k
iref vcc iref 0.5m

* tank halves, centre tap ct
xtank base_p ct base_n lo_tank

xcore vcc 0 en vtune base_p base_n ct emit_p emit_n colpitts_core
xfilter emit_p emit_n tail_p tail_n tail_filter
xtail vcc 0 iref en tail_p tail_n tail_mirror

* the doubler's input as load: interstage match, doubler, output match into 50 ohm
xmatch base_p base_n dbase_p dbase_n dbias interstage_match
xdoubler vcc 0 en dbase_p dbase_n dbias col push_push_doubler
xout vcc 0 en col rfout output_match
rload rfout 0 50

* seeded noise to start the oscillation, as in the lo bench
ikick base_p base_n dc 0 trrandom(2 1p 0 6u 0)

.control
save v(emit_p) v(emit_n) v(rfout) v(base_p) v(base_n) v(dbase_p) v(dbase_n)
tran 0.2p 4n 0 0.2p
set wr_vecnames
set wr_singlescale
wrdata core.dat v(emit_p) v(emit_n) v(rfout) v(base_p) v(base_n) v(dbase_p) v(dbase_n)
.endc
.end
