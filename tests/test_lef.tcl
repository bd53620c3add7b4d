# Tests of the LEF view and the LEF check (Gaddra specification §9.4, fault
# D3 of §13.1).  Sourced by tests/run.tcl after tests/harness.tcl.
#
# One clean copy (build/copies/lef_base) runs `make signoff-lef` once; the
# geometry cases then run views/lef_check.tcl on edited copies of that
# copy's regenerated LEF, against the layout streamed out beside it
# (build/lef/<cell>/<cell>.gds, which is also given as -build, so that
# these cases test the LEF alone).  The D3 cases apply the patches
# tests/patches/d3_*.patch to copies and run `make signoff-lef` there.

source [file join $gadtest::root views lef.tcl]

namespace eval leftest {
    variable base {}
    variable pdk /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} { set pdk $::env(PDK_ROOT) }
    variable python /opt/eda/bin/python3   ;# as the Makefile when PYTHON_EXE is unset
    if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
    variable tech [file join $pdk sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
    variable lyp  [file join $pdk sky130A libs.tech klayout tech sky130A.lyp]
    variable dbu 1000
    variable ncase 0
}

# the check's result lines: a dict ITEM -> {pass|fail REASON}
proc leftest::results {out} {
    set d [dict create]
    foreach l [split $out \n] {
        set f [split $l \t]
        if {[llength $f] == 4 && [lindex $f 0] eq "lef"} {
            dict set d [lindex $f 1] [list [lindex $f 2] [lindex $f 3]]
        }
    }
    return $d
}

# the items whose result is fail
proc leftest::failed {out} {
    set items {}
    dict for {item r} [results $out] {
        if {[lindex $r 0] eq "fail"} { lappend items $item }
    }
    return $items
}

proc leftest::result_of {out item} {
    set d [results $out]
    if {![dict exists $d $item]} { error "no result line for '$item' in:\n$out" }
    return [lindex [dict get $d $item] 0]
}

# items (pin lines) whose name starts with PREFIX
proc leftest::items_like {out prefix} {
    set r {}
    dict for {item v} [results $out] {
        if {[string match "$prefix*" $item]} { lappend r [list $item [lindex $v 0]] }
    }
    return $r
}

# the clean copy, built once
proc leftest::base {} {
    variable base
    if {$base ne {}} { return $base }
    set dir [gadtest::copy lef_base]
    lassign [gadtest::run -dir $dir make signoff-lef] rc out
    foreach f [concat build/lef/gaddra.lef [lmap c [gadtest::cells] {string cat build/lef/ $c / $c .gds}]] {
        if {![file exists [file join $dir $f]]} { error "make signoff-lef in $dir left no $f:\n$out" }
    }
    set base $dir
    return $base
}

# run the check on LEF text (written to a case file) in the clean copy
#   leftest::check TEXT ?-ref TEXT? ?-python CMD? ?-gds DIR? ?-tech F? ?-lyp F?
proc leftest::check {text args} {
    variable tech; variable lyp; variable python; variable ncase
    set dir [base]
    set work [file join $dir build lef_cases case[incr ncase]]
    file delete -force $work
    file mkdir $work
    set lef [file join $work test.lef]
    if {$text ne "-none"} { gadtest::write $lef $text }
    set o [dict create -python $python -gds [file join $dir build lef] -tech $tech -lyp $lyp -ref {}]
    foreach {k v} $args { dict set o $k $v }
    set cmd [list tclsh views/lef_check.tcl -lef $lef -tech [dict get $o -tech] -lyp [dict get $o -lyp] \
                 -build [dict get $o -gds] -gds [dict get $o -gds] -work $work -python [dict get $o -python]]
    if {[dict get $o -ref] ne {}} {
        set ref [file join $work ref.lef]
        gadtest::write $ref [dict get $o -ref]
        lappend cmd -ref $ref
    }
    return [gadtest::run -dir $dir {*}$cmd {*}[gadtest::cells]]
}

proc leftest::clean {} { return [gadtest::read [file join [base] build lef gaddra.lef]] }

# leftest::edit_rect TEXT MACRO PIN D -- the first RECT of PIN (or OBS when
# PIN is "OBS") in MACRO with D = {dx1 dy1 dx2 dy2} (um) added
proc leftest::edit_rect {text macro pin d} {
    variable dbu
    set out {}
    set m {}; set p {}; set done 0
    foreach l [split $text \n] {
        set t [string trim $l]
        if {[regexp {^MACRO (\S+)$} $t -> m]} { set p {} }
        if {[regexp {^PIN (\S+)$} $t -> p]} {}
        if {$t eq "OBS"} { set p OBS }
        if {!$done && $m eq $macro && $p eq $pin && [regexp {^(\s*)RECT (\S+) (\S+) (\S+) (\S+) ;$} $l -> ind a b c e]} {
            set new {}
            foreach v [list $a $b $c $e] dv $d {
                lappend new [lef::fmt [expr {[lef::num $v $dbu] + [lef::num $dv $dbu]}] $dbu]
            }
            set l "${ind}RECT [join $new] ;"
            set done 1
        }
        lappend out $l
    }
    if {!$done} { error "edit_rect: no RECT of $macro/$pin" }
    return [join $out \n]
}

