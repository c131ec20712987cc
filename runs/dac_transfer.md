# DAC transfer: every transition against the reconstruction

The linearity bench builds every transition T(1) to T(255) from the transitions of code 0, of each tap code 1 to 7 and of each binary plate alone, on the rule that charge balance at x is linear in the bits while x is at its balance point. This run checks that rule once on the extracted capdac, dacsw and rdac at tt without mismatch. runs/dac_transfer.sp is the linearity deck with its list of codes replaced by every code 1 to 255, so that each transition is measured on its own, with the input sampled at that code and the DAC at that code, and the residue divided by the tap step of the same run.

The command was `sh runs/dac_transfer.sh` on the cells, benches and measurement package of commit 139443a, with the script as committed beside this report. It took 6 min 7 s of one core (both `signoff sim` runs and the comparison). Both runs extract the same layouts, and the seven transitions that both measure (codes 1, 7, 8, 16, 32, 64 and 128) agree to the last digit.

| Transfer | Largest DNL | Largest INL |
|---|---|---|
| rebuilt by the linearity bench | 0.0375 LSB at code 127 | 0.0211 LSB at code 120 |
| every transition measured | 0.0351 LSB at code 127 | 0.0454 LSB at code 120 |

| Comparison | Figure |
|---|---|
| largest difference of the two INL curves, each against its own endpoint fit | 0.0266 LSB, at code 130 |
| measured less rebuilt transition, before any fit | -0.0529 LSB to +0.0061 LSB, largest at code 255 |

The INL of the two transfers, which is what the rows dnl and inl judge, differs by at most 0.027 LSB, within the 0.05 LSB that the check allows. Before the endpoint fit the measured transitions fall below the rebuilt ones by up to 0.053 LSB, growing with the number of set bits: -0.013 LSB at code 160, -0.028 LSB at 192, -0.040 LSB at 224 and -0.053 LSB at 255. The rebuilt transfer takes each weight at its own input (T(128) at 128 LSB, T(64) at 64 LSB), while the measured T(192) samples 192 LSB, so the two differ by the curvature of the input switch's charge injection over the input, the part of it that does not grow in proportion to the input. The row dacsw_injection bounds the whole dependence between 0.5 LSB and 255.5 LSB at 0.058 LSB at tt, and the endpoint fit removes its linear part, which leaves the 0.027 LSB above. The converter sees the measured transfer, so the linearity bench reads the INL of the converter up to 0.027 LSB low at tt, against the 1.0 LSB of the row.
