vce: peak collector-emitter voltage of every npn13G2, tail headroom and every MOS gate oxide, from the en edge and from a vcc ramp
.include ../spice/dband_lo.spice

* supply and bench drivers; the ramp case starts vcc, iref and en from zero, since the
* reference comes from a bias block on the same supply
.param vcc_start={vdd} iref_start=0.5m en_low_end=100p en_high_start=120p
vcc vcc 0 pwl(0 {vcc_start} 100p {vdd})
vtune_drive tune_drive 0 0
rtune_drive tune_drive vtune 100
ven en_drive 0 pwl(0 0 {en_low_end} 0 {en_high_start} {vdd})
ren en_drive en 1k
iref vcc iref pwl(0 {iref_start} 100p 0.5m)

xlo vcc 0 vtune en iref rfout dband_lo
rload rfout 0 50

* tank noise kick, as in the lo bench
ikick xlo.base_p xlo.base_n dc 0 trrandom(2 1p 0 6u 0)

.control
* collector of the tail units, behind the tail filter
set tail_p = xlo.tail_p
set tail_n = xlo.tail_n

save v(vcc) v(iref) v(xlo.emit_p) v(xlo.emit_n) v(xlo.col) v(xlo.dbias) v(xlo.base_p) v(xlo.base_n)
+ v(xlo.xcore.diode) v(xlo.xcore.tune_hi_p) v(xlo.xcore.tune_lo_p) v(xlo.xcore.tune_hi_n) v(xlo.xcore.tune_lo_n)
+ v(xlo.xtail.ref_emit) v(xlo.xtail.degen_p) v(xlo.xtail.degen_n)
+ v($tail_p) v($tail_n) v(en) v(xlo.ct) v(xlo.xcore.en_b) v(xlo.xcore.feed) v(xlo.xtail.en_b)
+ v(xlo.xdoubler.en_b) v(xlo.xdoubler.feed) v(xlo.xout.stand)
set wr_vecnames
set wr_singlescale
set case_names = ( edge_vt0 edge_vt12 ramp_vt0 ramp_vt12 )
set ramps = ( 0 0 1 1 )
set volts = ( 0 1.2 0 1.2 )
set vce_found = ( )
set core_found = ( )
set vox_found = ( )
foreach index 1 2 3 4
    if $ramps[$index] > 0
        alterparam vcc_start=0
        alterparam iref_start=0
        alterparam en_low_end=0
        alterparam en_high_start=100p
    else
        alterparam vcc_start={vdd}
        alterparam iref_start=0.5m
        alterparam en_low_end=100p
        alterparam en_high_start=120p
    end
    reset
    alter vtune_drive dc = $volts[$index]
    tran 0.2p 2.5n 0 0.2p

    * collector-emitter of each npn13G2 at its terminals
    let core = vecmax(max(v(vcc) - v(xlo.emit_p), v(vcc) - v(xlo.emit_n)))
    let tail_vce_p = v($tail_p) - v(xlo.xtail.degen_p)
    let tail_vce_n = v($tail_n) - v(xlo.xtail.degen_n)
    let tail = vecmax(max(tail_vce_p, tail_vce_n))
    let doubler = vecmax(max(v(xlo.col), v(xlo.dbias)))
    let bias = vecmax(max(v(xlo.xcore.diode), v(iref) - v(xlo.xtail.ref_emit)))
    let worst = vecmax(max(max(core, tail), max(doubler, bias)))
    set vce_found = ( $vce_found $&worst )

    * core minimum once oscillating, the saturation margin at the current peak
    let settled = time ge 1.5n
    let core_low = vecmin(min(v(vcc) - v(xlo.emit_p), v(vcc) - v(xlo.emit_n)) + 10 * (1 - settled))
    set core_found = ( $core_found $&core_low )

    * varactor gate oxide: gate on the base, each section's n-well on its own tune node, and
    * source and drain of both on tune_lo
    let oxide_p = max(abs(v(xlo.base_p) - v(xlo.xcore.tune_hi_p)), abs(v(xlo.base_p) - v(xlo.xcore.tune_lo_p)))
    let oxide_n = max(abs(v(xlo.base_n) - v(xlo.xcore.tune_hi_n)), abs(v(xlo.base_n) - v(xlo.xcore.tune_lo_n)))
    let oxide = vecmax(max(oxide_p, oxide_n))
    set vox_found = ( $vox_found $&oxide )
    echo case $case_names[$index]: core $&core tail $&tail doubler $&doubler bias $&bias oxide $&oxide

    * waveforms for the post: tail headroom, emitters, and every MOS terminal net
    let tail_vbc_p = v(iref) - v($tail_p)
    let tail_vbc_n = v(iref) - v($tail_n)
    wrdata vce_$case_names[$index].dat tail_vce_p tail_vce_n tail_vbc_p tail_vbc_n
    + v(xlo.emit_p) v(xlo.emit_n) v(vcc) v(en) v(iref) v(xlo.base_p) v(xlo.base_n) v(xlo.ct)
    + v(xlo.xcore.en_b) v(xlo.xcore.feed) v(xlo.xcore.diode)
    + v(xlo.xcore.tune_hi_p) v(xlo.xcore.tune_lo_p) v(xlo.xcore.tune_hi_n) v(xlo.xcore.tune_lo_n)
    + v(xlo.xtail.en_b) v(xlo.xdoubler.en_b) v(xlo.xdoubler.feed) v(xlo.xout.stand)
    destroy all
end
compose vce_values values $vce_found
compose core_values values $core_found
compose vox_values values $vox_found
let vce_max_v = vecmax(vce_values)
let vce_core_min_v = vecmin(core_values)
let vox_max_v = vecmax(vox_values)
print vce_max_v vce_core_min_v vox_max_v
.endc
.end
