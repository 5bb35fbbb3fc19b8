# Amtail run ci-ss

This report was made at the ss corner by `amtail run --profile ci --jobs 6`, which ran the corners tt, ss, ff, at commit 11467e6 on 2026-12-22, with ngspice-45 and the job cache on (0 of 34 contour decks reused). The library is `build/ci/lib/ss/amtail_ss.lib`.

## Gates

A gate passes when its figure is within its limit. Where every value has a bound of its own, the figure and limit are those of the value furthest past or nearest to its bound, named in the note. The margin cover's figure is a slack, which must not be negative.

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | 0.336 ps | 2 ps | pass | over 49 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | 0.288 ps | 2 ps | pass | over 40 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 24 |
| kit median sg13g2_dfrbp_1/D | 12.295 % | 25 % | pass | over 16 independent values, each error divided by the kit value or 20 ps, whichever is larger in size |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 552 checks at interval and cell middles |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 696 checks at interval and cell middles |
| off-grid pairs sg13g2_dfrbp_1/D | 1.460 ps | 2 ps | pass | gap nearest its own bound over 8 decided values, margin included: sg13g2_dfrbp_1/D/c1/0.04785_0.0771 hold needed 38.25 ps, gap +1.460 ps, bound 5% of the needed value or 2 ps, whichever is larger |
| undecided searches sg13g2_dfrbp_1/D | 0.000 searches | 0 searches | pass | of 16 |
| margin budget sg13g2_dfrbp_1/D | 1.557 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow, for the value nearest its own bound over 16 values: sg13g2_dfrbp_1/D/c1/0.0576_0.0576 hold_rising, bound 5% of the written value or 2 ps, whichever is larger |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 12 |
| failing-side bow sg13g2_dfrbp_1/D | 0.000 ps | 0.5 ps | pass | deepest failing-side gap over 8 decided fixed-skew gaps of the contour-pair table, none on the failing side |
| margin cover sg13g2_dfrbp_1/D | 0.237 ps | 0 ps | pass | slack of the least fixed-skew gap of the written tables over 0.34 ps of testbench spread, which must not be negative, over 8 decided gaps: sg13g2_dfrbp_1/D/c0/0.0538_0.0736 hold +0.577 ps |
| testbench spread sg13g2_dfrbp_1/D | 0.335 ps | 0.34 ps | pass | worst difference of the needed skews over 16 searches at 8 grid points, at sg13g2_dfrbp_1/D/c0/0.0381_0.0576 setup |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2.306 ps | pass | gap nearest its own bound over 8 points: 0.0576/0.0966 captured 1 hold, bound 5% of the direct value or 2 ps, whichever is larger |
| timed paths | 8.080 % | 10 % | pass | worst of 28 paths, in size, on 2 inverters from 0.174 ns rise (+8.08%) |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs. An upright cross marks the end of an unseen ray's bracket that missed.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | unseen rays missed | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | full | 181.06 | -74.14 | 226.22 / 8.14 | 54.27 | 0.46 | 226.41 / 8.41 | 0.336 | 0 | 258 | 50 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 162.08 | -64.76 |  | 54.27 |  | 210.98 / 22.73 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 189.85 | -81.83 |  | 54.27 |  | 239.32 / 6.45 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 170.86 | -72.41 |  | 54.27 |  | 223.91 / 20.86 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | full | 186.56 | -29.27 | 192.33 / 32.36 | 63.45 | 0.47 | 192.49 / 32.67 | 0.288 | 0 | 231 | 41 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 171.12 | -15.13 |  | 63.45 |  | 177.35 / 47.43 |  |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 194.27 | -38.09 |  | 63.45 |  | 204.58 / 32.62 |  |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 178.81 | -23.83 |  | 63.45 |  | 188.74 / 46.12 |  |  | 25 | 5 |

![verification errors](contour_errors.png)

The worst measured contour error is 0.336 ps over 89 unseen rays (the limit is 2 ps).
The bracket of each unseen ray ends 2 ps either side of the traced contour. No unseen ray missed its bracket.

## Search cost by source of prediction

