#!/bin/sh
# tools/setup.sh -- make a fresh machine ready for rastab (called by make).
# 1. the EDA tools (ngspice, Magic, netgen, KLayout, Icarus Verilog, Tcl,
#    Python): installed from Debian's packages when missing;
# 2. the process kit: must be present at $PDK_ROOT (it is not a package);
# 3. a Python venv under build/venv with the packages model/ imports.
set -eu
cd "$(dirname "$0")/.."
BUILD=${RASTAB_BUILD:-build}
mkdir -p "$BUILD"

need=""
for pair in tclsh:tcl ngspice:ngspice python3:python3 magic:magic netgen:netgen-lvs klayout:klayout iverilog:iverilog; do
    cmd=${pair%%:*}; pkg=${pair#*:}
    command -v "$cmd" >/dev/null 2>&1 || need="$need $pkg"
done
if [ -n "$need" ]; then
    echo "setup: installing missing Debian packages:$need"
    if [ "$(id -u)" = 0 ]; then SUDO=""; elif command -v sudo >/dev/null; then SUDO=sudo; else
        echo "setup: need root (or sudo) to install:$need" >&2; exit 1; fi
    $SUDO apt-get update -qq && $SUDO apt-get install -y -qq $need
fi

if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "setup: the sky130A process kit is not at PDK_ROOT='${PDK_ROOT:-}' (expected \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice)" >&2
    exit 1
fi

VENV="$BUILD/venv"
if [ ! -x "$VENV/bin/python" ] || ! "$VENV/bin/python" -c 'import numpy, scipy, matplotlib' 2>/dev/null; then
    echo "setup: creating $VENV with numpy, scipy, matplotlib"
    python3 -m venv "$VENV" || { echo "setup: python3 -m venv failed (Debian: apt-get install python3-venv)" >&2; exit 1; }
    # pinned: the entropy model's Monte Carlo and the datasheet are reproduced exactly
    "$VENV/bin/pip" install -q --disable-pip-version-check numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2
fi
echo "setup: ok (ngspice $(ngspice -v 2>/dev/null | sed -n 's/.*ngspice-\([0-9]*\).*/\1/p' | head -1), PDK_ROOT=$PDK_ROOT, venv $VENV)"
