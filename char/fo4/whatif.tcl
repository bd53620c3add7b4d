# A what-if of Gaddra specification §5.6 for gad_inv_x1: the delay change
# that the ELT procedure's W makes against Magic's W, which the CDL carries
# and which the characterization simulates.  Plain tclsh.  Everything it
# writes is under build/fo4/whatif/ and is labelled a what-if; none of it is
# fed to LVS or to the Liberty.
#
#   tclsh char/fo4/whatif.tcl netlist PEX OUT
#       OUT: a copy of the Magic-extracted netlist PEX (with R and C) in
#       which the one nfet_01v8 (the ELT) has w = elt::square_w(din, L, arm),
#       din, L and arm being the drawn ring's figures in tech/figures.tcl
#       (elt_din_x1, elt_l, elt_arm); every other line is PEX's.  PEX's w
#       must equal the hand CDL's (Magic's W) and elt::magic_w of the same
#       figures, its l the figure elt_l.
#   tclsh char/fo4/whatif.tcl lib NETLIST SHAPE OUT
#       the tt characterization sweep of char/characterize.tcl (the same
#       procedures, the same input shape SHAPE) on NETLIST in place of
#       build/gad_inv_x1/gad_inv_x1.pex.spice; OUT: its data dict
#   tclsh char/fo4/whatif.tcl report MAGIC_FO4 WHATIF_FO4 MAGIC_DATA WHATIF_DATA WHATIF_NET OUT.md ?NOTE?
#       the what-if report: the FO4 bench (char/fo4/fo4.sp, every copy with
#       the netlist's W) and the tt Liberty arc A->Y at the §7.6 point
#       (input transition 0.0531329 ns, load 0.003395301 pF), each for both Ws
set whatif_dir [file dirname [file normalize [info script]]]
source [file join $whatif_dir fo4.tcl]
source [file join $fo4::root tech figures.tcl]
source [file join $fo4::root elt elt.tcl]

namespace eval whatif {
    variable cell gad_inv_x1
    variable label "WHAT-IF COPY, NOT A PROJECT NETLIST"
    variable slew 0.0531329
    variable load 0.003395301
}

# whatif::drawn -> dict din L arm: the drawn ELT's figures
proc whatif::drawn {} {
    return [dict create din [gad::F elt_din_x1] L [gad::F elt_l] arm [gad::F elt_arm]]
}

# whatif::proc_w -> the ELT procedure's W (um) for the drawn ring
proc whatif::proc_w {} {
    set dr [drawn]; dict with dr {}
    return [elt::square_w $din $L $arm]
}

# whatif::cdl_nfet_w -> the W of the hand CDL's one nfet_01v8 (Magic's W, §5.6)
proc whatif::cdl_nfet_w {} {
    variable cell
    set text [char::readfile [file join $fo4::root cells $cell $cell.cdl]]
    set ws [regexp -all -inline -line -nocase {^X\S+ .*sky130_fd_pr__nfet_01v8 .*\mw=([0-9.]+)} $text]
    if {[llength $ws] != 2} { error "$cell.cdl: [expr {[llength $ws] / 2}] nfet_01v8 lines, want one" }
    return [lindex $ws 1]
}

# whatif::netlist text W -> {new-text magic-w}: the netlist with its one
# nfet_01v8's w set to W, and the w it had
proc whatif::netlist {text W} {
    set lines [split $text \n]
    set idx [lsearch -all -regexp $lines {^[Xx]\S* .*\msky130_fd_pr__nfet_01v8\M}]
    if {[llength $idx] != 1} { error "[llength $idx] nfet_01v8 lines in the netlist, want one (the ELT)" }
    set i [lindex $idx 0]
    set line [lindex $lines $i]
    if {[regexp -all {\mw=} $line] != 1 || ![regexp {\mw=([0-9.eE+-]+)(\s|$)} $line -> wm]} { error "the ELT line has no single w=: $line" }
    if {![regexp {\ml=([0-9.eE+-]+)(\s|$)} $line -> l]} { error "the ELT line has no l=: $line" }
    if {abs($l - [gad::F elt_l]) > 1e-6} { error "the ELT's l is $l um, the figure elt_l [gad::F elt_l] um" }
    regsub {\mw=[0-9.eE+-]+} $line "w=[format %.4f $W]" new
    lset lines $i $new
    return [list [join $lines \n] $wm]
}

