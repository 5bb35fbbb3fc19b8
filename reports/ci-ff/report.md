# Amtail run ci-ff

This report was made at the ff corner by `amtail run --profile ci --jobs 6`, which ran the corners tt, ss, ff, at commit 11467e6 on 2026-12-22, with ngspice-45 and the job cache on (0 of 27 contour decks reused). The library is `build/ci/lib/ff/amtail_ff.lib`.

## Gates

A gate passes when its figure is within its limit. Where every value has a bound of its own, the figure and limit are those of the value furthest past or nearest to its bound, named in the note. The margin cover's figure is a slack, which must not be negative.

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.287 ps | 2 ps | pass | over 32 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.141 ps | 2 ps | pass | over 28 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 24 |
| kit median sg13g2_dfrbp_1/D | 5.508 % | 25 % | pass | over 16 independent values, each error divided by the kit value or 20 ps, whichever is larger in size |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 552 checks at interval and cell middles |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 696 checks at interval and cell middles |
| off-grid pairs sg13g2_dfrbp_1/D | 1.339 ps | 2 ps | pass | gap nearest its own bound over 4 decided values, margin included: sg13g2_dfrbp_1/D/c1/0.0284_0.0284 hold needed 13.30 ps, gap +1.339 ps, bound 5% of the needed value or 2 ps, whichever is larger |
| undecided searches sg13g2_dfrbp_1/D | 0.000 searches | 0 searches | pass | of 8 |
| margin budget sg13g2_dfrbp_1/D | 1.523 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow, for the value nearest its own bound over 16 values: sg13g2_dfrbp_1/D/c1/0.0186_0.0381 hold_rising, bound 5% of the written value or 2 ps, whichever is larger |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 6 |
| failing-side bow sg13g2_dfrbp_1/D | 0.000 ps | 0.5 ps | pass | deepest failing-side gap over 4 decided fixed-skew gaps of the contour-pair table, none on the failing side |
| margin cover sg13g2_dfrbp_1/D | 0.342 ps | 0 ps | pass | slack of the least fixed-skew gap of the written tables over 0.21 ps of testbench spread, which must not be negative, over 4 decided gaps: sg13g2_dfrbp_1/D/c0/0.0284_0.0284 hold +0.552 ps |
| testbench spread sg13g2_dfrbp_1/D | 0.196 ps | 0.21 ps | pass | worst difference of the needed skews over 16 searches at 8 grid points, at sg13g2_dfrbp_1/D/c0/0.0381_0.0186 setup |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.000 ps | 2 ps | pass | gap nearest its own bound over 8 points: 0.0381/0.0381 captured 0 hold, bound 5% of the direct value or 2 ps, whichever is larger |
| timed paths | 6.447 % | 10 % | pass | worst of 28 paths, in size, on Q into 8 inverters, the others open rise (-6.45%) |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs. An upright cross marks the end of an unseen ray's bracket that missed.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | unseen rays missed | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 69.43 | -35.07 | 89.10 / -0.17 | 50.62 | 0.36 | 89.26 / 0.02 | 0.287 | 0 | 168 | 33 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 60.74 | -31.11 |  | 50.62 |  | 82.46 / 6.29 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 77.22 | -41.98 |  | 50.62 |  | 101.54 / -1.41 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 68.54 | -37.88 |  | 50.62 |  | 94.67 / 4.90 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 75.34 | -16.90 | 77.72 / 11.48 | 56.25 | 0.37 | 77.87 / 11.70 | 0.141 | 0 | 153 | 29 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 68.09 | -10.17 |  | 56.25 |  | 70.82 / 18.75 |  |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 82.23 | -24.87 |  | 56.25 |  | 89.48 / 10.82 |  |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 75.01 | -18.00 |  | 56.25 |  | 81.95 / 17.21 |  |  | 26 | 5 |

![verification errors](contour_errors.png)

The worst measured contour error is 0.287 ps over 60 unseen rays (the limit is 2 ps).
The bracket of each unseen ray ends 2 ps either side of the traced contour. No unseen ray missed its bracket.

## Search cost by source of prediction

