# CI budget on two cores

The CI budget was measured by cloning commit 829be66 into a fresh folder, with a copy of the shared folder beside it, and running `taskset -c 0,1 bash .ci/run` there with an empty HOME and `CI=true`. Nothing was cached. The run ended with status 0 after 787 s (13 min 7 s) of wall time and 24 min 26 s of user time, against the 60-minute limit and its 45-minute mark with a quarter to spare.

| step | wall time |
|---|---|
| `amtail run --profile ci --jobs 2` (flow, gates, Liberty, report) | 708 s |
| pytest (104 tests) | 33 s |
| package install and `signoff run signoff/amtail.toml` with its four faults, not timed apart | 46 s |

The core-seconds of each stage of that run are in the cost table of `report.md` beside this file. The slowest single jobs were the verification of the two full contours at 0.0186/0.0186 ns (about 88 s each) and the full contours at 0.174/0.174 ns.
