# Matched primitives

A primitive is a group of matched transistors built from one unit device, the kit
generator's single finger at the kit's unit width (0.5 um on sky130, 2 um on ihp-sg13g2)
and the requested length. A device of width W is W divided by the unit width such units
in parallel, so every device of every group sees the same finger geometry and the models
are only ever asked for one width. The kit generator (`magic::gencell`) draws the unit
once, and our placer puts instances of it on a fixed pitch (diffusion width plus 0.27 um
on sky130, 0.21 um on ihp-sg13g2), adds the dummies, wires the terminals and closes a
guard ring round the group.

The same description draws on both kits. Everything that differs lives in the kit
module: the unit's shape as the generator draws it, the spacings, the Magic layer names
and the GDS layers that the checks read. On ihp-sg13g2 the generators are called with
`viasrc 0 viadrn 0 viagate 0`, so the unit carries no via stack of its own and our
straps land on its bare Metal1, as they land on the sky130 unit's met1. The kit's Magic
generators drew every case we asked for, so the KLayout path through the SG13_dev PCells
was not needed and is not built.

## Placement

| Primitive | Placement | Devices and nets |
|---|---|---|
| pair | one row from a pattern (ABBA by default, also ABAB and AABB), or two rows with `--centroid` | A: DA, GA, S. B: DB, GB, S |
| mirror | one row (spread, or a pattern) or two rows with `--centroid` | A, B, C...: drains DA, DB, DC..., shared G and S |
| bjt-array | a square grid, common centroid, inside one or more rings of dummy units | A, B, C...: emitters EA, EB, EC..., shared base B and collector C |

In two rows the lower row is spread with the smallest devices in the middle and the upper
row is its point image, so every device's centroid sits on the array centre. A device
count that is odd cannot be split that way, so every count is doubled and the generator
says so (1:1:4 is drawn as 2:2:8, and the default name follows the drawn width).

Units in the right half of a row are mirrored left to right, so every device has as many
fingers with the source on the left as on the right. Dummies are full units at both ends
of every row. Their source, drain and gate strips are covered by one first-metal block
that is bridged to the guard ring, so LVS drops them as shorted devices.

## Wiring

Units of device A face up (gate contact and wiring above the row), units of device B face
down, and further devices alternate. Each side of a row has a first-metal gate line fed by
short stubs from the gate contacts, and a set of third-metal tracks, one per net in a
fixed slot order (the drains of A and B in slot 0 on opposite sides, then the other
drains, then the source). Every source and drain strip is lifted by a via1 to a
second-metal strap that runs straight out to its track. A and B therefore get mirrored
copies of the same wiring, with equal length and the same vias on every net, which
tests/test_array.py checks on the placer's shape list.

A net that ends up in more than one track or gate line is joined by a vertical
second-metal spine on the left of the array, and its port label sits half way up that
spine, so the pieces above and below see equal wiring to the port. Nets in one piece are
labelled on their track. The rail (VSS for nfet groups, VDD for pfet groups) is labelled
on the ring.

The port position matters once wire resistance is extracted. In a first version every
port sat on the lowest piece of its net, and the nfet pair showed 0.11 mV of systematic
offset at every corner, a 10 uA source current through the spine and its vias. Moving the
label to the middle of the spine brought it to 0.26 uV (both from `signoff sim
signoff/prims_sky130.toml pair_n --samples 0`, with `parasitics = "rc"`, on 2026-12-25).

## Guard ring

A ring of substrate taps (p+ to VSS) round nfet groups, or of n-well taps (n+ to VDD)
inside one n-well round pfet groups, with local interconnect and first metal all the way
round. The ring encloses the tracks and spines as well as the units.
ihp-sg13g2 has no local interconnect, so its ring is Activ with contacts straight to
Metal1, and the n-well reaches 0.24 um past an n-tap ring (NW.e).

The contacts of the ring (licon and mcon on sky130, Cont on ihp-sg13g2) are drawn as
pieces 0.5 um long, one at each end of every side and the rest evenly between, at most
10 um apart on a substrate ring and 4 um apart on an n-well ring. Between two pieces the
ring's own diffusion then adds less resistance than one square of the well it ties
(p+ 197 ohm/sq against 4.4 kohm/sq of substrate, n+ 120 ohm/sq against 950 ohm/sq of
n-well, in the sky130 extraction rules). A ring carries no current, but Magic's extraction
makes every contact cut a node, and a ring contacted all the way round gave most of the
resistors of the extracted op-amp (CI time, "The extracted supply mesh").

