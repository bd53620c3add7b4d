# The comparison with the kit's cells (Gaddra specification §7.1): each
# Gaddra cell beside its sky130_fd_sc_hd cell, both characterized by the
# project's own bench, char/characterize.tcl (same input-edge shape, table
# indices, loads and corners), each on its own Magic extraction with R and
# C by signoff/extract.tcl in pex mode.  Plain tclsh.
#
#   tclsh char/kit/kit.tcl all | cells | gad
#       every kit cell compared; those to characterize now (not in
#       kit::waiting); the Gaddra cells of the pairs that are in the
#       library's list, char/cells.tcl
#   tclsh char/kit/kit.tcl parts CELL
#       the characterizer's ngspice runs of a kit cell (leak, then its inputs)
#   tclsh char/kit/kit.tcl part CELL CORNER NETLIST EXTLOG DIR SHAPE PART
#       one of those runs (char/characterize.tcl's sweep_part), in
#       DIR/work_CORNER; make runs them side by side
#   tclsh char/kit/kit.tcl char CELL CORNER NETLIST EXTLOG DIR SHAPE
#       the kit's CELL characterized at CORNER by char/characterize.tcl
#       from those runs (its -parts mode): DIR/CORNER.data (a data dict as
#       characterize.tcl writes).  EXTLOG is Magic's log of the
#       extraction: the cell must have been read from
#       $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag
#   tclsh char/kit/kit.tcl report OUT.md NOTE PEX... DATA...
#       the report from every kit cell's extraction (build/kit/<cell>/
#       <cell>.pex.spice: where it was read and its ports are checked) and
#       the data files (Gaddra cells' build/char/<cell>/<corner>.data and
#       the kit cells'); NOTE names the command that ran it
#   tclsh char/kit/kit.tcl check COMMITTED.md REGENERATED.md
#       every figure of the regenerated report within kit::tol of the
#       committed one, every row and section in both; one line
#       "kit<TAB>-<TAB>pass|fail<TAB>reason"
#
# The kit cells are registered with the characterizer in this process only
# (char::register, char/common.tcl), so that the procedures it reads cell
# facts with (char::cellinfo, char::cdl_ports, char::pex_netlist,
# char::area) answer for them: ports from the extracted subckt line, each
# supply and body port connected through char::supply (VPWR to the bench's
# VVDD source, VPB to its VDD source, VGND and VNB to ground).  Nothing of
# the kit is copied into the repository; every output goes under build/.  Total-dose behaviour was not simulated; no
# radiation or silicon results are claimed.
set kit_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $kit_dir] common.tcl]

