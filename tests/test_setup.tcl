# The set-up step fails clearly when a tool or the kit is missing.
gadtest::case "set-up: every tool and kit file is found on this machine" {
    lassign [gadtest::run tclsh signoff/check_tools.tcl] rc out
    gadtest::expect {$rc == 0} $out
}
gadtest::case "set-up: a PATH without the EDA tools fails and names each one" {
    lassign [gadtest::run env PATH=/nonexistent [info nameofexecutable] signoff/check_tools.tcl] rc out
    gadtest::expect {$rc == 1} $out
    foreach t {magic netgen klayout ngspice openroad sta yosys iverilog vvp verilator strace} {
        gadtest::expect {[string match "*tool $t*" $out]} "did not name $t: $out"
    }
}
gadtest::case "set-up: a kit root that does not hold sky130A fails" {
    lassign [gadtest::run env PDK_ROOT=/tmp/nokit tclsh signoff/check_tools.tcl] rc out
    gadtest::expect {$rc == 1 && [string match "*missing kit file \$PDK_ROOT/sky130A/*" $out]} $out
}
gadtest::case "make refuses a cell that is not in the library" {
    lassign [gadtest::run make CELL=nokit_inv lvs] rc out
    gadtest::expect {$rc != 0 && [string match "*not a Gaddra cell*" $out]} $out
}
