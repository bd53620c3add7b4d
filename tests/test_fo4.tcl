# The FO4 bench (char/fo4/, Gaddra specification §7.1): gad_inv_x1 beside the
# kit's sky130_fd_sc_hd__inv_1 on the same bench and models.  The bench is
# rerun (the kit cell's extraction and both transients from scratch;
# gad_inv_x1's extraction remade by make when out of date) and compared with
# the committed char/fo4/report.md within fo4::tol (1%); the comparison, the
# report's reader, the edge checks and the check of where Magic read the kit
# cell are each tried on planted inputs; and no kit file may be in the
# repository.
source [file join $gadtest::root char fo4 fo4.tcl]

namespace eval fo4test {
    variable dir build/tests/fo4
    variable committed char/fo4/report.md
    variable regen build/fo4/report.md
}
file mkdir $fo4test::dir

# fo4test::with text inv col value -> the report text with one figure of one
# row replaced
proc fo4test::with {text inv col value} {
    set icol [lsearch -exact $fo4::cols $col]
    if {$icol < 1} { error "no column $col" }
    set out {}
    set done 0
    foreach line [split $text \n] {
        if {[string match "| $inv |*" $line]} {
            set cells [lmap c [split [string range $line 1 end-1] |] {string trim $c}]
            lset cells $icol $value
            set line "| [join $cells { | }] |"
            incr done
        }
        lappend out $line
    }
    if {$done != 1} { error "row $inv found $done times" }
    return [join $out \n]
}

# fo4test::check committed regenerated -> {exit-code output} of the command-line check
proc fo4test::check {a b} {
    variable dir
    gadtest::write $dir/a.md $a
    gadtest::write $dir/b.md $b
    return [gadtest::run tclsh char/fo4/fo4.tcl check $dir/a.md $dir/b.md]
}

# ---------------------------------------------------------------- the rerun
gadtest::case "fo4: make fo4 reruns the kit cell's extraction and the bench on both; each figure within 1% of char/fo4/report.md" {
    file delete -force build/fo4 build/kit/$fo4::kit
    lassign [gadtest::run make -j2 fo4] rc out
    gadtest::expect {$rc == 0} $out
    set v [gadtest::read build/fo4/check.txt]
    gadtest::expect {[string match "fo4\t-\tpass\t*" $v]} $v
    # the figures of the rerun, read back, are the ones the report holds
    set r [fo4::parse [gadtest::read $fo4test::regen]]
    foreach inv [list $fo4::gad $fo4::kit] {
        set res [gadtest::read build/fo4/$inv.res]
        foreach c {fall_ps rise_ps mean_ps charge_fC cin_fF} {
            gadtest::expect {abs([dict get $r $inv $c] - [dict get $res $c]) <= 0.0051 * [dict get $res $c]} "$inv $c"
        }
    }
}

gadtest::case "fo4: the kit's inv_1 was read by Magic from \$PDK_ROOT and extracted by signoff/extract.tcl (pex)" {
    set want [file normalize $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag]
    gadtest::expect {[kit::read_from build/kit/$fo4::kit/ext_pex.log $fo4::kit] eq $want} "read from"
    gadtest::expect {[dict get [gadtest::read build/fo4/$fo4::kit.res] read_from] eq $want} "result's read_from"
    set log [gadtest::read build/kit/$fo4::kit/ext_pex.log]
    gadtest::expect {[string match "*Loading \"signoff/extract.tcl\" from command line.*" $log]} "the extraction script"
    set net [gadtest::read build/kit/$fo4::kit/$fo4::kit.pex.spice]
    gadtest::expect {[string match "* NGSPICE file created from $fo4::kit.ext - technology: sky130A*" $net]} "netlist header"
    # R and C, as the project's cells: resistors and capacitors in the netlist
    gadtest::expect {[regexp -line {^R\d+ } $net] && [regexp -line {^C\d+ } $net]} "R and C in the kit cell's netlist"
    # the deck ran the kit's cell from that netlist, and gad_inv_x1 from its own
    set deck [gadtest::read build/fo4/$fo4::kit.sp]
    gadtest::expect {[string match "*.include [file normalize build/kit/$fo4::kit/$fo4::kit.pex.spice]*" $deck]} "kit deck include"
    gadtest::expect {[string match "*Xc a 0 0 vdd vdd y $fo4::kit*" $deck]} "kit pins"
    set deck [gadtest::read build/fo4/$fo4::gad.sp]
    gadtest::expect {[string match "*Xc a y 0 vdd vdd $fo4::gad*" $deck]} "gad pins: VVDD tied to VDD"
    gadtest::expect {[string match "*.lib [file normalize $::env(PDK_ROOT)]/sky130A/libs.tech/combined/sky130.lib.spice tt*" $deck]} "models"
}

