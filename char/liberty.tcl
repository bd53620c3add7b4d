#!/usr/bin/env tclsh
# Liberty writer (Gaddra specification §7.2-§7.5, §4.3).
#   tclsh char/liberty.tcl CORNER OUT.lib DATA...
# DATA are the per-cell files of char/characterize.tcl for that corner.
# Units (§7.3): time 1ns, capacitance 1pf, voltage 1V, current 1mA,
# leakage power 1nW, resistance 1kohm; internal energy in pJ (1pf x 1V^2).
# Thresholds (§7.2): delay 50%-50%, transition 20%-80% unscaled.
set here [file dirname [file normalize [info script]]]
source [file join $here corners.tcl]
source [file join $here cells.tcl]

namespace eval lib {}

# lib::greatest list -- the largest number of a list (any order)
proc lib::greatest {l} {
    if {![llength $l]} { error "lib::greatest: empty list" }
    set g [lindex $l 0]
    foreach v $l { if {$v > $g} { set g $v } }
    return $g
}

proc lib::num {v} {
    if {![string is double -strict $v]} { error "not a number: '$v'" }
    set s [format %.7g $v]
    if {$s eq "-0"} { set s 0 }
    return $s
}
proc lib::nums {l} {
    set o {}
    foreach v $l { lappend o [num $v] }
    return [join $o {, }]
}

# lib::corner_name corner -> tt_025C_1v80 (the Liberty file's stem without "gaddra__")
proc lib::corner_name {corner} {
    set f [char::cv $corner liberty]
    if {![regexp {^gaddra__(.+)\.lib$} $f -> stem]} { error "corner $corner has no Liberty name" }
    return $stem
}

proc lib::table {ind name template slews loads rows} {
    set s "$ind$name ($template) {\n"
    append s "$ind  index_1 (\"[nums $slews]\") ;\n"
    append s "$ind  index_2 (\"[nums $loads]\") ;\n"
    set r {}
    foreach row $rows { lappend r "\"[nums $row]\"" }
    append s "$ind  values ([join $r ", \\\n$ind          "]) ;\n"
    append s "$ind}\n"
    return $s
}

proc lib::pg_pins {ind} {
    set s ""
    foreach {p type} $::char::pg_pins {
        append s "${ind}pg_pin ($p) {\n"
        append s "$ind  pg_type : $type ;\n"
        if {$type eq "nwell"} { append s "$ind  physical_connection : device_layer ;\n" }
        if {$type eq "primary_power"} {
            foreach {q t} $::char::pg_pins { if {$t eq "nwell"} { append s "$ind  related_bias_pin : $q ;\n" } }
        }
        append s "$ind  voltage_name : $p ;\n"
        append s "$ind}\n"
    }
    return $s
}

proc lib::pgname {type} {
    foreach {p t} $::char::pg_pins { if {$t eq $type} { return $p } }
    error "no pg pin of type $type"
}

# lib::arcs_of d out -- {pin arc} of each timing arc of output OUT, pins in
# the data's order, positive_unate before negative_unate; two arcs of one
# pin and sense, a sense that is neither, or a pin that is not an input
# fails
proc lib::arcs_of {d out} {
    set inputs [dict get $d inputs]
    set r {}
    set seen {}
    foreach a [dict get $d arcs] {
        if {[dict get $a out] ne $out} continue
        set p [dict get $a pin]
        set sense [dict get $a sense]
        if {$p ni $inputs} { error "[dict get $d cell]: arc from $p, which is not an input" }
        if {$sense ni {positive_unate negative_unate}} { error "[dict get $d cell] $p->$out: sense '$sense'" }
        if {"$p $sense" in $seen} { error "[dict get $d cell] $p->$out: two $sense arcs" }
        lappend seen "$p $sense"
        lappend r [list $p $a [expr {2 * [lsearch -exact $inputs $p] + ($sense eq "negative_unate")}]]
    }
    return [lmap x [lsort -integer -index 2 $r] {lrange $x 0 1}]
}

