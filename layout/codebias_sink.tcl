# codebias_sink layout

# Unit sizes (um), as in the schematic
set mirror_w 10
set mirror_l 4
set cascode_w 4
set cascode_l 2
set switch_w 4
set switch_l 1

# Passives, as in the schematic. The loop's tuning may still move these counts.
set cc_plates 1
set cc_side 35
set rz_bars 10
set rz_length 60
set filter_bars 2
set filter_length 30

# Arrays, from the centre unit outwards; the left half mirrors the right. Each
# group's pairs also have nearly equal sums of squared distances from the
# centre, so a bowed gradient cancels too.
set mirror_units 8
set mirror_half {M0 M1 M2 M0 M1 M3 M4 M2 M4 M2 M4 M3 M3 M0 M3 M1 M1 M4 M0 M2}
set cascode_units 18
set cascode_half {CR C2 C4 C1 C3 C3 C4 C1 C2 C4 C2 C3 C1 C2 C1 C4 C3 C4 C2 C3 C1 C1 C2 C3 C4 C3 C1 C4 C2 C1 C2 C3 C4 C4 C3 C2 C1}
set switches {S1 Z1 S2 Z2 S3 Z3 S4 Z4}

# Drain, gate and source of each group
set terminals {
    M0 {NODE NGATE VSS} M1 {md1 NMIR VSS} M2 {md2 NMIR VSS} M3 {md3 NMIR VSS}
    M4 {md4 NMIR VSS} MR {RDRAIN NMIR VSS}
    C1 {cd1 VCASC md1} C2 {cd2 VCASC md2} C3 {cd3 VCASC md3} C4 {cd4 VCASC md4}
    CR {RCD VCASC RDRAIN}
    S1 {OUT0 ZEROB cd1} S2 {OUT1 ZEROB cd2} S3 {OUT2 ZEROB cd3} S4 {OUT3 ZEROB cd4}
    Z1 {VDD ZERO cd1} Z2 {VDD ZERO cd2} Z3 {VDD ZERO cd3} Z4 {VDD ZERO cd4}
}

# Metal2 tracks of each bundle, bottom to top: the outputs' nets under the
# cascode row, its gates above it, and the mirror row's drains and gates
set bundles {
    lower {RDRAIN md1 md2 md3 md4 cd1 cd2 cd3 cd4 RCD VDD OUT0 OUT1 OUT2 OUT3}
    cascode_gates {VCASC ZERO ZEROB}
    drains {md4 md3 md2 md1 RDRAIN NODE}
    mirror_gates {NMIR NGATE}
}
set links {RDRAIN md1 md2 md3 md4}
set track_pitch 0.8
set unit_gap 0.7

set order {NODE NGATE VCASC ZERO ZEROB RDRAIN RCD VDD VSS OUT0 OUT1 OUT2 OUT3}

# Offsets in the kit's generators, measured on their output. An nfet with its
# gate contact on top has its diffusion from -(w/2 + 0.155) to w/2 - 0.155, its
# source and drain metal1 strips 0.23 wide at +-(l/2 + 0.145) and its gate
# contact at w/2 + 0.12. A 0.35 um res_high_po bar sits 0.83 from the next, with
# its end pads from l/2 - 0.055 to l/2 + 2.05. A MIM's bottom plate reaches
# side/2 + 0.2, its top plate's metal4 side/2 - 0.195 from the centre line, and
# the capm's centre is 0.73 left of the cell's.
set strip_x 0.145
set diff_drop 0.155
set gate_y 0.12
set bar_pitch 0.83
set pad_inner -0.055
set pad_outer 2.05
set plate_m3 0.2
set plate_m4 0.195
set capm_x -0.73

proc um {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.2
    square m2 $x $y 0.2
    square via1 $x $y 0.15
}

proc via2 {x y} {
    square m2 $x $y 0.25
    square m3 $x $y 0.25
    square via2 $x $y 0.16
}

proc via3 {x y} {
    square m3 $x $y 0.3
    square m4 $x $y 0.3
    square via3 $x $y 0.2
}