The search is `predicted`. It spent 732 transients on 141 converged points, 5.19 transients a point, over every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 48 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 52 | 6 | 8.7 | 203.63 | 255.49 |
| chord | chord of two traced rays of the same contour | 311 | 70 | 4.4 | 0.74 | 15.23 |
| chain | traced neighbour in the same deck plus the prediction's step | 128 | 26 | 4.9 | 1.00 | 92.89 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 16 | 3 | 5.3 | 1.28 | 6.30 |
| grid | ray from earlier grid points (extrapolated in the predicted search) | 18 | 4 | 4.5 | 7.46 | 7.91 |
| grid_axis | independent value from earlier grid points | 36 | 8 | 4.5 | 2.11 | 5.00 |
| corner | ray at the first corner plus the corners' difference at the wave predecessor | 24 | 6 | 4.0 | 0.94 | 1.23 |
| corner_axis | independent value at the first corner plus the corners' difference at the wave predecessor | 59 | 12 | 4.9 | 0.46 | 5.17 |
| scaled | ray at the first corner, scaled by the reference delays | 17 | 2 | 8.5 | 49.97 | 49.97 |
| scaled_axis | independent value at the first corner, scaled by the reference delays | 23 | 4 | 5.8 | 15.90 | 25.61 |
| all |  | 732 | 141 | 5.19 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 181.06 | 178.58 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -74.14 | -94.02 | 21.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup_rising | fall_constraint | 162.08 | 165.02 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold_rising | rise_constraint | -64.76 | -88.11 | 26.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 189.85 | 187.33 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -81.83 | -101.01 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 170.86 | 173.78 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -72.41 | -95.08 | 23.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 186.56 | 188.81 | 1.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -29.27 | -42.96 | 31.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup_rising | rise_constraint | 171.12 | 181.27 | 5.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold_rising | fall_constraint | -15.13 | -31.51 | 52.0 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 194.27 | 196.83 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -38.09 | -50.90 | 25.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 178.81 | 189.25 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -23.83 | -39.45 | 39.6 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% of the needed value or 2 ps, whichever is larger. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | written | hold at the setup | 225.15 | 14.61 | 13.99 | +0.624 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | written | setup at the hold | 14.61 | 225.15 | 224.49 | +0.661 | 11.22 |
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | contour pair | hold at the setup | 224.96 | 14.34 | 14.18 | +0.156 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | contour pair | setup at the hold | 14.34 | 224.96 | 224.76 | +0.195 | 11.24 |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | written | hold at the setup | 230.48 | 12.74 | 12.16 | +0.577 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | written | setup at the hold | 12.74 | 230.48 | 229.85 | +0.625 | 11.49 |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | contour pair | hold at the setup | 230.28 | 12.46 | 12.31 | +0.154 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | contour pair | setup at the hold | 12.46 | 230.28 | 230.13 | +0.155 | 11.51 |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | written | hold at the setup | 190.79 | 39.71 | 38.25 | +1.460 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | written | setup at the hold | 39.71 | 190.79 | 189.47 | +1.320 | 9.47 |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | contour pair | hold at the setup | 190.57 | 39.27 | 38.48 | +0.793 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | contour pair | setup at the hold | 39.27 | 190.57 | 189.86 | +0.705 | 9.49 |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | written | hold at the setup | 195.78 | 38.27 | 36.90 | +1.368 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | written | setup at the hold | 38.27 | 195.78 | 194.66 | +1.121 | 9.73 |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | contour pair | hold at the setup | 195.55 | 37.82 | 37.16 | +0.664 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | contour pair | setup at the hold | 37.82 | 195.55 | 195.03 | +0.529 | 9.75 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.45 ps for captured 0, 0.45 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | setup_rising | 224.88 | 225.15 | +0.27 | +0.42 |
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | hold_rising | 14.28 | 14.61 | +0.33 | +0.42 |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | setup_rising | 230.20 | 230.48 | +0.27 | +0.39 |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | hold_rising | 12.45 | 12.74 | +0.28 | +0.39 |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | setup_rising | 189.92 | 190.79 | +0.87 | +0.86 |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | hold_rising | 39.19 | 39.71 | +0.52 | +0.86 |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | setup_rising | 195.01 | 195.78 | +0.77 | +0.72 |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | hold_rising | 37.85 | 38.27 | +0.42 | +0.72 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient, a search driven from Python and a time step of 1 ps. Both bracket the value to 0.01 ps. The worst difference is the corner's measured spread, which the spec's 0.34 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | wider bracket (ps) | testbench runs |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold at the setup | 192.49 | 32.194 | 32.275 | +0.081 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup at the hold | 32.67 | 192.008 | 192.092 | +0.084 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold at the setup | 204.58 | 31.821 | 31.889 | +0.068 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup at the hold | 32.62 | 203.962 | 204.015 | +0.053 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold at the setup | 177.35 | 46.602 | 46.713 | +0.112 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup at the hold | 47.43 | 176.494 | 176.614 | +0.120 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold at the setup | 188.74 | 45.371 | 45.477 | +0.106 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup at the hold | 46.12 | 188.110 | 188.204 | +0.094 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold at the setup | 226.41 | 7.887 | 8.217 | +0.330 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup at the hold | 8.41 | 225.886 | 226.220 | +0.335 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold at the setup | 239.32 | 5.940 | 6.201 | +0.262 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup at the hold | 6.45 | 238.798 | 239.066 | +0.268 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold at the setup | 210.98 | 22.223 | 22.522 | +0.299 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup at the hold | 22.73 | 210.486 | 210.778 | +0.293 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold at the setup | 223.91 | 20.335 | 20.576 | +0.241 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup at the hold | 20.86 | 223.396 | 223.630 | +0.234 | 0.009 | 5 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | pair | 225.15 | 14.61 | 396.42 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | setup | 225.15 | 1128.50 | 365.16 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.04785_0.0771 | hold | 1128.50 | 14.61 | 369.32 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | pair | 230.48 | 12.74 | 394.71 | 359.49 | pass |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | setup | 230.48 | 1122.67 | 363.47 | 359.49 | pass |
| sg13g2_dfrbp_1/D/c0/0.0538_0.0736 | hold | 1122.67 | 12.74 | 367.37 | 359.49 | pass |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | pair | 190.79 | 39.71 | 434.40 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | setup | 190.79 | 1128.50 | 426.82 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.04785_0.0771 | hold | 1128.50 | 39.71 | 395.38 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | pair | 195.78 | 38.27 | 432.88 | 394.77 | pass |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | setup | 195.78 | 1122.67 | 424.08 | 394.77 | pass |
| sg13g2_dfrbp_1/D/c1/0.0538_0.0736 | hold | 1122.67 | 38.27 | 393.69 | 394.77 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0381/0.0576 | 0 | 226.41 / 226.41 | 8.41 / 8.41 | pass |
| 0.0381/0.0966 | 0 | 210.98 / 210.98 | 22.73 / 22.73 | pass |
| 0.0576/0.0576 | 0 | 239.32 / 239.32 | 6.45 / 6.45 | pass |
| 0.0576/0.0966 | 0 | 223.91 / 223.91 | 20.86 / 20.86 | pass |
| 0.0381/0.0576 | 1 | 192.49 / 192.49 | 32.67 / 32.68 | pass |
| 0.0381/0.0966 | 1 | 177.35 / 177.35 | 47.43 / 47.43 | pass |
| 0.0576/0.0576 | 1 | 204.58 / 204.58 | 32.62 / 32.62 | pass |
| 0.0576/0.0966 | 1 | 188.74 / 188.74 | 46.12 / 46.12 | pass |

