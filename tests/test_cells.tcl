# Tests of the cell layouts, figures (§3), the ELT procedure (§5.1) and
# LVS (§9.2), with the damaged copies D2, D5, D6, F3 and F5 (§13.1).
source [file join $gadtest::root tech figures.tcl]
source [file join $gadtest::root elt elt.tcl]
source [file join $gadtest::root signoff figures_check.tcl]

# ---------------------------------------------------------------- figures
gadtest::case "figures: every figure has a value, a unit and a reason" {
    set n 0
    foreach line [split [gadtest::read [file join $gadtest::root tech figures.tcl]] \n] {
        if {![string match "gad::fig *" $line]} continue
        incr n
        gadtest::expect {[llength $line] == 5} "figure line does not have name, value, unit, reason: $line"
        lassign $line - name value unit reason
        gadtest::expect {[string length $reason] > 10} "figure $name has no reason"
        gadtest::expect {$unit in {um -}} "figure $name has unit '$unit'"
        if {$unit eq "um"} { gadtest::expect {[string is double -strict $value]} "figure $name = $value" }
    }
    gadtest::expect {$n >= 20} "only $n figures found"
}

foreach cell [gadtest::cells] {
    gadtest::case "figures: $cell as drawn agrees with tech/figures.tcl" [string map [list @CELL@ $cell] {
        lassign [gadtest::run make CELL=@CELL@ figures] rc out
        gadtest::expect {$rc == 0} $out
        gadtest::expect {[string match "figures\t@CELL@\tpass*" [gadtest::read build/@CELL@/figures.txt]]} "verdict"
        gadtest::expect {[lindex [split [gadtest::read build/@CELL@/figures.txt] \n] 1] eq "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."} "second line: the §1.3 statement"
    }]
}

