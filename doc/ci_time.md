# CI time

The CI budget is kept in CPU-minutes, because a later machine may have only 2 cores.
Every figure below was taken on 2026-12-25 or 2026-12-26 on this project's 8-core machine. The 2-core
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

The operating points of the corners and crossings now come from one ngspice run for each
process and passive corner, which sets each member's temperature, supply and reference in
turn (15 runs for the 39 corners and crossings instead of 39). On sky130 a run spends about
3.7 s reading the models, so this halves the time of a sizing from scratch. Both sizings
from scratch write the same design file as before, byte for byte below its command line.
The 2-core runs of 2026-12-26 shared the machine with test runs on other cores, and the
8-core runs had it to themselves.

| Sizing from scratch | Commit | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|---|
| `kadri size opamp2s --kit sky130 --vdd 1.8 --cl 2p` | e794af9 | 2 (`taskset -c 0,1`) | 819.8 s | 24.7 min |
| the same | e5dca11, grouped | 2 | 479.6 s | 13.2 min |
| the same | e5dca11, grouped | 8 | 241.5 s | 13.7 min |
| `kadri size opamp2s --kit ihp-sg13g2 --vdd 1.2 --cl 2p` | e794af9 | 2 | 292.2 s | 8.3 min |
| the same | e5dca11, grouped | 2 | 218.3 s | 5.9 min |
| the same | e5dca11, grouped | 8 | 127.0 s | 5.8 min |

No test sizes from scratch: the sizing tests stand in a quick searcher or refine the
committed design.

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

With the lean ring contacts and the new bench decks ("The extracted supply mesh" and
"Bench settings" below), the same sign-off takes a sixth of the CPU time. Both runs below were
taken on 2026-12-26 at commit 78a9d10 with nothing else running, and both ended in SIGNOFF
PASS with all five faults caught.

| Command | Cores | Wall time | CPU time (user + sys) | Spec | Faults |
|---|---|---|---|---|---|
| `signoff run signoff/opamp2s_sky130.toml` | 8 | 124.8 s | 11.3 min | 96 s | 28 s |
| `taskset -c 0,1 signoff run signoff/opamp2s_sky130.toml -j 2` | 2 | 430.1 s | 10.9 min | 386 s | 43 s |

That is within the architecture's 25 CPU-minutes for an op-amp at its five corners, with no
row, corner or sample dropped. The m4_half fault now runs five dc runs on its own row instead
of 200 samples. The 205 dc runs are still the largest part of the bench time, at about 2 s
each alone on a core.

### Kept corners

The crossings mend adds two kept corners to opamp2s_sky130 (sf_cold_low_rclow and
ss_hot_low_rclow, see the crossings study). Before they were kept, each was timed with
`taskset -c 0-3 signoff sim signoff/opamp2s_sky130.toml openloop loop dc cmrr psrr noise
slew --corner C --samples 0` on the extracted netlist of the mended design (commit
46435a2, whose Cc and Rz the final refinement moved by 0.5% and 2%), the benches that
signoff runs at a corner without samples. tt was timed the same way for comparison.

| Corner | Wall time on 4 cores | CPU time (user + sys) |
|---|---|---|
| sf_cold_low_rclow | 13.0 s | 32.2 s |
| ss_hot_low_rclow | 12.3 s | 29.1 s |
| tt | 13.3 s | 31.8 s |

A kept corner also runs the rows of the three design faults (two loop runs and one dc
run), so each costs a little under one CPU-minute, against the architecture's estimate of
3.5 CPU-minutes for the old supply mesh. The whole sign-off with both kept corners, taken on
2026-12-26, ended in SIGNOFF PASS with all five faults caught each time. The opamp2s_sky130
runs are of commit 325b265, the opamp2s_sg13g2 runs of commit 46435a2 (its configuration
and design did not change after it).

| Command | Cores | Wall time | CPU time (user + sys) | Spec | Faults |
|---|---|---|---|---|---|
| `signoff run signoff/opamp2s_sky130.toml` | 8 | 142.5 s | 13.7 min | 92 s | 49 s |
| `taskset -c 6,7 signoff run signoff/opamp2s_sky130.toml -j 2` | 2 | 419.2 s | 13.6 min | 348 s | 70 s |
| `signoff run signoff/opamp2s_sg13g2.toml` (schematic, no kept corner) | 8 | 72.2 s | 9.3 min | | |
| `taskset -c 6,7 signoff run signoff/opamp2s_sg13g2.toml -j 2` | 2 | 241.5 s | 7.9 min | | |

The 8-core runs had the machine to themselves. The 2-core runs shared it with other work on
the remaining cores. The two kept corners added about 2.4 CPU-minutes to opamp2s_sky130 against the run of 78a9d10, well
inside the 14 CPU-minutes the architecture sets aside for kept corners.

### The ihp-sg13g2 layout

