Design review
=============

The plan of the converter was reviewed before design work began. The findings are those of the document *Design review of the plan*, and each fix is now part of *gumsar-sizer architecture*, in the section given in brackets. Step numbers refer to the section *Order of work* of that document. A finding whose test belongs to a later step is shown as not built yet, with the step that adds it.

The comparator testbenches run on the extracted comparator, the extracted capacitor array capdac and the extracted input switch and drivers dacsw, with the sampling order of the Timing section.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 27 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With the DAC at mid-scale the ideal flip lies at VREF C16/C1, so the offset figure also contains the mismatch of the 16Cu group against the 32Cu input capacitor. A comparator without offset already reads about 0.34 LSB worst of 20 samples with 1 um units, and about 0.18 LSB with 2 um units.
     - offset row fails
     - The locked definition is kept. The budget gives 0.1 LSB to the array term and 0.1 LSB to the comparator, which puts the unit near 3 um, and the testbench also prints the comparator-only residual (Budgets).
     - Offset testbench at 20 samples, rows offset, offset_corners, comparator_residual and comparator_residual_corners. The unit tests of the mismatch models hold the C16/C1 term at 0.086 LSB standard deviation for 2.00 um units, with a median worst of 20 samples of 0.18 LSB, and compare it with an ngspice mismatch run of kit units (section Mismatch models of *Sizing*).
   * - R2
     - Magic's generator for cap_mim_m3_1 raises any side below 2.00 um to 2.00 um and only prints a message. A sizer that searches down to the 1 um rule minimum would netlist one size and draw another, and at 1 um the worst DNL of 20 samples is about 0.40 LSB.
     - LVS fails, DNL budget exceeded
     - The unit has a floor of 2.00 um in the sizer and the floorplan. Mismatch is judged as the worst of 254 codes in each of 20 samples (Budgets).
     - The unit capacitor in design/sizes.yaml is 3.0 um, above the floor. The mismatch models read the floor from Magic's generator and refuse a unit of 1.999 um while they accept 2.00 um, and their unit test holds the major-carry step DNL(127) at 0.099 LSB standard deviation for 2.00 um units (section Mismatch models of *Sizing*). The LVS of capdac passes, and the row dnl is met with 0.178 LSB, the worst of 20 samples at tt in the sign-off run of commit 8c59a3a.
   * - R3
     - Opening a minimum auto-zero switch on 200 fF moves X by about 2.6 mV (0.53 LSB). The first stage needs about 170 ns to pass that step to its output, so a release only a few gate delays later leaves stage 2 holding under 1 % of it, and 0.6 VREF converts to 154.
     - offset and code_0p6 rows fail
     - The first stage is released first, each later release follows after at least five open-loop time constants of the stage before it at the slowest corner, and the input switch opens last. A sample cycle is added where the spacing needs it, and d7 moves only after the last release (Timing).
     - Release testbench with rows comparator_release (residual at the design's release spacing) and comparator_spacing (each spacing at least five time constants of the one it follows, gap0 the closed-loop one of stage 1 after the input switch opens, gap1 and gap2 the open-loop one of the stage released before), and the offset row. In the sign-off run of commit 8c59a3a comparator_release is at most 0.045 LSB at the four corners (0.066 LSB in comparator_release_ff_hot), and the spacings hold at least 6.57 time constants (ss_hot) and 6.62 in comparator_spacing_ss_cold. code_0p6 with phases from sar_logic is not built yet (steps 5 and 6).
   * - R4
     - An earlier plan returned each stage output to its auto-zero level in every bit cycle. Done through the auto-zero switch, this re-centres X after each trial, so every later bit is cleared and 0.6 VREF reads 128.
     - converter does not work
     - No auto-zero switch closes between the release and the next sample. Overdrive recovery may only use a clamp that stores no charge, and the latch is reset in every cycle (Cells).
     - Hold testbench and row comparator_hold (X returns to within 1/16 LSB after eight bit cycles). The comparator has no switch that closes on X between the release and the next sample. The convert testbench at 0.6 VREF is not built yet (step 6).
   * - R5
     - The d0 decision, the load of the output register and the start of sampling fall on one edge at the end of cycle 9. An output register loaded from the SAR register takes the trial value of d0, so every even code reads one high and code 0 reads 1, while the odd code_0p6 still passes.
     - half of the codes wrong
     - Each decision is stored at the latch instant, and the output takes d0 from the stored decision. The convert testbench converts 0.5 LSB, 0.3 VREF, 152.6 LSB, 0.6 VREF, 154.6 LSB and 255.5 LSB, which must give codes 0, 76, 152, 153, 154 and 255 (Timing, Figures and how they are measured).
     - Not built yet (steps 5 and 6).
   * - R6
     - 1.8 V lies at 153.6 LSB, so code_0p6 has 0.4 LSB of room on one side and 0.6 LSB on the other. A comparator resolving 1/4 LSB leaves only 0.15 LSB for reading high, less than the offset and coupling budgets allowed, and gain error had no budget although 0.22 fF from the wiring of C1 into X moves T(154) by 0.4 LSB.
     - code_0p6 fails at one corner
     - The comparator resolves 1/16 LSB. The absolute error at T(153) and T(154) is held to -0.4 to +0.3 LSB, of which 0.1 LSB is gain error (Budgets).
     - Overdrive testbench and row comparator_overdrive, which hold the shift of the comparator's fine decision after a 64 LSB overdrive to 1/16 LSB. The margins of the convert testbench are not built yet (step 6).
   * - R7
     - Dividing the residue at X by the drawn capacitor ratio reads about 15 % low, because the parasitic capacitance at X shrinks the residue. A true DNL of 0.57 LSB then reads 0.48 LSB and passes.
     - failing layout can pass
     - The residue is divided by the residue per LSB (one tap step) measured on the same netlist in the same run (Figures and how they are measured).
     - The linearity testbench divides every residue by the step of x for one tap step, taken from the tap moving through seven steps in the same run, and prints it beside the drawn one (5.68 mV against 5.86 mV at tt in the sign-off run of commit 8c59a3a). A unit test of the measurement package holds the transition errors to the measured step when it lies 15 % below the drawn one. The rows dnl, inl, dnl_corners and inl_corners are met (*rdac: resistor string and tap selector*, section Linearity of the DAC).
   * - R8
     - Ten cycles of a 1.000 MHz clock give exactly 100 kS/s against a minimum of 100 kS/s, so an interval of 10.000002 us between done edges already fails the rate row.
     - rate row can fail
     - Timing closes at 125 kS/s at the slowest corner, and the rate testbench runs there (Timing).
     - Not built yet (step 6).
   * - R9
     - Without the first-stage auto-zero switch X is no longer sampled. A floating X that sits inside the first stage's linear range can still convert near mid-scale, so a narrow bisection may miss the fault, and a bisection that never flips leaves the figure undefined, which voids the run and counts as no catch.
     - faults check fails
     - The bisection starts from the whole input range, and a run without a flip reports the distance to the nearer end of the range. This fault is caught through the lost sampling, and a further fault, in which the first-stage feedback is replaced by a reset of X to a fixed bias, tests the offset storage itself (Specification, Figures and how they are measured).
     - The offset testbench bisects from the whole input range and prints the distance to the nearer end where no flip is found. Faults no_autozero and no_offset_storage, each of which must fail spec:offset_corners.
   * - R10
     - The weight-swap fault was due with the array (step 3) but the dnl row only with the transition testbench (step 4). A fault must turn a passing item into a failing one and the locked pending list has no row for faults, so that landing would fail sign-off. The offset row likewise needs an array from its first landing.
     - CI fails at a landing
     - Step 3 adds the project's own row weights, which the swap fault fails, and step 4 adds the dnl entry. Step 1 measures offset against kit MIM devices in the testbench at the sized unit, and step 3 moves the testbench onto the extracted array (Order of work).
     - The offset testbench runs on the extracted capdac. The row capdac_weights came with the array, and the fault swap_8c_16c fails it; the fault swap_8c_16c_linearity applies the same patch and fails dnl_corners, which came with the linearity testbench. Both are caught in the sign-off run of commit 8c59a3a.
   * - R11
     - The locked rows of the brown-out monitor share names (current) with those of the converter, so one configuration that includes both limits files cannot be read.
     - CI fails or the stretch rows are hidden
     - The monitor is signed off in its own configuration, and CI runs both (Specification).
     - Not built yet (step 9). signoff/bod.toml will be its own configuration.
   * - R12
     - The monitor's current row allows 10 uA, but the comparator that it reuses had a budget of 20 uA.
     - stretch row fails
     - The comparator budget is 8 uA (Budgets).
     - Current testbench, row comparator_current, at most 8 uA at every corner, with the rows comparator_current_tt_3v6 and comparator_current_ff_hot at the supply and temperature ends.

Second review
-------------

The second review worked four further cases, which were filed together as one issue.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - Case
     - Failing case
     - Status
   * - 1
     - An input that still moves after the first release moves X. The first stage saturates, and the later stages store the saturated level as their zero.
     - At cell level by dacsw and the sampling order in which the input switch opens first. The moving bench ramps the input at up to 0.38 V/us through the sample and release phases, and the rows dacsw_aperture and dacsw_moving hold the fitted delay and what it leaves. The injection of the input switch is held by dacsw_injection. Both are met at every corner, with 58.8 ns and 0.108 LSB at ss_hot (section Figures of *dacsw: input switch and bottom-plate drivers*), where the old order shifts the flip by up to 18.6 LSB or finds no flip at all (*Sampling order: moving input and first-stage injection* under runs/). The converter part (sar_logic and the sine of the convert bench) is not built yet and stays on the pending list under miss:review_moving_input.
   * - 2
     - No corner run tests a fine decision that comes straight after a large overdrive.
     - The comparator part is covered by the overdrive testbench and the rows comparator_overdrive, comparator_overdrive_tt_3v6, comparator_overdrive_ff_hot and comparator_overdrive_ss_cold (the shift of the fine decision after a 64 LSB overdrive), all met (section Simulated figures of *Comparator*). The runs that led there are recorded in *Comparator variants and runs* under runs/. The converter part, T(64) and T(192) at every corner at 125 kS/s, is not built yet (step 6) and is on the pending list.
   * - 3
     - The offset row is never measured with the release timing of the converter itself.
     - Not built yet (step 6). On the pending list.
   * - 4
     - The duty cycle of the clock is not specified, although the latch instant may depend on it.
     - Not built yet (step 5). On the pending list.

Review of the change to the sampling order
------------------------------------------

The findings are those of the section *Review of the change to the sampling order* of the document *Design review of the plan*. The testbenches of the comparator drive C1 through the extracted dacsw in the new order, so D1 and D3 are exercised by the present rows. The others are built with the cell named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With C1 floating when the first-stage auto-zero switch opens, X sees only Ctot - C1, so a switch charge of 1.2 fC is no longer stored exactly and leaves about 0.11 LSB referred to VIN. With 0.12 LSB of C16/C1 mismatch and 0.1 LSB of comparator residual the offset row reaches 0.34 LSB.
     - breaks the offset row
     - A half-size dummy switch on X in antiphase, or a smaller first-stage switch, and the first-stage switch opening at least five closed-loop time constants of stage 1 after the input switch.
     - The offset bench, with the extracted comparator, capdac and dacsw and the input switch opened 450 ns before the first-stage switch. Its rows offset, offset_corners and their conditions hold the whole figure, and comparator_residual and comparator_residual_corners refer the flip to VREF W(d7)/W(C1), both weights stepped on the same netlist in the same run, so that the injection left by C1 floating is inside the comparator's figure. The first-stage switch is kept at the minimum transmission gate, because a gate of twice the width with half-size dummies on X moved X by twice as much at its release (section Offset storage with C1 floating of *Comparator*). The spacing row comparator_spacing holds gap0 against the closed-loop time constant of stage 1.
   * - D2
     - At 10 cycles, an 800 ns period and 40 % to 60 % duty, the last release needs 450 ns before the d7 edge, and on clock edges alone the first-stage release would fall before the sample phase starts.
     - breaks the release row at 10 cycles
     - Each release falls on a clock edge or at the end of a delay that tracks the stage's time constant; on edges alone the sample phase has four cycles and a conversion 12.
     - Not built yet. The phase generator of sar_logic (step 6) and its phase bench at both duty-cycle extremes at ss_hot. On the pending list as plan:cell:sar_logic and miss:review_duty_cycle.
   * - D3
     - Stage 1 sources at most its bias current when X must rise, so returning the charge of C1 after a 2.5 V step would take 1.2 us to 2.4 us, longer than the tracking window.
     - can break converter_codes
     - The comparator precharges X to vdd before stage 1 is closed, so that stage 1 only pulls X down through its input device (pre in the comparator netlist).
     - The track bench, which samples 255.5 LSB, 0.5 LSB, 0.5 LSB, 255.5 LSB and 255.5 LSB in turn, and its row dacsw_track, which holds c1 and X within 1/8 LSB of their final values when the input switch opens after either step at every corner. The comparator part is also held by comparator_settling and comparator_settling_ss_cold. The converter part comes with the convert bench (step 7), on the pending list as sar_adc:spec:code_0p6*.
   * - D4
     - The sample lags the input by the aperture delay of C1 over the conductance that holds X (19 ns to 39 ns), so at the largest slope of a 40 kHz sine the codes read 0.6 to 1.25 LSB low against the nominal sampling instant.
     - false failure of a correct converter
     - The codes of the sine are compared with a fitted sine of free amplitude, phase and offset, each within 1.5 LSB.
     - Not built yet. The sine case of the convert bench (step 7), on the pending list as miss:review_moving_input.
   * - D5
     - At a 3 um unit the C16/C1 term has a standard deviation of 0.058 LSB, so its worst of 20 samples is 0.12 LSB at the median, above the 0.1 LSB line of the budget.
     - offset row margin
     - The budget carries 0.12 LSB for this term, and the sizer chooses between a unit of up to 3.8 um and a smaller first-stage injection.
     - The unit tests test_offset_sigma_at_2um_and_3um and test_worst_of_20_offset_terms_at_1um_and_2um of the mismatch model, the 20-sample weights run of capdac (runs/capdac_weights.md), and the row offset, whose 20 samples now hold the mismatch of the extracted capdac. The choice of the unit is the sizer's search (plan:sizer:search).

Findings of the first crossing runs
-----------------------------------

The findings are those of the section *Findings of the first crossing runs* of the document *Design review of the plan*. Each was met by a change to the comparator, and each is held by a row that runs in CI where a locked corner reaches the condition, and by the crossing runs outside CI where none does.

.. list-table::
   :header-rows: 1
   :widths: 5 34 27 34

   * - ID
     - Failing case
     - Fix
     - Covered by
   * - P1
     - At sf with 3.0 V and 125 C the output stays at 0, and at tt with 3.6 V no flip is found, because the pair that drives the latch stops at the tail node of the differential stage.
     - The latch is driven by a mirror-load pair, a common-source pfet with a current sink and an inverter, so that r and rb swing from rail to rail.
     - Rows comparator_offset_tt_3v6, comparator_residual_tt_3v6, comparator_overdrive_tt_3v6 and comparator_current_tt_3v6 (tt at 3.6 V). The crossing runs at sf with 3.0 V and 3.6 V and 125 C.
   * - P2
     - At ff with 3.0 V and 125 C the offset is 0.60 LSB, because the flip is set by how far rb has slewed at the latch instant.
     - As P1.
     - Rows comparator_offset_ff_hot, comparator_residual_ff_hot, comparator_release_ff_hot, comparator_overdrive_ff_hot and comparator_current_ff_hot (ff_cold at 3.0 V and 125 C).
   * - P3
     - The trip point of the first stage, which is the auto-zero level of X, is 0.53 V at sf and 125 C, and the first trial at full-scale input takes X to -0.18 V.
     - Stage 1 has a diode-connected nfet in its source, so that its trip point lies two gate-source voltages above vss, and its auto-zero switch is a transmission gate.
     - Row comparator_x_range at every corner, and the crossing runs.
   * - P4
     - Toggling the comparator output moves the next flip by 0.10 LSB at tt, through the coupling of the output wiring into the input of stage 2, and the offset testbench cannot show it.
     - The layout keeps the output wiring away from the stored nodes (x, i2 and i3 are shielded by vss tracks), and the offset testbench starts each bisection step from the opposite decision.
     - Row comparator_memory (the shift of the flip between a previous decision of 0 and of 1), and the offset testbench.

Findings of the review draw at the crossings of the DAC
-------------------------------------------------------

A review draw on the cells of commit 3fb24c0 ran the benches of the comparator, capdac and dacsw at crossing corners and with a seed of its own. It found the cases below. X1 was mended by sizes alone. X2 to X4 led to a change of the first stage, which one reviewer examined from its plan and which was not kept (next section).

.. list-table::
   :header-rows: 1
   :widths: 5 34 27 34

   * - ID
     - Failing case
     - Fix or reason for none
     - Covered by
   * - X1
     - dacsw_injection is 0.114 LSB at sf with 3.6 V and -40 C and low passives, against at most 0.1 LSB, because the half-width dummy of the nfet takes back more channel charge than the switch leaves on c1 at the low end of the input range.
     - The switch devices are 1.05 um wide with dummies of 0.42 um, 0.4 of their channel. The row is 0.080 LSB there, and the comparator-only residual at sf with 3.0 V and 125 C rises from 0.075 LSB to 0.092 LSB without mismatch (*dacsw: input switch and bottom-plate drivers*, section Injection of the input switch).
     - The sign-off corner sf_cold, at which every row runs, with the row dacsw_injection_sf_cold, 0.080 LSB in the sign-off run of commit 8c59a3a. The crossing runs (*Crossing runs*).
   * - X2
     - dacsw_moving is 0.178 LSB at ss with 3.0 V and -40 C and high passives, against at most 0.125 LSB, and dacsw_aperture 59.6 ns there, against at most 60 ns.
     - None yet. The aperture is 57.2 ns with the wider switch. The moving row needs about a quarter more current in stage 1 there, which breaks comparator_current at ss with 3.0 V and 125 C, or a smaller unit, which breaks the offset row at its 99 % quantile, or a stage 1 without its source diode, which breaks P3. A first stage whose source is held by a flipped voltage follower met the row on the schematic and failed after extraction (V8). The attempts are in *dacsw: input switch and bottom-plate drivers*, section Crossings and mismatch.
     - Rows dacsw_moving_ss_cold and dacsw_aperture_ss_cold (ss_hot at -40 C); the first stands on the pending list with 0.183 LSB from the sign-off run of commit 8c59a3a, the second is met with 57.2 ns.
   * - X3
     - Under 20 mismatch samples at ss_hot, dacsw_aperture reaches 70.8 ns and dacsw_moving 0.141 LSB.
     - None yet, for the reason of X2.
     - `sh runs/moving_mismatch.sh ss_hot 6067 20` on the tree of commit 8c59a3a: 48.7 ns to 66.8 ns and 0.061 LSB to 0.141 LSB, on the pending list as miss:dacsw_aperture_mismatch_ss_hot and miss:dacsw_moving_mismatch_ss_hot.
   * - X4
     - comparator_current is 7.98 uA at ss with 3.0 V and 125 C and low passives, against at most 8 uA, met with 0.3 % to spare, and it spreads by a factor of 2.03 over the crossing set.
     - None. The bias is unchanged, for the reason of X2. At the highest supply the row is missed (V7).
     - Row comparator_current_ff_hot (7.93 uA at ff with 3.0 V and 125 C in the sign-off run of commit 8c59a3a) and the crossing runs (7.98 uA at ss_3v0_hot_low).


Review of the change to the first stage
---------------------------------------

X2 and X4 asked for a first stage, a bias or a sampling arrangement whose transconductance and current hold dacsw_aperture, dacsw_moving and comparator_current over the crossing set. The plan replaced the diode-connected nfet in the source of stage 1 by a flipped voltage follower (a sink nfet on s1 whose gate is driven from the drain of a follower nfet, the follower's gate on a stack of two diodes, both fed from pb), so that the input device keeps its whole transconductance while X keeps its auto-zero level, and cut the currents of stage 3, the replica and the latch driver to pay for it. One reviewer who had only the requirements and that plan worked cases on the kit's models at schematic level, with `signoff sim` on the project's benches and with decks of its own. V1 to V6 are its findings. V7 and V8 were found while the change was built. The follower was not kept (V8), so the cell is that of commit 8c59a3a, and the fixes below are those that remain in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 34 27 34

   * - ID
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - The release bench at ff with 3.0 V and 125 C reads an open-loop time constant of stage 1 of 1327 ns and a spacing ratio of 0.42, against at least 5. The three samples of o1 after the step of X creep by about 2.5 mV/us instead of settling.
     - The follower and its sink were steady in that run. Stage 1 settled within 20 ns of the step, and the samples 40 ns apart saw only the drift of X by junction leakage at 125 C, which the higher gain of stage 1 carried to o1. A release bench that sampled 10 ns apart and subtracted the same samples of a run without the steps read the follower's stage 1 correctly, but with stage 1 of commit 8c59a3a it read the slewing step of stage 2 at ss_hot with -40 C as a time constant of 1459 ns (spacing ratio 0.41), so it was not kept either.
     - Rows comparator_spacing, comparator_spacing_ss_cold and comparator_release, with the bench of commit 8c59a3a.
   * - V2
     - The plan alone adds 0.27 uA to 0.37 uA at 125 C and exceeds 8 uA at ss_3v0_hot_low and ff_3v0_hot. With the planned cuts the comparator still draws 7.53 uA at ff_3v0_hot on the schematic, above the 7.2 uA that leaves 10 % to spare.
     - None kept. Further cuts were tried on the extracted cells (the latch driver's line nd and the line of stages 2 and 3 at half their current, the load of stage 3 of 1 um by 4 um and that of the replica of 0.5 um by 8 um). With stage 1 as in commit 8c59a3a they broke comparator_overdrive (0.180 LSB at sf_cold, 0.658 LSB at ss_hot with -40 C), comparator_spacing (4.66 at ss_hot with the release bench of V1, stage 2 at 129 ns) and comparator_residual (0.278 LSB in the worst of 20 samples at tt), in `signoff run signoff/sar_adc.toml` on a working tree of this change.
     - Rows comparator_current and comparator_current_ff_hot_3v6 (V7).
   * - V3
     - With the plan, dacsw_moving is 0.122 LSB at ss_3v0_cold on the schematic, above the 0.1125 LSB that leaves 10 % to spare.
     - With a sink of 1 um by 1 um (V5) the schematic read 0.094 LSB there. Not kept (V8).
     - Row dacsw_moving_ss_cold, on the pending list.
   * - V4
     - In a stationary noise run of the closed auto-zero loop (switches replaced by noiseless resistors) the rms noise at X from 20 kHz rises from 0.42 mV to 0.68 mV at tt, mostly the flicker noise of the 0.5 um by 0.5 um stack and follower.
     - Upper diode and follower of 2 um by 2 um, lower diode of 4 um by 1 um and a 5 um MIM capacitor on the follower's gate line gave 0.48 mV, 0.40 mV and 0.58 mV from 100 Hz at tt, ss_3v0_cold and ss_3v0_hot_low, against 0.43 mV, 0.39 mV and 0.49 mV for the cell of commit 8c59a3a. Not kept (V8).
     - No row. The noise runs were decks outside the project's benches, are not committed, and no hand calculation checks them, so they compare the two netlists only.
   * - V5
     - The follower is in triode at fs with 3.0 V and 125 C (86 mV across it against a saturation voltage of 97 mV), so s1 is held with 7 kohm to 9 kohm instead of 2.6 kohm.
     - A sink of 1 um by 1 um instead of 4 um by 0.5 um raised its gate and left the follower in saturation. Stack and follower devices 2 um long then moved the comparator-only residual by 0.2 LSB at tt on the schematic, so they were 1 um long. Not kept (V8).
     - None, the follower is not in the cell.
   * - V6
     - The auto-zero level of X lies 0.10 V to 0.12 V lower at sf and ff at 125 C, and comparator_x_range reads 0.275 V at sf_3v0_hot against 0.349 V before.
     - None needed, the row was met. Not kept (V8).
     - Row comparator_x_range.
   * - V7
     - The crossing set had no crossing at the highest supply with 125 C and low passives, where the current peaks. The cell draws 8.63 uA at ff and 8.74 uA at ss there (`signoff sim runs/crossings.toml current --corner ff_3v6_hot,ss_3v6_hot_low --samples 0` on the extracted cells of commit d6d6f30), above the limit of 8 uA.
     - None yet. The crossings ff_3v6_hot and ss_3v6_hot_low join the crossing set, and the row comparator_current_ff_hot_3v6 holds ff_cold at 125 C in sign-off (8.63 uA in the sign-off run of commit eb52d6a, whose cells are those of commit 8c59a3a). The cuts of V2 met it (7.68 uA with the follower) but broke the rows named there.
     - Row comparator_current_ff_hot_3v6, on the pending list, and the crossing runs.
   * - V8
     - With the follower, the extracted cell misses comparator_residual at every corner (0.23 LSB to 0.47 LSB in two layouts) and comparator_overdrive (up to 0.56 LSB), though the schematic of the same netlist meets comparator_residual at tt (0.057 LSB). After the release of stage 1, o1 falls by 200 mV within 100 ns at tt while X stays within 0.1 mV, because s1 moves by 9 mV. The extracted netlist couples o1 to s1 by 6.2 fF, and with s1, vg1 and fa1 shielded as quiet nets still by 3.0 fF, with o1 to pb at 3.2 fF, and every change of s1 or of the follower's lines is referred to the input with a gain of one.
     - The follower was not kept. A first stage whose source is held by a follower needs its source, its lines and pb kept clear of o1 in the layout, and enough follower current to hold s1 through the swing of o1, which this change did not reach within the current limit.
     - `signoff run signoff/sar_adc.toml` on working trees of this change, and a transient of o1, s1, fa1 and X after the release on the extracted cell at tt. The attempts are in *dacsw: input switch and bottom-plate drivers*, section Crossings and mismatch.
