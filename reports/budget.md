# CI budget

The CI budget is measured by cloning the commit into a fresh folder, with a copy of the shared folder beside it, and running `.ci/run` there with an empty HOME, `CI=true` and no job cache. Both runs below are of commit 7065bf6 on one machine of eight cores. They ran at the same time, each on cores of its own: the two-core run under `taskset -c 0,1` and the other under `taskset -c 2-7`, so the "all cores" figure is of six cores, not eight.

| run | cores | whole `.ci/run` | flow | pytest | sign-off | status |
|---|---|---|---|---|---|---|
| all cores | 6 (`taskset -c 2-7`) | 1958 s (32.6 minutes) | about 1360 s | 493 tests in 394 s | SIGNOFF PASS, 4 of 4 faults caught, about 220 s | 0 |
| two cores | 2 (`taskset -c 0,1`) | 3861 s (64.4 minutes) | about 3040 s | 493 tests in 448 s | SIGNOFF PASS, 4 of 4 faults caught, about 360 s | 0 |

The targets are 45 minutes on all cores and 100 minutes on two cores, a quarter and more below the 60-minute limit.

## Cost by stage and corner

ngspice CPU seconds of the six-core run, from each corner's `gates.json`. The corners ran side by side on one pool, so the wall time is the time from the start of the run to the end of the corner's gates.

| corner | arcs | contour | verify | off-grid checks | testbench | library checks | sum | gates done after |
|---|---|---|---|---|---|---|---|---|
| tt | 534 | 2030 | 746 | 213 | 372 | 12 | 3907 | 1355 s |
| ss | 53 | 456 | 294 | 59 | 460 | 12 | 1334 | 860 s |
| ff | 47 | 188 | 102 | 19 | 296 | 14 | 665 | 624 s |
| all | 634 | 2674 | 1142 | 291 | 1128 | 38 | 5906 | |

The search spent 4630 transients on 917 converged points over the profile, 5.05 a point (5.00 at tt, 5.19 at ss and 5.16 at ff), references and anchors included, the verification rays and pair trials not.

The two runs simulated the same 635 decks (their job caches hold the same keys) and stored the same contours. The two-core run spent 3909, 1267 and 709 ngspice CPU seconds at tt, ss and ff, 5885 in all. Stage by stage the two runs agree within 4% at tt except the testbench (372 against 316), and differ by up to 38% at ss and ff (the ff verification, 102 against 141), which is the spread of CPU time between runs of the same decks on this machine. In the two-core run the gates of tt, ss and ff were done 3034, 2558 and 1837 s after the run began, so its two cores were busy 97% of the flow.

## What changed the cost

Against the uncached two-core run of commit 0ea22f4 (11401 ngspice CPU seconds, 6631 s), the CI profile now costs 5906 CPU seconds. The parts are these.

- The verification rays start from a bracket `contour_ps` either side of the traced contour in the plane. On the four full contours at tt they took 4.6 to 5.2 transients a ray, the verify deck's reference and anchor included, against 8.0 to 9.2 from the cold bracket in the flow run of commit 6fe5247 on the same four contours, with the same ray counts. The worst errors were 0.099, 0.283, 0.288 and 0.106 ps against 0.118, 0.283, 0.292 and 0.104 ps, and no ray missed.
- ss and ff run a 2 x 2 sample each and the delay tables on the kit grid's first three transitions and loads. Their contour and verification CPU seconds fell from 3281 (ss) and 2475 (ff) in the run of commit 0ea22f4 to 750 and 290.
- The contour deck saves only its output and stops the reference two steps after its data pulse. At tt, the contour.json of the flow run of commit 7901ce8 holds the same 1324 values (independent values, reference delays, every traced crossing, knees and pairs) as the flow run of commit 6fe5247 before the change. None moved by more than 0.02 ps, and the worst move was below 0.0001 ps.
- The second testbench runs at a 1 ps step at four grid points per captured value at every corner. It costs 1128 CPU seconds, about a fifth of the profile, because its transients are five times as fine and ss's transients are long.
- tt gained 0.0771 ns on both constraint axes for the margin budget, 24 more knees.

## Room for the rest of the CI sample

The plan's CI sample still lacks the other flip-flops, the latches, the scan flip-flop and the statistics, priced in the plan at 1000 to 1500 CPU seconds a cell kind and about 950 for the statistics. On six cores the run left about 740 s of the 45 minutes, and the cores were busy about 72% of the flow (5906 CPU seconds in about 1360 s on six cores). On two cores the run left about 2140 s of the 100 minutes, room for about 4100 CPU seconds at the measured 1.94 CPU seconds a second. Neither is room for the four further cell kinds and the statistics, which the plan prices at 5000 to 7000 CPU seconds, so each further saving of the search, the testbench or the verification goes to that room. The `budget:ci` row of the pending list stays until the whole sample is measured within both targets.
