#!/usr/bin/env tclsh
# Driver pair sizing

set root [file dirname [file dirname [file normalize [info script]]]]

# Limits of the specification and targets of the electrical budget
set limit(gain_db) 10.0
set limit(gain_load) 200.0
set limit(op1db_dbm) 8.0
set limit(compression_load) 100.0
set limit(path_ma) 25.0
set budget(quiescent_ma) {6.0 10.0}
set budget(gm_ms) 50.0
set budget(gain_margin_db) 3.0

# Aim for margins over the spread between the kit's two model sets, about
# 1 mA of path current and 0.7 dB of op1db at the 1 dB drive
set budget(current_margin_ma) 1.0
set budget(op1db_margin_db) 0.7

# The quasi-static estimate lets VX follow the current within the cycle, which
# the intermediate node's capacitance prevents at 2.4 GHz, so it compresses
# early. In compression runs of the block at VX 0.655 V and 0.676 V it read the
# path current at the 1 dB drive 1.4 to 1.7 mA under the block at tt with
# 3.6 V and 2.8 to 3.1 mA under it at tt with -40 C and 3.6 V. It read op1db
# at ss 0.4 to 0.6 dB over the block, and at -40 C (ff and tt_cold) 0.7 to
# 1.7 dB under it. The estimates carry these allowances before they meet the
# limits, the cold figures the sum of both of theirs.
set budget(current_allowance_ma) 1.7
set budget(cold_current_allowance_ma) 1.4
set budget(op1db_allowance_db) 0.4
set budget(cold_op1db_allowance_db) 0.6
set budget(thin_v) 1.95
set budget(thick_vgs_v) 5.5

# Corners, carrier and load
# The table also holds ss at -40 C and 3.0 V, for the headroom of the followers
# and the VB level shift, and tt at -40 C and 3.6 V, where the path current at
# the 1 dB drive ran highest.
set corners {tt {process tt vdd 3.3 temp 27} ss {process ss vdd 3.0 temp 85} ff {process ff vdd 3.6 temp -40}
    ss_cold {process ss vdd 3.0 temp -40} tt_cold {process tt vdd 3.6 temp -40}}
set frequency 2.4e9
set omega [expr {2 * acos(-1) * $frequency}]
set quality 8.0

# Fixed choices of the block
set iref_ua 100.0
set fingers_per_unit 2
set weights {1 2 4}
set group_units 4
set array_multiples {1 2 3}
set replica_fingers 2

# A cascode finger more than twice as wide as its input finger loads the
# intermediate node enough to cost about 0.5 dB more compression at 2.4 GHz
# in a transient, which the quasi-static estimate below cannot see.
set cascode_ratio_max 2.0

set coupling_loss_db 1.0
set bias_resistor_ratio 50.0
set cg_decap_ratio 2.0
set reservoir_ratio 45.0
set droop_v 0.1

# Size the reservoir for 90 mV of charge sharing at the highest VCG of the
# table's corners. Sized at the VCG of tt, it let code_step droop 92 mV at ss, -40 C.
set droop_design_v 0.09
set enable_rc_ns 1.0

# The output PMOS starts each rise in saturation, so a line settles about 1.5
# times slower than the triode resistance suggests (ss transient); size for less.
set enable_rc_design 0.45
set enable_fanout 4.0
set stack_current_ua 50.0

# The stack's thick diode runs at about five times the current per square of
# the segments' cascodes. The difference of the two Vgs grows with temperature,
# so VX falls when cold, where the gain and with it the current at the 1 dB
# drive rise. At 1 um length the difference also holds over process, where a
# 0.5/0.5 um diode put VX about 0.1 V lower at ff than at ss.
set stack_finger {device nfet_g5v0d10v5 w 1.2 l 1}
set follower_density 0.3
set follower_finger {device nfet_05v0_nvt w 5 l 1.5}
set vcg_follower_ua 100.0
set vb_follower {w 4 l 0.5 fingers 4 ua 100.0}
set headroom_margin_v 0.1
set vx_ceiling 1.1
# VX walks down to 0.2 V under the highest that the bias holds, because the
# stack lifts VX at ss by about 0.06 V over tt and the headroom binds at ss.
set vx_span 0.2
set loop_pole_ratio 2.5
set sink {input {device nfet_01v8 w 2 l 1} cascode {device nfet_g5v0d10v5 w 2 l 0.5} ref_fingers 4}

# PMOS mirror: every copy under a low-voltage cascode whose gate VPC comes from
# a diode of its own, one sink finger of current at several times the fingers' density
set feed_ua 50.0
set source_finger {device pfet_g5v0d10v5 w 10 l 1}
set source_vdsat_v 0.15
set vpc_ua 25.0

# 2I/gm of a mirror finger reads about 20 mV over the model's Vdsat, and the
# cascodes' body in the shared n-well takes 60 to 90 mV of the mirror finger's
# Vds. With 60 mV the two err in opposite ways, and the margin of the block's
# mirror fingers comes within 15 mV at tt, ss, ff and the two crossings.
set source_body_v 0.06

# The native matched follower, run as a diode, leaves its Vds under its Vdsat
# when warm (0.11 V against 0.11 V at ff, 85 C), so its drain sits a resistor's
# drop above its gate, fed from one more sink finger.
set drain_shift_v 0.15
set drain_shift_ua 25.0

# The segments' cascodes have VDD at their drains and the replica's about 1 V
# less, so DIBL holds the segments' VX about 25 mV over the replica's and their
# current about 2 % over the ratio (tt, ss, ff, ss at -40 C and ff at 85 C, the
# last two at 3.0 V). The replica's copy is made 2 % smaller.
set replica_trim 0.02

set enable_finger {wn 5 wp 5 l 0.5}

# Kit passives at tt: MIM capacitance per area with its edge growth, and the
# high-resistance poly of 0.35 um width per length with its two contact heads
set mim(density_ff) 2.0
set mim(growth_um) 0.15
set mim(side) {2.0 30.0}
set poly(ohm_per_um) 995.0
set poly(head_ohm) 960.0
set poly(min_l) 0.5

set table_columns {corner device w_um l_um vds_v vsb_v vgs_v id_ua gm_us gds_us cgs_ff cgd_ff cdd_ff css_ff}
set table_devices {input cascode follower pullup pulldown mirror_p mirror_n stack}

proc fail {message} {
    puts stderr "sizing: $message"
    exit 1
}

proc say {message} {
    puts "sizing: $message"
    flush stdout
}

proc usage {} {
    fail "usage: tclsh design/sizing.tcl ?-table FILE? ?-load OHMS? ?-out DIR? ?-output-pf PF? ?-array WIN,FINGERS,WC,UA? ?-measure?"
}

proc db {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

# Measure the fingers at every corner
proc measure_table {deck table} {
    global corners table_columns
    if {![file readable $deck]} {
        fail "cannot read the unit-finger deck $deck"
    }
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit models for $deck cannot be found"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        fail "no kit models at $models (PDK_ROOT is $::env(PDK_ROOT))"
    }

    # Run the three corners side by side, each in a folder of its own
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $temporary unit_finger_[pid]]
    file mkdir $work
    set runs {}
    dict for {corner setting} $corners {
        set lines {}
        set found 0
        foreach line [split $text \n] {
            if {[regexp {^\.lib } $line]} {
                set line ".lib $models [dict get $setting process]"
                incr found
            } elseif {[regexp {^\.temp } $line]} {
                set line ".temp [dict get $setting temp]"
                incr found
            } elseif {[regexp {^\.param vdd=} $line]} {
                set line ".param vdd=[dict get $setting vdd]"
                incr found
            }
            lappend lines $line
        }
        if {$found != 3} {
            fail "$deck must hold one .lib, one .temp and one .param vdd= line"
        }
        set folder [file join $work $corner]
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [join $lines \n]
        close $channel
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
        set ::env(SPICE_USERINIT_DIR) $folder
        say "measuring the unit fingers at $corner"
        # Start ngspice inside its folder, where it also leaves its model-check file
        set here [pwd]
        cd $folder
        set pipe [open |[list ngspice -b deck.sp > run.log 2> run.err] w]
        cd $here
        lappend runs $corner $folder $pipe
    }
    foreach {corner folder pipe} $runs {
        if {[catch {close $pipe} message]} {
            fail "ngspice failed on $deck at $corner: $message (see [file join $folder run.err])"
        }
    }

    # Keep the printed rows, tagged with their corner
    set rows {}
    foreach {corner folder pipe} $runs {
        set channel [open [file join $folder run.log]]
        set count 0
        foreach line [split [read $channel] \n] {
            if {[regexp {^row (.*)$} $line -> fields]} {
                lappend rows [join [concat $corner $fields] \t]
                incr count
            }
        }
        close $channel
        if {$count == 0} {
            fail "ngspice printed no rows at $corner (see [file join $folder run.log])"
        }
        say "$corner gave $count rows"
    }
    file delete -force $work
    set channel [open $table w]
    puts $channel "# Generated by design/sizing.tcl -measure from design/unit_finger.sp with ngspice; rerun it instead of editing"
    puts $channel [join $table_columns \t]
    puts $channel [join $rows \n]
    close $channel
    say "wrote $table"
}