# planted measurements: one figure just off on either side, a missing
# line, a garbled line, a pin off its track
set measured [figcheck::parse [gadtest::read build/gad_inv_x1/measured.txt]]
gadtest::case "figures: the real measurements pass" {
    gadtest::expect {[llength [figcheck::compare gad_inv_x1 $measured]] == 0} [figcheck::compare gad_inv_x1 $measured]
}
foreach {what key delta} {
    "cell height 0.005 um high" cell_height 0.005
    "cell height 0.005 um low" cell_height -0.005
    "rail width 0.005 um wide" rail_width 0.005
    "ELT gate length 0.005 um short" elt_l -0.005
    "ELT inner edge 0.01 um wide" elt_din 0.01
    "ELT outer edge 0.01 um narrow" elt_outer -0.01
    "guard-ring pitch 0.005 um long" gr_pitch 0.005
    "guard-ring width 0.005 um narrow" gr_width -0.005
    "ring-to-ELT spacing 0.01 um below the least" gr_diff_space -0.01
    "pin A 0.05 um off its track" pin_A_x 0.05
    "slice pitch 0.005 um long" slice_pitch 0.005
    "slice pitch 0.005 um short" slice_pitch -0.005
    "li1 under the bottom rail 0.005 um narrow" li_rail_width -0.005
    "li1 under the bottom rail 0.005 um wide" li_rail_width 0.005
    "li1 under the top rail 0.005 um narrow" li_rail_width_top -0.005
    "top rail centre 0.005 um above the track grid's mirror line" rail_y_top 0.005
    "bottom rail centre 0.005 um below the track grid's mirror line" rail_y_bottom -0.005
    "areaid.standardc count one" areaid_standardc 1
} {
    gadtest::case "figures: fails when only the $what" [list apply {{m key delta} {
        dict set m $key [expr {[dict get $m $key] + $delta}]
        set p [figcheck::compare gad_inv_x1 $m]
        gadtest::expect {[llength $p] == 1} "expected one problem, got: $p"
    }} $measured $key $delta]
}
# the figure side of the horizontal tracks: pitch or offset one 0.005 um
# step off, either way, and the layout no longer agrees
foreach {fig delta} {track_y_pitch 0.005 track_y_pitch -0.005 track_y_offset 0.005 track_y_offset -0.005} {
    gadtest::case "figures: fails when only the figure $fig is [expr {$delta > 0 ? {0.005 um larger} : {0.005 um smaller}}]" [list apply {{m fig delta} {
        set keep [dict get $gad::figs $fig]
        dict set gad::figs $fig value [expr {[dict get $keep value] + $delta}]
        set p [figcheck::compare gad_inv_x1 $m]
        dict set gad::figs $fig $keep
        gadtest::expect {[llength $p] >= 1 && [llength [lsearch -all -inline -not -glob $p "rail_y_*horizontal track*"]] == 0} \
            "expected only rail-track problems, got: $p"
        gadtest::expect {[llength [figcheck::compare gad_inv_x1 $m]] == 0} "the figure was not restored"
    }} $measured $fig $delta]
}
# pin access: pin A's shape cut down to hold exactly one router access
# (an mcon on li1, a 0.14 um track wire on met1: the pin_layer figure's
# one) centred on the track at y = track_y_offset + 6 track_y_pitch;
# one 0.005 um step less at either end fails
set pa_h [expr {[dict get $figcheck::access [gad::F pin_layer]] / 2.0}]
set pa_y [expr {[gad::F track_y_offset] + 6 * [gad::F track_y_pitch]}]
foreach {what d1 d2 nprob} {
    "holds exactly one router access on a horizontal track: passes" 0 0 0
    "is 0.005 um short of a router access at its bottom: fails" 0.005 0 1
    "is 0.005 um short of a router access at its top: fails" 0 -0.005 1
} {
    gadtest::case "figures: pin A's shape $what" [list apply {{m y1 y2 nprob} {
        dict set m pin_A_y1 $y1
        dict set m pin_A_y2 $y2
        set p [figcheck::compare gad_inv_x1 $m]
        gadtest::expect {[llength $p] == $nprob} "expected $nprob problems for y $y1 to $y2, got: $p"
        if {$nprob} { gadtest::expect {[string match "*pin A*holds no*access*" $p]} $p }
    }} $measured [expr {$pa_y - $pa_h + $d1}] [expr {$pa_y + $pa_h + $d2}] $nprob]
}
foreach {what key value want} {
    "pin A is on met2" pin_A_layer met2 "pin A is on met2, not met1"
    "pin Y is labelled on met1 with no pin shape under it" pin_Y_layer label=met1/pin=none/drawn=met1 "pin Y is on label=met1/pin=none/drawn=met1, not met1"
    "the areaid.standardc count is garbled" areaid_standardc x "areaid_standardc = 'x' is not a count"
} {
    gadtest::case "figures: fails when only $what" [list apply {{m key value want} {
        dict set m $key $value
        set p [figcheck::compare gad_inv_x1 $m]
        gadtest::expect {$p eq [list $want]} "expected '$want', got: $p"
    }} $measured $key $value $want]
}
foreach key {slice_pitch li_rail_width rail_y_top areaid_standardc pin_A_layer pin_A_y2} {
    gadtest::case "figures: fails when only $key is missing" [list apply {{m key} {
        set p [figcheck::compare gad_inv_x1 [dict remove $m $key]]
        gadtest::expect {[llength $p] == 1} "expected one problem, got: $p"
    }} $measured $key]
}
# the li1 under a rail is measured as its least height along the cell:
# a rail whose li1 is 0.17 um on one half and 0.20 um on the other reads
# 0.17, whichever half is the narrow one
gadtest::case "figures: the li1 rail width is the least along the rail, in either order" {
    set dir build/tests/figures
    file mkdir $dir
    gadtest::write $dir/lirail.mag "magic\ntech sky130A\nproperties\nstring FIXED_BBOX 0 0 460 952\n<< end >>\n"
    set gen {
import sys
import klayout.db as db
out, narrow, wide = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
lay = db.Layout()
lay.dbu = 0.001
top = lay.create_cell("lirail")
m1, li = lay.layer(68, 20), lay.layer(67, 20)
for y in (0, 4760):
    top.shapes(m1).insert(db.Box(0, y - 240, 2300, y + 240))
    top.shapes(li).insert(db.Box(0, y - narrow, 1150, y + narrow))
    top.shapes(li).insert(db.Box(1150, y - wide, 2300, y + wide))
lay.write(out)
}
    foreach {order a b} {narrow-left 85 100 narrow-right 100 85} {
        lassign [gadtest::run $::env(PYTHON_EXE) -c $gen $dir/lirail_$order.gds $a $b] rc out
        gadtest::expect {$rc == 0} $out
        lassign [gadtest::run $::env(PYTHON_EXE) signoff/measure.py $dir/lirail_$order.gds $dir/lirail.mag] rc out
        gadtest::expect {$rc == 0} $out
        set m [figcheck::parse [join [lsearch -all -inline -regexp [split $out \n] {^li_rail_width}] \n]]
        gadtest::expect {[dict get $m li_rail_width] == 0.17 && [dict get $m li_rail_width_top] == 0.17} "$order: $out"
    }
}
# damaged copies, each run through `make figures`
foreach {name patch want} {
    fig_pin fig_pin_a_on_met2.patch "pin A is on met2, not met1"
    fig_sc  areaid_standardc_painted.patch "1 shapes of areaid.standardc (81/4) drawn (§2.3: none)"
} {
    gadtest::case "figures: a copy from $patch fails on '$want' alone" [list apply {{name patch want} {
        set dir [gadtest::copy $name $patch]
        lassign [gadtest::run -dir $dir make CELL=gad_inv_x1 figures] rc out
        gadtest::expect {$rc != 0} "the figures check passed:\n$out"
        gadtest::expect {[string first "figures\tgad_inv_x1\tfail\t$want\n" "$out\n"] >= 0} "not the one reason '$want':\n$out"
    }} $name $patch $want]
}
# §2.3 on the arrays (each cell between two gad_gr, and the abutment
# array), both as Magic writes them and as tiled for KLayout
gadtest::case "§2.3: no areaid.standardc on the context and abutment arrays" {
    set gds {}
    foreach a [concat [lmap c [gadtest::cells] {string cat ctx_ $c}] abut] {
        lappend gds build/drc/$a/$a.gds build/drc/$a/$a.tiled.gds
    }
    lassign [gadtest::run make {*}$gds] rc out
    gadtest::expect {$rc == 0} $out
    foreach g $gds {
        lassign [gadtest::run $::env(PYTHON_EXE) signoff/measure.py --areaid $g] rc out
        gadtest::expect {$rc == 0 && $out eq "areaid_standardc 0"} "$g: $out"
    }
}
# The planted case is read on the tiled array (the one the kit's KLayout
# deck reads, tiled from the cells' own GDS): Magic's own array GDS
# (abut.gds) did not carry the cell's MASKHINTS_STDCELL rectangle when
# this test was written, so it could not show the fault.
gadtest::case "§2.3: the tiled abutment array of a copy that paints areaid.standardc has it" {
    set dir [gadtest::copy sc_abut areaid_standardc_painted.patch]
    lassign [gadtest::run -dir $dir make build/drc/abut/abut.tiled.gds] rc out
    gadtest::expect {$rc == 0} $out
    lassign [gadtest::run $::env(PYTHON_EXE) signoff/measure.py --areaid $dir/build/drc/abut/abut.tiled.gds] rc out
    gadtest::expect {$rc == 0 && [regexp {^areaid_standardc ([0-9]+)$} $out -> n] && $n > 0} "abut.tiled.gds: $out"
}
gadtest::case "§2.3: the count cannot run on a missing or garbled GDS" {
    set bad build/tests/figures/garbled.gds
    gadtest::write $bad "this is not a GDS file\n"
    foreach g [list build/no_such.gds $bad] {
        lassign [gadtest::run $::env(PYTHON_EXE) signoff/measure.py --areaid $g] rc out
        gadtest::expect {$rc != 0 && ![string match "*areaid_standardc*" $out]} "$g: $out"
    }
}
# the guard ring's top strip (RH.3): the insets equal gr_top_inset; the
# gaps lie from gr_pitch to gr_top_pitch; each limit and one grid step past it
foreach {what key value word} [list \
    "top-strip left inset 0.005 um in"       gr_top_inset       [expr {[gad::F gr_top_inset] + 0.005}] gr_top_inset \
    "top-strip left inset 0.005 um out"      gr_top_inset       [expr {[gad::F gr_top_inset] - 0.005}] gr_top_inset \
    "top-strip right inset 0.005 um in"      gr_top_inset_right [expr {[gad::F gr_top_inset] + 0.005}] gr_top_inset \
    "top-strip right inset 0.005 um out"     gr_top_inset_right [expr {[gad::F gr_top_inset] - 0.005}] gr_top_inset \
    "greatest top-strip gap at gr_top_pitch"  gr_top_gap_max [gad::F gr_top_pitch] {} \
    "greatest top-strip gap 0.005 um over gr_top_pitch" gr_top_gap_max [expr {[gad::F gr_top_pitch] + 0.005}] gr_top_pitch \
    "least top-strip gap at gr_pitch"         gr_top_gap_min [gad::F gr_pitch] {} \
    "least top-strip gap 0.005 um under gr_pitch" gr_top_gap_min [expr {[gad::F gr_pitch] - 0.005}] gr_pitch \
] {
    gadtest::case "figures: [expr {$word eq {} ? "passes" : "fails"}] when only the $what" [list apply {{m key value word} {
        dict set m $key $value
        set p [figcheck::compare gad_inv_x1 $m]
        if {$word eq {}} {
            gadtest::expect {[llength $p] == 0} "expected a pass, got: $p"
        } else {
            gadtest::expect {[llength $p] == 1 && [string match "* $word *" [lindex $p 0]]} "expected one problem naming $word, got: $p"
        }
    }} $measured $key $value $word]
}
gadtest::case "figures: gad_inv_x1's top-strip gaps are 0.345 um least and 0.35 um greatest" {
    gadtest::expect {[dict get $measured gr_top_gap_min] == 0.345 && [dict get $measured gr_top_gap_max] == 0.35} \
        "least [dict get $measured gr_top_gap_min], greatest [dict get $measured gr_top_gap_max]"
}
gadtest::case "figures: measure.py's least and greatest top-strip gap, unequal gaps in both orders" {
    foreach xs {{0.0 0.35 0.695} {0.0 0.345 0.695}} {
        lassign [gadtest::run $::env(PYTHON_EXE) -c \
            "import sys; sys.path.insert(0, 'signoff'); import measure; print(*measure.top_gaps(\[[join $xs ,]\]))"] rc out
        gadtest::expect {$rc == 0 && [string trim $out] eq "0.345 0.35"} "centres $xs: $out"
    }
    lassign [gadtest::run $::env(PYTHON_EXE) -c "import sys; sys.path.insert(0, 'signoff'); import measure; print(*measure.top_gaps(\[0.28\]))"] rc out
    gadtest::expect {$rc == 0 && [string trim $out] eq "None None"} "one centre: $out"
}

