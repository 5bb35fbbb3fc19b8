# CI budget

The CI budget is measured by cloning the commit into a fresh folder, with a copy of the shared folder beside it, and running `.ci/run` there with an empty HOME, `CI=true` and no job cache. Each pair of runs below ran at the same time on one machine of eight cores, each on cores of its own: the two-core run under `taskset -c 0,1` and the other under `taskset -c 2-7`, so the "all cores" figure is of six cores, not eight.

| commit | cores | whole `.ci/run` | flow | pytest | sign-off | status |
|---|---|---|---|---|---|---|
| c8cef53 | 6 (`taskset -c 2-7`) | 1882 s (31.4 minutes) | about 1100 s | 644 tests in 585 s | SIGNOFF PASS, 4 of 4 faults caught, about 190 s after the tests | 0 |
| c8cef53 | 2 (`taskset -c 0,1`) | 3751 s (62.5 minutes) | about 2810 s | 644 tests in 571 s | SIGNOFF PASS, 4 of 4 faults caught, about 370 s after the tests | 0 |
| a071d57 | 6 (`taskset -c 2-7`) | 1992 s (33.2 minutes) | about 1390 s | 644 tests in 606 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |
| a071d57 | 2 (`taskset -c 0,1`) | 3918 s (65.3 minutes) | about 3130 s | 644 tests in 791 s | SIGNOFF PASS, 4 of 4 faults caught, beside the tests | 0 |

The plan holds the run on all cores to 45 minutes and the run on two cores to 100 minutes, and all four runs meet those targets. CI must also end within 60 minutes, measured on two cores as well, and both two-core runs are over it, by 2.5 and 5.3 minutes, so the `budget:ci` row of the pending list names them. Commit a071d57 runs the sign-off beside the tests. That shortened the part after the flow from about 940 s to 790 s on two cores and from about 780 s to 600 s on six, but the flow of that pair was slower (below), so its whole runs were longer.

## Cost by stage and corner

ngspice CPU seconds of the six-core run of commit c8cef53, from each corner's `gates.json`. The corners ran side by side on one pool, so the wall time is the time from the start of the run to the end of the corner's gates.

| corner | arcs | contour | verify | off-grid checks | testbench | library checks | sum | gates done after |
|---|---|---|---|---|---|---|---|---|
| tt | 515 | 1834 | 628 | 169 | 298 | 10 | 3454 | 1085 s |
| ss | 50 | 409 | 261 | 44 | 333 | 8 | 1106 | 801 s |
| ff | 44 | 208 | 130 | 16 | 275 | 10 | 683 | 602 s |
| all | 608 | 2451 | 1019 | 229 | 907 | 29 | 5242 | |

The four runs simulated the same 635 decks (their job caches hold the same keys), and each pair stored the same contours at every corner. Over the profile they spent 5242 and 5453 ngspice CPU seconds (commit c8cef53, six and two cores) and 5947 and 5807 (commit a071d57), the same decks in each. The 13% between the pairs is the spread of CPU time between runs of the same decks on this machine, and it moved the two-core flow from about 2810 s to 3130 s. The search spent 5.00 transients a converged point at tt, 5.19 at ss and 5.16 at ff.

## What the two-core run is spent on

On two cores the flow keeps both cores busy and takes about as long as its ngspice CPU seconds over 1.9. The tests take 570 to 790 s, mostly on one core, and the slowest of them simulate: in the two-core run of commit a071d57, `tests/test_jobs.py::test_later_corner_waits_for_the_first_corners_contours` took 110 s, the setup of `tests/test_testbench.py::test_half_step_agrees_with_the_testbench_step` 76 s, and the next eight 16 to 27 s each. The sign-off takes 190 to 450 s, most of it in its four faults.

To bring the two-core run within 60 minutes with room for the spread between runs, about 8 minutes must go: for example about 900 CPU seconds of the flow, or the simulation in the slowest tests. The plan's CI sample still lacks the other flip-flops, the latches, the scan flip-flop and the statistics, priced at 5000 to 7000 CPU seconds more, so the sample of the plan does not fit two cores in 60 minutes as it is priced. The `budget:ci` row stays until the whole sample is measured within the limit on both.
