# Comparator GDS across the package split

The comparator GDS built before the package split (commit c1d5446) and after it (commit e22d2d7) were compared with the KLayout XOR script of the tests. Both were built from design/sizes.yaml by the layout command of their own commit, in folders beside the repository, with these commands from its root:

    git worktree add ../before_src c1d5446
    (cd ../before_src && PYTHONPATH=src python -m gumsar_sizer layout comparator --out ../xor_before)
    python -m gumsar_sizer layout comparator --out ../xor_after
    klayout -b -r tests/layout/xor_gds.py -rd first=../xor_before/gds/comparator.gds -rd second=../xor_after/gds/comparator.gds

Both layouts measure 67.83 um by 61.23 um (4153 um2). The XOR is empty on all 25 layers of the two files (64/20, 65/20, 65/44, 66/13, 66/20, 66/44, 67/20, 67/44, 68/20, 68/44, 69/20, 69/44, 70/5, 70/16, 70/20, 70/44, 71/5, 71/20, 75/20, 86/20, 89/44, 93/44, 94/20, 95/20 and 125/20), and the script exits with 0. The Magic scripts of both builds are equal line for line. The same comparison at commit 4e93743, the split itself, was also empty.

The committed comparator netlist changed only in its first line, which now names the command `gumsar-sizer netlist` as its generator in place of the module that the split removed; the rebuilt check of sign-off passes on it.
