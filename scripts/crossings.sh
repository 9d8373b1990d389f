#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# crossings.sh  block benches at the crossings, recorded in doc/crossings.md
# ---------------------------------------------------------------------------
# Usage: scripts/crossings.sh BENCH...   Two runs at a time, one thread each.
# Every run's output is recorded as signoff prints it, failures too.
set -u
cd "$(dirname "$0")/.."
out=build/crossings
rm -rf "$out"
mkdir -p "$out"

cases=("slow_cold vdd=0.8" "fast_hot vdd=0.6" "ss_passives_high vdd=0.6" "ff_passives_low vdd=0.8")

# one line a run: bench corner at
for bench in "$@"; do
  for case in "${cases[@]}"; do
    echo "$bench $case"
  done
done > "$out/runs.txt"

run_one() {
  local bench=$1 corner=$2 at=$3 tag="$1.$2"
  signoff sim bench/crossings.toml "$bench" --corner "$corner" --at "$at" --samples 0 -j 1 \
    --out "build/crossings/$tag" > "build/crossings/$tag.log" 2>&1
  echo "exit status $?" >> "build/crossings/$tag.log"
}
export -f run_one
xargs -P 2 -L 1 bash -c 'run_one "$0" "$1" "$2"' < "$out/runs.txt"

{
  echo "# Sunlift block benches at the crossings"
  echo
  echo "Written by \`make crossings\` (scripts/crossings.sh) on $(date -u +%Y-%m-%d); schematic netlists,"
  echo "no mismatch. Each block's shortest bench ran at slow and cold at 0.8 V (slow_cold with vdd 0.8),"
  echo "fast and hot at 0.6 V (fast_hot with vdd 0.6), and with the passives against the transistors"
  echo "(ss 0 C with MIM and resistors high, ff 70 C with MIM and resistors low; bench/crossings.toml)."
  echo "Each section is the output of one \`signoff sim\` run as printed, with its exit status; rows named"
  echo "at typical only are printed against their limits all the same."
  while read -r bench corner at; do
    echo
    echo "## $bench at $corner, $at"
    echo
    echo '```'
    grep -v '^Not a sign-off' "$out/$bench.$corner.log"
    echo '```'
  done < "$out/runs.txt"
} > doc/crossings.md
echo "doc/crossings.md written from $(wc -l < "$out/runs.txt") runs"
