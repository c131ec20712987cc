# Sizing

The sizer works from two kinds of ground truth. The charge equations of the split capacitor array give every ratio of the converter, and the kit's own model files give every device figure. Both are checked against ngspice on kit devices before any search uses them. The theory is that of "CMOS Successive-Approximation A/D Converter" (Electronic Circuits and Systems, exercise series 4, with its solutions), whose parts a, b and c are the sampling comparator, the binary capacitor section and the resistor-string section.

Every figure on this page comes from the commands named beside it, run at commit cf0d444 with the sky130A kit under `$PDK_ROOT`.

## Charge equations

The array holds an input capacitor C1, five binary capacitors for d7 to d3 and one LSB capacitor on a tap of an eight-segment resistor string. All of them share the top plate X, and a parasitic capacitance Cp runs from X to vss.

| Group | Capacitance | Bottom plate while sampling | Bottom plate during conversion |
|---|---|---|---|
| C1 | 32Cu | VIN | vss |
| d7 to d3 | 16Cu, 8Cu, 4Cu, 2Cu, Cu | vss | VREF when the bit is 1, vss otherwise |
| LSB capacitor | Cu | vss | Vtap = VREF (d2/2 + d1/4 + d0/8) |
| Cp | parasitic | vss | vss |

While sampling, the comparator's first stage holds X at its auto-zero level in unity feedback. With an amplifier of gain A and offset U0 (part a), X settles at V(AZ) + U0 as A grows without bound. Charge conservation at X from sampling to conversion then gives

    V(X) - V(AZ) = (-C1 VIN + C3 VREF + Cu Vtap) / Ctot,    Ctot = 64Cu + Cp

where C3 is the sum of the binary capacitors whose bit is 1. The comparator decides on the sign of e = V(AZ) + U0 - V(X), and neither U0 nor V(AZ) appears in e, so the offset stored during sampling cancels. The input at which e changes sign is the test level

    VIN = VREF (d7/2 + d6/4 + d5/8 + d4/16 + d3/32 + d2/64 + d1/128 + d0/256)

which holds for any Cp. Cp scales the residue V(X) - V(AZ) by 64Cu/(64Cu + Cp) but does not move a transition. These statements are derived symbolically by `gumsar_sizer.sizer.charge` with SymPy, and the bit weights are read off the derived test level, not typed in.

The resistor string replaces the three least significant binary capacitors (part c). The same construction with all eight bits binary needs ten capacitors, a ratio Cmax/Cmin of 256 and a total of 512Cu. The split array needs seven capacitors, a ratio of 32 and a total of 64Cu.

### Worked example

`gumsar-sizer derive` prints the equations and the successive approximation of VIN = 0.6 VREF (parts b and c). A tie keeps the bit, so an input exactly on a transition reads floor(VIN/LSB).

| Trial | Bit | Test level / VREF | VIN at or above the level | Code so far |
|---|---|---|---|---|
| 1 | d7 | 0.5 | yes | 10000000 |
| 2 | d6 | 0.75 | no | 10000000 |
| 3 | d5 | 0.625 | no | 10000000 |
| 4 | d4 | 0.5625 | yes | 10010000 |
| 5 | d3 | 0.59375 | yes | 10011000 |
| 6 | d2 | 0.609375 | no | 10011000 |
| 7 | d1 | 0.6015625 | no | 10011000 |
| 8 | d0 | 0.59765625 | yes | 10011001 |

The code is 153 (10011001).

### Check against ngspice

The unit tests of the charge equations build a schematic-level DAC from kit devices and run it at tt. Every capacitor is a cap_mim_m3_1 at the unit side of design/sizes.yaml (3.0 um), each on its own instance line, and the string has eight res_high_po segments of 0.35 um by 36 um. Only the switches are ideal (ngspice switch elements and driven sources). X is held at half the supply, released, and then the plates are stepped as in a conversion. Each bit weight of d7 to d3 against C1, each tap level and the LSB capacitor through each tap must lie within 0.01 LSB of the derived value. The same comparison must reject the derived values with d7 and d6 swapped, with any one weight doubled and with the signs flipped. A second deck adds Cp equal to 15 % of 64Cu and converts codes 77, 153 and 230 half an LSB either side of their transitions. The residue per LSB must shrink by 64Cu/(64Cu + Cp), and the interpolated transitions with and without Cp must agree within 0.001 LSB.

