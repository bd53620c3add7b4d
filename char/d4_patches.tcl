#!/usr/bin/env tclsh
# Writes the deliberate test bugs tests/patches/d4_*.patch (Gaddra
# specification §13.1 D4, §7.5, §7.7, §9.3, §9.4, §9.6): damaged copies of
# the committed Liberty files and Verilog model, of char/cells.tcl and
# char/liberty.tcl, and of gad_gr's extracted netlist (a build file: run
# `make CELL=gad_gr pex` first), made with `diff -u` against the real files.
# tests/test_char.tcl applies each to a copy (gadtest::copy) and expects the
# named check to fail.  A failure (a missing file, a damage that changes
# nothing, diff in trouble) writes no patch.  A patch's context holds table
# numbers, so after `make lib-update` changes the committed views, run
#   tclsh char/d4_patches.tcl
# again; the test "every d4 patch applies" fails until then.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# index of the first line at or after $from matching a glob pattern
proc find {lines pattern {from 0}} {
    for {set i $from} {$i < [llength $lines]} {incr i} {
        if {[string match $pattern [string trim [lindex $lines $i]]]} { return $i }
    }
    error "no line '$pattern' after line $from"
}

# the five values lines of the 5x5 table that opens at line $open:
# {first last}
proc table_rows {lines open} {
    set v [find $lines "values (*" $open]
    return [list $v [expr {$v + 4}]]
}

