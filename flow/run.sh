#!/bin/sh
# The sequencer through the kit's stock OpenROAD flow (ORFS, sky130hd, corners ss hot,
# ss cold and ff, 5% derate), RTL to routed layout, from the project's root:
#
#   sh flow/run.sh                 the single channel's form, `sequencer` (bielt)
#   sh flow/run.sh iq              the I/Q pair's form, `sequencer_iq` (bielt_iq)
#   NUM_CORES=2 sh flow/run.sh     the flow's threads (default: nproc)
#
# The run folder is $SIGNOFF_DIR, or the project's build/flow/FORM.
#
# Each run starts afresh. The flow's work folders (results, logs, reports, objects)
# and each corner's timing (sta/) go under the run folder, never under $FLOW_HOME.
# The last lines are the figures, read from the flow's own reports:
#   CORNER_setup_slack_ns,          each corner's own, timed in a session of its own
#   CORNER_hold_slack_ns            on the final database
#   setup_slack_ns, hold_slack_ns   worst over the corners slow_hot, slow_cold, fast
#   violations                      routing violations left by the detailed router
# A flow failure, or a report that is absent or unread, exits non-zero, and a figure
# that could not be read is not printed.
set -eu
: "${FLOW_HOME:?the kit's ORFS flow folder}"
: "${PDK_ROOT:?the kit's PDK folder}"

case "${1:-}" in
  '') top=sequencer variant=bielt ;;
  iq) top=sequencer_iq variant=bielt_iq ;;
  *) echo "flow: the form is the single channel's (no argument) or iq, not '$1'" >&2; exit 2 ;;
esac
# config.mk takes the top module from here
export BIELT_SEQUENCER_TOP=$top

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow/$top}
mkdir -p "$out"
out=$(cd "$out" && pwd)
cores=${NUM_CORES:-$(nproc)}

# the flow's rules check dates: a whole run starts from nothing
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/sta"
mkdir -p "$out/sta"

orfs() {
  # from the run folder, so that the tools' stray files land there too
  (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" FLOW_VARIANT="$variant" NUM_CORES="$cores" "$@")
}

start=$(date +%s)
if ! orfs finish > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "flow: ORFS failed; the whole log is $out/flow.log" >&2
  exit 1
fi

# each corner of config.mk's CORNERS alone, through the flow's `make run`, which
# gives flow/corners.tcl the flow's variables
corners="slow_hot slow_cold fast"
for corner in $corners; do
  if ! BIELT_CORNER=$corner BIELT_STA_REPORT="$out/sta/$corner.rpt" \
    orfs run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM="bielt_sta_$corner" \
    > "$out/sta/$corner.log" 2>&1; then
    tail -n 20 "$out/sta/$corner.log" >&2
    echo "flow: the $corner corner's timing failed; see $out/sta/$corner.log" >&2
    exit 1
  fi
done
end=$(date +%s)

logs=$out/logs/sky130hd/$top/$variant
echo "flow: $top, $((end - start)) s on $cores cores; netlist $out/results/sky130hd/$top/$variant/1_2_yosys.v"
# the CPU time of this script's tools (the second line: user, system), for the rows' cost
echo "flow: CPU time, as sh's times prints it (this shell, then the flow's tools):"
times
set --
for corner in $corners; do set -- "$@" "$out/sta/$corner.rpt"; done
exec python3 "$root/flow/figures.py" --route "$logs/5_2_route.json" "$@"