opamp2s_sg13g2 now runs on its extracted layout too, at its five locked corners and its
two kept reference crossings, with its five faults, each of which rebuilds only the
ihp-sg13g2 op-amp in its copy. Both runs below are of commit 5126c3b and ended in SIGNOFF
OPEN, with every row met and m6_quarter the one fault not caught (signoff/pending). The
8-core run had the machine to itself; the 2-core run shared it with the 2-core CI run
below, on cores 0 and 1.

| Command | Cores | Wall time | CPU time (user + sys) | Spec | Faults |
|---|---|---|---|---|---|
| `signoff run signoff/opamp2s_sg13g2.toml` | 8 | 69.6 s | 6.3 min | 43 s | 26 s |
| `taskset -c 6,7 signoff run signoff/opamp2s_sg13g2.toml -j 2` | 2 | 170.3 s | 5.2 min | 134 s | 36 s |

That is about a third of its 18 CPU-minutes in the architecture's table, with no row,
corner or sample dropped. An ihp-sg13g2 run reads its models in about 0.1 s and its
extracted netlist holds about 5,900 resistors, so its 40-sample offset row costs little.

## Crossings study

`kadri study crossings opamp2s --kit KIT [--extracted] --jobs 4` runs 156 ngspice processes
(the openloop, loop, dc and cmrr benches at the five locked corners and the 34 crossings).
It stays out of CI. Every run below used four cores.

| Kit, netlist | Design | Wall time | CPU time (user + sys) |
|---|---|---|---|
| sky130, schematic | main 0581800 | 2 min 44 s | 10.6 min |
| sky130, extracted | main 0581800 | 4 min 9 s | 16.3 min |
| ihp-sg13g2, schematic | commit bac39a8 | 1 min 53 s | 7.4 min |
| sky130, schematic | commit 325b265 | 3 min 15 s | 12.6 min |
| sky130, extracted | commit 325b265 | 4 min 21 s | 16.8 min |
| ihp-sg13g2, extracted | commit 713f474, 7 cores (`--jobs 7`) | 25 s | 2.7 min |

The two runs of commit 325b265 ran side by side on four cores each. The ihp-sg13g2 study
of its drawn design (commit 713f474, whose design is the committed one) ran alone on seven
cores; the same study on two cores beside a test run took 89 s (doc/crossings.md, "Runs").

## Views

`make` writes the symbol, the LEF abstract and the Verilog-A model of both kits into
`build/views/` (`kadri views opamp2s --kit KIT --only symbol,lef,veriloga`, Magic and
OpenVAF included), which takes 1.2 s on sky130 and 0.9 s on ihp-sg13g2 (wall, about the
same in CPU, on 2026-12-26 after commit 037cbca). The three `[[rebuilt]]` checks and the lef
check add under a second to each sign-off.

The datasheet characterises the extracted netlist again, so the whole verb costs minutes
and stays out of CI. Each kit runs all ten benches at the five locked corners and the dc
bench over 40 mismatch samples at one corner, then fits and checks the model in four more
benches. The runs below used all eight cores.

| Command | Commit | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `kadri views opamp2s --kit sky130` | cc97a60 | 210.7 s | 20.2 min |
| `kadri views opamp2s --kit ihp-sg13g2` | cc97a60 | 56.6 s | 3.9 min |
| `kadri views opamp2s` (both kits, the committed datasheets) | a59bff1 | 225.0 s | 20.0 min |

Most of the sky130 time goes to the icmr and swing benches on the extracted netlist. The
icmr bench runs one AC analysis every 10 mV until the window's edge, which at tt took 65 s
on one core for the extracted sky130 netlist (77 AC runs) and 18 s for ihp-sg13g2 (63),
against 41 s and 13 s on the schematics (commit a40f1c2). The openloop bench on the same
netlists takes 5.6, 0.8, 3.6 and 0.5 s.

With the lef and rebuilt checks in place the op-amps signed off at commit a59bff1 on eight
cores in 129.4 s and 12.6 CPU-minutes (sky130, SIGNOFF PASS) and in 55.8 s and 5.0
CPU-minutes (ihp-sg13g2, SIGNOFF OPEN on its m6_quarter fault).

## The test stage

The tests have 10 of the 94 CPU-minutes of the architecture's budget. `doc/test_times.py`
runs the suite under pytest and adds up, for each test from the start of its setup to the
end of its teardown, the CPU time of the test process and of every simulator it waited
for, so a module fixture counts against the first test that uses it.

At commit e794af9 the suite took 905.6 s and 24.9 CPU-minutes on two cores (`taskset -c
4,5 build/venv/bin/python doc/test_times.py tests --top 25`, 2026-12-26, beside another
two-core run), and 957 s and 26.6 CPU-minutes in a plain `pytest --durations=0` run on
cores 0 and 1. These were its twenty dearest tests:

| Test | Wall (s) | CPU (s) | What it simulates |
|---|---|---|---|
| test_post_layout: design carries the wiring of its own layout (sky130) | 102.2 | 188.6 | signoff extract, then the sizing's operating point at 39 corners and crossings |
| test_bench_settings: every deck has changed (sky130) | 97.5 | 176.7 | all ten benches at tt with the decks before and now |
| test_design_review: R1 at ss_hot (sky130) | 92.9 | 173.7 | the same 39 operating points again, for the design review |
| test_design_review: window top at sf_cold_low (sky130) | 75.5 | 148.3 | 36 openloop runs, one a 10 mV step |
| test_design_review: R5 offset sigma (sky130) | 70.4 | 138.3 | 40 dc runs with mismatch |
| test_crossings_study: table against the run logs | 62.6 | 119.8 | a real study on the sky130 schematic, 4 benches at 7 corners |
| test_bench_settings: every deck has changed (ihp-sg13g2) | 41.0 | 79.2 | all ten benches at tt with the decks before and now |
| test_design_review: C1 and X2 with the floorplan wiring (ff_cold) | 33.0 | 57.9 | the 39 ihp-sg13g2 operating points a third time, then the loop bench |
| test_post_layout: design carries its wiring (ihp-sg13g2) | 28.9 | 49.7 | signoff extract and the 39 operating points |
| test_design_review: R1 at ss_hot (ihp-sg13g2) | 27.3 | 48.0 | the 39 operating points |
| test_design_review: R6 window top (sky130) | 25.3 | 25.3 | the icmr bench at sf_cold_low |
| test_design_review: R6 window bottom (sky130) | 25.0 | 25.0 | the same icmr run again |
| test_design_review: R5 offset sigma (ihp-sg13g2) | 11.4 | 21.7 | 40 dc runs with mismatch |
| test_crossings_study: kadri sim at a crossing | 11.6 | 19.3 | 4 sky130 benches at sf_cold_low |
| test_views_model: characterisation of the extracted netlist (sky130) | 11.8 | 14.0 | signoff extract, openloop and dc at tt |
| test_post_layout: loop prediction against the extracted netlist (sky130) | 6.8 | 13.3 | the loop bench at ss_hot and ff_cold, extracted |
| test_design_review: a reference corner moves the supply current (sky130) | 10.8 | 10.8 | the dc bench at three corners |
| test_design_review: R6 window top (ihp-sg13g2) | 10.4 | 10.3 | the icmr bench at ss_hot |
| test_design_review: R6 window bottom (ihp-sg13g2) | 10.3 | 10.3 | the same icmr run again |
| test_post_layout: slew stretch row after extraction (sky130) | 7.7 | 7.7 | the slew bench at ss_hot, extracted |

These changes brought it down, and every assertion stays as it was:

- The sizing's operating points of a committed design are made once a session for each kit
  (the `at_every_corner` fixture in tests/conftest.py). The design review takes its predictions
  without the wiring and the post-layout tests with it, from the same operating points,
  which do not depend on the wiring. The floorplan-wiring fixture reuses them as well.
- Each design-review bench at a corner runs once, however many tests read it: the two R6
  window tests share one icmr run, and the reference-corner tests share their dc runs.
- The window-top comparison at sf_cold_low uses the icmr bench, one run on each kit
  instead of 36 openloop runs on sky130. It runs on ihp-sg13g2 at that kit's own
  sf_cold_low (1.08 V) too, where it holds, so the suite reports no skip. On sky130 it
  shares the R6 run, since sf_cold_low is the narrowest corner there.
- The comparison of the decks before and after the solver settings is a recorded run:
  `doc/bench_settings.py` wrote doc/study/bench_settings.md at commit 270fc7f (60 s and
  4.6 CPU-minutes on six cores, 37 of 40 figures within their tolerance). The test keeps
  the cheap parts (every deck but noise selects KLU, every deck renders, every deck has
  changed, by comparing the rendered decks) and still runs the three listed misses,
  sky130_icmr_top_settings, sg13g2_slew_step and sg13g2_cmrr_klu, each with both decks. A
  new test checks that the recorded table holds every figure of both kits and that only
  the listed misses moved.
- The real crossings study, which checks the study's table against its run logs, runs on
  the ihp-sg13g2 schematic, whose runs read their models in a tenth of a second.
- The sizing's operating points come from one ngspice run per process and passive corner
  (see "Sizing"), with a test that such a run reads as one run a corner.
- The behavioural model's benches carry no kit models.

At commit e5dca11 the suite took 478.5 s and 11.3 CPU-minutes on two cores (`taskset -c
2,3 build/venv/bin/python doc/test_times.py tests --top 25`, 2026-12-26, beside another
two-core run). Its dearest tests now are:

