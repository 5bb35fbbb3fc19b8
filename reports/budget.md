# CI budget on two cores

The CI budget was measured by cloning commit f0a4b2c into a fresh folder, with a copy of the shared folder beside it, and running `.ci/run` there under `taskset -c 0,1` with an empty HOME and `CI=true`. Nothing was cached. The run ended with status 0 after 7823 s (130 minutes): all 16 gates passed at each corner, 288 tests passed, and `signoff run signoff/amtail.toml` ended with SIGNOFF PASS and 4 of 4 faults caught.

| step | wall time |
|---|---|
| `amtail run --profile ci --jobs 2` at tt, ss and ff (flow, gates, Liberty, reports) | 7071 s |
| pytest (288 tests) | 231 s |
| package install and `signoff run signoff/amtail.toml` with its four faults | about 520 s |

| corner | flow wall time | ngspice CPU s: arcs | contour | verify | off-grid checks | testbench | library checks |
|---|---|---|---|---|---|---|---|
| tt | 2279 s | 531 | 2347 | 1215 | 204 | 75 | 12 |
| ss | 2726 s | 538 | 2726 | 1650 | 245 | 59 | 11 |
| ff | 2066 s | 493 | 2117 | 1020 | 213 | 58 | 11 |

The machine of this run is about three times slower per ngspice CPU second than the one that measured 1953 s (33 minutes) for commit 6df51ff. Its arcs stage, whose code has not changed since, cost 531 to 549 CPU s at tt here against 180 s there. To compare the two commits on the same machine, the flow of commit 75365a5 (the one before this change) was run at tt on two other cores of the same machine, during the first half of the run above.

| tt corner on this machine | flow wall time | ngspice CPU s: arcs | contour | verify | library checks | all |
|---|---|---|---|---|---|---|
| commit 75365a5 | 1835 s | 549 | 1773 | 997 | 153 | 3472 |
| commit f0a4b2c | 2279 s | 531 | 2347 | 1215 | 291 | 4384 |

For f0a4b2c the library checks include the off-grid checks and the testbench. The change costs 1.24 times the wall time and 1.26 times the ngspice CPU time of the tt corner. It comes from the finer 6 x 5 constraint grid (60 grid points a corner instead of 40), from the refinement that must now converge at the slowest full contours (up to 60 rays, and a verification ray more for each), and from the four fixed-skew searches at each off-grid point and the second testbench. Scaled by 1.24, the 1953 s of commit 6df51ff would be about 2420 s (40 minutes) on the machine of that run, which is an estimate and not a measurement. On this machine the run takes 130 minutes, so the 45 minutes that leave a quarter of the 60-minute limit to spare are not met here. The pending list keeps that figure.
