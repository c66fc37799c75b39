#!/usr/bin/env bash
# usage: benches/crossings.sh [JOBS]
# runs each block's shortest bench at the crossings of signoff/crossings, one run folder each
set -uo pipefail
jobs=${1:-4}
out=build/crossings
corners="ss_cold_low_passives ff_hot_low_vdd_high_passives ff_hot_low_vdd_low_passives ss_hot_low_vdd_high_passives"
rm -rf "$out"
mkdir -p "$out"

runs=()
for corner in $corners; do
  runs+=("sensor_core core $corner")
  for bench in ina linearity noise stability ripple; do
    runs+=("pitmon $bench $corner")
  done
done

run_one() {
  config=$1 bench=$2 corner=$3 out=$4
  folder=$out/$bench-$corner
  if signoff sim signoff/crossings/$config.toml "$bench" --corner "$corner" --samples 0 --out "$folder" -j 1 \
      > "$folder.txt" 2>&1; then
    echo "ran $bench $corner"
  else
    echo "FAILED $bench $corner (see $folder.txt)"
  fi
}
export -f run_one

printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c "run_one {} $out" | tee "$out/runs.txt"

{
  echo "crossing results, $(date -u +%F)"
  for corner in $corners; do
    for file in "$out"/*-"$corner".txt; do
      grep -hE "^row |^[a-z]+ $corner:|rror" "$file" || echo "no result in $file"
    done
  done
} > "$out/summary.txt"
cat "$out/summary.txt"
! grep -q FAILED "$out/runs.txt"