# leftest::replace TEXT OLD NEW -- replace one exact line (must exist once)
proc leftest::replace {text old new} {
    set lines [split $text \n]
    set i [lsearch -all -exact $lines $old]
    if {[llength $i] != 1} { error "replace: '$old' found [llength $i] times" }
    return [join [lreplace $lines $i $i {*}$new] \n]
}

# leftest::drop_pin TEXT MACRO PIN -- text without that PIN ... END block
proc leftest::drop_pin {text macro pin} {
    set out {}; set m {}; set skip 0
    foreach l [split $text \n] {
        set t [string trim $l]
        if {[regexp {^MACRO (\S+)$} $t -> m]} {}
        if {$m eq $macro && $t eq "PIN $pin"} { set skip 1 }
        if {!$skip} { lappend out $l }
        if {$skip && $t eq "END $pin"} { set skip 0 }
    }
    return [join $out \n]
}

# leftest::expect_only_fail OUT ITEMS WHAT -- the failed items are ITEMS
# and the closing verdict line, nothing else
proc leftest::expect_only_fail {out items what} {
    set last [lindex [lsearch -all -inline [split $out \n] "lef\t*"] end]
    set want [lsort [concat $items [list [lindex [split $last \t] 1]]]]
    set f [lsort [failed $out]]
    if {$f ne $want} { error "$what: failed items {$f}, want {$want}\n$out" }
}

# ---------------------------------------------------------------- whole flow
gadtest::case "lef: clean copy regenerates lib/gaddra.lef byte for byte, every pin on its shape" {
    set dir [leftest::base]
    set out [gadtest::read [file join $dir build lef lef_check.txt]]
    set items {same parse grid site macros}
    foreach c [gadtest::cells] {
        lappend items $c/size $c/ports "$c/cover li1" "$c/cover met1" "$c/cover met2"
    }
    foreach item $items {
        gadtest::expect {[leftest::result_of $out $item] eq "pass"} "$item should pass"
    }
    set pins [leftest::items_like $out "gad_inv_x1/pin "]
    lappend pins {*}[leftest::items_like $out "gad_gr/pin "]
    gadtest::expect {[llength $pins] == 8} "gad_inv_x1 and gad_gr: 8 pin rectangles (5 + 3), got [llength $pins]"
    foreach c [gadtest::cells] {
        set cp [leftest::items_like $out "$c/pin "]
        gadtest::expect {[llength $cp] > 0} "$c: no pin rectangle checked"
        foreach p $cp { gadtest::expect {[lindex $p 1] eq "pass"} "[lindex $p 0] should pass" }
    }
}

gadtest::case "lef: make signoff-lef passes on a clean copy" {
    set dir [gadtest::copy lef_flow]
    lassign [gadtest::run -dir $dir make signoff-lef] rc out
    gadtest::expect {$rc == 0} "make signoff-lef: exit $rc\n$out"
}

gadtest::case "lef: the library LEF is the same whatever order the cells are given in" {
    set dir [leftest::base]
    set a [file join $dir build lef_cases order_a.lef]
    set b [file join $dir build lef_cases order_b.lef]
    file mkdir [file dirname $a]
    set lefs [lmap c [gadtest::cells] {string cat build/lef/ $c / $c .magic.lef}]
    gadtest::expect {[llength $lefs] >= 2} "fewer than two cells: $lefs"
    lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $a $leftest::tech {*}$lefs] rc1 o1
    lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $b $leftest::tech {*}[lreverse $lefs]] rc2 o2
    gadtest::expect {$rc1 == 0 && $rc2 == 0} "lef_lib.tcl failed: $o1 $o2"
    gadtest::expect {[gadtest::read $a] eq [gadtest::read $b]} "order changes the LEF"
    gadtest::expect {[gadtest::read $a] eq [leftest::clean]} "differs from make's build/lef/gaddra.lef"
}

gadtest::case "lef: Magic's rectangles in another order give the same LEF" {
    set dir [leftest::base]
    set src [gadtest::read [file join $dir build lef gad_inv_x1 gad_inv_x1.magic.lef]]
    # reverse the RECT lines under each LAYER line
    set out {}; set run {}
    foreach l [split $src \n] {
        if {[string match "*RECT *" $l]} { lappend run $l; continue }
        lappend out {*}[lreverse $run]; set run {}
        lappend out $l
    }
    set shuffled [join $out \n]
    gadtest::expect {$shuffled ne $src} "the reversal changed nothing"
    set in [file join $dir build lef_cases rev.magic.lef]
    gadtest::write $in $shuffled
    set o1 [file join $dir build lef_cases rev.lef]
    set o2 [file join $dir build lef_cases fwd.lef]
    lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $o1 $leftest::tech $in] rc1 t1
    lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $o2 $leftest::tech build/lef/gad_inv_x1/gad_inv_x1.magic.lef] rc2 t2
    gadtest::expect {$rc1 == 0 && $rc2 == 0} "lef_lib.tcl failed: $t1 $t2"
    gadtest::expect {[gadtest::read $o1] eq [gadtest::read $o2]} "rectangle order leaks into the LEF"
}

