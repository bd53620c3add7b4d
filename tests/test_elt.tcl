# The ELT aspect-ratio procedure and its sweep (Gaddra specification
# §5.1-§5.3, §5.6): elt/elt.tcl, elt/sweep_lib.tcl, elt/elt.mk.
source [file join $gadtest::root tech figures.tcl]
source [file join $gadtest::root elt elt.tcl]
source [file join $gadtest::root elt sweep_lib.tcl]

namespace eval elttest {
    # the stated accuracy of the square form against the Laplace solve
    # (elt/README.md): 0.5% from din/L = 1 up, 2.5% below
    proc square_limit {din L} { expr {$din / $L >= 1.0 - 1e-9 ? 0.005 : 0.025} }
    # the stated accuracy of the annular form: 1% over the sweep's range
    proc annular_limit {din L} { return 0.01 }
    # elttest::refused SCRIPT GLOB -- SCRIPT must fail with a message matching GLOB
    proc refused {script glob} {
        if {![catch {uplevel 1 $script} msg]} { error "accepted: $script" }
        if {![string match $glob $msg]} { error "refused for another reason: $script\n  said: $msg\n  want: $glob" }
    }
    # elttest::within ROWS SHAPE -> problems: each row of SHAPE whose
    # proc/laplace lies outside the stated accuracy
    proc within {rows shape} {
        set out {}
        dict for {name r} $rows {
            if {[dict get $r shape] ne $shape} continue
            set lim [${shape}_limit [dict get $r inner_um] [dict get $r L_um]]
            set v [dict get $r proc/laplace]
            if {abs($v - 1.0) > $lim + 1e-12} { lappend out "$name: proc/laplace $v, stated accuracy [expr {100 * $lim}]%" }
        }
        return $out
    }
    variable committed [file join $gadtest::root elt sweep.md]
    variable fresh     [file join $gadtest::root build sweep sweep.md]
}

