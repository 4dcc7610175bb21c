# push_push_doubler in Magic; make layout runs it from the project root with the kit's magicrc

# device counts and sizes (um)
set pair_rows 6
set replica_rows 2
set r1_width 1.0
set r1_length 13.0
set c1_side 8.0
set m1_width 1.0
set m1_length 0.13
set m1_fingers 1
set m2_width 2.0
set m2_length 0.13
set m2_fingers 1
set m3_width 4.0
set m3_length 0.13
set m3_fingers 2
set ntap_length 2.0

set out_dir build/layout
set cell push_push_doubler

# kit cell npn13G2 (Nx = 1), about its emitter
set ring_half 3.15
set ring_bottom -3.13
set ring_top 3.58
set ring_width 0.5
set collector_bar {-0.925 1.01 0.925 1.25}
set base_bar {-0.975 -1.26 0.975 -1.02}
set emitter_plate {-0.925 -0.785 0.925 0.77}

# placement
set column_x [expr {$ring_half}]
set row_pitch [expr {$ring_top - $ring_bottom}]
set bus_half 0.42
set rail_width 0.6
set rail_gap 2.0
set strap_width 0.6

proc um {value} { return [format %.3fum $value] }

proc rect {layers x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    foreach layer $layers { paint $layer }
}

# A via with its metals grown 0.06 um around it, so that every enclosure rule holds
proc via {cut below above x1 y1 x2 y2 {grow 0.06}} {
    rect [list $below $above] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $cut $x1 $y1 $x2 $y2
}