gadtest::case "fo4: a kit cell read from anywhere but \$PDK_ROOT, or a log without the line, fails" {
    set log $fo4test::dir/ext.log
    gadtest::write $log "Cell $fo4::kit read from path [file normalize build/kit/$fo4::kit]\n"
    set rc [catch {kit::check_source $fo4::kit $log} e]
    gadtest::expect {$rc && [string match "*was read from*" $e]} $e
    gadtest::write $log "Cell $fo4::kit read from path [file normalize $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hs/mag]\n"
    set rc [catch {kit::check_source $fo4::kit $log} e]
    gadtest::expect {$rc && [string match "*was read from*" $e]} $e
    gadtest::write $log "Extracting $fo4::kit\n"
    set rc [catch {kit::check_source $fo4::kit $log} e]
    gadtest::expect {$rc && [string match "*0 lines*" $e]} $e
    # the right line passes
    gadtest::write $log "Cell $fo4::kit read from path [file normalize $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag]\n"
    gadtest::expect {[kit::check_source $fo4::kit $log] ne ""} "right path"
    # and the project's cell must come from build/, not from the kit
    gadtest::write $log "Cell $fo4::gad read from path [file normalize $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag]\n"
    set rc [catch {kit::check_source $fo4::gad $log} e]
    gadtest::expect {$rc && [string match "*was read from*" $e]} $e
}

# fo4test::kit_files root files -> the files among FILES (relative to ROOT)
# that are kit files: named like a kit cell or model file, or equal byte for
# byte to one of the compared kit cells' files under libs.ref
# (kit::copied_files, char/kit/kit.tcl: inv_1, ha_1, fa_1)
proc fo4test::kit_files {root files} { return [kit::copied_files $root $files] }
gadtest::case "fo4: no kit file is in the repository (by name, and by content against the kit's inv_1, ha_1 and fa_1 files)" {
    set files [split [string trim [exec git -C $gadtest::root ls-files]] \n]
    gadtest::expect {[llength $files] > 50} "git ls-files gave [llength $files] files"
    set bad [fo4test::kit_files $gadtest::root $files]
    gadtest::expect {[llength $bad] == 0} $bad
}
gadtest::case "fo4: the kit-file check finds a kit file by content and by name" {
    # by content: the kit's own inv_1.mag, named where it lies (nothing copied)
    set kmag [file normalize $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag]
    set bad [fo4test::kit_files / [list [string range $kmag 1 end]]]
    gadtest::expect {[llength $bad] == 1 && [string match "*equal to*" [lindex $bad 0]]} $bad
    # by name: a self-written file named like a kit cell
    gadtest::write $fo4test::dir/named/sky130_fd_sc_hd__inv_1.spice "* written by tests/test_fo4.tcl\n"
    set bad [fo4test::kit_files $fo4test::dir named/sky130_fd_sc_hd__inv_1.spice]
    gadtest::expect {[llength $bad] == 1 && [string match "*named like a kit file*" [lindex $bad 0]]} $bad
    # a project file passes
    gadtest::expect {[llength [fo4test::kit_files $gadtest::root char/fo4/fo4.sp]] == 0} "char/fo4/fo4.sp"
}

