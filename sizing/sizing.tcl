#!/usr/bin/env tclsh
# Logical-effort sizing for SKY130 ELTs (Gaddra specification §4.2).
#
#   tclsh sizing/sizing.tcl run OUTDIR        draw, extract, simulate, compute;
#                                             writes OUTDIR/report.md
#   tclsh sizing/sizing.tcl check COMMITTED REGENERATED
#                                             one verdict line; exit 0 on pass
#
# run: Magic paints the test devices (sizing/devices.tcl, with the cells'
# drawing procedures of cells/draw.tcl) and extracts each with R and C by
# the cells' own commands (signoff/extract.tcl, mode pex); the decks in
# OUTDIR/decks wire the extracted devices into single devices, inverters
# and NAND-type gates; ngspice runs each deck with one thread (char::ngspice)
# at tt, 25 C, 1.80 V on the kit's combined models; the figures are
# computed here (sizing/lib.tcl) and written as OUTDIR/report.md.
# gad_inv_x1 itself is read from build/gad_inv_x1/gad_inv_x1.pex.spice
# (make CELL=gad_inv_x1 pex).
set sz_dir [file dirname [file normalize [info script]]]
set gad_root [file dirname $sz_dir]
source [file join $gad_root char common.tcl]
source [file join $gad_root tech figures.tcl]
source [file join $gad_root elt elt.tcl]
source [file join $sz_dir plan.tcl]
source [file join $sz_dir lib.tcl]
source [file join $sz_dir report.tcl]

namespace eval sz {
    variable corner tt
    variable V 1.8
    variable nets [dict create]   ;# cell -> {file ports devices}
    variable decks {}
    # ngspice runs at a time (one thread each); GAD_SIZING_JOBS sets it
    variable jobs 2
    if {[info exists ::env(GAD_SIZING_JOBS)]} { set jobs $::env(GAD_SIZING_JOBS) }
    # the output loads of Gaddra specification §7.4 (pF)
    variable loads {0.0005 0.003395301 0.008847744 0.02305614 0.1565651}
}

# ---------------------------------------------------------------- tools
proc sz::magic {args} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { error "no Magic rc file $rc" }
    if {[auto_execok magic] eq ""} { error "magic is not on PATH" }
    return [list magic -dnull -noconsole -rcfile $rc {*}$args]
}

# sz::draw out -- paint the devices; returns the cell names
proc sz::draw {out} {
    variable ::sz_dir
    file mkdir $out/mag
    set log $out/draw.log
    if {[catch {exec env GAD_SIZING_OUT=$out/mag {*}[sz::magic [file join $::sz_dir devices.tcl]] >& $log} err]} {
        error "drawing the devices failed: $err\n[char::readfile $log]"
    }
    set cells {}
    foreach line [split [string trim [char::readfile $out/mag/cells.txt]] \n] {
        if {![regexp {^cell\t(sz_[a-z0-9_]+)$} $line -> c]} { error "$out/mag/cells.txt: unparsed line '$line'" }
        lappend cells $c
    }
    if {[llength $cells] == 0} { error "no device drawn" }
    return $cells
}

# sz::extract out cell -- Magic extraction with R and C (signoff/extract.tcl pex)
proc sz::extract {out cell} {
    set net $out/ext/$cell.pex.spice
    file mkdir $out/ext
    set log $out/ext/$cell.log
    if {[catch {exec env GAD_LAYOUT=$out/mag/$cell.mag GAD_MODE=pex GAD_NETLIST=$net \
            {*}[sz::magic [file join $::gad_root signoff extract.tcl]] >& $log} err]} {
        error "extracting $cell failed: $err\n[char::readfile $log]"
    }
    return $net
}

# sz::netinfo cell file -- ports and devices (type w l) of an extracted netlist
proc sz::netinfo {cell file} {
    variable nets
    set text [char::readfile $file]
    regsub -all {\n\+} $text { } text
    set devs {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s.*\s(sky130_fd_pr__\S+)\s(.*)$} $line -> type params]} {
            if {![regexp {(?:^|\s)w=([0-9.eE+-]+)} $params -> w] || ![regexp {(?:^|\s)l=([0-9.eE+-]+)} $params -> l]} {
                error "$file: a device line without w and l: $line"
            }
            lappend devs [list $type $w $l]
        }
    }
    if {[llength $devs] == 0} { error "$file: no device" }
    dict set nets $cell [dict create file $file ports [char::subckt_ports $file $cell] devices $devs]
}

# sz::X name cell map -- an instance line; MAP names the net of every port
proc sz::X {name cell map} {
    variable nets
    set ports [dict get $nets $cell ports]
    set line "X$name"
    foreach p $ports {
        if {![dict exists $map $p]} { error "instance $name of $cell: port $p not wired" }
        append line " [dict get $map $p]"
    }
    foreach p [dict keys $map] { if {$p ni $ports} { error "instance $name of $cell: no port $p" } }
    return "$line $cell"
}

