# Test devices of the sizing run (Gaddra specification §4.2), painted by
# Magic Tcl with the cells' drawing procedures (cells/draw.tcl).
#   GAD_SIZING_OUT=build/sizing/mag magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc sizing/devices.tcl
# Writes one .mag per device into GAD_SIZING_OUT and the list of cells,
# one "cell<TAB>name" line each, into GAD_SIZING_OUT/cells.txt.
# These are measurement structures, not library cells: no rails, no
# abutment box, no DRC run on them.  Every nfet is a square ELT (or, for
# the gate-capacitance comparison only, one rectangular nfet) inside a p+
# guard ring contacted along its bottom strip; every pfet is a pfet_01v8_hvt of
# one or more fingers, drawn as gad_inv_x1 draws its two, in an n-well with
# an n+ tap and a p+ substrate tap beside the well.
# Ports are labels on li1 (on poly for the inner rings of a nested stack,
# which have no exit arm): the decks wire the devices together.
locking disable
set sz_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $sz_dir] cells draw.tcl]
source [file join $sz_dir plan.tcl]

namespace eval sz {
    variable cells {}
}

# sz::begin name -- a new empty cell
proc sz::begin {name} {
    load $name
    snap internal
    select top cell
    erase
    variable cells
    lappend cells $name
}

# sz::port name layer x y idx -- a port on a 0.17 um square of LAYER at (x, y)
proc sz::port {name layer x y idx} {
    draw::pin $name $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}] $idx
}

