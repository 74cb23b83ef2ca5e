# codebias_ladder layout

# Array
set columns {dummy 4 6a 5a 6b 6c 5b 6d lo dummy}
set rows 20
set last_column [expr {[llength $columns] - 1}]
set last_row [expr {$rows - 1}]
set pitch_x 21.5
set pitch_y 12.0

# Unit terminals from the unit origin. They hold for W 10 um, L 20 um only:
# drain strip on the west, source strip on the east, gate contact along the top.
set drain_x -10.145
set source_x 10.145
set gate_y 5.14
set drain_jog_y 1.5
set source_jog_y -2.0

# N-tap ring, measured to its contact centre lines
set ring_left -11.5
set ring_right [expr {$last_column * $pitch_x + 11.5}]
set ring_bottom -6.5
set ring_top [expr {$last_row * $pitch_y + 6.5}]

# Metal2 track slots in a column; a copy's gate nets take the slots after these
set slots {TOP NODE DUMP VG WELL a3 n2 a2 n1 a1 n0 a0 t}
set track_pitch 0.8

# Metal3 straps and the row each one runs over
set straps {TOP 3 NODE 7 DUMP 12 VG 16}

set order {TOP NODE DUMP VG WELL GO0 GO1 GO2 GO3 GO4 GO5A GO5B GO6A GO6B GO6C GO6D
    GD0 GD1 GD2 GD3 GD4 GD5A GD5B GD6A GD6B GD6C GD6D}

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

# Label a port, numbered in the schematic's order
proc pin {net layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make [expr {[lsearch $::order $net] + 1}]
    port use signal
}

proc column_x {column} {return [expr {$column * $::pitch_x}]}
proc row_y {row} {return [expr {($::last_row - $row) * $::pitch_y}]}

# Find a net's track in a column, giving a gate net the next free slot
proc track_x {column net} {
    global slots gate_slots track_pitch
    set slot [lsearch $slots $net]
    if {$slot < 0} {
        if {![dict exists $gate_slots $column $net]} {
            set used [dict size [dict get $gate_slots $column]]
            dict set gate_slots $column $net [expr {[llength $slots] + $used}]
        }
        set slot [dict get $gate_slots $column $net]
    }
    return [expr {[column_x $column] - 8.0 + $slot * $track_pitch}]
}

# Drop a via onto a net's track and remember its height
proc tap_track {column net y} {
    global track_points
    via1 [track_x $column $net] $y
    dict lappend track_points "$column $net" $y
}

# List a copy's 18 units top to bottom as drain, gate, source
proc copy_units {copy} {
    if {$copy eq "lo"} {
        set go {GO3 GO2 GO1 GO0 WELL}
        set gd {GD3 GD2 GD1 GD0 VG}
    } else {
        set suffix [string toupper $copy]
        set go [lrepeat 5 GO$suffix]
        set gd [lrepeat 5 GD$suffix]
    }
    set units {}
    foreach arm {3 2 1 0} {
        set upper [expr {$arm == 3 ? "TOP" : "n$arm"}]
        set switch [expr {3 - $arm}]
        lappend units [list a$arm VG $upper]
        lappend units [list NODE [lindex $go $switch] a$arm]
        lappend units [list DUMP [lindex $gd $switch] a$arm]
        if {$arm > 0} {
            lappend units [list n[expr {$arm - 1}] VG $upper]
        }
    }
    lappend units {t VG n0} [list NODE [lindex $go 4] t] [list DUMP [lindex $gd 4] t]
    return $units
}

# Short a dummy's drain, source and gate, and tie them to the ring
proc dummy {column row} {
    global ring_left ring_right ring_bottom ring_top last_column last_row
    set x [column_x $column]
    set y [row_y $row]
    rect m1 [expr {$x - 10.26}] [expr {$y + 4.6}] [expr {$x - 9.8}] [expr {$y + 5.255}]
    rect m1 [expr {$x + 9.8}] [expr {$y + 4.6}] [expr {$x + 10.26}] [expr {$y + 5.255}]
    if {$row == 0} {
        rect m1 [expr {$x - 0.5}] [expr {$y + 5.0}] [expr {$x + 0.5}] $ring_top
    }
    if {$row == $last_row} {
        rect m1 [expr {$x - 10.26}] $ring_bottom [expr {$x - 10.03}] [expr {$y - 5.0}]
    }
    if {$column == 0} {
        rect m1 $ring_left [expr {$y - 0.25}] [expr {$x - 10.1}] [expr {$y + 0.25}]
    }
    if {$column == $last_column} {
        rect m1 [expr {$x + 10.1}] [expr {$y - 0.25}] $ring_right [expr {$y + 0.25}]
    }
}

# Generate the unit from the kit's pfet generator
set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 10 l 20 nf 1 m 1 guard 0 topc 1 botc 0]
puts "codebias_ladder: unit cell $unit"