| Test | Wall (s) | CPU (s) | What it simulates |
|---|---|---|---|
| test_design_review: R5 offset sigma (sky130) | 77.1 | 151.5 | 40 dc runs with mismatch |
| test_design_review: R1 at ss_hot (sky130) | 49.7 | 84.6 | the session's operating points: 15 runs for 39 corners |
| test_bench_settings: figures as before (sky130 icmr, a listed miss) | 40.5 | 75.7 | the icmr bench at tt with the deck before and now |
| test_design_review: R1 at ss_hot (ihp-sg13g2) | 21.4 | 35.9 | the session's operating points |
| test_design_review: window top at sf_cold_low (ihp-sg13g2) | 35.6 | 35.7 | the icmr bench at sf_cold_low |
| test_design_review: R6 window top (sky130) | 26.2 | 26.2 | the icmr bench at sf_cold_low |
| test_crossings_study: table against the run logs | 12.7 | 21.6 | a real study on the ihp-sg13g2 schematic |

pytest-xdist with `-n 2` on the same two cores took 457.8 s and 14.3 CPU-minutes at commit
e5dca11, 4% less wall time than 478.5 s, under the 20% that would pay for it, so the tests
run in one process. The package was installed for this measurement only.

The stage stays above its 10 CPU-minutes by about 1.3. The dearest test, R5 on sky130,
needs 40 ngspice processes, because each sky130 sample draws its mismatch when the models
are read, and reading them takes about 3.7 s of each run. Two ways round it failed when
tried: a loop of `reset` in one process drew the same sample 40 times and took 116 s, and
a deck of 40 followers, each with its own instance, had taken 8 GB and 15 CPU-minutes
when it was stopped. The listed sky130 icmr miss has to
run its deck before, a full AC sweep at each 10 mV step with the default solver. The
operating points need one run per process and passive corner, because the passive corners
are separate model files.

## Whole CI

`.ci/run` on a clean clone with an empty HOME, including the virtual environment and its
pip installs, the build, the layout checks, the sign-off runs and the tests. The first two
runs below are from before the ihp-sg13g2 primitives, with three sign-off runs. The next two
add prims_sg13g2, its layout checks and their tests, the next two the lean ring contacts,
the new bench decks and the systematic_offset rows, and the last two the crossings mend
with its two kept corners and tests.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit 89d90fd) | 8 | 1808 s (30.1 min) | 92.1 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit 132221f) | 2 | 3394 s (56.6 min) | 91.4 min |
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit b45cd2f) | 8 | 1964 s (32.7 min) | 99.4 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit b45cd2f) | 2 | 3461 s (57.7 min) | 93.2 min |
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit 547dc3f) | 8 | 708 s (11.8 min) | 38.9 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit 547dc3f) | 2 | 1197 s (19.9 min) | 35.2 min |
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit 73e914b) | 8 | 835 s (13.9 min) | 51.5 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit 73e914b) | 2 | 1634 s (27.2 min) | 49.1 min |
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit 5126c3b) | 8 | 807 s (13.4 min) | 51.3 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit 5126c3b) | 2 | 1630 s (27.2 min) | 48.3 min |
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit e794af9) | 8 | 901 s (15.0 min) | 49.9 min |
| `CI=true HOME=$(mktemp -d) bash .ci/run` (commit 365d049) | 8 | 765 s (12.7 min) | 36.9 min |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (commit 365d049) | 2 | 1375 s (22.9 min) | 38.1 min |

89d90fd and 132221f differ in the op-amp layout's writer and the documents only. Both runs
were green.

| Stage | 8 cores | 2 cores | 8 cores, b45cd2f | 2 cores, b45cd2f | 8 cores, 547dc3f | 2 cores, 547dc3f | 8 cores, 73e914b | 2 cores, 73e914b | 8 cores, 5126c3b | 2 cores, 5126c3b |
|---|---|---|---|---|---|---|---|---|---|---|
| build (both kits, the reference cells, the op-amp layouts, netlists and benches) | 13 s | 14 s | 17 s | 15 s | 18 s | 21 s | 18 s | 20 s | 19 s | 24 s |
| layout checks | 3 s | 3 s | 5 s | 5 s | 6 s | 6 s | 7 s | 7 s | 7 s | 10 s |
| prims_sky130 | 20 s | 45 s | 26 s | 49 s | 30 s | 50 s | 29 s | 63 s | 33 s | 62 s |
| prims_sg13g2 | | | 24 s | 47 s | 27 s | 48 s | 23 s | 51 s | 31 s | 55 s |
| opamp2s_sky130 | 1376 s | 2587 s | 1480 s | 2551 s | 127 s | 350 s | 122 s | 359 s | 130 s | 425 s |
| opamp2s_sg13g2 | 105 s | 339 s | 101 s | 389 s | 69 s | 247 s | 61 s | 237 s | 65 s | 171 s |
| tests (448 and 7 listed misses, then 617 and 7, then 781 and 9, then 849 and 11, then 895 and 11) | 290 s | 406 s | 310 s | 404 s | 432 s | 474 s | 574 s | 897 s | 522 s | 883 s |

At e794af9 the op-amps gained their views (the symbol, LEF and model built by `make`, and
the lef and rebuilt checks), and at 365d049 the tests came down (see "The test stage"). The
stages of these runs, all green, with the machine to itself:

