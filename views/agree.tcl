#!/usr/bin/env tclsh
# Views agree (Gaddra specification §4.3, §1.1): for every cell, the pins
# of the LEF, the ports of the hand-written CDL, the ports of the Verilog
# model and the pins and pg_pins of every Liberty file carry the same
# names; the CDL and the Verilog list them in the same order; direction
# agrees where a view states it.
#   tclsh views/agree.tcl CELLS LEF VERILOG LIB [LIB ...]
# Prints "agree<TAB>views<TAB>pass|fail<TAB>reason"; exit 0 only on pass.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root signoff lib.tcl]

proc slurp {f} {
    if {![file exists $f]} { gad::fail agree "missing $f" }
    set h [open $f]; set t [read $h]; close $h
    if {[string trim $t] eq ""} { gad::fail agree "empty $f" }
    return $t
}

# name -> {pin dir ...} from the LEF (dir: input output inout)
proc lef_pins {text cell} {
    if {![regexp "(?s)\nMACRO $cell\n(.*?)\nEND $cell\n" $text -> body]} { return -code error "LEF has no MACRO $cell" }
    set pins {}
    foreach {- p dir} [regexp -all -inline {(?s)\n  PIN (\S+)\n\s+DIRECTION (\S+) ;} $body] {
        lappend pins $p [string tolower $dir]
    }
    return $pins
}
proc cdl_ports {file cell} {
    set t [slurp $file]
    if {![regexp -nocase "(?n)^\\.subckt\\s+$cell\\s+(.*)\$" $t -> ports]} { return -code error "$file has no .SUBCKT $cell" }
    return [string trim $ports]
}
proc verilog_ports {text cell} {
    set i [string first "module $cell (" $text]
    if {$i < 0} { return -code error "Verilog has no module $cell" }
    set j [string first "endmodule" $text $i]
    if {$j < 0} { return -code error "Verilog module $cell has no endmodule" }
    if {![regexp {module \S+ \(([^)]*)\);(.*)} [string range $text $i $j] -> ports body]} {
        return -code error "Verilog module $cell: unparsed header"
    }
    set order [lmap p [split $ports ,] {string trim $p}]
    set dirs {}
    foreach {- d p} [regexp -all -inline {(?n)^\s*(input|output|inout)\s+(\w+)\s*;} $body] { lappend dirs $p $d }
    return [list $order $dirs]
}
proc liberty_pins {text cell} {
    if {![regexp "(?s)\n  cell \\($cell\\) \\{(.*?)\n  \\}\n" $text -> body]} { return -code error "Liberty has no cell $cell" }
    set pins {}
    foreach {- p} [regexp -all -inline {\n    pg_pin \((\w+)\)} $body] { lappend pins $p pg }
    # pin groups start at four spaces; their direction is the first one after
    # (Tcl's regexp makes a whole pattern greedy after a greedy first
    # quantifier, so the groups are cut apart by index rather than .*?)
    set starts [regexp -all -indices -inline {\n    pin \(\w+\)} $body]
    lappend starts [list [string length $body] [string length $body]]
    for {set i 0} {$i < [llength $starts] - 1} {incr i} {
        set blk [string range $body [lindex $starts $i 0] [expr {[lindex $starts $i+1 0] - 1}]]
        regexp {pin \((\w+)\)} $blk -> p
        set d ?
        regexp {direction : (\w+) ;} $blk -> d
        lappend pins $p $d
    }
    return $pins
}

if {[llength $argv] < 4} { gad::fail agree "usage: agree.tcl CELLS LEF VERILOG LIB ?LIB ...?" }
lassign $argv cells leff vf
set libs [lrange $argv 3 end]
set lef [slurp $leff]
set ver [slurp $vf]
set problems {}
foreach cell $cells {
    if {[catch {
        set cdl [cdl_ports [file join $root cells $cell $cell.cdl] $cell]
        set lp [lef_pins $lef $cell]
        lassign [verilog_ports $ver $cell] vorder vdirs
        set want [lsort $cdl]
        if {[lsort [dict keys $lp]] ne $want} { lappend problems "$cell: LEF pins [lsort [dict keys $lp]] vs CDL ports $want" }
        if {$vorder ne $cdl} { lappend problems "$cell: Verilog port order $vorder vs CDL $cdl" }
        foreach lib $libs {
            set bp [liberty_pins [slurp $lib] $cell]
            if {[lsort [dict keys $bp]] ne $want} { lappend problems "$cell: [file tail $lib] pins [lsort [dict keys $bp]] vs CDL $want" }
            dict for {p d} $bp {
                if {$d eq "pg"} continue
                if {[dict exists $vdirs $p] && [dict get $vdirs $p] ne $d} { lappend problems "$cell: $p is $d in [file tail $lib], [dict get $vdirs $p] in Verilog" }
                if {[dict exists $lp $p] && [dict get $lp $p] ne $d} { lappend problems "$cell: $p is $d in [file tail $lib], [dict get $lp $p] in LEF" }
            }
        }
    } err]} { lappend problems $err }
}
if {[llength $problems]} { gad::verdict_report agree views fail [join $problems "; "] }
gad::verdict_report agree views pass "LEF, CDL, Verilog and [llength $libs] Liberty files name the same pins for [llength $cells] cells"
