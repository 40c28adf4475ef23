Design review findings
======================

These are the findings of "Design review of the architecture", R1 to R9, from the review
held before design work started. Its three reviewers worked from hand calculations and
short ngspice decks on single devices and bare stages. The table keeps each finding with
the fix the architecture took and the test or run that covers it. The comparisons of
R1 to R6 are in tests/test_design_review.py and run on both kits, each against the
committed design point, its predictions from `kadri size` and the project's own bench runs.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - gm1 falls to 69 to 77 uS at ss, 125 C while Cc rises 10 to 12%, so the loop
       unity-gain frequency lands at 9.1 to 9.7 MHz against the 10 MHz row.
     - high
     - Size at the corners. The loop unity-gain frequency must reach 12 MHz at ss_hot with
       Cc high, and the sizing code prints it at every corner.
     - tests/test_design_review.py, test_r1_loop_unity_gain_frequency_at_ss_hot: the
       predicted loop unity-gain frequency at ss_hot lies within 15% of the loop bench.
       On sky130 the unity_gain_bandwidth row of opamp2s_sky130 holds it on the extracted
       netlist at every corner, and tests/test_post_layout.py compares the loop model with
       the layout's wiring against the loop bench on that netlist, on both kits. On
       ihp-sg13g2 the unity_gain_bandwidth row of opamp2s_sg13g2 holds it on the extracted
       netlist, 14.83 MHz at ss_hot and 12.11 MHz at the kept ss_hot_ref_low corner.
   * - R2
     - With C1 and the mirror doublet counted, phase margin is 55 to 57.6 deg at ff_cold
       instead of the planned 60 deg or more.
     - high
     - The sizing model includes C1, CL with wiring and the mirror pole and zero, Rz puts
       a left-half-plane zero near p2, and 65 deg is the target at ff_cold with Cc low.
     - tests/test_design_review.py, test_r2_phase_margin_at_ff_cold: the predicted phase
       margin at ff_cold lies within 5 deg of the loop bench. On sky130 the phase_margin
       row of opamp2s_sky130 holds it on the extracted netlist, after the driver was
       shortened (doc/opamp2s.md, "After extraction"), and tests/test_post_layout.py
       repeats the comparison with wiring on both kits. On ihp-sg13g2 the phase_margin row
       of opamp2s_sg13g2 holds it on the extracted netlist, 66.8 deg at ff_cold and
       63.1 deg at the kept ff_cold_ref_high corner.
   * - R3
     - At VCM = 0.6 V on ihp-sg13g2 the tail sits in triode and first-stage CMRR is 40 to
       59 dB at ss_hot. The plan had no CMRR budget.
     - high
     - Bias units in weak inversion, VDS5 at least VDSAT5 + 50 mV at every corner, CMRR
       predicted per corner with 6 dB margin, and each kit's bench common mode taken from
       its window.
     - tests/test_design_review.py, test_r3_cmrr_at_ss_hot: the predicted CMRR at ss_hot
       lies within 6 dB of the cmrr bench. The sizing report prints VDS - VDSAT of M5 at
       every corner. The cmrr rows of opamp2s_sky130 and opamp2s_sg13g2 hold it on the
       extracted netlists (66.5 dB at ss_hot on ihp-sg13g2).
   * - R4
     - M2 sits at 0.41 V at ss_hot and gm/ID falls 27%, so ihp-sg13g2 DC gain is 59.5 to
       60.6 dB at ss_hot, not 66 dB.
     - high
     - Stage gains predicted at the real drain voltages with 63 dB as the ss_hot target,
       M1 and M2 at 4 to 8 um, M7 on a long unit of its own.
     - tests/test_design_review.py, test_r4_gain_at_ss_hot: the predicted gain at ss_hot
       lies within 3 dB of the openloop bench. The dc_gain rows of opamp2s_sky130 and
       opamp2s_sg13g2 hold it on the extracted netlists (61.7 dB at ss_hot on
       ihp-sg13g2). The sizing target of 63 dB is missed on ihp-sg13g2
       (doc/sg13g2_resize_attempts.md has the attempts, the best figure and the reason).
   * - R5
     - 0.5 mV + 3 x 1.8 mV sits exactly on the 6 mV limit, so with 40 samples one corner
       fails with probability 0.42. The PMOS load alone gives 2.3 to 3.2 mV of sigma on
       sky130.
     - high
     - Budget 0.5 mV systematic and 1.4 mV sigma at every corner, with the load mismatch
       and gm3/gm1 of each corner included.
     - tests/test_design_review.py, test_r5_offset_sigma_of_40_samples: the predicted sigma
       at tt lies within 30% of the sigma of 40 mismatch samples of the dc bench. The
       offset rows of opamp2s_sky130 and opamp2s_sg13g2 run 40 samples at every locked
       corner on the extracted netlists (-2.43 to 2.93 mV at ss_hot on ihp-sg13g2, the
       worst of its corners).
   * - R6
     - The headroom table took VGS from the wrong device. At a 0.9 V sky130 common mode
       the tail node falls to 0.06 to 0.14 V, and sf was missing from the slow corners.
     - medium
     - Window computed from the sized schematic's operating point at every corner and
       crossing, measured by the icmr bench, with sf at -40 C and 1.62 V added to the
       crossings.
     - tests/test_design_review.py, test_r6_window_top_at_the_narrowest_corner and
       test_r6_window_bottom_at_the_narrowest_corner, which run the icmr bench of C2 at
       the corner where the predicted window is narrowest. On sky130 (sf_cold_low) both
       edges hold, 0.785 V against 0.780 V predicted and 1.085 V against 1.089 V. On
       ihp-sg13g2 (ss_hot) both are listed misses (kadri:miss:icmr_low_edge,
       kadri:miss:icmr_top_edge). The bottom edge reads 0.465 V against 0.592 V, because
       the tail runs in strong inversion there (VDSAT 0.30 V) and its current has fallen
       only 11% at a VDS of 0.21 V. The top edge reads 0.895 V against 0.840 V, as M2
       reaches the model's VDSAT near 0.86 V and the unity-gain frequency holds within 10%
       for 35 mV more. The figures come from `kadri sim opamp2s --kit sky130 --corners
       tt,ss,ff,sf,fs,sf_cold_low --benches icmr,openloop` and `kadri sim opamp2s --kit
       ihp-sg13g2 --corners tt,ss,ff,sf,fs --benches icmr,openloop` on the schematic at
       commit a40f1c2, 2026-12-26, and the tests read the same.
   * - R7
     - All gates of a 1:1:4 mirror share one net, so assigning units by gate net puts
       every unit in one device, and the bipolar array has no gate at all.
     - high
     - Units are assigned to devices by drain or emitter net, traced through contacts and
       metal, and fewer than two devices is a failure.
     - The centroid check assigns units by drain or emitter net (kadri/checks/centroid.py)
       and runs on every reference cell in `make check-layout`, which CI runs. Its tests in
       tests/test_checks.py: test_mirror_with_one_unit_of_c_moved_fails (one of eight C
       units moved 100 nm in a mirror whose gates are one net),
       test_bipolar_array_with_the_one_unit_off_centre (5 nm passes, 6 nm fails),
       test_one_device_only_fails, test_mirror_reports_the_worst_device and
       test_pair_with_one_device_moved, which run on both kits where they are not about
       the sky130 pnp alone. tests/test_bjt_array.py moves either device of the ihp-sg13g2
       1:8 pnpMPA array by 5 nm (passes) and 6 nm (fails). The pair_aabb faults of
       prims_sky130 and prims_sg13g2 are caught by it.
   * - R8
     - On ihp-sg13g2 one finger's current does not scale with its width, so a wide M6
       finger carries a few uA instead of 50 uA.
     - medium
     - Each kit module fixes the unit finger width and sizing varies only finger counts.
     - The sky130 kit module fixes the unit finger at 0.5 um and the ihp-sg13g2 module at
       2 um, and both reject any other width (tests/test_kits.py). tests/test_opdata.py
       checks on ihp-sg13g2 that two fingers carry twice the current of one within 2%,
       and that one 16 um pmos finger carries less than 7.6 unit fingers. The ihp-sg13g2
       primitives are drawn from 2 um fingers only, and a pair or mirror of any other
       width is refused (tests/test_array.py and tests/test_cli.py).
   * - R9
     - The plan's own stages add up to 70 minutes of CI on 2 cores.
     - high
     - Budget in CPU-minutes, configurations run one after another on all cores, and
       every stage timed on 8 and 2 cores in doc/ci_time.md.
     - doc/ci_time.md, from clean-clone CI runs of 2026-12-25: 30.1 min on 8 cores and
       56.6 min on 2 cores (taskset), 91 to 92 CPU-minutes, with the sky130 op-amp signed
       off on its extracted layout with its five faults. On 2 cores the run ends 3.4 min
       inside the limit; opamp2s_sky130 takes 43 min of it.