# lib::power_of d pin out -- the internal-energy tables of PIN->OUT (data
# key "powers"); none or two fails
proc lib::power_of {d pin out} {
    if {![dict exists $d powers]} { error "[dict get $d cell]: no internal power tables (powers) in the data" }
    set r {}
    foreach pw [dict get $d powers] {
        if {[dict get $pw pin] eq $pin && [dict get $pw out] eq $out} { lappend r $pw }
    }
    if {[llength $r] != 1} { error "[dict get $d cell] $pin->$out: [llength $r] internal power entries" }
    return [lindex $r 0]
}

proc lib::cell {d} {
    set c [dict get $d cell]
    set s "  cell ($c) {\n"
    append s "    area : [num [dict get $d area]] ;\n"
    if {[dict get $d kind] eq "tap"} {
        # a well-tap cell: no logic, no timing; tools must not size it away
        append s "    is_tap_cell : true ;\n"
        append s "    dont_touch : true ;\n"
        append s "    dont_use : true ;\n"
        append s [pg_pins "    "]
        append s "  \}\n"
        return $s
    }
    set inputs [dict get $d inputs]
    append s "    cell_leakage_power : [num [dict get $d cell_leakage]] ;\n"
    foreach l [dict get $d leakage] {
        lassign $l when value
        append s "    leakage_power () {\n      when : \"$when\" ;\n      value : [num $value] ;\n    }\n"
    }
    append s [pg_pins "    "]
    set pw [pgname primary_power]
    set gn [pgname primary_ground]
    foreach p $inputs {
        append s "    pin ($p) {\n      direction : input ;\n"
        append s "      capacitance : [num [dict get $d pins $p capacitance]] ;\n"
        append s "      related_power_pin : $pw ;\n      related_ground_pin : $gn ;\n    }\n"
    }
    set slews [dict get $d slews]
    set loads [dict get $d loads]
    foreach o [dict get $d outputs] {
        append s "    pin ($o) {\n      direction : output ;\n"
        append s "      function : \"[dict get $d functions $o]\" ;\n"
        append s "      max_capacitance : [num [greatest $loads]] ;\n"
        append s "      related_power_pin : $pw ;\n      related_ground_pin : $gn ;\n"
        append s "      power_down_function : \"!$pw + $gn\" ;\n"
        # per related pin: its timing groups, one per sense (a non-unate
        # input, such as a half adder's A for SUM, has a positive_unate and
        # a negative_unate group with the same related_pin and no `when`,
        # as the kit's sky130_fd_sc_hd ha_1 and fa_1 have), then one
        # internal_power group (the worst over both senses' states)
        foreach p $inputs {
            set groups [lsearch -all -inline -index 0 [lib::arcs_of $d $o] $p]
            if {![llength $groups]} continue
            foreach g $groups {
                set a [lindex $g 1]
                append s "      timing () {\n        related_pin : $p ;\n"
                append s "        timing_sense : [dict get $a sense] ;\n        timing_type : combinational ;\n"
                foreach k {cell_rise cell_fall rise_transition fall_transition} {
                    append s [table "        " $k gad_delay_5x5 $slews $loads [dict get $a $k]]
                }
                append s "      }\n"
            }
            set ip [lib::power_of $d $p $o]
            append s "      internal_power () {\n        related_pin : $p ;\n"
            foreach k {rise_power fall_power} {
                append s [table "        " $k gad_power_5x5 $slews $loads [dict get $ip $k]]
            }
            append s "      }\n"
        }
        append s "    }\n"
    }
    append s "  }\n"
    return $s
}

