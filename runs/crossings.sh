#!/usr/bin/env bash
# every comparator bench at each crossing of runs/crossings.toml on the extracted cell, one sim per crossing,
# then the table of row verdicts; run from the project's root after make all
set -euo pipefail
jobs=${JOBS:-4}
out=build/crossings
mkdir -p "$out"

# name, vdd and temperature of each crossing, as in runs/crossings.toml
crossings="tt_3v0:3.0:27 tt_3v6:3.6:27 sf_3v0_hot:3.0:125 sf_3v6_hot:3.6:125 ff_3v0_hot:3.0:125
ss_3v0_hot_low:3.0:125 ss_3v0_cold:3.0:-40 ff_3v6_cold_high:3.6:-40 fs_3v6_cold:3.6:-40 fs_3v0_cold:3.0:-40"
benches="offset memory xrange release overdrive hold current startup"

run() {
  IFS=: read -r name vdd temp <<< "$1"
  mkdir -p "$out/$name"
  signoff sim runs/crossings.toml $benches --corner "$name" --at "vdd=$vdd" --at "temp=$temp" \
    --samples 0 -j 1 --out "$out/$name/run" > "$out/$name/log" 2>&1 || true
}
export -f run
export out benches
printf '%s\n' $crossings | xargs -P "$jobs" -I{} bash -c 'run {}'

python3 runs/crossings_table.py $(for c in $crossings; do echo "$out/${c%%:*}/log"; done)