Design review of the change for the second kit
----------------------------------------------

These are the findings C1 to C5 of "Design review of the change for the second kit", held
on the architecture's change before the ihp-sg13g2 op-amp layout (KLU in the benches, an own
systematic-offset row, a lean supply mesh, the CPU-minute budget, wiring planned before the
second layout, a new icmr criterion and the datasheet plots). Its reviewer worked cases with
short ngspice decks on both schematics and on the extracted sky130 netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The ihp-sg13g2 schematic with only the sky130 wiring added (409 fF on out1, 344 fF
       on OUT) reads 58.0 deg at ff_cold in the loop bench, under the 60 deg row, with no
       length of Rz from 3.5 to 10 um doing better, and a larger Cc takes ss_hot under
       12 MHz.
     - high
     - The ihp-sg13g2 design is sized again before it is drawn, with a wiring estimate from
       its own floorplan, and must show one point that meets 65 deg at ff_cold, 12 MHz and
       63 dB at ss_hot and 100 uA at every corner together, or say which target gave way.
     - Sized first with a provisional wiring table, then with the estimate of its own
       floorplan (doc/study/opamp2s_sg13g2_floorplan_wiring.toml), and refined with the
       wiring of its extracted layout. No point met every target; the gain gave way
       first (61.5 to 61.7 dB hot at low supply in every attempt), and
       doc/sg13g2_resize_attempts.md keeps the fourteen attempts and the reasons. On the
       extracted netlist the committed design reads 66.8 deg at ff_cold, 64.8 deg at
       ff_hot_low_rclow, 14.83 MHz at ss_hot and 93.3 uA at ff_cold (doc/crossings.md).
       tests/test_design_review.py, test_c1_x2_phase_margin_with_the_floorplan_wiring, runs
       the loop bench at ff_cold and hot at low supply with low R and C for every process
       on the schematic with the floorplan's wiring added, and holds each at 60 deg.
   * - C2
     - On the sky130 schematic at tt the open-loop gain is still 69.0 dB at 0.3 V, where
       the tail is crushed, so a gain-drop criterion puts the lower edge of the input range
       near 0.26 V against a predicted 0.8 to 0.9 V.
     - medium
     - The edge is where the open-loop unity-gain frequency falls 10% below its value at
       the bench common mode (about 0.82 V on sky130 at tt).
     - The icmr bench is built on this criterion. It is the openloop bench's set-up with
       the DC servo, and steps the common mode 10 mV at a time from the bench common mode
       down to 0 V and up to VDD, with one AC run a step (20 points a decade from 100 kHz
       to 1 GHz, on the openloop bench's grid). Each sweep stops at its first step more
       than 10% off, the edge is the last step inside, and a sweep that reaches a rail
       inside prints the rail. At the bench common mode it reads the openloop bench's
       unity-gain frequency exactly at every locked corner of both kits. On the sky130
       schematic at tt the bottom edge is 0.785 V (25.63 MHz at 0.925 V, 23.33 MHz at
       0.785 V and 22.96 MHz at 0.775 V), and 0.775 V on the extracted netlist. The bench
       holds the frequency within 10% either way, so on the sky130 schematic at tt,
       ff_cold and fs the top edge comes from a 10% rise rather than a fall. The R6
       comparisons on it hold on sky130 and are listed misses on ihp-sg13g2 (see R6).
       Schematic figures from the two `kadri sim` runs named under R6, extracted figures
       from `kadri sim opamp2s --kit KIT --extracted --corners tt --benches
       icmr,openloop` with the netlist of `signoff extract signoff/opamp2s_KIT.toml`, all
       at commit a40f1c2, 2026-12-26. tests/test_opamp_benches.py checks the bench on
       one-pole stand-ins whose gm falls outside a planted window.
   * - C3
     - With IBIAS 20% high (6 uA) the ihp-sg13g2 schematic draws 122.8 uA at tt and
       124.3 uA at ff_cold in the dc bench, over the 120 uA row.
     - medium
     - The bias budget is stated per kit, and the ihp-sg13g2 resize of C1 brings the total
       under 100 uA at every corner.
     - The resize of C1 splits the current 1:4:13 and predicts at most 93.3 uA at the
       locked corners (ff_cold). The dc bench reads 111.3 uA at ff_cold_ref_high on the
       schematic (tests/test_design_review.py, test_the_reference_crossings_hold_their_rows)
       and on the extracted netlist, where ff_cold_ref_high is a kept corner of
       opamp2s_sg13g2 and its supply_current row holds it.
   * - C4
     - signoff keeps only each corner's statistics, so the datasheet's offset histogram had
       no source.
     - low
     - The histogram comes from a named `kadri sim --extracted --mc 40 --seed S` run on the
       signed-off netlist, with that run's mean and 3 sigma in its caption beside the
       signed-off figure.
     - `kadri views opamp2s` runs `kadri sim opamp2s --kit KIT --netlist NETLIST --corners
       C --benches dc --mc 40 --seed 11` on a copy of the netlist that `signoff extract`
       has just written (the copy, because both kits extract to one path), at the corner C
       of the signed-off offset figure, ss_hot on both kits. Each datasheet names that run
       under its histogram and gives its mean and 3 sigma beside signoff's: on sky130 0.739
       mV and 4.89 mV (-4.16 to 5.63 mV) against signoff's -3.44 to 4.66 mV, on ihp-sg13g2
       0.507 mV and 3.02 mV (-2.51 to 3.53 mV) against -2.43 to 2.93 mV, from the runs of
       commit a59bff1 (2026-12-26). The two runs draw different samples. The samples are
       kept in views/opamp2s/KIT/offset_samples.csv. tests/test_views_datasheet.py checks
       that the datasheet quotes the sign-off run it names.
   * - C5
     - With 40 samples the judged offset spreads by about 0.5 mV, so a design with 1.5 mV of
       systematic offset fails a corner about 28% of the time, against the plan's claim
       that it keeps the 6 mV row. The m4_half patch said that only spec:offset can catch
       it.
     - low
     - An own binding row, systematic_offset, holds the dc bench without mismatch between
       -1 and 1 mV at every corner, twice the sizing budget of 0.5 mV. It guards the
       systematic part only, and the 40-sample offset row still judges the whole offset.
       The m4_half fault is judged on the new row and its patch header says so.
     - The systematic_offset row of opamp2s_sky130 reads 0.15 to 0.44 mV on the extracted
       netlist (sign-off run of 2026-12-26, commit 78a9d10), and that of opamp2s_sg13g2
       -0.077 to 0.122 mV on its extracted netlist (commit 0a66927). The m4_half fault of
       opamp2s_sky130 is judged on it and was caught at 29.5 to 45.8 mV in five dc runs,
       and that of opamp2s_sg13g2 at 28.1 to 48.0 mV in seven (commit 0a66927).

Design review of the crossings change
-------------------------------------

These are the findings X1 to X5 of "Design review of the crossings change", held after the
signed-off sky130 op-amp was found to miss rows at cold, low-supply crossings. Its reviewer
worked cases with short ngspice decks on the sky130 schematic and extracted netlists, the
ihp-sg13g2 schematic and a throw-away signoff configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ff at -40 C and 1.62 V on the extracted sky130 netlist read 50.8 dB of CMRR, worse
       than tt there, and the locked ff_cold corner (1.98 V) hides it.
     - high
     - Every process is taken cold at low supply on both kits.
     - `kadri/study/corners.py` holds every process cold and hot at low supply, and
       tests/test_design_review.py checks that the sizing predicts every crossing. The study
       of main 0581800 reads 50.76 dB at ff_cold_low (extracted), and the mended design's
       figures are in the study document, "After the mend".
   * - X2
     - Low R and C at 125 C and 1.62 V gave 58.1 deg (ss), 59.4 deg (tt) and 60.7 deg (ff)
       on the extracted sky130 netlist, below the listed case at 27 C, and the ihp-sg13g2
       gain and phase margin bind hot at low supply.
     - high
     - Every process is also taken at 125 C and low supply with passives typical, low and
       high, and every sizing target is set at the worst of the locked corners and the
       crossings.
     - The sizing code judges every target at its worst corner or crossing
       (tests/test_sizing.py, the cases on crossings, both orders of two crossings). Cc and
       Rz are chosen together for the least phase margin and unity-gain frequency over
       all of them. ss_hot_low_rclow is a kept corner of opamp2s_sky130. On ihp-sg13g2 the
       crossings study of the extracted netlist finds no miss (64.8 deg and 61.5 dB at
       worst hot at low supply), and test_c1_x2_phase_margin_with_the_floorplan_wiring runs
       the loop bench at every hot, low-supply crossing with low R and C.
   * - X3
     - At 1.075 V, 1.62 V and -40 C the sky130 pair keeps about 95 mV above VDSAT at tt, ss
       and ff and still loses CMRR (51 to 55 dB), and the top edge VDD - VSG3 + VTN
       overstates the window by 35 to 40 mV.
     - high
     - The top edge is VDD - VSG3 + VGS1 - VDSAT1, the common mode is chosen from the
       predicted CMRR and gain at every corner and crossing, the load's VSG comes down, and
       the CMRR prediction is tested cold.
     - tests/test_design_review.py compares the predicted top edge at each kit's own
       sf_cold_low with the icmr bench's, where the open-loop unity-gain frequency leaves
       10% of its value at the bench common mode (within 50 mV, on both kits), and the
       predicted CMRR with the cmrr bench at ss_hot, tt_cold_low and sf_cold_low
       (within 6 dB), on the committed design. tests/test_sizing.py checks that the common
       mode follows the least CMRR and skips a step that crushes the tail.
   * - X4
     - With the reference at 4 uA the ihp-sg13g2 schematic reads 9.995 MHz at ss_hot, and a
       corner with params = {ibias = 6e-6} left a literal 5 uA source in the bench.
     - high
     - The reference goes 20% low at ss_hot and 20% high at ff_cold, and every bench takes
       it as `{ibias}` with a default `.param ibias`.
     - tests/test_reference_corner.py runs `signoff sim` with a corner at tt and 6 uA on
       both kits and finds the supply current 18 to 20% above tt. The ihp-sg13g2 misses at
       the reference crossings (9.999 MHz, 124.3 uA) were mended by its resize for its
       wiring. Both crossings are kept corners of opamp2s_sg13g2, where the extracted
       netlist reads 12.11 MHz and 111.3 uA, and tests/test_design_review.py holds them on
       the schematic (12.19 MHz, 111.3 uA).
   * - X5
     - Every kept corner runs every bench there, faults included, about 3.5 CPU-minutes
       each, and ten kept corners would not fit the CI budget.
     - medium
     - At most two kept corners for each op-amp, the worst of each failing family, each
       timed before it is kept.
     - opamp2s_sky130 keeps two corners, timed in the CI time document ("Kept corners").
       opamp2s_sg13g2 keeps the two reference crossings, the family that missed before its
       resize, timed at 24.6 and 34.9 CPU-s before they were kept (doc/crossings.md).
