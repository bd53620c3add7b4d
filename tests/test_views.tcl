# Views agree (§4.3): LEF pins = CDL ports = Verilog ports = Liberty pins
# and pg_pins, CDL and Verilog in the same order.  Each planted copy
# changes one view in one place; the check must fail on it.
set agree_files {lib/gaddra.lef lib/gaddra.v lib/gaddra__tt_025C_1v80.lib lib/gaddra__ss_100C_1v60.lib}
proc agree_run {dir} {
    return [gadtest::run tclsh views/agree.tcl [gadtest::cells] \
        $dir/gaddra.lef $dir/gaddra.v $dir/gaddra__tt_025C_1v80.lib $dir/gaddra__ss_100C_1v60.lib]
}
proc agree_copy {name file from to} {
    set dir build/tests/agree/$name
    file mkdir $dir
    foreach f $::agree_files { file copy -force $f $dir }
    set t [gadtest::read $dir/$file]
    set n [string first $from $t]
    if {$n < 0} { error "planted change: '$from' not found in $file" }
    gadtest::write $dir/$file [string replace $t $n [expr {$n + [string length $from] - 1}] $to]
    return $dir
}

gadtest::case "views agree: the committed views name the same pins" {
    lassign [gadtest::run make views-agree] rc out
    gadtest::expect {$rc == 0} $out
    gadtest::expect {[string match "agree\tviews\tpass*" [gadtest::read build/views/agree.txt]]} "verdict"
    gadtest::expect {[lindex [split [gadtest::read build/views/agree.txt] \n] 1] eq "Total-dose behaviour was not simulated; no radiation or silicon results are claimed."} "second line: the §1.3 statement"
}
foreach {name file from to} {
    verilog_port_renamed  gaddra.v                    "module gad_inv_x1 (A, Y,"  "module gad_inv_x1 (A, Z,"
    verilog_order_swapped gaddra.v                    "module gad_inv_x1 (A, Y,"  "module gad_inv_x1 (Y, A,"
    liberty_pg_pin_gone   gaddra__ss_100C_1v60.lib    "    pg_pin (VDD) \{"         "    pg_pin (VDDX) \{"
    liberty_dir_flipped   gaddra__tt_025C_1v80.lib    "      direction : output ;" "      direction : input ;"
    lef_pin_renamed       gaddra.lef                  "  PIN VVDD\n"             "  PIN VVDD2\n"
} {
    gadtest::case "views agree: fails when only one view changes ($name)" [list apply {{name file from to} {
        set dir [agree_copy $name $file [subst -nocommands -novariables $from] [subst -nocommands -novariables $to]]
        lassign [agree_run $dir] rc out
        gadtest::expect {$rc == 1 && [string match "*agree\tviews\tfail*" $out]} $out
    }} $name $file $from $to]
}
gadtest::case "views agree: a missing or empty view cannot pass" {
    set dir build/tests/agree/missing
    file mkdir $dir
    foreach f $agree_files { file copy -force $f $dir }
    file delete $dir/gaddra.v
    lassign [agree_run $dir] rc out
    gadtest::expect {$rc == 2} $out
    gadtest::write $dir/gaddra.v ""
    lassign [agree_run $dir] rc out
    gadtest::expect {$rc == 2} $out
}
