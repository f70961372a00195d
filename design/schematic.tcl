#!/usr/bin/env tclsh
# Block schematic netlist

set root [file dirname [file dirname [file normalize [info script]]]]
set fingers_per_unit 2
set kit_prefix sky130_fd_pr__
set known_devices {nfet_01v8 nfet_01v8_lvt nfet_g5v0d10v5 nfet_05v0_nvt pfet_g5v0d10v5}
set block_ports {VDD VDDA VDDB VSS IREF INP_A INN_A INP_B INN_B OUTP_A OUTN_A OUTP_B OUTN_B EN_A0 EN_A1 EN_A2 EN_B0 EN_B1 EN_B2}
set mim_sides {2.0 30.0}
set rules_file [file join $root lib lortile rules.tcl]

# Diffusion spacing rule of each device. The native follower and the LVT input,
# which the library cannot draw yet, take the rules of their oxide.
set spacing_rules {nfet_01v8 difftap.3 nfet_01v8_lvt difftap.3 nfet_g5v0d10v5 difftap.15a nfet_05v0_nvt difftap.15a
    pfet_g5v0d10v5 difftap.15a}

proc fail {message} {
    puts stderr "schematic: $message"
    exit 1
}

# Name the params file in an entry's error
proc bad_entry {message} {
    global params_file
    fail "[shown $params_file]: params $message"
}

# Show a file inside the project from its root
proc shown {file} {
    global root
    set full [file normalize $file]
    if {[string first $root/ $full] == 0} {
        return [string range $full [string length $root/] end]
    }
    return $file
}

proc usage {} {
    fail "usage: tclsh design/schematic.tcl ?-path path_a|path_b? ?-params FILE? ?-block FILE? ?-bias FILE? ?-headroom FILE? ?OUTPUT?"
}

# Source a file into a safe child interpreter, so a broken file cannot touch this one
proc safe_reader {file what} {
    if {![file readable $file]} {
        fail "cannot read $what $file"
    }
    set reader [interp create -safe]
    interp expose $reader source
    if {[catch {$reader eval [list source $file]} message]} {
        interp delete $reader
        fail "$what $file does not parse: $message"
    }
    return $reader
}

proc read_params {file} {
    set reader [safe_reader $file "params file"]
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
        bad_entry "$where is not a dict"
    }
    if {![dict exists $dictionary $key]} {
        bad_entry "$where has no $key"
    }
    return [dict get $dictionary $key]
}

proc size {dictionary where key} {
    set value [entry $dictionary $where $key]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        bad_entry "$where/$key is '$value', not a positive number"
    }
    return $value
}

proc device {params path role} {
    set where $path/$role
    return [device_in [entry [entry $params "" $path] $path $role] $where]
}

proc device_in {part where} {
    global known_devices
    set name [entry $part $where device]
    if {$name ni $known_devices} {
        bad_entry "$where/device is '$name', not one of $known_devices"
    }
    return [dict create device $name w [size $part $where w] l [size $part $where l] layout row]
}

proc count {dictionary where key} {
    set value [entry $dictionary $where $key]
    if {![string is integer -strict $value] || $value <= 0} {
        bad_entry "$where/$key is '$value', not a positive whole number"
    }
    return $value
}

proc capacitor {dictionary where key} {
    global mim_sides
    set part [entry $dictionary $where $key]
    lassign $mim_sides low high
    foreach side {w l} {
        set value [size $part $where/$key $side]
        if {$value < $low || $value > $high} {
            bad_entry "$where/$key/$side is $value um, outside the MIM range of $low to $high um"
        }
    }
    return [dict create w [entry $part $where/$key w] l [entry $part $where/$key l] count [count $part $where/$key count]]
}

proc units {params path weight} {
    set segments [entry [entry $params "" $path] $path segments]
    set count [entry $segments $path/segments $weight]
    if {![string is integer -strict $count] || $count <= 0} {
        bad_entry "$path/segments $weight is '$count', not a positive whole number"
    }
    return $count
}

