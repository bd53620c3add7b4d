# Tests of the DRC sign-off (Gaddra specification §9.1), with the poly.11
# marks placed on the ELT rings (§5.4), the abutment array in the four
# orientations of §2.5, the XOR against the kit (§9.5) and planted fault
# D1 (§13.1).  Sourced by tests/run.tcl.
#
# Real runs happen in copies made by gadtest::copy (build/copies/drc_*),
# each with its own build/ folder, through the product's make targets.
# Hand-written report inputs are in tests/cases/drc/; damaged variants
# of them, and the copies of kit-cell layers for the XOR cases, are made
# at run time under build/test_drc/ and never committed.

namespace eval drct {
    variable root $gadtest::root
    variable out [file join $root build test_drc]
    variable cases [file join $root tests cases drc]
    variable tclsh [info nameofexecutable]
    variable python python3
    if {[info exists ::env(PYTHON_EXE)]} { set python $::env(PYTHON_EXE) }
    variable base {}      ;# the unpatched copy, once built
    variable kit {}
}

proc drct::pdk {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set (make test exports it)" }
    return $::env(PDK_ROOT)
}
proc drct::kitgds {} {
    return [file join [pdk] sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
}

# drct::make DIR ARGS -> {exit-code output}
proc drct::make {dir args} {
    return [gadtest::run -dir $dir make -j2 {*}$args]
}

# drct::magic_rules FILE -> dict rule -> count, read independently of the
# product's parser ("rule<TAB>count<TAB>rule<TAB>...")
proc drct::magic_rules {file} {
    set d [dict create]
    foreach line [split [gadtest::read $file] \n] {
        if {[regexp {^rule\t([0-9]+)\t([^\t]+)\t} $line -> n r]} { dict incr d $r $n }
    }
    return $d
}

# drct::kl_rules FILE -> dict rule -> count of <item>s in a .lyrdb
proc drct::kl_rules {file} {
    set d [dict create]
    foreach {- c} [regexp -all -inline {<category>'?([^'<]+)'?</category>\s*<cell>} [gadtest::read $file]] {
        dict incr d $c
    }
    return $d
}

proc drct::get {dict key} {
    if {[dict exists $dict $key]} { return [dict get $dict $key] }
    return 0
}

# drct::difftap3 DICT -> count of rule difftap.3 (KLayout's name) or
# diff/tap.3 (Magic's name for the same rule)
proc drct::difftap3 {d} {
    return [expr {[get $d difftap.3] + [get $d diff/tap.3]}]
}

# drct::base -> the unpatched copy with `make signoff-drc` run in it
proc drct::base {} {
    variable base
    if {$base eq {}} {
        set dir [gadtest::copy drc_base]
        lassign [make $dir signoff-drc] rc out
        if {$rc != 0} {
            error "make signoff-drc failed on the unpatched copy (exit $rc):\n[string range $out end-2000 end]"
        }
        set want {abut/magic.txt abut/klayout.lyrdb abut/rings.txt}
        foreach c [gadtest::cells] { lappend want ctx_$c/magic.txt ctx_$c/klayout.lyrdb ctx_$c/rings.txt }
        foreach f $want {
            if {![file exists [file join $dir build drc $f]]} {
                error "the unpatched copy left no build/drc/$f (make exit 0):\n[string range $out end-2000 end]"
            }
        }
        set base $dir
    }
    return $base
}

# drct::verdict_line DIR NAME -> the verdict line of check NAME in a copy
proc drct::verdict_line {dir path} {
    set f [file join $dir build $path verdict.txt]
    if {![file exists $f]} { error "no verdict file $f" }
    return [string trim [gadtest::read $f]]
}

# drct::verdict ARGS -> {exit-code output} of signoff/drc_verdict.tcl
proc drct::verdict {args} {
    variable tclsh
    return [gadtest::run $tclsh signoff/drc_verdict.tcl {*}$args]
}

# drct::variant NAME TEXT -> path of a run-time input under build/test_drc
proc drct::variant {name text} {
    variable out
    set f [file join $out inputs $name]
    gadtest::write $f $text
    return $f
}

proc drct::case_file {name} {
    variable cases
    return [file join $cases $name]
}

# the hand-written clean context reports: gad_inv_x1 between two gad_gr,
# Magic showing the 10 poly.11 errors and nothing else (the ten boxes are
# those Magic's drc(full) gave on ctx_gad_inv_x1: two at each concave
# corner of the ring's gate region), KLayout nothing; the ring list gives
# that gate region (the ring 1.31 to 1.91 um by 0.71 to 1.31 um around
# its 0.30 um hole, and the exit arm up to 1.60 um) as five rectangles
# and its five concave corners
proc drct::clean_args {{magic {}} {lyrdb {}} {inst {}} {expected {}} {rings {}}} {
    if {$magic eq {}} { set magic [case_file ctx_clean.magic.txt] }
    if {$lyrdb eq {}} { set lyrdb [case_file ctx_clean.lyrdb] }
    if {$inst eq {}} { set inst [case_file ctx.inst] }
    if {$expected eq {}} { set expected [file join $gadtest::root signoff drc_expected.txt] }
    if {$rings eq {}} { set rings [case_file ctx_clean.rings.txt] }
    return [list ctx_gad_inv_x1 $magic $lyrdb $inst $rings $expected]
}

# drct::magic_text BOXES ?top? -> a Magic report holding the poly.11 boxes
# given (each "x1 y1 x2 y2", um) and nothing else
proc drct::magic_text {boxes {top ctx_gad_inv_x1}} {
    set n [llength $boxes]
    set t "magic_drc\t$top\tdrc(full)\n"
    if {$n} {
        append t "rule\t$n\tpoly.11\tNo bends in transistors (poly.11)\n"
        foreach b $boxes { append t "box\t$b\n" }
    }
    append t "total\t$n\nmagic_count_total\t$n\nseconds\t0.2\nend\n"
    return $t
}

# drct::clean_boxes -> the ten poly.11 boxes of the clean context report
proc drct::clean_boxes {} {
    set boxes {}
    foreach {- b} [regexp -all -inline {(?n)^box\t(.*)$} [gadtest::read [case_file ctx_clean.magic.txt]]] {
        lappend boxes $b
    }
    if {[llength $boxes] != 10} { error "ctx_clean.magic.txt holds [llength $boxes] boxes, not 10" }
    return $boxes
}

