#!/usr/bin/env bash
# Set-up step of both README commands (make signoff, make test): installs
# the Debian packages the scripts call when they are missing, then checks
# that the EDA tools and the kit of this machine kind are present.
set -euo pipefail
# `bash signoff/setup.sh pyenv|eltenv` (make's rules for
# build/pyenv/requirements.txt and build/eltenv/requirements.txt, which
# `make setup` depends on): a venv of the system's /usr/bin/python3 under
# build/ holding the packages pinned in one requirements file, each at its
# version and nothing else (--no-deps, then pip check), with no pip cache,
# so nothing goes to HOME; then the venv must import what its user imports.
#   pyenv   the independent bench's Liberty reader (char/indep/read_liberty.py),
#           from char/indep/requirements.txt
#   eltenv  the independent Laplace solve of the ELT channel (elt/laplace.py),
#           from elt/requirements.txt
venv_install() {  # name requirements-file what import-statement
    local name=$1 req=$2 what=$3 imp=$4
    local root venv
    root=$(cd "$(dirname "$0")/.." && pwd)
    venv=$root/build/$name
    req=$root/$req
    [ -s "$req" ] || { echo "setup: no requirements file $req"; exit 1; }
    /usr/bin/python3 -c 'import ensurepip, venv' 2>/dev/null || {
        echo "setup: installing python3-venv from Debian"
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends python3-venv
    }
    echo "setup: installing $what into build/$name from ${req#$root/}"
    rm -rf "$venv"
    /usr/bin/python3 -m venv "$venv"
    PIP_NO_CACHE_DIR=1 "$venv/bin/pip" install --quiet --disable-pip-version-check --no-deps -r "$req"
    "$venv/bin/pip" check --disable-pip-version-check
    "$venv/bin/python" -c "$imp" \
        || { echo "setup: build/$name cannot run '$imp' after the install"; exit 1; }
    cp "$req" "$venv/requirements.txt"
}
case "${1:-}" in
    pyenv)  venv_install pyenv char/indep/requirements.txt "the bench's Liberty reader" 'import liberty.parser'; exit 0 ;;
    eltenv) venv_install eltenv elt/requirements.txt "the Laplace solve's packages" 'import numpy, scipy.sparse, scipy.sparse.linalg, klayout.db'; exit 0 ;;
    "") ;;
    *) echo "setup: unknown argument '$1' (pyenv, eltenv or none)"; exit 1 ;;
esac
need=()
for pair in patch:patch tclsh:tcl git:git diff:diffutils nproc:coreutils strace:strace; do
    command -v "${pair%%:*}" >/dev/null 2>&1 || need+=("${pair#*:}")
done
if [ ${#need[@]} -gt 0 ]; then
    echo "setup: installing ${need[*]} from Debian"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${need[@]}"
fi
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c 'import klayout.db' \
    || { echo "setup: ${PYTHON_EXE:-/opt/eda/bin/python3} has no klayout module"; exit 1; }
exec tclsh "$(dirname "$0")/check_tools.tcl"
