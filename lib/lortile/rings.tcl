# Tap rings

# Width of the ring's metal 1 band, in nm; the tap band sits in its middle
proc lortile::ring_width {} {
    return 500
}

# Gap from the content of a cell to the outer edge of its ring, in nm
proc lortile::rule_margin {} {
    return [expr {[ring_width] + 1000}]
}

# Paint a closed P+ tap ring with local interconnect and metal 1 inside a box
proc lortile::draw_ring {x1 y1 x2 y2 {tap psd} {tapcont psc}} {
    set w [ring_width]
    set cw [rule licon.1]
    set tap_band [expr {$cw + 2 * [rule licon.7]}]
    set li_band [expr {$cw + 2 * [rule li.5]}]
    set centre [expr {$w / 2}]

    # Bands around the centre line of the ring
    foreach {layer band} [list $tap $tap_band li $li_band m1 $w] {
        set i [expr {$centre - $band / 2}]
        set o [expr {$centre + $band / 2}]
        rect $layer [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y1 + $o}]
        rect $layer [expr {$x1 + $i}] [expr {$y2 - $o}] [expr {$x2 - $i}] [expr {$y2 - $i}]
        rect $layer [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x1 + $o}] [expr {$y2 - $i}]
        rect $layer [expr {$x2 - $o}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
    }

    # Contact strips, kept apart at the corners
    set i [expr {$centre - $cw / 2}]
    set o [expr {$centre + $cw / 2}]
    set gap [expr {$o + 2 * [rule mcon.2]}]
    foreach layer [list $tapcont mcon] {
        rect $layer [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y1 + $o}]
        rect $layer [expr {$x1 + $i}] [expr {$y2 - $o}] [expr {$x2 - $i}] [expr {$y2 - $i}]
        rect $layer [expr {$x1 + $i}] [expr {$y1 + $gap}] [expr {$x1 + $o}] [expr {$y2 - $gap}]
        rect $layer [expr {$x2 - $o}] [expr {$y1 + $gap}] [expr {$x2 - $i}] [expr {$y2 - $gap}]
    }
}

# Record a ring drawn in a box, by the region inside its band, in um
proc lortile::record_ring {cell kind net box} {
    set w [ring_width]
    lassign $box x1 y1 x2 y2
    record ring $cell $kind $net [lmap v [list [expr {$x1 + $w}] [expr {$y1 + $w}] [expr {$x2 - $w}] [expr {$y2 - $w}]] \
        {expr {$v / 1000.0}}]
}

# Join each bus of the ring's net to both sides of the ring
proc lortile::ring_vias {buses net box} {
    lassign $box x1 y1 x2 y2
    set w [ring_width]
    foreach bus $buses {
        lassign $bus bus_net y side width
        if {$bus_net ne $net} { continue }
        foreach x [list [expr {$x1 + $w / 2}] [expr {$x2 - $w / 2}]] {
            if {$width <= [bus_width]} {
                via1 $x $y
            } else {
                set reach [expr {$width / 2 - 100}]
                set h [via_half]
                rect via1 [expr {$x - $h}] [expr {$y - $reach}] [expr {$x + $h}] [expr {$y + $reach}]
            }
        }
    }
}

# Draw a P+ tap ring around a cell drawn before, or around an empty box
proc lortile::ptap_ring {cell args} {
    set o [options ptap_ring {-net VSS -around {} -width 4 -height 4 -kit {}} $args]
    if {[dict get $o -kit] ne ""} { check_kit [dict get $o -kit] } else { check_kit $lortile::kit }
    set net [dict get $o -net]
    if {$net eq ""} { error "lortile: ptap_ring -net is empty" }
    set inner [dict get $o -around]
    set w [ring_width]
    if {$inner eq ""} {
        set wn [size_nm ptap_ring -width [dict get $o -width] 1000]
        set hn [size_nm ptap_ring -height [dict get $o -height] 1000]
        begin_cell $cell
        set box [list 0 0 [expr {$wn + 2 * $w}] [expr {$hn + 2 * $w}]]
        draw_ring {*}$box
        set lortile::cellinfo($cell) [dict create bbox $box content [list $w $w [expr {$wn + $w}] [expr {$hn + $w}]] \
            ports [list $net] buses {}]
        record_ring $cell ptap $net $box
        port_label $net 1 m1 0 0 $w $w
        return [end_cell $cell [list $net] {}]
    }
    if {![info exists lortile::cellinfo($inner)]} {
        error "lortile: ptap_ring -around names $inner, which this library has not drawn"
    }
    set info $lortile::cellinfo($inner)
    begin_cell $cell
    box 0 0 0 0
    getcell $inner child 0 0 parent 0 0

    # Ring around the inner cell, its buses carried out over the ring
    lassign [dict get $info bbox] x1 y1 x2 y2
    set margin [expr {[rule_margin] - 500}]
    set box [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    draw_ring {*}$box
    set placed [lmap b [dict get $info buses] {concat [lrange $b 0 3] [lindex $box 0] [lindex $box 2]}]
    draw_buses $placed [lindex $box 0] [lindex $box 2]
    ring_vias $placed $net $box
    set ports [dict get $info ports]
    if {$net ni $ports} { lappend ports $net }
    set lortile::cellinfo($cell) [dict create bbox $box content [dict get $info bbox] ports $ports buses $placed]
    record_ring $cell ptap $net $box
    label_ports $ports $placed $net $box
    return [end_cell $cell $ports [list [list subckt $inner [dict get $info ports]]]]
}