| Stage | 8 cores, e794af9 | 8 cores, 365d049 | 2 cores, 365d049 |
|---|---|---|---|
| build, with the views | 27 s | 33 s | 33 s |
| layout checks | 8 s | 9 s | 10 s |
| prims_sky130 | 33 s | 34 s | 70 s |
| prims_sg13g2 | 31 s | 30 s | 58 s |
| opamp2s_sky130 | 138 s | 131 s | 452 s |
| opamp2s_sg13g2 | 63 s | 52 s | 163 s |
| tests (1018 and 9 listed misses with 1 skip, then 1011 and 9) | 600 s | 476 s | 589 s |

The whole CI now takes 37 to 38 CPU-minutes, and the 2-core run ends 37 minutes inside the
60-minute limit. The tests run in one process, so they take about as long on eight cores
as on two, and on two cores they are now the same share of the run as the two op-amp
sign-offs together.

At 5126c3b, with the ihp-sg13g2 op-amp drawn and signed off on its extracted layout with
two kept corners and its faults, the whole CI took 51.3 CPU-minutes on 8 cores and
48.3 on 2, against the architecture's 82, and the 2-core run ended 33 minutes inside the
60-minute limit. Both runs were green. The 8-core run had the machine to itself; the 2-core
run shared it with the standalone 2-core sign-off above for its first three minutes. The
ihp-sg13g2 op-amp's sign-off now costs about 6 CPU-minutes on its layout against 8 to 9 on
its schematic before, since its redesigned devices are far fewer. The tests took 23.5
CPU-minutes (user and sys) in a run of the whole suite on six cores at commit e3cdf2f
(8 min 6 s, two failures then mended), down from 29, still over their 10 CPU-minute share.

At 73e914b, with the crossings mend, the two kept corners of opamp2s_sky130 and the tests
of the crossings, the whole CI took 49 to 52 CPU-minutes against the architecture's 82,
and the 2-core run ended 33 minutes inside the 60-minute limit. Both runs were green and
the machine ran nothing else. The tests grew the most. Their 849 cases now include the
sizing's predictions at the 34 crossings of both kits, the crossings study's own run, the
window sweep at sf_cold_low and the reference corners through `signoff sim`, and a full
run on six cores measured 29 CPU-minutes (user and sys), about three times their 10
CPU-minute share of the budget. The kept corners cost opamp2s_sky130 about 2.4 CPU-minutes.

At 547dc3f, with the lean ring contacts and the new bench decks, the whole CI took 35 to 39
CPU-minutes against the architecture's 82, and the 2-core run ended 40 minutes inside the
60-minute limit. Both runs were green and the machine ran nothing else. opamp2s_sky130
took 11 CPU-minutes in its standalone runs ("Op-amp sign-off" above), within its 25. The
tests are now the longest stage: they run serially on one core, about 7.5 CPU-minutes by
their wall time on 8 cores, and the suite measured 707 s of user time on three cores (see
"Bench settings", "Tests"), over their budget of 10 CPU-minutes.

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

## The extracted supply mesh

signoff extracts the op-amp with Magic's resistance extraction and merges what it can, and
the netlist it simulates held 19,656 resistors, 11,511 of them on VSS and 3,944 on VDD. We
placed the resistors of Magic's own netlist (29,873, before signoff reduces it) by the
coordinates of their nodes. The guard rings made 14,630 of the 15,705 on VSS and 6,640 of
the 7,323 on VDD. Each ring had licon and mcon all the way round, and every contact cut is
a node on the tap, on the local interconnect and on the first metal, so a ring gave about
20 resistors for every micrometre of its length. The rest come from the wells themselves.
Magic extracts the substrate (4.4 kohm/sq) and the n-well (950 ohm/sq) under the units as
resistors from every unit's body terminal to the ring, and the dummies, whose four terminals
are tied to the rail, add their own.

The rings now carry their contacts in pieces 0.5 um long, at most 10 um apart on a
substrate ring and 4 um apart on an n-well ring, which keeps the ring's own diffusion
between two pieces under one square of the well it ties (Matched primitives, "Guard ring").
No ring, tap or dummy was removed, and DRC, LVS and the layout checks pass on every cell of
both kits. Counted by `python -m kadri.spice.resistors` on the netlist that `signoff
extract signoff/opamp2s_sky130.toml` writes, before (commit 4553900) and after (commit
e341821):

| Net | Resistors before | Above 1 Mohm | Resistors after | Above 1 Mohm |
|---|---|---|---|---|
| VSS | 11,511 | 3,686 | 2,478 | 771 |
| VDD | 3,944 | 893 | 2,581 | 667 |
| out1 | 831 | 37 | 831 | 37 |
| n1 | 813 | 98 | 813 | 98 |
| tail | 749 | 17 | 749 | 17 |
| OUT | 648 | 94 | 648 | 94 |
| IBIAS | 427 | 3 | 427 | 3 |
| INP, INN | 370, 362 | 0, 3 | 370, 362 | 0, 3 |
| all | 19,656 | 4,831 | 9,260 | 1,690 |