namespace eval kit {
    variable dir $::kit_dir
    variable root [file dirname [file dirname $::kit_dir]]
    # Gaddra cell -> the kit cell it is compared with, in the report's order
    variable pairs {
        gad_inv_x1 sky130_fd_sc_hd__inv_1
        gad_ha_x1  sky130_fd_sc_hd__ha_1
        gad_fa_x1  sky130_fd_sc_hd__fa_1
    }
    # the kit cells as the characterizer needs them: inputs, outputs and
    # each output's function (Liberty syntax; the characterizer checks it
    # against the extracted netlist's operating points)
    variable cells {
        sky130_fd_sc_hd__inv_1 {{A} {Y} {Y {!A}}}
        sky130_fd_sc_hd__ha_1  {{A B} {COUT SUM} {COUT {A&B} SUM {A^B}}}
        sky130_fd_sc_hd__fa_1  {{A B CIN} {COUT SUM} {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {A^B^CIN}}}
    }
    # the kit cells' supply and body ports (char::supply connects them:
    # VPWR, the pull-ups' supply, to the bench's VVDD source; VPB, the
    # n-well, to its VDD source, so that both sources' energy and leakage
    # are counted as for Gaddra's VVDD and VDD; VGND and VNB to ground)
    variable supplies {VPWR VPB VGND VNB}
    # kit cells not characterized yet, and why: the report gives their area
    # and says that their other figures wait.  Take a cell off this list
    # when what it waits for is there.
    # fa_1: char/characterize.tcl's operating points on its extraction fail
    # the characterizer's 1% Kirchhoff check at tt in three of its states
    # with A = 1 (A&B&!CIN, A&!B&CIN, A&!B&!CIN: the sources sum to 1.2% to
    # 1.4% of the largest, at gmin 1e-18 S and 1e-20 S alike); ss passes.
    variable waiting {
        sky130_fd_sc_hd__fa_1 {operating points that pass char/characterize.tcl's 1% Kirchhoff check at tt (in three states with A = 1 the source currents sum to 1.2% to 1.4% of the largest)}
    }
    # Gaddra cells not drawn yet, and where they come from
    variable planned {
        gad_ha_x1 {gad_ha_x1, drawn on branch h-layout}
        gad_fa_x1 {gad_fa_x1, not drawn yet}
    }
    variable corners {tt ss}
    # the §7.6 point
    variable slew76 0.0531329
    variable load76 0.003395301
    # Reference figures quoted from issue 7 ("measured on this machine on
    # the kit's own cells: extracted by Magic from the kit's layouts (C
    # only), combined models at tt, 0.1224745 ns linear ramp, 5 fF load"):
    # area um^2, worst delay ps
    variable issue_slew 0.1224745
    variable issue_load 0.005
    variable issue {
        sky130_fd_sc_hd__inv_1 {3.754 110}
        sky130_fd_sc_hd__ha_1  {12.51 337}
        sky130_fd_sc_hd__fa_1  {20.02 625}
    }
    # a rerun must give every figure within this fraction of the committed one
    variable tol 0.01
    # the one statement every report makes (gad::dose, signoff/lib.tcl)
    variable dose $::gad::dose
}

# ---------------------------------------------------------------- where the kit's cells are read
# kit::mag_dir -- where Magic must read the kit's cells (facts measured on
# this machine: addpath that folder, then load the cell)
proc kit::mag_dir {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    return [file normalize [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]]
}
proc kit::is_kit {cell} { return [string match sky130_fd_sc_hd__* $cell] }

# kit::read_from log cell -- the folder Magic read CELL from, by the one line
# "Cell CELL read from path P" of its log; none or several fail
proc kit::read_from {log cell} {
    set text [char::readfile $log]
    set hits [regexp -all -inline -line "^Cell [string map {. \\.} $cell] read from path (\\S+)\\s*\$" $text]
    if {[llength $hits] != 2} {
        error "$log: [expr {[llength $hits] / 2}] lines 'Cell $cell read from path ...', want one"
    }
    return [file normalize [lindex $hits 1]]
}

# kit::check_source cell log -- the extraction read a kit cell where the kit
# keeps it, and a project cell from the project's build folder
proc kit::check_source {cell log} {
    variable root
    set from [read_from $log $cell]
    if {[is_kit $cell]} {
        set want [mag_dir]
    } else {
        set want [file normalize [file join $root build $cell]]
    }
    if {$from ne $want} { error "$cell was read from $from, not from $want" }
    return $from
}

# kit::tree ?exclude...? -> the commit the run is made on, and "with
# uncommitted changes" when a tracked file other than the EXCLUDEd reports
# differs from it
proc kit::tree {args} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { return "unknown (not a git tree)" }
    set ex {}
    foreach f $args { lappend ex ":(exclude)$f" }
    set st [exec git -C $root status --porcelain --untracked-files=no -- . {*}$ex]
    return [expr {$st eq "" ? $commit : "$commit with uncommitted changes"}]
}

proc kit::ngspice_version {} {
    if {[catch {exec ngspice -v} out]} { set out [string trim $out] }
    if {[regexp {ngspice-(\S+)} $out -> v]} { return $v }
    error "cannot read ngspice's version"
}

# kit::copied_files root files -> the files among FILES (relative to ROOT)
# that are kit files: equal byte for byte to one of the compared kit
# cells' own files under libs.ref (mag/ and maglef/), or named like a kit
# file
proc kit::copied_files {root files} {
    variable cells
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set sizes [dict create]
    foreach c [dict keys $cells] {
        # per cell, the kit holds a layout (mag/) and for some an abstract (maglef/)
        set kf [glob -nocomplain [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd * $c.*]]
        if {![llength $kf]} { error "the kit's $c files are not where they should be" }
        foreach k $kf { dict lappend sizes [file size $k] $k }
    }
    set bad {}
    foreach f $files {
        set p [file join $root $f]
        set same {}
        if {[file isfile $p] && [dict exists $sizes [file size $p]]} {
            set h [open $p rb]; set a [read $h]; close $h
            foreach k [dict get $sizes [file size $p]] {
                set h [open $k rb]; set b [read $h]; close $h
                if {$a eq $b} { lappend same $k }
            }
        }
        if {[llength $same]} {
            lappend bad "$f (equal to [join $same {, }])"
        } elseif {[string match -nocase sky130_fd_* [file tail $f]]} {
            lappend bad "$f (named like a kit file)"
        }
    }
    return $bad
}

