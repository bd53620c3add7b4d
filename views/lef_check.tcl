#!/usr/bin/env tclsh
# The LEF check (Gaddra specification §9.4, fault D3 of §13.1).
#   tclsh views/lef_check.tcl -lef LEF -tech TECH.tlef -lyp LAYERS.lyp \
#       -build BUILD -gds GDSDIR -work WORKDIR -python PYTHON ?-ref REGENERATED.lef? CELL ...
# Checks, each printed as one line "lef<TAB>ITEM<TAB>pass|fail<TAB>REASON":
#   same      LEF equals REGENERATED.lef byte for byte (with -ref); a
#             difference names its first differing line
#   parse     LEF parses (views/lef.tcl's strict parser), ends in END LIBRARY
#   grid      every coordinate lies on the technology's manufacturing grid
#   site      SITE gad_site is CLASS CORE, site_width x cell_height
#   macros    the LEF's macros are exactly the CELLs named
#   per cell: site, origin 0 0, SIZE = the abutment box (prBoundary box of
#             GDSDIR/<cell>/<cell>.gds, which Magic writes from FIXED_BBOX),
#             pins = ports of cells/<cell>/<cell>.cdl by name, every pin
#             rectangle on a shape of its layer labelled with its name in
#             the GDS, every li1..met5 shape of the GDS under a LEF pin or
#             OBS rectangle (so the router keeps clear of it), and FOREIGN
#             naming a structure of the built BUILD/<cell>/<cell>.gds
# GDSDIR/<cell>/<cell>.gds is the stream-out that views/lef_magic.tcl
# writes from the cell's .mag beside Magic's LEF.
# -python is a command (with arguments, when a test gives a stand-in) that
# must run Python with the klayout module: before any question it is run
# as PYTHON -c PROBE, a probe that imports klayout.db and prints
# "klayout VERSION"; any other answer or exit code means the check cannot run.
# The first line of the report is a comment line (starting "# "), the
# statement of Gaddra specification §1.3; the next (also "# ") names the
# KLayout Python that answered the probe.
# The last line is "lef<TAB>LEF<TAB>pass|fail<TAB>N checks, M failed".
# Exit 0 when every check passed, 1 when one failed, 2 when the check
# could not run (a missing file or tool, a -python that is not a Python
# with the klayout module, an unreadable layout): never a pass.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root signoff lib.tcl]
source [file join $root tech figures.tcl]
source [file join $here lef.tcl]

puts "# No radiation or silicon results are claimed; total-dose behaviour was not simulated."

set nchecks 0
set nfailed 0
proc report {item ok reason} {
    global nchecks nfailed
    incr nchecks
    if {!$ok} { incr nfailed }
    puts "lef\t$item\t[expr {$ok ? "pass" : "fail"}]\t$reason"
}
proc finish {} {
    global nchecks nfailed opt
    set ok [expr {$nfailed == 0 && $nchecks > 0}]
    puts "lef\t$opt(-lef)\t[expr {$ok ? "pass" : "fail"}]\t$nchecks checks, $nfailed failed"
    exit [expr {$ok ? 0 : 1}]
}

# ---- arguments
array set opt {-ref {}}
set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a in {-lef -tech -lyp -build -gds -work -python -ref}} {
        set opt($a) [lindex $argv [incr i]]
    } elseif {[string index $a 0] eq "-"} {
        gad::fail lef "unknown option $a"
    } else { lappend cells $a }
}
foreach o {-lef -tech -lyp -build -gds -work -python} {
    if {![info exists opt($o)] || $opt($o) eq {}} { gad::fail lef "option $o is missing" }
}
if {![llength $cells]} { gad::fail lef "no cell named" }
foreach f [list $opt(-tech) $opt(-lyp)] {
    if {![file exists $f]} { gad::fail lef "missing $f" }
}
# -python may be a command with arguments (a test passes a stand-in); it
# must be a Python that imports klayout.db
if {[auto_execok [lindex $opt(-python) 0]] eq {}} { gad::fail lef "python '[lindex $opt(-python) 0]' is not on PATH" }
set probe {import klayout.db as db; print("klayout " + db.__version__)}
if {[catch {exec {*}$opt(-python) -c $probe 2>@1} answer]} {
    # the last line Python wrote (its exception), without exec's own note
    set said [lsearch -all -inline -not -regexp [split [string trim $answer] \n] {^\s*$|^child process exited abnormally$}]
    gad::fail lef "python '$opt(-python)' is not a Python with the klayout module: the probe (import klayout.db) failed: [string trim [lindex $said end]]"
}
if {![regexp {^klayout ([0-9]+\.[0-9]+(\.[0-9]+)?)$} [string trim $answer] -> kversion]} {
    gad::fail lef "python '$opt(-python)' is not a Python with the klayout module: the probe (import klayout.db) answered '[string map {\n { | }} [string trim $answer]]', not 'klayout VERSION'"
}
puts "# KLayout Python: $opt(-python) (klayout $kversion)"
foreach c $cells {
    foreach f [list [file join $opt(-gds) $c $c.gds] [file join $opt(-build) $c $c.gds] [file join $root cells $c $c.cdl]] {
        if {![file exists $f]} { gad::fail lef "$c: missing $f" }
    }
}
file mkdir $opt(-work)
if {[catch {
    set u [lef::tech_units $opt(-tech)]
    set routing [lef::routing_layers $opt(-tech)]
} err]} { gad::fail lef $err }
set dbu  [dict get $u dbu]
set grid [dict get $u grid]