# drct::shift BOXES DX -> the boxes moved DX um to the right
proc drct::shift {boxes dx} {
    set out {}
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        lappend out [format "%.3f %.3f %.3f %.3f" [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    }
    return $out
}

# drct::row_rings N -> {inst-file rings-file}: a hand-written row of N
# gad_inv_x1 (2.30 um wide) between two gad_gr, each inverter's ring the
# context's ring moved by its place, for the per-instance cases
proc drct::row_rings {name n} {
    set clean [gadtest::read [case_file ctx_clean.rings.txt]]
    set gate [regexp -all -inline {(?n)^(?:rect|corner)\t1\t.*$} $clean]
    set r "drc_rings\tctx_gad_inv_x1\n"
    append r "inst\t1\tgad_gr\tR0 0.000 0.000\n"
    for {set i 0} {$i < $n} {incr i} {
        append r [format "inst\t%d\tgad_inv_x1\tR0 %.3f 0.000\n" [expr {$i + 2}] [expr {0.46 + 2.3 * $i}]]
    }
    append r [format "inst\t%d\tgad_gr\tR0 %.3f 0.000\n" [expr {$n + 2}] [expr {0.46 + 2.3 * $n}]]
    for {set i 0} {$i < $n} {incr i} {
        set g [expr {$i + 1}]
        append r "gate\t$g\tring\t[expr {$i + 2}]\tgad_inv_x1\n"
        foreach l $gate {
            set f [split $l \t]
            set c [lindex $f 2]
            set moved {}
            foreach {x y} $c { lappend moved [format %.3f [expr {$x + 2.3 * $i}]] $y }
            append r "[lindex $f 0]\t$g\t$moved\n"
        }
    }
    append r "end\n"
    set inst [variant $name.inst "inst\tgad_gr\t2\ninst\tgad_inv_x1\t$n\n"]
    return [list $inst [variant $name.rings.txt $r]]
}

proc drct::expect_rc {res want what} {
    lassign $res rc out
    if {$rc != $want} { error "$what: exit $rc, wanted $want\n$out" }
    return $out
}

# ---------------------------------------------------------------- real runs
gadtest::case "drc: gad_inv_x1 between two gad_gr passes (Magic + KLayout, §9.1)" {
    set dir [drct::base]
    lassign [drct::make $dir CELL=gad_inv_x1 drc] rc out
    gadtest::expect {$rc == 0} "make CELL=gad_inv_x1 drc failed:\n[drct::verdict_line $dir drc/ctx_gad_inv_x1]"
}

gadtest::case "drc: gad_gr between two gad_gr passes (§9.1)" {
    set dir [drct::base]
    lassign [drct::make $dir CELL=gad_gr drc] rc out
    gadtest::expect {$rc == 0} "make CELL=gad_gr drc failed:\n[drct::verdict_line $dir drc/ctx_gad_gr]"
}

gadtest::case "drc: abutment array passes (each cell beside each, in N, FN, FS and S, §9.1, §2.5)" {
    set dir [drct::base]
    set line [drct::verdict_line $dir drc/abut]
    gadtest::expect {[string match "drc\tabut\tpass\t*" $line]} "abutment array: $line"
}

gadtest::case "drc: make signoff-drc passes; its report keeps one verdict line per check and the §1.3 statement once" {
    set dir [drct::base]
    set f [file join $dir build drc signoff-drc.txt]
    gadtest::expect {[file exists $f]} "no $f"
    set lines [split [string trim [gadtest::read $f]] \n]
    # one line per cell in context, one for the array, one XOR per cell,
    # then the statement
    set cells {}
    foreach {- c} [regexp -all -inline {(?n)^inst\t(\S+)} [gadtest::read [file join $dir build drc abut abut.inst]]] { lappend cells $c }
    set want [expr {2 * [llength $cells] + 2}]
    gadtest::expect {[llength $lines] == $want} "[llength $lines] lines in $f, wanted $want"
    foreach l [lrange $lines 0 end-1] { gadtest::expect {[regexp {^(drc|xor)\t[^\t]+\tpass\t} $l]} "not a pass line '$l'" }
    gadtest::expect {[string match "note: total-dose behaviour was not simulated; no radiation or silicon results are claimed*" [lindex $lines end]]} \
        "last line: [lindex $lines end]"
    lassign [drct::make $dir signoff-drc] rc out
    gadtest::expect {$rc == 0} "make signoff-drc failed:\n$out"
    gadtest::expect {[regexp -all {total-dose behaviour was not simulated} $out] == 1} "the gate's output does not state it once:\n$out"
}

gadtest::case "drc: Magic shows poly.11 per instance as signoff/drc_expected.txt lists it (gad_inv_x1 10): each cell's context, and the array the sum over its instances" {
    set dir [drct::base]
    set want [dict create]
    foreach line [split [gadtest::read signoff/drc_expected.txt] \n] {
        if {[regexp {^(gad_\S+)\s+([0-9]+)\s} $line -> c k]} { dict set want $c $k }
    }
    gadtest::expect {[dict exists $want gad_inv_x1] && [dict get $want gad_inv_x1] == 10} "gad_inv_x1's row: $want"
    foreach c [gadtest::cells] {
        gadtest::expect {[dict exists $want $c]} "no row for $c in signoff/drc_expected.txt"
        if {![dict exists $want $c]} continue
        set ctx [drct::magic_rules [file join $dir build drc ctx_$c magic.txt]]
        gadtest::expect {[drct::get $ctx poly.11] == [dict get $want $c]} "ctx_$c: poly.11 [drct::get $ctx poly.11], listed [dict get $want $c]"
    }
    set arr [drct::magic_rules [file join $dir build drc abut magic.txt]]
    set inst [gadtest::read [file join $dir build drc abut abut.inst]]
    set total 0
    set cells {}
    foreach {- c n} [regexp -all -inline -line {^inst\t(\S+)\t([0-9]+)$} $inst] {
        lappend cells $c
        gadtest::expect {[dict exists $want $c]} "abut.inst places $c, which has no row"
        if {[dict exists $want $c]} { incr total [expr {[dict get $want $c] * $n}] }
    }
    gadtest::expect {[lsort $cells] eq [lsort [gadtest::cells]]} "abut.inst places {$cells}, the library is {[gadtest::cells]}"
    gadtest::expect {$total > 0 && [drct::get $arr poly.11] == $total} "array poly.11 [drct::get $arr poly.11], the listed counts over its instances give $total"
    # every box is written: one box line per error
    foreach a [concat [lmap c [gadtest::cells logic] {string cat ctx_ $c}] abut] {
        set t [gadtest::read [file join $dir build drc $a magic.txt]]
        set nbox [regexp -all -line {^box\t} $t]
        set sum 0
        foreach {- k} [regexp -all -inline -line {^rule\t([0-9]+)\t} $t] { incr sum $k }
        gadtest::expect {$nbox == $sum && $sum > 0} "$a: $nbox box lines for $sum errors"
    }
}

# drct::abut_rows DIR -> dict "y" -> list of {x cell orient} of abut.inst
proc drct::abut_rows {dir} {
    set text [gadtest::read [file join $dir build drc abut abut.inst]]
    set rows [dict create]
    foreach {- c x y o w h} [regexp -all -inline {(?n)^place\t(\S+)\t(\S+)\t(\S+)\t(\S+)\t(\S+)\t(\S+)$} $text] {
        dict lappend rows [format %.3f $y] [list $x $c $o]
    }
    return $rows
}

gadtest::case "drc: abutment array rows hold every ordered pair of cells in N|FN and in FS|S; rows share VGND and VVDD" {
    set dir [drct::base]
    set rows [drct::abut_rows $dir]
    if {[catch {source [file join $gadtest::root tech figures.tcl]; gad::F cell_height} h]} {
        error "cannot read the cell height from tech/figures.tcl: $h"
    }
    # rows (lower left y, orientations) as signoff/arrays.tcl documents
    # them: N|FN at 0, 2h and -2h; FS|S at h and -h
    set kinds [dict create]
    dict for {y insts} $rows {
        set os [lsort -unique [lmap i $insts {lindex $i 2}]]
        dict set kinds $y $os
    }
    set want [dict create]
    foreach k {0 2 -2} { dict set want [format %.3f [expr {$k * $h}]] {FN N} }
    foreach k {1 -1} { dict set want [format %.3f [expr {$k * $h}]] {FS S} }
    gadtest::expect {[lsort -stride 2 $kinds] eq [lsort -stride 2 $want]} "rows and orientations $kinds, wanted $want"
    set cells {}
    foreach {- c} [regexp -all -inline {(?n)^inst\t(\S+)} [gadtest::read [file join $dir build drc abut abut.inst]]] { lappend cells $c }
    gadtest::expect {[llength $cells] >= 2} "cells $cells"
    dict for {y insts} $rows {
        set seq {}
        foreach i [lsort -real -index 0 $insts] { lappend seq "[lindex $i 1]:[lindex $i 2]" }
        set pairs {}
        for {set i 1} {$i < [llength $seq]} {incr i} { lappend pairs "[lindex $seq [expr {$i-1}]]>[lindex $seq $i]" }
        set nodes {}
        foreach c $cells { foreach o [dict get $kinds $y] { lappend nodes $c:$o } }
        foreach a $nodes {
            foreach b $nodes {
                gadtest::expect {"$a>$b" in $pairs} "row at y $y lacks $a beside $b: $seq"
            }
        }
    }
}

gadtest::case "drc: Magic's array and the KLayout deck's tiled array agree on every drawn layer (orientations alike)" {
    set dir [drct::base]
    set d [file join $dir build drc abut]
    set res [gadtest::run $drct::python [drct::case_file layers_xor.py] [file join $d abut.gds] [file join $d abut.tiled.gds] abut]
    set out [drct::expect_rc $res 0 "layers_xor.py"]
    gadtest::expect {[string match "*layers compared 10, differing 0*" $out]} $out
}

gadtest::case "drc: poly.11 per instance holds on flipped instances: rings of every logic cell in N, FN, FS and S in the passing array" {
    set dir [drct::base]
    set t [gadtest::read [file join $dir build drc abut rings.txt]]
    set insts [dict create]
    foreach {- id c tr} [regexp -all -inline {(?n)^inst\t([0-9]+)\t(\S+)\t(\S+) } $t] { dict set insts $id [list $c $tr] }
    foreach cell [gadtest::cells logic] {
        set seen [dict create]
        foreach {- id} [regexp -all -inline "(?n)^gate\t\[0-9\]+\tring\t(\[0-9\]+)\t$cell\$" $t] {
            dict incr seen [lindex [dict get $insts $id] 1]
        }
        # KLayout's names: R0 = N, M180 = FN (mirror about x, then 180), M0 = FS, R180 = S
        foreach tr {R0 M180 M0 R180} {
            gadtest::expect {[dict exists $seen $tr]} "no $cell ring in orientation $tr ($seen)"
        }
    }
    set line [drct::verdict_line $dir drc/abut]
    gadtest::expect {[regexp {each on an ELT ring, the listed count on each of ([0-9]+) instances} $line -> n] && $n == [dict size $insts]} $line
}

gadtest::case "drc: the LEF's SYMMETRY X Y stands on the array: every macro says X Y, every cell is placed in N, FN, FS and S" {
    set dir [drct::base]
    set lef [gadtest::read [file join $gadtest::root lib gaddra.lef]]
    set macros [regexp -all -inline {(?n)^MACRO (\S+)$} $lef]
    gadtest::expect {[llength $macros] >= 2} "no macro in lib/gaddra.lef"
    foreach {- m} $macros {
        set a [string first "\nMACRO $m\n" $lef]
        set b [string first "\nEND $m\n" $lef $a]
        gadtest::expect {$a >= 0 && $b > $a} "no MACRO ... END block for $m"
        set syms [regexp -all -inline -line {^  SYMMETRY ([^;]*) ;$} [string range $lef $a $b]]
        gadtest::expect {[llength $syms] == 2 && [string trim [lindex $syms 1]] eq "X Y"} "$m: SYMMETRY lines $syms"
    }
    set orients [dict create]
    dict for {y insts} [drct::abut_rows $dir] {
        foreach i $insts { dict lappend orients [lindex $i 1] [lindex $i 2] }
    }
    foreach {- m} $macros {
        gadtest::expect {[dict exists $orients $m]} "$m is not in the abutment array"
        gadtest::expect {[lsort -unique [dict get $orients $m]] eq {FN FS N S}} "$m placed in [lsort -unique [dict get $orients $m]]"
    }
}

gadtest::case "tile_gds: an unknown orientation or a short place line in the instance list fails" {
    set dir [drct::base]
    set inst [gadtest::read [file join $dir build drc ctx_gad_inv_x1 ctx_gad_inv_x1.inst]]
    foreach {name t} [list \
        mx [regsub {(?n)^(place\tgad_inv_x1\t\S+\t\S+\t)N\t} $inst "\\1MX\t"] \
        short [regsub {(?n)^(place\tgad_inv_x1\t\S+\t\S+\tN)\t\S+\t\S+$} $inst "\\1"]] {
        gadtest::expect {$t ne $inst} "could not damage the instance list ($name)"
        set f [drct::variant tile_$name.inst $t]
        lassign [gadtest::run $drct::python signoff/tile_gds.py $f [file join $dir build] ctx_gad_inv_x1 \
                     [file join $drct::out tile_$name.gds]] rc out
        gadtest::expect {$rc != 0 && [string match "*unparsed line*" $out]} "$name: exit $rc: $out"
    }
}

# ---------------------------------------------------------------- D1
gadtest::case "D1: a difftap.3 spacing 0.005 um under its rule raises Magic's and KLayout's counts" {
    set dir0 [drct::base]
    set dir [gadtest::copy drc_d1_under d1_difftap_under.patch]
    lassign [drct::make $dir CELL=gad_inv_x1 drc] rc out
    gadtest::expect {$rc != 0} "make drc passed on the damaged copy"
    set f [file join drc ctx_gad_inv_x1]
    set m0 [drct::magic_rules [file join $dir0 build $f magic.txt]]
    set m1 [drct::magic_rules [file join $dir build $f magic.txt]]
    set k0 [drct::kl_rules [file join $dir0 build $f klayout.lyrdb]]
    set k1 [drct::kl_rules [file join $dir build $f klayout.lyrdb]]
    gadtest::expect {[drct::difftap3 $m1] > [drct::difftap3 $m0]} "Magic difftap.3: [drct::difftap3 $m0] -> [drct::difftap3 $m1] ($m1)"
    gadtest::expect {[drct::difftap3 $k1] > [drct::difftap3 $k0]} "KLayout difftap.3: [drct::difftap3 $k0] -> [drct::difftap3 $k1] ($k1)"
    set line [drct::verdict_line $dir $f]
    gadtest::expect {[string match "*magic diff/tap.3*" $line] && [string match "*klayout difftap.3*" $line]} "verdict: $line"
}

gadtest::case "D1: the same move by 0.005 um (spacing exactly 0.27 um) adds no error and passes" {
    set dir0 [drct::base]
    set dir [gadtest::copy drc_d1_at d1_difftap_at.patch]
    lassign [drct::make $dir CELL=gad_inv_x1 drc] rc out
    set f [file join drc ctx_gad_inv_x1]
    set m0 [drct::magic_rules [file join $dir0 build $f magic.txt]]
    set m1 [drct::magic_rules [file join $dir build $f magic.txt]]
    set k0 [drct::kl_rules [file join $dir0 build $f klayout.lyrdb]]
    set k1 [drct::kl_rules [file join $dir build $f klayout.lyrdb]]
    gadtest::expect {[lsort -stride 2 $m1] eq [lsort -stride 2 $m0]} "Magic counts changed: $m0 -> $m1"
    gadtest::expect {[lsort -stride 2 $k1] eq [lsort -stride 2 $k0]} "KLayout counts changed: $k0 -> $k1"
    gadtest::expect {$rc == 0} "make drc failed: [drct::verdict_line $dir $f]"
}

# ---------------------------------------------------------------- poly.11 off the rings (A4)
gadtest::case "A4: an L-shaped (bent, non-ELT) nfet gate with the expected count edited to match fails: its marks lie on no ELT ring" {
    set dir [gadtest::copy drc_bent_gate drc_bent_gate_count_matched.patch]
    lassign [drct::make $dir CELL=gad_inv_x1 drc] rc out
    gadtest::expect {$rc != 0} "make drc passed on the bent gate"
    set f [file join drc ctx_gad_inv_x1]
    # what a total-only verdict would see: Magic's poly.11 count equal to
    # the edited expected count, nothing else, and KLayout clean
    set m [drct::magic_rules [file join $dir build $f magic.txt]]
    set k [drct::kl_rules [file join $dir build $f klayout.lyrdb]]
    gadtest::expect {[dict keys $m] eq {poly.11} && [dict get $m poly.11] == 2} "Magic: $m"
    gadtest::expect {[dict size $k] == 0} "KLayout: $k"
    set rings [gadtest::read [file join $dir build $f rings.txt]]
    gadtest::expect {[regexp -all -line {^gate\t} $rings] == 1 && [regexp -line {^gate\t1\topen\t2\tgad_inv_x1$} $rings]} $rings
    set line [drct::verdict_line $dir $f]
    gadtest::expect {[string match "drc\tctx_gad_inv_x1\tfail\t2 magic poly.11 boxes lie on no ELT ring: *which is not an ELT ring*" $line]} $line
    gadtest::expect {[string match "*instance 2 (gad_inv_x1 at R0 0.460 0.000) 0 of 2*" $line]} $line
    gadtest::expect {[string match "*magic poly.11 2 of 2 expected, klayout items 0" $line]} $line
}

gadtest::case "A4: F3 (the ELT ring opened) now fails DRC too: Magic's 10 marks stand on an open gate" {
    set dir [gadtest::copy drc_f3 f3_elt_ring_opened.patch]
    lassign [drct::make $dir CELL=gad_inv_x1 drc] rc out
    gadtest::expect {$rc != 0} "make drc passed with the ring opened"
    set f [file join drc ctx_gad_inv_x1]
    set m [drct::magic_rules [file join $dir build $f magic.txt]]
    gadtest::expect {[dict keys $m] eq {poly.11} && [dict get $m poly.11] == 10} "Magic: $m"
    set line [drct::verdict_line $dir $f]
    gadtest::expect {[string match "drc\tctx_gad_inv_x1\tfail\t10 magic poly.11 boxes lie on no ELT ring: *which is not an ELT ring*" $line]} $line
}

# ---------------------------------------------------------------- verdict: counts
gadtest::case "verdict: the hand-written clean context (poly.11 10 of 10) passes" {
    drct::expect_rc [drct::verdict {*}[drct::clean_args]] 0 "clean reports"
}

gadtest::case "verdict: expected poly.11 one more (11) and one less (9) than Magic shows both fail" {
    foreach f {drc_expected_plus1.txt drc_expected_minus1.txt} {
        drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} {} [drct::case_file $f]]] 1 $f
    }
}