# Read and check the table, keeping each finger's curve against its gate voltage
proc read_table {table} {
    global table_columns table_devices corners curve xvalues
    if {![file exists $table]} {
        fail "no unit-finger table at $table (make it with tclsh design/sizing.tcl -measure)"
    }
    set channel [open $table]
    set lines [split [read $channel] \n]
    close $channel
    set name [file tail $table]
    set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    set header_seen 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        set fields [split $line \t]
        if {!$header_seen} {
            if {$fields ne $table_columns} {
                fail "$name:$number: header is '[string trim $line]', expected the columns $table_columns"
            }
            set header_seen 1
            continue
        }
        if {[llength $fields] != [llength $table_columns]} {
            fail "$name:$number: garbled line, [llength $fields] fields instead of [llength $table_columns]"
        }
        lassign $fields corner device w l vds vsb vgs id gm gds cgs cgd cdd css
        if {![dict exists $corners $corner]} {
            fail "$name:$number: garbled line, unknown corner '$corner'"
        }
        if {$device ni $table_devices} {
            fail "$name:$number: garbled line, unknown device '$device'"
        }
        foreach column [lrange $table_columns 2 end] value [lrange $fields 2 end] {
            if {![regexp $number_pattern $value]} {
                fail "$name:$number: garbled line, $column is '$value', not a number"
            }
        }

        # Keep PMOS curves by the magnitude of their drive
        if {$device in {pullup mirror_p}} {
            set vgs [expr {-$vgs}]
        }
        set id [expr {abs($id)}]
        set ::lengths($device) $l
        set x [switch -- $device input {set vds} cascode {set vsb} default {expr 0}]
        set key $corner|$device|[expr {double($w)}]
        lappend curve($key|[expr {double($x)}]) [list $vgs $id $gm $gds $cgs $cgd $cdd $css]
        if {![info exists xvalues($key)] || [expr {double($x)}] ni $xvalues($key)} {
            lappend xvalues($key) [expr {double($x)}]
        }
    }
    if {!$header_seen} {
        fail "$name holds no header line"
    }

    # Check that every corner holds every device with a usable curve
    foreach key [array names curve] {
        set curve($key) [lsort -real -index 0 $curve($key)]
        if {[llength $curve($key)] < 4} {
            fail "$name: the curve $key holds [llength $curve($key)] points, too few to interpolate"
        }
    }
    foreach key [array names xvalues] {
        set xvalues($key) [lsort -real $xvalues($key)]
    }
    dict for {corner setting} $corners {
        foreach device $table_devices {
            if {[llength [array names xvalues $corner|$device|*]] == 0} {
                fail "$name has no $device rows at $corner"
            }
        }
    }
}

# Widths held by the table for one device
proc widths {device} {
    set found {}
    foreach key [array names ::xvalues tt|$device|*] {
        lappend found [lindex [split $key |] 2]
    }
    return [lsort -real $found]
}

set column_index {vgs 0 id 1 gm 2 gds 3 cgs 4 cgd 5 cdd 6 css 7}

# Linear interpolation in gate voltage, extended past the ends by the end slope
proc along {rows vgs column} {
    set count [llength $rows]
    if {$vgs <= [lindex $rows 0 0]} {
        set low 0
        set high 1
    } elseif {$vgs >= [lindex $rows end 0]} {
        set low [expr {$count - 2}]
        set high [expr {$count - 1}]
    } else {
        set low 0
        set high [expr {$count - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $rows $middle 0] <= $vgs} {
                set low $middle
            } else {
                set high $middle
            }
        }
    }
    set x0 [lindex $rows $low 0]
    set x1 [lindex $rows $high 0]
    set y0 [lindex $rows $low $column]
    set y1 [lindex $rows $high $column]
    return [expr {$y0 + ($y1 - $y0) * ($vgs - $x0) / ($x1 - $x0)}]
}

# One quantity of one finger, interpolated in gate voltage and in drain or source voltage
proc finger {corner device w x vgs quantity} {
    set column [dict get $::column_index $quantity]
    set key $corner|$device|[expr {double($w)}]
    if {![info exists ::xvalues($key)]} {
        fail "the table has no $device of width $w um at $corner"
    }
    set xs $::xvalues($key)
    if {[llength $xs] == 1} {
        return [along $::curve($key|[lindex $xs 0]) $vgs $column]
    }
    set index 0
    while {$index < [llength $xs] - 2 && $x > [lindex $xs [expr {$index + 1}]]} {
        incr index
    }
    set xa [lindex $xs $index]
    set xb [lindex $xs [expr {$index + 1}]]
    set ya [along $::curve($key|$xa) $vgs $column]
    set yb [along $::curve($key|$xb) $vgs $column]
    return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
}

# Current of an input finger, taken toward zero below the lowest drain voltage of the table
proc input_current {corner w vds vgs} {
    set lowest [lindex $::xvalues($corner|input|[expr {double($w)}]) 0]
    if {$vds >= $lowest} {
        return [finger $corner input $w $vds $vgs id]
    }
    return [expr {[finger $corner input $w $lowest $vgs id] * max($vds, 0.0) / $lowest}]
}