# ---- same: the committed file equals the regenerated one
proc read_bytes {file} {
    set f [open $file rb]; set t [read $f]; close $f; return $t
}
proc first_difference {a b} {
    # a final newline ends the last line; it does not start another one
    set na [string match "*\n" $a]
    set nb [string match "*\n" $b]
    set la [split [expr {$na ? [string range $a 0 end-1] : $a}] \n]
    set lb [split [expr {$nb ? [string range $b 0 end-1] : $b}] \n]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        set ea [expr {$i >= [llength $la]}]
        set eb [expr {$i >= [llength $lb]}]
        if {$ea || $eb || [lindex $la $i] ne [lindex $lb $i]} {
            set ta [expr {$ea ? "(end of file)" : "'[lindex $la $i]'"}]
            set tb [expr {$eb ? "(end of file)" : "'[lindex $lb $i]'"}]
            return "first difference at line [expr {$i + 1}]: committed $ta, regenerated $tb"
        }
    }
    if {$na != $nb} { return "the files differ in their final newline only" }
    if {$a ne $b} { return "the files differ (no line differs: check the bytes)" }
    return {}
}
if {$opt(-ref) ne {}} {
    if {![file exists $opt(-ref)]} { gad::fail lef "missing regenerated LEF $opt(-ref)" }
    if {![file exists $opt(-lef)]} {
        report same 0 "no committed LEF $opt(-lef)"
        finish
    }
    set d [first_difference [read_bytes $opt(-lef)] [read_bytes $opt(-ref)]]
    report same [expr {$d eq {}}] [expr {$d eq {} ? "equals $opt(-ref)" : "$opt(-lef) differs from $opt(-ref): $d"}]
}

# ---- parse
if {![file exists $opt(-lef)]} {
    report parse 0 "no LEF $opt(-lef)"
    finish
}
if {[catch {lef::parse $opt(-lef) $dbu} lib]} {
    report parse 0 "does not parse: $lib"
    finish
}
report parse 1 "[llength [dict keys [dict get $lib macros]]] macros, [llength [dict keys [dict get $lib sites]]] sites"

# ---- grid
set offgrid {}
dict for {m md} [dict get $lib macros] {
    set rects [dict get $md obs]
    dict for {p pd} [dict get $md pins] { lappend rects {*}[dict get $pd rects] }
    foreach r $rects {
        foreach v [lrange $r 1 end] { if {$v % $grid} { lappend offgrid "$m [lef::fmt $v $dbu]" } }
    }
    foreach v [concat [dict get $md size] [dict get $md origin]] {
        if {$v % $grid} { lappend offgrid "$m [lef::fmt $v $dbu]" }
    }
}
report grid [expr {![llength $offgrid]}] [expr {[llength $offgrid] ? "off the [lef::fmt $grid $dbu] um grid: [lrange $offgrid 0 4]" : "every coordinate on the [lef::fmt $grid $dbu] um grid"}]

# ---- site
set site_name gad_site
set site_w [lef::num [gad::F site_width] $dbu]
set cell_h [lef::num [gad::F cell_height] $dbu]
if {![dict exists $lib sites $site_name]} {
    report site 0 "no SITE $site_name"
} else {
    set s [dict get $lib sites $site_name]
    set ok [expr {[dict get $s class] eq "CORE" && [dict get $s size] eq [list $site_w $cell_h]}]
    report site $ok "SITE $site_name CLASS [dict get $s class] SIZE [lmap v [dict get $s size] {lef::fmt $v $dbu}] (want CORE [gad::F site_width] x [gad::F cell_height])"
}

# ---- macros
set have [lsort [dict keys [dict get $lib macros]]]
set want [lsort $cells]
report macros [expr {$have eq $want}] "LEF macros {$have}, cells {$want}"

# ---- per cell
proc cdl_ports {file cell} { return [gad::subckt_ports $file $cell] }