gadtest::case "verdict: Magic showing poly.11 11 or 9 (expected 10), each box on the ring, both fail" {
    set boxes [drct::clean_boxes]
    # 11: one corner's box twice; 9: one box left out
    foreach {n bx} [list 11 [linsert $boxes 0 [lindex $boxes 0]] 9 [lrange $boxes 1 end]] {
        set f [drct::variant magic_poly$n.txt [drct::magic_text $bx]]
        set out [drct::expect_rc [drct::verdict {*}[drct::clean_args $f]] 1 "poly.11 $n"]
        gadtest::expect {[string match "*magic poly.11 $n, expected 10*" $out]} $out
        gadtest::expect {[string match "*instance 2 (gad_inv_x1 at R0 0.460 0.000) $n of 10*" $out]} $out
    }
}

gadtest::case "verdict: a row of 6 inverters wants 60 poly.11, 10 on each ring; 60 passes, 59 and 61 fail" {
    lassign [drct::row_rings row6 6] inst rings
    set all {}
    for {set i 0} {$i < 6} {incr i} { lappend all {*}[drct::shift [drct::clean_boxes] [expr {2.3 * $i}]] }
    foreach {n bx want} [list 60 $all 0  59 [lrange $all 1 end] 1  61 [linsert $all 0 [lindex $all 0]] 1] {
        set f [drct::variant magic_row$n.txt [drct::magic_text $bx]]
        drct::expect_rc [drct::verdict {*}[drct::clean_args $f {} $inst {} $rings]] $want "row poly.11 $n"
    }
}

