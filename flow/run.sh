#!/usr/bin/env bash
# run.sh: the loop's logic (pll_ctrl and its submodules in rtl/) through Yosys and the kit's stock
# OpenROAD-flow-scripts flow for ASAP7 ($FLOW_HOME, platform asap7), to a routed block.
# Settings in flow/config.mk, constraints in flow/pll_ctrl.sdc. Every run starts afresh in build/flow
# (FLOW_WORK to move it): logs/, reports/, results/asap7/pll_ctrl/base/ (6_final.odb, 6_final.gds
# and 1_2_yosys.v among them), and the whole output in flow.log. OpenROAD runs with FLOW_THREADS
# threads (default: every core this process may run on). Exits with make's status.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

# count the cores without OMP_NUM_THREADS, which signoff sets to 1 for its simulators
threads=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

rm -rf "$work"
mkdir -p "$work"
# finish writes 6_final.odb and the reports; the GDS is its own target (KLayout merge).
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_THREADS:-$threads}" finish gds >"$work/flow.log" 2>&1