cellname create codebias_ladder
load codebias_ladder
box values 0 0 0 0

# Place the units and wire each to its tracks
set gate_slots [dict create]
set track_points [dict create]
for {set column 0} {$column <= $last_column} {incr column} {
    set copy [lindex $columns $column]
    dict set gate_slots $column [dict create]
    if {$copy ne "dummy"} {set units [copy_units $copy]}
    for {set row 0} {$row < $rows} {incr row} {
        set x [column_x $column]
        set y [row_y $row]
        box values [um $x] [um $y] [um $x] [um $y]
        getcell $unit child 0 0
        identify unit_${column}_$row
        if {$copy eq "dummy" || $row == 0 || $row == $last_row} {
            dummy $column $row
            continue
        }
        lassign [lindex $units [expr {$row - 1}]] drain gate source
        rect m1 [expr {$x + $drain_x - 0.115}] [expr {$y + $drain_jog_y - 0.25}] \
            [expr {[track_x $column $drain] + 0.2}] [expr {$y + $drain_jog_y + 0.25}]
        tap_track $column $drain [expr {$y + $drain_jog_y}]
        rect m1 [expr {[track_x $column $source] - 0.2}] [expr {$y + $source_jog_y - 0.25}] \
            [expr {$x + $source_x + 0.115}] [expr {$y + $source_jog_y + 0.25}]
        tap_track $column $source [expr {$y + $source_jog_y}]
        tap_track $column $gate [expr {$y + $gate_y}]
    }
    puts "codebias_ladder: column $column ($copy) placed"
}

# Run the shared nets across on metal3
set strap_left [expr {$ring_left + 0.5}]
set strap_right [expr {$ring_right - 0.5}]
foreach {net row} $straps {
    set y [row_y $row]
    rect m3 $strap_left [expr {$y - 1.0}] $strap_right [expr {$y + 1.0}]
    for {set column 1} {$column < $last_column} {incr column} {
        via2 [track_x $column $net] $y
        dict lappend track_points "$column $net" $y
    }
    pin $net m3 $strap_left [expr {$y - 1.0}] [expr {$strap_left + 2.0}] [expr {$y + 1.0}]
}

# Take WELL up to the ring and the gate nets out over the top edge
set port_y [expr {$ring_top + 1.5}]
set gate_pins {}
foreach key [dict keys $track_points] {
    lassign $key column net
    if {$net eq "WELL"} {
        via1 [track_x $column $net] $ring_top
        dict lappend track_points $key $ring_top
    } elseif {[lsearch $slots $net] < 0} {
        dict lappend track_points $key $port_y
        lappend gate_pins $net [track_x $column $net]
    }
}

# Draw each track from its lowest to its highest via
dict for {key points} $track_points {
    lassign $key column net
    set x [track_x $column $net]
    set points [lsort -real $points]
    rect m2 [expr {$x - 0.2}] [expr {[lindex $points 0] - 0.2}] \
        [expr {$x + 0.2}] [expr {[lindex $points end] + 0.2}]
}
foreach {net x} $gate_pins {
    pin $net m2 [expr {$x - 0.2}] [expr {$port_y - 0.4}] [expr {$x + 0.2}] $port_y
}

# Tie the well with an n-tap ring
set centre_x [expr {($ring_left + $ring_right) / 2.0}]
set centre_y [expr {($ring_bottom + $ring_top) / 2.0}]
box values [um $centre_x] [um $centre_y] [um $centre_x] [um $centre_y]
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {$ring_top - $ring_bottom}] \
    [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell
        full_metal 1 viagb 99 viagt 99 viagl 99 viagr 99}]
pin WELL m1 [expr {$ring_left - 0.1}] [expr {$centre_y - 1.0}] [expr {$ring_left + 0.1}] [expr {$centre_y + 1.0}]

# Add a tap strip in every gap between rows. The ring alone leaves the inner
# units farther than the 15 um latch-up distance (LU.3) from a tap.
for {set row 0} {$row < $last_row} {incr row} {
    set y [expr {[row_y $row] - $pitch_y / 2.0}]
    box values [um $centre_x] [um $y] [um $centre_x] [um $y]
    sky130::draw_contact [expr {$ring_right - $ring_left - 1.2}] 0 0 0.08 0.17 nsd nsc li horz
    rect nsd $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
    rect li $ring_left [expr {$y - 0.085}] $ring_right [expr {$y + 0.085}]
}

# Cover everything with one well
rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
    [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]

# Check and write
select top cell
puts [format "codebias_ladder: size %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
drc style drc(full)
drc check
drc catchup
puts "codebias_ladder: magic drc errors [drc list count total]"
file mkdir build/layout
gds write build/layout/codebias_ladder.gds
puts "codebias_ladder: wrote build/layout/codebias_ladder.gds"
quit -noprompt
