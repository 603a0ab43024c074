#!/usr/bin/env bash
# ----------------------------------------------------------------------
# curves.sh
# Datasheet curve benches, waveforms kept
# ----------------------------------------------------------------------
# Usage: scripts/curves.sh [BENCH...], with the benches waves, transfer,
# release and sweep (all four by default). CORNER selects another corner
# than tt.
set -uo pipefail
cd "$(dirname "$0")/.."

config=bench/datasheet.toml
corner=${CORNER:-tt}
out=build/curves
levels=(0.02 0.15)
figure='[a-z][a-z0-9_]*=[-+]?[0-9][0-9.]*([eE][-+]?[0-9]+)?'

benches=("$@")
[ ${#benches[@]} -gt 0 ] || benches=(waves transfer release sweep)

for tool in signoff flock; do
  command -v $tool >/dev/null || { echo "curves: $tool is missing"; exit 1; }
done
[ -f $config ] || { echo "curves: $config is missing"; exit 1; }
mkdir -p $out

# One copy at a time, so that a parallel make starts no more than the two
# simulations of one bench.
exec 9> $out/.lock
flock 9

# ----------------------------------------------------------------------
# One bench: run, check its figures, copy each run folder's waveform
# ----------------------------------------------------------------------
# signoff names each run folder CORNER or CORNER_amp_LEVEL, and exits 0
# when a run prints no figure, so every run's line is checked here. The
# transient benches run both levels side by side, and -j 2 keeps that to
# two simulations.

curve() {
  local bench=$1 folders=() labels=() level record=$1.dat
  case $bench in
    waves|release)
      for level in "${levels[@]}"; do
        folders+=("${corner}_amp_$level")
        labels+=("$bench $corner amp=$level")
      done ;;
    transfer)
      folders=("$corner")
      labels=("$bench $corner") ;;
    sweep)
      folders=("$corner")
      labels=("$bench $corner")
      record=sweep.csv ;;
    *)
      echo "curves: no bench $bench"
      return 1 ;;
  esac

  local folder
  for folder in "${folders[@]}"; do rm -f "$out/${bench}_$folder.${record##*.}"; done

  local command=(signoff sim $config "$bench" --corner "$corner" -j 2)
  if [ ${#folders[@]} -gt 1 ]; then
    command+=(--at "amp=$(IFS=,; echo "${levels[*]}")")
  fi
  local log=$out/$bench.log started=$SECONDS status
  echo "\$ ${command[*]}" > "$log"
  "${command[@]}" >> "$log" 2>&1
  status=$?
  echo "exit $status after $((SECONDS - started)) s" >> "$log"
  echo "curves: $bench at $corner took $((SECONDS - started)) s, log in $log"
  if [ $status -ne 0 ]; then
    echo "curves: signoff sim failed on $bench with exit $status"
    tail -n 20 "$log"
    return 1
  fi

  # The plots are titled with the extracted mirror bank.
  if ! grep -q "^Not a sign-off. Schematic of bias, ccii, resistor_bank;" "$log"; then
    echo "curves: $bench did not simulate the mirror bank from its extraction"
    return 1
  fi

  local label
  for label in "${labels[@]}"; do
    if ! grep -Eq "^$label: $figure(, $figure)*\$" "$log"; then
      echo "curves: no figures from $label"
      grep "^$label" "$log"
      return 1
    fi
    grep "^$label: " "$log"
  done

  local runs=build/signoff/datasheet.sim.$bench/spec/$bench source
  for folder in "${folders[@]}"; do
    source=$runs/$folder/$record
    if [ ! -s "$source" ]; then
      echo "curves: $source is missing"
      return 1
    fi
    cp "$source" "$out/${bench}_$folder.${record##*.}"
  done
}

for bench in "${benches[@]}"; do
  curve "$bench" || exit 1
done
