#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run_model_breaks.sh
# Model tests against deliberate breaks of characterise()
# ----------------------------------------------------------------------
# Each tests/faults/model_*.patch, and then all of them at once, is applied
# to a copy of model/ and tests/run_model.py, which must then fail. The
# checks that caught each break are listed. Outside CI: about six minutes.
set -uo pipefail
cd "$(dirname "$0")/.."

patches=(tests/faults/model_*.patch)
[ -e "${patches[0]}" ] || { echo "model breaks: no tests/faults/model_*.patch"; exit 1; }
command -v patch >/dev/null || { echo "model breaks: patch is missing"; exit 1; }

missed=0

# ----------------------------------------------------------------------
# One copy: patch, run, list the failed checks
# ----------------------------------------------------------------------
attempt() {
  local label=$1 copy
  shift
  copy=$(mktemp -d)
  mkdir -p "$copy/tests"
  cp -r model "$copy/model"
  cp tests/run_model.py "$copy/tests/"
  local file
  for file in "$@"; do
    if ! patch -s -d "$copy" -p1 < "$file"; then
      echo "model breaks: $file does not apply"
      rm -rf "$copy"
      missed=$((missed + 1))
      return
    fi
  done
  local log status
  log=$(python3 "$copy/tests/run_model.py" 2>&1)
  status=$?
  rm -rf "$copy"
  if [ $status -eq 0 ]; then
    echo "MISSED  $label: every model test passed"
    missed=$((missed + 1))
  else
    echo "caught  $label by: $(grep '^FAIL' <<< "$log" | awk '{print $2}' | tr -d ':' | paste -sd ' ')"
  fi
}

for file in "${patches[@]}"; do
  name=$(basename "$file" .patch)
  attempt "${name#model_}" "$file"
done
attempt "all at once" "${patches[@]}"

echo "model breaks: $missed missed"
[ $missed -eq 0 ]
