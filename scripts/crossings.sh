#!/usr/bin/env bash
# ----------------------------------------------------------------------
# crossings.sh
# Shortest bench of each block at the corner crossings
# ----------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

config=bench/crossings.toml
out=build/crossings
corners=(slow_high fast_low sf_cold sf_hot fs_cold fs_hot ss_res_low ff_res_high)
hot=(fast_low ff_res_high sf_hot fs_hot)
bank_deck=bench/bank_gain.sp

for tool in signoff python3; do
  command -v $tool >/dev/null || { echo "crossings: $tool is missing"; exit 1; }
done
[ -f $config ] || { echo "crossings: $config is missing"; exit 1; }

mkdir -p $out
rm -f $out/*.log $out/plan.tsv $out/table.rst

# Every run reads the netlists afresh, so an edit during the runs would mix
# two designs in one table.
inputs() {
  cat netlist/*.spice bench/*.sp bench/measure/*.inc bench/crossings.toml signoff/*.toml | sha1sum
}
before=$(inputs)

bank_found=yes
[ -f $bank_deck ] || bank_found=no

# ----------------------------------------------------------------------
# Plan: column, bench, --at value, corner, log
# ----------------------------------------------------------------------

plan() {
  local column=$1 bench=$2 at=$3 corner=$4
  local run=$bench${at:+-$at}
  printf '%s\t%s\t%s\t%s\t%s\n' "$column" "$bench" "$at" "$corner" "$out/$run.$corner.log" >> $out/plan.tsv
}

for corner in "${corners[@]}"; do plan "Start-up, 1 us ramp" startup tramp=1e-6 "$corner"; done
for corner in "${corners[@]}"; do plan "Loop" loop "" "$corner"; done
for corner in "${corners[@]}"; do plan "Dead zone" deadzone "" "$corner"; done
for corner in "${corners[@]}"; do plan "Bank gain" bank "" "$corner"; done
for corner in "${corners[@]}"; do plan "Rectify, 20 mV" rectify amp=0.02 "$corner"; done
for corner in "${corners[@]}"; do plan "Rectify, 150 mV" rectify amp=0.15 "$corner"; done
for corner in "${hot[@]}"; do plan "Power-down" powerdown "" "$corner"; done

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
# Every run of one bench shares build/signoff/crossings.sim.BENCH, so the
# corners of a bench run one after another. Two lanes of different benches
# run side by side. Each run is one nominal simulation, with the mirror bank
# extracted from the layout that make layout drew. --samples 0 keeps the
# mismatch rows from starting 30 runs at once.

simulate() {
  local bench=$1 at=$2 corner=$3
  local run=$bench${at:+-$at}
  local command=(signoff sim $config "$bench" --corner "$corner" --samples 0)
  [ -n "$at" ] && command+=(--at "$at")
  {
    echo "\$ ${command[*]}"
    "${command[@]}" 2>&1
    status=$?
    if [ $status -ne 0 ]; then
      for log in build/signoff/crossings.sim.$bench/spec/$bench/*/run.log; do
        [ -f "$log" ] || continue
        echo "--- last lines of $log"
        tail -n 20 "$log"
      done
    fi
    echo "exit $status"
  } > "$out/$run.$corner.log"
  echo "crossings: $run at $corner done"
}

lane_one() {
  for corner in "${corners[@]}"; do simulate startup tramp=1e-6 "$corner"; done
  for corner in "${corners[@]}"; do simulate deadzone "" "$corner"; done
  for corner in "${hot[@]}"; do simulate powerdown "" "$corner"; done
  for corner in "${corners[@]}"; do simulate loop "" "$corner"; done
}

lane_two() {
  for corner in "${corners[@]}"; do
    simulate rectify amp=0.02 "$corner"
    simulate rectify amp=0.15 "$corner"
  done
  if [ $bank_found = yes ]; then
    for corner in "${corners[@]}"; do simulate bank "" "$corner"; done
  else
    echo "crossings: $bank_deck is missing, so the bank bench is not run"
  fi
}

started=$SECONDS
lane_one &
first=$!
lane_two &
second=$!
wait $first
wait $second
echo "crossings: runs took $((SECONDS - started)) s"

# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

python3 scripts/crossings_table.py $config $out/plan.tsv $out/table.rst
status=$?
if [ "$(inputs)" != "$before" ]; then
  echo "crossings: netlists, benches or configurations changed during the runs, so the table mixes designs"
  exit 1
fi
exit $status
