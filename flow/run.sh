#!/usr/bin/env bash
# ORFS on illoc_ctrl; work folders under build/flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "run.sh: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
[ -f "$root/rtl/illoc_trim_table.svh" ] || { echo "run.sh: rtl/illoc_trim_table.svh is missing" >&2; exit 1; }
[ -f "$root/rtl/illoc_band_table.svh" ] || { echo "run.sh: rtl/illoc_band_table.svh is missing" >&2; exit 1; }

# Yosys's abc can hang under a long TMPDIR, so a short one is set here.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# Yosys and KLayout keep state under HOME; with HOME empty it would land in /.
if [ -z "${HOME:-}" ] || [ ! -d "$HOME" ] || [ ! -w "$HOME" ]; then
    export HOME="$work/home"
    mkdir -p "$HOME"
fi

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" "${@:-finish}"

# The netlist that flow/sta.tcl times, after a whole run
if [ $# -eq 0 ]; then
    ILLOC_RESULTS="$work/results/ihp-sg13g2/illoc_ctrl/base" \
        openroad -no_init -no_splash -exit "$root/flow/timing_netlist.tcl"
fi
