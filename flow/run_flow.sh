#!/usr/bin/env bash
# The kit's stock OpenROAD flow (ORFS at $FLOW_HOME, sky130hd) on the sequencer lessflip_ctrl,
# RTL to routed and extracted, into build/flow/ (WORK_HOME; FLOW_VARIANT base):
#   flow/run_flow.sh            the whole flow, afresh (make -C $FLOW_HOME ... all)
#   flow/run_flow.sh TARGET     one ORFS target, e.g. clean_all or gui_final
# Results: build/flow/results/sky130hd/lessflip_ctrl/base/6_final.{odb,v,spef};
# reports and logs beside them under reports/ and logs/. Exits non-zero when ORFS fails or a
# final result is missing.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
export LESSFLIP_ROOT="$root"
. "$root/flow/orfs.sh"
work="$root/build/flow"
orfs_run "$root/flow/config.mk" "$work" "$@"
if [ $# -eq 0 ]; then
  res="$work/results/sky130hd/lessflip_ctrl/base"
  for f in 6_final.odb 6_final.v 6_final.spef; do
    [ -s "$res/$f" ] || { echo "run_flow: $res/$f is missing" >&2; exit 1; }
  done
fi
