# Amtail run ci-tt

This report was made at the tt corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit 64b7fb2 on 2026-12-21, with ngspice-45 and the job cache on (169 of 169 contour decks reused). The library is `build/lib/tt/amtail_tt.lib`.

## Gates

A gate passes when its figure is within its limit. Where every value has a bound of its own, the figure and limit are those of the value furthest past or nearest to its bound, named in the note. The margin cover's figure is a slack, which must not be negative.

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.118 ps | 2 ps | pass | over 42 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.283 ps | 2 ps | pass | over 54 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.292 ps | 2 ps | pass | over 36 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.104 ps | 2 ps | pass | over 48 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 180 |
| kit median sg13g2_dfrbp_1/D | 6.572 % | 25 % | pass | over 120 independent values, each error divided by the kit value or 20 ps, whichever is larger in size |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.404 ps | 2 ps | pass | gap nearest its own bound over 32 decided values, margin included: sg13g2_dfrbp_1/D/c1/0.0771_0.0771 hold needed 32.15 ps, gap +1.404 ps, bound 5% of the needed value or 2 ps, whichever is larger |
| undecided searches sg13g2_dfrbp_1/D | 0.000 searches | 0 searches | pass | of 64 |
| margin budget sg13g2_dfrbp_1/D | 1.711 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow, for the value nearest its own bound over 120 values: sg13g2_dfrbp_1/D/c1/0.0186_0.0381 hold_rising, bound 5% of the written value or 2 ps, whichever is larger |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.376 ps | 0.5 ps | pass | deepest failing-side gap over 32 decided fixed-skew gaps of the contour-pair table: sg13g2_dfrbp_1/D/c0/0.1545_0.0771 hold -0.376 ps |
| margin cover sg13g2_dfrbp_1/D | 0.187 ps | 0 ps | pass | slack of the least fixed-skew gap of the written tables over 0.06 ps of testbench spread, which must not be negative, over 32 decided gaps: sg13g2_dfrbp_1/D/c1/0.1545_0.0771 setup +0.247 ps |
| testbench spread sg13g2_dfrbp_1/D | 0.010 ps | 0.06 ps | pass | worst difference of the needed skews over 8 searches at 4 grid points, at sg13g2_dfrbp_1/D/c0/0.0186_0.0186 hold |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | gap nearest its own bound over 60 points: 0.0576/0.0576 captured 1 hold, bound 5% of the direct value or 2 ps, whichever is larger |
| timed paths | 0.472 % | 10 % | pass | worst of 4 paths, in size, on r0->r1 rise (-0.47%) |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 116.30 | -48.78 | 141.17 / -0.35 | 52.74 | 0.61 | 141.44 / 0.00 | 0.118 | 240 | 43 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 107.37 | -43.59 |  | 52.74 |  | 133.90 / 7.03 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 98.04 | -39.26 |  | 52.74 |  | 126.44 / 13.81 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 81.46 | -33.05 |  | 52.74 |  | 113.34 / 24.60 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 56.60 | -24.98 |  | 52.74 |  | 94.40 / 40.45 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 124.68 | -56.19 |  | 52.74 |  | 153.78 / -2.19 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 115.69 | -50.97 |  | 52.74 |  | 146.18 / 4.85 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | local | 106.44 | -46.65 |  | 52.74 |  | 138.81 / 11.65 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 89.80 | -40.39 |  | 52.74 |  | 125.73 / 22.57 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | local | 64.94 | -32.28 |  | 52.74 |  | 106.80 / 38.48 |  | 30 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 133.01 | -63.70 |  | 52.74 |  | 166.86 / -3.46 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | local | 124.03 | -58.42 |  | 52.74 |  | 159.25 / 3.62 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 114.77 | -54.04 |  | 52.74 |  | 151.88 / 10.48 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 98.10 | -47.75 |  | 52.74 |  | 138.83 / 21.54 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 73.28 | -39.58 |  | 52.74 |  | 119.91 / 37.46 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 149.71 | -78.57 |  | 52.74 |  | 194.29 / -4.23 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | local | 140.73 | -73.27 |  | 52.74 |  | 186.61 / 2.79 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 131.43 | -68.78 |  | 52.74 |  | 179.20 / 9.75 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 114.88 | -62.39 |  | 52.74 |  | 166.29 / 20.94 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 90.13 | -53.99 |  | 52.74 |  | 147.32 / 36.92 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 166.07 | -92.89 |  | 52.74 |  | 222.03 / -3.58 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | local | 157.04 | -87.50 |  | 52.74 |  | 214.30 / 3.51 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 147.84 | -82.91 |  | 52.74 |  | 206.86 / 10.42 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 131.32 | -76.36 |  | 52.74 |  | 193.97 / 21.74 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 106.64 | -67.81 |  | 52.74 |  | 175.04 / 37.85 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 181.90 | -105.20 |  | 52.74 |  | 247.91 / -2.69 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | local | 172.91 | -99.88 |  | 52.74 |  | 240.23 / 4.36 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 163.70 | -95.31 |  | 52.74 |  | 232.79 / 11.25 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 147.32 | -88.90 |  | 52.74 |  | 220.03 / 22.43 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 122.68 | -80.49 | 210.89 / 27.64 | 52.74 | 0.84 | 201.06 / 38.30 | 0.283 | 286 | 55 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 114.44 | -25.83 | 116.40 / 13.73 | 59.88 | 0.41 | 116.55 / 14.00 | 0.292 | 216 | 37 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 105.59 | -18.40 |  | 59.88 |  | 108.09 / 22.11 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 98.20 | -11.54 |  | 59.88 |  | 100.89 / 29.28 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 87.94 | 0.84 |  | 59.88 |  | 90.93 / 42.19 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 74.97 | 20.27 |  | 59.88 |  | 78.43 / 62.42 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 121.84 | -34.16 |  | 59.88 |  | 128.47 / 13.47 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 112.99 | -26.73 |  | 59.88 |  | 119.56 / 20.79 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | local | 105.62 | -19.80 |  | 59.88 |  | 111.95 / 27.32 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 95.34 | -7.39 |  | 59.88 |  | 101.21 / 38.90 |  | 31 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | local | 82.37 | 11.99 |  | 59.88 |  | 87.86 / 57.63 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 129.34 | -42.58 |  | 59.88 |  | 141.03 / 13.76 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | local | 120.49 | -35.23 |  | 59.88 |  | 132.23 / 21.20 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 113.12 | -28.20 |  | 59.88 |  | 124.47 / 27.54 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 102.85 | -15.68 |  | 59.88 |  | 112.97 / 37.94 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 89.85 | 3.78 |  | 59.88 |  | 98.46 / 54.82 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 144.44 | -59.56 |  | 59.88 |  | 166.71 / 15.02 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | local | 135.60 | -52.04 |  | 59.88 |  | 158.01 / 22.79 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 128.23 | -44.87 |  | 59.88 |  | 150.28 / 29.33 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 117.96 | -32.16 |  | 59.88 |  | 138.46 / 39.38 |  | 21 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 104.85 | -12.53 |  | 59.88 |  | 122.70 / 54.45 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 159.30 | -75.42 |  | 59.88 |  | 192.04 / 17.22 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | local | 150.45 | -67.93 |  | 59.88 |  | 183.38 / 25.03 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 143.11 | -60.73 |  | 59.88 |  | 175.74 / 31.71 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 132.79 | -47.91 |  | 59.88 |  | 163.84 / 41.79 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 119.51 | -28.21 |  | 59.88 |  | 147.65 / 56.48 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 173.69 | -89.90 |  | 59.88 |  | 215.62 / 18.57 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | local | 164.86 | -82.53 |  | 59.88 |  | 206.99 / 26.29 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 157.56 | -75.44 |  | 59.88 |  | 199.42 / 32.92 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 147.16 | -62.67 |  | 59.88 |  | 187.46 / 43.01 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 133.62 | -43.01 | 190.63 / 34.35 | 59.88 | 3.43 | 170.93 / 57.49 | 0.104 | 245 | 49 |

