# Resizing the ihp-sg13g2 op-amp for its wiring

The ihp-sg13g2 design was sized again with wiring in its loop model, so that it keeps its
rows once it is drawn. This page keeps every design point that was tried, with its worst
predicted figures and the target that gave way. No point met every sizing target together.

Attempts 0 to 10 were made before the block had a floorplan, with a provisional table of
wiring (below, kept as `tests/cases/wiring/provisional.toml`) taken from the sky130 layout's
first figures and set higher for the longer ihp-sg13g2 routes. That table proved about four
times too heavy on out1. Attempts 11 to 13 use the estimate of the block's own floorplan
(`python -m kadri.blocks.opamp2s.wiring --estimate`) and then the wiring of its extracted
layout. The committed design is attempt 13.

| Node or pair | tail | n1 | out1 | cz | OUT | tail-out1 | n1-out1 | out1-cz | out1-OUT |
|---|---|---|---|---|---|---|---|---|---|
| Provisional wiring (fF) | 300 | 250 | 500 | 20 | 400 | 40 | 40 | 70 | 30 |

## How the points were judged

Every figure is a prediction of the sizing code: the operating point of the sized schematic
in ngspice at each corner, the loop model with the wiring above, and Cc and Rz chosen by
`Sizer.tune_compensation` within one plate of at most 30 um. Attempts 0 and 10 were judged at
all 5 locked corners and 34 crossings. Attempts 1 to 9 were run from a throw-away script
that calls the same functions at 13 to 16 of them (the locked corners, both reference
crossings, the hot crossings at low supply with typical and low passives, and the cold
crossings at low supply of ss and sf), which hold every worst case of attempts 0 and 10. In
attempts 3 to 9 the driver's fingers were set so that out1 sits on n1 at tt, as the sizing
now does. The targets are those of the sizing: at least 65 deg, 12 MHz, 63 dB and 66 dB of
CMRR, and at most 95 uA, 0.5 mV of systematic offset and 1.4 mV of offset sigma.

Fingers are 2 um wide, lengths are in um, and the split is M8:M5:M7 in units.

## Attempt 0: the design of main

| Pair | Load | Driver | Bias unit | Split | Cc side | vcm |
|---|---|---|---|---|---|---|
| 24 x 4 | 64 x 0.5 | 307 x 0.5 | 26 x 8 | 1:5:12 | 30 um | 0.74 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 39.7 deg (ff_cold_ref_high) | 11.34 MHz (ss_hot_ref_low) | 61.8 dB (ff_hot_low) | 65.7 dB (ff_hot_low) | 107.0 uA (ff_hot_low) |

Cc is taken as one plate here, in place of the two of main. The phase margin gave way
first. At tt out1 carries 2.04 pF, 1.68 pF of it the gate of M6, which runs at gm/ID 26,
so the output pole sits at only 30 MHz against a unity-gain frequency of 19 MHz. The
bias row is 234 units of 8.89 um, about 2,080 um wide. M7 runs 18 to 21% above 12 units,
which puts the current over the target.

## Attempt 1: a quarter of the load and driver, bias unit 4 x 4

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 24 x 4 | 16 x 0.5 | 77 x 0.5 | 4 x 4 | 1:5:12 | 0.74 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 43.5 deg (ff_cold_ref_high) | 12.54 MHz (ss_hot_ref_low) | 59.0 dB (ss_hot) | 65.2 dB (ff_hot_low) | 100.2 uA (ff_cold) |

out1 falls to 1.09 pF, but the output pole, gm6 Cc/(C1 C2 + Cc (C1 + C2)), is still only
48 MHz at ff_cold_ref_high against a unity-gain frequency of 35 MHz there. The gain gave
way as well, because the sink at 4 um has twice the gds/ID of one at 8 um.

## Attempt 2: pair 24 x 2, bias unit 2 x 8

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 24 x 2 | 16 x 0.5 | 77 x 0.5 | 2 x 8 | 1:5:12 | 0.74 V |

| Cc against the 30 um plate | 0.8 | 1.0 | 1.25 | 1.5 | 2.0 |
|---|---|---|---|---|---|
| least PM (deg) | 38.9 | 48.4 | 58.3 | 66.2 | 76.8 |
| least UGB (MHz) | 16.22 | 14.07 | 12.28 | 10.71 | 8.65 |

With Rz at its best for each Cc, 65 deg needs half as much Cc again as one plate holds, and
the unity-gain frequency at ss_hot_ref_low is then 10.7 MHz. This bias unit (VDSAT 0.23 V
at tt, 0.31 V at ss_hot) is the widest that fits a 150 um row at 8 um. In attempt 10 it
keeps the mirror error of M7 at 3 to 6%.

