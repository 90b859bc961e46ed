# lna_core layout

# M1 input device: 16 instances of 4 fingers of 2 um at L = 0.13 um, in rows of 8
set m1_count 16
set m1_per_row 8
set m1_fingers 4
set m1_finger_w 2
# M2 cascode: twice M1's width, four instances of 32 fingers in rows of 2
set m2_count 4
set m2_per_row 2
set m2_fingers 32
set m2_finger_w 2
set length 0.13
# Ce: cap_cmim, square, 0.546 pF
set ce_side 19.03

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
set trunk_pitch 2.0
set frame_w 0.5
set tab_h 3.0
set out_bar_h 3.0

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
proc strap_vias {x y fingers parity y1 y2} {
    for {set k $parity} {$k <= $fingers} {incr k 2} {
        set left [expr {$x + $::strip_x0 + $k * $::pitch}]
        rect via2 $left [expr {$y1 + 0.05}] [expr {$left + $::strip_w}] [expr {$y2 - 0.05}]
    }
}

# Draw one row of devices from (x0, y) with its gate frame and its two straps
proc device_row {names x0 y fingers finger_w} {
    set cell_w [expr {$fingers * $::pitch + $::width_margin}]
    set strip_low [expr {$y + $::active_y0 + $::strip_inset}]
    set strip_high [expr {$y + $::active_y0 + $finger_w - $::strip_inset}]
    set strap_h [expr {($strip_high - $strip_low - $::strap_gap) / 2}]
    set source [list $strip_low [expr {$strip_low + $strap_h}]]
    set drain [list [expr {$strip_high - $strap_h}] $strip_high]

    set x $x0
    foreach name $names {
        place_nmos $name $x $y $fingers $finger_w
        # odd strips are sources, even strips drains
        strap_vias $x $y $fingers 1 {*}$source
        strap_vias $x $y $fingers 0 {*}$drain
        set x [expr {$x + $cell_w}]
    }
    set row_end $x

    # Join the gate bars at both ends of every finger into one frame
    set left [expr {$x0 - 0.5 - $::frame_w}]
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
    set first [expr {$x0 + $::strip_x0}]
    set last [expr {$row_end - $cell_w + $::strip_x0 + $fingers * $::pitch + $::strip_w}]
    rect metal3 $first {*}[lindex $source 0] $last [lindex $source 1]
    rect metal3 $first {*}[lindex $drain 0] $last [lindex $drain 1]

    return [dict create end $row_end source $source drain $drain \
        frame_x $left frame_y1 $low_y1 frame_y2 $top_y2]
}

# Draw rows of one device and join their gate frames on the left
proc device_rows {prefix count per_row x0 y fingers finger_w} {
    set rows {}
    set row_h [expr {$finger_w + $::height_margin}]
    for {set start 0} {$start < $count} {incr start $per_row} {
        set names {}
        for {set i $start} {$i < min($start + $per_row, $count)} {incr i} {
            lappend names $prefix$i
        }
        lappend rows [device_row $names $x0 $y $fingers $finger_w]
        set y [expr {$y + $row_h}]
    }
    set frame_x [dict get [lindex $rows 0] frame_x]
    rect metal2 $frame_x [dict get [lindex $rows 0] frame_y1] [expr {$frame_x + $::frame_w}] \
        [dict get [lindex $rows end] frame_y2]
    return $rows
}

# Place M1 centred under the wider M2 rows, sharing guard ring edges
set m1_cell_w [expr {$m1_fingers * $pitch + $width_margin}]
set m2_cell_w [expr {$m2_fingers * $pitch + $width_margin}]
set m1_w [expr {$m1_per_row * $m1_cell_w}]
set m2_w [expr {$m2_per_row * $m2_cell_w}]
set m1_x [expr {max(0.0, ($m2_w - $m1_w) / 2)}]
set m1_rows [device_rows M1_ $m1_count $m1_per_row $m1_x 0 $m1_fingers $m1_finger_w]
set m2_y [expr {[llength $m1_rows] * ($m1_finger_w + $height_margin)}]
set m2_rows [device_rows M2_ $m2_count $m2_per_row 0 $m2_y $m2_fingers $m2_finger_w]
set m2_top [expr {$m2_y + [llength $m2_rows] * ($m2_finger_w + $height_margin)}]
set m1_end [expr {$m1_x + $m1_w}]
set m2_end $m2_w