# Write one device line of the kit, each size in %g
proc kit_line {name nodes model sizes} {
    global kit_prefix
    set line [join [list $name {*}$nodes $kit_prefix$model]]
    foreach {key value} $sizes {
        append line " $key=[format %g $value]"
    }
    return $line
}

# Write one MOS line with its junction sizes, and m when it stands for copies
proc mos_line {name drain gate source bulk part junction {copies {}}} {
    set sizes [list w [dict get $part w] l [dict get $part l] {*}$junction]
    if {$copies ne ""} {
        lappend sizes m $copies
    }
    return [kit_line $name [list $drain $gate $source $bulk] [dict get $part device] $sizes]
}

# Junctions

# Read the library's rule table as data in a safe interpreter
# The schematic then follows the rule values that the layout is drawn with,
# and a corrected rule reaches both, but no layout procedure runs here.
proc read_rules {file} {
    set reader [safe_reader $file "the rule table"]
    if {[catch {$reader eval {array get lortile::rules}} table] || [llength $table] == 0} {
        interp delete $reader
        fail "the rule table $file sets no array lortile::rules"
    }
    interp delete $reader
    return $table
}

# One rule in nm
proc rule_nm {name} {
    global rules rules_file
    if {![dict exists $rules $name]} {
        fail "the rule table [shown $rules_file] has no rule $name"
    }
    set value [dict get $rules $name]
    if {![string is double -strict $value] || $value <= 0} {
        fail "rule $name of [shown $rules_file] is '$value', not a positive number"
    }
    return [expr {round($value * 1000.0)}]
}

proc nm {um} {
    return [expr {round($um * 1000.0)}]
}

# Diffusion widths across a row in nm
# Each contact sits licon.11 from its gates, and a row end carries licon.5c of
# diffusion past its contact. Neighbouring units at the tightest pitch share an
# outer diffusion as wide as the inner one.
proc diffusion_nm {} {
    set contact [rule_nm licon.1]
    set gap [rule_nm licon.11]
    return [dict create inner [expr {2 * $gap + $contact}] end [expr {$gap + $contact + [rule_nm licon.5c]}]]
}

proc spacing_nm {device} {
    global spacing_rules
    if {![dict exists $spacing_rules $device]} {
        fail "no diffusion spacing rule for $device"
    }
    return [rule_nm [dict get $spacing_rules $device]]
}

# Input and cascode of a path, each placed in its row of the segment array
# Each unit of the cascode row has one drain shared with a unit of its own side
# and one where the row breaks for the other side's drain, so that row sets the
# pitch: two row ends, two gates, an inner diffusion and the diffusion spacing.
# The input row shares every source at that pitch, and its dummies take the row
# ends. The library rounds a pitch up to 10 nm.
proc segment_parts {input cascode} {
    set widths [diffusion_nm]
    set inner [dict get $widths inner]
    set broken [expr {$inner + 2 * ([dict get $widths end] + [nm [dict get $cascode l]]) + [spacing_nm [dict get $cascode device]]}]
    set pitch [expr {max($broken, 2 * ($inner + [nm [dict get $input l]]))}]
    set pitch [expr {10 * int(ceil($pitch / 10.0))}]
    foreach part {input cascode} {
        dict set $part layout segment_$part
        dict set $part outer [expr {$pitch - $inner - 2 * [nm [dict get [set $part] l]]}]
    }
    return [list $input $cascode]
}

proc path_devices {params path} {
    return [segment_parts [device $params $path input] [device $params $path cascode]]
}