## Reference cells

`make` draws these into `build/prims/sky130/`, and signoff/prims_sky130.toml signs them
off. The areas are the extracted cell areas from the same run.

| Cell | Command | Area (um2) |
|---|---|---|
| kp_pair_n | `kadri gen pair --kit sky130 --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2 --guard` | 333.5 |
| kp_pair_p | the same in pfet_01v8 | 342.7 |
| kp_mirror_n | `kadri gen mirror --kit sky130 --dev nfet_01v8 --ratio 1:1:4 --centroid` | 453.4 |
| kp_mirror_p | the same in pfet_01v8 | 462.8 |
| kp_pair_n_lmin | nfet_01v8, w 2, l 0.15, ABBA, one dummy | 115.6 |
| kp_pair_p_lmin_cc | pfet_01v8, w 2, l 0.15, two-row centroid | 225.3 |
| kp_pnp_1_8 | `kadri gen bjt-array --kit sky130 --dev pnp_05v5 --ratio 1:8` | 1306.6 |

The ihp-sg13g2 counterparts have the same names and dummy counts. `make` draws them into
`build/prims/sg13g2/`, and signoff/prims_sg13g2.toml signs them off. Widths are whole
2 um fingers, so the pairs hold four fingers a side and the minimum-length ones two. The
areas are from the `signoff run signoff/prims_sg13g2.toml` of 2026-12-25 named under
"Sign-off figures", and each cell took 0.3 to 0.5 s to draw.

| Cell | Command | Area (um2) |
|---|---|---|
| kp_pair_n | `kadri gen pair --kit ihp-sg13g2 --dev sg13_lv_nmos --w 8 --l 1 --fingers 4 --pattern ABBA --dummies 2 --guard` | 251.6 |
| kp_pair_p | the same in sg13_lv_pmos | 267.0 |
| kp_mirror_n | `kadri gen mirror --kit ihp-sg13g2 --dev sg13_lv_nmos --ratio 1:1:4 --centroid` | 529.9 |
| kp_mirror_p | `kadri gen mirror --kit ihp-sg13g2 --dev sg13_lv_pmos --ratio 1:1:4 --centroid` | 549.6 |
| kp_pair_n_lmin | sg13_lv_nmos, w 4, l 0.13, ABBA, one dummy | 96.6 |
| kp_pair_p_lmin_cc | sg13_lv_pmos, w 4, l 0.13, two-row centroid | 239.4 |
| kp_pnp_1_8 | `kadri gen bjt-array --kit ihp-sg13g2 --dev pnpMPA --ratio 1:8` | 741.9 |

kp_pair_n_lmin was first drawn ABAB. The centroid check measured its A and B centroids
1000 nm apart, one unit pitch at l = 0.15 um, because ABAB is interdigitated but not
common-centroid. It is now drawn ABBA, which puts them on one point and took its
systematic offset from -1.2 uV to -0.30 uV. ABAB and AABB stay available as patterns, and
the check fails them as it should.

## Bipolar array

The unit is the kit's only drawn form of the vertical pnp, sky130_fd_pr__pnp_05v5_W3p40L3p40
(a 3.4 x 3.4 um emitter in an n-well base, inside its own p+ collector ring). The kit
generator places it as a fixed cell, and our code places the units, draws the dummies,
the wiring and the guard ring. Units abut at a pitch of 6.44 um, so neighbouring
collector rings merge into one substrate mesh.

The core is the smallest square in which every device is point-symmetric about the
centre, with the smallest device nearest the centre. A device with an odd number of units
must hold the centre, so when two devices are odd every count is doubled, and spare
places in the core are drawn as dummies. The generator reports both in its notes. Ratio
1:8 gives a 3 x 3 core with A in the middle, and one ring of dummies makes it 5 x 5.

