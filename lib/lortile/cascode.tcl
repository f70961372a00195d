# Cascode stacks

# Draw input fingers under cascode fingers, the intermediate node of each
# unit joined in metal between the rows. Each unit names its nets as
# {source input_gate intermediate cascode_gate drain}.
proc lortile::cascode_stack {cell args} {
    set o [options cascode_stack {-input {nfet_01v8 1 0.15} -cascode {nfet_g5v0d10v5 1 0.5}
        -pattern {} -units {} -bulk VSS -ring VSS -ports {} -source_width 4 -kit {}} $args]
    if {[dict get $o -kit] ne ""} { check_kit [dict get $o -kit] } else { check_kit $lortile::kit }
    foreach key {-input -cascode} {
        if {[llength [dict get $o $key]] != 3} {
            error "lortile: cascode_stack $key must be {device w l}"
        }
    }
    lassign [dict get $o -input] in_name in_w in_l
    lassign [dict get $o -cascode] cas_name cas_w cas_l
    set in_dev [device $in_name]
    set cas_dev [device $cas_name]
    if {[dict get $in_dev well] ne "" || [dict get $cas_dev well] ne ""} {
        error "lortile: cascode_stack draws NMOS stacks only"
    }
    lassign [finger_size cascode_stack $in_dev $in_w $in_l] in_wn in_ln
    lassign [finger_size cascode_stack $cas_dev $cas_w $cas_l] cas_wn cas_ln
    set bulk [dict get $o -bulk]

    # Split each unit into its input and cascode half
    set in_units {}
    set cas_units {}
    set x_nets {}
    foreach unit [pattern_units cascode_stack [dict get $o -pattern] [dict get $o -units] $bulk \
            {source gate x cgate drain}] {
        if {[dict get $unit kind] eq "dummy"} {
            lappend in_units $unit
            lappend cas_units $unit
            continue
        }
        lappend in_units [dict create kind fet outer [dict get $unit source] gate [dict get $unit gate] \
            mid [dict get $unit x] bulk $bulk]
        lappend cas_units [dict create kind fet outer [dict get $unit drain] gate [dict get $unit cgate] \
            mid [dict get $unit x] bulk $bulk]
        if {[dict get $unit x] ni $x_nets} { lappend x_nets [dict get $unit x] }
    }

    begin_cell $cell
    set pitch [expr {max([row_pitch $in_dev $in_ln $in_units], [row_pitch $cas_dev $cas_ln $cas_units])}]
    set source_nets [lsort -unique [lmap u $in_units {dict get $u outer}]]
    set strap [size_nm cascode_stack -source_width [dict get $o -source_width] [bus_width]]
    set straps [concat {*}[lmap net $source_nets {list $net $strap}]]

    # Input row with its gate side down, the cascode row above sharing the intermediate buses
    lassign [stack_rows [list \
        [dict create dev $in_dev wn $in_wn ln $in_ln units $in_units side bottom straps $straps] \
        [dict create dev $cas_dev wn $cas_wn ln $cas_ln units $cas_units side top pair 1]] $pitch $bulk] rows buses

    set devices [concat [row_devices $in_dev $in_wn $in_ln $in_units] \
        [row_devices $cas_dev $cas_wn $cas_ln $cas_units source]]
    return [finish_cell cascode_stack $cell $rows $buses [dict get $o -ring] \
        [dict get $o -ports] $devices $x_nets]
}
