#!/usr/bin/env tclsh
# Liberty read check (Gaddra specification §9.6): each Liberty file given is
# read, as a user's flow reads it, by
#   sta       read_liberty, then report_power on a netlist of one instance
#             of every cell of char/cells.tcl (input transition 0.1224745
#             ns, load 0.008847744 pF, a 10 ns virtual clock, OpenSTA's
#             default activity);
#   openroad  read_liberty;
#   yosys     read_liberty -lib.
# A run fails on a non-zero exit, on any line that names a warning, an error
# or a critical message, when the tool does not report as many cells as
# char/cells.tcl holds, or (sta) when report_power prints no Total line
# whose internal, leakage and total power are above zero.  A missing file
# or tool fails.
#   tclsh char/libread.tcl WORKDIR LIB...
# Prints "libread<TAB>-<TAB>pass|fail<TAB>reason", then one line stating
# what was not simulated; each run's output is in WORKDIR.
set here [file dirname [file normalize [info script]]]
source [file join $here cells.tcl]

namespace eval libread {
    variable slew 0.1224745    ;# an index of the tables (§7.4)
    variable load 0.008847744  ;# an index of the tables (§7.4)
    # a line naming a warning, an error or a critical message, in any of
    # the three tools' spellings ("Warning 1245:", "[WARNING STA-1245]",
    # "Critical 226:", "ERROR:", "Warnings: 2 unique messages")
    variable bad {(?i)\m(warnings?|errors?|critical|fatal)\M}
}

# libread::netlist -> Verilog text: module libread_top, one instance of
# every cell, each signal pin on a top-level port of its own
proc libread::netlist {} {
    set ports {}; set decl ""; set inst ""
    foreach c [lsort [dict keys $::char::cells]] {
        set conn {}
        foreach dir {input output} key {inputs outputs} {
            foreach p [dict get $::char::cells $c $key] {
                lappend ports ${c}_$p
                append decl "  $dir ${c}_$p;\n"
                lappend conn ".$p\(${c}_$p\)"
            }
        }
        append inst "  $c u_$c ([join $conn {, }]);\n"
    }
    return "module libread_top ([join $ports {, }]);\n$decl$inst\endmodule\n"
}

# libread::run dir log cmd... -> {exitcode text}; the output goes to DIR/LOG
proc libread::run {dir log args} {
    if {[auto_execok [lindex $args 0]] eq ""} { error "cannot run: [lindex $args 0] is not on PATH" }
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$args >& $log} err opts]
    cd $here
    set code 0
    if {$rc} {
        set code 1
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] }
    }
    set h [open [file join $dir $log]]; set text [read $h]; close $h
    return [list $code $text]
}

# libread::judge tool code text lib -> list of problems of one run: its exit
# code and every line that names a warning, an error or a critical message
proc libread::judge {tool code text lib} {
    variable bad
    set p {}
    if {$code != 0} { lappend p "$tool exited $code" }
    foreach line [split $text \n] {
        # Yosys echoes each command; the file's own path (which may hold any
        # word) is not read as a message
        if {[string match "-- Running command*" $line]} continue
        if {[regexp $bad [string map [list $lib LIB] $line]]} { lappend p "$tool: '[string trim $line]'" }
    }
    return $p
}

# libread::count tool text -> the cell count the tool reported, or ""
proc libread::count {tool text} {
    if {$tool eq "yosys"} {
        if {[regexp {Imported (\d+) cell types from liberty file} $text -> n]} { return $n }
    } elseif {[regexp {(?n)^LIBREAD cells (\d+)$} $text -> n]} { return $n }
    return ""
}