# ---------------------------------------------------------------- registering a kit cell
# kit::ports cell netlist -- the ports of the extracted subckt line; they
# must be the cell's inputs, outputs and the four supply and body ports
proc kit::ports {cell netlist} {
    variable cells; variable supplies
    if {![dict exists $cells $cell]} { error "kit: '$cell' is not one of the kit cells compared ([dict keys $cells])" }
    lassign [dict get $cells $cell] inputs outputs
    set ports [char::subckt_ports $netlist $cell]
    set want [lsort [concat $inputs $outputs $supplies]]
    if {[lsort $ports] ne $want} { error "$netlist: $cell has ports ($ports), want ($want)" }
    return $ports
}

# kit::register cell netlist -- the kit's CELL made known to the
# characterizer in this process (char::register): its description from
# kit::cells, its extraction, its area from the kit's own .mag; the ports
# are checked first
proc kit::register {cell netlist} {
    variable cells
    lassign [dict get $cells $cell] inputs outputs functions
    ports $cell $netlist
    char::register $cell logic $inputs $outputs $functions [file normalize $netlist] [area $cell]
}

# kit::area cell -- a kit cell's area in um^2 from the abutment box of the
# kit's own .mag, read where the kit keeps it (char::mag_area, the
# procedure char::area uses on the project's cells)
proc kit::area {cell} {
    return [char::mag_area [file join [mag_dir] $cell.mag]]
}

# kit::setup cell netlist extlog -- the checks before any run of a kit
# cell (not waiting, read where the kit keeps it), the characterizer
# loaded and the cell registered
proc kit::setup {cell netlist extlog} {
    variable waiting
    if {[dict exists $waiting $cell]} { error "$cell waits for [dict get $waiting $cell]" }
    check_source $cell $extlog
    uplevel #0 [list source [file join $::char_dir characterize.tcl]]
    register $cell $netlist
}

# kit::parts cell -- the characterizer's runs of a kit cell (sweep_parts of
# char/characterize.tcl: "leak", then per input one run, or one per input
# transition).  Their names depend only on the description that
# char::cellinfo gives (make asks for them before the cell is extracted,
# so before it can be registered): this process, which runs nothing, gives
# char::cellinfo the kit cell's description for this one question.
proc kit::parts {cell} {
    variable cells
    uplevel #0 [list source [file join $::char_dir characterize.tcl]]
    lassign [dict get $cells $cell] inputs outputs functions
    dict set ::char::cells $cell [dict create kind logic inputs $inputs outputs $outputs functions $functions]
    return [::sweep_parts $cell]
}

# kit::part cell corner netlist extlog dir shape part -- one of them
proc kit::part {cell corner netlist extlog dir shape part} {
    setup $cell $netlist $extlog
    set work [file join $dir work_$corner]
    file mkdir $work
    ::sweep_part $cell $corner $work [::read_shape $shape $corner] $part
}

# kit::run cell corner netlist extlog dir shape -- characterize a kit cell
# from its runs (characterize.tcl's -parts mode): DIR/CORNER.data, and the
# characterizer's report of where each worst value came from in
# DIR/CORNER.worst.txt
proc kit::run {cell corner netlist extlog dir shape} {
    setup $cell $netlist $extlog
    set work [file join $dir work_$corner]
    set data [::characterize $cell $corner $work $shape 1]
    dict set data read_from [read_from $extlog $cell]
    char::writefile [file join $dir $corner.data] "$data\n"
    if {[dict exists $data report]} {
        char::writefile [file join $dir $corner.worst.txt] "[join [dict get $data report] \n]\n$::gad::dose\n"
    }
    return $data
}

# ---------------------------------------------------------------- figures of one cell
# kit::greatest table slews loads -> {value slew load}: the largest entry
# of a table (rows: input transitions, columns: loads) and where it is
proc kit::greatest {table slews loads} {
    set best {}
    foreach row $table s $slews {
        if {[llength $row] != [llength $loads]} { error "table row of [llength $row] entries for [llength $loads] loads" }
        foreach v $row c $loads {
            if {![string is double -strict $v]} { error "table entry '$v' is not a number" }
            if {$best eq {} || $v > [lindex $best 0]} { set best [list $v $s $c] }
        }
    }
    if {$best eq {} || [llength $table] != [llength $slews]} { error "table of [llength $table] rows for [llength $slews] input transitions" }
    return $best
}

# kit::at table slews loads s c -> the entry at index point (s, c)
proc kit::at {table slews loads s c} {
    set i [lsearch -exact -real $slews $s]
    set j [lsearch -exact -real $loads $c]
    if {$i < 0 || $j < 0} { error "no point ($s ns, $c pF) in the table's indices" }
    return [lindex $table $i $j]
}