# lib::write corner datas -> Liberty text
proc lib::write {corner datas} {
    set name [lib::corner_name $corner]
    set V [char::cv $corner volt]
    set T [char::cv $corner temp]
    set slews {}; set loads {}
    foreach d $datas {
        if {[dict get $d corner] ne $corner} { error "[dict get $d cell]: data of corner [dict get $d corner], not $corner" }
        if {[dict get $d volt] != $V || [dict get $d temp] != $T} { error "[dict get $d cell]: data at [dict get $d volt] V [dict get $d temp] C, corner is $V V $T C" }
        if {[dict exists $d slews]} {
            if {$slews ne "" && ($slews ne [dict get $d slews] || $loads ne [dict get $d loads])} { error "cells with different table indices" }
            set slews [dict get $d slews]; set loads [dict get $d loads]
        }
    }
    set s ""
    append s "/* Gaddra cell library, corner $corner: [char::cv $corner section] models, $T C, VDD = VVDD = $V V (Gaddra specification §6, §7). */\n"
    append s "/* Generated file: written by char/liberty.tcl from char/characterize.tcl's ngspice runs on the Magic-extracted */\n"
    append s "/* netlists with R and C; regenerate with `make lib-update`. Do not edit. */\n"
    append s "/* Internal energy (rise_power, fall_power) in pJ; switching energy 0.5*C*V^2 per edge is not in it. */\n"
    append s "/* No radiation or silicon results are claimed; total-dose behaviour was not simulated. */\n"
    append s "library (gaddra__$name) {\n"
    append s "  technology (cmos) ;\n  delay_model : table_lookup ;\n"
    append s "  time_unit : \"1ns\" ;\n  voltage_unit : \"1V\" ;\n  current_unit : \"1mA\" ;\n"
    append s "  pulling_resistance_unit : \"1kohm\" ;\n  leakage_power_unit : \"1nW\" ;\n"
    append s "  capacitive_load_unit (1, pf) ;\n"
    foreach e {rise fall} {
        append s "  input_threshold_pct_$e : 50 ;\n  output_threshold_pct_$e : 50 ;\n"
        append s "  slew_lower_threshold_pct_$e : 20 ;\n  slew_upper_threshold_pct_$e : 80 ;\n"
    }
    append s "  slew_derate_from_library : 1 ;\n"
    append s "  nom_process : 1 ;\n  nom_temperature : [num $T] ;\n  nom_voltage : [num $V] ;\n"
    append s "  operating_conditions ($name) {\n    process : 1 ;\n    temperature : [num $T] ;\n    voltage : [num $V] ;\n  }\n"
    append s "  default_operating_conditions : $name ;\n"
    if {$slews ne ""} { append s "  default_max_transition : [num [greatest $slews]] ;\n" }
    # each input counts as one fanout, as in the kit's hd Liberty, so that
    # the block's max_fanout limit (§8) is checked by OpenSTA
    append s "  default_fanout_load : 1 ;\n"
    foreach {p type} $::char::pg_pins {
        append s "  voltage_map ($p, [num [expr {$type eq "primary_ground" ? 0 : $V}]]) ;\n"
    }
    # The delay template's first axis is input_net_transition, the power
    # template's input_transition_time, as in the kit's sky130_fd_sc_hd
    # Liberty: OpenSTA's power model refuses any other axis of a power table
    # ("unsupported table axes", report_power exits 1).
    if {$slews ne ""} {
        foreach {tmpl grp axis} {gad_delay_5x5 lu_table_template input_net_transition
                                 gad_power_5x5 power_lut_template input_transition_time} {
            append s "  $grp ($tmpl) {\n    variable_1 : $axis ;\n    variable_2 : total_output_net_capacitance ;\n"
            append s "    index_1 (\"[nums $slews]\") ;\n    index_2 (\"[nums $loads]\") ;\n  }\n"
        }
    }
    foreach d [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $datas] {
        append s [lib::cell $d]
    }
    append s "}\n"
    return $s
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 3} { puts stderr "usage: liberty.tcl CORNER OUT.lib DATA..."; exit 2 }
    set corner [lindex $argv 0]
    set out [lindex $argv 1]
    if {[catch {
        set datas {}
        foreach f [lrange $argv 2 end] {
            set h [open $f]; set t [read $h]; close $h
            lappend datas [string trim $t]
        }
        set text [lib::write $corner $datas]
    } err]} {
        puts "liberty\t-\tfail\t$corner: $err"
        exit 1
    }
    set h [open $out.tmp w]; puts -nonewline $h $text; close $h
    file rename -force $out.tmp $out
    puts "liberty\t-\tpass\t$corner: $out ([llength $datas] cell(s))"
}
