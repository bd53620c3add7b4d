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
    foreach lf {corners.txt gad_inv_x1/sim.txt gad_gr/sim.txt libcheck_tt.txt libcheck_ss.txt verilog.txt
               libread.txt indep/gad_inv_x1.txt indep/gad_gr.txt} {
        gadtest::expect {[chartest::verdict [gadtest::read build/char/$lf]] eq "pass"} "build/char/$lf"
    }
    # the reports (not each verdict line) say what was not simulated
    set note "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."
    foreach lf {gad_inv_x1/sim.txt gad_gr/sim.txt libread.txt} {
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
        foreach deck [list build/char/gad_inv_x1/sim/work_$c/sim_$c.sp build/char/gad_inv_x1/work_$c/sweep_$c.sp \
                          build/char/work_shape_$c/shape_$c.sp] {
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
    foreach t {openroad yosys} q [lrange $p 1 2] {
        gadtest::expect {$q eq "gaddra__tt_025C_1v80.lib $t read 1 cell(s), char/cells.tcl holds 2"} $why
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
    set a $chartest::ref; dict set a $tk {str positive_unate}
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
gadtest::case "bench: the committed Liberty agrees with the independent bench at tt and ss" {
    foreach c {gad_inv_x1 gad_gr} {
        gadtest::expect {[chartest::verdict [gadtest::read build/char/indep/$c.txt]] eq "pass"} [gadtest::read build/char/indep/$c.txt]
    }
}
gadtest::case "bench: the bench's deck shares no code with the characterizer" {
    foreach lf {char/indep/run.tcl char/indep/compare.tcl} {
        set t [gadtest::read $lf]
        gadtest::expect {![regexp {common\.tcl|characterize\.tcl|char::ngspice|char_edge} [regsub -all {(?n)^\s*#.*$} $t ""]]} $lf
    }
}
proc chartest::bench {dst} {
    set args {}
    foreach k {tt ss} { lappend args $dst/[set ::chartest::$k] build/char/indep/gad_inv_x1_$k.res }
    return [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 {*}$args]
}
foreach {patch what why} {
    d4_liberty_delay_halved "cell_fall at P halved (D4)" "tt cell_fall at P:"
    d4_indep_cell_fall_doubled_ss "ss cell_fall at P doubled" "ss cell_fall at P:"
    d4_indep_rise_fall_swapped "cell_rise and cell_fall swapped" "tt cell_rise at P:"
    d4_indep_transition_swapped "rise and fall transition swapped" "tt rise_transition at P:"
    d4_indep_power_swapped "rise and fall power swapped" "tt rise_power at P:"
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
            set line [lindex [split $out \n] 0]
            gadtest::expect {![string match "*tt *" $line]} $line
        }
    }} $patch $why]
}
gadtest::case "bench: every d4 patch applies to the committed files" {
    foreach p [glob tests/patches/d4_*.patch] {
        gadtest::expect {[string match "Deliberate test bug*" [gadtest::read $p]]} "$p: first line"
        lassign [gadtest::run patch -p1 --dry-run -i $p] rc out
        gadtest::expect {$rc == 0} "$p: $out (run tclsh char/d4_patches.tcl after make lib-update)"
    }
}
foreach {what ind lib verdict} {
    "a 100 ps delay 5.1% high (5% is the larger bound)" 0.1 0.1051 fail
    "a 100 ps delay 4.9% high" 0.1 0.1049 pass
    "a 100 ps delay 5.1% low" 0.1 0.0949 fail
    "a 20 ps delay 2.1 ps high (2 ps is the larger bound)" 0.02 0.0221 fail
    "a 20 ps delay 1.9 ps high" 0.02 0.0219 pass
} {
    gadtest::case "bench: $what [expr {$verdict eq "fail" ? "fails" : "passes"}]" [list apply {{ind lib verdict} {
        set indep::problems {}
        indep::near tt "test delay" $lib $ind 0.05 0.002
        gadtest::expect {($verdict eq "fail") == ([llength $indep::problems] == 1)} $indep::problems
        set indep::problems {}
    }} $ind $lib $verdict]
}
gadtest::case "bench: the bound is the larger of 5% and 2 ps in either order" {
    gadtest::expect {abs([indep::bound 0.02 0.05 0.002] - 0.002) < 1e-12} "2 ps larger"
    gadtest::expect {abs([indep::bound 0.1 0.05 0.002] - 0.005) < 1e-12} "5% larger"
    gadtest::expect {abs([indep::bound -0.1 0.05 0.002] - 0.005) < 1e-12} "negative"
}
gadtest::case "bench: a garbled, truncated or missing result, or one of another corner, fails" {
    set r [gadtest::read build/char/indep/gad_inv_x1_tt.res]
    set l [gadtest::read $chartest::tt]
    set indep::problems {}
    gadtest::expect {[catch {indep::check gad_inv_x1 $l "$r\nthis is not a result\n"}]} "garbled"
    gadtest::expect {[catch {indep::check gad_inv_x1 $l [regsub {\np_cell_fall [^\n]*} $r ""]}]} "missing measurement"
    gadtest::expect {[catch {indep::check gad_inv_x1 $l [string range $r 0 60]}]} "truncated"
    gadtest::expect {[catch {indep::check gad_inv_x1 $l [gadtest::read build/char/indep/gad_inv_x1_ss.res]}]} "corner"
    gadtest::expect {[catch {indep::check gad_gr $l $r}]} "cell"
    set indep::problems {}
    lassign [gadtest::run tclsh char/indep/compare.tcl gad_inv_x1 $chartest::tt build/char/indep/no_such.res] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*missing*" $out]} $out
}
gadtest::case "bench: a driver load that missed its input transition fails" {
    set r [gadtest::read build/char/indep/gad_inv_x1_tt.res]
    set l [gadtest::read $chartest::tt]
    set indep::problems {}
    gadtest::expect {[catch {indep::check gad_inv_x1 $l [regsub {\np_in_rise (\S+)} $r "\np_in_rise 1.25e-10"]}]} "edge off by 2%"
    gadtest::expect {[catch {indep::check gad_inv_x1 $l [regsub {\ncd_qr (\S+)} $r "\ncd_qr -1e-15"]}]} "negative driver load"
    set indep::problems {}
}
gadtest::case "bench: without ngspice on PATH the bench fails" {
    lassign [gadtest::run env PATH=/usr/bin/nonexistent [info nameofexecutable] char/indep/run.tcl gad_inv_x1 tt build/char/tests/nopath] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*ngspice*" $out]} $out
}
