# lna_core layout

# M1 input device: fingers of 2 um at L = 0.13 um, four instances
set m1_count 4
set m1_fingers 16
set m1_finger_w 2
# M2 cascode: twice M1's width, four instances in two rows of two
set m2_count 4
set m2_per_row 2
set m2_fingers 32
set m2_finger_w 2
set length 0.13
# Ce: cap_cmim, square
set ce_side 14

# Generator geometry at L = 0.13 um, measured from the kit's nMOS cell
set pitch [expr {$length + 0.38}]
set strip_x0 0.41
set strip_w 0.2
set strip_inset 0.135
set active_y0 0.59
set bar_low {0.225 0.515}
set bar_high_offset {0.075 0.365}
set width_margin 1.02
set height_margin 1.18

# Straps and trunks
set strap_gap 0.3
set trunk_w 1.5
set frame_w 0.5
set tab_h 3.0
set out_bar_h 3.0
set trunk_offsets {0.5 2.5 4.5 6.5}

drc off
random seed 1
cellname create lna_core
load lna_core
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    port make
}

# Place one nMOS with its pr boundary's lower left at (x, y)
proc place_nmos {name x y fingers finger_w} {
    box $x $y $x $y
    magic::gencell sg13g2::sg13_lv_nmos $name w $finger_w l $::length nf $fingers \
        guard 1 topc 1 botc 1 conn_gates 1 full_metal 1
}

# Via2 from every strip of one parity of a device onto a Metal3 strap
proc strap_vias {x y fingers finger_w parity y1 y2} {
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        set left [expr {$x + $::strip_x0 + $k * $::pitch}]
        rect via2 $left [expr {$y + $y1 + 0.05}] [expr {$left + $::strip_w}] [expr {$y + $y2 - 0.05}]
    }
}

# Draw one row of devices with its gate frame and its two straps; returns the strap spans
proc device_row {names y fingers finger_w} {
    set cell_w [expr {$fingers * $::pitch + $::width_margin}]
    set x 0
    set strip_low [expr {$::active_y0 + $::strip_inset}]
    set strip_high [expr {$::active_y0 + $finger_w - $::strip_inset}]
    set strap_h [expr {($strip_high - $strip_low - $::strap_gap) / 2}]
    set source [list $strip_low [expr {$strip_low + $strap_h}]]
    set drain [list [expr {$strip_high - $strap_h}] $strip_high]

    foreach name $names {
        place_nmos $name $x $y $fingers $finger_w
        # odd strips are sources, even strips drains
        strap_vias $x $y $fingers $finger_w 1 {*}$source
        strap_vias $x $y $fingers $finger_w 0 {*}$drain
        set x [expr {$x + $cell_w}]
    }
    set row_end $x

    # Join the gate bars at both ends of every finger into one frame
    set left [expr {-0.5 - $::frame_w}]
    set right [expr {$row_end + 0.5 + $::frame_w}]
    set low_y1 [expr {$y + [lindex $::bar_low 0]}]
    set low_y2 [expr {$y + [lindex $::bar_low 1]}]
    set top_y1 [expr {$y + $::active_y0 + $finger_w + [lindex $::bar_high_offset 0]}]
    set top_y2 [expr {$y + $::active_y0 + $finger_w + [lindex $::bar_high_offset 1]}]
    rect metal2 $left $low_y1 $right $low_y2
    rect metal2 $left $top_y1 $right $top_y2
    rect metal2 $left $low_y1 [expr {$left + $::frame_w}] $top_y2
    rect metal2 [expr {$right - $::frame_w}] $low_y1 $right $top_y2

    # Run the source and drain straps along the row
    set first [expr {$::strip_x0}]
    set last [expr {$row_end - $cell_w + $::strip_x0 + $fingers * $::pitch + $::strip_w}]
    rect metal3 $first [expr {$y + [lindex $source 0]}] $last [expr {$y + [lindex $source 1]}]
    rect metal3 $first [expr {$y + [lindex $drain 0]}] $last [expr {$y + [lindex $drain 1]}]

    return [list $row_end \
        [expr {$y + [lindex $source 0]}] [expr {$y + [lindex $source 1]}] \
        [expr {$y + [lindex $drain 0]}] [expr {$y + [lindex $drain 1]}] \
        $left $low_y1 $top_y2]
}

# M1 row at the bottom
set m1_names {}
foreach index [lrange {a b c d e f g h} 0 [expr {$m1_count - 1}]] { lappend m1_names M1$index }
set m1_row [device_row $m1_names 0 $m1_fingers $m1_finger_w]
lassign $m1_row m1_end m1_src_y1 m1_src_y2 m1_cas_y1 m1_cas_y2 m1_frame_x m1_frame_y1 m1_frame_y2
set m1_cell_w [expr {$m1_fingers * $pitch + $width_margin}]
set row_h1 [expr {$m1_finger_w + $height_margin}]

