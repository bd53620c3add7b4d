# Helpers shared by the §9.3 bench (char/sim.tcl) and the characterizer
# (char/characterize.tcl).  Plain tclsh.  The independent bench
# (char/indep/) does not use this file.
set char_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $char_dir] signoff lib.tcl]
source [file join $char_dir corners.tcl]
source [file join $char_dir cells.tcl]

namespace eval char {
    variable root [file dirname $::char_dir]
    # char::register's cells; kept when this file is sourced again
    if {![info exists registered]} { variable registered [dict create] }
}

# char::models -- the kit's combined model library (§7.1); missing fails
proc char::models {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set f [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $f]} { error "no model library $f" }
    return $f
}

# char::readfile / char::writefile
proc char::readfile {f} {
    if {![file exists $f]} { error "no file $f" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
proc char::writefile {f text} {
    file mkdir [file dirname $f]
    set h [open $f w]; puts -nonewline $h $text; close $h
}

# char::bench_vars cell corner -- what every bench of a cell at a corner
# starts from: info (char::cellinfo), inputs, outputs, ports (the CDL's order), net (the
# extracted netlist with R and C), V (the corner's supply) and vecs (every
# input vector); the caller unpacks it with `dict with`.
proc char::bench_vars {cell corner} {
    set info [char::cellinfo $cell]
    set inputs [dict get $info inputs]
    return [dict create info $info inputs $inputs outputs [dict get $info outputs] \
        ports [char::cdl_ports $cell] net [char::pex_netlist $cell] \
        V [char::cv $corner volt] vecs [char::vectors [llength $inputs]]]
}

# char::subckt_ports file cell -- port list of ".subckt cell ..." in a
# SPICE or CDL file (continuation lines joined); none found fails
proc char::subckt_ports {file cell} { return [gad::subckt_ports $file $cell] }

# ---- the cell facts the characterizer and the benches read: char::cellinfo
# (char/cells.tcl), char::cdl_ports, char::pex_netlist, char::area, and the
# rail of each supply port (char::supply).  A cell not of this library (the
# kit's cells, for the comparison of §7.1) is registered once per process
# with char::register; then these same procedures answer for it from the
# registration, and nothing else changes.

# char::register name kind inputs outputs functions netlist area -- make a
# cell known to this process only: NETLIST is its extracted netlist (its
# ports are read from its ".subckt name" line), AREA its area in um^2.  A
# name of char/cells.tcl, a missing netlist or an area that is not a
# positive number fails.
proc char::register {name kind inputs outputs functions netlist area} {
    variable cells
    variable registered
    if {[dict exists $cells $name]} { error "char::register: $name is a cell of char/cells.tcl" }
    if {$kind ne "logic"} { error "char::register: $name: only logic cells can be registered, not '$kind'" }
    if {![file exists $netlist]} { error "char::register: $name: no netlist $netlist" }
    if {![string is double -strict $area] || $area <= 0} { error "char::register: $name: area '$area'" }
    set ports [subckt_ports $netlist $name]
    foreach p [concat $inputs $outputs] {
        if {$p ni $ports} { error "char::register: $name: pin $p is not a port of $netlist ($ports)" }
    }
    foreach p $ports {
        if {$p in $inputs || $p in $outputs} continue
        supply $p
    }
    dict set registered $name [dict create kind $kind inputs $inputs outputs $outputs \
        functions $functions netlist [file normalize $netlist] area $area ports $ports]
}

# char::supply port -- the bench rail a supply or body port connects to:
# vvdd (the supply whose energy and leakage are measured: the pull-up
# sources), vdd (the n-well bias, measured with it), vgnd.  Gaddra's ports
# and the kit's sky130_fd_sc_hd ports: VPWR is the kit cell's pull-up
# supply, VPB its n-well bias, VNB its p-substrate bias, which Gaddra ties
# to VGND through the guard ring.  Any other name fails.
namespace eval char { variable supplies {VVDD vvdd VDD vdd VGND vgnd VPWR vvdd VPB vdd VNB vgnd} }
proc char::supply {port} {
    variable supplies
    if {![dict exists $supplies $port]} { error "supply port '$port' has no rail (char::supplies: [dict keys $supplies])" }
    return [dict get $supplies $port]
}

# char::cdl_ports cell -- the cell's ports in the hand-written CDL's order
# (a registered cell: its netlist's subckt line)
proc char::cdl_ports {cell} {
    variable root
    variable registered
    if {[dict exists $registered $cell]} { return [dict get $registered $cell ports] }
    return [subckt_ports [file join $root cells $cell $cell.cdl] $cell]
}

# char::pex_netlist cell -- build/<cell>/<cell>.pex.spice, whose port list
# must equal the CDL's (same names, same order); otherwise fails.  A
# registered cell: its registered netlist, which must still hold its ports
proc char::pex_netlist {cell} {
    variable root
    variable registered
    if {[dict exists $registered $cell]} {
        set f [dict get $registered $cell netlist]
        if {![file exists $f]} { error "no netlist $f (registered for $cell)" }
        if {[subckt_ports $f $cell] ne [dict get $registered $cell ports]} { error "$f: ports changed since $cell was registered" }
        return $f
    }
    set f [file join $root build $cell $cell.pex.spice]
    if {![file exists $f]} { error "no parasitic netlist $f (make CELL=$cell pex)" }
    set pp [subckt_ports $f $cell]
    set cp [cdl_ports $cell]
    if {$pp ne $cp} { error "$f ports ($pp) differ from the CDL's ($cp)" }
    return $f
}

# char::area cell -- placement area in um^2 from the abutment box
# (FIXED_BBOX) of build/<cell>/<cell>.mag.  Magic's sky130A lambda is
# 0.01 um; "magscale a b" makes one .mag unit 0.01*a/b um.
proc char::area {cell} {
    variable root
    variable registered
    if {[dict exists $registered $cell]} { return [dict get $registered $cell area] }
    set text [readfile [file join $root build $cell $cell.mag]]
    if {![regexp {\nmagscale (\d+) (\d+)} $text -> ma mb]} { error "$cell.mag: no magscale line" }
    if {![regexp {\nstring FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
        error "$cell.mag: no FIXED_BBOX property"
    }
    set u [expr {0.01 * $ma / double($mb)}]
    return [expr {($x2 - $x1) * $u * ($y2 - $y1) * $u}]
}

# char::vectors n -- every input vector of n inputs in Gray-code order,
# each a list of n bits (first input first); n = 0 gives one empty vector
proc char::vectors {n} {
    set out {}
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set g [expr {$i ^ ($i >> 1)}]
        set v {}
        for {set b [expr {$n - 1}]} {$b >= 0} {incr b -1} { lappend v [expr {($g >> $b) & 1}] }
        lappend out $v
    }
    return $out
}

# char::feval function inputs values -- evaluate a Liberty-syntax Boolean
# function (! & | ^ ( ) and input names) at one vector; returns 0 or 1.
# Any other token fails.
proc char::feval {function inputs values} {
    set e $function
    set toks [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|^()]|\S} $e]
    set out {}
    foreach t $toks {
        switch -- $t {
            ! { append out "!" }
            & { append out "&&" }
            | { append out "||" }
            ^ { append out "^" }
            ( - ) { append out $t }
            default {
                set i [lsearch -exact $inputs $t]
                if {$i < 0} { error "function '$function': '$t' is not an input ($inputs)" }
                append out [lindex $values $i]
            }
        }
        append out " "
    }
    return [expr "(($out) ? 1 : 0)"]
}

# char::ngspice dir deck log -- run "ngspice -b" on DIR/DECK with one
# thread (a .spiceinit in DIR sets num_threads=1; OMP_NUM_THREADS=1) and
# return the log text.  A nonzero exit or a line that reports an error,
# an aborted analysis, a singular matrix or a too-small time step fails.
proc char::ngspice {dir deck log} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    writefile [file join $dir .spiceinit] [join {
        "* written by char/common.tcl: BSIM nf/W compatibility as the kit's"
        "* models need, no model check, and one thread per ngspice run"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set num_threads=1"
    } \n]\n
    set here [pwd]
    cd $dir
    set rc [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck >& $log} err]
    cd $here
    set text [readfile [file join $dir $log]]
    if {$rc} { error "ngspice on $dir/$deck failed: $err\n[join [lrange [split $text \n] end-15 end] \n]" }
    foreach line [split $text \n] {
        foreach pat {{^\s*Error} {[Ee]rror:} {aborted} {singular matrix} {[Tt]imestep too small}
                     {iteration limit} {no convergence} {failed} {[Uu]nknown subckt}} {
            if {[regexp $pat $line]} { error "ngspice on $dir/$deck: '$line' (log $dir/$log)" }
        }
    }
    return $text
}