## Timed paths

| path | edge | OpenSTA (ns) | ngspice (ns) | error (%) | verdict |
|---|---|---|---|---|---|
| r0->r1 | rise | 0.3168 | 0.3175 | -0.21 | pass |
| r0->r1 | fall | 0.2888 | 0.2890 | -0.04 | pass |
| r1->r2 | rise | 0.3168 | 0.3175 | -0.21 | pass |
| r1->r2 | fall | 0.2888 | 0.2890 | -0.04 | pass |
| 2 inverters from 0.0966 ns | rise | 0.1038 | 0.0964 | 7.76 | pass |
| 2 inverters from 0.0966 ns | fall | 0.1073 | 0.1016 | 5.64 | pass |
| 2 inverters from 0.174 ns | rise | 0.1345 | 0.1244 | 8.08 | pass |
| 2 inverters from 0.174 ns | fall | 0.1379 | 0.1294 | 6.54 | pass |
| 3 inverters from 0.0966 ns | rise | 0.1466 | 0.1419 | 3.34 | pass |
| 3 inverters from 0.0966 ns | fall | 0.1437 | 0.1390 | 3.41 | pass |
| 3 inverters from 0.174 ns | rise | 0.1792 | 0.1709 | 4.84 | pass |
| 3 inverters from 0.174 ns | fall | 0.1754 | 0.1678 | 4.53 | pass |
| 4 inverters from 0.0966 ns | rise | 0.1827 | 0.1795 | 1.75 | pass |
| 4 inverters from 0.0966 ns | fall | 0.1864 | 0.1848 | 0.87 | pass |
| 4 inverters from 0.174 ns | rise | 0.2143 | 0.2083 | 2.89 | pass |
| 4 inverters from 0.174 ns | fall | 0.2190 | 0.2138 | 2.41 | pass |
| 6 inverters from 0.0966 ns | rise | 0.2614 | 0.2631 | -0.62 | pass |
| 6 inverters from 0.0966 ns | fall | 0.2652 | 0.2684 | -1.18 | pass |
| 6 inverters from 0.174 ns | rise | 0.2931 | 0.2919 | 0.43 | pass |
| 6 inverters from 0.174 ns | fall | 0.2978 | 0.2974 | 0.14 | pass |
| 8 inverters from 0.0966 ns | rise | 0.3402 | 0.3466 | -1.84 | pass |
| 8 inverters from 0.0966 ns | fall | 0.3440 | 0.3519 | -2.25 | pass |
| 8 inverters from 0.174 ns | rise | 0.3719 | 0.3754 | -0.93 | pass |
| 8 inverters from 0.174 ns | fall | 0.3766 | 0.3809 | -1.14 | pass |
| Q into 8 inverters, the others open | rise | 0.7305 | 0.7666 | -4.70 | pass |
| Q into 8 inverters, the others open | fall | 0.6673 | 0.6935 | -3.78 | pass |
| Q into 8 inverters, the others loaded | rise | 0.7305 | 0.7438 | -1.79 | pass |
| Q into 8 inverters, the others loaded | fall | 0.6673 | 0.6745 | -1.07 | pass |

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
| arcs | 57 | 57 |
| contour | 228 | 228 |
| verify | 137 | 137 |
| library checks | 27 | 27 |
| off-grid checks | 25 | 25 |
| testbench | 189 | 188 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA. A stage whose every deck came from the job cache is marked cached.

The run took 484 s of wall time.