# Drain and source pieces of finger index of a group of count fingers
# Each piece is its diffusion's width in nm and whether the finger holds it whole.
# A device outside the segment arrays is taken as one row of its own, as
# device_row and enable_driver draw them. Its diffusions alternate from a source
# at the left end, so a drain sits between the two gates of each unit and an
# odd count ends the row on a drain.
proc finger_pieces {part index count} {
    set widths [diffusion_nm]
    set inner [dict get $widths inner]
    set end [dict get $widths end]
    set outer [expr {[dict exists $part outer] ? [dict get $part outer] : $inner}]
    switch -- [dict get $part layout] {
        row {
            set pieces {}
            foreach diffusion [list [expr {$index - 1}] $index] {
                if {$diffusion == 0 || $diffusion == $count} {
                    set piece [list $end 1]
                } else {
                    set piece [list [expr {$diffusion % 2 ? $inner : $outer}] 0]
                }
                dict set pieces [expr {$diffusion % 2 ? "drain" : "source"}] $piece
            }
            return [list [dict get $pieces drain] [dict get $pieces source]]
        }
        segment_input {
            return [list [list $inner 0] [list $outer 0]]
        }
        segment_cascode {
            if {$index % 2} {
                return [list [list $outer 0] [list $inner 0]]
            }
            return [list [list $end 1] [list $inner 0]]
        }
    }
    fail "unknown layout '[dict get $part layout]' of a [dict get $part device] finger"
}

# Junction sizes of a MOS device as ad, as, pd and ps in um2 and um, which the kit scales
# what is a finger count, for the mean finger of a group of that size, or a role:
# inner, a finger that shares both its diffusions, or end, one that holds a
# diffusion end whole. A shared diffusion is split between its two fingers, and
# every perimeter holds the gate edge, as Magic extracts it and the kit's
# models (permod 1) expect.
proc junctions {part what} {
    set roles {row {inner 2 end 1} segment_input {inner 1 end 1} segment_cascode {inner 1 end 2}}
    set layout [dict get $part layout]
    if {$what in {inner end}} {
        if {![dict exists $roles $layout]} {
            fail "unknown layout '$layout' of a [dict get $part device] finger"
        }
        set indices [dict get $roles $layout $what]
        set count 4
    } elseif {[string is integer -strict $what] && $what > 0} {
        set count $what
        set indices {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend indices $index
        }
    } else {
        fail "junctions takes a finger count or a role, inner or end, not '$what'"
    }

    set w [dict get $part w]
    set sums {ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach index $indices {
        foreach piece [finger_pieces $part $index $count] area {ad as} perimeter {pd ps} {
            lassign $piece width whole
            set width [expr {$width / 1000.0}]
            if {$whole} {
                dict set sums $area [expr {[dict get $sums $area] + $w * $width}]
                dict set sums $perimeter [expr {[dict get $sums $perimeter] + 2.0 * ($w + $width)}]
            } else {
                dict set sums $area [expr {[dict get $sums $area] + $w * $width / 2.0}]
                dict set sums $perimeter [expr {[dict get $sums $perimeter] + $w + $width}]
            }
        }
    }
    return [dict map {key value} $sums {expr {$value / [llength $indices]}}]
}

proc segment_array {params path} {
    global fingers_per_unit
    lassign [path_devices $params $path] input cascode

    set lines [list "* One path's segment array, $path" \
        ".subckt segment_array GP GN CG1 CG2 CG4 OUTP OUTN VSS"]
    foreach side {P N} {
        foreach weight {1 2 4} {
            set fingers [expr {$fingers_per_unit * [units $params $path $weight]}]
            set inner X$side$weight
            lappend lines [mos_line XI$side$weight $inner G$side VSS VSS $input [junctions $input $fingers] $fingers]
            lappend lines [mos_line XC$side$weight OUT$side CG$weight $inner VSS $cascode [junctions $cascode $fingers] $fingers]
        }
    }
    lappend lines ".ends segment_array"
    return [join $lines \n]
}

# Block netlist

# One line for each finger, so that every finger draws its own mismatch
# Each finger takes the mean junction of the group, so the group's total is the drawn one.
proc finger_lines {name count drain gate source bulk part} {
    set junction [junctions $part $count]
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines [mos_line ${name}_$index $drain $gate $source $bulk $part $junction]
    }
    return $lines
}