# ---------------------------------------------------------------- the 1% gate
gadtest::case "fo4: the rerun's report against itself passes" {
    set t [gadtest::read $fo4test::regen]
    lassign [fo4test::check $t $t] rc out
    gadtest::expect {$rc == 0 && [string match "fo4\t-\tpass\t*" $out]} $out
}
foreach inv {gad_inv_x1 sky130_fd_sc_hd__inv_1} {
    foreach col {fall_ps rise_ps mean_ps charge_fC charge_ratio cin_fF} {
        if {$inv eq "sky130_fd_sc_hd__inv_1" && $col eq "charge_ratio"} continue
        gadtest::case "fo4: $inv $col just past 1% (above and below) fails alone; just inside passes" [list apply {{inv col} {
            set t [gadtest::read $fo4test::regen]
            set y [dict get [fo4::parse $t] $inv $col]
            foreach f {1.011 0.989} {
                set c [fo4test::with $t $inv $col [format %.6g [expr {$y * $f}]]]
                set p [fo4::compare $c $t]
                gadtest::expect {[llength $p] == 1 && [string match "$inv $col: *" [lindex $p 0]]} "x$f: $p"
                lassign [fo4test::check $c $t] rc out
                gadtest::expect {$rc == 1 && [string match "fo4\t-\tfail\t$inv $col: *" $out]} "x$f: $out"
            }
            foreach f {1.009 0.991} {
                set c [fo4test::with $t $inv $col [format %.6g [expr {$y * $f}]]]
                gadtest::expect {[llength [fo4::compare $c $t]] == 0} "x$f"
                lassign [fo4test::check $c $t] rc out
                gadtest::expect {$rc == 0} "x$f: $out"
            }
        }} $inv $col]
    }
}

# ---------------------------------------------------------------- a garbled report
foreach {what from to reason} {
    "a figure that is not a number"  "| gad_inv_x1 | "       "| gad_inv_x1 | n/a x"  "is not a positive number"
    "a column renamed"               "| fall_ps |"           "| fall |"              "table header"
    "a row renamed"                  "| gad_inv_x1 |"        "| sky130_fd_sc_hd__inv_2 |" "where gad_inv_x1 was due"
    "no line naming the run"         "Run: `"                "Ran: `"                "no 'Run:' line"
    "a row cut short"                " | 1.000 | "           " | "                   "cells, want"
} {
    gadtest::case "fo4: a garbled report fails ($what)" [list apply {{from to reason} {
        set t [gadtest::read $fo4test::regen]
        set n [string first $from $t]
        gadtest::expect {$n >= 0} "'$from' not in the report"
        set g [string replace $t $n [expr {$n + [string length $from] - 1}] $to]
        foreach {a b} [list $g $t $t $g] {
            lassign [fo4test::check $a $b] rc out
            gadtest::expect {$rc == 1 && [string match "fo4\t-\tfail\t*$reason*" $out]} $out
        }
    }} $from $to $reason]
}
gadtest::case "fo4: a report with its two rows exchanged fails" {
    set t [gadtest::read $fo4test::regen]
    set lines [split $t \n]
    set i [lsearch -glob $lines "| gad_inv_x1 |*"]
    set j [lsearch -glob $lines "| sky130_fd_sc_hd__inv_1 |*"]
    gadtest::expect {$i > 0 && $j == $i + 1} "rows at $i, $j"
    set a [lindex $lines $i]
    lset lines $i [lindex $lines $j]
    lset lines $j $a
    lassign [fo4test::check [join $lines \n] $t] rc out
    gadtest::expect {$rc == 1 && [string match "fo4\t-\tfail\t*where gad_inv_x1 was due*" $out]} $out
}
gadtest::case "fo4: an empty, a missing or a one-row report fails" {
    set t [gadtest::read $fo4test::regen]
    lassign [fo4test::check "" $t] rc out
    gadtest::expect {$rc == 1 && [string match "fo4\t-\tfail\t*" $out]} $out
    lassign [gadtest::run tclsh char/fo4/fo4.tcl check $fo4test::dir/none.md $fo4test::regen] rc out
    gadtest::expect {$rc == 1 && [string match "fo4\t-\tfail\t*no file*" $out]} $out
    set one [join [lsearch -all -inline -not -glob [split $t \n] "| sky130_fd_sc_hd__inv_1 |*"] \n]
    lassign [fo4test::check $one $t] rc out
    gadtest::expect {$rc == 1 && [string match "fo4\t-\tfail\t*3 table lines*" $out]} $out
}
gadtest::case "fo4: the kit row's charge_ratio must be 1.000" {
    set t [gadtest::read $fo4test::regen]
    set c [fo4test::with $t sky130_fd_sc_hd__inv_1 charge_ratio 1.005]
    set rc [catch {fo4::parse $c} e]
    gadtest::expect {$rc && [string match "*charge_ratio*want 1.000*" $e]} $e
}

