#!/usr/bin/env tclsh
# Verilog models of the cells (Gaddra specification §7.6, §4.3), written
# from the tt Liberty file.
#   tclsh char/verilog.tcl TT.lib OUT.v
# Each cell has two forms, chosen by the macro USE_POWER_PINS, the name the
# kit's sky130_fd_sc_hd models use (so a flow that sets it for the kit's
# cells sets it for these too):
#   defined      ports in the hand-written CDL's order (signals, then VGND
#                VVDD VDD); an output is x unless VVDD = VDD = 1 and
#                VGND = 0 (a power-aware simulation);
#   not defined  the signal ports only, in the CDL's order; the outputs are
#                their functions (the netlists Yosys and OpenROAD write
#                carry no power pins).
# The function of each output comes from the Liberty; a specify block whose
# rise and fall delays are the Liberty's cell_rise and cell_fall at input
# transition 0.0531329 ns and load 0.003395301 pF (a table point, read, not
# interpolated) is in both forms.  Cells without pins (the tap cell) get a
# module with only their power ports, or none.
set here [file dirname [file normalize [info script]]]
source [file join $here libparse.tcl]
source [file join $here common.tcl]   ;# char::feval, char::vectors

namespace eval vlog {
    variable slew 0.0531329     ;# §7.6
    variable load 0.003395301   ;# §7.6
    variable root [file dirname $::here]
}

# vlog::cdl_ports cell -- ports of the hand-written CDL, in order
proc vlog::cdl_ports {cell} {
    variable root
    set f [file join $root cells $cell $cell.cdl]
    if {![file exists $f]} { error "no CDL $f" }
    set h [open $f]; set t [read $h]; close $h
    regsub -all {\n\+} $t { } t
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            return $ports
        }
    }
    error "no .SUBCKT $cell in $f"
}

# vlog::expr function -- a Liberty Boolean function as a Verilog expression
proc vlog::expr {function} {
    set out ""
    foreach t [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $function] {
        switch -- $t {
            ! { append out "~" }
            & - * { append out " & " }
            | - + { append out " | " }
            ^ { append out " ^ " }
            ( - ) { append out $t }
            default {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $t]} { error "function '$function': cannot translate '$t'" }
                append out $t
            }
        }
    }
    return $out
}

# vlog::lint_note -- why the file turns three Verilator warnings off
proc vlog::lint_note {} {
    return [join {
        "// Lint warnings of Verilator (--lint-only -Wall): this one file holds every cell's module, as the"
        "// kit's sky130_fd_sc_hd.v does, so its name cannot match each module (DECLFILENAME) and no module"
        "// instantiates another (MULTITOP): both are turned off here and on again at the end of the file."
        "// A tap cell's module only carries rails that no logic reads (UNUSEDSIGNAL): turned off around"
        "// those port declarations alone, in the power-pin form.  The specify blocks still give"
        "// SPECIFYIGN (Verilator ignores specify), as the kit's models also do."
    } \n]\n
}

# vlog::states function inputs pin sense -- the side-input states in which
# PIN alone switches the output with SENSE (positive_unate: the output
# follows PIN), from the function; each a list of {input bit}, the other
# inputs in order
proc vlog::states {function inputs pin sense} {
    set i [lsearch -exact $inputs $pin]
    if {$i < 0} { error "$pin is not an input ($inputs)" }
    set out {}
    foreach v [char::vectors [llength $inputs]] {
        if {[lindex $v $i] != 0} continue
        set o0 [char::feval $function $inputs $v]
        set o1 [char::feval $function $inputs [lreplace $v $i $i 1]]
        if {$o0 == $o1} continue
        if {($o1 > $o0) != ($sense eq "positive_unate")} continue
        set st {}
        foreach q $inputs b $v { if {$q ne $pin} { lappend st $q $b } }
        lappend out $st
    }
    return [lsort $out]
}

