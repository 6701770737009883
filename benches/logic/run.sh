#!/usr/bin/env bash
# ----------------------------------------------------------------
# run.sh  sequencer bench and reset test under Icarus
# ----------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Run one top, print its log, and check that it printed each figure.
run() {
  local top="$1"; shift
  iverilog -g2012 -Wall -o "$work/$top.vvp" "$root/rtl/duira_sequencer.sv" "$root/benches/logic/$top.sv"
  vvp -n "$work/$top.vvp" > "$work/$top.log"
  cat "$work/$top.log"
  for figure in "$@"; do
    grep -Eq "^$figure = [0-9]+$" "$work/$top.log" || { echo "$top printed no $figure" >&2; exit 1; }
  done
}

run duira_sequencer_tb failures
run duira_sequencer_reset_tb reset_unknowns
