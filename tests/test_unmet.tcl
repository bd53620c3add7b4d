# The unmet list (Gaddra specification §13.3): UNMET.md is one table with
# item, section and reason on every row, and every item of the
# specification not yet built stands on it, in a row of its own.
#
# tests/cases/spec_items.txt lists the items of §1-§15 and how "built" is
# decided for each (its header says how); tests/cases/faults.txt names, for
# each planted fault of §13.1, its patches and the test case that catches
# it.  An item is listed only when a row's ITEM column names its KEY (as a
# word, any case) and the same row's SECTION column cites its section; a
# keyword in the reason column does not count.  Faults and items judged by
# a test case are judged on the results of this run (gadtest::results),
# after every test file has run (gadtest::last): a run of some test files
# only cannot show those cases passing, so there they count as not built.
namespace eval unmet {
    variable targets [dict create]
    variable kinds_now  {cell file nofile target grep nogrep item}
    variable kinds_last {fault test}
}

# unmet::rows TEXT -> list of {item section reason}; a table row without
# exactly three cells is an error naming its line
proc unmet::rows {text} {
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![string match "|*" $line]} continue
        set cells [lmap c [lrange [split $line |] 1 end-1] {string trim $c}]
        if {[lindex $cells 0] eq "item" && [lindex $cells 1] eq "section"} continue
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        if {[llength $cells] != 3} { error "UNMET.md line $n: [llength $cells] columns, want item | section | reason: $line" }
        lappend rows $cells
    }
    return $rows
}

# unmet::cites SECTCOL SECT -- 1 when the section column cites SECT (§4,
# §13.1): the same section, one that holds it (§5 for §5.5) or one that
# it holds (§4.2 for §4)
proc unmet::cites {col sect} {
    set s [string range $sect 1 end]
    foreach {- c} [regexp -all -inline {§([0-9]+(?:\.[0-9]+)*)} $col] {
        if {$c eq $s || [string match "$s.*" $c] || [string match "$c.*" $s]} { return 1 }
    }
    return 0
}

# unmet::names ITEMCOL KEY -- 1 when KEY stands in the item column as a
# word (any case): not inside a longer name (gad_fa_x1 is not gad_fa_x10)
proc unmet::names {col key} {
    set col [string tolower $col]
    set key [string tolower $key]
    set from 0
    while {[set i [string first $key $col $from]] >= 0} {
        set before [string index $col [expr {$i - 1}]]
        set after  [string index $col [expr {$i + [string length $key]}]]
        if {($i == 0 || ![regexp {[a-z0-9_]} $before]) && ($after eq "" || ![regexp {[a-z0-9_]} $after])} { return 1 }
        set from [expr {$i + 1}]
    }
    return 0
}

# unmet::listed ROWS KEY SECT -- 1 when one row names KEY and cites SECT
proc unmet::listed {rows key sect} {
    foreach r $rows {
        lassign $r item sc
        if {[names $item $key] && [cites $sc $sect]} { return 1 }
    }
    return 0
}

# unmet::items TEXT -> list of dicts (sect key kind arg what line); any
# line that is not a comment, blank or five tab-separated fields of a
# known kind is an error naming it
proc unmet::items {text} {
    variable kinds_now; variable kinds_last
    set items {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set f [split $line \t]
        if {[llength $f] != 5} { error "spec_items.txt line $n: [llength $f] fields, want 5: $line" }
        lassign $f sect key kind arg what
        if {![regexp {^§[0-9]+(\.[0-9]+)*$} $sect]} { error "spec_items.txt line $n: section '$sect' is not §N or §N.M" }
        if {$kind ni [concat $kinds_now $kinds_last]} { error "spec_items.txt line $n: unknown kind '$kind'" }
        if {[string trim $key] eq "" || [string trim $arg] eq "" || [string trim $what] eq ""} {
            error "spec_items.txt line $n: an empty field: $line"
        }
        lappend items [dict create sect $sect key $key kind $kind arg $arg what $what line $n]
    }
    if {![llength $items]} { error "spec_items.txt: no item" }
    return $items
}

