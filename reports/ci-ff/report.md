# Amtail run ci-ff

This report was made at the ff corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit 64b7fb2 on 2026-12-21, with ngspice-45 and the job cache on (160 of 160 contour decks reused). The library is `build/lib/ff/amtail_ff.lib`.

## Gates

A gate passes when its figure is within its limit. Where every value has a bound of its own, the figure and limit are those of the value furthest past or nearest to its bound, named in the note. The margin cover's figure is a slack, which must not be negative.

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.289 ps | 2 ps | pass | over 32 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.144 ps | 2 ps | pass | over 50 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.151 ps | 2 ps | pass | over 28 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.121 ps | 2 ps | pass | over 46 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 180 |
| kit median sg13g2_dfrbp_1/D | 8.918 % | 25 % | pass | over 120 independent values, each error divided by the kit value or 20 ps, whichever is larger in size |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1800 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.499 ps | 2 ps | pass | gap nearest its own bound over 32 decided values, margin included: sg13g2_dfrbp_1/D/c1/0.0284_0.0284 hold needed 13.23 ps, gap +1.499 ps, bound 5% of the needed value or 2 ps, whichever is larger |
| undecided searches sg13g2_dfrbp_1/D | 0.000 searches | 0 searches | pass | of 64 |
| margin budget sg13g2_dfrbp_1/D | 1.706 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow, for the value nearest its own bound over 120 values: sg13g2_dfrbp_1/D/c1/0.0186_0.0381 hold_rising, bound 5% of the written value or 2 ps, whichever is larger |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.297 ps | 0.5 ps | pass | deepest failing-side gap over 32 decided fixed-skew gaps of the contour-pair table: sg13g2_dfrbp_1/D/c0/0.0771_0.0771 setup -0.297 ps |
| margin cover sg13g2_dfrbp_1/D | 0.186 ps | 0 ps | pass | slack of the least fixed-skew gap of the written tables over 0.04 ps of testbench spread, which must not be negative, over 32 decided gaps: sg13g2_dfrbp_1/D/c0/0.0771_0.0771 setup +0.226 ps |
| testbench spread sg13g2_dfrbp_1/D | 0.004 ps | 0.04 ps | pass | worst difference of the needed skews over 8 searches at 4 grid points, at sg13g2_dfrbp_1/D/c1/0.174_0.174 setup |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2.003 ps | pass | gap nearest its own bound over 60 points: 0.174/0.174 captured 1 hold, bound 5% of the direct value or 2 ps, whichever is larger |
| timed paths | 0.470 % | 10 % | pass | worst of 4 paths, in size, on r0->r1 rise (-0.47%) |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 69.43 | -35.07 | 89.10 / -0.17 | 50.62 | 0.52 | 89.33 / 0.11 | 0.289 | 168 | 33 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 60.74 | -31.11 |  | 50.62 |  | 82.53 / 6.38 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 53.34 | -28.31 |  | 50.62 |  | 76.66 / 11.02 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 41.71 | -24.52 |  | 50.62 |  | 67.84 / 18.25 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 24.77 | -18.94 |  | 50.62 |  | 55.48 / 29.40 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 77.22 | -41.98 |  | 50.62 |  | 101.62 / -1.32 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 68.54 | -37.88 |  | 50.62 |  | 94.75 / 4.98 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | local | 61.11 | -35.16 |  | 50.62 |  | 88.97 / 9.70 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 49.47 | -31.31 |  | 50.62 |  | 80.19 / 17.03 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | local | 32.57 | -25.66 |  | 50.62 |  | 67.77 / 28.15 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 84.98 | -48.77 |  | 50.62 |  | 114.55 / -1.82 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | local | 76.31 | -44.68 |  | 50.62 |  | 107.70 / 4.49 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 68.91 | -41.93 |  | 50.62 |  | 101.98 / 9.29 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 57.29 | -38.00 |  | 50.62 |  | 93.15 / 16.61 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 40.44 | -32.24 |  | 50.62 |  | 80.70 / 27.74 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 100.06 | -61.81 |  | 50.62 |  | 140.31 / -1.84 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | local | 91.43 | -57.55 |  | 50.62 |  | 133.42 / 4.55 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 84.09 | -54.68 |  | 50.62 |  | 127.73 / 9.43 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 72.53 | -50.65 |  | 50.62 |  | 118.86 / 16.74 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 55.73 | -44.68 |  | 50.62 |  | 106.30 / 27.86 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 113.94 | -72.13 |  | 50.62 |  | 162.46 / -2.09 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | local | 105.45 | -67.95 |  | 50.62 |  | 155.66 / 4.15 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 98.17 | -65.09 |  | 50.62 |  | 149.98 / 8.96 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 86.61 | -61.21 |  | 50.62 |  | 141.14 / 16.16 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 69.78 | -55.29 |  | 50.62 |  | 128.47 / 27.15 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 126.75 | -80.64 |  | 50.62 |  | 181.86 / -2.56 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | local | 118.34 | -76.52 |  | 50.62 |  | 175.10 / 3.57 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 111.08 | -73.82 |  | 50.62 |  | 169.53 / 8.33 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 99.57 | -69.98 |  | 50.62 |  | 160.64 / 15.36 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 82.77 | -64.17 | 150.25 / 23.19 | 50.62 | 0.52 | 147.87 / 26.08 | 0.144 | 263 | 51 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 75.34 | -16.90 | 77.72 / 11.48 | 56.25 | 0.48 | 77.91 / 11.77 | 0.151 | 153 | 29 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 68.09 | -10.17 |  | 56.25 |  | 70.91 / 18.87 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 62.95 | -4.39 |  | 56.25 |  | 65.91 / 24.87 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 55.97 | 4.97 |  | 56.25 |  | 59.13 / 34.52 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 47.17 | 18.89 |  | 56.25 |  | 50.64 / 48.92 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 82.23 | -24.87 |  | 56.25 |  | 89.54 / 10.91 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 75.01 | -18.00 |  | 56.25 |  | 82.01 / 17.30 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | local | 69.89 | -12.18 |  | 56.25 |  | 76.44 / 22.46 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 62.92 | -2.75 |  | 56.25 |  | 68.96 / 31.12 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | local | 54.03 | 11.20 |  | 56.25 |  | 59.63 / 44.41 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 89.20 | -32.75 |  | 56.25 |  | 101.72 / 10.82 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | local | 81.99 | -25.82 |  | 56.25 |  | 94.23 / 17.32 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 76.87 | -19.93 |  | 56.25 |  | 88.47 / 22.26 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 69.89 | -10.42 |  | 56.25 |  | 80.36 / 30.09 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 60.89 | 3.62 |  | 56.25 |  | 70.05 / 42.15 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 102.89 | -47.34 |  | 56.25 |  | 125.59 / 11.46 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | local | 95.69 | -40.40 |  | 56.25 |  | 118.17 / 18.08 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 90.57 | -34.40 |  | 56.25 |  | 112.37 / 23.06 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 83.42 | -24.94 |  | 56.25 |  | 103.92 / 30.56 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 74.21 | -10.77 |  | 56.25 |  | 92.56 / 41.53 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 115.59 | -59.28 |  | 56.25 |  | 146.15 / 11.29 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | local | 108.50 | -52.46 |  | 56.25 |  | 138.84 / 17.79 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 103.29 | -46.67 |  | 56.25 |  | 133.08 / 22.74 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 95.97 | -37.34 |  | 56.25 |  | 124.46 / 30.12 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 86.33 | -23.34 |  | 56.25 |  | 112.65 / 40.88 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 127.49 | -69.35 |  | 56.25 |  | 164.34 / 10.63 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | local | 120.40 | -62.70 |  | 56.25 |  | 157.04 / 16.96 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 115.04 | -56.98 |  | 56.25 |  | 151.16 / 21.92 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 107.34 | -47.82 |  | 56.25 |  | 142.32 / 29.36 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 97.28 | -34.04 | 138.72 / 29.71 | 56.25 | 1.83 | 130.20 / 40.06 | 0.121 | 245 | 47 |

