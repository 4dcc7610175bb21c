# colpitts_core in Magic, the p half left of the axis x = 0 and the n half its mirror image

# pair (npn13G2, Nx = 1), one Q1 and one Q2 in each row
set pair_rows 8

# Varactor per side in two sections of 1 um by 1 um fingers (hi above lo), each with a DC block of
# cb_area um^2 a finger, its side on the kit's 5 nm grid
set hi_fingers 14
set lo_fingers 18
set mv_l 1u
set cb_area 25
set cb_hi_side [format %.3fu [expr {round(sqrt($cb_area * $hi_fingers) / 0.005) * 0.005}]]
set cb_lo_side [format %.3fu [expr {round(sqrt($cb_area * $lo_fingers) / 0.005) * 0.005}]]

# tune feeds: hi from vtune and from vcc, lo from vtune and to vss
set rha_w 2u
set rha_l 2.31u
set rhb_w 1u
set rhb_l 11.4u
set rla_w 2u
set rla_l 3.05u
set rlb_w 2u
set rlb_l 7.47u

# tap capacitor and vtune decoupling on the axis
set c2_side 12.5u
set cv_side 10u

# gated base bias
set mi1_w 1u
set mi1_l 0.13u
set mi2_w 4u
set mi2_l 0.13u
set ms_w 80u
set ms_l 0.52u
set ms_ng 10
set mpd_w 1u
set mpd_l 0.13u
set rf_w 5.5u
set rf_l 2.5u
set mb_w 2880u
set mb_l 0.13u
set mb_ng 144
set mb_rows 2
set mb_segments 1
set qb_count 16
set rc_w 2.3u
set rc_l 0.5u
set cm_side 6u

# pair routing, um
set axis_gap 1.0
set emit_inward 1.55
set emit_outward 2.05
set base_inner 1.0
set base_clear 0.8
set base_width 0.3
set emit_width 0.4
set strap_width 0.8
set ring_gap 2.0

# Varactor routing, um. The lo section's bottom and the gap set where the source and drain strips
# fall against the base straps of the outer rows, which they must clear by M1.b.
set section_bottom -2.25
set section_gap 3.95
set feed_gap 0.6

# kit cell npn13G2 about its emitter
set ring_half 3.15
set ring_bottom -3.13
set ring_top 3.58

set root [pwd]
set pdk $env(PDK_ROOT)/ihp-sg13g2
set out $root/build/layout
set env(KLAYOUT_PATH) $pdk/libs.tech/klayout

proc fmt {value} { format %.3f $value }

