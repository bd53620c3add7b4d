# The independent Laplace solve of the ELT channel, elt/laplace.py (issue 6
# item 2).  Its inputs are written by tests/cases/laplace/make_cases.py (run
# under build/eltenv) into build/tests/laplace/.  Exact references: the
# circular annulus, 2 pi / ln(R2/R1), and the straight gate, W/L; both must
# agree within 0.5%.  The square ring is compared with 4 d/L + 4 Kc, Kc 0.555
# (facts measured on this machine) as a sanity check within 1%.
namespace eval lptest {
    variable root $gadtest::root
    variable py [file join $gadtest::root build eltenv bin python]
    variable dir [file join $gadtest::root build tests laplace]
    variable made 0
    variable tol 0.005        ;# the 0.5% agreement with an exact value
    variable levels 4         ;# laplace.py's default number of grids
    variable pi [expr {acos(-1.0)}]
}

# lptest::make -> writes the test inputs once per run; an error if it cannot
proc lptest::make {} {
    variable made; variable py; variable dir
    if {$made} return
    if {![file executable $py]} { error "$py is missing (make setup runs signoff/setup.sh eltenv)" }
    file delete -force $dir
    lassign [gadtest::run $py tests/cases/laplace/make_cases.py $dir] rc out
    if {$rc != 0} { error "make_cases.py exited $rc: $out" }
    set made 1
}

# lptest::parse TEXT -> dict grids {{h wl} ...} wl W; any other line is an error
proc lptest::parse {text} {
    set grids {}
    set wl {}
    foreach line [split [string trim $text] \n] {
        if {$wl ne ""} { error "a line after the final wl line: '$line'" }
        if {[regexp {^grid ([0-9.eE+-]+) wl ([0-9.eE+-]+)$} $line -> h w]
            && [string is double -strict $h] && [string is double -strict $w]} {
            lappend grids [list $h $w]
        } elseif {[regexp {^wl ([0-9.eE+-]+)$} $line -> w] && [string is double -strict $w]} {
            set wl $w
        } else {
            error "unparsed line from laplace.py: '$line'"
        }
    }
    if {$wl eq ""} { error "no final wl line in: $text" }
    if {[llength $grids] < 2} { error "fewer than two grid lines in: $text" }
    return [dict create grids $grids wl $wl]
}

# lptest::solve CASE ?opts? -> dict grids/wl of build/tests/laplace/CASE.gds
proc lptest::solve {name args} {
    variable py; variable dir
    make
    set f [file join $dir $name.gds]
    if {![file isfile $f]} { error "make_cases.py wrote no $f" }
    set err [file join $dir $name.stderr]
    set rc [catch {exec $py elt/laplace.py $f {*}$args 2> $err} out opts]
    if {$rc} { error "laplace.py $name $args failed: $out [gadtest::read $err]" }
    return [parse $out]
}

# lptest::refused CASE-or-PATH REASON-GLOB ?opts? -> checks exit status 2 and the reason
proc lptest::refused {path glob args} {
    variable py
    lassign [gadtest::run $py elt/laplace.py $path {*}$args] rc out
    # Tcl's exec adds this line to the output of a command that exits non-zero
    regsub {\n?child process exited abnormally$} $out {} out
    gadtest::expect {$rc == 2} "exit $rc, not 2, for [file tail $path] $args: $out"
    gadtest::expect {[string match "laplace: refused: $glob" [string trim $out]]} "reason for [file tail $path]: $out"
    return $out
}

# lptest::agree GOT WANT TOL -> 1 when GOT lies within the relative TOL of WANT
proc lptest::agree {got want tol} {
    return [expr {abs($got / double($want) - 1.0) <= $tol}]
}

proc lptest::annulus {r1 r2} {
    variable pi
    return [expr {2.0 * $pi / log(double($r2) / $r1)}]
}

# lptest::order D -> the order measured from the last three grids of D
proc lptest::order {d} {
    lassign [lmap g [lrange [dict get $d grids] end-2 end] {lindex $g 1}] w1 w2 w3
    return [expr {log(($w1 - $w2) / ($w2 - $w3)) / log(2.0)}]
}

# the references: case -> exact W/L
set lptest::exact [dict create \
    annulus_r15 [lptest::annulus 0.50 0.75] \
    annulus_r30 [lptest::annulus 0.30 0.90] \
    half_annulus_r15 [expr {[lptest::annulus 0.50 0.75] / 2.0}] \
    straight_w100_l015 [expr {1.00 / 0.15}] \
    straight_w042_l050 [expr {0.42 / 0.50}]]