gadtest::case "draw: a 5-site top strip gets six contacts 0.345-0.35 um apart from gr_top_inset; 2, 3, 4, 6 and 18 sites get both end contacts moved in by the least grid steps that fit" {
    source [file join $gadtest::root cells draw.tcl]
    set xs [draw::top_strip_x 2.30]
    gadtest::expect {$xs eq {0.280 0.630 0.975 1.325 1.670 2.020}} "5 sites: $xs"
    foreach {n inset} {2 0.285 3 0.340 4 0.395 6 0.330 18 0.290} {
        set w [expr {$n * [gad::F site_width]}]
        set bad [catch {draw::top_strip_x $w} xs]
        gadtest::expect {!$bad && [lindex $xs 0] == $inset && abs($w - [lindex $xs end] - $inset) < 1e-9} "$n sites: $xs"
        # from gr_top_inset, and one grid step less than the inset chosen, it does not fit
        set bad [catch {draw::top_strip_spread $w [gad::F gr_top_inset]} err]
        gadtest::expect {$bad && [string match "*apart, outside gr_pitch*" $err]} "$n sites at gr_top_inset: $err"
        gadtest::expect {[catch {draw::top_strip_spread $w [expr {$inset - 0.005}]}]} "$n sites one step less than $inset fits"
    }
}
gadtest::case "draw: every width of 2 to 40 sites gets a mirror-symmetric top strip, gaps from gr_pitch to gr_top_pitch, end contacts from gr_top_inset to gr_top_pitch past the hole's corner; one site is refused" {
    source [file join $gadtest::root cells draw.tcl]
    set amax [expr {[gad::F gr_width] / 2.0 + [gad::F gr_top_pitch]}]
    for {set n 2} {$n <= 40} {incr n} {
        set w [expr {$n * [gad::F site_width]}]
        if {[catch {draw::top_strip_x $w} xs]} { gadtest::expect 0 "$n sites refused: $xs"; continue }
        set a [lindex $xs 0]
        gadtest::expect {$a >= [gad::F gr_top_inset] - 1e-9 && $a <= $amax + 1e-9} "$n sites: inset $a"
        foreach x $xs y [lreverse $xs] { gadtest::expect {abs($x + $y - $w) < 1e-9} "$n sites: not mirror-symmetric: $xs" }
        foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
            set g [expr {$x2 - $x1}]
            gadtest::expect {$g >= [gad::F gr_pitch] - 1e-9 && $g <= [gad::F gr_top_pitch] + 1e-9} "$n sites: gap $g"
        }
    }
    set bad [catch {draw::top_strip_x [gad::F site_width]} err]
    gadtest::expect {$bad && [string match "*no end-contact inset*no room*" $err]} "one site: $err"
}
gadtest::case "draw: a top strip that needs gr_top_pitch fits at gr_top_inset; with the figure one grid step less its ends move in; below gr_pitch it is refused" {
    source [file join $gadtest::root cells draw.tcl]
    set keep [gad::F gr_top_pitch]
    dict set gad::figs gr_top_pitch value [expr {$keep - 0.005}]
    set bad [catch {draw::top_strip_spread 2.30 [gad::F gr_top_inset]} err]
    set moved [draw::top_strip_x 2.30]
    dict set gad::figs gr_top_pitch value [expr {[gad::F gr_pitch] - 0.005}]
    set refused [catch {draw::top_strip_x 2.30} err2]
    dict set gad::figs gr_top_pitch value $keep
    gadtest::expect {$bad && [string match "*0.350 um apart*" $err]} "figure 0.005 um less, from gr_top_inset: $err"
    gadtest::expect {[lindex $moved 0] > [gad::F gr_top_inset]} "figure 0.005 um less: $moved"
    gadtest::expect {$refused && [string match "*no end-contact inset*" $err2]} "gr_top_pitch under gr_pitch: $err2"
    gadtest::expect {[lindex [draw::top_strip_x 2.30] 0] == [gad::F gr_top_inset]} "at the figure"
}
gadtest::case "figures: the top strip's insets are judged against draw::top_strip_x for the cell's width (18 sites: 0.29 um passes, 0.28 and 0.295 fail)" {
    set m [dict merge $measured {cell_width 8.28 gr_top_inset 0.29 gr_top_inset_right 0.29}]
    gadtest::expect {[llength [figcheck::compare gad_inv_x1 $m]] == 0} [figcheck::compare gad_inv_x1 $m]
    foreach v {0.28 0.295} {
        set p [figcheck::compare gad_inv_x1 [dict set m gr_top_inset $v]]
        gadtest::expect {[llength $p] == 1 && [string match "* gr_top_inset *" [lindex $p 0]]} "inset $v: $p"
    }
}

