# Pure computations of the sizing run (Gaddra specification §4.2): fits,
# least-delay choices, logical-effort stage counts and the report reader
# and comparer.  Plain Tcl, no tools: sourced by sizing/sizing.tcl and by
# tests/test_sizing.tcl.
namespace eval sz {
    # relative tolerance of the rerun against the committed report
    variable tol 0.01
    # the report's sections, in order; each must be there with its rows
    variable sections {
        "Devices as extracted"
        "Drive per unit W/L"
        "Gate capacitance"
        "Inverter: parasitic delay and gamma"
        "P/N ratio"
        "Logical effort of ELT stacks"
        "Output stages"
        "Recommendation for gad_inv_x1"
    }
}

# sz::linfit xs ys -> {slope intercept}: least squares; at least two
# distinct x values
proc sz::linfit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { error "sz::linfit: need two or more (x, y) pairs, got $n x and [llength $ys] y" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {abs($den) < 1e-30} { error "sz::linfit: the x values are all equal" }
    set m [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list $m [expr {($sy - $m * $sx) / $n}]]
}

# sz::least_parabola xs ys -> x of the least y: the point of least y and
# its two neighbours (in x order) fitted by a parabola, its vertex.  Fails
# when the least y lies at either end of the range (no minimum inside) or
# when two x are equal.
proc sz::least_parabola {xs ys} {
    if {[llength $xs] < 3 || [llength $xs] != [llength $ys]} { error "sz::least_parabola: need three or more points" }
    set pts [lsort -real -index 0 [lmap x $xs y $ys {list $x $y}]]
    set best 0
    for {set i 1} {$i < [llength $pts]} {incr i} {
        if {[lindex $pts $i 1] < [lindex $pts $best 1]} { set best $i }
    }
    if {$best == 0 || $best == [llength $pts] - 1} {
        error "sz::least_parabola: the least value is at the end of the range (x = [lindex $pts $best 0]); widen the range"
    }
    lassign [lindex $pts [expr {$best - 1}]] x1 y1
    lassign [lindex $pts $best] x2 y2
    lassign [lindex $pts [expr {$best + 1}]] x3 y3
    if {$x1 == $x2 || $x2 == $x3} { error "sz::least_parabola: two points share x = $x2" }
    # vertex of the parabola through three points
    set num [expr {($x2 - $x1)**2 * ($y2 - $y3) - ($x2 - $x3)**2 * ($y2 - $y1)}]
    set den [expr {($x2 - $x1) * ($y2 - $y3) - ($x2 - $x3) * ($y2 - $y1)}]
    if {$den == 0} { error "sz::least_parabola: the three points are on a line" }
    return [expr {$x2 - 0.5 * $num / $den}]
}

# sz::least_of items -> the item {name ... value} of least last element;
# an empty list or a non-numeric value fails
proc sz::least_of {items} {
    if {[llength $items] == 0} { error "sz::least_of: nothing to choose from" }
    set best {}
    foreach it $items {
        set v [lindex $it end]
        if {![string is double -strict $v]} { error "sz::least_of: '$v' is not a number" }
        if {$best eq {} || $v < [lindex $best end]} { set best $it }
    }
    return $best
}

# sz::quad_least xs ys -> {x y a}: the least of the least-squares
# parabola y = a x^2 + b x + c through all the points (four or more): its
# vertex x, its value there and its curvature a.  Fails when the parabola
# has no least (a <= 0) or its least lies outside the points' x range.
proc sz::quad_least {xs ys} {
    set n [llength $xs]
    if {$n < 4 || $n != [llength $ys]} { error "sz::quad_least: need four or more points" }
    # normal equations of the fit, solved by Cramer's rule
    foreach k {0 1 2 3 4} { set S($k) 0.0 }
    foreach k {0 1 2} { set T($k) 0.0 }
    foreach x $xs y $ys {
        foreach k {0 1 2 3 4} { set S($k) [expr {$S($k) + $x ** $k}] }
        foreach k {0 1 2} { set T($k) [expr {$T($k) + $y * $x ** $k}] }
    }
    set m [list [list $S(4) $S(3) $S(2)] [list $S(3) $S(2) $S(1)] [list $S(2) $S(1) $S(0)]]
    set r [list $T(2) $T(1) $T(0)]
    set det [sz::det3 $m]
    if {abs($det) < 1e-30} { error "sz::quad_least: the x values do not fix a parabola" }
    set abc {}
    foreach col {0 1 2} {
        set mc {}
        foreach row $m v $r { lappend mc [lreplace $row $col $col $v] }
        lappend abc [expr {[sz::det3 $mc] / $det}]
    }
    lassign $abc a b c
    if {$a <= 0} { error "sz::quad_least: the fitted parabola has no least (curvature $a)" }
    set xv [expr {-$b / (2.0 * $a)}]
    set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
    if {$xv < $lo || $xv > $hi} { error "sz::quad_least: the fitted least lies at x = $xv, outside $lo .. $hi; widen the range" }
    return [list $xv [expr {$a * $xv * $xv + $b * $xv + $c}] $a]
}
proc sz::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c; lassign $r1 d e f; lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# sz::crossing xs ys -> x where y (linear between points, in x order)
# first crosses zero; fails when it never does
proc sz::crossing {xs ys} {
    set pts [lsort -real -index 0 [lmap x $xs y $ys {list $x $y}]]
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] x1 y1
        lassign [lindex $pts $i] x2 y2
        if {$y1 == 0} { return $x1 }
        if {($y1 < 0) != ($y2 < 0) || $y2 == 0} {
            return [expr {$x1 + ($x2 - $x1) * (0.0 - $y1) / ($y2 - $y1)}]
        }
    }
    error "sz::crossing: the values do not change sign over x = [lindex $pts 0 0] .. [lindex $pts end 0]"
}

