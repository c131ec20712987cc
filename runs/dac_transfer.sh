#!/bin/sh
# runs the linearity bench and runs/dac_transfer.sp, every transition on its own, on the same extracted cells at tt,
# and compares the transfer that the bench rebuilds with the one measured code by code
set -e
folder=build/dac_transfer
mkdir -p $folder
sed "s|^foreach code CODES|foreach code $(seq -s ' ' 1 255)|" runs/dac_transfer.sp > $folder/transfer.sp
sed -n '1,/^\[\[bench\]\]/p' signoff/sar_adc.toml | sed '$d' > $folder/transfer.toml
post='env PYTHONPATH=src python3 -m gumsar_sizer.measure'
printf '[[bench]]\nname = "linearity"\ndeck = "benches/rdac/linearity.sp"\npost = "%s linearity"\n\n' "$post" \
  >> $folder/transfer.toml
printf '[[bench]]\nname = "transfer"\ndeck = "%s/transfer.sp"\npost = "%s transfer"\nminutes = 60\n' $folder "$post" \
  >> $folder/transfer.toml
signoff sim $folder/transfer.toml linearity --corner tt --samples 0 --out $folder/linearity
signoff sim $folder/transfer.toml transfer --corner tt --samples 0 --out $folder/transfer
PYTHONPATH=src python3 - $folder/linearity/spec/linearity/tt/run.log $folder/transfer/spec/transfer/tt/run.log <<'PY'
import sys
from gumsar_sizer.measure import linearity

bench, full = sys.argv[1:]
levels, _, _ = linearity.read_transitions(bench, linearity.RESIDUE_CODES)
rebuilt = linearity.transitions(*linearity.parts(levels))
measured, per_lsb, _ = linearity.read_transitions(full, linearity.FULL_CODES)
measured = [measured[code] for code in linearity.FULL_CODES]
for name, found in (("rebuilt", linearity.linearity(bench)), ("measured", linearity.transfer(full))):
    print(f"{name}: dnl {found['dnl_lsb']:.4f} LSB at code {found['dnl_code']}, "
          f"inl {found['inl_lsb']:.4f} LSB at code {found['inl_code']}")
print(f"largest difference of the inl curves: {linearity.compare(rebuilt, measured):.4f} LSB")
offsets = [second - first for first, second in zip(rebuilt, measured)]
print(f"measured less rebuilt transitions: {min(offsets):.4f} to {max(offsets):.4f} LSB")
PY