## Attempt 3: driver at 0.25 um

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 24 x 2 | 16 x 0.5 | 62 x 0.25 | 2 x 8 | 1:5:12 | 0.74 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 56.8 deg (ff_cold_ref_high) | 14.87 MHz (ss_hot_ref_low) | 57.6 dB (ss_hot) | 60.4 dB (ff_hot_low) | 93.5 uA (ff_cold) |

The short driver takes most of its gate charge off out1 (237 fF at tt against about 540 fF
for 77 x 0.5), and the phase margin rises by about 8 deg. The gain gave way: at ss_hot the
driver at 0.25 um has a gds/ID of 0.29 V^-1, and the pair keeps only 0.25 V across it, where
its gds/ID is 0.81 V^-1 (stage gains 24.6 and 32.9 dB). The systematic offset also missed
(0.63 mV at ff_hot_low). With a bias unit of 4 x 4 (VDSAT 0.20 V at ss_hot) the same
point reads 57.8 deg, 15.17 MHz and only 56.7 dB, because M7 at 4 um costs more gain than
the pair wins.

## Attempt 4: gain first

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 24 x 4 | 32 x 1 | 102 x 0.5 | 2 x 8 | 1:5:12 | 0.70 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 40.4 deg (ff_cold_ref_high) | 11.69 MHz (ss_hot_ref_low) | 64.7 dB (fs_hot_low) | 66.0 dB (ss_hot) | 92.9 uA (ff_cold) |

Long devices everywhere give the gain (27.4 and 37.3 dB at ss_hot) and lose the phase
margin. Loads of 16 x 1 and 16 x 0.5 with the pair of 4 um read 62.7 and 63.6 dB at 39.7
and 43.3 deg.

## Attempt 5: split 1:4:13, driver at 0.35 um

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 24 x 4 | 16 x 0.5 | 92 x 0.35 | 2 x 8 | 1:4:13 | 0.66 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 55.0 deg (ff_cold_ref_high) | 10.91 MHz (ss_hot_ref_low) | 63.1 dB (ff_hot_low) | 65.4 dB (ff_hot_low) | 92.7 uA (ff_cold) |

A fifth less tail current and a twelfth more in the second stage raise gm6/gm1 by about a
third. The unity-gain frequency at ss_hot_ref_low gave way, since the pair's gm falls with
the tail.

## Attempt 6: split 1:4:13, driver at 0.25 um

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 24 x 4 | 16 x 0.5 | 84 x 0.25 | 2 x 8 | 1:4:13 | 0.66 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 58.2 deg (ff_hot_low_rclow) | 11.06 MHz (ss_hot_ref_low) | 61.1 dB (ff_hot_low) | 62.4 dB (ff_hot_low) | 92.7 uA (ff_cold) |

## Attempt 7: pair 20 x 4, driver at 0.3 um

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 20 x 4 | 24 x 0.5 | 133 x 0.3 | 2 x 8 | 1:4:13 | 0.66 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 60.1 deg (ff_hot_low_rclow) | 10.39 MHz (ss_hot_ref_low) | 63.4 dB (ff_hot_low) | 64.7 dB (ff_hot_low) | 92.6 uA (ff_cold) |

With a load of 16 x 0.5 (driver 87 x 0.3) it reads 60.2 deg, 10.61 MHz, 62.3 dB and 64.4 dB.

## Attempt 8: pair 24 x 3

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 24 x 3 | 24 x 0.5 | 133 x 0.3 | 2 x 8 | 1:4:13 | 0.66 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 60.0 deg (ff_cold_ref_high) | 11.60 MHz (ss_hot_ref_low) | 62.9 dB (ff_hot_low) | 63.9 dB (ff_hot_low) | 92.7 uA (ff_cold) |

This is the best balance found, 1.2 MHz above attempt 10 at the same phase margin. The
operating-point tables hold no 3 um length, so the search cannot reach it. A driver of
0.35 um (139 fingers) gives 58.5 deg, 11.44 MHz, 63.8 dB and 65.3 dB.

## Attempt 9: the search's pair, fixed common mode

| Pair | Load | Driver | Bias unit | Split | vcm |
|---|---|---|---|---|---|
| 16 x 4 | 24 x 0.5 | 134 x 0.3 | 2 x 8 | 1:4:13 | 0.68 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 61.2 deg (ff_cold_ref_high) | 10.48 MHz (ss_hot_ref_low) | 63.1 dB (ff_hot_low) | 64.7 dB (ff_hot_low) | 92.9 uA (ff_cold) |

## Attempt 10: `kadri size` with the provisional table