gadtest::case "verdict: 20 poly.11 on two inverters, right in total but 11 and 9 per instance, fails (either order)" {
    lassign [drct::row_rings row2 2] inst rings
    set b0 [drct::clean_boxes]
    set b1 [drct::shift $b0 2.3]
    drct::expect_rc [drct::verdict {*}[drct::clean_args [drct::variant magic_row2.txt [drct::magic_text [concat $b0 $b1]]] {} $inst {} $rings]] 0 "10 and 10"
    foreach {name bx} [list first [concat $b0 [lrange $b0 0 0] [lrange $b1 1 end]] second [concat [lrange $b0 1 end] $b1 [lrange $b1 0 0]]] {
        set f [drct::variant magic_row2_$name.txt [drct::magic_text $bx]]
        set out [drct::expect_rc [drct::verdict {*}[drct::clean_args $f {} $inst {} $rings]] 1 "11 and 9 ($name)"]
        gadtest::expect {[string match "*magic poly.11 20 of 20 expected*" $out]} "the total is not 20: $out"
        gadtest::expect {[string match "*per instance: instance 2 *" $out] && [string match "*instance 3 (gad_inv_x1 at R0 2.760 0.000)*" $out]} $out
    }
}

gadtest::case "verdict: a poly.11 box off every gate, one step off a corner or out of the gate, on an open gate, or on a ring of no instance fails" {
    set boxes [drct::clean_boxes]
    set rings [gadtest::read [drct::case_file ctx_clean.rings.txt]]
    # off every gate: the first box moved 0.5 um to the left, onto the source
    set moved [linsert [lrange $boxes 1 end] 0 [lindex [drct::shift [lrange $boxes 0 0] -0.5] 0]]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args [drct::variant magic_off.txt [drct::magic_text $moved]]]] 1 "box off the gate"]
    gadtest::expect {[string match "*1 magic poly.11 boxes lie on no ELT ring: box 0.960 1.305 0.965 1.310 lies wholly inside no nfet gate region*" $out]} $out
    # inside the ring's bottom side, 0.1 um from any corner
    set mid [linsert [lrange $boxes 1 end] 0 "1.600 0.780 1.605 0.785"]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args [drct::variant magic_mid.txt [drct::magic_text $mid]]]] 1 "box off the corners"]
    gadtest::expect {[string match "*lies inside gate region 1 but on none of its concave corners*" $out]} $out
    # half on the gate: the box straddles the hole's edge below a corner
    set half [linsert [lrange $boxes 1 end] 0 "1.455 1.100 1.465 1.105"]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args [drct::variant magic_half.txt [drct::magic_text $half]]]] 1 "box half on the gate"]
    gadtest::expect {[string match "*lies wholly inside no nfet gate region*" $out]} $out
    # one grid step (0.005 um) past each limit, beside the clean box that
    # passes: the box at the hole's corner (1.46, 1.16) moved left, the
    # corner just off it; the box at the arm's corner (1.46, 1.31) grown up
    # by one step, half of it beyond the gate region
    foreach {name from to why} {
        corner_off "1.455 1.155 1.460 1.160" "1.450 1.155 1.455 1.160" "lies inside gate region 1 but on none of its concave corners"
        half_out   "1.460 1.305 1.465 1.310" "1.460 1.305 1.465 1.315" "lies wholly inside no nfet gate region"
    } {
        set i [lsearch -exact $boxes $from]
        gadtest::expect {$i >= 0} "no box $from in the clean report"
        set f [drct::variant magic_$name.txt [drct::magic_text [lreplace $boxes $i $i $to]]]
        set out [drct::expect_rc [drct::verdict {*}[drct::clean_args $f]] 1 "$name: box $to"]
        gadtest::expect {[string match "*1 magic poly.11 boxes lie on no ELT ring: box $to $why*" $out]} $out
    }
    # the same gate region, marked open (no hole of n-diffusion)
    set f [drct::variant rings_open.txt [string map [list "gate\t1\tring\t" "gate\t1\topen\t"] $rings]]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} {} {} $f]] 1 "gate not a ring"]
    gadtest::expect {[regexp {10 magic poly.11 boxes lie on no ELT ring: .*which is not an ELT ring} $out]} $out
    # the ring, but owned by no instance (formed across cells, or in the top cell)
    set f [drct::variant rings_noinst.txt [string map [list "gate\t1\tring\t2\tgad_inv_x1" "gate\t1\tring\t-\t-"] $rings]]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} {} {} $f]] 1 "ring of no instance"]
    gadtest::expect {[string match "*which belongs to no instance*" $out]} $out
}

