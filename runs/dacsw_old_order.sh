#!/bin/sh
# the moving-input bench with the old sampling order: the input switch opens 15 ns before the first trial, after
# the last release, and the bisection spans the whole input range in 16 steps
set -e
folder=build/old_order
mkdir -p $folder
sed -e 's|^\.include \.\./comparator/phases\.inc|.include ../../benches/comparator/phases.inc\n.param trel0={tconv-15n}|' \
    -e 's/12 \* lsb_v/128 * lsb_v/g' -e 's/while k < 10/while k < 16/' benches/dacsw/moving.sp > $folder/moving.sp
sed -n '1,/^\[\[bench\]\]/p' signoff/sar_adc.toml | sed '$d' > $folder/old_order.toml
cat >> $folder/old_order.toml <<END
[[bench]]
name = "moving"
deck = "$folder/moving.sp"
post = "env PYTHONPATH=src python3 -m gumsar_sizer.measure moving"
END
signoff sim $folder/old_order.toml moving --corner "${1:-tt,ss_hot,ff_cold}" --samples 0 --out $folder/run