![verification errors](contour_errors.png)

The worst contour error is 0.292 ps over 180 unseen rays (the limit is 2 ps).

## Search cost by source of prediction

The search is `predicted`. It spent 2776 transients on 544 converged points, 5.10 transients a point, over every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 210 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 212 | 24 | 8.8 | 111.27 | 256.56 |
| chord | chord of two traced rays of the same contour | 626 | 144 | 4.3 | 0.54 | 29.47 |
| chain | traced neighbour in the same deck plus the prediction's step | 640 | 150 | 4.3 | 0.35 | 50.62 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 23 | 4 | 5.8 | 1.02 | 2.84 |
| grid | ray from earlier grid points (extrapolated in the predicted search) | 357 | 74 | 4.8 | 2.22 | 17.63 |
| grid_axis | independent value from earlier grid points | 708 | 148 | 4.8 | 0.59 | 13.26 |
| all |  | 2776 | 544 | 5.10 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 116.30 | 114.92 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -48.78 | -56.24 | 13.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 107.37 | 109.94 | 2.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -43.59 | -54.14 | 19.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 98.04 | 104.96 | 6.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -39.26 | -52.05 | 24.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 81.46 | 95.00 | 14.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -33.05 | -47.86 | 30.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 56.60 | 75.23 | 24.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -24.98 | -39.54 | 36.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 124.68 | 121.95 | 2.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -56.19 | -61.46 | 8.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 115.69 | 116.97 | 1.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -50.97 | -59.36 | 14.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 106.44 | 112.00 | 5.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -46.65 | -57.27 | 18.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup_rising | fall_constraint | 89.80 | 102.05 | 12.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold_rising | rise_constraint | -40.39 | -53.08 | 23.9 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | setup_rising | fall_constraint | 64.94 | 82.29 | 21.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | hold_rising | rise_constraint | -32.28 | -44.77 | 27.9 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 133.01 | 128.98 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -63.70 | -66.68 | 4.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | setup_rising | fall_constraint | 124.03 | 124.00 | 0.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | hold_rising | rise_constraint | -58.42 | -64.58 | 9.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 114.77 | 119.03 | 3.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -54.04 | -62.49 | 13.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 98.10 | 109.09 | 10.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -47.75 | -58.31 | 18.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 73.28 | 89.36 | 18.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -39.58 | -50.01 | 20.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 149.71 | 143.03 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -78.57 | -77.11 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | setup_rising | fall_constraint | 140.73 | 138.07 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | hold_rising | rise_constraint | -73.27 | -75.03 | 2.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 131.43 | 133.11 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -68.78 | -72.94 | 5.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 114.88 | 123.19 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -62.39 | -68.77 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 90.13 | 103.50 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -53.99 | -60.49 | 10.7 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 166.07 | 156.97 | 5.8 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -92.89 | -87.47 | 6.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | setup_rising | fall_constraint | 157.04 | 152.02 | 3.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | hold_rising | rise_constraint | -87.50 | -85.39 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 147.84 | 147.07 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -82.91 | -83.30 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 131.32 | 137.17 | 4.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -76.36 | -79.14 | 3.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 106.64 | 117.53 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -67.81 | -70.88 | 4.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 181.90 | 170.91 | 6.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -105.20 | -97.82 | 7.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | setup_rising | fall_constraint | 172.91 | 165.97 | 4.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | hold_rising | rise_constraint | -99.88 | -95.75 | 4.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 163.70 | 161.04 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -95.31 | -93.67 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 147.32 | 151.16 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -88.90 | -89.52 | 0.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 122.68 | 131.56 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -80.49 | -81.27 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 114.44 | 112.48 | 1.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -25.83 | -31.79 | 18.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | rise_constraint | 105.59 | 109.65 | 3.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | fall_constraint | -18.40 | -27.81 | 33.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 98.20 | 106.81 | 8.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -11.54 | -23.84 | 51.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 87.94 | 101.15 | 13.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 0.84 | -15.89 | 83.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 74.97 | 89.91 | 16.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 20.27 | -0.12 | 102.0 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 121.84 | 118.72 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -34.16 | -37.96 | 10.0 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 112.99 | 115.87 | 2.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -26.73 | -34.00 | 21.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 105.62 | 113.01 | 6.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -19.80 | -30.04 | 34.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup_rising | rise_constraint | 95.34 | 107.31 | 11.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold_rising | fall_constraint | -7.39 | -22.11 | 66.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | setup_rising | rise_constraint | 82.37 | 95.98 | 14.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | hold_rising | fall_constraint | 11.99 | -6.37 | 91.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 129.34 | 124.96 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -42.58 | -44.14 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | setup_rising | rise_constraint | 120.49 | 122.09 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | hold_rising | fall_constraint | -35.23 | -40.19 | 12.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 113.12 | 119.21 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -28.20 | -36.23 | 22.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 102.85 | 113.47 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -15.68 | -28.32 | 44.6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 89.85 | 102.06 | 12.0 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.78 | -12.63 | 82.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 144.44 | 137.44 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -59.56 | -56.49 | 5.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | setup_rising | rise_constraint | 135.60 | 134.53 | 0.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | hold_rising | fall_constraint | -52.04 | -52.56 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 128.23 | 131.61 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -44.87 | -48.62 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 117.96 | 125.78 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -32.16 | -40.75 | 21.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 104.85 | 114.21 | 8.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -12.53 | -25.13 | 50.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 159.30 | 149.83 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -75.42 | -68.75 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | setup_rising | rise_constraint | 150.45 | 146.87 | 2.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | hold_rising | fall_constraint | -67.93 | -64.83 | 4.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 143.11 | 143.92 | 0.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -60.73 | -60.92 | 0.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 132.79 | 138.00 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -47.91 | -53.08 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 119.51 | 126.26 | 5.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -28.21 | -37.54 | 24.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 173.69 | 162.22 | 7.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -89.90 | -81.01 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | setup_rising | rise_constraint | 164.86 | 159.22 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | hold_rising | fall_constraint | -82.53 | -77.11 | 7.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 157.56 | 156.22 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -75.44 | -73.21 | 3.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 147.16 | 150.22 | 2.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -62.67 | -65.42 | 4.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 133.62 | 138.32 | 3.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -43.01 | -49.95 | 13.9 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% of the needed value or 2 ps, whichever is larger. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 143.84 | 2.43 | 1.38 | +1.050 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 2.43 | 143.84 | 142.80 | +1.035 | 7.14 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 143.56 | 2.07 | 1.68 | +0.396 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | 2.07 | 143.56 | 143.13 | +0.431 | 7.16 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | hold at the setup | 149.05 | 7.66 | 6.87 | +0.792 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | setup at the hold | 7.66 | 149.05 | 148.21 | +0.833 | 7.41 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | hold at the setup | 148.77 | 7.30 | 7.10 | +0.198 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | setup at the hold | 7.30 | 148.77 | 148.57 | +0.202 | 7.43 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | hold at the setup | 159.05 | 15.68 | 14.82 | +0.858 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | setup at the hold | 15.68 | 159.05 | 158.16 | +0.891 | 7.91 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | hold at the setup | 158.77 | 15.32 | 15.09 | +0.221 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | setup at the hold | 15.32 | 158.77 | 158.52 | +0.259 | 7.93 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | hold at the setup | 163.64 | 26.98 | 25.91 | +1.066 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | setup at the hold | 26.98 | 163.64 | 162.57 | +1.076 | 8.13 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | hold at the setup | 163.37 | 26.62 | 26.20 | +0.422 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | setup at the hold | 26.62 | 163.37 | 162.92 | +0.452 | 8.15 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | hold at the setup | 162.42 | 32.78 | 31.77 | +1.013 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | setup at the hold | 32.78 | 162.42 | 161.46 | +0.966 | 8.07 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | hold at the setup | 162.15 | 32.42 | 32.05 | +0.365 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | setup at the hold | 32.42 | 162.15 | 161.80 | +0.344 | 8.09 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | hold at the setup | 189.12 | 21.90 | 21.27 | +0.624 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | setup at the hold | 21.90 | 189.12 | 188.51 | +0.609 | 9.43 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | hold at the setup | 188.85 | 21.54 | 21.55 | -0.014 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | setup at the hold | 21.54 | 188.85 | 188.82 | +0.028 | 9.44 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | hold at the setup | 213.31 | 16.45 | 16.19 | +0.260 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | setup at the hold | 16.45 | 213.31 | 213.01 | +0.298 | 10.65 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | hold at the setup | 213.04 | 16.10 | 16.47 | -0.376 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | setup at the hold | 16.10 | 213.04 | 213.37 | -0.332 | 10.67 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | hold at the setup | 197.43 | 30.08 | 29.51 | +0.564 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | setup at the hold | 30.08 | 197.43 | 196.88 | +0.542 | 9.84 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | hold at the setup | 197.15 | 29.72 | 29.79 | -0.075 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | setup at the hold | 29.72 | 197.15 | 197.23 | -0.077 | 9.86 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 118.18 | 17.61 | 16.34 | +1.268 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 17.61 | 118.18 | 117.03 | +1.143 | 5.85 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 117.93 | 17.18 | 16.60 | +0.576 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 17.18 | 117.93 | 117.44 | +0.485 | 5.87 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | hold at the setup | 122.07 | 24.23 | 23.17 | +1.057 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | setup at the hold | 24.23 | 122.07 | 121.33 | +0.738 | 6.07 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | hold at the setup | 121.84 | 23.84 | 23.48 | +0.365 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | setup at the hold | 23.84 | 121.84 | 121.61 | +0.228 | 6.08 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | hold at the setup | 131.54 | 33.55 | 32.15 | +1.404 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | setup at the hold | 33.55 | 131.54 | 130.51 | +1.028 | 6.53 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | hold at the setup | 131.34 | 33.20 | 32.45 | +0.751 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | setup at the hold | 33.20 | 131.34 | 130.78 | +0.563 | 6.54 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | hold at the setup | 136.61 | 45.31 | 44.37 | +0.939 | 2.22 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | setup at the hold | 45.31 | 136.61 | 135.89 | +0.721 | 6.79 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | hold at the setup | 136.42 | 44.98 | 44.61 | +0.361 | 2.23 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | setup at the hold | 44.98 | 136.42 | 136.15 | +0.271 | 6.81 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | hold at the setup | 135.97 | 51.00 | 50.15 | +0.851 | 2.51 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | setup at the hold | 51.00 | 135.97 | 135.36 | +0.611 | 6.77 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | hold at the setup | 135.78 | 50.67 | 50.40 | +0.270 | 2.52 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | setup at the hold | 50.67 | 135.78 | 135.61 | +0.166 | 6.78 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | hold at the setup | 159.41 | 41.67 | 41.28 | +0.390 | 2.06 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | setup at the hold | 41.67 | 159.41 | 159.12 | +0.295 | 7.96 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | hold at the setup | 159.23 | 41.35 | 41.51 | -0.161 | 2.08 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | setup at the hold | 41.35 | 159.23 | 159.37 | -0.137 | 7.97 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | hold at the setup | 181.52 | 37.35 | 37.03 | +0.317 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | setup at the hold | 37.35 | 181.52 | 181.28 | +0.247 | 9.06 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | hold at the setup | 181.34 | 37.04 | 37.21 | -0.177 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | setup at the hold | 37.04 | 181.34 | 181.53 | -0.184 | 9.08 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | hold at the setup | 167.38 | 49.69 | 49.18 | +0.506 | 2.46 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | setup at the hold | 49.69 | 167.38 | 166.99 | +0.392 | 8.35 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | hold at the setup | 167.20 | 49.38 | 49.41 | -0.032 | 2.47 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | setup at the hold | 49.38 | 167.20 | 167.23 | -0.035 | 8.36 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.6 ps for captured 0, 0.4 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 143.35 | 143.84 | +0.49 | +0.70 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | 1.93 | 2.43 | +0.51 | +0.70 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup_rising | 148.63 | 149.05 | +0.42 | +0.54 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold_rising | 7.31 | 7.66 | +0.36 | +0.54 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 158.31 | 159.05 | +0.74 | +0.51 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 15.60 | 15.68 | +0.07 | +0.51 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 162.50 | 163.64 | +1.14 | +0.57 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 27.13 | 26.98 | -0.15 | +0.57 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 161.54 | 162.42 | +0.88 | +0.57 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 32.73 | 32.78 | +0.05 | +0.57 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 188.83 | 189.12 | +0.29 | +0.42 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 21.59 | 21.90 | +0.31 | +0.42 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 212.97 | 213.31 | +0.35 | +0.10 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 16.59 | 16.45 | -0.14 | +0.10 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 196.61 | 197.43 | +0.82 | +0.25 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 30.38 | 30.08 | -0.31 | +0.25 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 117.62 | 118.18 | +0.56 | +0.85 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 16.94 | 17.61 | +0.66 | +0.85 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup_rising | 121.58 | 122.07 | +0.48 | +0.56 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold_rising | 23.86 | 24.23 | +0.37 | +0.56 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 130.70 | 131.54 | +0.84 | +0.56 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 33.39 | 33.55 | +0.16 | +0.56 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 135.70 | 136.61 | +0.91 | +0.23 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 45.57 | 45.31 | -0.26 | +0.23 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 135.28 | 135.97 | +0.69 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 51.13 | 51.00 | -0.13 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 159.28 | 159.41 | +0.14 | +0.25 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 41.46 | 41.67 | +0.21 | +0.25 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 181.11 | 181.52 | +0.42 | +0.07 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 37.51 | 37.35 | -0.16 | +0.07 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 166.65 | 167.38 | +0.72 | -0.05 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 50.17 | 49.69 | -0.48 | -0.05 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient and a bisection driven from Python. Both bracket the value to 0.01 ps. The worst difference is the corner's measured spread, which the spec's 0.06 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | wider bracket (ps) | testbench runs |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 116.55 | 13.578 | 13.585 | +0.007 | 0.009 | 10 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 14.00 | 116.131 | 116.132 | +0.001 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold at the setup | 170.93 | 56.938 | 56.945 | +0.007 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup at the hold | 57.49 | 170.494 | 170.496 | +0.002 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 141.44 | -0.680 | -0.690 | -0.010 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | 0.00 | 140.767 | 140.760 | -0.007 | 0.009 | 10 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold at the setup | 201.06 | 37.622 | 37.626 | +0.004 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup at the hold | 38.30 | 200.420 | 200.418 | -0.002 | 0.008 | 10 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 143.84 | 2.43 | 234.31 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 143.84 | 1047.33 | 217.16 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 2.43 | 218.33 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | pair | 149.05 | 7.66 | 243.93 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup | 149.05 | 1079.83 | 225.11 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold | 1079.83 | 7.66 | 226.47 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 159.05 | 15.68 | 257.67 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 159.05 | 1128.50 | 236.91 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 15.68 | 238.65 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 163.64 | 26.98 | 277.53 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 163.64 | 1208.67 | 254.82 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 26.98 | 257.00 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 162.42 | 32.78 | 287.40 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 162.42 | 1254.00 | 263.71 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 32.78 | 265.94 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 189.12 | 21.90 | 267.21 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 189.12 | 1215.00 | 244.81 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 21.90 | 246.54 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 213.31 | 16.45 | 258.48 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 213.31 | 1257.50 | 236.39 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 16.45 | 237.78 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 197.43 | 30.08 | 282.16 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 197.43 | 1257.50 | 258.05 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 30.08 | 259.97 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 118.18 | 17.61 | 264.27 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 118.18 | 1047.33 | 260.76 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 17.61 | 240.81 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | pair | 122.07 | 24.23 | 274.07 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup | 122.07 | 1079.83 | 266.00 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold | 1079.83 | 24.23 | 249.45 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 131.54 | 33.55 | 287.41 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 131.54 | 1128.50 | 274.05 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 33.55 | 262.19 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 136.61 | 45.31 | 308.18 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 136.61 | 1208.67 | 290.20 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 45.31 | 281.14 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 135.97 | 51.00 | 318.48 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 135.97 | 1254.00 | 299.02 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 51.00 | 290.56 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 159.41 | 41.67 | 297.72 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 159.41 | 1215.00 | 277.69 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 41.67 | 270.85 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 181.52 | 37.35 | 288.48 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 181.52 | 1257.50 | 267.56 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 37.35 | 262.40 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 167.38 | 49.69 | 312.60 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 167.38 | 1257.50 | 289.97 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 49.69 | 284.74 | 284.78 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 141.44 / 141.44 | 0.00 / 0.00 | pass |
| 0.0186/0.0381 | 0 | 133.90 / 133.90 | 7.03 / 7.03 | pass |
| 0.0186/0.0576 | 0 | 126.44 / 126.44 | 13.81 / 13.81 | pass |
| 0.0186/0.0966 | 0 | 113.34 / 113.34 | 24.60 / 24.60 | pass |
| 0.0186/0.174 | 0 | 94.40 / 94.40 | 40.45 / 40.45 | pass |
| 0.0381/0.0186 | 0 | 153.78 / 153.78 | -2.19 / -2.19 | pass |
| 0.0381/0.0381 | 0 | 146.18 / 146.18 | 4.85 / 4.85 | pass |
| 0.0381/0.0576 | 0 | 138.81 / 138.81 | 11.65 / 11.65 | pass |
| 0.0381/0.0966 | 0 | 125.73 / 125.73 | 22.57 / 22.58 | pass |
| 0.0381/0.174 | 0 | 106.80 / 106.80 | 38.48 / 38.48 | pass |
| 0.0576/0.0186 | 0 | 166.86 / 166.86 | -3.46 / -3.46 | pass |
| 0.0576/0.0381 | 0 | 159.25 / 159.25 | 3.62 / 3.62 | pass |
| 0.0576/0.0576 | 0 | 151.88 / 151.88 | 10.48 / 10.48 | pass |
| 0.0576/0.0966 | 0 | 138.83 / 138.83 | 21.54 / 21.54 | pass |
| 0.0576/0.174 | 0 | 119.91 / 119.91 | 37.46 / 37.46 | pass |
| 0.0966/0.0186 | 0 | 194.29 / 194.29 | -4.23 / -4.23 | pass |
| 0.0966/0.0381 | 0 | 186.61 / 186.61 | 2.79 / 2.79 | pass |
| 0.0966/0.0576 | 0 | 179.20 / 179.19 | 9.75 / 9.75 | pass |
| 0.0966/0.0966 | 0 | 166.29 / 166.29 | 20.94 / 20.94 | pass |
| 0.0966/0.174 | 0 | 147.32 / 147.31 | 36.92 / 36.92 | pass |
| 0.1353/0.0186 | 0 | 222.03 / 222.03 | -3.58 / -3.58 | pass |
| 0.1353/0.0381 | 0 | 214.30 / 214.30 | 3.51 / 3.51 | pass |
| 0.1353/0.0576 | 0 | 206.86 / 206.86 | 10.42 / 10.42 | pass |
| 0.1353/0.0966 | 0 | 193.97 / 193.97 | 21.74 / 21.74 | pass |
| 0.1353/0.174 | 0 | 175.04 / 175.04 | 37.85 / 37.85 | pass |
| 0.174/0.0186 | 0 | 247.91 / 247.91 | -2.69 / -2.69 | pass |
| 0.174/0.0381 | 0 | 240.23 / 240.22 | 4.36 / 4.36 | pass |
| 0.174/0.0576 | 0 | 232.79 / 232.79 | 11.25 / 11.25 | pass |
| 0.174/0.0966 | 0 | 220.03 / 220.03 | 22.43 / 22.43 | pass |
| 0.174/0.174 | 0 | 201.06 / 201.06 | 38.30 / 38.30 | pass |
| 0.0186/0.0186 | 1 | 116.55 / 116.55 | 14.00 / 14.00 | pass |
| 0.0186/0.0381 | 1 | 108.09 / 108.09 | 22.11 / 22.11 | pass |
| 0.0186/0.0576 | 1 | 100.89 / 100.89 | 29.28 / 29.28 | pass |
| 0.0186/0.0966 | 1 | 90.93 / 90.93 | 42.19 / 42.19 | pass |
| 0.0186/0.174 | 1 | 78.43 / 78.43 | 62.42 / 62.42 | pass |
| 0.0381/0.0186 | 1 | 128.47 / 128.47 | 13.47 / 13.47 | pass |
| 0.0381/0.0381 | 1 | 119.56 / 119.56 | 20.79 / 20.79 | pass |
| 0.0381/0.0576 | 1 | 111.95 / 111.95 | 27.32 / 27.32 | pass |
| 0.0381/0.0966 | 1 | 101.21 / 101.21 | 38.90 / 38.90 | pass |
| 0.0381/0.174 | 1 | 87.86 / 87.86 | 57.63 / 57.63 | pass |
| 0.0576/0.0186 | 1 | 141.03 / 141.03 | 13.76 / 13.76 | pass |
| 0.0576/0.0381 | 1 | 132.23 / 132.23 | 21.20 / 21.20 | pass |
| 0.0576/0.0576 | 1 | 124.47 / 124.47 | 27.54 / 27.55 | pass |
| 0.0576/0.0966 | 1 | 112.97 / 112.96 | 37.94 / 37.94 | pass |
| 0.0576/0.174 | 1 | 98.46 / 98.46 | 54.82 / 54.82 | pass |
| 0.0966/0.0186 | 1 | 166.71 / 166.71 | 15.02 / 15.02 | pass |
| 0.0966/0.0381 | 1 | 158.01 / 158.01 | 22.79 / 22.79 | pass |
| 0.0966/0.0576 | 1 | 150.28 / 150.28 | 29.33 / 29.33 | pass |
| 0.0966/0.0966 | 1 | 138.46 / 138.46 | 39.38 / 39.38 | pass |
| 0.0966/0.174 | 1 | 122.70 / 122.70 | 54.45 / 54.45 | pass |
| 0.1353/0.0186 | 1 | 192.04 / 192.04 | 17.22 / 17.22 | pass |
| 0.1353/0.0381 | 1 | 183.38 / 183.38 | 25.03 / 25.03 | pass |
| 0.1353/0.0576 | 1 | 175.74 / 175.74 | 31.71 / 31.71 | pass |
| 0.1353/0.0966 | 1 | 163.84 / 163.84 | 41.79 / 41.79 | pass |
| 0.1353/0.174 | 1 | 147.65 / 147.65 | 56.48 / 56.48 | pass |
| 0.174/0.0186 | 1 | 215.62 / 215.62 | 18.57 / 18.57 | pass |
| 0.174/0.0381 | 1 | 206.99 / 206.99 | 26.29 / 26.29 | pass |
| 0.174/0.0576 | 1 | 199.42 / 199.42 | 32.92 / 32.91 | pass |
| 0.174/0.0966 | 1 | 187.46 / 187.47 | 43.01 / 43.01 | pass |
| 0.174/0.174 | 1 | 170.93 / 170.93 | 57.49 / 57.49 | pass |

## Timed paths

| path | edge | OpenSTA (ns) | ngspice (ns) | error (%) | verdict |
|---|---|---|---|---|---|
| r0->r1 | rise | 0.2139 | 0.2149 | -0.47 | pass |
| r0->r1 | fall | 0.1942 | 0.1944 | -0.09 | pass |
| r1->r2 | rise | 0.2139 | 0.2149 | -0.47 | pass |
| r1->r2 | fall | 0.1942 | 0.1944 | -0.09 | pass |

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
| arcs | 4 | 0 |
| contour | 7 | 0 |
| verify | 2 | 0 |
| off-grid checks | 1 | 0 |
| testbench | 5 | 0 |
| library checks | 16 | 16 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 27 s of wall time.