# ---------------------------------------------------------------- the figures and the report writer
# a measurement dict of the bench (values in ngspice's units) that passes
proc fo4test::meas {args} {
    set V 1.8
    set m [dict create fall 80e-12 rise 130e-12 qsup -1e-12 qin_f -1.2e-14 qin_r 1.2e-14 \
        vn1_a 0 vn2_a $V vn3_a 0 vn4_a $V vleaf_a 0 vn1_b $V vn2_b 0 vn3_b $V vn4_b 0 vleaf_b $V]
    foreach {k v} $args { dict set m $k $v }
    return $m
}
gadtest::case "fo4: the figures from the measurements (mean, charge, input capacitance)" {
    set f [fo4::figures [fo4test::meas] 1.8]
    gadtest::expect {abs([dict get $f mean_ps] - 105.0) < 1e-9} $f
    gadtest::expect {abs([dict get $f charge_fC] - 1000.0) < 1e-9} $f
    gadtest::expect {abs([dict get $f cin_fF] - 12.0 / 1.8) < 1e-9} $f
    # fall and rise kept apart (unequal, both orders)
    set f [fo4::figures [fo4test::meas fall 130e-12 rise 80e-12] 1.8]
    gadtest::expect {abs([dict get $f fall_ps] - 130.0) < 1e-9 && abs([dict get $f rise_ps] - 80.0) < 1e-9} $f
}
foreach {what args reason} {
    "a chain node short of its rail at a window's end"  {vn3_a 0.05}        "not whole in its window"
    "a leaf short of its rail at a window's end"        {vleaf_b 1.75}      "not whole in its window"
    "the input charges of the two edges 1.1% apart"     {qin_r 1.2132e-14}  "not within 1%"
    "the supply charge of the wrong sign"               {qsup 1e-12}        "not positive"
    "a negative stage delay"                            {rise -1e-12}       "not both positive"
} {
    gadtest::case "fo4: the bench's figures fail on $what" [list apply {{args reason} {
        set rc [catch {fo4::figures [fo4test::meas {*}$args] 1.8} e]
        gadtest::expect {$rc && [string match "*$reason*" $e]} $e
    }} $args $reason]
}
gadtest::case "fo4: the input charges 0.9% apart pass" {
    fo4::figures [fo4test::meas qin_r 1.2108e-14] 1.8
}
gadtest::case "fo4: the charge ratio is the project's over the kit's, and the rows cannot be exchanged" {
    set g [dict create cell gad_inv_x1 fall_ps 80 rise_ps 130 mean_ps 105 charge_fC 900 cin_fF 6]
    set k [dict create cell sky130_fd_sc_hd__inv_1 fall_ps 90 rise_ps 140 mean_ps 115 charge_fC 400 cin_fF 2.5]
    set r [fo4::parse [fo4::report $g $k]]
    gadtest::expect {[dict get $r gad_inv_x1 charge_ratio] == 2.25} $r
    set r [fo4::parse [fo4::report [dict replace $g charge_fC 300] $k]]
    gadtest::expect {[dict get $r gad_inv_x1 charge_ratio] == 0.75} $r
    set rc [catch {fo4::report $k $g} e]
    gadtest::expect {$rc && [string match "*where gad_inv_x1 was due*" $e]} $e
}
gadtest::case "fo4: a cell port with no place on the bench fails" {
    gadtest::expect {[fo4::pins x {A Y VGND VNB VPB VPWR}] eq {a y 0 0 vdd vdd}} "kit order"
    set rc [catch {fo4::pins x {A Y VGND VVDD SLEEP}} e]
    gadtest::expect {$rc && [string match "*port 'SLEEP'*" $e]} $e
    set rc [catch {fo4::pins x {A VGND VVDD}} e]
    gadtest::expect {$rc && [string match "*no port maps to 'y'*" $e]} $e
}