# sz::wl cell -> summed W/L of the devices of a cell (parallel fingers)
proc sz::wl {cell} {
    variable nets
    set s 0.0
    foreach d [dict get $nets $cell devices] { lassign $d t w l; set s [expr {$s + $w / $l}] }
    return $s
}
proc sz::w {cell} {
    variable nets
    set s 0.0
    foreach d [dict get $nets $cell devices] { set s [expr {$s + [lindex $d 1]}] }
    return $s
}

# ---------------------------------------------------------------- decks
proc sz::header {title} {
    variable corner
    set d "* $title -- written by sizing/sizing.tcl (Gaddra specification §4.2)\n"
    append d ".lib [char::models] [char::cv $corner section]\n.temp [char::cv $corner temp]\n"
    append d ".options reltol=1e-4 trtol=0.5\n"
    variable nets
    foreach c [dict keys $nets] { append d ".include [dict get $nets $c file]\n" }
    append d "Vdd vdd 0 [char::cv $corner volt]\n"
    return $d
}

# sz::run_deck out name text -> measurement dict
proc sz::run_deck {out name text} {
    variable decks
    set dir $out/decks
    char::writefile $dir/$name.sp $text
    lappend decks $name
    set log [char::ngspice $dir $name.sp $name.log]
    return [char::meas_values $log]
}

# subcircuits: the inverter at P/N pn (ELT + two-finger pfet), the cell,
# and a stack gate switched at input i (the others at VDD)
proc sz::inv_subckt {tag pfet} {
    set s ".subckt $tag in out vdd\n"
    append s "[sz::X n sz_elt {G in D out S 0 B 0}]\n"
    append s "[sz::X p $pfet {G in D out S vdd B vdd SUB 0}]\n.ends\n"
    return $s
}
proc sz::gate_subckt {tag stack k i pfet} {
    set s ".subckt $tag in out vdd\n"
    set m [dict create OUT out GND 0 B 0]
    for {set j 1} {$j <= $k} {incr j} { dict set m G$j [expr {$j == $i ? "in" : "vdd"}] }
    append s "[sz::X s $stack $m]\n"
    for {set j 1} {$j <= $k} {incr j} {
        append s "[sz::X p$j $pfet [list G [expr {$j == $i ? "in" : "vdd"}] D out S vdd B vdd SUB 0]]\n"
    }
    return "$s.ends\n"
}

# sz::chain tag drv gate load n csec -- one circuit: a driver, the gate
# under test behind an ammeter, n loads, each load's output carrying csec
# (F, standing for the next stage); measurements <tag>_hl, _lh (50%-50%
# delays of the gate's falling and rising output) and <tag>_qr, _qf
# (charge into its input over the rising and the falling input edge)
proc sz::chain {tag drv gate load n csec} {
    set s "X${tag}d src ${tag}a vdd $drv\nV${tag}m ${tag}a ${tag}b 0\nX${tag}g ${tag}b ${tag}y vdd $gate\n"
    for {set j 1} {$j <= $n} {incr j} {
        append s "X${tag}l$j ${tag}y ${tag}z$j vdd $load\nC${tag}l$j ${tag}z$j 0 [char::fmt $csec]\n"
    }
    append s ".meas tran ${tag}_hl trig v(${tag}b) val=0.9 rise=1 targ v(${tag}y) val=0.9 fall=1\n"
    append s ".meas tran ${tag}_lh trig v(${tag}b) val=0.9 fall=1 targ v(${tag}y) val=0.9 rise=1\n"
    append s ".meas tran ${tag}_qf integ i(v${tag}m) from=0.05n to=0.75n\n"
    append s ".meas tran ${tag}_qr integ i(v${tag}m) from=0.75n to=1.45n\n"
    return $s
}
# the source of every chain deck: the driver's input rises at 0.1 ns and
# falls at 0.8 ns (50 ps ramps), so the gate's input falls, then rises
proc sz::chain_source {} {
    return "Vsrc src 0 PWL(0 0 0.1n 0 0.15n 1.8 0.8n 1.8 0.85n 0)\n"
}
proc sz::chain_tran {} { return ".tran 10p 1.5n\n.end\n" }

# sz::chain_figs m tag -> dict hl lh avg (s) cin (F)
proc sz::chain_figs {m tag} {
    variable V
    char::need $m ${tag}_hl ${tag}_lh ${tag}_qr ${tag}_qf
    set hl [dict get $m ${tag}_hl]; set lh [dict get $m ${tag}_lh]
    set qr [dict get $m ${tag}_qr]; set qf [dict get $m ${tag}_qf]
    if {$hl <= 0 || $lh <= 0} { error "chain $tag: a delay is not positive (hl $hl, lh $lh)" }
    if {$qr <= 0 || $qf >= 0} { error "chain $tag: input charge of the wrong sign (rise $qr, fall $qf)" }
    return [dict create hl $hl lh $lh avg [expr {($hl + $lh) / 2.0}] cin [expr {($qr - $qf) / 2.0 / $V}]]
}