gadtest::case "verdict: a missing, truncated or garbled ring list, or one whose instances the instance list does not bear out, cannot decide" {
    set text [gadtest::read [drct::case_file ctx_clean.rings.txt]]
    set lines [split [string trimright $text \n] \n]
    set bad [dict create \
        missing     {} \
        empty       "" \
        no_end      [join [lrange $lines 0 end-1] \n] \
        other_top   [string map [list "drc_rings\tctx_gad_inv_x1" "drc_rings\tabut"] $text] \
        garbled     [string map [list "rect\t1\t1.310 0.710" "rect\t1\t1.310 zero"] $text] \
        empty_rect  [string map [list "1.310 0.710 1.910 0.860" "1.310 0.710 1.310 0.860"] $text] \
        stray_rect  [string map [list "corner\t1\t1.460 1.310" "rect\t7\t0 0 1 1"] $text] \
        unlisted    [string map [list "gate\t1\tring\t2\t" "gate\t1\tring\t9\t"] $text] \
        lost_inst   [string map [list "inst\t1\tgad_gr\tR0 2.760 0.000\n" ""] $text] \
        extra_inst  [string map [list "inst\t3\tgad_gr" "inst\t4\tgad_inv_x1\tR0 5.000 0.000\ninst\t3\tgad_gr"] $text]]
    dict for {name t} $bad {
        if {$name eq "missing"} {
            set f [file join $drct::out inputs no_such.rings.txt]
        } else {
            set f [drct::variant rings_$name.txt $t]
        }
        set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} {} {} $f]] 2 "ring list $name"]
        gadtest::expect {[string match "drc\tctx_gad_inv_x1\tfail\tcannot run: *" $out]} "$name: $out"
    }
    # the old five-argument call (no ring list) cannot decide either
    lassign [drct::clean_args] top magic lyrdb inst rings expected
    set out [drct::expect_rc [drct::verdict $top $magic $lyrdb $inst $expected] 2 "no ring list argument"]
    gadtest::expect {[string match "*usage: drc_verdict.tcl TOP MAGIC_REPORT REPORT.lyrdb TOP.inst RINGS EXPECTED*" $out]} $out
}

gadtest::case "verdict: one other Magic error (a single rule line of 1) fails while poly.11 is right" {
    set text [gadtest::read [drct::case_file ctx_clean.magic.txt]]
    set t [regsub -line {^total\t10$} $text "rule\t1\tli.3\tLocal interconnect spacing < 34 (li.3)\nbox\t0.100 0.100 0.200 0.200\ntotal\t11"]
    set f [drct::variant magic_li3.txt $t]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args $f]] 1 "one li.3 error"]
    gadtest::expect {[string match "*magic li.3 1 ('Local interconnect spacing < 34 (li.3)', first at 0.100 0.100 0.200 0.200 um)*" $out]} \
        "verdict does not name the rule and its box: $out"
}

gadtest::case "verdict: one KLayout item fails while Magic is clean" {
    set text [gadtest::read [drct::case_file ctx_clean.lyrdb]]
    set item " <items>\n  <item>\n   <tags/>\n   <category>'difftap.3'</category>\n   <cell>ctx_gad_inv_x1</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (1,0.41;2,0.41)|(2,0.145;1,0.145)</value>\n   </values>\n  </item>\n </items>"
    set t [regsub {<items>\s*</items>} $text [string trimleft $item]]
    gadtest::expect {$t ne $text} "could not plant the item"
    set f [drct::variant one_item.lyrdb $t]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} $f]] 1 "one KLayout item"]
    gadtest::expect {[string match "*klayout difftap.3 1*" $out]} "verdict does not name the rule: $out"
}

gadtest::case "verdict: Magic's two counts disagreeing on whether errors stand fails" {
    set text [gadtest::read [drct::case_file ctx_clean.magic.txt]]
    set f [drct::variant magic_ct0.txt [string map [list "magic_count_total\t10" "magic_count_total\t0"] $text]]
    drct::expect_rc [drct::verdict {*}[drct::clean_args $f]] 1 "count total 0 beside 10 errors"
}

gadtest::case "verdict: a placed cell without an expected row, or a garbled expected file, cannot decide" {
    set e [drct::variant expected_no_gr.txt "gad_inv_x1 10 reason\n"]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} {} $e]] 2 "no gad_gr row"]
    gadtest::expect {[string match "*cannot run: cell gad_gr has no row in*" $out]} $out
    set e [drct::variant expected_garbled.txt "gad_inv_x1 ten reason\ngad_gr 0 reason\n"]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} {} $e]] 2 "garbled count"]
    gadtest::expect {[string match "*cannot run: expected-count file * unreadable line 'gad_inv_x1 ten reason'*" $out]} $out
    set e [drct::variant expected_twice.txt "gad_inv_x1 10 a\ngad_inv_x1 9 b\ngad_gr 0 c\n"]
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} {} $e]] 2 "listed twice"]
    gadtest::expect {[string match "*cannot run: expected-count file * gad_inv_x1 listed twice*" $out]} $out
    set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} {} [file join $drct::out nosuch.inst]]] 2 "missing inst"]
    gadtest::expect {[string match "*cannot run: no instance list *nosuch.inst*" $out]} $out
}

