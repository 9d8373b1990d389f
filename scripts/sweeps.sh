#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sweeps.sh  mismatch sweeps outside CI, recorded in doc/sweeps_runs.md
# ---------------------------------------------------------------------------
# Usage: scripts/sweeps.sh   One `signoff sim` of bench/sweeps.toml a row,
# eight runs at a time, one ngspice thread each. Every run's output is
# recorded as signoff prints it, failures too.
set -u
cd "$(dirname "$0")/.."
out=build/sweeps
record=doc/sweeps_runs.md
config=bench/sweeps.toml
rm -rf "$out"
mkdir -p "$out"

commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- spice xschem bench scripts signoff Makefile || commit="$commit with uncommitted changes"

# TAG BENCH CORNER SAMPLES: one signoff sim; its log ends with its exit status and wall time
run_sweep() {
  local tag=$1 bench=$2 corner=$3 samples=$4 start status
  echo "signoff sim $config $bench --corner $corner --samples $samples -j 8 --out $out/$tag" > "$out/$tag.cmd"
  start=$(date +%s)
  signoff sim "$config" "$bench" --corner "$corner" --samples "$samples" -j 8 --out "$out/$tag" \
    > "$out/$tag.log" 2>&1
  status=$?
  echo "exit status $status" >> "$out/$tag.log"
  echo "wall time $(( $(date +%s) - start )) s" >> "$out/$tag.log"
  echo "sweep $tag: exit status $status"
  return $status
}

overall=0
run_sweep vout_mean_mismatch_cold regulation slow_cold 24 || overall=1

{
  echo "# Sunlift mismatch sweeps"
  echo
  echo "Written by \`make sweeps\` (scripts/sweeps.sh) on $(date -u '+%Y-%m-%d %H:%M') UTC at commit"
  echo "$commit. Each section is one \`signoff sim\` of bench/sweeps.toml on the schematic netlists,"
  echo "with its command, the output as printed, the exit status and the wall time. These rows"
  echo "run more mismatch samples than the sign-off run in CI holds (doc/sweeps_runs.md is their record)."
  for log in "$out"/*.log; do
    tag=$(basename "$log" .log)
    echo
    echo "## $tag"
    echo
    echo '```'
    cat "$out/$tag.cmd"
    cat "$log"
    echo '```'
  done
} > "$record"
echo "recorded in $record"
exit $overall