gadtest::case "figures: a missing measurement fails" {
    set p [figcheck::compare gad_inv_x1 [dict remove $measured elt_src]]
    gadtest::expect {[llength $p] == 1 && [string match "*elt_src*" $p]} $p
}
gadtest::case "figures: an unparsed measurement line fails" {
    gadtest::expect {[catch {figcheck::parse "cell_height 4.76\nthis is not a figure line"}]} "garbled line accepted"
    gadtest::expect {[catch {figcheck::parse ""}]} "empty input accepted"
    gadtest::expect {[catch {figcheck::parse "elt_l missing"}]} "missing figure accepted"
}
gadtest::case "figures: a missing measurement file fails the check" {
    lassign [gadtest::run tclsh signoff/figures_check.tcl gad_inv_x1 build/no_such_file.txt] rc out
    gadtest::expect {$rc != 0 && [string match "*fail*" $out]} $out
}

# ---------------------------------------------------------------- ELT procedure
# (the procedure's own tests are in tests/test_elt.tcl; these tie it to gad_inv_x1)
namespace eval gad_inv_x1 {}
source [file join $gadtest::root cells gad_inv_x1 gad_inv_x1.tcl]
gadtest::case "ELT: gad_inv_x1's W through the procedure's inverse gives the elt_din_x1 figure" {
    set din [elt::square_din $gad_inv_x1::elt_w [gad::F elt_l] [gad::F elt_arm] [gad::F elt_din_min]]
    gadtest::expect {abs($din - [gad::F elt_din_x1]) < 1e-9} "inverse gives $din, figure [gad::F elt_din_x1]"
    gadtest::expect {abs([gad::F elt_ring_x1] - [gad::F elt_din_x1] - 2 * [gad::F elt_l]) < 1e-9} "ring figure"
    # the W asked for is what the procedure gives for that ring, to within half a grid step (4 x 0.005 um)
    set w [elt::square_w $din [gad::F elt_l] [gad::F elt_arm]]
    gadtest::expect {abs($w - $gad_inv_x1::elt_w) <= 0.02} "elt_w $gad_inv_x1::elt_w, the ring gives $w"
}
gadtest::case "ELT (§5.6): the CDL's nfet W is elt::magic_w of the drawn ring (din and arm measured on the layout)" {
    set cdl [gadtest::read cells/gad_inv_x1/gad_inv_x1.cdl]
    gadtest::expect {[regexp {sky130_fd_pr__nfet_01v8 w=([0-9.]+) l=([0-9.]+)} $cdl -> w l]} "no nfet in the CDL"
    set want [elt::magic_w square [dict get $measured elt_din] [dict get $measured elt_l] [dict get $measured elt_arm]]
    gadtest::expect {abs($w - $want) < 1e-6} "CDL w $w, elt::magic_w of the drawn ring $want"
    gadtest::expect {abs($l - [dict get $measured elt_l]) < 1e-6} "CDL l $l, drawn L [dict get $measured elt_l]"
}
foreach cell [gadtest::cells logic] {
    gadtest::case "ELT (§5.6): every nfet W in $cell's CDL is elt::magic_w of its drawn rings (din, L and arm measured on the layout, the same on every ring)" [string map [list @CELL@ $cell] {
        lassign [gadtest::run make CELL=@CELL@ figures] rc out
        gadtest::expect {$rc == 0} $out
        set m [figcheck::parse [gadtest::read build/@CELL@/measured.txt]]
        set want [elt::magic_w square [dict get $m elt_din] [dict get $m elt_l] [dict get $m elt_arm]]
        set n 0
        foreach {- w l} [regexp -all -inline -line {sky130_fd_pr__nfet_01v8 w=([0-9.]+) l=([0-9.]+)$} [gadtest::read cells/@CELL@/@CELL@.cdl]] {
            incr n
            gadtest::expect {abs($w - $want) < 1e-6 && abs($l - [dict get $m elt_l]) < 1e-6} "CDL w $w l $l, the drawn rings give w $want l [dict get $m elt_l]"
        }
        gadtest::expect {$n > 0} "no nfet in the CDL"
    }]
}
gadtest::case "ELT (§5.6): elt::magic_w of the drawn ring equals Magic's extracted W of the inverter's nfet" {
    lassign [gadtest::run make CELL=gad_inv_x1 lvs] rc out
    gadtest::expect {$rc == 0} $out
    set net [gadtest::read build/gad_inv_x1/gad_inv_x1.lvs.spice]
    gadtest::expect {[regexp {sky130_fd_pr__nfet_01v8 [^\n]*w=([0-9.]+) l=([0-9.]+)} $net -> w l]} "no nfet in the netlist"
    set want [elt::magic_w square [dict get $measured elt_din] $l [dict get $measured elt_arm]]
    gadtest::expect {abs($w - $want) < 1e-6} "Magic W $w, elt::magic_w $want for din [dict get $measured elt_din]"
}

