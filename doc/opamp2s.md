# Two-stage Miller op-amp (opamp2s)

The op-amp is the two-stage topology of "Design of Two-Stage CMOS Op-Amp and Analyze the
Effect of Scaling", section II, with a nulling resistor in series with the Miller
capacitor. An NMOS pair (M1, M2) drives a PMOS mirror load (M3, M4), a PMOS common-source
stage (M6) with an NMOS sink (M7) gives the second gain, and one bias mirror (M8 as the
diode, M5 as the tail, M7 as the sink) is fed with 5 uA through IBIAS. Cc runs from the
first-stage output to Rz, and Rz to OUT. The block holds no ideal element: every
transistor is repeated unit fingers of the kit's own device, Cc is one or more square
plates of the kit's MIM capacitor and Rz is the kit's poly resistor.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | non-inverting and inverting inputs (M2 and M1 gates) |
| OUT | output | drives 2 pF |
| IBIAS | input | 5 uA sunk into the drain of M8, from an external reference |
| VDD, VSS | supply | 1.8 V on sky130, 1.2 V on ihp-sg13g2, 10% tolerance |

The schematic is rendered from `kadri/spice/templates/blocks/opamp2s.spice.j2` with the
design file `designs/opamp2s_KIT.toml`, which `kadri size` writes. The mirror ratios are
set per kit, so the nominal supply current is 90 uA against the 120 uA limit on both.

| Kit | M8:M5:M7 | Reference, tail, second stage |
|---|---|---|
| sky130 | 1:5:12 | 5, 25, 60 uA |
| ihp-sg13g2 | 1:4:13 | 5, 20, 65 uA |

## How the sizing works

`kadri size` works in two steps. The first is a search over the pair, load and bias
lengths and the pair and load finger counts, with every figure taken from the
operating-point tables of `kadri/kits/data/` (one unit finger per polarity, swept in VGS at
several lengths and drain voltages at every locked corner). For each candidate the bias
unit gets the fewest fingers that put its VDSAT under 0.12 V (0.125 V on ihp-sg13g2, where
PSP reports no less in weak inversion), rounded up to an even count so that the bias
mirror's two-row common centroid holds the sized devices without doubling them, Cc is set so that gm1/Cc reaches 1.25 times the
12 MHz target at ss_hot with Cc high, M6 gets the finger count of the systematic-offset
condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 at the load's length, and Rz puts the zero on
the output pole, Rz = (1 + (C1 + C2)/Cc)/gm6. The candidate with the smallest gate and
capacitor area that meets every target wins, or the one with the largest least margin
when none does. The wiring given with `--wiring` is counted in this search too.

The second step runs the operating point of the sized schematic in the dc bench's
follower at every locked corner and crossing and predicts each figure from it:

| Figure | From |
|---|---|
| stage gains, CMRR | a small-signal solution of the first stage (tail, mirror node, output) with gm, gmb and gds at the real drain voltages, and gm6/(gds6 + gds7) |
| loop unity-gain frequency, phase margin | a small-signal model of the whole op-amp (tail, mirror node, first-stage output, the node between Cc and Rz, OUT, INN) with the overlap and junction capacitances, Cgd of M6 and the transcapacitance Cdg of every signal device, broken in the OUT to INN wire by a voltage and a current injection as the loop bench does |
| systematic offset | the first-stage output against the mirror node, divided by the first-stage gain |
| offset sigma | the measured spread of 100 unit fingers of the pair and of the load at their own current and corner, scaled by finger count, with the load term times gm3/gm1 |
| common-mode window | VGS1 (body effect included) + VDSAT5 at the bottom, VDD - VSG3 + VGS1 - VDSAT1 at the top |
| supply current, slew | the operating point, and the lower of I5/Cc and I7/(CL + Cc) |