# Label a port, numbered in the schematic's order
proc pin {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [expr {[lsearch $::order $net] + 1}]
    port use [expr {$net in {VDD VSS} ? "power" : "signal"}]
}

proc place {cell x y {orientation 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orientation child 0 0
}

# Drop a via onto a net's track and remember where
proc tap_track {bundle net x} {
    global track_y track_points
    via1 $x [dict get $track_y $bundle $net]
    dict lappend track_points "$bundle $net" $x
}

# Wire one unit: gate up to the bundle above, drain and source down to the
# bundle below, a VSS terminal down to the tap strip under that bundle. A dummy
# has all three terminals shorted and tied to the tap line above.
proc wire_unit {x y w l nets upper lower vss_below vss_above} {
    global strip_x diff_drop gate_y track_y
    set top [expr {$y + $w / 2.0}]
    if {$nets eq "dummy"} {
        rect m1 [expr {$x - $l / 2.0 - 0.26}] [expr {$top - 0.6}] \
            [expr {$x + $l / 2.0 + 0.26}] [expr {$top + 0.235}]
        rect m1 [expr {$x - 0.25}] $top [expr {$x + 0.25}] [expr {$vss_above + 0.1}]
        return
    }
    lassign $nets drain gate source
    set bottom [expr {$y - $w / 2.0 - $diff_drop + 0.1}]
    foreach side {-1 1} net [list $drain $source] {
        set xt [expr {$x + $side * ($l / 2.0 + $strip_x)}]
        if {$net eq "VSS"} {
            rect m1 [expr {$xt - 0.115}] [expr {$vss_below - 0.1}] [expr {$xt + 0.115}] $bottom
        } else {
            rect m1 [expr {$xt - 0.115}] [dict get $track_y $lower $net] [expr {$xt + 0.115}] $bottom
            tap_track $lower $net $xt
        }
    }
    rect m1 [expr {$x - 0.15}] [expr {$top + $gate_y}] [expr {$x + 0.15}] [dict get $track_y $upper $gate]
    tap_track $upper $gate $x
}

# Lay out an array row: end dummies, the mirrored half, the centre unit
proc array_row {half centre} {
    concat dummy [lreverse $half] $centre $half dummy
}

# Check that every group of a half holds the right number of units
proc check_half {half groups units} {
    foreach group $groups {
        set count [expr {2 * [llength [lsearch -all $half $group]]}]
        if {$count != $units} {
            error "codebias_sink: group $group has $count units, not $units"
        }
    }
}

# Tie a horizontal line to VSS with a p-tap strip
proc tap_strip {x1 x2 y} {
    set centre [expr {($x1 + $x2) / 2.0}]
    box values [um $centre] [um $y] [um $centre] [um $y]
    sky130::draw_contact [expr {$x2 - $x1 - 1.2}] 0 0 0.08 0.17 psd psc li horz
    box values [um $centre] [um $y] [um $centre] [um $y]
    sky130::draw_contact [expr {$x2 - $x1 - 1.2}] 0 0 0 0.17 li mcon m1 horz
    rect psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Join a stack of bars into one series resistor with metal1 jumpers. Bar 0's
# free end is on the right. Return the y of every bar and the side of the last
# bar's free end (1 right, -1 left).
proc series_bars {x y bars length} {
    global bar_pitch pad_inner pad_outer
    set bar_ys {}
    for {set i 0} {$i < $bars} {incr i} {
        lappend bar_ys [expr {$y + ($i - ($bars - 1) / 2.0) * $bar_pitch}]
    }
    for {set i 0} {$i < $bars - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? -1 : 1}]
        set inner [expr {$x + $side * ($length / 2.0 + $pad_inner + 0.3)}]
        set outer [expr {$x + $side * ($length / 2.0 + $pad_outer - 0.3)}]
        rect m1 [expr {min($inner, $outer)}] [expr {[lindex $bar_ys $i] - 0.125}] \
            [expr {max($inner, $outer)}] [expr {[lindex $bar_ys [expr {$i + 1}]] + 0.125}]
    }
    set last_side [expr {$bars % 2 == 0 ? 1 : -1}]
    return [list $bar_ys $last_side]
}

