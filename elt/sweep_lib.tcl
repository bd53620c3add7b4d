# The ELT sweep's readers and its report (Gaddra specification §5.3),
# used by elt/sweep_report.tcl and tests/test_elt.tcl.  Plain tclsh.
# Every reader fails (error, naming the file and what is wrong) on a
# missing file, an unparsed line or a missing value: nothing is taken as
# zero or skipped.

namespace eval sweep {
    # the report's table columns, in order
    variable columns {shape inner_um L_um arm_um W_magic_um W_laplace_um W_proc_um proc/magic proc/laplace}
    # the numeric columns that a rerun is compared on
    variable numeric {W_magic_um W_laplace_um W_proc_um proc/magic proc/laplace}
    # the report's sections, in order
    variable sections {{## Geometries} {## Misses beyond 3%} {## DRC}}
    # the agreement limit of §5.3
    variable limit 0.03
}

# sweep::span VALUES -> {least greatest} of a non-empty list of numbers
proc sweep::span {values} {
    if {![llength $values]} { error "sweep::span: no value" }
    set lo [lindex $values 0]; set hi $lo
    foreach v $values {
        num "sweep::span" $v
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
    }
    return [list $lo $hi]
}

proc sweep::slurp {file} {
    if {![file isfile $file]} { error "no file $file" }
    set f [open $file]; set t [read $f]; close $f
    return $t
}

# sweep::num NAME TEXT -> TEXT when it is a plain decimal number, else an error
proc sweep::num {name text} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $text]} {
        error "$name: '$text' is not a number"
    }
    return $text
}

# sweep::name SHAPE DIN L ARM -> the geometry's name: the shape's first
# two letters and the three figures in hundredths of a micron
proc sweep::name {shape din L arm} {
    return [format "%s_d%03d_l%03d_a%03d" [string range $shape 0 1] \
                [expr {round($din * 100)}] [expr {round($L * 100)}] [expr {round($arm * 100)}]]
}

# sweep::read_list FILE -> list of dicts {name shape din L arm line}
proc sweep::read_list {file} {
    set out {}
    set n 0
    set seen {}
    foreach line [split [slurp $file] \n] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[llength $line] != 5} { error "$file line $n: want NAME SHAPE INNER_UM L_UM ARM_UM, got '$line'" }
        lassign $line name shape din L arm
        if {$shape ni {square annular}} { error "$file line $n: shape '$shape' is not square or annular" }
        foreach {k v} [list inner $din L $L arm $arm] { num "$file line $n: $k" $v }
        if {$name in $seen} { error "$file line $n: geometry $name listed twice" }
        set want [name $shape $din $L $arm]
        if {$name ne $want} { error "$file line $n: the name $name does not say its geometry (want $want)" }
        lappend seen $name
        lappend out [dict create name $name shape $shape din $din L $L arm $arm line $n]
    }
    if {![llength $out]} { error "$file: no geometry" }
    return $out
}

# sweep::magic_wl FILE -> {w l}: the one nfet_01v8 of Magic's netlist
proc sweep::magic_wl {file} {
    set hits [regexp -all -inline -line {^X\S+ .*sky130_fd_pr__nfet_01v8 .*$} [slurp $file]]
    if {[llength $hits] != 1} { error "$file: [llength $hits] nfet_01v8 lines, want 1" }
    set line [lindex $hits 0]
    if {![regexp {\mw=(\S+)} $line -> w] || ![regexp {\ml=(\S+)} $line -> l]} { error "$file: no w= and l= in '$line'" }
    return [list [num "$file w" $w] [num "$file l" $l]]
}

# sweep::laplace_wl FILE -> the extrapolated W/L: laplace.py's lines are
# "grid <h_um> wl <W/L>" (two or more) and last "wl <W/L>"; any other line fails
proc sweep::laplace_wl {file} {
    set grids 0
    set wl {}
    set n 0
    foreach line [split [string trim [slurp $file]] \n] {
        incr n
        if {$wl ne {}} { error "$file line $n: a line after the final 'wl' line: '$line'" }
        if {[regexp {^grid (\S+) wl (\S+)$} $line -> h v]} {
            num "$file line $n grid" $h; num "$file line $n wl" $v
            incr grids
        } elseif {[regexp {^wl (\S+)$} $line -> v]} {
            set wl [num "$file line $n wl" $v]
        } else {
            error "$file line $n: not a laplace.py line: '$line'"
        }
    }
    if {$grids < 2} { error "$file: $grids grid lines, want two or more" }
    if {$wl eq {} || $wl <= 0} { error "$file: no final 'wl' line" }
    return $wl
}

