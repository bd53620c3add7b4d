#!/usr/bin/env tclsh
# Characterization of one cell at one corner (Gaddra specification §7).
#   tclsh char/characterize.tcl shape CORNER SHAPE     (once per corner)
#   tclsh char/characterize.tcl CELL CORNER OUTDIR SHAPE
# The first writes SHAPE (the input-waveform shape of step 1 below); the
# second writes OUTDIR/CORNER.data, a Tcl dict that char/liberty.tcl turns
# into Liberty (decks and logs in OUTDIR/work_CORNER).
# All figures come from ngspice on the Magic-extracted netlist
# with R and C (build/<cell>/<cell>.pex.spice), the kit's combined models
# at the corner's section, one thread per ngspice run: one per corner for
# the input shape, then one per logic cell and corner:
#
# 1. Input waveform ("shape" run).  The table's input transition is a
#    20%-80% time (§7.2), so every input edge is a realistic one rescaled
#    in time: a linear ramp (20%-80% = the middle index) drives two
#    gad_inv_x1 in a chain, the second loaded by 0.02305614 pF (a load
#    index), which gives it an edge of about the middle index's 20%-80%
#    time at tt; the second one's output edge, read at the levels of
#    char_levels as first-crossing times, is the shape (rising and falling
#    edges each their own).
#    For an index S the edge is that list of (time, level) points with
#    time scaled by S / (t80 - t20), as a PWL source: it passes through
#    20% and 80% exactly, so its 20%-80% time is S.  The 0.1% and 99.9%
#    points are set to the rails (0 and V).
# 2. Sweep run.  One copy of the cell per (input transition, load) point of
#    §7.4 and per arc, each with its own sources, all in one transient:
#    the input rises at char_t0, falls at char_T + char_t0; the other
#    inputs hold the arc's sensitizing values.  Measured (ngspice .meas):
#      delay       50% input to 50% output (§7.2)
#      transition  20% to 80% of the output, unscaled (§7.2)
#      energy      internal energy of each output edge, pJ: the energy the
#                  VVDD and VDD sources give over the edge's window, less
#                  half the load's C*V^2 (the kit's split convention:
#                  switching energy 0.5*C*V^2 per edge is counted by the
#                  tool, so a falling edge can come out negative)
#      input cap   charge drawn by the input over its rising and over its
#                  falling edge (whole window, so the Miller charge of the
#                  output swing is in), over V, at the §7.6 point (input
#                  transition 0.0531329 ns, load 0.003395301 pF); per copy
#                  their mean; Liberty "capacitance" is the worst (largest)
#                  over the pin's copies.  The charge into the input over
#                  each window's last 5 ns must be under 1% of the edge's
#                  (the edge is over)
#    Transient numerics: reltol 1e-4, trtol 0.5, steps of at most 50 ps,
#    the KLU solver (see sweep_deck).
#    The same run first solves the operating point of one more copy per
#    input vector, with gmin set to 1e-18 S (ngspice's default 1e-12 S
#    across every junction, times 1.8 V, is of the order of the leakage
#    itself), then again at 1e-20 S: the two must agree within 1% and
#    each must satisfy Kirchhoff's current law over the cell's sources
#    within 1% of the largest.
#    Leakage power of a vector: V times the current drawn from VVDD and
#    VDD (the input source's current is not counted: it is the driver's).
#    The operating point's outputs give the truth table, which must equal
#    the cell's function in char/cells.tcl, and the timing sense of each
#    arc.
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

# §7.4 table indices
set char_slews {0.01 0.0531329 0.1224745 0.2823108 1.5}
set char_loads {0.0005 0.003395301 0.008847744 0.02305614 0.1565651}
# the §7.6 point, where the input capacitance is measured
set char_cap_slew 0.0531329
set char_cap_load 0.003395301
# shape run: the linear ramp (20%-80%) into the chain and the chain's
# load (a load index whose edge is near the middle input transition)
set char_shape_slew 0.1224745
set char_shape_load 0.02305614
set char_levels {0.001 0.005 0.01 0.02 0.03 0.05 0.075 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
                 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.925 0.95 0.97 0.98 0.99 0.995 0.999}
set char_t0 0.5         ;# ns, start of each input edge in its window
set char_T  15.0        ;# ns, window per edge (the slowest input edge, 1.5 ns
                        ;# 20%-80%, lasts about 6 ns from 0.1% to 99.9%)
set char_shape_T 10.0   ;# ns, window per edge of the shape run
set char_tail 5.0       ;# ns, a window's last part, where the input's edge
                        ;# must be over (char_T less the slowest edge's 6.5 ns
                        ;# from the window's start, with margin)
set char_gmin  1e-18    ;# S, for the leakage operating point
set char_gmin2 1e-20    ;# S, the same again: leakage must not move by more than 1%
set char_settle 0.01    ;# outputs at each window's end within 1% of the rail