# vlog::paths figs cellkey out function inputs -- the specify paths of one
# output from its Liberty timing groups, delays (cell_rise, cell_fall) at
# the §7.6 point.  A related pin with one group: "(A => Y) = (r, f);".  A
# related pin with a positive_unate and a negative_unate group (a
# non-unate input): one conditional path per side-input state that
# sensitizes it, with the sense's polarity, as the kit's ha_1/fa_1 models
# write them: "if (B == 1'b0) (A +=> SUM) = (r, f);" from the positive
# group, "if (B == 1'b1) (A -=> SUM) = ...;" from the negative one.  Any
# other number of groups per related pin, a sense that no state has, or
# a table not of one cell_rise and one cell_fall fails.
proc vlog::paths {figs ck o function inputs} {
    variable slew; variable load
    set groups [dict create]
    foreach tk [libparse::find $figs "$ck/pin($o)#1/timing()#*"] {
        if {![regexp {/pin\([^()/]*\)#1/timing\(\)#\d+$} $tk]} continue
        set rp [libparse::get $figs "$tk/related_pin#1"]
        set sense [libparse::get $figs "$tk/timing_sense#1"]
        set tr [libparse::children $figs $tk cell_rise]
        set tf [libparse::children $figs $tk cell_fall]
        if {[llength $tr] != 1 || [llength $tf] != 1} { error "$tk: not one cell_rise and one cell_fall table" }
        set r [libparse::at $figs "$tk/cell_rise([lindex $tr 0])#1" $slew $load]
        set fl [libparse::at $figs "$tk/cell_fall([lindex $tf 0])#1" $slew $load]
        dict lappend groups $rp [list $sense $r $fl]
    }
    set spec {}
    dict for {rp gl} $groups {
        if {[llength $gl] == 1} {
            lassign [lindex $gl 0] sense r fl
            lappend spec "    ($rp => $o) = ($r, $fl);"
            continue
        }
        set senses [lsort [lmap g $gl {lindex $g 0}]]
        if {$senses ne {negative_unate positive_unate}} { error "$ck pin $o: related pin $rp has [llength $gl] timing groups ($senses), not one positive_unate and one negative_unate" }
        foreach want {positive_unate negative_unate} pol {+ -} {
            set g [lsearch -inline -index 0 $gl $want]
            lassign $g sense r fl
            set sts [vlog::states $function $inputs $rp $sense]
            if {![llength $sts]} { error "$ck pin $o: no state of $function makes $rp $sense" }
            foreach st $sts {
                set cond [join [lmap {q b} $st {string cat "$q == 1'b$b"}] { && }]
                lappend spec "    if ($cond) ($rp ${pol}=> $o) = ($r, $fl);"
            }
        }
    }
    return $spec
}

proc vlog::write {figs libfile} {
    variable slew; variable load
    set libkey [lindex [libparse::find $figs {library(*)#1}] 0]
    if {$libkey eq ""} { error "no library group" }
    set cells [lsort [libparse::children $figs $libkey cell]]
    if {![llength $cells]} { error "no cell in the Liberty" }
    set s "// Gaddra cell library: Verilog models (Gaddra specification §7.6, §4.3).\n"
    append s "// Generated file: written by char/verilog.tcl from $libfile; regenerate with `make lib-update`. Do not edit.\n"
    append s "// Specify delays: the tt Liberty's cell_rise and cell_fall at input transition $slew ns and load $load pF.\n"
    append s "// With `define USE_POWER_PINS (the kit's macro name): ports in the CDL's order, and an output is x\n"
    append s "// unless VVDD = VDD = 1 and VGND = 0.  Without it: the signal ports only, and the outputs are\n"
    append s "// their functions (for netlists without power pins, as Yosys and OpenROAD write them).\n"
    append s "// No radiation or silicon results are claimed; total-dose behaviour was not simulated.\n"
    append s [lint_note]
    append s "`timescale 1ns/1ps\n`default_nettype none\n"
    append s "/* verilator lint_off DECLFILENAME */\n/* verilator lint_off MULTITOP */\n"
    foreach c $cells {
        set ck "$libkey/cell($c)#1"
        set ports [cdl_ports $c]
        set pg [libparse::children $figs $ck pg_pin]
        set pins [libparse::children $figs $ck pin]
        if {[lsort $ports] ne [lsort [concat $pg $pins]]} {
            error "$c: CDL ports ($ports) differ from the Liberty's pins and pg_pins ([concat $pins $pg])"
        }
        set sig {}
        set decl ""
        set outs {}
        foreach p $ports {
            if {$p in $pg} continue
            lappend sig $p
            set dir [libparse::get $figs "$ck/pin($p)#1/direction#1"]
            if {$dir ni {input output}} { error "$c: pin $p has direction '$dir'" }
            if {$dir eq "output"} { lappend outs $p }
            append decl "  $dir $p;\n"
        }
        set need {}
        set pgdecl ""
        foreach p $ports { if {$p in $pg} { append pgdecl "  input $p;\n" } }
        foreach {p want} {VVDD 1 VDD 1 VGND 0} {
            if {$p ni $pg} { error "$c: no pg_pin $p" }
            lappend need "($p === 1'b$want)"
        }
        set fn {}
        set spec {}
        set ins {}
        foreach p $sig { if {$p ni $outs} { lappend ins $p } }
        foreach o $outs {
            set f [libparse::get $figs "$ck/pin($o)#1/function#1"]
            lappend fn $o [vlog::expr $f]
            lappend spec {*}[vlog::paths $figs $ck $o $f $ins]
        }
        set specify ""
        if {[llength $spec]} { set specify "  specify\n[join $spec \n]\n  endspecify\n" }
        # the power-pin form
        append s "\n`ifdef USE_POWER_PINS\n`celldefine\nmodule $c ([join $ports {, }]);\n"
        append s $decl
        if {[llength $outs]} {
            append s $pgdecl
            append s "  wire pwr_ok = [join $need { && }];\n"
            foreach {o e} $fn { append s "  assign $o = pwr_ok ? ($e) : 1'bx;\n" }
        } else {
            append s "  /* verilator lint_off UNUSEDSIGNAL */\n$pgdecl  /* verilator lint_on UNUSEDSIGNAL */\n"
        }
        append s $specify
        append s "endmodule\n`endcelldefine\n"
        # the form without power pins
        append s "`else\n`celldefine\n"
        if {[llength $sig]} { append s "module $c ([join $sig {, }]);\n" } else { append s "module $c;\n" }
        append s $decl
        foreach {o e} $fn { append s "  assign $o = $e;\n" }
        append s $specify
        append s "endmodule\n`endcelldefine\n`endif\n"
    }
    append s "\n/* verilator lint_on MULTITOP */\n/* verilator lint_on DECLFILENAME */\n`default_nettype wire\n"
    return $s
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} { puts stderr "usage: verilog.tcl TT.lib OUT.v"; exit 2 }
    lassign $argv lib out
    if {[catch {
        set h [open $lib]; set t [read $h]; close $h
        set text [vlog::write [libparse::parse $t] [file tail $lib]]
    } err]} {
        puts "verilog\t-\tfail\t$err"
        exit 1
    }
    set h [open $out.tmp w]; puts -nonewline $h $text; close $h
    file rename -force $out.tmp $out
    puts "verilog\t-\tpass\t$out from $lib"
}
