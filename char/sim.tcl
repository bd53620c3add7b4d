#!/usr/bin/env tclsh
# Cell simulation (Gaddra specification §9.3): ngspice on the Magic-
# extracted netlist with parasitics, at one corner of §6.
#   tclsh char/sim.tcl CELL CORNER OUTDIR
# writes OUTDIR/sim_CORNER.res (the figures; judged by char/sim_judge.tcl);
# decks, logs and the Icarus bench in OUTDIR/work_CORNER.
#
# Logic cells: one transient run walks every input vector (Gray-code order,
# then back to the first, so every input rises and falls).  Inputs are
# 0.1 ns linear ramps; each vector is held 5 ns; each output drives
# 0.003395301 pF (the §7.6 load).  The output is read 0.1 ns before the
# vector ends.  The same vectors run through the cell's Verilog model
# (lib/gaddra.v, Icarus) in both its forms: with USE_POWER_PINS defined and
# VDD = VVDD = 1, VGND = 0 ("verilog"), and without it, signal ports only
# ("nopower").
#
# gad_gr and other tap cells (no devices): a DC test.  The cell's only job
# is to tie the substrate to VGND and the n-well to VDD and to carry the
# three rails; a tap that joined two rails would short them.  So:
#   - the extracted netlist holds no device;
#   - with VGND = 0 and VDD at the corner voltage, once with VVDD at the
#     corner voltage ("awake") and once with VVDD = 0 ("sleep": the
#     virtual supply collapsed while VDD stays up), no source carries
#     more than 1 pA, i.e. no resistive path of less than about 1.6 TOhm
#     joins any two of VGND, VVDD and VDD, and VDD never feeds VVDD.
# Magic extracts no n-well/substrate junction diode, so the real well
# leakage is not in this test; it bounds the extracted paths only.
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

set sim_vector_ns 5.0
set sim_edge_ns   0.1
set sim_load_pf   0.003395301

