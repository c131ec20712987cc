#!/bin/sh
# runs the moving bench with mismatch samples at one corner and seed, default 20 samples at ss_hot with seed 6067,
# which lies apart from sign-off's draw; the rows are those of sign-off with samples added
set -e
corner=${1:-ss_hot}
seed=${2:-6067}
samples=${3:-20}
folder=build/moving_mismatch
mkdir -p $folder
sed -n '1,/^\[\[bench\]\]/p' signoff/sar_adc.toml | sed '$d' > $folder/moving.toml
cat >> $folder/moving.toml <<TOML
[[bench]]
name = "moving"
deck = "benches/dacsw/moving.sp"
post = "env PYTHONPATH=src python3 -m gumsar_sizer.measure moving"

[[spec]]
name = "dacsw_aperture_samples"
figure = "moving.aperture_ns"
max = 60
unit = "ns"
samples = $samples

[[spec]]
name = "dacsw_moving_samples"
figure = "moving.moving_lsb"
max = 0.125
unit = "LSB"
samples = $samples
TOML
signoff sim $folder/moving.toml moving --corner "$corner" --samples "$samples" --seed "$seed" --out $folder/run