# ---------------------------------------------------------------- shape
proc shape_run {corner dir} {
    global char_shape_slew char_shape_load char_levels char_shape_T
    set V [char::cv $corner volt]
    set net [char::pex_netlist gad_inv_x1]
    set full [expr {$char_shape_slew / 0.6}]
    set d "* input-waveform shape run at $corner, written by char/characterize.tcl\n"
    append d ".lib [char::models] [char::cv $corner section]\n.include $net\n.temp [char::cv $corner temp]\n"
    append d ".options reltol=1e-4 trtol=0.5\n"
    append d "VVDD vvdd 0 $V\nVDD vdd 0 $V\nVGND vgnd 0 0\n"
    append d "VIN s0 0 PWL(0 0 0.5n 0 [char::fmt [expr {0.5 + $full}]]n $V [char::fmt [expr {$char_shape_T + 0.5}]]n $V [char::fmt [expr {$char_shape_T + 0.5 + $full}]]n 0)\n"
    append d "X1 s0 s1 vgnd vvdd vdd gad_inv_x1\nX2 s1 s2 vgnd vvdd vdd gad_inv_x1\n"
    append d "CL s2 0 ${char_shape_load}p\n"
    set k 0
    foreach l $char_levels {
        append d ".meas tran r$k WHEN v(s2)=[char::fmt [expr {$l * $V}]] RISE=1\n"
        append d ".meas tran f$k WHEN v(s2)=[char::fmt [expr {(1.0 - $l) * $V}]] FALL=1\n"
        incr k
    }
    append d ".tran 1p [char::fmt [expr {2 * $char_shape_T}]]n 0 5p\n.end\n"
    char::writefile [file join $dir shape_$corner.sp] $d
    set m [char::meas_values [char::ngspice $dir shape_$corner.sp shape_$corner.log]]
    set rise {}; set fall {}
    for {set k 0} {$k < [llength $char_levels]} {incr k} {
        char::need $m r$k f$k
        lappend rise [expr {[dict get $m r$k] * 1e9}]
        lappend fall [expr {[dict get $m f$k] * 1e9}]
    }
    return [dict create rise $rise fall $fall]
}

# read_shape file corner -- the shape dict written by "characterize.tcl
# shape"; it must be of this corner and hold a time per level, in order
proc read_shape {file corner} {
    global char_levels
    set d [string trim [char::readfile $file]]
    if {[catch {dict get $d corner} c] || $c ne $corner} { error "$file is not a shape of corner $corner" }
    foreach e {rise fall} {
        if {![dict exists $d $e]} { error "$file: no $e edge" }
        set t [dict get $d $e]
        if {[llength $t] != [llength $char_levels]} { error "$file: $e edge has [llength $t] times for [llength $char_levels] levels" }
        foreach a [lrange $t 0 end-1] b [lrange $t 1 end] {
            if {![string is double -strict $a] || ![string is double -strict $b] || $b < $a} { error "$file: $e times not increasing numbers" }
        }
    }
    return [dict create rise [dict get $d rise] fall [dict get $d fall]]
}

# char_edge times slew V t0 dir -- PWL points (ns, V) of one input edge
# from a shape's crossing times (ns, one per level); dir rise or fall
proc char_edge {times slew V t0 dir} {
    global char_levels
    set i20 [lsearch -exact $char_levels 0.2]
    set i80 [lsearch -exact $char_levels 0.8]
    set t20 [lindex $times $i20]; set t80 [lindex $times $i80]
    if {$t80 <= $t20} { error "shape: 80% crossing not after the 20% crossing" }
    set k [expr {$slew / ($t80 - $t20)}]
    set first [lindex $times 0]
    set pts {}
    set last -1
    set n [llength $char_levels]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $char_levels $i]
        if {$i == 0} { set l 0.0 } elseif {$i == $n - 1} { set l 1.0 }
        if {$dir eq "fall"} { set l [expr {1.0 - $l}] }
        set t [expr {$t0 + ([lindex $times $i] - $first) * $k}]
        if {$t < $last} { error "shape: crossing times not in order" }
        if {$t == $last} { set t [expr {$t + 1e-7}] }
        set last $t
        lappend pts $t [expr {$l * $V}]
    }
    return $pts
}

# char_edge_2080 pts V -- 20%-80% time of a PWL edge (either direction),
# by linear interpolation; used by the tests to check the waveforms
proc char_edge_2080 {pts V} {
    set cross {}
    foreach frac {0.2 0.8} {
        set lv [expr {$frac * $V}]
        foreach {t1 v1} [lrange $pts 0 end-2] {t2 v2} [lrange $pts 2 end] {
            if {$t1 eq ""} break
            if {($v1 - $lv) * ($v2 - $lv) <= 0 && $v1 != $v2} {
                lappend cross [expr {$t1 + ($lv - $v1) / ($v2 - $v1) * ($t2 - $t1)}]
                break
            }
        }
    }
    if {[llength $cross] != 2} { error "edge does not cross 20% and 80%" }
    return [expr {abs([lindex $cross 1] - [lindex $cross 0])}]
}

# ---------------------------------------------------------------- sweep
# sense of an arc from a truth table (dict "bits" -> output bit)
proc arc_sense {tt inputs pin} {
    set i [lsearch -exact $inputs $pin]
    set pos 0; set neg 0; set side {}
    dict for {vec o} $tt {
        if {[lindex $vec $i] != 0} continue
        set up [lreplace $vec $i $i 1]
        set o1 [dict get $tt $up]
        if {$o1 > $o} { incr pos; if {$side eq ""} { set side $vec } }
        if {$o1 < $o} { incr neg; if {$side eq ""} { set side $vec } }
    }
    if {$pos && $neg} { return [list non_unate $side] }
    if {$pos} { return [list positive_unate $side] }
    if {$neg} { return [list negative_unate $side] }
    return [list none {}]
}