proc capacitor_lines {name cap top bottom} {
    set sizes [list w [dict get $cap w] l [dict get $cap l]]
    set lines {}
    for {set index 1} {$index <= [dict get $cap count]} {incr index} {
        lappend lines [kit_line ${name}_$index [list $top $bottom] cap_mim_m3_1 $sizes]
    }
    return $lines
}

proc resistor_line {name part end_a end_b where} {
    set model [entry $part $where device]
    if {$model ni {res_high_po_0p35 res_high_po_0p69 res_high_po_1p41 res_xhigh_po_0p35}} {
        bad_entry "$where/device is '$model', not a poly resistor of the kit"
    }
    return [kit_line $name [list $end_a $end_b VSS] $model [list l [size $part $where l]]]
}

# One driver path: coupling capacitors, bias resistors, both sides' segments and the CG decaps
proc path_circuit {params path} {
    global fingers_per_unit
    lassign [path_devices $params $path] input cascode
    set entry_text [entry $params "" $path]
    set coupling [capacitor $entry_text $path coupling]
    set resistor [entry $entry_text $path bias_resistor]
    set decaps [entry $entry_text $path cg_decap]

    set lines [list "* Driver path from the $path entry" ".subckt $path INP INN OUTP OUTN VB CG1 CG2 CG4 VSS"]
    foreach side {P N} {
        lappend lines {*}[capacitor_lines XCC$side $coupling G$side IN$side]
        lappend lines [resistor_line XRB$side $resistor VB G$side $path/bias_resistor]
        foreach weight {1 2 4} {
            set fingers [expr {$fingers_per_unit * [units $params $path $weight]}]
            lappend lines {*}[finger_lines XI$side$weight $fingers X$side$weight G$side VSS VSS $input]
            lappend lines {*}[finger_lines XC$side$weight $fingers OUT$side CG$weight X$side$weight VSS $cascode]
        }
    }
    foreach weight {1 2 4} {
        lappend lines {*}[capacitor_lines XDC$weight [capacitor $decaps $path/cg_decap $weight] CG$weight VSS]
    }
    lappend lines ".ends $path"
    return [join $lines \n]
}

