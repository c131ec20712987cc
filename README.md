# gumsar-sizer

gumsar-sizer sizes an 8-bit charge-redistribution SAR ADC on SKY130 for least layout area, with every corner and mismatch inside the cost. It writes the cell netlists and the layout that the sizes imply and hands them to sign-off. The converter is built from 3.3 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5), cap_mim_m3_1 and res_high_po, and is laid out whole. The cells in the tree so far are the auto-zeroed comparator, the capacitor array capdac, its input switch and bottom-plate drivers dacsw, and the resistor string with its tap selector rdac, which together with capdac and dacsw make up the DAC.

## Commands

| Command | Action |
|---|---|
| `make` | builds every view from design/sizes.yaml: netlists in build/netlist, Magic scripts in build/layout and GDS in build/gds |
| `make test` | creates the Python environment in .venv, runs the unit tests, the build and sign-off (this is what .ci/run calls) |
| `make netlist` | rewrites the committed netlists in netlist/ from design/sizes.yaml |
| `gumsar-sizer derive` | prints the charge equations of the array and the successive approximation of 0.6 VREF (`--fraction` for another input) |
| `gumsar-sizer mismatch --unit 2 --segment 0.35 10` | prints the mismatch model's figures for a MIM unit and a string segment at a corner, and with `--spice FOLDER` those of an ngspice mismatch run of kit devices beside them |
| `gumsar-sizer kit` | reads the kit's model files and Magic's generator limits, runs the short ngspice characterisation of the 3.3 V transistors (cached in build/kit) and prints the figures at each corner of the limits file |
| `make clean` | removes build/ |

The Python package can also be run alone, for example `gumsar-sizer netlist --sizes design/sizes.yaml --out build/netlist` or `gumsar-sizer layout capdac --out build`.

## Requirements

| Tool | Use |
|---|---|
| Python 3.11 or newer | the sizer and the netlist and layout writers (PyYAML, NumPy, SymPy, pytest for the tests) |
| ngspice | testbenches |
| Magic | layout from the kit's device generators, extraction |
| netgen | LVS |
| KLayout | DRC, and the XOR of two GDS files (tests/layout/xor_gds.py) |
| sky130A PDK | under `$PDK_ROOT` |
| `signoff` | sign-off of the built views |

`make test` installs the Python packages. The other tools must already be on the PATH.

## Sign-off

`make test` runs `signoff run` on each configuration listed in the Makefile variable `CONFIGS` (now signoff/sar_adc.toml), keeps its output in build/signoff-NAME.txt and takes its exit status. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed with its reason in signoff/pending, and signoff exits with 0 for it as for PASS, so `make test` accepts it. SIGNOFF FAIL (exit 1) and SIGNOFF ERROR (exit 2) fail `make test`.

The CACE datasheet is not built yet (plan:cace:datasheet on the pending list), and `signoff sim` on the same testbenches gives the figures meanwhile.

## Layout of the tree

| Folder | Contents |
|---|---|
| src/gumsar_sizer | the command line; circuit.py (devices, cells with subcells, the SPICE writer); cells/ (the netlist, floorplan and layout hints of each cell); layout/ (footprints, row planner, router and Magic writer); kit/ (the kit's models and figures); measure/ (post-processing of the testbenches); sizer/ (charge equations and mismatch cost) |
| design | the sizes (sizes.yaml) from which every view is built |
| netlist | generated cell netlists, the schematic side of LVS |
| benches | ngspice testbenches for sign-off, one folder for each cell (comparator, capdac, dacsw, rdac); the linearity testbench of the whole DAC is in benches/rdac |
| signoff | sign-off configuration, the copy of the locked limits and the pending list |
| tests | pytest tests, with cases (inputs written by the project), faults (planted patches) and layout (the GDS XOR script) |
| doc | design review table, sizing notes and the reference manual of each cell |
| runs | short reports of runs made outside CI, each naming its command and commit |

GDS, extraction output and waveforms are never committed.
