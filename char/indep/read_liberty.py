#!/usr/bin/env python3
"""The independent bench's Liberty reader (Gaddra specification §7.7, §9.4).

    build/pyenv/bin/python char/indep/read_liberty.py LIBERTY

Reads a Liberty file with the package liberty-parser (T. Kramer, PyPI,
pinned in char/indep/requirements.txt and installed into build/pyenv by
signoff/setup.sh), not with the characterizer's or the writer's reader
(char/libparse.tcl), and prints what char/indep/compare.tcl judges, one
record a line, fields split by tabs:

    library  NAME
    attr     NAME VALUE          library attributes: units, thresholds,
                                 nom_voltage, nom_temperature
    cell     CELL
    cattr    CELL NAME VALUE     area, cell_leakage_power
    leakage  CELL WHEN VALUE     one per leakage_power group ("-" for no when)
    pg_pin   CELL PIN PG_TYPE
    pin      CELL PIN DIRECTION CAPACITANCE   ("-" for none)
    function CELL PIN EXPR
    arc      CELL RELATED OUT TIMING_SENSE TIMING_TYPE     one per timing group
    parc     CELL RELATED OUT WHEN                         one per internal_power group
    point    CELL RELATED OUT KEY TABLE SLEW LOAD VALUE

A "point" is one table entry at an input transition SLEW and an output load
LOAD of the group KEY: a timing group's timing_sense, an internal_power
group's when ("-" for none), so that two groups of the same related_pin
(a non-unate input: one positive_unate, one negative_unate) are told
apart.  Each table's axes are taken from the variable_1 / variable_2 of the
template the table names (input_net_transition or input_transition_time
for the transition, total_output_net_capacitance for the load), so a table
written with its rows and columns exchanged gives other values at the
off-diagonal points.  Numbers are printed as read, in the Liberty's units.
Exit 0 with the records; exit 2 with "read_liberty: REASON" on stderr when the
file cannot be read, holds a duplicate attribute, or a table's size,
template or axes are not understood.  Imports no project file.
"""
import sys

from liberty.parser import parse_liberty

SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
LIB_ATTRS = ("time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit",
             "nom_voltage", "nom_temperature", "slew_derate_from_library",
             "input_threshold_pct_rise", "input_threshold_pct_fall",
             "output_threshold_pct_rise", "output_threshold_pct_fall",
             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")


class Refused(Exception):
    pass


def text(v):
    """An attribute value as plain text (quotes dropped, lists joined)."""
    if isinstance(v, (list, tuple)):
        return " ".join(text(x) for x in v)
    if hasattr(v, "value"):
        return str(v.value)
    return str(v)


def one(group, name, required=True):
    vals = group.get_attributes(name)
    if len(vals) > 1:
        raise Refused("%s %s: attribute %s given %d times" % (group.group_name, group.args, name, len(vals)))
    if not vals:
        if required:
            raise Refused("%s %s: no attribute %s" % (group.group_name, group.args, name))
        return None
    return vals[0]


def numbers(group, name):
    arr = group.get_array(name)
    return [[float(x) for x in row] for row in arr]


def axes(lib, kind, table):
    """(slews, loads, rows-as-slew-by-load) of one table."""
    if len(table.args) != 1:
        raise Refused("table %s has no template name" % table.group_name)
    tname = text(table.args[0])
    temps = lib.get_groups(kind, tname)
    if len(temps) != 1:
        raise Refused("table %s: %d %s groups named %s" % (table.group_name, len(temps), kind, tname))
    tmpl = temps[0]
    v1 = text(one(tmpl, "variable_1"))
    v2 = text(one(tmpl, "variable_2"))
    idx = {}
    for n in ("index_1", "index_2"):
        src = table if table.get_attributes(n) else tmpl
        rows = numbers(src, n)
        if len(rows) != 1:
            raise Refused("table %s: %s is not one list" % (table.group_name, n))
        idx[n] = rows[0]
    vals = numbers(table, "values")
    n1, n2 = len(idx["index_1"]), len(idx["index_2"])
    if len(vals) != n1 or any(len(r) != n2 for r in vals):
        raise Refused("table %s: values are not %d x %d" % (table.group_name, n1, n2))
    if v1 in SLEW_AXES and v2 in LOAD_AXES:
        return idx["index_1"], idx["index_2"], vals
    if v1 in LOAD_AXES and v2 in SLEW_AXES:
        return idx["index_2"], idx["index_1"], [[vals[i][j] for i in range(n1)] for j in range(n2)]
    raise Refused("template %s: axes %s, %s not understood" % (tname, v1, v2))


def dump(lib, out):
    if lib.group_name != "library" or len(lib.args) != 1:
        raise Refused("no library group")
    out.append(("library", text(lib.args[0])))
    for a in LIB_ATTRS:
        v = one(lib, a, required=False)
        if v is not None:
            out.append(("attr", a, text(v)))
    for cell in lib.get_groups("cell"):
        c = text(cell.args[0])
        out.append(("cell", c))
        for a in ("area", "cell_leakage_power"):
            v = one(cell, a, required=False)
            if v is not None:
                out.append(("cattr", c, a, text(v)))
        for lp in cell.get_groups("leakage_power"):
            w = one(lp, "when", required=False)
            out.append(("leakage", c, "-" if w is None else text(w), text(one(lp, "value"))))
        for pg in cell.get_groups("pg_pin"):
            out.append(("pg_pin", c, text(pg.args[0]), text(one(pg, "pg_type"))))
        for pin in cell.get_groups("pin"):
            p = text(pin.args[0])
            cap = one(pin, "capacitance", required=False)
            out.append(("pin", c, p, text(one(pin, "direction")), "-" if cap is None else text(cap)))
            f = one(pin, "function", required=False)
            if f is not None:
                out.append(("function", c, p, text(f)))
            for kind, groups, names in (("lu_table_template", pin.get_groups("timing"), TABLES),
                                        ("power_lut_template", pin.get_groups("internal_power"), POWER_TABLES)):
                for g in groups:
                    rel = text(one(g, "related_pin"))
                    if kind == "lu_table_template":
                        ts = one(g, "timing_sense", required=False)
                        tt = one(g, "timing_type", required=False)
                        key = "-" if ts is None else text(ts)
                        out.append(("arc", c, rel, p, key, "-" if tt is None else text(tt)))
                    else:
                        w = one(g, "when", required=False)
                        key = "-" if w is None else text(w)
                        out.append(("parc", c, rel, p, key))
                    for name in names:
                        for t in g.get_groups(name):
                            slews, loads, rows = axes(lib, kind, t)
                            for i, s in enumerate(slews):
                                for j, l in enumerate(loads):
                                    out.append(("point", c, rel, p, key, name, repr(s), repr(l), repr(rows[i][j])))


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("read_liberty: usage: read_liberty.py LIBERTY\n")
        return 2
    try:
        with open(argv[1]) as f:
            src = f.read()
    except OSError as e:
        sys.stderr.write("read_liberty: cannot read %s: %s\n" % (argv[1], e))
        return 2
    out = []
    try:
        lib = parse_liberty(src)
        dump(lib, out)
    except Refused as e:
        sys.stderr.write("read_liberty: %s: %s\n" % (argv[1], e))
        return 2
    except Exception as e:  # the parser's own refusals (lark errors and the like)
        first = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        sys.stderr.write("read_liberty: %s: the parser refused it: %s: %s\n" % (argv[1], type(e).__name__, first))
        return 2
    sys.stdout.write("".join("\t".join(r) + "\n" for r in out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
