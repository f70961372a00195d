# Cells of several rows

# Nets of a row's buses: gate nets, outer nets with the bulk, and mid nets
proc lortile::row_nets {units bulk} {
    set gate_nets {}
    set outer_nets {}
    set mid_nets {}
    foreach unit $units {
        if {[dict get $unit kind] ne "fet"} { continue }
        if {[dict get $unit gate] ni $gate_nets} { lappend gate_nets [dict get $unit gate] }
        if {[dict get $unit mid] ni $mid_nets} { lappend mid_nets [dict get $unit mid] }
    }
    foreach unit $units {
        if {[dict get $unit kind] ne "fet"} { continue }
        set net [dict get $unit outer]
        if {$net ni $gate_nets && $net ni $outer_nets} { lappend outer_nets $net }
    }
    if {$bulk ni $gate_nets && $bulk ni $outer_nets} { lappend outer_nets $bulk }
    return [list $gate_nets $outer_nets $mid_nets]
}

# Depth of a stack of buses beyond its first offset, in nm
proc lortile::bus_depth {nets straps} {
    set gap 300
    set depth 0
    foreach net $nets {
        incr depth [expr {[dict exists $straps $net] ? [dict get $straps $net] : [bus_width]}]
        incr depth $gap
    }
    return [expr {$depth - ($depth > 0 ? $gap : 0)}]
}

# Draw rows bottom to top. Each spec is a dict of dev wn ln units side (bottom
# or top gate side) and straps; a top row that follows a bottom row with
# pair 1 shares its mid buses, as a cascode row shares the intermediate nodes
# of its input row. Returns the rows and their buses.
proc lortile::stack_rows {specs pitch bulk} {
    set rows {}
    set buses {}
    set y 0
    set previous {}
    set wells {}
    set last_well {}
    foreach spec $specs {
        set spec [dict merge [dict create straps {} pair 0 bulk $bulk] $spec]
        foreach key {dev wn ln units side straps pair} { set $key [dict get $spec $key] }
        set row_bulk [dict get $spec bulk]
        set m [row_metrics $dev $ln]
        lassign [row_nets $units $row_bulk] gate_nets outer_nets mid_nets

        # Keep wells on different nets apart
        if {[dict get $dev well] ne ""} {
            if {$last_well ne "" && $last_well ne $row_bulk} { incr y [expr {round([rule nwell.8] * 1)}] }
            set last_well $row_bulk
        }
        set gate_depth [expr {[dict get $m pad_far] + 300 + [bus_depth [concat $gate_nets $outer_nets] $straps]}]
        set mid_depth [expr {[dict get $m m1_end] + 300 + [bus_depth $mid_nets $straps]}]
        set shared [expr {$pair && $side eq "top" && $previous ne ""}]
        if {$side eq "bottom"} {
            set y0 [expr {$y + $gate_depth}]
        } elseif {$shared} {
            set y0 [expr {$y + 300}]
        } else {
            set y0 [expr {$y + $mid_depth}]
        }
        set row [draw_row $dev $wn $ln $units $pitch 0 $y0 $side $row_bulk 1 0]
        set row_buses [row_buses $row $straps]
        if {$shared} {
            set row_buses [lmap b $row_buses {expr {[lindex $b 2] eq "gate" ? $b : [continue]}}]
            foreach b [dict get $previous buses] {
                if {[lindex $b 2] eq "mid"} { lappend row_buses $b }
            }
        }
        route_row $row $row_buses
        foreach b $row_buses { if {$b ni $buses} { lappend buses $b } }
        if {[dict get $row well_box] ne ""} {
            lappend wells [list [dict get $dev well] [dict get $row well_box] [llength $rows] $row_bulk]
        }
        lappend rows $row

        # Move past this row's far buses, leaving room for the next row's wells
        if {$side eq "bottom"} {
            set y [expr {$y0 + $wn + $mid_depth + 600}]
        } else {
            set y [expr {$y0 + $wn + $gate_depth + 600}]
        }
        set previous [dict create row $row buses $row_buses]
    }
    draw_wells $wells
    return [list $rows $buses]
}

# Paint the wells of adjacent rows as one rectangle each run of rows
proc lortile::draw_wells {wells} {
    set runs {}
    foreach well $wells {
        lassign $well layer box index net
        if {[llength $runs] && [lindex $runs end 0] eq $layer && [lindex $runs end 2] == $index - 1
                && [lindex $runs end 3] eq $net} {
            lassign [lindex $runs end 1] x1 y1 x2 y2
            lassign $box a1 b1 a2 b2
            lset runs end [list $layer [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] \
                [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]] $index $net]
        } else {
            lappend runs $well
        }
    }
    foreach run $runs {
        lassign $run layer box
        rect $layer {*}$box
    }
}

# Join the buses of each net that has more than one with a metal 3 column
# right of the rows; returns the x where the columns end
proc lortile::join_buses {buses skip right} {
    set nets {}
    foreach bus $buses {
        set net [lindex $bus 0]
        if {$net eq $skip} { continue }
        dict lappend nets $net [lindex $bus 1]
    }
    set width 400
    set x $right
    set first 1
    dict for {net ys} $nets {
        if {[llength $ys] < 2} { continue }
        if {$first} { incr x 600; set first 0 }
        set xc [expr {$x + $width / 2}]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect m3 [expr {$xc - $width / 2}] [expr {$low - $width / 2}] [expr {$xc + $width / 2}] [expr {$high + $width / 2}]
        set h [expr {([rule via2.1a] + 2 * [rule via2.4]) / 2}]
        foreach y $ys {
            rect via2 [expr {$xc - $h}] [expr {$y - $h}] [expr {$xc + $h}] [expr {$y + $h}]
        }
        set x [expr {$x + $width + 400}]
    }
    return $x
}
