# MIM capacitors and poly resistors

namespace eval lortile {
    # The cap_mim_m3_1 model has no bins; these are the kit's device limits, in um
    variable mim_range {2.0 30.0}

    # Each resistor type has one width, in um, and the Magic layer of its body
    variable resistor_types
    array set resistor_types {
        high_po_0p35  {model sky130_fd_pr__res_high_po_0p35 width 0.35 body xhrpoly}
        high_po_0p69  {model sky130_fd_pr__res_high_po_0p69 width 0.69 body xhrpoly}
        high_po_1p41  {model sky130_fd_pr__res_high_po_1p41 width 1.41 body xhrpoly}
        high_po_2p85  {model sky130_fd_pr__res_high_po_2p85 width 2.85 body xhrpoly}
        high_po_5p73  {model sky130_fd_pr__res_high_po_5p73 width 5.73 body xhrpoly}
        xhigh_po_0p35 {model sky130_fd_pr__res_xhigh_po_0p35 width 0.35 body uhrpoly}
        xhigh_po_0p69 {model sky130_fd_pr__res_xhigh_po_0p69 width 0.69 body uhrpoly}
        xhigh_po_1p41 {model sky130_fd_pr__res_xhigh_po_1p41 width 1.41 body uhrpoly}
        xhigh_po_2p85 {model sky130_fd_pr__res_xhigh_po_2p85 width 2.85 body uhrpoly}
        xhigh_po_5p73 {model sky130_fd_pr__res_xhigh_po_5p73 width 5.73 body uhrpoly}
    }

    # Smallest length that the kit gives a poly resistor, in um
    variable resistor_lmin 0.5
}

# Check -kit of a passive proc, naming the parameter
proc lortile::passive_kit {proc value} {
    if {$value eq ""} { set value $lortile::kit }
    if {[catch {check_kit $value}]} {
        error "lortile: $proc -kit $value is not supported (only sky130)"
    }
}

# Check that a net option holds one plain name
proc lortile::net_name {proc param value} {
    if {[llength $value] != 1 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "lortile: $proc $param must be one net name, not '$value'"
    }
    return $value
}

# Check a whole count of at least 1
proc lortile::count_value {proc param value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "lortile: $proc $param must be a whole number of at least 1, not '$value'"
    }
    return $value
}

# Wrap device lines in the form that end_cell writes as they are
proc lortile::passive_lines {lines} {
    return [lmap line $lines {list raw $line}]
}