# unmet::faults TEXT -> dict ID -> list of {patch file case}; a row whose
# case does not name its ID is an error
proc unmet::faults {text} {
    set d [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set f [split $line \t]
        if {[llength $f] != 4} { error "faults.txt line $n: [llength $f] fields, want ID PATCH FILE CASE: $line" }
        lassign $f id patch file case
        if {![regexp {^[DF][0-9]+$} $id]} { error "faults.txt line $n: '$id' is not a fault id of §13.1" }
        if {![names $case $id]} { error "faults.txt line $n: the case '$case' does not name $id" }
        if {![string match "test_*.tcl" $file]} { error "faults.txt line $n: '$file' is not a test file" }
        dict lappend d $id [list $patch $file $case]
    }
    return $d
}

# unmet::case_result RESULTS FILE GLOB -> pass | fail (one matching case
# failed) | none (FILE ran, no case matches) | notrun (FILE did not run)
proc unmet::case_result {results file glob} {
    set ran 0
    set seen {}
    foreach r $results {
        lassign $r f name status
        if {$file ne {} && $f ne $file} continue
        set ran 1
        if {[string match $glob $name]} { lappend seen $status }
    }
    if {!$ran} { return notrun }
    if {![llength $seen]} { return none }
    if {[lsearch -exact $seen fail] >= 0 || [lsearch -exact $seen miss] >= 0} { return fail }
    return pass
}

# unmet::built ITEM ?RESULTS FAULTS? -> {1 why} or {0 why-not}
proc unmet::built {item {results {}} {faults {}}} {
    variable targets
    set root $gadtest::root
    set arg [dict get $item arg]
    switch -- [dict get $item kind] {
        item { return {0 "an item: listed until built"} }
        cell {
            foreach f [list cells/$arg/$arg.tcl cells/$arg/$arg.cdl] {
                if {![file exists [file join $root $f]]} { return [list 0 "no $f"] }
            }
            return {1 "its script and CDL exist"}
        }
        file {
            foreach g $arg {
                if {![llength [glob -nocomplain -directory $root $g]]} { return [list 0 "no $g"] }
            }
            return {1 "its files exist"}
        }
        nofile {
            foreach g $arg {
                set hit [glob -nocomplain -directory $root $g]
                if {[llength $hit]} { return [list 0 "[llength $hit] files match $g"] }
            }
            return {1 "no file matches"}
        }
        target {
            if {![dict exists $targets $arg]} {
                lassign [gadtest::run make -n --no-print-directory $arg] rc out
                dict set targets $arg [expr {$rc == 0}]
            }
            if {[dict get $targets $arg]} { return {1 "make knows the target"} }
            return [list 0 "make has no target $arg"]
        }
        grep - nogrep {
            if {![regexp {^(\S+) (.+)$} $arg -> file re]} { error "spec_items.txt line [dict get $item line]: want FILE REGEXP, got '$arg'" }
            set path [file join $root $file]
            if {![file exists $path]} { return [list 0 "no $file"] }
            set hit [regexp -line -- $re [gadtest::read $path]]
            if {[dict get $item kind] eq "grep"} {
                if {$hit} { return [list 1 "$file matches"] }
                return [list 0 "no line of $file matches $re"]
            }
            if {$hit} { return [list 0 "a line of $file matches $re"] }
            return [list 1 "no line of $file matches"]
        }
        test {
            set r [case_result $results {} $arg]
            if {$r eq "pass"} { return {1 "its case passed in this run"} }
            return [list 0 [dict get {fail "a case matching it failed in this run" none "no case matching it ran in this run"
                notrun "no case matching it ran in this run"} $r]]
        }
        fault {
            if {![dict exists $faults $arg]} { return [list 0 "no row for $arg in tests/cases/faults.txt"] }
            foreach row [dict get $faults $arg] {
                lassign $row patch file case
                if {![llength [glob -nocomplain -directory [file join $root tests patches] $patch]]} {
                    return [list 0 "no patch tests/patches/$patch"]
                }
                set r [case_result $results $file $case]
                switch -- $r {
                    notrun { return [list 0 "tests/$file did not run in this run, so '$case' was not seen to pass"] }
                    none   { return [list 0 "tests/$file ran no case matching '$case'"] }
                    fail   { return [list 0 "its catching case '$case' failed in this run"] }
                }
            }
            return {1 "every catching case passed in this run"}
        }
    }
    error "unknown kind [dict get $item kind]"
}