proc place {child name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $child child 0 0
    identify $name
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc active_width {length fingers} {
    return [expr {0.68 + $length + ($fingers - 1) * ($length + 0.38)}]
}

proc shifted {corners dx dy} {
    lassign $corners x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# PCells, one at a time
set devices [list \
    [format "doubler_r1 rppd w=%gu l=%gu b=0" $r1_width $r1_length] \
    [format "doubler_c1 cmim w=%gu l=%gu" $c1_side $c1_side] \
    [format "doubler_m1 nmos w=%gu l=%gu ng=%d" $m1_width $m1_length $m1_fingers] \
    [format "doubler_m2 pmos w=%gu l=%gu ng=%d" $m2_width $m2_length $m2_fingers] \
    [format "doubler_m3 pmos w=%gu l=%gu ng=%d" $m3_width $m3_length $m3_fingers] \
    [format "doubler_ntap ntap1 w=1u l=%gu" $ntap_length]]
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
file mkdir $out_dir
if {[catch {exec klayout -zz -r layout/doubler_pcells.py -rd folder=$out_dir -rd devices=[join $devices ";"] 2>@1} log]} {
    puts stderr $log
    exit 1
}
puts $log

drc off
gds readonly true
gds rescale false
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach device {r1 c1 m1 m2 m3 ntap} {
    gds read $out_dir/doubler_$device.gds
}
load $cell

# pair and replica, rings shared between neighbours
# Left column from the bottom reads A B B A A B (A = Q3 on base_p, B = Q4 on base_n) and the
# right column is its mirror image with A and B exchanged, so both have their centroid on the axis.
set left_rail(base_p) [list [expr {-$column_x - $ring_half - 0.4 - $rail_width}] [expr {-$column_x - $ring_half - 0.4}]]
set left_rail(base_n) [list [expr {[lindex $left_rail(base_p) 0] - $rail_gap - $rail_width}] [expr {[lindex $left_rail(base_p) 0] - $rail_gap}]]
foreach net {base_p base_n} other {base_n base_p} {
    set rail_x(left,$net) $left_rail($net)
    lassign $left_rail($net) x1 x2
    set rail_x(right,$other) [list [expr {-$x2}] [expr {-$x1}]]
}

set count(Q3) 0
set count(Q4) 0
set count(Q5) 0
set rows {}
for {set row 0} {$row < $pair_rows} {incr row} {
    set a [expr {($row % 4 == 0 || $row % 4 == 3)}]
    lappend rows [list [expr {$row * $row_pitch}] [expr {$a ? "Q3" : "Q4"}] [expr {$a ? "Q4" : "Q3"}]]
}
for {set row 1} {$row <= $replica_rows} {incr row} {
    lappend rows [list [expr {-$row * $row_pitch}] Q5 Q5]
}
set base_net(Q3) base_p
set base_net(Q4) base_n

foreach entry $rows {
    lassign $entry y left right
    set collector_y1 [expr {$y + [lindex $collector_bar 1]}]
    set collector_y2 [expr {$y + [lindex $collector_bar 3]}]
    set base_y1 [expr {$y + [lindex $base_bar 1]}]
    # metal 2 over the base bar stops 0.24 um (M2.e) from the emitter plate
    set base_y2 [expr {$y + [lindex $base_bar 3] - 0.005}]
    foreach side {-1 1} device [list $left $right] {
        set x [expr {$side * $column_x}]
        place npn13G2 [format "%s_%d" $device [incr count($device)]] $x $y

        # Collector via at the bar's inner end and base via at its outer end, so that little
        # metal 2 runs beside the emitter plate.
        set inner [expr {$x - $side * 0.725}]
        rect via1 [expr {$inner - 0.15}] [expr {$collector_y1 + 0.01}] [expr {$inner + 0.15}] [expr {$collector_y2 - 0.01}]
        rect m2 [expr {min($inner - 0.2, 0)}] $collector_y1 [expr {max($inner + 0.2, 0)}] $collector_y2
        if {$device eq "Q5"} {
            set inner [expr {$x - $side * 0.775}]
            rect via1 [expr {$inner - 0.15}] [expr {$base_y1 + 0.01}] [expr {$inner + 0.15}] [expr {$base_y2 - 0.01}]
            rect m2 [expr {min($inner - 0.2, 0)}] $base_y1 [expr {max($inner + 0.2, 0)}] $base_y2
        } else {
            set outer [expr {$x + $side * 0.775}]
            rect via1 [expr {$outer - 0.15}] [expr {$base_y1 + 0.01}] [expr {$outer + 0.15}] [expr {$base_y2 - 0.01}]
            set rail [expr {$side < 0 ? "left" : "right"}],$base_net($device)
            lassign $rail_x($rail) rail_x1 rail_x2
            lappend rail_y($rail) $base_y1 $base_y2
            rect m2 [expr {min($outer - 0.2, $rail_x1 + 0.1)}] $base_y1 [expr {max($outer + 0.2, $rail_x2 - 0.1)}] $base_y2
            rect via2 [expr {$rail_x1 + 0.1}] [expr {$base_y1 + 0.01}] [expr {$rail_x2 - 0.1}] [expr {$base_y2 - 0.01}]
        }

        # emitter up to the vss strap in metal 4
        lassign [shifted $emitter_plate $x $y] x1 y1 x2 y2
        via via2 m2 m3 [expr {$x1 + 0.125}] [expr {$y1 + 0.085}] [expr {$x2 - 0.125}] [expr {$y2 - 0.08}]
        rect via3 [expr {$x1 + 0.125}] [expr {$y1 + 0.085}] [expr {$x2 - 0.125}] [expr {$y2 - 0.08}]
    }

    # collectors (and the replica's bases) join the bus on the axis
    rect via2 [expr {-$bus_half + 0.1}] [expr {$collector_y1 + 0.01}] [expr {$bus_half - 0.1}] [expr {$collector_y2 - 0.01}]
    if {$left eq "Q5"} {
        rect via2 [expr {-$bus_half + 0.1}] [expr {$base_y1 + 0.01}] [expr {$bus_half - 0.1}] [expr {$base_y2 - 0.01}]
    }
}

set array_top [expr {($pair_rows - 1) * $row_pitch + $ring_top}]
set array_bottom [expr {-$replica_rows * $row_pitch + $ring_bottom}]
set col_top [expr {($pair_rows - 1) * $row_pitch + [lindex $collector_bar 3] + 0.5}]
set replica_top [expr {-$row_pitch + [lindex $collector_bar 3]}]

# collector bus on the axis
rect m3 -$bus_half [lindex $collector_bar 1] $bus_half $col_top

# substrate contacts along the outer ring
foreach side {-1 1} {
    set x [expr {$side * ($column_x + $ring_half - $ring_width / 2)}]
    rect m1 [expr {$x - 0.13}] $array_bottom [expr {$x + 0.13}] [expr {$array_top - 0.25}]
    rect psc [expr {$x - 0.08}] [expr {$array_bottom + 0.25}] [expr {$x + 0.08}] [expr {$array_top - 0.25}]
}

# Base rails, joined across the axis in metal 5 at the middle of the pair, which every rail
# passes anyway. The two rails on a side keep 2 um apart, since a capacitance between the
# bases loads the tank twice over.
set middle [expr {($pair_rows - 1) * $row_pitch / 2}]
set strap_y(base_p) [list [expr {$middle - $rail_gap / 2 - $strap_width}] [expr {$middle - $rail_gap / 2}]]
set strap_y(base_n) [list [expr {$middle + $rail_gap / 2}] [expr {$middle + $rail_gap / 2 + $strap_width}]]
foreach net {base_p base_n} {
    lassign $strap_y($net) y1 y2
    lassign $rail_x(left,$net) left_x1
    lassign $rail_x(right,$net) right_x1 right_x2
    rect m5 $left_x1 $y1 $right_x2 $y2
    foreach side {left right} {
        lassign $rail_x($side,$net) x1 x2
        set ends [lsort -real [concat $rail_y($side,$net) $y1 $y2]]
        rect m3 $x1 [lindex $ends 0] $x2 [lindex $ends end]
        via via3 m3 m4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.1
        rect via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# bias capacitor C1 below the array, top plate (TopMetal1) up to the bias bus on the axis
set c1_x [expr {-$c1_side / 2}]
set c1_y [expr {$array_bottom - 0.8 - $c1_side - 0.6 - 1.9}]
place doubler_c1 C1 $c1_x $c1_y
set plate_top [expr {$c1_y + $c1_side + 0.6}]
set island_y1 [expr {$plate_top + 0.3}]
set island_y2 [expr {$island_y1 + 1.3}]
rect m5 -0.6 $island_y1 0.6 $island_y2
rect via5 -0.31 [expr {$island_y1 + 0.34}] 0.31 [expr {$island_y1 + 0.96}]
rect metal6 -0.82 [expr {$c1_y + $c1_side - 0.5}] 0.82 [expr {$island_y2 + 0.4}]
via via4 m4 m5 -0.4 [expr {$island_y1 + 0.15}] 0.4 [expr {$island_y2 - 0.15}]
via via3 m3 m4 -0.4 [expr {$island_y1 + 0.15}] 0.4 [expr {$island_y2 - 0.15}]
rect m3 -$bus_half [expr {$island_y1 + 0.05}] $bus_half $replica_top

# C1 bottom plate (Metal5) down to the vss straps below the MIM
set plate_bottom [expr {$c1_y - 0.6}]
rect m5 [expr {$c1_x - 0.6}] [expr {$plate_bottom - 2.0}] [expr {-$c1_x + 0.6}] $plate_bottom
foreach side {-1 1} {
    set x [expr {$side * $column_x}]
    via via4 m4 m5 [expr {$x - 0.75}] [expr {$plate_bottom - 1.8}] [expr {$x + 0.75}] [expr {$plate_bottom - 0.2}]
}

# enable switch along the bottom, with en, vcc and vss crossing the axis
set m2_x 0.9
set m1_x [expr {$m2_x - 1.59 - [active_width $m1_length $m1_fingers]}]
set m3_x [expr {$m2_x + [active_width $m2_length $m2_fingers] + 1.39}]
set ntap_x [expr {$m3_x + [active_width $m3_length $m3_fingers] + 0.5}]

# bias resistor R1 to the right of C1, top contact on bias
set r1_x [expr {max($column_x + $ring_half + 0.7, $ntap_x + 2.05)}]
set r1_top [expr {$island_y2 - 0.6}]
set r1_y [expr {$r1_top - $r1_length - 0.43}]
place doubler_r1 R1 $r1_x $r1_y
set r1_right [expr {$r1_x + $r1_width}]
set y [expr {$r1_y + $r1_length + 0.28}]
via via1 m1 m2 [expr {$r1_x + 0.1}] [expr {$y - 0.12}] [expr {$r1_right - 0.1}] [expr {$y + 0.12}] 0
rect m2 -$bus_half [expr {$y - 0.2}] [expr {$r1_right - 0.1}] [expr {$y + 0.2}]
rect via2 [expr {-$bus_half + 0.1}] [expr {$y - 0.15}] [expr {$bus_half - 0.1}] [expr {$y + 0.15}]

# substrate contacts along the bottom ring, tied to the vss straps
set y [expr {$array_bottom + $ring_width / 2}]
rect m1 [expr {-$column_x - $ring_half + 0.12}] [expr {$y - 0.13}] [expr {$column_x + $ring_half - 0.12}] [expr {$y + 0.13}]
rect psc [expr {-$column_x - $ring_half + 0.25}] [expr {$y - 0.08}] [expr {$column_x + $ring_half - 0.25}] [expr {$y + 0.08}]
foreach side {-1 1} {
    set x [expr {$side * $column_x}]
    rect m2 [expr {$x - 0.7}] [expr {$y - 0.13}] [expr {$x + 0.7}] [expr {$y + 0.13}]
    rect m3 [expr {$x - 0.7}] [expr {$y - 0.13}] [expr {$x + 0.7}] [expr {$y + 0.13}]
    foreach cut {via1 via2 via3} {
        rect $cut [expr {$x - 0.6}] [expr {$y - 0.1}] [expr {$x + 0.6}] [expr {$y + 0.1}]
    }
}

# enable switch: M1 and M2 invert en, M3 feeds R1 from vcc
# Each MOS has its gates joined by a poly bar above the active with the contact at its left,
# drains (odd stripes) rising to a bar above that, and sources (even stripes) falling to a rail.
proc mos {name child x top width length fingers} {
    set finger [expr {double($width) / $fingers}]
    set pitch [expr {$length + 0.38}]
    place $child $name $x [expr {$top - $finger}]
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

set switch_top [expr {$r1_y - 0.28 - 0.83}]
lassign [mos M1 doubler_m1 $m1_x $switch_top $m1_width $m1_length $m1_fingers] m1_bottom m1_sources m1_drains
lassign [mos M2 doubler_m2 $m2_x $switch_top $m2_width $m2_length $m2_fingers] m2_bottom m2_sources m2_drains
lassign [mos M3 doubler_m3 $m3_x $switch_top $m3_width $m3_length $m3_fingers] m3_bottom m3_sources m3_drains
set pmos_bottom [expr {min($m2_bottom, $m3_bottom)}]
set drain_y1 [expr {$switch_top + 0.7}]
set drain_y2 [expr {$switch_top + 0.96}]
set gate_y1 [expr {$switch_top + 0.2}]
set gate_y2 [expr {$switch_top + 0.46}]

# en to the gates of M1 and M2 in metal 2
foreach x [list $m1_x $m2_x] {
    rect via1 [expr {$x - 1.15}] [expr {$gate_y1 + 0.03}] [expr {$x - 0.85}] [expr {$gate_y2 - 0.03}]
}
rect m2 [expr {$m1_x - 1.2}] $gate_y1 [expr {$m2_x - 0.54}] $gate_y2

# en_b: drains of M1 and M2 to the gate of M3
rect m1 [lindex $m1_drains 0] $drain_y1 [expr {$m3_x - 0.9}] $drain_y2
rect m1 [expr {$m3_x - 1.2}] $gate_y1 [expr {$m3_x - 0.9}] $drain_y2

# feed: drain of M3 to the bottom of R1
set x [lindex $m3_drains 0]
rect m1 [expr {$x - 0.08}] $drain_y1 [expr {$x + 0.24}] $drain_y2
rect via1 [expr {$x - 0.07}] [expr {$drain_y1 + 0.03}] [expr {$x + 0.23}] [expr {$drain_y2 - 0.03}]
rect via1 [expr {$r1_x + 0.1}] [expr {$drain_y1 + 0.03}] [expr {$r1_right - 0.1}] [expr {$drain_y2 - 0.03}]
rect m2 [expr {$x - 0.08}] $drain_y1 [expr {$r1_right - 0.1}] $drain_y2

# n-well tie for M2 and M3, 1 um wide
place doubler_ntap NTAP $ntap_x [expr {$switch_top - $ntap_length}]
rect nwell [expr {$m2_x - 0.31}] [expr {$pmos_bottom - 0.31}] [expr {$ntap_x + 1.24}] [expr {$switch_top + 0.31}]

# p tie beside M1
set x [expr {$m1_x - 1.25}]
rect psd [expr {$x - 0.25}] [expr {$m1_bottom}] [expr {$x + 0.25}] [expr {$switch_top - 0.4}]
rect m1 [expr {$x - 0.13}] [expr {$m1_bottom + 0.05}] [expr {$x + 0.13}] [expr {$switch_top - 0.45}]
rect psc [expr {$x - 0.08}] [expr {$m1_bottom + 0.1}] [expr {$x + 0.08}] [expr {$switch_top - 0.5}]

# supply rails
set vcc_y2 [expr {$pmos_bottom - 0.31}]
set vcc_y1 [expr {$vcc_y2 - 0.4}]
set vss_y2 [expr {$vcc_y1 - 0.4}]
set vss_y1 [expr {$vss_y2 - 0.8}]
rect m1 -0.3 $vcc_y1 [expr {$ntap_x + 0.92}] $vcc_y2
foreach x [concat $m2_sources $m3_sources] {
    rect m1 $x $vcc_y1 [expr {$x + 0.16}] $switch_top
}
rect m1 [expr {$ntap_x + 0.08}] $vcc_y1 [expr {$ntap_x + 0.92}] [expr {$switch_top - 0.2}]
rect m1 [expr {-$column_x - 0.925}] $vss_y1 [expr {$column_x + 0.925}] $vss_y2
foreach x $m1_sources {
    rect m1 $x $vss_y1 [expr {$x + 0.16}] $switch_top
}
set x [expr {$m1_x - 1.25}]
rect m1 [expr {$x - 0.13}] $vss_y1 [expr {$x + 0.13}] [expr {$m1_bottom + 0.3}]

# vss straps over the emitters, from the top of the array to the vss rail
foreach side {-1 1} {
    set x [expr {$side * $column_x}]
    rect m4 [expr {$x - 0.86}] $vss_y1 [expr {$x + 0.86}] $array_top
    rect {m2 m3} [expr {$x - 0.86}] $vss_y1 [expr {$x + 0.86}] $vss_y2
    foreach cut {via1 via2 via3} {
        rect $cut [expr {$x - 0.75}] [expr {$vss_y1 + 0.1}] [expr {$x + 0.75}] [expr {$vss_y2 - 0.1}]
    }
}

# ports
pin col metal3 0 [expr {$col_top - 0.3}]
pin bias metal3 0 [expr {$replica_top - 1.0}]
foreach side {left right} net {base_p base_n} {
    lassign $rail_x($side,$net) x1 x2
    pin $net metal3 [expr {($x1 + $x2) / 2}] [expr {$middle - $rail_gap / 2 - $strap_width / 2}]
}
pin en metal2 0 [expr {($gate_y1 + $gate_y2) / 2}]
pin vcc metal1 0 [expr {($vcc_y1 + $vcc_y2) / 2}]
pin vss metal1 0 [expr {($vss_y1 + $vss_y2) / 2}]

gds write $out_dir/$cell.gds
quit -noprompt
