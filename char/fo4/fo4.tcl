# FO4 bench: gad_inv_x1 beside the kit's sky130_fd_sc_hd__inv_1 on the same
# bench and models (Gaddra specification §7.1), each on its own Magic
# extraction with R and C by signoff/extract.tcl (pex mode).  Plain tclsh.
#
#   tclsh char/fo4/fo4.tcl run CELL NETLIST EXTLOG OUT
#       one inverter on the bench char/fo4/fo4.sp at tt: OUT (a Tcl dict)
#       and the deck and log in OUT's folder.  EXTLOG is Magic's log of the
#       extraction, whose "Cell CELL read from path P" line names where the
#       layout was read: the kit's cell must come from
#       $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag, the project's cell
#       from build/CELL.
#   tclsh char/fo4/fo4.tcl report GAD KIT OUT.md ?NOTE?
#       the report from the two results; NOTE names the command that ran it
#   tclsh char/fo4/fo4.tcl check COMMITTED.md REGENERATED.md
#       every figure of the regenerated report within fo4::tol of the
#       committed one; one line "fo4<TAB>-<TAB>pass|fail<TAB>reason"
#
# Everything it writes goes under build/ (make fo4, make fo4-update copies
# the report to char/fo4/report.md).  Total-dose behaviour was not
# simulated; no radiation or silicon results are claimed.
set fo4_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $fo4_dir] kit kit.tcl]

namespace eval fo4 {
    variable dir $::fo4_dir
    variable root [file dirname [file dirname $::fo4_dir]]
    variable corner tt
    # the project's inverter and the kit's, in the report's order
    variable gad gad_inv_x1
    variable kit sky130_fd_sc_hd__inv_1
    # the report's table: its columns, in order
    variable cols {inverter fall_ps rise_ps mean_ps charge_fC charge_ratio cin_fF}
    # a rerun must give every figure within this fraction of the committed one
    variable tol 0.01
    # the windows hold whole edges: every chain node within this fraction
    # of V of its rail at each window's end, and the input charge of the
    # rising and of the falling edge equal within this fraction
    variable settle 0.01
    variable qagree 0.01
}

# fo4::pins cell ports -- the cell's ports, in its own order, mapped onto the
# wrapper's nodes: A -> a, Y -> y, every supply and body of the supply side
# -> vdd (gad_inv_x1's VVDD is tied to VDD: no header yet), ground and its
# body -> 0.  Any other port fails.
proc fo4::pins {cell ports} {
    set map {A a Y y VGND 0 VNB 0 VVDD vdd VDD vdd VPWR vdd VPB vdd}
    set out {}
    foreach p $ports {
        if {![dict exists $map $p]} { error "$cell: port '$p' has no place on the FO4 bench (ports: $ports)" }
        lappend out [dict get $map $p]
    }
    foreach need {a y 0 vdd} {
        if {$need ni $out} { error "$cell: no port maps to '$need' (ports: $ports)" }
    }
    return $out
}

# Where Magic read each cell from is checked by kit::check_source
# (char/kit/kit.tcl, shared with the comparison with the kit's cells): the
# kit's cell from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag, the
# project's from build/<cell>.

# fo4::deck cell netlist -- the template with its fields filled in
proc fo4::deck {cell netlist} {
    variable dir; variable corner
    set V [char::cv $corner volt]
    set ports [char::subckt_ports $netlist $cell]
    set tmpl [char::readfile [file join $dir fo4.sp]]
    set fields [list @MODELS@ [char::models] @SECTION@ [char::cv $corner section] \
        @TEMP@ [char::cv $corner temp] @VDD@ [char::fmt $V] @HALF@ [char::fmt [expr {$V / 2.0}]] \
        @NETLIST@ [file normalize $netlist] @CELL@ $cell @PINS@ [join [pins $cell $ports] { }]]
    set d [string map $fields $tmpl]
    if {[regexp {@[A-Z]+@} $d f]} { error "char/fo4/fo4.sp: field $f is not filled in" }
    return $d
}