# unmet::missing ITEMS ROWS KINDS ?RESULTS FAULTS? -> one "KEY (§S): why
# not built" per item of a kind in KINDS that is not built and not listed
proc unmet::missing {items rows kinds {results {}} {faults {}}} {
    set out {}
    foreach it $items {
        if {[dict get $it kind] ni $kinds} continue
        lassign [built $it $results $faults] ok why
        if {!$ok && ![listed $rows [dict get $it key] [dict get $it sect]]} {
            lappend out "[dict get $it key] ([dict get $it sect]): $why"
        }
    }
    return $out
}

proc unmet::spec {} { return [items [gadtest::read [file join $gadtest::root tests cases spec_items.txt]]] }
proc unmet::current {} { return [rows [gadtest::read [file join $gadtest::root UNMET.md]]] }

# ---------------------------------------------------------------- the list itself
gadtest::case "unmet list: every row has an item, a section and a reason" {
    set rows [unmet::current]
    gadtest::expect {[llength $rows] > 0} "no rows"
    foreach r $rows {
        lassign $r item sect reason
        gadtest::expect {$item ne "" && [regexp {^§[0-9]} $sect] && [string length $reason] > 10} "row: $r"
    }
}

gadtest::case "unmet list: spec_items.txt parses and holds items of every section §1-§15" {
    set items [unmet::spec]
    set have [lsort -unique -integer [lmap it $items {lindex [split [string range [dict get $it sect] 1 end] .] 0}]]
    set want {}
    for {set i 1} {$i <= 15} {incr i} { lappend want $i }
    gadtest::expect {$have eq $want} "sections with items: $have"
    unmet::faults [gadtest::read [file join $gadtest::root tests cases faults.txt]]
}

gadtest::case "unmet list: every cell, view, check, figure and file of the specification not built stands on it" {
    set missing [unmet::missing [unmet::spec] [unmet::current] $unmet::kinds_now]
    gadtest::expect {[llength $missing] == 0} "not on UNMET.md (no row naming the item and citing its section):\n  [join $missing "\n  "]"
}

gadtest::last "unmet list: every fault and every test-judged item not seen passing in this run stands on it" {
    set faults [unmet::faults [gadtest::read [file join $gadtest::root tests cases faults.txt]]]
    set missing [unmet::missing [unmet::spec] [unmet::current] $unmet::kinds_last $gadtest::results $faults]
    set ran [lsort -unique [lmap r $gadtest::results {lindex $r 0}]]
    gadtest::expect {[llength $missing] == 0} "not on UNMET.md (no row naming the item and citing its section):\n  [join $missing "\n  "]\n(test files run in this run: $ran)"
}

# ---------------------------------------------------------------- its limits
# each row of UNMET.md left out in turn: exactly the unbuilt items that
# only that row listed are then named, besides those already unlisted
gadtest::case "unmet limits: a copy of UNMET.md missing any one row fails, naming that row's unbuilt items" {
    set items [unmet::spec]
    set rows [unmet::current]
    set before [lmap m [unmet::missing $items $rows $unmet::kinds_now] {regsub {: .*} $m {}}]
    set named 0
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set less [lreplace $rows $i $i]
        set want {}
        foreach it $items {
            if {[dict get $it kind] ni $unmet::kinds_now} continue
            if {[lindex [unmet::built $it] 0]} continue
            set k [dict get $it key]; set s [dict get $it sect]
            if {[unmet::listed [list [lindex $rows $i]] $k $s] && ![unmet::listed $less $k $s]} { lappend want "$k ($s)" }
        }
        set got {}
        foreach m [unmet::missing $items $less $unmet::kinds_now] {
            set m [regsub {: .*} $m {}]
            if {$m ni $before} { lappend got $m }
        }
        gadtest::expect {[lsort $got] eq [lsort $want]} "row '[lindex $rows $i 0]' left out: named {$got}, want {$want}"
        if {[llength $got]} { incr named }
    }
    gadtest::expect {$named > 0} "no row left out named an item: the case tests nothing"
}