# ---------------------------------------------------------------- LVS
foreach cell [gadtest::cells] {
    gadtest::case "LVS: $cell matches its hand-written CDL" [string map [list @CELL@ $cell] {
        lassign [gadtest::run make CELL=@CELL@ lvs] rc out
        gadtest::expect {$rc == 0} $out
        gadtest::expect {[string match "lvs\t@CELL@\tpass*" [gadtest::read build/@CELL@/lvs.txt]]} "verdict"
    }]
}

# damaged copies: each is a patch applied to a copy; the copy runs LVS of CELL
proc lvs_on_copy {name patch {cell gad_inv_x1}} {
    set dir [gadtest::copy $name $patch]
    lassign [gadtest::run -dir $dir make CELL=$cell lvs] rc out
    return [list $rc $out]
}
foreach {name patch what} {
    d2  d2_drain_contact_removed.patch   "D2: the only contact of the ELT drain removed"
    d6  d6_ports_swapped.patch           "D6: A and Y swapped in the .SUBCKT line"
    f3  f3_elt_ring_opened.patch         "F3: one ELT poly ring opened"
    f5  f5_elt_w_halved.patch            "F5: the aspect-ratio procedure halves W"
} {
    gadtest::case "LVS catches $what" [list apply {{name patch} {
        lassign [lvs_on_copy $name $patch] rc out
        gadtest::expect {$rc != 0} "LVS passed on the damaged copy:\n$out"
        gadtest::expect {[regexp {lvs\tgad_inv_x1\tfail} $out]} "LVS did not give a fail verdict:\n$out"
    }} $name $patch]
}

