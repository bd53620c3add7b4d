# Tests of the radiation-hardening geometry check (Gaddra specification
# §5.5, rules RH.1-RH.4; signoff/rhbd.py, signoff/RHBD.md):
#   * the real cells, the abutment array and the routed block pass
#     (make CELL=<cell> rhbd, make signoff-rhbd in the working tree);
#   * planted faults, each a patch in tests/patches/ applied to a copy
#     (gadtest::copy, build/copies/rhbd_*) in which only the one cell's GDS
#     is built, each caught by its named rule and by no other;
#   * hand-made layouts from tests/cases/rhbd/gen_case.py (build/test_rhbd/);
#   * missing, empty and garbled GDS files: "cannot run", exit 2.
# Total-dose behaviour was not simulated; no radiation or silicon results
# are claimed.
source [file join $gadtest::root tech figures.tcl]

namespace eval rht {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable out [file join $gadtest::root build test_rhbd]
    variable rules {RH.1 RH.2 RH.3 RH.4}
}
file mkdir $rht::out

# rht::fired REPORT_TEXT -> sorted list of the rules with a violation line
proc rht::fired {text} {
    set r {}
    foreach l [split $text \n] {
        if {[regexp {^(RH\.[0-9])\t} $l -> rule]} { lappend r $rule }
    }
    return [lsort -unique $r]
}

# rht::check NAME GDS -> {exit-code verdict-output report-text}
proc rht::check {name gds} {
    variable python; variable out
    set rep [file join $out $name.report.txt]
    file delete -force $rep
    lassign [gadtest::run $python signoff/rhbd.py $name $gds $rep] rc o
    # Tcl's exec adds this line to the output of a non-zero exit
    regsub {\n?child process exited abnormally$} $o {} o
    set text [expr {[file exists $rep] ? [gadtest::read $rep] : ""}]
    return [list $rc $o $text]
}

# rht::verdict_ok OUTPUT NAME RESULT -> asserts one verdict line of 4 fields
proc rht::verdict_ok {o name result} {
    set lines [split [string trim $o] \n]
    gadtest::expect {[llength $lines] == 1} "not one verdict line: $o"
    set f [split [lindex $lines 0] \t]
    gadtest::expect {[llength $f] == 4} "verdict line has [llength $f] fields: $o"
    gadtest::expect {[lindex $f 0] eq "rhbd" && [lindex $f 1] eq $name && [lindex $f 2] eq $result} $o
}

# rht::only RC OUT REPORT RULE WHAT -- failed (exit 1) on RULE and no other
# rule, with WHAT (a glob) in one of RULE's violation lines
proc rht::only {rc o text rule what} {
    gadtest::expect {$rc == 1} "exit $rc, not 1: $o"
    gadtest::expect {[string match "rhbd\t*\tfail\t*$rule*" $o]} $o
    set f [fired $text]
    gadtest::expect {$f eq [list $rule]} "rules fired: {$f}, expected {$rule} only:\n$text"
    set hit 0
    foreach l [split $text \n] {
        if {[string match "$rule\t*" $l] && [string match $what $l]} { set hit 1 }
    }
    gadtest::expect {$hit} "no $rule line matching '$what':\n$text"
}

# rht::copy NAME PATCH -> {exit-code output report-text} of
# `make CELL=gad_inv_x1 rhbd` in a fresh copy with PATCH applied
proc rht::copy {name patch} {
    set dir [gadtest::copy rhbd_$name $patch]
    lassign [gadtest::run -dir $dir make CELL=gad_inv_x1 layout] rc o
    if {$rc} { error "the copy's layout did not build (exit $rc):\n[string range $o end-1500 end]" }
    lassign [gadtest::run -dir $dir make CELL=gad_inv_x1 rhbd] rc o
    set rep [file join $dir build rhbd gad_inv_x1 report.txt]
    set text [expr {[file exists $rep] ? [gadtest::read $rep] : ""}]
    set v [file join $dir build rhbd gad_inv_x1 verdict.txt]
    set line [expr {[file exists $v] ? [string trim [gadtest::read $v]] : ""}]
    # make exits 2 when its recipe fails; the check's own code is in the verdict
    set code [expr {[string match "*\tpass\t*" $line] ? 0 : ($line ne "" ? 1 : 2)}]
    return [list $code $line $text $o]
}