gadtest::case "unmet limits: the item's keyword only in the reason column is not listed; in the item column it is" {
    set items [list [dict create sect §4 key gad_ha_x1 kind item arg - what "half adder" line 1]]
    set other {{"gad_fa_x1 mirror full adder" "§4" "not drawn yet (central cell)"}}
    set in_reason [concat $other [list {"half adder" "§4" "not drawn yet: gad_ha_x1 comes after gad_inv_x1"}]]
    set in_item   [concat $other [list {"gad_ha_x1 half adder" "§4" "not drawn yet (central cell)"}]]
    set m [unmet::missing $items $in_reason $unmet::kinds_now]
    gadtest::expect {[llength $m] == 1 && [string match "gad_ha_x1 (§4): *" [lindex $m 0]]} "keyword in the reason: $m"
    gadtest::expect {[unmet::missing $items $in_item $unmet::kinds_now] eq {}} "keyword in the item column should list it"
    # a longer name that holds the key is not the key
    set longer [concat $other [list {"gad_ha_x10 half adder" "§4" "not drawn yet (central cell)"}]]
    gadtest::expect {[llength [unmet::missing $items $longer $unmet::kinds_now]] == 1} "gad_ha_x10 should not list gad_ha_x1"
}

gadtest::case "unmet limits: a row citing another section does not list the item; one holding it or held by it does" {
    set items [list [dict create sect §5.5 key RH.3 kind item arg - what "guard ring" line 1]]
    foreach {sect listed} {
        §5.5 1   "§5.5, §9.1" 1   §5 1   §5.5.2 1
        §5.6 0   §5.4 0   §15.5 0   §9.1 0   "5.5" 0   "" 0
    } {
        set m [unmet::missing $items [list [list "RH.3 guard-ring check" $sect "not built yet"]] $unmet::kinds_now]
        gadtest::expect {[llength $m] == !$listed} "section '$sect': [expr {$listed ? "should list" : "should not list"}] RH.3: $m"
    }
    set items [list [dict create sect §1 key scope kind item arg - what "x" line 1]]
    gadtest::expect {[llength [unmet::missing $items {{scope §11 "not built yet"}} $unmet::kinds_now]] == 1} "§11 cites §1"
}

gadtest::case "unmet limits: a fault with a patch but no passing catching case is not built" {
    set faults [unmet::faults "D3\td3_lef_pin_off*.patch\ttest_lef.tcl\tlef D3: pin A moved off its shape *\n"]
    set it [dict create sect §13.1 key D3 kind fault arg D3 what "LEF pin" line 1]
    set case "lef D3: pin A moved off its shape in lib/gaddra.lef fails make signoff-lef"
    foreach {what results built why} [list \
        "its case passed"             [list [list test_lef.tcl $case pass]]                                 1 "*passed*" \
        "its case failed"             [list [list test_lef.tcl $case fail]]                                 0 "*failed in this run*" \
        "its case a listed miss"      [list [list test_lef.tcl $case miss]]                                 0 "*failed in this run*" \
        "its file not run"            [list [list test_cells.tcl "LVS catches D3: x" pass]]                 0 "*did not run in this run*" \
        "its file ran without it"     [list [list test_lef.tcl "lef pins: the exact shapes pass" pass]]     0 "*ran no case matching*" \
        "one matching case failed"    [list [list test_lef.tcl $case pass] [list test_lef.tcl "$case again" fail]] 0 "*failed in this run*"] {
        lassign [unmet::built $it $results $faults] ok reason
        gadtest::expect {$ok == $built && [string match $why $reason]} "$what: built $ok ($reason)"
    }
    # no patch, or no row at all, is not built either, whatever passed
    set pass [list [list test_lef.tcl $case pass]]
    set nopatch [unmet::faults "D3\td3_nokit_missing*.patch\ttest_lef.tcl\tlef D3: pin A moved off its shape *\n"]
    gadtest::expect {[lindex [unmet::built $it $pass $nopatch] 0] == 0} "no patch should not be built"
    gadtest::expect {[lindex [unmet::built $it $pass [dict create]] 0] == 0} "no registry row should not be built"
    # two checks named (F2: LVS and simulation): one failing leaves it unbuilt
    set two [unmet::faults "D3\td3_lef_pin_off*.patch\ttest_lef.tcl\tlef D3: pin A moved *\nD3\td3_lef_pin_off*.patch\ttest_cells.tcl\tsim D3: *\n"]
    set r [list [list test_lef.tcl $case pass] [list test_cells.tcl "sim D3: x" fail]]
    gadtest::expect {[lindex [unmet::built $it $r $two] 0] == 0} "one of two catching cases failed"
    lset r 1 2 pass
    gadtest::expect {[lindex [unmet::built $it $r $two] 0] == 1} "both catching cases passed"
    # and an unbuilt fault off the list is named
    set m [unmet::missing [list $it] {{"D2 (drain contact)" §13.1 "not built yet"}} {fault} [list [list test_lef.tcl $case fail]] $faults]
    gadtest::expect {[llength $m] == 1 && [string match "D3 (§13.1): *" [lindex $m 0]]} "D3 should be named: $m"
}