# ---------------------------------------------------------------- §5.6 what-if of the ELT's W
# char/fo4/whatif.tcl: the copy of gad_inv_x1's extracted netlist with the
# ELT procedure's W.  The runs themselves (make fo4-whatif, about a minute)
# are not made here; the copy, its label and its refusals are.
source [file join $gadtest::root char fo4 whatif.tcl]
gadtest::case "fo4 what-if: the copy differs from Magic's netlist in the ELT's w alone, set to elt::square_w of the drawn ring, and says it is a what-if" {
    set pex build/gad_inv_x1/gad_inv_x1.pex.spice
    set out $fo4test::dir/whatif.spice
    lassign [gadtest::run tclsh char/fo4/whatif.tcl netlist $pex $out] rc msg
    gadtest::expect {$rc == 0 && [string match "whatif\tgad_inv_x1\tpass\t*" $msg]} $msg
    set a [split [gadtest::read $pex] \n]
    set b [split [gadtest::read $out] \n]
    set head [lrange $b 0 3]
    gadtest::expect {[string match "* WHAT-IF COPY, NOT A PROJECT NETLIST: *" [lindex $head 0]]} [lindex $head 0]
    gadtest::expect {[string match "*Never fed to LVS or to the Liberty.*" [join $head]]} $head
    set b [lrange $b 4 end]
    gadtest::expect {[llength $a] == [llength $b]} "line counts [llength $a], [llength $b]"
    set d [dict create din [gad::F elt_din_x1] L [gad::F elt_l] arm [gad::F elt_arm]]
    set W [elt::square_w [dict get $d din] [dict get $d L] [dict get $d arm]]
    set ndiff 0
    foreach x $a y $b {
        if {$x eq $y} continue
        incr ndiff
        gadtest::expect {[string match "*sky130_fd_pr__nfet_01v8 *" $y]} $y
        regexp {\mw=([0-9.]+)} $x -> wx
        regexp {\mw=([0-9.]+)} $y -> wy
        gadtest::expect {abs($wx - [whatif::cdl_nfet_w]) < 1e-9 && abs($wy - $W) < 1e-4} "$wx $wy $W"
        gadtest::expect {[regsub {\mw=[0-9.]+} $x w=X] eq [regsub {\mw=[0-9.]+} $y w=X]} "$x | $y"
    }
    gadtest::expect {$ndiff <= 1} "$ndiff lines differ"
}
# fo4test::nfet_edit field delta text -> the netlist TEXT with the one nfet_01v8
# line's w or l moved by delta (um)
proc fo4test::nfet_edit {field delta text} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines {sky130_fd_pr__nfet_01v8 }]
    if {$i < 0} { error "no nfet_01v8 line" }
    set line [lindex $lines $i]
    if {![regexp "\\m$field=(\[0-9.\]+)" $line -> v]} { error "no $field= in $line" }
    regsub "\\m$field=\[0-9.\]+" $line "$field=[format %.4f [expr {$v + $delta}]]" line
    lset lines $i $line
    return [join $lines \n]
}
foreach {what edit reason} {
    "a second nfet_01v8"          {string map {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__nfet_01v8}}  "nfet_01v8 lines in the netlist, want one"
    "no nfet_01v8"                {string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt}}  "0 nfet_01v8 lines"
    "an ELT w 1 nm off the CDL's" {fo4test::nfet_edit w 0.001}   "the CDL's (Magic's W)"
    "an ELT l other than elt_l"   {fo4test::nfet_edit l 0.03}    "the figure elt_l"
} {
    gadtest::case "fo4 what-if: the copy is refused for $what" [list apply {{edit reason} {
        set pex [gadtest::read build/gad_inv_x1/gad_inv_x1.pex.spice]
        set planted [{*}$edit $pex]
        gadtest::expect {$planted ne $pex} "the edit changed nothing"
        set bad $fo4test::dir/whatif_bad.spice
        gadtest::write $bad $planted
        file delete -force $fo4test::dir/whatif_out.spice
        lassign [gadtest::run tclsh char/fo4/whatif.tcl netlist $bad $fo4test::dir/whatif_out.spice] rc msg
        gadtest::expect {$rc == 1 && [string match "whatif\tgad_inv_x1\tfail\t*$reason*" $msg]} $msg
        gadtest::expect {![file exists $fo4test::dir/whatif_out.spice]} "an output was written"
    }} $edit $reason]
}
gadtest::case "fo4 what-if: the copy is refused when the ring's figures do not give Magic's extracted W (elt::magic_w)" {
    # in this test process only: elt_din_x1 one grid step off the drawn ring
    set was [dict get $gad::figs elt_din_x1]
    gad::fig elt_din_x1 [format %.2f [expr {[gad::F elt_din_x1] + 0.01}]] um "a planted value of tests/test_fo4.tcl"
    set rc [catch {whatif::write_netlist build/gad_inv_x1/gad_inv_x1.pex.spice $fo4test::dir/whatif_fig.spice} e]
    dict set gad::figs elt_din_x1 $was
    gadtest::expect {$rc && [string match "*elt::magic_w square*do not describe the drawn ring*" $e]} $e
    # the figure as drawn passes
    whatif::write_netlist build/gad_inv_x1/gad_inv_x1.pex.spice $fo4test::dir/whatif_fig.spice
}
gadtest::case "fo4 what-if: the sweep refuses a netlist that is not labelled a what-if" {
    lassign [gadtest::run tclsh char/fo4/whatif.tcl lib build/gad_inv_x1/gad_inv_x1.pex.spice build/char/shape_tt.data $fo4test::dir/w.data] rc msg
    gadtest::expect {$rc == 1 && [string match "*is not a what-if netlist*" $msg]} $msg
}
gadtest::case "fo4 what-if: no file but char/fo4, char/char.mk, this test and the Markdown documents names the what-if (no LVS or Liberty rule reads it)" {
    set hits [split [string trim [lindex [gadtest::run git grep -l -i whatif] 1]] \n]
    foreach h $hits {
        gadtest::expect {[string match char/fo4/* $h] || [string match *.md $h] || $h in {char/char.mk tests/test_fo4.tcl}} $h
    }
    set mk [gadtest::read char/char.mk]
    gadtest::expect {[regexp -all -nocase {whatif} $mk] <= 1} "char/char.mk names the what-if more than in its include comment"
}

# ------------------------------------------------ the FO4 bench against the tt Liberty
# An independent figure for the FO4 bench's delays: the characterizer's tt
# Liberty (its own bench and edges) interpolated at the FO4 stage's load,
# four input capacitances of the Liberty's pin A, and at the input slew
# that the same tables give for a chain of such stages (iterated until it
# settles).  The Liberty's load is a fixed capacitor and the FO4 bench's a
# real inverter's gate, so they agree only to fo4test::lib_tol; that still
# catches a factor of 2, a swapped edge (rise over fall is 1.56 here) and
# a table read for the wrong edge.
source [file join $gadtest::root char libparse.tcl]
namespace eval fo4test { variable lib_tol 0.15 }
# fo4test::bilinear TABLE slew load -> bilinear interpolation of a
# {index_1 index_2 rows} table, extrapolated from the end segments
proc fo4test::bilinear {tab s l} {
    lassign $tab i1 i2 rows
    set r 0; while {$r < [llength $i1] - 2 && $s > [lindex $i1 [expr {$r + 1}]]} { incr r }
    set c 0; while {$c < [llength $i2] - 2 && $l > [lindex $i2 [expr {$c + 1}]]} { incr c }
    set u [expr {($s - [lindex $i1 $r]) / ([lindex $i1 [expr {$r + 1}]] - [lindex $i1 $r])}]
    set v [expr {($l - [lindex $i2 $c]) / ([lindex $i2 [expr {$c + 1}]] - [lindex $i2 $c])}]
    set a [lindex $rows $r $c];                 set b [lindex $rows $r [expr {$c + 1}]]
    set d [lindex $rows [expr {$r + 1}] $c];    set e [lindex $rows [expr {$r + 1}] [expr {$c + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $d + $u * $v * $e}]
}
# fo4test::lib_fo4 LIBTEXT -> {fall_ps rise_ps} of gad_inv_x1 in a chain of
# FO4 stages, from the Liberty's tables
proc fo4test::lib_fo4 {text} {
    set figs [libparse::parse $text]
    set cell [lindex [libparse::find $figs *cell(gad_inv_x1)#1] 0]
    set cap [libparse::get $figs $cell/pin(A)#1/capacitance#1]
    set tm $cell/pin(Y)#1/timing()#1
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set keys [libparse::find $figs $tm/$k\(*)#1]
        if {[llength $keys] != 1} { error "gad_inv_x1's Y timing has [llength $keys] $k tables" }
        set t($k) [libparse::table $figs [lindex $keys 0]]
    }
    set load [expr {4.0 * $cap}]
    set sr 0.05; set sf 0.05
    for {set i 0} {$i < 50} {incr i} {
        set nr [bilinear $t(rise_transition) $sf $load]
        set nf [bilinear $t(fall_transition) $sr $load]
        set done [expr {abs($nr - $sr) < 1e-6 && abs($nf - $sf) < 1e-6}]
        set sr $nr; set sf $nf
        if {$done} break
    }
    if {!$done} { error "the FO4 slew did not settle in 50 steps" }
    return [list [expr {1000.0 * [bilinear $t(cell_fall) $sr $load]}] [expr {1000.0 * [bilinear $t(cell_rise) $sf $load]}]]
}
# fo4test::lib_problems {fall rise} {lib_fall lib_rise} -> problems
proc fo4test::lib_problems {bench lib} {
    variable lib_tol
    set p {}
    foreach what {fall rise} b $bench l $lib {
        if {abs($b - $l) > $lib_tol * $l} { lappend p [format "%s %.2f ps against the Liberty's %.2f ps: more than %g%%" $what $b $l [expr {100 * $lib_tol}]] }
    }
    return $p
}
proc fo4test::bench_fo4 {text} {
    if {![regexp -line {^\| gad_inv_x1 \| ([-+0-9.eE]+) \| ([-+0-9.eE]+) \|} $text -> f r]} { error "no gad_inv_x1 row in the FO4 report" }
    return [list $f $r]
}
gadtest::case "fo4 cross-bench: gad_inv_x1's FO4 fall and rise lie within 15% of the tt Liberty's at four input capacitances and the chain's slew" {
    set b [fo4test::bench_fo4 [gadtest::read char/fo4/report.md]]
    set l [fo4test::lib_fo4 [gadtest::read lib/gaddra__tt_025C_1v80.lib]]
    set p [fo4test::lib_problems $b $l]
    gadtest::expect {[llength $p] == 0} "bench $b, Liberty $l: $p"
}
gadtest::case "fo4 cross-bench: each edge 16% off the Liberty fails alone, 14% off passes, either side; swapped edges or a doubled delay fail" {
    set l [fo4test::lib_fo4 [gadtest::read lib/gaddra__tt_025C_1v80.lib]]
    lassign $l lf lr
    foreach k {0 1} what {fall rise} {
        foreach f {1.16 0.84} {
            set b [lreplace $l $k $k [expr {[lindex $l $k] * $f}]]
            set p [fo4test::lib_problems $b $l]
            gadtest::expect {[llength $p] == 1 && [string match "$what *" [lindex $p 0]]} "$what x $f: $p"
        }
        foreach f {1.14 0.86} {
            set b [lreplace $l $k $k [expr {[lindex $l $k] * $f}]]
            gadtest::expect {[llength [fo4test::lib_problems $b $l]] == 0} "$what x $f"
        }
    }
    gadtest::expect {[llength [fo4test::lib_problems [list $lr $lf] $l]] == 2} "swapped edges"
    gadtest::expect {[llength [fo4test::lib_problems [list [expr {2 * $lf}] $lr] $l]] == 1} "fall doubled"
}
gadtest::case "fo4 cross-bench: a Liberty without the tables, or a report without the row, cannot be read" {
    set t [gadtest::read lib/gaddra__tt_025C_1v80.lib]
    # gad_inv_x1's cell_fall table renamed (the first one after its cell line)
    set i [string first "cell (gad_inv_x1)" $t]
    gadtest::expect {$i >= 0} "no gad_inv_x1 cell"
    set cut [regsub -start $i {cell_fall \(gad_delay_5x5\) \{} $t "cell_fallx (gad_delay_5x5) \{" t2]
    gadtest::expect {$cut == 1} "planted change"
    set rc [catch {fo4test::lib_fo4 $t2} e]
    gadtest::expect {$rc && [string match "*0 cell_fall tables*" $e]} $e
    set rc [catch {fo4test::bench_fo4 "| sky130_fd_sc_hd__inv_1 | 1 | 2 |"} e]
    gadtest::expect {$rc && [string match "*no gad_inv_x1 row*" $e]} $e
}