## Kit data

`gumsar_sizer.kit` reads the kit's continuous model library (libs.tech/combined), the section of each corner of the locked limits file with the corner's passive files swapped in, and the defaults of Magic's device generators (libs.tech/magic). It evaluates the parameters and the subcircuit expressions of the model files itself, so that no device figure is a constant of the code. The legacy discrete models of each section (rf devices and special cells) are left out of the decks, because no device of the design uses them. `gumsar-sizer kit` prints the figures below.

| Corner | MIM (fF/um2) | MIM width offset (um) | res_high_po (ohm/sq) | head (ohm um) |
|---|---|---|---|---|
| tt | 2.000 | 0.150 | 325.0 | 345.8 |
| ss_hot | 2.230 | 0.245 | 370.0 | 389.1 |
| ff_cold | 1.780 | 0.055 | 277.0 | 302.6 |

A unit of 3 um is 19.85 fF at tt, 23.48 fF at ss_hot and 16.61 fF at ff_cold. The capacitance of any cap_mim_m3_1 and the resistance of any res_high_po (body with its temperature coefficients, and head) are evaluated from the model's own expressions, and the unit tests hold them equal to ngspice within 1e-6 at every corner.

| Device | Matching coefficient | Area term |
|---|---|---|
| cap_mim_m3_1 | 0.47 %um | sqrt((w + dw)(l + dw)) |
| res_high_po body | 2.06 %um | sqrt(w l) |
| res_high_po head | 6.3 %um | sqrt(w) |
| nfet_g5v0d10v5 threshold | 8.20 mV um (model file), 8.18 mV um (ngspice) | sqrt(w l) |
| pfet_g5v0d10v5 threshold | 12.00 mV um (model file), 12.14 mV um (ngspice) | sqrt(w l) |

The ngspice threshold figures are fitted to 60 devices at each of five sizes (1 by 0.5, 4 by 0.5, 1 by 2, 4 by 2 and 8 by 4 um) in one run with mismatch at tt, seed 1001, which lies apart from the seeds 1 to 20 of sign-off.

Magic's generator for cap_mim_m3_1 draws sides from 2.00 um to 30 um and silently raises a smaller side to 2.00 um, so the sizer refuses any unit below that floor. The 3.3 V transistors start at 0.42 um width and 0.5 um length, and res_high_po comes in the widths 0.35, 0.69, 1.41, 2.85 and 5.73 um.

### Transistor tables

For nfet_g5v0d10v5 and pfet_g5v0d10v5 at each corner, one dc sweep of |VGS| from 0 to VDD in 50 mV steps, with |VDS| at VDD/2 and the bulk on the source, records ID, gm, gds, Cgg and VT of devices 10 um wide and 0.5, 1, 2 and 4 um long. Six such runs and the two threshold-mismatch runs at the typical corner make up the characterisation. Each runs one ngspice thread in a folder of its own under build/kit/runs, and the results are cached in build/kit as one JSON file named after a fingerprint of the corners, of the decks and of every model file that the decks include. A changed model file or sweep therefore misses the cache. A run that fails leaves no cache and no printed figures behind, and a missing or garbled model file or a kit that is not installed stops the command with one line that names it.

The unit tests compare the tables at tt with a second reading: gm against the slope of ID in the same sweep (within 5 % over the upper half of the sweep), gds of the 1 um nfet against the slope of a drain sweep (within 3 %), Cgg of the 1 um devices against the gate current of an ac run (within 2 %), and VT of the 4 um devices against the extrapolated square law (within 0.15 V).

| Device | Corner | L (um) | VT (V) | gm/ID (1/V) | gm/gds | Cgg (fF/um) |
|---|---|---|---|---|---|---|
| nfet | tt | 0.5 | 0.837 | 6.59 | 33 | 0.83 |
| nfet | tt | 2 | 0.798 | 8.50 | 1159 | 4.21 |
| nfet | ss_hot | 0.5 | 0.770 | 6.50 | 32 | 0.82 |
| nfet | ff_cold | 0.5 | 0.866 | 6.29 | 34 | 0.84 |
| pfet | tt | 0.5 | 0.932 | 8.49 | 38 | 0.73 |
| pfet | tt | 4 | 1.009 | 9.42 | 476 | 6.56 |
| pfet | ss_hot | 0.5 | 0.788 | 8.99 | 40 | 0.69 |
| pfet | ff_cold | 0.5 | 1.010 | 8.12 | 36 | 0.77 |