# kit::at_load table slews loads s c -> the entry at input transition S
# (an index) and load C, linear in load between the two loads around C
proc kit::at_load {table slews loads s c} {
    set i [lsearch -exact -real $slews $s]
    if {$i < 0} { error "no input transition $s ns in the indices" }
    for {set j 0} {$j < [llength $loads] - 1} {incr j} {
        set c0 [lindex $loads $j]; set c1 [lindex $loads $j+1]
        if {$c >= $c0 && $c <= $c1} {
            set v0 [lindex $table $i $j]; set v1 [lindex $table $i $j+1]
            return [expr {$v0 + ($v1 - $v0) * ($c - $c0) / ($c1 - $c0)}]
        }
    }
    error "load $c pF outside the indices"
}

# kit::arcs inputs outputs functions -> the timing groups a cell has, from
# its function: {pin out sense state} per group, sense positive_unate or
# negative_unate (a non-unate input gives one group of each sense), state
# the side inputs' values of the first vector that sensitizes the group
# (Gray order of char::vectors, the one a unate arc of char/characterize.tcl
# on main is simulated at), written as a Liberty `when` ("B&!CIN"), "-"
# when there is no side input
proc kit::arcs {inputs outputs functions} {
    set vecs [char::vectors [llength $inputs]]
    set out {}
    foreach o $outputs {
        foreach p $inputs {
            set i [lsearch -exact $inputs $p]
            set first [dict create]
            foreach v $vecs {
                if {[lindex $v $i] != 0} continue
                set up [lreplace $v $i $i 1]
                set o0 [char::feval [dict get $functions $o] $inputs $v]
                set o1 [char::feval [dict get $functions $o] $inputs $up]
                if {$o1 == $o0} continue
                set sense [expr {$o1 > $o0 ? "positive_unate" : "negative_unate"}]
                if {[dict exists $first $sense]} continue
                set st {}
                foreach q $inputs b $v { if {$q ne $p} { lappend st [expr {$b ? $q : "!$q"}] } }
                dict set first $sense [expr {[llength $st] ? [join $st &] : "-"}]
            }
            foreach sense {positive_unate negative_unate} {
                if {[dict exists $first $sense]} { lappend out [list $p $o $sense [dict get $first $sense]] }
            }
        }
    }
    return $out
}

# kit::states inputs -> the leakage states' names as the characterizer
# writes them ("!A&B"), in char::vectors' order
proc kit::states {inputs} {
    set out {}
    foreach v [char::vectors [llength $inputs]] {
        set w {}
        foreach p $inputs b $v { lappend w [expr {$b ? $p : "!$p"}] }
        lappend out [join $w &]
    }
    return $out
}

# kit::short sense -> pos / neg
proc kit::short {sense} { return [string range $sense 0 2] }

# kit::figures data -> dict key -> {value note}: every figure the report
# gives for one cell at one corner from its characterization data.  Keys
# are the report's row names.  Times in ps, energies in fJ, leakage in pW,
# capacitance in fF.  A timing group or leakage state that the function
# has and the data lacks fails.
proc kit::figures {data} {
    variable slew76; variable load76
    set slews [dict get $data slews]
    set loads [dict get $data loads]
    set inputs [dict get $data inputs]
    set out [dict create]
    foreach g [arcs $inputs [dict get $data outputs] [dict get $data functions]] {
        lassign $g p o sense state
        set hits [lmap a [dict get $data arcs] {
            expr {[dict get $a pin] eq $p && [dict get $a out] eq $o && [dict get $a sense] eq $sense ? $a : [continue]}
        }]
        if {[llength $hits] != 1} { error "[dict get $data cell] [dict get $data corner]: [llength $hits] timing groups $p->$o $sense, want one" }
        set a [lindex $hits 0]
        foreach edge {rise fall} {
            set tag "$p->$o [short $sense] $edge"
            foreach {kind name unit scale} [list cell_$edge delay ps 1e3 ${edge}_transition transition ps 1e3 ${edge}_power "internal energy" fJ 1e3] {
                set t [dict get $a $kind]
                set v [expr {[at $t $slews $loads $slew76 $load76] * $scale}]
                dict set out "$tag $name at the 7.6 point ($unit)" [list $v [state_at $a $kind $state $slews $loads $slew76 $load76] {}]
                lassign [greatest $t $slews $loads] w ws wc
                dict set out "$tag $name, greatest over the table ($unit)" \
                    [list [expr {$w * $scale}] [state_at $a $kind $state $slews $loads $ws $wc] "at [char::fmt $ws] ns, [char::fmt $wc] pF"]
            }
        }
    }
    set leak [dict create]
    foreach l [dict get $data leakage] { dict set leak [lindex $l 0] [lindex $l 1] }
    foreach s [states $inputs] {
        if {![dict exists $leak $s]} { error "[dict get $data cell] [dict get $data corner]: no leakage for state $s" }
        dict set out "leakage $s (pW)" [list [expr {[dict get $leak $s] * 1e3}] - {}]
    }
    dict set out "leakage, mean of the states (pW)" [list [expr {[dict get $data cell_leakage] * 1e3}] - {}]
    foreach p $inputs {
        dict set out "pin $p capacitance (fF)" [list [expr {[dict get $data pins $p capacitance] * 1e3}] - {}]
    }
    return $out
}