# Take a bar's end pad up to metal3 and down onto a gate track
proc riser {x y net} {
    global track_y track_points
    via1 $x $y
    via2 $x $y
    set track [dict get $track_y mirror_gates $net]
    rect m3 [expr {$x - 0.25}] $track [expr {$x + 0.25}] $y
    via2 $x $track
    dict lappend track_points "mirror_gates $net" $x
}

check_half $mirror_half {M0 M1 M2 M3 M4} $mirror_units
check_half $cascode_half {C1 C2 C3 C4} $cascode_units

# Generate the units and passives from the kit's generators
set mirror_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $mirror_w l $mirror_l nf 1 m 1 guard 0 topc 1 botc 0]
set cascode_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $cascode_w l $cascode_l nf 1 m 1 guard 0 topc 1 botc 0]
set switch_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $switch_w l $switch_l nf 1 m 1 guard 0 topc 1 botc 0]
set rz_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $rz_length nx $rz_bars guard 0]
set filter_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $filter_length nx $filter_bars guard 0]

# Raise the MIM generator's 30 um side limit, which would clamp the plates
# with no more than a warning
set cc_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cc_side l $cc_side wmax $cc_side lmax $cc_side]
puts "codebias_sink: cells $mirror_cell $cascode_cell $switch_cell $rz_cell $filter_cell $cc_cell"

cellname create codebias_sink
load codebias_sink
box values 0 0 0 0

# Set the columns: both arrays centred on x = 0, the switches right of the cascodes
set mirror_row [array_row $mirror_half MR]
set cascode_row [array_row $cascode_half dummy]
set mirror_pitch [expr {$mirror_l + 0.58 + $unit_gap}]
set cascode_pitch [expr {$cascode_l + 0.58 + $unit_gap}]
set switch_pitch [expr {$switch_l + 0.58 + $unit_gap}]
set mirror_first [expr {-([llength $mirror_row] - 1) / 2.0 * $mirror_pitch}]
set cascode_first [expr {-([llength $cascode_row] - 1) / 2.0 * $cascode_pitch}]
set switch_first [expr {-$cascode_first + $cascode_pitch + 2.0 + $switch_pitch}]
set switch_last [expr {$switch_first + ([llength $switches] - 1) * $switch_pitch}]
set unit_left [expr {min($mirror_first - $mirror_l / 2.0, $cascode_first - $cascode_l / 2.0) - 0.3}]
set unit_right [expr {max(-$mirror_first + $mirror_l / 2.0, $switch_last + $switch_l / 2.0, -$cascode_first + $cascode_l / 2.0) + 0.3}]
set link_first [expr {$unit_left - 2.0}]
set port_x [expr {$link_first - [llength $links] * 1.0 - 0.5}]
set ring_left [expr {$port_x - 1.5}]
set ring_right [expr {$unit_right + 2.5}]

# Set the rows from the bottom: lower bundle, cascode row, its gates, the tap
# strip, the mirror drains, the mirror row and its gates
set ring_bottom 0.0
set track_y [dict create]
set y [expr {$ring_bottom + 1.5}]
foreach {bundle nets} $bundles {
    if {$bundle eq "cascode_gates"} {
        set cascode_bottom [expr {$y - $track_pitch + 1.2}]
        set cascode_top [expr {$cascode_bottom + max($cascode_w, $switch_w) + $diff_drop + $gate_y + 0.115}]
        set y [expr {$cascode_top + 1.0}]
    } elseif {$bundle eq "drains"} {
        set tap_y [expr {$y - $track_pitch + 1.2}]
        set y [expr {$tap_y + 1.2}]
    } elseif {$bundle eq "mirror_gates"} {
        set mirror_bottom [expr {$y - $track_pitch + 1.2}]
        set mirror_y [expr {$mirror_bottom + $mirror_w / 2.0 + $diff_drop}]
        set y [expr {$mirror_y + $mirror_w / 2.0 + $gate_y + 0.115 + 1.0}]
    }
    foreach net $nets {
        dict set track_y $bundle $net $y
        set y [expr {$y + $track_pitch}]
    }
}
set ring_top [expr {$y - $track_pitch + 1.3}]
set track_points [dict create]