# state_name inputs pin vec -- a side-input state in the form of a Liberty
# `when`: the other inputs' values ("!B", "B&!CIN"); "-" when there is no
# other input
proc state_name {inputs pin vec} {
    set w {}
    foreach q $inputs b $vec {
        if {$q eq $pin} continue
        lappend w [expr {$b ? $q : "!$q"}]
    }
    if {![llength $w]} { return - }
    return [join $w &]
}

# arc_states tt inputs pin -- every side-input state that sensitizes the
# arc from PIN (the output changes when PIN alone changes), in the truth
# table's order: a list of {sense state vec}, sense positive_unate (the
# output follows PIN) or negative_unate, state from state_name, vec the
# input vector with PIN at 0.  A half adder's A->SUM gives
# {positive_unate !B {0 0}} and {negative_unate B {0 1}}.
proc arc_states {tt inputs pin} {
    set i [lsearch -exact $inputs $pin]
    if {$i < 0} { error "arc_states: $pin is not an input ($inputs)" }
    set out {}
    dict for {vec o} $tt {
        if {[lindex $vec $i] != 0} continue
        set o1 [dict get $tt [lreplace $vec $i $i 1]]
        if {$o1 == $o} continue
        lappend out [list [expr {$o1 > $o ? "positive_unate" : "negative_unate"}] [state_name $inputs $pin $vec] $vec]
    }
    return $out
}

# worst_of cands -- {label value} of the worst of a list of {label value}:
# the greatest value.  What the greatest is, per entry type:
#   cell_rise, cell_fall        the latest delay (a negative delay, where the
#                               output switches before the input's 50%, is
#                               later the nearer it is to zero or above)
#   rise/fall_transition        the slowest edge
#   rise/fall_power             the largest internal energy, signed: a
#                               negative energy nearer zero is the larger,
#                               because the tool adds 0.5*C*V^2 to it and
#                               the largest total is the worst
#   pin capacitance             the largest charge per volt
# Equal values: the first of the list (the truth table's order), so the
# choice does not depend on the order in which runs finished.
proc worst_of {cands} {
    if {![llength $cands]} { error "worst_of: no candidate" }
    lassign [lindex $cands 0] bl bv
    foreach c $cands {
        lassign $c l v
        if {![string is double -strict $v]} { error "worst_of: '$v' ($l) is not a number" }
        if {$v > $bv} { set bl $l; set bv $v }
    }
    return [list $bl $bv]
}

# edge_over q tail -- is an input edge over within its window: the charge
# TAIL over the window's last part below 1% of the edge's charge Q (either
# sign)?
proc edge_over {q tail} {
    if {![string is double -strict $q] || ![string is double -strict $tail] || $q == 0} { error "edge_over: charges '$q', '$tail'" }
    return [expr {abs($tail) <= 0.01 * abs($q)}]
}

# kcl_check currents -- {ok sum largest}: the cell's source currents must
# sum to within 1% of the largest one.  1%: the supply nodes sit at V,
# where a double's rounding (about 4e-16 V) across the netlist's smallest
# resistors (below 1 Ohm) is worth about 1e-15 A
proc kcl_check {currents} {
    if {![llength $currents]} { error "kcl_check: no current" }
    set sum 0.0
    set big 0.0
    foreach i $currents {
        set sum [expr {$sum + $i}]
        if {abs($i) > $big} { set big [expr {abs($i)}] }
    }
    return [list [expr {abs($sum) <= 1e-2 * $big}] $sum $big]
}

proc pwl_text {pts} {
    set s {}
    foreach {t v} $pts { append s " [char::fmt $t]n [char::fmt $v]" }
    return $s
}

# sweep_plan info inputs outputs vecs -- the timing copies of each input
# pin, from the declared function (checked against the operating point
# later): dict pin -> list of {out sense state vec}, outputs in the cell's
# order, states in the truth table's order.  Every (output, state) that
# sensitizes the pin's arc gets its copies.
proc sweep_plan {info inputs outputs vecs} {
    set plan [dict create]
    foreach p $inputs { dict set plan $p {} }
    foreach o $outputs {
        set tto [dict create]
        foreach v $vecs { dict set tto $v [char::feval [dict get $info functions $o] $inputs $v] }
        foreach p $inputs {
            foreach st [arc_states $tto $inputs $p] {
                lassign $st sense state vec
                dict lappend plan $p [list $o $sense $state $vec]
            }
        }
    }
    return $plan
}