# char::meas_values text -- every "name = value" line of ngspice's .meas
# output as a dict (name in lower case); a measurement that ngspice
# reports as failed fails here
proc char::meas_values {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> n v]} {
            if {![string is double -strict $v]} { error "measurement $n: '$v' is not a number" }
            dict set d [string tolower $n] $v
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*failed} $line -> n]} {
            error "measurement $n failed: $line"
        }
    }
    return $d
}

# char::need dict names... -- each name must be in the measurement dict
proc char::need {d args} {
    foreach n $args {
        if {![dict exists $d [string tolower $n]]} { error "measurement $n missing from ngspice output" }
    }
}

# char::fmt v -- numbers in decks and data files
proc char::fmt {v} { return [format %.7g $v] }

# char::mag_area file -- area in um^2 of the abutment box (FIXED_BBOX) of a
# .mag file, as char::area reads the project's cells: Magic's sky130A
# lambda is 0.01 um; "magscale a b" makes one .mag unit 0.01*a/b um.  The
# comparison with the kit's cells (char/kit/) reads the kit's .mag files,
# where the kit keeps them, with it.
proc char::mag_area {file} {
    set text [readfile $file]
    set name [file tail $file]
    if {![regexp {\nmagscale (\d+) (\d+)} $text -> ma mb]} { error "$name: no magscale line" }
    if {![regexp {\nstring FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
        error "$name: no FIXED_BBOX property"
    }
    set u [expr {0.01 * $ma / double($mb)}]
    return [expr {($x2 - $x1) * $u * ($y2 - $y1) * $u}]
}