gadtest::case "make: DRC_EXPECTED from the environment or the command line does not change the verdict's expected counts" {
    set dir [drct::base]
    set v [file join $dir build drc ctx_gad_inv_x1 verdict.txt]
    # a file that would fail the verdict: one more poly.11 than Magic shows
    set other [file join $gadtest::root tests cases drc drc_expected_plus1.txt]
    foreach how {env cmdline env-e} {
        file delete $v
        switch $how {
            env     { set res [gadtest::run -dir $dir env DRC_EXPECTED=$other make CELL=gad_inv_x1 drc] }
            cmdline { set res [gadtest::run -dir $dir make CELL=gad_inv_x1 DRC_EXPECTED=$other drc] }
            env-e   { set res [gadtest::run -dir $dir env DRC_EXPECTED=$other make -e CELL=gad_inv_x1 drc] }
        }
        lassign $res rc out
        gadtest::expect {$rc == 0} "$how: make drc failed with DRC_EXPECTED=$other:\n$out"
        gadtest::expect {[string match "drc\tctx_gad_inv_x1\tpass\tmagic poly.11 10 of 10 expected*" [drct::verdict_line $dir drc/ctx_gad_inv_x1]]} \
            "$how: [drct::verdict_line $dir drc/ctx_gad_inv_x1]"
    }
    # the verdict's command line, as make would run it (-n prints it, -B
    # makes it due): its last argument is the committed file
    foreach pre [list {} [list env DRC_EXPECTED=$other]] {
        lassign [gadtest::run -dir $dir {*}$pre make -n -B CELL=gad_inv_x1 DRC_EXPECTED=$other build/drc/ctx_gad_inv_x1/verdict.txt] rc out
        gadtest::expect {$rc == 0} "make -n failed:\n$out"
        gadtest::expect {[regexp {signoff/drc_verdict\.tcl ctx_gad_inv_x1 (?:\S+ ){4}(\S+) >} $out -> arg] && $arg eq "signoff/drc_expected.txt"} \
            "the verdict would read [expr {[info exists arg] ? $arg : {?}}]:\n[string range $out end-1500 end]"
        gadtest::expect {[string first $other $out] < 0} "make -n names $other:\n[string range $out end-1500 end]"
    }
}

# ---------------------------------------------------------------- verdict: damaged reports
gadtest::case "verdict: a missing, truncated or garbled Magic report fails" {
    set text [gadtest::read [drct::case_file ctx_clean.magic.txt]]
    set lines [split [string trimright $text \n] \n]
    set bad [dict create \
        missing    {} \
        no_end     [join [lrange $lines 0 end-1] \n] \
        cut_half   [join [lrange $lines 0 2] \n] \
        cut_mid    [string range $text 0 [expr {[string length $text] / 2}]] \
        empty      "" \
        garbled    [string map [list "rule\t10" "rule\tten"] $text] \
        box_short  [regsub -line {^box\t1.755 1.160 1.760 1.165\n} $text ""] \
        box_extra  [regsub -line {^(box\t1.755 1.160 1.760 1.165\n)} $text {\1\1}] \
        box_garbled [string map [list "box\t1.755 1.160 1.760 1.165" "box\t1.755 1.160 1.760"] $text] \
        box_first  [string map [list "rule\t10\tpoly.11\tNo bends in transistors (poly.11)\n" ""] $text] \
        extra_line "$text# a stray line\n" \
        bad_total  [string map [list "total\t10" "total\t3"] $text] \
        other_top  [string map [list "magic_drc\tctx_gad_inv_x1" "magic_drc\tctx_gad_gr"] $text] \
        fast_style [string map [list "drc(full)" "drc(fast)"] $text]]
    dict for {name t} $bad {
        if {$name eq "missing"} {
            set f [file join $drct::out inputs no_such_magic.txt]
        } else {
            set f [drct::variant magic_$name.txt $t]
            gadtest::expect {$t ne $text} "could not damage the report ($name)"
        }
        set out [drct::expect_rc [drct::verdict {*}[drct::clean_args $f]] 2 "Magic report $name"]
        gadtest::expect {[regexp {^drc\tctx_gad_inv_x1\tfail\tcannot run: (no )?Magic report } $out]} "$name: $out"
    }
}

gadtest::case "verdict: a missing, truncated or garbled .lyrdb fails" {
    set text [gadtest::read [drct::case_file ctx_clean.lyrdb]]
    set item "<item><tags/><category>'licon.2'</category><cell>ctx_gad_inv_x1</cell><values/></item>"
    set bad [dict create \
        missing      {} \
        truncated    [string range $text 0 [expr {[string length $text] * 2 / 3}]] \
        no_close     [string map [list "</report-database>" ""] $text] \
        empty        "" \
        not_xml      "licon.2 0\n" \
        no_items     [regsub {<items>\s*</items>} $text ""] \
        no_category  [regsub {<items>\s*</items>} $text "<items><item><tags/><cell>x</cell></item></items>"] \
        unknown_rule [regsub {<items>\s*</items>} $text "<items>[string map {licon.2 nosuch.9} $item]</items>"] \
        open_item    [regsub {<items>\s*</items>} $text "<items><item><category>'licon.2'</category></items>"] \
        junk_in_items [regsub {<items>\s*</items>} $text "<items>$item garbage</items>"] \
        other_top    [string map [list "<top-cell>ctx_gad_inv_x1</top-cell>" "<top-cell>abut</top-cell>"] $text]]
    dict for {name t} $bad {
        if {$name eq "missing"} {
            set f [file join $drct::out inputs no_such.lyrdb]
        } else {
            set f [drct::variant kl_$name.lyrdb $t]
        }
        set out [drct::expect_rc [drct::verdict {*}[drct::clean_args {} $f]] 2 ".lyrdb $name"]
        gadtest::expect {[regexp {^drc\tctx_gad_inv_x1\tfail\tcannot run: .*(kl_|no_such)} $out]} "$name: $out"
    }
}

# ---------------------------------------------------------------- tools missing or failing
gadtest::case "drc_klayout: KLayout missing from PATH fails and leaves no report" {
    set dir [drct::base]
    set gds [file join $dir build drc ctx_gad_inv_x1 ctx_gad_inv_x1.gds]
    set rep [file join $drct::out nokl.lyrdb]
    gadtest::write $rep "stale"
    set res [gadtest::run env PATH=[file join $drct::out empty_bin] $drct::tclsh \
                 signoff/drc_klayout.tcl $gds ctx_gad_inv_x1 $rep]
    set out [drct::expect_rc $res 2 "no klayout"]
    gadtest::expect {[string match "*klayout is not on PATH*" $out]} $out
    gadtest::expect {![file exists $rep]} "a stale report survived"
}

