# CI time

The CI budget is kept in CPU-minutes, because a later machine may have only 2 cores.
Every figure below was taken on 2026-12-25 on this project's 8-core machine. The 2-core
figures were taken with the affinity of the measured process set to two cores
(`taskset -c 0,1`), which its children inherit.

## Drawing the reference cells

`kadri gen` reports its own drawing time (the Magic run and the file moves). In the clean
8-core CI run below, each reference cell took 0.3 to 0.5 s. Three repeats of the kp_pair_n
command (`kadri gen pair --kit sky130 --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA
--dummies 2 --guard`) took 0.48 to 0.50 s of wall time each, Python start-up included.

| Cell | Drawing time |
|---|---|
| kp_pair_n, kp_pair_p | 0.4 s, 0.5 s |
| kp_mirror_n, kp_mirror_p | 0.4 s |
| kp_pair_n_lmin, kp_pair_p_lmin_cc | 0.3 s, 0.4 s |
| kp_pnp_1_8 | 0.4 s |

The ihp-sg13g2 reference cells took 0.3 to 0.5 s each in a `make prims-sg13g2` on 8 cores
(kp_pair_n 0.5 s, kp_mirror_n 0.4 s, the other five 0.3 s).

The sky130 op-amp (four groups of 547 units and their dummies, Cc, Rz and the routing) is drawn
by `python -m kadri.blocks.opamp2s.build --kit sky130`, which also writes its netlist and
the ten benches. Two runs took 1.07 and 1.08 s of wall time (0.99 s of CPU time).

## Layout checks

`make check-layout` runs the centroid, dummies and ring checks on the seven reference
cells and on the three matched groups of the sky130 op-amp, one `kadri check` process per
cell, each on one core. It took 3 s in both clean CI runs below (8 and 2 cores). Before
the op-amp groups were added, two runs on the reference cells alone took 1.8 to 1.9 s of
wall time, on 8 cores and with `taskset -c 0,1` alike.

`make check-layout` now also judges the seven ihp-sg13g2 reference cells, with our own
measurement of LU.b and the wide-line spacings on each (`python -m kadri.checks.ihp_rules`,
one process per cell). With every cell already built, the whole target took 5.4 s of wall
time on 8 cores and 5.4 s with `taskset -c 0,1`, and `make check-layout-sg13g2` alone
2.8 s on either. The rule script takes about 0.2 s of a cell.

## prims_sky130 sign-off

A whole run covers DRC (KLayout deck and Magic), LVS, extraction (wire resistance on the
six MOS cells, capacitance only on the bipolar array), the benches (5 mismatch rows of 30
samples at tt and 7 benches at 5 corners) and the two faults, pair_aabb and ring_side,
each of which rebuilds the cells in a copy of the project and runs `make check-layout`.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `signoff run signoff/prims_sky130.toml -j 8` | 8 | 19.7 s | 78.6 s |
| `taskset -c 0,1 signoff run signoff/prims_sky130.toml -j 2` | 2 | 45.3 s | 78.9 s |

Both ended in SIGNOFF PASS. The faults took 10 to 11 s of either run.

## prims_sg13g2 sign-off

The same checks on the seven ihp-sg13g2 reference cells (DRC with the kit's KLayout deck,
LVS, extraction, 5 mismatch rows of 30 samples at tt, 7 benches at 5 corners) and the two
faults, each of which rebuilds the cells in a copy of the project and runs `make
check-layout-sg13g2`. Both runs were taken at commit 07fa882 with nothing else running.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `signoff run signoff/prims_sg13g2.toml -j 8` | 8 | 25.0 s | 91.4 s |
| `taskset -c 0,1 signoff run signoff/prims_sg13g2.toml -j 2` | 2 | 46.4 s | 84.1 s |

Both ended in SIGNOFF PASS. The faults took 15 to 16 s of either run.

## Operating-point tables

`make opdata` runs one ngspice process per kit, polarity and corner (20 runs) on all
cores and rewrites the committed tables. A rerun on 2026-12-25 wrote byte-identical
tables in 1.1 s of wall time and 4.2 s of CPU time on 8 cores, with two other one-core
jobs running beside it. The tables are not rebuilt in CI.

## Sizing

`kadri size` is one Python process that starts one ngspice run at a time. It is not run
in CI, because its output is the committed design file.

| Command | Wall time | Note |
|---|---|---|
| `kadri size opamp2s --kit sky130 --vdd 1.8 --cl 2p` | 126 s | the schematic sizing, met every target in its first round |
| `kadri size opamp2s --kit sky130 --vdd 1.8 --cl 2p --wiring build/extracted/opamp2s.spice --start designs/opamp2s_sky130.toml` | 32 s | one round from the drawn design, no search |
| `kadri size opamp2s --kit ihp-sg13g2 --vdd 1.2 --cl 2p` | 113 s | three rounds, the most it takes |

