# run by make layout in build/layout, where it writes sense_array.gds

set root [file dirname [file dirname [file normalize [info script]]]]

# device sizes, as in cells/header_pair.spice and cells/sense_inverter.spice
set header_finger_w 6
set header_fingers 8
set header_l 0.15
set switch_w 0.42
set switch_l 1
set sense_w 6.9
set sense_l 2.76
set reset_w 0.42
set reset_l 1
set unit_side 1.5
set trim_side 1.0

# array grid
set rows 11
set middle_lane 3
set lanes 7
set column_pitch 5.3
set row_pitch 2.4
set bus_pitch 3.2

# lane table
set table [open $root/cells/sense_array_lanes.tsv]
set header [gets $table]
if {$header ne "lane\tunits\ttrim"} {error "lane table header: $header"}
while {[gets $table line] >= 0} {
    if {[string trim $line] eq ""} continue
    lassign $line lane count choice
    set units($lane) $count
    set trim($lane) $choice
}
close $table
for {set lane 0} {$lane < $lanes} {incr lane} {
    if {![info exists units($lane)] || $trim($lane) ni {0 1}} {error "lane table: lane $lane"}
}

proc grid_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid_um $x1]um [grid_um $y1]um [grid_um $x2]um [grid_um $y2]um
    paint $layer
}

# a square contact of the given size centred on x y
proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut with its metal landings, which overlap it on every side
proc via1 {x y} {
    via metal1 $x $y 0.32
    via metal2 $x $y 0.32
    via via1 $x $y 0.26
}

proc via2 {x y} {
    via metal2 $x $y 0.38
    via metal3 $x $y 0.38
    via via2 $x $y 0.28
}

proc via3 {x y} {
    via metal3 $x $y 0.42
    via metal4 $x $y 0.38
    via via3 $x $y 0.32
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [grid_um $x1]um [grid_um $y1]um [grid_um $x2]um [grid_um $y2]um
    label $name c $layer
    port make $index
}

# the generator draws each kit device once; every further copy is an instance of that cell
proc device {kind parameters} {
    global devices
    set key "$kind $parameters"
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        set full [dict merge [sky130::${kind}_defaults] $parameters]
        magic::gencell sky130::$kind prototype {*}$full
        set devices($key) [instance list celldef prototype]
        select cell prototype
        delete
    }
    return $devices($key)
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid_um $x]um [grid_um $y]um
    identify $name
}

drc off
snap internal
load sense_array -silent

# The kit's dialog floor of 2 um is lowered to the rule's 1 um (capm.1). The top-plate contact covers 30%
# of the plate at its left edge, because Magic counts the metal 4 over the plate as wire load to metal 3.
set unit_cell [device sky130_fd_pr__cap_mim_m3_1 [list w $unit_side l $unit_side wmin 1.0 lmin 1.0 ccov +30]]
set trim_cell [device sky130_fd_pr__cap_mim_m3_1 [list w $trim_side l $trim_side wmin 1.0 lmin 1.0 ccov +30]]
set header_cell [device sky130_fd_pr__pfet_01v8_hvt [list w $header_finger_w l $header_l nf $header_fingers guard 0]]
set switch_cell [device sky130_fd_pr__pfet_01v8_hvt [list w $switch_w l $switch_l nf 1 guard 0]]
set sense_cell [device sky130_fd_pr__pfet_01v8 [list w $sense_w l $sense_l nf 1 guard 0]]
set reset_cell [device sky130_fd_pr__nfet_01v8 [list w $reset_w l $reset_l nf 1 guard 0]]

# unit pairs of each lane
# Every site has a twin rotated 180 degrees about the array centre with a unit of the same lane, so each
# lane is point-symmetric. An odd unit count pairs its last unit with the trim unit; an even one pairs the
# trim unit with a dummy. The middle lane fills the centre column and puts its trim unit on the centre site.
set centre_row [expr {($rows - 1) / 2}]
for {set lane 0} {$lane < $lanes} {incr lane} {
    set count $units($lane)
    set special($lane) {}
    if {$lane == $middle_lane} {
        if {$count % 2 == 0} {
            set centre_item trim
        } else {
            set centre_item unit
            incr count -1
            set special($lane) {trim dummy}
        }
    } elseif {$count % 2} {
        incr count -1
        set special($lane) {unit trim}
    } else {
        set special($lane) {trim dummy}
    }
    set pairs($lane) [expr {$count / 2 + ([llength $special($lane)] ? 1 : 0)}]
}
set outer_pairs($middle_lane) [expr {$pairs($middle_lane) - $centre_row}]
for {set lane 0} {$lane < $lanes} {incr lane} {
    if {$lane != $middle_lane} {set outer_pairs($lane) $pairs($lane)}
}