# whatif::write_netlist pex out -- the what-if copy, labelled
proc whatif::write_netlist {pex out} {
    variable label
    set W [proc_w]
    lassign [netlist [char::readfile $pex] $W] text wm
    set wc [cdl_nfet_w]
    if {abs($wm - $wc) > 1e-6} { error "$pex: the ELT's w is $wm um, the CDL's (Magic's W) $wc um" }
    set dr [drawn]; dict with dr {}
    # the figures describe the drawn ring: Magic's extracted W is what
    # elt::magic_w gives for them
    set wk [elt::magic_w square $din $L $arm]
    if {abs($wm - $wk) > 5e-4} { error "$pex: the ELT's w is $wm um, elt::magic_w square $din $L $arm gives $wk um: the figures do not describe the drawn ring" }
    set head "* $label: written by char/fo4/whatif.tcl from $pex\n"
    append head "* (Gaddra specification §5.6).  The ELT nfet_01v8's w is the ELT procedure's,\n"
    append head "* elt::square_w $din $L $arm = [format %.4f $W] um, in place of Magic's $wm um;\n"
    append head "* every other line is Magic's extraction unchanged.  Never fed to LVS or to the Liberty.\n"
    char::writefile $out "$head$text"
    return [list $wm $W]
}

# whatif::lib net shape out -- the tt sweep of char/characterize.tcl on NET
proc whatif::lib {net shape out} {
    variable cell
    if {![string match "* $whatif::label*" [char::readfile $net]]} { error "$net is not a what-if netlist" }
    uplevel #0 [list source [file join $fo4::root char characterize.tcl]]
    # char::pex_netlist names the netlist that every bench of the cell reads;
    # here, and only in this process, it names the what-if copy, whose ports
    # are checked against the CDL as the original's are
    variable net_override [file normalize $net]
    proc ::char::pex_netlist {c} {
        if {$c ne $::whatif::cell} { error "what-if: only $::whatif::cell, not $c" }
        set f $::whatif::net_override
        if {[char::subckt_ports $f $c] ne [char::cdl_ports $c]} { error "$f: ports differ from the CDL's" }
        return $f
    }
    set work [file join [file dirname [file normalize $out]] work_tt]
    file mkdir $work
    set data [characterize $cell tt $work $shape]
    char::writefile $out "$data\n"
}

# whatif::arc data -> dict cell_rise cell_fall (ns) cap (pF) of A->Y at the
# §7.6 point, from a characterization data dict
proc whatif::arc {data} {
    variable slew; variable load
    set i [lsearch -exact -real [dict get $data slews] $slew]
    set j [lsearch -exact -real [dict get $data loads] $load]
    if {$i < 0 || $j < 0} { error "data: no §7.6 point ($slew ns, $load pF) in its indices" }
    set out [dict create cap [dict get $data pins A capacitance]]
    set n 0
    foreach a [dict get $data arcs] {
        if {[dict get $a pin] ne "A" || [dict get $a out] ne "Y"} continue
        incr n
        foreach k {cell_rise cell_fall} { dict set out $k [lindex [dict get $a $k] $i $j] }
    }
    if {$n != 1} { error "data: $n arcs A->Y, want one" }
    return $out
}

# whatif::pct a b -> the change from a to b in percent
proc whatif::pct {a b} { return [format %+.1f [expr {100.0 * ($b - $a) / $a}]] }