# Stack via1 and via2 on the ring band at x y, joining metal 3 to the ring's metal 1
proc lortile::ring_stack {x y} {
    set h1 [via_half]
    set h2 [expr {[rule via2.1a] / 2 + [rule via2.4]}]
    set half [expr {max($h1 + [rule met2.5] - [rule met2.4], $h2 + [rule via2.4a] - [rule via2.4])}]
    rect via1 [expr {$x - $h1}] [expr {$y - $h1}] [expr {$x + $h1}] [expr {$y + $h1}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via2 [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]
}

# Draw the P+ ring around a content box and note it for the layout check
proc lortile::passive_ring {cell net content} {
    set box [grow_box $content [rule_margin]]
    draw_ring {*}$box
    record_ring $cell ptap $net $box
    return $box
}

# Draw a MIM capacitor of -count equal units of -w by -l um joined in parallel
proc lortile::mim_cap {cell args} {
    set o [options mim_cap {-w {} -l {} -count 1 -top TOP -bottom BOT -ring VSS -ports {} -kit {}} $args]
    passive_kit mim_cap [dict get $o -kit]
    lassign $lortile::mim_range low high
    set wn [size_nm mim_cap -w [dict get $o -w] [expr {round($low * 1000)}]]
    set ln [size_nm mim_cap -l [dict get $o -l] [expr {round($low * 1000)}]]
    foreach param {-w -l} nm [list $wn $ln] {
        if {$nm > round($high * 1000)} {
            error "lortile: mim_cap $param [dict get $o $param] is over the kit's maximum $high um"
        }
    }
    set count [count_value mim_cap -count [dict get $o -count]]
    set top [net_name mim_cap -top [dict get $o -top]]
    set bottom [net_name mim_cap -bottom [dict get $o -bottom]]
    set ring [dict get $o -ring]
    if {$ring ne ""} { net_name mim_cap -ring $ring }
    if {$top eq $bottom} {
        error "lortile: mim_cap -top and -bottom are both $top"
    }
    if {$top eq $ring} {
        error "lortile: mim_cap -top $top cannot be the ring net; tie the bottom plate (-bottom) to it instead"
    }
    set nets [list $top $bottom]
    if {$ring ne "" && $ring ne $bottom} { lappend nets $ring }
    set ports [dict get $o -ports]
    if {$ports eq ""} { set ports $nets }
    check_ports mim_cap $ports $nets

    begin_cell $cell

    # Place the units in rows from the bottom, filling the last row from the left
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows [expr {($count + $columns - 1) / $columns}]
    set gap [rule capm.2a]
    set rim [rule capm.3]
    set inset [expr {[rule capm.4] - [rule via3.4]}]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$rim + ($i % $columns) * ($wn + $gap)}]
        set y [expr {$rim + ($i / $columns) * ($ln + $gap)}]
        lappend units [list $x $y [expr {$x + $wn}] [expr {$y + $ln}]]
    }

    # Draw one bottom plate under every unit
    set plate_x [expr {2 * $rim + $columns * $wn + ($columns - 1) * $gap}]
    set plate_y [expr {2 * $rim + $rows * $ln + ($rows - 1) * $gap}]
    rect m3 0 0 $plate_x $plate_y

    # Draw each top plate with its contact
    foreach unit $units {
        lassign $unit x1 y1 x2 y2
        rect capm $x1 $y1 $x2 $y2
        rect capmc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }

    # Join the top plates along each row, then the rows at the first column
    for {set row 0} {$row < $rows} {incr row} {
        set first [lindex $units [expr {$row * $columns}]]
        set last [lindex $units [expr {min($count, ($row + 1) * $columns) - 1}]]
        rect m4 [lindex $first 0] [lindex $first 1] [lindex $last 2] [lindex $last 3]
        if {$row > 0} {
            rect m4 [lindex $first 0] [expr {[lindex $first 1] - $gap}] [lindex $first 2] [lindex $first 1]
        }
    }

    set content [list 0 0 $plate_x $plate_y]
    set bbox $content
    if {$ring ne ""} {
        set bbox [passive_ring $cell $ring $content]
        lassign $bbox x1 y1 x2 y2
        set w [ring_width]

        # Carry the bottom plate over the lower ring band, with vias down to its metal 1
        if {$bottom eq $ring} {
            rect m3 0 $y1 $plate_x 0
            set step [expr {2 * $w}]
            for {set x $w} {$x + $w <= $plate_x} {incr x $step} {
                ring_stack $x [expr {$y1 + $w / 2}]
            }
        }
    }

    # Label the top plate on its metal 4, the bottom plate on its metal 3 rim
    set index 0
    foreach net $ports {
        incr index
        if {$net eq $top} {
            port_label $net $index m4 {*}[lindex $units 0]
        } elseif {$net eq $bottom && $bottom ne $ring} {
            port_label $net $index m3 0 0 $plate_x $rim
        } else {
            port_label $net $index m1 $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]
        }
    }

    set lortile::cellinfo($cell) [dict create bbox $bbox content $content ports $ports buses {}]

    # Write one device line for each unit
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines "XC$i $top $bottom sky130_fd_pr__cap_mim_m3_1 w=[um_text $wn] l=[um_text $ln]"
    }
    return [end_cell $cell $ports [passive_lines $lines]]
}