# column pairs
# The other lanes' pairs are laid end to end over column pairs of capacity rows. A lane of at least two
# columns' worth is split, its halves going to the inner and the outer columns, so that every lane sits
# at about the same mean distance from the centre. No column may hold more than two lanes, one routed from
# its lower end and one past it, so a lane shorter than a column must start one. The middle lane gets
# column pairs of its own, placed where its mean square distance from the centre matches the array's, so
# that no other lane's track runs beside its own.
set inner {}
set between {}
set outer {}
for {set lane 0} {$lane < $lanes} {incr lane} {
    if {$lane == $middle_lane} continue
    set count $outer_pairs($lane)
    if {$count >= 2 * $rows} {
        set half [expr {($count + 1) / 2}]
        lappend inner [list $lane $half]
        set outer [linsert $outer 0 [list $lane [expr {$count - $half}]]]
    } else {
        lappend between [list $lane $count]
    }
}
set sequence [concat $inner $between $outer]
set total 0
foreach piece $sequence {incr total [lindex $piece 1]}
set spare [expr {(($total + $rows - 1) / $rows) * $rows - $total}]
if {$spare} {lappend sequence [list dummy $spare]}

set columns {}
set cursor 0
set position 0
while {$position < [llength $sequence]} {
    set pieces {}
    set free $rows
    while {$free > 0} {
        lassign [lindex $sequence $position] lane count
        set take [expr {min($free, $count - $cursor)}]
        if {$lane ne "dummy"} {lappend pieces [list $lane $take]}
        incr free -$take
        incr cursor $take
        if {$cursor == $count} {set cursor 0; incr position}
    }
    if {[llength $pieces] > 2} {error "a column holds [llength $pieces] lanes"}
    lappend columns $pieces
}
set middle_columns {}
for {set left $outer_pairs($middle_lane)} {$left > 0} {incr left -$rows} {
    lappend middle_columns [list [list $middle_lane [expr {min($left, $rows)}]]]
}
set half_columns [expr {[llength $columns] + [llength $middle_columns]}]
set mean_square [expr {($half_columns + 1) * (2 * $half_columns + 1) / 6.0}]
set middle_sites [expr {2 * $outer_pairs($middle_lane)}]
set middle_at [expr {round(sqrt($mean_square * ($middle_sites + $rows) / $middle_sites))}]
set middle_at [expr {max(1, min($middle_at, $half_columns - [llength $middle_columns] + 1))}]
set columns [linsert $columns [expr {$middle_at - 1}] {*}$middle_columns]

# sites: kind and lane of each (column, row), columns -half..half, rows 0..rows-1
proc set_site {column row kind lane} {
    global site rows
    set site($column,$row) [list $kind $lane]
    set site([expr {-$column}],[expr {$rows - 1 - $row}]) [list $kind $lane]
}
set site(0,$centre_row) [list $centre_item $middle_lane]
for {set row [expr {$centre_row + 1}]} {$row < $rows} {incr row} {
    set_site 0 $row unit $middle_lane
}
for {set column 1} {$column <= $half_columns} {incr column} {
    set pieces [lindex $columns [expr {$column - 1}]]
    for {set row 0} {$row < $rows} {incr row} {set_site $column $row dummy none}
    lassign [lindex $pieces 0] top_lane top_count
    for {set k 0} {$k < $top_count} {incr k} {set_site $column [expr {$rows - 1 - $k}] unit $top_lane}
    if {[llength $pieces] == 2} {
        lassign [lindex $pieces 1] bottom_lane bottom_count
        for {set k 0} {$k < $bottom_count} {incr k} {set_site $column $k unit $bottom_lane}
    }
}

# the odd unit and the trim unit go on the lane's pair nearest the centre
for {set lane 0} {$lane < $lanes} {incr lane} {
    if {![llength $special($lane)]} continue
    set best {}
    foreach key [lsort -dictionary [array names site]] {
        lassign [split $key ,] column row
        if {$column < 0 || ($column == 0 && $row <= $centre_row)} continue
        if {$site($key) ne [list unit $lane]} continue
        set distance [expr {pow($column * $column_pitch, 2) + pow(($row - $centre_row) * $row_pitch, 2)}]
        if {$best eq "" || $distance < [lindex $best 0]} {set best [list $distance $column $row]}
    }
    lassign $best distance column row
    set site($column,$row) [list [lindex $special($lane) 0] $lane]
    set site([expr {-$column}],[expr {$rows - 1 - $row}]) [list [lindex $special($lane) 1] $lane]
}

