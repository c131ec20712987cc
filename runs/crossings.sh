#!/usr/bin/env bash
# every bench of the comparator, the capacitor array, its switches and drivers and the resistor string at each
# crossing of runs/crossings.toml on the extracted cells, one sim per crossing,
# then the table of row verdicts; run from the project's root after make all
set -euo pipefail
jobs=${JOBS:-4}
out=build/crossings
mkdir -p "$out"

# name, vdd and temperature of each crossing of runs/crossings.toml
crossings=$(python3 -c '
import tomllib
corners = tomllib.load(open("runs/crossings.toml", "rb"))["corner"]
print(" ".join(":".join(str(c[key]) for key in ("name", "vdd", "temp")) for c in corners))')
test -n "$crossings"
benches="offset memory xrange settle release overdrive hold current startup startup_off injection moving drive track
  taps tapsettle linearity"

# the array has no supply pin, so its bench takes the crossing's temperature alone
unsupplied="weights"

run() {
  IFS=: read -r name vdd temp <<< "$1"
  mkdir -p "$out/$name"
  {
    signoff sim runs/crossings.toml $benches --corner "$name" --at "vdd=$vdd" --at "temp=$temp" \
      --samples 0 -j 1 --out "$out/$name/run" || true
    signoff sim runs/crossings.toml $unsupplied --corner "$name" --at "temp=$temp" \
      --samples 0 -j 1 --out "$out/$name/array" || true
  } > "$out/$name/log" 2>&1
}
export -f run
export out benches unsupplied
printf '%s\n' $crossings | xargs -P "$jobs" -I{} bash -c 'run {}'

python3 runs/crossings_table.py $(for c in $crossings; do echo "$out/${c%%:*}/log"; done)