# Bias: IREF mirror, cascoded PMOS copies, VB replica loop, VCASC stack and the VCG follower
proc bias_circuit {params} {
    set bias [entry $params "" bias]
    set replica [entry $bias bias replica]
    set replica_input [device_in [entry $replica bias/replica input] bias/replica/input]
    set replica_cascode [device_in [entry $replica bias/replica cascode] bias/replica/cascode]
    set replica_fingers [count $replica bias/replica fingers]
    set sink [entry $bias bias sink]
    set sink_input [device_in [entry $sink bias/sink input] bias/sink/input]
    set sink_cascode [device_in [entry $sink bias/sink cascode] bias/sink/cascode]
    set source [entry $bias bias source]
    set source_device [device_in $source bias/source]
    set vpc [entry $bias bias vpc]
    set vpc_device [device_in $vpc bias/vpc]
    set vb_follower [entry $bias bias vb_follower]
    set followers [entry $bias bias followers]
    set follower_device [device_in $followers bias/followers]
    set stack [entry $bias bias stack]

    set lines [list "* Bias of both paths" ".subckt bias VDD VSS IREF VB VCASC VCG"]

    # Sink IREF into a cascoded reference and copy it out
    lappend lines {*}[finger_lines XNR [count $sink bias/sink reference] XR XR VSS VSS $sink_input]
    lappend lines {*}[finger_lines XNRC [count $sink bias/sink reference] IREF IREF XR VSS $sink_cascode]
    foreach {name key node drain} {XNF feed XF PR XNP vpc XP VPC XNS shift XS VFG XNV vcg XV VCG} {
        set fingers [count $sink bias/sink $key]
        lappend lines {*}[finger_lines $name $fingers $node XR VSS VSS $sink_input]
        lappend lines {*}[finger_lines ${name}C $fingers $drain IREF $node VSS $sink_cascode]
    }
    lappend lines {*}[finger_lines XNB [count $sink bias/sink vb] VB XR VSS VSS $sink_input]

    # Bias the PMOS cascodes from a diode of their own
    lappend lines {*}[finger_lines XPC [count $vpc bias/vpc fingers] VPC VPC VDD VDD $vpc_device]

    # Source the replica and the stack from VDD, each copy under a low-voltage cascode
    foreach {name key middle drain} {XPR reference PRM PR XPP replica PPM DREP XPS stack PSM VFD} {
        set fingers [count $source bias/source $key]
        lappend lines {*}[finger_lines $name $fingers $middle PR VDD VDD $source_device]
        lappend lines {*}[finger_lines ${name}C $fingers $drain VPC $middle VDD $source_device]
    }

    # Replica under its cascode, with the follower from its drain closing the loop on VB through a level shift
    lappend lines {*}[finger_lines XRI $replica_fingers XREP VB VSS VSS $replica_input]
    lappend lines {*}[finger_lines XRC $replica_fingers DREP VCASC XREP VSS $replica_cascode]
    set shift [entry $bias bias level_shift]
    lappend lines {*}[finger_lines XFB [count $vb_follower bias/vb_follower fingers] VDD DREP VSF VSS \
        [device_in $vb_follower bias/vb_follower]]
    lappend lines [resistor_line XRL [entry $shift bias/level_shift resistor] VSF VB bias/level_shift/resistor]
    lappend lines {*}[capacitor_lines XCL [capacitor $shift bias/level_shift bypass] VSF VB]
    lappend lines {*}[capacitor_lines XCC [capacitor $bias bias compensation] DREP VSS]
    lappend lines {*}[capacitor_lines XCB [capacitor $bias bias vb_decap] VB VSS]

    # Stack from ground: thick diode, then a resistor to VCASC, and the matched follower
    # The matched follower's drain sits a resistor's drop above its gate, because a native
    # device as a diode would leave its own Vdsat no margin when warm.
    set stack_diode [entry $stack bias/stack diode]
    lappend lines {*}[finger_lines XSD [count $stack_diode bias/stack/diode fingers] S1 S1 VSS VSS \
        [device_in $stack_diode bias/stack/diode]]
    lappend lines [resistor_line XSR [entry $stack bias/stack resistor] VCASC S1 bias/stack/resistor]
    lappend lines {*}[finger_lines XSF [count $followers bias/followers matched] VFD VFG VCASC VCASC $follower_device]
    lappend lines [resistor_line XSL [entry $followers bias/followers drain_shift] VFD VFG bias/followers/drain_shift]
    lappend lines {*}[capacitor_lines XCA [capacitor $bias bias vcasc_decap] VCASC VSS]
    lappend lines {*}[capacitor_lines XCF [capacitor $bias bias vfg_decap] VFG VSS]

    # VCG follower from VDD and its reservoir
    lappend lines {*}[finger_lines XVF [count $followers bias/followers vcg] VDD VFG VCG VCG $follower_device]
    lappend lines {*}[capacitor_lines XCR [capacitor $bias bias reservoir] VCG VSS]
    lappend lines ".ends bias"
    return [join $lines \n]
}

# Enable driver of one segment weight: inverter from VDD, then inverter from VCG onto the CG line
proc enable_circuit {params weight} {
    set where enable/$weight
    set sizes [entry [entry $params "" enable] enable $weight]
    set l [size $sizes $where l]
    set nmos [dict create device nfet_g5v0d10v5 w [size $sizes $where wn] l $l layout row]
    set pmos [dict create device pfet_g5v0d10v5 w [size $sizes $where wp] l $l layout row]
    set first [entry $sizes $where first]
    set output [entry $sizes $where output]
    foreach pair [list $first $output] name {first output} {
        if {[llength $pair] != 2} {
            bad_entry "$where/$name must hold the NMOS and PMOS finger counts, not '$pair'"
        }
        foreach value $pair {
            if {![string is integer -strict $value] || $value <= 0} {
                bad_entry "$where/$name holds '$value', not a positive whole number"
            }
        }
    }
    set lines [list "* Enable driver of segment $weight" ".subckt enable$weight EN CG VDD VCG VSS"]
    lappend lines {*}[finger_lines XN1 [lindex $first 0] ENB EN VSS VSS $nmos]
    lappend lines {*}[finger_lines XP1 [lindex $first 1] ENB EN VDD VDD $pmos]
    lappend lines {*}[finger_lines XN2 [lindex $output 0] CG ENB VSS VSS $nmos]
    lappend lines {*}[finger_lines XP2 [lindex $output 1] CG ENB VCG VCG $pmos]
    lappend lines ".ends enable$weight"
    return [join $lines \n]
}