`kadri size opamp2s --kit ihp-sg13g2 --vdd 1.2 --cl 2p --wiring` with the provisional
table searched the tables (pair 16, 20 or 24 fingers of 4 um,
load 16, 24 or 32 of 0.5 um, bias 8 um), placed the driver at 0.3 um and refined the design
in one round at every locked corner and crossing. It took 187 s and, writing the design
file, 200 s, each on 3 cores, and both runs wrote the same design.

| Pair | Load | Driver | Bias unit | Split | Cc side | Rz | vcm |
|---|---|---|---|---|---|---|---|
| 16 x 4 | 24 x 0.5 | 133 x 0.3 | 2 x 8 | 1:4:13 | 29.11 um | 7.50 um | 0.74 V |

| Target | Worst figure | Where | Met |
|---|---|---|---|
| PM at least 65 deg | 61.0 deg | ff_hot_low_rclow | no |
| UGB at least 12 MHz | 10.30 MHz (12.38 MHz at ss_hot) | ss_hot_ref_low | no |
| gain at least 63 dB | 62.1 dB | ff_hot_low | no |
| CMRR at least 66 dB | 65.0 dB | ff_hot_low | no |
| current at most 95 uA (114 uA with the reference high) | 93.6 uA (111.7 uA) | ff_cold (ff_cold_ref_high) | yes |
| systematic offset at most 0.5 mV | 0.32 mV | ff_hot_low | yes |
| offset sigma at most 1.4 mV | 1.06 mV | ss_hot | yes |
| VDS - VDSAT at least 50 mV | 84 mV (M4) | ff_hot_low | yes |

Every limit of the specification holds in these predictions with the wiring (60 deg,
10 MHz, 60 dB and 60 dB of CMRR), with 1.0 deg, 0.30 MHz, 2.1 dB and 5.0 dB to spare.

| Group | Widest row | Rows |
|---|---|---|
| pair | 58.7 um | 4 |
| load | 22.2 um | 4 |
| bias mirror | 115.6 um | 4 |
| driver | 45.2 um | 4 |

The widths count two dummies at each row end on a pitch of L + 0.89 um.

## Attempt 11: the floorplan's own wiring, one plate

