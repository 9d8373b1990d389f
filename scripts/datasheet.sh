#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# datasheet.sh  datasheet sweeps, recorded in doc/datasheet_runs.md
# ---------------------------------------------------------------------------
# Usage: scripts/datasheet.sh   Three runs at a time, one thread each.
# Every run's output is recorded as signoff prints it, failures too.
set -u
cd "$(dirname "$0")/.."
out=build/datasheet
record=doc/datasheet_runs.md
config=bench/datasheet.toml
rm -rf "$out"
mkdir -p "$out"

commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- spice xschem bench scripts signoff Makefile || commit="$commit with uncommitted changes"
echo "$commit" > "$out/commit.txt"

# one run: TAG BENCH CORNER AT...; its log ends with its exit status and wall time
run_one() {
  local tag=$1 bench=$2 corner=$3 args=() start status
  shift 3
  for at in "$@"; do args+=(--at "$at"); done
  echo "signoff sim $config $bench --corner $corner ${args[*]} --samples 0 -j 1 --out $out/$tag" \
    > "$out/$tag.cmd"
  start=$(date +%s)
  signoff sim "$config" "$bench" --corner "$corner" "${args[@]}" --samples 0 -j 1 \
    --out "$out/$tag" > "$out/$tag.log" 2>&1
  status=$?
  echo "exit status $status" >> "$out/$tag.log"
  echo "wall time $(( $(date +%s) - start )) s" >> "$out/$tag.log"
}
export -f run_one
export out config

# a sweep: NAME, then its run lines on stdin; three at a time
sweep() {
  local name=$1 start
  cat > "$out/$name.runs"
  start=$(date +%s)
  xargs -P 3 -L 1 bash -c 'run_one "$@"' _ < "$out/$name.runs"
  echo "$(( $(date +%s) - start ))" > "$out/$name.wall"
  echo "sweep $name: $(wc -l < "$out/$name.runs") runs in $(cat "$out/$name.wall") s"
}

# regulated figure of a finished run, or nothing
regulates() {
  sed -n 's/^regulates = //p' "$out/$1/spec/regulation_load/"*/post.log 2>/dev/null | head -1
}

# ---- efficiency against load, typical -----------------------------------------
for vdd in 0.6 0.7 0.8; do
  for load in 1u 2u 3.5u 5u 7u; do
    echo "efficiency.$vdd.$load regulation_load tt vdd=$vdd iload=$load"
  done
done | sweep efficiency

# ---- light loads, slow_cold 0.6 V ----------------------------------------------
for load in 1u 2u 3.5u; do
  echo "light.$load regulation_load slow_cold vdd=0.6 iload=$load"
done | sweep light

# ---- largest regulated load, slow_cold 0.6 V ----------------------------------
# Steps of 1 uA from 5 uA, three at a time, until a step does not regulate
# (or gives no figure); at most three batches.
limit_start=$(date +%s)
: > "$out/limit.runs"
for batch in 0 1 2; do
  for step in 0 1 2; do
    load=$(( 5 + 3 * batch + step ))
    echo "limit.${load}u regulation_load slow_cold vdd=0.6 iload=${load}u"
  done > "$out/limit.batch"
  cat "$out/limit.batch" >> "$out/limit.runs"
  xargs -P 3 -L 1 bash -c 'run_one "$@"' _ < "$out/limit.batch"
  stop=0
  while read -r tag _; do
    [ "$(regulates "$tag")" = 1 ] || stop=1
  done < "$out/limit.batch"
  [ $stop = 1 ] && break
done
rm -f "$out/limit.batch"
echo "$(( $(date +%s) - limit_start ))" > "$out/limit.wall"
echo "sweep limit: $(wc -l < "$out/limit.runs") runs in $(cat "$out/limit.wall") s"

# ---- wake-up, typical 0.6 V, and ripple at fast_hot 0.8 V ----------------------
# The typical 0.6 V ripple record is the 5 uA run of the efficiency sweep.
{
  echo "wake.tt wake tt vdd=0.6"
  echo "ripple.fast_hot regulation_load fast_hot vdd=0.8 iload=5u"
} | sweep curves

# ---- power-down input current against temperature, 0.8 V ----------------------
for corner in tt slow_cold fast_hot; do
  for temp in 0 25 50 70; do
    echo "powerdown.$corner.$temp powerdown $corner vdd=0.8 temp=$temp"
  done
done | sweep powerdown

# ---- the record ---------------------------------------------------------------
{
  echo "# Sunlift datasheet runs"
  echo
  echo "Written by \`make datasheet\` (scripts/datasheet.sh) on $(date -u '+%Y-%m-%d %H:%M') UTC at commit"
  echo "$commit. Every run is one \`signoff sim\` of bench/datasheet.toml with no mismatch sample, on the"
  echo "schematic netlists. Each section gives the command, the output as printed, the exit status and"
  echo "the run's wall time. The sweeps ran three runs at a time, one ngspice thread each. Rows named"
  echo "at another input or temperature are printed against their limits all the same."
  echo
  echo "## 1. Sweep wall times"
  echo
  echo "The wall time of each sweep is given in the following table."
  echo
  echo "| sweep | runs | wall time (s) |"
  echo "|---|---|---|"
  for name in efficiency light limit curves powerdown; do
    echo "| $name | $(wc -l < "$out/$name.runs") | $(cat "$out/$name.wall") |"
  done
  number=2
  for name in efficiency light limit curves powerdown; do
    echo
    echo "## $number. Sweep $name"
    number=$(( number + 1 ))
    while read -r tag _; do
      echo
      echo "### $tag"
      echo
      echo '```'
      cat "$out/$tag.cmd"
      grep -v '^Not a sign-off' "$out/$tag.log"
      echo '```'
    done < "$out/$name.runs"
  done
} > "$record"
echo "$record written"