# libread::power text -> problems of sta's report_power: the Total line
# must be there with four numbers, and its internal, leakage and total
# power above zero
proc libread::power {text} {
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "(?n)^Total\\s+($num)\\s+($num)\\s+($num)\\s+($num)\\s" $text -> i s l t]} {
        return [list "sta report_power: no Total line"]
    }
    set p {}
    # the internal power comes from the cells' power tables alone: zero
    # means OpenSTA used none of them
    if {!($i > 0)} { lappend p "sta report_power: internal power $i W" }
    if {!($l > 0)} { lappend p "sta report_power: leakage power $l W" }
    if {!($t > 0)} { lappend p "sta report_power: total power $t W" }
    return $p
}

# libread::check dir lib -> {problems total}: every tool on one Liberty file
proc libread::check {dir lib} {
    variable slew; variable load
    if {![file exists $lib]} { return [list [list "missing $lib"] {}] }
    set lib [file normalize $lib]
    set stem [file rootname [file tail $lib]]
    set d [file join $dir $stem]
    file mkdir $d
    set ncells [dict size $::char::cells]
    set problems {}
    set count "puts \"LIBREAD cells \[llength \[get_lib_cells */*\]\]\"\n"

    # OpenSTA: read, then report_power on one instance of every cell
    set h [open [file join $d top.v] w]; puts -nonewline $h [netlist]; close $h
    set s "read_liberty {$lib}\n$count"
    append s "read_verilog top.v\nlink_design libread_top\n"
    append s "create_clock -name vclk -period 10\n"
    append s "set_input_delay 0 -clock vclk \[all_inputs\]\nset_output_delay 0 -clock vclk \[all_outputs\]\n"
    append s "set_input_transition $slew \[all_inputs\]\nset_load $load \[all_outputs\]\n"
    append s "report_power\n"
    set h [open [file join $d sta.tcl] w]; puts -nonewline $h $s; close $h
    lassign [run $d sta.log sta -no_init -no_splash -exit sta.tcl] code text
    set out(sta) $text
    set p(sta) [judge sta $code $text $lib]
    if {![llength $p(sta)]} { set p(sta) [power $text] }
    set total {}
    regexp {(?n)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total

    # OpenROAD: read
    set h [open [file join $d openroad.tcl] w]; puts -nonewline $h "read_liberty {$lib}\n$count"; close $h
    lassign [run $d openroad.log openroad -no_init -no_splash -exit openroad.tcl] code out(openroad)
    set p(openroad) [judge openroad $code $out(openroad) $lib]

    # Yosys: read as a library of black boxes
    lassign [run $d yosys.log yosys -p "read_liberty -lib $lib"] code out(yosys)
    set p(yosys) [judge yosys $code $out(yosys) $lib]

    foreach tool {sta openroad yosys} {
        # a run that failed already may stop before it counts
        if {![llength $p($tool)]} {
            set n [count $tool $out($tool)]
            if {$n eq ""} {
                lappend p($tool) "$tool: no cell count in its output"
            } elseif {$n != $ncells} {
                lappend p($tool) "$tool read $n cell(s), char/cells.tcl holds $ncells"
            }
        }
        lappend problems {*}$p($tool)
    }
    return [list $problems $total]
}

if {[info script] eq $argv0} {
    set note "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
    if {[llength $argv] < 2} { puts "libread\t-\tfail\tusage: libread.tcl WORKDIR LIB..."; exit 2 }
    set dir [file normalize [lindex $argv 0]]
    file mkdir $dir
    set problems {}
    set totals {}
    foreach lib [lrange $argv 1 end] {
        if {[catch {libread::check $dir $lib} r]} {
            lappend problems "[file tail $lib]: $r"
            continue
        }
        lassign $r p total
        foreach x $p { lappend problems "[file tail $lib] $x" }
        lappend totals "[file tail $lib] $total W"
    }
    if {[llength $problems]} {
        puts "libread\t-\tfail\t[join $problems {; }]"
        puts $note
        exit 1
    }
    puts "libread\t-\tpass\t[llength [lrange $argv 1 end]] Liberty file(s) read by sta, openroad and yosys (read_liberty -lib) without a warning or an error, each with every cell; sta report_power on one instance of each cell: [join $totals {, }]"
    puts $note
}
