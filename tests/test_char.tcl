# Tests of simulation, characterization and the Liberty and Verilog views
# (Gaddra specification §6, §7, §9.3, §9.4), with the damaged copies
# tests/patches/d4_*.patch (D4 of §13.1 and the §7.7 entry checks).
source [file join $gadtest::root char common.tcl]
source [file join $gadtest::root char libparse.tcl]
source [file join $gadtest::root char libcheck.tcl]
source [file join $gadtest::root char liberty.tcl]
source [file join $gadtest::root char sim_judge.tcl]
source [file join $gadtest::root char corner_check.tcl]
source [file join $gadtest::root char indep compare.tcl]
source [file join $gadtest::root char characterize.tcl]
source [file join $gadtest::root char libread.tcl]
source [file join $gadtest::root char verilog.tcl]

namespace eval chartest {
    variable tt lib/gaddra__tt_025C_1v80.lib
    variable ss lib/gaddra__ss_100C_1v60.lib
    variable cb build/char
}
# chartest::verdict file -> "pass" or "fail" from a verdict line
proc chartest::verdict {text} { return [lindex [split [lindex [split $text \n] 0] \t] 2] }
# chartest::figs file -> parsed Liberty
proc chartest::figs {file} { return [libparse::parse [gadtest::read $file]] }

# ---------------------------------------------------------------- the main job
gadtest::case "char: make signoff-char passes (sim, Liberty, Verilog, bench, corners)" {
    lassign [gadtest::run make -j2 signoff-char] rc out
    gadtest::expect {$rc == 0} $out
    set reports {corners.txt libcheck_tt.txt libcheck_ss.txt verilog.txt libread.txt}
    foreach c [gadtest::cells] { lappend reports $c/sim.txt }
    foreach lf [concat $reports [lmap c [gadtest::cells] {string cat indep/$c.txt}]] {
        gadtest::expect {[chartest::verdict [gadtest::read build/char/$lf]] eq "pass"} "build/char/$lf"
    }
    # the reports (not each verdict line) say what was not simulated
    set note "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
    foreach lf $reports {
        gadtest::expect {[lindex [split [gadtest::read build/char/$lf] \n] 1] eq $note} "build/char/$lf: second line"
    }
    gadtest::expect {[string match "*signoff-char: total-dose behaviour was not simulated; no radiation or silicon results are claimed.*" $out]} $out
}

# chartest::apply dst patch -- apply a tests/patches file in the copy dst
# to a file that gadtest::copy does not copy (a build file): fuzz 0, and no
# offset or fuzz reported
proc chartest::apply {dst patch} {
    set p [file join $gadtest::root tests patches $patch]
    if {![file exists $p]} { error "no patch $p" }
    lassign [gadtest::run -dir $dst patch -p1 --fuzz=0 --no-backup-if-mismatch -i $p] rc out
    if {$rc || [regexp -nocase {offset|fuzz} $out]} { error "patch $patch did not apply cleanly: $out" }
}
# chartest::netlist dst cell -- put the extracted netlist into the copy dst
proc chartest::netlist {dst cell} {
    file mkdir $dst/build/$cell
    file copy -force build/$cell/$cell.pex.spice $dst/build/$cell/$cell.pex.spice
}