# sweep_deck cell corner shape part -- {deck points nv}: the ngspice deck
# of one run (char.mk runs them side by side, one thread each; no result
# depends on the order).  PART "leak": one copy per input vector and its
# two operating points, nv their number.  PART PIN: every timing copy of
# input PIN in one transient, for a pin with one arc (one output, one
# state: gad_inv_x1's A).  PART PIN_sI: the copies of PIN at the I-th input
# transition (from 0), every output, state and load, for a pin with more
# than one arc (a multi-arc cell).  points: one {k pin out sense state slew
# load} per timing copy.  Why so many runs: the operating points at gmin
# 1e-18 S and abstol 1e-18 A do not converge in a circuit that also holds
# dozens of timing copies of a multi-input cell; and a transient's time
# steps serve every copy in it, so copies whose edges differ in length
# multiply each other's steps: gad_ha_x1's 75 copies of one input in one
# transient took about 800 s of CPU at tt, its 15 copies of one input
# transition about 50 s, five times that for the five transitions.
proc sweep_parts {cell} {
    global char_slews
    set info [char::cellinfo $cell]
    set inputs [dict get $info inputs]
    set plan [sweep_plan $info $inputs [dict get $info outputs] [char::vectors [llength $inputs]]]
    set parts leak
    foreach p $inputs {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $p]} { error "$cell: input '$p' is not a plain name (letters and digits)" }
        if {[llength [dict get $plan $p]] == 1} { lappend parts $p; continue }
        for {set i 0} {$i < [llength $char_slews]} {incr i} { lappend parts ${p}_s$i }
    }
    return $parts
}
proc sweep_deck {cell corner shape part} {
    set isleak [expr {$part eq "leak"}]
    if {!$isleak && ![regexp {^([A-Za-z][A-Za-z0-9]*)(?:_s(\d+))?$} $part -> pin si]} { error "$cell: no run '$part'" }
    global char_slews char_loads char_t0 char_T char_gmin char_gmin2 char_tail
    set bench [char::bench_vars $cell $corner]
    dict with bench {}
    set plan [sweep_plan $info $inputs $outputs $vecs]
    if {!$isleak && ![dict exists $plan $pin]} { error "$cell has no input $pin" }
    if {!$isleak && $si ne "" && $si >= [llength $char_slews]} { error "$cell: no input transition $si (run '$part')" }

    set d "* characterization sweep of $cell at $corner, written by char/characterize.tcl\n"
    append d ".lib [char::models] [char::cv $corner section]\n.include $net\n.temp [char::cv $corner temp]\n"
    # KLU, ngspice's other sparse solver, for the transient runs only: on a
    # run of gad_ha_x1 (15 copies) it took 23 s against 49 s, every .meas
    # within 2e-6 of the default solver's; the leakage operating points
    # keep the default solver (KLU moved a femtoampere current by 0.2%)
    append d ".options reltol=1e-4 trtol=0.5[expr {$isleak ? {} : { klu}}]\n"
    # one copy per input vector, DC, for the operating point
    set nv 0
    if {$isleak} {
        foreach v $vecs {
            set conn {}
            foreach p $ports {
                if {$p in $inputs || $p in $outputs} { lappend conn l${nv}_$p } else { lappend conn l${nv}_[char::supply $p] }
            }
            append d "VVDDl$nv l${nv}_vvdd 0 $V\nVDDl$nv l${nv}_vdd 0 $V\nVGNDl$nv l${nv}_vgnd 0 0\n"
            foreach p $inputs b $v { append d "V${p}l$nv l${nv}_$p 0 [expr {$b * $V}]\n" }
            append d "XL$nv $conn $cell\n"
            incr nv
        }
    }
    # timing copies: per (output, sensitizing state) of this pin, one per
    # (input transition, load) point; the other outputs are left open
    set k 0
    set points {}
    foreach arc [expr {$isleak ? {} : [dict get $plan $pin]}] {
        lassign $arc o sense state side
        set p $pin
        set odir_in_rise [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set odir_in_fall [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
        foreach s [expr {$isleak ? {} : ($si eq "" ? $char_slews : [lindex $char_slews $si])}] {
            set up [char_edge [dict get $shape rise] $s $V $char_t0 rise]
            set dn [char_edge [dict get $shape fall] $s $V [expr {$char_T + $char_t0}] fall]
            foreach c $char_loads {
                lappend points [list $k $p $o $sense $state $s $c]
                set conn {}
                foreach q $ports {
                    if {$q eq $p} { lappend conn t${k}_in } elseif {$q eq $o} { lappend conn t${k}_out } elseif {$q in $inputs || $q in $outputs} { lappend conn t${k}_$q } else { lappend conn t${k}_[char::supply $q] }
                }
                append d "VVDDt$k t${k}_vvdd 0 $V\nVDDt$k t${k}_vdd 0 $V\nVGNDt$k t${k}_vgnd 0 0\n"
                append d "VINt$k t${k}_in 0 PWL(0 0[pwl_text $up][pwl_text $dn])\n"
                foreach q $inputs b $side { if {$q ne $p} { append d "V${q}t$k t${k}_$q 0 [expr {$b * $V}]\n" } }
                append d "Xt$k $conn $cell\nCLt$k t${k}_out 0 ${c}p\n"
                set h [expr {$V / 2.0}]; set lo [expr {0.2 * $V}]; set hi [expr {0.8 * $V}]
                set w1 "FROM=0 TO=${char_T}n"
                set w2 "FROM=${char_T}n TO=[expr {2 * $char_T}]n"
                # input rising: window 1
                append d ".meas tran d${k}_ir TRIG v(t${k}_in) VAL=$h RISE=1 TARG v(t${k}_out) VAL=$h [string toupper $odir_in_rise]=1\n"
                append d ".meas tran d${k}_if TRIG v(t${k}_in) VAL=$h FALL=1 TARG v(t${k}_out) VAL=$h [string toupper $odir_in_fall]=1\n"
                foreach {tag od} [list ir $odir_in_rise if $odir_in_fall] {
                    if {$od eq "rise"} {
                        append d ".meas tran s${k}_$tag TRIG v(t${k}_out) VAL=$lo RISE=1 TARG v(t${k}_out) VAL=$hi RISE=1\n"
                    } else {
                        append d ".meas tran s${k}_$tag TRIG v(t${k}_out) VAL=$hi FALL=1 TARG v(t${k}_out) VAL=$lo FALL=1\n"
                    }
                }
                append d ".meas tran x${k}_ir TRIG v(t${k}_in) VAL=$lo RISE=1 TARG v(t${k}_in) VAL=$hi RISE=1\n"
                append d ".meas tran x${k}_if TRIG v(t${k}_in) VAL=$hi FALL=1 TARG v(t${k}_in) VAL=$lo FALL=1\n"
                foreach {tag w} [list ir $w1 if $w2] {
                    append d ".meas tran qp${k}_$tag INTEG i(VVDDt$k) $w\n"
                    append d ".meas tran qb${k}_$tag INTEG i(VDDt$k) $w\n"
                    append d ".meas tran qi${k}_$tag INTEG i(VINt$k) $w\n"
                }
                append d ".meas tran e${k}_ir FIND v(t${k}_out) AT=[expr {$char_T - 0.01}]n\n"
                append d ".meas tran e${k}_if FIND v(t${k}_out) AT=[expr {2 * $char_T - 0.01}]n\n"
                append d ".meas tran qe${k}_ir INTEG i(VINt$k) FROM=[expr {$char_T - $char_tail}]n TO=${char_T}n\n"
                append d ".meas tran qe${k}_if INTEG i(VINt$k) FROM=[expr {2 * $char_T - $char_tail}]n TO=[expr {2 * $char_T}]n\n"
                incr k
            }
        }
    }
    # control: two operating points (gmin and gmin2), then the transient.
    # reltol 1e-5 for the operating points: at 1e-6 ngspice's gmin and
    # source stepping do not converge on a cell with series stacks (its
    # fallback, a transient operating point, gave nA of the wrong sign on a
    # half adder, and fails here on its "stepping failed" lines); the
    # inverter's leakage is the same at both
    append d ".control\n"
    foreach {tag g} [list a $char_gmin b $char_gmin2] {
        if {!$nv} break
        append d "option gmin=$g abstol=1e-18 reltol=1e-5 vntol=1e-12\nop\n"
        for {set i 0} {$i < $nv} {incr i} {
            foreach s {VVDD VDD VGND} { append d "let op${tag}_${i}_[string tolower $s] = i(${s}l$i)\n" }
            foreach p $inputs { append d "let op${tag}_${i}_in_[string tolower $p] = i(V${p}l$i)\n" }
            foreach o $outputs { append d "let op${tag}_${i}_out_[string tolower $o] = v(l${i}_$o)\n" }
            append d "print op${tag}_${i}_vvdd op${tag}_${i}_vdd op${tag}_${i}_vgnd"
            foreach p $inputs { append d " op${tag}_${i}_in_[string tolower $p]" }
            foreach o $outputs { append d " op${tag}_${i}_out_[string tolower $o]" }
            append d "\n"
        }
    }
    # the transient at ngspice's default gmin and abstol (1e-12 S, 1 pA):
    # they are far below the switching currents, and the lowered values
    # stop the transient's first time point from converging
    if {!$isleak} { append d "option gmin=1e-12 abstol=1e-12 reltol=1e-4 vntol=1e-6\ntran 1p [expr {2 * $char_T}]n 0 50p\n" }
    append d "quit\n.endc\n.end\n"
    return [list $d $points $nv]
}

# sweep_part cell corner dir shape pin -- run one deck (sweep_deck: "leak"
# or an input pin) and keep its measurements in DIR/sweep_CORNER_PIN.res, a
# dict: deck (the deck's text), netlist (the extracted netlist's text) and
# meas (ngspice's measurements); returns the measurements
proc sweep_part {cell corner dir shape pin} {
    if {$pin ni [sweep_parts $cell]} { error "$cell has no run '$pin' (runs: [sweep_parts $cell])" }
    lassign [sweep_deck $cell $corner $shape $pin] deck
    set res [file join $dir sweep_${corner}_$pin.res]
    file delete -force $res
    char::writefile [file join $dir sweep_${corner}_$pin.sp] $deck
    set m [char::meas_values [char::ngspice $dir sweep_${corner}_$pin.sp sweep_${corner}_$pin.log]]
    char::writefile $res [list deck $deck netlist [char::readfile [char::pex_netlist $cell]] meas $m]\n
    return $m
}

# sweep_meas cell corner dir shape pin reuse -- the measurements of one
# input pin's run: with reuse 1 from the .res that "characterize.tcl part"
# wrote (char.mk's parallel runs), which must hold this very deck and
# netlist text (otherwise it fails: a stale or foreign run); with reuse 0
# the run is made here
proc sweep_meas {cell corner dir shape pin reuse} {
    if {!$reuse} { return [sweep_part $cell $corner $dir $shape $pin] }
    set res [file join $dir sweep_${corner}_$pin.res]
    set r [char::readfile $res]
    if {[catch {dict size $r}] || ![dict exists $r deck] || ![dict exists $r netlist] || ![dict exists $r meas]} {
        error "$res is not a run's result"
    }
    lassign [sweep_deck $cell $corner $shape $pin] deck
    if {[dict get $r deck] ne $deck} { error "$res was run on another deck than $cell $corner $pin's (stale: rerun the part)" }
    if {[dict get $r netlist] ne [char::readfile [char::pex_netlist $cell]]} { error "$res was run on another netlist than [char::pex_netlist $cell]" }
    return [dict get $r meas]
}

proc sweep_run {cell corner dir shape {reuse 0}} {
    global char_cap_slew char_cap_load char_gmin char_gmin2 char_settle char_T char_tail
    set bench [char::bench_vars $cell $corner]
    dict with bench {}
    set nv [llength $vecs]
    set raw [dict create]
    set leak {}
    foreach pin [sweep_parts $cell] {
        set isleak [expr {$pin eq "leak"}]
        lassign [sweep_deck $cell $corner $shape $pin] - points
        set m [sweep_meas $cell $corner $dir $shape $pin $reuse]

        # ---- operating point (the run "leak"): leakage, truth
        # table, convergence checks
        for {set i 0} {$isleak && $i < $nv} {incr i} {
            set v [lindex $vecs $i]
            set when {}
            foreach p $inputs b $v { lappend when [expr {$b ? $p : "!$p"}] }
            set P {}
            foreach tag {a b} {
                char::need $m op${tag}_${i}_vvdd op${tag}_${i}_vdd op${tag}_${i}_vgnd
                set ip [dict get $m op${tag}_${i}_vvdd]
                set ib [dict get $m op${tag}_${i}_vdd]
                set ig [dict get $m op${tag}_${i}_vgnd]
                set currents [list $ip $ib $ig]
                foreach p $inputs {
                    set n op${tag}_${i}_in_[string tolower $p]
                    char::need $m $n
                    lappend currents [dict get $m $n]
                }
                lassign [kcl_check $currents] ok sum big
                if {!$ok} {
                    error "$corner operating point of vector $v does not satisfy KCL: sources sum to $sum A (largest $big A)"
                }
                lappend P [expr {-($ip + $ib) * $V * 1e9}]
                foreach o $outputs {
                    set n op${tag}_${i}_out_[string tolower $o]
                    char::need $m $n
                    set vo [dict get $m $n]
                    set want [char::feval [dict get $info functions $o] $inputs $v]
                    if {($want && $vo < 0.9 * $V) || (!$want && $vo > 0.1 * $V)} {
                        error "$corner operating point: vector $v gives $o = $vo V, the function says $want"
                    }
                }
            }
            lassign $P pa pb
            if {$pa <= 0} { error "$corner leakage of vector $v is $pa nW, not positive" }
            if {abs($pa - $pb) > 0.01 * abs($pa)} {
                error "$corner leakage of vector $v moves from $pa nW (gmin $char_gmin) to $pb nW (gmin $char_gmin2): gmin still matters"
            }
            lappend leak [list [join $when &] $pa]
        }
        # ---- tables of every copy: raw pin out sense state kind slew load -> value
        foreach pt $points {
            lassign $pt k p o sense state s c
            foreach n {d s x qp qb qi e qe} { foreach tag {ir if} { char::need $m ${n}${k}_$tag } }
            foreach tag {ir if} {
                set x [expr {[dict get $m x${k}_$tag] * 1e9}]
                if {abs($x - $s) > 1e-3 * $s} { error "$corner $p->$o ($state) point $k: input 20%-80% is $x ns, index $s ns" }
            }
            set odir_in_rise [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
            foreach tag {ir if} {
                set od [expr {$tag eq "ir" ? $odir_in_rise : ($odir_in_rise eq "rise" ? "fall" : "rise")}]
                set e [dict get $m e${k}_$tag]
                set rail [expr {$od eq "rise" ? $V : 0.0}]
                if {abs($e - $rail) > $char_settle * $V} { error "$corner $p->$o ($state) point $k: output not settled at the window's end ($e V)" }
                set delay [expr {[dict get $m d${k}_$tag] * 1e9}]
                set tran  [expr {[dict get $m s${k}_$tag] * 1e9}]
                set esup  [expr {-($V * ([dict get $m qp${k}_$tag] + [dict get $m qb${k}_$tag]))}]
                set eint  [expr {($esup - 0.5 * $c * 1e-12 * $V * $V) * 1e12}]
                # a delay may be negative (a slow input with a low switching
                # threshold); a transition may not
                if {$tran <= 0} { error "$corner $p->$o ($state) point $k: transition $tran ns" }
                dict set raw $p $o $sense $state cell_$od $s $c $delay
                dict set raw $p $o $sense $state ${od}_transition $s $c $tran
                dict set raw $p $o $sense $state ${od}_power $s $c $eint
                # the input's edge is over within its window: the charge
                # into the input over the window's last char_tail ns is
                # below 1% of the edge's (a charge, not a current at one
                # time point: with few time steps the trapezoidal rule
                # makes a settled capacitor's current ring about zero)
                set q [expr {abs([dict get $m qi${k}_$tag])}]
                set qe [expr {abs([dict get $m qe${k}_$tag])}]
                if {![edge_over [dict get $m qi${k}_$tag] [dict get $m qe${k}_$tag]]} {
                    error "$corner $p->$o ($state) point $k: input charge $qe C over the window's last $char_tail ns, against the edge's $q C: the edge is not over"
                }
                if {$s == $char_cap_slew && $c == $char_cap_load} {
                    dict set raw $p $o $sense $state cap $tag [expr {$q / $V * 1e12}]
                }
            }
        }
    }
    return [dict create leakage $leak raw $raw]
}

# worst_tables raw slews loads kinds -- entry by entry, the worst
# (worst_of) over the states of RAW (dict state -> kind -> slew -> load ->
# value); returns dict kind -> {rows states}: the table of worst values and
# the table of the states that gave them
proc worst_tables {raw slews loads kinds} {
    set out [dict create]
    foreach kind $kinds {
        set rows {}; set srows {}
        foreach s $slews {
            set row {}; set srow {}
            foreach c $loads {
                set cands {}
                dict for {state t} $raw {
                    if {![dict exists $t $kind $s $c]} { error "no $kind at ($s, $c) for state $state" }
                    lappend cands [list $state [dict get $t $kind $s $c]]
                }
                lassign [worst_of $cands] st v
                lappend row $v; lappend srow $st
            }
            lappend rows $row; lappend srows $srow
        }
        dict set out $kind [list $rows $srows]
    }
    return $out
}

# worst_line prefix kind srows states -- one human-readable line: which
# state gave the worst value of a table, and at how many of its points
proc worst_line {prefix kind srows states} {
    set n [dict create]
    foreach st $states { dict set n $st 0 }
    set all 0
    foreach row $srows { foreach st $row { dict incr n $st; incr all } }
    set parts {}
    dict for {st c} $n { lappend parts "$st at $c" }
    return "$prefix $kind: worst of [llength $states] state(s) over $all points: [join $parts {, }]"
}

proc characterize {cell corner dir shapefile {reuse 0}} {
    global char_slews char_loads char_cap_slew char_cap_load
    set info [char::cellinfo $cell]
    set data [dict create cell $cell corner $corner kind [dict get $info kind] \
        section [char::cv $corner section] temp [char::cv $corner temp] volt [char::cv $corner volt] \
        area [char::area $cell] ports [char::cdl_ports $cell] \
        inputs [dict get $info inputs] outputs [dict get $info outputs] functions [dict get $info functions] \
        netlist [char::pex_netlist $cell]]
    if {[dict get $info kind] eq "logic"} {
        set shape [read_shape $shapefile $corner]
        set r [sweep_run $cell $corner $dir $shape $reuse]
        dict set data shape $shape
        set data [assemble $data $info $r]
    }
    return $data
}

# assemble data info r -- the data dict completed from a sweep's results
# (sweep_run: leakage, and raw: pin -> out -> sense -> state -> kind ->
# slew -> load -> value, with "cap" -> ir/if at the §7.6 point): per
# (pin, out, sense) the worst over its states entry by entry, per
# (pin, out) the internal energy worst over both senses, per pin the worst
# capacitance, each with the state that gave it, and the report lines
proc assemble {data info r} {
    global char_slews char_loads char_cap_slew char_cap_load
    set cell [dict get $data cell]
    set corner [dict get $data corner]
    set raw [dict get $r raw]
    set report {}
    set pins [dict create]
    foreach p [dict get $info inputs] {
        if {![dict exists $raw $p]} { error "$corner input $p: no arc (the function does not depend on it)" }
        # each copy of the pin at the §7.6 point: the mean of its
        # rising- and falling-edge charge over V; the pin's capacitance
        # is the worst (largest) of these.  The two edges' charges need
        # not agree: where a side input cuts a stack's inner node off
        # (a half adder's A with B = 0), that node keeps the charge one
        # edge left on it, so the cell does not end where it began
        # (the kit's ha_1 gives A a rise_capacitance 5% above its
        # fall_capacitance).  That each window holds its whole edge is
        # checked on the input current at the window's end (above).
        set cands {}
        set edges [dict create]
        dict for {o bys} [dict get $raw $p] {
            dict for {sense bst} $bys {
                dict for {state t} $bst {
                    set cr [dict get $t cap ir]
                    set cf [dict get $t cap if]
                    lappend cands [list "$o $state" [expr {($cr + $cf) / 2.0}]]
                    dict set edges "$o $state" [list $cr $cf]
                }
            }
        }
        lassign [worst_of $cands] from cap
        lassign [dict get $edges $from] cr cf
        dict set pins $p [dict create capacitance $cap worst $from rise $cr fall $cf]
        lappend report "$cell $corner pin $p capacitance: worst of [llength $cands] copies at ($char_cap_slew ns, $char_cap_load pF): $from"
    }
    set arcs {}
    set powers {}
    set kinds {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    foreach o [dict get $info outputs] {
        foreach p [dict get $info inputs] {
            if {![dict exists $raw $p $o]} continue
            set bys [dict get $raw $p $o]
            set both [dict create]
            foreach sense {positive_unate negative_unate} {
                if {![dict exists $bys $sense]} continue
                set states [dict keys [dict get $bys $sense]]
                set w [worst_tables [dict get $bys $sense] $char_slews $char_loads $kinds]
                set a [dict create pin $p out $o sense $sense states $states]
                set ws [dict create]
                foreach kind $kinds {
                    lassign [dict get $w $kind] rows srows
                    dict set a $kind $rows
                    dict set ws $kind $srows
                    lappend report [worst_line "$cell $corner $p->$o $sense" $kind $srows $states]
                }
                dict set a worst $ws
                lappend arcs $a
                set both [dict merge $both [dict get $bys $sense]]
            }
            # internal_power: one group per related pin (as the kit's
            # hd Liberty), the worst over every state of both senses
            set w [worst_tables $both $char_slews $char_loads {rise_power fall_power}]
            set pw [dict create pin $p out $o states [dict keys $both]]
            foreach kind {rise_power fall_power} {
                lassign [dict get $w $kind] rows srows
                dict set pw $kind $rows
                dict set pw worst $kind $srows
                lappend report [worst_line "$cell $corner $p->$o internal_power" $kind $srows [dict keys $both]]
            }
            lappend powers $pw
        }
    }
    set sum 0.0
    foreach l [dict get $r leakage] { set sum [expr {$sum + [lindex $l 1]}] }
    dict set data slews $char_slews
    dict set data loads $char_loads
    dict set data pins $pins
    dict set data arcs $arcs
    dict set data powers $powers
    dict set data leakage [dict get $r leakage]
    dict set data cell_leakage [expr {$sum / [llength [dict get $r leakage]]}]
    dict set data report $report
    return $data
}

if {[info script] eq $argv0} {
    set t0 [clock milliseconds]
    if {[lindex $argv 0] eq "shape" && [llength $argv] == 3} {
        # tclsh char/characterize.tcl shape CORNER OUT -- the input-waveform
        # shape of one corner, shared by every cell's sweep
        lassign $argv - corner out
        set work [file join [file dirname $out] work_shape_$corner]
        file mkdir $work
        file delete -force $out
        if {[catch {set shape [shape_run $corner $work]} err]} {
            puts "shape\t-\tfail\t$corner: $err"
            exit 1
        }
        char::writefile $out "corner $corner levels {$char_levels} $shape\n"
        puts "shape\t-\tpass\t$corner: [file tail $out] in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
        exit 0
    }
    if {[lindex $argv 0] eq "parts" && [llength $argv] == 2} {
        # tclsh char/characterize.tcl parts CELL -- the names of its runs (char.mk)
        if {[catch {puts [sweep_parts [lindex $argv 1]]} err]} { puts stderr "char\t[lindex $argv 1]\tfail\t$err"; exit 1 }
        exit 0
    }
    if {[lindex $argv 0] eq "part" && [llength $argv] == 6} {
        # tclsh char/characterize.tcl part CELL CORNER OUTDIR SHAPE PART --
        # one ngspice run, PART "leak" or PIN_sI (sweep_parts; char.mk runs
        # these side by side)
        lassign $argv - cell corner dir shapefile pin
        set work [file join $dir work_$corner]
        file mkdir $work
        if {[catch {sweep_part $cell $corner $work [read_shape $shapefile $corner] $pin} err]} {
            puts "char\t$cell\tfail\t$corner $pin: $err"
            exit 1
        }
        puts "char\t$cell\tpass\t$corner $pin: run in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
        exit 0
    }
    set reuse 0
    if {[lindex $argv end] eq "-parts"} { set reuse 1; set argv [lrange $argv 0 end-1] }
    if {[llength $argv] != 4} { puts stderr "usage: characterize.tcl CELL CORNER OUTDIR SHAPE ?-parts? | characterize.tcl part CELL CORNER OUTDIR SHAPE PART | characterize.tcl parts CELL | characterize.tcl shape CORNER OUT"; exit 2 }
    lassign $argv cell corner dir shapefile
    # ngspice decks and logs of this corner in a folder of their own, so
    # that corners can run side by side
    set work [file join $dir work_$corner]
    file mkdir $work
    set out [file join $dir $corner.data]
    set rep [file join $dir $corner.worst.txt]
    file delete -force $out $rep
    if {[catch {set data [characterize $cell $corner $work $shapefile $reuse]} err]} {
        puts "char\t$cell\tfail\t$corner: $err"
        exit 1
    }
    char::writefile $out "$data\n"
    if {[dict exists $data report]} {
        char::writefile $rep "[join [dict get $data report] \n]\nTotal-dose behaviour was not simulated; no radiation or silicon results are claimed.\n"
    }
    puts "char\t$cell\tpass\t$corner: [file tail $out] in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
}