# ring of dummies
set edge [expr {$half_columns + 1}]
for {set column -$edge} {$column <= $edge} {incr column} {
    foreach row [list -1 $rows] {set site($column,$row) {dummy none}}
}
for {set row 0} {$row < $rows} {incr row} {
    set site(-$edge,$row) {dummy none}
    set site($edge,$row) {dummy none}
}

# unit array
# Each column has up to two ds tracks on its left: the near track serves the lower lane, the far track
# the upper one, and both leave at the bottom. A unit that stays off (dummy, or a trim unit set to 0) ties
# its top plate to the generator's bottom-plate contact on its right.
set near_left -2.35
set far_left -3.25
set contact_left 1.18
set pad_left -1.285
set trim_pad_left -1.035
set pad_right -0.945
set trim_pad_right -0.705
set plate_half 1.68
set column_bottom [expr {-$row_pitch - 0.95}]
set column_top [expr {$rows * $row_pitch + 0.95}]

for {set column -$edge} {$column <= $edge} {incr column} {
    set x [expr {$column * $column_pitch}]
    set lowest($column) {}
    for {set row -1} {$row <= $rows} {incr row} {
        lassign $site($column,$row) kind lane
        set y [expr {$row * $row_pitch}]
        if {$kind eq "trim"} {
            place $trim_cell trim${lane} [expr {$x + ($unit_side - $trim_side) / 2.0}] $y
            set left [expr {$trim_pad_left + ($unit_side - $trim_side) / 2.0}]
            set right [expr {$trim_pad_right + ($unit_side - $trim_side) / 2.0}]
            set on $trim($lane)
        } else {
            set name [expr {$kind eq "unit" ? "unit${lane}_[incr unit_index($lane)]" : "dummy_${column}_${row}"}]
            place $unit_cell $name $x $y
            set left $pad_left
            set right $pad_right
            set on [expr {$kind eq "unit"}]
        }
        if {!$on} {
            rect metal4 [expr {$x + $right}] [expr {$y - 0.15}] [expr {$x + $contact_left}] [expr {$y + 0.15}]
            continue
        }
        if {$lowest($column) eq $lane && [info exists upper($column)]} {
            error "column $column: lane $lane above lane $upper($column)"
        }
        if {$lowest($column) eq "" || $lowest($column) eq $lane} {
            set lowest($column) $lane
            set near_top($column) $y
            rect metal4 [expr {$x + $near_left}] [expr {$y - 0.15}] [expr {$x + $left}] [expr {$y + 0.15}]
        } else {
            set upper($column) $lane
            set far_top($column) $y
            rect metal4 [expr {$x + $far_left}] [expr {$y - 0.15}] [expr {$x + $left}] [expr {$y + 0.15}]
        }
    }
    rect metal3 [expr {$x - $plate_half}] $column_bottom [expr {$x + $plate_half}] $column_top
}

# bottom plate
# The plate is a comb: one metal 3 strip under each column, joined below the array, so that the ds tracks
# between the columns run over bare field. The bar is kept 1.34 um clear of the lowest units (capm.11).
# It is tall enough to cover the middle lane's metal 2 bus beneath it with margin on both sides.
set bar_top [expr {-$row_pitch - 0.75 - 1.34}]
set bar_bottom [expr {$bar_top - 1.6}]
set plate_left [expr {-$edge * $column_pitch - $plate_half}]
set plate_right [expr {$edge * $column_pitch + $plate_half}]
for {set column -$edge} {$column <= $edge} {incr column} {
    set x [expr {$column * $column_pitch}]
    rect metal3 [expr {$x - $plate_half}] $bar_bottom [expr {$x + $plate_half}] $column_bottom
}
rect metal3 $plate_left $bar_bottom $plate_right $bar_top