Most of the time goes to the search over the tables and to the Rz sweep, both of which
solve the small-signal loop model many times in Python. The figures are of 2026-12-25,
with other jobs on the machine.

## Corner and mismatch simulation

`kadri sim opamp2s --corners tt,ss,ff,sf,fs --mc 40 --seed 11` runs the ten benches at five
corners and the dc bench over 40 samples per corner, 250 ngspice runs, each with one
thread, on a pool as wide as the free cores. It stays out of CI.

| Kit | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| sky130 | 8 | 228 s | 29.7 min |
| ihp-sg13g2 | 8 | 204 s | 20.6 min |

Both were taken alone on the machine. One sky130 dc run of the op-amp takes about 6 s
on its own, and 5 to 10 s each with eight running at once.

## Op-amp sign-off

opamp2s_sky130 now runs on the extracted layout: DRC (KLayout deck and Magic), LVS,
extraction with wire resistance (about 20,000 resistors and 12,000 capacitors), ten benches
at five corners (the settling, swing and icmr benches are skipped by signoff because no
row uses them), 40 mismatch samples of the dc bench at every corner, and the five faults.
Each fault rebuilds the op-amp in a copy of the project. opamp2s_sg13g2 still runs on the
schematic, 235 ngspice runs in all.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `signoff run signoff/opamp2s_sky130.toml`, inside the 8-core CI run | 8 | 1376 s | not taken apart |
| `taskset -c 2,3 signoff run signoff/opamp2s_sky130.toml` | 2 | 2593 s | 69.9 min |
| `signoff run signoff/opamp2s_sg13g2.toml`, inside the 8-core CI run | 8 | 105 s | not taken apart |

Of the 8-core run, the benches took 351 s and the faults 1025 s. The faults run side by
side, one core each, so m4_half, whose offset row needs 200 runs of the dc bench on the
extracted netlist at about 5 s each, runs on one core for 1023 s and sets the time of the
whole stage on any number of cores. cc_open_phase took 319 s and m6_quarter 221 s (five
loop runs each), cc_open 3 s and well_spacing 8 s. Of the 2-core run, the benches took
1308 s and the faults 1284 s. The dc and slew benches use ngspice's KLU solver, which
takes about a third off each extracted dc run (4.4 s against 6.5 s at tt).
The 2-core run shared the machine with the 2-core CI run below, on other cores.

## Whole CI

`.ci/run` on a clean clone with an empty HOME, including the virtual environment and its
pip installs, the build, the layout checks, the sign-off runs and the tests. The first two
runs below are from before the ihp-sg13g2 primitives, with three sign-off runs; the last
one adds prims_sg13g2, its layout checks and their tests.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit 89d90fd) | 8 | 1808 s (30.1 min) | 92.1 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit 132221f) | 2 | 3394 s (56.6 min) | 91.4 min |
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit b45cd2f) | 8 | 1964 s (32.7 min) | 99.4 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit b45cd2f) | 2 | 3461 s (57.7 min) | 93.2 min |

The two commits differ in the op-amp layout's writer and the documents only. Both runs
were green.

| Stage | 8 cores | 2 cores | 8 cores, b45cd2f | 2 cores, b45cd2f |
|---|---|---|---|---|
| build (both kits, the reference cells, the op-amp layout, netlists and benches) | 13 s | 14 s | 17 s | 15 s |
| layout checks | 3 s | 3 s | 5 s | 5 s |
| prims_sky130 | 20 s | 45 s | 26 s | 49 s |
| prims_sg13g2 | | | 24 s | 47 s |
| opamp2s_sky130 | 1376 s | 2587 s | 1480 s | 2551 s |
| opamp2s_sg13g2 | 105 s | 339 s | 101 s | 389 s |
| tests (448 and 7 listed misses, then 617 and 7) | 290 s | 406 s | 310 s | 404 s |

The ihp-sg13g2 primitives added about 2 minutes to the 2-core run (their sign-off 47 s,
their layout checks and rule measurements, and the tests that now run on both kits), and
at b45cd2f the 2-core run ended 2.3 minutes inside the 60-minute limit. The 2-core run of
the tests alone took 399 s with `taskset -c 2,3` while that CI ran on cores 0 and 1, and
371 s when pytest-xdist split it over the two cores, so the tests were left serial.

At 132221f the 2-core run ended 3.4 minutes inside the 60-minute limit. opamp2s_sky130 takes three
quarters of it: its benches on the extracted netlist (1308 s) and its faults (1278 s), of
which the m4_half fault's 200 dc runs on one core are most. The plan's budget was 100
CPU-minutes, and the runs took 91 to 92. The 2-core run shared the machine with the
standalone 2-core sign-off run above (cores 2 and 3) for its first 44 minutes.