# fo4::figures meas V -- the bench's figures from ngspice's measurements,
# after the checks that the edges are whole inside their windows
proc fo4::figures {m V} {
    variable settle; variable qagree
    char::need $m fall rise qsup qin_f qin_r vn1_a vn2_a vn3_a vn4_a vn1_b vn2_b vn3_b vn4_b vleaf_a vleaf_b
    # input rises at 0.2 ns: n1 low, n2 high, n3 low, n4 high, a leaf of X4 low
    foreach {n want} [list vn1_a 0 vn2_a $V vn3_a 0 vn4_a $V vleaf_a 0 \
                           vn1_b $V vn2_b 0 vn3_b $V vn4_b 0 vleaf_b $V] {
        set v [dict get $m $n]
        if {abs($v - $want) > $settle * $V} { error "$n = $v V at its window's end, want $want V: the edge is not whole in its window" }
    }
    set qf [expr {-[dict get $m qin_f]}]
    set qr [dict get $m qin_r]
    if {$qf <= 0 || $qr <= 0} { error "input charge of X4 is $qf C falling, $qr C rising: not both positive" }
    if {abs($qf - $qr) > $qagree * max($qf, $qr)} { error "input charge of X4: $qf C falling, $qr C rising, not within [expr {round(100 * $qagree)}]%" }
    set fall [expr {[dict get $m fall] * 1e12}]
    set rise [expr {[dict get $m rise] * 1e12}]
    if {$fall <= 0 || $rise <= 0} { error "stage delays fall $fall ps, rise $rise ps: not both positive" }
    # the supply source's current flows out of its + node: charge drawn is -integral
    set q [expr {-[dict get $m qsup] * 1e15}]
    if {$q <= 0} { error "supply charge per cycle $q fC is not positive" }
    return [dict create fall_ps $fall rise_ps $rise mean_ps [expr {($fall + $rise) / 2.0}] \
        charge_fC $q cin_fF [expr {($qf + $qr) / 2.0 / $V * 1e15}]]
}

# fo4::run cell netlist extlog out -- run the bench once; out holds a dict
proc fo4::run {cell netlist extlog out} {
    variable corner
    set from [kit::check_source $cell $extlog]
    set V [char::cv $corner volt]
    set work [file dirname [file normalize $out]]
    file mkdir $work
    char::writefile [file join $work $cell.sp] [deck $cell $netlist]
    set log [char::ngspice $work $cell.sp $cell.log]
    set r [figures [char::meas_values $log] $V]
    dict set r cell $cell
    dict set r netlist [file normalize $netlist]
    dict set r read_from $from
    char::writefile $out "$r\n"
    return $r
}

# fo4::fmt figure value -- how each figure is written in the report
proc fo4::fmt {col v} {
    switch -- $col {
        charge_ratio { return [format %.3f $v] }
        charge_fC    { return [format %.1f $v] }
        cin_fF       { return [format %.3f $v] }
        default      { return [format %.2f $v] }
    }
}

# fo4::report gad kit ?note? -> the report's Markdown text
proc fo4::report {g k {note {}}} {
    variable cols; variable gad; variable kit; variable root; variable corner; variable tol
    foreach r [list $g $k] want [list $gad $kit] {
        if {[dict get $r cell] ne $want} { error "report: result of [dict get $r cell] where $want was due" }
    }
    dict set g charge_ratio [expr {double([dict get $g charge_fC]) / [dict get $k charge_fC]}]
    dict set k charge_ratio 1.0
    set tree [tree]
    set V [char::cv $corner volt]
    set t "# FO4 bench: $gad beside the kit's $kit\n\n"
    append t "Run: `[expr {$note eq {} ? {make fo4} : $note}]` on the tree of commit $tree\n"
    append t "(ngspice [kit::ngspice_version], one thread; written by `char/fo4/fo4.tcl`).\n\n"
    append t "Both inverters on the same bench, `char/fo4/fo4.sp`, with the same models: the kit's\n"
    append t "`libs.tech/combined/sky130.lib.spice`, section [char::cv $corner section], [char::cv $corner temp] C, [char::fmt $V] V.\n"
    append t "Each netlist is a Magic extraction with R and C by `signoff/extract.tcl` in pex mode\n"
    append t "(the same commands for both):\n\n"
    append t "- $gad: read by Magic from `build/$gad` (the project's layout, `make CELL=$gad pex`);\n"
    append t "  its VVDD is tied to VDD (no header yet).\n"
    append t "- $kit: read by Magic from `\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`, the kit's own\n"
    append t "  layout where it lies; extraction output in `build/kit/$kit/`; no kit file is in the repository.\n\n"
    append t "The bench: a chain of four inverters driven by an ideal ramp (0 to 100% in 50 ps); the third is the stage\n"
    append t "under test.  Every chain inverter and every side load drives exactly four copies of the\n"
    append t "same cell: the stage under test drives the fourth chain inverter and three side loads,\n"
    append t "each of which drives four more (outputs open); its input edge comes from two FO4 stages.\n"
    append t "53 copies in all.\n\n"
    append t "| [join $cols { | }] |\n"
    append t "|[string repeat ---| [llength $cols]]\n"
    foreach r [list $g $k] {
        set row [list [dict get $r cell]]
        foreach c [lrange $cols 1 end] { lappend row [fmt $c [dict get $r $c]] }
        append t "| [join $row { | }] |\n"
    }
    append t "\nColumns: fall and rise, the stage under test's delay from 50% of its input to 50% of its\n"
    append t "output (input edges shaped by the two stages before it); mean_ps, the mean of the two;\n"
    append t "charge_fC, the charge drawn from the one supply source over one full input cycle by all\n"
    append t "53 copies (leakage over those 2 ns included); charge_ratio, that charge over the kit\n"
    append t "inverter's; cin_fF, the charge into the fourth chain inverter's input over its rising and\n"
    append t "over its falling edge (Miller charge included, FO4 load on its output), over V, mean of the\n"
    append t "two (they agree within 1%).\n\n"
    append t "`make fo4` reruns the bench and fails unless each figure is within [expr {round($tol * 100)}]% of this table;\n"
    append t "`make fo4-update` rewrites this file.\n\n"
    append t "Total-dose behaviour was not simulated; no radiation or silicon results are claimed.\n"
    return $t
}