# middle lane shields
# ds3 must not see the other lanes' edges, or its calibration moves with the rail. Its columns get
# continuous vss walls on metal 4, on the left over the neighbouring column's plate contacts and on the
# right over its own, and ds3 leaves the array on metal 2 beneath the plate's metal 3, so that no other
# lane's track or bus crosses it.
set shield_left_outer [expr {-$column_pitch + 1.18}]
set shield_left_inner [expr {$far_left + 0.3}]
set drop_x [expr {$near_left + 0.15}]
set drop_via3_y [expr {$bar_bottom - 0.65}]
set drop_via2_y [expr {$bar_bottom - 1.23}]
set middle_bus_y [expr {($bar_top + $bar_bottom) / 2.0}]
set middle_drops {}
for {set column -$half_columns} {$column <= $half_columns} {incr column} {
    if {$lowest($column) ne $middle_lane} continue
    set x [expr {$column * $column_pitch}]
    rect metal4 [expr {$x + $shield_left_outer}] $bar_bottom [expr {$x + $shield_left_inner}] $column_top
    rect metal4 [expr {$x + 1.18}] $bar_bottom [expr {$x + 1.66}] $column_top
    via3 [expr {$x + $drop_x}] $drop_via3_y
    rect metal3 [expr {$x + $drop_x - 0.21}] [expr {$drop_via2_y - 0.19}] [expr {$x + $drop_x + 0.21}] [expr {$drop_via3_y + 0.21}]
    via2 [expr {$x + $drop_x}] $drop_via2_y
    rect metal2 [expr {$x + $drop_x - 0.15}] [expr {$drop_via2_y - 0.19}] [expr {$x + $drop_x + 0.15}] [expr {$middle_bus_y + 0.15}]
    lappend middle_drops [expr {$x + $drop_x}]
}

# ds tracks down to the buses
set jog_y [expr {$bar_bottom - 0.5}]
set band_top [expr {$jog_y - 1.7}]
# The middle lane's bus is the last, a short landing above its lane behind a vss shield, reached on metal 2
# under a metal 3 cover hung from the plate.
set bus_order {}
for {set lane 0} {$lane < $lanes} {incr lane} {
    if {$lane != $middle_lane} {lappend bus_order $lane}
}
lappend bus_order shield $middle_lane
proc bus_y {lane} {
    global band_top bus_pitch bus_order
    return [expr {$band_top - 0.8 - [lsearch $bus_order $lane] * $bus_pitch}]
}
set near_slot -1.35
set connector_slot 0.4
for {set lane 0} {$lane < $lanes} {incr lane} {set landings($lane) {}}
for {set column -$half_columns} {$column <= $half_columns} {incr column} {
    set x [expr {$column * $column_pitch}]
    if {$lowest($column) eq $middle_lane} {
        rect metal4 [expr {$x + $near_left}] [expr {$drop_via3_y - 0.19}] [expr {$x + $near_left + 0.3}] [expr {$near_top($column) + 0.15}]
    } elseif {$lowest($column) ne ""} {
        set lane $lowest($column)
        set slot [expr {$x + $near_slot}]
        rect metal4 [expr {$x + $near_left}] [expr {$jog_y - 0.15}] [expr {$x + $near_left + 0.3}] [expr {$near_top($column) + 0.15}]
        rect metal4 [expr {$x + $near_left}] [expr {$jog_y - 0.15}] [expr {$slot + 0.15}] [expr {$jog_y + 0.15}]
        rect metal4 [expr {$slot - 0.15}] [bus_y $lane] [expr {$slot + 0.15}] [expr {$jog_y + 0.15}]
        lappend landings($lane) $slot
    }
    if {[info exists upper($column)]} {
        set lane $upper($column)
        set slot [expr {$x + $far_left + 0.15}]
        rect metal4 [expr {$slot - 0.15}] [bus_y $lane] [expr {$slot + 0.15}] [expr {$far_top($column) + 0.15}]
        lappend landings($lane) $slot
    }
}

# middle lane down to its landing
# The lane's own connector rises to the landing on metal 4; metal 2 meets it there through a short stack.
set landing_x [expr {(4 * $middle_lane - 2 * ($lanes - 1)) * $column_pitch + $connector_slot}]
set landing_y [bus_y $middle_lane]
rect metal2 [expr {$landing_x - 0.15}] [expr {$landing_y + 1.39}] [expr {$landing_x + 0.15}] [expr {$middle_bus_y + 0.15}]
set bus_ends [lsort -real [concat $middle_drops $landing_x]]
rect metal2 [expr {[lindex $bus_ends 0] - 0.15}] [expr {$middle_bus_y - 0.15}] [expr {[lindex $bus_ends end] + 0.15}] [expr {$middle_bus_y + 0.15}]
via2 $landing_x [expr {$landing_y + 1.58}]
rect metal3 [expr {$landing_x - 0.21}] [expr {$landing_y + 0.79}] [expr {$landing_x + 0.21}] [expr {$landing_y + 1.77}]
via3 $landing_x [expr {$landing_y + 1.0}]
rect metal4 [expr {$landing_x - 0.2}] $landing_y [expr {$landing_x + 0.2}] [expr {$landing_y + 1.19}]
rect metal3 [expr {$landing_x - 1.5}] [expr {$landing_y + 2.2}] [expr {$landing_x + 1.5}] $bar_bottom
rect metal5 [expr {$landing_x - 1.3}] [expr {$landing_y - 0.8}] [expr {$landing_x + 1.3}] [expr {$landing_y + 0.8}]