proc shapes_answer {cell md} {
    global opt dbu routing
    set req [file join $opt(-work) $cell.shapes.req]
    set ans [file join $opt(-work) $cell.shapes.txt]
    file delete -force $ans
    set f [open $req w]
    puts $f "dbu $dbu"
    puts $f "cell $cell"
    puts $f "layers $routing"
    set asked 0
    dict for {p pd} [dict get $md pins] {
        foreach r [dict get $pd rects] {
            puts $f "pin $p $r"
            puts $f "cover $r"
            incr asked
        }
    }
    foreach r [dict get $md obs] { puts $f "cover $r" }
    puts $f "foreign [dict get $md foreign] [file normalize [file join $opt(-build) $cell $cell.gds]]"
    close $f
    set gds [file join $opt(-gds) $cell $cell.gds]
    if {[catch {exec {*}$opt(-python) [file join $::here lef_shapes.py] $opt(-lyp) $gds $req $ans 2>@1} out]} {
        gad::fail lef "$cell: lef_shapes.py failed: $out"
    }
    if {![file exists $ans]} { gad::fail lef "$cell: lef_shapes.py wrote no answer" }
    set lines [split [string trim [lef::read_text $ans]] \n]
    if {[lindex $lines end] ne "end"} { gad::fail lef "$cell: answer $ans is cut short (no 'end')" }
    set a [dict create boundary {} pins {} uncovered {} foreign {}]
    foreach l [lrange $lines 0 end-1] {
        if {[regexp {^boundary (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]} {
            dict set a boundary [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^pin (\S+) (\S+ -?\d+ -?\d+ -?\d+ -?\d+) (on|off|nolabel) (\d+)$} $l -> p r v area]} {
            dict lappend a pins [list $p $r $v $area]
        } elseif {[regexp {^foreign (\S+) (yes|no) ?(.*)$} $l -> name has tops]} {
            dict set a foreign [list $name $has $tops]
        } elseif {[regexp {^uncovered (\S+) (\d+)$} $l -> layer area]} {
            dict set a uncovered $layer $area
        } else { gad::fail lef "$cell: cannot parse answer line '$l'" }
    }
    if {[llength [dict get $a pins]] != $asked} {
        gad::fail lef "$cell: asked about $asked pin rectangles, answered [llength [dict get $a pins]]"
    }
    if {[dict get $a boundary] eq {}} { gad::fail lef "$cell: no boundary in the answer" }
    if {[dict get $a foreign] eq {}} { gad::fail lef "$cell: no FOREIGN answer" }
    foreach layer $routing {
        if {![dict exists $a uncovered $layer]} { gad::fail lef "$cell: no coverage answer for $layer" }
    }
    return $a
}

proc um {v} { return [lef::fmt $v $::dbu] }

foreach cell $cells {
    if {![dict exists $lib macros $cell]} continue
    set md [dict get $lib macros $cell]
    report $cell/site [expr {[dict get $md site] eq $site_name}] "SITE [dict get $md site]"
    lassign [dict get $md size] w h
    report $cell/rows [expr {$h == $cell_h && $w > 0 && $w % $site_w == 0}] \
        "SIZE [um $w] BY [um $h]: want a whole number of [gad::F site_width] um sites by [gad::F cell_height] um"
    report $cell/origin [expr {[dict get $md origin] eq {0 0}}] "ORIGIN [lmap v [dict get $md origin] {um $v}]"

    set a [shapes_answer $cell $md]
    set bb [dict get $a boundary]
    set want_bb [list 0 0 $w $h]
    report $cell/size [expr {$bb eq $want_bb}] \
        "LEF SIZE [um $w] BY [um $h]; abutment box (GDS prBoundary) [lmap v $bb {um $v}]"

    lassign [dict get $a foreign] fname has tops
    report $cell/foreign [expr {$has eq "yes"}] \
        "FOREIGN $fname: [expr {$has eq "yes" ? "a structure" : "no structure"}] of [file join $opt(-build) $cell $cell.gds] (top cells: $tops)"

    if {[catch {cdl_ports [file join $::root cells $cell $cell.cdl] $cell} ports]} {
        report $cell/ports 0 $ports
    } else {
        set lp [lsort [dict keys [dict get $md pins]]]
        set cp [lsort $ports]
        set dup [expr {[llength [lsort -unique $ports]] != [llength $ports]}]
        report $cell/ports [expr {$lp eq $cp && !$dup}] "LEF pins {$lp}, CDL ports {$cp}"
    }
    dict for {p pd} [dict get $md pins] {
        if {![llength [dict get $pd rects]]} { report "$cell/pin $p" 0 "no rectangle" }
    }
    foreach ans [dict get $a pins] {
        lassign $ans p r v area
        lassign $r layer x1 y1 x2 y2
        set what "$cell/pin $p $layer [um $x1] [um $y1] [um $x2] [um $y2]"
        switch -- $v {
            on      { report $what 1 "on a $layer shape labelled $p" }
            off     { report $what 0 "[format %.6f [expr {double($area) / $dbu / $dbu}]] um2 of it off the $layer shapes labelled $p" }
            nolabel { report $what 0 "no $layer shape labelled $p in the layout" }
        }
    }
    foreach layer $routing {
        set area [dict get $a uncovered $layer]
        report "$cell/cover $layer" [expr {$area == 0}] \
            [expr {$area == 0 ? "every $layer shape under a pin or OBS rectangle" : "[format %.6f [expr {double($area) / $dbu / $dbu}]] um2 of $layer under no pin or OBS rectangle"}]
    }
}
finish
