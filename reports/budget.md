# CI budget on two cores

The CI budget was measured by cloning commit 6df51ff into a fresh folder, with a copy of the shared folder beside it, and running `taskset -c 0,1 bash .ci/run` there with an empty HOME and `CI=true`. Nothing was cached, and nothing else ran on the machine. The run ended with status 0 after 1953 s (33 minutes). The limit is 60 minutes, and 45 minutes leaves the required quarter to spare, so 12 minutes remain.

| step | wall time |
|---|---|
| `amtail run --profile ci --jobs 2` at tt, ss and ff (flow, gates, Liberty, reports) | 1813 s |
| pytest (218 tests) | 60 s |
| package install and `signoff run signoff/amtail.toml` with its four faults, at three corners | about 80 s |

| corner | flow wall time | ngspice CPU s: arcs | contour | verify | library checks |
|---|---|---|---|---|---|
| tt | 618 s | 180 | 606 | 332 | 47 |
| ss | 657 s | 185 | 649 | 358 | 47 |
| ff | 538 s | 182 | 533 | 258 | 41 |

The flow ran 3418 ngspice CPU seconds on the two cores. Each corner's report beside this file holds its cost table.

Commit f90d06c, the last with tt alone and the halving search, took 1430 s for the same run with 2444 ngspice CPU seconds. The plan priced the three corners at about 31 minutes with a 2.25 times cheaper search and a two-point sub-grid at ss and ff. The search measured 1.67 times cheaper (`search/report.md`), and ss and ff run tt's whole grid, so the three corners took 30 minutes of flow. Variation, blockade and the ring, which the plan prices at about 12 more minutes, are not built yet and would not fit in the 12 minutes left.
