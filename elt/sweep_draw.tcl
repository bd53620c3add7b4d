# One geometry of the ELT sweep (Gaddra specification §5.3), painted by
# Magic Tcl with the cells' own drawing procedures (cells/draw.tcl):
#   GAD_GEOM="shape din L arm" GAD_NAME=<name> GAD_OUT=<dir> \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc elt/sweep_draw.tcl
# shape is square or annular; din the inner opening (square side, or the
# octagon's width across flats), L the gate length, arm the exit arm's
# width (0: no arm), all in um.  Writes <dir>/<name>.mag and .gds.
#
# The device: an ndiff square under the ring and an elt_src wide source
# all round it; the ring (draw::elt_square or draw::elt_annular); the arm
# (draw::elt_arm) up across the source to a poly pad with its licon
# 0.19 um clear of the diffusion (licon.14), as gad_inv_x1 draws it; one
# drain contact in the middle; source contacts at gr_pitch up the left
# and right strips and along the bottom, as gad_inv_x1 has them; a p+
# tap ring round it all (Magic's LU.2 asks for a tap), contacted up its
# left side only.  No rails: a sweep geometry is not a cell.
locking disable
set gad_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $gad_root cells draw.tcl]
foreach v {GAD_GEOM GAD_NAME GAD_OUT} {
    if {![info exists env($v)]} { puts stderr "sweep_draw.tcl: set $v"; exit 2 }
}
if {[catch {
    set geom $env(GAD_GEOM)
    if {[llength $geom] != 4} { error "GAD_GEOM must be 'shape din L arm', got '$geom'" }
    lassign $geom shape din L arm
    if {$shape ni {square annular}} { error "shape must be square or annular, got '$shape'" }
    elt::check_positive din $din
    elt::check_positive L $L
    elt::check_arm $arm $L
    set name $env(GAD_NAME)
    snap internal
    cellname rename (UNNAMED) $name
    load $name
    set src [gad::F elt_src]
    set p   [gad::F gr_pitch]
    set ro  [expr {$din / 2.0 + $L}]
    set half [expr {$ro + $src}]
    # centre on the 0.005 um grid, the layout's lower-left corner near 0
    set cx [expr {ceil($half / 0.005) * 0.005}]
    set cy $cx
    set dx1 [expr {$cx - $half}]; set dx2 [expr {$cx + $half}]
    set dy1 $dx1; set dy2 $dx2
    draw::rect ndiff $dx1 $dy1 $dx2 $dy2
    if {$shape eq "square"} {
        draw::elt_square $cx $cy $din $L
    } else {
        draw::elt_annular $cx $cy $din $L
    }
    set pcy [expr {$dy2 + 0.19 + 0.085}]
    if {$arm > 0} {
        lassign [draw::elt_arm $shape $cx $cy $din $L $arm $pcy] ax1 ax2
        set acx [expr {round(($ax1 + $ax2) / 2.0 / 0.005) * 0.005}]
        draw::rect poly [expr {min($acx - 0.165, $ax1)}] [expr {$pcy - 0.135}] [expr {max($acx + 0.165, $ax2)}] [expr {$pcy + 0.135}]
        draw::cut pc $acx $pcy
        draw::li_pad $acx $pcy
    }
    draw::cut ndc $cx $cy
    draw::li_pad $cx $cy
    # the columns stop where gad_inv_x1's do: their li1 clear of the arm pad's (li.3)
    draw::elt_source $dx1 $dy1 $dx2 [expr {$pcy - 0.165 - 0.17 - 0.165}]
    # a p+ tap ring round the device (Magic's LU.2 asks for a tap within
    # 15 um): gr_width wide, gr_diff_space from the diffusion, its top
    # side clear of the arm's pad; contacts up its left side
    set w  [gad::F gr_width]
    set sp [gad::F gr_diff_space]
    set tx1 [expr {$dx1 - $sp - $w}]; set tx2 [expr {$dx2 + $sp + $w}]
    set ty1 [expr {$dy1 - $sp - $w}]; set ty2 [expr {$pcy + 0.135 + $sp + $w}]
    draw::rect psd $tx1 $ty1 $tx2 [expr {$ty1 + $w}]
    draw::rect psd $tx1 [expr {$ty2 - $w}] $tx2 $ty2
    draw::rect psd $tx1 $ty1 [expr {$tx1 + $w}] $ty2
    draw::rect psd [expr {$tx2 - $w}] $ty1 $tx2 $ty2
    draw::contacts_v psc [expr {$tx1 + $w / 2.0}] [expr {$ty1 + $w / 2.0 + $p}] [expr {$ty2 - $w / 2.0 - $p}] $p
    set dir [file normalize $env(GAD_OUT)]
    file mkdir $dir
    select top cell
    gds write [file join $dir $name.gds]
    save [file join $dir $name]
} err]} {
    puts stderr "sweep_draw.tcl: $err"
    exit 1
}
quit -noprompt
