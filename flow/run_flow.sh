#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh      menta_logic through ORFS, then one-corner STA
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc needs a writable TMPDIR
export TMPDIR=/tmp

# Stock flow, from a clean folder so that no report is left from an older run.
# The flags of an outer make (make test runs pytest and signoff with -j2)
# would reach the flow's own make and run its steps out of order, so they
# are cleared.
cd "$work"
rm -rf logs objects reports results sta
unset MAKEFLAGS MFLAGS MAKELEVEL
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" MENTA_ROOT="$root" finish

results=$work/results/sky130hd/menta_logic/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Timing with one corner loaded at a time
mkdir -p "$work/sta"
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    STA_LIBERTY=$liberty STA_ODB=$results/6_final.odb \
    STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/menta_logic.sdc \
        openroad -no_init -no_splash -exit "$root/flow/corner_sta.tcl" \
        > "$work/sta/$corner.log" 2>&1
done

# Antenna check of the final database
STA_ODB=$results/6_final.odb \
    openroad -no_init -no_splash -exit "$root/flow/antenna.tcl" \
    > "$work/sta/antenna.log" 2>&1

# Area and cells of the final database
STA_ODB=$results/6_final.odb \
    openroad -no_init -no_splash -exit "$root/flow/area.tcl" \
    > "$work/sta/area.log" 2>&1