The operating points are taken at the five locked corners and the 34 crossings of the
crossings study, and every target is judged at the corner or crossing where it is worst.
The bench common mode is chosen inside the window common to all of them, 50 mV in from
each edge, as the step with the best least CMRR and gain margin that keeps every device
50 mV above its VDSAT. Cc (within one plate) and Rz are then chosen together for the best
of the smaller of the phase-margin and unity-gain-frequency margins, which needs no new
operating point. If a target is missed on sky130, one size is moved (the load for headroom, CMRR and
offset, the driver's length for phase margin) and the check runs again, at most three
times. Each round is written into the design file's notes, and a target still missed is
printed as UNMET with its best figure.

Two model facts matter for the predictions. The kits report intrinsic charges only, so
the overlap capacitances and the drain junction are added to every node. The
transcapacitance Cdg of the large weak-inversion pair and driver delays their gm and costs
about 10 deg at the unity-gain frequency on sky130. Without it the prediction was 12 deg
above the loop bench. The pair's gate capacitance also loads OUT through INN, which a bare
voltage injection misses by about another 10 deg.

## sky130

The sky130 design point was sized three times. `kadri size opamp2s --kit sky130 --vdd 1.8
--cl 2p` met every target on the schematic in its first round, with M6 of 230 fingers at
1 um. Its layout failed the phase margin after extraction, so the driver was shortened and
the design refined with the wiring of its own layout (see "After extraction" below). That
design signed off at the five locked corners and then missed its CMRR, gain and offset
cold at low supply and its phase margin hot at low supply with low passives. It was mended
for those crossings as the crossings study describes ("The mend"). The committed design is

| Device | Role | Fingers of 0.5 um | L (um) |
|---|---|---|---|
| M1, M2 | input pair | 48 each | 2 |
| M3, M4 | mirror load | 80 each | 1 |
| M5 | tail | 40 | 1 |
| M6 | second-stage driver | 192 | 0.5 |
| M7 | second-stage sink | 96 | 1 |
| M8 | bias diode | 8 | 1 |
| Cc | one MIM plate | 27.62 x 27.62 um | |
| Rz | res_high_po, 0.35 um wide | 4.36 um long | |

The bench common mode is 0.925 V, chosen by the sizing from the predicted CMRR and gain at
every corner and crossing. The schematic gives every unit its drawn source and drain
(0.145 um2 and 1.58 um each), so the junctions that the layout has are simulated on the
schematic too. The figures below are the sizing's predictions with the layout's wiring,
from the refining run of 2026-12-26 that wrote the design file (`kadri size` as in `make size`, 204 s on eight cores).

| Figure | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| DC gain (dB) | 74.7 | 70.7 | 77.7 | 74.4 | 74.9 |
| loop unity-gain frequency (MHz) | 21.4 | 15.1 | 28.4 | 21.9 | 20.9 |
| phase margin (deg) | 74.8 | 80.3 | 69.0 | 74.7 | 74.8 |
| CMRR (dB) | 70.3 | 65.7 | 74.5 | 71.8 | 68.7 |
| systematic offset (mV) | 0.31 | 0.40 | 0.27 | 0.16 | 0.44 |
| offset sigma (mV) | 1.46 | 1.47 | 1.48 | 1.47 | 1.46 |
| supply current (uA) | 89.9 | 90.1 | 89.7 | 90.6 | 89.1 |
| window (V) | 0.80 to 1.43 | 0.81 to 1.34 | 0.78 to 1.54 | 0.76 to 1.33 | 0.83 to 1.52 |

Over the 34 crossings the predictions bind at ss_hot_low_rclow for the phase margin
(64.6 deg), ss_hot_ref_low for the unity-gain frequency (11.50 MHz), ss_cold_low for the
CMRR (64.7 dB) and fs_hot_low for the systematic offset (0.54 mV). These four and the
offset sigma at ff_cold miss the sizing's targets, as the crossings study explains, and
every row holds at every crossing after extraction. The mirror errors of M5 and M7 (-6 to
-9% and +2.4 to +3.6%) come from their drain voltages, about 0.2 V and 0.9 V, against the
diode's own, and move the supply current by about 1 uA.

## Layout on sky130

The block is drawn from the design file by `kadri/blocks/opamp2s/layout.py`, which makes
four matched groups with the unit array engine of the primitives, places the kit's MIM
plate and poly resistor, and routes between them on the fourth metal, which the groups
leave free. `make` writes the Magic script, the schematic, the placement report and the
GDS into `build/opamp2s/sky130/`. The schematic is rendered from the same design object
that the layout is drawn from.

![Floorplan of the sky130 op-amp](opamp2s_sky130_floorplan.png)

The plot is made by `build/venv/bin/python doc/floorplan.py build/opamp2s/sky130/opamp2s.gds
doc/opamp2s_sky130_floorplan.png` from the GDS of the committed design. From the bottom up:

| Group | Cell | Devices | Placement |
|---|---|---|---|
| bias mirror | opamp2s_bias | M8, M5, M7 (8, 40, 96 units) | two rows, common centroid, two dummies each end |
| input pair | opamp2s_pair | M1, M2 (48 units each) | four rows of ABBA, two dummies each end |
| mirror load | opamp2s_load | M3, M4 (80 units each) | four rows of ABBA, two dummies each end |
| driver | opamp2s_driver | M6 (192 units) | four rows of 48 |
| Cc, Rz | top cell | one 27.62 um MIM plate, a 0.35 x 4.36 um res_high_po | above the load, Rz between Cc and the driver |

The NMOS groups each have their own p-tap ring, bridged in the first metal. The load and
the driver sit side by side in one n-well, each with its own n-tap ring. No group has
more than four rows, because a taller array leaves p-diffusion more than 15 um from its
ring (the kit's LU.3 rule). The bias mirror's two-row centroid needs an even finger count
for every device, which the sizing gives, so nothing is doubled.

The third-metal tracks of every group stand 0.8 um apart rather than the kit's 0.3 um,
because most of the wiring capacitance of the first-stage nodes lies between a drain track
and the source track beside it over the whole width of the array. In the bias mirror the
VSS tracks sit between the OUT tracks and the IBIAS and tail tracks, which keeps OUT off
the bias line (`sources_inside` of the unit array).

The routing is straight met4 wires with via3 cuts onto the third-metal tracks of the
groups:

| Net | Route |
|---|---|
| n1, out1 | n1 over the left-hand dummies and out1 over the right-hand dummies of the narrower of the pair and the load, both spanning the same rows, so they have the same length (59.1 um) and the same eight vias |
| INP, INN | the gate stubs of the two middle pair rows, carried straight out to the left edge on met3 (0.5 um each, no via) |
| out1 on | from the top of its vertical up to a channel above the load's n-well, left into Cc's top plate and right to the M6 gates |
| tail | one vertical over the pair and the M5 drains |
| OUT | one vertical from the bottom edge through the M7 drains, across the pair and through the driver's drains near its left end, on to the foot of Rz |
| cz | third metal from Cc's bottom plate to the head of Rz |
| VDD, VSS | source tracks to their rings, rings bridged, and a met4 pin |

The ports are labelled in the top cell: INP and INN on met3 at the left edge, IBIAS, VSS
and OUT on met4 at the bottom, and VDD on met4 at the top of the driver. The mended design
measures 163.9 x 118.1 um, 19,366 um2 by the placement report (signoff's bounding box gives
19,401 um2), against the 20,000 um2 stretch row. n1 and out1 run 59.1 um with eight vias
each between the pair and the load.

### Wiring capacitance

`python -m kadri.blocks.opamp2s.wiring build/extracted/opamp2s.spice` sums the capacitors
of the netlist that `signoff extract signoff/opamp2s_sky130.toml` writes, net by net
(every capacitor on both of its nets). The first layout had its tracks at the kit's
minimum space and its met4 verticals over the middle of the arrays. The second kept the
design and moved the routes and the track space. The third is the mended design:

| Net | First layout (fF) | Same design, new routes (fF) | Mended design (fF) | The largest part now |
|---|---|---|---|---|
| out1 | 409 | 375 | 377 | 158 fF to VDD, 67 fF to cz, 42 fF to n1, 41 fF to tail |
| OUT | 344 | 271 | 337 | 147 fF to VDD, 128 fF to VSS, 31 fF to out1, 25 fF to IBIAS |
| n1 | 323 | 290 | 305 | 191 fF to VDD, 42 fF to out1, 37 fF to tail |
| tail | 390 | 335 | 216 | 85 fF to VSS, 41 fF to out1, 37 fF to n1, 20 fF to IBIAS |
| cz | 97 | 97 | 84 | 67 fF to out1, 16 fF to VSS |

Extracting each group of the second layout on its own showed where the rest sits. Of
out1's 375 fF the groups held 281 fF (the pair 143, the load 64, the M6 gate lines 74) and
Cc's own cell 78 fF, between its top plate and the edge of its bottom plate, so the met4
routing added only about 16 fF. The routing of n1, tail and OUT added 9, 8 and 14 fF. What
remains in the groups comes from the strips and straps of the 0.5 um unit fingers. In the
mended design the pair is half as wide, which takes most of the tail's wiring and out1's
share in the pair away, and the wider load and driver give some of it back to VDD.

The design file's `[wiring]` table holds the mended layout's figures, from the refining
run that wrote it, and tests/test_post_layout.py checks that it is still the wiring of the
built layout. tests/test_wiring.py checks the sums on a small netlist against a hand
calculation, and the bottom plate's 18.1 fF to VSS against its area and perimeter times the
kit's third-metal coefficients (16.8 fF).

### After extraction

The first layout, drawn from the schematic sizing, failed the phase margin on its
extracted netlist. The unit fingers of 0.5 um bring a strap, two vias and a share of the
tracks each, so out1 carried 526 fF of wiring (200 fF of it to VDD) and OUT 465 fF. The loop model of the sizing now takes the wiring
of the extracted netlist: each node's capacitance to ground, and each coupling between
two of its nodes (tail, n1, out1, cz, OUT) as a capacitor between them. With it, the model
read 51.8 deg at ff_cold against 50.1 deg from the bench.

| Attempt | Change | Phase margin, ff_cold / tt (deg) | UGB at ss_hot (MHz) |
|---|---|---|---|
| 1 | schematic sizing, M6 230 x 1 um, Rz 3.33 um | 50.1 / 56.2 | 12.5 |
| 2 | M6 at half the length and half the fingers (115 x 0.5 um, same W/L), Rz 3.97 um | 63.2 / 69.0 | 13.9 |
| 3 | `kadri size ... --wiring --start` on attempt 2 with its own wiring: bench common mode 1.075 V | 63.2 / 69.0 | 13.9 |
| 4 | the crossings mend: pair 48 x 2 um, load 80 x 1 um, M6 192 x 0.5 um, Cc 27.62 um, Rz 4.36 um, 0.925 V | 67.7 / 73.4 | 14.4 |

Attempt 1 is the full sign-off run of the first layout, attempt 2 `signoff sim
signoff/opamp2s_sky130.toml loop openloop` on the second, attempt 3 the sign-off run of
the CI run of 2026-12-25, and attempt 4 the sign-off run of 2026-12-26 named below. Other
moves were tried in the model with the wiring of attempt 1 first: the best Rz gave 52 deg
at ff_cold, a pair of 64 fingers 56 deg, and a third more M6 current (112 uA in all)
55 deg. Shortening M6 cuts its gate charge to a quarter and the wiring of out1 and OUT by
about a quarter, and keeps W/L, so the systematic offset and gain move little. The sizing
does this by itself: after layout, a phase-margin miss first shortens M6 in this way.
Attempt 3 signed off at the five locked corners and missed rows at the crossings. Attempt 4
is the committed design, refined by

```
kadri size opamp2s --kit sky130 --vdd 1.8 --cl 2p --target cmrr_db=64.5 --target vos_sigma_mv=1.5 \
    --wiring build/extracted/opamp2s.spice --start designs/opamp2s_sky130.toml
```

on its own extraction. The two moved targets and the attempts that led to this design are
in the crossings study ("The mend").

### Figures after extraction

The binding rows all hold on the extracted netlist, at the five locked corners and at the
two kept crossings. The extracted figures are from the 2-core sign-off run of 2026-12-26
(commit 325b265, the committed design), the schematic ones of the binding rows from the
crossings study of the same commit on the schematic.

| Figure, schematic / extracted | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|
| DC gain (dB) | 74.7 / 74.7 | 70.7 / 70.6 | 77.7 / 77.7 | 74.4 / 74.4 | 74.9 / 74.9 |
| loop unity-gain frequency (MHz) | 25.16 / 20.35 | 17.07 / 14.37 | 34.48 / 26.96 | 25.84 / 20.80 | 24.47 / 19.84 |
| phase margin (deg) | 89.6 / 73.4 | 93.8 / 78.7 | 83.9 / 67.7 | 89.5 / 73.3 | 89.5 / 73.5 |
| CMRR (dB) | 70.3 / 70.3 | 65.7 / 65.7 | 74.5 / 74.3 | 71.8 / 71.7 | 68.7 / 68.7 |
| offset, mean minus and plus 3 sigma of 40 samples (mV), extracted | -3.50, 4.53 | -3.44, 4.66 | -3.53, 4.52 | -3.64, 4.39 | -3.36, 4.65 |
| offset without mismatch (mV) | 0.30 / 0.31 | 0.40 / 0.40 | 0.27 / 0.29 | 0.16 / 0.17 | 0.44 / 0.44 |
| supply current (uA) | 89.9 / 89.8 | 90.1 / 90.1 | 89.7 / 89.7 | 90.6 / 90.6 | 89.1 / 89.1 |
| PSRR (dB), stretch, extracted | 79.6 | 75.2 | 83.3 | 82.2 | 75.9 |
| slew rate (V/us), stretch, extracted | 10.35 | 9.47 | 11.26 | 10.56 | 10.12 |
| input noise (uVrms), stretch, extracted | 34.1 | 41.6 | 29.3 | 34.0 | 34.3 |

At the kept crossings the extracted netlist reads 72.4 and 70.6 dB of gain, 24.76 and
14.77 MHz, 67.8 and 63.0 deg, 64.7 and 65.7 dB of CMRR, 90.0 and 90.1 uA and 0.14 and
0.40 mV of offset without mismatch (sf_cold_low_rclow and ss_hot_low_rclow). The worst of
every row over the seven corners is gain 70.6 dB (ss_hot, limit 60), unity-gain frequency
14.37 MHz (ss_hot, 10), phase margin 63.0 deg (ss_hot_low_rclow, 60), CMRR 64.7 dB
(sf_cold_low_rclow, 60), offset 4.66 mV (ss_hot, 6), offset without mismatch 0.44 mV (fs,
within 1) and supply current 90.6 uA (sf, 120). The block measures 19,401 um2.

The extracted offset sigma of 40 samples is 1.34 to 1.35 mV at the five corners, against
1.46 to 1.48 mV predicted and 1.28 to 1.30 mV before the mend, when the pair had twice the
gate area. The offset row has 1.3 mV to spare at its worst corner, against 1.7 mV before.
The noise at ss_hot rose from 33.9 to 41.6 uVrms with the smaller pair, within the
60 uVrms stretch row.

The offset without mismatch is the systematic_offset row of both op-amp configurations, held
within 1 mV at every corner, twice the 0.5 mV that the sizing allows. It guards the
systematic part of the offset only, and the 40-sample row judges the whole offset. A
half-width M4 moves it by 30 to 46 mV, so the m4_half fault below fails it in five dc runs.

The slew rate misses its 10 V/us stretch row at ss_hot after extraction (9.47 V/us; it
read 8.63 V/us before the mend, when it missed at every corner). The smaller Cc of the
mended design and the new routes of OUT raised it by about a tenth. The next section shows
where the rest goes, on the design before the mend. signoff only prints a stretch row, so
the miss is kept as a failing test case (test_slew_stretch_row_after_extraction, listed as
kadri:miss:sky130_slew).

### Slew rate after extraction

This section was worked out on the design before the crossings mend (main 0581800), whose
slew rate read 8.63 V/us at ss_hot after extraction. The mended design (9.47 V/us) has not been analysed again.

In the follower the edge is set by the first stage. At ss_hot the tail carries I5 = 25.0 uA
and Cc is 2.00 pF (its high corner, 1.78 pF at tt), so I5/Cc is 12.5 V/us (14.0 V/us at
tt), and the schematic reads 11.14 V/us on the rise and 11.92 V/us on the fall. The second
stage has current to spare. On the rise M6 sources 108 to 178 uA. On the fall M7 sinks
64 uA, more than the I5 (1 + CL/Cc) = 54 uA that keeps the first stage in control with the
344 fF of OUT added to CL, and M6 still carries 7 to 19 uA at 20, 50 and 80% of the fall,
so it never turns off. After extraction the rise gets faster and the fall slower, and the fall
sets the row.

We found the cause with `build/venv/bin/python -m kadri.study.slew` (kadri/study/slew.py).
It runs the unchanged slew bench at ss_hot and tt on edited copies of the extracted netlist
and of the schematic, one ngspice process each (`taskset -c 3,4`, two at a time, about 45 s
a run). The extracted netlist is edited by removing or scaling the wire capacitors of
chosen nets, or by joining the pieces of a net so that its wire resistance is shorted. The
schematic gets the extracted capacitance of chosen nets, lumped per pair of nets. In the
runs marked probed, a zero-volt source sits in series with Cc and with every unit of M1,
M2, M4, M5, M6 and M7, and the waveforms give the rate over narrower windows, the currents
at 20, 50 and 80% of the edge, and the share of the window over which the pair is steered
(the off side carrying at most 10% of the pair's current). All runs below were made on
2026-12-26 with commit 06b865f, on the netlist that `signoff extract
signoff/opamp2s_sky130.toml` writes from the layout of 4553900 (06b865f does not touch it)
and on the schematic `build/opamp2s/sky130/opamp2s.spice`, each in its own folder
`build/study/slew/CORNER/RUN`. The values of Cc and Rz come
from the study's own run of the two devices alone at each corner (commit acbe3e5, same
day).

| Run | Change | ss_hot rise / fall / lower (V/us) | tt rise / fall / lower (V/us) |
|---|---|---|---|
| schematic | none (probed) | 11.14 / 11.92 / 11.14 | 12.41 / 12.79 / 12.41 |
| extracted | none (probed) | 11.66 / 8.63 / 8.63 | 14.30 / 9.04 / 9.04 |
| short | every wire R shorted | 11.67 / 8.63 / 8.63 | 14.30 / 9.04 / 9.04 |
| short_out1_OUT | wire R of out1, OUT and cz shorted | 11.63 / 8.63 / 8.63 | 14.25 / 9.04 / 9.04 |
| short_no_c | every wire R shorted, every wire C removed | 11.14 / 11.92 / 11.14 | 12.41 / 12.79 / 12.41 |
| no_c | every wire C removed | 11.15 / 11.91 / 11.15 | 12.41 / 12.80 / 12.41 |
| sch_c | schematic with every wire C | 11.67 / 8.63 / 8.63 | 14.30 / 9.04 / 9.04 |
| no_c_out1 | wire C of out1 removed (409 fF) | 12.67 / 9.63 / 9.63 | 16.21 / 10.18 / 10.18 |
| no_c_OUT | wire C of OUT removed (344 fF) | 10.78 / 9.83 / 9.83 | 12.79 / 10.34 / 10.34 |
| no_c_out1_OUT | both removed | 11.49 / 11.14 / 11.14 | 14.02 / 11.88 / 11.88 |
| sch_c_out1 | schematic with the wire C of out1 | 10.68 / 10.27 / 10.27 | 12.01 / 10.86 / 10.86 |
| sch_c_OUT | schematic with the wire C of OUT | 12.21 / 10.05 / 10.05 | 13.91 / 10.66 / 10.66 |
| sch_c_out1_OUT | schematic with both | 11.75 / 9.01 / 9.01 | 13.48 / 9.49 / 9.49 |
| no_c_OUT_IBIAS | OUT to IBIAS removed (56 fF) | 10.51 / 9.67 / 9.67 | 12.46 / 10.18 / 10.18 |
| sch_c_OUT_IBIAS | schematic with OUT to IBIAS | 12.69 / 10.29 / 10.29 | 14.57 / 10.95 / 10.95 |
| no_c_IBIAS | wire C of IBIAS removed | 9.90 / 10.04 / 9.90 | 11.57 / 10.61 / 10.61 |
| ibias_10p | 10 pF from IBIAS to VSS (probed) | 9.80 / 9.95 / 9.80 | 11.52 / 10.47 / 10.47 |
| sch_ibias_10p | schematic, 10 pF from IBIAS to VSS (probed) | 10.74 / 12.39 / 10.74 | 11.87 / 13.35 / 11.87 |
| no_c_tail | wire C of tail removed (390 fF) | 11.70 / 9.47 / 9.47 | 13.64 / 10.04 / 10.04 |
| sch_c_tail | schematic with the wire C of tail | 11.74 / 10.23 / 10.23 | 14.24 / 10.78 / 10.78 |
| no_c_cz_out1 | out1 to cz beside the Cc plate removed (78 fF) | 12.13 / 8.87 / 8.87 | 15.03 / 9.31 / 9.31 |
| no_c_cz | wire C of cz removed (97 fF) | 12.08 / 8.87 / 8.87 | 14.96 / 9.31 / 9.31 |
| half_c_out1_OUT | wire C of out1 and OUT halved | 11.59 / 9.70 / 9.70 | 14.18 / 10.24 / 10.24 |
| beside_half | out1 and OUT to VDD, VSS, tail and IBIAS halved | 11.12 / 9.51 / 9.51 | 13.39 / 10.02 / 10.02 |
| beside | out1 and OUT to VDD, VSS, tail and IBIAS removed (probed) | 10.56 / 10.63 / 10.56 | 12.53 / 11.30 / 11.30 |
| shield | out1 and OUT to tail and IBIAS moved to VSS (probed) | 10.62 / 10.07 / 10.07 | 12.46 / 10.68 / 10.68 |

The wire resistance costs nothing, and the whole loss is wire capacitance. With every wire
shorted and every wire capacitor removed the extracted netlist gives the schematic's
figures to the last digit, and the schematic with every extracted capacitance lumped per
pair of nets gives the extracted figures. Nor is it the window. The pair is steered over
the whole 20 to 80% window of the fall and at least 95% of the rise's. The extracted fall
runs at 7.9, 8.8 and 8.6 V/us at its 20, 50 and 80% points (8.72 V/us from 30 to 70%, 8.41
and 8.86 V/us on its two halves), so it is a true slew with no small-signal tail in the
window, and a narrower window would move the figure by 1%.

The fall is slow because less current reaches Cc. Halfway down the fall at ss_hot Cc gets
17.4 uA on the extracted netlist against 22.3 uA on the schematic, and the probed currents
show three places where it goes. Each wire's share overlaps the others through the
couplings they share, so the runs do not add up.

- The bias line. OUT runs over the bias gate track, with 56 fF to IBIAS, and the node is
  held only by the 5 uA diode M8. Falling at 8.6 V/us, OUT draws 56 fF x 8.6 V/us = 0.48 uA
  out of IBIAS, about a tenth of M8's current, so M5 and M7 drop by a tenth as well. Halfway
  down M5 carries 20.4 uA against 22.9 uA on the schematic (2.4 uA by this estimate) and M7
  53 uA against 60 uA. On the rise the same coupling kicks IBIAS up (M5 reaches 32.5 uA),
  which is why the extracted rise is faster than the schematic's. The coupling alone costs
  about 1 V/us of the fall (9.67 V/us without it, 10.29 V/us on the schematic with it).
  Holding IBIAS with 10 pF gives 9.95 V/us on the fall, but the rise loses its kick and
  falls to 9.80 V/us.
- The tail. During the fall the tail follows INN down at the slew rate, so its wiring to
  nodes that do not follow it (86 fF to VSS, 101 fF to out1, 23 fF to INP) is discharged
  out of the tail current. Halfway down M1 carries 3.5 uA less than M5 (2.0 uA on the schematic).
  Without the tail's wiring the fall reads 9.47 V/us.
- out1. out1 rises during the fall to turn M6 down from 64 uA to about 12 uA, and its
  409 fF (110 fF to VDD, 101 fF to the falling tail, 78 fF to cz) takes current on the way.
  Cc gets 17.4 uA with M4 at 18.1 uA, against 22.3 uA with M4 at 21.1 uA on the schematic,
  so out1's wiring takes about 1.9 uA. Without it the fall reads 9.63 V/us.

The rest of OUT's wiring, 288 fF mostly to the rails, costs only 0.16 V/us (no_c_OUT
against no_c_OUT_IBIAS), as the second stage has current to spare. Cc and Rz are drawn as
on the schematic (the same 29.71 um plate and 3.97 um res_high_po, 2.00 pF and 5.69 kohm
at ss_hot, 1.78 pF and 4.91 kohm at tt), so they differ only by their parasitics. The
78 fF from out1 to cz beside the plate adds 4% to Cc and costs 0.24 V/us, and shorting the
wire resistance around Rz changes nothing. The bench's lower level, 0.775 V, lies below
the window's bottom edge at ss_hot (0.80 V), so on both netlists M5 carries 22.4 uA before
the rise against 25.0 uA before the fall, and sags at the end of the fall (22.2 uA at the
20% point on the schematic). That part of the gap to I5/Cc is the same before and after
extraction.

A layout change can bring the row to 10 V/us. With out1 and OUT routed beside rather than
over the supply, tail and bias tracks, so that their couplings to VDD, VSS, tail and IBIAS
vanish, the study gives 10.56 V/us at ss_hot (the rise now binds), 11.30 V/us at tt and
10.91 to 12.28 V/us at ff_cold, sf and fs. The coupling to tail and IBIAS matters most. With
those couplings turned into the same capacitance to VSS, as a grounded shield would make
them, the row reads 10.07 V/us at ss_hot and 10.39 V/us at fs, its worst two corners, which
leaves nothing to spare. Halving the couplings is not enough (9.51 V/us), and neither is
halving every capacitance of both wires (9.70 V/us). So the rework has to keep OUT off the
IBIAS track and out1 and OUT off the tail entirely, and should keep them off the rails as
well. These figures come from edited netlists. A redrawn layout gets its figure from its own
extraction. The other corners of beside and shield (and the extracted netlist there, 9.72,
9.67 and 8.80 V/us at ff_cold, sf and fs) come from a second run on the same day with
commit acbe3e5, whose study differs only by printing Cc and Rz, with `--run extracted --run
beside --run shield --corner ff_cold --corner sf --corner fs --out
build/study/slew_corners`.

tests/test_slew_study.py checks the netlist edits on a small netlist, the rates against a
ramp, an exponential and an RC step from ngspice (tau ln 4 from 20 to 80%), a case just
past each limit and a missing or garbled waveform, and Cc at tt against its area at
2 fF/um2 (1.765 pF, within 2%). On the built netlists it checks that
the extracted netlist, shorted and with its wire capacitors removed, holds exactly the
schematic's devices, and that every unit gets its probe.

### Faults

Each fault is a patch under `tests/faults/`, planted by signoff in a copy of the project,
which `make opamp2s` rebuilds. The named check must fail there.

| Fault | Patch | Must fail | Caught in the 8-core sign-off run of 2026-12-26 (325b265) with |
|---|---|---|---|
| m6_quarter | M6 at 48 of its 192 fingers in the design file, so netlist and layout alike | spec:phase_margin | 57.3 deg at ss_hot_low_rclow; the other six corners keep 60 deg or more (up to 73.5 deg) |
| cc_open | the out1 wire stops at the channel under Cc, so Cc's top plate floats in the layout only | lvs | LVS: the layout has a net of Cc's top plate alone, which the schematic lacks |
| cc_open_phase | the same patch | spec:phase_margin | -25.5 deg at ff_cold, -24.1 to -25.5 deg at every corner |
| m4_half | M4 at 40 of its 80 fingers in the design file, every second M4 unit drawn as a dummy | spec:systematic_offset | 33.8 to 52.5 mV without mismatch at every corner, in seven dc runs |
| well_spacing | the n-well between the load and the driver left out, so the two wells stand 0.64 um apart | drc | nwell.2a (1.27 um), in the KLayout deck and in Magic |

The mended design keeps so much phase margin that a quarter of its driver fails the row at
the kept hot crossing only. Before the mend (78a9d10) the same fault read 52.5 deg at
ff_cold.

A floating Cc plate has no DC path. ngspice then failed its gmin and source stepping and
took the operating point from a transient run, which was not the circuit's own: the
first cc_open_phase runs read 92 deg at 3 MHz at tt, a pass. Every bench now sets
`rshunt=1e12`, 1 Tohm from each node to ground, so the operating point is found directly
(44.5 MHz and -29.5 deg at tt under the fault). On the clean layout the option moves the
figures of the loop, openloop, cmrr and dc benches at tt by less than 0.1%.

## ihp-sg13g2

The ihp-sg13g2 design is sized with the wiring it carries once drawn, so that it keeps its
rows after extraction. Its sizing started from the estimate of its own floorplan and was
then refined with the wiring of its extracted layout, as on sky130:

```
python -m kadri.blocks.opamp2s.wiring --estimate designs/opamp2s_sg13g2.toml --kit ihp-sg13g2 \
    --toml doc/study/opamp2s_sg13g2_floorplan_wiring.toml
kadri size opamp2s --kit ihp-sg13g2 --vdd 1.2 --cl 2p --wiring doc/study/opamp2s_sg13g2_floorplan_wiring.toml
signoff extract signoff/opamp2s_sg13g2.toml
kadri size opamp2s --kit ihp-sg13g2 --vdd 1.2 --cl 2p --wiring build/extracted/opamp2s.spice \
    --start designs/opamp2s_sg13g2.toml
```

| Device | Role | Fingers of 2 um | L (um) |
|---|---|---|---|
| M1, M2 | input pair | 24 each | 4 |
| M3, M4 | mirror load | 16 each | 0.5 |
| M5 | tail | 8 | 8 |
| M6 | second-stage driver | 87 | 0.3 |
| M7 | second-stage sink | 26 | 8 |
| M8 | bias diode | 2 | 8 |
| Cc | two abutted MIM plates | 21.45 x 21.45 um each (1.39 pF at tt) | |
| Rz | rppd, 0.5 um wide | 7.21 um long | |

The bench common mode is 0.705 V. Four rules of this kit differ from sky130, and each is
set in `kadri/blocks/opamp2s/sizing.py`:

- Every group must fit rows of at most 150 um, counting two dummies at each end and a
  unit pitch of L + 0.89 um, so that the block stays near the area row. The bias unit
  takes the fewest even fingers with a VDSAT under 0.125 V, or else the widest that
  fits. At 8 um that is 2 fingers, which run in strong inversion (VDSAT 0.23 V at tt,
  0.30 V at ss_hot), so M7 carries 2.5 to 5% more than 13 units.
- The driver is drawn at 0.3 um, shorter than the load, which takes most of its gate
  charge off out1. The tables cannot give the systematic-offset condition across two
  lengths, so its fingers are set on the operating point at tt, as the count that puts
  out1 on n1.
- The split is 1:4:13. A fifth less tail current and more in the second stage raise
  gm6/gm1, which the phase margin needs, and the current target is 95 uA, so that the
  reference 20% high stays under 120 uA.
- Cc may take two plates, which the layout abuts.

No design point met every sizing target with the wiring. The search, from the design of
the old main through a provisional wiring table to the floorplan's own and then the
layout's, is kept in doc/sg13g2_resize_attempts.md. The gain gave way first: it is set by
the pair and the sink at 1.08 V and 125 C and stays at 61.5 to 61.7 dB whatever the
wiring, against the 63 dB target and the 60 dB limit. The refinement with the layout's
own wiring predicts:

| Figure | tt | ss_hot | ff_cold | sf | fs | Worst of all 39 |
|---|---|---|---|---|---|---|
| DC gain (dB) | 65.2 | 61.7 | 67.8 | 65.4 | 65.0 | 61.6 (ff_hot_low) |
| loop unity-gain frequency (MHz) | 22.37 | 14.40 | 32.98 | 22.05 | 22.72 | 11.83 (ss_hot_ref_low) |
| phase margin (deg) | 73.9 | 76.8 | 67.5 | 74.2 | 73.6 | 64.6 (ff_hot_low_rclow) |
| CMRR (dB) | 72.5 | 66.8 | 77.9 | 71.9 | 73.4 | 64.6 (ff_hot_low) |
| systematic offset (mV) | -0.019 | 0.109 | -0.088 | -0.005 | -0.041 | 0.321 (ff_hot_low) |
| offset sigma (mV) | 0.97 | 1.02 | 0.93 | 0.98 | 0.97 | |
| supply current (uA) | 92.3 | 91.4 | 93.3 | 91.9 | 92.6 | 111.3 (ff_cold_ref_high) |
| window (V) | 0.53 to 0.99 | 0.59 to 0.84 | 0.48 to 1.15 | 0.55 to 1.03 | 0.52 to 0.95 | 0.63 to 0.75 (common) |

## Layout on ihp-sg13g2

The same code as on sky130 draws the block, with the kit module
`kadri/kits/sg13g2.py` supplying the devices, the passives and the routing metals.

![Floorplan of the ihp-sg13g2 op-amp](opamp2s_sg13g2_floorplan.png)

The plot is made by `build/venv/bin/python doc/floorplan.py build/opamp2s/sg13g2/opamp2s.gds
doc/opamp2s_sg13g2_floorplan.png` from the GDS of the committed design. From the bottom up:

| Group | Cell | Devices | Placement |
|---|---|---|---|
| bias mirror | opamp2s_bias | M8, M5, M7 (2, 8, 26 units) | four rows of 9, common centroid, two dummies each end |
| input pair | opamp2s_pair | M1, M2 (24 units each) | four rows of ABBA, two dummies each end |
| mirror load | opamp2s_load | M3, M4 (16 units each) | four rows of ABBA, two dummies each end |
| driver | opamp2s_driver | M6 (87 units) | four rows of 22, one place left as a dummy |
| Cc, Rz | top cell | two 21.45 um cap_cmim plates, a 0.5 x 7.21 um rppd | above the load and the driver |

Every unit holds one finger here too. The architecture allows several fingers per unit on
this kit, but one finger keeps the unit array engine and its layout checks as they are,
and no group is wide enough to need more. Where it differs from sky130:

- The bias mirror has four rows, because two rows of its 8 um units would be the widest
  part of the block. Its centroid places half of each device's units in the lower two
  rows, nearest the centre first for the smallest device, and the point images of those
  in the upper two, so any even count fits (`centroid_grid` in `kadri/prims/pattern.py`).
  The worst diffusion lies 18.5 um from a substrate tie against the 20 um of LU.b.
- The MIM sits between Metal5 (the bottom plate, on cz) and TopMetal1 (the top plate, on
  out1). out1 rises on Metal4 from the channel above the load to a landing 0.6 um below the
  bottom plates, where a via stack reaches TopMetal1, and a TopMetal1 tab runs up onto the
  top plates. The two plates abut, so their bottom plates are one piece of Metal5, and the
  gap between their top plates is filled with TopMetal1.
- The load is narrower than the plates and the resistor, so they sit over the driver's
  side of the block, still above both wells. Rz's head reaches the bottom plates on Metal5,
  its foot goes down to OUT on Metal4.
- Magic writes rppd without the EXTBlock layer that the kit's own PCell draws over the
  body and both heads, so the GDS gets it added there before it is moved into place.
- Metal4 wires are 0.38 um wide, under the 0.39 um above which the wide-line spacing
  applies, and OUT's vertical is kept 1.2 um clear of the tail's, which it would otherwise
  touch here.

The routes are those of sky130: n1 and out1 run over the end dummies of the pair and the
load, out1 turns along the channel above the load's n-well, and the verticals of tail and
OUT cross the groups' third-metal tracks at right angles.

The ports are labelled in the top cell as on sky130. The block measures 121.8 x 150.3 um
by the placement report, 18,320 um2 by signoff's bounding box, against the 20,000 um2 stretch row. `make
check-layout` passes the centroid, dummies and ring checks on the pair, the load and the
bias mirror, and our LU.b and wide-line measurement on the whole block.

### Wiring capacitance

The sizing took the estimate of the floorplan, which
`python -m kadri.blocks.opamp2s.wiring --estimate DESIGN --kit ihp-sg13g2` makes from the
drawing code alone, without Magic: every wire's area and perimeter to the substrate, the
overlap of a wire with the nearest metal of another net below it in place of the substrate,
and the side walls of wires of one metal within 2 um of each other, each times the
coefficients of the kit's Magic extraction rules. It was compared once with the extraction
of the first drawn layout (the design of commit fab64ae, the same floorplan as the committed
design but for Cc and Rz):

| Node or pair | Estimate (fF) | Extracted (fF) |
|---|---|---|
| tail | 148.2 | 101.9 |
| n1 | 98.3 | 75.6 |
| out1 | 108.6 | 94.3 |
| cz | 11.7 | 11.9 |
| OUT | 322.0 | 261.2 |
| tail-n1 | 38.7 | 34.4 |
| tail-out1 | 35.9 | 34.3 |
| n1-out1 | 10.2 | 15.0 |
| out1-OUT | 7.7 | 11.0 |

The estimate runs up to 45% high on the ground terms (tail) and within 2% on cz, a plain
plate; the couplings between the nodes come within 5 fF.
tests/test_wiring.py holds each node's total within a third of Magic's, and checks cz
against a hand calculation: the two bottom plates are one Metal5 rectangle of 45.3 x 22.65
um, whose 1,026 um2 at 7.136 aF/um2 and 136 um at 27.527 aF/um give 11.06 fF, against
11.23 fF from cz to VSS in the extracted netlist. The design file's `[wiring]` table holds
the extracted figures, from the refining run that wrote it.

### Figures after extraction

`signoff run signoff/opamp2s_sg13g2.toml` judges every row on the extracted netlist at the
five locked corners and at the two kept reference crossings. The run of commit 0a66927 on
6 cores (63 s) gave SIGNOFF OPEN, with every row met and the m6_quarter fault uncaught
(below). The schematic figures come from `signoff sim signoff/opamp2s_sg13g2.toml openloop loop
dc cmrr psrr noise slew --schematic --samples 0` on the same design (commit e3cdf2f).

| Figure, schematic / extracted | tt | ss_hot | ff_cold | sf | fs | ss_hot_ref_low | ff_cold_ref_high |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | 65.2 / 65.2 | 61.7 / 61.7 | 67.8 / 67.8 | 65.4 / 65.4 | 65.0 / 65.0 | 62.1 / 62.1 | 67.3 / 67.3 |
| loop unity-gain frequency (MHz) | 23.47 / 23.31 | 14.89 / 14.83 | 35.47 / 34.83 | 23.11 / 22.96 | 23.86 / 23.68 | 12.19 / 12.11 | 46.16 / 44.55 |
| phase margin (deg) | 79.7 / 74.0 | 81.6 / 77.2 | 74.0 / 66.8 | 80.0 / 74.4 | 79.5 / 73.7 | 79.3 / 75.1 | 71.0 / 63.1 |
| CMRR (dB) | 72.9 / 72.0 | 67.3 / 66.5 | 77.9 / 77.2 | 72.3 / 71.5 | 73.8 / 72.8 | 67.5 / 67.2 | 77.6 / 77.4 |
| supply current (uA) | 92.3 / 92.3 | 91.4 / 91.5 | 93.3 / 93.3 | 91.9 / 91.9 | 92.6 / 92.6 | 73.6 / 73.6 | 111.3 / 111.3 |
| systematic offset (mV) | -0.019 / -0.007 | 0.107 / 0.122 | -0.090 / -0.077 | -0.005 / 0.007 | -0.042 / -0.029 | 0.085 / 0.097 | -0.079 / -0.065 |
| PSRR (dB), stretch | 68.4 / 68.7 | 66.3 / 66.5 | 69.7 / 70.0 | 68.9 / 69.1 | 67.8 / 68.0 | 66.8 / 67.0 | 69.4 / 69.1 |
| slew rate (V/us), stretch | 13.14 / 12.01 | 11.72 / 11.60 | 14.57 / 13.16 | 12.91 / 11.84 | 13.38 / 12.28 | 9.51 / 9.34 | 17.73 / 15.99 |
| input noise (uVrms), stretch | 38.3 / 38.3 | 50.4 / 50.4 | 30.0 / 30.0 | 38.1 / 38.1 | 38.5 / 38.5 | 50.8 / 50.8 | 29.8 / 29.8 |

The offset row reads -2.41 to 2.63 mV at tt and -2.43 to 2.93 mV at ss_hot, the worst,
as mean minus and plus 3 sigma of 40 samples on the extracted netlist. The layout costs
4 to 8 deg of phase margin and up to 3.5% of unity-gain frequency, far less than the
sky130 layout did; out1 carries about 160 fF of wiring here, against 377 fF on sky130.
Every binding row holds, the thinnest being the gain at ss_hot (61.7 dB against 60) and
the unity-gain frequency with the reference 20% low (12.1 MHz against 10).

The slew rate meets its stretch row at the five locked corners and misses it at the kept
ss_hot_ref_low corner, 9.37 V/us rising and 9.34 V/us falling. There the tail carries
16 uA (four units of the 4 uA reference) into Cc at its high corner, 1.52 pF, so I5/Cc is
10.5 V/us before the bench's own edges count, and the schematic already reads 9.51 V/us.
The miss is set by the current split and by the Cc that the phase margin asks for, not by
the layout. signoff only prints a stretch row, so the miss is a failing test case
(tests/test_post_layout.py, test_slew_stretch_row_at_the_kept_reference_corner) and a
listed miss, kadri:miss:sg13g2_slew_reference_low.

### Faults

The faults of signoff/opamp2s_sg13g2.toml are planted in a copy of the project, which
rebuilds only the ihp-sg13g2 op-amp (`make build/opamp2s/sg13g2/.done`). The run above
gave:

| Fault | Patch | Caught by |
|---|---|---|
| cc_open | tests/faults/cc_open.patch (shared with sky130) | lvs: out1 splits from Cc's top plate |
| cc_open_phase | the same | spec:phase_margin, -46.4 deg at ff_cold_ref_high |
| m4_half | tests/faults/m4_half_sg13g2.patch | spec:systematic_offset, 28.1 to 48.0 mV |
| well_spacing | tests/faults/well_spacing.patch (shared) | drc: NW.b, the two n-wells 0.52 um apart |
| m6_quarter | tests/faults/m6_quarter_sg13g2.patch | not caught: 62.8 deg at ff_cold_ref_high, the least of seven corners |

A quarter of the driver (22 of 87 fingers) does not take the phase margin under its row
here. At ff_cold it falls only from 66.8 to 63.5 deg. We read it so, without a separate
run: the driver carries the sink's current whatever its width, so a quarter of the width
raises its overdrive and lowers its gm by less than half, while its gate charge, a large
part of C1, falls fourfold. The
design is not made weaker for the fault's sake, so the fault stays an entry of the
configuration and its miss is listed in signoff/pending.

## Offset over mismatch and the window

`kadri sim opamp2s --kit KIT --corners tt,ss,ff,sf,fs --mc 40 --seed 11` gives the offset
sigma of 40 samples per corner. These runs were made on the first design points of both
kits (before the bias unit went to an even count, on sky130 before M6 was shortened, and
on ihp-sg13g2 before the resizing for its wiring). On sky130 it was 1.346 to
1.371 mV against the predicted 1.27 to 1.30 mV, and on ihp-sg13g2 0.736 to 0.770 mV
against 0.72 to 0.74 mV. The predictions sit 3 to 6% low, well inside the 30% the design
review asks for. On the extracted sky130 layout, the offset row's 40 samples per corner
give the sigmas listed under "Figures after extraction", and on the extracted ihp-sg13g2
layout they give -2.43 to 2.93 mV at ss_hot as mean minus and plus 3 sigma (signoff's offset
row, commit 0a66927), a sigma of 0.89 mV against the 1.02 mV predicted there.

The icmr bench measures the input common-mode range on the open loop. It is the openloop
bench's set-up (the DC servo through lservo and cservo, AC 1 on INP), and it steps the
common mode 10 mV at a time from the bench common mode down to 0 V and then up to VDD, with
one AC run a step. The range is where the open-loop unity-gain frequency stays within 10%
of its value at the bench common mode, above or below. We do not judge the gain, because
towards the lower edge it hardly depends on the tail current (on the sky130 schematic at tt
it is still 69 dB at 0.3 V, where the tail is crushed), while the unity-gain frequency
follows gm1 and so the tail. Towards the upper edges that no longer holds. The pair is left
with little room across it, and on the extracted sky130 netlist the gain and the CMRR fall
far below their rows inside the range. The range is therefore where the unity-gain
frequency holds, not where the specification does. A few rules fix the figure:

- An edge is the last step inside, so it lies up to 10 mV inside the true crossing. It is
  not interpolated, because at the first step outside the op-amp may show no crossing at
  all.
- Each sweep stops at its first step outside, to save the runs beyond it.
- A sweep that reaches a rail while still inside prints the rail itself (0 V or VDD).
- Each AC run takes 20 points a decade from 100 kHz to 1 GHz on the openloop bench's grid,
  so at the bench common mode it reads exactly the openloop bench's unity-gain frequency
  (0.000% apart at every corner in the table below).
- No crossing at the bench common mode, a common mode outside the supply, or an AC run
  that does not finish fails the bench with an error, and no edge is printed.

The schematic runs at commit a40f1c2 (2026-12-26, `kadri sim opamp2s --kit sky130 --corners
tt,ss,ff,sf,fs,sf_cold_low --benches icmr,openloop` and the same for ihp-sg13g2 at the five
locked corners) read these windows, against the sizing's prediction without wiring.

| Kit | Corner | Predicted (V) | Measured (V) | Top edge set by |
|---|---|---|---|---|
| sky130 | tt | 0.798 to 1.426 | 0.785 to 1.325 | a 10% rise |
| sky130 | ss_hot | 0.814 to 1.341 | 0.775 to 1.395 | a 10% fall |
| sky130 | ff_cold | 0.784 to 1.543 | 0.785 to 1.255 | a 10% rise |
| sky130 | sf | 0.764 to 1.329 | 0.755 to 1.385 | a 10% fall |
| sky130 | fs | 0.831 to 1.523 | 0.815 to 1.245 | a 10% rise |
| sky130 | sf_cold_low | 0.780 to 1.089 | 0.785 to 1.085 | a 10% fall |
| ihp-sg13g2 | tt | 0.532 to 0.991 | 0.445 to 1.045 | a 10% fall |
| ihp-sg13g2 | ss_hot | 0.592 to 0.840 | 0.465 to 0.895 | a 10% fall |
| ihp-sg13g2 | ff_cold | 0.482 to 1.145 | 0.415 to 1.195 | a 10% fall |
| ihp-sg13g2 | sf | 0.549 to 1.033 | 0.465 to 1.075 | a 10% fall |
| ihp-sg13g2 | fs | 0.515 to 0.951 | 0.425 to 1.005 | a 10% fall |

On the extracted netlists at tt (`kadri sim opamp2s --kit KIT --extracted --corners tt
--benches icmr,openloop` at the same commit) the window is 0.775 to 1.515 V on sky130 and
0.445 to 1.045 V on ihp-sg13g2.

On sky130 the bottom edges sit within 40 mV of VGS1 + VDSAT5, and at sf_cold_low, the
narrowest corner, both edges hold the design review's 50 mV. The unity-gain frequency rises
with the common mode there, as the tail's VDS grows, by 2 to 10% before the top edge. At
tt, ff_cold and fs it passes 10% (by under 0.2%) well before the pair leaves saturation, so
those top edges come from the rise and sit on a plateau. There the edge is fragile. The
deck before the solver settings (no KLU, no nodeset, 40 points a decade, run by
tests/test_bench_settings.py at the same commit) reads a smooth peak of 9.65% at 1.345 V
on the tt schematic and ends at 1.505 V, while the bench's own operating points read the
frequencies up to 0.5% higher, unevenly from step to step, and stop at 1.325 V. That is
the listed miss sky130_icmr_top_settings. At ss_hot and sf, where the top edge comes from
a fall, it lies 54 and 56 mV past the prediction.

On ihp-sg13g2 the bottom edges lie 65 to 130 mV under VGS1 + VDSAT5. Its bias unit runs
in strong inversion (VDSAT 0.23 V at tt and 0.30 V at ss_hot, see "ihp-sg13g2"), and a
strong-inversion tail loses only about 10% of its current at 0.7 VDSAT (11% at a VDS of
0.21 V at ss_hot), against a VDSAT near 0.11 V on sky130. The top edges lie 40 to 55 mV
past the prediction, because the pair's gm falls slowly once M2 passes its VDSAT. Both
window comparisons of the design review are therefore listed misses on ihp-sg13g2.
signoff runs no icmr bench, as no row of the specification uses it.

## Views

`kadri views opamp2s` writes what a user of the block needs besides its GDS and netlist,
for each kit into views/opamp2s/KIT/: an xschem symbol with the six ports in the
subcircuit's order, the LEF abstract written by Magic from the built layout (pins on the
labelled metal, every other metal shape as an obstruction), and a Verilog-A model with its
parameters. The datasheets (doc/datasheet_opamp2s_sky130.md and
doc/datasheet_opamp2s_sg13g2.md) quote the specification table of the last sign-off run and
add the figures that no row judges, the plots and the model's own check.

The model is fitted to the extracted netlist at tt. Its loop gain has the DC gain, two
poles and a zero. The unity-gain frequency and the phase margin of the loop bench are met
exactly, and the zero is the one, of those tried from fu to 100 fu in either half plane,
that brings the response nearest the measured one from fu/10 to 2 fu. On both kits the
best zero lies in the right half plane near 4.5 fu, where it stands in for the phase that
the poles above the second add beyond the unity-gain frequency (the measured phase falls
to -180 deg near 4 fu, which two poles and a left-half-plane zero cannot follow). The
first stage's current is limited separately for each sense, and these limits are scaled
until the model's own slew bench reads the measured rates within 0.5%. In the loop, dc,
openloop and slew benches at tt the model then reads every figure within 0.2% or 0.2 deg
of the transistor level (views/opamp2s/KIT/model_check.csv), where the tests allow 1 dB,
10%, 5 deg and 5%.

## Where the figures come from

The predicted tables are copied from the output of `kadri size` (also kept in the notes of
each design file), and the simulated figures from `build/signoff/NAME/spec/values.csv` of
the sign-off runs named above. tests/test_design_review.py repeats the comparisons of the
design review (R1 to R6) on both kits on the schematic, with the predictions made without
wiring, on every CI run, and the crossings comparisons of the CMRR and the window's top
edge. The crossings' own figures are in the crossings study. tests/test_post_layout.py makes
the loop comparison on the extracted netlist of each kit with the design's wiring.