# rht::gen CASE -> path of a hand-made GDS from tests/cases/rhbd/gen_case.py
proc rht::gen {case} {
    variable python; variable out
    set gds [file join $out $case.gds]
    lassign [gadtest::run $python tests/cases/rhbd/gen_case.py $case $gds \
                 [gad::F gr_width] [gad::F gr_pitch] [gad::F gr_top_pitch] [gad::F site_width]] rc o
    if {$rc} { error "gen_case.py $case failed: $o" }
    return $gds
}

# rht::side TEXT PREFIX -> the "side" line of the report whose side starts with PREFIX
proc rht::side {text prefix} {
    foreach l [split $text \n] {
        if {[string match "side\t$prefix*" $l]} { return $l }
    }
    error "no side line '$prefix' in:\n$text"
}

# ---------------------------------------------------------------- the real layouts
gadtest::case "rhbd: gad_inv_x1 as drawn passes, each ring side at its pitch" {
    lassign [gadtest::run make CELL=gad_inv_x1 rhbd] rc o
    gadtest::expect {$rc == 0} $o
    set line [string trim [gadtest::read build/rhbd/gad_inv_x1/verdict.txt]]
    rht::verdict_ok $line gad_inv_x1 pass
    set text [gadtest::read build/rhbd/gad_inv_x1/report.txt]
    gadtest::expect {[rht::fired $text] eq {}} $text
    gadtest::expect {[string match "*# ring gate regions: 1\n*" $text]} $text
    gadtest::expect {[string match "*# contacted ring sides: 4\n*" $text]} $text
    # the strips are drawn at their pitch: the greatest gap equals it
    foreach {side fig} {left gr_pitch right gr_pitch top gr_top_pitch bottom site_width} {
        set l [rht::side $text "$side strip"]
        set g [format %.3f [gad::F $fig]]
        gadtest::expect {[string match "*\tgreatest gap $g um\tpitch $g um" $l]} "$side: $l"
    }
    gadtest::expect {[string match "*bottom strip (on the VGND rail)*" $text]} $text
}

gadtest::case "rhbd: gad_gr as drawn passes (no nMOS)" {
    lassign [gadtest::run make CELL=gad_gr rhbd] rc o
    gadtest::expect {$rc == 0} $o
    rht::verdict_ok [string trim [gadtest::read build/rhbd/gad_gr/verdict.txt]] gad_gr pass
}

