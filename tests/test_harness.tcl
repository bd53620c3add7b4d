# Tests of the test harness itself: a damaged-copy patch must apply at
# fuzz 0 with no offset (Gaddra specification §13.2; the project rule
# that patches apply with fuzz 0 and no offset), or gadtest::copy fails.

# every patch in tests/patches, checked against this tree the way
#   for p in tests/patches/*.patch; do patch -p1 --dry-run --fuzz=0 -f < $p; done
# would, and failing on any offset, fuzz, failed hunk or extra output
gadtest::case "harness: every patch in tests/patches applies to the tree at fuzz 0 with no offset" {
    set patches [lsort [glob -nocomplain [file join $gadtest::root tests patches *.patch]]]
    gadtest::expect {[llength $patches] > 0} "no patch found in tests/patches"
    set bad {}
    foreach p $patches {
        lassign [gadtest::run patch -p1 --dry-run --fuzz=0 -f -i $p] rc out
        set lines [split [string trim $out] \n]
        if {$rc != 0 || [regexp -nocase {offset|fuzz|failed} $out]
                || [llength [lsearch -all -inline -not -regexp $lines {^checking file \S+$}]]} {
            lappend bad "[file tail $p] (exit $rc): $out"
        }
    }
    gadtest::expect {[llength $bad] == 0} "[llength $bad] of [llength $patches] patches do not apply cleanly:\n[join $bad \n]"
}

# stale patches made from a clean one: its hunk moved two lines down
# (applies only with an offset), one context line changed (applies only
# with fuzz 1), and the clean one applied twice (reversed)
namespace eval harnt {
    variable dir [file join $gadtest::root build tests harness]
    variable clean [file join $gadtest::root tests patches d6_ports_swapped.patch]
}
proc harnt::stale {tag from to} {
    variable dir; variable clean
    file mkdir $dir
    set text [gadtest::read $clean]
    gadtest::expect {[string first $from $text] >= 0} "'$from' not in [file tail $clean]"
    set out [file join $dir $tag.patch]
    gadtest::write $out [string map [list $from $to] $text]
    return $out
}
gadtest::case "harness: a clean patch applies through gadtest::copy" {
    set dst [gadtest::copy harness_clean d6_ports_swapped.patch]
    gadtest::expect {[string match "*.SUBCKT gad_inv_x1 Y A VGND*" [gadtest::read $dst/cells/gad_inv_x1/gad_inv_x1.cdl]]} \
        "the patch was not applied"
}
gadtest::case "harness: a patch that applies only with an offset makes gadtest::copy fail" {
    set p [harnt::stale offset "@@ -2,7 +2,7 @@" "@@ -4,7 +4,7 @@"]
    # plain patch takes it (with an offset): the harness must not
    lassign [gadtest::run -dir [gadtest::copy harness_offset_plain] patch -p1 -i $p] rc out
    gadtest::expect {$rc == 0 && [string match "*offset*" $out]} "plain patch did not apply it with an offset: $out"
    gadtest::expect {[catch {gadtest::copy harness_offset $p} e]} "gadtest::copy accepted a patch with an offset"
    gadtest::expect {[string match "*does not apply cleanly*offset*" $e]} $e
}
gadtest::case "harness: a patch that applies only with fuzz makes gadtest::copy fail" {
    set p [harnt::stale fuzz " * never derived from the layout." " * never taken from the layout."]
    lassign [gadtest::run -dir [gadtest::copy harness_fuzz_plain] patch -p1 -i $p] rc out
    gadtest::expect {$rc == 0 && [string match "*fuzz*" $out]} "plain patch did not apply it with fuzz: $out"
    gadtest::expect {[catch {gadtest::copy harness_fuzz $p} e]} "gadtest::copy accepted a patch that needs fuzz"
    gadtest::expect {[string match "*does not apply cleanly*FAILED*" $e]} $e
}
gadtest::case "harness: a patch applied twice (reversed) fails" {
    set dst [gadtest::copy harness_twice d6_ports_swapped.patch]
    gadtest::expect {[catch {gadtest::patch $dst $harnt::clean} e]} "the second application was accepted"
    gadtest::expect {[string match "*does not apply cleanly*Reversed*" $e]} $e
}
gadtest::case "harness: a missing or empty patch fails" {
    gadtest::expect {[catch {gadtest::copy harness_missing no_such.patch} e] && [string match "*no patch*" $e]} $e
    set p [file join $harnt::dir empty.patch]
    gadtest::write $p "Deliberate test input: a patch with no hunk.\n"
    gadtest::expect {[catch {gadtest::copy harness_empty $p} e] && [string match "*does not apply cleanly*" $e]} $e
}