# D5 (Gaddra specification §13.1): the nfet's W or L in the hand CDL one
# step past netgen's tolerance, above and below, and the step just inside.
# netgen compares a real property relative to the mean of the two values,
# 2 |a - b| / (a + b), and fails it when that exceeds the setup's
# tolerance (read in netgen's source, base/netcmp.c, PropertyCheckMismatch;
# the installed netgen prints the same delta in its report): 0.01 for
# nfet_01v8 W and L in the kit's sky130A_setup.tcl.  The step is the CDL's number grid,
# 0.001 um (the CDL and Magic's extracted netlist write W and L to three
# decimals), not the 0.005 um layout grid: the fault is a number in the
# schematic, and the finer step lands nearest the limit.
namespace eval d5 {}
# d5::tolerance -> the kit setup's tolerance for nfet_01v8 W and L (a dict)
proc d5::tolerance {} {
    set text [gadtest::read [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]]
    # the MOS block: its device list starts with nfet_01v8 and its loop sets one tolerance line
    set i [string first "lappend devices sky130_fd_pr__nfet_01v8\n" $text]
    gadtest::expect {$i >= 0} "no nfet_01v8 device list in the kit's netgen setup"
    gadtest::expect {[regexp {tolerance \{w ([0-9.]+)\} \{l ([0-9.]+)\}} [string range $text $i end] -> tw tl]} \
        "no W/L tolerance after the nfet_01v8 device list"
    return [dict create w $tw l $tl]
}
# d5::delta a b -> netgen's relative difference of two real properties
proc d5::delta {a b} { return [expr {2.0 * abs($a - $b) / ($a + $b)}] }
# d5::step PATCH KIND V A T SIGN -- V, the patched value, is the least
# 0.001 um step past the tolerance T from the layout's A (KIND past) or the
# last step inside it (KIND inside), on the side SIGN (+1 high, -1 low)
proc d5::step {patch kind v a t sign} {
    if {$kind eq "past"} {
        set nearer [expr {$v - $sign * 0.001}]
        gadtest::expect {[d5::delta $a $v] > $t && [d5::delta $a $nearer] <= $t} \
            "$patch: $v is not the least step past $t ([d5::delta $a $v], one step nearer [d5::delta $a $nearer])"
    } else {
        set farther [expr {$v + $sign * 0.001}]
        gadtest::expect {[d5::delta $a $v] <= $t && [d5::delta $a $farther] > $t} \
            "$patch: $v is not the last step inside $t ([d5::delta $a $v], one step farther [d5::delta $a $farther])"
    }
}
# d5::patched PATCH -> dict w l of the nfet line a D5 patch writes
proc d5::patched {patch} {
    set text [gadtest::read [file join $gadtest::root tests patches $patch]]
    gadtest::expect {[regexp -line {^\+XMN .*sky130_fd_pr__nfet_01v8 w=([0-9.]+) l=([0-9.]+)$} $text -> w l]} \
        "no patched nfet line in $patch"
    return [dict create w $w l $l]
}
set d5_cases {
    w past   high 1
    w past   low  -1
    w inside high 1
    w inside low  -1
    l past   high 1
    l past   low  -1
    l inside high 1
    l inside low  -1
}
gadtest::case "D5: each patch is one 0.001 um step past (or the last step inside) netgen's tolerance, on its side" {
    set tol [d5::tolerance]
    set net [gadtest::read build/gad_inv_x1/gad_inv_x1.lvs.spice]
    gadtest::expect {[regexp {sky130_fd_pr__nfet_01v8 [^\n]*w=([0-9.]+) l=([0-9.]+)} $net -> lw ll]} "no nfet in the layout netlist"
    set layout [dict create w $lw l $ll]
    foreach {prop kind side sign} $d5_cases {
        set patch d5_nfet_${prop}_${kind}_tolerance_${side}.patch
        set v [dict get [d5::patched $patch] $prop]
        set other [dict get [d5::patched $patch] [expr {$prop eq "w" ? "l" : "w"}]]
        set a [dict get $layout $prop]
        set t [dict get $tol $prop]
        gadtest::expect {$other == [dict get $layout [expr {$prop eq "w" ? "l" : "w"}]]} "$patch changes the other property too"
        gadtest::expect {$sign * ($v - $a) > 0} "$patch: $v is not on the $side side of $a"
        d5::step $patch $kind $v $a $t $sign
    }
}
foreach {prop kind side sign} $d5_cases {
    set patch d5_nfet_${prop}_${kind}_tolerance_${side}.patch
    set v [dict get [d5::patched $patch] $prop]
    set what "nfet [string toupper $prop] $v, one step [expr {$kind eq {past} ? {past} : {inside}}] the tolerance, [expr {$side eq {high} ? {too large} : {too small}}]"
    if {$kind eq "past"} {
        gadtest::case "LVS catches D5: $what" [list apply {{prop v patch} {
            lassign [lvs_on_copy d5_[file rootname $patch] $patch] rc out
            gadtest::expect {$rc != 0} "LVS did not fail:\n$out"
            gadtest::expect {[regexp {lvs\tgad_inv_x1\tfail\t} $out]} "no fail verdict:\n$out"
            # the reason: this property, these values, and no other property
            gadtest::expect {[regexp "property $prop: layout \\S+, schematic $v \\(delta \[0-9.\]+%, cutoff 1%\\)" $out]} \
                "the verdict does not name the $prop property mismatch:\n$out"
            gadtest::expect {[regexp -all {property [a-z]+: layout} $out] == 1} "more than one property mismatch:\n$out"
        }} $prop $v $patch]
    } else {
        gadtest::case "LVS passes the D5 control: $what" [list apply {{patch} {
            lassign [lvs_on_copy d5_[file rootname $patch] $patch] rc out
            gadtest::expect {$rc == 0 && [regexp {lvs\tgad_inv_x1\tpass\t} $out]} $out
        }} $patch]
    }
}
# the half adder (issue 7): D2 and D6 as above, on gad_ha_x1; D6 swaps an
# asymmetric pair (A and B are symmetric in both its functions, so that
# swap would be no fault)
foreach {name patch what} {
    d2_ha  d2_drain_contact_removed_gad_ha_x1.patch  "D2: the only contact of gad_ha_x1's SUM ELT inner drain removed"
    d6_ha  d6_ports_swapped_gad_ha_x1.patch          "D6: gad_ha_x1's COUT and SUM swapped in the .SUBCKT line"
} {
    gadtest::case "LVS catches $what" [list apply {{name patch} {
        lassign [lvs_on_copy $name $patch gad_ha_x1] rc out
        gadtest::expect {$rc != 0} "LVS passed on the damaged copy:\n$out"
        gadtest::expect {[regexp {lvs\tgad_ha_x1\tfail} $out]} "LVS did not give a fail verdict:\n$out"
    }} $name $patch]
}
# D5 on gad_ha_x1's SUM ELT (XMNS): W one step past the tolerance above and
# below, and the last step inside on each side
namespace eval d5ha {}
# d5ha::patched PATCH -> dict w l of the XMNS line the patch writes
proc d5ha::patched {patch} {
    set text [gadtest::read [file join $gadtest::root tests patches $patch]]
    gadtest::expect {[regexp -line {^\+XMNS SUM xnor VGND VGND sky130_fd_pr__nfet_01v8 w=([0-9.]+) l=([0-9.]+)$} $text -> w l]} \
        "no patched XMNS line in $patch"
    return [dict create w $w l $l]
}
set d5ha_cases {
    past   high 1
    past   low  -1
    inside high 1
    inside low  -1
}
gadtest::case "D5: each gad_ha_x1 patch is one 0.001 um step past (or the last step inside) netgen's W tolerance for its SUM ELT, on its side" {
    set t [dict get [d5::tolerance] w]
    lassign [gadtest::run make CELL=gad_ha_x1 lvs] rc out
    gadtest::expect {$rc == 0} $out
    set net [gadtest::read build/gad_ha_x1/gad_ha_x1.lvs.spice]
    # the extracted nfet with SUM on a diffusion terminal
    gadtest::expect {[regexp -line {^X\S+ (?:SUM \S+ VGND|VGND \S+ SUM) VGND sky130_fd_pr__nfet_01v8 .*w=([0-9.]+) l=([0-9.]+)$} $net -> a l]} \
        "no nfet on SUM in the layout netlist"
    foreach {kind side sign} $d5ha_cases {
        set patch d5_nfet_w_${kind}_tolerance_${side}_gad_ha_x1.patch
        set p [d5ha::patched $patch]
        set v [dict get $p w]
        gadtest::expect {[dict get $p l] == $l} "$patch changes L too"
        gadtest::expect {$sign * ($v - $a) > 0} "$patch: $v is not on the $side side of $a"
        d5::step $patch $kind $v $a $t $sign
    }
}
foreach {kind side sign} $d5ha_cases {
    set patch d5_nfet_w_${kind}_tolerance_${side}_gad_ha_x1.patch
    set v [dict get [d5ha::patched $patch] w]
    set what "gad_ha_x1's SUM ELT W $v, one step [expr {$kind eq {past} ? {past} : {inside}}] the tolerance, [expr {$side eq {high} ? {too large} : {too small}}]"
    if {$kind eq "past"} {
        gadtest::case "LVS catches D5: $what" [list apply {{v patch} {
            lassign [lvs_on_copy d5_[file rootname $patch] $patch gad_ha_x1] rc out
            gadtest::expect {$rc != 0} "LVS did not fail:\n$out"
            gadtest::expect {[regexp {lvs\tgad_ha_x1\tfail\t} $out]} "no fail verdict:\n$out"
            gadtest::expect {[regexp "property w: layout \\S+, schematic $v \\(delta \[0-9.\]+%, cutoff 1%\\)" $out]} \
                "the verdict does not name the w property mismatch:\n$out"
            gadtest::expect {[regexp -all {property [a-z]+: layout} $out] == 1} "more than one property mismatch:\n$out"
        }} $v $patch]
    } else {
        gadtest::case "LVS passes the D5 control: $what" [list apply {{patch} {
            lassign [lvs_on_copy d5_[file rootname $patch] $patch gad_ha_x1] rc out
            gadtest::expect {$rc == 0 && [regexp {lvs\tgad_ha_x1\tpass\t} $out]} $out
        }} $patch]
    }
}

