#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$out/orfs"
mkdir -p "$out"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" DIARING_ROOT="$root" \
    WORK_HOME="$out/orfs" NUM_CORES=1 finish >"$out/flow.log" 2>&1; then
  tail -n 20 "$out/flow.log" >&2
  echo "flow: the stock flow failed, see $out/flow.log" >&2
  exit 1
fi

# one Liberty corner per session, so that clock latencies are never mixed
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95; do
  DIARING_ROOT=$root DIARING_RESULTS=$out/orfs/results/sky130hd/diaring_test/base \
    DIARING_LIBERTY=$liberty/sky130_fd_sc_hd__$corner.lib DIARING_PROCESS=${corner%%_*} \
    openroad -threads 1 -no_init -exit "$root/flow/sta.tcl" >"$out/sta_$corner.rpt" 2>&1
done

python3 "$root/flow/figures.py" "$out"