# sweep::drc_report FILE TOOL -> list of {rule count} from a DRC report
# whose first line starts with TOOL: signoff/drc_magic.tcl's (magic_drc)
# or signoff/drc_klayout.tcl's (klayout_drc); the counts must add up to
# the report's total
proc sweep::drc_report {file tool} {
    set t [slurp $file]
    if {![regexp "(?n)^${tool}\t" $t] || ![regexp {(?n)^end$} $t]} { error "$file: not a whole $tool report" }
    set out {}
    set sum 0
    foreach {- n rule} [regexp -all -inline -line {^rule\t([0-9]+)\t([^\t]*)\t} $t] {
        lappend out [list $rule $n]
        incr sum $n
    }
    if {![regexp -line {^total\t([0-9]+)$} $t -> total] || $total != $sum} { error "$file: the rule counts do not add up to the total" }
    return $out
}
proc sweep::magic_drc {file} { return [drc_report $file magic_drc] }
proc sweep::klayout_drc {file} { return [drc_report $file klayout_drc] }

proc sweep::counts {list} {
    if {![llength $list]} { return "no error" }
    return [join [lmap rc $list {lassign $rc r n; format "%s %d" $r $n}] ", "]
}

# sweep::row G DIR -> dict of the table's columns for geometry G (a dict
# of read_list), from its files under DIR/<name>/ and the procedure
proc sweep::row {g dir} {
    set name [dict get $g name]
    set d [file join $dir $name]
    lassign [magic_wl [file join $d $name.spice]] wm lm
    set L [dict get $g L]
    if {abs($lm - $L) > 1e-6} { error "$name: Magic's L is $lm um, the drawn L $L um" }
    set wl [laplace_wl [file join $d laplace.txt]]
    set wlap [expr {$wl * $L}]
    set wp [elt::[dict get $g shape]_w [dict get $g din] $L [dict get $g arm]]
    return [dict create name $name shape [dict get $g shape] inner_um [dict get $g din] L_um $L arm_um [dict get $g arm] \
                W_magic_um [format %.4f $wm] W_laplace_um [format %.4f $wlap] W_proc_um [format %.4f $wp] \
                proc/magic [format %.4f [expr {$wp / $wm}]] proc/laplace [format %.4f [expr {$wp / $wlap}]] \
                magic_drc [counts [magic_drc [file join $d magic_drc.txt]]] \
                klayout_drc [counts [klayout_drc [file join $d klayout.txt]]]]
}

# sweep::misses ROWS -> list of {name comparison ratio}: every ratio
# further than the §5.3 limit from 1
proc sweep::misses {rows} {
    variable limit
    set out {}
    foreach r $rows {
        foreach c {proc/magic proc/laplace} {
            set v [dict get $r $c]
            if {abs($v - 1.0) > $limit + 1e-12} { lappend out [list [dict get $r name] $c $v] }
        }
    }
    return $out
}

proc sweep::miss_line {m} {
    lassign $m name c v
    return [format "- %s %s %.4f (%+.1f%%)" $name $c $v [expr {100.0 * ($v - 1.0)}]]
}

# sweep::report ROWS RUN -> the text of sweep.md
proc sweep::report {rows run} {
    variable columns
    lappend t "# ELT sweep (Gaddra specification §5.3)"
    lappend t ""
    lappend t "Generated by elt/sweep_report.tcl; do not edit.  $run"
    lappend t ""
    lappend t "W_magic_um: the nfet's w in Magic's extraction (signoff/extract.tcl, lvs mode)."
    lappend t "W_laplace_um: elt/laplace.py's extrapolated W/L of the drawn channel, times L."
    lappend t "W_proc_um: elt::square_w or elt::annular_w (elt/elt.tcl) of the listed geometry."
    lappend t "A geometry is drawn by elt/sweep_draw.tcl; elt/sweep.txt lists them."
    lappend t "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
    lappend t ""
    lappend t "## Geometries"
    lappend t ""
    lappend t "| [join $columns { | }] |"
    lappend t "|[string repeat ---| [llength $columns]]"
    foreach r $rows {
        lappend t "| [join [lmap c $columns {dict get $r $c}] { | }] |"
    }
    lappend t ""
    lappend t "## Misses beyond 3%"
    lappend t ""
    set ms [misses $rows]
    if {![llength $ms]} { lappend t "none" }
    foreach m $ms { lappend t [miss_line $m] }
    lappend t ""
    lappend t "## DRC"
    lappend t ""
    lappend t "Sweep geometries only, not cells: their errors are written here, not waived"
    lappend t "(Gaddra specification §5.4).  Magic drc(full) counts error boxes per rule;"
    lappend t "the kit's KLayout deck sky130A_mr.drc (signoff/drc_klayout.tcl) counts items per rule."
    lappend t ""
    lappend t "| name | Magic drc(full) | KLayout sky130A_mr.drc |"
    lappend t "|---|---|---|"
    foreach r $rows {
        lappend t "| [dict get $r name] | [dict get $r magic_drc] | [dict get $r klayout_drc] |"
    }
    return [join $t \n]\n
}