# sz::ngspice_all out names -- run the decks OUTDIR/decks/NAME.sp, at most
# sz::jobs at a time, each with one thread (the .spiceinit of
# char::ngspice); returns a dict name -> measurements.  Every deck's log
# is checked as char::ngspice checks it.
proc sz::ngspice_all {out names} {
    variable jobs
    set dir $out/decks
    char::writefile [file join $dir .spiceinit] [join {
        "* written by sizing/sizing.tcl: as char/common.tcl's, one thread per ngspice run"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
        "set num_threads=1"
    } \n]\n
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    set todo $names
    set running {}
    set res [dict create]
    while {[llength $todo] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $todo]} {
            set n [lindex $todo 0]; set todo [lrange $todo 1 end]
            file delete -force $dir/$n.rc
            exec sh -c "cd '$dir' && OMP_NUM_THREADS=1 ngspice -b $n.sp > $n.log 2>&1; echo \$? > $n.rc" &
            lappend running $n
        }
        after 200
        set still {}
        foreach n $running {
            if {![file exists $dir/$n.rc] || [string trim [char::readfile $dir/$n.rc]] eq ""} { lappend still $n; continue }
            set rc [string trim [char::readfile $dir/$n.rc]]
            set text [char::readfile $dir/$n.log]
            if {$rc ne "0"} { error "ngspice on $dir/$n.sp exited $rc\n[join [lrange [split $text \n] end-15 end] \n]" }
            foreach line [split $text \n] {
                foreach pat {{^\s*Error} {[Ee]rror:} {aborted} {singular matrix} {[Tt]imestep too small}
                             {iteration limit} {no convergence} {failed} {[Uu]nknown subckt}} {
                    if {[regexp $pat $line]} { error "ngspice on $dir/$n.sp: '$line' (log $dir/$n.log)" }
                }
            }
            dict set res $n [char::meas_values $text]
        }
        set running $still
    }
    return $res
}

