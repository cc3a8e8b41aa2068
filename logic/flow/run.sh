#!/bin/sh
# Stock ORFS flow of rx_logic on asap7 into WORK, then the routed design timed one corner at a time.
# Usage: logic/flow/run.sh WORK, from the project's root; NUM_CORES from the environment (8).
set -eu

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
export TMPDIR=/tmp

# Not nproc: under signoff OMP_NUM_THREADS is 1, and nproc follows it. Eight threads route the
# same design as four, figure by figure, and the flow is the last to end in the faults stage.
flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-8}" "$@"
}

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/sta_*.log
flow

results=$work/results/asap7/rx_logic/base
for corner in slow fast; do
  libs=$(flow -s "print-$(echo $corner | tr a-z A-Z)_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
  RX_LOGIC_CORNER=$corner RX_LOGIC_LIBS=$libs RX_LOGIC_ODB=$results/6_final.odb \
    RX_LOGIC_SPEF=$results/6_final.spef RX_LOGIC_SDC=$here/constraint.sdc \
    openroad -no_init -exit "$here/sta.tcl" > "$work/sta_$corner.log" 2>&1
done