gadtest::case "make drc: KLayout missing from PATH fails and keeps no verdict" {
    set dir [gadtest::copy drc_nokl]
    # a PATH with every tool but klayout: each folder of PATH that holds
    # a klayout is replaced by links to its other programs
    set bin [file join $drct::out nokl_bin]
    file delete -force $bin
    file mkdir $bin
    set path $bin
    foreach d [split $::env(PATH) :] {
        if {![file exists [file join $d klayout]]} { append path :$d; continue }
        foreach p [glob -nocomplain -directory $d *] {
            set t [file join $bin [file tail $p]]
            if {[string match klayout* [file tail $p]] || [file exists $t] || [catch {file type $t}] == 0} continue
            file link -symbolic $t $p
        }
    }
    set saved $::env(PATH)
    set ::env(PATH) $path
    set found [auto_execok klayout]
    set ::env(PATH) $saved
    gadtest::expect {$found eq ""} "klayout still found on the trimmed PATH: $found"
    set res [gadtest::run -dir $dir env PATH=$path make CELL=gad_inv_x1 drc]
    lassign $res rc out
    # make exits 2 when a recipe fails; the failing recipe is the KLayout
    # step, and it says why
    gadtest::expect {$rc == 2} "make drc without klayout: exit $rc, wanted make's 2:\n$out"
    gadtest::expect {[string match "*klayout_drc\t-\tcannot run: klayout is not on PATH*" $out]} "did not say why:\n$out"
    gadtest::expect {[regexp {\[signoff/signoff.mk:[0-9]+: build/drc/ctx_gad_inv_x1/klayout.lyrdb\] Error 1} $out]} \
        "the failing step is not the KLayout report:\n$out"
    gadtest::expect {![file exists [file join $dir build drc ctx_gad_inv_x1 verdict.txt]]} "a verdict was kept"
    gadtest::expect {![file exists [file join $dir build drc ctx_gad_inv_x1 klayout.lyrdb]]} "a KLayout report was kept"
}

gadtest::case "drc_klayout: a missing deck (PDK_ROOT elsewhere) or a wrong top cell fails" {
    set dir [drct::base]
    set gds [file join $dir build drc ctx_gad_inv_x1 ctx_gad_inv_x1.gds]
    set rep [file join $drct::out nodeck.lyrdb]
    set out [drct::expect_rc [gadtest::run env PDK_ROOT=[file join $drct::out nokit] $drct::tclsh \
        signoff/drc_klayout.tcl $gds ctx_gad_inv_x1 $rep] 2 "no deck"]
    gadtest::expect {[string match "klayout_drc\t-\tcannot run: no deck *nokit/sky130A/libs.tech/klayout/drc/sky130A_mr.drc*" $out]} $out
    set out [drct::expect_rc [gadtest::run $drct::tclsh signoff/drc_klayout.tcl $gds no_such_top $rep] 2 "wrong top"]
    gadtest::expect {[string match "klayout_drc\t-\tcannot run: klayout failed *" $out]} $out
    gadtest::expect {![file exists $rep]} "a report for the wrong top cell was left"
    set out [drct::expect_rc [gadtest::run $drct::tclsh signoff/drc_klayout.tcl [file join $drct::out no.gds] x $rep] 2 "no gds"]
    gadtest::expect {[string match "klayout_drc\t-\tcannot run: no layout *no.gds*" $out]} $out
}

gadtest::case "drc_rings: rings told from open gates (hole without diffusion, L gate), flipped instances and rings of no instance, on a made-up GDS" {
    set gds [file join $drct::out gates.gds]
    set rep [file join $drct::out gates.rings.txt]
    drct::expect_rc [gadtest::run $drct::python [drct::case_file gates_gds.py] $gds] 0 "gates_gds.py"
    drct::expect_rc [gadtest::run $drct::python signoff/drc_rings.py $gds gates $rep] 0 "drc_rings.py"
    set t [gadtest::read $rep]
    set got {}
    foreach {- g kind id cell} [regexp -all -inline -line {^gate\t([0-9]+)\t(\S+)\t(\S+)\t(\S+)$} $t] {
        set ncorner [regexp -all -line "^corner\t$g\t" $t]
        set area 0
        foreach {- x1 y1 x2 y2} [regexp -all -inline -line "^rect\t$g\t(\\S+) (\\S+) (\\S+) (\\S+)\$" $t] {
            set area [expr {$area + round(($x2 - $x1) * ($y2 - $y1) * 1e6)}]
        }
        lappend got [list $kind $id $cell $ncorner $area]
    }
    # over the diffusion: the ring 0.6 x 0.6 um less its 0.3 um hole, and
    # 0.15 x 0.3 um of the arm (315000 nm2); the L: 0.15 x 0.75 and
    # 0.9 x 0.15 less their 0.15 x 0.15 overlap (225000 nm2)
    set want {
        {ring 1 ringcell 5 315000} {ring 2 ringcell 5 315000} {open 3 holecell 5 315000}
        {ring - - 5 315000} {open 4 lcell 1 225000} {ring - - 5 315000}
    }
    set want [lrange $want 0 end]
    gadtest::expect {$got eq $want} "gate regions\n$got\nwanted\n$want"
    gadtest::expect {[regexp -line {^inst\t2\tringcell\tM180 10.000 0.000$} $t]} "the mirrored instance: $t"
}

gadtest::case "drc_rings: a missing, empty, garbled or truncated GDS, or no top cell, cannot decide and leaves no list" {
    set dir [drct::base]
    set gds [file join $dir build drc ctx_gad_inv_x1 ctx_gad_inv_x1.gds]
    set rep [file join $drct::out rings_bad.txt]
    set f [open $gds rb]; set bytes [read $f]; close $f
    set empty [drct::variant empty.gds ""]
    set garbled [drct::variant garbled.gds "not a GDS file\n"]
    set cut [file join $drct::out inputs cut.gds]
    set f [open $cut wb]; puts -nonewline $f [string range $bytes 0 299]; close $f
    foreach {name args why} [list \
        missing [list [file join $drct::out none.gds] ctx_gad_inv_x1] "no layout" \
        empty   [list $empty ctx_gad_inv_x1] "no layout" \
        garbled [list $garbled ctx_gad_inv_x1] "cannot read" \
        cut     [list $cut ctx_gad_inv_x1] "cannot read" \
        no_top  [list $gds no_such_top] "*has no cell no_such_top"] {
        gadtest::write $rep "stale"
        file delete $rep
        set out [drct::expect_rc [gadtest::run $drct::python signoff/drc_rings.py {*}$args $rep] 2 $name]
        gadtest::expect {[string match "drc_rings.py: cannot run: $why*" $out]} "$name: $out"
        gadtest::expect {![file exists $rep]} "$name: a list was written"
    }
}

