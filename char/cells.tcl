# What the benches and the characterizer need to know about each cell
# (Gaddra specification §4, §7.5), one cell per line:
#
#   char::cell NAME KIND INPUTS OUTPUTS FUNCTIONS
#
# KIND       logic (simulated for every input vector and characterized) or
#            tap (no devices: a DC test and a Liberty cell without timing)
# FUNCTIONS  output -> Boolean function in Liberty syntax (! & | ^ and
#            parentheses).  The §9.3 bench and the characterizer check the
#            function against the extracted netlist's DC truth table; the
#            Liberty and the Verilog model are written from it.
# This is the library's one list of cells: the Makefile (CELLS,
# LOGIC_CELLS), the tests (gadtest::cells) and the benches read it.
# Ports and their order are read from the hand-written CDL
# (cells/<cell>/<cell>.cdl), never from here.

namespace eval char {
    variable cells [dict create]
    proc cell {name kind inputs outputs functions} {
        variable cells
        dict set cells $name [dict create kind $kind inputs $inputs \
            outputs $outputs functions $functions]
    }
}

char::cell gad_inv_x1 logic {A} {Y} {Y {!A}}
char::cell gad_ha_x1 logic {A B} {COUT SUM} {COUT {A&B} SUM {A^B}}
char::cell gad_gr     tap   {}  {}  {}

# Power and body pins (§2.4, §4.3), named as in the CDL, LEF and Verilog.
#   VGND  ground rail; also the p-substrate bias through the guard ring
#   VVDD  virtual supply, fed by the sleep headers: every pull-up source
#   VDD   true supply on met2; in the logic cells it only biases the
#         n-well (the pfet bodies); in the header it is the switched supply
# Liberty pg_type of each (§7.5): VDD is a bias pin of the n-well, so it is
# "nwell", not a second primary_power: no logic current is drawn from it
# (its current is the pfet drain-to-well junction leakage).
set char::pg_pins {
    VGND primary_ground
    VVDD primary_power
    VDD  nwell
}

# char::cells_of KIND -- the cells of one kind (logic or tap), in list order
proc char::cells_of {kind} {
    variable cells
    set r {}
    dict for {name info} $cells { if {[dict get $info kind] eq $kind} { lappend r $name } }
    return $r
}

# char::cellinfo name -- the description dict of a cell; unknown fails
proc char::cellinfo {name} {
    variable cells
    # a cell registered by char::register (char/common.tcl), in this process only
    if {[info exists ::char::registered] && [dict exists $::char::registered $name]} {
        return [dict filter [dict get $::char::registered $name] key kind inputs outputs functions]
    }
    if {![dict exists $cells $name]} {
        error "char: no cell '$name' in char/cells.tcl (cells: [dict keys $cells])"
    }
    return [dict get $cells $name]
}
