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
| 9029b5f | 6 (`taskset -c 2-7`) | 938 s (15.6 minutes) | about 600 s | 682 tests in 322 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |
| 9029b5f | 2 (`taskset -c 0,1`) | 1808 s (30.1 minutes) | about 1430 s | 682 tests in 371 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |
| 11467e6 | 6 (`taskset -c 2-7`) | 1094 s (18.2 minutes) | about 700 s | 712 tests in 387 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |
| 11467e6 | 2 (`taskset -c 0,1`) | 2035 s (33.9 minutes) | about 1550 s | 712 tests in 475 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |

The plan holds the run on all cores to 45 minutes and the run on two cores to 100 minutes, and all ten runs meet those targets. CI must also end within 60 minutes, measured on two cores as well. The two-core runs of commits c8cef53 and a071d57 are over it, by 2.5 and 5.3 minutes, and the two-core runs of commits ef5692a, 9029b5f and 11467e6 are within it. The pairs of commits ef5692a, 9029b5f and 11467e6 ran on a machine about twice as fast per ngspice CPU second as the earlier pairs, so their figures do not show that the profile became cheaper. The two runs of commit 11467e6 shared the machine for the whole six-core run. The six-core run of commit 9029b5f ran beside the last ten minutes of a two-core run of commit 17fd140, and its own two-core run started 13 minutes after it, so the two overlapped for only about two minutes. Commit a071d57 runs the sign-off beside the tests. That shortened the part after the flow from about 940 s to 790 s on two cores and from about 780 s to 600 s on six, but the flow of that pair was slower (below), so its whole runs were longer.

## Cost by stage and corner

ngspice CPU seconds of the six-core run of commit 11467e6, from each corner's `gates.json`. The corners ran side by side on one pool, so the wall time is the time from the start of the run to the end of the corner's gates.

| corner | arcs | contour | verify | off-grid checks | testbench | library checks | sum | gates done after |
|---|---|---|---|---|---|---|---|---|
| tt | 410 | 1020 | 360 | 125 | 207 | 28 | 2150 | 699 s |
| ss | 57 | 228 | 137 | 25 | 188 | 27 | 662 | 484 s |
| ff | 55 | 122 | 70 | 9 | 151 | 28 | 435 | 392 s |
| all | 522 | 1370 | 567 | 159 | 546 | 83 | 3247 | |

The two-core run of the same commit spent 3011 ngspice CPU seconds on the same decks. Against the six-core run of commit 9029b5f (2735 s), every stage took longer, the unchanged contour decks by 20% (1146 to 1370 s), because the two-core run shared the machine for the whole of this run. The library checks grew from 32 to 83 s, because they also simulate the chains of four, six and eight inverters and the fanout paths.

## What the two-core run is spent on

On two cores the flow keeps both cores busy and takes about as long as its ngspice CPU seconds over 1.9 to 2. The tests take 250 to 790 s, mostly on one core, and the slowest of them simulate. The sign-off takes 70 to 450 s, most of it in its four faults.

The plan's CI sample still lacks the other flip-flops, the latches, the scan flip-flop and the statistics, priced at 5000 to 7000 CPU seconds more on the machine of the earlier pairs, so the sample of the plan does not fit two cores in 60 minutes as it is priced. The `budget:ci` row stays until the whole sample is measured within the limit on both.