# change one number of a table: row r, column c (from 0) by a Tcl proc
proc table_entry {lines open r c fn} {
    lassign [table_rows $lines $open] v0
    set i [expr {$v0 + $r}]
    set line [lindex $lines $i]
    regexp {^(.*?")([^"]*)(".*)$} $line -> pre nums post
    set l [split $nums ,]
    set x [string trim [lindex $l $c]]
    set y [apply $fn $x]
    if {$c > 0} { set y " $y" }
    lset l $c $y
    return [lreplace $lines $i $i "$pre[join $l ,]$post"]
}

# swap the values of two tables (given their opening lines)
proc swap_tables {lines a b} {
    lassign [table_rows $lines $a] a0 a1
    lassign [table_rows $lines $b] b0 b1
    set va [lrange $lines $a0 $a1]
    set vb [lrange $lines $b0 $b1]
    if {$a0 < $b0} {
        set lines [lreplace $lines $b0 $b1 {*}$va]
        set lines [lreplace $lines $a0 $a1 {*}$vb]
    } else {
        set lines [lreplace $lines $a0 $a1 {*}$vb]
        set lines [lreplace $lines $b0 $b1 {*}$va]
    }
    return $lines
}

proc cell_line {lines cell} { return [find $lines "cell ($cell) \{"] }

set tt lib/gaddra__tt_025C_1v80.lib
set ss lib/gaddra__ss_100C_1v60.lib
set P_row 2 ;# 0.1224745 ns, the middle input transition
set P_col 2 ;# 0.008847744 pF, the middle load

# name file {header lines} body (lines -> lines)
set patches [list \
  d4_liberty_delay_halved $tt {
    "Deliberate test bug (Gaddra specification §13.1, D4): halves one delay of"
    "the committed tt Liberty, gad_inv_x1 cell_fall at input transition"
    "0.1224745 ns and load 0.008847744 pF.  tests/test_char.tcl applies it to a"
    "copy and expects the Liberty check (char/libcheck.tcl) to fail on it."
  } {
    set o [find $lines "cell_fall (*" [cell_line $lines gad_inv_x1]]
    table_entry $lines $o $::P_row $::P_col {x {format %.7g [expr {$x / 2.0}]}}
  } \
  d4_indep_cell_fall_doubled_ss $ss {
    "Deliberate test bug (Gaddra specification §7.7, §9.4): doubles one delay of"
    "the committed ss Liberty only, gad_inv_x1 cell_fall at 0.1224745 ns and"
    "0.008847744 pF; the tt file is left right.  tests/test_char.tcl expects the"
    "independent bench (char/indep/compare.tcl) to fail on the ss corner alone."
  } {
    set o [find $lines "cell_fall (*" [cell_line $lines gad_inv_x1]]
    table_entry $lines $o $::P_row $::P_col {x {format %.7g [expr {$x * 2.0}]}}
  } \
  d4_indep_rise_fall_swapped $tt {
    "Deliberate test bug (Gaddra specification §7.7): swaps the values of"
    "gad_inv_x1's cell_rise and cell_fall tables in the committed tt Liberty."
    "tests/test_char.tcl expects the independent bench to fail on it."
  } {
    set c [cell_line $lines gad_inv_x1]
    swap_tables $lines [find $lines "cell_rise (*" $c] [find $lines "cell_fall (*" $c]
  } \
  d4_indep_transition_swapped $tt {
    "Deliberate test bug (Gaddra specification §7.7): swaps the values of"
    "gad_inv_x1's rise_transition and fall_transition tables in the committed tt"
    "Liberty.  tests/test_char.tcl expects the independent bench to fail on it."
  } {
    set c [cell_line $lines gad_inv_x1]
    swap_tables $lines [find $lines "rise_transition (*" $c] [find $lines "fall_transition (*" $c]
  } \
  d4_indep_power_swapped $tt {
    "Deliberate test bug (Gaddra specification §7.7): swaps the values of"
    "gad_inv_x1's rise_power and fall_power tables in the committed tt Liberty."
    "tests/test_char.tcl expects the independent bench to fail on it."
  } {
    set c [cell_line $lines gad_inv_x1]
    swap_tables $lines [find $lines "rise_power (*" $c] [find $lines "fall_power (*" $c]
  } \
  d4_indep_sense_flipped $tt {
    "Deliberate test bug (Gaddra specification §7.7): gives gad_inv_x1's A -> Y"
    "arc the timing_sense positive_unate in the committed tt Liberty."
    "tests/test_char.tcl expects the independent bench to fail on it."
  } {
    set i [find $lines "timing_sense : negative_unate ;" [cell_line $lines gad_inv_x1]]
    lreplace $lines $i $i [string map {negative_unate positive_unate} [lindex $lines $i]]
  } \
  d4_indep_leakage_min $tt {
    "Deliberate test bug (Gaddra specification §7.5, §7.7): writes the least of"
    "gad_inv_x1's per-state leakage values as its cell_leakage_power in the"
    "committed tt Liberty, where the mean belongs.  tests/test_char.tcl expects"
    "the independent bench to fail on it."
  } {
    set c [cell_line $lines gad_inv_x1]
    set vals {}
    set k $c
    while {![catch {set k [find $lines "value : *" [expr {$k + 1}]]}] && $k < [find $lines "pg_pin (*" $c]} {
        regexp {value : (\S+) ;} [lindex $lines $k] -> v
        lappend vals $v
    }
    if {[llength $vals] < 2} { error "fewer than two leakage states" }
    set least [lindex [lsort -real $vals] 0]
    set i [find $lines "cell_leakage_power : *" $c]
    lreplace $lines $i $i [regsub {: \S+ ;} [lindex $lines $i] ": $least ;"]
  } \
  d4_indep_leakage_states_swapped $tt {
    "Deliberate test bug (Gaddra specification §7.5, §7.7): swaps the \"when\""
    "states of gad_inv_x1's two leakage_power groups in the committed tt Liberty."
    "tests/test_char.tcl expects the independent bench to fail on it."
  } {
    set c [cell_line $lines gad_inv_x1]
    set a [find $lines "when : *" $c]
    set b [find $lines "when : *" [expr {$a + 1}]]
    set la [lindex $lines $a]; set lb [lindex $lines $b]
    lreplace [lreplace $lines $a $a $lb] $b $b $la
  } \
  d4_indep_cap_doubled $tt {
    "Deliberate test bug (Gaddra specification §7.5, §7.7): doubles gad_inv_x1's"
    "pin A capacitance in the committed tt Liberty.  tests/test_char.tcl expects"
    "the independent bench to fail on it."
  } {
    set i [find $lines "capacitance : *" [find $lines "pin (A) \{" [cell_line $lines gad_inv_x1]]]
    regexp {capacitance : (\S+) ;} [lindex $lines $i] -> v
    lreplace $lines $i $i [regsub {: \S+ ;} [lindex $lines $i] ": [format %.7g [expr {2 * $v}]] ;"]
  } \
  d4_char_function_wrong char/cells.tcl {
    "Deliberate test bug (Gaddra specification §7.5): declares gad_inv_x1's"
    "function as Y = A in char/cells.tcl.  tests/test_char.tcl runs the"
    "characterizer on a copy and expects it to fail: the extracted netlist's"
    "operating points give Y = !A."
  } {
    set i [find $lines "char::cell gad_inv_x1 *"]
    lreplace $lines $i $i [string map {"{Y {!A}}" "{Y {A}}"} [lindex $lines $i]]
  } \
  d4_verilog_delay_changed lib/gaddra.v {
    "Deliberate test bug (Gaddra specification §7.6): changes gad_inv_x1's"
    "specify fall delay in the committed Verilog model (its power-pin form, the"
    "first one) so that it is no longer the tt Liberty's cell_fall."
    "tests/test_char.tcl expects the Verilog check (char/vcheck.tcl) to fail on it."
  } {
    set i [find $lines "(A => Y) = (*"]
    regexp {^(.*\(A => Y\) = \(\S+, )(\S+)(\);.*)$} [lindex $lines $i] -> pre f post
    lreplace $lines $i $i "$pre[format %.7g [expr {$f * 1.5}]]$post"
  } \
  d4_verilog_power_pins_only lib/gaddra.v {
    "Deliberate test bug (Gaddra specification §7.6, §9.3): leaves gad_inv_x1"
    "with its power-pin form alone in the committed Verilog model (the"
    "USE_POWER_PINS guard and the form without power pins removed).  In a"
    "netlist without power pins its output is then x in Icarus."
    "tests/test_char.tcl expects the §9.3 bench (char/sim.tcl) to fail on it."
  } {
    set m [find $lines "module gad_inv_x1 (*"]
    set e [find $lines "`else" $m]
    set f [find $lines "`endif" $e]
    if {[string trim [lindex $lines [expr {$m - 2}]]] ne "`ifdef USE_POWER_PINS"} { error "no USE_POWER_PINS guard before gad_inv_x1" }
    set lines [lreplace $lines $e $f]
    lreplace $lines [expr {$m - 2}] [expr {$m - 2}]
  } \
  d4_verilog_lint_pragma_gone lib/gaddra.v {
    "Deliberate test bug (Gaddra specification §7.6): removes the pragma that"
    "turns Verilator's MULTITOP warning off in the committed Verilog model."
    "tests/test_char.tcl expects its Verilator lint test to see MULTITOP."
  } {
    set i [find $lines "/* verilator lint_off MULTITOP */"]
    lreplace $lines $i $i
  } \
  d4_liberty_power_axis_old char/liberty.tcl {
    "Deliberate test bug (Gaddra specification §9.6): makes the Liberty writer"
    "give the power template the axis input_net_transition again, which"
    "OpenSTA's power model refuses (\"unsupported table axes\", message 226)."
    "tests/test_char.tcl writes an ss Liberty with it in a copy and expects the"
    "Liberty read check (char/libread.tcl) to fail on that file alone."
  } {
    set i [find $lines "gad_power_5x5 power_lut_template input_transition_time\}*"]
    lreplace $lines $i $i [string map {input_transition_time input_net_transition} [lindex $lines $i]]
  } \
  d4_liberty_sense_unknown $tt {
    "Deliberate test bug (Gaddra specification §9.6): gives gad_inv_x1's A -> Y"
    "arc the timing_sense \"sideways\", not a Liberty word, in the committed tt"
    "Liberty.  OpenSTA and OpenROAD warn on it and Yosys does not;"
    "tests/test_char.tcl expects the Liberty read check to fail on those two."
  } {
    set i [find $lines "timing_sense : negative_unate ;" [cell_line $lines gad_inv_x1]]
    lreplace $lines $i $i [string map {negative_unate sideways} [lindex $lines $i]]
  } \
  d4_liberty_direction_missing $tt {
    "Deliberate test bug (Gaddra specification §9.6): removes the direction of"
    "gad_inv_x1's pin A in the committed tt Liberty.  Yosys refuses it; OpenSTA"
    "and OpenROAD read it without a message.  tests/test_char.tcl expects the"
    "Liberty read check to fail on Yosys alone."
  } {
    set i [find $lines "direction : input ;" [find $lines "pin (A) \{" [cell_line $lines gad_inv_x1]]]
    lreplace $lines $i $i
  } \
  d4_liberty_cell_gone $tt {
    "Deliberate test bug (Gaddra specification §9.6): removes the cell gad_gr"
    "from the committed tt Liberty.  OpenROAD and Yosys read the rest without a"
    "message; tests/test_char.tcl expects the Liberty read check to fail on"
    "their cell count, and in OpenSTA on the check's netlist, whose instance"
    "of gad_gr it then links as a black box with a warning."
  } {
    set a [cell_line $lines gad_gr]
    set b [lsearch -exact -start $a $lines "  \}"]
    if {$b < 0} { error "no end of cell gad_gr" }
    lreplace $lines $a $b
  } \
  d4_char_tap_bridged build/gad_gr/gad_gr.pex.spice {
    "Deliberate test bug (Gaddra specification §9.3): adds a 1 GOhm resistor"
    "between VDD and VVDD inside gad_gr's extracted netlist"
    "(build/gad_gr/gad_gr.pex.spice, written by `make CELL=gad_gr pex`; refresh"
    "this patch with `tclsh char/d4_patches.tcl` when that netlist changes)."
    "tests/test_char.tcl applies it to a copy of the netlist and expects gad_gr's"
    "DC test (char/sim.tcl, judged by char/sim_judge.tcl) to fail asleep: with"
    "VVDD at 0 V and VDD at the corner voltage the bridge carries about 1.8 nA"
    "at tt, above the 1 pA bound; awake both rails are at one voltage."
  } {
    set s [find $lines ".subckt gad_gr *"]
    set e [find $lines ".ends" $s]
    linsert $lines $e "Rbridge VDD VVDD 1G"
  } \
]

# udiff file orig damaged -> the unified diff of two files.  diff exits 0
# when they are the same (the damage changed nothing: an error), 1 when
# they differ (its output is the patch), and anything else (2: trouble,
# e.g. a missing file) is an error with diff's message.
proc udiff {file orig damaged} {
    set rc [catch {exec diff -u --label a/$file --label b/$file $orig $damaged} out opts]
    if {!$rc} { error "$file: the damage changed nothing" }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS" || [lindex $ec 2] != 1} {
        error "diff on $orig and $damaged failed ([lrange $ec 0 2]): $out"
    }
    regsub {\nchild process exited abnormally$} $out {} out
    return $out
}

if {[info script] eq $argv0} {
    # every patch is made before any is written, so a failure leaves the
    # committed patches as they were
    set tmp [file join $root build char d4_tmp]
    file mkdir $tmp
    set made {}
    if {[catch {
        foreach {name file header body} $patches {
            set orig [file join $root $file]
            set lines [split [readf $orig] \n]
            set lines [apply [list lines $body] $lines]
            set damaged [file join $tmp [file tail $file]]
            writef $damaged [join $lines \n]
            lappend made [file join $root tests patches $name.patch] "[join $header \n]\n[udiff $file $orig $damaged]\n"
        }
    } err]} {
        puts "d4_patches: fail: $err (no patch written)"
        exit 1
    }
    foreach {out text} $made {
        writef $out $text
        puts "wrote $out"
    }
}
