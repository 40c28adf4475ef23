# CI time

The CI budget is kept in CPU-minutes, because a later machine may have only 2 cores.
Every figure below was taken on 2026-12-25 on this project's 8-core machine. The 2-core
figures were taken with the affinity of the measured process set to two cores
(`taskset -c 0,1`), which its children inherit.

## Drawing the reference cells

`kadri gen` reports its own drawing time (the Magic run and the file moves). Each
reference cell took 0.4 s in a clean `make`. Three repeats of the kp_pair_n command
(`kadri gen pair --kit sky130 --dev nfet_01v8 --w 4 --l 1 --fingers 8 --pattern ABBA
--dummies 2 --guard`) took 0.48 to 0.50 s of wall time each, Python start-up included.

| Cell | Drawing time |
|---|---|
| kp_pair_n, kp_pair_p | 0.4 s |
| kp_mirror_n, kp_mirror_p | 0.4 s |
| kp_pair_n_lmin, kp_pair_p_lmin_cc | 0.4 s |

## prims_sky130 sign-off

A whole run covers DRC (KLayout deck and Magic), LVS, extraction with wire resistance,
and the benches: 4 mismatch rows of 30 samples at tt and 6 benches at 5 corners.

| Command | Cores | Wall time |
|---|---|---|
| `signoff run signoff/prims_sky130.toml -j 8` | 8 | 9.1 s |
| `taskset -c 0,1 signoff run signoff/prims_sky130.toml -j 2` | 2 | 29.6 s |

## Whole CI

`.ci/run` on a clean clone with an empty HOME, including the virtual environment and its
pip installs, the build, the sign-off and the tests.

| Command | Cores | Wall time | CPU time (user + sys) |
|---|---|---|---|
| `CI=true HOME=$(mktemp -d) bash .ci/run` | 8 | 27.3 s | 81.8 s |
| `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` | 2 | 43.6 s | 66.4 s |

Of the 8-core run, the build took 13 s (mostly the pip installs), the sign-off 9 s and
the tests about 5 s. The op-amp configurations are not built yet, so the plan's 100
CPU-minutes are not yet tested against a real run.