set lptest::opts [dict create straight_w100_l015 --straight straight_w042_l050 --straight straight_w042_l050_mirror --straight]
set lptest::results [dict create]
proc lptest::result {name} {
    variable results; variable opts
    if {![dict exists $results $name]} {
        set o {}
        if {[dict exists $opts $name]} { set o [dict get $opts $name] }
        dict set results $name [solve $name {*}$o]
    }
    return [dict get $results $name]
}

gadtest::case "laplace: build/eltenv holds exactly the packages pinned (==) in elt/requirements.txt" {
    set want {}
    foreach line [split [gadtest::read elt/requirements.txt] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        gadtest::expect {[regexp {^[A-Za-z0-9_.-]+==[0-9][0-9A-Za-z.]*$} $line]} "not pinned: $line"
        lappend want [string tolower $line]
    }
    gadtest::expect {[llength $want] == 3} "elt/requirements.txt: $want"
    lassign [gadtest::run build/eltenv/bin/pip freeze --disable-pip-version-check] rc out
    gadtest::expect {$rc == 0} $out
    set have [lsort [lmap l [split [string trim $out] \n] {string tolower [string trim $l]}]]
    gadtest::expect {$have eq [lsort $want]} "venv: $have; pinned: [lsort $want]"
}
gadtest::case "laplace: signoff/setup.sh refuses an argument it does not know and names it" {
    lassign [gadtest::run bash signoff/setup.sh nokit] rc out
    gadtest::expect {$rc == 1 && [string match "*unknown argument 'nokit'*" $out]} $out
}