# kit::state_at arc kind state slews loads s c -- the side-input state that
# gave the arc's KIND entry at (s, c): where the characterizer takes each
# entry as the worst over the sensitizing states, it keeps a table of them
# (the arc's "worst" dict: kind -> rows of states); else STATE, the one
# state the arc was simulated at
proc kit::state_at {a kind state slews loads s c} {
    if {![dict exists $a worst $kind]} { return $state }
    return [at [dict get $a worst $kind] $slews $loads $s $c]
}

# kit::rows inputs outputs functions -> the report's row names of a cell,
# from its function alone (so that a cell without data has the same rows)
proc kit::rows {inputs outputs functions} {
    set out {}
    foreach g [arcs $inputs $outputs $functions] {
        lassign $g p o sense
        foreach edge {rise fall} {
            set tag "$p->$o [short $sense] $edge"
            foreach {name unit} {delay ps transition ps "internal energy" fJ} {
                lappend out "$tag $name at the 7.6 point ($unit)" "$tag $name, greatest over the table ($unit)"
            }
        }
    }
    foreach s [states $inputs] { lappend out "leakage $s (pW)" }
    lappend out "leakage, mean of the states (pW)"
    foreach p $inputs { lappend out "pin $p capacitance (fF)" }
    return $out
}

# kit::issue_delay data -> {value arc}: the greatest delay over every
# timing group and edge at kit::issue_slew and kit::issue_load (linear in
# load between the two loads around it), ps
proc kit::issue_delay {data} {
    variable issue_slew; variable issue_load
    set best {}
    foreach a [dict get $data arcs] {
        foreach edge {rise fall} {
            set v [expr {1e3 * [at_load [dict get $a cell_$edge] [dict get $data slews] [dict get $data loads] $issue_slew $issue_load]}]
            if {$best eq {} || $v > [lindex $best 0]} {
                set best [list $v "[dict get $a pin]->[dict get $a out] [short [dict get $a sense]] $edge"]
            }
        }
    }
    if {$best eq {}} { error "[dict get $data cell]: no timing group" }
    return $best
}

# ---------------------------------------------------------------- the report
proc kit::num {v} {
    set s [format %.4g $v]
    if {$s eq "-0"} { set s 0 }
    return $s
}
proc kit::ratio {a b} {
    if {![string is double -strict $a] || ![string is double -strict $b] || $b == 0} { return "-" }
    return [format %.3f [expr {double($a) / $b}]]
}

# kit::note gad kit -> a row's note from the two cells' {state where}
# (either empty when that cell waits): the side inputs' state that
# sensitizes the group ("-": none) and where in the table the figure lies,
# once when the two agree, else for each
proc kit::note {g k} {
    set parts {}
    foreach i {0 1} what {{sensitized by } {}} {
        set a [lindex $g $i]; set b [lindex $k $i]
        if {$a in {- {}} && $b in {- {}}} continue
        if {$g eq {} || $k eq {} || $a eq $b} {
            lappend parts "$what[expr {$a eq {} ? $b : $a}]"
        } else {
            lappend parts "Gaddra $what$a, kit $what$b"
        }
    }
    return [join $parts "; "]
}

