# Stand-in for KLayout's Python in tests/test_lef.tcl.
#   sh tests/cases/lef_python_stub.sh MODE -c PROBE
#   sh tests/cases/lef_python_stub.sh MODE lef_shapes.py LYP GDS REQUEST OUT
# The LEF check first runs its -python as PYTHON -c PROBE (a probe that
# imports klayout.db).  Modes cut, garble and short hand the probe to the
# project's KLayout Python ($PYTHON_EXE, else /opt/eda/bin/python3 as in
# the Makefile), so that the check goes on to ask its layout questions,
# which they then answer badly, to show that a bad answer fails the check:
# MODE cut:       a real-looking first line and no closing "end" (cut short)
# MODE garble:    a line the check cannot parse, then "end"
# MODE short:     the boundary and "end" but no answer to the pin questions
# MODE notpython: no Python at all: prints nothing and exits 0 on every
#                 call, the probe included; the check must refuse it
mode=$1
shift
if [ "$1" = "-c" ]; then
  case $mode in
    cut|garble|short) exec "${PYTHON_EXE:-/opt/eda/bin/python3}" "$@" ;;
    notpython)        exit 0 ;;
    *)                echo "lef_python_stub.sh: unknown mode $mode" >&2; exit 2 ;;
  esac
fi
out=$5
case $mode in
  cut)       printf 'boundary 0 0 2300 4760\n' > "$out" ;;
  garble)    printf 'boundary 0 0 2300 4760\npin A li1 ???\nend\n' > "$out" ;;
  short)     printf 'boundary 0 0 2300 4760\nend\n' > "$out" ;;
  notpython) ;;
  *)         echo "lef_python_stub.sh: unknown mode $mode" >&2; exit 2 ;;
esac
exit 0