gadtest::case "unmet limits: a test-judged item is built only when a matching case passed and none failed" {
    set it [dict create sect §9.6 key report_power kind test arg "*report_power*" what x line 1]
    foreach {results built} {
        {{test_block.tcl "block: report_power at tt and ss" pass}} 1
        {{test_block.tcl "block: report_power at tt and ss" fail}} 0
        {{test_block.tcl "block: report_power at tt" pass} {test_block.tcl "block: report_power at ss" fail}} 0
        {{test_block.tcl "block: power grid" pass}} 0
        {} 0
    } {
        gadtest::expect {[lindex [unmet::built $it $results] 0] == $built} "results {$results}: want built $built"
    }
}

gadtest::case "unmet limits: each kind decides built and not built" {
    foreach {kind arg built} {
        cell   gad_inv_x1                  1    cell   gad_nokit_x1                0
        file   lib/gaddra.lef              1    file   "lib/gaddra.lef lib/nokit.lef" 0
        nofile "lib/nokit*.lef"            1    nofile "lib/*.lef"                 0
        target lef                         1    target nokit-target                0
        grep   "lib/gaddra.lef ^END LIBRARY$" 1 grep   "lib/gaddra.lef ^NOKIT$"    0
        grep   "lib/nokit.lef ."           0
        nogrep "lib/gaddra.lef ^NOKIT$"    1    nogrep "lib/gaddra.lef ^END LIBRARY$" 0
        nogrep "lib/nokit.lef ^NOKIT$"     0
        item   -                           0
    } {
        set it [dict create sect §1 key k kind $kind arg $arg what x line 1]
        gadtest::expect {[lindex [unmet::built $it] 0] == $built} "$kind $arg: want built $built, got [unmet::built $it]"
    }
}

gadtest::case "unmet limits: a garbled spec_items.txt, faults.txt or UNMET.md row is refused" {
    set good "§4\tgad_ha_x1\tcell\tgad_ha_x1\thalf adder"
    unmet::items $good
    foreach {bad why} [list \
        "§4\tgad_ha_x1\tcell\tgad_ha_x1"          "*4 fields, want 5*" \
        "4\tgad_ha_x1\tcell\tgad_ha_x1\tx"         "*section '4'*" \
        "§4\tgad_ha_x1\tcelll\tgad_ha_x1\tx"       "*unknown kind 'celll'*" \
        "§4\t\tcell\tgad_ha_x1\tx"                 "*an empty field*" \
        ""                                         "*no item*"] {
        set rc [catch {unmet::items $bad} err]
        gadtest::expect {$rc && [string match $why $err]} "'$bad': $err"
    }
    foreach {bad why} [list \
        "D3\tp.patch\ttest_lef.tcl"                "*3 fields*" \
        "D3\tp.patch\ttest_lef.tcl\tlef: pin moved" "*does not name D3*" \
        "X3\tp.patch\ttest_lef.tcl\tX3 moved"       "*not a fault id*" \
        "D3\tp.patch\tlef.tcl\tD3 moved"            "*not a test file*"] {
        set rc [catch {unmet::faults $bad} err]
        gadtest::expect {$rc && [string match $why $err]} "'$bad': $err"
    }
    set rc [catch {unmet::rows "| item | section | reason |\n|---|---|---|\n| a | §4 |\n"} err]
    gadtest::expect {$rc && [string match "*2 columns*" $err]} "two columns: $err"
    gadtest::expect {[catch {unmet::items [gadtest::read /nonexistent/nokit_spec_items.txt]}]} "a missing file should fail"
}