# ---------------------------------------------------------------- the procedure
gadtest::case "ELT proc: square inverse gives back every din of the 0.01 um grid (L 0.15-0.5, arm 0 and 0.15)" {
    foreach L {0.15 0.18 0.25 0.5} {
        foreach a {0 0.15} {
            for {set k 28} {$k <= 200} {incr k 3} {
                set din [expr {$k / 100.0}]
                set back [elt::square_din [elt::square_w $din $L $a] $L $a 0.28]
                gadtest::expect {abs($back - $din) < 1e-9} "din $din L $L arm $a -> $back"
            }
        }
    }
}
gadtest::case "ELT proc: square inverse of a W off the grid lies within half a grid step" {
    foreach W {1.46 1.53 2.017 5.5 9.99} {
        set din [elt::square_din $W 0.15 0.15 0.28]
        set w [elt::square_w $din 0.15 0.15]
        # dW/ddin = 4: half a 0.01 um step is 0.02 um of W
        gadtest::expect {abs($w - $W) <= 0.02 + 1e-9} "W $W -> din $din -> W $w"
    }
}
gadtest::case "ELT proc: annular inverse gives back every din of the 0.01 um grid from the least opening" {
    set dmin [elt::annular_din_min]
    gadtest::expect {abs($dmin - 0.36) < 1e-9} "annular least opening $dmin"
    foreach L {0.15 0.18 0.25 0.5} {
        foreach a {0 0.15} {
            for {set k 36} {$k <= 200} {incr k 4} {
                set din [expr {$k / 100.0}]
                set back [elt::annular_din [elt::annular_w $din $L $a] $L $a $dmin]
                gadtest::expect {abs($back - $din) < 1e-9} "din $din L $L arm $a -> $back"
            }
        }
    }
}
gadtest::case "ELT proc: bad input is refused, with its reason" {
    foreach p {square_w annular_w square_wl annular_wl} {
        elttest::refused [list elt::$p -0.3 0.15 0] "*din must be a positive number*"
        elttest::refused [list elt::$p 0.36 0 0] "*L must be a positive number*"
        elttest::refused [list elt::$p abc 0.15 0] "*din must be a positive number*"
        elttest::refused [list elt::$p 0.36 0.15 {}] "*arm width a must be*"
        elttest::refused [list elt::$p 0.36 0.15 -0.1] "*arm width a must be*"
        elttest::refused [list elt::$p 0.36 0.15 0.155] "*wider than the gate length*"
    }
    elttest::refused {elt::annular_w 0.365 0.15 0} "*not on the 0.01 um grid*"
    elttest::refused {elt::annular_w 0.36 0.152 0} "*not on the 0.005 um grid*"
    elttest::refused {elt::square_din 1.3 0.15 0.15 0.28} "*below the least opening 0.28 um*"
    elttest::refused {elt::annular_din 1.3 0.15 0.15 0.36} "*below the least opening 0.36 um*"
    elttest::refused {elt::square_din 0 0.15 0.15 0.28} "*W must be a positive number*"
    elttest::refused {elt::annular_din x 0.15 0.15 0.36} "*W must be a positive number*"
    elttest::refused {elt::magic_w octagon 0.36 0.15 0} "*shape must be square or annular*"
    elttest::refused {elt::magic_w square 0.30 0.15 0.2} "*wider than the gate length*"
    elttest::refused {elt::regular_wl 2 1 2} "*n must be an integer >= 3*"
    elttest::refused {elt::wedge_sum {{1 2 1}}} "*bad sector*"
}
gadtest::case "ELT proc: the least opening of each side of the limit: just at it passes, one grid step below fails" {
    set w28 [elt::square_w 0.28 0.15 0.15]
    gadtest::expect {[elt::square_din $w28 0.15 0.15 0.28] == 0.28} "W of din 0.28"
    elttest::refused [list elt::square_din [expr {$w28 - 0.04}] 0.15 0.15 0.28] "*below the least opening*"
    set w36 [elt::annular_w 0.36 0.15 0.15]
    gadtest::expect {[elt::annular_din $w36 0.15 0.15 0.36] == 0.36} "W of din 0.36"
    elttest::refused [list elt::annular_din [elt::annular_w 0.35 0.15 0.15] 0.15 0.15 0.36] "*below the least opening*"
}
gadtest::case "ELT proc: W grows with din and with L's opening, and falls with the arm" {
    foreach s {square annular} {
        gadtest::expect {[elt::${s}_w 0.50 0.15 0] < [elt::${s}_w 0.60 0.15 0]} "$s: din"
        gadtest::expect {[elt::${s}_w 0.50 0.15 0.15] < [elt::${s}_w 0.50 0.15 0]} "$s: arm"
        gadtest::expect {[elt::${s}_wl 0.50 0.25 0] < [elt::${s}_wl 0.50 0.15 0]} "$s: W/L falls with L"
    }
}
gadtest::case "ELT proc: the wedge sum is the circular annulus 2 pi / ln(r2/r1) in the limit of many sides" {
    set pi [expr {acos(-1)}]
    foreach {a1 a2} {0.18 0.33  1.0 1.15  0.14 0.64  0.5 5.0} {
        set exact [expr {2 * $pi / log($a2 / $a1)}]
        set n8 [elt::regular_wl 8 $a1 $a2]
        gadtest::expect {abs($n8 - 16 * tan($pi / 8) / log($a2 / $a1)) < 1e-9} "octagon: $n8"
        set nbig [elt::regular_wl 20000 $a1 $a2]
        gadtest::expect {abs($nbig / $exact - 1) < 1e-7} "n 20000: $nbig, circle $exact"
        # a polygon's wedge sum lies above the circle's, and nearer it with more sides
        gadtest::expect {$n8 > [elt::regular_wl 16 $a1 $a2] && [elt::regular_wl 16 $a1 $a2] > $exact} "order"
    }
}
gadtest::case "ELT proc: the annular corner term vanishes for a thick ring (a1/a2 to 0) and the arm term is 0 without an arm" {
    set g [elt::annular_geom 0.36 0.5]
    set wedge [elt::wedge_sum [elt::annular_sides 0.36 0.5]]
    set corner [expr {$wedge - [elt::annular_wl 0.36 0.5 0]}]
    gadtest::expect {abs($corner - 8 * $elt::d8 * [dict get $g ri] / [dict get $g ro]) < 1e-9} "corner term $corner"
    gadtest::expect {abs([elt::square_wl 1.0 0.25 0] - (4.0 / 0.25 + 4 * $elt::Kc)) < 1e-9} "square without an arm"
}
gadtest::case "ELT proc: Magic's W of gad_inv_x1's ring (square 0.30, L 0.15, arm 0.15) is its CDL's 1.725 um" {
    gadtest::expect {abs([elt::magic_w square 0.30 0.15 0.15] - 1.725) < 1e-9} [elt::magic_w square 0.30 0.15 0.15]
}

