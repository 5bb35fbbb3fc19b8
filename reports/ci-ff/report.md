# Amtail run ci-ff

This report was made at the ff corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit f0a4b2c on 2026-12-20, with ngspice-45 and the job cache on (0 of 162 contour decks reused). The library is `build/lib/ff/amtail_ff.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.282 ps | 2 ps | pass | over 35 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.096 ps | 2 ps | pass | over 52 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.121 ps | 2 ps | pass | over 28 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.472 ps | 2 ps | pass | over 41 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 180 |
| kit median sg13g2_dfrbp_1/D | 8.953 % | 25 % | pass | over 120 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1800 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.463 ps | 2 ps | pass | worst fixed-skew gap over 32 values, margin included; bound is 5% or 2 ps |
| margin budget sg13g2_dfrbp_1/D | 1.662 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.317 ps | 0.5 ps | pass | over 32 fixed-skew gaps of the contour-pair table |
| margin cover sg13g2_dfrbp_1/D | 0.172 ps | 0 ps | pass | least fixed-skew gap of the written tables less 0.04 ps of testbench spread |
| testbench spread sg13g2_dfrbp_1/D | 0.025 ps | 0.04 ps | pass | worst difference of the needed skews over 8 searches at 4 grid points |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | worst gap over 60 points |
| timed paths | -0.470 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 69.43 | -35.10 | 88.49 / 0.53 | 51.12 | 0.50 | 88.71 / 0.81 | 0.282 | 235 | 36 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 60.74 | -31.12 |  | 51.12 |  | 81.85 / 7.06 |  | 42 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 53.30 | -28.31 |  | 51.12 |  | 75.90 / 11.71 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 41.63 | -24.56 |  | 51.12 |  | 67.08 / 19.01 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 24.70 | -18.97 |  | 51.12 |  | 54.71 / 30.23 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 77.19 | -42.02 |  | 51.12 |  | 100.88 / -0.64 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 68.53 | -37.92 |  | 51.12 |  | 94.04 / 5.72 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | local | 61.10 | -35.16 |  | 51.12 |  | 88.21 / 10.45 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 49.47 | -31.32 |  | 51.12 |  | 79.40 / 17.80 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | local | 32.57 | -25.66 |  | 51.12 |  | 66.95 / 28.97 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 84.96 | -48.81 |  | 51.12 |  | 113.76 / -1.11 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | local | 76.30 | -44.72 |  | 51.12 |  | 106.91 / 5.24 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 68.92 | -41.93 |  | 51.12 |  | 101.16 / 10.05 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 57.28 | -38.01 |  | 51.12 |  | 92.30 / 17.42 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 40.44 | -32.25 |  | 51.12 |  | 79.86 / 28.63 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 100.04 | -61.84 |  | 51.12 |  | 139.40 / -1.04 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | local | 91.42 | -57.59 |  | 51.12 |  | 132.51 / 5.37 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 84.07 | -54.71 |  | 51.12 |  | 126.82 / 10.29 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 72.51 | -50.68 |  | 51.12 |  | 117.95 / 17.67 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 55.71 | -44.71 |  | 51.12 |  | 105.39 / 28.89 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 113.90 | -72.14 |  | 51.12 |  | 161.45 / -1.18 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | local | 105.41 | -67.98 |  | 51.12 |  | 154.65 / 5.08 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 98.13 | -65.12 |  | 51.12 |  | 148.96 / 9.91 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 86.58 | -61.24 |  | 51.12 |  | 140.13 / 17.16 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 69.75 | -55.33 |  | 51.12 |  | 127.43 / 28.20 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 126.76 | -80.69 |  | 51.12 |  | 180.85 / -1.62 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | local | 118.34 | -76.58 |  | 51.12 |  | 174.08 / 4.53 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 111.06 | -73.85 |  | 51.12 |  | 168.42 / 9.28 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 99.55 | -70.01 |  | 51.12 |  | 159.59 / 16.44 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 82.81 | -64.21 | 150.55 / 22.84 | 51.12 | 0.55 | 146.80 / 27.14 | 0.096 | 334 | 53 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 75.27 | -16.94 | 77.67 / 11.48 | 56.25 | 0.50 | 77.87 / 11.78 | 0.121 | 168 | 29 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 68.08 | -10.19 |  | 56.25 |  | 70.91 / 18.88 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 62.93 | -4.41 |  | 56.25 |  | 65.89 / 24.85 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 55.96 | 4.94 |  | 56.25 |  | 59.12 / 34.50 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 47.16 | 18.86 |  | 56.25 |  | 50.62 / 48.88 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 82.19 | -24.90 |  | 56.25 |  | 89.51 / 10.89 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 75.03 | -18.01 |  | 56.25 |  | 82.01 / 17.27 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | local | 69.85 | -12.21 |  | 56.25 |  | 76.44 / 22.48 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 62.88 | -2.79 |  | 56.25 |  | 68.94 / 31.11 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | local | 54.00 | 11.16 |  | 56.25 |  | 59.61 / 44.39 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 89.17 | -32.78 |  | 56.25 |  | 101.69 / 10.80 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | local | 81.95 | -25.86 |  | 56.25 |  | 94.21 / 17.32 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 76.85 | -19.94 |  | 56.25 |  | 88.49 / 22.31 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 69.86 | -10.44 |  | 56.25 |  | 80.34 / 30.07 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 60.86 | 3.62 |  | 56.25 |  | 70.03 / 42.18 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 102.86 | -47.34 |  | 56.25 |  | 125.55 / 11.46 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | local | 95.67 | -40.40 |  | 56.25 |  | 118.14 / 18.06 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 90.54 | -34.48 |  | 56.25 |  | 112.36 / 23.01 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 83.44 | -24.94 |  | 56.25 |  | 103.91 / 30.52 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 74.18 | -10.78 |  | 56.25 |  | 92.56 / 41.57 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 115.59 | -59.31 |  | 56.25 |  | 146.16 / 11.27 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | local | 108.47 | -52.49 |  | 56.25 |  | 138.81 / 17.75 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 103.28 | -46.69 |  | 56.25 |  | 133.05 / 22.69 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 95.96 | -37.35 |  | 56.25 |  | 124.43 / 30.09 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 86.33 | -23.36 |  | 56.25 |  | 112.63 / 40.85 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 127.52 | -69.35 |  | 56.25 |  | 164.33 / 10.57 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | local | 120.37 | -62.69 |  | 56.25 |  | 156.99 / 16.94 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 115.00 | -57.00 |  | 56.25 |  | 151.13 / 21.91 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 107.33 | -47.85 |  | 56.25 |  | 142.31 / 29.33 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 97.25 | -34.04 | 139.75 / 28.67 | 56.25 | 1.79 | 130.17 / 40.05 | 0.472 | 249 | 42 |

![verification errors](contour_errors.png)

The worst contour error is 0.472 ps over 156 unseen rays (the limit is 2 ps).
The search spent 3235 transients on the 440 converged points of the grid, 7.4 transients a point, references and anchors included.

## Search cost by source of prediction

The search is `predicted`. Every grid and off-grid contour is counted here. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis. The overhead row holds each deck's reference and anchor transients, which converge no point of their own.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 196 | 0 |  |  |  |
| chord | chord of two traced rays of the same contour | 641 | 121 | 5.3 | 0.48 | 18.84 |
| chain | traced neighbour in the same deck plus the earlier contour's step | 964 | 168 | 5.7 | 1.25 | 46.80 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 21 | 3 | 7.0 | 1.28 | 1.44 |
| corner | the same point at the first corner, scaled by the reference delays | 2044 | 228 | 9.0 | 7.55 | 38.10 |
| all |  | 3866 | 520 | 7.4 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 69.43 | 68.47 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -35.10 | -39.12 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 60.74 | 64.82 | 6.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -31.12 | -37.60 | 17.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 53.30 | 61.16 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -28.31 | -36.08 | 21.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 41.63 | 53.86 | 22.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -24.56 | -33.03 | 25.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 24.70 | 39.38 | 37.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -18.97 | -26.99 | 29.7 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 77.19 | 73.69 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -42.02 | -43.06 | 2.4 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 68.53 | 70.05 | 2.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -37.92 | -41.53 | 8.7 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 61.10 | 66.40 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -35.16 | -40.01 | 12.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup_rising | fall_constraint | 49.47 | 59.11 | 16.3 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold_rising | rise_constraint | -31.32 | -36.96 | 15.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | setup_rising | fall_constraint | 32.57 | 44.64 | 27.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | hold_rising | rise_constraint | -25.66 | -30.90 | 16.9 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 84.96 | 78.92 | 7.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -48.81 | -46.99 | 3.9 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | setup_rising | fall_constraint | 76.30 | 75.28 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | hold_rising | rise_constraint | -44.72 | -45.46 | 1.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 68.92 | 71.64 | 3.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -41.93 | -43.94 | 4.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 57.28 | 64.36 | 11.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -38.01 | -40.88 | 7.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 40.44 | 49.91 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -32.25 | -34.82 | 7.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 100.04 | 89.38 | 11.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -61.84 | -54.86 | 12.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | setup_rising | fall_constraint | 91.42 | 85.75 | 6.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | hold_rising | rise_constraint | -57.59 | -53.32 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 84.07 | 82.12 | 2.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -54.71 | -51.79 | 5.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 72.51 | 74.86 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -50.68 | -48.73 | 4.0 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 55.71 | 60.45 | 7.8 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -44.71 | -42.65 | 4.8 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 113.90 | 99.75 | 14.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -72.14 | -62.66 | 15.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | setup_rising | fall_constraint | 105.41 | 96.13 | 9.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | hold_rising | rise_constraint | -67.98 | -61.13 | 11.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 98.13 | 92.51 | 6.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -65.12 | -59.59 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 86.58 | 85.27 | 1.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -61.24 | -56.52 | 8.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 69.75 | 70.90 | 1.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -55.33 | -50.43 | 9.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 126.76 | 110.13 | 15.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -80.69 | -70.47 | 14.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | setup_rising | fall_constraint | 118.34 | 106.52 | 11.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | hold_rising | rise_constraint | -76.58 | -68.93 | 11.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 111.06 | 102.91 | 7.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -73.85 | -67.39 | 9.6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 99.55 | 95.69 | 4.0 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -70.01 | -64.31 | 8.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 82.81 | 81.36 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -64.21 | -58.20 | 10.3 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 75.27 | 73.36 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -16.94 | -22.01 | 23.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | rise_constraint | 68.08 | 71.27 | 4.5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | fall_constraint | -10.19 | -18.91 | 43.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 62.93 | 69.19 | 9.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -4.41 | -15.80 | 57.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 55.96 | 65.03 | 13.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 4.94 | -9.60 | 72.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 47.16 | 56.76 | 16.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 18.86 | 2.71 | 80.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 82.19 | 78.20 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -24.90 | -26.41 | 5.7 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 75.03 | 76.09 | 1.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -18.01 | -23.33 | 22.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 69.85 | 73.99 | 5.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -12.21 | -20.24 | 39.7 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup_rising | rise_constraint | 62.88 | 69.78 | 9.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold_rising | fall_constraint | -2.79 | -14.06 | 56.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | setup_rising | rise_constraint | 54.00 | 61.44 | 12.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | hold_rising | fall_constraint | 11.16 | -1.80 | 64.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 89.17 | 83.04 | 7.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -32.78 | -30.82 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | setup_rising | rise_constraint | 81.95 | 80.91 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | hold_rising | fall_constraint | -25.86 | -27.75 | 6.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 76.85 | 78.79 | 2.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -19.94 | -24.67 | 19.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 69.86 | 74.54 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -10.44 | -18.52 | 40.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 60.86 | 66.11 | 7.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.62 | -6.31 | 49.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 102.86 | 92.72 | 10.9 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -47.34 | -39.64 | 19.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | setup_rising | rise_constraint | 95.67 | 90.55 | 5.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | hold_rising | fall_constraint | -40.40 | -36.59 | 10.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 90.54 | 88.38 | 2.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -34.48 | -33.54 | 2.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 83.44 | 84.05 | 0.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -24.94 | -27.44 | 9.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 74.18 | 75.45 | 1.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -10.78 | -15.33 | 22.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 115.59 | 102.33 | 13.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -59.31 | -48.39 | 22.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | setup_rising | rise_constraint | 108.47 | 100.12 | 8.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | hold_rising | fall_constraint | -52.49 | -45.36 | 15.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 103.28 | 97.91 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -46.69 | -42.34 | 10.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 95.96 | 93.49 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -37.35 | -36.29 | 2.9 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 86.33 | 84.72 | 1.9 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -23.36 | -24.28 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 127.52 | 111.93 | 13.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -69.35 | -57.14 | 21.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | setup_rising | rise_constraint | 120.37 | 109.68 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | hold_rising | fall_constraint | -62.69 | -54.14 | 15.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 115.00 | 107.43 | 7.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -57.00 | -51.14 | 11.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 107.33 | 102.93 | 4.3 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -47.85 | -45.14 | 6.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 97.25 | 93.99 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -34.04 | -33.23 | 2.4 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% or 2 ps. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 91.38 | 3.25 | 2.56 | +0.689 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 3.25 | 91.38 | 90.67 | +0.714 | 4.53 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 91.15 | 2.96 | 2.80 | +0.160 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | 2.96 | 91.15 | 90.99 | +0.163 | 4.55 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | hold at the setup | 97.60 | 7.88 | 7.26 | +0.615 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | setup at the hold | 7.88 | 97.60 | 96.99 | +0.615 | 4.85 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | hold at the setup | 97.36 | 7.58 | 7.50 | +0.088 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | setup at the hold | 7.58 | 97.36 | 97.28 | +0.081 | 4.86 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | hold at the setup | 109.56 | 13.86 | 13.64 | +0.216 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | setup at the hold | 13.86 | 109.56 | 109.34 | +0.212 | 5.47 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | hold at the setup | 109.32 | 13.57 | 13.88 | -0.313 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | setup at the hold | 13.57 | 109.32 | 109.64 | -0.317 | 5.48 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | hold at the setup | 116.80 | 21.73 | 21.23 | +0.497 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | setup at the hold | 21.73 | 116.80 | 116.32 | +0.478 | 5.82 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | hold at the setup | 116.56 | 21.43 | 21.47 | -0.038 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | setup at the hold | 21.43 | 116.56 | 116.60 | -0.044 | 5.83 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | hold at the setup | 116.71 | 25.53 | 25.21 | +0.328 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | setup at the hold | 25.53 | 116.71 | 116.40 | +0.311 | 5.82 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | hold at the setup | 116.47 | 25.24 | 25.45 | -0.212 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | setup at the hold | 25.24 | 116.47 | 116.68 | -0.211 | 5.83 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | hold at the setup | 136.29 | 17.44 | 17.11 | +0.333 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | setup at the hold | 17.44 | 136.29 | 135.96 | +0.327 | 6.80 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | hold at the setup | 136.05 | 17.15 | 17.35 | -0.194 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | setup at the hold | 17.15 | 136.05 | 136.25 | -0.198 | 6.81 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | hold at the setup | 154.20 | 13.20 | 12.91 | +0.293 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | setup at the hold | 13.20 | 154.20 | 153.91 | +0.289 | 7.70 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | hold at the setup | 153.96 | 12.91 | 13.14 | -0.229 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | setup at the hold | 12.91 | 153.96 | 154.20 | -0.237 | 7.71 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | hold at the setup | 143.41 | 22.24 | 21.82 | +0.420 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | setup at the hold | 22.24 | 143.41 | 143.00 | +0.413 | 7.15 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | hold at the setup | 143.18 | 21.95 | 22.05 | -0.106 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | setup at the hold | 21.95 | 143.18 | 143.28 | -0.106 | 7.16 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 80.09 | 14.72 | 13.26 | +1.463 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 14.72 | 80.09 | 78.81 | +1.279 | 3.94 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 79.80 | 14.30 | 13.56 | +0.736 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 14.30 | 79.80 | 79.15 | +0.651 | 3.96 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | hold at the setup | 85.30 | 19.86 | 18.66 | +1.200 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | setup at the hold | 19.86 | 85.30 | 84.38 | +0.922 | 4.22 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | hold at the setup | 85.04 | 19.47 | 18.99 | +0.483 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | setup at the hold | 19.47 | 85.04 | 84.68 | +0.369 | 4.23 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | hold at the setup | 96.27 | 26.48 | 26.11 | +0.371 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | setup at the hold | 26.48 | 96.27 | 95.99 | +0.286 | 4.80 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | hold at the setup | 96.04 | 26.12 | 26.40 | -0.281 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | setup at the hold | 26.12 | 96.04 | 96.27 | -0.228 | 4.81 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | hold at the setup | 102.92 | 34.52 | 33.85 | +0.666 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | setup at the hold | 34.52 | 102.92 | 102.40 | +0.522 | 5.12 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | hold at the setup | 102.70 | 34.18 | 34.14 | +0.041 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | setup at the hold | 34.18 | 102.70 | 102.67 | +0.030 | 5.13 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | hold at the setup | 102.88 | 38.26 | 37.88 | +0.372 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | setup at the hold | 38.26 | 102.88 | 102.57 | +0.312 | 5.13 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | hold at the setup | 102.65 | 37.92 | 38.14 | -0.219 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | setup at the hold | 37.92 | 102.65 | 102.84 | -0.183 | 5.14 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | hold at the setup | 120.88 | 30.35 | 30.00 | +0.349 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | setup at the hold | 30.35 | 120.88 | 120.60 | +0.275 | 6.03 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | hold at the setup | 120.66 | 30.02 | 30.27 | -0.250 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | setup at the hold | 30.02 | 120.66 | 120.87 | -0.208 | 6.04 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | hold at the setup | 137.66 | 26.01 | 25.60 | +0.411 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | setup at the hold | 26.01 | 137.66 | 137.32 | +0.338 | 6.87 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | hold at the setup | 137.44 | 25.68 | 25.86 | -0.176 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | setup at the hold | 25.68 | 137.44 | 137.59 | -0.143 | 6.88 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | hold at the setup | 127.32 | 35.08 | 34.56 | +0.527 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | setup at the hold | 35.08 | 127.32 | 126.90 | +0.419 | 6.34 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | hold at the setup | 127.10 | 34.76 | 34.82 | -0.064 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | setup at the hold | 34.76 | 127.10 | 127.16 | -0.058 | 6.36 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.5 ps for captured 0, 0.45 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 90.94 | 91.38 | +0.44 | +0.49 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | 2.97 | 3.25 | +0.28 | +0.49 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup_rising | 97.18 | 97.60 | +0.42 | +0.39 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold_rising | 7.71 | 7.88 | +0.16 | +0.39 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 109.30 | 109.56 | +0.26 | +0.14 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 13.88 | 13.86 | -0.03 | +0.14 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 116.28 | 116.80 | +0.52 | +0.25 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 21.82 | 21.73 | -0.10 | +0.25 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 116.44 | 116.71 | +0.27 | +0.16 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 25.55 | 25.53 | -0.01 | +0.16 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 136.22 | 136.29 | +0.06 | +0.22 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 17.21 | 17.44 | +0.23 | +0.22 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 153.93 | 154.20 | +0.27 | +0.19 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 13.17 | 13.20 | +0.03 | +0.19 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 142.91 | 143.41 | +0.50 | +0.24 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 22.32 | 22.24 | -0.09 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 79.30 | 80.09 | +0.79 | +0.90 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 14.16 | 14.72 | +0.56 | +0.90 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup_rising | 84.74 | 85.30 | +0.57 | +0.64 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold_rising | 19.46 | 19.86 | +0.40 | +0.64 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 95.96 | 96.27 | +0.32 | +0.09 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 26.58 | 26.48 | -0.11 | +0.09 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 102.33 | 102.92 | +0.60 | +0.27 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 34.59 | 34.52 | -0.08 | +0.27 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 102.56 | 102.88 | +0.32 | +0.18 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 38.26 | 38.26 | +0.00 | +0.18 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 120.82 | 120.88 | +0.06 | +0.27 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 30.07 | 30.35 | +0.29 | +0.27 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 137.31 | 137.66 | +0.35 | +0.19 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 26.01 | 26.01 | +0.00 | +0.19 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 126.80 | 127.32 | +0.52 | +0.20 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 35.19 | 35.08 | -0.11 | +0.20 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient and a bisection driven from Python. The worst difference is the corner's measured spread, which the spec's 0.04 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | testbench runs |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 77.87 | 11.288 | 11.313 | +0.025 | 7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 11.78 | 77.354 | 77.357 | +0.003 | 7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold at the setup | 130.17 | 39.483 | 39.488 | +0.006 | 7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup at the hold | 40.05 | 129.718 | 129.717 | -0.002 | 7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 88.71 | 0.167 | 0.165 | -0.002 | 7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | 0.81 | 88.095 | 88.088 | -0.007 | 7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold at the setup | 146.80 | 26.646 | 26.622 | -0.024 | 7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup at the hold | 27.14 | 146.319 | 146.298 | -0.021 | 7 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 91.38 | 3.25 | 160.53 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 91.38 | 1047.33 | 148.44 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 3.25 | 149.15 | 146.81 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | pair | 97.60 | 7.88 | 169.24 | 154.73 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup | 97.60 | 1079.83 | 155.79 | 154.73 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold | 1079.83 | 7.88 | 156.75 | 154.73 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 109.56 | 13.86 | 181.29 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 109.56 | 1128.50 | 165.78 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 13.86 | 166.96 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 116.80 | 21.73 | 195.55 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 116.80 | 1208.67 | 179.14 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 21.73 | 180.25 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 116.71 | 25.53 | 202.90 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 116.71 | 1254.00 | 185.47 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 25.53 | 186.50 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 136.29 | 17.44 | 188.12 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 136.29 | 1215.00 | 172.04 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 17.44 | 173.03 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 154.20 | 13.20 | 181.28 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 154.20 | 1257.50 | 165.77 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 13.20 | 166.70 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 143.41 | 22.24 | 198.49 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 143.41 | 1257.50 | 181.64 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 22.24 | 182.57 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 80.09 | 14.72 | 174.92 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 80.09 | 1047.33 | 171.41 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 14.72 | 160.17 | 160.28 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | pair | 85.30 | 19.86 | 183.81 | 168.13 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup | 85.30 | 1079.83 | 176.63 | 168.13 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold | 1079.83 | 19.86 | 168.18 | 168.13 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 96.27 | 26.48 | 196.17 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 96.27 | 1128.50 | 184.29 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 26.48 | 179.02 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 102.92 | 34.52 | 211.33 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 102.92 | 1208.67 | 196.88 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 34.52 | 193.46 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 102.88 | 38.26 | 218.97 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 102.88 | 1254.00 | 203.41 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 38.26 | 200.37 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 120.88 | 30.35 | 203.41 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 120.88 | 1215.00 | 188.26 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 30.35 | 185.67 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 137.66 | 26.01 | 196.20 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 137.66 | 1257.50 | 180.97 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 26.01 | 179.16 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 127.32 | 35.08 | 214.37 | 195.38 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 127.32 | 1257.50 | 197.84 | 195.38 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 35.08 | 196.13 | 195.38 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 88.71 / 88.71 | 0.81 / 0.81 | pass |
| 0.0186/0.0381 | 0 | 81.85 / 81.84 | 7.06 / 7.06 | pass |
| 0.0186/0.0576 | 0 | 75.90 / 75.90 | 11.71 / 11.71 | pass |
| 0.0186/0.0966 | 0 | 67.08 / 67.08 | 19.01 / 19.01 | pass |
| 0.0186/0.174 | 0 | 54.71 / 54.71 | 30.23 / 30.23 | pass |
| 0.0381/0.0186 | 0 | 100.88 / 100.88 | -0.64 / -0.64 | pass |
| 0.0381/0.0381 | 0 | 94.04 / 94.04 | 5.72 / 5.72 | pass |
| 0.0381/0.0576 | 0 | 88.21 / 88.21 | 10.45 / 10.45 | pass |
| 0.0381/0.0966 | 0 | 79.40 / 79.40 | 17.80 / 17.79 | pass |
| 0.0381/0.174 | 0 | 66.95 / 66.95 | 28.97 / 28.97 | pass |
| 0.0576/0.0186 | 0 | 113.76 / 113.75 | -1.11 / -1.11 | pass |
| 0.0576/0.0381 | 0 | 106.91 / 106.91 | 5.24 / 5.24 | pass |
| 0.0576/0.0576 | 0 | 101.16 / 101.16 | 10.05 / 10.05 | pass |
| 0.0576/0.0966 | 0 | 92.30 / 92.30 | 17.42 / 17.42 | pass |
| 0.0576/0.174 | 0 | 79.86 / 79.86 | 28.63 / 28.63 | pass |
| 0.0966/0.0186 | 0 | 139.40 / 139.40 | -1.04 / -1.04 | pass |
| 0.0966/0.0381 | 0 | 132.51 / 132.51 | 5.37 / 5.37 | pass |
| 0.0966/0.0576 | 0 | 126.82 / 126.82 | 10.29 / 10.29 | pass |
| 0.0966/0.0966 | 0 | 117.95 / 117.95 | 17.67 / 17.67 | pass |
| 0.0966/0.174 | 0 | 105.39 / 105.39 | 28.89 / 28.89 | pass |
| 0.1353/0.0186 | 0 | 161.45 / 161.45 | -1.18 / -1.18 | pass |
| 0.1353/0.0381 | 0 | 154.65 / 154.65 | 5.08 / 5.08 | pass |
| 0.1353/0.0576 | 0 | 148.96 / 148.96 | 9.91 / 9.91 | pass |
| 0.1353/0.0966 | 0 | 140.13 / 140.13 | 17.16 / 17.16 | pass |
| 0.1353/0.174 | 0 | 127.43 / 127.43 | 28.20 / 28.20 | pass |
| 0.174/0.0186 | 0 | 180.85 / 180.85 | -1.62 / -1.62 | pass |
| 0.174/0.0381 | 0 | 174.08 / 174.08 | 4.53 / 4.53 | pass |
| 0.174/0.0576 | 0 | 168.42 / 168.42 | 9.28 / 9.28 | pass |
| 0.174/0.0966 | 0 | 159.59 / 159.59 | 16.44 / 16.44 | pass |
| 0.174/0.174 | 0 | 146.80 / 146.80 | 27.14 / 27.14 | pass |
| 0.0186/0.0186 | 1 | 77.87 / 77.87 | 11.78 / 11.78 | pass |
| 0.0186/0.0381 | 1 | 70.91 / 70.91 | 18.88 / 18.88 | pass |
| 0.0186/0.0576 | 1 | 65.89 / 65.89 | 24.85 / 24.85 | pass |
| 0.0186/0.0966 | 1 | 59.12 / 59.12 | 34.50 / 34.50 | pass |
| 0.0186/0.174 | 1 | 50.62 / 50.62 | 48.88 / 48.88 | pass |
| 0.0381/0.0186 | 1 | 89.51 / 89.51 | 10.89 / 10.89 | pass |
| 0.0381/0.0381 | 1 | 82.01 / 82.01 | 17.27 / 17.27 | pass |
| 0.0381/0.0576 | 1 | 76.44 / 76.44 | 22.48 / 22.48 | pass |
| 0.0381/0.0966 | 1 | 68.94 / 68.94 | 31.11 / 31.11 | pass |
| 0.0381/0.174 | 1 | 59.61 / 59.61 | 44.39 / 44.39 | pass |
| 0.0576/0.0186 | 1 | 101.69 / 101.69 | 10.80 / 10.80 | pass |
| 0.0576/0.0381 | 1 | 94.21 / 94.21 | 17.32 / 17.32 | pass |
| 0.0576/0.0576 | 1 | 88.49 / 88.49 | 22.31 / 22.31 | pass |
| 0.0576/0.0966 | 1 | 80.34 / 80.34 | 30.07 / 30.07 | pass |
| 0.0576/0.174 | 1 | 70.03 / 70.03 | 42.18 / 42.18 | pass |
| 0.0966/0.0186 | 1 | 125.55 / 125.55 | 11.46 / 11.46 | pass |
| 0.0966/0.0381 | 1 | 118.14 / 118.14 | 18.06 / 18.06 | pass |
| 0.0966/0.0576 | 1 | 112.36 / 112.36 | 23.01 / 23.01 | pass |
| 0.0966/0.0966 | 1 | 103.91 / 103.91 | 30.52 / 30.52 | pass |
| 0.0966/0.174 | 1 | 92.56 / 92.56 | 41.57 / 41.56 | pass |
| 0.1353/0.0186 | 1 | 146.16 / 146.16 | 11.27 / 11.27 | pass |
| 0.1353/0.0381 | 1 | 138.81 / 138.81 | 17.75 / 17.75 | pass |
| 0.1353/0.0576 | 1 | 133.05 / 133.05 | 22.69 / 22.69 | pass |
| 0.1353/0.0966 | 1 | 124.43 / 124.43 | 30.09 / 30.09 | pass |
| 0.1353/0.174 | 1 | 112.63 / 112.63 | 40.85 / 40.85 | pass |
| 0.174/0.0186 | 1 | 164.33 / 164.33 | 10.57 / 10.57 | pass |
| 0.174/0.0381 | 1 | 156.99 / 156.99 | 16.94 / 16.95 | pass |
| 0.174/0.0576 | 1 | 151.13 / 151.13 | 21.91 / 21.91 | pass |
| 0.174/0.0966 | 1 | 142.31 / 142.31 | 29.33 / 29.33 | pass |
| 0.174/0.174 | 1 | 130.17 / 130.17 | 40.05 / 40.05 | pass |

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
| kit_median_error_ff_constraints_pct | 89.03 |
| kit_median_error_ff_plain_pct | 3.05 |
| kit_median_error_ss_constraints_pct | 66.45 |
| kit_median_error_ss_plain_pct | 2.85 |
| kit_median_error_tt_constraints_pct | 73.50 |
| kit_median_error_tt_plain_pct | 2.82 |

The constraint median compares the written joint values with the kit's tables, whose setup and hold are defined differently, so it is a figure and not a gate.

## Cost

| stage | wall seconds (summed over jobs) | ngspice CPU seconds |
|---|---|---|
| arcs | 495 | 493 |
| contour | 2123 | 2117 |
| verify | 1021 | 1020 |
| off-grid checks | 214 | 213 |
| testbench | 60 | 58 |
| library checks | 12 | 11 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 7071 s of wall time.