# kit::report datafiles ?note? -> the report's Markdown text
proc kit::report {files {note {}}} {
    variable pairs; variable cells; variable waiting; variable planned; variable corners
    variable issue; variable issue_slew; variable issue_load; variable slew76; variable load76; variable dose
    # every kit cell's extraction (NAME.pex.spice, Magic's log ext_pex.log
    # beside it): read where the kit keeps it, with the expected ports;
    # then the data files, by cell and corner
    set data [dict create]
    set extracted {}
    foreach f $files {
        if {[string match *.pex.spice $f]} {
            set c [file rootname [file rootname [file tail $f]]]
            check_source $c [file join [file dirname $f] ext_pex.log]
            ports $c $f
            lappend extracted $c
            continue
        }
        set d [string trim [char::readfile $f]]
        foreach k {cell corner area} { if {[catch {dict get $d $k}]} { error "$f: not a characterization data file (no $k)" } }
        if {[dict exists $data [dict get $d cell] [dict get $d corner]]} { error "two data files of [dict get $d cell] at [dict get $d corner]" }
        dict set data [dict get $d cell] [dict get $d corner] $d
    }
    foreach c [dict keys $cells] {
        if {$c ni $extracted} { error "no extraction of $c given" }
    }
    set t "# The Gaddra cells beside the kit's sky130_fd_sc_hd cells\n\n"
    append t "Run: `[expr {$note eq {} ? {make kit-compare} : $note}]` on the tree of commit [tree char/kit_compare.md]\n"
    append t "(ngspice [ngspice_version], one thread per run; written by `char/kit/kit.tcl`).\n\n"
    append t "$dose\n\n"
    append t "Gaddra specification §7.1.  Every figure comes from one bench, the project's characterizer\n"
    append t "`char/characterize.tcl`, with the same input-edge shape (a gad_inv_x1 edge rescaled to each\n"
    append t "20%-80% index), table indices (§7.4), loads, thresholds (§7.2) and corners (tt: section tt,\n"
    append t "25 C, 1.8 V; ss: section ss, 100 C, 1.6 V), the kit's combined models, each cell on its own\n"
    append t "Magic extraction with R and C by `signoff/extract.tcl` in pex mode.  The Gaddra cells are read\n"
    append t "from `build/<cell>`; the kit's cells by Magic where the kit keeps them\n"
    append t "(`\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag`), extraction output in `build/kit/` only;\n"
    append t "no kit file is in the repository.  The kit cells' VPWR is on the bench's VVDD source, VPB on\n"
    append t "its VDD source, VGND and VNB on ground: internal energy and leakage count both supply sources\n"
    append t "for both libraries.  Gaddra cells run with VVDD at VDD (no header).\n\n"
    append t "Figures: delay 50%-50% (ps); output transition 20%-80% (ps); internal energy per output edge\n"
    append t "(fJ: supply energy less 0.5·C·V² of the load, so a falling edge can be negative); each at the\n"
    append t "§7.6 point (input transition [char::fmt $slew76] ns, load [char::fmt $load76] pF) and the greatest\n"
    append t "over the 5×5 table, with where it lies; per timing group (input->output, pos/neg =\n"
    append t "positive_unate/negative_unate) and output edge, with the side inputs' state that sensitizes\n"
    append t "it.  Leakage (pW) per input state and the mean of the states; input capacitance per pin (fF,\n"
    append t "§7.6 point).  ratio = Gaddra / kit.  A cell not yet characterized says what it waits for.\n"
    foreach {gad kc} $pairs {
        lassign [dict get $cells $kc] inputs outputs functions
        set rows [rows $inputs $outputs $functions]
        set gadok [dict exists $::char::cells $gad]
        set kitok [expr {![dict exists $waiting $kc]}]
        set gwait [expr {$gadok ? "" : "waits"}]
        set kwait [expr {$kitok ? "" : "waits"}]
        if {$gadok} {
            # the Gaddra cell's function must give the same rows as the kit cell's
            set gi [char::cellinfo $gad]
            set grows [rows [dict get $gi inputs] [dict get $gi outputs] [dict get $gi functions]]
            if {$grows ne $rows} { error "$gad and $kc do not have the same timing groups, states and pins" }
        }
        append t "\n## $gad beside $kc\n"
        if {!$gadok} {
            append t "\nThe Gaddra column waits for [dict get $planned $gad][expr {$kitok ? {; the kit's figures are given} : {}}].\n"
        }
        if {!$kitok} { append t "\nThe kit's column waits for [dict get $waiting $kc]; its area is given.\n" }
        # area: the same at every corner
        set ga [expr {$gadok ? [num [dict get [need $data $gad tt] area]] : $gwait}]
        set ka [num [area $kc]]
        if {$kitok} {
            set kd [need $data $kc tt]
            if {abs([dict get $kd area] - [area $kc]) > 1e-9} { error "$kc: the data's area differs from the .mag's" }
        }
        append t "\n### area\n\n| figure | $gad | $kc | ratio | note |\n|---|---|---|---|---|\n"
        append t "| area (um2) | $ga | $ka | [ratio $ga $ka] | abutment box (FIXED_BBOX) of each .mag |\n"
        if {!$gadok && !$kitok} {
            append t "\nNo figure at tt or ss yet: both columns wait.\n"
            continue
        }
        foreach corner $corners {
            set gf [expr {$gadok ? [figures [need $data $gad $corner]] : {}}]
            set kf [expr {$kitok ? [figures [need $data $kc $corner]] : {}}]
            append t "\n### $corner\n\n| figure | $gad | $kc | ratio | note |\n|---|---|---|---|---|\n"
            foreach r $rows {
                set gv $gwait; set kv $kwait; set g {}; set k {}
                if {$gadok} { set g [lassign [dict get $gf $r] gv]; set gv [num $gv] }
                if {$kitok} { set k [lassign [dict get $kf $r] kv]; set kv [num $kv] }
                append t "| $r | $gv | $kv | [ratio $gv $kv] | [note $g $k] |\n"
            }
        }
    }
    # the issue's reference figures, from another bench
    append t "\n## The kit's cells against issue 7's reference figures\n\n"
    append t "Issue 7 quotes figures measured on another bench: the kit's cells extracted by Magic with C\n"
    append t "only, a linear input ramp of [char::fmt $issue_slew] ns, a 5 fF load, at tt.  This bench differs: R and\n"
    append t "C extraction (facts measured on this machine: R adds about 17% to inv_1's FO4 delay), a\n"
    append t "gate-shaped input edge of the same 20%-80% time, and 5 fF lies between two load indices, so the\n"
    append t "figure below is linear in load between [char::fmt 0.003395301] and [char::fmt 0.008847744] pF at input transition\n"
    append t "[char::fmt $issue_slew] ns: the greatest over every timing group and edge.  The areas are the same figure.\n\n"
    append t "| figure | issue 7 | this bench | ratio | note |\n|---|---|---|---|---|\n"
    foreach {gad kc} $pairs {
        lassign [dict get $issue $kc] ia id
        set ka [num [area $kc]]
        append t "| $kc area (um2) | $ia | $ka | [ratio $ka $ia] | |\n"
        if {[dict exists $waiting $kc]} {
            append t "| $kc worst delay (ps) | $id | waits | - | waits for [dict get $waiting $kc] |\n"
        } else {
            lassign [issue_delay [need $data $kc tt]] v arc
            append t "| $kc worst delay (ps) | $id | [num $v] | [ratio [num $v] $id] | $arc |\n"
        }
    }
    append t "\n`make kit-compare` reruns every figure and fails unless each is within [expr {round($kit::tol * 100)}]% of this file\n"
    append t "(`make kit-compare-update` rewrites it).  $dose\n"
    return $t
}

