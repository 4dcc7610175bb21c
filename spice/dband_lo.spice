* dband_lo: D-band LO top level, and its tank and tail filter, which the core and C(V) benches place too

* tank halves, centre tap ct
.subckt lo_tank base_p ct base_n
xtank_p base_p ct ind_q15 l=25.65p f0=70g
xtank_n ct base_n ind_q15 l=25.65p f0=70g
.ends lo_tank

* Tail noise filter. With CTP or CTN (tail_mirror) and the tail's own 98 fF, each half
* resonates near 24 GHz, so about 1/7 of the tail's noise current at 70 GHz reaches its
* emitter. 200 pH drops 45 mV of DC; 100 pH took more of the emitter's tap capacitance,
* and 400 pH dropped all of the headroom that the tail gains.
.subckt tail_filter emit_p emit_n tail_p tail_n
xfilter_p emit_p tail_p ind_q15 l=200p f0=70g
xfilter_n emit_n tail_n ind_q15 l=200p f0=70g
.ends tail_filter

.subckt dband_lo vcc vss vtune en iref rfout
xtank base_p ct base_n lo_tank

xcore vcc vss en vtune base_p base_n ct emit_p emit_n colpitts_core
xfilter emit_p emit_n tail_p tail_n tail_filter
xtail vcc vss iref en tail_p tail_n tail_mirror
* The doubler is driven from the bases. An emitter tap delivered a third of the swing
* and its resonant match split the tank into two modes that the core hopped between.
xmatch base_p base_n dbase_p dbase_n dbias interstage_match
xdoubler vcc vss en dbase_p dbase_n dbias col push_push_doubler
xout vcc vss en col rfout output_match
.ends dband_lo