# ---------------------------------------------------------------- run
proc sz::run {out} {
    variable nets; variable V
    file mkdir $out
    set V [char::cv $sz::corner volt]
    set cellnet [file join $::gad_root build gad_inv_x1 gad_inv_x1.pex.spice]
    if {![file exists $cellnet]} { error "no $cellnet (make CELL=gad_inv_x1 pex)" }
    # ---- 1. draw and extract
    set cells [sz::draw $out]
    foreach c $cells { sz::netinfo $c [sz::extract $out $c] }
    sz::netinfo gad_inv_x1 $cellnet
    set L [gad::F elt_l]; set a [gad::F elt_arm]; set din $plan::elt_din
    set wn [dict get $nets sz_elt devices]
    if {[llength $wn] != 1} { error "sz_elt: [llength $wn] devices extracted, not one" }
    set wn_magic [lindex $wn 0 1]
    set wn_plan [plan::elt_mean_w $din $L $a]
    if {abs($wn_magic - $wn_plan) > 1e-6} { error "sz_elt: Magic's W $wn_magic differs from the mean perimeter less the arm's share $wn_plan" }
    set wn_proc [elt::square_w $din $L $a]
    set fw $plan::sweep_finger
    # the cell as drawn: two pfets of cell_pfet_finger
    set cw $plan::cell_pfet_finger
    set bad [sz::cell_pfets [dict get $nets gad_inv_x1 devices] $cw]
    if {$bad ne ""} { error $bad }
    set pf [dict create]
    foreach nf $plan::pfet_nf {
        set c [plan::pfet_name $nf $fw]
        dict set pf $nf $c
        if {abs([sz::w $c] - $nf * $fw) > 1e-6} { error "$c: extracted W [sz::w $c], not $nf x $fw" }
    }
    if {$plan::nf_ref ni $plan::pfet_nf || 2 ni $plan::pfet_nf} { error "plan: nf_ref and 2 must be among pfet_nf" }
    # the refinements' pfets, under keys r<nf>_1 r<nf>_2 ...
    set rkeys {}
    foreach {nf fs} $plan::refinements {
        set j 0
        foreach f $fs {
            incr j
            set c [plan::pfet_name $nf $f]
            if {abs([sz::w $c] - $nf * $f) > 1e-6} { error "$c: extracted W [sz::w $c], not $nf x $f" }
            dict set pf r${nf}_$j $c
            lappend rkeys r${nf}_$j
        }
    }
    set F [dict create]
    dict set F w_elt_magic $wn_magic
    dict set F w_elt_proc $wn_proc
    dict set F wl_elt_magic [expr {$wn_magic / $L}]
    dict set F wl_elt_proc [expr {$wn_proc / $L}]
    dict set F w_pfet_finger $fw
    dict set F w_pfet_cell_finger $cw
    dict set F w_nrect [sz::w sz_nrect]
    foreach st {sz_sep2 sz_sep3 sz_nest2 sz_nest3} {
        set ws [lsort -real [lmap dv [dict get $nets $st devices] {lindex $dv 1}]]
        set j 1
        foreach w $ws { dict set F w_[string range $st 3 end]_$j $w; incr j }
    }

    # ---- 2. single devices: drive, on-current, gate and drain charge
    lassign $plan::drive_loads c1 c2
    set d [sz::header "single devices: drive, on-current, capacitance"]
    append d "Vgn gn 0 PWL(0 0 0.1n 0 0.11n $V)\nVgp gp 0 PWL(0 $V 0.1n $V 0.11n 0)\n"
    # t cell wiring edge: X is the node under test
    set dev [list \
        n  sz_elt   {G gn D X S 0 B 0}     fall \
        no sz_elt   {G gn D 0 S X B 0}     fall \
        r  sz_nrect {G gn D X S 0 B 0}     fall \
        p  [dict get $pf 2] {G gp D X S vdd B vdd SUB 0} rise]
    foreach {t cell map edge} $dev {
        foreach c [list $c1 $c2] {
            set node ${t}d$c
            append d "[sz::X $t$c $cell [string map [list X $node] $map]]\nC$t$c $node 0 ${c}f\n"
            append d ".ic v($node)=[expr {$edge eq "fall" ? $V : 0}]\n"
            set g [expr {$edge eq "fall" ? "gn" : "gp"}]
            set ge [expr {$edge eq "fall" ? "rise" : "fall"}]
            append d ".meas tran t_${t}_$c trig v($g) val=[expr {$V / 2}] $ge=1 targ v($node) val=[expr {$V / 2}] $edge=1\n"
        }
        # on-current: |VGS| = |VDS| = V, from a source of its own
        if {$edge eq "fall"} {
            append d "Vi$t i$t 0 $V\n[sz::X i$t $cell [string map [list X i$t gn vdd] $map]]\n"
        } else {
            append d "Vi$t i$t 0 $V\n[sz::X i$t $cell [list G 0 D 0 S i$t B i$t SUB 0]]\n"
        }
        append d ".meas tran ion_$t find i(vi$t) at=0.05n\n"
        # drain charge: device off, the node under test from the rail it
        # rests at to the other
        set dfrom [expr {$edge eq "fall" ? 0 : $V}]; set dto [expr {$V - $dfrom}]
        set off [expr {$edge eq "fall" ? 0 : "vdd"}]
        append d "Vc$t c$t 0 PWL(0 $dfrom 0.3n $dfrom 0.5n $dto)\n"
        append d "[sz::X c$t $cell [string map [list X c$t gn $off gp $off] $map]]\n"
        append d ".meas tran qd_$t integ i(vc$t) from=0.25n to=1.0n\n"
    }
    # gate charge: gate from off to on, the other terminals at their rail
    set gq [list n sz_elt {D 0 S 0 B 0} 0 r sz_nrect {D 0 S 0 B 0} 0]
    foreach nf [concat $plan::pfet_nf $rkeys] { lappend gq pf$nf [dict get $pf $nf] {D vdd S vdd B vdd SUB 0} $V }
    foreach {t cell map from} $gq {
        set to [expr {$V - $from}]
        append d "Vq$t q$t 0 PWL(0 $from 0.3n $from 0.5n $to)\n[sz::X q$t $cell [dict merge $map [list G q$t]]]\n"
        append d ".meas tran qg_$t integ i(vq$t) from=0.25n to=1.0n\n"
    }
    # output charge of each inverter (ELT and pfet, both off), 0 to V
    foreach nf $plan::pfet_nf {
        append d "Vo$nf o$nf 0 PWL(0 0 0.3n 0 0.5n $V)\n"
        append d "[sz::X oe$nf sz_elt [list G 0 D o$nf S 0 B 0]]\n[sz::X op$nf [dict get $pf $nf] [list G vdd D o$nf S vdd B vdd SUB 0]]\n"
        append d ".meas tran qo_$nf integ i(vo$nf) from=0.25n to=1.0n\n"
    }
    append d ".tran 5p 1.2n\n.end\n"
    char::writefile $out/decks/devices.sp $d
    set m [dict get [sz::ngspice_all $out devices] devices]
    set ln2 [expr {log(2.0)}]
    set cdiff [expr {($c2 - $c1) * 1e-15}]
    foreach {t cell map edge} $dev {
        char::need $m t_${t}_$c1 t_${t}_$c2 ion_$t qd_$t
        set r [expr {([dict get $m t_${t}_$c2] - [dict get $m t_${t}_$c1]) / ($ln2 * $cdiff)}]
        set ion [expr {abs([dict get $m ion_$t])}]
        set cd [expr {abs([dict get $m qd_$t]) / $V}]
        set wl [sz::wl $cell]
        dict set F reff_${t}_x_wl_magic [expr {$r * $wl / 1e3}]
        dict set F ion_${t}_per_wl_magic [expr {$ion / $wl * 1e6}]
        dict set F cd_${t} [expr {$cd * 1e15}]
        if {$cell eq "sz_elt"} {
            set wlp [expr {$wn_proc / $L}]
            dict set F reff_${t}_x_wl_proc [expr {$r * $wlp / 1e3}]
            dict set F ion_${t}_per_wl_proc [expr {$ion / $wlp * 1e6}]
        }
    }
    set cg [dict create]
    foreach {t cell map from} $gq {
        char::need $m qg_$t
        dict set cg $t [expr {abs([dict get $m qg_$t]) / $V}]
    }
    dict set F cg_n [expr {[dict get $cg n] * 1e15}]
    dict set F cg_r [expr {[dict get $cg r] * 1e15}]
    dict set F cg_n_per_w_magic [expr {[dict get $cg n] / $wn_magic * 1e15}]
    dict set F cg_n_per_w_proc [expr {[dict get $cg n] / $wn_proc * 1e15}]
    dict set F cg_r_per_w [expr {[dict get $cg r] / [sz::w sz_nrect] * 1e15}]
    dict set F cg_n_over_r [expr {[dict get $cg n] / [dict get $cg r]}]
    dict set F cg_p [expr {[dict get $cg pf2] * 1e15}]
    dict set F cg_p_per_w [expr {[dict get $cg pf2] / [sz::w [dict get $pf 2]] * 1e15}]
    dict set F cd_n_over_cg_n [expr {[dict get $F cd_n] / [dict get $F cg_n]}]
    dict set F cd_p_over_cg_p [expr {[dict get $F cd_p] / [dict get $F cg_p]}]
    dict set F drive_ratio [expr {[dict get $F reff_p_x_wl_magic] / [dict get $F reff_n_x_wl_magic]}]
    dict set F drive_ratio_proc [expr {[dict get $F reff_p_x_wl_magic] / [dict get $F reff_n_x_wl_proc]}]
    set cout [dict create]
    foreach nf $plan::pfet_nf {
        char::need $m qo_$nf
        dict set cout $nf [expr {abs([dict get $m qo_$nf]) / $V}]
    }
    # the capacitance standing for the next stage on each load's output:
    # the load's own static gate capacitance (ELT plus pfet)
    set cgate [dict create]
    foreach nf [concat $plan::pfet_nf $rkeys] { dict set cgate $nf [expr {[dict get $cg n] + [dict get $cg pf$nf]}] }

    # ---- 3. inverters (fanout fits of the reference inverter and of
    # gad_inv_x1 itself; the P/N sweep at fanout 4) and 4. the ELT stacks
    set ref inv$plan::nf_ref
    set cref [dict get $cgate $plan::nf_ref]
    set d [sz::header "inverters: fanout fits and the P/N sweep"]
    append d [sz::chain_source]
    foreach nf [concat $plan::pfet_nf $rkeys] { append d [sz::inv_subckt inv$nf [dict get $pf $nf]] }
    append d ".subckt cellinv in out vdd\n[sz::X c gad_inv_x1 {A in Y out VGND 0 VVDD vdd VDD vdd}]\n.ends\n"
    foreach n $plan::fanouts {
        append d [sz::chain ref$n $ref $ref $ref $n [expr {$n * $cref}]]
        append d [sz::chain cell$n cellinv cellinv cellinv $n [expr {$n * [dict get $cgate 2]}]]
    }
    foreach nf $plan::pfet_nf {
        if {$nf != $plan::nf_ref} { append d [sz::chain pn$nf inv$nf inv$nf inv$nf 4 [expr {4 * [dict get $cgate $nf]}]] }
    }
    foreach r $rkeys {
        if {[dict get $pf $r] ne [dict get $pf $plan::nf_ref]} { append d [sz::chain pn$r inv$r inv$r inv$r 4 [expr {4 * [dict get $cgate $r]}]] }
    }
    append d [sz::chain_tran]
    char::writefile $out/decks/inverters.sp $d

    set d [sz::header "ELT stacks: logical effort"]
    append d [sz::chain_source]
    append d [sz::inv_subckt $ref [dict get $pf $plan::nf_ref]]
    set gates {}
    foreach {stack k} {sz_sep2 2 sz_sep3 3 sz_nest2 2 sz_nest3 3} {
        for {set i 1} {$i <= $k} {incr i} {
            set g [string range $stack 3 end]_g$i
            append d [sz::gate_subckt $g $stack $k $i [dict get $pf $plan::nf_ref]]
            foreach n $plan::fanouts { append d [sz::chain $g$n $ref $g $ref $n [expr {$n * $cref}]] }
            lappend gates $g $stack $k $i
        }
    }
    # a three-stage buffer of whole reference inverters (parallel copies)
    # into the greatest §7.4 load: the logical-effort estimate checked by
    # simulation
    set cl [lindex $sz::loads end]
    set f3 [expr {pow($cl * 1e-12 / $cref, 1.0 / 3.0)}]
    set chk [list 1 [expr {max(1, round($f3))}] [expr {max(1, round($f3 * $f3))}]]
    append d "Xbufd src bufa vdd $ref\nXbuf1 bufa buf1 vdd $ref\n"
    foreach j {2 3} {
        for {set q 1} {$q <= [lindex $chk [expr {$j - 1}]]} {incr q} {
            append d "Xbuf${j}_$q buf[expr {$j - 1}] buf$j vdd $ref\n"
        }
    }
    append d "Cbuf buf3 0 ${cl}p\n"
    append d ".meas tran buf_hl trig v(bufa) val=0.9 rise=1 targ v(buf3) val=0.9 fall=1\n"
    append d ".meas tran buf_lh trig v(bufa) val=0.9 fall=1 targ v(buf3) val=0.9 rise=1\n"
    append d [sz::chain_tran]
    char::writefile $out/decks/stacks.sp $d
    set res [sz::ngspice_all $out {inverters stacks}]
    set m [dict get $res inverters]

    foreach who {ref cell} {
        set ns {}; set avg {}; set hl {}; set lh {}
        foreach n $plan::fanouts {
            set c [sz::chain_figs $m $who$n]
            lappend ns $n; lappend avg [dict get $c avg]; lappend hl [dict get $c hl]; lappend lh [dict get $c lh]
            if {$n == 4} { set fo4($who) $c }
            if {$n == [lindex $plan::fanouts 0]} { set cin($who) [dict get $c cin] }
        }
        lassign [sz::linfit $ns $avg] tau0 par
        lassign [sz::linfit $ns $hl] shl phl
        lassign [sz::linfit $ns $lh] slh plh
        set fit($who) [dict create tau $tau0 p [expr {$par / $tau0}] shl $shl slh $slh]
        dict set F tau_$who [expr {$tau0 * 1e12}]
        dict set F p_inv_$who [expr {$par / $tau0}]
        dict set F p_inv_fall_$who [expr {$phl / $tau0}]
        dict set F p_inv_rise_$who [expr {$plh / $tau0}]
        dict set F cin_$who [expr {$cin($who) * 1e15}]
        dict set F fo4_fall_$who [expr {[dict get $fo4($who) hl] * 1e12}]
        dict set F fo4_rise_$who [expr {[dict get $fo4($who) lh] * 1e12}]
        dict set F fo4_avg_$who [expr {[dict get $fo4($who) avg] * 1e12}]
    }
    set tau [dict get $fit(ref) tau]
    set p_inv [dict get $fit(ref) p]
    dict set F g_fall_inv [expr {[dict get $fit(ref) shl] / $tau}]
    dict set F g_rise_inv [expr {[dict get $fit(ref) slh] / $tau}]
    dict set F cout_ref [expr {[dict get $cout $plan::nf_ref] * 1e15}]
    dict set F gamma_ref [expr {[dict get $cout $plan::nf_ref] / $cin(ref)}]
    # P/N sweep at fanout 4
    set pns {}; set avgs {}; set diffs {}; set cins {}
    foreach nf $plan::pfet_nf {
        set c [expr {$nf == $plan::nf_ref ? $fo4(ref) : [sz::chain_figs $m pn$nf]}]
        set pn [expr {$nf * $fw / $wn_magic}]
        lappend pns $pn; lappend avgs [dict get $c avg]; lappend diffs [expr {[dict get $c lh] - [dict get $c hl]}]
        lappend cins [dict get $c cin]
        dict set F pn_nf${nf} $pn
        dict set F fo4_fall_nf$nf [expr {[dict get $c hl] * 1e12}]
        dict set F fo4_rise_nf$nf [expr {[dict get $c lh] * 1e12}]
        dict set F fo4_avg_nf$nf [expr {[dict get $c avg] * 1e12}]
        dict set F cin_nf$nf [expr {[dict get $c cin] * 1e15}]
        dict set F gamma_nf$nf [expr {[dict get $cout $nf] / [dict get $c cin]}]
    }
    set pn_best [sz::least_parabola $pns $avgs]
    set pn_eq [sz::crossing $pns $diffs]
    dict set F pn_least_avg_coarse $pn_best
    dict set F fo4_avg_least_coarse [expr {[sz::interp $pns $avgs $pn_best] * 1e12}]
    dict set F pn_equal $pn_eq
    dict set F pn_equal_proc [expr {$pn_eq * $wn_magic / $wn_proc}]
    dict set F wp_equal [expr {$pn_eq * $wn_magic}]
    dict set F pn_cell [expr {2.0 * $cw / $wn_magic}]
    # the refinements: nf fingers of each W; the least mean delay of each
    set fits {}
    foreach {nf fs} $plan::refinements {
        set rpns {}; set ravgs {}; set rcins {}
        set j 0
        foreach f $fs {
            incr j
            set r r${nf}_$j
            set c [expr {[dict get $pf $r] eq [dict get $pf $plan::nf_ref] ? $fo4(ref) : [sz::chain_figs $m pn$r]}]
            set pn [expr {$nf * $f / $wn_magic}]
            lappend rpns $pn; lappend ravgs [dict get $c avg]; lappend rcins [dict get $c cin]
            dict set F pn_$r $pn
            dict set F fo4_fall_$r [expr {[dict get $c hl] * 1e12}]
            dict set F fo4_rise_$r [expr {[dict get $c lh] * 1e12}]
            dict set F fo4_avg_$r [expr {[dict get $c avg] * 1e12}]
            dict set F cin_$r [expr {[dict get $c cin] * 1e15}]
        }
        # the least of a least-squares parabola through every point: the
        # curve is flat near its least, where single points differ by less
        # than the fit's scatter
        lassign [sz::quad_least $rpns $ravgs] b ybest qa
        dict set F pn_least_avg_nf$nf $b
        dict set F wp_least_avg_nf$nf [expr {$b * $wn_magic}]
        dict set F finger_least_avg_nf$nf [expr {$b * $wn_magic / $nf}]
        dict set F fo4_avg_least_nf$nf [expr {$ybest * 1e12}]
        # where the fitted mean delay is within 1% of its least
        set half [expr {sqrt(0.01 * $ybest / $qa)}]
        dict set F wp_within1pct_lo_nf$nf [expr {($b - $half) * $wn_magic}]
        dict set F wp_within1pct_hi_nf$nf [expr {($b + $half) * $wn_magic}]
        # within the cell's height: the least, or past it the longest
        # finger that fits (the fitted curve has one least), its delay on
        # the fitted curve
        set ffit [expr {min($b * $wn_magic / $nf, $plan::fit_finger)}]
        set pfit [expr {$nf * $ffit / $wn_magic}]
        set yfit [expr {$ybest + $qa * ($pfit - $b) ** 2}]
        lappend fits [list $nf [expr {$nf * $ffit}] $yfit]
        if {![info exists rbest]} {
            # the first refinement (gad_inv_x1's finger count) gives the
            # P/N for least mean delay and the output stages' unit
            set rbest $b
            set cunit [expr {[sz::interp $rpns $rcins $b] * 1e15}]
            dict set F pn_least_avg $b
            dict set F pn_least_avg_proc [expr {$b * $wn_magic / $wn_proc}]
            dict set F wp_least_avg [expr {$b * $wn_magic}]
        }
    }
    # the best that fits the cell's height, over the refinements
    lassign [sz::least_of $fits] nf w dly
    dict set F fit_pfet_w $w
    dict set F fit_pfet_nf $nf
    dict set F fit_fo4_avg [expr {$dly * 1e12}]

    # ELT stacks: g from the slope of delay against fanout
    set m [dict get $res stacks]
    foreach {g stack k i} $gates {
        set ns {}; set avg {}; set hl {}; set lh {}
        foreach n $plan::fanouts {
            set c [sz::chain_figs $m $g$n]
            lappend ns $n; lappend avg [dict get $c avg]; lappend hl [dict get $c hl]; lappend lh [dict get $c lh]
            if {$n == [lindex $plan::fanouts 0]} { set cgi [dict get $c cin] }
        }
        # d = tau (g h + p) with h = n cin(ref) / cgi: the slope against n
        # is tau g cin(ref) / cgi
        set k2 [expr {$cgi / $cin(ref) / $tau}]
        lassign [sz::linfit $ns $avg] s0 i0
        lassign [sz::linfit $ns $hl] s1 i1
        lassign [sz::linfit $ns $lh] s2 i2
        dict set F g_${g} [expr {$s0 * $k2}]
        dict set F g_fall_${g} [expr {$s1 * $k2}]
        dict set F g_rise_${g} [expr {$s2 * $k2}]
        dict set F gn_fall_${g} [expr {$s1 * $k2 / ([dict get $fit(ref) shl] / $tau)}]
        dict set F p_${g} [expr {$i0 / $tau}]
        dict set F cin_${g} [expr {$cgi * 1e15}]
    }

    # the three-stage check: simulated against d = tau sum (h_i + p_inv)
    char::need $m buf_hl buf_lh
    set bsim [expr {([dict get $m buf_hl] + [dict get $m buf_lh]) / 2.0}]
    lassign $chk s1 s2 s3
    set hs [list [expr {double($s2) / $s1}] [expr {double($s3) / $s2}] [expr {$cl * 1e-12 / ($s3 * $cin(ref))}]]
    set ble 0.0
    foreach h $hs { set ble [expr {$ble + ($h + $p_inv) * $tau}] }
    dict set F chk_size2 $s2
    dict set F chk_size3 $s3
    dict set F chk_delay_sim [expr {$bsim * 1e12}]
    dict set F chk_delay_le [expr {$ble * 1e12}]
    dict set F chk_le_over_sim [expr {$ble / $bsim}]

    # ---- 5. output stages: inverter chains from a unit inverter at the
    # least-average-delay P/N (input capacitance interpolated on the first
    # refinement) to each §7.4 load
    dict set F cin_unit $cunit
    dict set F rho_best [sz::best_rho $p_inv]
    foreach cl $sz::loads {
        set H [expr {$cl * 1e3 / $cunit}]
        lassign [sz::best_stages $H $p_inv] n dly
        lassign [sz::best_stages $H $p_inv odd] no dlyo
        set t [sz::ltag $cl]
        dict set F out_${t}_h $H
        dict set F out_${t}_n $n
        dict set F out_${t}_f [expr {pow($H, 1.0 / $n)}]
        dict set F out_${t}_delay [expr {$dly * $tau * 1e12}]
        dict set F out_${t}_n_odd $no
        dict set F out_${t}_f_odd [expr {pow($H, 1.0 / $no)}]
        dict set F out_${t}_delay_odd [expr {$dlyo * $tau * 1e12}]
    }
    # the odd chain into the greatest load: each stage's size (times the
    # unit inverter), ELT W (Magic's) and pfet W
    set t [sz::ltag [lindex $sz::loads end]]
    set no [dict get $F out_${t}_n_odd]
    set fo [dict get $F out_${t}_f_odd]
    for {set i 1} {$i <= $no} {incr i} {
        set sz [expr {pow($fo, $i - 1)}]
        dict set F buf_s$i $sz
        dict set F buf_wn$i [expr {$sz * $wn_magic}]
        dict set F buf_wp$i [expr {$sz * $rbest * $wn_magic}]
    }
    return $F
}

