#!/bin/sh
# runs runs/kick.sp on the extracted cells at the corners and conditions given, default the three corners at 3.0 V
set -e
folder=build/kick
mkdir -p $folder
sed 's|^\.include \.\./\.\./benches/comparator/phases\.inc|.include ../../benches/comparator/phases.inc|' runs/kick.sp > $folder/kick.sp
sed -n '1,/^\[\[bench\]\]/p' signoff/sar_adc.toml | sed '$d' > $folder/kick.toml
printf '[[bench]]\nname = "kick"\ndeck = "%s/kick.sp"\n' $folder >> $folder/kick.toml
signoff sim $folder/kick.toml kick --corner "${1:-tt,ss_hot,ff_cold}" --at "${2:-vdd=3.0}" --samples 0 --out $folder/run