# Metal4 trunks on a fixed pitch: over M1, src and cascode alternate; out sits on the src
# tracks above M1 and on every track past M1's ends.
set out_top [expr {$m2_top + $out_bar_h}]
set src_top [lindex [dict get [lindex $m1_rows end] source] 1]
set cascode_y1 [lindex [dict get [lindex $m1_rows 0] drain] 0]
set cascode_top [lindex [dict get [lindex $m2_rows end] source] 1]
set out_y1 [lindex [dict get [lindex $m2_rows 0] drain] 0]
for {set x 0.5} {$x + $trunk_w <= $m2_end} {set x [expr {$x + $trunk_pitch}]} {
    set x2 [expr {$x + $trunk_w}]
    set over_m1 [expr {$x >= $m1_x && $x2 <= $m1_end}]
    set track [expr {round(($x - 0.5) / $trunk_pitch)}]

    # Cascode node from M1 drains to M2 sources
    if {$over_m1 && $track % 2} {
        rect metal4 $x $cascode_y1 $x2 $cascode_top
        foreach row $m1_rows {
            rect via3 $x {*}[lindex [dict get $row drain] 0] $x2 [lindex [dict get $row drain] 1]
        }
        foreach row $m2_rows {
            rect via3 $x {*}[lindex [dict get $row source] 0] $x2 [lindex [dict get $row source] 1]
        }
        continue
    }

    # Sources down to the Metal5 tab of Ce
    if {$over_m1} {
        rect metal4 $x [expr {-$tab_h}] $x2 $src_top
        foreach row $m1_rows {
            rect via3 $x {*}[lindex [dict get $row source] 0] $x2 [lindex [dict get $row source] 1]
        }
        rect via4 $x [expr {-$tab_h + 0.2}] $x2 -0.7
    }

    # Output from M2 drains to the bar along the top edge
    rect metal4 $x $out_y1 $x2 $out_top
    foreach row $m2_rows {
        rect via3 $x {*}[lindex [dict get $row drain] 0] $x2 [lindex [dict get $row drain] 1]
    }
}

# Output bar and its port
rect metal4 0.5 $m2_top [expr {$m2_end - 0.5}] $out_top
pin out metal4 0.5 $m2_top 3.0 $out_top

# Ce below M1, its bottom plate joined to the sources by a Metal5 tab
set ce_x [expr {$m1_x + 1.0}]
set ce_top [expr {-$tab_h - 0.5}]
set ce_size [expr {$ce_side + 1.2}]
box $ce_x [expr {$ce_top - $ce_size}] $ce_x [expr {$ce_top - $ce_size}]
magic::gencell sg13g2::cap_cmim Ce w $ce_side l $ce_side
rect metal5 $ce_x $ce_top [expr {$m1_end - 0.5}] -0.5
pin src metal5 [expr {$m1_end - 3.5}] $ce_top [expr {$m1_end - 0.5}] -0.5

