# Sourced by flow/run_flow.sh and flow/wrapper/run.sh: one run of the kit's stock OpenROAD
# flow (ORFS at $FLOW_HOME, sky130hd), FLOW_VARIANT base.
#   orfs_run CONFIG WORK [TARGET...]   DESIGN_CONFIG=CONFIG into WORK_HOME=WORK; with no
#                                      target the whole flow, afresh (WORK removed first: ORFS's
#                                      make does not see a change of the design's settings)
# Two threads (FLOW_CORES): the flows are small, and other runs share the machine. The flow's
# make is its own: none of a calling make's flags or job server reach it.
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow directory)}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
orfs_run() {
  local config=$1 work=$2
  shift 2
  [ $# -eq 0 ] && rm -rf "$work"
  mkdir -p "$work"
  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_VARIANT=base \
    NUM_CORES="${FLOW_CORES:-2}" "${@:-all}"
}
