# CI budget on two cores

The CI budget was measured by cloning commit 67ad0a0 into a fresh folder, with a copy of the shared folder beside it, and running `taskset -c 0,1 bash .ci/run` there with an empty HOME and `CI=true`. Nothing was cached. The run ended with status 0 after 1033 s (17 min 13 s) of wall time and 31 min 27 s of user time. The limit is 60 minutes, and 45 minutes leaves the required quarter to spare.

| step | wall time |
|---|---|
| `amtail run --profile ci --jobs 2` (flow, gates, Liberty, report) | 881 s |
| pytest (105 tests) | 32 s |
| package install and `signoff run signoff/amtail.toml` with its four faults, not timed apart | 120 s |

The core-seconds of each stage of that run are in the cost table of `report.md` beside this file. Sign-off's fault stage took 104 s of it, because the two constraint faults write setup values a thousand times too long and their interpolated pairs are simulated with windows to match. An earlier measurement of commit 829be66, before the interpolated-pair check and the extra clock-transition column, took 787 s.
