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

# "timing" stops after the final report, which writes the database and SPEF that the flow bench
# times, and skips the report's IR drop analysis. The merged GDS is only made by a whole run.
timed=1
case "${1:-finish}" in
    finish) goals=(finish) ;;
    timing) goals=("$work/logs/ihp-sg13g2/illoc_ctrl/base/6_report.log" PWR_NETS_VOLTAGES= GND_NETS_VOLTAGES=) ;;
    *)      goals=("$@"); timed=0 ;;
esac

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" "${goals[@]}"

# The netlist that flow/sta.tcl times
if [ "$timed" -eq 1 ]; then
    ILLOC_RESULTS="$work/results/ihp-sg13g2/illoc_ctrl/base" \
        openroad -no_init -no_splash -exit "$root/flow/timing_netlist.tcl"
fi