# ---------------------------------------------------------------- D3 and damaged committed LEF
gadtest::case "lef D3: pin A moved off its shape in lib/gaddra.lef fails make signoff-lef" {
    set dir [gadtest::copy lef_d3_pin_off d3_lef_pin_off.patch]
    lassign [gadtest::run -dir $dir make signoff-lef] rc out
    gadtest::expect {$rc == 2} "make signoff-lef on D3: exit $rc\n$out"
    gadtest::expect {[leftest::result_of $out same] eq "fail"} "the comparison should fail"
    set line [lsearch [split [gadtest::read [file join $dir lib gaddra.lef]] \n] "*RECT 0.115 1.730 0.345 2.950 ;"]
    set reason [lindex [dict get [leftest::results $out] same] 1]
    gadtest::expect {[string match "*first difference at line [expr {$line + 1}]:*" $reason]} "should name line [expr {$line + 1}]: $reason"
    gadtest::expect {[leftest::result_of $out "gad_inv_x1/pin A met1 0.115 1.730 0.345 2.950"] eq "fail"} "pin A should be off its shape"
    # the geometry check alone (no comparison) catches it too
    lassign [gadtest::run -dir $dir tclsh views/lef_check.tcl -lef lib/gaddra.lef -tech $leftest::tech -lyp $leftest::lyp \
                 -build build/lef -gds build/lef -work build/lef/check_noref -python $leftest::python {*}[gadtest::cells]] rc2 out2
    gadtest::expect {$rc2 == 1} "check without -ref: exit $rc2\n$out2"
    # the column it left is now under no LEF rectangle as well
    leftest::expect_only_fail $out2 {{gad_inv_x1/pin A met1 0.115 1.730 0.345 2.950} {gad_inv_x1/cover met1}} "D3 without -ref"
}

gadtest::case "lef D3: a garbled line in lib/gaddra.lef fails make signoff-lef" {
    set dir [gadtest::copy lef_d3_garbled d3_lef_garbled.patch]
    lassign [gadtest::run -dir $dir make signoff-lef] rc out
    gadtest::expect {$rc == 2} "make signoff-lef: exit $rc\n$out"
    gadtest::expect {[leftest::result_of $out same] eq "fail"} "comparison should fail"
    gadtest::expect {[leftest::result_of $out parse] eq "fail"} "parse should fail"
    gadtest::expect {[string match "*cannot parse: RECT 0.575 1.730 0.805 ;*" [lindex [dict get [leftest::results $out] parse] 1]]} "parse reason: $out"
}

gadtest::case "lef D3: lib/gaddra.lef cut short fails make signoff-lef" {
    set dir [gadtest::copy lef_d3_truncated d3_lef_truncated.patch]
    lassign [gadtest::run -dir $dir make signoff-lef] rc out
    gadtest::expect {$rc == 2} "make signoff-lef: exit $rc\n$out"
    gadtest::expect {[leftest::result_of $out parse] eq "fail"} "parse should fail"
    gadtest::expect {[string match "*END LIBRARY*" [lindex [dict get [leftest::results $out] parse] 1]]} "reason: $out"
    gadtest::expect {[string match "*committed (end of file)*" [lindex [dict get [leftest::results $out] same] 1]]} "same reason: $out"
}

gadtest::case "lef: a missing lib/gaddra.lef fails make signoff-lef" {
    set dir [gadtest::copy lef_missing]
    file delete [file join $dir lib gaddra.lef]
    lassign [gadtest::run -dir $dir make signoff-lef] rc out
    gadtest::expect {$rc == 2} "make signoff-lef: exit $rc\n$out"
    gadtest::expect {[leftest::result_of $out same] eq "fail"} "same should fail: $out"
    gadtest::expect {[lindex [dict get [leftest::results $out] same] 1] eq "no committed LEF lib/gaddra.lef"} "reason: $out"
}

gadtest::case "lef: a missing Magic fails the LEF step and leaves no LEF" {
    set dir [leftest::base]
    set target build/lef/gad_gr/gad_gr.magic.lef
    file delete [file join $dir $target]
    lassign [gadtest::run -dir $dir make MAGIC=nokit-magic-missing $target] rc out
    set left [file exists [file join $dir $target]]
    # restore the base copy's file for the other cases
    lassign [gadtest::run -dir $dir make $target] rc2 out2
    gadtest::expect {$rc == 2} "make without Magic: exit $rc\n$out"
    gadtest::expect {[string match "*nokit-magic-missing*not found*" $out]} "reason: the missing Magic should be named\n$out"
    gadtest::expect {!$left} "a LEF was left behind"
    gadtest::expect {$rc2 == 0} "rebuild failed: $out2"
}