The search is `predicted`. It spent 526 transients on 102 converged points, 5.16 transients a point, over every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 34 | 0 |  |  |  |
| chord | chord of two traced rays of the same contour | 186 | 44 | 4.2 | 0.48 | 7.26 |
| chain | traced neighbour in the same deck plus the prediction's step | 151 | 28 | 5.4 | 2.57 | 46.83 |
| corner | ray at the first corner plus the corners' difference at the wave predecessor | 35 | 8 | 4.4 | 0.21 | 0.99 |
| corner_axis | independent value at the first corner plus the corners' difference at the wave predecessor | 79 | 16 | 4.9 | 0.51 | 1.60 |
| scaled | ray at the first corner, scaled by the reference delays | 14 | 2 | 7.0 | 26.78 | 26.78 |
| scaled_axis | independent value at the first corner, scaled by the reference delays | 27 | 4 | 6.8 | 1.89 | 9.69 |
| all |  | 526 | 102 | 5.16 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 69.43 | 68.47 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -35.07 | -39.12 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 60.74 | 64.82 | 6.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -31.11 | -37.60 | 17.3 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 77.22 | 73.69 | 4.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -41.98 | -43.06 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 68.54 | 70.05 | 2.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -37.88 | -41.53 | 8.8 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 75.34 | 73.36 | 2.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -16.90 | -22.01 | 23.2 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | rise_constraint | 68.09 | 71.27 | 4.5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | fall_constraint | -10.17 | -18.91 | 43.7 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 82.23 | 78.20 | 5.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -24.87 | -26.41 | 5.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 75.01 | 76.09 | 1.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -18.00 | -23.33 | 22.8 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% of the needed value or 2 ps, whichever is larger. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 92.00 | 2.46 | 1.91 | +0.552 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 2.46 | 92.00 | 91.44 | +0.559 | 4.57 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 91.83 | 2.26 | 2.09 | +0.168 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | 2.26 | 91.83 | 91.63 | +0.198 | 4.58 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 80.04 | 14.63 | 13.30 | +1.339 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 14.63 | 80.04 | 78.91 | +1.135 | 3.95 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 79.82 | 14.31 | 13.53 | +0.780 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 14.31 | 79.82 | 79.17 | +0.652 | 3.96 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.35 ps for captured 0, 0.35 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 91.61 | 92.00 | +0.39 | +0.37 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | 2.31 | 2.46 | +0.16 | +0.37 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 79.30 | 80.04 | +0.74 | +0.84 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 14.12 | 14.63 | +0.52 | +0.84 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient, a search driven from Python and a time step of 1 ps. Both bracket the value to 0.01 ps. The worst difference is the corner's measured spread, which the spec's 0.21 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | wider bracket (ps) | testbench runs |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 77.87 | 11.272 | 11.364 | +0.092 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 11.70 | 77.423 | 77.530 | +0.107 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold at the setup | 89.48 | 10.179 | 10.270 | +0.090 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup at the hold | 10.82 | 88.979 | 89.069 | +0.091 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold at the setup | 70.82 | 17.981 | 18.049 | +0.068 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup at the hold | 18.75 | 70.030 | 70.113 | +0.083 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold at the setup | 81.95 | 16.555 | 16.573 | +0.018 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup at the hold | 17.21 | 81.430 | 81.456 | +0.026 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 89.26 | -0.398 | -0.284 | +0.114 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | 0.02 | 88.835 | 88.949 | +0.115 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold at the setup | 101.54 | -1.845 | -1.651 | +0.194 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup at the hold | -1.41 | 101.094 | 101.290 | +0.196 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold at the setup | 82.46 | 5.827 | 5.915 | +0.089 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup at the hold | 6.29 | 81.994 | 82.086 | +0.092 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold at the setup | 94.67 | 4.527 | 4.711 | +0.183 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup at the hold | 4.90 | 94.296 | 94.486 | +0.190 | 0.009 | 6 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 92.00 | 2.46 | 160.79 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 92.00 | 1047.33 | 148.38 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 2.46 | 149.25 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 80.04 | 14.63 | 175.03 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 80.04 | 1047.33 | 171.44 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 14.63 | 160.17 | 160.28 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 89.26 / 89.27 | 0.02 / 0.03 | pass |
| 0.0186/0.0381 | 0 | 82.46 / 82.46 | 6.29 / 6.29 | pass |
| 0.0381/0.0186 | 0 | 101.54 / 101.54 | -1.41 / -1.41 | pass |
| 0.0381/0.0381 | 0 | 94.67 / 94.67 | 4.90 / 4.90 | pass |
| 0.0186/0.0186 | 1 | 77.87 / 77.87 | 11.70 / 11.71 | pass |
| 0.0186/0.0381 | 1 | 70.82 / 70.82 | 18.75 / 18.75 | pass |
| 0.0381/0.0186 | 1 | 89.48 / 89.48 | 10.82 / 10.82 | pass |
| 0.0381/0.0381 | 1 | 81.95 / 81.95 | 17.21 / 17.21 | pass |

