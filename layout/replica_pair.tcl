# replica_pair layout

# Replica devices: 1/4 of M1's finger count, eight instances a side
set fingers 2
set finger_w 2
set length 0.13
# R_REP: rppd with square contacts
set r_rep_w 10
set r_rep_l 3.86

# Common-centroid rows, bottom to top (P: gate sp, drain dn; N: gate sn, drain dp; D: dummy)
set rows {
    {D P N N P D}
    {D N P P N D}
    {D N P P N D}
    {D P N N P D}
}

# Generator geometry at L = 0.13 um, measured from the kit's nMOS cell
set pitch [expr {$length + 0.38}]
set strip_x0 0.41
set strip_w 0.2
set width_margin 1.02
set height_margin 1.18
set bar_low {0.225 0.515}
set bar_high {0.075 0.365}
set active_y0 0.59

# Row tracks on Metal3 (relative to the row), trunks on Metal4
set line_h 0.37
# Trunks 2 um wide: the tail trunk carries up to 3.3 mA at fast, and Metal4 takes 2 mA/um
set trunk_w 2.0
set trunk_gap 1.0
# Metal3 from each outer R_REP head to its trunk, tall enough for a side's current
set head_track_h 1.5

drc off
random seed 1
cellname create replica_pair
load replica_pair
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

set cell_w [expr {$fingers * $pitch + $width_margin}]
set cell_h [expr {$finger_w + $height_margin}]
set columns [llength [lindex $rows 0]]
set array_w [expr {$columns * $cell_w}]
set array_h [expr {[llength $rows] * $cell_h}]

# Tracks of one row: gate lines over the gate bars, three straps over the strips
set strip_low [expr {$active_y0 + 0.135}]
set strip_high [expr {$active_y0 + $finger_w - 0.135}]
set strap_gap [expr {($strip_high - $strip_low - 3 * $line_h) / 2}]
set tracks [dict create \
    sp [list [expr {[lindex $bar_low 1] - $line_h}] [lindex $bar_low 1]] \
    dn [list $strip_low [expr {$strip_low + $line_h}]] \
    tail [list [expr {$strip_low + $line_h + $strap_gap}] [expr {$strip_low + 2 * $line_h + $strap_gap}]] \
    dp [list [expr {$strip_high - $line_h}] $strip_high] \
    sn [list [expr {$active_y0 + $finger_w + [lindex $bar_high 0]}] [expr {$active_y0 + $finger_w + [lindex $bar_high 0] + $line_h}]]]

# Tail strap on Metal4 over each row, filling the space between the dn and dp tracks
lassign [list [lindex [dict get $tracks dn] 1] [lindex [dict get $tracks dp] 0]] tail_strap_low tail_strap_high

# Trunks to the right of the array, in this order
# The tail trunk comes first so that the rows' tail straps reach it on Metal4 without crossing another trunk.
set trunk_order {tail sp sn dp dn}
set trunk_x [dict create]
set x [expr {$array_w + $trunk_gap}]
foreach net $trunk_order {
    dict set trunk_x $net $x
    set x [expr {$x + $trunk_w + $trunk_gap}]
}
set trunks_end $x

# Place the devices and drop their vias onto the row tracks
set count [dict create P 0 N 0 D 0]
for {set row 0} {$row < [llength $rows]} {incr row} {
    set y [expr {$row * $cell_h}]
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex [lindex $rows $row] $column]
        set x [expr {$column * $cell_w}]
        dict incr count $kind
        box $x $y $x $y
        magic::gencell sg13g2::sg13_lv_nmos M$kind[dict get $count $kind] w $finger_w l $length nf $fingers \
            guard 1 topc 1 botc 1 conn_gates 1 full_metal 1

        # Short a dummy to the guard ring on Metal1
        if {$kind eq "D"} {
            rect metal1 $x $y [expr {$x + $cell_w}] [expr {$y + $cell_h}]
            continue
        }

        if {$kind eq "P"} {
            set gate sp
            set drain dn
            set bar [list [expr {$y + [lindex $bar_low 0]}] [expr {$y + [lindex $bar_low 1]}]]
        } else {
            set gate sn
            set drain dp
            set bar [list [expr {$y + $active_y0 + $finger_w + [lindex $bar_high 0]}] \
                         [expr {$y + $active_y0 + $finger_w + [lindex $bar_high 1]}]]
        }
        lassign $bar bar_y1 bar_y2
        rect via2 [expr {$x + $strip_x0 + 0.1}] $bar_y1 [expr {$x + $strip_x0 + $fingers * $pitch + 0.1}] $bar_y2
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [expr {$k % 2 ? "tail" : $drain}]
            lassign [dict get $tracks $net] y1 y2
            set left [expr {$x + $strip_x0 + $k * $pitch}]
            rect via2 $left [expr {$y + $y1}] [expr {$left + $strip_w}] [expr {$y + $y2}]
        }

        # Lift the tail strip through a Metal3 pad to the row's tail strap, with Via3 on both sides of its Via2
        lassign [dict get $tracks tail] y1 y2
        set pad_x1 [expr {$x + $strip_x0}]
        set pad_x2 [expr {$x + $strip_x0 + $fingers * $pitch + $strip_w}]
        set tail_x [expr {$x + $strip_x0 + $pitch}]
        rect metal3 $pad_x1 [expr {$y + $y1}] $pad_x2 [expr {$y + $y2}]
        rect via3 $pad_x1 [expr {$y + $y1}] [expr {$tail_x - 0.1}] [expr {$y + $y2}]
        rect via3 [expr {$tail_x + $strip_w + 0.1}] [expr {$y + $y1}] $pad_x2 [expr {$y + $y2}]
    }

    # Run the row's tail strap and its other tracks out to their trunks
    set tail_end [expr {[dict get $trunk_x tail] + $trunk_w}]
    rect metal4 [expr {$cell_w + $strip_x0}] [expr {$y + $tail_strap_low}] $tail_end [expr {$y + $tail_strap_high}]
    foreach net $trunk_order {
        if {$net eq "tail"} {
            continue
        }
        lassign [dict get $tracks $net] y1 y2
        set end [expr {[dict get $trunk_x $net] + $trunk_w}]
        rect metal3 $cell_w [expr {$y + $y1}] $end [expr {$y + $y2}]
        rect via3 [dict get $trunk_x $net] [expr {$y + $y1}] $end [expr {$y + $y2}]
    }
}