# lanes
# Lane i sits under column 4i - 12 (for seven lanes), so that its ds connector drops through the free slot
# of that column between the buses. The monitor header is on the left, the reference header its mirror
# image on the right, the sense device between them. Each header has an n-well of its own, switched to
# the higher of its two terminals by a pair of small devices above it, and the sense device keeps its
# well on vs.
set strip_pitch [expr {$header_l + 0.33}]
set header_x 6.3
set outer_x [expr {$header_x + 2.5}]
# the ds and vs tracks run just outside the sense device's contact columns
set ds_x [expr {-($sense_l / 2.0 + 0.585)}]
set vs_x [expr {-$ds_x}]
set sense_well_x 2.5
set bus_step 1.0
set bus_names {vss p vmon vref mon_n ref_n}
set port_index {vss 3 p 4 vmon 1 vref 2 mon_n 12 ref_n 13}
proc lane_bus_y {name} {
    global lane_y lane_half bus_names bus_step
    return [expr {$lane_y - $lane_half - 4.2 - [lsearch $bus_names $name] * $bus_step}]
}
set half_w [expr {$header_finger_w / 2.0}]
set sense_half [expr {$sense_w / 2.0}]
set lane_half [expr {max($half_w, $sense_half)}]
set lane_y [expr {[bus_y [lindex $bus_order end]] - 0.8 - 1.9 - $lane_half - 2.2}]

# well switches, relative to their header's centre: x of the pair's devices, of their outer and inner
# contacts, and height above the header of the devices and of the well tap
set switch_x 1.2
set switch_source [expr {$switch_x + 0.645}]
set switch_drain [expr {$switch_x - 0.645}]
set switch_y [expr {$half_w + 1.9}]
set switch_tap_y [expr {$switch_y + 1.2}]