![verification errors](contour_errors.png)

The worst contour error is 0.289 ps over 156 unseen rays (the limit is 2 ps).

## Search cost by source of prediction

The search is `predicted`. It spent 2634 transients on 520 converged points, 5.07 transients a point, over every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 192 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 46 | 5 | 9.2 | 228.19 | 252.09 |
| chord | chord of two traced rays of the same contour | 519 | 120 | 4.3 | 0.49 | 18.94 |
| chain | traced neighbour in the same deck plus the prediction's step | 709 | 163 | 4.3 | 0.31 | 46.83 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 25 | 4 | 6.2 | 0.90 | 1.41 |
| corner | ray at the first corner plus the corners' difference at the wave predecessor | 384 | 74 | 5.2 | 0.99 | 6.71 |
| corner_axis | independent value at the first corner plus the corners' difference at the wave predecessor | 718 | 148 | 4.9 | 1.60 | 7.92 |
| scaled | ray at the first corner, scaled by the reference delays | 14 | 2 | 7.0 | 26.78 | 26.78 |
| scaled_axis | independent value at the first corner, scaled by the reference delays | 27 | 4 | 6.8 | 1.89 | 9.69 |
| all |  | 2634 | 520 | 5.07 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 69.43 | 68.47 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -35.07 | -39.12 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 60.74 | 64.82 | 6.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -31.11 | -37.60 | 17.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 53.34 | 61.16 | 12.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -28.31 | -36.08 | 21.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 41.71 | 53.86 | 22.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -24.52 | -33.03 | 25.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 24.77 | 39.38 | 37.1 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -18.94 | -26.99 | 29.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 77.22 | 73.69 | 4.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -41.98 | -43.06 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 68.54 | 70.05 | 2.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -37.88 | -41.53 | 8.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 61.11 | 66.40 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -35.16 | -40.01 | 12.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup_rising | fall_constraint | 49.47 | 59.11 | 16.3 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold_rising | rise_constraint | -31.31 | -36.96 | 15.3 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | setup_rising | fall_constraint | 32.57 | 44.64 | 27.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | hold_rising | rise_constraint | -25.66 | -30.90 | 17.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 84.98 | 78.92 | 7.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -48.77 | -46.99 | 3.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | setup_rising | fall_constraint | 76.31 | 75.28 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | hold_rising | rise_constraint | -44.68 | -45.46 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 68.91 | 71.64 | 3.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -41.93 | -43.94 | 4.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 57.29 | 64.36 | 11.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -38.00 | -40.88 | 7.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 40.44 | 49.91 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -32.24 | -34.82 | 7.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 100.06 | 89.38 | 12.0 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -61.81 | -54.86 | 12.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | setup_rising | fall_constraint | 91.43 | 85.75 | 6.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | hold_rising | rise_constraint | -57.55 | -53.32 | 7.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 84.09 | 82.12 | 2.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -54.68 | -51.79 | 5.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 72.53 | 74.86 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -50.65 | -48.73 | 3.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 55.73 | 60.45 | 7.8 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -44.68 | -42.65 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 113.94 | 99.75 | 14.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -72.13 | -62.66 | 15.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | setup_rising | fall_constraint | 105.45 | 96.13 | 9.7 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | hold_rising | rise_constraint | -67.95 | -61.13 | 11.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 98.17 | 92.51 | 6.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -65.09 | -59.59 | 9.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 86.61 | 85.27 | 1.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -61.21 | -56.52 | 8.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 69.78 | 70.90 | 1.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -55.29 | -50.43 | 9.6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 126.75 | 110.13 | 15.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -80.64 | -70.47 | 14.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | setup_rising | fall_constraint | 118.34 | 106.52 | 11.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | hold_rising | rise_constraint | -76.52 | -68.93 | 11.0 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 111.08 | 102.91 | 7.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -73.82 | -67.39 | 9.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 99.57 | 95.69 | 4.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -69.98 | -64.31 | 8.8 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 82.77 | 81.36 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -64.17 | -58.20 | 10.3 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 75.34 | 73.36 | 2.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -16.90 | -22.01 | 23.2 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | rise_constraint | 68.09 | 71.27 | 4.5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | fall_constraint | -10.17 | -18.91 | 43.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 62.95 | 69.19 | 9.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -4.39 | -15.80 | 57.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 55.97 | 65.03 | 13.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 4.97 | -9.60 | 72.8 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 47.17 | 56.76 | 16.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 18.89 | 2.71 | 80.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 82.23 | 78.20 | 5.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -24.87 | -26.41 | 5.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 75.01 | 76.09 | 1.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -18.00 | -23.33 | 22.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 69.89 | 73.99 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -12.18 | -20.24 | 39.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup_rising | rise_constraint | 62.92 | 69.78 | 9.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold_rising | fall_constraint | -2.75 | -14.06 | 56.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | setup_rising | rise_constraint | 54.03 | 61.44 | 12.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | hold_rising | fall_constraint | 11.20 | -1.80 | 65.0 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 89.20 | 83.04 | 7.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -32.75 | -30.82 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | setup_rising | rise_constraint | 81.99 | 80.91 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | hold_rising | fall_constraint | -25.82 | -27.75 | 6.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 76.87 | 78.79 | 2.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -19.93 | -24.67 | 19.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 69.89 | 74.54 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -10.42 | -18.52 | 40.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 60.89 | 66.11 | 7.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.62 | -6.31 | 49.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 102.89 | 92.72 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -47.34 | -39.64 | 19.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | setup_rising | rise_constraint | 95.69 | 90.55 | 5.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | hold_rising | fall_constraint | -40.40 | -36.59 | 10.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 90.57 | 88.38 | 2.5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -34.40 | -33.54 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 83.42 | 84.05 | 0.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -24.94 | -27.44 | 9.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 74.21 | 75.45 | 1.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -10.77 | -15.33 | 22.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 115.59 | 102.33 | 13.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -59.28 | -48.39 | 22.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | setup_rising | rise_constraint | 108.50 | 100.12 | 8.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | hold_rising | fall_constraint | -52.46 | -45.36 | 15.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 103.29 | 97.91 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -46.67 | -42.34 | 10.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 95.97 | 93.49 | 2.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -37.34 | -36.29 | 2.9 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 86.33 | 84.72 | 1.9 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -23.34 | -24.28 | 3.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 127.49 | 111.93 | 13.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -69.35 | -57.14 | 21.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | setup_rising | rise_constraint | 120.40 | 109.68 | 9.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | hold_rising | fall_constraint | -62.70 | -54.14 | 15.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 115.04 | 107.43 | 7.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -56.98 | -51.14 | 11.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 107.34 | 102.93 | 4.3 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -47.82 | -45.14 | 5.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 97.28 | 93.99 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -34.04 | -33.23 | 2.4 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% of the needed value or 2 ps, whichever is larger. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 92.07 | 2.55 | 1.88 | +0.673 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 2.55 | 92.07 | 91.36 | +0.713 | 4.57 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 91.83 | 2.26 | 2.09 | +0.168 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | 2.26 | 91.83 | 91.63 | +0.198 | 4.58 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | hold at the setup | 98.36 | 7.13 | 6.53 | +0.595 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | setup at the hold | 7.13 | 98.36 | 97.76 | +0.607 | 4.89 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | hold at the setup | 98.13 | 6.84 | 6.76 | +0.074 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | setup at the hold | 6.84 | 98.13 | 98.01 | +0.115 | 4.90 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | hold at the setup | 110.43 | 13.02 | 12.78 | +0.232 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | setup at the hold | 13.02 | 110.43 | 110.20 | +0.226 | 5.51 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | hold at the setup | 110.19 | 12.73 | 13.02 | -0.291 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | setup at the hold | 12.73 | 110.19 | 110.49 | -0.297 | 5.52 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | hold at the setup | 117.72 | 20.75 | 20.30 | +0.451 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | setup at the hold | 20.75 | 117.72 | 117.28 | +0.442 | 5.86 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | hold at the setup | 117.49 | 20.46 | 20.54 | -0.079 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | setup at the hold | 20.46 | 117.49 | 117.57 | -0.080 | 5.88 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | hold at the setup | 117.66 | 24.52 | 24.23 | +0.283 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | setup at the hold | 24.52 | 117.66 | 117.39 | +0.274 | 5.87 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | hold at the setup | 117.43 | 24.23 | 24.48 | -0.251 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | setup at the hold | 24.23 | 117.43 | 117.67 | -0.247 | 5.88 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | hold at the setup | 137.29 | 16.45 | 16.12 | +0.332 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | setup at the hold | 16.45 | 137.29 | 136.96 | +0.326 | 6.85 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | hold at the setup | 137.05 | 16.17 | 16.36 | -0.191 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | setup at the hold | 16.17 | 137.05 | 137.25 | -0.195 | 6.86 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | hold at the setup | 155.25 | 12.20 | 11.84 | +0.360 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | setup at the hold | 12.20 | 155.25 | 154.89 | +0.360 | 7.74 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | hold at the setup | 155.01 | 11.92 | 12.08 | -0.158 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | setup at the hold | 11.92 | 155.01 | 155.17 | -0.163 | 7.76 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | hold at the setup | 144.46 | 21.19 | 20.78 | +0.412 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | setup at the hold | 21.19 | 144.46 | 144.05 | +0.408 | 7.20 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | hold at the setup | 144.22 | 20.91 | 21.02 | -0.109 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | setup at the hold | 20.91 | 144.22 | 144.33 | -0.111 | 7.22 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 80.10 | 14.73 | 13.23 | +1.499 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 14.73 | 80.10 | 78.83 | +1.270 | 3.94 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 79.82 | 14.31 | 13.53 | +0.780 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 14.31 | 79.82 | 79.17 | +0.652 | 3.96 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | hold at the setup | 85.30 | 19.85 | 18.69 | +1.156 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | setup at the hold | 19.85 | 85.30 | 84.42 | +0.888 | 4.22 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | hold at the setup | 85.05 | 19.46 | 19.02 | +0.442 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | setup at the hold | 19.46 | 85.05 | 84.71 | +0.336 | 4.24 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | hold at the setup | 96.28 | 26.49 | 26.13 | +0.362 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | setup at the hold | 26.49 | 96.28 | 96.00 | +0.278 | 4.80 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | hold at the setup | 96.04 | 26.14 | 26.43 | -0.287 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | setup at the hold | 26.14 | 96.04 | 96.28 | -0.236 | 4.81 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | hold at the setup | 102.93 | 34.53 | 33.82 | +0.709 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | setup at the hold | 34.53 | 102.93 | 102.41 | +0.520 | 5.12 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | hold at the setup | 102.71 | 34.19 | 34.11 | +0.085 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | setup at the hold | 34.19 | 102.71 | 102.64 | +0.072 | 5.13 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | hold at the setup | 102.89 | 38.26 | 37.86 | +0.397 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | setup at the hold | 38.26 | 102.89 | 102.59 | +0.296 | 5.13 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | hold at the setup | 102.66 | 37.92 | 38.16 | -0.240 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | setup at the hold | 37.92 | 102.66 | 102.86 | -0.199 | 5.14 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | hold at the setup | 120.90 | 30.39 | 30.00 | +0.386 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | setup at the hold | 30.39 | 120.90 | 120.60 | +0.303 | 6.03 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | hold at the setup | 120.68 | 30.06 | 30.27 | -0.212 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | setup at the hold | 30.06 | 120.68 | 120.86 | -0.180 | 6.04 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | hold at the setup | 137.68 | 26.04 | 25.56 | +0.480 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | setup at the hold | 26.04 | 137.68 | 137.33 | +0.355 | 6.87 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | hold at the setup | 137.47 | 25.71 | 25.82 | -0.104 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | setup at the hold | 25.71 | 137.47 | 137.59 | -0.125 | 6.88 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | hold at the setup | 127.34 | 35.11 | 34.56 | +0.546 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | setup at the hold | 35.11 | 127.34 | 126.90 | +0.432 | 6.35 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | hold at the setup | 127.12 | 34.79 | 34.83 | -0.043 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | setup at the hold | 34.79 | 127.12 | 127.16 | -0.044 | 6.36 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.5 ps for captured 0, 0.45 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 91.61 | 92.07 | +0.46 | +0.48 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | 2.31 | 2.55 | +0.24 | +0.48 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup_rising | 97.94 | 98.36 | +0.43 | +0.41 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold_rising | 6.95 | 7.13 | +0.18 | +0.41 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 110.17 | 110.43 | +0.26 | +0.14 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 13.05 | 13.02 | -0.03 | +0.14 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 117.22 | 117.72 | +0.51 | +0.25 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 20.85 | 20.75 | -0.10 | +0.25 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 117.44 | 117.66 | +0.22 | +0.16 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 24.49 | 24.52 | +0.03 | +0.16 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 137.21 | 137.29 | +0.07 | +0.22 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 16.23 | 16.45 | +0.22 | +0.22 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 154.99 | 155.25 | +0.26 | +0.19 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 12.18 | 12.20 | +0.03 | +0.19 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 144.00 | 144.46 | +0.46 | +0.19 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 21.32 | 21.19 | -0.13 | +0.19 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 79.30 | 80.10 | +0.80 | +0.95 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 14.12 | 14.73 | +0.61 | +0.95 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup_rising | 84.73 | 85.30 | +0.57 | +0.65 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold_rising | 19.45 | 19.85 | +0.40 | +0.65 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 95.96 | 96.28 | +0.32 | +0.13 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 26.55 | 26.49 | -0.06 | +0.13 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 102.36 | 102.93 | +0.57 | +0.26 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 34.61 | 34.53 | -0.07 | +0.26 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 102.57 | 102.89 | +0.31 | +0.15 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 38.29 | 38.26 | -0.03 | +0.15 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 120.81 | 120.90 | +0.09 | +0.28 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 30.11 | 30.39 | +0.28 | +0.28 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 137.36 | 137.68 | +0.32 | +0.19 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 26.02 | 26.04 | +0.01 | +0.19 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 126.83 | 127.34 | +0.51 | +0.18 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 35.23 | 35.11 | -0.12 | +0.18 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient and a bisection driven from Python. Both bracket the value to 0.01 ps. The worst difference is the corner's measured spread, which the spec's 0.04 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | wider bracket (ps) | testbench runs |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 77.91 | 11.231 | 11.229 | -0.002 | 0.009 | 10 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 11.77 | 77.360 | 77.359 | -0.001 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold at the setup | 130.20 | 39.444 | 39.444 | -0.000 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup at the hold | 40.06 | 129.703 | 129.707 | +0.004 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 89.33 | -0.485 | -0.486 | -0.001 | 0.009 | 10 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | 0.11 | 88.748 | 88.748 | +0.001 | 0.009 | 10 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold at the setup | 147.87 | 25.521 | 25.519 | -0.003 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup at the hold | 26.08 | 147.317 | 147.320 | +0.003 | 0.009 | 10 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 92.07 | 2.55 | 160.60 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 92.07 | 1047.33 | 148.38 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 2.55 | 149.24 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | pair | 98.36 | 7.13 | 169.24 | 154.73 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup | 98.36 | 1079.83 | 155.75 | 154.73 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold | 1079.83 | 7.13 | 156.79 | 154.73 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 110.43 | 13.02 | 181.24 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 110.43 | 1128.50 | 165.77 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 13.02 | 167.00 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 117.72 | 20.75 | 195.62 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 117.72 | 1208.67 | 179.14 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 20.75 | 180.29 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 117.66 | 24.52 | 202.99 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 117.66 | 1254.00 | 185.48 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 24.52 | 186.53 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 137.29 | 16.45 | 188.10 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 137.29 | 1215.00 | 172.04 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 16.45 | 173.08 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 155.25 | 12.20 | 181.22 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 155.25 | 1257.50 | 165.78 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 12.20 | 166.74 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 144.46 | 21.19 | 198.50 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 144.46 | 1257.50 | 181.65 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 21.19 | 182.59 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 80.10 | 14.73 | 174.89 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 80.10 | 1047.33 | 171.39 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 14.73 | 160.17 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | pair | 85.30 | 19.85 | 183.81 | 168.13 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup | 85.30 | 1079.83 | 176.63 | 168.13 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold | 1079.83 | 19.85 | 168.18 | 168.13 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 96.28 | 26.49 | 196.15 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 96.28 | 1128.50 | 184.29 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 26.49 | 179.02 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 102.93 | 34.53 | 211.29 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 102.93 | 1208.67 | 196.88 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 34.53 | 193.46 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 102.89 | 38.26 | 218.95 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 102.89 | 1254.00 | 203.41 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 38.26 | 200.37 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 120.90 | 30.39 | 203.34 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 120.90 | 1215.00 | 188.25 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 30.39 | 185.66 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 137.68 | 26.04 | 196.15 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 137.68 | 1257.50 | 180.97 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 26.04 | 179.16 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 127.34 | 35.11 | 214.31 | 195.38 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 127.34 | 1257.50 | 197.84 | 195.38 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 35.11 | 196.13 | 195.38 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 89.33 / 89.33 | 0.11 / 0.11 | pass |
| 0.0186/0.0381 | 0 | 82.53 / 82.53 | 6.38 / 6.38 | pass |
| 0.0186/0.0576 | 0 | 76.66 / 76.66 | 11.02 / 11.02 | pass |
| 0.0186/0.0966 | 0 | 67.84 / 67.84 | 18.25 / 18.25 | pass |
| 0.0186/0.174 | 0 | 55.48 / 55.47 | 29.40 / 29.40 | pass |
| 0.0381/0.0186 | 0 | 101.62 / 101.62 | -1.32 / -1.32 | pass |
| 0.0381/0.0381 | 0 | 94.75 / 94.75 | 4.98 / 4.98 | pass |
| 0.0381/0.0576 | 0 | 88.97 / 88.97 | 9.70 / 9.71 | pass |
| 0.0381/0.0966 | 0 | 80.19 / 80.19 | 17.03 / 17.03 | pass |
| 0.0381/0.174 | 0 | 67.77 / 67.77 | 28.15 / 28.15 | pass |
| 0.0576/0.0186 | 0 | 114.55 / 114.55 | -1.82 / -1.82 | pass |
| 0.0576/0.0381 | 0 | 107.70 / 107.69 | 4.49 / 4.49 | pass |
| 0.0576/0.0576 | 0 | 101.98 / 101.98 | 9.29 / 9.29 | pass |
| 0.0576/0.0966 | 0 | 93.15 / 93.15 | 16.61 / 16.61 | pass |
| 0.0576/0.174 | 0 | 80.70 / 80.70 | 27.74 / 27.74 | pass |
| 0.0966/0.0186 | 0 | 140.31 / 140.31 | -1.84 / -1.84 | pass |
| 0.0966/0.0381 | 0 | 133.42 / 133.42 | 4.55 / 4.55 | pass |
| 0.0966/0.0576 | 0 | 127.73 / 127.73 | 9.43 / 9.42 | pass |
| 0.0966/0.0966 | 0 | 118.86 / 118.86 | 16.74 / 16.74 | pass |
| 0.0966/0.174 | 0 | 106.30 / 106.30 | 27.86 / 27.86 | pass |
| 0.1353/0.0186 | 0 | 162.46 / 162.46 | -2.09 / -2.09 | pass |
| 0.1353/0.0381 | 0 | 155.66 / 155.66 | 4.15 / 4.15 | pass |
| 0.1353/0.0576 | 0 | 149.98 / 149.97 | 8.96 / 8.96 | pass |
| 0.1353/0.0966 | 0 | 141.14 / 141.14 | 16.16 / 16.16 | pass |
| 0.1353/0.174 | 0 | 128.47 / 128.47 | 27.15 / 27.15 | pass |
| 0.174/0.0186 | 0 | 181.86 / 181.86 | -2.56 / -2.56 | pass |
| 0.174/0.0381 | 0 | 175.10 / 175.10 | 3.57 / 3.57 | pass |
| 0.174/0.0576 | 0 | 169.53 / 169.53 | 8.33 / 8.33 | pass |
| 0.174/0.0966 | 0 | 160.64 / 160.64 | 15.36 / 15.36 | pass |
| 0.174/0.174 | 0 | 147.87 / 147.87 | 26.08 / 26.08 | pass |
| 0.0186/0.0186 | 1 | 77.91 / 77.91 | 11.77 / 11.77 | pass |
| 0.0186/0.0381 | 1 | 70.91 / 70.91 | 18.87 / 18.87 | pass |
| 0.0186/0.0576 | 1 | 65.91 / 65.91 | 24.87 / 24.87 | pass |
| 0.0186/0.0966 | 1 | 59.13 / 59.12 | 34.52 / 34.52 | pass |
| 0.0186/0.174 | 1 | 50.64 / 50.64 | 48.92 / 48.92 | pass |
| 0.0381/0.0186 | 1 | 89.54 / 89.54 | 10.91 / 10.91 | pass |
| 0.0381/0.0381 | 1 | 82.01 / 82.01 | 17.30 / 17.30 | pass |
| 0.0381/0.0576 | 1 | 76.44 / 76.44 | 22.46 / 22.46 | pass |
| 0.0381/0.0966 | 1 | 68.96 / 68.96 | 31.12 / 31.12 | pass |
| 0.0381/0.174 | 1 | 59.63 / 59.63 | 44.41 / 44.41 | pass |
| 0.0576/0.0186 | 1 | 101.72 / 101.72 | 10.82 / 10.82 | pass |
| 0.0576/0.0381 | 1 | 94.23 / 94.23 | 17.32 / 17.32 | pass |
| 0.0576/0.0576 | 1 | 88.47 / 88.47 | 22.26 / 22.26 | pass |
| 0.0576/0.0966 | 1 | 80.36 / 80.36 | 30.09 / 30.09 | pass |
| 0.0576/0.174 | 1 | 70.05 / 70.05 | 42.15 / 42.15 | pass |
| 0.0966/0.0186 | 1 | 125.59 / 125.59 | 11.46 / 11.46 | pass |
| 0.0966/0.0381 | 1 | 118.17 / 118.17 | 18.08 / 18.08 | pass |
| 0.0966/0.0576 | 1 | 112.37 / 112.37 | 23.06 / 23.06 | pass |
| 0.0966/0.0966 | 1 | 103.92 / 103.92 | 30.56 / 30.56 | pass |
| 0.0966/0.174 | 1 | 92.56 / 92.56 | 41.53 / 41.53 | pass |
| 0.1353/0.0186 | 1 | 146.15 / 146.15 | 11.29 / 11.29 | pass |
| 0.1353/0.0381 | 1 | 138.84 / 138.84 | 17.79 / 17.79 | pass |
| 0.1353/0.0576 | 1 | 133.08 / 133.08 | 22.74 / 22.74 | pass |
| 0.1353/0.0966 | 1 | 124.46 / 124.46 | 30.12 / 30.12 | pass |
| 0.1353/0.174 | 1 | 112.65 / 112.65 | 40.88 / 40.88 | pass |
| 0.174/0.0186 | 1 | 164.34 / 164.34 | 10.63 / 10.63 | pass |
| 0.174/0.0381 | 1 | 157.04 / 157.04 | 16.96 / 16.96 | pass |
| 0.174/0.0576 | 1 | 151.16 / 151.16 | 21.92 / 21.92 | pass |
| 0.174/0.0966 | 1 | 142.32 / 142.32 | 29.36 / 29.36 | pass |
| 0.174/0.174 | 1 | 130.20 / 130.20 | 40.06 / 40.06 | pass |

