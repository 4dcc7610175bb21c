# colpitts_core, drawn about the axis x = 0: p half on the left, n half on the right

# pair (npn13G2, Nx = 1 instances per side, an even count)
set pair_count 8

# tap capacitor
set c2_side 8.2u

# varactor part
set mv_w 20u
set mv_l 0.3u
set mv_ng 20
set cb_side 16.3u
set rt_w 1u
set rt_l 0.7u
set cv_side 26u

# base bias
set rf_w 0.5u
set rf_l 2.5u
set mb_w 320u
set mb_l 0.13u
set mb_ng 32
set mb_rows 2
set qb_count 8
set cd_side 10u
set rc_w 1u
set rc_l 1u

# placement pitches and clearances, um
set npn_pitch_x 7.1
set npn_pitch_y 7.5
set side_gap 1.6
set bus_width 0.4
set ring_gap 2.0

set root [pwd]
set pdk $env(PDK_ROOT)/ihp-sg13g2
set out $root/build/layout
set env(KLAYOUT_PATH) $pdk/libs.tech/klayout

proc fmt {value} { format %.3f $value }

proc rect {type x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $type
}

proc place {cell x y {orient ""}} {
    getcell $cell {*}$orient child 0 0 parent [fmt $x]um [fmt $y]um
}

# Magic drops a label that lies on no paint of the top cell, so each gets a small pad
proc label_at {name type x y} {
    rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $name c $type
}

# Metal of level 1 to 5 is m1 to m5, and TopMetal1 is m6
proc metal {level} { return m$level }

# A via region of n cuts a side, centred on x y, from metal level low up to high. Via1 to Via4
# take the region with 0.1 um of metal around it, and TopVia1 a 0.62 um region in a 1.64 um
# TopMetal1 pad, which its 0.42 um enclosure and the TopMetal1 width ask for.
proc stack {x y low high {nx 2} {ny 2}} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level == 5} {
            set half 0.31
            rect m5 [expr {$x - $half - 0.1}] [expr {$y - $half - 0.1}] [expr {$x + $half + 0.1}] [expr {$y + $half + 0.1}]
            rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            continue
        }
        set half_x [expr {(0.41 * $nx - 0.21) / 2}]
        set half_y [expr {(0.41 * $ny - 0.21) / 2}]
        foreach layer [list [metal $level] [metal [expr {$level + 1}]]] {
            rect $layer [expr {$x - $half_x - 0.1}] [expr {$y - $half_y - 0.1}] [expr {$x + $half_x + 0.1}] [expr {$y + $half_y + 0.1}]
        }
        rect via$level [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
}

proc pcell {name device args} {
    exec klayout -zz -r $::root/layout/pcells.py -rd out=$::out/pcells -rd name=$name -rd device=$device \
        -rd params=[join $args] >@ stdout 2>@ stderr
    gds read $::out/pcells/$name.gds
    uplevel #0 [list source $::out/pcells/$name.tcl]
}

proc um {value} { string map {u ""} $value }

# A left-half x, or its mirror image for the right half (side 1)
proc mx {side x} { expr {$side < 0 ? $x : -$x} }
proc mirror {side} { expr {$side < 0 ? "" : "h"} }