# M2 rows above, sharing guard ring edges with the row below
set m2_cell_w [expr {$m2_fingers * $pitch + $width_margin}]
set row_h2 [expr {$m2_finger_w + $height_margin}]
set m2_rows {}
set suffixes {a b c d e f g h}
for {set row 0} {$row * $m2_per_row < $m2_count} {incr row} {
    set names {}
    for {set i 0} {$i < $m2_per_row} {incr i} {
        lappend names M2[lindex $suffixes [expr {$row * $m2_per_row + $i}]]
    }
    lappend m2_rows [device_row $names [expr {$row_h1 + $row * $row_h2}] $m2_fingers $m2_finger_w]
}
set m2_top [expr {$row_h1 + [llength $m2_rows] * $row_h2}]

# Join the M2 gate frames into cas_gate
set first_frame [lindex $m2_rows 0]
set last_frame [lindex $m2_rows end]
rect metal2 [lindex $first_frame 5] [lindex $first_frame 6] [expr {[lindex $first_frame 5] + $frame_w}] [lindex $last_frame 7]

# Trunks on Metal4 over each M1 instance; src trunks sit under the cascode and out trunks
set out_top [expr {$m2_top + $out_bar_h}]
set cascode_top [lindex $last_frame 2]
set m2_end [lindex $first_frame 0]
set first_m2 [lindex $m2_rows 0]
for {set i 0} {$i < $m1_count} {incr i} {
    set base [expr {$i * $m1_cell_w}]
    foreach offset $trunk_offsets kind {cascode out cascode out} {
        set x [expr {$base + $offset}]
        set x2 [expr {$x + $trunk_w}]

        # Source down to the Metal5 tab of Ce
        rect metal4 $x [expr {-$tab_h}] $x2 $m1_src_y2
        rect via3 $x $m1_src_y1 $x2 $m1_src_y2
        rect via4 $x [expr {-$tab_h + 0.2}] $x2 -0.7
        if {$x2 > $m2_end} {
            continue
        }

        # Cascode node from M1 drains to M2 sources
        if {$kind eq "cascode"} {
            rect metal4 $x $m1_cas_y1 $x2 $cascode_top
            rect via3 $x $m1_cas_y1 $x2 $m1_cas_y2
            foreach m2_row $m2_rows {
                rect via3 $x [lindex $m2_row 1] $x2 [lindex $m2_row 2]
            }
            continue
        }

        # Output from M2 drains to the bar along the top edge
        rect metal4 $x [lindex $first_m2 3] $x2 $out_top
        foreach m2_row $m2_rows {
            rect via3 $x [lindex $m2_row 3] $x2 [lindex $m2_row 4]
        }
    }
}

# Output bar and its port
rect metal4 0.5 $m2_top [expr {$m2_end - 0.5}] $out_top
pin out metal4 0.5 $m2_top 3.0 $out_top

# Ce below M1, its bottom plate joined to the sources by a Metal5 tab
set ce_x 2.0
set ce_top [expr {-$tab_h - 0.5}]
set ce_size [expr {$ce_side + 1.2}]
box $ce_x [expr {$ce_top - $ce_size}] $ce_x [expr {$ce_top - $ce_size}]
magic::gencell sg13g2::cap_cmim Ce w $ce_side l $ce_side
rect metal5 $ce_x [expr {-$tab_h - 0.5}] [expr {$m1_end - 1.0}] -0.5
pin src metal5 [expr {$m1_end - 4.0}] [expr {-$tab_h - 0.5}] [expr {$m1_end - 1.0}] -0.5

# Gate from the M1 frame down a via staircase to Ce's top plate
set stair_x1 [expr {$m1_frame_x - 2.0}]
set stair_x2 [expr {$m1_frame_x + $frame_w}]
rect metal2 $m1_frame_x -4.5 $stair_x2 $m1_frame_y1
rect via2 $stair_x1 -4.5 $stair_x2 -2.5
rect metal3 $stair_x1 -7.0 $stair_x2 -2.5
rect via3 $stair_x1 -7.0 $stair_x2 -5.0
rect metal4 $stair_x1 -9.5 $stair_x2 -5.0
rect via4 $stair_x1 -9.5 $stair_x2 -7.5
rect metal5 $stair_x1 -12.0 $stair_x2 -7.5
rect via5 $stair_x1 -12.0 $stair_x2 -10.0
rect metal6 [expr {$stair_x1 - 0.5}] -13.0 [expr {$ce_x + 3.0}] -9.0
pin gate metal2 $m1_frame_x [expr {$m1_frame_y1 + 0.5}] $stair_x2 [expr {$m1_frame_y2 - 0.5}]

# Remaining ports on the M2 frame and the guard ring
set m2_frame_x [lindex $first_frame 5]
pin cas_gate metal2 $m2_frame_x [expr {[lindex $first_frame 6] + 0.5}] [expr {$m2_frame_x + $frame_w}] [expr {[lindex $first_frame 7] - 0.5}]
pin vss metal1 -0.08 0.6 0.08 1.6

# Write the GDS
select top cell
puts "lna_core: [box values]"
gds write build/gds/lna_core.gds
quit -noprompt