# ---------------------------------------------------------------- pin geometry
gadtest::case "lef pins: the exact shapes pass" {
    lassign [leftest::check [leftest::clean]] rc out
    gadtest::expect {$rc == 0} "exit $rc\n$out"
}

foreach {dir d} {
    left  {-0.005 0 -0.005 0}
    right {0.005 0 0.005 0}
    down  {0 -0.005 0 -0.005}
    up    {0 0.005 0 0.005}
} {
    gadtest::case "lef pins: pin A moved 0.005 um $dir fails, the other pins pass" [list apply {{d} {
        set text [leftest::edit_rect [leftest::clean] gad_inv_x1 A $d]
        lassign [leftest::check $text] rc out
        gadtest::expect {$rc == 1} "exit $rc\n$out"
        set a [leftest::items_like $out "gad_inv_x1/pin A "]
        gadtest::expect {[llength $a] == 1} "one A line: $a"
        # the sliver of the A jumper it left is under no LEF rectangle too
        leftest::expect_only_fail $out [list [lindex $a 0 0] "gad_inv_x1/cover met1"] "A moved"
    }} $d]
}

foreach {edge grow shrink} {
    left   {-0.005 0 0 0}  {0.005 0 0 0}
    bottom {0 -0.005 0 0}  {0 0.005 0 0}
    right  {0 0 0.005 0}   {0 0 -0.005 0}
    top    {0 0 0 0.005}   {0 0 0 -0.005}
} {
    gadtest::case "lef pins: pin Y $edge edge 0.005 um out fails, 0.005 um in is on its shape" [list apply {{grow shrink} {
        lassign [leftest::check [leftest::edit_rect [leftest::clean] gad_inv_x1 Y $grow]] rc out
        gadtest::expect {$rc == 1} "grown: exit $rc\n$out"
        set y [leftest::items_like $out "gad_inv_x1/pin Y "]
        leftest::expect_only_fail $out [list [lindex $y 0 0]] "Y grown"
        # shrunk: the pin passes; the sliver of the Y jumper it no longer
        # covers is reported by the cover check alone
        lassign [leftest::check [leftest::edit_rect [leftest::clean] gad_inv_x1 Y $shrink]] rc out
        set y [leftest::items_like $out "gad_inv_x1/pin Y "]
        gadtest::expect {[llength $y] == 1 && [lindex $y 0 1] eq "pass"} "shrunk Y should be on its shape: $y"
        leftest::expect_only_fail $out {{gad_inv_x1/cover met1}} "Y shrunk"
    }} $grow $shrink]
}

gadtest::case "lef pins: one rail pin of several off (gad_gr VVDD up 0.005 um), the rest on" {
    lassign [leftest::check [leftest::edit_rect [leftest::clean] gad_gr VVDD {0 0.005 0 0.005}]] rc out
    gadtest::expect {$rc == 1} "exit $rc\n$out"
    set all [concat [leftest::items_like $out "gad_inv_x1/pin "] [leftest::items_like $out "gad_gr/pin "]]
    gadtest::expect {[llength $all] == 8} "8 pin lines: $all"
    set bad [lsearch -all -inline -index 1 $all fail]
    gadtest::expect {[llength $bad] == 1 && [string match "gad_gr/pin VVDD *" [lindex $bad 0 0]]} "only gad_gr VVDD fails: $bad"
    leftest::expect_only_fail $out [list [lindex $bad 0 0] "gad_gr/cover met1"] "VVDD up"
}

gadtest::case "lef pins: pin A on the shape labelled Y fails" {
    set text [leftest::replace [leftest::clean] "        RECT 0.575 1.730 0.805 2.950 ;" [list "        RECT 1.035 0.865 1.265 3.085 ;"]]
    lassign [leftest::check $text] rc out
    gadtest::expect {$rc == 1} "exit $rc\n$out"
    leftest::expect_only_fail $out {{gad_inv_x1/pin A met1 1.035 0.865 1.265 3.085} {gad_inv_x1/cover met1}} "A on Y"
}

gadtest::case "lef pins: pin A on li1 (where no A is labelled) fails" {
    set lines [split [leftest::clean] \n]
    set i [lsearch -exact $lines "        RECT 0.575 1.730 0.805 2.950 ;"]
    gadtest::expect {[lindex $lines [expr {$i - 1}]] eq "      LAYER met1 ;"} "layout of the A pin changed"
    set lines [lreplace $lines [expr {$i - 1}] [expr {$i - 1}] "      LAYER li1 ;"]
    lassign [leftest::check [join $lines \n]] rc out
    gadtest::expect {$rc == 1} "exit $rc\n$out"
    gadtest::expect {[leftest::result_of $out "gad_inv_x1/pin A li1 0.575 1.730 0.805 2.950"] eq "fail"} "A on li1 should fail"
    gadtest::expect {[string match "*no li1 shape labelled A*" [lindex [dict get [leftest::results $out] "gad_inv_x1/pin A li1 0.575 1.730 0.805 2.950"] 1]]} "reason"
}