proc whatif::report {mf wf md wd wnet {note {}}} {
    variable label; variable slew; variable load; variable cell
    set text [char::readfile $wnet]
    if {![regexp {= ([0-9.]+) um, in place of Magic's ([0-9.]+) um} $text -> W wm]} { error "$wnet: no what-if header" }
    set F1 [char::readfile $mf]; set F2 [char::readfile $wf]
    if {[dict get $F1 netlist] eq [dict get $F2 netlist]} { error "both FO4 results come from one netlist" }
    set A1 [arc [char::readfile $md]]; set A2 [arc [char::readfile $wd]]
    set dr [drawn]; dict with dr {}
    set t "# What-if (Gaddra specification §5.6): $cell with the ELT procedure's W\n\n"
    append t "A WHAT-IF, NOT A CHARACTERIZATION: the netlist below is never fed to LVS or to the Liberty.\n\n"
    append t "Run: `[expr {$note eq {} ? {make fo4-whatif} : $note}]` on the tree of commit [fo4::tree]\n"
    append t "(ngspice [kit::ngspice_version], one thread; written by `char/fo4/whatif.tcl`).\n\n"
    append t "The drawn ELT: inner opening $din um, L $L um, exit arm $arm um (`tech/figures.tcl`).\n"
    append t "Magic's W, which the hand CDL carries and the characterization simulates: $wm um.\n"
    append t "The ELT procedure's W, `elt::square_w $din $L $arm` (`elt/elt.tcl`): $W um ([pct $wm $W]%).\n"
    append t "The what-if netlist, `build/fo4/whatif/$cell.whatif.spice`, is Magic's extraction (R and C)\n"
    append t "with that one w changed; junction areas and perimeters and every parasitic stay as extracted.\n\n"
    append t "| figure | Magic's W | procedure's W | change (%) |\n|---|---|---|---|\n"
    foreach {name k fmt} {"FO4 fall (ps)" fall_ps %.2f "FO4 rise (ps)" rise_ps %.2f "FO4 mean of rise and fall (ps)" mean_ps %.2f
                          "FO4 supply charge per cycle (fC)" charge_fC %.1f "FO4 input capacitance (fF)" cin_fF %.3f} {
        set a [dict get $F1 $k]; set b [dict get $F2 $k]
        append t "| $name | [format $fmt $a] | [format $fmt $b] | [pct $a $b] |\n"
    }
    foreach {name k s fmt} {"tt cell_fall at the §7.6 point (ns)" cell_fall 1 %.5f "tt cell_rise at the §7.6 point (ns)" cell_rise 1 %.5f
                            "tt pin A capacitance (pF)" cap 1 %.6f} {
        set a [dict get $A1 $k]; set b [dict get $A2 $k]
        append t "| $name | [format $fmt $a] | [format $fmt $b] | [pct $a $b] |\n"
    }
    append t "\nFO4: the bench of `char/fo4/report.md` (`char/fo4/fo4.sp`), every one of its 53 copies with\n"
    append t "the netlist's W, so the load changes with the driver.  tt arc: the sweep of\n"
    append t "`char/characterize.tcl` (the same input shape, `build/char/shape_tt.data`) on each netlist,\n"
    append t "cell_rise and cell_fall at input transition $slew ns and load $load pF (the §7.6 point,\n"
    append t "the Verilog specify delays), a fixed load; the Magic's-W column is `build/char/$cell/tt.data`,\n"
    append t "from which the tt Liberty is written.  The device models are binned by W and L, so a\n"
    append t "change of W also moves the model's bin parameters, not only the channel's width.\n\n"
    append t "Total-dose behaviour was not simulated; no radiation or silicon results are claimed.\n"
    return $t
}

if {[info script] eq $argv0} {
    set cmd [lindex $argv 0]
    if {[catch {
        switch -- $cmd {
            netlist {
                if {[llength $argv] != 3} { error "usage: whatif.tcl netlist PEX OUT" }
                lassign $argv - pex out
                file delete -force $out
                lassign [whatif::write_netlist $pex $out] wm W
                puts "whatif\t$whatif::cell\tpass\t$out: ELT w $W um (procedure) in place of $wm um (Magic)"
            }
            lib {
                if {[llength $argv] != 4} { error "usage: whatif.tcl lib NETLIST SHAPE OUT" }
                lassign $argv - net shape out
                file delete -force $out
                whatif::lib $net $shape $out
                puts "whatif\t$whatif::cell\tpass\t$out"
            }
            report {
                if {[llength $argv] ni {7 8}} { error "usage: whatif.tcl report MAGIC_FO4 WHATIF_FO4 MAGIC_DATA WHATIF_DATA WHATIF_NET OUT.md ?NOTE?" }
                lassign $argv - mf wf md wd wnet out note
                char::writefile $out [whatif::report $mf $wf $md $wd $wnet $note]
                puts "whatif\t-\tpass\t$out"
            }
            default { error "usage: whatif.tcl netlist|lib|report ..." }
        }
    } err]} {
        gad::verdict whatif $whatif::cell fail $err
    }
}