# sz::interp xs ys x -> y linear between the two points around x (in x
# order); x outside the range fails
proc sz::interp {xs ys x} {
    set pts [lsort -real -index 0 [lmap a $xs b $ys {list $a $b}]]
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] x1 y1
        lassign [lindex $pts $i] x2 y2
        if {$x >= $x1 && $x <= $x2} {
            return [expr {$y1 + ($y2 - $y1) * ($x - $x1) / double($x2 - $x1)}]
        }
    }
    error "sz::interp: x = $x lies outside [lindex $pts 0 0] .. [lindex $pts end 0]"
}

# sz::best_stages F p ?parity? -> {N delay}: the number of inverter stages
# N (1..12; with parity odd or even, only such N) of least path delay
# N F^(1/N) + N p (in tau) for path effort F and parasitic delay p
proc sz::best_stages {F p {parity any}} {
    if {$F <= 0} { error "sz::best_stages: path effort $F is not positive" }
    set best {}
    for {set n 1} {$n <= 12} {incr n} {
        if {$parity eq "odd" && $n % 2 == 0} continue
        if {$parity eq "even" && $n % 2 == 1} continue
        set d [expr {$n * pow($F, 1.0 / $n) + $n * $p}]
        if {$best eq {} || $d < [lindex $best 1]} { set best [list $n $d] }
    }
    return $best
}

# sz::best_rho p -> the stage effort of least delay per unit of path
# effort for an inverter chain of parasitic delay p: rho (ln rho - 1) = p
proc sz::best_rho {p} {
    set lo 1.0001; set hi 100.0
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        if {$m * (log($m) - 1.0) < $p} { set lo $m } else { set hi $m }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# ---------------------------------------------------------------- report
# A figure row: | key | value | unit | ... |, key in lower case with
# digits, dots and underscores, value a number.

# sz::parse_report text -> dict: sections (list of section titles found)
# and figs (key -> value).  A table row in a section whose first cell is a
# key but whose value does not parse fails; so does a repeated key.
proc sz::parse_report {text} {
    set sections {}
    set figs [dict create]
    set sec {}
    foreach line [split $text \n] {
        if {[regexp {^## (.+)$} $line -> t]} { set sec [string trim $t]; lappend sections $sec; continue }
        if {![string match "|*" $line]} continue
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        set k [lindex $cells 0]
        if {![regexp {^`([a-z][a-z0-9_.]*)`$} $k -> key]} continue
        if {$sec eq {}} { error "report: figure $key before any section" }
        set v [lindex $cells 1]
        if {![string is double -strict $v]} { error "report: figure $key in \"$sec\" has no number: '$v'" }
        if {[dict exists $figs $key]} { error "report: figure $key appears twice" }
        dict set figs $key $v
    }
    return [dict create sections $sections figs $figs]
}

# sz::compare committed regenerated ?tol? -> list of problems (empty when
# every section of sz::sections is in both, both hold the same keys, and
# each committed figure lies within tol (relative) of the regenerated one)
proc sz::compare {committed regen {tol {}}} {
    variable sections
    if {$tol eq {}} { set tol $sz::tol }
    set out {}
    foreach {name text} [list committed $committed regenerated $regen] {
        if {[catch {set r($name) [sz::parse_report $text]} err]} { return [list "$name report: $err"] }
        foreach s $sections {
            if {$s ni [dict get $r($name) sections]} { lappend out "$name report: no section \"$s\"" }
        }
    }
    set c [dict get $r(committed) figs]
    set g [dict get $r(regenerated) figs]
    if {[dict size $g] == 0} { lappend out "regenerated report: no figure" }
    foreach k [lsort [dict keys $g]] {
        if {![dict exists $c $k]} { lappend out "figure $k: missing from the committed report"; continue }
        set a [dict get $c $k]; set b [dict get $g $k]
        set ref [expr {max(abs($a), abs($b))}]
        if {$ref > 0 && abs($a - $b) > $tol * $ref} {
            lappend out [format "figure %s: committed %s, regenerated %s (%.2f%%, tolerance %.2f%%)" $k $a $b \
                [expr {100.0 * abs($a - $b) / $ref}] [expr {100.0 * $tol}]]
        }
    }
    foreach k [lsort [dict keys $c]] {
        if {![dict exists $g $k]} { lappend out "figure $k: in the committed report but not regenerated" }
    }
    return $out
}

# sz::cell_pfets devices w -> "" when DEVICES (a list of {type w l}, as
# sizing.tcl reads them from gad_inv_x1's extraction) holds exactly two
# pfet_01v8_hvt, each of W w (um, within 1e-6), else what differs.  The run
# fails on anything but "", so the cell rows of the report are the cell
# that plan::cell_pfet_finger names.
proc sz::cell_pfets {devices w} {
    set ps [lsearch -all -inline -index 0 $devices sky130_fd_pr__pfet_01v8_hvt]
    set ws [lmap dv $ps {lindex $dv 1}]
    if {[llength $ps] != 2} { return "gad_inv_x1: [llength $ps] pfet_01v8_hvt extracted (W $ws), not two of $w um (plan::cell_pfet_finger)" }
    foreach x $ws {
        if {![string is double -strict $x] || abs($x - $w) > 1e-6} {
            return "gad_inv_x1: extracted pfets of W $ws, not two of $w um (plan::cell_pfet_finger)"
        }
    }
    return ""
}