# sz::meta -> the run's description for the report: the command (from
# GAD_SIZING_COMMAND, else this script's), the commit and any uncommitted
# change to a tracked file, the tool versions, the procedure's Kc
proc sz::meta {} {
    set cmd "tclsh sizing/sizing.tcl run build/sizing"
    if {[info exists ::env(GAD_SIZING_COMMAND)]} { set cmd $::env(GAD_SIZING_COMMAND) }
    set commit "(no git)"; set dirty ""
    catch {
        set commit [exec git -C $::gad_root rev-parse --short=7 HEAD]
        set ch [exec git -C $::gad_root status --porcelain --untracked-files=no]
        if {[string trim $ch] ne ""} {
            # porcelain lines are "XY path": trim only the ends of the whole
            # text, never a line's leading status column
            set files [lmap l [split [string trimright $ch] \n] {string range $l 3 end}]
            set dirty " with uncommitted changes to [join $files {, }]"
        }
    }
    set ng "ngspice"
    catch { regexp {ngspice-[0-9]+} [exec ngspice -v] ng }
    set mg "?"
    catch { set mg [string trim [exec magic --version]] }
    set kc ""
    if {[info exists ::elt::Kc]} { set kc " (corner constant Kc = $::elt::Kc)" }
    return [dict create command $cmd commit $commit dirty $dirty ngspice $ng magic $mg kc $kc]
}

