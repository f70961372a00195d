#!/usr/bin/env tclsh
# Block schematic netlist

set root [file dirname [file dirname [file normalize [info script]]]]
set fingers_per_unit 2
set kit_prefix sky130_fd_pr__
set known_devices {nfet_01v8 nfet_01v8_lvt nfet_g5v0d10v5}

proc fail {message} {
    puts stderr "schematic: $message"
    exit 1
}

proc usage {} {
    fail "usage: tclsh design/schematic.tcl ?-path path_a|path_b? ?-params FILE? ?OUTPUT?"
}

proc read_params {file} {
    if {![file readable $file]} {
        fail "cannot read params file $file"
    }

    # Source into a safe child interpreter, so a broken file cannot touch this one
    set reader [interp create -safe]
    interp expose $reader source
    if {[catch {$reader eval [list source $file]} message]} {
        interp delete $reader
        fail "$file does not parse: $message"
    }
    if {![$reader eval {info exists params}]} {
        interp delete $reader
        fail "$file sets no variable params"
    }
    set params [$reader eval {set params}]
    interp delete $reader

    if {[catch {dict size $params}]} {
        fail "$file: params is not a dict"
    }
    return $params
}

proc entry {dictionary where key} {
    if {[catch {dict size $dictionary}]} {
        fail "params $where is not a dict"
    }
    if {![dict exists $dictionary $key]} {
        fail "params $where has no $key"
    }
    return [dict get $dictionary $key]
}

proc size {dictionary where key} {
    set value [entry $dictionary $where $key]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        fail "params $where/$key is '$value', not a positive number"
    }
    return $value
}

proc device {params path role} {
    global known_devices
    set where $path/$role
    set part [entry [entry $params "" $path] $path $role]
    set name [entry $part $where device]
    if {$name ni $known_devices} {
        fail "params $where/device is '$name', not one of $known_devices"
    }
    return [dict create device $name w [size $part $where w] l [size $part $where l]]
}

proc units {params path weight} {
    set segments [entry [entry $params "" $path] $path segments]
    set count [entry $segments $path/segments $weight]
    if {![string is integer -strict $count] || $count <= 0} {
        fail "params $path/segments $weight is '$count', not a positive whole number"
    }
    return $count
}

proc device_line {name drain gate source bulk part fingers} {
    global kit_prefix
    set w [format %g [dict get $part w]]
    set l [format %g [dict get $part l]]
    return "$name $drain $gate $source $bulk $kit_prefix[dict get $part device] w=$w l=$l m=$fingers"
}

proc segment_array {params path} {
    global fingers_per_unit
    set input [device $params $path input]
    set cascode [device $params $path cascode]

    set lines [list "* One path's segment array, $path" \
        ".subckt segment_array GP GN CG1 CG2 CG4 OUTP OUTN VSS"]
    foreach side {P N} {
        foreach weight {1 2 4} {
            set fingers [expr {$fingers_per_unit * [units $params $path $weight]}]
            set inner X$side$weight
            lappend lines [device_line XI$side$weight $inner G$side VSS VSS $input $fingers]
            lappend lines [device_line XC$side$weight OUT$side CG$weight $inner VSS $cascode $fingers]
        }
    }
    lappend lines ".ends segment_array"
    return [join $lines \n]
}

# Parse the command line
set path path_a
set params_file [file join $root design params.tcl]
set output [file join $root build schematic segment_array.spice]
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -path - -params {
            if {$index + 1 >= [llength $argv]} {
                usage
            }
            set value [lindex $argv [incr index]]
            if {$word eq "-path"} {
                set path $value
            } else {
                set params_file $value
            }
        }
        default {
            if {[string match -* $word]} {
                usage
            }
            lappend positional $word
        }
    }
}
if {[llength $positional] > 1} {
    usage
}
if {[llength $positional] == 1} {
    set output [lindex $positional 0]
}
if {$path ni {path_a path_b}} {
    fail "-path must be path_a or path_b, not '$path'"
}

# Build the netlist before anything is written
set params [read_params $params_file]
set text [segment_array $params $path]

# Write it
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel $text
close $channel
set devices [llength [regexp -all -inline -line {^X\S+} $text]]
puts "schematic: wrote $output (segment_array of $path, $devices device lines, from $params_file)"