# Draw a poly resistor of -segments straight bodies in series, each -w by -l um.
# The length is the model's l: the drawn body is 0.16 um shorter, because the
# resistor marker that Magic extracts reaches 0.08 um into each contact head.
proc lortile::poly_res {cell args} {
    variable resistor_types
    set o [options poly_res {-w {} -l {} -type high_po_0p35 -segments 1 -ends {A B} -ring VSS -ports {}
        -kit {}} $args]
    passive_kit poly_res [dict get $o -kit]
    set type [dict get $o -type]
    if {![info exists resistor_types($type)]} {
        error "lortile: poly_res -type $type is unknown (known: [lsort [array names resistor_types]])"
    }
    set info $resistor_types($type)
    set wn [size_nm poly_res -w [dict get $o -w]]
    if {$wn != round([dict get $info width] * 1000)} {
        set widths [lsort -real -unique [lmap {name entry} [array get resistor_types] {dict get $entry width}]]
        error "lortile: poly_res -w [dict get $o -w] is not the width of -type $type ([dict get $info width] um;\
            the kit's widths are $widths um)"
    }
    # Keep the body at least as long as the narrowest resistor is wide (Magic's P+ poly.1a)
    set extend [expr {2 * [rule li.5]}]
    set lmin [expr {max(round($lortile::resistor_lmin * 1000), [rule p+poly.1a] + $extend)}]
    set ln [size_nm poly_res -l [dict get $o -l] $lmin]
    set segments [count_value poly_res -segments [dict get $o -segments]]
    set ends [dict get $o -ends]
    if {[llength $ends] != 2} {
        error "lortile: poly_res -ends must name two nets, not '$ends'"
    }
    lassign $ends a b
    net_name poly_res -ends $a
    net_name poly_res -ends $b
    if {$a eq $b} { error "lortile: poly_res -ends names $a at both ends" }
    set ring [net_name poly_res -ring [dict get $o -ring]]
    set nets [list $a $b]
    if {$ring ni $nets} { lappend nets $ring }
    set ports [dict get $o -ports]
    if {$ports eq ""} { set ports $nets }
    check_ports poly_res $ports $nets

    # Name each node between segments after the two devices it joins
    set nodes [list $a]
    for {set i 1} {$i < $segments} {incr i} {
        set node "R${i}_R[expr {$i + 1}]"
        if {$node in $nets} { error "lortile: poly_res net $node clashes with an inner node" }
        lappend nodes $node
    }
    lappend nodes $b

    begin_cell $cell
    set head [expr {[rule licon.1c] + 2 * [rule li.5]}]
    set body [expr {$ln - $extend}]
    set pitch [expr {$wn + [rule poly.9]}]
    set top [expr {2 * $head + $body}]
    set inset [expr {([rule licon.1b] + 2 * [rule li.5] - [rule mcon.1]) / 2}]
    set side [rule met1.4]
    set end [rule met1.5]

    # Draw each body with a contact head at both ends and metal 1 over each head
    set pads {}
    for {set i 0} {$i < $segments} {incr i} {
        set x [expr {$i * $pitch}]
        rect xpc $x 0 [expr {$x + $wn}] $head
        rect [dict get $info body] $x $head [expr {$x + $wn}] [expr {$head + $body}]
        rect xpc $x [expr {$head + $body}] [expr {$x + $wn}] $top
        set row {}
        foreach y0 [list 0 [expr {$head + $body}]] {
            set cut [list [expr {$x + $inset}] [expr {$y0 + $inset}] [expr {$x + $wn - $inset}] [expr {$y0 + $head - $inset}]]
            rect mcon {*}$cut
            lassign $cut x1 y1 x2 y2
            set pad [list [expr {$x1 - $side}] [expr {$y1 - $end}] [expr {$x2 + $side}] [expr {$y2 + $end}]]
            rect m1 {*}$pad
            lappend row $pad
        }
        lappend pads $row
    }

    # Join neighbouring segments at alternate ends
    for {set i 1} {$i < $segments} {incr i} {
        set at [expr {$i % 2}]
        lassign [lindex $pads [expr {$i - 1}] $at] left lower
        lassign [lrange [lindex $pads $i $at] 2 3] right upper
        rect m1 $left $lower $right $upper
    }

    # Take the first end from the foot of the first segment, the second from the free end of the last
    set pad_a [lindex $pads 0 0]
    set pad_b [lindex $pads end [expr {$segments % 2}]]
    set content [list 0 0 [expr {$segments * $pitch - [rule poly.9]}] $top]
    set bbox [passive_ring $cell $ring $content]
    lassign $bbox x1 y1 x2 y2
    set w [ring_width]

    # Paint p-well inside the ring, because Magic drops a resistor that a
    # closed tap ring on bare substrate surrounds when it extracts the .mag
    rect pwell {*}$bbox

    # Tie an end on the ring net straight across to the ring band
    foreach net [list $a $b] pad [list $pad_a $pad_b] {
        if {$net ne $ring} { continue }
        lassign $pad px1 py1 px2 py2
        if {$py2 < $top / 2} {
            rect m1 $px1 [expr {$y1 + $w / 2}] $px2 $py1
        } else {
            rect m1 $px1 $py2 $px2 [expr {$y2 - $w / 2}]
        }
    }

    # Label the ends on their pads, the ring net on the ring
    set index 0
    foreach net $ports {
        incr index
        if {$net eq $ring} {
            port_label $net $index m1 $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $w}]
        } elseif {$net eq $a} {
            port_label $net $index m1 {*}$pad_a
        } else {
            port_label $net $index m1 {*}$pad_b
        }
    }

    set lortile::cellinfo($cell) [dict create bbox $bbox content $content ports $ports buses {}]

    # Write one device line for each segment
    set lines {}
    for {set i 1} {$i <= $segments} {incr i} {
        lappend lines "XR$i [lindex $nodes [expr {$i - 1}]] [lindex $nodes $i] $ring [dict get $info model]\
            l=[um_text $ln]"
    }
    return [end_cell $cell $ports [passive_lines $lines]]
}