for {set lane 0} {$lane < $lanes} {incr lane} {
    set x0 [expr {(4 * $lane - 2 * ($lanes - 1)) * $column_pitch + $connector_slot - $ds_x}]
    set y0 $lane_y
    set middle [expr {$lane == $middle_lane}]
    if {$lane == 0} {set lanes_left [expr {$x0 - $outer_x - 0.4}]}
    if {$lane == $lanes - 1} {set lanes_right [expr {$x0 + $outer_x + 0.4}]}

    # sense well and its tap on vs
    rect nwell [expr {$x0 - $sense_well_x}] [expr {$y0 - $lane_half - 0.75}] [expr {$x0 + $sense_well_x}] [expr {$y0 + $lane_half + 1.6}]
    rect nsd [expr {$x0 + $vs_x - 0.31}] [expr {$y0 + $lane_half + 0.725}] [expr {$x0 + $vs_x + 0.34}] [expr {$y0 + $lane_half + 1.275}]
    rect nsc [expr {$x0 + $vs_x - 0.185}] [expr {$y0 + $lane_half + 0.85}] [expr {$x0 + $vs_x + 0.215}] [expr {$y0 + $lane_half + 1.15}]
    rect mcon [expr {$x0 + $vs_x - 0.085}] [expr {$y0 + $lane_half + 0.915}] [expr {$x0 + $vs_x + 0.085}] [expr {$y0 + $lane_half + 1.085}]

    # devices
    place $header_cell monitor$lane [expr {$x0 - $header_x}] $y0
    place $header_cell reference$lane [expr {$x0 + $header_x}] $y0 h
    place $sense_cell sense$lane $x0 $y0
    set reset_y [expr {$y0 - $lane_half - 2.1}]
    place $reset_cell reset$lane $x0 $reset_y

    # header gates: pads above and below the fingers joined by bars, bars joined outside the device
    foreach side {-1 1} {
        set centre [expr {$x0 + $side * $header_x}]
        set outer [expr {$x0 + $side * $outer_x}]
        set top [expr {$y0 + $half_w + 0.32}]
        set bottom [expr {$y0 - $half_w - 0.32}]
        set inner_top [expr {$centre - $side * (($header_fingers - 1) / 2.0 * $strip_pitch + 0.145)}]
        set inner_bottom [expr {$centre - $side * (($header_fingers - 3) / 2.0 * $strip_pitch + 0.145)}]
        rect metal1 [expr {min($outer - 0.115, $inner_top)}] [expr {$top - 0.115}] [expr {max($outer + 0.115, $inner_top)}] [expr {$top + 0.115}]
        rect metal1 [expr {min($outer - 0.115, $inner_bottom)}] [expr {$bottom - 0.115}] [expr {max($outer + 0.115, $inner_bottom)}] [expr {$bottom + 0.115}]
        rect metal1 [expr {$outer - 0.115}] [expr {$bottom - 0.115}] [expr {$outer + 0.115}] [expr {$top + 0.115}]
    }

    # source and drain strips: the outer five of each header on its supply bar, the inner four on vs
    set supply_y [expr {$y0 + 1.1}]
    set vs_y [expr {$y0 - 1.1}]
    set span [expr {$header_fingers / 2.0 * $strip_pitch + 0.16}]
    rect metal2 [expr {$x0 - $header_x - $span}] [expr {$supply_y - 0.2}] [expr {$x0 - $header_x + $span}] [expr {$supply_y + 0.2}]
    if {$middle} {
        rect metal2 [expr {$x0 + $header_x - $span}] [expr {$supply_y - 0.2}] [expr {$x0 + $header_x + $span}] [expr {$supply_y + 0.2}]
    }
    rect metal2 [expr {$x0 - $header_x - $span}] [expr {$vs_y - 0.2}] [expr {$x0 + $outer_x + 0.16}] [expr {$vs_y + 0.2}]
    for {set k 0} {$k <= $header_fingers} {incr k} {
        set offset [expr {($k - $header_fingers / 2.0) * $strip_pitch}]
        foreach side {-1 1} {
            set strip [expr {$x0 + $side * ($header_x + $offset)}]
            if {$k % 2 == 0 && ($side < 0 || $middle)} {
                via1 $strip $supply_y
            } else {
                via1 $strip $vs_y
            }
        }
    }

    # well switches
    # Outer device from the header's supply, inner one from vs, their drains on the well tap between them;
    # each gate is on the other device's source. A dummy reference header's supply is vs.
    foreach side {-1 1} {
        set centre [expr {$x0 + $side * $header_x}]
        set y [expr {$y0 + $switch_y}]
        set name [expr {$side < 0 ? "monitor" : "reference"}]
        set orient [expr {$side < 0 ? 0 : "h"}]
        place $switch_cell ${name}_well_supply$lane [expr {$centre + $side * $switch_x}] $y $orient
        place $switch_cell ${name}_well_lane$lane [expr {$centre - $side * $switch_x}] $y $orient

        # drains to the tap
        set tap_y [expr {$y0 + $switch_tap_y}]
        rect metal1 [expr {$centre - $switch_drain - 0.115}] [expr {$y - 0.21}] [expr {$centre + $switch_drain + 0.115}] [expr {$y + 0.21}]
        rect metal1 [expr {$centre - 0.115}] $y [expr {$centre + 0.115}] $tap_y
        rect nsd [expr {$centre - 0.325}] [expr {$tap_y - 0.275}] [expr {$centre + 0.325}] [expr {$tap_y + 0.275}]
        rect nsc [expr {$centre - 0.2}] [expr {$tap_y - 0.15}] [expr {$centre + 0.2}] [expr {$tap_y + 0.15}]
        rect mcon [expr {$centre - 0.085}] [expr {$tap_y - 0.085}] [expr {$centre + 0.085}] [expr {$tap_y + 0.085}]
        rect metal1 [expr {$centre - 0.17}] [expr {$tap_y - 0.17}] [expr {$centre + 0.17}] [expr {$tap_y + 0.17}]
        rect nwell [expr {$centre - 2.4}] [expr {$y0 - $half_w - 0.7}] [expr {$centre + 2.4}] [expr {$tap_y + 0.5}]

        # supply: the outer source down to the supply bar, or to vs on a dummy, and on to the inner gate
        set source [expr {$centre + $side * $switch_source}]
        set bar [expr {($side < 0 || $middle) ? $supply_y : $vs_y}]
        via1 $source $y
        rect metal2 [expr {$source - 0.16}] [expr {$bar - 0.2}] [expr {$source + 0.16}] [expr {$y + 0.16}]
        set inner_gate [expr {$centre - $side * $switch_x}]
        set low [expr {$y - 1.0}]
        rect metal1 [expr {$inner_gate - 0.115}] $low [expr {$inner_gate + 0.115}] [expr {$y - 0.415}]
        rect metal1 [expr {min($inner_gate, $source) - 0.115}] [expr {$low - 0.115}] [expr {max($inner_gate, $source) + 0.115}] [expr {$low + 0.115}]
        via1 $source $low

        # vs: a metal 3 riser from the vs bar to the inner source, and on to the outer gate
        set inner_source [expr {$centre - $side * $switch_source}]
        set outer_gate [expr {$centre + $side * $switch_x}]
        rect metal3 [expr {$inner_source - 0.2}] [expr {$vs_y - 0.2}] [expr {$inner_source + 0.2}] [expr {$y + 0.2}]
        via2 $inner_source $vs_y
        via2 $inner_source $y
        via1 $inner_source $y
        rect metal2 [expr {$inner_source - 0.19}] [expr {$y - 0.19}] [expr {$inner_source + 0.19}] [expr {$y + 0.69}]
        rect metal2 [expr {min($outer_gate, $inner_source) - 0.16}] [expr {$y + 0.37}] [expr {max($outer_gate, $inner_source) + 0.16}] [expr {$y + 0.69}]
        via1 $outer_gate [expr {$y + 0.53}]
    }

    # sense device: drain on the left strip, source on the right
    set strip [expr {$sense_l / 2.0 + 0.145}]
    via1 [expr {$x0 + $strip}] $vs_y
    rect metal1 [expr {$x0 + $ds_x - 0.115}] [expr {$y0 - 0.15}] [expr {$x0 - $strip + 0.115}] [expr {$y0 + 0.15}]
    rect metal1 [expr {$x0 + $strip - 0.115}] [expr {$y0 + $sense_half - 0.3}] [expr {$x0 + $vs_x + 0.115}] [expr {$y0 + $sense_half}]
    rect metal1 [expr {$x0 + $vs_x - 0.115}] [expr {$y0 + $sense_half - 0.3}] [expr {$x0 + $vs_x + 0.115}] [expr {$y0 + $lane_half + 1.2}]

    # ds: sense drain down to the reset drain and up to the connector
    set reset_strip [expr {$reset_l / 2.0 + 0.145}]
    set ds_top [expr {$y0 + $lane_half + 2.2}]
    set stack_x [expr {$x0 + $ds_x}]
    rect metal1 [expr {$stack_x - 0.115}] [expr {$reset_y - 0.15}] [expr {$stack_x + 0.115}] $ds_top
    rect metal1 [expr {$stack_x - 0.115}] [expr {$reset_y - 0.15}] [expr {$x0 - $reset_strip + 0.115}] [expr {$reset_y + 0.15}]
    via1 $stack_x [expr {$ds_top - 0.16}]
    rect metal2 [expr {$stack_x - 0.19}] [expr {$ds_top - 0.32}] [expr {$stack_x + 0.19}] [expr {$ds_top + 0.6}]
    via2 $stack_x [expr {$ds_top + 0.41}]
    rect metal3 [expr {$stack_x - 0.21}] [expr {$ds_top + 0.2}] [expr {$stack_x + 0.21}] [expr {$ds_top + 1.2}]
    via3 $stack_x [expr {$ds_top + 0.99}]
    rect metal4 [expr {$stack_x - 0.2}] [expr {$ds_top + 0.8}] [expr {$stack_x + 0.2}] [bus_y $lane]
    lappend landings($lane) $stack_x

    # p: sense gate through the reset gate down to its bus
    set sense_pad [expr {$y0 - $sense_half - 0.32}]
    rect metal1 [expr {$x0 - 0.15}] [expr {[lane_bus_y p] - 0.2}] [expr {$x0 + 0.15}] [expr {$sense_pad + 0.115}]
    via1 $x0 [lane_bus_y p]

    # vss: reset source and substrate tap
    set tap_y [expr {$reset_y - 1.3}]
    rect metal1 [expr {$x0 + $reset_strip - 0.115}] [expr {$reset_y - 0.15}] [expr {$x0 + 1.5}] [expr {$reset_y + 0.15}]
    rect metal1 [expr {$x0 + 1.2}] [expr {[lane_bus_y vss] - 0.2}] [expr {$x0 + 1.5}] [expr {$reset_y + 0.15}]
    via1 [expr {$x0 + 1.35}] [lane_bus_y vss]
    rect psd [expr {$x0 + 0.975}] [expr {$tap_y - 0.275}] [expr {$x0 + 1.725}] [expr {$tap_y + 0.275}]
    rect psc [expr {$x0 + 1.15}] [expr {$tap_y - 0.15}] [expr {$x0 + 1.55}] [expr {$tap_y + 0.15}]
    rect mcon [expr {$x0 + 1.265}] [expr {$tap_y - 0.085}] [expr {$x0 + 1.435}] [expr {$tap_y + 0.085}]

    # header gates to their buses
    set monitor_gate [expr {$middle ? "mon_n" : "vss"}]
    rect metal1 [expr {$x0 - $outer_x - 0.115}] [expr {[lane_bus_y $monitor_gate] - 0.2}] [expr {$x0 - $outer_x + 0.115}] [expr {$y0 - $half_w}]
    via1 [expr {$x0 - $outer_x}] [lane_bus_y $monitor_gate]
    if {$middle} {
        rect metal1 [expr {$x0 + $outer_x - 0.115}] [expr {[lane_bus_y ref_n] - 0.2}] [expr {$x0 + $outer_x + 0.115}] [expr {$y0 - $half_w}]
        via1 [expr {$x0 + $outer_x}] [lane_bus_y ref_n]
    } else {
        via1 [expr {$x0 + $outer_x}] $vs_y
    }

    # supplies: metal 3 risers from the header bars
    set riser [expr {$header_x - $strip_pitch}]
    foreach {side name} [list -1 vmon 1 vref] {
        if {$side > 0 && !$middle} continue
        set x [expr {$x0 + $side * $riser}]
        via2 $x $supply_y
        rect metal3 [expr {$x - 0.3}] [expr {[lane_bus_y $name] - 0.3}] [expr {$x + 0.3}] [expr {$supply_y + 0.2}]
        via2 $x [lane_bus_y $name]
    }
    if {$middle} {set middle_x $x0}
}

