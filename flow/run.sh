#!/usr/bin/env bash
# ----------------------------------------------------------------
# run.sh  stock OpenROAD flow of the sequencer
# ----------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
results="$work/results/sky130hd/duira_sequencer/base"
reports="$work/reports/sky130hd/duira_sequencer/base"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# fresh work folder with a copy of the sources
design="$work/design"
rm -rf "$work"
mkdir -p "$design"
cp "$root/rtl/duira_sequencer.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc" \
   "$root/flow/post_cts.tcl" "$root/flow/report.tcl" "$design/"
cd "$work"

# flow
# abc hangs with a long TMPDIR or without TERM.
export TMPDIR=/tmp TERM="${TERM:-dumb}"
export DUIRA_DESIGN="$design" NUM_CORES=2
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $((SECONDS - start))"

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "missing result: $file" >&2; exit 1; }
done
[ -f "$reports/5_route_drc.rpt" ] || { echo "missing report: 5_route_drc.rpt" >&2; exit 1; }

# results
openroad -exit -no_init -threads 1 "$design/report.tcl" > report.log 2>&1 || {
  cat report.log >&2
  echo "report failed" >&2
  exit 1
}
grep -E '^[a-z_]+ = ' report.log
figures="setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns slack_ns violations"
for check in max_slew max_capacitance max_fanout; do
  figures="$figures ${check}_slow ${check}_fast"
done
for figure in $figures; do
  grep -Eq "^$figure = -?[0-9.]+$" report.log || { echo "the report gave no $figure" >&2; exit 1; }
done