# sz::guard_ring x1 y1 x2 y2 -- a p+ tap ring whose hole is (x1 y1 x2 y2),
# gr_width wide, contacted along the bottom strip under an li1 strip.
# Returns the li1 strip's centre {x y}.
proc sz::guard_ring {x1 y1 x2 y2} {
    set w [gad::F gr_width]
    draw::rect psd [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    draw::rect psd [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    draw::rect psd [expr {$x1 - $w}] $y1 $x1 $y2
    draw::rect psd $x2 $y1 [expr {$x2 + $w}] $y2
    set cy [expr {$y1 - $w / 2.0}]
    set p [gad::F gr_pitch]
    draw::contacts_h psc $cy [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $p
    return [list [expr {$x1 + 0.2}] $cy]
}

# sz::elt cx cy din sides -- one square ELT (gate length elt_l, exit arm
# elt_arm) on its own n-diffusion island centred on (cx, cy), as gad_inv_x1
# draws its ELT: ring, arm up the left side to a gate pad with a licon,
# a licon in the inner drain, source contacts in columns on the SIDES
# named (left, right) and a row along the bottom, joined by li1.
# Returns a dict: g (gate pad centre), d (drain centre), s (source li1
# point on the bottom row), half (island half-side), right/left (source
# column x), top (top of the gate pad).
proc sz::elt {cx cy din sides} {
    set L   [gad::F elt_l]
    set src [gad::F elt_src]
    set a   [gad::F elt_arm]
    set p   [gad::F gr_pitch]
    set ro  [expr {$din / 2.0 + $L}]
    set half [expr {$ro + $src}]
    draw::rect ndiff [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    draw::elt_square $cx $cy $din $L
    set pcy [expr {$cy + $half + 0.19 + 0.085}]
    set gx  [expr {$cx - $ro - 0.16}]
    set armx2 [expr {$cx - $ro + $a}]
    draw::rect poly [expr {$cx - $ro}] [expr {$cy + $ro}] $armx2 $pcy
    draw::rect poly [expr {$gx - 0.165}] [expr {$pcy - 0.135}] [expr {max($gx + 0.165, $armx2)}] [expr {$pcy + 0.135}]
    draw::cut pc $gx $pcy
    draw::li_pad $gx $pcy
    draw::cut ndc $cx $cy
    draw::li_pad $cx $cy
    set sl [expr {$cx - $half + $src / 2.0}]
    set sr [expr {$cx + $half - $src / 2.0}]
    set sb [expr {$cy - $half + $src / 2.0}]
    set stop [expr {$pcy - 0.165 - 0.17 - 0.165}]
    set bx1 $sr
    set bx2 $sr
    if {"left" in $sides} {
        draw::contacts_v ndc $sl $sb $stop $p
        set bx1 $sl
    } else {
        set bx1 [expr {$sl + $p}]
    }
    if {"right" in $sides} {
        draw::contacts_v ndc $sr $sb $stop $p
    }
    set last [draw::contacts_h ndc $sb [expr {$sl + $p}] [expr {$sr - $p}] $p]
    draw::rect li [expr {$bx1 - 0.085}] [expr {$sb - 0.085}] [expr {max($sr, $last) + 0.085}] [expr {$sb + 0.085}]
    return [dict create g [list $gx $pcy] d [list $cx $cy] s [list [expr {$sl + $p}] $sb] half $half \
        left $sl right $sr top [expr {$pcy + 0.135}]]
}

# sz::ring_hole x1 y1 x2 y2 top -- the guard ring's hole around the
# diffusion box (x1 y1 x2 y2) whose topmost shape ends at TOP: 0.03 um more
# than gr_diff_space from the diffusion (difftap.3), 0.30 um above TOP
proc sz::ring_hole {x1 y1 x2 y2 top} {
    set s [expr {[gad::F gr_diff_space] + 0.03}]
    return [list [expr {$x1 - $s}] [expr {$y1 - $s}] [expr {$x2 + $s}] [expr {max($y2 + $s, $top + 0.30)}]]
}

# --- one ELT nfet: G D (inner) S (outer) B
proc sz::elt_single {} {
    sz::begin sz_elt
    set e [sz::elt 0 0 $plan::elt_din {left right}]
    set h [dict get $e half]
    set gr [sz::guard_ring {*}[sz::ring_hole -$h -$h $h $h [dict get $e top]]]
    sz::port G li {*}[dict get $e g] 1
    sz::port D li {*}[dict get $e d] 2
    sz::port S li {*}[dict get $e s] 3
    sz::port B li {*}$gr 4
}

# --- a rectangular nfet of the ELT's Magic W and L (gate capacitance
# comparison only; not a library device: §5.5 allows rectangular nfets
# only in test structures)
proc sz::nrect {w} {
    sz::begin sz_nrect
    set L [gad::F elt_l]
    set src [gad::F elt_src]
    set w [plan::snap $w]
    draw::rect ndiff [expr {-$src}] 0 [expr {$L + $src}] $w
    draw::rect poly 0 -0.13 $L [expr {$w + 0.19}]
    set pcy [expr {$w + 0.19 + 0.085}]
    draw::rect poly -0.09 [expr {$pcy - 0.135}] [expr {$L + 0.09}] [expr {$pcy + 0.135}]
    draw::cut pc [expr {$L / 2.0}] $pcy
    draw::li_pad [expr {$L / 2.0}] $pcy
    set p [gad::F gr_pitch]
    set xs [expr {-$src / 2.0}]
    set xd [expr {$L + $src / 2.0}]
    draw::contacts_v ndc $xs 0.145 [expr {$w - 0.145}] $p
    draw::contacts_v ndc $xd 0.145 [expr {$w - 0.145}] $p
    set gr [sz::guard_ring {*}[sz::ring_hole -$src 0 [expr {$L + $src}] $w [expr {$pcy + 0.135}]]]
    sz::port G li [expr {$L / 2.0}] $pcy 1
    sz::port D li $xd 0.145 2
    sz::port S li $xs 0.145 3
    sz::port B li {*}$gr 4
}

# --- a pfet_01v8_hvt of NF fingers of W F, a source at the left end,
# drains and sources alternating, as gad_inv_x1 draws its two fingers:
# the gates joined by a poly bar below the diffusion with one contact at
# its left end, the sources joined by li1 above the diffusion, the drains
# by li1 below the gate bar.  Ports G D S B (n-well tap) SUB (a p+
# substrate tap beside the well).
proc sz::pfet {nf f} {
    sz::begin [plan::pfet_name $nf $f]
    set pl  [gad::F pfet_l]
    set src [gad::F elt_src]
    set p   [gad::F gr_pitch]
    # contact columns: x of column c (0 .. nf), source when c is even
    set px1 0.0
    set gx1 {}
    set cols [list [expr {$src / 2.0}]]
    set x [expr {$src}]
    for {set g 0} {$g < $nf} {incr g} {
        lappend gx1 $x
        set x [expr {$x + $pl}]
        if {$g < $nf - 1} {
            lappend cols [expr {$x + 0.14}]
            set x [expr {$x + 0.28}]
        } else {
            lappend cols [expr {$x + $src / 2.0}]
            set x [expr {$x + $src}]
        }
    }
    set px2 $x
    draw::rect pdiff $px1 0 $px2 $f
    set bcy -0.32
    foreach g $gx1 {
        draw::rect pfethvt $g 0 [expr {$g + $pl}] $f
        draw::rect poly $g $f [expr {$g + $pl}] [expr {$f + 0.13}]
        draw::rect poly $g $bcy [expr {$g + $pl}] 0
    }
    set gx [expr {$px1 + 0.165 - 0.29}]
    draw::rect poly [expr {$gx - 0.165}] [expr {$bcy - 0.135}] [expr {[lindex $gx1 end] + $pl}] [expr {$bcy + 0.135}]
    draw::cut pc $gx $bcy
    draw::li_pad $gx $bcy
    set ctop [expr {$f - 0.145}]
    set ytop [expr {$f + 0.30}]
    set ybot [expr {$bcy - 0.30}]
    set c 0
    foreach cx $cols {
        if {$c % 2 == 0} {
            draw::contacts_v pdc $cx 0.145 $ctop $p
            draw::rect li [expr {$cx - 0.085}] 0.06 [expr {$cx + 0.085}] [expr {$ytop + 0.085}]
        } else {
            draw::contacts_v pdc $cx 0.145 $ctop $p
            draw::rect li [expr {$cx - 0.085}] [expr {$ybot - 0.085}] [expr {$cx + 0.085}] [expr {$ctop + 0.165}]
        }
        incr c
    }
    # the drain columns are the odd ones, the source columns the even ones
    set last_d [expr {$nf % 2 ? $nf : $nf - 1}]
    set last_s [expr {$nf % 2 ? $nf - 1 : $nf}]
    draw::rect li [expr {[lindex $cols 0] - 0.085}] [expr {$ytop - 0.085}] [expr {[lindex $cols $last_s] + 0.085}] [expr {$ytop + 0.085}]
    if {$last_d > 1} {
        draw::rect li [expr {[lindex $cols 1] - 0.085}] [expr {$ybot - 0.085}] [expr {[lindex $cols $last_d] + 0.085}] [expr {$ybot + 0.085}]
    }
    # n+ tap to the right, in the same n-well
    set tx1 [expr {$px2 + 0.30}]
    set tx2 [expr {$tx1 + 0.29}]
    draw::rect nsd $tx1 0 $tx2 0.5
    set tcx [expr {($tx1 + $tx2) / 2.0}]
    draw::cut nsc $tcx 0.25
    draw::li_pad $tcx 0.25
    set wx1 [expr {$gx - 0.165 - 0.18}]
    draw::rect nwell $wx1 [expr {$ybot - 0.30}] [expr {$tx2 + 0.18}] [expr {$f + 0.31}]
    # p+ tap on the substrate outside the well, so that the well's
    # capacitance to the substrate ends on a port (SUB, tied to 0 V)
    set ux2 [expr {$wx1 - 0.35}]
    set ux1 [expr {$ux2 - 0.29}]
    draw::rect psd $ux1 0 $ux2 0.5
    set ucx [expr {($ux1 + $ux2) / 2.0}]
    draw::cut psc $ucx 0.25
    draw::li_pad $ucx 0.25
    sz::port G li $gx $bcy 1
    sz::port D li [lindex $cols 1] 0.145 2
    sz::port S li [lindex $cols 0] $ytop 3
    sz::port B li $tcx 0.25 4
    sz::port SUB li $ucx 0.25 5
}

# --- k ELTs in series, each on its own island, in a row: ELT 1's inner
# drain is OUT, each ELT's outer source is linked on li1 to the next one's
# inner drain, the last one's outer source is GND; G1 (next to OUT) ... Gk
proc sz::stack_sep {k} {
    sz::begin sz_sep$k
    set pitch 1.52
    set prev {}
    for {set i 1} {$i <= $k} {incr i} {
        set cx [expr {($i - 1) * $pitch}]
        set sides [expr {$i == 1 ? {left right} : {right}}]
        set e [sz::elt $cx 0 $plan::elt_din $sides]
        if {$prev ne {}} {
            # link: previous ELT's right source column to this ELT's drain
            draw::rect li [expr {[dict get $prev right] - 0.085}] -0.085 $cx 0.085
        }
        sz::port G$i li {*}[dict get $e g] $i
        if {$i == 1} { set out [dict get $e d] }
        set prev $e
    }
    set h [dict get $e half]
    set gr [sz::guard_ring {*}[sz::ring_hole -$h -$h [expr {($k - 1) * $pitch + $h}] $h [dict get $e top]]]
    sz::port OUT li {*}$out [expr {$k + 1}]
    sz::port GND li {*}[dict get $e s] [expr {$k + 2}]
    sz::port B li {*}$gr [expr {$k + 3}]
}

# --- k concentric rings on one island: ring 1 (innermost, opening
# elt_din) around the OUT drain, nest_gap of uncontacted diffusion between
# rings, the outer source (GND) outside ring k.  Only ring k has an exit
# arm; the inner rings carry their gate ports as labels on their poly
# (an inner ring's gate cannot leave through the outer ring's poly).
proc sz::stack_nest {k} {
    sz::begin sz_nest$k
    set L   [gad::F elt_l]
    set src [gad::F elt_src]
    set a   [gad::F elt_arm]
    set p   [gad::F gr_pitch]
    set din $plan::elt_din
    set g   $plan::nest_gap
    set ro  [expr {$din / 2.0 + $k * $L + ($k - 1) * $g}]
    set half [expr {$ro + $src}]
    draw::rect ndiff -$half -$half $half $half
    for {set i 1} {$i <= $k} {incr i} {
        set di [expr {$din + 2.0 * ($i - 1) * ($L + $g)}]
        set roi [draw::elt_square 0 0 $di $L]
        if {$i < $k} { sz::port G$i poly [expr {-$roi + $L / 2.0}] 0 $i }
    }
    set pcy [expr {$half + 0.19 + 0.085}]
    set gx  [expr {-$ro - 0.16}]
    draw::rect poly -$ro $ro [expr {-$ro + $a}] $pcy
    draw::rect poly [expr {$gx - 0.165}] [expr {$pcy - 0.135}] [expr {-$ro + $a}] [expr {$pcy + 0.135}]
    draw::cut pc $gx $pcy
    draw::li_pad $gx $pcy
    sz::port G$k li $gx $pcy $k
    draw::cut ndc 0 0
    draw::li_pad 0 0
    set sl [expr {-$half + $src / 2.0}]
    set sr [expr {$half - $src / 2.0}]
    set stop [expr {$pcy - 0.5}]
    draw::contacts_v ndc $sl $sl $stop $p
    draw::contacts_v ndc $sr $sl $stop $p
    set last [draw::contacts_h ndc $sl [expr {$sl + $p}] [expr {$sr - $p}] $p]
    draw::rect li [expr {$sl - 0.085}] [expr {$sl - 0.085}] [expr {$sr + 0.085}] [expr {$sl + 0.085}]
    set gr [sz::guard_ring {*}[sz::ring_hole -$half -$half $half $half [expr {$pcy + 0.135}]]]
    sz::port OUT li 0 0 [expr {$k + 1}]
    sz::port GND li [expr {$sl + $p}] $sl [expr {$k + 2}]
    sz::port B li {*}$gr [expr {$k + 3}]
}

if {![info exists env(GAD_SIZING_OUT)]} { puts stderr "devices.tcl: set GAD_SIZING_OUT"; exit 2 }
set out [file normalize $env(GAD_SIZING_OUT)]
file mkdir $out
if {[catch {
    set wn [plan::elt_mean_w $plan::elt_din [gad::F elt_l] [gad::F elt_arm]]
    sz::elt_single
    sz::nrect $wn
    foreach nf $plan::pfet_nf { sz::pfet $nf $plan::sweep_finger }
    foreach {nf fs} $plan::refinements {
        foreach f $fs {
            if {$nf in $plan::pfet_nf && $f == $plan::sweep_finger} continue
            sz::pfet $nf $f
        }
    }
    foreach k {2 3} { sz::stack_sep $k; sz::stack_nest $k }
    set f [open [file join $out cells.txt] w]
    foreach c $sz::cells {
        load $c
        select top cell
        save [file join $out $c]
        puts $f "cell\t$c"
    }
    close $f
} err]} {
    puts stderr "devices.tcl: $err\n$::errorInfo"
    exit 1
}
quit -noprompt
