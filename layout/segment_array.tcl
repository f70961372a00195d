# Segment array of one driver path

# Order the unit groups of one half row so that every segment is spread
# along it. Each group is P N N P, so both sides of a segment keep their
# centroid on the group's centre; a count that does not fill whole groups
# would leave one side off centre and is refused.
proc segment_half {segments} {
    set groups {}
    foreach {weight units} $segments {
        if {![string is integer -strict $units] || $units <= 0 || $units % 4} {
            error "segment_array: segment $weight needs a multiple of 4 units per side, not $units"
        }
        set count [expr {$units / 4}]
        for {set j 0} {$j < $count} {incr j} {
            lappend groups [list [expr {($j + 0.5) / $count}] $weight [list P$weight N$weight N$weight P$weight]]
        }
    }
    set tokens {}
    foreach group [lsort -real -index 0 [lsort -integer -decreasing -index 1 $groups]] {
        lappend tokens {*}[lindex $group 2]
    }
    return $tokens
}

# Mirror a half row about the centre, swapping the sides
proc segment_pattern {segments} {
    set left [segment_half $segments]
    set right [lmap token [lreverse $left] {string map {P N N P} $token}]
    return [concat D $left $right D]
}

# Draw the segment array of one path from its params entry
proc segment_array {cell path} {
    set entry [dict get $::params $path]
    set segments [dict get $entry segments]
    set units {}
    foreach {weight count} $segments {
        lappend units P$weight [list VSS GP XP$weight CG$weight OUTP]
        lappend units N$weight [list VSS GN XN$weight CG$weight OUTN]
    }
    set input [dict get $entry input]
    set cascode [dict get $entry cascode]
    lortile::cascode_stack $cell \
        -input [list [dict get $input device] [dict get $input w] [dict get $input l]] \
        -cascode [list [dict get $cascode device] [dict get $cascode w] [dict get $cascode l]] \
        -pattern [segment_pattern $segments] -units $units -bulk VSS -ring VSS \
        -ports {GP GN CG1 CG2 CG4 OUTP OUTN VSS}
}

segment_array segment_array path_a
