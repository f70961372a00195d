# Common-centroid arrays, mirrors and enable drivers

# Draw two or more rows of units, each row the mirror of the one below
proc lortile::common_centroid {cell args} {
    set o [options common_centroid {-device nfet_01v8 -w 1 -l 0.15 -pattern {} -rows 2 -units {}
        -bulk VSS -ring VSS -ports {} -kit {}} $args]
    if {[dict get $o -kit] ne ""} { check_kit [dict get $o -kit] } else { check_kit $lortile::kit }
    set dev [device [dict get $o -device]]
    lassign [finger_size common_centroid $dev [dict get $o -w] [dict get $o -l]] wn ln
    set count [dict get $o -rows]
    if {![string is integer -strict $count] || $count < 2} {
        error "lortile: common_centroid -rows must be a whole number of at least 2, not '$count'"
    }
    set bulk [dict get $o -bulk]
    set units [fet_units common_centroid [dict get $o -pattern] [dict get $o -units] $bulk]

    # Mirror every second row
    set specs {}
    set devices {}
    set row_units $units
    for {set i 0} {$i < $count} {incr i} {
        lappend specs [dict create dev $dev wn $wn ln $ln units $row_units side bottom]
        lappend devices {*}[row_devices $dev $wn $ln $row_units]
        set row_units [lreverse $row_units]
    }
    begin_cell $cell
    set pitch [row_pitch $dev $ln $units]
    lassign [stack_rows $specs $pitch $bulk] rows buses
    return [finish_cell common_centroid $cell $rows $buses [dict get $o -ring] [dict get $o -ports] $devices]
}

# Spread the units of each token along a row: tokens is a list of token count
proc lortile::spread {tokens} {
    set places {}
    foreach {token count} $tokens {
        for {set j 0} {$j < $count} {incr j} {
            lappend places [list [expr {($j + 0.5) / $count}] $token]
        }
    }
    return [lmap place [lsort -real -index 0 $places] {lindex $place 1}]
}

# Draw a cascode current mirror: a reference branch and outputs of given
# ratios, in two stacked cascode rows, the second the mirror of the first.
# With a pfet_g5v0d10v5 pair it sources current from -supply; with NMOS it sinks.
proc lortile::cascode_mirror {cell args} {
    set o [options cascode_mirror {-input {nfet_01v8 1 0.5} -cascode {nfet_g5v0d10v5 1 0.5}
        -ref_units 2 -ratios {1} -supply VSS -ring VSS -source_width 1 -kit {}} $args]
    if {[dict get $o -kit] ne ""} { check_kit [dict get $o -kit] } else { check_kit $lortile::kit }
    foreach key {-input -cascode} {
        if {[llength [dict get $o $key]] != 3} { error "lortile: cascode_mirror $key must be {device w l}" }
    }
    lassign [dict get $o -input] in_name in_w in_l
    lassign [dict get $o -cascode] cas_name cas_w cas_l
    set in_dev [device $in_name]
    set cas_dev [device $cas_name]
    set sourcing [expr {[dict get $in_dev well] ne ""}]
    if {$sourcing != ([dict get $cas_dev well] ne "")} {
        error "lortile: cascode_mirror -input and -cascode must both be NMOS or both PMOS"
    }
    lassign [finger_size cascode_mirror $in_dev $in_w $in_l] in_wn in_ln
    lassign [finger_size cascode_mirror $cas_dev $cas_w $cas_l] cas_wn cas_ln
    set ref [dict get $o -ref_units]
    if {![string is integer -strict $ref] || $ref < 2 || $ref % 2} {
        error "lortile: cascode_mirror -ref_units must be an even number of at least 2, not '$ref'"
    }
    set ratios [dict get $o -ratios]
    if {[llength $ratios] == 0} { error "lortile: cascode_mirror -ratios is empty" }
    set supply [dict get $o -supply]
    set bulk [expr {$sourcing ? $supply : [dict get $o -ring]}]
    if {!$sourcing && $supply ne $bulk} {
        error "lortile: cascode_mirror sinks into the substrate net, so -supply must equal -ring"
    }

    # Units: the reference is diode connected at both levels
    set tokens [list R [expr {$ref / 2}]]
    set nets [dict create R [list $supply XR XR IREF IREF]]
    set outputs {}
    set index 0
    foreach ratio $ratios {
        incr index
        if {![string is integer -strict $ratio] || $ratio < 1} {
            error "lortile: cascode_mirror -ratios must hold whole numbers of at least 1, not '$ratio'"
        }
        set units [expr {$ratio * $ref}]
        lappend tokens O$index [expr {$units / 2}]
        dict set nets O$index [list $supply XR X$index IREF OUT$index]
        lappend outputs OUT$index
    }
    set half [spread $tokens]
    set patterns [list [concat D $half D] [concat D [lreverse $half] D]]

    # Two cascode pairs, the second with the reversed pattern
    set specs {}
    set devices {}
    set strap [size_nm cascode_mirror -source_width [dict get $o -source_width] [bus_width]]
    set x_nets [concat XR [lmap n $outputs {string map {OUT X} $n}]]
    foreach pattern $patterns {
        set in_units {}
        set cas_units {}
        foreach token $pattern {
            if {$token eq "D"} {
                lappend in_units [dict create kind dummy outer $bulk gate $bulk mid $bulk]
                lappend cas_units [dict create kind dummy outer $bulk gate $bulk mid $bulk]
                continue
            }
            lassign [dict get $nets $token] s g x cg d
            lappend in_units [dict create kind fet outer $s gate $g mid $x bulk $bulk]
            lappend cas_units [dict create kind fet outer $d gate $cg mid $x bulk $bulk]
        }
        lappend specs [dict create dev $in_dev wn $in_wn ln $in_ln units $in_units side bottom \
            straps [list $supply $strap]]
        lappend specs [dict create dev $cas_dev wn $cas_wn ln $cas_ln units $cas_units side top pair 1]
        lappend devices {*}[row_devices $in_dev $in_wn $in_ln $in_units] \
            {*}[row_devices $cas_dev $cas_wn $cas_ln $cas_units source]
        set pitch_units [list $in_units $cas_units]
    }
    begin_cell $cell
    set pitch [expr {max([row_pitch $in_dev $in_ln [lindex $pitch_units 0]], [row_pitch $cas_dev $cas_ln [lindex $pitch_units 1]])}]
    lassign [stack_rows $specs $pitch $bulk] rows buses
    set ports [concat IREF $outputs $supply]
    if {[dict get $o -ring] ni $ports} { lappend ports [dict get $o -ring] }
    return [finish_cell cascode_mirror $cell $rows $buses [dict get $o -ring] $ports $devices $x_nets]
}

