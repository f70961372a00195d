# Rings and shields for the layout check

namespace eval lortile {
    variable drawn_features {}
    variable required_features {}
}

# Note a ring or shield that a proc drew
#   ring CELL KIND NET {x1 y1 x2 y2}     kind ptap, ntap or dnw; region inside the ring, in um
#   shield CELL {LINE LINE} NET LAYER LENGTH   a grounded strip between two lines over LENGTH um
proc lortile::record {type cell args} {
    variable drawn_features
    lappend drawn_features [feature $type $cell {*}$args]
}

# Ask for a ring or shield, in the same form as record
proc lortile::require {type cell args} {
    variable required_features
    lappend required_features [feature $type $cell {*}$args]
}

# Build one entry as a dict
proc lortile::feature {type cell args} {
    switch -- $type {
        ring {
            if {[llength $args] != 3} { error "lortile: a ring takes kind, net and region" }
            lassign $args kind net region
            if {$kind ni {ptap ntap dnw}} { error "lortile: unknown ring kind $kind" }
            if {[llength $region] != 4} { error "lortile: a ring region is {x1 y1 x2 y2}" }
            return [dict create type ring cell $cell kind $kind net $net region $region]
        }
        shield {
            if {[llength $args] != 4} { error "lortile: a shield takes lines, net, layer and length" }
            lassign $args lines net layer length
            if {[llength $lines] != 2} { error "lortile: a shield lies between two lines" }
            return [dict create type shield cell $cell lines $lines net $net layer $layer length $length]
        }
        default { error "lortile: unknown feature $type" }
    }
}

# Region of the content of a cell drawn in this run, inside any ring, in um
proc lortile::region {cell} {
    if {![info exists lortile::cellinfo($cell)]} {
        error "lortile: cell $cell has not been drawn in this run"
    }
    return [lmap v [dict get $lortile::cellinfo($cell) content] {expr {$v / 1000.0}}]
}

# Write both lists as JSON
proc lortile::write_requirements {path} {
    variable drawn_features
    variable required_features
    set out [open $path w]
    puts $out "\{"
    puts $out "  \"required\": \[[json_list $required_features]\n  \],"
    puts $out "  \"drawn\": \[[json_list $drawn_features]\n  \]"
    puts $out "\}"
    close $out
}

# Format a list of entries, one object a line
proc lortile::json_list {entries} {
    set lines {}
    foreach entry $entries {
        set fields {}
        dict for {key value} $entry {
            switch -- $key {
                region { set text "\[[join [lmap v $value {format %.3f $v}] {, }]\]" }
                lines { set text "\[[join [lmap v $value {json_string $v}] {, }]\]" }
                length { set text [format %.3f $value] }
                default { set text [json_string $value] }
            }
            lappend fields "[json_string $key]: $text"
        }
        lappend lines "\n    \{[join $fields {, }]\}"
    }
    return [join $lines ,]
}

# Quote a string for JSON
proc lortile::json_string {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}