# Place the mirror row
set column 0
foreach group $mirror_row {
    set x [expr {$mirror_first + $column * $mirror_pitch}]
    place $mirror_cell $x $mirror_y
    set nets [expr {$group eq "dummy" ? "dummy" : [dict get $terminals $group]}]
    wire_unit $x $mirror_y $mirror_w $mirror_l $nets mirror_gates drains $tap_y $ring_top
    incr column
}
puts "codebias_sink: mirror row placed: [join $mirror_row { }]"

# Place the cascode row and the switches beside it
set column 0
set cascode_y [expr {$cascode_bottom + $cascode_w / 2.0 + $diff_drop}]
foreach group $cascode_row {
    set x [expr {$cascode_first + $column * $cascode_pitch}]
    place $cascode_cell $x $cascode_y
    set nets [expr {$group eq "dummy" ? "dummy" : [dict get $terminals $group]}]
    wire_unit $x $cascode_y $cascode_w $cascode_l $nets cascode_gates lower $ring_bottom $tap_y
    incr column
}
set switch_y [expr {$cascode_bottom + $switch_w / 2.0 + $diff_drop}]
set column 0
foreach group $switches {
    set x [expr {$switch_first + $column * $switch_pitch}]
    place $switch_cell $x $switch_y
    wire_unit $x $switch_y $switch_w $switch_l [dict get $terminals $group] cascode_gates lower \
        $ring_bottom $tap_y
    incr column
}
puts "codebias_sink: cascode row placed: [join $cascode_row { }], switches [join $switches { }]"

# Join each mirror drain to its cascode's source with a metal3 link
set x $link_first
foreach net $links {
    set drain_y [dict get $track_y drains $net]
    set source_y [dict get $track_y lower $net]
    rect m3 [expr {$x - 0.25}] $source_y [expr {$x + 0.25}] $drain_y
    via2 $x $drain_y
    via2 $x $source_y
    dict lappend track_points "drains $net" $x
    dict lappend track_points "lower $net" $x
    set x [expr {$x - 1.0}]
}

# Place Rz and the filter above the ring, bars running across
set bars_y [expr {$ring_top + 2.5}]
set rz_x [expr {$ring_right - 2.0 - $pad_outer - $rz_length / 2.0}]
set rz_y [expr {$bars_y + ($rz_bars - 1) / 2.0 * $bar_pitch}]
place $rz_cell $rz_x $rz_y 90
lassign [series_bars $rz_x $rz_y $rz_bars $rz_length] rz_ys rz_side
set filter_x [expr {$rz_x - $rz_length / 2.0 - $pad_outer - 4.0 - $pad_outer - $filter_length / 2.0}]
set filter_y [expr {$bars_y + ($filter_bars - 1) / 2.0 * $bar_pitch}]
place $filter_cell $filter_x $filter_y 90
lassign [series_bars $filter_x $filter_y $filter_bars $filter_length] filter_ys filter_side

# Take Rz's far end and the filter's ends down to NGATE and NMIR
riser [expr {$rz_x + $rz_side * ($rz_length / 2.0 + $pad_inner + 0.35)}] [lindex $rz_ys end] NGATE
riser [expr {$filter_x + $filter_length / 2.0 + $pad_inner + 0.35}] [lindex $filter_ys 0] NGATE
riser [expr {$filter_x + $filter_side * ($filter_length / 2.0 + $pad_outer - 0.35)}] \
    [lindex $filter_ys end] NMIR

# Place the Cc plates right of the ring, bottoms on the ring's bottom line
set plate_half [expr {$cc_side / 2.0 + $plate_m3}]
set plate_pitch [expr {$cc_side + 3.5}]
set plate_first [expr {$ring_right + 4.0 + $cc_side / 2.0 + 0.93}]
set plate_y [expr {$ring_bottom + $plate_half}]
set cz_y [expr {$plate_y + $plate_half + 2.0}]
set node_y [expr {$plate_y - $plate_half - 1.5}]
for {set plate 0} {$plate < $cc_plates} {incr plate} {
    set x [expr {$plate_first + $plate * $plate_pitch}]
    place $cc_cell $x $plate_y
    set centre [expr {$x + $capm_x}]
    rect m3 [expr {$centre - 0.5}] [expr {$plate_y + $plate_half - 0.3}] [expr {$centre + 0.5}] $cz_y
    rect m4 [expr {$centre - 0.5}] $node_y [expr {$centre + 0.5}] \
        [expr {$plate_y - $cc_side / 2.0 + $plate_m4 + 0.5}]
}
set plate_last [expr {$plate_first + ($cc_plates - 1) * $plate_pitch + $capm_x}]