gadtest::case "ELT fit: the least and greatest that elt/fit.md writes (sweep::span) hold in either order of unequal inputs" {
    foreach {vals want} {{0.5581 0.5588 0.5585} {0.5581 0.5588}  {0.5588 0.5581 0.5585} {0.5581 0.5588}
                         {10.67 1.6 2.4} {1.6 10.67}  {1.6 10.67 2.4} {1.6 10.67}  {-1 -3} {-3 -1}  {-3 -1} {-3 -1}} {
        gadtest::expect {[sweep::span $vals] eq $want} "span {$vals} = [sweep::span $vals], want {$want}"
    }
    elttest::refused {sweep::span {}} "*no value*"
    elttest::refused {sweep::span {1 x}} "*not a number*"
}

# ---------------------------------------------------------------- the constants
# elttest::fit_consts TEXT -> dict constant -> value, from elt/fit.md's
# "## Constants" table; fails on a missing section or constant
proc elttest::fit_consts {text} {
    if {![regexp {\n## Constants\n(.*?)\n## } $text -> body]} { error "fit.md: no '## Constants' section" }
    set out [dict create]
    foreach line [split $body \n] {
        if {![regexp {^\| ([a-z0-9_, A-Z]+) \| ([-0-9., ]+) \|} $line -> ks vs]} continue
        foreach k [split $ks ,] v [split $vs ,] {
            dict set out [string trim $k] [sweep::num "fit.md $k" [string trim $v]]
        }
    }
    foreach k {Kc d8 ka_sq pa_sq ka_an pa_an} {
        if {![dict exists $out $k]} { error "fit.md: no constant $k" }
    }
    return $out
}
# elttest::const_problems FIT -> the constants of elt/elt.tcl that differ from FIT
proc elttest::const_problems {fit} {
    set out {}
    dict for {k v} $fit {
        if {[set elt::$k] != $v} { lappend out "$k: elt/elt.tcl [set elt::$k], elt/fit.md $v" }
    }
    return $out
}
gadtest::case "ELT proc: elt/elt.tcl holds the constants of the committed fit (elt/fit.md), each one" {
    set text [gadtest::read [file join $gadtest::root elt fit.md]]
    set fit [elttest::fit_consts $text]
    set p [elttest::const_problems $fit]
    gadtest::expect {$p eq {}} [join $p "\n  "]
    # one constant off by its last written digit is found, alone
    dict for {k v} $fit {
        set off [dict replace $fit $k [expr {$v + ([string match pa_* $k] ? 0.01 : 0.0001)}]]
        set p [elttest::const_problems $off]
        gadtest::expect {[llength $p] == 1 && [string match "$k:*" [lindex $p 0]]} "$k changed: $p"
    }
    # a missing constant or section fails
    elttest::refused [list elttest::fit_consts [regsub -line {^\| d8 \|.*$} $text ""]] "*no constant d8*"
    elttest::refused [list elttest::fit_consts [string map {"## Constants" "## Constant"} $text]] "*no '## Constants' section*"
}

# ---------------------------------------------------------------- the sweep list
gadtest::case "ELT sweep: elt/sweep.txt spans the geometries §5.3 and issue 6 ask for" {
    set gs [sweep::read_list [file join $gadtest::root elt sweep.txt]]
    gadtest::expect {[llength $gs] >= 12} "[llength $gs] geometries"
    set shapes {}; set Ls {}; set arms {}; set dins {}
    foreach g $gs {
        lappend shapes [dict get $g shape]; lappend Ls [dict get $g L]
        lappend arms [expr {[dict get $g arm] > 0}]; lappend dins [dict get $g din]
        if {[dict get $g shape] eq "square"} { lappend sq [dict get $g din] } else { lappend an [dict get $g din] }
    }
    gadtest::expect {[lsort -unique $shapes] eq {annular square}} "shapes [lsort -unique $shapes]"
    foreach L {0.15 0.18 0.25 0.5} { gadtest::expect {[lsearch -exact -real $Ls $L] >= 0} "no geometry at L $L" }
    gadtest::expect {[lsort -unique $arms] eq {0 1}} "arm on and off"
    gadtest::expect {[tcl::mathfunc::min {*}$sq] == 0.28 && [tcl::mathfunc::max {*}$dins] == 2.0} "inner from 0.28 to 2.0"
    gadtest::expect {[tcl::mathfunc::min {*}$an] == [elt::annular_din_min]} "annular from its least opening"
}
gadtest::case "ELT sweep: a list line that does not say its geometry, or a garbled one, is refused" {
    elttest::refused [list sweep::read_list [file join $gadtest::root build tests no_such_list.txt]] "*no file*"
    set f [file join $gadtest::root build tests sw.txt]
    foreach {text why} {
        "sq_d030_l015_a015 square 0.30 0.15 0\n"     "*does not say its geometry*"
        "sq_d030_l015_a015 square 0.30 0.15\n"       "*want NAME SHAPE*"
        "oc_d030_l015_a015 octagon 0.30 0.15 0.15\n" "*not square or annular*"
        "sq_d030_l015_a015 square 0.3x 0.15 0.15\n"  "*not a number*"
        "# nothing\n"                                "*no geometry*"
    } {
        gadtest::write $f $text
        elttest::refused [list sweep::read_list $f] $why
    }
}

# ---------------------------------------------------------------- the readers
gadtest::case "ELT sweep: readers refuse a garbled Laplace output, netlist or DRC report" {
    set d [file join $gadtest::root build tests eltread]
    file mkdir $d
    set f [file join $d x.txt]
    foreach {text why} {
        "grid 0.01 wl 10.1\ngrid 0.005 wl 10.2\nwl 10.3\n"          ok
        "grid 0.01 wl 10.1\nwl 10.3\n"                             "*1 grid lines*"
        "grid 0.01 wl 10.1\ngrid 0.005 wl 10.2\n"                  "*no final 'wl' line*"
        "grid 0.01 wl 10.1\ngrid 0.005 wl 10.2\nwl 10.3\nwl 10.4\n" "*a line after the final*"
        "grid 0.01 wl 10.1\ngrid 0.005 wl abc\nwl 10.3\n"          "*not a number*"
        "grid 0.01 wl 10.1\nsolver diverged\nwl 10.3\n"            "*not a laplace.py line*"
        ""                                                         "*grid lines*"
    } {
        gadtest::write $f $text
        if {$why eq "ok"} { gadtest::expect {[sweep::laplace_wl $f] == 10.3} "good file" } else { elttest::refused [list sweep::laplace_wl $f] $why }
    }
    set n "X0 a b c VSUBS sky130_fd_pr__nfet_01v8 ad=0.09 pd=1.2 as=1 ps=7 w=1.725 l=0.15\n"
    foreach {text why} [list $n ok "* nothing\n" "*0 nfet_01v8 lines*" "$n$n" "*2 nfet_01v8 lines*" \
                            [string map {w=1.725 w=} $n] "*no w= and l=*" [string map {w=1.725 w=1.7x} $n] "*not a number*"] {
        gadtest::write $f $text
        if {$why eq "ok"} { gadtest::expect {[sweep::magic_wl $f] eq {1.725 0.15}} "good netlist" } else { elttest::refused [list sweep::magic_wl $f] $why }
    }
    foreach {text why} {
        "magic_drc\tx\tdrc(full)\nrule\t2\tx.2\ttext\ntotal\t2\nend\n"  ok
        "magic_drc\tx\tdrc(full)\nrule\t2\tx.2\ttext\ntotal\t3\nend\n"  "*do not add up*"
        "magic_drc\tx\tdrc(full)\nrule\t2\tx.2\ttext\ntotal\t2\n"       "*not a whole*"
    } {
        gadtest::write $f $text
        if {$why eq "ok"} { gadtest::expect {[sweep::magic_drc $f] eq {{x.2 2}}} "good report" } else { elttest::refused [list sweep::magic_drc $f] $why }
    }
    elttest::refused [list sweep::laplace_wl [file join $d none.txt]] "*no file*"
}

# ---------------------------------------------------------------- the report's gates
# the committed report, changed in memory: each gate's case just past its
# limit fails and the one just inside passes, on each side
proc elttest::scaled {text name col factor} {
    set rows [sweep::parse $text]
    set r [dict get $rows $name]
    set old [dict get $r $col]
    set new [format %.6f [expr {$old * $factor}]]
    set cells [lmap c $sweep::columns {dict get $r $c}]
    set line "| [join $cells { | }] |"
    set i [lsearch -exact $sweep::columns $col]
    set cells [lreplace $cells $i $i $new]
    set nline "| [join $cells { | }] |"
    if {[string first $line $text] < 0} { error "elttest::scaled: row $name not found as written" }
    return [string map [list $line $nline] $text]
}
gadtest::case "ELT sweep limits: each column of one row 1.01% off fails and 0.99% off passes, either side; the rest agree" {
    set text [gadtest::read $elttest::committed]
    set base [sweep::parse $text]
    set name [lindex [dict keys $base] 3]
    foreach col $sweep::numeric {
        foreach {f pass} {1.0101 0  1.0099 1  0.9899 0  0.9901 1} {
            set got [sweep::compare $base [sweep::parse [elttest::scaled $text $name $col $f]] 0.01]
            if {$pass} {
                gadtest::expect {$got eq {}} "$col x $f should pass: $got"
            } else {
                gadtest::expect {[llength $got] == 1 && [string match "$name: $col *" [lindex $got 0]]} "$col x $f should fail on $name alone: $got"
            }
        }
    }
}
gadtest::case "ELT sweep limits: a missing row, an extra row, a changed geometry, a garbled number or a missing section fails" {
    set text [gadtest::read $elttest::committed]
    set base [sweep::parse $text]
    set name [lindex [dict keys $base] 0]
    set r [dict get $base $name]
    set line "| [join [lmap c $sweep::columns {dict get $r $c}] { | }] |"
    gadtest::expect {[string first $line $text] >= 0} "no row $name"
    # missing row
    set less [string map [list "$line\n" ""] $text]
    gadtest::expect {[sweep::compare $base [sweep::parse $less] 0.01] eq [list "$name: in the committed report, not in the rerun"]} "missing row"
    gadtest::expect {[sweep::compare [sweep::parse $less] $base 0.01] eq [list "$name: in the rerun, not in the committed report"]} "extra row"
    # the same figures under another geometry: its row is missing, another is extra
    set moved [string map [list "$line\n" "[regsub {^\| (\S+) \| (\S+) \| (\S+) \|} $line {| \1 | \2 | 0.77 |}]\n"] $text]
    set p [sweep::compare $base [sweep::parse $moved] 0.01]
    gadtest::expect {[llength $p] == 2 && [string match "$name: in the committed report, not in the rerun" [lindex $p 0]]} "changed L: $p"
    # garbled figures
    foreach bad {1.7x25 {} 1,725 nan} {
        set g [string map [list "$line" [regsub {\| ([0-9.]+) \| ([0-9.]+) \|$} $line "| \\1 | $bad |"]] $text]
        elttest::refused [list sweep::parse $g] "*not a number*"
    }
    # each section left out
    foreach s $sweep::sections {
        elttest::refused [list sweep::parse [string map [list "\n$s\n" "\n"] $text]] "*no section '$s'*"
    }
    elttest::refused {sweep::parse ""} "*no section*"
}
gadtest::case "ELT sweep limits: a ratio 3.01% off is a miss and 2.99% off is not, either side" {
    foreach {v miss} {1.0301 1  1.0299 0  0.9699 1  0.9701 0} {
        set rows [list [dict create name a proc/magic 1.0 proc/laplace $v] [dict create name b proc/magic $v proc/laplace 1.0]]
        set m [sweep::misses $rows]
        if {$miss} {
            gadtest::expect {$m eq [list [list a proc/laplace $v] [list b proc/magic $v]]} "$v: $m"
        } else {
            gadtest::expect {$m eq {}} "$v: $m"
        }
    }
}
gadtest::case "ELT sweep limits: each miss must stand on UNMET.md (§5.3); a missing, misplaced or stale row fails" {
    set ms {{sq_d030_l015_a015 proc/magic 0.8879} {an_d036_l050_a015 proc/laplace 1.04}}
    set r1 "| ELT sweep miss sq_d030_l015_a015 proc/magic | §5.3, §5.6 | procedure W 1.53 um, Magic's 1.725 um |"
    set r2 "| ELT sweep miss an_d036_l050_a015 proc/laplace | §5.3 | the annular form at din/L 0.72 |"
    set hdr "| item | section | reason |\n|---|---|---|\n"
    gadtest::expect {[sweep::unmet_missing $ms "$hdr$r1\n$r2\n"] eq {}} "both listed"
    set p [sweep::unmet_missing $ms "$hdr$r1\n"]
    gadtest::expect {[llength $p] == 1 && [string match "*an_d036_l050_a015 proc/laplace*" [lindex $p 0]]} "one missing: $p"
    set p [sweep::unmet_missing $ms "$hdr$r1\n[string map {§5.3 §5.4} $r2]\n"]
    gadtest::expect {[llength $p] == 1} "row citing §5.4: $p"
    set p [sweep::unmet_missing $ms "$hdr$r1\n[string map {§5.3 §5.31} $r2]\n"]
    gadtest::expect {[llength $p] == 1} "row citing §5.31: $p"
    set p [sweep::unmet_missing [lrange $ms 0 0] "$hdr$r1\n$r2\n"]
    gadtest::expect {[llength $p] == 1 && [string match "*names no miss*take it off*" [lindex $p 0]]} "stale row: $p"
    set p [sweep::unmet_missing $ms "$hdr[string map {proc/magic proc/laplace} $r1]\n$r2\n"]
    gadtest::expect {[llength $p] == 2} "the other comparison's row: $p"
}

# ---------------------------------------------------------------- the sweep itself
gadtest::case "ELT sweep: a fresh `make -j2 sweep` agrees with the committed elt/sweep.md within 1% in every column" {
    file delete -force [file join $gadtest::root build sweep]
    set t0 [clock seconds]
    lassign [gadtest::run make -j2 sweep] rc out
    set dt [expr {[clock seconds] - $t0}]
    puts "      make -j2 sweep: exit $rc, $dt s"
    gadtest::expect {$rc == 0} $out
    set old [sweep::parse [gadtest::read $elttest::committed]]
    set new [sweep::parse [gadtest::read $elttest::fresh]]
    set p [sweep::compare $old $new 0.01]
    gadtest::expect {$p eq {}} "[llength $p] differences:\n  [join $p "\n  "]"
}
gadtest::case "ELT sweep: every miss beyond 3% (printed here) stands on UNMET.md" {
    set text [gadtest::read $elttest::fresh]
    set rows [dict values [sweep::parse $text]]
    set ms [sweep::misses $rows]
    puts "      [llength $ms] misses beyond 3% of [llength $rows] geometries:"
    foreach m $ms { puts "      [sweep::miss_line $m]" }
    # the report's own list says the same
    regexp {## Misses beyond 3%\n\n(.*?)\n\n## } $text -> listed
    gadtest::expect {[string trim $listed] eq [join [lmap m $ms {sweep::miss_line $m}] \n] || ($ms eq {} && [string trim $listed] eq "none")} "the report's miss list"
    set p [sweep::unmet_missing $ms [gadtest::read [file join $gadtest::root UNMET.md]]]
    gadtest::expect {$p eq {}} "[join $p "\n  "]"
}
gadtest::case "ELT sweep: the square form lies within its stated accuracy of the Laplace solve" {
    set rows [sweep::parse [gadtest::read $elttest::fresh]]
    set p [elttest::within $rows square]
    gadtest::expect {$p eq {}} [join $p "\n  "]
    # the check itself, on the sweep's rows with one square row changed:
    # 0.6% off at din/L >= 1 fails on that row alone, 0.4% passes; below
    # din/L 1 the limit is 2.5%
    foreach {name v bad} {sq_d030_l015_a015 1.006 1  sq_d030_l015_a015 0.994 1  sq_d030_l015_a015 1.004 0  sq_d030_l015_a015 0.996 0
                          sq_d028_l050_a000 1.026 1  sq_d028_l050_a000 0.974 1  sq_d028_l050_a000 1.024 0  sq_d028_l050_a000 0.976 0} {
        set planted [dict replace $rows $name [dict replace [dict get $rows $name] proc/laplace $v]]
        set p [elttest::within $planted square]
        gadtest::expect {[llength $p] == $bad && (!$bad || [string match "$name:*" [lindex $p 0]])} "$name at $v: $p"
    }
}
gadtest::case "ELT sweep: the annular form lies within its stated accuracy of the Laplace solve" {
    set rows [sweep::parse [gadtest::read $elttest::fresh]]
    set p [elttest::within $rows annular]
    gadtest::expect {$p eq {}} [join $p "\n  "]
}
gadtest::case "ELT sweep: elt::magic_w gives Magic's extracted W of every sweep geometry (square 0.05%, annular 0.3% without an arm, 3% with one)" {
    set rows [sweep::parse [gadtest::read $elttest::fresh]]
    dict for {name r} $rows {
        set w [elt::magic_w [dict get $r shape] [dict get $r inner_um] [dict get $r L_um] [dict get $r arm_um]]
        set lim [expr {[dict get $r shape] eq "square" ? 0.0005 : ([dict get $r arm_um] == 0 ? 0.003 : 0.03)}]
        gadtest::expect {abs($w / [dict get $r W_magic_um] - 1) <= $lim} "$name: magic_w $w, Magic [dict get $r W_magic_um]"
    }
}
gadtest::case "ELT sweep: each geometry's DRC stands beside it: poly.11 on every ring, x.2 on every annular ring" {
    set text [gadtest::read $elttest::fresh]
    set rows [sweep::parse $text]
    dict for {name r} $rows {
        gadtest::expect {[regexp -line "^\\| $name \\| (\[^|\]*) \\| (\[^|\]*) \\|\$" $text -> mag kl]} "$name: no DRC row"
        gadtest::expect {[regexp {poly\.11 [1-9]} $mag]} "$name: Magic $mag"
        if {[dict get $r shape] eq "annular"} { gadtest::expect {[regexp {x\.2 [1-9]} $mag]} "$name: Magic $mag" }
        gadtest::expect {[string trim $kl] ne ""} "$name: no KLayout result"
    }
}
