# CI budget on two cores

The CI budget was measured by cloning commit 0ea22f4 into a fresh folder, with a copy of the shared folder beside it, and running `.ci/run` there under `taskset -c 0,1` with an empty HOME and `CI=true`. Nothing was cached. The run took 6631 s (111 minutes). Every gate passed at each corner and 386 tests passed. `signoff run signoff/amtail.toml` then failed two of its four faults, because a gate stopped the run before OpenSTA's miss was printed. That was mended in commit 64b7fb2 without touching a deck (review row L5), and the cached CI run of that commit gives the sign-off verdict.

The machine was not quiet. `amtail compare` at ss ran on four other cores during the first 58 minutes of the run, the tt corner and most of the ss corner, and the ngspice CPU seconds of those corners are high for it.

| step | wall time |
|---|---|
| `amtail run --profile ci --jobs 2` at tt, ss and ff (flow, gates, Liberty, reports) | 5981 s |
| pytest (386 tests) | 374 s |
| package install and `signoff run signoff/amtail.toml` with its four faults | about 276 s |

| corner | flow wall time | transients a point | ngspice CPU s: arcs | contour | verify | off-grid checks | testbench | library checks |
|---|---|---|---|---|---|---|---|---|
| tt | 2001 s | 5.10 | 526 | 1786 | 1226 | 206 | 74 | 11 |
| ss | 2201 s | 5.04 | 514 | 1908 | 1373 | 256 | 90 | 10 |
| ff | 1779 s | 5.07 | 571 | 1446 | 1029 | 243 | 116 | 16 |

Transients a point count every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. Over the profile the search spent 8245 transients on 1627 converged points, 5.07 a point.

The same machine took 7823 s for commit f0a4b2c and 8054 s for commit 71f0a08, with flow times of 2279, 2726 and 2066 s at tt, ss and ff for f0a4b2c. The cheaper search saves 15% of the whole run here and 15% of the flow. The contour stage fell by a quarter to a third in ngspice CPU seconds. The verification rays, which start from the whole ray, and the delay tables of the arcs stage changed little, and together they now cost more than the search.

This machine runs ngspice about three times slower per CPU second than the one that measured 1953 s for commit 6df51ff. On this machine the run takes 111 minutes, so the 45 minutes that leave a quarter of the 60-minute limit to spare are not met here, and the pending list keeps that figure.