# ---------------------------------------------------------------- pins = CDL ports, size, cover
gadtest::case "lef ports: a LEF pin that is no CDL port fails" {
    set text [leftest::replace [leftest::clean] "  PIN Y" [list "  PIN Z" "    DIRECTION OUTPUT ;" "    USE SIGNAL ;" "    PORT" "      LAYER li1 ;" \
              "        RECT 1.065 0.845 1.235 4.455 ;" "    END" "  END Z" "  PIN Y"]]
    lassign [leftest::check $text] rc out
    gadtest::expect {$rc == 1} "exit $rc\n$out"
    gadtest::expect {[leftest::result_of $out gad_inv_x1/ports] eq "fail"} "ports should fail"
}

gadtest::case "lef ports: a CDL port with no LEF pin fails" {
    lassign [leftest::check [leftest::drop_pin [leftest::clean] gad_gr VDD]] rc out
    gadtest::expect {$rc == 1} "exit $rc\n$out"
    gadtest::expect {[leftest::result_of $out gad_gr/ports] eq "fail"} "ports should fail"
    gadtest::expect {[leftest::result_of $out "gad_gr/cover met2"] eq "fail"} "met2 strip now under no LEF rectangle"
}

gadtest::case "lef cover: an OBS rectangle left out fails" {
    lassign [leftest::check [leftest::edit_rect [leftest::clean] gad_inv_x1 OBS {0 0 -0.005 0}]] rc out
    gadtest::expect {$rc == 1} "exit $rc\n$out"
    leftest::expect_only_fail $out {{gad_inv_x1/cover li1}} "OBS short"
}

foreach {what from to} {
    "width 0.005 um less"  "  SIZE 2.300 BY 4.760 ;" "  SIZE 2.295 BY 4.760 ;"
    "width 0.005 um more"  "  SIZE 2.300 BY 4.760 ;" "  SIZE 2.305 BY 4.760 ;"
    "height 0.005 um less" "  SIZE 2.300 BY 4.760 ;" "  SIZE 2.300 BY 4.755 ;"
    "height 0.005 um more" "  SIZE 2.300 BY 4.760 ;" "  SIZE 2.300 BY 4.765 ;"
    "one site wider"       "  SIZE 2.300 BY 4.760 ;" "  SIZE 2.760 BY 4.760 ;"
} {
    gadtest::case "lef size: gad_inv_x1 SIZE $what than the abutment box fails" [list apply {{from to} {
        lassign [leftest::check [leftest::replace [leftest::clean] $from [list $to]]] rc out
        gadtest::expect {$rc == 1} "exit $rc\n$out"
        gadtest::expect {[leftest::result_of $out gad_inv_x1/size] eq "fail"} "size should fail"
        gadtest::expect {[leftest::result_of $out gad_gr/size] eq "pass"} "gad_gr size should pass"
    }} $from $to]
}

foreach {what size} {taller "0.460 BY 4.765" shorter "0.460 BY 4.755" wider "0.465 BY 4.760" narrower "0.455 BY 4.760"} {
    gadtest::case "lef site: SITE gad_site one grid step $what fails" [list apply {{size} {
        set lines [split [leftest::clean] \n]
        set i [expr {[lsearch -exact $lines "SITE gad_site"] + 3}]
        gadtest::expect {[lindex $lines $i] eq "  SIZE 0.460 BY 4.760 ;"} "SITE block changed: [lindex $lines $i]"
        set lines [lreplace $lines $i $i "  SIZE $size ;"]
        lassign [leftest::check [join $lines \n]] rc out
        gadtest::expect {$rc == 1} "exit $rc\n$out"
        leftest::expect_only_fail $out {site} "site $size"
    }} $size]
}

gadtest::case "lef grid: a coordinate off the 0.005 um grid fails, one finer than 1 nm does not parse" {
    lassign [leftest::check [leftest::edit_rect [leftest::clean] gad_inv_x1 A {0.002 0 0 0}]] rc out
    gadtest::expect {$rc == 1 && [leftest::result_of $out grid] eq "fail"} "grid: exit $rc\n$out"
    set text [leftest::replace [leftest::clean] "        RECT 0.575 1.730 0.805 2.950 ;" [list "        RECT 0.5751 1.730 0.805 2.950 ;"]]
    lassign [leftest::check $text] rc out
    gadtest::expect {$rc == 1 && [leftest::result_of $out parse] eq "fail"} "parse: exit $rc\n$out"
}

gadtest::case "lef macros: a cell missing from the LEF fails" {
    set out {}; set skip 0
    foreach l [split [leftest::clean] \n] {
        if {$l eq "MACRO gad_gr"} { set skip 1 }
        if {!$skip} { lappend out $l }
        if {$l eq "END gad_gr"} { set skip 0 }
    }
    lassign [leftest::check [join $out \n]] rc out
    gadtest::expect {$rc == 1 && [leftest::result_of $out macros] eq "fail"} "exit $rc\n$out"
}