# Draw an enable driver: an inverter from VDD, then an output inverter from
# VCG whose pull-up sits in an n-well tied to VCG, all thick oxide
proc lortile::enable_driver {cell args} {
    set o [options enable_driver {-wn 1 -wp 2 -l 0.5 -first {2 2} -output {4 4}
        -ports {EN CG VDD VCG VSS} -kit {}} $args]
    if {[dict get $o -kit] ne ""} { check_kit [dict get $o -kit] } else { check_kit $lortile::kit }
    set ndev [device nfet_g5v0d10v5]
    set pdev [device pfet_g5v0d10v5]
    lassign [finger_size enable_driver $ndev [dict get $o -wn] [dict get $o -l]] wn ln
    lassign [finger_size enable_driver $pdev [dict get $o -wp] [dict get $o -l]] wp lp
    foreach key {-first -output} {
        set fingers [dict get $o $key]
        if {[llength $fingers] != 2} { error "lortile: enable_driver $key must be {nmos_fingers pmos_fingers}" }
        foreach f $fingers {
            if {![string is integer -strict $f] || $f < 2 || $f % 2} {
                error "lortile: enable_driver $key fingers must be even numbers of at least 2, not '$f'"
            }
        }
    }
    lassign [dict get $o -first] n1 p1
    lassign [dict get $o -output] n2 p2
    set n_units {}
    set p1_units {}
    set p2_units {}
    for {set i 0} {$i < $n1 / 2} {incr i} { lappend n_units [dict create kind fet outer VSS gate EN mid ENB bulk VSS] }
    for {set i 0} {$i < $n2 / 2} {incr i} { lappend n_units [dict create kind fet outer VSS gate ENB mid CG bulk VSS] }
    for {set i 0} {$i < $p1 / 2} {incr i} { lappend p1_units [dict create kind fet outer VDD gate EN mid ENB bulk VDD] }
    for {set i 0} {$i < $p2 / 2} {incr i} { lappend p2_units [dict create kind fet outer VCG gate ENB mid CG bulk VCG] }

    begin_cell $cell
    set pitch [expr {max([row_pitch $ndev $ln $n_units], [row_pitch $pdev $lp $p1_units], [row_pitch $pdev $lp $p2_units])}]
    lassign [stack_rows [list \
        [dict create dev $ndev wn $wn ln $ln units $n_units side bottom bulk VSS] \
        [dict create dev $pdev wn $wp ln $lp units $p1_units side bottom bulk VDD] \
        [dict create dev $pdev wn $wp ln $lp units $p2_units side bottom bulk VCG]] $pitch VSS] rows buses
    set devices [concat [row_devices $ndev $wn $ln $n_units] [row_devices $pdev $wp $lp $p1_units] \
        [row_devices $pdev $wp $lp $p2_units]]
    return [finish_cell enable_driver $cell $rows $buses VSS [dict get $o -ports] $devices ENB]
}