foreach {name r1 r2} {annulus_r15 0.50 0.75 annulus_r30 0.30 0.90} {
    gadtest::case "laplace: circular annulus R1 $r1 R2 $r2 (R2/R1 [format %.1f [expr {$r2 / $r1}]], 256-gon) within 0.5% of 2 pi / ln(R2/R1)" [list apply {{name} {
        set d [lptest::result $name]
        set want [dict get $lptest::exact $name]
        set got [dict get $d wl]
        puts [format "      %s: W/L %.6f, exact %.6f, %+.4f%%" $name $got $want [expr {100.0 * ($got / $want - 1)}]]
        gadtest::expect {[lptest::agree $got $want $lptest::tol]} "W/L $got, exact $want"
    }} $name]
}
gadtest::case "laplace: half annulus R1 0.50 R2 0.75 (the diffusion cut along a diameter: no-flux edges) within 0.5% of pi / ln(R2/R1)" {
    set d [lptest::result half_annulus_r15]
    set want [dict get $lptest::exact half_annulus_r15]
    set got [dict get $d wl]
    puts [format "      half_annulus_r15: W/L %.6f, exact %.6f, %+.4f%%" $got $want [expr {100.0 * ($got / $want - 1)}]]
    gadtest::expect {[lptest::agree $got $want $lptest::tol]} "W/L $got, exact $want"
}
foreach {name w l} {straight_w100_l015 1.00 0.15 straight_w042_l050 0.42 0.50} {
    gadtest::case "laplace: straight gate W $w L $l (--straight) within 0.5% of W/L" [list apply {{name} {
        set d [lptest::result $name]
        set want [dict get $lptest::exact $name]
        set got [dict get $d wl]
        puts [format "      %s: W/L %.8f, exact %.8f" $name $got $want]
        gadtest::expect {[lptest::agree $got $want $lptest::tol]} "W/L $got, exact $want"
    }} $name]
}
gadtest::case "laplace: a straight gate gives the same W/L with the drain (the smaller piece) on either side" {
    set a [dict get [lptest::result straight_w042_l050] wl]
    set b [dict get [lptest::result straight_w042_l050_mirror] wl]
    gadtest::expect {[lptest::agree $a $b 1e-9] && [lptest::agree $b $a 1e-9]} "left $a, right $b"
}
gadtest::case "laplace: the 0.5% agreement fails with each exact value moved by +0.6% and by -0.6%, and passes at +-0.4%" {
    dict for {name want} $lptest::exact {
        set got [dict get [lptest::result $name] wl]
        foreach f {1.006 0.994} {
            gadtest::expect {![lptest::agree $got [expr {$want * $f}] $lptest::tol]} "$name passes against [expr {$want * $f}]"
        }
        foreach f {1.004 0.996} {
            gadtest::expect {[lptest::agree $got [expr {$want * $f}] $lptest::tol]} "$name fails against [expr {$want * $f}]"
        }
    }
}
gadtest::case "laplace: square rings (no arm) against 4 d/L + 4 Kc with Kc 0.555 (facts), a sanity check within 1%" {
    foreach {name d l} {square_d030_l015 0.30 0.15 square_d200_l015 2.00 0.15} {
        set got [dict get [lptest::result $name] wl]
        set want [expr {4.0 * $d / $l + 4 * 0.555}]
        set kc [expr {($got - 4.0 * $d / $l) / 4.0}]
        puts [format "      %s: d/L %.2f, W/L %.5f, 4d/L+4*0.555 = %.5f (%+.3f%%), Kc from the solve %.4f" \
                  $name [expr {$d / $l}] $got $want [expr {100.0 * ($got / $want - 1)}] $kc]
        gadtest::expect {[lptest::agree $got $want 0.01]} "$name: W/L $got against $want"
    }
}
gadtest::case "laplace: the square ring turned by 45 degrees (four 45-degree edges, same d/L) gives the axis-aligned ring's W/L within 0.1%" {
    set a [dict get [lptest::result square_d030_l015] wl]
    set b [dict get [lptest::result diamond_a030_a060] wl]
    puts [format "      axis-aligned %.6f, turned %.6f (%+.4f%%)" $a $b [expr {100.0 * ($b / $a - 1)}]]
    gadtest::expect {[lptest::agree $b $a 0.001]} "turned $b, axis-aligned $a"
}
gadtest::case "laplace: every solvable case: $lptest::levels grids, h halving, W/L falling, extrapolated value within 0.5% of the finest grid" {
    foreach name {annulus_r15 annulus_r30 half_annulus_r15 square_d030_l015 square_d200_l015 diamond_a030_a060 octagon_a030_l015 octagon_a100_l025 arm_right} {
        set d [lptest::result $name]
        set g [dict get $d grids]
        gadtest::expect {[llength $g] == $lptest::levels} "$name: [llength $g] grids"
        for {set i 1} {$i < [llength $g]} {incr i} {
            lassign [lindex $g [expr {$i - 1}]] h0 w0
            lassign [lindex $g $i] h1 w1
            gadtest::expect {abs($h1 / $h0 - 0.5) < 1e-3} "$name: h $h0 then $h1"
            gadtest::expect {$w1 < $w0} "$name: W/L $w0 then $w1 (the nested P1 energy must fall)"
        }
        set fin [lindex $g end 1]
        set wl [dict get $d wl]
        puts [format "      %-20s finest %.6f extrapolated %.6f (%+.3f%%), measured order %.3f" \
                  $name $fin $wl [expr {100.0 * ($wl / $fin - 1)}] [lptest::order $d]]
        gadtest::expect {$wl < $fin && [lptest::agree $wl $fin 0.005]} "$name: extrapolated $wl, finest grid $fin"
    }
}
gadtest::case "laplace: 45-degree (octagonal) and square rings: the extrapolation from 4 grids and from 5 grids agree within 0.05%" {
    foreach name {octagon_a030_l015 square_d030_l015} {
        set a [dict get [lptest::result $name] wl]
        set b [dict get [lptest::solve $name --levels 5] wl]
        puts [format "      %s: 4 grids %.6f, 5 grids %.6f (%+.4f%%)" $name $a $b [expr {100.0 * ($a / $b - 1)}]]
        gadtest::expect {[lptest::agree $a $b 0.0005]} "$name: $a from 4 grids, $b from 5"
    }
}
gadtest::case "laplace: exit arm: arms to the right and to the left agree, a longer arm off the diffusion changes nothing, the arm lowers W/L" {
    set r [dict get [lptest::result arm_right] wl]
    set l [dict get [lptest::result arm_left] wl]
    set long [dict get [lptest::result arm_right_long] wl]
    set none [dict get [lptest::result square_d030_l015] wl]
    puts [format "      ring d 0.30 L 0.15: no arm %.5f, arm right %.5f, left %.5f, longer %.5f" $none $r $l $long]
    gadtest::expect {[lptest::agree $r $l 1e-4] && [lptest::agree $l $r 1e-4]} "right $r, left $l"
    gadtest::expect {$long == $r} "longer arm $long, arm $r"
    gadtest::expect {$r < $none} "arm $r, no arm $none"
}
gadtest::case "laplace: a ring in a subcell is read through the top cell (flattened); --cell picks a cell" {
    set a [dict get [lptest::solve hier] wl]
    set b [dict get [lptest::result square_d030_l015] wl]
    gadtest::expect {$a == $b} "hier $a, flat $b"
    lptest::refused [file join $lptest::dir hier.gds] "no diffusion (65/20) in cell hier_ring" --cell hier_ring
    set c [dict get [lptest::solve hier --cell hier_top] wl]
    gadtest::expect {$c == $b} "--cell hier_top $c, flat $b"
}
# each bad input: WHAT | CASE (a file of build/tests/laplace, or a path) |
# the reason (a glob of the refusal line) | options
foreach {what file glob opts} {
    "a missing file" no_such.gds "no such file: *no_such.gds" {}
    "a folder" . "not a file: *" {}
    "a text file" bad_text.gds "not a GDSII stream*" {}
    "a GDS cut short" bad_truncated.gds "cannot read the GDS *Unexpected end-of-file*" {}
    "no poly" bad_no_poly.gds "no poly (66/20) in cell bad_no_poly" {}
    "no poly over diffusion" bad_no_overlap.gds "no poly over diffusion*" {}
    "an open (C-shaped) ring" bad_open_ring.gds "no enclosed drain: no closed poly ring holds diffusion*" {}
    "a straight gate without --straight" straight_w100_l015.gds "no enclosed drain: *a straight gate needs --straight*" {}
    "four bars meeting only at corner points" bad_kissing_ring.gds "no enclosed drain*" {}
    "two rings side by side" bad_two_rings.gds "more than one ring: 2 closed poly rings*" {}
    "two nested rings" bad_nested_rings.gds "more than one ring: 2 closed poly rings*" {}
    "--straight with one diffusion piece (drain touches source)" bad_straight_short.gds "the drain touches the source: the diffusion beside the gate is one piece*" --straight
    "--straight on a ring" square_d030_l015.gds "--straight given, but the poly closes a ring*" --straight
    "two top cells without --cell" bad_two_tops.gds "2 top cells in * (top_a top_b); name one with --cell" {}
    "an unknown --cell" hier.gds "no cell named nokit in *" {--cell nokit}
    "--levels 2" square_d030_l015.gds "--levels 2: the extrapolation needs at least 3 grids" {--levels 2}
} {
    gadtest::case "laplace: refuses $what (exit 2, reason asserted)" \
        [list apply {{file glob opts} {
            lptest::make
            lptest::refused [file normalize [file join $lptest::dir $file]] $glob {*}$opts
        }} $file $glob $opts]
}
gadtest::case "laplace: laplace.py imports only numpy, scipy, klayout and the standard library" {
    set allowed {os sys argparse time numpy scipy klayout}
    set n 0
    foreach line [split [gadtest::read elt/laplace.py] \n] {
        if {[regexp {^\s*(import|from)\s+([A-Za-z0-9_.]+)} $line -> kw mod]} {
            incr n
            set top [lindex [split $mod .] 0]
            gadtest::expect {$top in $allowed} "elt/laplace.py imports $mod: $line"
        }
    }
    gadtest::expect {$n >= 4} "only $n import lines found"
}

