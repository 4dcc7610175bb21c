* dband_lo: D-band LO top level, and its tank, which the core and C(V) benches place too

* tank halves, centre tap ct
.subckt lo_tank base_p ct base_n
xtank_p base_p ct ind_q15 l=35.5p f0=70g
xtank_n ct base_n ind_q15 l=35.5p f0=70g
.ends lo_tank

.subckt dband_lo vcc vss vtune en iref rfout
xtank base_p ct base_n lo_tank

xcore vcc vss en vtune base_p base_n ct emit_p emit_n colpitts_core
xtail vcc vss iref en emit_p emit_n tail_mirror
* The doubler is driven from the bases. An emitter tap delivered a third of the swing
* and its resonant match split the tank into two modes that the core hopped between.
xmatch base_p base_n dbase_p dbase_n dbias interstage_match
xdoubler vcc vss en dbase_p dbase_n dbias col push_push_doubler
xout vcc vss en col rfout output_match
.ends dband_lo