gadtest::case "rhbd: signoff-rhbd passes on every cell, the abutment array and the routed block" {
    lassign [gadtest::run make signoff-rhbd] rc o
    gadtest::expect {$rc == 0} [string range $o end-3000 end]
    set lines [split [string trim [gadtest::read build/rhbd/signoff-rhbd.txt]] \n]
    set names [concat [gadtest::cells] abut gad_block]
    gadtest::expect {[llength $lines] == [llength $names]} $lines
    foreach l $lines name $names {
        rht::verdict_ok $l $name pass
    }
    # every logic cell of the array (its count from signoff/arrays.tcl's
    # .inst file) has its guard ring found and its four sides checked
    set ninv 0
    foreach c [gadtest::cells logic] {
        set k {}
        foreach l [split [gadtest::read build/drc/abut/abut.inst] \n] {
            if {[regexp "^inst\t$c\t(\[0-9\]+)\$" $l -> n]} { set k $n }
        }
        gadtest::expect {$k ne {} && $k > 0} "no $c count in build/drc/abut/abut.inst"
        if {$k ne {}} { incr ninv $k }
    }
    set a [gadtest::read build/rhbd/abut/report.txt]
    gadtest::expect {[string match "*# guard rings around nMOS: $ninv\n*" $a]} $a
    gadtest::expect {[string match "*# contacted ring sides: [expr {4 * $ninv}]\n*" $a]} $a
    set b [gadtest::read build/rhbd/gad_block/report.txt]
    regexp {# guard rings around nMOS: ([0-9]+)} $b -> nb
    regexp {# n-diffusion islands with a gate: ([0-9]+)} $b -> ni
    gadtest::expect {$nb > 0 && $nb == $ni} "block: $nb rings for $ni islands"
}

# ---------------------------------------------------------------- planted faults (patches)
gadtest::case "rhbd: the rh*.patch files apply with fuzz 0 and no offset" {
    set n 0
    foreach p [lsort [glob tests/patches/rh*.patch]] {
        lassign [gadtest::run patch -p1 --dry-run --fuzz=0 -i $p] rc o
        gadtest::expect {$rc == 0} "$p: $o"
        gadtest::expect {![regexp -nocase {offset|fuzz} $o]} "$p: $o"
        set head [lindex [split [gadtest::read $p] \n] 0]
        gadtest::expect {[string match "Deliberate test bug*" $head]} "$p: $head"
        incr n
    }
    gadtest::expect {$n == 8} "$n rh patches"
}

foreach {name patch rule what} {
    rect_nfet  rh1_rect_nfet.patch         RH.1 "*runs from one terminal to another*"
    f3         f3_elt_ring_opened.patch    RH.1 "*not a closed ring*"
    strip_gap  rh3_strip_gap.patch         RH.3 "*not inside a closed p+ tap ring*"
    contact    rh3_contact_removed.patch   RH.3 "*left strip: neighbouring contacts 0.680 um apart*"
    side_over  rh3_side_pitch_over.patch   RH.3 "*left strip: neighbouring contacts 0.345 um apart*"
    rail_over  rh3_rail_pitch_over.patch   RH.3 "*bottom strip (on the VGND rail): neighbouring contacts 0.465 um apart*"
    li1_met2   rh3_li1_to_met2.patch       RH.3 "*left strip: no licon contacted to VGND through li1*"
    nwell      rh4_nwell_in_ring.patch     RH.4 "*n-well inside a guard ring's hole*"
    pdiff      rh4_pdiff_in_ring.patch     RH.4 "*p-diffusion inside a guard ring's hole*"
} {
    gadtest::case "rhbd: a copy with $patch fails on $rule alone" [list apply {{name patch rule what} {
        lassign [rht::copy $name $patch] code line text o
        gadtest::expect {$code == 1} "verdict '$line' (make: [string range $o end-800 end])"
        gadtest::expect {[string match "*could not decide*" $o] == 0} $o
        rht::only 1 $line $text $rule $what
    }} $name $patch $rule $what]
}

gadtest::case "rhbd: a copy with rh3_side_pitch_over.patch fails on both side strips, nothing else" {
    set text [lindex [rht::copy side_over2 rh3_side_pitch_over.patch] 2]
    foreach side {left right} {
        gadtest::expect {[string match "*greatest gap 0.345 um\tpitch 0.340 um" [rht::side $text "$side strip"]]} $text
    }
    foreach {side fig} {top gr_top_pitch bottom site_width} {
        set g [format %.3f [gad::F $fig]]
        gadtest::expect {[string match "*greatest gap $g um\tpitch $g um" [rht::side $text "$side strip"]]} $text
    }
    set n 0
    foreach l [split $text \n] { if {[string match "RH.3\t*" $l]} { incr n } }
    gadtest::expect {$n == 10} "expected 5 gaps on each of 2 strips, got $n:\n$text"
}

# ---------------------------------------------------------------- hand-made layouts
gadtest::case "rhbd: a hand-made cell with every strip at its pitch passes" {
    lassign [rht::check good [rht::gen good]] rc o text
    gadtest::expect {$rc == 0} $o
    rht::verdict_ok $o good pass
}
gadtest::case "rhbd: nested ring gates on one diffusion (a series stack) pass" {
    lassign [rht::check nested [rht::gen nested]] rc o text
    gadtest::expect {$rc == 0} $o
    gadtest::expect {[string match "*# ring gate regions: 2\n*" $text]} $text
}
gadtest::case "rhbd: a ring gate whose hole holds no diffusion fails on RH.2 alone" {
    lassign [rht::check no_inner [rht::gen no_inner]] rc o text
    rht::only $rc $o $text RH.2 "*hole holds no diffusion*"
}
# the missing contact low and high on the same strip: the gap is found and
# placed in both orders
foreach {case y} {gap_low 0.680 gap_high 1.700} {
    gadtest::case "rhbd: a contact left out of the left strip ($case) fails at y $y um" [list apply {{case y} {
        lassign [rht::check $case [rht::gen $case]] rc o text
        rht::only $rc $o $text RH.3 "RH.3\t0.000, $y um\t*left strip: neighbouring contacts 0.680 um apart*"
        gadtest::expect {[string match "*greatest gap 0.680 um*" [rht::side $text "left strip"]]} $text
    }} $case $y]
}
gadtest::case "rhbd: first side contact exactly gr_pitch from the corner passes" {
    lassign [rht::check end_at [rht::gen end_at]] rc o text
    gadtest::expect {$rc == 0} $o
}
gadtest::case "rhbd: first side contact one grid step past gr_pitch from the corner fails on RH.3" {
    lassign [rht::check end_over [rht::gen end_over]] rc o text
    rht::only $rc $o $text RH.3 "*left strip: corner to first contact [format %.3f [expr {[gad::F gr_pitch] + 0.005}]] um*"
}
gadtest::case "rhbd: last side contact exactly gr_pitch below the top corner passes" {
    lassign [rht::check end_top_at [rht::gen end_top_at]] rc o text
    gadtest::expect {$rc == 0} $o
}
gadtest::case "rhbd: last side contact one grid step past gr_pitch below the top corner fails on RH.3" {
    lassign [rht::check end_top_over [rht::gen end_top_over]] rc o text
    rht::only $rc $o $text RH.3 "*left strip: last contact to corner [format %.3f [expr {[gad::F gr_pitch] + 0.005}]] um*"
}
gadtest::case "rhbd: bottom (rail) strip at the site pitch from the corner passes" {
    lassign [rht::check rail_at [rht::gen rail_at]] rc o text
    gadtest::expect {$rc == 0} $o
}
gadtest::case "rhbd: bottom (rail) strip one grid step past the site pitch fails on RH.3" {
    lassign [rht::check rail_over [rht::gen rail_over]] rc o text
    rht::only $rc $o $text RH.3 "*bottom strip (on the VGND rail): neighbouring contacts*"
}
gadtest::case "rhbd: top strip at gr_top_pitch passes" {
    lassign [rht::check top_at [rht::gen top_at]] rc o text
    gadtest::expect {$rc == 0} $o
    set g [format %.3f [gad::F gr_top_pitch]]
    gadtest::expect {[string match "*greatest gap $g um*" [rht::side $text "top strip"]]} $text
}
gadtest::case "rhbd: top strip one grid step past gr_top_pitch fails on RH.3" {
    lassign [rht::check top_over [rht::gen top_over]] rc o text
    rht::only $rc $o $text RH.3 "*top strip: neighbouring contacts*"
}
gadtest::case "rhbd: top strip at the site pitch fails (only the rail strip has the site pitch)" {
    lassign [rht::check top_site [rht::gen top_site]] rc o text
    rht::only $rc $o $text RH.3 "*top strip: neighbouring contacts [format %.3f [gad::F site_width]] um apart*"
}
gadtest::case "rhbd: a layout without a VGND text fails on RH.3 on every side" {
    lassign [rht::check no_label [rht::gen no_label]] rc o text
    rht::only $rc $o $text RH.3 "*no VGND text in the layout*"
    set n 0
    foreach l [split $text \n] { if {[string match "RH.3\t*no licon contacted*" $l]} { incr n } }
    gadtest::expect {$n == 4} $text
}

# ---------------------------------------------------------------- cannot run
gadtest::case "rhbd: a missing GDS cannot run (exit 2)" {
    lassign [rht::check missing [file join $rht::out no_such.gds]] rc o text
    gadtest::expect {$rc == 2} "exit $rc: $o"
    gadtest::expect {[string match "rhbd\tmissing\tfail\tcannot run: no GDS file *no_such.gds" $o]} $o
}
gadtest::case "rhbd: an empty GDS cannot run (exit 2)" {
    set f [file join $rht::out empty.gds]
    gadtest::write $f ""
    lassign [rht::check empty $f] rc o text
    gadtest::expect {$rc == 2} "exit $rc: $o"
    gadtest::expect {[string match "*cannot run: GDS file *empty.gds is empty" $o]} $o
}
gadtest::case "rhbd: a garbled GDS (text) cannot run (exit 2)" {
    set f [file join $rht::out garbled.gds]
    gadtest::write $f "this is not a GDS stream\n"
    lassign [rht::check garbled $f] rc o text
    gadtest::expect {$rc == 2} "exit $rc: $o"
    gadtest::expect {[string match "*cannot run: *garbled.gds is not a readable GDS*" $o]} $o
}
gadtest::case "rhbd: a truncated GDS cannot run (exit 2)" {
    set src [open build/gad_inv_x1/gad_inv_x1.gds rb]
    set data [::read $src]
    close $src
    set f [file join $rht::out truncated.gds]
    set dst [open $f wb]
    puts -nonewline $dst [string range $data 0 [expr {[string length $data] / 2}]]
    close $dst
    lassign [rht::check truncated $f] rc o text
    gadtest::expect {$rc == 2} "exit $rc: $o"
    gadtest::expect {[string match "*cannot run: *truncated.gds is not a readable GDS*" $o]} $o
}
gadtest::case "rhbd: a GDS with no diffusion and no tap cannot run (exit 2)" {
    lassign [rht::check met1_only [rht::gen met1_only]] rc o text
    gadtest::expect {$rc == 2} "exit $rc: $o"
    gadtest::expect {[string match "*cannot run: no diffusion or tap drawn*" $o]} $o
}
gadtest::case "rhbd: unreadable figures cannot run (exit 2)" {
    lassign [gadtest::run $rht::python signoff/rhbd.py x build/gad_inv_x1/gad_inv_x1.gds \
                 [file join $rht::out x.txt] [file join $rht::out no_figures.tcl]] rc o
    gadtest::expect {$rc == 2} "exit $rc: $o"
    gadtest::expect {[string match "*cannot run: figures not read*no_figures.tcl*" $o]} $o
}
gadtest::case "rhbd: make CELL=gad_inv_x1 rhbd on an empty GDS fails and keeps no verdict" {
    set dir [gadtest::copy rhbd_empty]
    lassign [gadtest::run -dir $dir make CELL=gad_inv_x1 layout] rc o
    gadtest::expect {$rc == 0} $o
    gadtest::write [file join $dir build gad_inv_x1 gad_inv_x1.gds] ""
    lassign [gadtest::run -dir $dir make CELL=gad_inv_x1 rhbd] rc o
    gadtest::expect {$rc != 0} $o
    gadtest::expect {[string match "*cannot run: GDS file*is empty*" $o]} $o
    gadtest::expect {[string match "*could not decide (exit 2)*" $o]} $o
    gadtest::expect {![file exists [file join $dir build rhbd gad_inv_x1 verdict.txt]]} "a verdict was kept"
}
