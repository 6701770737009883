#!/usr/bin/env bash
# ----------------------------------------------------------------
# solver_check.sh  cycle bench against the default solver
# ----------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
corner="${1:-slow}"
jobs="${JOBS:-3}"
out="$root/build/solver-$corner"
cd "$root"

# bench as committed, nominal and ten samples
# signoff sim exits 1 at slow and fast, where it also judges the tt-only
# row function_tt. A run without its figures stops the comparison below.
for part in nominal samples; do
  samples=0
  [ "$part" = samples ] && samples=10
  signoff sim signoff/duira.toml cycle --corner "$corner" --samples "$samples" -j "$jobs" \
    --out "$out/$part" || echo "signoff sim $part: exit $?, rows judged at $corner as printed above"
done

# reference: the same decks and seeds with the default solver and a
# 20 ns bound on the step
rm -rf "$out/reference"
mkdir -p "$out/reference"
for run in "$out"/nominal/spec/cycle/* "$out"/samples/spec/cycle/*; do
  name="$(basename "$run")"
  ref="$out/reference/$name"
  mkdir -p "$ref"
  cp "$run"/run.sp "$run"/cells.spice "$ref"/
  cp "$run"/cosim* "$ref"/
  sed -i -e 's/^\.options method=gear klu pivrel=0\.1$/.options method=gear/' \
         -e 's/^tran 20n 263u 0 100n$/tran 20n 263u 0 20n/' "$ref/run.sp"
  grep -qx '.options method=gear' "$ref/run.sp" || { echo "$name: solver line not found" >&2; exit 1; }
  grep -qx 'tran 20n 263u 0 20n' "$ref/run.sp" || { echo "$name: tran line not found" >&2; exit 1; }
  echo "$ref"
done > "$out/reference/list"

# the kit's spinit of the sign-off run, one thread a run
export SPICE_USERINIT_DIR="$out/nominal/spice"
xargs -P "$jobs" -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1' < "$out/reference/list"

# measurements
while read -r ref; do
  vdd="$(sed -n 's/^\.param vdd=//p' "$ref/run.sp" | head -n 1)"
  ( cd "$ref" && SIGNOFF_DIR="$ref" SIGNOFF_VDD="$vdd" PYTHONPATH="$root" python3 -m duira.post cycle --amp 63 > post.log )
done < "$out/reference/list"

python3 -m duira.solvercheck "$out" --corner "$corner"
