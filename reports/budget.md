# CI budget on two cores

The CI budget was measured by cloning commit 027a43f into a fresh folder, with a copy of the shared folder beside it, and running `taskset -c 0,1 bash .ci/run` there with an empty HOME and `CI=true`. Nothing was cached. Short unit-test runs on two other cores were the only other work on the machine. The run ended with status 0 after 1078 s (18 min). The limit is 60 minutes, and 45 minutes leaves the required quarter to spare.

| step | wall time |
|---|---|
| `amtail run --profile ci --jobs 2` (flow, gates, Liberty, report) | 1008 s |
| pytest (118 tests) | 32 s |
| package install and `signoff run signoff/amtail.toml` with its four faults | 38 s |

The flow ran 1934 ngspice CPU seconds on the two cores. The wall and CPU seconds of each stage are in the cost table of `report.md` beside this file.

Commit 67ad0a0 took 1033 s for 24 constraint grid points and two off-grid check points. Commit 027a43f characterises 40 grid points and eight off-grid points, each with a bow ray, and takes about as long because the two constraint faults of the sign-off no longer simulate pairs from tables that already miss the direct pair (the fault stage took 442 s in a sign-off run of commit 35147a5 on eight cores, and 24 s in the run above).