gadtest::case "drc_magic: a missing layout or an unreadable subcell fails and leaves no report" {
    set dir [drct::base]
    set magic [list magic -dnull -noconsole -rcfile [file join [drct::pdk] sky130A libs.tech magic sky130A.magicrc]]
    set rep [file join $drct::out magic_nosub.txt]
    # a copy of the context layout whose subcells' paths lead nowhere:
    # Magic would find "No errors" in the holes they leave
    set mag [file join $dir build drc ctx_gad_inv_x1 ctx_gad_inv_x1.mag]
    set text [regsub -all -line {^(use \S+\s+\S+) \S+$} [gadtest::read $mag] {\1 /nonexistent}]
    gadtest::expect {[string first /nonexistent $text] >= 0} "could not change the subcell paths"
    set mag [drct::variant ctx_gad_inv_x1.mag $text]
    lassign [gadtest::run env GAD_LAYOUT=$mag GAD_REPORT=$rep {*}$magic signoff/drc_magic.tcl] rc out
    gadtest::expect {$rc != 0} "Magic DRC ran with unreadable subcells"
    gadtest::expect {[string match "*could not be read*" $out]} "did not say why: [string range $out end-300 end]"
    gadtest::expect {![file exists $rep]} "report written"
    lassign [gadtest::run env GAD_LAYOUT=[file join $drct::out none.mag] GAD_REPORT=$rep {*}$magic signoff/drc_magic.tcl] rc out
    gadtest::expect {$rc != 0 && ![file exists $rep]} "Magic DRC ran on a missing layout"
    gadtest::expect {[string match "*drc_magic.tcl: no layout *none.mag*" $out]} "did not say why: [string range $out end-300 end]"
}

# ---------------------------------------------------------------- gate
gadtest::case "gate: passes only when every verdict file holds one pass line" {
    set p [drct::variant gate_pass.txt "drc\ta\tpass\tok\n"]
    set f [drct::variant gate_fail.txt "drc\tb\tfail\tli.3 1\n"]
    set two [drct::variant gate_two.txt "drc\ta\tpass\tok\ndrc\tc\tpass\tok\n"]
    set junk [drct::variant gate_junk.txt "pass\n"]
    drct::expect_rc [drct::verdict -gate $p $p] 0 "two pass files"
    drct::expect_rc [drct::verdict -gate $p $f] 1 "pass then fail"
    drct::expect_rc [drct::verdict -gate $f $p] 1 "fail then pass"
    drct::expect_rc [drct::verdict -gate $p $two] 1 "two lines in one file"
    drct::expect_rc [drct::verdict -gate $p $junk] 1 "unreadable line"
    drct::expect_rc [drct::verdict -gate $p [file join $drct::out none.txt]] 1 "missing file"
    # the statement of Gaddra specification §1.3, once, pass or fail
    foreach {files rc} [list [list $p $p] 0 [list $p $f] 1] {
        set out [drct::expect_rc [drct::verdict -gate {*}$files] $rc "gate $files"]
        gadtest::expect {[regexp -all {note: total-dose behaviour was not simulated; no radiation or silicon results are claimed} $out] == 1} $out
    }
}

# ---------------------------------------------------------------- XOR (§9.5)
proc drct::xor {cell gds} {
    variable python
    set rep [file join $drct::out xor [file rootname [file tail $gds]].txt]
    file mkdir [file dirname $rep]
    return [gadtest::run $python signoff/xor.py $cell $gds [kitgds] $rep]
}
proc drct::kitcopy {name args} {
    variable python
    set gds [file join $drct::out xor $name.gds]
    file mkdir [file dirname $gds]
    drct::expect_rc [gadtest::run $python [case_file xor_copy.py] copy [kitgds] sky130_fd_sc_hd__inv_1 \
        $gds gad_copy {*}$args] 0 "copy of the kit cell"
    return $gds
}

gadtest::case "xor: every Gaddra cell differs from every kit cell" {
    set dir [drct::base]
    foreach c [gadtest::cells] {
        set line [drct::verdict_line $dir xor/$c]
        gadtest::expect {[string match "xor\t$c\tpass\t*" $line]} $line
    }
}

gadtest::case "xor: a run-time copy of sky130_fd_sc_hd__inv_1's layers is flagged equal" {
    set out [drct::expect_rc [drct::xor gad_copy [drct::kitcopy same]] 1 "exact copy"]
    gadtest::expect {[string match "*equal to kit cell: sky130_fd_sc_hd__inv_1 (same origin)*" $out]} $out
}

gadtest::case "xor: the copy shifted by the guard-ring overhang and mirrored is still flagged equal" {
    set out [drct::expect_rc [drct::xor gad_copy [drct::kitcopy shifted --shift 0.145 -0.145]] 1 "shifted copy"]
    gadtest::expect {[string match "*sky130_fd_sc_hd__inv_1 (bounding boxes aligned*" $out]} $out
    gadtest::expect {![string match "*same origin)*" $out]} "a shifted copy matched at the same origin: $out"
    drct::expect_rc [drct::xor gad_copy [drct::kitcopy mirrored --orient 2 1 --shift 0.3 0.0]] 1 "mirrored copy"
}

gadtest::case "xor: the copy without its poly layer is not equal (each layer is compared)" {
    set out [drct::expect_rc [drct::xor gad_copy [drct::kitcopy nopoly --drop 66/20]] 0 "copy without poly"]
    gadtest::expect {[string match "*nearest at the same origin sky130_fd_sc_hd__inv_1 *" $out]} $out
}

gadtest::case "xor: the nearest kit cell is the least XOR area, in either kit order" {
    set near [drct::kitcopy nopoly2 --drop 66/20]
    foreach order {{sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1} {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1}} {
        set kit [file join $drct::out xor minikit_[lindex $order 0].gds]
        drct::expect_rc [gadtest::run $drct::python [drct::case_file xor_copy.py] minikit [drct::kitgds] $kit {*}$order] 0 "mini kit"
        set out [drct::expect_rc [gadtest::run $drct::python signoff/xor.py gad_copy $near $kit \
                     [file join $drct::out xor minikit.txt]] 0 "mini kit $order"]
        gadtest::expect {[string match "*nearest at the same origin sky130_fd_sc_hd__inv_1 *" $out]} "order $order: $out"
    }
}

gadtest::case "xor: a missing GDS, a missing kit, no klayout module or an empty cell cannot decide" {
    set gds [drct::kitcopy same2]
    set rep [file join $drct::out xor bad.txt]
    drct::expect_rc [gadtest::run $drct::python signoff/xor.py gad_copy [file join $drct::out none.gds] [drct::kitgds] $rep] 2 "missing gds"
    drct::expect_rc [gadtest::run $drct::python signoff/xor.py gad_copy $gds [file join $drct::out none.gds] $rep] 2 "missing kit"
    drct::expect_rc [gadtest::run $drct::python signoff/xor.py other_name $gds [drct::kitgds] $rep] 2 "wrong top cell"
    # -S: no site-packages, so no klayout module
    drct::expect_rc [gadtest::run $drct::python -S signoff/xor.py gad_copy $gds [drct::kitgds] $rep] 2 "no klayout module"
    set empty [file join $drct::out xor empty.gds]
    drct::expect_rc [gadtest::run $drct::python [drct::case_file xor_copy.py] minikit [drct::kitgds] $empty] 0 "empty gds"
    drct::expect_rc [gadtest::run $drct::python signoff/xor.py gad_copy $empty [drct::kitgds] $rep] 2 "no top cell"
    set two [file join $drct::out xor two.gds]
    drct::expect_rc [gadtest::run $drct::python [drct::case_file xor_copy.py] minikit [drct::kitgds] $two \
        sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1] 0 "two-cell gds"
    drct::expect_rc [gadtest::run $drct::python signoff/xor.py sky130_fd_sc_hd__inv_1 $two [drct::kitgds] $rep] 2 "two top cells"
    set none [drct::kitcopy nolayers --none]
    drct::expect_rc [gadtest::run $drct::python signoff/xor.py gad_copy $none [drct::kitgds] $rep] 2 "none of the four layers"
}