# ---------------------------------------------------------------- garbled and missing inputs of the check
foreach {what edit} {
    "text after END LIBRARY"      {append text "MACRO extra\n"}
    "an empty file"               {set text ""}
    "a macro ended by a wrong name" {set text [leftest::replace $text "END gad_gr" [list "END gad_g"]]}
    "a RECT with a word"          {set text [leftest::replace $text "        RECT 0.575 1.730 0.805 2.950 ;" [list "        RECT 0.575 1.730 0.805 two ;"]]}
} {
    gadtest::case "lef parse: $what fails" [list apply {{edit} {
        set text [leftest::clean]
        eval $edit
        lassign [leftest::check $text] rc out
        gadtest::expect {$rc == 1 && [leftest::result_of $out parse] eq "fail"} "exit $rc\n$out"
    }} $edit]
}

gadtest::case "lef check: a missing LEF fails, naming it" {
    lassign [leftest::check -none] rc out
    gadtest::expect {$rc == 1 && [leftest::result_of $out parse] eq "fail"} "exit $rc\n$out"
    gadtest::expect {[string match "no LEF */test.lef" [lindex [dict get [leftest::results $out] parse] 1]]} "reason:\n$out"
}

gadtest::case "lef check: the first differing line is named, whichever file is which" {
    set a [leftest::clean]
    set lines [split $a \n]
    set b [join [lreplace [lreplace $lines 99 99 "# changed 100"] 19 19 "# changed 20"] \n]
    lassign [leftest::check $a -ref $b] rc1 out1
    lassign [leftest::check $b -ref $a] rc2 out2
    foreach rc [list $rc1 $rc2] out [list $out1 $out2] {
        gadtest::expect {$rc == 1} "exit $rc"
        set reason [lindex [dict get [leftest::results $out] same] 1]
        gadtest::expect {[string match "*first difference at line 20:*" $reason]} "reason: $reason"
    }
}

set stub [list sh [file join $gadtest::root tests cases lef_python_stub.sh]]
# each case: what, the options, the reason the check must give (a glob
# matched against the text after "cannot run: ")
foreach {what opts reason} [list \
    "python missing"             {-python nokit-python-missing} \
        "python 'nokit-python-missing' is not on PATH" \
    "no layout GDS"              {-gds /nonexistent/lef} \
        "gad_inv_x1: missing /nonexistent/lef/gad_inv_x1/gad_inv_x1.gds" \
    "no technology LEF"          {-tech /nonexistent/nokit.tlef} \
        "missing /nonexistent/nokit.tlef" \
    "no layer map"               {-lyp /nonexistent/nokit.lyp} \
        "missing /nonexistent/nokit.lyp" \
    "a cut-short answer"         [list -python [concat $stub cut]] \
        "gad_inv_x1: answer */gad_inv_x1.shapes.txt is cut short (no 'end')" \
    "an unparsable answer"       [list -python [concat $stub garble]] \
        "gad_inv_x1: cannot parse answer line 'pin A li1 ???'" \
    "an answer missing the pins" [list -python [concat $stub short]] \
        "gad_inv_x1: asked about 5 pin rectangles, answered 0" \
    "a stand-in that is no Python (the stub)" [list -python [concat $stub notpython]] \
        "python '* notpython' is not a Python with the klayout module: the probe (import klayout.db) answered '', not 'klayout VERSION'" \
    "a stand-in that echoes its arguments" {-python echo} \
        "python 'echo' is not a Python with the klayout module: the probe (import klayout.db) answered '-c import klayout.db*', not 'klayout VERSION'" \
    "a Python without the klayout module" [list -python [list $leftest::python -S]] \
        "python '* -S' is not a Python with the klayout module: the probe (import klayout.db) failed: ModuleNotFoundError: No module named 'klayout'"] {
    gadtest::case "lef check: $what cannot run and fails, naming why" [list apply {{opts reason} {
        lassign [leftest::check [leftest::clean] {*}$opts] rc out
        gadtest::expect {$rc == 2} "exit $rc\n$out"
        # the refusal is the last result line, and no verdict line follows
        set lines [lsearch -all -inline [split $out \n] "lef\t*"]
        gadtest::expect {[string match "lef\t-\tfail\tcannot run: $reason" [lindex $lines end]]} "reason: want '$reason', got:\n$out"
        gadtest::expect {[llength [lsearch -all $lines "lef\t*\t*\t* checks, * failed"]] == 0} "a verdict line was written:\n$out"
        gadtest::expect {[llength [lsearch -all [split $out \n] "# *total-dose behaviour was not simulated*"]] == 1} "the total-dose statement once:\n$out"
    }} $opts $reason]
}