# Gate from the M1 frame down a via staircase to Ce's top plate
set m1_frame [lindex $m1_rows 0]
set frame_x [dict get $m1_frame frame_x]
set stair_x1 [expr {$frame_x - 2.0}]
set stair_x2 [expr {$frame_x + $frame_w}]
rect metal2 $frame_x -4.5 $stair_x2 [dict get $m1_frame frame_y1]
rect via2 $stair_x1 -4.5 $stair_x2 -2.5
rect metal3 $stair_x1 -7.0 $stair_x2 -2.5
rect via3 $stair_x1 -7.0 $stair_x2 -5.0
rect metal4 $stair_x1 -9.5 $stair_x2 -5.0
rect via4 $stair_x1 -9.5 $stair_x2 -7.5
rect metal5 $stair_x1 -12.0 $stair_x2 -7.5
rect via5 $stair_x1 -12.0 $stair_x2 -10.0
rect metal6 [expr {$stair_x1 - 0.5}] -13.0 [expr {$ce_x + 4.0}] -9.0
pin gate metal2 $frame_x [expr {[dict get $m1_frame frame_y1] + 0.5}] $stair_x2 [expr {[dict get $m1_frame frame_y2] - 0.5}]

# M_HOLD beside M1's first row, its left strip on the row's source strap and its right strip on
# the drain strap. The generator puts D on the left, which LVS does not mind.
set hold_w 1.0
set hold_l 2.0
set m1_row [lindex $m1_rows 0]
set source_band [dict get $m1_row source]
set drain_band [dict get $m1_row drain]
set hold_pitch [expr {$hold_l + 0.38}]
set hold_half_w [expr {($hold_pitch + $width_margin) / 2}]
set hold_half_h [expr {($hold_w + $height_margin) / 2}]
set hold_x [expr {$m1_end + 1.3 + $hold_half_w}]
set hold_y [expr {([lindex $source_band 0] + [lindex $source_band 1]) / 2}]
box [expr {$hold_x - $hold_half_w}] [expr {$hold_y - $hold_half_h}] [expr {$hold_x - $hold_half_w}] [expr {$hold_y - $hold_half_h}]
magic::gencell sg13g2::sg13_lv_nmos M_HOLD w $hold_w l $hold_l nf 1 guard 1 topc 1 botc 1 conn_gates 1 full_metal 1 \
    viasrc 80 viadrn 80

# Join its strips to M1's straps
set hold_src [expr {$hold_x - $hold_pitch / 2}]
set hold_cas [expr {$hold_x + $hold_pitch / 2}]
set strap_end [expr {$m1_end - $m1_cell_w + $strip_x0 + $m1_fingers * $pitch + $strip_w}]
foreach strip [list $hold_src $hold_cas] {
    rect via2 [expr {$strip - 0.1}] [expr {$hold_y - 0.3}] [expr {$strip + 0.1}] [expr {$hold_y + 0.3}]
}
rect metal3 $strap_end [lindex $source_band 0] [expr {$hold_src + 0.1}] [lindex $source_band 1]
rect metal3 [expr {$hold_cas - 0.1}] [expr {$hold_y - 0.35}] [expr {$hold_cas + 0.1}] [lindex $drain_band 1]
rect metal3 $strap_end [lindex $drain_band 0] [expr {$hold_cas + 0.1}] [lindex $drain_band 1]

# Tie its guard ring to M1's on Metal1
rect metal1 [expr {$m1_end - 0.08}] [expr {$hold_y - 0.6}] [expr {$hold_x - $hold_half_w}] [expr {$hold_y - 0.4}]

# core_n up from its upper gate bar
pin core_n metal2 [expr {$hold_x - 0.15}] [expr {$hold_y + 0.6}] [expr {$hold_x + 0.15}] [expr {$hold_y + 1.7}]

# Remaining ports on the M2 frame and the guard ring
set m2_frame [lindex $m2_rows 0]
set frame_x [dict get $m2_frame frame_x]
pin cas_gate metal2 $frame_x [expr {[dict get $m2_frame frame_y1] + 0.5}] [expr {$frame_x + $frame_w}] [expr {[dict get $m2_frame frame_y2] - 0.5}]
pin vss metal1 [expr {$m1_x - 0.08}] 0.6 [expr {$m1_x + 0.08}] 1.6

# Write the GDS
select top cell
puts "lna_core: [box values]"
gds write build/gds/lna_core.gds
quit -noprompt