The table gives a selection at |VGS| = VT + 0.2 V. The command prints every length at every corner.

## Mismatch models

Each unit capacitor deviates from its nominal value by an independent error of relative standard deviation

    sigma_u = A_C / (s + dw)

for a square unit of side s, with A_C and dw from the kit. One unit of DAC weight is 8 LSB of VIN. The error of transition k, e(k) = T(k)/LSB - k, is linear in the unit errors near the balance point, so its standard deviation follows from a sum over the units that the code switches and over C1. DNL and INL use the endpoint fit of the specification:

    LSBavg = (T(255) - T(1))/254,  DNL(k) = (T(k+1) - T(k))/LSBavg - 1,  INL(k) = (T(k) - T(1))/LSBavg - (k - 1)

The array term of the offset figure is the mid-scale flip 256 C16/C1 - 128 in LSB, whose standard deviation is sqrt(64 x 16 + 16 x 32) sigma_u = 39.2 sigma_u. The resistor string enters through its tap fractions, with the body and head errors of each segment, and adds about 0.001 LSB to the major-carry step.

A seeded numpy Monte Carlo (seed 7, 1000 draws of 20 samples) gives the spread of the worst of 20 samples, which is what sign-off judges. `gumsar-sizer mismatch --unit S --segment W L --spice FOLDER` prints the model beside one ngspice run at tt with mismatch on, seed 2001. That run holds 100 arrays of 64 kit MIM units and 100 strings of eight segments, and reads every group's capacitance and every segment's resistance in one ac analysis.

| Figure (tt) | Model, 2.00 um | ngspice, 2.00 um | Model, 3.00 um | ngspice, 3.00 um |
|---|---|---|---|---|
| unit sigma | 0.219 % | 0.218 % | 0.149 % | 0.149 % |
| sigma of 256 C16/C1 - 128 | 0.086 LSB | 0.092 LSB | 0.058 LSB | 0.063 LSB |
| sigma of DNL(127) | 0.099 LSB | 0.113 LSB | 0.068 LSB | 0.077 LSB |
| sigma of e(127) | 0.086 LSB | 0.085 LSB | 0.058 LSB | 0.058 LSB |

The string segment is 0.35 um by 10 um for the 2.00 um unit and 0.35 um by 36 um for the 3.00 um unit. A sample standard deviation from 100 arrays has a standard error of about 7 %, so the unit tests accept the model within 20 %, which still rejects a factor of 2. Both columns of ngspice use the same seed and therefore the same normal draws, which is why their departures from the model have the same sign and size at both units.

| Worst of 20 samples (LSB), tt | 1 % | 50 % | 99 % |
|---|---|---|---|
| largest DNL, 2.00 um | 0.139 | 0.215 | 0.335 |
| largest INL, 2.00 um | 0.110 | 0.146 | 0.199 |
| C16/C1 term, 2.00 um | 0.109 | 0.180 | 0.315 |
| largest DNL, 3.00 um | 0.095 | 0.146 | 0.228 |
| largest INL, 3.00 um | 0.071 | 0.095 | 0.133 |
| C16/C1 term, 3.00 um | 0.074 | 0.123 | 0.215 |

These agree with the figures of *Design review of the plan*. The review's transition at code 127 of about 0.10 LSB at 2.00 um is the major-carry step DNL(127), whose standard deviation is 0.099 LSB, while the absolute error of T(127) has 0.086 LSB. The C16/C1 term has 0.086 LSB at 2.00 um against the review's 0.09 LSB and 0.058 LSB at 3.00 um against its 0.058 LSB, with a median worst of 20 of 0.180 LSB and 0.123 LSB against its 0.18 LSB and 0.12 LSB. The unit tests also hold the review's figures below the floor, for a 1 um unit evaluated through its sigma alone: a median worst of 20 near 0.34 LSB for the C16/C1 term and near 0.40 LSB for DNL.