In Magic's own netlist the rings now make 563 resistors on VSS and 634 on VDD. The
resistors above 1 Mohm are parallel paths only. With all of them dropped every net of both
netlists still hangs together (`--split`), so every device terminal still reaches its port.
What is left on the supplies is mostly the well under the units. A trial with contacts only
at the ring corners still left 892 on VSS and 1,329 on VDD, and ran the noise bench no
faster, so the pitch of the pieces was set by the diffusion rule above and not pushed
further. With the old noise deck and without signoff's start-up file, shorting every VSS
resistor of the new netlist took a run from 26 s to 16 s, and every VDD resistor only to
25 s, so the substrate under the NMOS units is the largest part of what is left.

### The operating point

Every bench needed gmin stepping, on the schematic as on the extracted netlist (356 Newton
iterations for the dc bench on the sky130 schematic, 253 on the extracted netlist, under
ngspice's default and KLU solvers alike). The cause is not the layout. No node lacks a DC
path (every bench has 1 Tohm from each node to ground), and the largest resistor, 1.2e14 ohm
after the change, is one of the parallel paths above. Newton started with every node at
zero simply does not reach the follower's operating point. The benches that signoff runs
(dc, loop, openloop, psrr, noise, slew) and the settling bench therefore set `.nodeset
v(out)` at the common mode (the slew bench at the low level of its step), and ngspice then
finds the operating point directly, in 13 iterations on the extracted netlist. The figures
at tt on the sky130 schematic and the extracted netlist (commit d75a871) moved by at most
0.024 dB (psrr), 0.004 deg, 0.02% and 0.2 uV of offset. On the ihp-sg13g2 schematic the
offset moved by 4 uV, which is within ngspice's own convergence there (with reltol 1e-6 both
start points give -0.11227 mV). The cmrr bench on ihp-sg13g2 moved by 0.106 dB with the
start point, past the 0.1 dB of the bench settings, so cmrr keeps the plain start, as do the
swing and icmr sweeps, where it moved swing_lo_v by 1.35%.

## Bench settings

Every op-amp bench deck now selects ngspice's KLU solver, except noise, because ngspice
refuses a noise analysis under KLU. Each AC sweep and transient uses the fewest points that
move none of its figures by more than 0.1 dB, 0.1 deg or 1% against the deck before the change,
of the settings tried below.
The noise bench also reads the follower's gain from its own noise run, so it solves one
operating point instead of two, and it integrates the input-referred density itself (see
below).

| Bench | Before (commit 4553900) | Now (commits 50cf624, 2f3c23b and d75a871) |
|---|---|---|
| openloop, loop | default solver, `ac dec 40 1 10g` | KLU, `ac dec 20 1 1g`, OUT started at the common mode |
| psrr | default solver | KLU, OUT started at the common mode |
| cmrr | default solver | KLU |
| dc | KLU | KLU, OUT started at the common mode |
| noise | default solver, an AC run for the gain check, then `noise ... dec 100 1 1meg` and ngspice's `inoise_total` | default solver, `noise ... dec 2 1 1meg` only, our own integral, OUT started at the common mode |
| slew | KLU, `tran 0.5n 1.2u 0 0.5n` | KLU, `tran 5n 1.2u 0 5n`, OUT started at the low level |
| settling | default solver, `tran 0.2n 2.1u 0 0.2n` | KLU, `tran 1n 2.1u 0 1n`, OUT started at the common mode |
| swing, icmr | default solver, 2 mV sweep steps | KLU, 2 mV sweep steps |

The start points are those of "The operating point" above. The figures and settings below
were taken before they were added (commit 2f3c23b), and test_bench_settings.py compares the
decks with them against the decks before as well.

ngspice's `inoise_total` takes the gain of each frequency interval at one end, so it reads
about 100/N percent high where the follower's gain bends inside the band (N points a
decade). With the behavioural model of `tests/cases/behavioural_opamp.spice` and a 100 kHz
follower it read 1.0% high at 100 points a decade and 10% high at 10. The bench now
integrates the input-referred density as a power law between points, which gives the hand
value at any spacing there.

### How the figures were taken

Every figure below is from 2026-12-26 at tt. `signoff sim signoff/opamp2s_KIT.toml BENCHES
--corner tt` (with `--schematic` for the schematics) left a run folder for the loop bench
with signoff's model header, the netlist as `cells.spice` and its `.spiceinit`, which sets
`ngbehavior=hsa` on sky130. The command

    python -m kadri.blocks.opamp2s.settings RUN_FOLDER --bench BENCH --reference BEFORE.sp \
        --try SETTING --deck NOW.sp --core N --out DIR