| Ratio | Core | Notes |
|---|---|---|
| 1:8 | 3 x 3, A in the centre | none |
| 1:24 | 5 x 5, A in the centre | none |
| 1:4 | 3 x 3, B on the four sides, dummies in the corners | 4 spare places |
| 1:1 | 2 x 2, each device on one diagonal | doubled to 2:2 |
| 1:3 | 3 x 3, dummy in the centre | doubled to 2:6 |

Every active unit gets a via1 on its emitter pad and a met2 strap up to the met3 track of
its device, one track per device in each row of units. The bottom side of each active
base ring gets met1 and contacts, and is taken the same way to a base track in the same
row. Pieces of one net in several rows are joined by a met2 spine left of the array, with
the port label on the spine. A dummy has its emitter, base and collector tied together in
li, and the collector mesh is tied in li to the guard ring on all four sides. The guard
ring is a substrate tap ring like that of an nfet group, 0.75 um clear of the units,
because their p+ implant reaches the cell edge and psdm.1 asks for 0.38 um. The array wires
at most four devices.

The bench forces 1 uA into each emitter, with base and collector grounded, and prints
VEA - VEB against kT/q ln 8 at the corner's temperature. At that current the kit model
alone sits 1.12 to 1.32% above kT/q ln 8 over the five corners, so the 2% row has room
while a wrong unit count, a wrong ratio or a unit left off the wiring would break it (with
one of the eight B units lost, kT/q ln 7 falls 6.4% short of kT/q ln 8). By a hand
estimate at tt, about 0.7% of the excess comes from the model's reverse Early voltage of
4.3 V, which acts on the 54 mV difference of the two VBE, 0.26% from the base current
(the collector currents of the two devices differ by that much more than 8), and 0.09%
from its emission coefficient of 1.0009. At 2 uA the hot corner rises to 1.43%, and at
10 uA the error is 1.8 to 2.5%. We found these figures with a deck of our own that places
the model directly (tt, ss at 125 C and ff at -40 C, 0.1 to 20 uA), and its tt figure at
1 uA, 1.1866%, equals the one signoff measured on the extracted cell.

### On ihp-sg13g2

The unit is the kit's pnpMPA at its generator's default emitter of 2.0 x 0.7 um, inside
an n-well base on nBuLay and its own p+ collector ring. The cell is not square, so units
abut at 5.39 um in x and 4.09 um in y, where neighbouring collector rings coincide. A
square emitter is not an option, because Magic reads a pnp back from GDS only where its
nBuLay is at most 2.28 um wide, and the generator draws that layer 1.12 um wider than the
emitter, whose minimum width is 2.0 um. The 1:8 array with one ring of dummies is
27.3 x 20.8 um of units, 31.76 x 23.36 um with its wiring and guard ring.

The dummies are tied differently from sky130. The n-well bases of abutting units sit
1.75 to 2.27 um apart, and NW.b1, NBL.c and NBL.d ask 1.8, 3.2 and 2.2 um between wells of
different nets, so every base must be on one net. A dummy therefore has its emitter tied
to its own base, and its base is wired to B like that of an active unit. LVS keeps these
devices, so the ihp-sg13g2 netlist lists them too (`XDUMMY_1 C B B pnpMPA a=1.4p p=5.4u`),
and they carry no current. The netlist gives every unit the emitter area and perimeter
that the kit's LVS compares.

The model sits 1.5% above kT/q ln 8 at low current, which is its emission coefficient of
1.015, and further above as the current grows. With `signoff sim ... pnp --samples 0` on
a copy of signoff/prims_sg13g2.toml without its faults, the extracted cell at the five
corners, and the current of the rendered bench edited for each run, the error was 1.81 to 2.04% at 1 uA per emitter, 1.66 to 1.78% at 0.5 uA,
1.57 to 1.61% at 0.2 uA and 1.54 to 1.56% at 0.1 uA, the highest always at ff_cold. The
bench runs at 0.2 uA, which is 0.14 uA/um2 of emitter against 0.09 uA/um2 on sky130.
The kit's models hold no mismatch for pnpMPA (its mismatch library gives the same model
as the typical one), so the stretch row pnp_ratio reads the same value in every sample
and signoff reports it as not measured.

## Layout checks