gadtest::case "LVS: the reader's verdict report says once that no radiation or silicon results are claimed" {
    set text [gadtest::read build/gad_inv_x1/lvs/lvs_verdict.txt]
    gadtest::expect {[regexp -all {total-dose behaviour was not simulated} $text] == 1} $text
    gadtest::expect {[regexp -all {No radiation or silicon results are claimed} $text] == 1} $text
    gadtest::expect {[string match "*verdict: pass*" $text]} $text
    gadtest::expect {[llength [split [string trim [gadtest::read build/gad_inv_x1/lvs.txt]] \n]] == 1} "lvs.txt is not one verdict line"
}

# the LVS gate itself: a report it cannot read, a missing input, no netgen
gadtest::case "LVS gate: a truncated, empty or property-error report fails" {
    set good [gadtest::read build/gad_inv_x1/lvs/lvs_report.txt]
    set dir build/tests/lvs_gate
    file mkdir $dir
    set idx [string first "Final result" $good]
    foreach {tag text} [list \
        truncated [string range $good 0 [expr {$idx - 1}]] \
        empty "" \
        property [string map {"Netlists match uniquely.\n\nSubcircuit pins" "Netlists match uniquely with property errors.\n\nSubcircuit pins"} $good] \
        nomatch [string map {"Final result: Circuits match uniquely." "Final result: Netlists do not match."} $good]] {
        gadtest::write $dir/$tag.txt $text
        lassign [gadtest::run tclsh signoff/lvs.tcl -report gad_inv_x1 $dir/$tag.txt] rc out
        gadtest::expect {$rc != 0} "$tag report passed: $out"
    }
    gadtest::write $dir/good.txt $good
    lassign [gadtest::run tclsh signoff/lvs.tcl -report gad_inv_x1 $dir/good.txt] rc out
    gadtest::expect {$rc == 0} "the real report failed: $out"
}
gadtest::case "LVS gate: a missing layout netlist fails" {
    lassign [gadtest::run tclsh signoff/lvs.tcl gad_inv_x1 build/no_such.spice cells/gad_inv_x1/gad_inv_x1.cdl build/tests/lvs_missing] rc out
    gadtest::expect {$rc != 0 && [string match "*cannot run*" $out]} $out
}
gadtest::case "LVS gate: netgen missing from PATH fails" {
    lassign [gadtest::run env PATH=/nonexistent [info nameofexecutable] signoff/lvs.tcl gad_inv_x1 build/gad_inv_x1/gad_inv_x1.lvs.spice cells/gad_inv_x1/gad_inv_x1.cdl build/tests/lvs_nonetgen] rc out
    gadtest::expect {$rc != 0 && [string match "*netgen*" $out]} $out
}
gadtest::case "LVS gate: an extraction warning fails, a missing warning file cannot pass" {
    set dir build/tests/lvs_feedback
    file mkdir $dir
    set lay $dir/gad_inv_x1.lvs.spice
    file copy -force build/gad_inv_x1/gad_inv_x1.lvs.spice $lay
    set args [list tclsh signoff/lvs.tcl gad_inv_x1 $lay cells/gad_inv_x1/gad_inv_x1.cdl $dir/work]
    gadtest::write $lay.feedback "feedback\t0\n"
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 0} "no warning: $out"
    gadtest::write $lay.feedback "warning\tLabel \"Y\" attached to more than one unconnected node\nfeedback\t1\n"
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 1 && [string match "*extraction warning*" $out]} "one warning: $out"
    gadtest::write $lay.feedback "feedback\tmany\n"
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 2} "garbled warning file: $out"
    file delete $lay.feedback
    lassign [gadtest::run {*}$args] rc out
    gadtest::expect {$rc == 2} "no warning file: $out"
}