## Timed paths

| path | edge | OpenSTA (ns) | ngspice (ns) | error (%) | verdict |
|---|---|---|---|---|---|
| r0->r1 | rise | 0.1484 | 0.1491 | -0.47 | pass |
| r0->r1 | fall | 0.1385 | 0.1387 | -0.19 | pass |
| r1->r2 | rise | 0.1484 | 0.1491 | -0.47 | pass |
| r1->r2 | fall | 0.1385 | 0.1387 | -0.19 | pass |

## Sign-off

`signoff run signoff/amtail.toml` ended with PASS on this build.

| figure | value |
|---|---|
| kit_median_error_ff_constraints_pct | 88.94 |
| kit_median_error_ff_plain_pct | 3.05 |
| kit_median_error_ss_constraints_pct | 66.49 |
| kit_median_error_ss_plain_pct | 2.85 |
| kit_median_error_tt_constraints_pct | 73.67 |
| kit_median_error_tt_plain_pct | 2.82 |

The constraint median compares the written joint values with the kit's tables, whose setup and hold are defined differently, so it is a figure and not a gate.

## Cost

| stage | wall seconds (summed over jobs) | ngspice CPU seconds |
|---|---|---|
| arcs | 2 | 0 |
| contour | 6 | 0 |
| verify | 1 | 0 |
| off-grid checks | 1 | 0 |
| testbench | 3 | 0 |
| library checks | 9 | 8 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 66 s of wall time.