The block was then drawn from attempt 10 and its wiring estimated from the floorplan
(area, perimeter and overlaps of every wire, and the side walls between wires of one metal,
times the coefficients of the kit's Magic extraction rules). out1 came to 117 fF against the
provisional 500 fF, and OUT to 394 fF. `kadri size` with that estimate (97 s on 8 cores)
chose a wider pair and a narrower load and driver, and put Cc at the largest single plate:

| Pair | Load | Driver | Bias unit | Split | Cc | Rz | vcm |
|---|---|---|---|---|---|---|---|
| 24 x 4 | 16 x 0.5 | 87 x 0.3 | 2 x 8 | 1:4:13 | 1 x 29.78 um | 6.69 um | 0.705 V |

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 60.8 deg (ff_hot_low_rclow) | 11.99 MHz (ss_hot_ref_low) | 61.6 dB (ff_hot_low) | 64.6 dB (ff_hot_low) | 93.3 uA (ff_cold) |

Cc stood at the edge of its one plate, so the balance of phase margin against unity-gain
frequency could not move further towards phase margin.

## Attempt 12: two plates

The layout was taught to draw Cc as two abutted plates, and the sizing may take two on
this kit. With the same estimate `kadri size` chose two plates of 21.85 um (1.44 pF at tt)
and kept every transistor of attempt 11:

| PM | UGB | Gain | CMRR | Current |
|---|---|---|---|---|
| 63.9 deg (ff_hot_low_rclow) | 11.28 MHz (ss_hot_ref_low) | 61.6 dB (ff_hot_low) | 64.6 dB (ff_hot_low) | 93.3 uA (ff_cold) |

The estimate of this design's own floorplan (`doc/study/opamp2s_sg13g2_floorplan_wiring.toml`)
sized it again to the same transistors and plates, with Rz 6.56 um in place of 6.69 um,
and that design sized once more gave itself back, so the estimate and the sizing agree.
This is the design point of the floorplan estimate (commit fab64ae).

## Attempt 13: the layout's own wiring (committed)

The design of attempt 12 was drawn, `signoff extract signoff/opamp2s_sg13g2.toml` wrote its
netlist, and `kadri size ... --wiring build/extracted/opamp2s.spice --start
designs/opamp2s_sg13g2.toml` refined it (Cc two plates of 21.45 um, Rz 7.21 um). Drawn and
extracted again, the refinement returned the same design, so it carries the wiring of its
own layout. Its predictions with that wiring:

| Target | Worst figure | Where | Met |
|---|---|---|---|
| PM at least 65 deg | 64.6 deg (67.5 at ff_cold) | ff_hot_low_rclow | no |
| UGB at least 12 MHz | 11.83 MHz (14.40 at ss_hot) | ss_hot_ref_low | no |
| gain at least 63 dB | 61.6 dB (61.7 at ss_hot) | ff_hot_low | no |
| CMRR at least 66 dB | 64.6 dB (66.8 at ss_hot) | ff_hot_low | no |
| current at most 95 uA | 93.3 uA | ff_cold | yes |
| systematic offset at most 0.5 mV | 0.32 mV | ff_hot_low | yes |
| offset sigma at most 1.4 mV | 1.02 mV | ss_hot | yes |
| VDS - VDSAT at least 50 mV | 102 mV (M4) | ff_hot_low | yes |

On the extracted netlist the benches read 66.8 deg at ff_cold, 64.8 deg at
ff_hot_low_rclow, 14.83 MHz at ss_hot and 12.11 MHz at ss_hot_ref_low, so the phase
margin at ff_cold and the unity-gain frequency with the reference low meet their targets
there, and the phase margin hot at low supply with low passives misses by 0.2 deg
(doc/opamp2s.md, "Figures after extraction").

## Why no point meets every target

The unity-gain frequency and the output pole move together over the corners, and the
wiring sets how far apart they can be. From ss_hot_ref_low to ff_cold_ref_high the loop
unity-gain frequency of attempt 10 goes from 10.3 to 32.3 MHz. The tail current goes from
16.0 to 24.0 uA, the pair's gm/ID from 13.7 to 20.5 and Cc from 1.40 to 1.15 pF. gm6 moves
in step (1.05 to 2.32 mS), so the phase margin rests on Cc against C1 and C2 and on the
share of the current in the second stage. out1 carries 0.94 to 1.02 pF, of which 500 fF is
wiring and most of the rest the gate of M6 (490 to 580 fF with its overlaps), and OUT
2.52 to 2.55 pF. The output pole, gm6 Cc/(C1 C2 + Cc (C1 + C2)), then sits at only 2.5
times the unity-gain frequency at ff_hot_low_rclow (35.5 against 14.2 MHz), and the
mirror pole (about 54 MHz there) adds its own lag. Cc cannot grow past the one 30 um plate, so the pair's gm is what trades
phase margin for unity-gain frequency: each 10% less gm1 buys about 3 deg. Reaching 65 deg
this way takes the unity-gain frequency at ss_hot_ref_low to about 9 MHz, under the
specification's 10 MHz.

The gain gives way hot at low supply. At 1.08 V the bias unit that fits a 150 um row
(2 fingers at 8 um, VDSAT 0.30 V at 125 C) holds the tail at 0.42 to 0.49 V, and the load
takes 0.24 to 0.34 V, so the pair keeps 0.32 to 0.35 V with a gds/ID of 0.43 to 0.50 V^-1
and gives 26.1 to 26.8 dB. The driver at 0.3 um has a gds/ID of 0.20 V^-1 against 0.095
V^-1 for the sink, which leaves 35.8 to 36.1 dB in the second stage. A driver of 0.35 um
in place of 0.25 um gives about 2 dB and costs about 3 deg (attempts 5 and 6). The CMRR
(65.0 dB) is lost at ff_hot_low, where the load keeps only 84 mV above its VDSAT and the
tail unit runs in strong inversion.

With the wiring of the drawn block the picture is milder than the provisional table made
it. out1 carries about 160 fF in all, not 0.6 pF, and a second plate lets Cc grow, so the
phase margin and the unity-gain frequency come within a fraction of their targets
together (attempt 13). The gain does not. It is set by the operating point of the pair and
the sink at 1.08 V, which the wiring does not touch: 61.5 to 61.7 dB hot at low supply
in every attempt from 11 on, against the 63 dB target and the 60 dB limit. The CMRR
misses with it at ff_hot_low (64.3 dB on the extracted netlist, 66.5 dB at ss_hot). So the
gain target gave way first, for the reason above, and the committed design is the one the
sizing's own balance of phase margin against unity-gain frequency picks (each over its
floor of 60 deg and 10 MHz). A pair of 3 um (attempt 8) would keep more unity-gain
frequency at the same phase margin once the tables hold that length, and a longer sink
would need a wider bias row than the 150 um the block allows. The targets in
`kadri/blocks/opamp2s/sizing.py` are unchanged, apart from the current, which is held at
95 uA on this kit so that the reference 20% high stays under 120 uA.
