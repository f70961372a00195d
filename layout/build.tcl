# Layout build

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

# Draw every cell, then write its GDS
proc build_all {root} {
    package require lortile
    set outdir [file join $root build layout]
    file mkdir $outdir
    lortile::setup -kit sky130 -dir $outdir
    uplevel #0 [list source [file join $root design params.tcl]]
    uplevel #0 [list source [file join $root layout examples.tcl]]
    uplevel #0 [list source [file join $root layout segment_array.tcl]]
    uplevel #0 [list source [file join $root layout examples_shield.tcl]]
    uplevel #0 [list source [file join $root layout examples_passives.tcl]]

    # List the rings and shields for the layout check
    uplevel #0 [list source [file join $root layout requirements.tcl]]
    lortile::write_requirements [file join $outdir requirements.json]

    set gdsdir [file join $root build gds]
    file mkdir $gdsdir
    foreach cell $lortile::drawn {
        load $cell
        gds write [file join $gdsdir $cell.gds]
        puts "build: wrote $cell"
    }
}

# Magic exits 0 after a script error, so leave with 1 by hand
if {[catch {build_all $root} message]} {
    puts stderr "build: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
