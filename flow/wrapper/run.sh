#!/usr/bin/env bash
# The kit's stock OpenROAD flow (ORFS at $FLOW_HOME, sky130hd) on lessflip_wrapper, the SRAM
# macro placed as a hard macro with a register stage around it, RTL to routed layout, into
# build/wrapper/ (WORK_HOME; FLOW_VARIANT base):
#   flow/wrapper/run.sh            the whole flow, afresh (make -C $FLOW_HOME ... all), then the
#                                  power check (power_check.tcl) and a summary
#   flow/wrapper/run.sh TARGET     one ORFS target, e.g. gui_final or clean_all
# The macro's LEF and GDS are build/layout/lessflip_sram_macro.{lef,gds} (make macro), or those
# in LESSFLIP_MACRO_DIR if it is set.
# Results: build/wrapper/results/sky130hd/lessflip_wrapper/base/6_final.{gds,odb,def,v};
# reports and logs beside them. Exits non-zero when ORFS fails, a final result is missing, the
# detailed route left a DRC violation or the power check fails.
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
. "$root/flow/orfs.sh"
: "${LESSFLIP_MACRO_DIR:=$root/build/layout}"
export LESSFLIP_ROOT="$root" LESSFLIP_MACRO_DIR
for f in lef gds; do
  [ -s "$LESSFLIP_MACRO_DIR/lessflip_sram_macro.$f" ] || {
    echo "run.sh: $LESSFLIP_MACRO_DIR/lessflip_sram_macro.$f is missing (make macro)" >&2; exit 1; }
done
work="$root/build/wrapper"
orfs_run "$root/flow/wrapper/config.mk" "$work" "$@"
[ $# -eq 0 ] || exit 0

res="$work/results/sky130hd/lessflip_wrapper/base"
rep="$work/reports/sky130hd/lessflip_wrapper/base"
for f in 6_final.gds 6_final.odb 6_final.def 6_final.v; do
  [ -s "$res/$f" ] || { echo "run.sh: $res/$f is missing" >&2; exit 1; }
done
# The detailed route's DRC report lists one violation a "violation type" line; an empty one is
# clean, a missing one fails.
[ -f "$rep/5_route_drc.rpt" ] || { echo "run.sh: $rep/5_route_drc.rpt is missing" >&2; exit 1; }
drc=$(grep -c "violation type" "$rep/5_route_drc.rpt" || true)
echo "wrapper: detailed route DRC violations: ${drc:-0} ($rep/5_route_drc.rpt)"
openroad -no_init -no_splash -exit "$root/flow/wrapper/power_check.tcl" \
  > "$rep/power_check.rpt" 2>&1 || { cat "$rep/power_check.rpt" >&2; exit 1; }
grep "^power_check" "$rep/power_check.rpt"
echo "wrapper: final layout $res/6_final.gds"
[ "${drc:-0}" -eq 0 ]
