# CI budget

The CI budget is measured by cloning the commit into a fresh folder, with a copy of the shared folder beside it, and running `.ci/run` there with an empty HOME, `CI=true` and no job cache. Each pair of runs below ran at the same time on one machine of eight cores, each on cores of its own: the two-core run under `taskset -c 0,1` and the other under `taskset -c 2-7`, so the "all cores" figure is of six cores, not eight.

| commit | cores | whole `.ci/run` | flow | pytest | sign-off | status |
|---|---|---|---|---|---|---|
| c8cef53 | 6 (`taskset -c 2-7`) | 1882 s (31.4 minutes) | about 1100 s | 644 tests in 585 s | SIGNOFF PASS, 4 of 4 faults caught, about 190 s after the tests | 0 |
| c8cef53 | 2 (`taskset -c 0,1`) | 3751 s (62.5 minutes) | about 2810 s | 644 tests in 571 s | SIGNOFF PASS, 4 of 4 faults caught, about 370 s after the tests | 0 |
| a071d57 | 6 (`taskset -c 2-7`) | 1992 s (33.2 minutes) | about 1390 s | 644 tests in 606 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |
| a071d57 | 2 (`taskset -c 0,1`) | 3918 s (65.3 minutes) | about 3130 s | 644 tests in 791 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |
| ef5692a | 6 (`taskset -c 2-7`) | 824 s (13.7 minutes) | about 570 s | 665 tests in 249 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |
| ef5692a | 2 (`taskset -c 0,1`) | 1662 s (27.7 minutes) | about 1330 s | 665 tests in 331 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |

The plan holds the run on all cores to 45 minutes and the run on two cores to 100 minutes, and all six runs meet those targets. CI must also end within 60 minutes, measured on two cores as well. The two-core runs of commits c8cef53 and a071d57 are over it, by 2.5 and 5.3 minutes, and the two-core run of commit ef5692a is within it. The pair of commit ef5692a ran on a machine about twice as fast per ngspice CPU second as the earlier pairs, so its figures do not show that the profile became cheaper. Commit a071d57 runs the sign-off beside the tests. That shortened the part after the flow from about 940 s to 790 s on two cores and from about 780 s to 600 s on six, but the flow of that pair was slower (below), so its whole runs were longer.

## Cost by stage and corner

ngspice CPU seconds of the six-core run of commit ef5692a, from each corner's `gates.json`. The corners ran side by side on one pool, so the wall time is the time from the start of the run to the end of the corner's gates.

| corner | arcs | contour | verify | off-grid checks | testbench | library checks | sum | gates done after |
|---|---|---|---|---|---|---|---|---|
| tt | 317 | 840 | 314 | 110 | 182 | 5 | 1768 | 568 s |
| ss | 27 | 193 | 116 | 22 | 167 | 5 | 531 | 371 s |
| ff | 26 | 94 | 60 | 7 | 130 | 5 | 322 | 276 s |
| all | 370 | 1127 | 490 | 140 | 479 | 15 | 2622 | |

The two-core run of the same commit spent 2604 ngspice CPU seconds on the same decks. The arcs stage checks the middle of every grid cell of the delay tables as well as the middle of every interval, and the grids gained the points those checks need, so the arcs of the profile took 1728 transients, against 1108 for the arcs of commit 14944bc rerun on this machine. That is 14% of the profile's ngspice CPU seconds, against 12% in the runs of commit c8cef53 (608 of 5242). The contour decks are those of the earlier pairs, and the search spent 5.00 transients a converged point at tt, 5.19 at ss and 5.16 at ff.

## What the two-core run is spent on

On two cores the flow keeps both cores busy and takes about as long as its ngspice CPU seconds over 1.9 to 2. The tests take 250 to 790 s, mostly on one core, and the slowest of them simulate. The sign-off takes 70 to 450 s, most of it in its four faults.

The plan's CI sample still lacks the other flip-flops, the latches, the scan flip-flop and the statistics, priced at 5000 to 7000 CPU seconds more on the machine of the earlier pairs, so the sample of the plan does not fit two cores in 60 minutes as it is priced. The `budget:ci` row stays until the whole sample is measured within the limit on both.
