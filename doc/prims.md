# Matched primitives

A primitive is a group of matched transistors built from one unit device, the kit
generator's single finger at the kit's unit width (0.5 um on sky130) and the requested
length. A device of width W is W/0.5 such units in parallel, so every device of every
group sees the same finger geometry and the models are only ever asked for one width.
The kit generator (`magic::gencell`) draws the unit once, and our placer puts instances of
it on a fixed pitch (diffusion width plus 0.27 um), adds the dummies, wires the terminals
and closes a guard ring round the group.

## Placement

| Primitive | Placement | Devices and nets |
|---|---|---|
| pair | one row from a pattern (ABBA by default, also ABAB and AABB), or two rows with `--centroid` | A: DA, GA, S. B: DB, GB, S |
| mirror | one row (spread, or a pattern) or two rows with `--centroid` | A, B, C...: drains DA, DB, DC..., shared G and S |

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
inside one n-well round pfet groups, with licon, local interconnect, mcon and first metal
all the way round. The ring encloses the tracks and spines as well as the units.

## Reference cells

`make` draws these into `build/prims/sky130/`, and signoff/prims_sky130.toml signs them
off. The areas are the extracted cell areas from the same run.

| Cell | Command | Area (um2) |
|---|---|---|
| kp_pair_n | `kadri gen pair --kit sky130 --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA --dummies 2 --guard` | 333.5 |
| kp_pair_p | the same in pfet_01v8 | 342.7 |
| kp_mirror_n | `kadri gen mirror --kit sky130 --dev nfet_01v8 --ratio 1:1:4 --centroid` | 453.4 |
| kp_mirror_p | the same in pfet_01v8 | 462.8 |
| kp_pair_n_lmin | nfet_01v8, w 2, l 0.15, ABAB, one dummy | 115.6 |
| kp_pair_p_lmin_cc | pfet_01v8, w 2, l 0.15, two-row centroid | 225.3 |

## Sign-off figures

The specification of the primitives holds no figures. The configuration adds binding rows
on what the drawn wiring must achieve, a systematic offset of each pair under 0.05 mV and
a ratio error of each mirror under 0.05% at matched drain voltages, both with wire
resistance extracted, which is a tenth of the op-amp's 0.5 mV systematic-offset budget.
Mismatch figures are stretch rows that gate nothing. The table comes from `signoff run
signoff/prims_sky130.toml` on 2026-12-25, which ended in SIGNOFF PASS.

| Row | Figure | Worst corner or statistic |
|---|---|---|
| pair_n_systematic | -0.27 uV | fs |
| pair_p_systematic | 0.27 uV | ss_hot |
| pair_n_lmin_systematic | -1.2 uV | fs |
| pair_p_lmin_cc_systematic | -0.43 uV | ss_hot |
| mirror_n_systematic_b, _c | -0.0008%, 0.0002% | ff_cold |
| mirror_p_systematic_b, _c | -0.0004%, 0.0002% | ff_cold |
| pair_n_offset | 3.40 mV | sigma of 30 samples, tt |
| pair_p_offset | 4.83 mV | sigma of 30 samples, tt |
| mirror_n_ratio_b, _c | 3.97%, 3.69% | sigma of 30 samples, tt |
| mirror_p_ratio_b, _c | 2.99%, 2.24% | sigma of 30 samples, tt |
| mirror_n_ratio_mid | -0.88% to 0.98% | outputs at half the supply, over the five corners |
| mirror_p_ratio_mid | -2.53% to -1.52% | outputs at half the supply, over the five corners |

As a hand check on the offset bench, Pelgrom's law with the nfet_01v8 threshold mismatch
of about 5 mV um and 4 um2 of gate per side gives sqrt(2) x 5 / sqrt(4) = 3.5 mV, against
the 3.40 mV measured. With 30 samples the sample sigma spreads about 13%, so the two agree.

## Limits of the engine

The engine wires one gate net per side of a row, which covers pairs and mirrors. It needs
its own guard ring as the body connection, so `--no-guard` is refused for now. Lengths
from the kit minimum (0.15 um) up are drawn; below 0.33 um the generator widens the gate
contact strip to 0.29 um and the placer follows it.