# kit::need data cell corner -- the data dict of cell at corner; missing fails
proc kit::need {data cell corner} {
    if {![dict exists $data $cell $corner]} { error "no characterization data of $cell at $corner" }
    return [dict get $data $cell $corner]
}

# ---------------------------------------------------------------- reading and comparing reports
# kit::parse text -> dict "section / figure" -> list of the row's cells
# after the figure's name.  The report must name its run, make the dose
# statement, and hold every table with the header | figure | A | B |
# ratio | note | and rows of five cells, the three middle ones a number,
# "waits" or "-"; anything else fails.
proc kit::parse {text} {
    variable dose
    if {![regexp -line {^Run: `[^`]+` on the tree of commit \S+} $text]} { error "report: no 'Run:' line naming the run" }
    if {[string first $dose $text] < 0} { error "report: no statement '$dose'" }
    set out [dict create]
    set h2 {}; set h3 {}
    set state text
    foreach line [split $text \n] {
        if {[regexp {^## (.+)$} $line -> h2]} { set h3 {}; set state text; continue }
        if {[regexp {^### (.+)$} $line -> h3]} { set state text; continue }
        if {[string index $line 0] ne "|"} {
            if {$state eq "table" && [string trim $line] ne ""} { error "report: '$line' right after a table" }
            set state text
            continue
        }
        if {![regexp {^\|(.*)\|$} $line -> body]} { error "report: table line '$line' does not end with |" }
        set cells [lmap c [split $body |] {string trim $c}]
        if {[llength $cells] != 5} { error "report: row '$line' has [llength $cells] cells, want 5" }
        switch -- $state {
            text {
                if {[lindex $cells 0] ne "figure" || [lindex $cells 3] ne "ratio" || [lindex $cells 4] ne "note"} {
                    error "report: table header '$line'"
                }
                set state sep
                set sec "$h2 / $h3"
                dict set out "$sec / header" [lrange $cells 1 2]
            }
            sep {
                if {$line ne "|---|---|---|---|---|"} { error "report: table separator '$line'" }
                set state table
            }
            table {
                set key "$sec / [lindex $cells 0]"
                if {[dict exists $out $key]} { error "report: row '$key' twice" }
                foreach c [lrange $cells 1 3] {
                    if {![string is double -strict $c] && $c ni {waits -}} {
                        error "report: row '$key': '$c' is not a number, 'waits' or '-'"
                    }
                }
                dict set out $key [lrange $cells 1 end]
            }
        }
    }
    if {![dict size $out]} { error "report: no table" }
    return $out
}

# kit::compare committed regenerated -> list of problems: a section or row
# of one that the other lacks, a number more than kit::tol of the
# regenerated value away, any other cell not equal
proc kit::compare {committed regenerated} {
    variable tol
    set a [parse $committed]
    set b [parse $regenerated]
    set p {}
    foreach k [dict keys $b] { if {![dict exists $a $k]} { lappend p "$k: missing from the committed report" } }
    foreach k [dict keys $a] { if {![dict exists $b $k]} { lappend p "$k: missing from the regenerated report" } }
    foreach k [dict keys $b] {
        if {![dict exists $a $k]} continue
        foreach x [dict get $a $k] y [dict get $b $k] col {1 2 ratio note} {
            if {[string is double -strict $x] && [string is double -strict $y]} {
                if {abs($x - $y) > $tol * abs($y)} {
                    lappend p "$k ($col): committed $x, regenerated $y (more than [expr {round($tol * 100)}]% apart)"
                }
            } elseif {$x ne $y} {
                lappend p "$k ($col): committed '$x', regenerated '$y'"
            }
        }
    }
    return $p
}

if {[info script] eq $argv0} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        all { puts [dict keys $kit::cells] }
        cells {
            puts [lmap c [dict keys $kit::cells] { expr {[dict exists $kit::waiting $c] ? [continue] : $c} }]
        }
        gad {
            puts [lmap {g k} $kit::pairs { expr {[dict exists $::char::cells $g] ? $g : [continue]} }]
        }
        parts {
            if {[llength $argv] != 2} { puts stderr "usage: kit.tcl parts CELL"; exit 2 }
            puts [kit::parts [lindex $argv 1]]
        }
        part {
            if {[llength $argv] != 8} { puts stderr "usage: kit.tcl part CELL CORNER NETLIST EXTLOG DIR SHAPE PART"; exit 2 }
            lassign $argv - cell corner netlist extlog dir shape part
            set t0 [clock milliseconds]
            if {[catch {kit::part $cell $corner $netlist $extlog $dir $shape $part} err]} { gad::verdict kit $cell fail "$corner $part: $err" }
            puts "kit\t$cell\tpass\t$corner $part: run in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
        }
        char {
            if {[llength $argv] != 7} { puts stderr "usage: kit.tcl char CELL CORNER NETLIST EXTLOG DIR SHAPE"; exit 2 }
            lassign $argv - cell corner netlist extlog dir shape
            set out [file join $dir $corner.data]
            file delete -force $out
            if {[catch {kit::run $cell $corner $netlist $extlog $dir $shape} err]} { gad::verdict kit $cell fail "$corner: $err" }
            puts "kit\t$cell\tpass\t$corner: $out"
        }
        report {
            if {[llength $argv] < 4} { puts stderr "usage: kit.tcl report OUT.md NOTE PEX... DATA..."; exit 2 }
            set out [lindex $argv 1]
            set note [lindex $argv 2]
            if {[catch {
                set text [kit::report [lrange $argv 3 end] $note]
                kit::parse $text
                char::writefile $out $text
            } err]} { gad::verdict kit - fail $err }
            puts "kit\t-\tpass\treport $out"
        }
        check {
            if {[llength $argv] != 3} { puts stderr "usage: kit.tcl check COMMITTED.md REGENERATED.md"; exit 2 }
            lassign $argv - a b
            if {[catch {set p [kit::compare [char::readfile $a] [char::readfile $b]]} err]} { gad::verdict kit - fail $err }
            if {[llength $p]} { gad::verdict kit - fail [join $p "; "] }
            gad::verdict kit - pass "every figure of $b within [expr {round($kit::tol * 100)}]% of $a, every row and section in both"
        }
        default { puts stderr "usage: kit.tcl all|cells|gad|parts|part|char|report|check ..."; exit 2 }
    }
}