proc sz::ltag {cl} { return [string map {. p} [format %.4f [expr {$cl * 1e3}]]]ff }

# ---------------------------------------------------------------- main
if {[info script] eq $argv0} {
    set cmd [lindex $argv 0]
    if {$cmd eq "run" && [llength $argv] == 2} {
        set out [file normalize [lindex $argv 1]]
        if {[catch {set F [sz::run $out]} err]} {
            puts stderr "sizing: $err\n$::errorInfo"; exit 1
        }
        set f [open $out/figures.txt w]
        dict for {k v} $F { puts $f "$k\t$v" }
        close $f
        if {[catch {
            set text [sz::report $F [sz::meta]]
            # the report must read back: every section, no repeated figure
            set p [sz::compare $text $text]
            if {[llength $p]} { error "the report does not read back: [join $p {; }]" }
            char::writefile $out/report.md $text
        } err]} {
            puts stderr "sizing: report: $err\n$::errorInfo"; exit 1
        }
        puts "sizing: [dict size $F] figures; report $out/report.md"
    } elseif {$cmd eq "check" && [llength $argv] == 3} {
        lassign [lrange $argv 1 2] cf gf
        foreach x [list $cf $gf] { if {![file exists $x]} { gad::fail sizing "no $x" } }
        set p [sz::compare [char::readfile $cf] [char::readfile $gf]]
        if {[llength $p]} {
            foreach l $p { puts stderr $l }
            gad::verdict_report sizing report fail "[llength $p] problems: [lindex $p 0]"
        }
        gad::verdict_report sizing report pass "every figure within [expr {100 * $sz::tol}]% of the committed report"
    } else {
        puts stderr "usage: sizing.tcl run OUTDIR | sizing.tcl check COMMITTED REGENERATED"; exit 2
    }
}