# The block: two paths, the bias and six enable drivers
# VDDA and VDDB feed the drains through the load outside the block, so no device inside touches them.
proc block_circuit {params} {
    global block_ports
    set parts [list [path_circuit $params path_a] [path_circuit $params path_b] [bias_circuit $params]]
    foreach weight {1 2 4} {
        lappend parts [enable_circuit $params $weight]
    }
    set lines [list "* Driver pair" ".subckt driver_pair [join $block_ports]"]
    lappend lines "XPATH_A INP_A INN_A OUTP_A OUTN_A VB CG_A1 CG_A2 CG_A4 VSS path_a"
    lappend lines "XPATH_B INP_B INN_B OUTP_B OUTN_B VB CG_B1 CG_B2 CG_B4 VSS path_b"
    lappend lines "XBIAS VDD VSS IREF VB VCASC VCG bias"
    foreach path {A B} {
        foreach bit {0 1 2} weight {1 2 4} {
            lappend lines "XEN_$path$bit EN_$path$bit CG_$path$weight VDD VCG VSS enable$weight"
        }
    }
    lappend lines ".ends driver_pair"
    lappend parts [join $lines \n]
    return [join $parts \n\n]
}

# IREF include of the benches
proc bias_include {params} {
    global params_file
    set iref [size [entry $params "" bias] bias iref]
    set lines [list "* IREF of the driver pair benches" \
        "* Written by design/schematic.tcl from bias/iref of [shown $params_file]" \
        ".param iref=$iref"]
    return [join $lines \n]
}

proc write_text {output text} {
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel $text
    close $channel
}

# Subcircuits of a netlist's text as a dict of name and device lines
proc subcircuits {text} {
    set circuits [dict create]
    set name {}
    foreach line [split [string map [list \n+ " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                fail "subcircuit $name has no .ends before .subckt [lindex $words 1]"
            }
            set name [string tolower [lindex $words 1]]
            dict set circuits $name {}
        } elseif {$keyword eq ".ends"} {
            set name {}
        } elseif {$name ne "" && [string match {[xX]*} $keyword]} {
            dict lappend circuits $name $words
        }
    }
    if {$name ne ""} {
        fail "subcircuit $name has no .ends"
    }
    return $circuits
}

# Model of an instance line: its last word that sets no parameter
proc instance_model {words} {
    set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
    return [string tolower [lindex $nodes end]]
}

# Kit MOS devices under one instance, each as its probe path and model
proc kit_mos_devices {circuits name prefix {within {}}} {
    global kit_prefix
    if {$name in $within} {
        fail "subcircuit $name holds itself"
    }
    set devices {}
    foreach words [dict get $circuits $name] {
        set model [instance_model $words]
        set path $prefix.[string tolower [lindex $words 0]]
        if {[regexp "^${kit_prefix}\[np\]fet_" $model]} {
            lappend devices [list $path $model]
        } elseif {[dict exists $circuits $model]} {
            lappend devices {*}[kit_mos_devices $circuits $model $path [list {*}$within $name]]
        }
    }
    return $devices
}