puts each bench deck into a copy of that run deck, applies each setting to the deck before,
runs every deck with one ngspice process pinned to one core, and prints a table of the
figures and their moves. The decks before are those of
commit 4553900, kept in `tests/cases/benches_before`, and the decks now those of commit
2f3c23b. The netlists are the schematics that `make all` wrote at commit 4553900 from
`designs/opamp2s_sky130.toml` and `designs/opamp2s_sg13g2.toml` (neither file has changed
since), and the extracted sky130 netlist that `signoff extract signoff/opamp2s_sky130.toml`
wrote at that commit (19,656 resistors).

The swing and icmr figures on the extracted netlist were taken without the compatibility
mode (the same run folder with `ngbehavior` taken out of its `.spiceinit`). Under
`ngbehavior=hsa` both benches step gmin at nearly every sweep point (613 of about 1,000
points of the swing bench on the sky130 schematic). On the extracted netlist neither deck
before finished within signoff's 30 minutes, each sharing its core with another run, and the
swing deck now took 1764 s alone (0.0837533 and 1.68356 V, 0.26% and 0.02% from its figures
without the mode) and the icmr deck now 1224 s (0.236279 and 1.50574 V, 0.02% and 0.003%
from them). That icmr deck was the follower-tracking bench, since replaced by the open-loop
unity-gain bench (see "Views"). Without the mode the swing deck before took 9.5 s on the sky130
schematic, against 289 s with it. signoff runs neither bench, as no row uses them.

### Figures before and after

| Bench | Figure | sky130 schematic | sky130 extracted | ihp-sg13g2 schematic |
|---|---|---|---|---|
| openloop | gain_db | 73.0699, 73.0704 (+0.001 dB) | 73.0499, 73.0527 (+0.003 dB) | 66.0752, 66.0815 (+0.006 dB) |
| | ugb_mhz | 26.6546, 26.7108 (+0.21%) | 20.6360, 20.6611 (+0.12%) | 18.4535, 18.4843 (+0.17%) |
| | pm_deg | 90.9855, 90.9158 (-0.070 deg) | 72.8673, 72.8433 (-0.024 deg) | 74.1611, 74.1408 (-0.020 deg) |
| loop | ugb_mhz | 25.5963, 25.6134 (+0.07%) | 19.6884, 19.6956 (+0.04%) | 18.2668, 18.2842 (+0.10%) |
| | pm_deg | 87.9218, 87.8986 (-0.023 deg) | 68.9616, 68.9478 (-0.014 deg) | 69.8832, 69.8462 (-0.037 deg) |
| dc | idd_ua, vos_mv | 91.7038, 0.301556 (deck unchanged) | 91.6685, 0.304829 (deck unchanged) | 103.434, -0.112266 (deck unchanged) |
| cmrr | cmrr_db | 70.1146, 70.1151 (+0.001 dB) | 70.0140, 70.0234 (+0.009 dB) | 69.9782, 70.0290 (+0.051 dB) |
| psrr | psrr_db | 81.8639, 81.8619 (-0.002 dB) | 81.5740, 81.5956 (+0.022 dB) | 72.0694, 72.0374 (-0.032 dB) |
| | psrr_vss_db | 100.633, 100.634 (+0.001 dB) | 100.417, 100.319 (-0.099 dB) | 83.2763, 83.2489 (-0.027 dB) |
| noise | vn_uvrms | 27.0660, 27.2385 (+0.64%) | 27.0819, 27.2563 (+0.64%) | 29.3091, 29.4763 (+0.57%) |
| slew | slew_rise_vus | 12.4056, 12.3703 (-0.28%) | 14.3088, 14.2647 (-0.31%) | 12.8221, 12.8444 (+0.17%) |
| | slew_fall_vus | 12.7945, 12.7843 (-0.08%) | 9.04782, 9.05121 (+0.04%) | 10.4348, 10.4700 (+0.34%) |
| settling | settle_ns | 69.4212, 69.4365 (+0.02%) | 51.5523, 52.0597 (+0.98%) | 59.9069, 59.9431 (+0.06%) |
| swing | swing_lo_v | 0.0831266, 0.0831266 (0.000%) | 0.0835344, 0.0835344 (0.000%), without hsa | 0.0767781, 0.0767128 (-0.085%) |
| | swing_hi_v | 1.68508, 1.68515 (+0.004%) | 1.68394, 1.68394 (0.000%), without hsa | 1.12911, 1.12906 (-0.005%) |
| icmr | icmr_lo_v | 0.215568, 0.215568 (0.000%) | 0.236225, 0.236225 (0.000%), without hsa | no lower edge with either deck |
| | icmr_hi_v | 1.50725, 1.50725 (0.000%) | 1.50578, 1.50578 (0.000%), without hsa | no lower edge with either deck |

Each cell gives the figure before, the figure now and the move. On the sky130 schematic
KLU's dynamic gmin stepping failed in the openloop, cmrr and psrr decks, and ngspice went on
with true gmin stepping to the figures above. The settling figure on the extracted netlist
is within the 1% only just; a 0.5 ns step read 51.5602 ns there (+0.02%).

### Settings tried

The moves are against the deck before, at tt. The worst figure of the three netlists is
given where more than one was run.