# vss straps from the plate down to the vss bus, outside the lanes
set strap_width 2.0
set left_strap [expr {min($plate_left, $lanes_left - 1.0) - $strap_width}]
set right_strap [expr {max($plate_right, $lanes_right + 1.0)}]
rect metal3 $left_strap $bar_bottom $plate_left $bar_top
rect metal3 $plate_right $bar_bottom [expr {$right_strap + $strap_width}] $bar_top
set shield_y [bus_y shield]
rect metal5 $left_strap [expr {$shield_y - 0.8}] [expr {$right_strap + $strap_width}] [expr {$shield_y + 0.8}]
foreach x [list $left_strap $right_strap] {
    rect metal3 $x [expr {[lane_bus_y vss] - 0.3}] [expr {$x + $strap_width}] $bar_top
    for {set k 0} {$k < 4} {incr k} {
        via2 [expr {$x + 0.4 + 0.4 * $k}] [lane_bus_y vss]
    }
    via3 [expr {$x + 1.0}] $shield_y
    rect via4 [expr {$x + 0.41}] [expr {$shield_y - 0.59}] [expr {$x + 1.59}] [expr {$shield_y + 0.59}]
}

# buses under the lanes
foreach name $bus_names {
    set y [lane_bus_y $name]
    if {$name in {vref mon_n ref_n}} {
        set left [expr {$middle_x - $outer_x - 0.4}]
        set right [expr {$middle_x + $outer_x + 0.4}]
    } elseif {$name eq "vss"} {
        set left $left_strap
        set right [expr {$right_strap + $strap_width}]
    } else {
        set left $lanes_left
        set right $lanes_right
    }
    rect metal2 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    port_label $name metal2 $left [expr {$y - 0.3}] [expr {$left + 0.6}] [expr {$y + 0.3}] [dict get $port_index $name]
}

# ds buses on metal 5, each as long as its landings
# Landings closer than the via4 spacing on one bus are drawn as one contact.
for {set lane 0} {$lane < $lanes} {incr lane} {
    set y [bus_y $lane]
    set slots [lsort -real $landings($lane)]
    set left [expr {[lindex $slots 0] - 0.8}]
    set right [expr {[lindex $slots end] + 0.8}]
    rect metal5 $left [expr {$y - 0.8}] $right [expr {$y + 0.8}]
    port_label ds$lane metal5 $left [expr {$y - 0.8}] [expr {$left + 1.6}] [expr {$y + 0.8}] [expr {5 + $lane}]
    set start [lindex $slots 0]
    set stop $start
    foreach slot [lrange $slots 1 end] {
        if {$slot - $stop < 1.18 + 0.42} {
            set stop $slot
            continue
        }
        rect via4 [expr {$start - 0.59}] [expr {$y - 0.59}] [expr {$stop + 0.59}] [expr {$y + 0.59}]
        set start $slot
        set stop $slot
    }
    rect via4 [expr {$start - 0.59}] [expr {$y - 0.59}] [expr {$stop + 0.59}] [expr {$y + 0.59}]
}

select top cell
gds write sense_array.gds
quit -noprompt