# Headroom probes of the bias devices, run in the benches' control section after op
proc headroom_include {block} {
    set circuits [subcircuits $block]
    foreach name {driver_pair bias} {
        if {![dict exists $circuits $name]} {
            fail "the block netlist has no $name subcircuit to probe for headroom"
        }
    }
    set instances {}
    foreach words [dict get $circuits driver_pair] {
        if {[instance_model $words] eq "bias"} {
            lappend instances [string tolower [lindex $words 0]]
        }
    }
    if {[llength $instances] != 1} {
        fail "driver_pair holds [llength $instances] instances of bias, not one"
    }
    set devices [kit_mos_devices $circuits bias xdut.[lindex $instances 0]]
    if {[llength $devices] == 0} {
        fail "the bias subcircuit holds no MOS device of the kit, so there is no headroom to probe"
    }

    set lines [list "* Headroom probes of the bias devices" \
        "* Written by design/schematic.tcl from the bias subcircuit of the block netlist, [llength $devices] devices" \
        "* Run after op in a deck that names the block xdut. Each margin is |Vds| less |Vdsat|," \
        "* so a PMOS counts the same whichever sign its model reports."]
    set first 1
    foreach device $devices {
        lassign $device path model

        # Reach the BSIM4 device inside the kit's wrapper, which names it m and the model
        set probe @m.$path.m$model
        lappend lines "" \
            "let probe_vds = abs($probe\[vds\])" \
            "let probe_vdsat = abs($probe\[vdsat\])"
        set keep [list "let bias_headroom_v = probe_vds - probe_vdsat" \
            "let headroom_vds = probe_vds" \
            "let headroom_vdsat = probe_vdsat" \
            "set headroom_device = $path"]

        # Take the first device as the least so far, then keep any smaller margin
        if {$first} {
            lappend lines {*}$keep
            set first 0
        } else {
            lappend lines "if probe_vds - probe_vdsat < bias_headroom_v"
            foreach line $keep {
                lappend lines "  $line"
            }
            lappend lines end
        }
    }
    return [join $lines \n]
}

set rules [read_rules $rules_file]

# Stop here when sourced for the procedures alone
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

# Parse the command line
set path path_a
set params_file [file join $root design params.tcl]
set output [file join $root build schematic segment_array.spice]
set block_output {}
set bias_output {}
set headroom_output {}
set positional {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -path - -params - -block - -bias - -headroom {
            if {$index + 1 >= [llength $argv]} {
                usage
            }
            set value [lindex $argv [incr index]]
            switch -- $word {
                -path { set path $value }
                -params { set params_file $value }
                -block { set block_output $value }
                -bias { set bias_output $value }
                -headroom { set headroom_output $value }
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
} else {
    if {$block_output eq ""} {
        set block_output [file join $root build schematic driver_pair.spice]
    }
    if {$bias_output eq ""} {
        set bias_output [file join $root build schematic bias.inc]
    }
    if {$headroom_output eq ""} {
        set headroom_output [file join $root build schematic headroom.inc]
    }
}
if {$path ni {path_a path_b}} {
    fail "-path must be path_a or path_b, not '$path'"
}

# Build the netlists before anything is written
set params [read_params $params_file]
set text [segment_array $params $path]
if {$block_output ne ""} {
    set block [block_circuit $params]
}
if {$bias_output ne ""} {
    set bias [bias_include $params]
}
if {$headroom_output ne ""} {
    set headroom [headroom_include [block_circuit $params]]
}

# Write them
write_text $output $text
set devices [llength [regexp -all -inline -line {^X\S+} $text]]
puts "schematic: wrote $output (segment_array of $path, $devices device lines, from $params_file)"
if {$block_output ne ""} {
    write_text $block_output $block
    set devices [llength [regexp -all -inline -line {^X\S+} $block]]
    puts "schematic: wrote $block_output (driver_pair with path_a, path_b, bias and three enable drivers, $devices lines)"
}
if {$bias_output ne ""} {
    write_text $bias_output $bias
    puts "schematic: wrote $bias_output (IREF of the benches, from bias/iref)"
}
if {$headroom_output ne ""} {
    write_text $headroom_output $headroom
    set devices [regexp -all -line {^\s*set headroom_device} $headroom]
    puts "schematic: wrote $headroom_output (headroom probes of $devices MOS devices of the bias subcircuit)"
}