| Bench | Setting | Worst move |
|---|---|---|
| openloop, loop | KLU alone | +0.026 deg, +0.025% (openloop, ihp-sg13g2) |
| | 20 a decade to 10 GHz, or to 1 GHz | -0.070 deg, +0.21% (openloop, sky130 schematic); no digit differs between the two stops |
| | 15 a decade to 1 GHz | -0.121 deg (openloop, sky130 schematic) |
| | 10 a decade | -0.264 deg (loop, ihp-sg13g2) |
| | 5 a decade | -1.13 deg (loop, ihp-sg13g2) |
| noise | ngspice's integral at 50, 20, 10 and 5 a decade (schematics) | +0.013% at 5 |
| | our integral at 10, 5, 3 and 2 a decade | +0.03%, +0.10%, +0.29%, +0.64% |
| | our integral at 1 a decade (extracted) | +2.6% |
| slew | 1 and 2 ns (schematics), 5 ns (all three) | -0.10%, +0.20%, +0.34% (ihp-sg13g2) |
| | 10 ns | -1.8% (sky130 schematic) |
| | 20 ns | -7.7% (sky130 schematic) |
| settling | KLU alone (schematics) | -0.002% |
| | 0.5 ns | -0.07% (sky130 schematic), +0.02% on the extracted netlist |
| | 1 ns | +0.98% (extracted) |
| | 1.5 ns | +1.20% (extracted) |
| | 2 ns | +1.62% (extracted), -0.33% and +0.32% on the schematics |
| | 3 and 5 ns (schematics) | +1.3% and +23% on ihp-sg13g2, -0.55% and -0.70% on sky130 |
| cmrr, psrr, swing, icmr | KLU | -0.099 dB (psrr_vss_db, extracted) |

### Run times

One run of each bench at tt on the extracted sky130 netlist, alone on core 7 with the same
start-up file as signoff (`set ngbehavior=hsa`, `set ng_nomodcheck` and one thread), the
faster of two runs in wall time, taken on 2026-12-26. Before is the netlist and the decks of
commit 4553900 (19,656 resistors), after those of commit 78a9d10 (9,260 resistors, the
decks above with the start point of "The operating point"). The two middle columns give
the new decks on the old netlist and the old decks on the new netlist.

| Bench | Runs in a sign-off | Before | New decks, old netlist | Old decks, new netlist | After | Solver now |
|---|---|---|---|---|---|---|
| dc | 205, and 5 for m4_half | 7.9 s | 2.6 s | 2.6 s | 1.9 s | KLU |
| psrr | 5 | 9.1 s | 3.7 s | 21.3 s | 2.4 s | KLU |
| noise | 5 | 55.6 s | 4.5 s | 30.9 s | 2.7 s | default |
| slew | 5 | 41.9 s | 6.3 s | 23.0 s | 4.4 s | KLU |
| loop | 5, and 10 for m6_quarter and cc_open_phase | 56.4 s | 5.1 s | 34.0 s | 4.3 s | KLU |
| cmrr | 5 | 29.1 s | 3.0 s | 17.3 s | 2.3 s | KLU |
| openloop | 5 | 20.3 s | 3.6 s | 17.1 s | 2.8 s | KLU |

Every run of the old decks stepped gmin, except psrr and openloop on the old netlist, and
psrr took longer on the new netlist because it stepped gmin there. No run of the new decks
stepped gmin. The figures of each bench agreed within 0.1 dB, 0.1 deg or 1% across the four
columns, the noise bench read 0.64% higher with its new integral, and the dc bench read
0.305 mV of offset and 91.67 uA in all four. Times taken with another start-up file differ
by seconds a run, so every time in this table comes from the one set-up above.

The times in the table of the issue (dc 11 s, psrr 204 s, noise 174 s a run) were read from
the run folders of a CI run on 8 cores, where eight runs share the machine's memory.

### Tests

`tests/test_bench_settings.py` renders every deck of both kits and checks that each one but
noise selects KLU, and runs the decks before and now at tt on both schematics with the
kadri runner (no compatibility mode), two at a time, comparing each figure with the
tolerances above, and an offset to 0.01 mV. On the ihp-sg13g2 schematic the follower-tracking
icmr bench of that time found no lower edge with either deck. Its successor is compared with
its own deck before (the same sweep with the default solver and the openloop bench's full
AC sweep), and on the sky130 schematic its top edge moves with the settings, the listed miss
sky130_icmr_top_settings. With `taskset -c 0,1` this file and `tests/test_settings.py` took 201 s of wall time and 361 s of user time
on 2026-12-26 at commit 2f3c23b, most of it in the decks before: their settling runs took
91 s (ihp-sg13g2) and 25 s (sky130) and the ihp-sg13g2 slew run 23 s. The whole suite at
commit d75a871 (779 passed and 9 expected failures) took 448 s of wall time and 707 s of
user time with `taskset -c 5-7`, over the 10 CPU-minute budget of the tests.