proc draw {} {
    global pcell pair_count qb_count mb_rows npn_pitch_x npn_pitch_y side_gap ring_gap bus_width

    # devices
    gds readonly true
    gds read $::pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    pcell mv nmos w=$::mv_w l=$::mv_l ng=$::mv_ng
    pcell cb cmim w=$::cb_side l=$::cb_side
    pcell c2 cmim w=$::c2_side l=$::c2_side
    pcell cv cmim w=$::cv_side l=$::cv_side
    pcell cd cmim w=$::cd_side l=$::cd_side
    pcell rt rppd w=$::rt_w l=$::rt_l b=0
    pcell rf rppd w=$::rf_w l=$::rf_l b=0
    pcell rc rppd w=$::rc_w l=$::rc_l b=0
    pcell mb pmos w=[expr {[um $::mb_w] / $mb_rows}]u l=$::mb_l ng=[expr {$::mb_ng / $mb_rows}]
    load colpitts_core

    # pair: two columns beside the axis, ABBA along it. Each column carries four buses on Metal3;
    # for the left column from the outside in: base_p, emit_p, emit_n, base_n, and the mirror
    # image on the right. Metal4 straps below the array join each net's two buses.
    set column [expr {$npn_pitch_x / 2}]
    set bus [expr {$bus_width / 2}]
    set top [expr {($pair_count - 1) * $npn_pitch_y}]
    foreach side {-1 1} {
        set cx [expr {$side * $column}]
        for {set row 0} {$row < $pair_count} {incr row} {
            set y [expr {$row * $npn_pitch_y}]
            set own [expr {($row % 4) == 0 || ($row % 4) == 3}]
            place npn13G2 $cx $y [mirror $side]
            set outward [expr {$own ? $side : -$side}]
            set base_x [expr {$cx + $outward * 2.4}]
            set emit_x [expr {$cx + $outward * 0.8}]

            # base: Via1 on the base strip, Metal2 to the bus
            rect m1 [expr {$cx - 0.2}] [expr {$y - 1.26}] [expr {$cx + 0.2}] [expr {$y - 1.02}]
            rect m2 [expr {min($cx, $base_x) - 0.2}] [expr {$y - 1.30}] [expr {max($cx, $base_x) + 0.2}] [expr {$y - 1.03}]
            rect via1 [expr {$cx - 0.1}] [expr {$y - 1.24}] [expr {$cx + 0.1}] [expr {$y - 1.04}]
            rect via2 [expr {$base_x - 0.1}] [expr {$y - 1.265}] [expr {$base_x + 0.1}] [expr {$y - 1.065}]

            # emitter: the cell's Metal2 pad, widened to the bus
            rect m2 [expr {min($cx - 0.925, $emit_x - $bus)}] [expr {$y - 0.5}] [expr {max($cx + 0.925, $emit_x + $bus)}] [expr {$y + 0.5}]
            rect via2 [expr {$emit_x - 0.1}] [expr {$y - 0.305}] [expr {$emit_x + 0.1}] [expr {$y + 0.305}]

            # collector: Metal1 strap to the vcc spine on the axis
            rect m1 [expr {min(0, $cx - 0.925)}] [expr {$y + 1.01}] [expr {max(0, $cx + 0.925)}] [expr {$y + 1.40}]
            rect via1 -0.305 [expr {$y + 1.105}] 0.305 [expr {$y + 1.315}]
        }
    }

    # buses and straps, in the order base_p, base_n, emit_p, emit_n
    set strap_y {-2.2 -3.8 -5.4 -7.0}
    set bus_x [list [list [expr {-$column - 2.4}] [expr {$column - 2.4}]] \
                    [list [expr {-$column + 2.4}] [expr {$column + 2.4}]] \
                    [list [expr {-$column - 0.8}] [expr {$column - 0.8}]] \
                    [list [expr {-$column + 0.8}] [expr {$column + 0.8}]]]
    foreach pair $bus_x y $strap_y {
        lassign $pair left right
        foreach x $pair {
            rect m3 [expr {$x - $bus}] [expr {$y - 0.5}] [expr {$x + $bus}] [expr {$top + 0.5}]
        }
        rect m4 [expr {$left - $bus}] [expr {$y - 0.5}] [expr {$right + $bus}] [expr {$y + 0.5}]
        foreach x $pair {
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.305}] [expr {$x + 0.1}] [expr {$y + 0.305}]
        }
    }

    # vcc spine: Metal2 along the array, Metal4 above it
    rect m2 -0.4 0.9 0.4 [expr {$top + 2.6}]
    stack 0 [expr {$top + 2.2}] 2 4

    # tap capacitor C2 on the axis below the straps: its bottom plate (emit_n) reaches up to the
    # emit_n strap, and its top plate (emit_p) to the emit_p strap through TopVia1
    lassign [lindex $pcell(c2,metal5) 0] - - - c2_m5_top
    lassign [lindex $pcell(c2,mim) 0] - - c2_side
    set c2_x [expr {-$c2_side / 2}]
    set c2_y [expr {[lindex $strap_y 3] + 0.55 - $c2_m5_top}]
    place core_c2 $c2_x $c2_y
    lassign [lindex $bus_x 3] strap_left strap_right
    rect via4 [expr {max($c2_x, $strap_left - $bus + 0.15)}] [expr {[lindex $strap_y 3] + 0.15}] \
        [expr {min($c2_x + $c2_side, $strap_right + $bus - 0.15)}] [expr {[lindex $strap_y 3] + 0.35}]
    stack 0 [lindex $strap_y 2] 4 6
    lassign [lindex $pcell(c2,topmetal1) 0] - - - c2_tm1_top
    rect m6 -0.82 [expr {$c2_y + $c2_tm1_top - 0.5}] 0.82 [lindex $strap_y 2]

    # vtune decoupling CV below C2
    lassign [lindex $pcell(c2,metal5) 0] - c2_m5_bottom
    lassign [lindex $pcell(cv,metal5) 0] cv_m5_left cv_m5_bottom cv_m5_right cv_m5_top
    lassign [lindex $pcell(cv,mim) 0] - - cv_side
    lassign [lindex $pcell(cv,topmetal1) 0] - - - cv_tm1_top
    set cv_x [expr {-$cv_side / 2}]
    set cv_y [expr {$c2_y + $c2_m5_bottom - 1.0 - $cv_m5_top}]
    place core_cv $cv_x $cv_y
    set vtune_y [expr {$cv_y + $cv_tm1_top - 1.0}]
    label_at vtune m6 0 [expr {$cv_y + $cv_side / 2}]

    # varactor part, one per side: CB beside the array, MV above it, RT and the tune node at
    # MV's outer end, and vtune on TopMetal1 round the outside down to CV
    lassign [lindex $pcell(cb,metal5) 0] cb_m5_left cb_m5_bottom cb_m5_right cb_m5_top
    lassign [lindex $pcell(cb,mim) 0] - - cb_side
    lassign [lindex $pcell(cb,topmetal1) 0] cb_tm1_left - - cb_tm1_top
    set edge [expr {-$column - 3.35 - $side_gap}]
    set cb_x [expr {$edge - $cb_m5_right}]
    set cb_y [expr {-9.0 - $cb_m5_bottom}]
    set mv_y [expr {$cb_y + $cb_m5_top + 1.5}]
    lassign [lindex $pcell(mv,activ) 0] mv_left mv_bottom mv_right mv_top
    set fingers $pcell(mv,poly)
    set strips $pcell(mv,metal1)
    set gate_y [expr {$mv_y + $mv_top + 0.33}]

    # The tune node's TopMetal1 pad lines up with the edge of CB's top plate: any smaller
    # overhang breaks the TopMetal1 width rule. The pad may sit under the tune bar of MV.
    set mv_x [expr {$edge - 1.5 - $mv_right}]
    set tune_x [expr {$cb_x + $cb_tm1_left + 0.82}]
    set tune_y [expr {$mv_y - 0.36}]
    set rt_x [expr {min($tune_x, $mv_x + $mv_left) - 0.4 - 1.3}]
    set rt_y [expr {$tune_y + 0.2}]
    lassign [lindex $pcell(rt,metal1) 0] - rt_pin_bottom - rt_pin_top
    lassign [lindex $pcell(rt,metal1) end] - rt_top_bottom - rt_top_top
    lassign $pcell(rt,bbox) - - - rt_extent
    set vtune_pin_y [expr {$rt_y + ($rt_top_bottom + $rt_top_top) / 2}]
    set vtune_x [expr {$rt_x - 1.7}]
    set tie_y [expr {max($mv_y + $mv_top + 1.05, $rt_y + $rt_extent + 0.6, $vtune_pin_y + 1.1)}]
    set emit_stub_y 0.0
    foreach side {-1 1} {
        set base_bus [expr {$side * ($column + 2.4)}]
        set emit_bus [expr {$side * ($column + 0.8)}]

        # CB: bottom plate to the emitter bus on Metal4
        place core_cb [mx $side $cb_x] $cb_y [mirror $side]
        rect m4 [mx $side [expr {$edge - 0.5}]] [expr {$emit_stub_y - 0.5}] [expr {$emit_bus - $side * $bus}] [expr {$emit_stub_y + 0.5}]
        rect via4 [mx $side [expr {$edge - 0.4}]] [expr {$emit_stub_y - 0.4}] [mx $side [expr {$edge - 0.2}]] [expr {$emit_stub_y + 0.4}]
        rect via3 [expr {$emit_bus - 0.1}] [expr {$emit_stub_y - 0.305}] [expr {$emit_bus + 0.1}] [expr {$emit_stub_y + 0.305}]
        label_at [expr {$side < 0 ? "emit_p" : "emit_n"}] m4 [mx $side [expr {$edge + 0.8}]] $emit_stub_y

        # MV: every strip down to the tune bar, every finger up to the gate bar
        place core_mv [mx $side $mv_x] $mv_y [mirror $side]
        foreach strip $strips {
            lassign $strip x1 - x2
            rect m1 [mx $side [expr {$mv_x + $x1}]] [expr {$mv_y - 0.5}] [mx $side [expr {$mv_x + $x2}]] $mv_y
        }
        lassign [lindex $strips end] - - last_strip
        lassign [lindex $strips 0] first_strip
        rect m1 [mx $side [expr {min($tune_x - 0.4, $mv_x + $first_strip)}]] [expr {$mv_y - 0.5}] [mx $side [expr {$mv_x + $last_strip}]] [expr {$mv_y - 0.22}]
        lassign [lindex $fingers 0] first_finger
        lassign [lindex $fingers end] - - last_finger
        rect poly [mx $side [expr {$mv_x + $first_finger}]] [expr {$mv_y + $mv_top + 0.18}] [mx $side [expr {$mv_x + $last_finger}]] [expr {$mv_y + $mv_top + 0.48}]
        rect m1 [mx $side [expr {$mv_x + $first_finger}]] [expr {$gate_y - 0.13}] [mx $side [expr {$edge - 0.5}]] [expr {$gate_y + 0.13}]
        foreach finger $fingers {
            lassign $finger x1 - x2
            set xc [expr {$mv_x + ($x1 + $x2) / 2}]
            rect pc [mx $side [expr {$xc - 0.08}]] [expr {$gate_y - 0.08}] [mx $side [expr {$xc + 0.08}]] [expr {$gate_y + 0.08}]
        }
        stack [mx $side [expr {$edge - 0.9}]] $gate_y 1 3
        rect m3 [mx $side [expr {$edge - 1.3}]] [expr {$gate_y - 0.4}] [expr {$base_bus - $side * $bus}] [expr {$gate_y + 0.4}]
        label_at [expr {$side < 0 ? "base_p" : "base_n"}] m3 [mx $side [expr {$edge + 0.8}]] $gate_y

        # substrate tie along MV, Metal1 out to the ring
        rect psd [mx $side [expr {$mv_x + $mv_left - 0.3}]] [expr {$tie_y - 0.3}] [mx $side [expr {$mv_x + $mv_right}]] [expr {$tie_y + 0.3}]
        rect psc [mx $side [expr {$mv_x + $mv_left - 0.23}]] [expr {$tie_y - 0.23}] [mx $side [expr {$mv_x + $mv_right - 0.07}]] [expr {$tie_y + 0.23}]
        rect m1 [mx $side [expr {$mv_x + $mv_left - 0.23}]] [expr {$tie_y - 0.23}] [mx $side [expr {$mv_x + $mv_right - 0.07}]] [expr {$tie_y + 0.23}]
        set tie_end($side) [mx $side [expr {$mv_x + $mv_left - 0.23}]]

        # tune node: CB's top plate through TopVia1 to the tune bar and RT
        stack [mx $side $tune_x] $tune_y 1 6
        rect m6 [mx $side [expr {$tune_x - 0.82}]] [expr {$cb_y + $cb_tm1_top}] [mx $side [expr {$tune_x + 0.82}]] $tune_y
        place core_rt [mx $side $rt_x] $rt_y [mirror $side]
        rect m1 [mx $side [expr {$rt_x + 0.02}]] [expr {$rt_y + $rt_pin_bottom}] [mx $side $tune_x] [expr {$rt_y + $rt_pin_top}]
        rect m1 [mx $side $vtune_x] [expr {$vtune_pin_y - 0.2}] [mx $side [expr {$rt_x + 0.98}]] [expr {$vtune_pin_y + 0.2}]
        stack [mx $side $vtune_x] $vtune_pin_y 1 6
        rect m6 [mx $side [expr {$vtune_x - 0.82}]] [expr {$vtune_y - 0.82}] [mx $side [expr {$vtune_x + 0.82}]] $vtune_pin_y
        rect m6 [mx $side [expr {$vtune_x - 0.82}]] [expr {$vtune_y - 0.82}] [mx $side [expr {$cv_x + 1.0}]] [expr {$vtune_y + 0.82}]
    }

    # base bias above the array: the QB diodes in one row, the MB rows, then RF and RC on the axis
    set qb_y [expr {$top + $npn_pitch_y + 1.0}]
    set qb_half [expr {$qb_count / 2}]
    set qb_far [expr {$column + ($qb_half - 1) * $npn_pitch_x + 0.925}]
    foreach side {-1 1} {
        for {set index 0} {$index < $qb_half} {incr index} {
            set cx [expr {-$column - $index * $npn_pitch_x}]
            place npn13G2 [mx $side $cx] $qb_y [mirror $side]
            rect m1 [mx $side [expr {$cx + 0.6}]] [expr {$qb_y - 1.26}] [mx $side [expr {$cx + 0.925}]] [expr {$qb_y + 1.25}]
            rect via2 [mx $side [expr {$cx - 0.305}]] [expr {$qb_y - 0.305}] [mx $side [expr {$cx + 0.305}]] [expr {$qb_y + 0.305}]
        }
    }
    rect m1 [expr {-$qb_far}] [expr {$qb_y + 1.01}] $qb_far [expr {$qb_y + 1.40}]

    lassign [lindex $pcell(mb,activ) 0] - - mb_length mb_width
    set mb_x [expr {-$mb_length / 2}]
    set mb_pitch [expr {$mb_width + 1.8}]
    set mb_y0 [expr {$qb_y + 3.78 + 2.5}]
    set mb_last [expr {$mb_y0 + ($mb_rows - 1) * $mb_pitch}]
    set tap_x [expr {$mb_length / 2 + 1.7}]
    set tap_bottom [expr {$mb_y0 - 0.5}]
    set tap_length [expr {$mb_last + $mb_width + 0.78 - $tap_bottom}]
    pcell tap ntap1 w=1u l=${tap_length}u
    lassign [lindex $pcell(mb,poly) 0] first_finger
    lassign [lindex $pcell(mb,poly) end] - - last_finger
    lassign [lindex $pcell(mb,metal1) 1] first_drain
    lassign [lindex $pcell(mb,metal1) end-1] - - last_drain
    for {set row 0} {$row < $mb_rows} {incr row} {
        set y [expr {$mb_y0 + $row * $mb_pitch}]
        set y_top [expr {$y + $mb_width}]
        place core_mb $mb_x $y

        # sources down to the vbias bar; drains up over the poly bar, which they contact
        set index 0
        foreach strip $pcell(mb,metal1) {
            lassign $strip x1 - x2
            set x1 [expr {$mb_x + $x1}]
            set x2 [expr {$mb_x + $x2}]
            if {$index % 2 == 0} {
                rect m1 $x1 [expr {$y - 0.5}] $x2 $y
            } else {
                rect m1 $x1 $y_top $x2 [expr {$y_top + 0.78}]
                rect pc $x1 [expr {$y_top + 0.25}] $x2 [expr {$y_top + 0.41}]
            }
            incr index
        }
        rect m1 [expr {-$tap_x}] [expr {$y - 0.5}] $tap_x [expr {$y - 0.22}]
        rect poly [expr {$mb_x + $first_finger}] [expr {$y_top + 0.18}] [expr {$mb_x + $last_finger}] [expr {$y_top + 0.48}]
        rect m1 [expr {$mb_x + $first_drain}] [expr {$y_top + 0.5}] [expr {$mb_x + $last_drain}] [expr {$y_top + 0.78}]
        stack 0 [expr {$y_top + 0.64}] 1 2 1 1
    }
    rect m2 -0.3 [expr {$qb_y + 1.0}] 0.3 [expr {$mb_last + $mb_width + 0.84}]
    stack 0 [expr {$qb_y + 1.205}] 1 2 1 1
    foreach side {-1 1} {
        place core_tap [expr {$side * $tap_x - 0.5}] $tap_bottom
    }
    rect nwell [expr {-$tap_x - 0.8}] [expr {$tap_bottom - 0.5}] [expr {$tap_x + 0.8}] [expr {$tap_bottom + $tap_length + 0.5}]

    # RF from the vcc spine, RC to ct, and the vbias bar to both taps
    lassign [lindex $pcell(rf,metal1) 0] rf_left - rf_right
    lassign [lindex $pcell(rf,metal1) end] - rf_top_bottom - rf_top
    lassign [lindex $pcell(rc,metal1) 0] rc_left rc_bottom rc_right rc_bottom_top
    lassign [lindex $pcell(rc,metal1) end] - rc_top_bottom - rc_top
    set rf_y [expr {$mb_last + $mb_width + 2.4}]
    place core_rf [expr {-($rf_left + $rf_right) / 2}] $rf_y
    stack 0 [expr {$rf_y - 0.78}] 1 4
    rect m4 -0.4 [expr {$top + 2.2}] 0.4 [expr {$rf_y - 0.78}]
    set rc_y [expr {$rf_y + $rf_top - $rc_bottom + 1.0}]
    place core_rc [expr {-($rc_left + $rc_right) / 2}] $rc_y
    set vbias_y [expr {$rf_y + $rf_top + 0.3}]
    rect m1 [expr {-($rc_right - $rc_left) / 2}] [expr {$rf_y + $rf_top_bottom}] [expr {($rc_right - $rc_left) / 2}] [expr {$rc_y + $rc_bottom_top}]
    stack 0 $vbias_y 1 2 1 1
    rect m2 [expr {-$tap_x - 0.3}] [expr {$vbias_y - 0.2}] [expr {$tap_x + 0.3}] [expr {$vbias_y + 0.2}]
    foreach side {-1 1} {
        rect m1 [expr {$side * $tap_x - 0.42}] [expr {$tap_bottom + $tap_length - 0.2}] [expr {$side * $tap_x + 0.42}] [expr {$vbias_y + 0.2}]
        stack [expr {$side * $tap_x}] $vbias_y 1 2 1 1
    }
    label_at ct m1 0 [expr {$rc_y + ($rc_top_bottom + $rc_top) / 2}]

    # CD left of the MB rows: top plate to the left tap through TopVia1
    lassign [lindex $pcell(cd,metal5) 0] cd_m5_left cd_m5_bottom cd_m5_right cd_m5_top
    lassign [lindex $pcell(cd,mim) 0] - - cd_side
    set cd_x [expr {-$tap_x - 0.5 - 2.6 - $cd_m5_right}]
    set cd_y [expr {$mb_y0 - $cd_m5_bottom}]
    place core_cd $cd_x $cd_y
    set cd_stack_x [expr {$cd_x + $cd_m5_right + 1.2}]
    set cd_stack_y [expr {$cd_y + $cd_side / 2}]
    stack $cd_stack_x $cd_stack_y 1 6
    rect m6 [expr {$cd_x + $cd_side / 2}] [expr {$cd_stack_y - 0.82}] [expr {$cd_stack_x + 0.82}] [expr {$cd_stack_y + 0.82}]
    rect m1 [expr {$cd_stack_x - 0.4}] [expr {$cd_stack_y - 0.4}] [expr {-$tap_x}] [expr {$cd_stack_y + 0.4}]

    label_at vcc m4 0 [expr {$top + 4.0}]

    # substrate ring round everything, tied to vss
    select top cell
    lassign [box values] left bottom right top_edge
    set ring_x [expr {max(-$left, $right) + $ring_gap + 0.5}]
    set ring_bottom [expr {$bottom - $ring_gap - 0.5}]
    set ring_top [expr {$top_edge + $ring_gap + 0.5}]
    foreach {x1 y1 x2 y2} [list [expr {-$ring_x}] $ring_bottom $ring_x $ring_bottom \
                                [expr {-$ring_x}] $ring_top $ring_x $ring_top \
                                [expr {-$ring_x}] $ring_bottom [expr {-$ring_x}] $ring_top \
                                $ring_x $ring_bottom $ring_x $ring_top] {
        rect psd [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    foreach {x1 y1 x2 y2} [list [expr {-$ring_x}] $ring_bottom $ring_x $ring_bottom \
                                [expr {-$ring_x}] $ring_top $ring_x $ring_top \
                                [expr {-$ring_x}] $ring_bottom [expr {-$ring_x}] $ring_top \
                                $ring_x $ring_bottom $ring_x $ring_top] {
        rect psc [expr {$x1 - 0.43}] [expr {$y1 - 0.43}] [expr {$x2 + 0.43}] [expr {$y2 + 0.43}]
        rect m1 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    label_at vss m1 0 $ring_bottom

    # vss taps: MV ties, QB emitters, CV and CD bottom plates
    foreach side {-1 1} {
        rect m1 [expr {$side * $ring_x}] [expr {$tie_y - 0.23}] $tie_end($side) [expr {$tie_y + 0.23}]
        rect m3 [expr {$side * $ring_x}] [expr {$qb_y - 0.5}] 0 [expr {$qb_y + 0.5}]
        stack [expr {$side * $ring_x}] $qb_y 1 3
    }
    set cv_bottom [expr {$cv_y + $cv_m5_bottom}]
    rect m5 [expr {$cv_x + $cv_m5_left}] $ring_bottom [expr {$cv_x + $cv_m5_right}] $cv_bottom
    foreach x {-8 0 8} {
        stack $x $ring_bottom 1 5
    }
    rect m5 [expr {-$ring_x}] [expr {$cd_y + $cd_m5_bottom}] [expr {$cd_x + $cd_m5_left}] [expr {$cd_y + $cd_m5_top}]
    stack [expr {-$ring_x}] $cd_stack_y 1 5
}

if {[catch draw problem]} {
    puts stderr "colpitts_core.tcl: $problem"
    exit 1
}
file mkdir $out
gds write $out/colpitts_core.gds
quit -noprompt