# sweep::parse TEXT -> dict name -> dict of the table's columns; fails on
# a missing section, a row with the wrong cells or a garbled number
proc sweep::parse {text} {
    variable columns; variable numeric; variable sections
    set at -1
    foreach s $sections {
        set i [string first "\n$s\n" "\n$text"]
        if {$i < 0} { error "the report has no section '$s'" }
        if {$i < $at} { error "the report's section '$s' is out of order" }
        set at $i
    }
    set rows [dict create]
    set in 0
    set header 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq [lindex $sections 0]} { set in 1; continue }
        if {[string match "## *" $line]} { set in 0; continue }
        if {!$in || ![string match "|*" $line]} continue
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[lindex $cells 0] eq "shape"} {
            if {$cells ne $columns} { error "line $n: the table's columns are '$cells', want '$columns'" }
            set header 1
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        if {!$header} { error "line $n: a table row before the header" }
        if {[llength $cells] != [llength $columns]} { error "line $n: [llength $cells] cells, want [llength $columns]" }
        set r [dict create]
        foreach c $columns v $cells { dict set r $c $v }
        if {[dict get $r shape] ni {square annular}} { error "line $n: shape '[dict get $r shape]'" }
        foreach c [concat inner_um L_um arm_um $numeric] { num "line $n $c" [dict get $r $c] }
        set name [name {*}[lmap c {shape inner_um L_um arm_um} {dict get $r $c}]]
        dict set r name $name
        if {[dict exists $rows $name]} { error "line $n: row $name twice" }
        dict set rows $name $r
    }
    if {!$header} { error "the report has no table header" }
    if {![dict size $rows]} { error "the report's table has no row" }
    return $rows
}

# sweep::compare OLD NEW TOL -> list of problems (empty when every row of
# each is in the other, and every numeric column agrees within TOL,
# relative to OLD); a row is known by its geometry (sweep::name)
proc sweep::compare {old new tol} {
    variable numeric
    set out {}
    foreach name [dict keys $old] {
        if {![dict exists $new $name]} { lappend out "$name: in the committed report, not in the rerun"; continue }
        set a [dict get $old $name]; set b [dict get $new $name]
        foreach c $numeric {
            set x [dict get $a $c]; set y [dict get $b $c]
            if {$x == 0 || abs($y - $x) / abs($x) > $tol} {
                lappend out [format "%s: %s %s committed, %s rerun (%+.2f%%)" $name $c $x $y \
                                 [expr {$x == 0 ? 0.0 : 100.0 * ($y - $x) / abs($x)}]]
            }
        }
    }
    foreach name [dict keys $new] {
        if {![dict exists $old $name]} { lappend out "$name: in the rerun, not in the committed report" }
    }
    return $out
}

# sweep::unmet_missing MISSES UNMETTEXT -> list of problems: each miss
# {name comparison ratio} must stand on UNMET.md in a row whose item
# column holds "ELT sweep miss <name> <comparison>" and whose section
# column cites §5.3; a row naming an ELT sweep miss that is not a miss is
# a problem too (it should come off the list)
proc sweep::unmet_missing {misses text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "|*" $line]} continue
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[llength $cells] != 3} continue
        lappend rows $cells
    }
    set out {}
    set want {}
    foreach m $misses {
        lassign $m name c v
        set key "ELT sweep miss $name $c"
        lappend want $key
        set ok 0
        foreach r $rows {
            lassign $r item sect
            if {[string first $key $item] >= 0 && [regexp {§5\.3(?![0-9])} $sect]} { set ok 1 }
        }
        if {!$ok} { lappend out "no UNMET.md row with item '$key' and section §5.3 ([miss_line $m])" }
    }
    foreach r $rows {
        if {[regexp {ELT sweep miss (\S+) (proc/\S+)} [lindex $r 0] -> name c]} {
            if {"ELT sweep miss $name $c" ni $want} { lappend out "UNMET.md row '[lindex $r 0]' names no miss of this sweep: take it off" }
        }
    }
    return $out
}