# sim_icarus cell ports inputs outputs vectors dir pp -- run the Verilog
# model of lib/gaddra.v through every vector; returns a list, per vector,
# of output bits (0, 1, x or z as Icarus printed them).  pp 1: compiled
# with -DUSE_POWER_PINS, every CDL port connected, VGND = 0 and
# VVDD = VDD = 1; pp 0: without the define, the signal ports only (as in a
# netlist from Yosys or OpenROAD).
proc sim_icarus {cell ports inputs outputs vectors dir pp} {
    foreach t {iverilog vvp} { if {[auto_execok $t] eq ""} { error "$t is not on PATH" } }
    set model [file join $char::root lib gaddra.v]
    if {![file exists $model]} { error "no Verilog model $model" }
    set tag [expr {$pp ? "pp" : "nopp"}]
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    foreach p $inputs { append tb "  reg $p;\n" }
    foreach p $outputs { append tb "  wire $p;\n" }
    set conn {}
    if {$pp} {
        append tb "  reg VGND, VVDD, VDD;\n"
        foreach p $ports { lappend conn ".$p\($p\)" }
    } else {
        foreach p $ports { if {$p in $inputs || $p in $outputs} { lappend conn ".$p\($p\)" } }
    }
    append tb "  $cell dut ([join $conn {, }]);\n  initial begin\n"
    if {$pp} { append tb "    VGND = 0; VVDD = 1; VDD = 1;\n" }
    set k 0
    foreach v $vectors {
        foreach p $inputs b $v { append tb "    $p = $b;\n" }
        set fmt "VEC $k"; set args {}
        foreach p $outputs { append fmt " %b"; lappend args $p }
        append tb "    #100 \$display(\"$fmt\", [join $args {, }]);\n"
        incr k
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    char::writefile [file join $dir tb_$tag.v] $tb
    set def [expr {$pp ? "-DUSE_POWER_PINS" : ""}]
    set rc [catch {exec iverilog -g2012 -gspecify {*}$def -o [file join $dir tb_$tag.vvp] $model [file join $dir tb_$tag.v] 2>@1} out]
    if {$rc} { error "iverilog ($tag): $out" }
    set rc [catch {exec vvp -n [file join $dir tb_$tag.vvp] 2>@1} out]
    if {$rc} { error "vvp ($tag): $out" }
    set res {}
    for {set k 0} {$k < [llength $vectors]} {incr k} {
        set line [lsearch -inline -regexp [split $out \n] "^VEC $k "]
        if {$line eq ""} { error "Icarus ($tag) printed no result for vector $k:\n$out" }
        lappend res [lrange $line 2 end]
    }
    return $res
}

proc sim_logic {cell corner dir} {
    global sim_vector_ns sim_edge_ns sim_load_pf
    set bench [char::bench_vars $cell $corner]
    dict with bench {}
    set seq [concat $vecs [list [lindex $vecs 0]]]
    set T $sim_vector_ns
    set d "* §9.3 bench, $cell at $corner, written by char/sim.tcl\n"
    append d ".lib [char::models] [char::cv $corner section]\n"
    append d ".include $net\n.temp [char::cv $corner temp]\n"
    append d "VVDD vvdd 0 $V\nVDD vdd 0 $V\nVGND vgnd 0 0\n"
    foreach p $inputs {
        set i [lsearch -exact $inputs $p]
        set pwl "0 [expr {[lindex $seq 0 $i] * $V}]"
        for {set k 1} {$k < [llength $seq]} {incr k} {
            set a [expr {[lindex $seq [expr {$k-1}] $i] * $V}]
            set b [expr {[lindex $seq $k $i] * $V}]
            append pwl " [char::fmt [expr {$k*$T}]]n $a [char::fmt [expr {$k*$T + $sim_edge_ns}]]n $b"
        }
        append d "V$p in_$p 0 PWL($pwl)\n"
    }
    set conn {}
    foreach p $ports {
        if {$p in $inputs} { lappend conn in_$p } elseif {$p in $outputs} { lappend conn out_$p } else { lappend conn [char::supply $p] }
    }
    append d "X1 $conn $cell\n"
    foreach p $outputs { append d "CL$p out_$p 0 ${sim_load_pf}p\n" }
    for {set k 0} {$k < [llength $seq]} {incr k} {
        foreach p $outputs {
            append d ".meas tran v_${p}_$k FIND v(out_$p) AT=[char::fmt [expr {($k+1)*$T - 0.1}]]n\n"
        }
    }
    append d ".tran 1p [char::fmt [expr {[llength $seq]*$T}]]n 0 10p\n.end\n"
    char::writefile [file join $dir sim_$corner.sp] $d
    set log [char::ngspice $dir sim_$corner.sp sim_$corner.log]
    set m [char::meas_values $log]
    set ver [sim_icarus $cell $ports $inputs $outputs $seq $dir 1]
    set vnp [sim_icarus $cell $ports $inputs $outputs $seq $dir 0]
    set out "sim $cell $corner volt $V\n"
    for {set k 0} {$k < [llength $seq]} {incr k} {
        set vec {}
        foreach p $inputs b [lindex $seq $k] { lappend vec $p=$b }
        foreach p $outputs vb [lindex $ver $k] vn [lindex $vnp $k] {
            set n [string tolower v_${p}_$k]
            char::need $m $n
            append out "vector $k [join $vec ,] $p spice [char::fmt [dict get $m $n]] verilog $vb nopower $vn\n"
        }
    }
    return $out
}

proc sim_tap {cell corner dir} {
    set net [char::pex_netlist $cell]
    set V [char::cv $corner volt]
    set ports [char::cdl_ports $cell]
    # no device lines (X, M, D, Q, J) in the extracted netlist
    set ndev 0
    foreach line [split [char::readfile $net] \n] {
        if {[regexp -nocase {^\s*[xmdqj]} $line]} { incr ndev }
    }
    set out "sim $cell $corner volt $V\ndevices $ndev\n"
    foreach {state vvdd} [list awake $V sleep 0] {
        set d "* §9.3 DC test of $cell at $corner ($state), written by char/sim.tcl\n"
        append d "* no device in the cell, so no model library is loaded\n"
        append d ".include $net\n.temp [char::cv $corner temp]\n"
        append d "VVDD vvdd 0 $vvdd\nVDD vdd 0 $V\nVGND vgnd 0 0\n"
        append d "X1 [lmap p $ports {char::supply $p}] $cell\n"
        append d ".control\nop\nprint i(vgnd) i(vvdd) i(vdd)\nquit\n.endc\n.end\n"
        char::writefile [file join $dir dc_${corner}_$state.sp] $d
        set log [char::ngspice $dir dc_${corner}_$state.sp dc_${corner}_$state.log]
        set m [char::meas_values [string map {( _ ) {}} $log]]
        foreach s {vgnd vvdd vdd} {
            char::need $m i_$s
            append out "dc $state [string toupper $s] [char::fmt [dict get $m i_$s]]\n"
        }
    }
    return $out
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} { puts stderr "usage: sim.tcl CELL CORNER OUTDIR"; exit 2 }
    lassign $argv cell corner dir
    set work [file join $dir work_$corner]
    file mkdir $work
    set res [file join $dir sim_$corner.res]
    file delete -force $res
    if {[catch {
        set kind [dict get [char::cellinfo $cell] kind]
        if {$kind eq "logic"} { set out [sim_logic $cell $corner $work] } else { set out [sim_tap $cell $corner $work] }
        char::writefile $res $out
    } err]} {
        puts "sim\t$cell\tfail\tcannot run at $corner: $err"
        exit 2
    }
    puts -nonewline $out
}