gadtest::case "lef check: the KLayout Python that answered the probe is named in the report" {
    lassign [leftest::check [leftest::clean]] rc out
    gadtest::expect {$rc == 0} "exit $rc\n$out"
    set l [lsearch -all -inline [split $out \n] "# KLayout Python: *"]
    gadtest::expect {[llength $l] == 1 && [regexp {\(klayout [0-9]+\.[0-9]+(\.[0-9]+)?\)$} [lindex $l 0]]} "KLayout line: $l\n$out"
}

# ---------------------------------------------------------------- total-dose statement (§1.3)
set leftest::statement "No radiation or silicon results are claimed; total-dose behaviour was not simulated."

gadtest::case "lef statement: the committed and the regenerated LEF state it once, in the comment header" {
    set dir [leftest::base]
    foreach f [list [file join $gadtest::root lib gaddra.lef] [file join $dir build lef gaddra.lef]] {
        set lines [split [gadtest::read $f] \n]
        set at [lsearch -all -exact $lines "# $leftest::statement"]
        gadtest::expect {[llength $at] == 1} "$f: statement lines at {$at}"
        # every line before it is a comment line: it is in the header
        foreach l [lrange $lines 0 [lindex $at 0]] {
            gadtest::expect {[string index $l 0] eq "#"} "$f: '$l' before the statement"
        }
    }
}

gadtest::case "lef statement: the check's report states it once, when it passes and when it fails" {
    set dir [leftest::base]
    set pass [gadtest::read [file join $dir build lef lef_check.txt]]
    lassign [leftest::check [leftest::edit_rect [leftest::clean] gad_inv_x1 A {0 0.005 0 0.005}]] rc fail
    gadtest::expect {$rc == 1} "the moved pin should fail: exit $rc\n$fail"
    foreach out [list $pass $fail] {
        set l [split $out \n]
        gadtest::expect {[lindex $l 0] eq "# $leftest::statement"} "first line: [lindex $l 0]"
        gadtest::expect {[llength [lsearch -all $l "*total-dose*"]] == 1} "stated [llength [lsearch -all $l "*total-dose*"]] times"
        gadtest::expect {[string match "lef\t*\t*checks, * failed" [lindex $l end-1]] || [string match "lef\t*\t*checks, * failed" [lindex $l end]]} "last line is the verdict"
    }
}

# leftest::openroad_read LEF -- {exit output} of OpenROAD reading the
# kit's technology LEF and then LEF, printing the number of macros read
proc leftest::openroad_read {lef} {
    variable tech
    set work [file join [base] build lef_cases readers]
    file mkdir $work
    set tcl [file join $work read_[file rootname [file tail $lef]].tcl]
    gadtest::write $tcl "read_lef $tech\nread_lef $lef\nputs \"macros \[llength \[\[lindex \[\[ord::get_db\] getLibs\] end\] getMasters\]\]\"\nexit 0\n"
    return [gadtest::run -dir $work openroad -no_init -no_splash -exit $tcl]
}

gadtest::case "lef readers: OpenROAD read_lef and KLayout read lib/gaddra.lef, header comments and all" {
    set lef [file join $gadtest::root lib gaddra.lef]
    lassign [leftest::openroad_read $lef] rc out
    gadtest::expect {$rc == 0} "openroad: exit $rc\n$out"
    set n [llength [gadtest::cells]]
    gadtest::expect {[string match "*macros $n\n*" "$out\n"]} "openroad should read $n macros:\n$out"
    gadtest::expect {![regexp {\[(WARNING|ERROR)} $out]} "openroad warned:\n$out"
    set work [file join [leftest::base] build lef_cases readers]
    set py [file join $work read.py]
    gadtest::write $py [join [list \
        "import sys, klayout.db as db" \
        "o = db.LoadLayoutOptions()" \
        "o.lefdef_config.lef_files = \[sys.argv\[1\]\]" \
        "ly = db.Layout()" \
        "ly.read(sys.argv\[2\], o)" \
        "print('cells', ' '.join(sorted(c.name for c in ly.each_cell())))"] \n]
    lassign [gadtest::run -dir $work $leftest::python $py $leftest::tech $lef] rc out
    gadtest::expect {$rc == 0} "klayout: exit $rc\n$out"
    set got {}
    regexp -line {^cells (.*)$} $out -> got
    foreach c [gadtest::cells] {
        gadtest::expect {$c in $got} "klayout should read every macro, $c among them:\n$out"
    }
}

# the control of the case above: OpenROAD refuses a header line that is
# not a comment (KLayout, tried the same way, reads both macros regardless,
# so it is no control)
gadtest::case "lef readers: the statement written without its '#' makes OpenROAD discard the LEF" {
    set bad [file join [leftest::base] build lef_cases readers nohash.lef]
    file mkdir [file dirname $bad]
    set text [leftest::replace [gadtest::read [file join $gadtest::root lib gaddra.lef]] "# $leftest::statement" [list $leftest::statement]]
    gadtest::write $bad $text
    lassign [leftest::openroad_read $bad] rc out
    gadtest::expect {$rc != 0} "openroad read it: exit $rc\n$out"
    gadtest::expect {[string match "*ODB-0292*discarded due to errors*" $out]} "reason:\n$out"
}

# ---------------------------------------------------------------- the writer
gadtest::case "lef writer: SHAPE ABUTMENT only on a supply rail spanning the whole width" {
    set dir [leftest::base]
    set src [gadtest::read [file join $dir build lef gad_gr gad_gr.magic.lef]]
    set rail "        RECT 0.000 -0.240 0.460 0.240 ;"
    foreach {case new want} [list \
        exact      $rail                                  1 \
        left_in    "        RECT 0.005 -0.240 0.460 0.240 ;" 0 \
        right_in   "        RECT 0.000 -0.240 0.455 0.240 ;" 0] {
        set in [file join $dir build lef_cases abut_$case.magic.lef]
        set out [file join $dir build lef_cases abut_$case.lef]
        gadtest::write $in [leftest::replace $src $rail [list $new]]
        lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $out $leftest::tech $in] rc t
        gadtest::expect {$rc == 0} "$case: $t"
        set lines [split [gadtest::read $out] \n]
        set i [lsearch -exact $lines "  PIN VGND"]
        set has [expr {[lsearch -exact [lrange $lines $i [expr {$i + 4}]] "    SHAPE ABUTMENT ;"] >= 0}]
        gadtest::expect {$has == $want} "$case: SHAPE ABUTMENT [expr {$has ? "written" : "not written"}]"
    }
}