`kadri check GDS [--cell NAME] [--dummies N]` judges the drawn layout of a matched group
and needs nothing but the GDS and its labels. It flattens the cell, keeps only the cell's
own labels, and builds the netlist with KLayout's LayoutToNetlist and its MOS4 and BJT3
device extractors, so a unit is a gate (poly over diffusion) or an emitter (p+ diffusion in
an n-well inside the kit's pnp marker). Each terminal of each unit is traced through
contacts and metal to its labelled port. Units of one kind (nmos, pmos or pnp) form one
group. `make check-layout` runs the three checks on every reference cell, each with the
dummy count it was drawn with.

| Check | What it judges | Limit |
|---|---|---|
| centroid | Units are sorted into devices by their drain nets (MOS) or emitter net (pnp), never by the gate, which all units of a mirror share. The area centroid of every device must meet every other's. | one grid step, 5 nm |
| dummies | Counted from each end of every row, and of every column in a bipolar array, a dummy being a unit whose terminals are all on its body (MOS) or collector (pnp) net. | the requested count on each end |
| ring | The tap layer, less the taps inside bipolar units, must be one closed loop with one hole, holding every diffusion of the cell. | none |

The centroid check fails as well when a unit terminal reaches no port, when a port reaches
no unit, when two ports are one net or one port is on two nets, when a label sits on no
metal of its layer, and when a group has fewer than two devices. Only the labels of the
judged cell count. A cell that holds the group one level down fails with a hint to name
the group's cell with `--cell`. Rows follow the direction the units line up in, so a cell
turned by 90 degrees is judged as drawn. The taps of a bipolar unit are those within two
grid steps of its pnp marker, because the kit's collector ring reaches 5 nm past the
marker. Any other tap, even one that touches the units, counts against the ring.

ihp-sg13g2 has one Activ layer for diffusions and taps, so the checks read a tap as Activ
under pSD outside an n-well or Activ without pSD inside one, and a diffusion as any other
Activ. Its pnpMPA has no marker of its own, so the checks take the unit's nBuLay, which
covers the emitter and base, and count as the unit's own the taps within 1.32 um of it,
because the collector ring's outer edge lies 1.31 um beyond it. A pnp counts as a dummy
when its emitter is on its base net, which holds for the dummies of both kits.

Every check prints one line per cell with its figure. `kadri check` runs all three,
prints a FAIL line for each broken rule, and exits with 1 when one has failed. A GDS that
is missing, empty or unreadable fails, and so does poly over diffusion that makes no
transistor, because a unit the extractor drops would escape every check.

These are the figures of every reference cell from `make check-layout` on 2026-12-25.
The dummy counts are those at the left and right end of each row, bottom row first.

| Cell | Centroid, worst distance | Dummies per row end | Ring |
|---|---|---|---|
| kp_pair_n | 0.0 nm (DA, DB) | 2/2, 2 required | 1 loop, 1 hole, 20 diffusions inside |
| kp_pair_p | 0.0 nm (DA, DB) | 2/2, 2 required | 1 loop, 1 hole, 20 diffusions inside |
| kp_mirror_n | 0.0 nm (DA, DB, DC) | 2/2 2/2, 2 required | 1 loop, 1 hole, 20 diffusions inside |
| kp_mirror_p | 0.0 nm (DA, DB, DC) | 2/2 2/2, 2 required | 1 loop, 1 hole, 20 diffusions inside |
| kp_pair_n_lmin | 0.0 nm (DA, DB) | 1/1, 1 required | 1 loop, 1 hole, 10 diffusions inside |
| kp_pair_p_lmin_cc | 0.0 nm (DA, DB) | 2/2 2/2, 2 required | 1 loop, 1 hole, 16 diffusions inside |
| kp_pnp_1_8 | 0.0 nm (EA, EB) | rows 5/5 1/1 1/1 1/1 5/5 and columns the same, 1 required | 1 loop, 1 hole, 25 diffusions inside with 26 tap shapes of the bipolar units |

The 26 unit tap shapes of kp_pnp_1_8 are the 25 base rings and the merged collector mesh.
As a hand check, the AABB pair of the pair_aabb fault (8 + 8 units of
kp_pair_n) has A in columns 0 1 4 5 8 9 12 13 and B in columns 2 3 6 7 10 11 14 15, whose
means are two pitches apart, 2 x 1.85 um = 3.700 um. The check reports 3700.0 nm
(tests/test_checks.py runs both this case and the ABAB one).

Two faults of signoff/prims_sky130.toml prove that the checks bite on the reference
cells. pair_aabb draws kp_pair_n AABB, and ring_side leaves the top side out of every ring
drawn by the engine. `make check-layout` must fail on the centroid and on the ring.

The ihp-sg13g2 cells give these figures from `make check-layout-sg13g2` on 2026-12-25.

| Cell | Centroid, worst distance | Dummies per row end | Ring |
|---|---|---|---|
| kp_pair_n | 0.0 nm (DA, DB) | 2/2, 2 required | 1 loop, 1 hole, 12 diffusions inside |
| kp_pair_p | 0.0 nm (DA, DB) | 2/2, 2 required | 1 loop, 1 hole, 12 diffusions inside |
| kp_mirror_n | 0.0 nm (DA, DB, DC) | 2/2 2/2, 2 required | 1 loop, 1 hole, 20 diffusions inside |
| kp_mirror_p | 0.0 nm (DA, DB, DC) | 2/2 2/2, 2 required | 1 loop, 1 hole, 20 diffusions inside |
| kp_pair_n_lmin | 0.0 nm (DA, DB) | 1/1, 1 required | 1 loop, 1 hole, 6 diffusions inside |
| kp_pair_p_lmin_cc | 0.0 nm (DA, DB) | 2/2 2/2, 2 required | 1 loop, 1 hole, 12 diffusions inside |
| kp_pnp_1_8 | 0.0 nm (EA, EB) | rows 5/5 1/1 1/1 1/1 5/5 and columns the same, 1 required | 1 loop, 1 hole, 25 diffusions inside with 26 tap shapes of the bipolar units |

The AABB pair on ihp-sg13g2 reports 3780 nm, two pitches of 1.89 um, and the ABAB one
1020 nm, one pitch at l = 0.13 um (tests/test_checks.py). signoff/prims_sg13g2.toml has its
own pair_aabb and ring_side faults, which run `make check-layout-sg13g2`. Its pair_aabb
patch draws the ihp-sg13g2 kp_pair_n AABB, and ring_side is the same engine patch as on
sky130.

## Kit rules measured on ihp-sg13g2

Two rules of the ihp-sg13g2 rule set are measured by a script of our own,
`python -m kadri.checks.ihp_rules GDS [--cell NAME]`, on every ihp-sg13g2 layout that
`make check-layout-sg13g2` judges. It adds to the kit's deck, which signoff runs whole,
and replaces nothing. It reads the flattened cell with `klayout.db`, measures in 1 nm
database units, prints the worst figure of each rule, and exits 1 on a violation and 2
on a GDS or cell that cannot be read.

| Rule | What is measured | Limit |
|---|---|---|
| LU.b | the greatest distance from any point of an N+ Activ area outside an n-well (Activ without pSD) to its nearest substrate tie (Activ under pSD outside an n-well) | 20 um |
| M1.e | Metal1 spacing beside a line wider than 0.3 um over a parallel run above 1 um | 0.22 um |
| M1.f, M2.f to M5.f | spacing beside a line wider than 10 um over a run above 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 spacing beside a line wider than 0.39 um over a run above 1 um | 0.24 um |
| TM2.bR | TopMetal2 spacing beside a line wider than 5 um over a run above 50 um | 5 um |

Wide parts of a line are found by shrinking and regrowing it by half the width, so a line
of exactly the width is not wide. A rule with nothing to judge says so on its line, and a
cell with N+ Activ but no tie fails LU.b. The kit's deck judges LU.b only for an N+ area
with no tie within 20 um of any part of it, while the script judges every point, so it is
the stricter of the two. Run with `klayout -b` on small test layouts, the deck's M1.e and
M2.e flagged a wide line beside a narrow one but not two wide lines side by side (two
0.5 um Metal1 lines 0.2 um apart over 5 um gave no marker), and the script flags both. A
neighbour whose facing edge is broken by jogs into pieces no longer than the run limit is
not judged, as in the deck.

These are the worst figures on the reference cells from `make check-layout-sg13g2` on
2026-12-25. Every other rule had nothing to judge.

| Cell | LU.b | M1.e | M2.e | M3.e |
|---|---|---|---|---|
| kp_pair_n | 4.150 um | 0.250 um | nothing to judge | 0.300 um |
| kp_pair_p | no N+ outside a well | 0.250 um | nothing to judge | 0.300 um |
| kp_mirror_n | 5.950 um | 0.250 um | nothing to judge | 0.300 um |
| kp_mirror_p | no N+ outside a well | 0.250 um | nothing to judge | 0.300 um |
| kp_pair_n_lmin | 4.150 um | 0.250 um | nothing to judge | 0.300 um |
| kp_pair_p_lmin_cc | no N+ outside a well | 0.250 um | nothing to judge | 0.300 um |
| kp_pnp_1_8 | no N+ outside a well | 0.350 um | 0.380 um | 0.300 um |

As a hand check, the N+ row of kp_pair_n spans y = 0 to 2 um and its tie ring's inner
edges lie at y = -3.15 and 5.15 um (and at x = -2.55 and 23.27 um), so the worst point is
on the row's centre line, 4.15 um from both, as reported. The 0.300 um of M3.e is the gap
between two 0.5 um third-metal tracks, whose pitch is 0.8 um. The tests of the script
(tests/test_ihp_rules.py) check it just inside and just past every limit and compare one
drawn case of each rule with the figure worked out from its coordinates.

## Sign-off figures

The specification of the primitives holds no figures. The configuration adds binding rows
on what the drawn wiring must achieve, a systematic offset of each pair under 0.05 mV and
a ratio error of each mirror under 0.05% at matched drain voltages, both with wire
resistance extracted, which is a tenth of the op-amp's 0.5 mV systematic-offset budget.
The bipolar array must give kT/q ln 8 within 2% at equal emitter currents. Mismatch
figures are stretch rows that gate nothing. The table comes from `signoff run
signoff/prims_sky130.toml` on 2026-12-25, which ended in SIGNOFF PASS with both faults
caught, and its pair_p_lmin_cc row from the spec run after the bench change named below.

| Row | Figure | Worst corner or statistic |
|---|---|---|
| pair_n_systematic | -0.27 uV | fs |
| pair_p_systematic | 0.27 uV | ss_hot |
| pair_n_lmin_systematic | -0.30 uV | fs |
| pair_p_lmin_cc_systematic | -0.28 uV | ss_hot |
| mirror_n_systematic_b, _c | -0.0008%, 0.0002% | ff_cold |
| mirror_p_systematic_b, _c | -0.0004%, 0.0002% | ff_cold |
| pair_n_offset | 3.40 mV | sigma of 30 samples, tt |
| pair_p_offset | 4.83 mV | sigma of 30 samples, tt |
| mirror_n_ratio_b, _c | 3.97%, 3.69% | sigma of 30 samples, tt |
| mirror_p_ratio_b, _c | 2.99%, 2.24% | sigma of 30 samples, tt |
| mirror_n_ratio_mid | -0.88% to 0.98% | outputs at half the supply, over the five corners |
| mirror_p_ratio_mid | -2.53% to -1.52% | outputs at half the supply, over the five corners |
| pnp_dvbe | 1.12% to 1.32% | ss_hot is the highest, ff_cold and sf the lowest |
| pnp_ratio | 0.31% | sigma of 30 samples, tt |

As a hand check on the offset bench, Pelgrom's law with the nfet_01v8 threshold mismatch
of about 5 mV um and 4 um2 of gate per side gives sqrt(2) x 5 / sqrt(4) = 3.5 mV, against
the 3.40 mV measured. With 30 samples the sample sigma spreads about 13%, so the two agree.

The pnp ratio sigma has a hand check too. The kit model gives each unit a saturation
current mismatch of 0.13 x 1.662% = 0.216% and a base current mismatch of
0.45 x 5.537% = 2.49%. With a current gain of about 14 at 1 uA, the second moves the
collector current by 2.49% / 14 = 0.175%, so one unit varies by 0.278%. The ratio of one
unit to eight varies by sqrt(1 + 1/8) x 0.278% = 0.295%, against the 0.31% measured.

### ihp-sg13g2

signoff/prims_sg13g2.toml has the same benches and rows at the kit's five locked corners
(1.08 to 1.32 V), with the pnp at 0.2 uA per emitter (see "On ihp-sg13g2" above). The nmos
pairs sit at a 0.7 V input common mode with their drains at 0.8 V, the pmos pairs at 0.3 V
and 0.2 V. The table comes from `signoff run signoff/prims_sg13g2.toml` on 2026-12-25 (the
8-core run of doc/ci_time.md), which ended in SIGNOFF PASS with both faults caught.

| Row | Figure | Worst corner or statistic |
|---|---|---|
| pair_n_systematic | -1.01 uV | ss_hot |
| pair_p_systematic | 0.99 uV | ss_hot |
| pair_n_lmin_systematic | -1.12 uV | ss_hot |
| pair_p_lmin_cc_systematic | 0.04 uV | ff_cold |
| mirror_n_systematic_b, _c | -0.0034%, -0.0020% | ff_cold |
| mirror_p_systematic_b, _c | -0.0025%, 0.0003% | ff_cold, fs |
| pair_n_offset | 2.03 mV | sigma of 30 samples, tt |
| pair_p_offset | 1.15 mV | sigma of 30 samples, tt |
| mirror_n_ratio_b, _c | 3.21%, 2.31% | sigma of 30 samples, tt |
| mirror_p_ratio_b, _c | 1.18%, 0.77% | sigma of 30 samples, tt |
| mirror_n_ratio_mid | 7.2% to 16.6% | outputs at half the supply, over the five corners |
| mirror_p_ratio_mid | -0.45% to 0.91% | outputs at half the supply, over the five corners |
| pnp_dvbe | 1.57% to 1.61% | ff_cold the highest |
| pnp_ratio | not measured | the kit models no pnpMPA mismatch |

Every binding row was first checked at tt against the schematic with `signoff sim
signoff/prims_sg13g2.toml BENCH --corner tt --samples 0`, with and without `--schematic`.
The schematic gives 0 uV of offset for every pair (under 1e-12 mV) and -0.0001% (nmos) and
-0.0005% (pmos) of mirror error, and the extracted cells add at most 1.1 uV and 0.003%,
the wire resistance of the drawn routing. The nmos mirror's 11% at half the supply is the
same on the schematic (11.32% against 11.28% at tt), so it belongs to the device: the
output conductance of sg13_lv_nmos at L = 1 um, whose outputs sit at 0.6 V while the
diode sits at its own gate voltage.

As a hand check on the offset bench, Pelgrom's law with the sg13_lv_nmos threshold
mismatch of 3.9 mV um and 8 um2 of gate per side gives sqrt(2) x 3.9 / sqrt(8) = 1.95 mV,
against the 2.03 mV measured, and with 2.2 to 3.1 mV um for sg13_lv_pmos it gives 1.1 to
1.55 mV, against 1.15 mV.

Two bench changes came out of the ihp-sg13g2 cells, and both apply on sky130 as well. The
pair's servo at first drove GB without bound, and at several corners ngspice settled with
the gate several volts off, balanced by gate leakage (9316 mV of offset at sf, with the
two drain currents adding to 55 uA from a 20 uA tail). The servo is now held to 0.2 V
about the common mode with the same gain near balance. The extracted pmos mirror read
0.074% of B error at tt with ngspice's default solver and -0.22% with a tighter relative
tolerance, and in both runs the supply current broke Kirchhoff's law by 15 to 44 uA; KLU
gives 120.04 uA, as it must, and 0.002%. Every primitive bench therefore selects KLU, except
the sky130 pairs, where KLU's gmin stepping failed and ngspice fell back to a transient
operating point. On sky130 `signoff run signoff/prims_sky130.toml --only spec` gave the
same figures before and after, except pair_p_lmin_cc_systematic, which moved from -0.43 to
-0.28 uV at ss_hot (its five corners now read -0.28 to -0.26 uV, before -0.43 to
0.06 uV), a change far below what the bench resolves against its 50 uV row.

## Limits of the engine

The engine wires one gate net per side of a row, which covers pairs and mirrors. The
bipolar array wires at most four devices, one met3 track each within a unit row. It needs
its own guard ring as the body connection, so `--no-guard` is refused for now. Lengths
from the kit minimum (0.15 um) up are drawn; below 0.33 um the generator widens the gate
contact strip to 0.29 um and the placer follows it.