# Run cz from the plates' bottom-plate bus up to Rz's near end
set cz_x [expr {$plate_first + $capm_x}]
rect m3 [expr {$cz_x - 0.5}] [expr {$cz_y - 0.5}] [expr {$plate_last + 0.5}] [expr {$cz_y + 0.5}]
via2 $cz_x $cz_y
set rz_end [expr {$rz_x + $rz_length / 2.0 + $pad_outer - 0.35}]
via1 $rz_end [lindex $rz_ys 0]
rect m2 [expr {$rz_end - 0.2}] [expr {[lindex $rz_ys 0] - 0.2}] [expr {$cz_x + 0.25}] \
    [expr {[lindex $rz_ys 0] + 0.2}]
rect m2 [expr {$cz_x - 0.25}] $cz_y [expr {$cz_x + 0.25}] [lindex $rz_ys 0]

# Take NODE out past the ring and up to the top plates on metal4
set node_x [expr {$plate_first - $cc_side / 2.0 - 0.93 - 1.5}]
set node_track [dict get $track_y drains NODE]
dict lappend track_points "drains NODE" $node_x
via2 $node_x $node_track
via3 $node_x $node_track
rect m4 [expr {$node_x - 0.3}] [expr {$node_y - 0.5}] [expr {$node_x + 0.3}] $node_track
rect m4 [expr {$node_x - 0.3}] [expr {$node_y - 0.5}] [expr {$plate_last + 0.5}] [expr {$node_y + 0.5}]

# Bring every port's track to the ring's edge: the outputs and VDD on the
# right, beside the switches, the rest on the left
set right_ports {VDD OUT0 OUT1 OUT2 OUT3}
set port_ends {}
foreach {bundle nets} $bundles {
    foreach net $nets {
        if {$net ni $order || ($bundle eq "lower" && $net in $links)} continue
        set edge [expr {$net in $right_ports ? $ring_right - 1.5 : $port_x}]
        dict lappend track_points "$bundle $net" $edge
        lappend port_ends $net $edge [dict get $track_y $bundle $net]
    }
}

# Draw each track from its first to its last via
dict for {key points} $track_points {
    lassign $key bundle net
    set y [dict get $track_y $bundle $net]
    set points [lsort -real $points]
    rect m2 [expr {[lindex $points 0] - 0.2}] [expr {$y - 0.2}] \
        [expr {[lindex $points end] + 0.2}] [expr {$y + 0.2}]
}
foreach {net x y} $port_ends {
    pin $net m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tie the substrate with a p-tap ring and a strip between the rows
set centre_x [expr {($ring_left + $ring_right) / 2.0}]
set centre_y [expr {($ring_bottom + $ring_top) / 2.0}]
box values [um $centre_x] [um $centre_y] [um $centre_x] [um $centre_y]
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type psd plus_contact_type psc sub_type pwell
        guard_sub_surround 0 full_metal 1}]
tap_strip $ring_left $ring_right $tap_y
pin VSS m1 [expr {$ring_left + 1.0}] [expr {$tap_y - 0.1}] [expr {$ring_left + 2.0}] [expr {$tap_y + 0.1}]

# Write, then check. Magic's full DRC switches its CIF style, after which
# the GDS would lose the resistors' RPM layer.
select top cell
puts [format "codebias_sink: size %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
file mkdir build/layout
gds write build/layout/codebias_sink.gds
puts "codebias_sink: wrote build/layout/codebias_sink.gds"
drc style drc(full)
drc check
drc catchup
puts "codebias_sink: magic drc errors [drc list count total]"
quit -noprompt
