#!/usr/bin/env bash
# Set-up step of both README commands (make signoff, make test): installs
# the Debian packages the scripts call when they are missing, then checks
# that the EDA tools and the kit of this machine kind are present.
set -euo pipefail
# `bash signoff/setup.sh pyenv` (make's rule for build/pyenv/requirements.txt,
# which `make setup` and the independent bench's verdict depend on): the
# independent bench's Liberty reader (char/indep/read_liberty.py): the
# packages pinned in char/indep/requirements.txt, each at its version and
# nothing else (--no-deps, then pip check), in a venv of the system's
# python3 under build/, with no pip cache, so nothing goes to HOME.
if [ "${1:-}" = pyenv ]; then
    root=$(cd "$(dirname "$0")/.." && pwd)
    venv=$root/build/pyenv
    req=$root/char/indep/requirements.txt
    /usr/bin/python3 -c 'import ensurepip, venv' 2>/dev/null || {
        echo "setup: installing python3-venv from Debian"
        apt-get update -qq
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends python3-venv
    }
    echo "setup: installing the bench's Liberty reader into build/pyenv from char/indep/requirements.txt"
    rm -rf "$venv"
    /usr/bin/python3 -m venv "$venv"
    PIP_NO_CACHE_DIR=1 "$venv/bin/pip" install --quiet --disable-pip-version-check --no-deps -r "$req"
    "$venv/bin/pip" check --disable-pip-version-check
    "$venv/bin/python" -c 'import liberty.parser' \
        || { echo "setup: build/pyenv has no liberty.parser after the install"; exit 1; }
    cp "$req" "$venv/requirements.txt"
    exit 0
fi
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