# Gate voltage at which a quantity, rising with it, reaches a target
proc gate_for {corner device w x quantity target} {
    set key $corner|$device|[expr {double($w)}]
    set rows $::curve($key|[lindex $::xvalues($key) 0])
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    if {[finger $corner $device $w $x $high $quantity] < $target} {
        fail "$device of width $w um at $corner cannot reach $quantity $target within the table"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[finger $corner $device $w $x $middle $quantity] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Transfer of one input finger under its cascode: current and intermediate node against gate voltage
proc transfer {corner win wc vcg vgs {guess {}}} {
    # Find VX where the cascode's Vgs for the input current closes up to VCG, by the Illinois rule,
    # first within a narrow bracket below the previous gate step's VX
    set low 0.0
    set high $vcg
    if {$guess ne ""} {
        set low [expr {max(0.0, $guess - 0.1)}]
        set high [expr {min($vcg, $guess + 0.01)}]
    }
    set f_low [transfer_error $corner $win $wc $vcg $vgs $low]
    set f_high [transfer_error $corner $win $wc $vcg $vgs $high]
    if {$f_low > 0 || $f_high < 0} {
        set low 0.0
        set high $vcg
        set f_low [transfer_error $corner $win $wc $vcg $vgs $low]
        set f_high [transfer_error $corner $win $wc $vcg $vgs $high]
    }
    set side 0
    for {set step 0} {$step < 40} {incr step} {
        set vx [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        set f [transfer_error $corner $win $wc $vcg $vgs $vx]
        if {abs($f) < 1e-5 || $high - $low < 1e-5} {
            break
        }
        if {$f > 0} {
            set high $vx
            set f_high $f
            if {$side == 1} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side 1
        } else {
            set low $vx
            set f_low $f
            if {$side == -1} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side -1
        }
    }
    return [list [input_current $corner $win $vx $vgs] $vx]
}

proc transfer_error {corner win wc vcg vgs vx} {
    set current [input_current $corner $win $vx $vgs]
    set cascode_gate [expr {$current > 0 ? [gate_for_fast $corner $wc $vx $current] : 0.0}]
    return [expr {$vx + $cascode_gate - $vcg}]
}

# Cascode gate voltage for a current, from the inverted curves
proc gate_for_fast {corner wc vsb current} {
    set key $corner|cascode|[expr {double($wc)}]
    if {![info exists ::cascode_inverse($key|[lindex $::xvalues($key) 0])]} {
        foreach x $::xvalues($key) {
            set rows {}
            set last -1.0
            foreach row $::curve($key|$x) {
                set id [lindex $row 1]
                if {$id > $last} {
                    lappend rows [list $id [lindex $row 0]]
                    set last $id
                }
            }
            set ::cascode_inverse($key|$x) $rows
        }
    }
    set xs $::xvalues($key)
    set index 0
    while {$index < [llength $xs] - 2 && $vsb > [lindex $xs [expr {$index + 1}]]} {
        incr index
    }
    set xa [lindex $xs $index]
    set xb [lindex $xs [expr {$index + 1}]]
    set ya [along $::cascode_inverse($key|$xa) $current 1]
    set yb [along $::cascode_inverse($key|$xb) $current 1]
    return [expr {$ya + ($yb - $ya) * ($vsb - $xa) / ($xb - $xa)}]
}

# Tabulate the transfer of one candidate
proc transfer_curve {corner win wc vcg} {
    set points {}
    set vx {}
    for {set step 0} {$step <= 160} {incr step} {
        set vgs [expr {0.01 * $step}]
        lassign [transfer $corner $win $wc $vcg $vgs $vx] current vx
        lappend points [list $vgs $current $vx]
    }
    return $points
}

# Fundamental and mean current of one finger driven about the bias point, from its transfer on its 10 mV grid
proc harmonics {points vb amplitude} {
    set samples 48
    set first 0.0
    set mean 0.0
    set last [expr {[llength $points] - 2}]
    for {set k 0} {$k < $samples} {incr k} {
        set phase [expr {2 * acos(-1) * $k / $samples}]
        set vgs [expr {$vb + $amplitude * cos($phase)}]
        set index [expr {min($last, max(0, int($vgs / 0.01)))}]
        lassign [lindex $points $index] x0 y0
        lassign [lindex $points [expr {$index + 1}]] x1 y1
        set current [expr {max($y0 + ($y1 - $y0) * ($vgs - $x0) / ($x1 - $x0), 0.0)}]
        set first [expr {$first + $current * cos($phase)}]
        set mean [expr {$mean + $current}]
    }
    return [list [expr {2.0 * $first / $samples}] [expr {$mean / $samples}]]
}

# Capacitor of whole MIM units for a value, in pF
proc mim_units {pf {largest 30.0}} {
    global mim
    lassign $mim(side) smallest biggest
    set largest [expr {min($largest, $biggest)}]
    set unit_pf [expr {$mim(density_ff) * pow($largest + $mim(growth_um), 2) / 1000.0}]
    set count [expr {max(1, int(ceil($pf / $unit_pf)))}]
    set side [expr {sqrt($pf / $count * 1000.0 / $mim(density_ff)) - $mim(growth_um)}]
    set side [expr {min($largest, max($smallest, ceil($side)))}]
    return [list w [format %g $side] l [format %g $side] count $count]
}

proc mim_pf {cap} {
    global mim
    set side_w [expr {[dict get $cap w] + $mim(growth_um)}]
    set side_l [expr {[dict get $cap l] + $mim(growth_um)}]
    return [expr {[dict get $cap count] * $mim(density_ff) * $side_w * $side_l / 1000.0}]
}

# Thick diode of the VCASC stack, its drain on its gate, at a corner
proc stack_diode {corner count} {
    global stack_current_ua stack_finger stack_diode_cache
    set key $corner|$count
    if {![info exists stack_diode_cache($key)]} {
        set stack_diode_cache($key) [gate_for $corner stack [dict get $stack_finger w] 0 id [expr {$stack_current_ua / $count}]]
    }
    return $stack_diode_cache($key)
}

# Stack that sets VX at tt: the fewest diode fingers that leave the resistor its shortest length
proc stack_design {win wc vx finger_ua} {
    global stack_current_ua poly
    set vcasc [expr {$vx + [gate_for_fast tt $wc $vx $finger_ua]}]
    set resistor_min [expr {$poly(head_ohm) + $poly(ohm_per_um) * $poly(min_l)}]
    foreach count {1 2 4 8} {
        set diode [stack_diode tt $count]
        set resistor [expr {($vcasc - $diode) / ($stack_current_ua * 1e-6)}]
        if {$resistor >= $resistor_min} {
            return [dict create fingers $count diode $diode resistor $resistor vcasc $vcasc]
        }
    }
    return {}
}

# VX and VCASC that a stack gives at a corner, VCG following VCASC
proc stack_vx {corner win wc finger_ua stack} {
    global stack_current_ua
    set vcasc [expr {[stack_diode $corner [dict get $stack fingers]] + $stack_current_ua * 1e-6 * [dict get $stack resistor]}]
    set vx [expr {$vcasc - 1.2}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set vx [expr {$vcasc - [gate_for_fast $corner $wc $vx $finger_ua]}]
    }
    return [list $vx $vcasc]
}

# Mirror finger's Vds and Vdsat at a corner, with VPC at a density ratio over the fingers
proc mirror_at {corner ratio} {
    global source_finger source_each source_body_v
    set w [dict get $source_finger w]
    set gate [gate_for $corner mirror_p $w 0 id $source_each]
    set vdsat [expr {2.0 * $source_each / [finger $corner mirror_p $w 0 $gate gm]}]
    set vpc_gate [gate_for $corner mirror_p $w 0 id [expr {$ratio * $source_each}]]
    return [list [expr {$vpc_gate - $gate - $source_body_v}] $vdsat]
}

# Whether a stack leaves the cascoded copy that feeds the matched follower its headroom
# The copy's drain sits a native follower's Vgs and the drain shift above VCASC, and the
# copy needs its mirror finger's Vds, its cascode's Vdsat and the margin under VDD.
proc stack_fits {win wc finger_ua stack} {
    global headroom
    foreach corner {ss ss_cold} {
        set vcasc [lindex [stack_vx $corner $win $wc $finger_ua $stack] 1]
        set drain [expr {$vcasc + [dict get $headroom follower $corner] + [dict get $headroom shift]}]
        if {$drain > [dict get $headroom top $corner]} {
            return 0
        }
    }
    return 1
}

# Intermediate node at tt that the bias stack can hold at ss, warm and cold
# VX moves by about 0.15 V from 85 C to -40 C with the stack's diode, so each
# check runs on the stack itself.
proc headroom_vx {win wc finger_ua} {
    global vx_ceiling headroom_cache
    set key $win|$wc|$finger_ua
    if {[info exists headroom_cache($key)]} {
        return $headroom_cache($key)
    }

    # Step down from the ceiling, 50 mV and then 10 mV at a time, to the first VX that fits
    set vx $vx_ceiling
    foreach step {0.05 0.01} {
        while {$vx > 0.3} {
            set stack [stack_design $win $wc $vx $finger_ua]
            if {$stack ne "" && [stack_fits $win $wc $finger_ua $stack]} {
                break
            }
            set vx [expr {$vx - $step}]
        }
        if {$vx <= 0.3} {
            set headroom_cache($key) {}
            return {}
        }
        if {$step == 0.05 && $vx < $vx_ceiling} {
            set vx [expr {min($vx_ceiling, $vx + 0.04)}]
        }
    }
    set vx [expr {floor(100.0 * $vx + 1e-6) / 100.0}]
    set stack [stack_design $win $wc $vx $finger_ua]
    set headroom_cache($key) [list $vx [lindex [stack_vx ss $win $wc $finger_ua $stack] 0] $stack]
    return $headroom_cache($key)
}

# Gain, compression, current and thin-oxide stress of one array at one corner
proc at_corner {corner win fingers wc finger_ua vx gain_load} {
    global coupling_ratio limit
    set vcg [expr {$vx + [gate_for_fast $corner $wc $vx $finger_ua]}]

    # Bias point through the cascode, where a finger carries the replica's current
    set points [transfer_curve $corner $win $wc $vcg]
    set rising {}
    set last -1.0
    foreach point $points {
        if {[lindex $point 1] > $last} {
            lappend rising [list [lindex $point 1] [lindex $point 0]]
            set last [lindex $point 1]
        }
    }
    set vb [along $rising $finger_ua 1]

    # Small-signal gain from the fundamental of a 30 mV drive, which spans a few grid steps
    set reference 0.03
    set small [lindex [harmonics $points $vb $reference] 0]
    set gm_ms [expr {$fingers * $small / $reference / 1000.0}]
    set gain_ms [expr {$gm_ms * $coupling_ratio}]
    set gain_db [db [expr {$gain_ms / 1000.0 * $gain_load / 2.0}]]

    # One dB compression point into the compression load, bracketed in 20 mV steps and then halved
    set low {}
    for {set k 1} {$k <= 40} {incr k} {
        set amplitude [expr {0.02 * $k}]
        lassign [harmonics $points $vb $amplitude] first mean
        if {[db [expr {$first / $small * $reference / $amplitude}]] <= -1.0} {
            break
        }
        set low $amplitude
    }
    if {$low eq "" || $k > 40} {
        return {}
    }
    set high $amplitude
    for {set step 0} {$step < 8} {incr step} {
        set amplitude [expr {($low + $high) / 2.0}]
        lassign [harmonics $points $vb $amplitude] first mean
        if {[db [expr {$first / $small * $reference / $amplitude}]] <= -1.0} {
            set high $amplitude
        } else {
            set low $amplitude
        }
    }
    set compression [list $amplitude $first $mean]
    lassign $compression amplitude first mean
    set fundamental_ma [expr {$fingers * $first / 1000.0}]
    set op1db [expr {10.0 * log10($fundamental_ma * $fundamental_ma * 1e-6 * $limit(compression_load) / 2.0 / 1e-3)}]

    # Thin-oxide voltages 3 dB past the compression point
    set peak [expr {$amplitude * sqrt(2.0)}]
    set gate_high [expr {$vb + $peak}]
    set gate_low [expr {$vb - $peak}]
    set vx_low [along $points $gate_high 2]
    set vx_high [along $points $gate_low 2]
    set thin [expr {max($gate_high, $vx_high, abs($gate_high - $vx_low), abs($gate_low - $vx_high))}]

    return [dict create vx $vx vcg $vcg vb $vb gm_ms $gm_ms gain_ms $gain_ms gain_db $gain_db op1db $op1db \
        amplitude $amplitude fundamental_ma $fundamental_ma side_dc_ma [expr {$fingers * $mean / 1000.0}] \
        thin $thin vx_low $vx_low vx_high $vx_high]
}

# Count a refused array by its reason
proc reject {reason} {
    incr ::rejected($reason)
    return {}
}

# Evaluate one array and bias point at every corner, keeping the worst figure of each
# The point's VX lies the given step under the highest VX that the bias can hold.
proc evaluate {win multiple wc finger_ua gain_load {lower 0.0}} {
    global fingers_per_unit group_units replica_fingers replica_trim stack_current_ua vb_follower vcg_follower_ua \
        feed_ua vpc_ua drain_shift_ua limit budget
    set fingers [expr {$fingers_per_unit * $group_units * 7 * $multiple}]
    set held [headroom_vx $win $wc $finger_ua]
    if {$held eq ""} {
        return [reject "without a stack that holds VX at ss"]
    }
    lassign $held vx vx_slow stack
    if {$lower > 0.0} {
        set vx [expr {round(100.0 * ($vx - $lower)) / 100.0}]
        set stack [stack_design $win $wc $vx $finger_ua]
        if {$stack eq ""} {
            return [reject "without a stack for a lower VX"]
        }
        set vx_slow [lindex [stack_vx ss $win $wc $finger_ua $stack] 0]
    }
    set bias_ma [expr {($feed_ua + $vpc_ua + $replica_fingers * $finger_ua * (1.0 - $replica_trim) + $stack_current_ua \
        + $drain_shift_ua + [dict get $vb_follower ua] + $vcg_follower_ua) / 1000.0}]
    set candidate [dict create win $win multiple $multiple fingers $fingers wc $wc finger_ua $finger_ua lower $lower \
        quiescent_ma [expr {$fingers * $finger_ua / 1000.0}] bias_ma $bias_ma]

    set typical [at_corner tt $win $fingers $wc $finger_ua $vx $gain_load]
    if {$typical eq ""} {
        return [reject "without a 1 dB point at tt"]
    }
    if {[dict get $typical op1db] < $limit(op1db_dbm)} {
        return [reject "under the op1db limit at tt"]
    }
    set slow [at_corner ss $win $fingers $wc $finger_ua $vx_slow $gain_load]
    if {$slow eq ""} {
        return [reject "without a 1 dB point at ss"]
    }
    set fast [at_corner ff $win $fingers $wc $finger_ua [lindex [stack_vx ff $win $wc $finger_ua $stack] 0] $gain_load]
    if {$fast eq ""} {
        return [reject "without a 1 dB point at ff"]
    }
    set cold [at_corner tt_cold $win $fingers $wc $finger_ua [lindex [stack_vx tt_cold $win $wc $finger_ua $stack] 0] $gain_load]
    if {$cold eq ""} {
        return [reject "without a 1 dB point at tt_cold"]
    }
    dict set candidate tt $typical
    dict set candidate ss $slow
    dict set candidate ff $fast
    dict set candidate tt_cold $cold
    dict set candidate stack $stack
    foreach {key pick} {gain_db min gain_ms min op1db min thin max side_dc_ma max} {
        set values [lmap drive [list $typical $slow $fast $cold] {dict get $drive $key}]
        dict set candidate $key [tcl::mathfunc::$pick {*}$values]
    }
    dict set candidate op1db [expr {min([dict get $typical op1db], [dict get $slow op1db], \
        [dict get $fast op1db] + $budget(cold_op1db_allowance_db), [dict get $cold op1db] + $budget(cold_op1db_allowance_db))}]
    set warm_ma [expr {2.0 * max([dict get $typical side_dc_ma], [dict get $slow side_dc_ma], [dict get $fast side_dc_ma])}]
    set cold_ma [expr {2.0 * [dict get $cold side_dc_ma] + $budget(cold_current_allowance_ma)}]
    dict set candidate dc_ma [expr {max($warm_ma, $cold_ma) + $bias_ma / 2.0}]
    return $candidate
}

# Lower VX in 10 mV steps while the path current misses its target, but never
# past the step where op1db at ss misses its own. Both searches bisect, because
# both estimates fall with VX.
proc walk_vx {win multiple wc finger_ua gain_load} {
    global vx_span limit budget
    set points [dict create 0 [evaluate $win $multiple $wc $finger_ua $gain_load]]
    set top [dict get $points 0]
    if {$top eq "" || [current_estimate $top] <= $limit(path_ma) - $budget(current_margin_ma)} {
        return $top
    }

    # Find the lowest VX whose op1db meets its target
    set good 0
    set bad [expr {int(round($vx_span / 0.01)) + 1}]
    while {$bad - $good > 1} {
        set middle [expr {($good + $bad) / 2}]
        set candidate [evaluate $win $multiple $wc $finger_ua $gain_load [expr {0.01 * $middle}]]
        if {$candidate ne "" && [op1db_estimate $candidate] >= $limit(op1db_dbm) + $budget(op1db_margin_db)} {
            dict set points $middle $candidate
            set good $middle
        } else {
            set bad $middle
        }
    }

    # Then the highest VX above it whose current meets its target, if one does
    set low 0
    set high $good
    if {[current_estimate [dict get $points $high]] > $limit(path_ma) - $budget(current_margin_ma)} {
        return [dict get $points $high]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set candidate [evaluate $win $multiple $wc $finger_ua $gain_load [expr {0.01 * $middle}]]
        if {$candidate ne "" && [current_estimate $candidate] <= $limit(path_ma) - $budget(current_margin_ma)} {
            dict set points $middle $candidate
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict get $points $high]
}

# Search the arrays, bias points, cascode widths and VX
# An array held by -array keeps only its own input width, finger count, cascode width and finger current.
# The allowances hold only near the array and bias point that they were
# calibrated on. Unheld, the search ranks 112.5 uA a finger first, which read
# 24.92 mA at tt, -40 C, 3.6 V in the block against 23.78 mA estimated.
proc search {gain_load {held {}}} {
    global fingers_per_unit group_units array_multiples budget cascode_ratio_max
    set candidates {}
    foreach win [widths input] {
        foreach multiple $array_multiples {
            set fingers [expr {$fingers_per_unit * $group_units * 7 * $multiple}]
            set low_ua [expr {1000.0 * [lindex $budget(quiescent_ma) 0] / $fingers}]
            set high_ua [expr {1000.0 * [lindex $budget(quiescent_ma) 1] / $fingers}]
            foreach wc [widths cascode] {
                if {$wc > $cascode_ratio_max * $win} {
                    continue
                }
                for {set step [expr {int(ceil($low_ua / 12.5))}]} {12.5 * $step <= $high_ua} {incr step} {
                    if {$held ne "" && !([lindex $held 0] == $win && [lindex $held 1] == $fingers
                            && [lindex $held 2] == $wc && [lindex $held 3] == 12.5 * $step)} {
                        continue
                    }
                    set kept [walk_vx $win $multiple $wc [expr {12.5 * $step}] $gain_load]
                    if {$kept ne ""} {
                        lappend candidates $kept
                    }
                }
            }
        }
    }
    return $candidates
}

# Estimates of the block's worst op1db and path current, with the allowances that the simulation calibrates
proc op1db_estimate {candidate} {
    global budget
    return [expr {[dict get $candidate op1db] - $budget(op1db_allowance_db)}]
}

proc current_estimate {candidate} {
    global budget
    return [expr {[dict get $candidate dc_ma] + $budget(current_allowance_ma)}]
}

# Margin of a candidate, about 1 where its estimates just meet every budget target
proc score {candidate} {
    global limit budget
    set gain [expr {([dict get $candidate gain_db] - $limit(gain_db)) / $budget(gain_margin_db)}]
    set compression [expr {([op1db_estimate $candidate] - $limit(op1db_dbm)) / $budget(op1db_margin_db)}]
    set current [expr {($limit(path_ma) - [current_estimate $candidate]) / $budget(current_margin_ma)}]

    # Break near ties by a tenth of the mean margin
    return [expr {min($gain, $compression, $current) + 0.1 * ($gain + $compression + $current) / 3.0}]
}

# Candidates that meet every limit apart from gain, with the largest gain among them
proc allowed {candidates} {
    global limit budget
    set kept {}
    set best_gain_ms 0.0
    foreach candidate $candidates {
        if {[op1db_estimate $candidate] >= $limit(op1db_dbm) && [current_estimate $candidate] <= $limit(path_ma)
            && [dict get $candidate thin] <= $budget(thin_v)} {
            lappend kept $candidate
            set best_gain_ms [expr {max($best_gain_ms, [dict get $candidate gain_ms])}]
        }
    }
    return [list $kept $best_gain_ms]
}

proc by_score {a b} {
    set difference [expr {[score $a] - [score $b]}]
    return [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
}

# Smallest array whose margin reaches 1, else the best by margin
proc pick {ranked} {
    foreach candidate [lsort -integer -index 1 [lmap candidate $ranked {list $candidate [dict get $candidate fingers]}]] {
        if {[score [lindex $candidate 0]] >= 1.0} {
            return [lindex $candidate 0]
        }
    }
    return [lindex $ranked 0]
}

# Stop here when sourced for the procedures alone
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# Parse the command line
set table [file join $root design unit_finger.tsv]
set deck [file join $root design unit_finger.sp]
set out {}
set gain_load $limit(gain_load)
set measure 0
set measured_pf {}
set held_text {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -table - -load - -out - -output-pf - -array {
            if {$index + 1 >= [llength $argv]} {
                usage
            }
            set value [lindex $argv [incr index]]
            switch -- $word {
                -table { set table $value }
                -load { set gain_load $value }
                -out { set out $value }
                -output-pf { set measured_pf $value }
                -array { set held_text $value }
            }
        }
        -measure {
            set measure 1
        }
        default {
            usage
        }
    }
}
if {![string is double -strict $gain_load] || $gain_load <= 0} {
    fail "-load must be a positive resistance in ohms, not '$gain_load'"
}
if {$measured_pf ne "" && (![string is double -strict $measured_pf] || $measured_pf <= 0)} {
    fail "-output-pf must be a positive capacitance in pF, not '$measured_pf'"
}
set held {}
if {$held_text ne ""} {
    set parts [split $held_text ,]
    if {[llength $parts] != 4 || [lsearch -not [lmap part $parts {expr {[string is double -strict $part] && $part > 0}}] 1] >= 0} {
        fail "-array must be the input width, fingers a side, cascode width and finger current, such as 6,56,8,137.5, not '$held_text'"
    }
    set held [lmap part $parts {expr {double($part)}}]
    lset held 1 [expr {int([lindex $held 1])}]
}
if {$out eq ""} {
    set params_file [file join $root design params.tcl]
    set load_file [file join $root benches load.inc]
} else {
    set params_file [file join $out params.tcl]
    set load_file [file join $out load.inc]
}

# Measure the fingers when asked, then read the table
if {$measure} {
    measure_table $deck $table
}
read_table $table
say "read [file tail $table]: input widths [widths input] um, cascode widths [widths cascode] um"

# Finger current of the PMOS mirror, the largest whose 2I/gm at ss stays in its budget
set vdd_tt [dict get $corners tt vdd]
set vdd_ss [dict get $corners ss vdd]
set source_w [dict get $source_finger w]
set source_ua 0.25
while {$source_ua < 50.0} {
    set trial [expr {$source_ua + 0.25}]
    set magnitude [gate_for ss mirror_p $source_w 0 id $trial]
    if {2.0 * $trial / [finger ss mirror_p $source_w 0 $magnitude gm] > $source_vdsat_v} {
        break
    }
    set source_ua $trial
}
set reference_fingers [expr {4 * int(ceil($feed_ua / $source_ua / 4.0))}]
set source_each [expr {$feed_ua / $reference_fingers}]

# Widest VPC diode, in half microns, that leaves every mirror finger its margin
set vpc_w [expr {0.5 * floor(2.0 * $vpc_ua / ($source_each / $source_w))}]
while {$vpc_w > 0.5} {
    set ratio [expr {$vpc_ua / $vpc_w / ($source_each / $source_w)}]
    set least {}
    foreach corner [dict keys $corners] {
        lassign [mirror_at $corner $ratio] vds vdsat
        if {$least eq "" || $vds - $vdsat < [lindex $least 0]} {
            set least [list [expr {$vds - $vdsat}] $corner $vds $vdsat]
        }
    }
    if {[lindex $least 0] >= $headroom_margin_v} {
        break
    }
    set vpc_w [expr {$vpc_w - 0.5}]
}
set vpc_ratio [expr {$vpc_ua / $vpc_w / ($source_each / $source_w)}]
say [format "PMOS mirror: %d reference fingers of %g/%g um at %.2f uA for %.0f uA, VPC diode %g/%g um at %.0f uA, %.1f times their density" \
    $reference_fingers $source_w [dict get $source_finger l] $source_each $feed_ua $vpc_w [dict get $source_finger l] \
    $vpc_ua $vpc_ratio]
say [format "mirror finger Vds %.3f V over 2I/gm %.3f V at %s, the least margin, %.3f V" \
    [lindex $least 2] [lindex $least 3] [lindex $least 1] [lindex $least 0]]

# Room under VDD that a cascoded copy needs at ss, warm and cold
set follower_w [lindex [widths follower] 0]
set headroom [dict create shift $drain_shift_v]
foreach corner {ss ss_cold} {
    lassign [mirror_at $corner $vpc_ratio] vds vdsat
    set drop($corner) [expr {$vds + $vdsat + $headroom_margin_v}]
    dict set headroom top $corner [expr {[dict get $corners $corner vdd] - $drop($corner)}]
    dict set headroom follower $corner [gate_for $corner follower $follower_w 0 id [expr {$follower_density * $follower_w}]]
    say [format "a cascoded copy needs %.3f V under VDD at %s (%.1f V, %g C); native follower Vgs %.3f V at %.1f uA/um" \
        $drop($corner) $corner [dict get $corners $corner vdd] [dict get $corners $corner temp] \
        [dict get $headroom follower $corner] $follower_density]
}
say [format "the matched follower's drain sits %.2f V over its gate, and the copy that feeds it stays under %.3f V at ss and %.3f V at ss_cold" \
    $drain_shift_v [dict get $headroom top ss] [dict get $headroom top ss_cold]]

# Search the arrays, bias points, cascode widths and VX
set coupling_ratio [expr {pow(10.0, -$coupling_loss_db / 20.0)}]
set candidates [search $gain_load $held]
if {$held ne ""} {
    say [format "array held by -array: input %g um x %d, cascode %g um, %g uA a finger; the allowances were calibrated on it" {*}$held]
}
if {[llength $candidates] == 0} {
    set reasons [lmap reason [lsort [array names rejected]] {format "%d %s" $rejected($reason) $reason}]
    fail "no array and bias point in the table fits the quiescent range and the stack headroom ([join $reasons {, }])"
}

# Refuse a load that no allowed array can drive to the gain limit
# An allowed array meets every limit that does not depend on the load.
lassign [allowed $candidates] allowed best_gain_ms
if {[llength $allowed] == 0} {
    fail "no array in the table meets the compression, current and stress limits together"
}
set smallest_load [expr {2.0 * pow(10.0, $limit(gain_db) / 20.0) / ($best_gain_ms / 1000.0)}]
say [format "largest gm per side allowed is %.1f mS, %.1f mS after the coupling loss, so the smallest load for %.0f dB is %.2f ohm" \
    [expr {$best_gain_ms / $coupling_ratio}] $best_gain_ms $limit(gain_db) $smallest_load]
if {$gain_load < $smallest_load} {
    fail [format "a %.2f ohm differential load cannot reach %.0f dB with any allowed array (it needs %.2f ohm or more)" \
        $gain_load $limit(gain_db) $smallest_load]
}

# Keep what also meets the gain limit, then take the smallest array that meets the budget
set feasible {}
foreach candidate $allowed {
    if {[dict get $candidate gain_db] >= $limit(gain_db)} {
        lappend feasible $candidate
    }
}
set ranked [lsort -decreasing -command by_score $feasible]
set chosen [pick $ranked]
say "[llength $candidates] arrays and bias points tried, [llength $feasible] meet every limit; the best five by margin:"
foreach candidate [lrange $ranked 0 4] {
    say [format "  input %g um x %d, cascode %g um, %.1f uA a finger, VX %.2f V: gain %.1f dB, op1db %.2f dBm, %.2f mA a path at 1 dB, margin %.2f" \
        [dict get $candidate win] [dict get $candidate fingers] [dict get $candidate wc] [dict get $candidate finger_ua] \
        [dict get $candidate tt vx] [dict get $candidate gain_db] [dict get $candidate op1db] [dict get $candidate dc_ma] \
        [score $candidate]]
}
dict with chosen {}
set margin [score $chosen]
say [format "chosen: input %g um x %d fingers a side, cascode %g um, %.1f uA a finger, VX %.2f V, %.2f V under the highest the bias holds (margin %.2f, the smallest array at 1 or more when one exists)" \
    $win $fingers $wc $finger_ua [dict get $chosen tt vx] $lower $margin]

# Units of each segment, in groups of four as the layout needs
set segments {}
foreach weight $weights {
    lappend segments $weight [expr {$group_units * $multiple * $weight}]
}
set typical [dict get $chosen tt]
set slow [dict get $chosen ss]
set vx [dict get $typical vx]
set vcg [dict get $typical vcg]
set vb [dict get $typical vb]
set cascode_vgs [expr {$vcg - $vx}]
say [format "segments %s units a side, %d fingers a unit, input finger %g/%g um, cascode finger %g/%g um" \
    $segments $fingers_per_unit $win $lengths(input) $wc $lengths(cascode)]
say [format "gm a side %.1f mS at tt and %.1f mS at ss (budget %.0f mS), quiescent %.2f mA a side (budget %s mA)" \
    [dict get $typical gm_ms] [dict get $slow gm_ms] $budget(gm_ms) $quiescent_ma [join $budget(quiescent_ma) " to "]]
say [format "gain into %g ohm %.1f dB at tt and %.1f dB at ss after %.1f dB of coupling loss (limit %.0f dB)" \
    $gain_load [dict get $typical gain_db] [dict get $slow gain_db] $coupling_loss_db $limit(gain_db)]
say [format "op1db into %g ohm %.1f dBm at tt and %.1f dBm at ss, from %.1f mA and %.1f mA of fundamental a side (limit %.0f dBm)" \
    $limit(compression_load) [dict get $typical op1db] [dict get $slow op1db] [dict get $typical fundamental_ma] \
    [dict get $slow fundamental_ma] $limit(op1db_dbm)]
say [format "current a path at the 1 dB drive %.2f mA, %.2f mA of it the bias share (limit %.0f mA)" \
    $dc_ma [expr {$bias_ma / 2.0}] $limit(path_ma)]
say [format "with the allowances: %.2f mA a path at the worst supply and temperature against %.1f mA, op1db %.2f dBm at ss against %.1f dBm, the targets of the margins" \
    [expr {$dc_ma + $budget(current_allowance_ma)}] [expr {$limit(path_ma) - $budget(current_margin_ma)}] \
    [expr {$op1db - $budget(op1db_allowance_db)}] [expr {$limit(op1db_dbm) + $budget(op1db_margin_db)}]]

# Swing and headroom
set swing_100 [expr {sqrt(2.0 * 1e-3 * pow(10.0, $limit(op1db_dbm) / 10.0) * $limit(compression_load))}]
set swing_200 [expr {sqrt(2.0 * 1e-3 * pow(10.0, $limit(op1db_dbm) / 10.0) * 200.0)}]
set drain_low [expr {$vdd_ss - [dict get $slow fundamental_ma] * 1e-3 * $limit(compression_load) / 2.0}]
say [format "swing at %.0f dBm: %.2f V peak differential into 100 ohm, %.2f V into 200 ohm, %.2f V and %.2f V a side" \
    $limit(op1db_dbm) $swing_100 $swing_200 [expr {$swing_100 / 2.0}] [expr {$swing_200 / 2.0}]]
say [format "VX %.2f V at tt and %.2f V at ss, VB %.3f V, VCASC = VCG %.3f V at tt (plan 2.2 V)" \
    $vx [dict get $slow vx] $vb $vcg]
say [format "headroom at %.1f V (ss): drain low point %.2f V at the 1 dB drive leaves the cascode %.2f V over VX" \
    $vdd_ss $drain_low [expr {$drain_low - [dict get $slow vx_high]}]]

# Swing of each corner 3 dB past its 1 dB drive
set cascode_vgs_max 0.0
foreach corner {tt ss ff tt_cold} {
    set drive [dict get $chosen $corner]
    set peak [expr {sqrt(2.0) * [dict get $drive amplitude]}]
    set cascode_vgs_max [expr {max($cascode_vgs_max, [dict get $drive vcg] - [dict get $drive vx_low])}]
    say [format "drive at %s: VB %.3f V, VCG %.3f V, VX %.3f V, 1 dB at %.4f V peak; 3 dB past it gate %.3f V to %.3f V, VX %.3f V to %.3f V" \
        $corner [dict get $drive vb] [dict get $drive vcg] [dict get $drive vx] [dict get $drive amplitude] \
        [expr {[dict get $drive vb] - $peak}] [expr {[dict get $drive vb] + $peak}] [dict get $drive vx_high] [dict get $drive vx_low]]
}
say [format "stress 3 dB past the 1 dB drive: thin oxide %.2f V (limit %.2f V), cascode Vgs up to %.2f V (limit %.1f V)" \
    $thin $budget(thin_v) $cascode_vgs_max $budget(thick_vgs_v)]

# Replica and the VB loop
set replica_ua [expr {$replica_fingers * $finger_ua}]
set gm_replica_us [expr {$replica_fingers * [finger tt input $win $vx $vb gm]}]
set follower_finger_ua [expr {[dict get $vb_follower ua] / [dict get $vb_follower fingers]}]
set vb_follower_vgs [gate_for tt cascode [dict get $vb_follower w] $vb id $follower_finger_ua]
set gm_vb_follower_us [expr {[dict get $vb_follower fingers] * [finger tt cascode [dict get $vb_follower w] $vb $vb_follower_vgs gm]}]

# Lower the level shift under the VB follower until the replica's cascoded copy
# keeps its headroom at ss, cold and warm. VB and the follower's Vgs sit highest
# at -40 C. Within that, the replica drain sits as high as it can, because the
# thick cascode's DIBL holds the replica's VX under the segments', whose drains are at VDD.
set vb_cold [dict get [at_corner ss_cold $win $fingers $wc $finger_ua \
    [lindex [stack_vx ss_cold $win $wc $finger_ua [dict get $chosen stack]] 0] $gain_load] vb]
set follower_amps [expr {[dict get $vb_follower ua] * 1e-6}]
set shift_ohm 0.0
for {set pass 0} {$pass < 6} {incr pass} {
    set room {}
    foreach corner {ss ss_cold} vb_corner [list [dict get $slow vb] $vb_cold] {
        set source_node [expr {$vb_corner + $follower_amps * $shift_ohm}]
        set gate [gate_for $corner cascode [dict get $vb_follower w] $source_node id $follower_finger_ua]
        lappend room [expr {([dict get $headroom top $corner] - $vb_corner - $gate) / $follower_amps}]
    }
    set shift_ohm [expr {min([lindex $room 0], [lindex $room 1])}]
}
set shift_ohm [expr {100.0 * floor($shift_ohm / 100.0)}]
if {$shift_ohm < $poly(head_ohm) + $poly(ohm_per_um) * $poly(min_l)} {
    fail [format "no room above the VB follower for a level shift (%.0f ohm)" $shift_ohm]
}
set shift_length [expr {ceil(100.0 * ($shift_ohm - $poly(head_ohm)) / $poly(ohm_per_um)) / 100.0}]
set replica_drain [expr {$vb + $vb_follower_vgs + $follower_amps * $shift_ohm}]
set drains {}
foreach corner {ss ss_cold} vb_corner [list [dict get $slow vb] $vb_cold] {
    set source_node [expr {$vb_corner + $follower_amps * $shift_ohm}]
    lappend drains [expr {$source_node + [gate_for $corner cascode [dict get $vb_follower w] $source_node id $follower_finger_ua]}]
}
set vb_decap [mim_units 1.0]
set vb_node_pf [expr {[mim_pf $vb_decap] + 1e-3 * ($replica_fingers * ([finger tt input $win $vx $vb cgs] \
    + [finger tt input $win $vx $vb cgd]) + [dict get $vb_follower fingers] \
    * [finger tt cascode [dict get $vb_follower w] $vb $vb_follower_vgs cgs])}]
set shift_bypass [mim_units [expr {3.0 * $vb_node_pf}]]
set compensation [mim_units [expr {$loop_pole_ratio * $gm_replica_us * $vb_node_pf / $gm_vb_follower_us}]]
set unity_hz [expr {$gm_replica_us * 1e-6 / ([mim_pf $compensation] * 1e-12) / (2 * acos(-1))}]
set second_hz [expr {$gm_vb_follower_us * 1e-6 / ($vb_node_pf * 1e-12) / (2 * acos(-1))}]
set phase_margin [expr {90.0 - atan($unity_hz / $second_hz) * 180.0 / acos(-1)}]
say [format "replica %d fingers at %.1f uA, gm %.2f mS; VB follower %d x %g/%g um at %.0f uA, gm %.2f mS, replica drain %.2f V" \
    $replica_fingers $replica_ua [expr {$gm_replica_us / 1000.0}] [dict get $vb_follower fingers] [dict get $vb_follower w] \
    [dict get $vb_follower l] [dict get $vb_follower ua] [expr {$gm_vb_follower_us / 1000.0}] $replica_drain]
say [format "level shift under the VB follower %.0f ohm (l %.2f um), bypassed by %.2f pF, puts the replica drain at %.2f V at tt, %.2f V at ss and %.2f V at ss_cold" \
    $shift_ohm $shift_length [mim_pf $shift_bypass] $replica_drain {*}$drains]
say [format "VB loop: %.2f pF at the replica drain sets %.0f MHz of unity gain, %.2f pF on VB puts the follower pole at %.0f MHz, phase margin about %.0f degrees" \
    [mim_pf $compensation] [expr {$unity_hz / 1e6}] $vb_node_pf [expr {$second_hz / 1e6}] $phase_margin]

# Stack for VCASC, a thick diode at high density under a resistor
set stack [dict get $chosen stack]
set vcasc [dict get $stack vcasc]
set stack_fingers [dict get $stack fingers]
set resistor [dict get $stack resistor]
set diode [dict get $stack diode]
set stack_length [expr {ceil(100.0 * ($resistor - $poly(head_ohm)) / $poly(ohm_per_um)) / 100.0}]
set follower_fingers [expr {int(ceil($stack_current_ua / ($follower_density * [dict get $follower_finger w])))}]
set vcg_fingers [expr {int(round($follower_fingers * $vcg_follower_ua / $stack_current_ua))}]
set density [expr {$stack_current_ua / ($follower_fingers * [dict get $follower_finger w])}]
set follower_gate [expr {$vcasc + [gate_for tt follower $follower_w 0 id [expr {$density * $follower_w}]]}]
set drain_shift_ohm [expr {$drain_shift_v / ($drain_shift_ua * 1e-6)}]
set drain_shift_length [expr {ceil(100.0 * ($drain_shift_ohm - $poly(head_ohm)) / $poly(ohm_per_um)) / 100.0}]
say [format "stack at %.0f uA: thick diode of %d x %g/%g um at %.3f V, then %.0f ohm (l %.2f um) to VCASC %.3f V, matched follower to %.3f V" \
    $stack_current_ua $stack_fingers [dict get $stack_finger w] [dict get $stack_finger l] $diode $resistor $stack_length \
    $vcasc $follower_gate]
say [format "followers in their own p-wells: matched %d x %g/%g um, VCG %d x %g/%g um at %.0f uA, %.2f uA/um, native (%s)" \
    $follower_fingers [dict get $follower_finger w] [dict get $follower_finger l] $vcg_fingers \
    [dict get $follower_finger w] [dict get $follower_finger l] $vcg_follower_ua $density [dict get $follower_finger device]]
say [format "matched follower's drain %.0f ohm (l %.2f um) over its gate at %.0f uA, %.2f V" \
    $drain_shift_ohm $drain_shift_length $drain_shift_ua $drain_shift_v]

# PMOS copies from VDD, each under its cascode, at the mirror's finger density
set replica_source [expr {int(round($replica_ua * (1.0 - $replica_trim) / $source_each))}]
set stack_source [expr {int(round(($stack_current_ua + $drain_shift_ua) / $source_each))}]
if {abs($stack_source * $source_each - $stack_current_ua - $drain_shift_ua) > 1e-6} {
    fail "the source mirror cannot make [expr {$stack_current_ua + $drain_shift_ua}] uA from $reference_fingers reference fingers"
}
set source_vgs [gate_for tt mirror_p $source_w 0 id $source_each]
say [format "source mirror %d reference fingers of %g/%g um at %.2f uA (|Vgs| %.2f V), %d to the replica (%.1f uA, %.0f %% under its ratio), %d to the stack and its drain shift" \
    $reference_fingers $source_w [dict get $source_finger l] $source_each $source_vgs $replica_source \
    [expr {$replica_source * $source_each}] [expr {100.0 * $replica_trim}] $stack_source]
foreach corner {ss ss_cold} {
    set vcasc_corner [lindex [stack_vx $corner $win $wc $finger_ua $stack] 1]
    set drain [expr {$vcasc_corner + [dict get $headroom follower $corner] + $drain_shift_v}]
    say [format "stack copy at %s: drain %.3f V (VCASC %.3f V), %.3f V under the most it may reach" \
        $corner $drain $vcasc_corner [expr {[dict get $headroom top $corner] - $drain}]]
}

# Sinking cascode mirror from IREF
set sink_each [expr {$iref_ua / [dict get $sink ref_fingers]}]
set sink_gate [gate_for tt mirror_n [dict get $sink input w] 0 id $sink_each]
set sink_cascode [gate_for_fast tt [lindex [widths cascode] 0] $sink_gate [expr {$sink_each * [lindex [widths cascode] 0] / [dict get $sink cascode w]}]]
set sinks {}
foreach {key current} [list feed $feed_ua vpc $vpc_ua shift $drain_shift_ua vcg $vcg_follower_ua vb [dict get $vb_follower ua]] {
    set count [expr {int(round($current / $sink_each))}]
    if {$count < 1 || abs($count * $sink_each - $current) > 1e-6} {
        fail "the sink cannot make $current uA for its $key copy from fingers of $sink_each uA"
    }
    dict set sinks $key $count
}
set vdd_bias_ua [expr {$feed_ua + $vpc_ua + ($replica_source + $stack_source) * $source_each + $vcg_follower_ua \
    + [dict get $vb_follower ua]}]
set mirror_ratio [expr {$quiescent_ma * 1000.0 / $iref_ua}]
say [format "IREF %.0f uA into %d reference fingers: gate %.3f V, IREF pin about %.2f V; sinks %d to the source mirror, %d to VPC, %d to the drain shift, %d to VCG, %d to VB" \
    $iref_ua [dict get $sink ref_fingers] $sink_gate [expr {$sink_gate + $sink_cascode}] \
    {*}[lmap key {feed vpc shift vcg vb} {dict get $sinks $key}]]
say [format "mirror ratio %.1f from IREF to a side (replica %.2f times IREF, %d fingers a side over %d replica fingers); bias draws %.0f uA from VDD" \
    $mirror_ratio [expr {$replica_ua / $iref_ua}] $fingers $replica_fingers $vdd_bias_ua]

# Coupling capacitor and bias resistor of each side
set input_cgs [finger tt input $win $vx $vb cgs]
set input_cgd [finger tt input $win $vx $vb cgd]
set miller [expr {[finger tt input $win $vx $vb gm] / [finger tt cascode $wc $vx $cascode_vgs gm]}]
set input_pf [expr {$fingers * ($input_cgs + $input_cgd * (1.0 + $miller)) / 1000.0}]
set coupling [mim_units [expr {$input_pf * $coupling_ratio / (1.0 - $coupling_ratio)}]]
set input_ohm [expr {1.0 / ($omega * $input_pf * 1e-12)}]
set bias_ohm [expr {1000.0 * ceil($bias_resistor_ratio * $input_ohm / 1000.0)}]
set bias_length [expr {ceil(100.0 * ($bias_ohm - $poly(head_ohm)) / $poly(ohm_per_um)) / 100.0}]
say [format "input %.3f pF a side (Miller factor %.2f), coupling %d x %gx%g um MIM = %.2f pF, bias resistor %.0f ohm (l %.2f um), %.0f times the gate reactance" \
    $input_pf [expr {1.0 + $miller}] [dict get $coupling count] [dict get $coupling w] [dict get $coupling l] [mim_pf $coupling] \
    $bias_ohm $bias_length [expr {$bias_ohm / $input_ohm}]]

# Cascode gate lines, their decaps and the VCG reservoir
set cascode_cgg [expr {[finger tt cascode $wc $vx $cascode_vgs cgs] + [finger tt cascode $wc $vx $cascode_vgs cgd]}]
set cg_decaps {}
set line_pf {}
foreach {weight units} $segments {
    set gates_pf [expr {2 * $fingers_per_unit * $units * $cascode_cgg / 1000.0}]
    set decap [mim_units [expr {$cg_decap_ratio * $gates_pf}]]
    lappend cg_decaps $weight $decap
    dict set line_pf $weight [expr {$gates_pf + [mim_pf $decap]}]
    say [format "CG line %d: %.3f pF of cascode gates and a %d x %gx%g um decap, %.2f pF in all" \
        $weight $gates_pf [dict get $decap count] [dict get $decap w] [dict get $decap l] [dict get $line_pf $weight]]
}
set largest_line [dict get $line_pf 4]
set vcg_high 0.0
foreach corner [dict keys $corners] {
    set vcg_corner [lindex [stack_vx $corner $win $wc $finger_ua $stack] 1]
    if {$vcg_corner > $vcg_high} {
        set vcg_high $vcg_corner
        set vcg_high_corner $corner
    }
}
set reservoir_pf [expr {max($reservoir_ratio * $largest_line, 2.0 * $largest_line * ($vcg_high - $droop_design_v) / $droop_design_v)}]
set reservoir [mim_units $reservoir_pf]
say [format "VCG reservoir %d x %gx%g um = %.1f pF, %.1f times the largest line, so both paths switching it droop %.3f V at the VCG of %s, %.3f V, the highest" \
    [dict get $reservoir count] [dict get $reservoir w] [dict get $reservoir l] [mim_pf $reservoir] \
    [expr {[mim_pf $reservoir] / $largest_line}] [expr {$vcg_high * 2.0 * $largest_line / ([mim_pf $reservoir] + 2.0 * $largest_line)}] \
    $vcg_high_corner $vcg_high]
set vcasc_decap [mim_units 2.0]
set follower_cgs_pf [expr {$vcg_fingers * [dict get $follower_finger w] / $follower_w \
    * [finger tt follower $follower_w 0 [expr {$follower_gate - $vcasc}] cgs] / 1000.0}]
set vfg_decap [mim_units [expr {4.0 * $follower_cgs_pf}]]
say [format "decaps: VB %.2f pF, VCASC %.2f pF, VCG follower gate %.2f pF (4 times its %.3f pF of Cgs)" \
    [mim_pf $vb_decap] [mim_pf $vcasc_decap] [mim_pf $vfg_decap] $follower_cgs_pf]

# Enable drivers, sized at ss for the RC of their line
set pullup_w [lindex [widths pullup] 0]
set pulldown_w [lindex [widths pulldown] 0]
set vcg_ss [dict get $slow vcg]
set pullup_ohm_um [expr {1e6 / [finger ss pullup $pullup_w 0 $vcg_ss gds] * $pullup_w}]
set pulldown_ohm_um [expr {1e6 / [finger ss pulldown $pulldown_w 0 $vdd_ss gds] * $pulldown_w}]
set pullup_cgg [expr {([finger tt pullup $pullup_w 0 $vcg cgs] + [finger tt pullup $pullup_w 0 $vcg cgd]) / $pullup_w}]
set pulldown_cgg [expr {([finger tt pulldown $pulldown_w 0 $vdd_tt cgs] + [finger tt pulldown $pulldown_w 0 $vdd_tt cgd]) / $pulldown_w}]
set enables {}
foreach {weight units} $segments {
    set line [dict get $line_pf $weight]
    set output {}
    foreach {role ohm_um finger_w} [list n $pulldown_ohm_um [dict get $enable_finger wn] p $pullup_ohm_um [dict get $enable_finger wp]] {
        set width [expr {$ohm_um * $line * 1e-12 / ($enable_rc_design * 1e-9)}]
        dict set output $role [expr {max(2, 2 * int(ceil($width / $finger_w / 2.0)))}]
    }
    set load_ff [expr {[dict get $output n] * [dict get $enable_finger wn] * $pulldown_cgg \
        + [dict get $output p] * [dict get $enable_finger wp] * $pullup_cgg}]
    set first {}
    foreach role {n p} {
        dict set first $role [expr {max(2, 2 * int(ceil([dict get $output $role] / $enable_fanout / 2.0)))}]
    }
    set rise_ns [expr {$pullup_ohm_um / ([dict get $output p] * [dict get $enable_finger wp]) * $line * 1e-3}]
    set fall_ns [expr {$pulldown_ohm_um / ([dict get $output n] * [dict get $enable_finger wn]) * $line * 1e-3}]
    dict set enables $weight [dict create wn [dict get $enable_finger wn] wp [dict get $enable_finger wp] \
        l [dict get $enable_finger l] first [list [dict get $first n] [dict get $first p]] \
        output [list [dict get $output n] [dict get $output p]]]
    say [format "enable driver %d: output %d n and %d p fingers, first %d n and %d p; RC at ss %.2f ns rising and %.2f ns falling (limit %.1f ns), %.0f fF of output gates" \
        $weight [dict get $output n] [dict get $output p] [dict get $first n] [dict get $first p] $rise_ns $fall_ns $enable_rc_ns $load_ff]
}

# Output capacitance at code 7, tt, and the bench loads
# The finger estimate grounds the cascode's source and reads at 1 MHz, so it
# runs about 9 fF under the block's own output at 2.4 GHz. A value measured on
# the block by checks/output_capacitance.py takes its place when given.
set output_ff [expr {$fingers * [finger tt cascode $wc $vx $cascode_vgs cdd]}]
set estimate_pf [expr {$output_ff / 2000.0}]
if {$measured_pf eq ""} {
    set output_pf $estimate_pf
    set output_source "code 7, tt, schematic fingers"
} else {
    set output_pf $measured_pf
    set output_source "code 7, tt, measured on the block by checks/output_capacitance.py"
}
say [format "output capacitance %.4f pF from the fingers, %.4f pF used (%s)" $estimate_pf $output_pf $output_source]
set loads {}
foreach {name ohms} [list load200 $gain_load load100 $limit(compression_load)] {
    set inductance [expr {$ohms / ($quality * $omega)}]
    set capacitance [expr {$quality / ($ohms * $omega) - $output_pf * 1e-12}]
    if {$capacitance <= 0} {
        fail [format "the driver's %.3f pF of output capacitance exceeds the tank capacitance of the %g ohm load" $output_pf $ohms]
    }
    lappend loads $name [dict create ohms $ohms inductance $inductance capacitance $capacitance]
    say [format "%s: %g ohm, L %.4g nH differential as two %.4g nH halves, C %.4g pF (%.4g pF less %.3f pF of driver output)" \
        $name $ohms [expr {$inductance * 1e9}] [expr {$inductance * 0.5e9}] [expr {$capacitance * 1e12}] \
        [expr {$quality / ($ohms * $omega) * 1e12}] $output_pf]
}

# Write params.tcl, each path with its own entry
set options_text [expr {$measured_pf eq {} ? {} : " -output-pf $measured_pf"}]
if {$held_text ne ""} {
    append options_text " -array $held_text"
}
proc cap_text {cap} {
    return "w [dict get $cap w] l [dict get $cap l] count [dict get $cap count]"
}
set path_lines [list \
    "        input    {device nfet_01v8 w [format %g $win] l [format %g $lengths(input)]}" \
    "        cascode  {device nfet_g5v0d10v5 w [format %g $wc] l [format %g $lengths(cascode)]}" \
    "        segments {$segments}" \
    "        coupling {[cap_text $coupling]}" \
    "        bias_resistor {device res_high_po_0p35 l [format %.2f $bias_length]}" \
    "        cg_decap {1 {[cap_text [dict get $cg_decaps 1]]} 2 {[cap_text [dict get $cg_decaps 2]]} 4 {[cap_text [dict get $cg_decaps 4]]}}"]
set text [list \
    "# Driver pair sizes" \
    "" \
    "# Written by design/sizing.tcl$options_text from [file tail $table]. Path A and" \
    "# path B keep their own entries, so a change to one path reaches that path alone." \
    "# A unit is two input fingers under two cascode fingers, and each segment" \
    "# weight maps to its units per side. Voltages are the tt design values, IREF" \
    "# is in A, ratio is a side's quiescent current over IREF, and branches is the" \
    "# bias current drawn from VDD in units of IREF." \
    "set params \{" \
    "    path_a \{" {*}$path_lines "    \}" \
    "    path_b \{" {*}$path_lines "    \}" \
    "    bias \{" \
    [format "        vb %.3f" $vb] \
    [format "        vx %.2f" $vx] \
    [format "        vcasc %.3f" $vcasc] \
    [format "        vcg %.3f" $vcg] \
    [format "        iref %ge-6" $iref_ua] \
    [format "        ratio %.4g" $mirror_ratio] \
    [format "        branches %.4g" [expr {$vdd_bias_ua / $iref_ua}]] \
    "        replica {input {device nfet_01v8 w [format %g $win] l [format %g $lengths(input)]} cascode {device nfet_g5v0d10v5 w [format %g $wc] l [format %g $lengths(cascode)]} fingers $replica_fingers}" \
    "        vb_follower {device nfet_g5v0d10v5 w [dict get $vb_follower w] l [dict get $vb_follower l] fingers [dict get $vb_follower fingers]}" \
    "        level_shift {resistor {device res_high_po_0p35 l [format %.2f $shift_length]} bypass {[cap_text $shift_bypass]}}" \
    "        stack {diode {$stack_finger fingers $stack_fingers} resistor {device res_high_po_0p35 l [format %.2f $stack_length]}}" \
    "        followers {device [dict get $follower_finger device] w [dict get $follower_finger w] l [dict get $follower_finger l] matched $follower_fingers vcg $vcg_fingers drain_shift {device res_high_po_0p35 l [format %.2f $drain_shift_length]}}" \
    "        sink {input {[dict get $sink input]} cascode {[dict get $sink cascode]} reference [dict get $sink ref_fingers] [join [lmap key {feed vpc shift vcg vb} {list $key [dict get $sinks $key]}]]}" \
    "        source {device [dict get $source_finger device] w [format %g $source_w] l [dict get $source_finger l] reference $reference_fingers replica $replica_source stack $stack_source}" \
    "        vpc {device [dict get $source_finger device] w [format %g $vpc_w] l [dict get $source_finger l] fingers 1}" \
    "        compensation {[cap_text $compensation]}" \
    "        vb_decap {[cap_text $vb_decap]}" \
    "        vcasc_decap {[cap_text $vcasc_decap]}" \
    "        vfg_decap {[cap_text $vfg_decap]}" \
    "        reservoir {[cap_text $reservoir]}" \
    "    \}" \
    "    enable \{" \
    "        1 {[dict get $enables 1]}" \
    "        2 {[dict get $enables 2]}" \
    "        4 {[dict get $enables 4]}" \
    "    \}" \
    "    load {output_pf [format %.4f $output_pf] c200_pf [format %.4f [expr {[dict get $loads load200 capacitance] * 1e12}]] c100_pf [format %.4f [expr {[dict get $loads load100 capacitance] * 1e12}]]}" \
    "\}"]
file mkdir [file dirname $params_file]
set channel [open $params_file w]
puts $channel [join $text \n]
close $channel
say "wrote $params_file"

# Write the bench loads
set text [list \
    "* Bench loads of the driver pair" \
    "* Written by design/sizing.tcl$options_text. Parallel RLC across the outputs with Q [format %g $quality] at [format %g [expr {$frequency / 1e9}]] GHz, the" \
    "* inductance split into two halves that also feed the drains from the supply pin." \
    [format "* The capacitance is less the driver output capacitance of %.4f pF (%s)." $output_pf $output_source]]
foreach {name setting} $loads {
    set half [expr {[dict get $setting inductance] / 2.0 * 1e9}]
    lappend text "" \
        ".subckt $name outp outn vdd" \
        [format "LP outp vdd %.5gn" $half] \
        [format "LN outn vdd %.5gn" $half] \
        [format "RD outp outn %g" [dict get $setting ohms]] \
        [format "CD outp outn %.5gp" [expr {[dict get $setting capacitance] * 1e12}]] \
        ".ends $name"
}
file mkdir [file dirname $load_file]
set channel [open $load_file w]
puts $channel [join $text \n]
close $channel
say "wrote $load_file"