## Timed paths

| path | edge | OpenSTA (ns) | ngspice (ns) | error (%) | verdict |
|---|---|---|---|---|---|
| r0->r1 | rise | 0.1475 | 0.1491 | -1.09 | pass |
| r0->r1 | fall | 0.1377 | 0.1387 | -0.76 | pass |
| r1->r2 | rise | 0.1475 | 0.1491 | -1.09 | pass |
| r1->r2 | fall | 0.1377 | 0.1387 | -0.76 | pass |
| 2 inverters from 0.0966 ns | rise | 0.0551 | 0.0531 | 3.80 | pass |
| 2 inverters from 0.0966 ns | fall | 0.0554 | 0.0542 | 2.22 | pass |
| 2 inverters from 0.174 ns | rise | 0.0690 | 0.0666 | 3.60 | pass |
| 2 inverters from 0.174 ns | fall | 0.0676 | 0.0663 | 1.89 | pass |
| 3 inverters from 0.0966 ns | rise | 0.0741 | 0.0719 | 3.07 | pass |
| 3 inverters from 0.0966 ns | fall | 0.0739 | 0.0717 | 3.15 | pass |
| 3 inverters from 0.174 ns | rise | 0.0879 | 0.0850 | 3.34 | pass |
| 3 inverters from 0.174 ns | fall | 0.0897 | 0.0863 | 4.01 | pass |
| 4 inverters from 0.0966 ns | rise | 0.0904 | 0.0886 | 2.09 | pass |
| 4 inverters from 0.0966 ns | fall | 0.0907 | 0.0899 | 0.89 | pass |
| 4 inverters from 0.174 ns | rise | 0.1066 | 0.1032 | 3.25 | pass |
| 4 inverters from 0.174 ns | fall | 0.1050 | 0.1032 | 1.72 | pass |
| 6 inverters from 0.0966 ns | rise | 0.1225 | 0.1234 | -0.76 | pass |
| 6 inverters from 0.0966 ns | fall | 0.1228 | 0.1248 | -1.59 | pass |
| 6 inverters from 0.174 ns | rise | 0.1388 | 0.1381 | 0.49 | pass |
| 6 inverters from 0.174 ns | fall | 0.1372 | 0.1381 | -0.66 | pass |
| 8 inverters from 0.0966 ns | rise | 0.1544 | 0.1583 | -2.44 | pass |
| 8 inverters from 0.0966 ns | fall | 0.1547 | 0.1596 | -3.08 | pass |
| 8 inverters from 0.174 ns | rise | 0.1707 | 0.1730 | -1.30 | pass |
| 8 inverters from 0.174 ns | fall | 0.1691 | 0.1729 | -2.22 | pass |
| Q into 8 inverters, the others open | rise | 0.3122 | 0.3338 | -6.45 | pass |
| Q into 8 inverters, the others open | fall | 0.2896 | 0.3040 | -4.73 | pass |
| Q into 8 inverters, the others loaded | rise | 0.3122 | 0.3232 | -3.38 | pass |
| Q into 8 inverters, the others loaded | fall | 0.2896 | 0.2953 | -1.93 | pass |

## Sign-off

`signoff run signoff/amtail.toml` ended with PASS on this build.

| figure | value |
|---|---|
| kit_median_error_ff_constraints_pct | 67.26 |
| kit_median_error_ff_plain_pct | 5.46 |
| kit_median_error_ss_constraints_pct | 67.61 |
| kit_median_error_ss_plain_pct | 4.73 |
| kit_median_error_tt_constraints_pct | 73.67 |
| kit_median_error_tt_plain_pct | 3.09 |

The constraint median compares the written joint values with the kit's tables, whose setup and hold are defined differently, so it is a figure and not a gate.

## Cost

| stage | wall seconds (summed over jobs) | ngspice CPU seconds |
|---|---|---|
| arcs | 55 | 55 |
| contour | 122 | 122 |
| verify | 71 | 70 |
| library checks | 28 | 28 |
| off-grid checks | 9 | 9 |
| testbench | 152 | 151 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA. A stage whose every deck came from the job cache is marked cached.

The run took 392 s of wall time.