# Trunks and their ports
set trunk_y1 [expr {-1.5}]
set trunk_y2 [expr {$array_h + 1.5}]
foreach net $trunk_order {
    set x [dict get $trunk_x $net]
    rect metal4 $x $trunk_y1 [expr {$x + $trunk_w}] $trunk_y2
    pin $net metal4 $x [expr {$array_h}] [expr {$x + $trunk_w}] $trunk_y2
}

# R_REP1 (dp below, top above) and R_REP2 (top below, dn above), stacked beside the trunks
# The pair sits 0.935 um up so that the dp head's track clears the dn track of the bottom row.
set r_x [expr {$trunks_end + 0.5}]
set r_y 0.935
set r_h 5.84
box $r_x $r_y $r_x $r_y
magic::gencell sg13g2::rppd R_REP1 w $r_rep_w l $r_rep_l bar 0
box $r_x [expr {$r_y + $r_h}] $r_x [expr {$r_y + $r_h}]
magic::gencell sg13g2::rppd R_REP2 w $r_rep_w l $r_rep_l bar 0

# Resistor head bars on Metal2, measured from the kit's rppd cell
set head_x1 [expr {$r_x + 0.63}]
set head_x2 [expr {$r_x + $r_rep_w + 0.49}]
set head_low [list [expr {$r_y + 0.565}] [expr {$r_y + 0.935}]]
set head_high [list [expr {$r_y + 4.905}] [expr {$r_y + 5.275}]]

# Join the two top heads in the middle
set top_y1 [lindex $head_high 0]
set top_y2 [expr {$r_h + [lindex $head_low 1]}]
rect via2 $head_x1 [lindex $head_high 0] $head_x2 [lindex $head_high 1]
rect via2 $head_x1 [expr {$r_h + [lindex $head_low 0]}] $head_x2 $top_y2
pin top metal3 $head_x1 $top_y1 $head_x2 $top_y2

# Reach dp and dn on Metal3 from the outer heads
# The dp track grows upwards and the dn track downwards, away from the rows' own tracks
set dp_x [dict get $trunk_x dp]
lassign $head_low dp_y1 dp_y2
set dp_top [expr {$dp_y1 + $head_track_h}]
rect via2 $head_x1 $dp_y1 $head_x2 $dp_y2
rect metal3 $dp_x $dp_y1 $head_x2 $dp_top
rect via3 $dp_x $dp_y1 [expr {$dp_x + $trunk_w}] $dp_top
set dn_x [dict get $trunk_x dn]
set dn_y1 [expr {$r_h + [lindex $head_high 0]}]
set dn_y2 [expr {$r_h + [lindex $head_high 1]}]
set dn_bottom [expr {$dn_y2 - $head_track_h}]
rect via2 $head_x1 $dn_y1 $head_x2 $dn_y2
rect metal3 $dn_x $dn_bottom $head_x2 $dn_y2
rect via3 $dn_x $dn_bottom [expr {$dn_x + $trunk_w}] $dn_y2

pin vss metal1 -0.08 0.6 0.08 1.6

# Write the GDS
select top cell
puts "replica_pair: [box values]"
gds write build/gds/replica_pair.gds
quit -noprompt
