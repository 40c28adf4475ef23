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

## Layout checks

`make check-layout` runs the centroid, dummies and ring checks on the seven reference
cells, one `kadri check` process per cell, each on one core. With the cells already
drawn, two runs took 1.8 to 1.9 s of wall time and 1.9 s of CPU time, on 8 cores and with
`taskset -c 0,1` alike.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `make -s check-layout` | 8 | 1.8 to 1.9 s | 1.8 to 1.9 s |
| `taskset -c 0,1 make -s check-layout` | 2 | 1.8 to 1.9 s | 1.8 to 1.9 s |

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
| `kadri size opamp2s --kit sky130 --vdd 1.8 --cl 2p` | 163 s | met every target in its first round |
| `kadri size opamp2s --kit ihp-sg13g2 --vdd 1.2 --cl 2p` | 377 s | three rounds, the most it takes |

Most of the time goes to the search over the tables and to the Rz sweep, both of which
solve the small-signal loop model many times in Python.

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

## Op-amp sign-off on the schematic

Each op-amp configuration runs ten benches at five corners (the settling, swing and icmr
benches are skipped by signoff because no row uses them) and 40 mismatch samples of the
dc bench at every corner, 235 ngspice runs in all. There is no layout yet, so DRC, LVS and
extraction are not run.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `signoff run signoff/opamp2s_sky130.toml` | 8 | 57.1 s | 6.7 min |
| `taskset -c 6,7 signoff run signoff/opamp2s_sky130.toml` | 2 | 234 s | 7.5 min |
| `signoff run signoff/opamp2s_sg13g2.toml` | 8 | 113.7 s | 13.8 min |
| `taskset -c 0,1 signoff run signoff/opamp2s_sg13g2.toml -j 2` | 2 | 373 s | 12.3 min |

The sky130 8-core run was alone on the machine. So was the ihp-sg13g2 8-core run. Its 40 samples of the dc bench at five corners dominate, at about 3 s each, because the netlist holds about 950 PSP transistors. The sky130 2-core run shared the machine with
one `kadri size` process, which may have taken some of its two cores; the ihp-sg13g2 2-core
run was alone. The plan budgets
45 CPU-minutes for opamp2s_sky130 with its layout and faults, and 25 for opamp2s_sg13g2.

## Whole CI

`.ci/run` on a clean clone with an empty HOME, including the virtual environment and its
pip installs, the build, the layout checks, the three sign-off runs and the tests.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `CI=true HOME=$(mktemp -d) bash .ci/run` | 8 | 468.7 s | 34.0 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` | 2 | 990.0 s | 29.1 min |

Of the 8-core run, the build took 15 s, the layout checks 2 s, prims_sky130 20 s,
opamp2s_sky130 63 s, opamp2s_sg13g2 113 s and the 417 tests 256 s. The design-review tests
take most of the test time, since they run the benches and 40 mismatch samples of both kits
again. The plan's 100 CPU-minutes hold with room for the layouts, extraction and faults
still to come, at 29 to 34 CPU-minutes now. On 2 cores the sign-off runs took 43, 206
and 388 s and the tests 337 s, so the run ends well within the 60-minute limit.
