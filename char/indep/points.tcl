# The independent bench's table points and thresholds (Gaddra
# specification §7.2, §7.4, §9.4).  Data (and the copy names' rule);
# sourced by char/indep/run.tcl (which simulates each point) and
# char/indep/compare.tcl (which judges it).  Which points a cell's tables
# are run and judged at is its deck's "*@ points" line (char/indep/CELL.sp).
#
# Each point is an input transition (ns, 20%-80%) and an output load (pF),
# both entries of the §7.4 indices.  In the 5x5 tables (rows: input
# transition, columns: load, from 0):
#   P   (2,2)  the middle of the table                    on the diagonal
#   Q   (1,1)  the §7.6 point (the Verilog delays)         on the diagonal
#   M1  (0,4)  least input transition, greatest load      off the diagonal
#   M2  (4,0)  greatest input transition, least load      mirror of M1
#   N1  (1,3)  0.0531329 ns, 0.02305614 pF                 off the diagonal
#   N2  (3,1)  0.2823108 ns, 0.003395301 pF                mirror of N1
# §9.4 asks for at least three points per table, two of them off the
# diagonal and mirror images of each other, so that a transposed table
# fails; compare.tcl checks that each deck's points give that for each
# table it reads, from the Liberty's own indices.
namespace eval indep {
    variable points {
        P  0.1224745 0.008847744
        Q  0.0531329 0.003395301
        M1 0.01      0.1565651
        M2 1.5       0.0005
        N1 0.0531329 0.02305614
        N2 0.2823108 0.003395301
    }
    # Listed misses {cell corner arc table point reason ...}: figures judged and
    # printed whose miss of the §9.4 bound compare.tcl names in its verdict
    # instead of failing; each is a gadtest::miss in tests/test_char.tcl and
    # a row of UNMET.md.  ARC is empty for a cell of one arc, else as
    # compare.tcl names it ("A->SUM negative_unate" for a timing table,
    # "A->SUM" for an internal_power one).  The two below come from the
    # shape of a 1.5 ns input edge: the bench's is a gad_inv_x1 loaded so
    # heavily that its edge takes 1.5 ns, the characterizer's a gad_inv_x1
    # edge at 0.02305614 pF rescaled in time (char/README.md).  With a 0.5 fF load the output
    # switches while the input is still below 50%, so the delay is the time
    # between the input's switching level and its 50% level, a small part
    # of 1.5 ns, and it and the short-circuit energy follow the edge's shape
    # there rather than its 20%-80% time.
    variable misses {
        gad_inv_x1 tt {} cell_fall M2 {the 1.5 ns input edges of the bench and the characterizer differ in shape (a method difference, char/README.md); the delay is negative in both}
        gad_inv_x1 tt {} fall_power M2 {the 1.5 ns input edges of the bench and the characterizer differ in shape (a method difference, char/README.md); the figure is the supply energy less 0.5*C*V^2 of a 0.5 fF load, a difference of two nearly equal energies}
    }
    # the bench's thresholds (percent of VDD): delay 50%-50%, transition
    # 20%-80%, unscaled; the Liberty must say the same
    variable thresholds {
        input_threshold_pct_rise 50 input_threshold_pct_fall 50
        output_threshold_pct_rise 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
        slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80
        slew_derate_from_library 1
    }
}

# indep::arc_id {REL OUT SENSE ...} -> the arc's part of its copies' names:
# REL_OUT_S in lower case, S the sense's first letter (a_y_n, a_sum_p)
proc indep::arc_id {arc} {
    lassign $arc rel out sense
    return [string tolower "${rel}_${out}_[string index $sense 0]"]
}