# lptest::opened TEXT -> the files (not folders) that a strace -y log opened
proc lptest::opened {text} {
    set files {}
    foreach line [split $text \n] {
        if {[regexp {^\d+ +(open|openat|openat2|creat)\(.* = \d+<([^>]+)>$} $line -> call path] && ![file isdirectory $path]} {
            lappend files $path
        }
    }
    return [lsort -unique $files]
}
# lptest::classify FILES ROOT INPUT -> dict: own (ROOT/elt/laplace.py), input
# (the GDS given), env (build/eltenv of the checkout), forbidden (any other
# file under ROOT), other (outside ROOT: the interpreter, the OS)
proc lptest::classify {files root input} {
    set d [dict create own {} input {} env {} forbidden {} other {}]
    foreach f $files {
        if {$f eq "$root/elt/laplace.py"} { set k own
        } elseif {$f eq $input} { set k input
        } elseif {[string match $gadtest::root/build/eltenv/* $f]} { set k env
        } elseif {[string match $root/* $f]} { set k forbidden
        } else { set k other }
        dict lappend d $k $f
    }
    return $d
}
proc lptest::traced {root log input} {
    variable py
    if {[auto_execok strace] eq ""} { error "strace is not on PATH (signoff/setup.sh installs it)" }
    lassign [gadtest::run -dir $root strace -f -qq -y -e trace=open,openat,openat2,creat -e status=successful \
                 -o $log $py elt/laplace.py $input] rc out
    return [list $rc $out [classify [opened [gadtest::read $log]] $root $input]]
}
gadtest::case "laplace: laplace.py opens no project file but itself, its input GDS and build/eltenv (strace)" {
    lptest::make
    set input [file join $lptest::dir arm_right.gds]
    set log [file join $lptest::dir trace.strace]
    lassign [lptest::traced $gadtest::root $log $input] rc out d
    gadtest::expect {$rc == 0} $out
    lptest::parse $out
    gadtest::expect {[dict get $d forbidden] eq {}} "project files opened: [dict get $d forbidden]"
    gadtest::expect {[dict get $d own] eq [list $gadtest::root/elt/laplace.py]} "laplace.py itself: [dict get $d own]"
    gadtest::expect {[dict get $d input] eq [list $input]} "input: [dict get $d input]"
    gadtest::expect {[lsearch -glob [dict get $d env] */site-packages/klayout/*] >= 0} "klayout not loaded from build/eltenv"
    gadtest::expect {[lsearch -glob [dict get $d env] */site-packages/scipy/sparse/*] >= 0} "scipy not loaded from build/eltenv"
}
gadtest::case "laplace: the file check names elt/elt.tcl when a copy of laplace.py reads it (laplace_reads_elt.patch)" {
    lptest::make
    set dst [gadtest::copy laplace_reads_elt laplace_reads_elt.patch]
    set input [file join $lptest::dir arm_right.gds]
    lassign [lptest::traced $dst [file join $dst trace.strace] $input] rc out d
    gadtest::expect {$rc == 0} $out
    gadtest::expect {[dict get $d forbidden] eq [list $dst/elt/elt.tcl]} "forbidden: [dict get $d forbidden]"
}
gadtest::case "make setup installs build/eltenv when elt/requirements.txt changes (signoff/setup.sh eltenv)" {
    lassign [gadtest::run make -n -W elt/requirements.txt setup] rc out
    gadtest::expect {$rc == 0 && [lsearch -exact [split $out \n] "bash signoff/setup.sh eltenv"] >= 0} $out
}
# the extrapolation's own gates (measured order in [0.5, 4], monotone grids),
# each just inside and just past, called on laplace.py's function directly
gadtest::case "laplace: the extrapolation refuses an order just past 4 and just below 0.5, and grids that do not fall; takes those just inside" {
    set prog {
import sys
sys.path.insert(0, "elt")
import laplace
def run(ws):
    try:
        w, p = laplace.extrapolate(ws)
        print("ok", repr(float(w)), "none" if p is None else repr(float(p)))
    except laplace.Refused as e:
        print("refused", e)
for p in (0.49, 0.51, 3.99, 4.01):
    d2 = 0.01
    print(p, end=" "); run([1.0 + d2 * 2 ** p + d2, 1.0 + d2, 1.0])
print("rise", end=" "); run([1.0, 1.02, 1.01])
print("flat", end=" "); run([1.1, 1.0, 1.0])
print("exact", end=" "); run([1.0 + 0.04 + 0.02, 1.02, 1.0])
}
    lassign [gadtest::run $lptest::py -c $prog] rc out
    gadtest::expect {$rc == 0} $out
    set r [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^(\S+) (.*)$} $line -> k v]} { error "unparsed line: $line" }
        dict set r $k $v
    }
    foreach k {0.49 4.01} {
        gadtest::expect {[string match "refused the measured order * lies outside \\\[0.5, 4\\\]: grids*" [dict get $r $k]]} "$k: [dict get $r $k]"
    }
    foreach k {0.51 3.99} {
        gadtest::expect {[lindex [dict get $r $k] 0] eq "ok" && abs([lindex [dict get $r $k] 2] - $k) < 1e-9} "$k: [dict get $r $k]"
    }
    gadtest::expect {[string match "refused the grids do not converge monotonically*" [dict get $r rise]]} [dict get $r rise]
    gadtest::expect {[dict get $r flat] eq "ok 1.0 none"} [dict get $r flat]
    # order 1: W = 1 - 0.02 * (1 / (2 - 1)) = 0.98
    gadtest::expect {[lindex [dict get $r exact] 0] eq "ok" && abs([lindex [dict get $r exact] 1] - 0.98) < 1e-12} [dict get $r exact]
}