# each refusal: what, the line changed in gad_gr's Magic LEF, and the
# reason lef_lib.tcl must give (a glob after "lef_lib.tcl: ")
foreach {what from to reason} {
    "an origin off 0 0"               "  ORIGIN 0.000 0.000 ;"        "  ORIGIN 0.005 0.000 ;"
        "gad_gr: ORIGIN is not 0 0"
    "a width 0.005 um over a site"    "  SIZE 0.460 BY 4.760 ;"       "  SIZE 0.465 BY 4.760 ;"
        "gad_gr: width 0.465 is not a whole number of sites"
    "a width 0.005 um under a site"   "  SIZE 0.460 BY 4.760 ;"       "  SIZE 0.455 BY 4.760 ;"
        "gad_gr: width 0.455 is not a whole number of sites"
    "a height 0.005 um over the cell" "  SIZE 0.460 BY 4.760 ;"       "  SIZE 0.460 BY 4.765 ;"
        "gad_gr: height 4.765 is not the cell height 4.76"
    "a height 0.005 um under the cell" "  SIZE 0.460 BY 4.760 ;"      "  SIZE 0.460 BY 4.755 ;"
        "gad_gr: height 4.755 is not the cell height 4.76"
    "a rectangle off the 0.005 grid"  "        RECT 0.000 -0.240 0.460 0.240 ;" "        RECT 0.000 -0.240 0.461 0.240 ;"
        "gad_gr/VGND: coordinate 0.461 is off the manufacturing grid"
    "a cut-short Magic LEF"           "END LIBRARY"                   ""
        "*/refuse.magic.lef: ends without END LIBRARY (truncated?)"
} {
    gadtest::case "lef writer: $what is refused, naming why" [list apply {{from to reason} {
        set dir [leftest::base]
        set src [gadtest::read [file join $dir build lef gad_gr gad_gr.magic.lef]]
        set in [file join $dir build lef_cases refuse.magic.lef]
        set out [file join $dir build lef_cases refuse.lef]
        file delete -force $out
        gadtest::write $in [leftest::replace $src $from [list $to]]
        lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $out $leftest::tech $in] rc t
        gadtest::expect {$rc == 1} "exit $rc: $t"
        gadtest::expect {[string match "lef_lib.tcl: $reason" [lindex [split $t \n] 0]]} "reason: want '$reason', got '$t'"
        gadtest::expect {![file exists $out]} "an output was left"
    }} $from $to $reason]
}

gadtest::case "lef writer: a missing Magic LEF or technology LEF is refused, naming it" {
    set dir [leftest::base]
    set out [file join $dir build lef_cases missing.lef]
    file delete -force $out
    lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $out $leftest::tech /nonexistent/gad_gr.magic.lef] rc t
    gadtest::expect {$rc == 1 && [lindex [split $t \n] 0] eq "lef_lib.tcl: no file /nonexistent/gad_gr.magic.lef"} "no Magic LEF: exit $rc: $t"
    lassign [gadtest::run -dir $dir tclsh views/lef_lib.tcl $out /nonexistent/nokit.tlef build/lef/gad_gr/gad_gr.magic.lef] rc t
    gadtest::expect {$rc == 1 && [lindex [split $t \n] 0] eq "lef_lib.tcl: no file /nonexistent/nokit.tlef"} "no tech LEF: exit $rc: $t"
    gadtest::expect {![file exists $out]} "an output was left"
}