# fo4::tree -> the commit the run is made on (kit::tree), "with uncommitted
# changes" when a tracked file other than the two reports this folder
# writes differs from it
proc fo4::tree {} { return [kit::tree char/fo4/report.md char/fo4/whatif.md] }

# fo4::parse text -> dict inverter -> dict figure -> value.  The table must
# be there once, with exactly the columns of fo4::cols, one row for each
# inverter in order, every figure a number; anything else fails.
proc fo4::parse {text} {
    variable cols; variable gad; variable kit
    if {![regexp -line {^Run: `[^`]+` on the tree of commit \S+} $text]} { error "report: no 'Run:' line naming the run" }
    set rows {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "|"} { lappend rows $line }
    }
    set head "| [join $cols { | }] |"
    set sep "|[string repeat ---| [llength $cols]]"
    if {[llength $rows] != 4} { error "report: [llength $rows] table lines, want 4 (header, separator, two rows)" }
    if {[lindex $rows 0] ne $head} { error "report: table header '[lindex $rows 0]', want '$head'" }
    if {[lindex $rows 1] ne $sep} { error "report: table separator '[lindex $rows 1]'" }
    set out [dict create]
    foreach line [lrange $rows 2 3] want [list $gad $kit] {
        if {![regexp {^\|(.*)\|$} $line -> body]} { error "report: row '$line'" }
        set cells [lmap c [split $body |] {string trim $c}]
        if {[llength $cells] != [llength $cols]} { error "report: row '$line' has [llength $cells] cells, want [llength $cols]" }
        if {[lindex $cells 0] ne $want} { error "report: row '[lindex $cells 0]' where $want was due" }
        foreach c [lrange $cols 1 end] v [lrange $cells 1 end] {
            if {![string is double -strict $v] || $v <= 0} { error "report: $want $c '$v' is not a positive number" }
            dict set out $want $c $v
        }
    }
    if {[dict get $out $kit charge_ratio] != 1.0} { error "report: the kit inverter's charge_ratio is [dict get $out $kit charge_ratio], want 1.000" }
    return $out
}

# fo4::compare committed regenerated -> list of problems, one per figure off
# by more than fo4::tol of the regenerated value
proc fo4::compare {committed regenerated} {
    variable cols; variable tol
    set a [parse $committed]
    set b [parse $regenerated]
    set p {}
    foreach inv [dict keys $b] {
        foreach c [lrange $cols 1 end] {
            set x [dict get $a $inv $c]
            set y [dict get $b $inv $c]
            if {abs($x - $y) > $tol * abs($y)} {
                lappend p "$inv $c: committed $x, regenerated $y (more than [expr {round($tol * 100)}]% apart)"
            }
        }
    }
    return $p
}

if {[info script] eq $argv0} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        run {
            if {[llength $argv] != 5} { puts stderr "usage: fo4.tcl run CELL NETLIST EXTLOG OUT"; exit 2 }
            lassign $argv - cell netlist extlog out
            file delete -force $out
            set t0 [clock milliseconds]
            if {[catch {fo4::run $cell $netlist $extlog $out} err]} { gad::verdict fo4 $cell fail $err }
            puts "fo4\t$cell\tpass\tbench run in [expr {([clock milliseconds] - $t0) / 1000.0}] s: $out"
        }
        report {
            if {[llength $argv] ni {4 5}} { puts stderr "usage: fo4.tcl report GAD KIT OUT.md ?NOTE?"; exit 2 }
            lassign $argv - g k out note
            if {[catch {
                set text [fo4::report [char::readfile $g] [char::readfile $k] $note]
                fo4::parse $text
                char::writefile $out $text
            } err]} { gad::verdict fo4 - fail $err }
            puts "fo4\t-\tpass\treport $out"
        }
        check {
            if {[llength $argv] != 3} { puts stderr "usage: fo4.tcl check COMMITTED.md REGENERATED.md"; exit 2 }
            lassign $argv - a b
            if {[catch {set p [fo4::compare [char::readfile $a] [char::readfile $b]]} err]} { gad::verdict fo4 - fail $err }
            if {[llength $p]} { gad::verdict fo4 - fail [join $p "; "] }
            gad::verdict fo4 - pass "every figure of $b within [expr {round($fo4::tol * 100)}]% of $a"
        }
        default { puts stderr "usage: fo4.tcl run|report|check ..."; exit 2 }
    }
}