proc rect {type x1 y1 x2 y2} {
    box values [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
        [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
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

# A PCell of SG13_dev as cell core_NAME; turn=1 among the arguments turns it a quarter turn
# anticlockwise, and its shapes land in pcell(NAME,LAYER)
proc pcell {name device args} {
    set turn 0
    set params {}
    foreach word $args {
        if {$word eq "turn=1"} { set turn 1 } else { lappend params $word }
    }
    exec klayout -zz -r $::root/layout/pcells.py -rd out=$::out/pcells -rd name=$name -rd device=$device \
        -rd params=[join $params] -rd turn=$turn >@ stdout 2>@ stderr
    gds read $::out/pcells/$name.gds
    uplevel #0 [list source $::out/pcells/$name.tcl]
}

proc um {value} { string map {u ""} $value }

# A left-half x, or its mirror image for the right half (side 1)
proc mx {side x} { expr {$side < 0 ? $x : -$x} }
proc mirror {side} { expr {$side < 0 ? "" : "h"} }

# A MOS with its gates joined by a poly bar above the active and contacted at its left end,
# drains (odd stripes) rising to a bar above that and sources (even stripes) left for the caller.
# Returns the device's bottom, and the left edges of its source and drain stripes.
proc mos {cell x top width length fingers} {
    set finger [expr {double($width) / $fingers}]
    set pitch [expr {$length + 0.38}]
    place $cell $x [expr {$top - $finger}]
    set last_gate [expr {$x + 0.34 + ($fingers - 1) * $pitch + $length}]
    rect poly [expr {$x - 0.9}] [expr {$top + 0.18}] $last_gate [expr {$top + 0.48}]
    rect m1 [expr {$x - 1.2}] [expr {$top + 0.2}] [expr {$x - 0.54}] [expr {$top + 0.46}]
    rect pc [expr {$x - 0.75}] [expr {$top + 0.25}] [expr {$x - 0.59}] [expr {$top + 0.41}]
    set sources {}
    set drains {}
    for {set index 0} {$index <= $fingers} {incr index} {
        set left [expr {$x + 0.07 + $index * $pitch}]
        if {$index % 2} {
            lappend drains $left
            rect m1 $left $top [expr {$left + 0.16}] [expr {$top + 0.96}]
        } else {
            lappend sources $left
        }
    }
    rect m1 [lindex $drains 0] [expr {$top + 0.7}] [expr {[lindex $drains end] + 0.16}] [expr {$top + 0.96}]
    return [list [expr {$top - $finger}] $sources $drains]
}

proc draw {} {
    global pcell pair_rows ring_half ring_bottom ring_top axis_gap emit_inward emit_outward base_inner base_clear \
        base_width emit_width strap_width ring_gap qb_count mb_rows mb_segments section_bottom section_gap feed_gap

    # devices
    gds readonly true
    gds read $::pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
    foreach section {lo hi} {
        set fingers [set ::${section}_fingers]
        set plate [set ::cb_${section}_side]
        pcell mv_$section pmos w=${fingers}u l=$::mv_l ng=$fingers turn=1
        pcell cb_$section cmim w=$plate l=$plate
        lassign [lindex $pcell(mv_$section,activ) 0] - - - active_length
        pcell tap_$section ntap1 w=1u l=${active_length}u
    }
    foreach resistor {rha rhb rla rlb} {
        pcell $resistor rppd w=[set ::${resistor}_w] l=[set ::${resistor}_l] b=0
    }
    pcell c2 cmim w=$::c2_side l=$::c2_side
    pcell cv cmim w=$::cv_side l=$::cv_side
    pcell cm cmim w=$::cm_side l=$::cm_side
    pcell rf rppd w=$::rf_w l=$::rf_l b=0
    pcell rc rppd w=$::rc_w l=$::rc_l b=0
    pcell mb pmos w=[expr {[um $::mb_w] / $mb_rows / $mb_segments}]u l=$::mb_l ng=[expr {$::mb_ng / $mb_rows / $mb_segments}]
    pcell ms pmos w=$::ms_w l=$::ms_l ng=$::ms_ng
    pcell mi1 pmos w=$::mi1_w l=$::mi1_l ng=1
    pcell mi2 nmos w=$::mi2_w l=$::mi2_l ng=1
    pcell mpd nmos w=$::mpd_w l=$::mpd_l ng=1
    load colpitts_core

    # Pair: two columns beside the axis, rings abutting along each column, ABBA along it. A cell
    # of its own half (Q1 on the left, Q2 on the right) takes its base and emitter outwards to
    # the outer buses, the other kind inwards to the buses beside the axis, so no bus runs over a
    # cell of the other half. Bases run on Metal2 and emitters on Metal4, a pair of levels apart.
    set column [expr {$ring_half + $axis_gap / 2}]
    set pitch [expr {$ring_top - $ring_bottom}]
    set top_row [expr {($pair_rows - 1) * $pitch}]
    set array_top [expr {$top_row + $ring_top}]
    set qb_y [expr {$array_top + 1.5 - $ring_bottom}]
    set base_far [expr {$column + $ring_half + $base_clear}]
    set emit_far [expr {$column + $emit_outward}]
    set emit_near [expr {$column - $emit_inward}]
    set half_base [expr {$base_width / 2}]
    set half_emit [expr {$emit_width / 2}]
    foreach side {-1 1} {
        set cx [expr {$side * $column}]
        for {set row 0} {$row < $pair_rows} {incr row} {
            set y [expr {$row * $pitch}]
            set own [expr {($row % 4) == 0 || ($row % 4) == 3}]
            set net [expr {($side < 0) == $own ? "p" : "n"}]
            place npn13G2 $cx $y [mirror $side]
            set base_x [expr {$side * ($own ? $base_far : $base_inner)}]
            set emit_x [expr {$side * ($own ? $emit_far : $emit_near)}]
            set outward [expr {$own ? $side : -$side}]
            lappend base_rows($net,$base_x) [expr {$y - 1.26}] [expr {$y - 1.02}]
            lappend emit_rows($net,$emit_x) [expr {$y + 0.3}]

            # base: Metal1 along the base bar out to the bus
            rect m1 $cx [expr {$y - 1.26}] [expr {$base_x + $outward * 0.2}] [expr {$y - 1.02}]
            rect via1 [expr {$base_x - 0.1}] [expr {$y - 1.24}] [expr {$base_x + 0.1}] [expr {$y - 1.04}]

            # emitter: a narrow Metal2 tongue from the plate, up to Metal4 past its edge
            rect m2 $cx [expr {$y - 0.3}] [expr {$emit_x + $outward * 0.3}] [expr {$y + 0.3}]
            rect m3 [expr {$emit_x - 0.3}] [expr {$y - 0.3}] [expr {$emit_x + 0.3}] [expr {$y + 0.3}]
            rect via2 [expr {$emit_x - 0.2}] [expr {$y - 0.2}] [expr {$emit_x + 0.2}] [expr {$y + 0.2}]
            rect via3 [expr {$emit_x - 0.2}] [expr {$y - 0.2}] [expr {$emit_x + 0.2}] [expr {$y + 0.2}]

            # collector: Metal1 strap to the vcc spine on the axis
            rect m1 0 [expr {$y + 1.01}] [expr {$cx + $side * 0.925}] [expr {$y + 1.40}]
        }
    }

    # vcc spine: Metal1 along the axis, Metal5 above it, a via stack at each row
    rect m1 -0.35 1.01 0.35 [expr {$top_row + 1.40}]
    for {set row 0} {$row < $pair_rows} {incr row} {
        stack 0 [expr {$row * $pitch + 1.205}] 1 5 2 1
    }

    # Bases join at the middle of the array in Metal3, which every base bus passes anyway, and
    # emitters below it in Metal5, each pair of buses by one strap across the axis. C2 and CV hang
    # below the emitter straps on the axis.
    set middle [expr {($pair_rows / 2 - 0.5) * $pitch}]
    set strap_y(p,base) [expr {$middle - 0.65}]
    set strap_y(n,base) [expr {$middle + 0.65}]
    set strap_y(p,emit) [expr {$ring_bottom - 1.2}]
    set strap_y(n,emit) [expr {$strap_y(p,emit) - 1.8}]
    foreach net {p n} {
        set y $strap_y($net,base)
        set ends {}
        foreach key [array names base_rows $net,*] {
            set x [lindex [split $key ,] 1]
            lappend ends $x
            set low [tcl::mathfunc::min {*}$base_rows($key) [expr {$y - 0.25}]]
            set high [tcl::mathfunc::max {*}$base_rows($key) [expr {$y + 0.25}]]
            rect m2 [expr {$x - $half_base}] $low [expr {$x + $half_base}] $high
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        set ends [lsort -real $ends]
        rect m3 [expr {[lindex $ends 0] - $half_base}] [expr {$y - 0.25}] [expr {[lindex $ends end] + $half_base}] [expr {$y + 0.25}]

        set y $strap_y($net,emit)
        set ends {}
        foreach key [array names emit_rows $net,*] {
            set x [lindex [split $key ,] 1]
            lappend ends $x
            set high [tcl::mathfunc::max {*}$emit_rows($key)]
            rect m4 [expr {$x - $half_emit}] [expr {$y - $strap_width / 2}] [expr {$x + $half_emit}] $high
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
        }
        set emit_strap($net) [lsort -real $ends]
    }

    # Varactor sections along the outer base bus, lo from the bottom row up and hi above it, each
    # turned along the array with its gate bar under the bus. Between the active and the n-well
    # tie a Metal1 column joins the sources and drains of both sections to lo's tie. Left of the
    # ties stand the tune stack, the feed column and the vtune run, then the two DC blocks with
    # their bottom plates joined, lo on the emitter strap and hi above it.
    lassign [lindex $pcell(mv_lo,activ) 0] mv_left - mv_right
    set active_right [expr {-$base_far - 0.31}]
    set active_left [expr {$active_right - ($mv_right - $mv_left)}]
    set mv_x [expr {$active_right - $mv_right}]
    set tap_x [expr {$active_left - 2.0}]
    set tune_x [expr {$tap_x - 1.0}]
    set source_left [expr {$active_left - 0.75}]
    set source_right [expr {$active_left - 0.5}]
    set section_y(lo) $section_bottom
    lassign [lindex $pcell(mv_lo,activ) 0] - - - span(lo)
    lassign [lindex $pcell(mv_hi,activ) 0] - - - span(hi)
    set section_y(hi) [expr {$section_y(lo) + $span(lo) + $section_gap}]
    set column_bottom [expr {$section_y(lo) + [lindex $pcell(mv_lo,metal1) 0 1]}]
    set column_top [expr {$section_y(hi) + [lindex $pcell(mv_hi,metal1) end 3]}]
    set straps $base_rows(p,[expr {-$base_far}])
    foreach section {lo hi} {
        foreach strip $pcell(mv_$section,metal1) {
            lassign $strip - y1 - y2
            foreach {low high} $straps {
                if {$section_y($section) + $y1 < $high + 0.15 && $section_y($section) + $y2 > $low - 0.15} {
                    error "a source or drain strip of section $section at [fmt [expr {$section_y($section) + $y1}]] meets the base strap at [fmt $low]"
                }
            }
        }
    }

    # feeds: right edges in one column, each pair's tune heads facing each other across feed_gap
    set feed_right [expr {$tune_x - 0.9}]
    foreach resistor {rha rhb rla rlb} {
        lassign $pcell($resistor,bbox) - bbox_bottom($resistor) bbox_right bbox_top($resistor)
        set res_x($resistor) [expr {$feed_right - $bbox_right}]
        set head_left($resistor) [expr {$res_x($resistor) + [lindex $pcell($resistor,metal1) 0 0]}]
        set head_right($resistor) [expr {$res_x($resistor) + [lindex $pcell($resistor,metal1) 0 2]}]
        lassign [lindex $pcell($resistor,metal1) 0] - low_bottom($resistor) - low_top($resistor)
        lassign [lindex $pcell($resistor,metal1) end] - high_bottom($resistor) - high_top($resistor)
    }
    set feed_left [tcl::mathfunc::min $head_left(rha) $head_left(rla) $head_left(rlb)]
    foreach {low high} {rlb rla rha rhb} {
        set feed_pitch($high) [expr {$bbox_top($low) + $feed_gap - $bbox_bottom($high)}]
        set feed_joint($high) [expr {($high_bottom($low) + $high_top($low) + 2 * $feed_pitch($high) + $low_bottom($high) + $low_top($high)) / 4}]
    }
    set vtune_x [expr {$feed_left - 0.2 - 1.0}]

    # DC blocks right-aligned beside the vtune run, lo's bottom on the lower emitter strap's edge
    set cb_edge [expr {$vtune_x - 0.8}]
    set cb_bottom [expr {$strap_y(n,emit) - $strap_width / 2}]
    foreach section {lo hi} {
        lassign [lindex $pcell(cb_$section,metal5) 0] - m5_bottom m5_right m5_top
        lassign [lindex $pcell(cb_$section,topmetal1) 0] - tm1_bottom tm1_right tm1_top
        set cb_x($section) [expr {$cb_edge - $m5_right}]
        set cb_y($section) [expr {$cb_bottom - $m5_bottom}]
        set plate_right($section) [expr {$cb_x($section) + $tm1_right}]
        set plate_low($section) [expr {$cb_y($section) + $tm1_bottom}]
        set plate_high($section) [expr {$cb_y($section) + $tm1_top}]
        set cb_bottom [expr {$cb_y($section) + $m5_top}]
    }

    # Tune nodes: lo at the joint of RLB and RLA from the bottom row up, hi low on its tie so that
    # its TopMetal1 strip keeps 1.64 um inside the hi plate (TM1.b)
    set res_y(rlb) $section_y(lo)
    set res_y(rla) [expr {$res_y(rlb) + $feed_pitch(rla)}]
    set tune_y(lo) [expr {$res_y(rlb) + $feed_joint(rla)}]
    set tune_y(hi) [expr {min($section_y(hi) + 1.5, $plate_high(hi) - 1.64 - 0.82)}]
    set res_y(rha) [expr {$tune_y(hi) - $feed_joint(rhb)}]
    set res_y(rhb) [expr {$res_y(rha) + $feed_pitch(rhb)}]
    set vtune_y [expr {($res_y(rla) + $high_top(rla) + $res_y(rha) + $low_bottom(rha)) / 2}]
    foreach section {lo hi} {
        if {$tune_y($section) - 0.82 < $plate_low($section) + 1.64 || $tune_y($section) + 0.82 > $plate_high($section) - 1.64 ||
            $tune_y($section) < $section_y($section) + 0.6 || $tune_y($section) > $section_y($section) + $span($section) - 0.6} {
            error "tune strip of section $section at [fmt $tune_y($section)] fits neither its plate nor its tie"
        }
    }

    foreach side {-1 1} {
        foreach section {lo hi} {
            set y0 $section_y($section)
            place core_mv_$section [mx $side $mv_x] $y0 [mirror $side]

            # Gates: each finger runs on past the active to a contact of its own under a Metal1
            # bar, with one via to the base bus per finger. A poly bar joining the fingers would
            # add about 2 fF on the base, most of it to the n-well.
            lassign [lindex $pcell(mv_$section,poly) 0] - first_gate
            lassign [lindex $pcell(mv_$section,poly) end] - - - last_gate
            set bar [expr {$active_right + 0.31}]
            rect m1 [mx $side [expr {$bar - 0.13}]] [expr {$y0 + $first_gate}] [mx $side [expr {$bar + 0.13}]] [expr {$y0 + $last_gate}]
            foreach finger $pcell(mv_$section,poly) {
                lassign $finger - y1 - y2
                set y [expr {$y0 + ($y1 + $y2) / 2}]
                rect poly [mx $side $active_right] [expr {$y0 + $y1}] [mx $side [expr {$bar + 0.15}]] [expr {$y0 + $y2}]
                rect pc [mx $side [expr {$bar - 0.08}]] [expr {$y - 0.08}] [mx $side [expr {$bar + 0.08}]] [expr {$y + 0.08}]
                set clear 1
                foreach base_y $base_rows(p,[expr {-$base_far}]) {
                    if {abs($base_y + 0.12 - $y) < 0.45} { set clear 0 }
                }
                if {$clear} {
                    rect via1 [mx $side [expr {$bar - 0.1}]] [expr {$y - 0.1}] [mx $side [expr {$bar + 0.1}]] [expr {$y + 0.1}]
                }
            }

            # sources and drains out to the column, clear of the tie's Metal1
            foreach strip $pcell(mv_$section,metal1) {
                lassign $strip - y1 - y2
                rect m1 [mx $side $source_left] [expr {$y0 + $y1}] [mx $side $active_left] [expr {$y0 + $y2}]
            }
            place core_tap_$section [mx $side [expr {$side < 0 ? $tap_x : $tap_x + 1.0}]] $y0
            rect nwell [mx $side [expr {$tap_x - 0.24}]] [expr {$y0 - 0.31}] [mx $side [expr {$active_right + 0.31}]] [expr {$y0 + $span($section) + 0.31}]

            # tie to the tune stack and on to the feeds, stack up to the block's top plate; lo's
            # tie reaches on to the source and drain column
            set y $tune_y($section)
            set tie_end [expr {$section eq "lo" ? $source_right : $tap_x + 0.5}]
            stack [mx $side $tune_x] $y 1 6
            rect m1 [mx $side [expr {$feed_right - 1.0}]] [expr {$y - 0.4}] [mx $side $tie_end] [expr {$y + 0.4}]
            place core_cb_$section [mx $side $cb_x($section)] $cb_y($section) [mirror $side]
            rect m6 [mx $side [expr {$plate_right($section) - 1.0}]] [expr {$y - 0.82}] [mx $side $tune_x] [expr {$y + 0.82}]
        }

        # source and drain column, on tune_lo
        rect m1 [mx $side $source_left] $column_bottom [mx $side $source_right] $column_top

        # feeds, and the tune heads of each pair joined over feed_gap
        foreach resistor {rha rhb rla rlb} {
            place core_$resistor [mx $side $res_x($resistor)] $res_y($resistor) [mirror $side]
        }
        foreach {low high} {rlb rla rha rhb} {
            rect m1 [mx $side [expr {$feed_right - 1.18}]] [expr {$res_y($low) + $high_bottom($low)}] \
                [mx $side [expr {$feed_right - 0.22}]] [expr {$res_y($high) + $low_top($high)}]
        }

        # RLB's far head down to the substrate ring (drawn last)
        set vss_x($side) [mx $side [expr {($head_left(rlb) + $head_right(rlb)) / 2}]]
        set vss_from [expr {$res_y(rlb) + $low_top(rlb)}]

        # vtune: RLA's and RHA's far heads joined along the column's outer edge, then a Metal3 run
        # down to CV on the axis
        rect m1 [mx $side $head_left(rla)] [expr {$res_y(rla) + $high_bottom(rla)}] [mx $side [expr {$head_left(rla) + 0.6}]] [expr {$res_y(rha) + $low_top(rha)}]
        rect m1 [mx $side $vtune_x] [expr {$vtune_y - 0.2}] [mx $side [expr {$head_left(rla) + 0.6}]] [expr {$vtune_y + 0.2}]
        stack [mx $side $vtune_x] $vtune_y 1 3 1 1

        # RHB's far head up on Metal4 past the top of the array, then in Metal5 to the vcc spine
        set vcc_x [mx $side [expr {($head_left(rhb) + $head_right(rhb)) / 2}]]
        set vcc_from [expr {$res_y(rhb) + ($high_bottom(rhb) + $high_top(rhb)) / 2}]
        set vcc_y [expr {$array_top + 0.75}]
        stack $vcc_x $vcc_from 1 4 1 1
        rect m4 [expr {$vcc_x - 0.2}] $vcc_from [expr {$vcc_x + 0.2}] $vcc_y
        stack $vcc_x $vcc_y 4 5 1 1
        rect m5 $vcc_x [expr {$vcc_y - 0.2}] 0 [expr {$vcc_y + 0.2}]
    }

    # emitter straps, each out to its own DC blocks' bottom plates
    set y $strap_y(p,emit)
    rect m5 [expr {$cb_edge - 0.5}] [expr {$y - $strap_width / 2}] [expr {[lindex $emit_strap(p) end] + 0.3}] [expr {$y + $strap_width / 2}]
    set y $strap_y(n,emit)
    rect m5 [expr {[lindex $emit_strap(n) 0] - 0.3}] [expr {$y - $strap_width / 2}] [expr {-$cb_edge + 0.5}] [expr {$y + $strap_width / 2}]

    # C2 on the axis: bottom plate (emit_n) on the lower strap, top plate up to the emit_p strap
    lassign [lindex $pcell(c2,metal5) 0] - c2_m5_bottom - c2_m5_top
    lassign [lindex $pcell(c2,mim) 0] - - c2_side
    lassign [lindex $pcell(c2,topmetal1) 0] - - - c2_tm1_top
    set c2_x [expr {-$c2_side / 2}]
    set c2_y [expr {$strap_y(n,emit) + $strap_width / 2 - $c2_m5_top}]
    place core_c2 $c2_x $c2_y
    stack 0 $strap_y(p,emit) 5 6
    rect m6 -0.82 [expr {$c2_y + $c2_tm1_top - 0.5}] 0.82 $strap_y(p,emit)

    # CV below C2, vtune reaching its top plate from both sides
    lassign [lindex $pcell(cv,metal5) 0] cv_m5_left cv_m5_bottom cv_m5_right cv_m5_top
    lassign [lindex $pcell(cv,mim) 0] - - cv_side
    lassign [lindex $pcell(cv,topmetal1) 0] cv_tm1_left
    set cv_x [expr {-$cv_side / 2}]
    set cv_y [expr {$c2_y + $c2_m5_bottom - 1.5 - $cv_m5_top}]
    place core_cv $cv_x $cv_y
    set cv_middle [expr {$cv_y + $cv_side / 2}]
    foreach side {-1 1} {
        set x [mx $side [expr {$cv_x + $cv_m5_left - 1.01}]]
        set run [mx $side $vtune_x]
        rect m3 [expr {$run - 0.2}] $cv_middle [expr {$run + 0.2}] $vtune_y
        rect m3 $run [expr {$cv_middle - 0.2}] $x [expr {$cv_middle + 0.2}]
        stack $x $cv_middle 3 6
        rect m6 $x [expr {$cv_middle - 0.82}] [mx $side [expr {$cv_x + $cv_tm1_left + 0.5}]] [expr {$cv_middle + 0.82}]
    }
    label_at vtune m6 0 $cv_middle

    # pair ports
    label_at base_p m3 [expr {-$base_far / 2}] $strap_y(p,base)
    label_at base_n m3 [expr {$base_far / 2}] $strap_y(n,base)
    label_at emit_p m5 [expr {($cb_edge - $base_far) / 2}] $strap_y(p,emit)
    label_at emit_n m5 [expr {-($cb_edge - $base_far) / 2}] $strap_y(n,emit)

    # Base bias above the array: the QB diodes in one row with rings abutting, the MB rows, then
    # RF and RC on the axis and the en switch on top
    set qb_half [expr {$qb_count / 2}]
    set qb_far [expr {(2 * $qb_half - 1) * $ring_half + 0.925}]
    foreach side {-1 1} {
        for {set index 0} {$index < $qb_half} {incr index} {
            set cx [expr {-(2 * $index + 1) * $ring_half}]
            place npn13G2 [mx $side $cx] $qb_y [mirror $side]
            rect m1 [mx $side [expr {$cx + 0.6}]] [expr {$qb_y - 1.26}] [mx $side [expr {$cx + 0.925}]] [expr {$qb_y + 1.25}]
            rect via2 [mx $side [expr {$cx - 0.305}]] [expr {$qb_y - 0.305}] [mx $side [expr {$cx + 0.305}]] [expr {$qb_y + 0.305}]
        }
    }
    rect m1 [expr {-$qb_far}] [expr {$qb_y + 1.01}] $qb_far [expr {$qb_y + 1.40}]

    # MB: each row in segments with an n-well tie to ct between them and at either end, so that no
    # pmos lies more than 20 um from a tie (LU.a)
    lassign [lindex $pcell(mb,activ) 0] - - mb_length mb_width
    set segment_pitch [expr {$mb_length + 3.4}]
    set mb_pitch [expr {$mb_width + 1.8}]
    set mb_y0 [expr {$qb_y + $ring_top + 2.5}]
    set mb_last [expr {$mb_y0 + ($mb_rows - 1) * $mb_pitch}]
    set mb_tap_x [expr {$mb_segments * $segment_pitch / 2}]
    set tap_bottom [expr {$mb_y0 - 0.5}]
    set tap_length [expr {$mb_last + $mb_width + 0.78 - $tap_bottom}]
    pcell ct_tap ntap1 w=1u l=${tap_length}u
    pcell middle_tap ntap1 w=1u l=${mb_width}u
    lassign [lindex $pcell(mb,poly) 0] first_finger
    lassign [lindex $pcell(mb,poly) end] - - last_finger
    lassign [lindex $pcell(mb,metal1) 1] first_drain
    lassign [lindex $pcell(mb,metal1) end-1] - - last_drain
    set segments {}
    for {set segment 0} {$segment < $mb_segments} {incr segment} {
        lappend segments [expr {($segment - ($mb_segments - 1) / 2.0) * $segment_pitch - $mb_length / 2}]
    }
    for {set row 0} {$row < $mb_rows} {incr row} {
        set y [expr {$mb_y0 + $row * $mb_pitch}]
        set y_top [expr {$y + $mb_width}]
        foreach x0 $segments {
            place core_mb $x0 $y

            # sources down to the ct bar; drains up over the poly bar, which they contact
            set index 0
            foreach strip $pcell(mb,metal1) {
                lassign $strip x1 - x2
                set x1 [expr {$x0 + $x1}]
                set x2 [expr {$x0 + $x2}]
                if {$index % 2 == 0} {
                    rect m1 $x1 [expr {$y - 0.5}] $x2 $y
                } else {
                    rect m1 $x1 $y_top $x2 [expr {$y_top + 0.78}]
                    rect pc $x1 [expr {$y_top + 0.25}] $x2 [expr {$y_top + 0.41}]
                }
                incr index
            }
        }
        foreach x0 [lrange $segments 0 end-1] {
            set tie [expr {$x0 + $mb_length + 1.7}]
            place core_middle_tap [expr {$tie - 0.5}] $y
            rect m1 [expr {$tie - 0.42}] [expr {$y - 0.5}] [expr {$tie + 0.42}] [expr {$y + 0.2}]
        }
        rect m1 [expr {-$mb_tap_x}] [expr {$y - 0.5}] $mb_tap_x [expr {$y - 0.22}]
        rect poly [expr {[lindex $segments 0] + $first_finger}] [expr {$y_top + 0.18}] [expr {[lindex $segments end] + $last_finger}] [expr {$y_top + 0.48}]
        rect m1 [expr {[lindex $segments 0] + $first_drain}] [expr {$y_top + 0.5}] [expr {[lindex $segments end] + $last_drain}] [expr {$y_top + 0.78}]
        stack 0 [expr {$y_top + 0.64}] 1 2 1 1
    }
    rect m2 -0.3 [expr {$qb_y + 1.0}] 0.3 [expr {$mb_last + $mb_width + 0.84}]
    stack 0 [expr {$qb_y + 1.205}] 1 2 1 1
    foreach side {-1 1} {
        place core_ct_tap [expr {$side * $mb_tap_x - 0.5}] $tap_bottom
    }
    rect nwell [expr {-$mb_tap_x - 0.8}] [expr {$tap_bottom - 0.5}] [expr {$mb_tap_x + 0.8}] [expr {$tap_bottom + $tap_length + 0.5}]

    # ct bar over the last MB row, from tap to tap, with RF and RC standing on it
    set ct_y [expr {$mb_last + $mb_width + 1.5}]
    rect m2 [expr {-$mb_tap_x - 0.3}] [expr {$ct_y - 0.2}] [expr {$mb_tap_x + 0.3}] [expr {$ct_y + 0.2}]
    foreach side {-1 1} {
        rect m1 [expr {$side * $mb_tap_x - 0.42}] [expr {$tap_bottom + $tap_length - 0.2}] [expr {$side * $mb_tap_x + 0.42}] [expr {$ct_y + 0.2}]
        stack [expr {$side * $mb_tap_x}] $ct_y 1 2 1 1
    }
    label_at ct m2 [expr {$mb_tap_x / 2}] $ct_y
    foreach resistor {rf rc} {
        lassign [lindex $pcell($resistor,metal1) 0] head_left($resistor) low_bottom($resistor) head_right($resistor) low_top($resistor)
        lassign [lindex $pcell($resistor,metal1) end] - high_bottom($resistor) - high_top($resistor)
        set res_y($resistor) [expr {$ct_y - ($low_bottom($resistor) + $low_top($resistor)) / 2}]
    }
    set rf_x [expr {-($head_left(rf) + $head_right(rf)) / 2}]
    set rc_x [expr {$rf_x + $head_left(rf) - 1.2 - $head_right(rc)}]
    foreach resistor {rf rc} x [list $rf_x $rc_x] {
        place core_$resistor $x $res_y($resistor)
        rect via1 [expr {$x + $head_left($resistor) + 0.1}] [expr {$ct_y - 0.1}] [expr {$x + $head_right($resistor) - 0.1}] [expr {$ct_y + 0.1}]
    }

    # cmdamp: RC's far end up to CM's top plate on the left
    lassign [lindex $pcell(cm,metal5) 0] cm_m5_left cm_m5_bottom cm_m5_right cm_m5_top
    lassign [lindex $pcell(cm,mim) 0] - - cm_side
    lassign [lindex $pcell(cm,topmetal1) 0] - - cm_tm1_right
    set rc_far_y [expr {$res_y(rc) + ($high_bottom(rc) + $high_top(rc)) / 2}]
    set rc_middle [expr {$rc_x + ($head_left(rc) + $head_right(rc)) / 2}]
    set damp_x [expr {$rc_middle - 1.2}]
    stack $damp_x [expr {$rc_far_y + 1.2}] 1 6
    rect m1 [expr {$damp_x - 0.4}] [expr {$res_y(rc) + $high_bottom(rc)}] [expr {$rc_x + $head_right(rc) - 0.02}] [expr {$rc_far_y + 1.6}]
    set cm_x [expr {$damp_x - 0.41 - 0.8 - $cm_m5_right}]
    set cm_y [expr {$ct_y + 0.6 - $cm_m5_bottom}]
    place core_cm $cm_x $cm_y
    rect m6 [expr {$cm_x + $cm_tm1_right - 1.0}] [expr {$rc_far_y + 1.2 - 0.82}] $damp_x [expr {$rc_far_y + 1.2 + 0.82}]

    # en switch on top: MI2 and MI1 invert en, MS feeds RF from vcc
    set switch_top [expr {$res_y(rf) + $high_top(rf) + 2.5 + [um $::ms_w] / $::ms_ng}]
    set mi1_x 0.9
    set mi2_x [expr {$mi1_x - 1.59 - 0.68 - [um $::mi2_l]}]
    set ms_x [expr {$mi1_x + 0.68 + [um $::mi1_l] + 1.39}]
    lassign [mos core_mi2 $mi2_x $switch_top [um $::mi2_w] [um $::mi2_l] 1] mi2_bottom mi2_sources mi2_drains
    lassign [mos core_mi1 $mi1_x $switch_top [um $::mi1_w] [um $::mi1_l] 1] mi1_bottom mi1_sources mi1_drains
    lassign [mos core_ms $ms_x $switch_top [um $::ms_w] [um $::ms_l] $::ms_ng] ms_bottom ms_sources ms_drains
    set pmos_bottom [expr {min($mi1_bottom, $ms_bottom)}]
    set drain_y1 [expr {$switch_top + 0.7}]
    set drain_y2 [expr {$switch_top + 0.96}]
    set gate_y1 [expr {$switch_top + 0.2}]
    set gate_y2 [expr {$switch_top + 0.46}]
    set ms_right [expr {$ms_x + 0.68 + [um $::ms_l] + ($::ms_ng - 1) * ([um $::ms_l] + 0.38)}]

    # en to the gates of MI1 and MI2 in Metal2
    foreach x [list $mi2_x $mi1_x] {
        rect via1 [expr {$x - 1.15}] [expr {$gate_y1 + 0.03}] [expr {$x - 0.85}] [expr {$gate_y2 - 0.03}]
    }
    rect m2 [expr {$mi2_x - 1.2}] $gate_y1 [expr {$mi1_x - 0.54}] $gate_y2
    label_at en m2 0 [expr {($gate_y1 + $gate_y2) / 2}]

    # en_b: drains of MI1 and MI2 to the gate of MS
    rect m1 [lindex $mi2_drains 0] $drain_y1 [expr {$ms_x - 0.9}] $drain_y2
    rect m1 [expr {$ms_x - 1.2}] $gate_y1 [expr {$ms_x - 0.9}] $drain_y2

    # feed: MS drains over to the right and down to RF's far end in Metal2
    set feed_x [expr {$ms_right + 0.8}]
    rect m1 [lindex $ms_drains end] $drain_y1 [expr {$feed_x + 0.2}] $drain_y2
    stack $feed_x [expr {($drain_y1 + $drain_y2) / 2}] 1 2 1 1
    set rf_far_y [expr {$res_y(rf) + ($high_bottom(rf) + $high_top(rf)) / 2}]
    stack [expr {$rf_x + ($head_left(rf) + $head_right(rf)) / 2}] $rf_far_y 1 2 1 1
    rect m2 [expr {$rf_x + ($head_left(rf) + $head_right(rf)) / 2 - 0.2}] [expr {$rf_far_y - 0.2}] [expr {$feed_x + 0.2}] [expr {$rf_far_y + 0.2}]
    rect m2 [expr {$feed_x - 0.2}] [expr {$rf_far_y - 0.2}] [expr {$feed_x + 0.2}] [expr {($drain_y1 + $drain_y2) / 2}]

    # n-well of MI1 and MS on vcc, and a p tie beside MI2
    pcell vcc_tap ntap1 w=1u l=2u
    set vcc_tap_x [expr {$ms_right + 0.5 + 1.5}]
    place core_vcc_tap $vcc_tap_x [expr {$switch_top - 2.0}]
    rect nwell [expr {$mi1_x - 0.31}] [expr {$pmos_bottom - 0.31}] [expr {$vcc_tap_x + 1.24}] [expr {$switch_top + 0.31}]
    set x [expr {$mi2_x - 1.25}]
    rect psd [expr {$x - 0.25}] [expr {$switch_top - 1.3}] [expr {$x + 0.25}] [expr {$switch_top - 0.2}]
    rect m1 [expr {$x - 0.13}] [expr {$switch_top - 1.25}] [expr {$x + 0.13}] [expr {$switch_top - 0.25}]
    rect psc [expr {$x - 0.08}] [expr {$switch_top - 1.2}] [expr {$x + 0.08}] [expr {$switch_top - 0.3}]

    # MPD right of the n-well pulls feed to vss with en low: drain to feed's Metal2 run, gate
    # to en_b over the switch in Metal3, source up to the substrate ring (drawn below)
    set mpd_x [expr {$vcc_tap_x + 1.24 + 2.0}]
    lassign [mos core_mpd $mpd_x $switch_top [um $::mpd_w] [um $::mpd_l] 1] - mpd_sources mpd_drains
    set link_x [expr {[lindex $mpd_drains 0] + 1.1}]
    set drain_mid [expr {($drain_y1 + $drain_y2) / 2}]
    rect m1 [lindex $mpd_drains 0] $drain_y1 [expr {$link_x + 0.2}] $drain_y2
    stack $link_x $drain_mid 1 2 1 1
    rect m2 [expr {$feed_x - 0.2}] [expr {$rf_far_y - 0.2}] [expr {$link_x + 0.2}] [expr {$rf_far_y + 0.2}]
    rect m2 [expr {$link_x - 0.2}] [expr {$rf_far_y - 0.2}] [expr {$link_x + 0.2}] $drain_mid
    set en_b_y [expr {$switch_top + 1.6}]
    rect m1 [expr {$ms_x - 1.2}] $drain_y2 [expr {$ms_x - 0.9}] $en_b_y
    stack [expr {$ms_x - 1.05}] $en_b_y 1 3 1 1
    rect m1 [expr {$mpd_x - 1.07}] [expr {$switch_top + 0.2}] [expr {$mpd_x - 0.67}] $en_b_y
    stack [expr {$mpd_x - 0.87}] $en_b_y 1 3 1 1
    rect m3 [expr {$ms_x - 1.25}] [expr {$en_b_y - 0.2}] [expr {$mpd_x - 0.67}] [expr {$en_b_y + 0.2}]
    set mpd_source [lindex $mpd_sources 0]

    # supply rails under the switch, vcc up from the spine
    set vcc_y2 [expr {$pmos_bottom - 0.31}]
    set vcc_y1 [expr {$vcc_y2 - 0.4}]
    set vss_y2 [expr {$vcc_y1 - 0.4}]
    set vss_y1 [expr {$vss_y2 - 0.6}]
    rect m1 -0.3 $vcc_y1 [expr {$vcc_tap_x + 0.92}] $vcc_y2
    foreach x [concat $mi1_sources $ms_sources] {
        rect m1 $x $vcc_y1 [expr {$x + 0.16}] $switch_top
    }
    rect m1 [expr {$vcc_tap_x + 0.08}] $vcc_y1 [expr {$vcc_tap_x + 0.92}] [expr {$switch_top - 0.2}]
    foreach x $mi2_sources {
        rect m1 $x $vss_y1 [expr {$x + 0.16}] $switch_top
    }
    set x [expr {$mi2_x - 1.25}]
    rect m1 [expr {$x - 0.13}] $vss_y1 [expr {$x + 0.13}] [expr {$switch_top - 1.0}]
    rect m5 -0.5 0.8 0.5 [expr {($vcc_y1 + $vcc_y2) / 2 + 0.4}]
    stack 0 [expr {($vcc_y1 + $vcc_y2) / 2}] 1 5 2 1
    label_at vcc m5 0 [expr {$qb_y - 2.0}]

    # substrate ring round everything, tied to vss
    select top cell
    lassign [box values] left bottom right top_edge
    set ring_x [expr {max(-$left, $right) + $ring_gap + 0.5}]
    set ring_bottom_y [expr {$bottom - $ring_gap - 0.5}]
    set ring_top_y [expr {$top_edge + $ring_gap + 0.5}]
    set sides [list [expr {-$ring_x}] $ring_bottom_y $ring_x $ring_bottom_y \
                    [expr {-$ring_x}] $ring_top_y $ring_x $ring_top_y \
                    [expr {-$ring_x}] $ring_bottom_y [expr {-$ring_x}] $ring_top_y \
                    $ring_x $ring_bottom_y $ring_x $ring_top_y]
    foreach {x1 y1 x2 y2} $sides {
        rect psd [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    foreach {x1 y1 x2 y2} $sides {
        rect psc [expr {$x1 - 0.43}] [expr {$y1 - 0.43}] [expr {$x2 + 0.43}] [expr {$y2 + 0.43}]
        rect m1 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }
    label_at vss m1 0 $ring_bottom_y
    foreach side {-1 1} {
        rect m1 [expr {$vss_x($side) - 0.2}] $ring_bottom_y [expr {$vss_x($side) + 0.2}] $vss_from
    }
    rect m1 $mpd_source $switch_top [expr {$mpd_source + 0.16}] $ring_top_y

    # vss taps: QB emitters, the switch's rail, CV and CM bottom plates
    rect m3 [expr {-$ring_x}] [expr {$qb_y - 0.5}] $ring_x [expr {$qb_y + 0.5}]
    rect m1 [expr {-$ring_x}] $vss_y1 [expr {$mi2_x + 0.23}] $vss_y2
    foreach side {-1 1} {
        stack [expr {$side * $ring_x}] $qb_y 1 3
    }
    set cv_bottom [expr {$cv_y + $cv_m5_bottom}]
    rect m5 [expr {$cv_x + $cv_m5_left}] $ring_bottom_y [expr {$cv_x + $cv_m5_right}] $cv_bottom
    foreach x {-3 3} {
        stack $x $ring_bottom_y 1 5
    }
    set cm_middle [expr {$cm_y + $cm_side / 2}]
    rect m5 [expr {-$ring_x}] [expr {$cm_middle - 1.0}] [expr {$cm_x + $cm_m5_left + 0.5}] [expr {$cm_middle + 1.0}]
    stack [expr {-$ring_x}] $cm_middle 1 5
}

if {[catch draw problem]} {
    puts stderr "colpitts_core.tcl: $problem"
    exit 1
}
file mkdir $out
gds write $out/colpitts_core.gds
quit -noprompt