# ---------------------------------------------------------------- §6 corners
set chartest::expected [corner_check::parse [gadtest::read tests/cases/char_corners_expected.txt]]
gadtest::case "corners: char/corners.tcl equals the §6 table written into tests/cases" {
    set p [corner_check::problems $char::corners $chartest::expected]
    gadtest::expect {[llength $p] == 0} $p
}
gadtest::case "corners: each corner's kit RC rules file is there (rules.openrcx.sky130A.<rc>.calibre)" {
    foreach c [dict keys $char::corners] {
        gadtest::expect {[file exists [char::rc_file $c]]} [char::rc_file $c]
        gadtest::expect {[string match *.calibre [char::rc_file $c]]} [char::rc_file $c]
    }
}
foreach {what c f v} {
    "ss temperature 25 C" ss temp 25
    "tt voltage 1.60 V" tt volt 1.60
    "ff RC rules nom" ff rc nom
    "ss model section tt" ss section tt
    "tt Liberty named for 1v8" tt liberty gaddra__tt_025C_1v8.lib
} {
    gadtest::case "corners: fails when only the $what is wrong" [list apply {{c f v} {
        set corners $char::corners
        dict set corners $c $f $v
        set p [corner_check::problems $corners $chartest::expected]
        gadtest::expect {[llength $p] == 1 && [string match "corner $c $f:*" [lindex $p 0]]} $p
    }} $c $f $v]
}
gadtest::case "corners: a missing corner, a garbled or missing table fails" {
    set p [corner_check::problems [dict remove $char::corners ff125] $chartest::expected]
    gadtest::expect {[llength $p] == 1} $p
    gadtest::expect {[catch {corner_check::parse "tt tt 25 1.80 nom"}]} "short line accepted"
    gadtest::expect {[catch {corner_check::parse "tt tt hot 1.80 nom x.lib"}]} "non-number accepted"
    gadtest::expect {[catch {corner_check::parse "# nothing"}]} "empty table accepted"
    lassign [gadtest::run tclsh char/corner_check.tcl tests/cases/no_such_file.txt] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*" $out]} $out
}
gadtest::case "corners: the benches and decks ran at their corner (section, .temp, supplies)" {
    foreach c $char::release_corners {
        set sec [char::cv $c section]; set t [char::cv $c temp]; set v [char::cv $c volt]
        set decks [list build/char/work_shape_$c/shape_$c.sp]
        foreach cell [gadtest::cells logic] {
            lappend decks build/char/$cell/sim/work_$c/sim_$c.sp
            # the characterization's runs: the operating points and one per input
            foreach part [sweep_parts $cell] { lappend decks build/char/$cell/work_$c/sweep_${c}_$part.sp }
        }
        foreach deck $decks {
            set d [gadtest::read $deck]
            gadtest::expect {[regexp "\n\\.lib \\S+/sky130A/libs.tech/combined/sky130.lib.spice $sec\n" $d]} "$deck: models"
            gadtest::expect {[regexp "\n\\.temp $t\n" $d]} "$deck: .temp"
            gadtest::expect {[regexp "\nVVDD\\S* \\S+ 0 $v\n" $d] && [regexp "\nVDD\\S* \\S+ 0 $v\n" $d]} "$deck: VVDD and VDD at $v"
        }
        set inc [gadtest::read build/char/indep/gad_inv_x1_$c/corner.inc]
        gadtest::expect {[string match "*.temp $t\n*" $inc] && [string match "*.param supply = $v\n*" $inc]} "bench corner.inc"
        gadtest::expect {[string match "*sky130.lib.spice $sec*" [gadtest::read build/char/indep/gad_inv_x1_$c/models.inc]]} "bench models.inc"
    }
}
gadtest::case "corners: each committed Liberty is named and set for its corner" {
    foreach c $char::release_corners {
        set lf lib/[char::cv $c liberty]
        set figs [chartest::figs $lf]
        set lk "library([file rootname [file tail $lf]])#1"
        gadtest::expect {[dict exists $figs $lk]} "$lf: library name"
        gadtest::expect {[libparse::get $figs $lk/nom_voltage#1] == [char::cv $c volt]} "$lf: voltage"
        gadtest::expect {[libparse::get $figs $lk/nom_temperature#1] == [char::cv $c temp]} "$lf: temperature"
        foreach {p want} [list VGND 0 VVDD [char::cv $c volt] VDD [char::cv $c volt]] {
            set ok 0
            foreach k [libparse::find $figs "$lk/voltage_map#*"] {
                set val [libparse::get $figs $k]
                if {[lindex [split $val ,] 0] eq $p} { set ok [expr {[string trim [lindex [split $val ,] 1]] == $want}] }
            }
            gadtest::expect {$ok} "$lf: voltage_map $p"
        }
    }
}

# ---------------------------------------------------------------- §9.3 simulation
set chartest::simtt [gadtest::read build/char/gad_inv_x1/sim/sim_tt.res]
set chartest::simss [gadtest::read build/char/gad_inv_x1/sim/sim_ss.res]
gadtest::case "sim: the real results pass at tt and ss, every vector present" {
    foreach t [list $chartest::simtt $chartest::simss] {
        set p [sim_judge gad_inv_x1 $t]
        gadtest::expect {[llength $p] == 0} $p
        gadtest::expect {[regexp -all {\nvector } $t] == 3} "vectors: $t"
    }
}
# a planted ss result: one vector just past (or just inside) 10% of a rail
foreach {what vec val verdict} {
    "a 1 at 89.9% of the rail" 0 0.899 fail
    "a 1 at 90.1% of the rail" 0 0.901 pass
    "a 0 at 10.1% of the rail" 1 0.101 fail
    "a 0 at 9.9% of the rail" 1 0.099 pass
} {
    gadtest::case "sim: ss with $what [expr {$verdict eq "fail" ? "fails alone" : "passes"}]" [list apply {{vec frac verdict} {
        set V [char::cv ss volt]
        set t [regsub "vector $vec (\\S+) Y spice \\S+" $chartest::simss "vector $vec \\1 Y spice [expr {$frac * $V}]"]
        set p [concat [sim_judge gad_inv_x1 $chartest::simtt] [sim_judge gad_inv_x1 $t]]
        if {$verdict eq "fail"} {
            gadtest::expect {[llength $p] == 1 && [string match "ss vector $vec *" [lindex $p 0]]} $p
        } else {
            gadtest::expect {[llength $p] == 0} $p
        }
    }} $vec $val $verdict]
}
gadtest::case "sim: a Verilog x, a missing vector or an unparsed line fails" {
    set t [regsub {verilog 1 nopower 1\n} $chartest::simtt "verilog x nopower 1\n"]
    gadtest::expect {$t ne $chartest::simtt && [llength [sim_judge gad_inv_x1 $t]] >= 1} "x accepted"
    set t [regsub {verilog 1 nopower 1\n} $chartest::simtt "verilog x nopower x\n"]
    gadtest::expect {$t ne $chartest::simtt && [llength [sim_judge gad_inv_x1 $t]] >= 1} "x in both forms accepted"
    set t [regsub {vector 1 [^\n]*\n} $chartest::simtt ""]
    gadtest::expect {[llength [sim_judge gad_inv_x1 $t]] >= 1} "missing vector accepted"
    gadtest::expect {[llength [sim_judge gad_inv_x1 "$chartest::simtt\nsomething else\n"]] >= 1} "garbled line accepted"
    gadtest::expect {[llength [sim_judge gad_inv_x1 "garbage"]] >= 1} "garbage accepted"
    gadtest::expect {[llength [sim_judge gad_inv_x1 [string range $chartest::simtt 0 40]]] >= 1} "truncated accepted"
}
foreach {what from to} {
    "gives x without power pins" "verilog 1 nopower 1" "verilog 1 nopower x"
    "gives 0 without power pins where it gives 1 with them" "verilog 1 nopower 1" "verilog 1 nopower 0"
    "gives 1 without power pins where it gives 0 with them" "verilog 0 nopower 0" "verilog 0 nopower 1"
} {
    gadtest::case "sim: a model that $what fails alone" [list apply {{from to} {
        set i [string first $from $chartest::simtt]
        if {$i < 0} { error "the planted change did not apply" }
        set t [string replace $chartest::simtt $i [expr {$i + [string length $from] - 1}] $to]
        set p [sim_judge gad_inv_x1 $t]
        gadtest::expect {[llength $p] == 1 && [string match "tt vector * Verilog model without power pins gives *" [lindex $p 0]]} $p
    }} $from $to]
}
gadtest::case "sim: the Verilog model with its power-pin form alone (d4_verilog_power_pins_only) fails the §9.3 bench" {
    set dst [gadtest::copy char_vlog_pp_only d4_verilog_power_pins_only.patch]
    chartest::netlist $dst gad_inv_x1
    lassign [gadtest::run -dir $dst tclsh char/sim.tcl gad_inv_x1 tt build/char/gad_inv_x1/sim] rc out
    gadtest::expect {$rc == 0} $out
    lassign [gadtest::run -dir $dst tclsh char/sim_judge.tcl gad_inv_x1 build/char/gad_inv_x1/sim/sim_tt.res] rc out
    gadtest::expect {$rc == 1 && [string match "sim\tgad_inv_x1\tfail\ttt vector 0 (A=0) Y: Verilog model without power pins gives 'x', with them '1'*" $out]} $out
}
gadtest::case "sim: Verilator simulates a netlist without power pins: Y = !A (it gave 0 for every A)" {
    set dir build/char/tests/verilator_sim
    file delete -force $dir
    file mkdir $dir
    set tb "`timescale 1ns/1ps\nmodule tb;\n  reg A = 0; wire Y;\n  gad_inv_x1 d (.A(A), .Y(Y));\n  initial begin\n"
    append tb "    #1 \$display(\"Y=%b\", Y); A = 1; #1 \$display(\"Y=%b\", Y); A = 0; #1 \$display(\"Y=%b\", Y);\n    \$finish;\n  end\nendmodule\n"
    gadtest::write $dir/tb.v $tb
    # SPECIFYIGN is the one warning the lint test allows (Verilator ignores specify)
    lassign [gadtest::run verilator --binary -j 1 -Wno-SPECIFYIGN --top-module tb -Mdir $dir/obj lib/gaddra.v $dir/tb.v] rc out
    gadtest::expect {$rc == 0} $out
    lassign [gadtest::run $dir/obj/Vtb] rc out
    gadtest::expect {$rc == 0 && [regexp -all -inline {Y=\S} $out] eq {Y=1 Y=0 Y=1}} $out
}
gadtest::case "sim: a verdict with a missing result file fails" {
    lassign [gadtest::run tclsh char/sim_judge.tcl gad_inv_x1 build/char/gad_inv_x1/sim/sim_tt.res build/char/no_such.res] rc out
    gadtest::expect {$rc != 0 && [string match "sim\tgad_inv_x1\tfail*" $out]} $out
}
set chartest::grtt [gadtest::read build/char/gad_gr/sim/sim_tt.res]
gadtest::case "sim: gad_gr's DC test: no device, every source within 1 pA awake and asleep" {
    gadtest::expect {[llength [sim_judge gad_gr $chartest::grtt]] == 0} [sim_judge gad_gr $chartest::grtt]
    gadtest::expect {[regexp -all {\ndc } $chartest::grtt] == 6} $chartest::grtt
}
foreach {what from to verdict} {
    "a device in the tap's netlist" "devices 0" "devices 1" fail
    "1.1 pA from VDD asleep" "dc sleep VDD 0" "dc sleep VDD -1.1e-12" fail
    "0.9 pA from VDD asleep" "dc sleep VDD 0" "dc sleep VDD -0.9e-12" pass
    "1.1 pA into VGND awake" "dc awake VGND 0" "dc awake VGND 1.1e-12" fail
} {
    gadtest::case "sim: gad_gr with $what [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{from to verdict} {
        set t [string map [list $from $to] $chartest::grtt]
        if {$t eq $chartest::grtt} { error "the planted change did not apply" }
        set p [sim_judge gad_gr $t]
        gadtest::expect {($verdict eq "fail") == ([llength $p] == 1)} $p
    }} $from $to $verdict]
}
gadtest::case "sim: a bridged tap cell (VDD to VVDD through 1 GOhm in its extracted netlist, d4_char_tap_bridged) fails asleep, the real one passes" {
    set dst [gadtest::copy char_tap_bridged]
    chartest::netlist $dst gad_gr
    set res $dst/build/char/gad_gr/sim/sim_tt.res
    lassign [gadtest::run -dir $dst tclsh char/sim.tcl gad_gr tt build/char/gad_gr/sim] rc out
    gadtest::expect {$rc == 0} $out
    gadtest::expect {[llength [sim_judge gad_gr [gadtest::read $res]]] == 0} [gadtest::read $res]
    chartest::apply $dst d4_char_tap_bridged.patch
    lassign [gadtest::run -dir $dst tclsh char/sim.tcl gad_gr tt build/char/gad_gr/sim] rc out
    gadtest::expect {$rc == 0} $out
    # the DC test's deck read the bridged netlist
    set net [file join $gadtest::root build copies char_tap_bridged build gad_gr gad_gr.pex.spice]
    gadtest::expect {[string match "*\nRbridge VDD VVDD 1G\n.ends*" [gadtest::read $net]]} "no bridge in $net"
    foreach st {awake sleep} {
        set deck [gadtest::read $dst/build/char/gad_gr/sim/work_tt/dc_tt_$st.sp]
        gadtest::expect {[string first "\n.include $net\n" $deck] >= 0} "dc_tt_$st.sp does not include $net"
    }
    # asleep the bridge carries 1.8 V / 1 GOhm out of VDD and into VVDD
    set r [gadtest::read $res]
    gadtest::expect {[regexp {\ndc sleep VDD (\S+)} $r -> ivdd] && abs(abs($ivdd) - 1.8e-9) < 0.01 * 1.8e-9} $r
    gadtest::expect {[regexp {\ndc sleep VVDD (\S+)} $r -> ivv] && abs($ivv + $ivdd) < 1e-12} $r
    lassign [gadtest::run -dir $dst tclsh char/sim_judge.tcl gad_gr build/char/gad_gr/sim/sim_tt.res] rc out
    set line [lindex [split $out \n] 0]
    gadtest::expect {$rc == 1 && [string match "sim\tgad_gr\tfail\t*" $line]} $out
    set why [lindex [split $line \t] 3]
    set p [split [string map {"; " \x01} $why] \x01]
    gadtest::expect {[llength $p] == 2 && [string match "tt sleep: VVDD carries *" [lindex $p 0]] && [string match "tt sleep: VDD carries *" [lindex $p 1]]} $why
}
gadtest::case "sim: without ngspice on PATH the bench fails" {
    lassign [gadtest::run env PATH=/usr/bin/nonexistent [info nameofexecutable] char/sim.tcl gad_inv_x1 tt build/char/nopath] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*cannot run*" $out]} $out
}
gadtest::case "sim: without the extracted netlist (a clean copy) the bench fails" {
    set dst [gadtest::copy char_nonetlist]
    lassign [gadtest::run -dir $dst tclsh char/sim.tcl gad_inv_x1 tt build/char/x] rc out
    gadtest::expect {$rc != 0 && [string match "*no parasitic netlist*" $out]} $out
}
gadtest::case "sim: with USE_POWER_PINS the model gives x when VDD or VVDD is off or VGND is high (power-aware)" {
    file mkdir build/char/tests
    set tb "`timescale 1ns/1ps\nmodule t; reg A=0, VGND=0, VVDD=1, VDD=0; wire Y;\n"
    append tb "gad_inv_x1 d(.A(A),.Y(Y),.VGND(VGND),.VVDD(VVDD),.VDD(VDD));\ninitial begin\n"
    foreach {a g vv v} {0 0 1 0  0 0 1 1  0 0 0 1  1 0 1 1  1 1 1 1  1 0 1 1} {
        append tb "  A=$a; VGND=$g; VVDD=$vv; VDD=$v; #1 \$display(\"Y=%b\", Y);\n"
    }
    append tb "end\nendmodule\n"
    gadtest::write build/char/tests/pwr.v $tb
    lassign [gadtest::run iverilog -g2012 -gspecify -DUSE_POWER_PINS -o build/char/tests/pwr.vvp lib/gaddra.v build/char/tests/pwr.v] rc out
    gadtest::expect {$rc == 0} $out
    lassign [gadtest::run vvp -n build/char/tests/pwr.vvp] rc out
    gadtest::expect {[regexp -all -inline {Y=\S} $out] eq {Y=x Y=1 Y=x Y=0 Y=x Y=0}} $out
}
gadtest::case "sim: without USE_POWER_PINS the model has no power ports and gives !A (a netlist as Yosys writes it)" {
    file mkdir build/char/tests
    set tb "`timescale 1ns/1ps\nmodule t; reg A=0; wire Y;\ngad_inv_x1 d(.A(A),.Y(Y));\ngad_gr g();\n"
    append tb "initial begin #1 \$display(\"Y=%b\", Y); A=1; #1 \$display(\"Y=%b\", Y); A=0; #1 \$display(\"Y=%b\", Y); end\nendmodule\n"
    gadtest::write build/char/tests/nopwr.v $tb
    lassign [gadtest::run iverilog -g2012 -gspecify -o build/char/tests/nopwr.vvp lib/gaddra.v build/char/tests/nopwr.v] rc out
    gadtest::expect {$rc == 0} $out
    lassign [gadtest::run vvp -n build/char/tests/nopwr.vvp] rc out
    gadtest::expect {[regexp -all -inline {Y=\S} $out] eq {Y=1 Y=0 Y=1}} $out
    # a power port in such a netlist is refused: that form has none
    gadtest::write build/char/tests/nopwr2.v "module t2; wire Y; gad_inv_x1 d(.A(1'b0),.Y(Y),.VDD(1'b1)); endmodule\n"
    lassign [gadtest::run iverilog -g2012 -o build/char/tests/nopwr2.vvp lib/gaddra.v build/char/tests/nopwr2.v] rc out
    gadtest::expect {$rc != 0 && [string match "*VDD*" $out]} $out
}

# ---------------------------------------------------------------- §7 characterization
gadtest::case "char: every input edge's 20%-80% time equals its index (both edges, both corners)" {
    foreach c $char::release_corners {
        set sh [read_shape build/char/shape_$c.data $c]
        set V [char::cv $c volt]
        foreach s $char_slews {
            foreach e {rise fall} {
                set pts [char_edge [dict get $sh $e] $s $V 0.5 $e]
                set got [char_edge_2080 $pts $V]
                gadtest::expect {abs($got - $s) <= 1e-6 * $s} "$c $e $s: $got"
                # monotonic, from rail to rail
                set last -1
                foreach {t v} $pts { gadtest::expect {$t > $last} "$c $e $s: times not increasing"; set last $t }
                gadtest::expect {[lindex $pts 1] == ($e eq "rise" ? 0 : $V) && [lindex $pts end] == ($e eq "rise" ? $V : 0)} "$c $e ends"
            }
        }
    }
}
gadtest::case "char: a shape of the wrong corner, short or out of order is refused" {
    file mkdir build/char/tests
    gadtest::expect {[catch {read_shape build/char/shape_tt.data ss}]} "wrong corner accepted"
    set d [string trim [gadtest::read build/char/shape_tt.data]]
    gadtest::write build/char/tests/shape_short.data [dict set d rise [lrange [dict get $d rise] 1 end]]
    gadtest::expect {[catch {read_shape build/char/tests/shape_short.data tt}]} "short shape accepted"
    set d [string trim [gadtest::read build/char/shape_tt.data]]
    gadtest::write build/char/tests/shape_order.data [dict set d fall [lreverse [dict get $d fall]]]
    gadtest::expect {[catch {read_shape build/char/tests/shape_order.data tt}]} "reversed shape accepted"
}
gadtest::case "char: the timing sense comes from the truth table (inverter, buffer, and, xor)" {
    gadtest::expect {[lindex [arc_sense {0 1 1 0} {A} A] 0] eq "negative_unate"} inv
    gadtest::expect {[lindex [arc_sense {0 0 1 1} {A} A] 0] eq "positive_unate"} buf
    gadtest::expect {[lindex [arc_sense {{0 0} 0 {0 1} 0 {1 0} 0 {1 1} 1} {A B} A] 0] eq "positive_unate"} and
    gadtest::expect {[lindex [arc_sense {{0 0} 0 {0 1} 1 {1 0} 1 {1 1} 0} {A B} A] 0] eq "non_unate"} xor
    gadtest::expect {[char::feval {!A} {A} {0}] == 1 && [char::feval {!A} {A} {1}] == 0} feval
    gadtest::expect {[char::feval {A^B} {A B} {1 0}] == 1 && [char::feval {(A&B)|!B} {A B} {0 1}] == 0} feval2
    gadtest::expect {[catch {char::feval {A+Q} {A} {1}}]} "unknown name accepted"
}
gadtest::case "char: leakage needs the low gmin: at ngspice's default the A=0 leakage comes out over 1.5 times larger" {
    # one operating point at the default gmin (1e-12 S) on the same netlist
    set dir build/char/tests/gmin
    file mkdir $dir
    set d "* default-gmin check, written by tests/test_char.tcl\n.lib [char::models] tt\n.include [char::pex_netlist gad_inv_x1]\n.temp 25\n"
    append d "VVDD vvdd 0 1.8\nVDD vdd 0 1.8\nVGND vgnd 0 0\nVA a 0 0\nX1 a y vgnd vvdd vdd gad_inv_x1\n"
    append d ".control\nop\nlet ivvdd = i(VVDD)\nlet ivdd = i(VDD)\nprint ivvdd ivdd\nquit\n.endc\n.end\n"
    char::writefile $dir/gmin.sp $d
    set m [char::meas_values [char::ngspice $dir gmin.sp gmin.log]]
    set pdef [expr {-1.8 * ([dict get $m ivvdd] + [dict get $m ivdd]) * 1e9}]
    set figs [chartest::figs $chartest::tt]
    set plib ""
    foreach k [libparse::find $figs "*/cell(gad_inv_x1)#1/leakage_power()#*/when#1"] {
        if {[libparse::get $figs $k] eq "!A"} { set plib [libparse::get $figs [string map {when#1 value#1} $k]] }
    }
    gadtest::expect {$plib ne "" && $pdef > 1.5 * $plib} "default gmin gives $pdef nW, the Liberty $plib nW"
}
gadtest::case "char: the KCL check scales by the largest current, wherever it stands" {
    # 2e-14 A left over: within 1% of a 4e-12 A current, not of 1e-12 A
    foreach cur {{4e-12 -1e-12 -2.98e-12} {-1e-12 -2.98e-12 4e-12} {-2.98e-12 4e-12 -1e-12}} {
        gadtest::expect {[lindex [kcl_check $cur] 0] == 1 && [lindex [kcl_check $cur] 2] == 4e-12} "$cur"
    }
    foreach cur {{1e-12 -0.98e-12} {-0.98e-12 1e-12}} {
        gadtest::expect {[lindex [kcl_check $cur] 0] == 0} "$cur accepted"
    }
    gadtest::expect {[lindex [kcl_check {1e-12 -0.995e-12}] 0] == 1} "0.5% left over refused"
    gadtest::expect {[catch {kcl_check {}}]} "no current accepted"
}
gadtest::case "char: cell_leakage_power is the mean of the per-state values (both Liberty files)" {
    foreach lf [list $chartest::tt $chartest::ss] {
        set figs [chartest::figs $lf]
        set vals {}
        foreach k [libparse::find $figs "*/cell(gad_inv_x1)#1/leakage_power()#*/value#1"] { lappend vals [libparse::get $figs $k] }
        gadtest::expect {[llength $vals] == 2} $vals
        set mean [expr {([lindex $vals 0] + [lindex $vals 1]) / 2.0}]
        set cl [libparse::get $figs [lindex [libparse::find $figs "*/cell(gad_inv_x1)#1/cell_leakage_power#1"] 0]]
        gadtest::expect {abs($cl - $mean) <= 1e-6 * $mean} "$lf: $cl against mean $mean"
        gadtest::expect {abs([lindex $vals 0] - [lindex $vals 1]) > 0.1 * $mean} "$lf: states too close to tell mean from min or max"
    }
}
gadtest::case "char: the largest index is found whatever the order (max_capacitance, default_max_transition)" {
    gadtest::expect {[lib::greatest {0.0005 0.1565651 0.003}] == 0.1565651} "max in the middle"
    gadtest::expect {[lib::greatest {0.1565651 0.003 0.0005}] == 0.1565651} "max first"
    gadtest::expect {[lib::greatest {0.003 0.0005 0.1565651}] == 0.1565651} "max last"
    gadtest::expect {[lib::greatest {-2 -1}] == -1 && [lib::greatest {-1 -2}] == -1} "negatives, both orders"
    gadtest::expect {[catch {lib::greatest {}}]} "empty list accepted"
    set figs [chartest::figs $chartest::tt]
    gadtest::expect {[libparse::get $figs [lindex [libparse::find $figs "*/pin(Y)#1/max_capacitance#1"] 0]] == 0.1565651} "max_capacitance"
    gadtest::expect {[libparse::get $figs [lindex [libparse::find $figs "*/default_max_transition#1"] 0]] == 1.5} "default_max_transition"
}
gadtest::case "char: the Liberty holds the §7.2 thresholds, §7.3 units and §7.4 indices" {
    foreach lf [list $chartest::tt $chartest::ss] {
        set figs [chartest::figs $lf]
        set lk [lindex [libparse::find $figs {library(*)#1}] 0]
        foreach {a v} {time_unit 1ns voltage_unit 1V current_unit 1mA leakage_power_unit 1nW pulling_resistance_unit 1kohm
                       input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50 output_threshold_pct_fall 50
                       slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_rise 80
                       slew_upper_threshold_pct_fall 80 slew_derate_from_library 1} {
            gadtest::expect {[libparse::get $figs $lk/$a#1] eq $v} "$lf: $a"
        }
        gadtest::expect {[libparse::get $figs $lk/capacitive_load_unit#1] eq "1, pf"} "$lf: capacitive_load_unit"
        foreach tk [libparse::find $figs "*/index_1#1"] {
            gadtest::expect {[libparse::get $figs $tk] eq {0.01 0.0531329 0.1224745 0.2823108 1.5}} "$tk"
        }
        foreach tk [libparse::find $figs "*/index_2#1"] {
            gadtest::expect {[libparse::get $figs $tk] eq {0.0005 0.003395301 0.008847744 0.02305614 0.1565651}} "$tk"
        }
    }
}
gadtest::case "char: pg_pins and pins of each Liberty cell are the CDL's ports (§4.3)" {
    foreach lf [list $chartest::tt $chartest::ss] {
        set figs [chartest::figs $lf]
        set lk [lindex [libparse::find $figs {library(*)#1}] 0]
        foreach c [dict keys $char::cells] {
            set ck "$lk/cell($c)#1"
            set names [concat [libparse::children $figs $ck pin] [libparse::children $figs $ck pg_pin]]
            gadtest::expect {[lsort $names] eq [lsort [char::cdl_ports $c]]} "$lf $c: $names"
            foreach {p t} $char::pg_pins { gadtest::expect {[libparse::get $figs "$ck/pg_pin($p)#1/pg_type#1"] eq $t} "$lf $c $p" }
        }
        gadtest::expect {[libparse::get $figs "$lk/cell(gad_gr)#1/is_tap_cell#1"] eq "true"} "gad_gr is_tap_cell"
        gadtest::expect {[llength [libparse::find $figs "$lk/cell(gad_gr)#1/*timing*"]] == 0} "gad_gr has timing"
    }
}
gadtest::case "char: the area is the abutment box, a whole number of sites of the cell height" {
    source [file join $gadtest::root tech figures.tcl]
    foreach c [dict keys $char::cells] {
        set a [char::area $c]
        set w [expr {$a / [gad::F cell_height]}]
        set n [expr {$w / [gad::F site_width]}]
        gadtest::expect {abs($n - round($n)) < 1e-6 && $n >= 1} "$c: area $a, $n sites"
        set figs [chartest::figs $chartest::tt]
        gadtest::expect {abs([libparse::get $figs [lindex [libparse::find $figs "*/cell($c)#1/area#1"] 0]] - $a) < 1e-6} "$c Liberty area"
    }
}
# ---------------------------------------------------------------- §9.6 Liberty read by sta, openroad, yosys
# chartest::libread dir lib... -> {exitcode verdict-line reason}
proc chartest::libread {dir args} {
    lassign [gadtest::run tclsh char/libread.tcl $dir {*}$args] rc out
    set line [lindex [split $out \n] 0]
    return [list $rc $line [lindex [split $line \t] 3]]
}
gadtest::case "libread: the power template's axes are the kit's (input_transition_time, total_output_net_capacitance)" {
    set kit [gadtest::read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
    gadtest::expect {[regexp {power_lut_template \("power_outputs_1"\) \{\s*variable_1 : "input_transition_time";\s*variable_2 : "total_output_net_capacitance";} $kit]} "the kit's power template"
    foreach lf [list $chartest::tt $chartest::ss] {
        set figs [chartest::figs $lf]
        set k [lindex [libparse::find $figs "*/power_lut_template(gad_power_5x5)#1"] 0]
        gadtest::expect {[libparse::get $figs $k/variable_1#1] eq "input_transition_time"} "$lf power variable_1"
        gadtest::expect {[libparse::get $figs $k/variable_2#1] eq "total_output_net_capacitance"} "$lf power variable_2"
        set k [lindex [libparse::find $figs "*/lu_table_template(gad_delay_5x5)#1"] 0]
        gadtest::expect {[libparse::get $figs $k/variable_1#1] eq "input_net_transition"} "$lf delay variable_1"
    }
}
gadtest::case "libread: both committed Liberty files pass, with report_power in sta at each corner" {
    lassign [chartest::libread build/char/tests/libread $chartest::tt $chartest::ss] rc line why
    gadtest::expect {$rc == 0 && [string match "libread\t-\tpass\t2 Liberty file(s) read by sta, openroad and yosys*" $line]} $line
    foreach c {tt_025C_1v80 ss_100C_1v60} {
        gadtest::expect {[regexp "gaddra__$c.lib (\\S+) W" $line -> w] && $w > 0} "$c: $line"
        set log [gadtest::read build/char/tests/libread/gaddra__$c/sta.log]
        gadtest::expect {[regexp {(?n)^Total\s+(\S+)\s+\S+\s+(\S+)} $log -> int leak] && $int > 0 && $leak > 0} $log
    }
}
gadtest::case "libread: the old power axis input_net_transition (d4_liberty_power_axis_old) fails on ss alone, naming message 226" {
    set dst [gadtest::copy char_power_axis d4_liberty_power_axis_old.patch]
    file mkdir $dst/build/lib
    set datas {}
    foreach c [lsort [dict keys $char::cells]] { lappend datas [file normalize build/char/$c/ss.data] }
    lassign [gadtest::run -dir $dst tclsh char/liberty.tcl ss build/lib/gaddra__ss_100C_1v60.lib {*}$datas] rc out
    gadtest::expect {$rc == 0} $out
    set old $dst/build/lib/gaddra__ss_100C_1v60.lib
    gadtest::expect {[string match "*power_lut_template (gad_power_5x5) \{\n    variable_1 : input_net_transition ;*" [gadtest::read $old]]} "the patch did not change the axis"
    lassign [chartest::libread build/char/tests/libread_axis $chartest::tt $old] rc line why
    gadtest::expect {$rc == 1 && [string match "libread\t-\tfail\t*" $line]} $line
    gadtest::expect {[string match "*226*unsupported table axes*" $why]} $why
    foreach p [split [string map {"; " \x01} $why] \x01] {
        gadtest::expect {[string match "gaddra__ss_100C_1v60.lib sta*" $p]} "not the ss file's sta run alone: $p"
    }
}
foreach {patch what tools} {
    d4_liberty_sense_unknown "an unknown timing_sense (a warning, exit 0)" {sta openroad}
    d4_liberty_direction_missing "a pin without direction" {yosys}
} {
    gadtest::case "libread: tt with $what ($patch) fails in [join $tools { and }] alone" [list apply {{patch tools} {
        set dst [gadtest::copy char_$patch $patch.patch]
        lassign [chartest::libread build/char/tests/libread_$patch $dst/$chartest::tt $chartest::ss] rc line why
        gadtest::expect {$rc == 1 && [string match "libread\t-\tfail\t*" $line]} $line
        set seen {}
        foreach p [split [string map {"; " \x01} $why] \x01] {
            gadtest::expect {[regexp {^gaddra__tt_025C_1v80.lib (sta|openroad|yosys)\M} $p -> tool]} "not a tt run: $p"
            if {$tool ni $seen} { lappend seen $tool }
        }
        gadtest::expect {[lsort $seen] eq [lsort $tools]} "failed in $seen: $why"
        if {$patch eq "d4_liberty_sense_unknown"} {
            gadtest::expect {[string match "*STA-1245*unknown timing_sense sideways*" $why] && ![string match "*exited*" $why]} $why
        }
    }} $patch $tools]
}
gadtest::case "libread: tt without the cell gad_gr (d4_liberty_cell_gone) fails in each tool (sta: the netlist's black box)" {
    set dst [gadtest::copy char_lib_cell_gone d4_liberty_cell_gone.patch]
    lassign [chartest::libread build/char/tests/libread_cell_gone $dst/$chartest::tt $chartest::ss] rc line why
    gadtest::expect {$rc == 1 && [string match "libread\t-\tfail\t*" $line]} $line
    set p [split [string map {"; " \x01} $why] \x01]
    gadtest::expect {[llength $p] == 3} $why
    gadtest::expect {[string match "gaddra__tt_025C_1v80.lib sta: 'Warning 198: * module gad_gr not found. *" [lindex $p 0]]} $why
    set n [llength [gadtest::cells]]
    foreach t {openroad yosys} q [lrange $p 1 2] {
        gadtest::expect {$q eq "gaddra__tt_025C_1v80.lib $t read [expr {$n - 1}] cell(s), char/cells.tcl holds $n"} $why
    }
}
gadtest::case "libread: a garbled, truncated, empty or missing Liberty fails; so does no Liberty at all" {
    set t [gadtest::read $chartest::tt]
    file mkdir build/char/tests/libread_bad
    gadtest::write build/char/tests/libread_bad/garbled.lib [string map {"area : 10" "area 10"} $t]
    gadtest::write build/char/tests/libread_bad/truncated.lib [string range $t 0 [expr {[string length $t] / 2}]]
    gadtest::write build/char/tests/libread_bad/empty.lib ""
    foreach f {garbled truncated empty} {
        lassign [chartest::libread build/char/tests/libread_bad/$f build/char/tests/libread_bad/$f.lib $chartest::ss] rc line why
        gadtest::expect {$rc == 1 && [string match "libread\t-\tfail\t*" $line]} "$f: $line"
        foreach tool {sta openroad yosys} { gadtest::expect {[string match "*$f.lib $tool exited 1*" $why]} "$f $tool: $why" }
        gadtest::expect {![string match "*ss_100C*" $why]} "$f: $why"
    }
    lassign [chartest::libread build/char/tests/libread_bad/m lib/no_such.lib] rc line why
    gadtest::expect {$rc == 1 && [string match "*missing *lib/no_such.lib*" $why]} $line
    lassign [chartest::libread build/char/tests/libread_bad/n] rc line why
    gadtest::expect {$rc != 0 && [string match "libread\t-\tfail\tusage*" $line]} $line
}
gadtest::case "libread: a word in the Liberty's path is not read as a message; one in a line of the tool's is" {
    set lib /x/errors/warning/gaddra.lib
    gadtest::expect {[llength [libread::judge yosys 0 "1. Executing Liberty frontend: $lib\nImported 2 cell types from liberty file." $lib]] == 0} "path"
    gadtest::expect {[llength [libread::judge sta 0 "Warning 1245: $lib line 108, unknown timing_sense sideways." $lib]] == 1} "warning"
    gadtest::expect {[llength [libread::judge sta 0 "Critical 226: x.cc line 166, unsupported table axes" $lib]] == 1} "critical"
    gadtest::expect {[llength [libread::judge yosys 0 "Warnings: 1 unique messages, 1 total" $lib]] == 1} "yosys summary"
    gadtest::expect {[llength [libread::judge yosys 1 "" $lib]] == 1} "exit code"
}
gadtest::case "libread: a tool missing from PATH fails (cannot run)" {
    lassign [gadtest::run env PATH=/usr/bin/nonexistent [info nameofexecutable] char/libread.tcl build/char/tests/libread_nopath $chartest::tt] rc out
    gadtest::expect {$rc == 1 && [string match "*cannot run: sta is not on PATH*" $out]} $out
}
gadtest::case "libread: a report_power without its Total line, or with no internal or leakage power, fails" {
    set log [gadtest::read build/char/tests/libread/gaddra__tt_025C_1v80/sta.log]
    gadtest::expect {[llength [libread::power $log]] == 0} $log
    gadtest::expect {[llength [libread::power [regsub {(?n)^Total.*$} $log ""]]] == 1} "no Total line"
    regexp {(?n)^Total\s+(\S+)\s+(\S+)\s+(\S+)} $log -> i s l
    set p [libread::power [regsub {(?n)^(Total\s+)\S+} $log "\\10.00e+00"]]
    gadtest::expect {[llength $p] == 1 && [string match "*internal power 0.00e+00*" [lindex $p 0]]} $p
    set p [libread::power [string map [list " $l " " 0.00e+00 "] $log]]
    gadtest::expect {[llength $p] >= 1 && [string match "*leakage power 0.00e+00*" [join $p]]} $p
}

gadtest::case "char: without ngspice, without the netlist or with a garbled shape the characterizer fails" {
    lassign [gadtest::run env PATH=/usr/bin/nonexistent [info nameofexecutable] char/characterize.tcl gad_inv_x1 tt build/char/tests/nopath build/char/shape_tt.data] rc out
    gadtest::expect {$rc != 0 && [string match "char\tgad_inv_x1\tfail\t*ngspice*" $out]} $out
    set dst [gadtest::copy char_nonetlist2]
    lassign [gadtest::run -dir $dst tclsh char/characterize.tcl gad_inv_x1 tt build/char/x [file normalize build/char/shape_tt.data]] rc out
    gadtest::expect {$rc != 0 && [string match "char\tgad_inv_x1\tfail\t*/build/gad_inv_x1/*" $out]} $out
    file mkdir build/char/tests
    gadtest::write build/char/tests/shape_garbled.data "corner tt rise \{1 2"
    lassign [gadtest::run tclsh char/characterize.tcl gad_inv_x1 tt build/char/tests/garbled build/char/tests/shape_garbled.data] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*" $out]} $out
}
gadtest::case "char: a declared function the netlist does not do (d4_char_function_wrong) fails" {
    set dst [gadtest::copy char_function d4_char_function_wrong.patch]
    file mkdir $dst/build/gad_inv_x1
    foreach x {gad_inv_x1.pex.spice gad_inv_x1.mag} { file copy -force build/gad_inv_x1/$x $dst/build/gad_inv_x1/$x }
    lassign [gadtest::run -dir $dst tclsh char/characterize.tcl gad_inv_x1 tt build/char/gad_inv_x1 [file normalize build/char/shape_tt.data]] rc out
    gadtest::expect {$rc != 0 && [string match "*operating point: vector 0 gives Y = * V, the function says 0*" $out]} $out
}
gadtest::case "char: the Liberty writer refuses data of another corner or a garbled data file" {
    lassign [gadtest::run tclsh char/liberty.tcl ss build/char/tests/x.lib build/char/gad_inv_x1/tt.data] rc out
    gadtest::expect {$rc != 0 && [string match "*data of corner tt*" $out]} $out
    gadtest::write build/char/tests/garbled.data "cell gad_inv_x1 corner tt \{"
    lassign [gadtest::run tclsh char/liberty.tcl tt build/char/tests/x.lib build/char/tests/garbled.data] rc out
    gadtest::expect {$rc != 0 && [string match "liberty*fail*" $out]} $out
    lassign [gadtest::run tclsh char/liberty.tcl tt build/char/tests/x.lib build/char/no_such.data] rc out
    gadtest::expect {$rc != 0} $out
}

# ---------------------------------------------------------------- §9.4 Liberty check
set chartest::ref [chartest::figs $chartest::tt]
set chartest::fk [lindex [libparse::find $chartest::ref "*/cell(gad_inv_x1)#1/pin(Y)#1/timing()#1/cell_fall(*)#1/values#1"] 0]
set chartest::pk [lindex [libparse::find $chartest::ref "*/cell(gad_inv_x1)#1/pin(Y)#1/internal_power()#1/rise_power(*)#1/values#1"] 0]
# chartest::off figs key i factor -> figs with one number scaled
proc chartest::off {figs key i f} {
    lassign [dict get $figs $key] k v
    lset v $i [expr {[lindex $v $i] * $f}]
    dict set figs $key [list $k $v]
    return $figs
}
proc chartest::add {figs key i d} {
    lassign [dict get $figs $key] k v
    lset v $i [expr {[lindex $v $i] + $d}]
    dict set figs $key [list $k $v]
    return $figs
}
gadtest::case "libcheck: D4 (tests/patches/d4_liberty_delay_halved.patch) is caught, on that one figure" {
    set dst [gadtest::copy char_d4 d4_liberty_delay_halved.patch]
    lassign [gadtest::run tclsh char/libcheck.tcl $dst/$chartest::tt build/char/lib/gaddra__tt_025C_1v80.lib] rc out
    gadtest::expect {$rc != 0 && [string match "libcheck\t*\tfail\t1 figure(s) off: *cell_fall*values#1\\\[12\\\]*" $out]} $out
}
foreach {what key i mode d verdict} {
    "a large delay 1.1% high" fk 24 f 1.011 fail
    "a large delay 0.9% high" fk 24 f 1.009 pass
    "a large delay 1.1% low" fk 24 f 0.989 fail
    "a small delay 0.6 ps high (0.5 ps is the larger bound)" fk 0 a 0.0006 fail
    "a small delay 0.4 ps high" fk 0 a 0.0004 pass
    "an energy 1.1% high (no 0.5 ps floor)" pk 0 f 1.011 fail
    "an energy 0.9% low" pk 0 f 0.991 pass
} {
    gadtest::case "libcheck: $what [expr {$verdict eq "fail" ? "fails alone" : "passes"}]" [list apply {{key i mode d verdict} {
        set k [set ::chartest::$key]
        if {$mode eq "f"} { set old [chartest::off $chartest::ref $k $i $d] } else { set old [chartest::add $chartest::ref $k $i $d] }
        set p [dict get [libcheck::compare $old $chartest::ref] problems]
        if {$verdict eq "fail"} { gadtest::expect {[llength $p] == 1} $p } else { gadtest::expect {[llength $p] == 0} $p }
    }} $key $i $mode $d $verdict]
}
gadtest::case "libcheck: the bound is the larger of 1% and 0.5 ps, whichever order they come in" {
    gadtest::expect {abs([libcheck::tol 0.01 1] - 0.0005) < 1e-12} "small time: 0.5 ps"
    gadtest::expect {abs([libcheck::tol 0.2 1] - 0.002) < 1e-12} "large time: 1%"
    gadtest::expect {abs([libcheck::tol 0.01 0] - 0.0001) < 1e-12} "not a time: 1% only"
    gadtest::expect {abs([libcheck::tol -0.2 1] - 0.002) < 1e-12} "negative delay"
}
gadtest::case "libcheck: the worst figure is the greatest deviation, whichever comes first" {
    set a [chartest::off [chartest::off $chartest::ref $chartest::fk 24 1.02] $chartest::fk 23 1.05]
    set b [chartest::off [chartest::off $chartest::ref $chartest::fk 24 1.05] $chartest::fk 23 1.02]
    lassign [dict get [libcheck::compare $a $chartest::ref] worst] wa
    lassign [dict get [libcheck::compare $b $chartest::ref] worst] wb
    gadtest::expect {[string match "*values#1\\\[23\\\]*" $wa]} $wa
    gadtest::expect {[string match "*values#1\\\[24\\\]*" $wb]} $wb
}
gadtest::case "libcheck: a changed word, a missing or extra figure, a resized table fails" {
    set tk [lindex [libparse::find $chartest::ref "*/timing_sense#1"] 0]
    # the other sense than the one written there
    set cur [lindex [dict get $chartest::ref $tk] 1]
    set a $chartest::ref; dict set a $tk [list str [expr {$cur eq "positive_unate" ? "negative_unate" : "positive_unate"}]]
    gadtest::expect {$cur in {positive_unate negative_unate}} "timing_sense#1 reads '$cur'"
    gadtest::expect {[llength [dict get [libcheck::compare $a $chartest::ref] problems]] == 1} "word"
    set a [dict remove $chartest::ref $tk]
    gadtest::expect {[llength [dict get [libcheck::compare $a $chartest::ref] problems]] == 1} "missing"
    gadtest::expect {[llength [dict get [libcheck::compare $chartest::ref $a] problems]] == 1} "extra"
    set a $chartest::ref; dict set a $chartest::fk [list num [lrange [lindex [dict get $a $chartest::fk] 1] 1 end]]
    gadtest::expect {[llength [dict get [libcheck::compare $a $chartest::ref] problems]] == 1} "resized"
}
gadtest::case "libcheck: an unparsed line, a truncated file or a missing file fails" {
    set t [gadtest::read $chartest::tt]
    gadtest::expect {[catch {libparse::parse [string map {"delay_model : table_lookup ;" "delay_model = table_lookup"} $t]}]} "unparsed line accepted"
    gadtest::expect {[catch {libparse::parse [string range $t 0 [expr {[string length $t] / 2}]]}]} "truncated file accepted"
    gadtest::expect {[catch {libparse::parse "$t\ncell (x) \{\n\}\n"}]} "text after the library accepted"
    gadtest::expect {[catch {libparse::parse ""}]} "empty file accepted"
    file mkdir build/char/tests
    gadtest::write build/char/tests/garbled.lib [string map {"area : 10" "area 10"} $t]
    lassign [gadtest::run tclsh char/libcheck.tcl build/char/tests/garbled.lib build/char/lib/gaddra__tt_025C_1v80.lib] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*unparsed line*" $out]} $out
    lassign [gadtest::run tclsh char/libcheck.tcl lib/no_such.lib build/char/lib/gaddra__tt_025C_1v80.lib] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*missing*" $out]} $out
}

# ---------------------------------------------------------------- §7.6 Verilog
gadtest::case "verilog: specify delays are the tt cell_rise and cell_fall at (0.0531329 ns, 0.003395301 pF)" {
    set v [gadtest::read lib/gaddra.v]
    gadtest::expect {[regexp {\(A => Y\) = \(([^,]+), ([^)]+)\);} $v -> r f]} "no specify line"
    set tk [lindex [libparse::find $chartest::ref "*/cell(gad_inv_x1)#1/pin(Y)#1/timing()#1"] 0]
    lassign [libparse::table $chartest::ref "$tk/cell_rise(gad_delay_5x5)#1"] i1 i2 rows
    gadtest::expect {[lindex $i1 1] == 0.0531329 && [lindex $i2 1] == 0.003395301} "index"
    gadtest::expect {$r == [lindex $rows 1 1]} "rise $r"
    lassign [libparse::table $chartest::ref "$tk/cell_fall(gad_delay_5x5)#1"] i1 i2 rows
    gadtest::expect {$f == [lindex $rows 1 1]} "fall $f"
    # the same in both forms (with and without USE_POWER_PINS)
    set lines [regexp -all -inline {\(A => Y\) = \([^)]+\);} $v]
    gadtest::expect {[llength $lines] == 2 && [lindex $lines 0] eq [lindex $lines 1]} $lines
}
gadtest::case "verilog: with USE_POWER_PINS the ports are the CDL's in its order; without it, the CDL's signal ports" {
    set v [gadtest::read lib/gaddra.v]
    foreach c [dict keys $char::cells] {
        set sig {}
        foreach p [char::cdl_ports $c] { if {$p ni {VGND VVDD VDD}} { lappend sig $p } }
        set a [string first "\n`ifdef USE_POWER_PINS\n`celldefine\nmodule $c " $v]
        set b [string first "\n`endif\n" $v $a]
        gadtest::expect {$a >= 0 && $b > $a} "$c: no USE_POWER_PINS guard"
        set forms [split [string map [list "\n`else\n" \x01] [string range $v [expr {$a + 1}] $b]] \x01]
        gadtest::expect {[llength $forms] == 2} "$c: not two forms"
        lassign $forms ppf npf
        gadtest::expect {[regexp "^`ifdef USE_POWER_PINS\n`celldefine\nmodule $c \\((\[^)\]*)\\);\n" $ppf -> pp]} "$c: power-pin form"
        gadtest::expect {[regexp "^`celldefine\nmodule ${c}(?: \\((\[^)\]*)\\))?;\n" $npf -> np]} "$c: form without power pins"
        set npbody $npf
        gadtest::expect {[string map {, ""} $pp] eq [char::cdl_ports $c]} "$c: $pp"
        gadtest::expect {[string map {, ""} $np] eq $sig} "$c: $np"
        gadtest::expect {![regexp {VGND|VVDD|VDD} $npbody]} "$c: a power net in the form without power pins"
    }
}
# chartest::lint file ?define? -> Verilator's warning codes, in order, and
# any other line that is not one of its own messages' continuations
proc chartest::lint {file args} {
    file mkdir build/char/tests/verilator
    lassign [gadtest::run verilator --lint-only -Wall -Mdir build/char/tests/verilator {*}$args $file] rc out
    set codes {}
    foreach line [split $out \n] {
        if {[regexp {^%Warning-(\w+):} $line -> c]} { lappend codes $c; continue }
        if {[regexp {^%Error: Exiting due to \d+ warning\(s\)$} $line]} continue
        if {[regexp {^%} $line]} { lappend codes "other: $line" }
    }
    return [list $rc $codes]
}
gadtest::case "verilog: Verilator --lint-only -Wall gives SPECIFYIGN alone, one per specify block, with and without USE_POWER_PINS" {
    set nspec [regexp -all {\n  specify\n} [gadtest::read lib/gaddra.v]]
    gadtest::expect {$nspec == 2 * [llength [lsearch -all -exact [lmap c [dict keys $char::cells] {dict get $char::cells $c kind}] logic]]} "specify blocks: $nspec"
    foreach def {{} -DUSE_POWER_PINS} {
        lassign [chartest::lint lib/gaddra.v {*}$def] rc codes
        gadtest::expect {$codes eq [lrepeat [expr {$nspec / 2}] SPECIFYIGN]} "$def: $codes"
    }
}
gadtest::case "verilog: without its lint_off MULTITOP pragma (d4_verilog_lint_pragma_gone) the lint test sees MULTITOP" {
    set dst [gadtest::copy char_vlog_lint d4_verilog_lint_pragma_gone.patch]
    foreach def {{} -DUSE_POWER_PINS} {
        lassign [chartest::lint $dst/lib/gaddra.v {*}$def] rc codes
        gadtest::expect {[lsort -unique $codes] eq {MULTITOP SPECIFYIGN}} "$def: $codes"
    }
}
gadtest::case "verilog: a delay not from the Liberty (tests/patches/d4_verilog_delay_changed.patch) fails" {
    set dst [gadtest::copy char_vlog d4_verilog_delay_changed.patch]
    lassign [gadtest::run -dir $dst tclsh char/vcheck.tcl lib/gaddra.v $chartest::tt build/char/vcheck] rc out
    gadtest::expect {$rc != 0 && [string match "verilog\t*\tfail\tline * differs*" $out]} $out
}
# ---------------------------------------------------------------- non-unate arcs, worst over states
# chartest::ha_data -- characterization data of the made-up half adder
# gad_test_ha (tests/cases/char_test_ha.cdl) assembled by characterize.tcl's
# own `assemble` from planted raw results: every table entry of a state is
# a number of its own, so a group that took another state's value, or the
# least in place of the greatest, shows.  order: the states of each
# (pin, output) in the truth table's order (0) or reversed (1)
proc chartest::ha_val {kind state i j} {
    set base [dict get {cell_rise 0.1 cell_fall 0.08 rise_transition 0.05 fall_transition 0.04 rise_power 0.01 fall_power -0.005} $kind]
    set off [dict get {B 0.003 !B 0.001 A 0.004 !A 0.002} $state]
    return [expr {$base * (1 + 0.1 * $i + 0.01 * $j) + $off * ($kind eq "fall_power" ? -1 : 1)}]
}
proc chartest::ha_raw {order} {
    set raw [dict create]
    set arcs {A COUT positive_unate B  B COUT positive_unate A
              A SUM positive_unate !B  A SUM negative_unate B
              B SUM positive_unate !A  B SUM negative_unate A}
    if {$order} { set arcs [lreverse [lmap {p o s st} $arcs {list $p $o $s $st}]]; set arcs [concat {*}$arcs] }
    foreach {p o sense st} $arcs {
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set i 0
            foreach s $::char_slews {
                set j 0
                foreach c $::char_loads { dict set raw $p $o $sense $st $kind $s $c [ha_val $kind $st $i $j]; incr j }
                incr i
            }
        }
        # pin capacitance per copy: B's copies differ, A's too
        set cap [expr {0.007 + [dict get {B 0.0003 !B 0.0001 A 0.0004 !A 0.0002} $st] + ($o eq "SUM" ? 0.00005 : 0)}]
        dict set raw $p $o $sense $st cap ir $cap
        dict set raw $p $o $sense $st cap if [expr {$cap * 0.98}]
    }
    return $raw
}
proc chartest::ha_data {{order 0}} {
    set info [dict create kind logic inputs {A B} outputs {COUT SUM} functions {COUT {A&B} SUM {A^B}}]
    set data [dict create cell gad_test_ha corner tt kind logic section [char::cv tt section] temp [char::cv tt temp] \
        volt [char::cv tt volt] area 12.5 ports {A B COUT SUM VGND VVDD VDD} inputs {A B} outputs {COUT SUM} \
        functions {COUT {A&B} SUM {A^B}} netlist none]
    set leak {{!A&!B 0.002} {!A&B 0.004} {A&B 0.008} {A&!B 0.010}}
    return [assemble $data $info [dict create leakage $leak raw [ha_raw $order]]]
}
# chartest::ha_lib -- the Liberty text of gad_test_ha at tt, by char/liberty.tcl
proc chartest::ha_lib {{order 0}} { return [lib::write tt [list [chartest::ha_data $order]]] }

gadtest::case "char: the worst over states is the greatest, in either order (negative delays and energies too)" {
    foreach {cands want} {
        {{X 0.10} {Y 0.20}} Y   {{Y 0.20} {X 0.10}} Y
        {{X -0.05} {Y -0.01}} Y {{Y -0.01} {X -0.05}} Y
        {{X -0.02} {Y 0.001}} Y {{Y 0.001} {X -0.02}} Y
        {{X 0.3} {Y 0.1} {Z 0.2}} X  {{Z 0.2} {Y 0.1} {X 0.3}} X
    } {
        gadtest::expect {[lindex [worst_of $cands] 0] eq $want} "$cands gave [worst_of $cands]"
    }
    gadtest::expect {[worst_of {{X 0.1} {Y 0.1}}] eq {X 0.1}} "a tie takes the first"
    gadtest::expect {[catch {worst_of {}}]} "no candidate accepted"
    gadtest::expect {[catch {worst_of {{X 0.1} {Y abc}}}]} "a garbled value accepted"
}
gadtest::case "char: a planted case: one state is worst for one entry, another state for another (either order)" {
    set s0 [lindex $char_slews 0]; set s1 [lindex $char_slews 4]
    set c0 [lindex $char_loads 0]; set c1 [lindex $char_loads 4]
    # X is the later at (s0, c0), Y at (s1, c1); Y's fall_power (-0.01)
    # is the worst against X's -0.02; X's rise_transition the slower
    set wt(X) [dict create]; set wt(Y) [dict create]
    foreach s $char_slews { foreach c $char_loads {
        foreach st {X Y} {
            dict set wt($st) cell_rise $s $c [expr {$st eq "X" ? 0.2 : 0.1}]
            dict set wt($st) fall_power $s $c [expr {$st eq "X" ? -0.02 : -0.01}]
            dict set wt($st) rise_transition $s $c [expr {$st eq "X" ? 0.06 : 0.05}]
        }
    } }
    dict set wt(X) cell_rise $s1 $c1 0.3; dict set wt(Y) cell_rise $s1 $c1 0.4
    foreach order {{X Y} {Y X}} {
        set raw [dict create]
        foreach st $order { dict set raw $st $wt($st) }
        set w [worst_tables $raw $char_slews $char_loads {cell_rise fall_power rise_transition}]
        lassign [dict get $w cell_rise] rows srows
        gadtest::expect {[lindex $rows 0 0] == 0.2 && [lindex $srows 0 0] eq "X"} "$order: cell_rise at (s0, c0): [lindex $rows 0 0] from [lindex $srows 0 0]"
        gadtest::expect {[lindex $rows 4 4] == 0.4 && [lindex $srows 4 4] eq "Y"} "$order: cell_rise at (s1, c1): [lindex $rows 4 4] from [lindex $srows 4 4]"
        lassign [dict get $w fall_power] rows srows
        gadtest::expect {[lindex $rows 2 2] == -0.01 && [lindex $srows 2 2] eq "Y"} "$order: fall_power [lindex $rows 2 2] from [lindex $srows 2 2]"
        lassign [dict get $w rise_transition] rows srows
        gadtest::expect {[lindex $rows 2 2] == 0.06 && [lindex $srows 2 2] eq "X"} "$order: rise_transition [lindex $rows 2 2] from [lindex $srows 2 2]"
        set line [worst_line "t" cell_rise [lindex [dict get $w cell_rise] 1] $order]
        gadtest::expect {[string match "*X at 24*" $line] && [string match "*Y at 1*" $line]} $line
    }
    set raw [dict create X $wt(X) Y [dict remove $wt(Y) cell_rise]]
    gadtest::expect {[catch {worst_tables $raw $char_slews $char_loads {cell_rise}}]} "a state without the table accepted"
}
gadtest::case "char: sensitizing states and their senses from the function (half adder, full adder)" {
    set ha [dict create]; set fs [dict create]; set fc [dict create]
    foreach v [char::vectors 2] { dict set ha $v [char::feval {A^B} {A B} $v] }
    gadtest::expect {[lmap x [arc_states $ha {A B} A] {lrange $x 0 1}] eq {{positive_unate !B} {negative_unate B}}} [arc_states $ha {A B} A]
    foreach v [char::vectors 3] {
        dict set fs $v [char::feval {A^B^CIN} {A B CIN} $v]
        dict set fc $v [char::feval {(A&B)|(A&CIN)|(B&CIN)} {A B CIN} $v]
    }
    set s [arc_states $fs {A B CIN} A]
    gadtest::expect {[lsort [lmap x $s {expr {[lindex $x 0] eq "positive_unate" ? [lindex $x 1] : [continue]}}]] eq {!B&!CIN B&CIN}} $s
    gadtest::expect {[lsort [lmap x $s {expr {[lindex $x 0] eq "negative_unate" ? [lindex $x 1] : [continue]}}]] eq {!B&CIN B&!CIN}} $s
    set s [arc_states $fc {A B CIN} A]
    gadtest::expect {[llength $s] == 2 && [lsort -unique [lmap x $s {lindex $x 0}]] eq "positive_unate"} $s
    gadtest::expect {[lsort [lmap x $s {lindex $x 1}]] eq {!B&CIN B&!CIN}} $s
    # the copies a full adder's sweep would make: per input 2 (COUT) + 4 (SUM)
    set plan [sweep_plan [dict create functions {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {A^B^CIN}}] {A B CIN} {COUT SUM} [char::vectors 3]]
    foreach p {A B CIN} { gadtest::expect {[llength [dict get $plan $p]] == 6} "$p: [dict get $plan $p]" }
    gadtest::expect {[state_name {A} A {0}] eq "-"} "no side input"
}
gadtest::case "char: the half adder's data: each group holds its sense's state, internal power and capacitance the worst, each with its state" {
    foreach order {0 1} {
        set d [chartest::ha_data $order]
        set n 0
        foreach a [dict get $d arcs] {
            set key "[dict get $a pin]->[dict get $a out] [dict get $a sense]"
            set want [dict get {A->COUT\ positive_unate B B->COUT\ positive_unate A A->SUM\ positive_unate !B
                                A->SUM\ negative_unate B B->SUM\ positive_unate !A B->SUM\ negative_unate A} $key]
            gadtest::expect {[dict get $a states] eq [list $want]} "$order $key: states [dict get $a states]"
            gadtest::expect {[lindex [dict get $a cell_rise] 3 2] == [chartest::ha_val cell_rise $want 3 2]} "$order $key cell_rise"
            gadtest::expect {[lsort -unique [concat {*}[dict get $a worst fall_power]]] eq [list $want]} "$order $key worst"
            incr n
        }
        gadtest::expect {$n == 6} "$order: $n arcs"
        foreach pw [dict get $d powers] {
            if {[dict get $pw out] ne "SUM"} continue
            # the negative-sense state has the larger rise and the smaller fall offset (fall_power offsets are negative)
            set hi [expr {[dict get $pw pin] eq "A" ? "B" : "A"}]
            set lo [expr {[dict get $pw pin] eq "A" ? "!B" : "!A"}]
            gadtest::expect {[lindex [dict get $pw rise_power] 1 1] == [chartest::ha_val rise_power $hi 1 1] && [lindex [dict get $pw worst rise_power] 1 1] eq $hi} "$order [dict get $pw pin] rise_power"
            gadtest::expect {[lindex [dict get $pw fall_power] 1 1] == [chartest::ha_val fall_power $lo 1 1] && [lindex [dict get $pw worst fall_power] 1 1] eq $lo} "$order [dict get $pw pin] fall_power"
        }
        gadtest::expect {abs([dict get $d pins A capacitance] - 0.99 * 0.00735) < 1e-12 && [dict get $d pins A worst] eq "SUM B"} "$order A: [dict get $d pins A]"
        gadtest::expect {abs([dict get $d pins B capacitance] - 0.99 * 0.00745) < 1e-12 && [dict get $d pins B worst] eq "SUM A"} "$order B: [dict get $d pins B]"
        gadtest::expect {[llength [lsearch -all [dict get $d report] "*A->SUM negative_unate cell_fall: worst of 1 state(s) over 25 points: B at 25"]] == 1} "report"
    }
}
gadtest::case "char: Liberty of a non-unate input: two timing groups per related pin, positive_unate then negative_unate, no when; read back" {
    set figs [libparse::parse [chartest::ha_lib]]
    set ck [lindex [libparse::find $figs "library(*)#1/cell(gad_test_ha)#1"] 0]
    set got {}
    foreach tk [libparse::find $figs "$ck/pin(SUM)#1/timing()#*"] {
        if {![regexp {timing\(\)#\d+$} $tk]} continue
        lappend got [libparse::get $figs $tk/related_pin#1] [libparse::get $figs $tk/timing_sense#1]
        gadtest::expect {![llength [libparse::find $figs "$tk/when#*"]]} "$tk has a when"
    }
    gadtest::expect {$got eq {A positive_unate A negative_unate B positive_unate B negative_unate}} $got
    set got {}
    foreach tk [libparse::find $figs "$ck/pin(COUT)#1/timing()#*"] {
        if {[regexp {timing\(\)#\d+$} $tk]} { lappend got [libparse::get $figs $tk/related_pin#1] [libparse::get $figs $tk/timing_sense#1] }
    }
    gadtest::expect {$got eq {A positive_unate B positive_unate}} $got
    # the values: each group its own state's
    foreach {g st} {1 !B 2 B 3 !A 4 A} {
        set v [libparse::at $figs "$ck/pin(SUM)#1/timing()#$g/cell_fall(gad_delay_5x5)#1" [lindex $char_slews 2] [lindex $char_loads 3]]
        gadtest::expect {abs($v - [chartest::ha_val cell_fall $st 2 3]) < 1e-7} "group $g: $v"
    }
    # one internal_power per related pin, the worst over both senses
    set ip [libparse::find $figs "$ck/pin(SUM)#1/internal_power()#*/related_pin#1"]
    gadtest::expect {[lmap k $ip {libparse::get $figs $k}] eq {A B}} $ip
    set v [libparse::at $figs "$ck/pin(SUM)#1/internal_power()#1/rise_power(gad_power_5x5)#1" [lindex $char_slews 0] [lindex $char_loads 0]]
    gadtest::expect {abs($v - [chartest::ha_val rise_power B 0 0]) < 1e-7} "A->SUM rise_power $v"
    # leakage per state with when, and their mean
    set w {}
    foreach k [libparse::find $figs "$ck/leakage_power()#*/when#1"] { lappend w [libparse::get $figs $k] }
    gadtest::expect {[lsort $w] eq [lsort {!A&!B !A&B A&B A&!B}]} $w
    gadtest::expect {abs([libparse::get $figs $ck/cell_leakage_power#1] - 0.006) < 1e-9} "mean"
    gadtest::expect {abs([libparse::get $figs $ck/pin(A)#1/capacitance#1] - 0.0072765) < 1e-9} "capacitance"
    # the same Liberty whatever order the states came in
    gadtest::expect {[chartest::ha_lib 0] eq [chartest::ha_lib 1]} "state order changes the Liberty"
}
gadtest::case "libcheck: D4 on the non-unate groups: one figure of the negative_unate group is caught alone; swapped senses are caught" {
    set ref [libparse::parse [chartest::ha_lib]]
    set k [lindex [libparse::find $ref "*/cell(gad_test_ha)#1/pin(SUM)#1/timing()#2/cell_fall(*)#1/values#1"] 0]
    gadtest::expect {$k ne ""} "no second SUM group"
    set p [dict get [libcheck::compare [chartest::off $ref $k 12 1.011] $ref] problems]
    gadtest::expect {[llength $p] == 1 && [string match "*timing()#2/cell_fall*values#1\\\[12\\\]*" [lindex $p 0]]} $p
    set p [dict get [libcheck::compare [chartest::off $ref $k 12 1.009] $ref] problems]
    gadtest::expect {[llength $p] == 0} $p
    set a $ref
    foreach {g s} {1 negative_unate 2 positive_unate} {
        dict set a [lindex [libparse::find $ref "*/cell(gad_test_ha)#1/pin(SUM)#1/timing()#$g/timing_sense#1"] 0] [list str $s]
    }
    gadtest::expect {[llength [dict get [libcheck::compare $a $ref] problems]] == 2} "swapped senses"
}
gadtest::case "char: the Liberty writer refuses two arcs of one pin and sense, a sense not unate, or no internal power" {
    set d [chartest::ha_data]
    set arcs [dict get $d arcs]
    set a [lindex $arcs 2]
    set d2 $d; dict set d2 arcs [linsert $arcs 3 $a]
    set rc [catch {lib::write tt [list $d2]} e]
    gadtest::expect {$rc && [string match "*two*" $e]} $e
    set d2 $d; dict set d2 arcs [lreplace $arcs 2 2 [dict replace $a sense non_unate]]
    set rc [catch {lib::write tt [list $d2]} e]
    gadtest::expect {$rc && [string match "*sense*" $e]} $e
    set rc [catch {lib::write tt [list [dict remove $d powers]]} e]
    gadtest::expect {$rc && [string match "*internal power*" $e]} $e
}
# chartest::ha_copy name -- a copy of the sources with gad_test_ha's CDL in
# cells/, its Liberty (tt) at build/t.lib and the Verilog written from it
# at build/t.v
proc chartest::ha_copy {name} {
    set dst [gadtest::copy $name]
    file mkdir $dst/cells/gad_test_ha $dst/build
    file copy -force tests/cases/char_test_ha.cdl $dst/cells/gad_test_ha/gad_test_ha.cdl
    gadtest::write $dst/build/t.lib [chartest::ha_lib]
    lassign [gadtest::run -dir $dst tclsh char/verilog.tcl build/t.lib build/t.v] rc out
    if {$rc} { error "verilog.tcl: $out" }
    return $dst
}
# chartest::d76 figs cellkey group table -- SUM's timing group GROUP's table at the §7.6 point
proc chartest::d76 {figs ck g tbl} { return [libparse::at $figs "$ck/pin(SUM)#1/timing()#$g/${tbl}(gad_delay_5x5)#1" 0.0531329 0.003395301] }
gadtest::case "verilog: a non-unate input's specify paths: one conditional path per state with the sense's polarity and its group's delays; vcheck catches each change" {
    set dst [chartest::ha_copy char_vlog_ha]
    set v [gadtest::read $dst/build/t.v]
    set figs [libparse::parse [gadtest::read $dst/build/t.lib]]
    set ck [lindex [libparse::find $figs "library(*)#1/cell(gad_test_ha)#1"] 0]
    foreach {g line} {1 "if (B == 1'b0) (A +=> SUM)" 2 "if (B == 1'b1) (A -=> SUM)" 3 "if (A == 1'b0) (B +=> SUM)" 4 "if (A == 1'b1) (B -=> SUM)"} {
        set want "    $line = ([chartest::d76 $figs $ck $g cell_rise], [chartest::d76 $figs $ck $g cell_fall]);"
        gadtest::expect {[llength [lsearch -all -exact [split $v \n] $want]] == 2} "missing in both forms: $want"
    }
    gadtest::expect {[regexp {\n    \(A => COUT\) = \([^)]+\);\n} $v]} "A->COUT"
    lassign [gadtest::run -dir $dst tclsh char/vcheck.tcl build/t.v build/t.lib build/vcheck] rc out
    gadtest::expect {$rc == 0 && [string match "verilog\t*\tpass*" $out]} $out
    foreach {what from to} {
        "polarity swapped"  "(A +=> SUM)" "(A -=> SUM)"
        "condition changed" "if (B == 1'b0) (A" "if (B == 1'b1) (A"
        "path dropped"      "    if (A == 1'b1) (B -=> SUM)" "//  if (A == 1'b1) (B -=> SUM)"
    } {
        gadtest::write $dst/build/bad.v [string map [list $from $to] $v]
        lassign [gadtest::run -dir $dst tclsh char/vcheck.tcl build/bad.v build/t.lib build/vcheck] rc out
        gadtest::expect {$rc == 1 && [string match "verilog\t*\tfail\tline * differs*" $out]} "$what: $out"
    }
    # the two senses' delays exchanged
    set r1 [chartest::d76 $figs $ck 1 cell_rise]; set r2 [chartest::d76 $figs $ck 2 cell_rise]
    gadtest::write $dst/build/bad.v [string map [list "(A +=> SUM) = ($r1," "(A +=> SUM) = ($r2," "(A -=> SUM) = ($r2," "(A -=> SUM) = ($r1,"] $v]
    lassign [gadtest::run -dir $dst tclsh char/vcheck.tcl build/bad.v build/t.lib build/vcheck] rc out
    gadtest::expect {$rc == 1 && [string match "verilog\t*\tfail\tline * differs*" $out]} "delays exchanged: $out"
}
gadtest::case "verilog: Icarus (-gspecify) takes each non-unate path with its sense's delay; Verilator lint gives SPECIFYIGN alone" {
    set dst [chartest::ha_copy char_vlog_ha_sim]
    set figs [libparse::parse [gadtest::read $dst/build/t.lib]]
    set ck [lindex [libparse::find $figs "library(*)#1/cell(gad_test_ha)#1"] 0]
    set rpos [chartest::d76 $figs $ck 1 cell_rise]
    set fneg [chartest::d76 $figs $ck 2 cell_fall]
    set tb "`timescale 1ns/1ps\nmodule tb;\n  reg A, B; wire COUT, SUM; realtime t0;\n  gad_test_ha d (.A(A), .B(B), .COUT(COUT), .SUM(SUM));\n"
    append tb "  initial begin\n    A = 0; B = 0; #5 t0 = \$realtime; A = 1; @(SUM) \$display(\"POS %0.4f\", \$realtime - t0);\n"
    append tb "    #5 A = 0; #5 B = 1; #5 t0 = \$realtime; A = 1; @(SUM) \$display(\"NEG %0.4f\", \$realtime - t0);\n    \$finish;\n  end\nendmodule\n"
    gadtest::write $dst/build/tb.v $tb
    lassign [gadtest::run -dir $dst iverilog -g2012 -gspecify -o build/tb.vvp build/t.v build/tb.v] rc out
    gadtest::expect {$rc == 0} $out
    lassign [gadtest::run -dir $dst vvp -n build/tb.vvp] rc out
    gadtest::expect {[regexp {POS (\S+)} $out -> p] && abs($p - $rpos) < 0.0011} "A rising, B = 0: SUM rose after $out, the positive group's cell_rise is $rpos"
    gadtest::expect {[regexp {NEG (\S+)} $out -> n] && abs($n - $fneg) < 0.0011} "A rising, B = 1: SUM fell after $out, the negative group's cell_fall is $fneg"
    foreach def {{} -DUSE_POWER_PINS} {
        lassign [chartest::lint $dst/build/t.v {*}$def] rc codes
        gadtest::expect {$codes eq {SPECIFYIGN}} "$def: $codes"
    }
}
gadtest::case "verilog: a related pin with three timing groups, or two of one sense, fails" {
    set t [chartest::ha_lib]
    set figs [libparse::parse $t]
    set ck [lindex [libparse::find $figs "library(*)#1/cell(gad_test_ha)#1"] 0]
    set two [string map {"timing_sense : negative_unate ;" "timing_sense : positive_unate ;"} $t]
    set rc [catch {vlog::paths [libparse::parse $two] $ck SUM {A^B} {A B}} e]
    gadtest::expect {$rc && [string match "*not one positive_unate and one negative_unate*" $e]} $e
    # a third group for A: the first one written twice
    set i [string first "      timing () \{\n        related_pin : A ;\n        timing_sense : positive_unate ;" $t [string first "pin (SUM)" $t]]
    set j [string first "      timing () \{" $t [expr {$i + 10}]]
    set three "[string range $t 0 [expr {$j - 1}]][string range $t $i [expr {$j - 1}]][string range $t $j end]"
    set rc [catch {vlog::paths [libparse::parse $three] $ck SUM {A^B} {A B}} e]
    gadtest::expect {$rc && [string match "*3 timing groups*" $e]} $e
}

gadtest::case "char: an input edge is over when its window's last 5 ns carry under 1% of its charge (either sign); 1.01% is not" {
    foreach {q tail ok} {1e-14 0.99e-16 1  1e-14 1.01e-16 0  -1e-14 0.99e-16 1  -1e-14 -1.01e-16 0  1e-14 -1.01e-16 0} {
        gadtest::expect {[edge_over $q $tail] == $ok} "$q $tail"
    }
    gadtest::expect {[catch {edge_over 0 0}] && [catch {edge_over 1e-14 x}]} "no charge or a garbled one accepted"
}
gadtest::case "char: the runs of a cell: one per input with one arc, one per input transition for an input with more" {
    char::register gad_test_ha logic {A B} {COUT SUM} {COUT {A&B} SUM {A^B}} tests/cases/char_test_ha.cdl 12.5
    set parts [sweep_parts gad_test_ha]
    set rc [catch {sweep_deck gad_test_ha tt [read_shape build/char/shape_tt.data tt] A_s5} e]
    dict unset char::registered gad_test_ha
    gadtest::expect {$parts eq {leak A_s0 A_s1 A_s2 A_s3 A_s4 B_s0 B_s1 B_s2 B_s3 B_s4}} $parts
    gadtest::expect {$rc && [string match "*no input transition 5*" $e]} $e
    gadtest::expect {[sweep_parts gad_inv_x1] eq {leak A}} [sweep_parts gad_inv_x1]
}
gadtest::case "char: the parallel runs' results: a missing, garbled or stale run (other deck or netlist) fails" {
    set dir build/char/tests/parts
    file delete -force $dir
    file mkdir $dir
    set shape [read_shape build/char/shape_tt.data tt]
    foreach p [sweep_parts gad_inv_x1] { file copy build/char/gad_inv_x1/work_tt/sweep_tt_$p.res $dir }
    gadtest::expect {[sweep_parts gad_inv_x1] eq {leak A}} [sweep_parts gad_inv_x1]
    gadtest::expect {[dict size [sweep_meas gad_inv_x1 tt $dir $shape A 1]] > 100} "the real run refused"
    set r [gadtest::read $dir/sweep_tt_A.res]
    gadtest::write $dir/sweep_tt_A.res [dict set r deck "[dict get $r deck]* one more line\n"]
    set rc [catch {sweep_meas gad_inv_x1 tt $dir $shape A 1} e]
    gadtest::expect {$rc && [string match "*another deck*stale*" $e]} $e
    set r [gadtest::read build/char/gad_inv_x1/work_tt/sweep_tt_A.res]
    gadtest::write $dir/sweep_tt_A.res [dict set r netlist "[dict get $r netlist]* changed\n"]
    set rc [catch {sweep_meas gad_inv_x1 tt $dir $shape A 1} e]
    gadtest::expect {$rc && [string match "*another netlist*" $e]} $e
    gadtest::write $dir/sweep_tt_A.res "deck \{"
    set rc [catch {sweep_meas gad_inv_x1 tt $dir $shape A 1} e]
    gadtest::expect {$rc && [string match "*not a run's result*" $e]} $e
    file delete $dir/sweep_tt_A.res
    set rc [catch {sweep_meas gad_inv_x1 tt $dir $shape A 1} e]
    gadtest::expect {$rc && [string match "*no file*" $e]} $e
    lassign [gadtest::run tclsh char/characterize.tcl gad_inv_x1 tt $dir build/char/shape_tt.data -parts] rc out
    gadtest::expect {$rc != 0 && [string match "char\tgad_inv_x1\tfail\t*" $out]} $out
    set rc [catch {sweep_part gad_inv_x1 tt $dir $shape B} e]
    gadtest::expect {$rc && [string match "*no run 'B'*" $e]} $e
}
gadtest::case "char: the data name the state of every worst value, and the report has a line per arc and table (both corners)" {
    foreach cell [gadtest::cells logic] {
        foreach c $char::release_corners {
            set d [string trim [gadtest::read build/char/$cell/$c.data]]
            set rep [split [string trim [gadtest::read build/char/$cell/$c.worst.txt]] \n]
            gadtest::expect {[lindex $rep end] eq "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."} "$cell $c report"
            foreach a [dict get $d arcs] {
                foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    set sts [lsort -unique [concat {*}[dict get $a worst $k]]]
                    foreach st $sts { gadtest::expect {$st in [dict get $a states]} "$cell $c: $st" }
                    set pre "$cell $c [dict get $a pin]->[dict get $a out] [dict get $a sense] $k: "
                    gadtest::expect {[llength [lsearch -all -glob $rep "$pre*"]] == 1} "$cell $c: no line '$pre'"
                }
            }
            foreach p [dict get $d inputs] { gadtest::expect {[dict exists $d pins $p worst]} "$cell $c $p" }
        }
    }
}
gadtest::case "char: a cell registered with the kit's port names (VPWR VGND VPB VNB) and its own netlist and area characterizes as the same circuit does" {
    set dir [file normalize build/char/tests/register]
    file delete -force $dir
    file mkdir $dir
    # kitlike_inv: gad_inv_x1's extracted netlist behind the kit's port names and order
    gadtest::write $dir/kitlike_inv.spice "* a made-up wrapper for the test of char::register\n.include [file normalize build/gad_inv_x1/gad_inv_x1.pex.spice]\n.subckt kitlike_inv A VGND VNB VPB VPWR Y\nX1 A Y VGND VPWR VPB gad_inv_x1\n.ends kitlike_inv\n"
    set rc [catch {
        char::register kitlike_inv logic {A} {Y} {Y {!A}} $dir/kitlike_inv.spice 3.754
        gadtest::expect {[char::cdl_ports kitlike_inv] eq {A VGND VNB VPB VPWR Y}} [char::cdl_ports kitlike_inv]
        gadtest::expect {[char::area kitlike_inv] == 3.754 && [char::pex_netlist kitlike_inv] eq "$dir/kitlike_inv.spice"} "area, netlist"
        gadtest::expect {[dict get [char::cellinfo kitlike_inv] inputs] eq "A"} "cellinfo"
        lassign [sweep_deck kitlike_inv tt [read_shape build/char/shape_tt.data tt] A] deck
        gadtest::expect {[regexp {\nXt0 t0_in t0_vgnd t0_vgnd t0_vdd t0_vvdd t0_out kitlike_inv\n} $deck]} "ports on the rails: [lsearch -inline -regexp [split $deck \n] {^Xt0 }]"
        set d [characterize kitlike_inv tt $dir build/char/shape_tt.data]
    } e]
    dict unset char::registered kitlike_inv
    gadtest::expect {$rc == 0} $e
    set ref [string trim [gadtest::read build/char/gad_inv_x1/tt.data]]
    gadtest::expect {[dict get $d area] == 3.754} "area"
    foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        foreach r1 [dict get [lindex [dict get $d arcs] 0] $k] r2 [dict get [lindex [dict get $ref arcs] 0] $k] {
            foreach x $r1 y $r2 { gadtest::expect {abs($x - $y) <= 1e-3 * abs($y) + 1e-6} "$k: $x against gad_inv_x1's $y" }
        }
    }
    foreach l1 [dict get $d leakage] l2 [dict get $ref leakage] {
        gadtest::expect {[lindex $l1 0] eq [lindex $l2 0] && abs([lindex $l1 1] - [lindex $l2 1]) <= 1e-3 * [lindex $l2 1]} "$l1 against $l2"
    }
}
gadtest::case "char: registering a library cell's name, a port with no rail, a pin not in the netlist or a missing netlist fails" {
    set dir build/char/tests/register_bad
    file mkdir $dir
    gadtest::write $dir/x.spice ".subckt kitlike_x A Y VGND VXX\n.ends kitlike_x\n"
    foreach {args pat} [list \
        [list gad_inv_x1 logic {A} {Y} {Y {!A}} build/gad_inv_x1/gad_inv_x1.pex.spice 1.0] "*cell of char/cells.tcl*" \
        [list kitlike_x logic {A} {Y} {Y {!A}} $dir/x.spice 1.0] "*VXX*no rail*" \
        [list kitlike_x logic {A B} {Y} {Y {!A}} $dir/x.spice 1.0] "*pin B is not a port*" \
        [list kitlike_x logic {A} {Y} {Y {!A}} $dir/none.spice 1.0] "*no netlist*" \
        [list kitlike_x logic {A} {Y} {Y {!A}} $dir/x.spice -2] "*area*"] {
        set rc [catch {char::register {*}$args} e]
        gadtest::expect {$rc && [string match $pat $e]} "$args: $e"
    }
    gadtest::expect {![dict exists $char::registered kitlike_x]} "a refused cell stayed registered"
    set rc [catch {char::supply VXX} e]
    gadtest::expect {$rc} "VXX has a rail"
    gadtest::expect {[lmap p {VVDD VDD VGND VPWR VPB VNB} {char::supply $p}] eq {vvdd vdd vgnd vvdd vdd vgnd}} "rails"
}
gadtest::case "sim: a two-output cell's verdict: every vector of each output; one output off its rail or missing fails alone" {
    char::register gad_test_ha logic {A B} {COUT SUM} {COUT {A&B} SUM {A^B}} tests/cases/char_test_ha.cdl 12.5
    set ok "sim gad_test_ha tt volt 1.8\n"
    set k 0
    foreach v [concat [char::vectors 2] [list [lindex [char::vectors 2] 0]]] {
        lassign $v a b
        foreach o {COUT SUM} f {{A&B} {A^B}} {
            set bit [char::feval $f {A B} $v]
            append ok "vector $k A=$a,B=$b $o spice [expr {$bit ? 1.79 : 0.01}] verilog $bit nopower $bit\n"
        }
        incr k
    }
    set p0 [sim_judge gad_test_ha $ok]
    set bad [string map {"vector 2 A=1,B=1 SUM spice 0.01" "vector 2 A=1,B=1 SUM spice 0.19"} $ok]
    set p1 [sim_judge gad_test_ha $bad]
    set gone [join [lsearch -all -inline -not [split $ok \n] "vector 3 * COUT *"] \n]
    set p2 [sim_judge gad_test_ha $gone]
    dict unset char::registered gad_test_ha
    gadtest::expect {[llength $p0] == 0} $p0
    gadtest::expect {[llength $p1] == 1 && [string match "*vector 2 (A=1,B=1) SUM*" [lindex $p1 0]]} $p1
    gadtest::expect {[llength $p2] == 1 && [string match "*no result for vector 3 output COUT*" [lindex $p2 0]]} $p2
}
gadtest::case "d4_patches: the committed d4 patches are what char/d4_patches.tcl writes; a missing input file fails and writes no patch" {
    set dst [gadtest::copy char_d4_patches]
    chartest::netlist $dst gad_gr
    lassign [gadtest::run -dir $dst tclsh char/d4_patches.tcl] rc out
    gadtest::expect {$rc == 0} $out
    foreach p [glob tests/patches/d4_*.patch] {
        gadtest::expect {[gadtest::read $p] eq [gadtest::read $dst/$p]} "$p differs from what char/d4_patches.tcl writes"
    }
    file delete $dst/lib/gaddra.v $dst/tests/patches/d4_liberty_delay_halved.patch
    lassign [gadtest::run -dir $dst tclsh char/d4_patches.tcl] rc out
    gadtest::expect {$rc == 1 && [string match "d4_patches: fail: *lib/gaddra.v*(no patch written)*" $out]} $out
    gadtest::expect {![file exists $dst/tests/patches/d4_liberty_delay_halved.patch]} "a patch was written"
}
gadtest::case "d4_patches: diff's exit 2 (trouble) fails; 1 (differ) gives the patch; 0 (same) fails" {
    set i [interp create]
    try {
        $i eval [list set argv0 {not d4_patches.tcl}]
        $i eval [list source [file join $gadtest::root char d4_patches.tcl]]
        file mkdir build/char/tests/d4
        gadtest::write build/char/tests/d4/a "one\ntwo\n"
        gadtest::write build/char/tests/d4/b "one\nthree\n"
        set rc [catch {$i eval [list udiff x/a build/char/tests/d4/a build/char/tests/d4/no_such]} err]
        gadtest::expect {$rc && [string match "diff on * failed (CHILDSTATUS * 2): *No such file*" $err]} $err
        set rc [catch {$i eval [list udiff x/a build/char/tests/d4/a build/char/tests/d4/a]} err]
        gadtest::expect {$rc && [string match "*the damage changed nothing*" $err]} $err
        set d [$i eval [list udiff x/a build/char/tests/d4/a build/char/tests/d4/b]]
        gadtest::expect {[string match "--- a/x/a\n+++ b/x/a\n@@ *\n one\n-two\n+three" $d]} $d
    } finally {
        interp delete $i
    }
}
gadtest::case "verilog: a missing Liberty or a Liberty without the §7.6 point fails" {
    file mkdir build/char/tests
    lassign [gadtest::run tclsh char/vcheck.tcl lib/gaddra.v lib/no_such.lib build/char/tests/vc] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*missing*" $out]} $out
    gadtest::write build/char/tests/noindex.lib [string map {"0.0531329, " "0.05, "} [gadtest::read $chartest::tt]]
    lassign [gadtest::run tclsh char/verilog.tcl build/char/tests/noindex.lib build/char/tests/noindex.v] rc out
    gadtest::expect {$rc != 0 && [string match "*not a table point*" $out]} $out
}

# ---------------------------------------------------------------- §7.7, §9.4 independent bench
# char/indep/ (issue 5: A1 points off the diagonal, A2 a bench of its own,
# A13 the negative delay).  The bench's Liberty comes through
# char/indep/read_liberty.py (liberty-parser in build/pyenv).
source [file join $gadtest::root char indep run.tcl]
namespace eval benchtest {
    variable libs [dict create tt lib/gaddra__tt_025C_1v80.lib ss lib/gaddra__ss_100C_1v60.lib]
    variable cache [dict create]
}
# benchtest::L corner -> the committed Liberty of a corner as the bench reads it
proc benchtest::L {corner} {
    variable cache; variable libs
    if {![dict exists $cache $corner]} { dict set cache $corner [indep::readlib [dict get $libs $corner]] }
    return [dict get $cache $corner]
}
proc benchtest::res {cell corner} { return [gadtest::read build/char/indep/${cell}_$corner.res] }
# benchtest::judge cell L restext -> {problems listed} of one corner
proc benchtest::judge {cell L r} {
    indep::reset
    set rc [catch {indep::check $cell $L $r} err]
    set out [list $indep::problems $indep::listed]
    indep::reset
    if {$rc} { error $err }
    return $out
}
# benchtest::point name -> {slew load} of a point of char/indep/points.tcl
proc benchtest::point {name} {
    set i [lsearch -exact $indep::points $name]
    return [lrange $indep::points [expr {$i + 1}] [expr {$i + 2}]]
}
# benchtest::key tbl -> the reader's key of gad_inv_x1's A -> Y table tbl
# (a timing table's group by its sense, an internal_power one by its when)
proc benchtest::key {tbl} {
    return [list A Y [expr {[string match *_power $tbl] ? "-" : "negative_unate"}] $tbl]
}
# benchtest::arc -> gad_inv_x1's arc as its deck declares it
proc benchtest::arc {} { return {A Y negative_unate} }
# benchtest::setpt L tbl point value -> L with gad_inv_x1's A -> Y table
# entry at that point set to value
proc benchtest::setpt {L tbl pt value} {
    lassign [point $pt] s c
    set key [key $tbl]
    set pts {}
    set n 0
    foreach p [dict get $L cells gad_inv_x1 points $key] {
        lassign $p ps pl pv
        if {abs($ps - $s) <= 1e-6 * $s && abs($pl - $c) <= 1e-6 * $c} { set pv $value; incr n }
        lappend pts [list $ps $pl $pv]
    }
    if {$n != 1} { error "no single entry of $tbl at $pt" }
    dict set L cells gad_inv_x1 points $key $pts
    return $L
}
# benchtest::bench_value corner tbl pt -> the bench's figure in the Liberty's units (ns, pJ)
proc benchtest::bench_value {corner tbl pt} {
    set r [indep::result gad_inv_x1 [res gad_inv_x1 $corner]]
    set u [indep::units [L $corner]]
    return [expr {[indep::bench_figure $r [arc] $tbl $pt] / [dict get $u [expr {[string match *_power $tbl] ? "energy" : "time"}]]}]
}

gadtest::case "bench: the committed Liberty agrees with the independent bench at tt and ss (every cell of char/cells.tcl)" {
    foreach c [gadtest::cells] {
        gadtest::expect {[chartest::verdict [gadtest::read build/char/indep/$c.txt]] eq "pass"} [gadtest::read build/char/indep/$c.txt]
    }
    foreach k {tt ss} {
        lassign [benchtest::judge gad_inv_x1 [benchtest::L $k] [benchtest::res gad_inv_x1 $k]] p l
        gadtest::expect {[llength $p] == 0} $p
    }
}
gadtest::case "bench: each table is judged at six points, four of them off the diagonal in two mirror pairs, at tt and at ss" {
    set t [gadtest::read build/char/indep/gad_inv_x1.txt]
    foreach k {tt ss} {
        foreach tbl {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            foreach pt {P Q M1 M2 N1 N2} {
                lassign [benchtest::point $pt] s c
                gadtest::expect {[regexp -all -line "^  $k +$tbl at $pt \\($s ns, $c pF\\) +Liberty " $t] == 1} "$k $tbl at $pt"
            }
        }
    }
    # M1/M2 and N1/N2 are mirror images: slew and load places exchanged
    set pts [dict get [benchtest::L tt] cells gad_inv_x1 points [benchtest::key cell_rise]]
    set sp [indep::positions [lmap p $pts {lindex $p 0}]]
    set lp [indep::positions [lmap p $pts {lindex $p 1}]]
    foreach {a b} {M1 M2 N1 N2} {
        lassign [benchtest::point $a] sa ca; lassign [benchtest::point $b] sb cb
        gadtest::expect {[dict get $sp $sa] == [dict get $lp $cb] && [dict get $lp $ca] == [dict get $sp $sb] && [dict get $sp $sa] != [dict get $lp $ca]} "$a $b"
    }
    gadtest::expect {[dict get $sp 0.01] == 0 && [dict get $lp 0.1565651] == 4} "M1: least transition, greatest load"
}
gadtest::case "bench: a point's place is found from the Liberty's indices whatever their order (least first or greatest first)" {
    set up {0.01 0.0531329 0.1224745 0.2823108 1.5}
    set a [indep::positions $up]
    set b [indep::positions [lreverse $up]]
    gadtest::expect {$a eq $b && [dict get $a 0.01] == 0 && [dict get $a 1.5] == 4} "$a / $b"
    gadtest::expect {[dict get [indep::positions {2 -1}] -1] == 0 && [dict get [indep::positions {-1 2}] -1] == 0} "negatives"
    # a table written greatest-index first still gives M1 its mirror M2
    set pts [dict get [benchtest::L tt] cells gad_inv_x1 points [benchtest::key cell_rise]]
    indep::mirror_check [lreverse $pts] {P M1 M2}
}
foreach {names verdict} {
    {P M1 M2} pass
    {P Q M1} "no two points off the diagonal"
    {P Q N1 M2} "no two points off the diagonal"
    {M1 M2} "fewer than three"
    {M1 M2 M2} "fewer than three"
} {
    gadtest::case "bench: a table judged at {$names} is [expr {$verdict eq "pass" ? "enough" : "refused ($verdict)"}]" [list apply {{names verdict} {
        set pts [dict get [benchtest::L tt] cells gad_inv_x1 points [benchtest::key fall_power]]
        set rc [catch {indep::mirror_check $pts $names} err]
        if {$verdict eq "pass"} { gadtest::expect {$rc == 0} $err } else { gadtest::expect {$rc == 1 && [string match "*$verdict*" $err]} $err }
    }} $names $verdict]
}

# ---- A1: a transposed table
proc benchtest::regen {dst corner} {
    set out $dst/build/regen_$corner.lib
    file mkdir $dst/build
    lassign [gadtest::run -dir $dst tclsh char/liberty.tcl $corner $out \
        [file normalize build/char/gad_inv_x1/$corner.data] [file normalize build/char/gad_gr/$corner.data]] rc msg
    if {$rc} { error "the writer failed: $msg" }
    return $out
}
gadtest::case "bench: the writer's own Liberty from the characterization data passes the bench (tt, ss)" {
    set dst [gadtest::copy bench_writer_plain]
    foreach k {tt ss} {
        lassign [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 [benchtest::regen $dst $k] build/char/indep/gad_inv_x1_$k.res] rc out
        gadtest::expect {$rc == 0 && [string match "indep\tgad_inv_x1\tpass\t*" $out]} $out
    }
}
gadtest::case "bench: a writer that transposes its tables (liberty_writer_transposed.patch) fails, at the off-diagonal points only" {
    set dst [gadtest::copy bench_writer_transposed liberty_writer_transposed.patch]
    set lib [benchtest::regen $dst tt]
    # the patched writer did exchange rows and columns
    set good [dict get [benchtest::L tt] cells gad_inv_x1 points [benchtest::key cell_rise]]
    set bad [dict get [indep::readlib $lib] cells gad_inv_x1 points [benchtest::key cell_rise]]
    gadtest::expect {[indep::lookup $bad 0.01 0.1565651] == [indep::lookup $good 1.5 0.0005]} "not transposed"
    lassign [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 $lib build/char/indep/gad_inv_x1_tt.res] rc out
    set line [lindex [split $out \n] 0]
    gadtest::expect {$rc == 1 && [string match "indep\tgad_inv_x1\tfail\t*" $line]} $out
    foreach tbl {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        gadtest::expect {[string first "tt $tbl at M1 (0.01 ns, 0.1565651 pF)" $line] >= 0} "$tbl at M1 not named: $line"
    }
    gadtest::expect {[string first "tt cell_fall at N2 (0.2823108 ns, 0.003395301 pF)" $line] >= 0} $line
    gadtest::expect {![regexp {tt \S+ at [PQ] } $line]} "a diagonal point failed: $line"
}

# ---- D4 and the §7.7 entry checks: damaged committed Liberty files
proc chartest::bench {dst} {
    set args {}
    foreach k {tt ss} { lappend args $dst/[set ::chartest::$k] build/char/indep/gad_inv_x1_$k.res }
    return [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 {*}$args]
}
foreach {patch what why} {
    d4_liberty_delay_halved "cell_fall at P halved (D4)" "tt cell_fall at P ("
    d4_indep_cell_fall_doubled_ss "ss cell_fall at P doubled" "ss cell_fall at P ("
    d4_indep_rise_fall_swapped "cell_rise and cell_fall swapped" "tt cell_rise at P ("
    d4_indep_transition_swapped "rise and fall transition swapped" "tt rise_transition at P ("
    d4_indep_power_swapped "rise and fall power swapped" "tt rise_power at P ("
    d4_indep_sense_flipped "timing_sense flipped" "tt timing_sense A -> Y:"
    d4_indep_leakage_min "cell_leakage_power the least state, not the mean" "tt cell_leakage_power (mean of the states):"
    d4_indep_leakage_states_swapped "leakage states swapped" "tt leakage_power when !A:"
    d4_indep_cap_doubled "pin capacitance doubled" "tt pin A capacitance:"
} {
    gadtest::case "bench: a Liberty with $what ($patch) fails" [list apply {{patch why} {
        set dst [gadtest::copy char_$patch $patch.patch]
        lassign [chartest::bench $dst] rc out
        set line [lindex [split $out \n] 0]
        gadtest::expect {$rc == 1 && [string match "indep\tgad_inv_x1\tfail\t*" $line]} $out
        gadtest::expect {[string first $why $line] >= 0} "expected '$why' in: $line"
        if {$patch eq "d4_indep_cell_fall_doubled_ss"} {
            gadtest::expect {![string match "*tt *" $line]} $line
        }
    }} $patch $why]
}
gadtest::case "bench: every d4 patch and the bench's patches apply to the committed files with fuzz 0 and no offset" {
    set ps [concat [glob tests/patches/d4_*.patch] tests/patches/liberty_writer_transposed.patch tests/patches/indep_reads_libparse.patch]
    foreach p $ps {
        gadtest::expect {[string match "Deliberate test bug*" [gadtest::read $p]]} "$p: first line"
        lassign [gadtest::run patch -p1 --dry-run --fuzz=0 -i $p] rc out
        gadtest::expect {$rc == 0 && ![regexp -nocase {offset|fuzz|hunk} $out]} "$p: $out (run tclsh char/d4_patches.tcl after make lib-update)"
    }
}

# ---- each bound just past and just inside, on each side, through the whole check
# (factor f: Liberty = bench * f; or add d: Liberty = bench + d, in ns)
foreach {corner tbl pt mode x verdict} {
    tt cell_fall M1 f 1.051 fail
    tt cell_fall M1 f 1.049 pass
    tt cell_fall M1 f 0.949 fail
    tt cell_fall M1 f 0.951 pass
    tt cell_fall Q  a 0.0021 fail
    tt cell_fall Q  a 0.0019 pass
    tt cell_fall Q  a -0.0021 fail
    tt cell_fall Q  a -0.0019 pass
    tt rise_transition N2 f 1.101 fail
    tt rise_transition N2 f 1.099 pass
    tt rise_transition N2 f 0.899 fail
    tt rise_transition N2 f 0.901 pass
    tt fall_transition Q a 0.0021 fail
    tt fall_transition Q a 0.0019 pass
    tt rise_power M1 f 1.101 fail
    tt rise_power M1 f 0.899 fail
    tt rise_power M1 f 1.099 pass
    ss fall_power N1 f 1.101 fail
    ss fall_power N1 f 0.901 pass
    ss fall_power M2 f 0.899 fail
} {
    gadtest::case "bench: $corner $tbl at $pt [expr {$mode eq "f" ? "times $x" : "[expr {$x * 1000}] ps off"}] [expr {$verdict eq "fail" ? "fails alone" : "passes"}]" [list apply {{corner tbl pt mode x verdict} {
        set b [benchtest::bench_value $corner $tbl $pt]
        set v [expr {$mode eq "f" ? $b * $x : $b + $x}]
        set L [benchtest::setpt [benchtest::L $corner] $tbl $pt $v]
        lassign [benchtest::judge gad_inv_x1 $L [benchtest::res gad_inv_x1 $corner]] p
        if {$verdict eq "fail"} {
            gadtest::expect {[llength $p] == 1 && [string match "$corner $tbl at $pt (*" [lindex $p 0]]} $p
        } else {
            gadtest::expect {[llength $p] == 0} $p
        }
    }} $corner $tbl $pt $mode $x $verdict]
}
proc benchtest::bench_cell {corner what} {
    set r [indep::result gad_inv_x1 [res gad_inv_x1 $corner]]
    set V [dict get $r volt]
    set u [indep::units [L $corner]]
    switch -- $what {
        cap { return [expr {(abs([dict get $r cap_a_area_rise]) + abs([dict get $r cap_a_area_fall])) / 2.0 / ([dict get $r cap_r] * $V) / [dict get $u cap]}] }
        l0  { return [expr {-$V * ([dict get $r l0_vvdd_b] + [dict get $r l0_vdd_b]) / [dict get $u power]}] }
        l1  { return [expr {-$V * ([dict get $r l1_vvdd_b] + [dict get $r l1_vdd_b]) / [dict get $u power]}] }
    }
}
foreach {corner what f verdict pattern} {
    tt cap 1.101 fail "tt pin A capacitance:*"
    tt cap 0.899 fail "tt pin A capacitance:*"
    tt cap 1.099 pass ""
    ss l0 1.101 fail "ss leakage_power when !A:*"
    ss l0 0.901 pass ""
    tt l1 0.899 fail "tt leakage_power when A:*"
    tt l1 1.099 pass ""
    tt mean 1.101 fail "tt cell_leakage_power (mean of the states):*"
    tt mean 0.901 pass ""
} {
    gadtest::case "bench: $corner [dict get {cap "pin capacitance" l0 "leakage when !A" l1 "leakage when A" mean "cell_leakage_power"} $what] times $f [expr {$verdict eq "fail" ? "fails alone" : "passes"}]" [list apply {{corner what f verdict pattern} {
        set L [benchtest::L $corner]
        switch -- $what {
            cap  { dict set L cells gad_inv_x1 pins A [list input [expr {[benchtest::bench_cell $corner cap] * $f}]] }
            mean { dict set L cells gad_inv_x1 attrs cell_leakage_power [expr {([benchtest::bench_cell $corner l0] + [benchtest::bench_cell $corner l1]) / 2.0 * $f}] }
            default {
                set when [expr {$what eq "l0" ? "!A" : "A"}]
                set lk {}
                foreach l [dict get $L cells gad_inv_x1 leak] {
                    if {[lindex $l 0] eq $when} { lset l 1 [expr {[benchtest::bench_cell $corner $what] * $f}] }
                    lappend lk $l
                }
                dict set L cells gad_inv_x1 leak $lk
            }
        }
        lassign [benchtest::judge gad_inv_x1 $L [benchtest::res gad_inv_x1 $corner]] p
        if {$verdict eq "fail"} {
            gadtest::expect {[llength $p] == 1 && [string match $pattern [lindex $p 0]]} $p
        } else {
            gadtest::expect {[llength $p] == 0} $p
        }
    }} $corner $what $f $verdict $pattern]
}
gadtest::case "bench: the bound is the larger of the share and the 2 ps, in either order" {
    gadtest::expect {abs([indep::bound 0.02 0.05 0.002] - 0.002) < 1e-12} "2 ps larger"
    gadtest::expect {abs([indep::bound 0.1 0.05 0.002] - 0.005) < 1e-12} "5% larger"
    gadtest::expect {abs([indep::bound -0.1 0.05 0.002] - 0.005) < 1e-12} "negative"
    gadtest::expect {abs([indep::bound 0.01 0.10 0.002] - 0.002) < 1e-12 && abs([indep::bound 0.05 0.10 0.002] - 0.005) < 1e-12} "10%"
}

# ---- A13: the negative delay, and the listed misses
gadtest::case "bench: tt cell_fall at M2 (1.5 ns, 0.0005 pF) is negative in the Liberty and in the bench, and a positive one fails on its sign" {
    set b [benchtest::bench_value tt cell_fall M2]
    lassign [benchtest::point M2] s c
    set lib [indep::lookup [dict get [benchtest::L tt] cells gad_inv_x1 points [benchtest::key cell_fall]] $s $c]
    gadtest::expect {$b < 0 && $lib < 0} "bench $b ns, Liberty $lib ns"
    set L [benchtest::setpt [benchtest::L tt] cell_fall M2 [expr {-$lib}]]
    lassign [benchtest::judge gad_inv_x1 $L [benchtest::res gad_inv_x1 tt]] p
    gadtest::expect {[llength $p] == 1 && [string match "tt sign of cell_fall at M2: Liberty 'not negative', bench 'negative'" [lindex $p 0]]} $p
}
gadtest::case "bench: a listed miss is named in the verdict and does not fail it; a figure not listed fails" {
    set v [lindex [split [gadtest::read build/char/indep/gad_inv_x1.txt] \n] 0]
    foreach {cell c arc t pt why} $indep::misses {
        lassign [benchtest::point $pt] s l
        set v [lindex [split [gadtest::read build/char/indep/$cell.txt] \n] 0]
        gadtest::expect {[string first "$c $t at $pt ($s ns, $l pF)[expr {$arc ne "" ? " of $arc" : ""}]" $v] >= 0} "$cell $c $t $pt not in: $v"
    }
    lassign [benchtest::judge gad_inv_x1 [benchtest::L tt] [benchtest::res gad_inv_x1 tt]] p l
    gadtest::expect {[llength $p] == 0 && [llength $l] == [llength [lsearch -all -exact $indep::misses gad_inv_x1]]} "$p / $l"
    # ss cell_fall at M2 is not listed: twice its value fails
    set b [benchtest::bench_value ss cell_fall M2]
    lassign [benchtest::judge gad_inv_x1 [benchtest::setpt [benchtest::L ss] cell_fall M2 [expr {2 * $b}]] [benchtest::res gad_inv_x1 ss]] p l
    gadtest::expect {[llength $p] == 1 && [string match "ss cell_fall at M2 (*" [lindex $p 0]]} $p
}
foreach {cell c arc t pt why} $indep::misses {
    lassign [benchtest::point $pt] s l
    gadtest::miss "bench: [expr {$cell ne "gad_inv_x1" ? "$cell " : ""}]$c $t at $pt ($s ns, $l pF)[expr {$arc ne "" ? " of $arc" : ""}] within the §9.4 bound of the bench" $why [list apply {{cell c} {
        set keep $indep::misses
        set indep::misses {}
        set rc [catch {benchtest::judge $cell [benchtest::L $c] [benchtest::res $cell $c]} out]
        set indep::misses $keep
        if {$rc} { error $out }
        gadtest::expect {[llength [lindex $out 0]] == 0} [lindex $out 0]
    }} $cell $c]
}

# ---- reading the Liberty (A2): another author's parser, units, axes, thresholds
gadtest::case "bench: Liberty units are read, not assumed" {
    gadtest::expect {[indep::scale 1ns s] == 1e-9 && [indep::scale 1ps s] == 1e-12} time
    gadtest::expect {[indep::scale "1 pf" f] == 1e-12 && [indep::scale 1ff f] == 1e-15} cap
    gadtest::expect {[indep::scale 1nW w] == 1e-9 && [indep::scale 1V v] == 1.0 && [indep::scale 1mV v] == 1e-3} "power, volt"
    foreach {t b} {1ns f "1 furlong" s ns s 1xs s} { gadtest::expect {[catch {indep::scale $t $b}]} "'$t' accepted as $b" }
    set u [indep::units [benchtest::L tt]]
    gadtest::expect {[dict get $u energy] == 1e-12} "energy unit of 1 pf x 1 V^2: [dict get $u energy]"
}
proc benchtest::damaged {name text} {
    set f build/char/tests/bench_$name.lib
    gadtest::write $f $text
    return [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 $f build/char/indep/gad_inv_x1_tt.res]
}
# benchtest::axes_swap text transpose -> the Liberty with its delay template
# naming the load as variable_1 and the transition as variable_2, each delay
# table's index_1 and index_2 exchanged, and its values transposed to match
# (transpose 1) or left as they were (transpose 0)
proc benchtest::axes_swap {text transpose} {
    set lines [split $text \n]
    set out {}
    set n 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        lappend out $l
        if {![regexp {^\s*(lu_table_template|cell_rise|cell_fall|rise_transition|fall_transition) \(gad_delay_5x5\) \{$} $l -> kind]} continue
        incr n
        if {$kind eq "lu_table_template"} {
            lappend out [string map {input_net_transition total_output_net_capacitance} [lindex $lines [incr i]]]
            lappend out [string map {total_output_net_capacitance input_net_transition} [lindex $lines [incr i]]]
        }
        set i1 [lindex $lines [incr i]]; set i2 [lindex $lines [incr i]]
        if {![regexp {index_1 \("([^"]*)"\)} $i1 -> a] || ![regexp {index_2 \("([^"]*)"\)} $i2 -> b]} { error "no index lines after '$l'" }
        lappend out [string map [list $a $b] $i1] [string map [list $b $a] $i2]
        if {$kind eq "lu_table_template"} continue
        set vl {}; set rows {}
        for {set k 0} {$k < 5} {incr k} {
            set x [lindex $lines [incr i]]
            if {![regexp {"([^"]*)"} $x -> r]} { error "no values row in '$x'" }
            lappend vl $x; lappend rows [split [string map {" " ""} $r] ,]
        }
        if {$transpose} {
            set t {}
            for {set j 0} {$j < 5} {incr j} { lappend t [lmap r $rows {lindex $r $j}] }
            set rows $t
        }
        foreach x $vl r $rows { lappend out [regsub {"[^"]*"} $x "\"[join $r {, }]\""] }
    }
    # the template and four delay and transition tables per timing group
    set want [expr {1 + 4 * [regexp -all {timing \(\) \{} $text]}]
    if {$want < 5 || $n != $want} { error "$n delay template and tables changed, not $want" }
    return [join $out \n]
}
gadtest::case "bench: a delay template naming the load as variable_1 is read by its axes: values written to match pass, values left as they were fail off the diagonal" {
    set t [gadtest::read $chartest::tt]
    lassign [benchtest::damaged axes_ok [benchtest::axes_swap $t 1]] rc out
    gadtest::expect {$rc == 0 && [string match "indep\tgad_inv_x1\tpass\t*" $out]} $out
    lassign [benchtest::damaged axes_bad [benchtest::axes_swap $t 0]] rc out
    set line [lindex [split $out \n] 0]
    gadtest::expect {$rc == 1 && [string first "tt cell_rise at M1 (" $line] >= 0 && ![regexp {tt cell_\S+ at [PQ] } $line]} $out
    gadtest::expect {![regexp {_power at} $line]} "a power table failed: $line"
    set a "    variable_1 : input_net_transition ;\n    variable_2 : total_output_net_capacitance ;"
    gadtest::expect {[string first $a $t] >= 0} "template not found"
    lassign [benchtest::damaged axes_unknown [string map [list $a [string map {input_net_transition input_voltage} $a]] $t]] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*axes*not understood*" $out]} $out
}
gadtest::case "bench: a garbled, truncated or empty Liberty, or other thresholds, cannot be judged" {
    set t [gadtest::read $chartest::tt]
    lassign [benchtest::damaged garbled [string map {"area : 10.948 ;" "area 10.948 ;"} $t]] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*the Liberty reader refused*" $out]} $out
    lassign [benchtest::damaged truncated [string range $t 0 [expr {[string length $t] / 2}]]] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*the Liberty reader refused*" $out]} $out
    lassign [benchtest::damaged empty ""] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*" $out]} $out
    lassign [benchtest::damaged thr [string map {"input_threshold_pct_rise : 50 ;" "input_threshold_pct_rise : 40 ;"} $t]] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*input_threshold_pct_rise is 40*" $out]} $out
    lassign [benchtest::damaged twice [string map {"area : 10.948 ;" "area : 10.948 ;\n    area : 10.948 ;"} $t]] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*area given 2 times*" $out]} $out
    lassign [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 lib/no_such.lib build/char/indep/gad_inv_x1_tt.res] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*missing*" $out]} $out
}
gadtest::case "bench: a reader line the bench does not know, a number that is not one, or a cell not opened fails" {
    # each message below reads e before its catch sets it
    set e {}
    gadtest::expect {[catch {indep::parse "library\tx\nbogus\t1"} e] && [string match "*not understood*" $e]} $e
    gadtest::expect {[catch {indep::parse "library\tx\ncell\tc\npoint\tc\tA\tY\tnegative_unate\tcell_rise\t0.01\t0.0005\tabc"} e] && [string match "*not a number*" $e]} $e
    gadtest::expect {[catch {indep::parse "library\tx\ncell\tc\npoint\tc\tA\tY\tcell_rise\t0.01\t0.0005\t0.1"} e] && [string match "*not understood*" $e]} "a point without its group's key: $e"
    gadtest::expect {[catch {indep::parse "library\tx\npin\tc\tA\tinput\t0.1"} e] && [string match "*not opened*" $e]} $e
    gadtest::expect {[catch {indep::parse "library\tx\ncell\tc\ncell\tc"} e] && [string match "*twice*" $e]} $e
    gadtest::expect {[catch {indep::parse ""} e] && [string match "*no library*" $e]} $e
}
gadtest::case "bench: without its Liberty reader (a copy with no build/pyenv) the bench cannot judge" {
    set dst [gadtest::copy bench_noreader]
    lassign [gadtest::run -dir $dst tclsh char/indep/compare.tcl gad_inv_x1 $chartest::tt [file normalize build/char/indep/gad_inv_x1_tt.res]] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*no Liberty reader*build/pyenv/bin/python is missing*" $out]} $out
}

# ---- the bench's own result: garbled, missing, off its point or not settled
gadtest::case "bench: a garbled, truncated or missing result, or one of another corner or cell, fails" {
    set r [benchtest::res gad_inv_x1 tt]
    set L [benchtest::L tt]
    gadtest::expect {[catch {benchtest::judge gad_inv_x1 $L "$r\nthis is not a result\n"}]} "garbled"
    gadtest::expect {[regsub {\na_y_n_p_r_delay [^\n]*} $r "" t] == 1 && [catch {benchtest::judge gad_inv_x1 $L $t}]} "missing measurement"
    gadtest::expect {[catch {benchtest::judge gad_inv_x1 $L [string range $r 0 60]}]} "truncated"
    gadtest::expect {[catch {benchtest::judge gad_inv_x1 $L "$r\na_y_n_p_r_delay 1e-10\n"}]} "a measurement twice"
    gadtest::expect {[catch {benchtest::judge gad_inv_x1 $L [benchtest::res gad_inv_x1 ss]}]} "corner"
    gadtest::expect {[catch {benchtest::judge gad_gr $L $r}]} "cell"
    lassign [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 $chartest::tt build/char/indep/no_such.res] rc out
    gadtest::expect {$rc == 2 && [string match "*fail*missing*" $out]} $out
}
foreach {what from to reason} {
    "an input edge 2% off its point" {\na_y_n_p_r_in (\S+)} "\na_y_n_p_r_in 1.2493e-10" "not within 1% of 0.1224745 ns"
    "a negative driver load" {\na_y_n_q_r_cd (\S+)} "\na_y_n_q_r_cd -1e-15" "is not positive"
    "an output not settled at the window's end" {\na_y_n_m1_f_yend (\S+)} "\na_y_n_m1_f_yend 1.7" "not settled"
    "a leakage current 2% apart in its two windows" {\nl1_vdd_a (\S+)} "\nl1_vdd_a -2.92e-12" "not settled"
    "a pin voltage not settled after the step" {\ncap_a_end1 (\S+)} "\ncap_a_end1 1.79" "not settled"
    "a leakage whose sources do not add to zero" {\nl0_vgnd_b (\S+)} "\nl0_vgnd_b 6.93e-13" "do not add to zero"
} {
    gadtest::case "bench: a result with $what cannot be judged" [list apply {{from to reason} {
        set r [benchtest::res gad_inv_x1 tt]
        set t [regsub $from $r $to]
        if {$t eq $r} { error "the planted change did not apply" }
        set rc [catch {benchtest::judge gad_inv_x1 [benchtest::L tt] $t} err]
        gadtest::expect {$rc == 1 && [string match "*$reason*" $err]} $err
    }} $from $to $reason]
}
foreach {v verdict} {0.0011 fail 0.0009 pass -0.0011 fail} {
    gadtest::case "bench: gad_gr with VVDD [expr {$v * 1000}] mV from its 0 V source (edited result line) [expr {$verdict eq "fail" ? "fails alone" : "passes"}]" [list apply {{v verdict} {
        set r [benchtest::res gad_gr tt]
        set t [regsub {\nr_vvdd \S+} $r "\nr_vvdd $v"]
        if {$t eq $r} { error "the planted change did not apply" }
        lassign [benchtest::judge gad_gr [benchtest::L tt] $t] p
        if {$verdict eq "fail"} { gadtest::expect {[llength $p] == 1 && [string match "tt VVDD rail*" [lindex $p 0]]} $p } else { gadtest::expect {[llength $p] == 0} $p }
    }} $v $verdict]
}

# ---- running the bench
gadtest::case "bench: without ngspice on PATH, without the netlist, or at a corner not in its list, the bench cannot run" {
    lassign [gadtest::run env PATH=/usr/bin/nonexistent [info nameofexecutable] char/indep/run.tcl gad_inv_x1 tt build/char/tests/nopath] rc out
    gadtest::expect {$rc == 2 && [string match "*fail*cannot run: ngspice is not on PATH*" $out]} $out
    set dst [gadtest::copy bench_nonetlist]
    lassign [gadtest::run -dir $dst tclsh char/indep/run.tcl gad_inv_x1 tt build/x] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run: no extracted netlist*" $out]} $out
    lassign [gadtest::run tclsh char/indep/run.tcl gad_gr ff126 build/char/tests/nocorner] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run:*no corner 'ff126'*" $out]} $out
    lassign [gadtest::run tclsh char/indep/run.tcl gad_nand2 tt build/char/tests/nocell] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run: no independent bench for gad_nand2 (no char/indep/gad_nand2.sp)*" $out]} $out
}
# benchtest::corner_problems file expected -> one problem per corner field of
# the bench's list that differs from the §6 table, or corner missing or extra
proc benchtest::corner_problems {file expected} {
    set p {}
    set have {}
    foreach line [split [gadtest::read $file] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend have [lindex $line 0] }
    }
    foreach c [lsort -unique [concat $have [dict keys $expected]]] {
        if {![dict exists $expected $c]} { lappend p "corner $c is not in §6"; continue }
        if {[catch {indeprun::indep_corner $file $c} got]} { lappend p $got; continue }
        foreach f {section temp volt} v $got {
            set w [dict get $expected $c $f]
            if {$f eq "section" ? $v ne $w : $v != $w} { lappend p "corner $c $f: the bench has '$v', §6 says '$w'" }
        }
    }
    return $p
}
gadtest::case "bench: its own corner list (char/indep/corners.txt) equals the §6 table written into tests/cases" {
    set p [benchtest::corner_problems char/indep/corners.txt $chartest::expected]
    gadtest::expect {[llength $p] == 0} $p
    # the bench ran each release corner at its §6 section, temperature and voltage
    foreach c {tt ss} {
        set inc [gadtest::read build/char/indep/gad_inv_x1_$c/corner.inc]
        gadtest::expect {[string match "*\n.temp [dict get $chartest::expected $c temp]\n*" $inc]} "$c corner.inc: $inc"
        gadtest::expect {[regexp "\n\\.param supply = (\\S+)\n" $inc -> v] && $v == [dict get $chartest::expected $c volt]} "$c corner.inc: $inc"
        gadtest::expect {[string match "*sky130.lib.spice [dict get $chartest::expected $c section]\n*" [gadtest::read build/char/indep/gad_inv_x1_$c/models.inc]]} "$c models.inc"
    }
}
foreach {what from to} {
    "the ss temperature 25 C" "ss     ss  100  1.60" "ss     ss  25  1.60"
    "the tt voltage 1.60 V" "tt     tt  25   1.80" "tt     tt  25   1.60"
    "the ss model section tt" "ss     ss  100  1.60" "ss     tt  100  1.60"
    "no ff125 corner" "ff125  ff  125  1.95\n" ""
} {
    gadtest::case "bench: a corner list with $what differs from §6 on that alone" [list apply {{from to} {
        set t [gadtest::read char/indep/corners.txt]
        set d [string map [list $from $to] $t]
        if {$d eq $t} { error "the planted change did not apply" }
        gadtest::write build/char/tests/bench_corners.txt $d
        set p [benchtest::corner_problems build/char/tests/bench_corners.txt $chartest::expected]
        gadtest::expect {[llength $p] == 1} $p
    }} $from $to]
}

# ---- A2: the bench shares no code with the characterizer, read from what it opens
# benchtest::opened trace -> the files (not folders) that a strace -y log opened
proc benchtest::opened {text} {
    set files {}
    foreach line [split $text \n] {
        if {[regexp {^\d+ +(open|openat|openat2|creat)\(.* = \d+<([^>]+)>$} $line -> call path] && ![file isdirectory $path]} {
            lappend files $path
        }
    }
    return [lsort -unique $files]
}
# benchtest::classify files root outdir -> dict kind -> files; kinds: own
# (char/indep), netlist (build/CELL/CELL.pex.spice), liberty (lib/*.lib
# under test), reader (build/pyenv), work (the bench's output folder), kit
# ($PDK_ROOT), tool (outside the project), forbidden (any other project file)
proc benchtest::classify {files root outdir} {
    set d [dict create own {} netlist {} liberty {} reader {} work {} kit {} tool {} forbidden {}]
    set pdk [file normalize $::env(PDK_ROOT)]
    foreach f $files {
        if {[string match $root/char/indep/* $f]} { set k own
        } elseif {[regexp "^[string map {. \\.} $root]/build/(\[^/\]+)/\\1\\.pex\\.spice\$" $f]} { set k netlist
        } elseif {[regexp "^[string map {. \\.} $root]/lib/\[^/\]+\\.lib\$" $f]} { set k liberty
        } elseif {[string match $root/build/pyenv/* $f]} { set k reader
        } elseif {[string match $outdir/* $f]} { set k work
        } elseif {[string match $root/* $f]} { set k forbidden
        } elseif {[string match $pdk/* $f]} { set k kit
        } else { set k tool }
        dict lappend d $k $f
    }
    return $d
}
# benchtest::traced dir cmd... -> {exit-code output files} of a command run under strace
proc benchtest::traced {dir log args} {
    if {[auto_execok strace] eq ""} { error "strace is not on PATH (signoff/setup.sh installs it)" }
    lassign [gadtest::run -dir $dir strace -f -qq -y -e trace=open,openat,openat2,creat -e status=successful -o $log {*}$args] rc out
    return [list $rc $out [opened [gadtest::read $log]]]
}
gadtest::case "bench: the bench's deck shares no code: every file run.tcl and compare.tcl open, with ngspice and python, is listed and none is the characterizer's or the writer's" {
    set root $gadtest::root
    set out [file normalize build/char/tests/trace]
    file delete -force $out
    file mkdir $out
    lassign [benchtest::traced $root $out/run.strace tclsh char/indep/run.tcl gad_inv_x1 tt $out] rc msg files
    gadtest::expect {$rc == 0} $msg
    set all $files
    lassign [benchtest::traced $root $out/compare.strace tclsh char/indep/compare.tcl gad_inv_x1 $chartest::tt $out/gad_inv_x1_tt.res] rc msg files
    gadtest::expect {$rc == 0 && [string match "indep\tgad_inv_x1\tpass*" $msg]} $msg
    set d [benchtest::classify [lsort -unique [concat $all $files]] $root $out]
    # the listing
    set l ""
    dict for {k fs} $d { foreach f $fs { append l "$k\t$f\n" } }
    gadtest::write build/char/tests/bench_files.txt $l
    gadtest::expect {[llength [dict get $d forbidden]] == 0} "project files outside char/indep: [dict get $d forbidden]"
    foreach f {run.tcl compare.tcl points.tcl corners.txt read_liberty.py gad_inv_x1.sp} {
        gadtest::expect {"$root/char/indep/$f" in [dict get $d own]} "char/indep/$f not opened"
    }
    gadtest::expect {[dict get $d netlist] eq [list $root/build/gad_inv_x1/gad_inv_x1.pex.spice]} [dict get $d netlist]
    gadtest::expect {[lsearch -glob [dict get $d kit] */libs.tech/combined/sky130.lib.spice] >= 0} "the kit's model library not opened"
    gadtest::expect {[lsearch -glob [dict get $d reader] */site-packages/liberty/*parser*] >= 0} "liberty-parser not loaded"
    gadtest::expect {[lsearch -glob [dict get $d work] */gad_inv_x1_tt/gad_inv_x1_timing.sp] >= 0} "the timing deck not opened"
    # and the traced run gave the result make signoff-char's run gave
    gadtest::expect {[gadtest::read $out/gad_inv_x1_tt.res] eq [benchtest::res gad_inv_x1 tt]} "the bench's result is not repeatable"
}
gadtest::case "bench: the file check fails on a compare.tcl that loads char/libparse.tcl (indep_reads_libparse.patch)" {
    set dst [gadtest::copy bench_reads_libparse indep_reads_libparse.patch]
    file mkdir $dst/build
    file link -symbolic $dst/build/pyenv [file join $gadtest::root build pyenv]
    set out $dst/build/trace
    file mkdir $out
    lassign [benchtest::traced $dst $out/compare.strace tclsh char/indep/compare.tcl gad_inv_x1 $chartest::tt [file normalize build/char/indep/gad_inv_x1_tt.res]] rc msg files
    gadtest::expect {$rc == 0} $msg
    set d [benchtest::classify $files $dst $out]
    gadtest::expect {[dict get $d forbidden] eq [list $dst/char/libparse.tcl]} [dict get $d forbidden]
}
gadtest::case "bench: the file check names a characterizer file, a writer file or a SPICE include of one" {
    set r /p/gaddra
    set lines {}
    foreach f [list $r/char/indep/run.tcl $r/char/corners.tcl $r/char/liberty.tcl $r/build/char/gad_inv_x1/work_tt/sweep_tt.sp $r/build/gad_inv_x1/gad_inv_x1.pex.spice $r/lib/gaddra__tt_025C_1v80.lib /usr/share/tcltk/tcl8.6/init.tcl] {
        lappend lines "4242 openat(AT_FDCWD</p>, \"$f\", O_RDONLY) = 3<$f>"
    }
    set d [benchtest::classify [benchtest::opened [join $lines \n]] $r $r/build/char/tests/trace]
    gadtest::expect {[dict get $d forbidden] eq [list $r/build/char/gad_inv_x1/work_tt/sweep_tt.sp $r/char/corners.tcl $r/char/liberty.tcl]} [dict get $d forbidden]
    gadtest::expect {[dict get $d own] eq [list $r/char/indep/run.tcl] && [llength [dict get $d tool]] == 1} $d
}
gadtest::case "bench: the reader's venv (build/pyenv) holds exactly the packages pinned in char/indep/requirements.txt" {
    set want {}
    foreach line [split [gadtest::read char/indep/requirements.txt] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        gadtest::expect {[regexp {^[A-Za-z0-9_.-]+==[0-9][0-9A-Za-z.]*$} $line]} "not pinned: $line"
        lappend want [string tolower $line]
    }
    lassign [gadtest::run build/pyenv/bin/pip freeze --disable-pip-version-check] rc out
    gadtest::expect {$rc == 0} $out
    set have [lsort [lmap l [split [string trim $out] \n] {string tolower [string trim $l]}]]
    gadtest::expect {$have eq [lsort $want]} "venv: $have; pinned: [lsort $want]"
}

# ---------------------------------------------------------------- the bench on a non-unate cell
# gad_ha_x1's deck (char/indep/gad_ha_x1.sp, issue 7 item 4) through
# compare.tcl, on a fixed result: tests/cases/indep_gad_ha_x1_standin_tt.res
# was written by `tclsh char/indep/run.tcl gad_ha_x1 tt DIR` on a stand-in
# half adder netlist (static CMOS, NAND2 and inverter for COUT, two NOR2
# for SUM; not the drawn cell, and not committed), and the Liberty judged
# is written from it here by benchtest::ha_liberty (test code, not the
# characterizer's writer).  The drawn cell's own figures are judged by make
# signoff-char once gad_ha_x1 is in char/cells.tcl (the case "the committed
# Liberty agrees ... every cell").
# benchtest::ha_liberty header restext ?damage? -> a Liberty text holding
# gad_ha_x1 written from a bench result (test code, not the characterizer's
# writer): each table entry at a point the deck declared is the bench's own
# figure (read here from the result's names: a positive arc's output rises
# with its input), every other entry the figure at P times (1 + 0.1 row +
# 0.3 column) so that no two mirror entries are equal; internal_power one
# group per related pin and output (the kit's form), the worst (greatest)
# energy over the arcs of that pin and output; a pin's capacitance the
# greatest over its copies; leakage per state with when, cell_leakage_power
# their mean.  damage (a dict) plants one fault:
#   transpose {REL OUT SENSE TABLE}  that table written with rows and columns exchanged
#   swap_sense {REL OUT}             the two groups' timing_sense exchanged
#   scale {REL OUT KEY TABLE POINT F} one judged entry times F
#   power_least 1                    internal_power the least over the arcs, not the worst
#   drop_when WHEN                   that leakage_power group left out
#   swap_leak {WHEN1 WHEN2}          the values of two leakage_power groups exchanged
#   cap_least 1                      each pin's capacitance the least over its copies
#   power_per_arc 1                  one internal_power group per timing group (no when),
#                                    two of the same related_pin on SUM
namespace eval benchtest {}
proc benchtest::ha_liberty {header restext {damage {}}} {
    set r [dict create]
    set arcs {}; set states {}; set caps {}; set pts {}
    foreach line [lrange [split [string trim $restext] \n] 1 end] {
        if {[string match "@ *" $line]} {
            set d [string range $line 2 end]
            switch -- [lindex $d 0] {
                arc { lappend arcs [lrange $d 1 end] }
                state { lappend states [lrange $d 1 end] }
                cap { lappend caps [lrange $d 1 end] }
                points { set pts [lrange $d 1 end] }
            }
            continue
        }
        dict set r {*}$line
    }
    set V [expr {[lindex [split $restext] 4]}]
    set slews {0.01 0.0531329 0.1224745 0.2823108 1.5}
    set loads {0.0005 0.003395301 0.008847744 0.02305614 0.1565651}
    set place {P {2 2} Q {1 1} M1 {0 4} M2 {4 0} N1 {1 3} N2 {3 1}}
    # figure arc table point -> ns or pJ
    set fig {{r arc tbl pt} {
        lassign $arc rel out sense
        set rise [string match *rise* $tbl]
        set e [expr {($sense eq "positive_unate") == $rise ? "r" : "f"}]
        set n [string tolower "${rel}_${out}_[string index $sense 0]_${pt}_$e"]
        switch -glob -- $tbl {
            cell_* { return [expr {[dict get $r ${n}_delay] * 1e9}] }
            *_transition { return [expr {[dict get $r ${n}_tran] * 1e9}] }
            *_power { return [expr {(-[dict get $r ${n}_esup] - abs([dict get $r ${n}_eload])) * 1e12}] }
        }
    }}
    # table name values(dict pt->value) -> the table's text
    set table {{place name tmpl vals transpose} {
        set rows {}
        set p0 [dict get $vals P]
        for {set i 0} {$i < 5} {incr i} {
            set row {}
            for {set j 0} {$j < 5} {incr j} {
                set v [expr {$p0 * (1 + 0.1 * $i + 0.3 * $j)}]
                dict for {pt v1} $vals { if {[dict get $place $pt] eq [list $i $j]} { set v $v1 } }
                lappend row [format %.7g $v]
            }
            lappend rows $row
        }
        if {$transpose} {
            set t {}
            for {set j 0} {$j < 5} {incr j} { lappend t [lmap rw $rows {lindex $rw $j}] }
            set rows $t
        }
        set s "        $name ($tmpl) {\n"
        append s "          values ([join [lmap rw $rows {string cat \" [join $rw {, }] \"}] ", \\\n                  "]) ;\n        }\n"
        return $s
    }}
    set s $header
    append s "  cell (gad_ha_x1) {\n    area : 12.5 ;\n"
    set lk [dict create]
    foreach st $states {
        set sn [lindex $st 0]
        set ib [expr {[dict get $r ${sn}_vvdd_b] + [dict get $r ${sn}_vdd_b]}]
        set w [join [lmap x [lrange $st 1 end] {regexp {(\w+)=(\d)} $x -> p v; expr {$v ? $p : "!$p"}}] &]
        if {[dict exists $damage drop_when] && [dict get $damage drop_when] eq $w} continue
        dict set lk $w [expr {-$V * $ib * 1e9}]
    }
    if {[dict exists $damage swap_leak]} {
        lassign [dict get $damage swap_leak] w1 w2
        set v1 [dict get $lk $w1]; dict set lk $w1 [dict get $lk $w2]; dict set lk $w2 $v1
    }
    dict for {w v} $lk {
        append s "    leakage_power () {\n      when : \"$w\" ;\n      value : [format %.7g $v] ;\n    }\n"
    }
    set lk [dict values $lk]
    append s "    cell_leakage_power : [format %.7g [expr {[tcl::mathop::+ {*}$lk] / [llength $lk]}]] ;\n"
    foreach {p t} {VGND primary_ground VVDD primary_power VDD nwell} {
        append s "    pg_pin ($p) {\n      pg_type : $t ;\n      voltage_name : $p ;\n    }\n"
    }
    set cw [dict create]
    foreach cp $caps {
        set tag [string tolower [lindex $cp 0]]
        foreach w [lrange $cp 1 end] { regexp {(\w+)=(\d)} $w -> q v; append tag _[string tolower $q]$v }
        dict lappend cw [lindex $cp 0] [expr {(abs([dict get $r cap_${tag}_area_rise]) + abs([dict get $r cap_${tag}_area_fall])) / 2.0 / ([dict get $r cap_r] * $V) * 1e12}]
    }
    dict for {p cs} $cw {
        set cs [lsort -real $cs]
        set c [expr {[dict exists $damage cap_least] ? [lindex $cs 0] : [lindex $cs end]}]
        append s "    pin ($p) {\n      direction : input ;\n      capacitance : [format %.7g $c] ;\n    }\n"
    }
    foreach {o f} {COUT A&B SUM A^B} {
        append s "    pin ($o) {\n      direction : output ;\n      function : \"$f\" ;\n"
        foreach a $arcs {
            lassign $a rel out sense
            if {$out ne $o} continue
            set ws $sense
            if {[dict exists $damage swap_sense] && [dict get $damage swap_sense] eq [list $rel $out]} {
                set ws [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}]
            }
            append s "      timing () {\n        related_pin : \"$rel\" ;\n        timing_sense : $ws ;\n        timing_type : combinational ;\n"
            foreach tbl {cell_rise cell_fall rise_transition fall_transition} {
                set vals [dict create]
                foreach pt $pts { dict set vals $pt [apply $fig $r $a $tbl $pt] }
                if {[dict exists $damage scale] && [lrange [dict get $damage scale] 0 3] eq [list $rel $out $sense $tbl]} {
                    lassign [lrange [dict get $damage scale] 4 5] pt f
                    dict set vals $pt [expr {[dict get $vals $pt] * $f}]
                }
                set tr [expr {[dict exists $damage transpose] && [dict get $damage transpose] eq [list $rel $out $sense $tbl]}]
                append s [apply $table $place $tbl gad_delay_5x5 $vals $tr]
            }
            append s "      }\n"
        }
        set groups {}
        foreach rel {A B} {
            set cover [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $arcs $rel] $o]
            if {![llength $cover]} continue
            if {[dict exists $damage power_per_arc]} {
                foreach a $cover { lappend groups [list $rel [list $a]] }
            } else {
                lappend groups [list $rel $cover]
            }
        }
        foreach g $groups {
            lassign $g rel cover
            append s "      internal_power () {\n        related_pin : \"$rel\" ;\n"
            foreach tbl {rise_power fall_power} {
                set vals [dict create]
                foreach pt $pts {
                    set e [lsort -real [lmap a $cover {apply $fig $r $a $tbl $pt}]]
                    dict set vals $pt [expr {[dict exists $damage power_least] ? [lindex $e 0] : [lindex $e end]}]
                }
                if {[dict exists $damage scale] && [lrange [dict get $damage scale] 0 3] eq [list $rel $o - $tbl]} {
                    lassign [lrange [dict get $damage scale] 4 5] pt f
                    dict set vals $pt [expr {[dict get $vals $pt] * $f}]
                }
                append s [apply $table $place $tbl gad_power_5x5 $vals 0]
            }
            append s "      }\n"
        }
        append s "    }\n"
    }
    append s "  }\n\}\n"
    return $s
}
namespace eval benchtest {
    variable ha_res tests/cases/indep_gad_ha_x1_standin_tt.res
}
# benchtest::ha_lib name damage -> {exit-code output} of compare.tcl on the
# stand-in result and a Liberty written from it with that damage
# (restext: another result text in place of the stand-in's)
proc benchtest::ha_lib {name damage {restext {}}} {
    variable ha_res
    set t [gadtest::read $chartest::tt]
    set i [string first "  cell (" $t]
    if {$i < 0} { error "no cell in $chartest::tt" }
    set res $ha_res
    if {$restext ne ""} {
        set res build/char/tests/ha_$name.res
        gadtest::write $res $restext
    }
    set f build/char/tests/ha_$name.lib
    gadtest::write $f [ha_liberty [string range $t 0 [expr {$i - 1}]] [gadtest::read $res] $damage]
    return [gadtest::run tclsh char/indep/compare.tcl gad_ha_x1 $f $res]
}
proc benchtest::verdict_line {out} { return [lindex [split $out \n] 0] }

gadtest::case "bench ha: a Liberty written from the half adder's bench result passes; the reader keeps each input's two SUM groups apart by timing_sense" {
    lassign [benchtest::ha_lib plain {}] rc out
    gadtest::expect {$rc == 0 && [string match "indep\tgad_ha_x1\tpass\t*" $out]} $out
    set C [dict get [indep::readlib build/char/tests/ha_plain.lib] cells gad_ha_x1]
    foreach rel {A B} {
        set p [dict get $C points [list $rel SUM positive_unate cell_rise]]
        set n [dict get $C points [list $rel SUM negative_unate cell_rise]]
        gadtest::expect {[llength $p] == 25 && [llength $n] == 25 && [indep::lookup $p 0.1224745 0.008847744] != [indep::lookup $n 0.1224745 0.008847744]} "$rel -> SUM groups"
    }
    gadtest::expect {[lsort [lmap a [dict get $C arcs] {lrange $a 0 2}]] eq [lsort {{A COUT positive_unate} {B COUT positive_unate} {A SUM positive_unate} {A SUM negative_unate} {B SUM positive_unate} {B SUM negative_unate}}]} [dict get $C arcs]
}
gadtest::case "bench ha: every table of each of the six arcs is judged at P, M1, M2, N1 and N2, the four leakage states, both pins and the function at each state" {
    lassign [benchtest::ha_lib plain {}] rc out
    set r [indep::result gad_ha_x1 [gadtest::read $benchtest::ha_res]]
    gadtest::expect {[lindex [indep::decls $r points] 0] eq {P M1 M2 N1 N2}} [indep::decls $r points]
    foreach a [indep::decls $r arc] {
        lassign $a rel o sense
        foreach tbl {cell_rise cell_fall rise_transition fall_transition} {
            foreach pt {P M1 M2 N1 N2} {
                lassign [benchtest::point $pt] s c
                gadtest::expect {[regexp -all -line "^  tt +$tbl at $pt \\($s ns, $c pF\\) of $rel->$o $sense +Liberty " $out] == 1} "$tbl $pt $a"
            }
        }
        foreach tbl {rise_power fall_power} {
            gadtest::expect {[regexp -all -line "^  tt +$tbl at M2 \\(1.5 ns, 0.0005 pF\\) of $rel->$o +Liberty " $out] == 1} "$tbl $a"
        }
    }
    foreach w {!A&!B !A&B A&!B A&B} { gadtest::expect {[regexp -all -line "^  tt +leakage_power when $w +Liberty " $out] == 1} $w }
    foreach p {A B} { gadtest::expect {[regexp -all -line "^  tt +pin $p capacitance +Liberty " $out] == 1} $p }
    foreach o {COUT SUM} {
        foreach ab {{0 0} {0 1} {1 0} {1 1}} {
            lassign $ab a b
            gadtest::expect {[regexp -all -line "^  tt +function of $o at A=$a B=$b +Liberty " $out] == 1} "$o $ab"
        }
    }
}
foreach arc {{A COUT positive_unate} {B COUT positive_unate} {A SUM positive_unate} {A SUM negative_unate} {B SUM positive_unate} {B SUM negative_unate}} tbl {cell_rise cell_fall rise_transition fall_transition cell_fall cell_rise} {
    gadtest::case "bench ha: $tbl of [lindex $arc 0] -> [lindex $arc 1] [lindex $arc 2] written transposed fails at M1 and M2 of that arc alone" [list apply {{arc tbl} {
        lassign [benchtest::ha_lib transposed [list transpose [concat $arc $tbl]]] rc out
        set line [benchtest::verdict_line $out]
        lassign $arc rel o sense
        gadtest::expect {$rc == 1 && [string match "indep\tgad_ha_x1\tfail\t*" $line]} $out
        foreach p [split [lindex [split $line \t] 3] \;] {
            gadtest::expect {[regexp "^tt $tbl at (M1|M2|N1|N2) \\(\[^)\]*\\) of $rel->$o $sense: " [string trim $p]]} "not an off-diagonal point of the arc: $p"
        }
        foreach pt {M1 M2} {
            lassign [benchtest::point $pt] s c
            gadtest::expect {[string first "tt $tbl at $pt ($s ns, $c pF) of $rel->$o $sense:" $line] >= 0} "$pt: $line"
        }
    }} $arc $tbl]
}
foreach rel {A B} {
    gadtest::case "bench ha: $rel -> SUM with its positive_unate and negative_unate groups exchanged fails on both groups" [list apply {{rel} {
        lassign [benchtest::ha_lib swapped [list swap_sense [list $rel SUM]]] rc out
        set line [benchtest::verdict_line $out]
        gadtest::expect {$rc == 1 && [string match "indep\tgad_ha_x1\tfail\t*" $line]} $out
        gadtest::expect {[string first "of $rel->SUM positive_unate:" $line] >= 0 && [string first "of $rel->SUM negative_unate:" $line] >= 0} $line
        gadtest::expect {[string first "COUT" $line] < 0 && [string first "of [expr {$rel eq "A" ? "B" : "A"}]->SUM" $line] < 0} "another arc failed: $line"
    }} $rel]
}
# factor f on one judged entry (key: REL OUT SENSE|- TABLE POINT)
foreach {key f verdict} {
    {B COUT positive_unate cell_fall N1} 2 fail
    {A SUM negative_unate cell_rise M1} 0.5 fail
    {A SUM positive_unate rise_transition N2} 2 fail
    {B SUM - fall_power P} 2 fail
    {A COUT - rise_power M2} 2 fail
    {A SUM negative_unate cell_rise P} 1.049 pass
    {A SUM negative_unate cell_rise P} 1.051 fail
    {B SUM positive_unate cell_fall M2} 0.951 pass
    {B SUM positive_unate cell_fall M2} 0.949 fail
    {A SUM - rise_power N1} 1.099 pass
    {A SUM - rise_power N1} 1.101 fail
} {
    gadtest::case "bench ha: [lrange $key 0 1] [lindex $key 2] [lindex $key 3] at [lindex $key 4] times $f [expr {$verdict eq "fail" ? "fails alone" : "passes"}]" [list apply {{key f verdict} {
        lassign [benchtest::ha_lib scaled [list scale [concat $key $f]]] rc out
        set line [benchtest::verdict_line $out]
        if {$verdict eq "pass"} {
            gadtest::expect {$rc == 0 && [string match "indep\tgad_ha_x1\tpass\t*" $line]} $line
            return
        }
        lassign $key rel o sense tbl pt
        lassign [benchtest::point $pt] s c
        set p [split [lindex [split $line \t] 3] \;]
        set arc [expr {$sense eq "-" ? "$rel->$o" : "$rel->$o $sense"}]
        gadtest::expect {$rc == 1 && [llength $p] == 1 && [string first "tt $tbl at $pt ($s ns, $c pF) of $arc:" $line] >= 0} $line
    }} $key $f $verdict]
}
gadtest::case "bench ha: internal_power written as the least energy over the side-input states, not the worst, fails on SUM (two states) and not on COUT (one)" {
    lassign [benchtest::ha_lib least {power_least 1}] rc out
    set line [benchtest::verdict_line $out]
    gadtest::expect {$rc == 1 && [string first "_power at P (0.1224745 ns, 0.008847744 pF) of A->SUM:" $line] >= 0 && [string first "of B->SUM:" $line] >= 0} $line
    gadtest::expect {[string first "COUT" $line] < 0 && ![regexp {cell_|transition} $line]} $line
}
gadtest::case "bench: the worst energy is the greatest, whatever the order of the states" {
    gadtest::expect {[indep::worst {0.02 0.05}] == 0.05 && [indep::worst {0.05 0.02}] == 0.05} "two"
    gadtest::expect {[indep::worst {-0.003 0.001}] == 0.001 && [indep::worst {0.001 -0.003}] == 0.001} "negative"
    gadtest::expect {[catch {indep::worst {}}]} "empty"
}
gadtest::case "bench ha: two leakage states exchanged fail on both; a state left out, or two internal_power groups of one related pin without when, cannot be judged" {
    lassign [benchtest::ha_lib leak_swapped {swap_leak {!A&B A&!B}}] rc out
    set line [benchtest::verdict_line $out]
    gadtest::expect {$rc == 1 && [string first "tt leakage_power when !A&B:" $line] >= 0 && [string first "tt leakage_power when A&!B:" $line] >= 0} $line
    lassign [benchtest::ha_lib leak_dropped {drop_when A&B}] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*no leakage_power for the bench's state s11 (A=1 B=1)*" $out]} $out
    lassign [benchtest::ha_lib per_arc {power_per_arc 1}] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*two internal_power groups A -> SUM with when '-'*" $out]} $out
}
gadtest::case "bench ha: a Liberty without gad_ha_x1, a garbled one, two groups of one sense, or a result without the deck's declarations cannot be judged" {
    # the committed tt Liberty with gad_ha_x1's cell group cut out
    set t [gadtest::read $chartest::tt]
    set i [string first "\n  cell (gad_ha_x1) \{" $t]
    set j [string first "\n  cell (" $t [expr {$i + 1}]]
    gadtest::expect {$i >= 0 && $j > $i} "gad_ha_x1 is not a cell group of $chartest::tt followed by another"
    file mkdir build/char/tests
    gadtest::write build/char/tests/ha_none.lib [string replace $t $i [expr {$j - 1}] ""]
    lassign [gadtest::run tclsh char/indep/compare.tcl gad_ha_x1 build/char/tests/ha_none.lib $benchtest::ha_res] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run*no cell gad_ha_x1 in the Liberty*" $out]} $out
    benchtest::ha_lib plain {}
    set t [gadtest::read build/char/tests/ha_plain.lib]
    foreach {name from to reason} {
        garbled "timing_sense : negative_unate ;" "timing_sense negative_unate ;" "the Liberty reader refused"
        twosense "timing_sense : negative_unate ;" "timing_sense : positive_unate ;" "two timing groups A -> SUM positive_unate"
        nowhen "when : \"A&B\" ;" "" "leakage_power with no when"
    } {
        set i [string first $from $t]
        gadtest::expect {$i >= 0} "$name: '$from' not found"
        gadtest::write build/char/tests/ha_$name.lib [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
        lassign [gadtest::run tclsh char/indep/compare.tcl gad_ha_x1 build/char/tests/ha_$name.lib $benchtest::ha_res] rc out
        gadtest::expect {$rc == 2 && [string match "*cannot run*$reason*" $out]} "$name: $out"
    }
    set r [gadtest::read $benchtest::ha_res]
    set rc [catch {indep::result gad_ha_x1 [regsub -all -line {^@ .*\n} $r ""]} e]
    gadtest::expect {$rc && [string match "*no declaration*" $e]} "no @ lines: $e"
    set rc [catch {indep::result gad_ha_x1 [regsub -line {^@ arc A COUT .*$} $r "@ bogus A COUT"]} e]
    gadtest::expect {$rc && [string match "*unparsed*" $e]} "unknown @ line: $e"
    # an arc of the deck the Liberty lacks: its sense set differs
    set L [indep::readlib build/char/tests/ha_plain.lib]
    set C [dict get $L cells gad_ha_x1]
    dict set C arcs [lsearch -all -inline -not -exact [dict get $C arcs] {B SUM negative_unate combinational}]
    dict set L cells gad_ha_x1 $C
    lassign [benchtest::judge gad_ha_x1 $L $r] p
    gadtest::expect {[llength $p] == 1 && [string match "tt timing_sense B -> SUM: Liberty 'positive_unate', bench 'negative_unate positive_unate'" [lindex $p 0]]} $p
}
gadtest::case "bench: a Liberty function or when is read with its pins' levels; a name without a level or an unknown operator fails" {
    gadtest::expect {[indep::feval "A^B" {A 1 B 0}] == 1 && [indep::feval "A^B" {A 1 B 1}] == 0} "xor"
    gadtest::expect {[indep::feval "!A&B" {A 0 B 1}] == 1 && [indep::feval "A*B" {A 1 B 0}] == 0 && [indep::feval "A+B" {A 0 B 1}] == 1} "and, or"
    gadtest::expect {[indep::feval "!(A|B)" {A 0 B 0}] == 1} "parentheses"
    gadtest::expect {[catch {indep::feval "A&C" {A 1 B 1}}]} "C has no level"
    gadtest::expect {[catch {indep::feval "A'" {A 1}}]} "postfix not read"
    gadtest::expect {[catch {indep::feval "" {A 1}}]} "empty"
}
# ---- the deck: one file per cell; a missing, garbled or mismatched deck cannot run
gadtest::case "bench: each cell of char/cells.tcl has its one deck char/indep/<cell>.sp and no other; run.tcl and compare.tcl name no cell" {
    set decks [glob -directory char/indep -tails *.sp]
    foreach c [gadtest::cells] {
        gadtest::expect {[lsearch -all -glob $decks $c*.sp] eq [lsearch -all -exact $decks $c.sp] && "$c.sp" in $decks} "$c: decks [lsearch -all -inline -glob $decks $c*.sp]"
    }
    foreach f {run.tcl compare.tcl} {
        set t [gadtest::read char/indep/$f]
        gadtest::expect {![regexp {gad_(ha|gr)_?\w*} [regsub -all -line {^\s*#.*$} $t ""]]} "$f names a cell outside its comments"
    }
}
gadtest::case "bench: a garbled deck, a deck whose ports differ from the netlist's, or one naming a pin the cell lacks cannot run" {
    set dst [gadtest::copy bench_deck]
    chartest::netlist $dst gad_inv_x1
    set good [gadtest::read char/indep/gad_inv_x1.sp]
    foreach {what from to reason} {
        "an unknown directive" "*@ cap A" "*@ capacitance A" "unknown directive 'capacitance'"
        "a level not 0 or 1" "*@ state l1 A=1" "*@ state l1 A=2" "'A=2' is not PIN=0 or PIN=1"
        "an arc of no sense" "*@ arc A Y negative_unate" "*@ arc A Y non_unate" "not 'arc REL OUT"
        "a point not in points.tcl" "*@ points P Q M1 M2 N1 N2" "*@ points P Q M1 M2 N1 N3" "no point N3"
        "other ports" "*@ ports A Y VGND VVDD VDD" "*@ ports Y A VGND VVDD VDD" "the deck places 'Y A VGND VVDD VDD'"
        "no ports line" "*@ ports A Y VGND VVDD VDD\n" "" "not one '*@ ports' line"
        "a pin the cell lacks" "*@ arc A Y negative_unate" "*@ arc A Y negative_unate B=1" "names B, not a port of gad_inv_x1"
        "arcs without points" "*@ points P Q M1 M2 N1 N2\n" "" "arcs and no '*@ points' line"
    } {
        set d [string map [list $from $to] $good]
        gadtest::expect {$d ne $good} "$what: not planted"
        gadtest::write $dst/char/indep/gad_inv_x1.sp $d
        lassign [gadtest::run -dir $dst tclsh char/indep/run.tcl gad_inv_x1 tt build/x] rc out
        gadtest::expect {$rc == 2 && [string match "*cannot run:*$reason*" $out]} "$what: $out"
    }
    gadtest::write $dst/char/indep/gad_inv_x1.sp [regsub -all -line {^\*@.*$} $good "*"]
    lassign [gadtest::run -dir $dst tclsh char/indep/run.tcl gad_inv_x1 tt build/x] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run:*no '\\*@' line*" $out]} "no directives: $out"
    file delete $dst/char/indep/gad_inv_x1.sp
    lassign [gadtest::run -dir $dst tclsh char/indep/run.tcl gad_inv_x1 tt build/x] rc out
    gadtest::expect {$rc == 2 && [string match "*cannot run: no independent bench for gad_inv_x1 (no char/indep/gad_inv_x1.sp)*" $out]} "no deck: $out"
}
# benchtest::cap_scaled text tag f -> a result text with one capacitance
# copy's step areas (cap_TAG_area_rise, _fall) times f
proc benchtest::cap_scaled {t tag f} {
    foreach e {rise fall} {
        if {![regexp "\ncap_${tag}_area_$e (\\S+)\n" $t -> v]} { error "no cap_${tag}_area_$e" }
        set t [string map [list "\ncap_${tag}_area_$e $v\n" "\ncap_${tag}_area_$e [expr {$v * $f}]\n"] $t]
    }
    return $t
}
gadtest::case "bench ha: each pin's capacitance is the worst (greatest) over its copies, the other input at 0 or at 1, whichever copy is the greater; the least fails" {
    set r [indep::result gad_ha_x1 [gadtest::read $benchtest::ha_res]]
    gadtest::expect {[lsort [indep::decls $r cap]] eq {{A B=0} {A B=1} {B A=0} {B A=1}}} [indep::decls $r cap]
    gadtest::expect {[indep::cap_tag {A B=0}] eq "a_b0" && [indep::cap_tag {A}] eq "a"} "tags"
    # one copy of each pin made 50% greater: first the copies with the other
    # input at 0, then those with it at 1
    foreach big {0 1} {
        set t [benchtest::cap_scaled [gadtest::read $benchtest::ha_res] a_b$big 1.5]
        set t [benchtest::cap_scaled $t b_a$big 1.5]
        lassign [benchtest::ha_lib cap_most$big {} $t] rc out
        gadtest::expect {$rc == 0} "greatest, copies at $big: [benchtest::verdict_line $out]"
        lassign [benchtest::ha_lib cap_least$big {cap_least 1} $t] rc out
        set line [benchtest::verdict_line $out]
        gadtest::expect {$rc == 1 && [string first "tt pin A capacitance:" $line] >= 0 && [string first "tt pin B capacitance:" $line] >= 0} "least, copies at $big: $line"
        gadtest::expect {[llength [split [lindex [split $line \t] 3] \;]] == 2} "another figure failed: $line"
    }
}
