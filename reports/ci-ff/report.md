# Amtail run ci-ff

This report was made at the ff corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit 6df51ff on 2026-12-20, with ngspice-45 and the job cache on (0 of 121 contour decks reused). The library is `build/lib/ff/amtail_ff.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.282 ps | 2 ps | pass | over 35 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.289 ps | 2 ps | pass | over 39 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.121 ps | 2 ps | pass | over 28 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.472 ps | 2 ps | pass | over 37 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 120 |
| kit median sg13g2_dfrbp_1/D | 8.604 % | 25 % | pass | over 80 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1800 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.786 ps | 2 ps | pass | worst gap over 32 values, margin included; bound is 5% or 2 ps |
| margin budget sg13g2_dfrbp_1/D | 1.886 ps | 2 ps | pass | margin, bracket and worst passing-side bow |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.223 ps | 0.5 ps | pass | over 16 off-grid pairs, along each pair's own ray |
| margin cover sg13g2_dfrbp_1/D | 0.403 ps | 0.55 ps | pass | failing-side bow plus 0.18 ps of testbench spread against the written margin |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | worst gap over 40 points |
| timed paths | -0.470 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 69.43 | -35.10 | 88.49 / 0.53 | 51.12 | 0.77 | 88.83 / 0.96 | 0.282 | 235 | 36 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 53.31 | -28.31 |  | 51.12 |  | 76.00 / 11.84 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 41.63 | -24.56 |  | 51.12 |  | 67.17 / 19.12 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 24.70 | -18.97 |  | 51.12 |  | 54.81 / 30.36 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 84.96 | -48.81 |  | 51.12 |  | 113.86 / -0.97 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 68.92 | -41.92 |  | 51.12 |  | 101.27 / 10.19 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 57.28 | -38.01 |  | 51.12 |  | 92.40 / 17.55 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 40.44 | -32.25 |  | 51.12 |  | 79.96 / 28.76 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 100.04 | -61.84 |  | 51.12 |  | 139.50 / -0.90 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 84.07 | -54.71 |  | 51.12 |  | 126.93 / 10.43 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 72.51 | -50.68 |  | 51.12 |  | 118.06 / 17.80 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 55.71 | -44.71 |  | 51.12 |  | 105.49 / 29.03 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 113.90 | -72.14 |  | 51.12 |  | 161.55 / -1.05 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 98.13 | -65.12 |  | 51.12 |  | 149.07 / 10.05 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 86.58 | -61.24 |  | 51.12 |  | 140.24 / 17.30 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 69.75 | -55.33 |  | 51.12 |  | 127.54 / 28.33 |  | 43 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 126.76 | -80.69 |  | 51.12 |  | 180.96 / -1.49 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 111.06 | -73.85 |  | 51.12 |  | 168.53 / 9.42 |  | 44 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 99.56 | -70.01 |  | 51.12 |  | 159.70 / 16.57 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 82.81 | -64.21 | 150.55 / 22.84 | 51.12 | 0.81 | 146.91 / 27.28 | 0.289 | 269 | 40 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 75.27 | -16.94 | 77.67 / 11.48 | 56.25 | 0.76 | 77.98 / 11.94 | 0.121 | 168 | 29 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 62.93 | -4.41 |  | 56.25 |  | 65.82 / 24.74 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 55.96 | 4.94 |  | 56.25 |  | 59.06 / 34.41 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 47.16 | 18.86 |  | 56.25 |  | 50.57 / 48.80 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 89.17 | -32.77 |  | 56.25 |  | 101.75 / 10.90 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 76.85 | -19.94 |  | 56.25 |  | 88.55 / 22.40 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 69.86 | -10.44 |  | 56.25 |  | 80.40 / 30.16 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 60.86 | 3.62 |  | 56.25 |  | 70.07 / 42.24 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 102.86 | -47.34 |  | 56.25 |  | 125.64 / 11.58 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 90.54 | -34.48 |  | 56.25 |  | 112.44 / 23.13 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 83.44 | -24.94 |  | 56.25 |  | 103.99 / 30.64 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 74.18 | -10.78 |  | 56.25 |  | 92.63 / 41.67 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 115.59 | -59.31 |  | 56.25 |  | 146.24 / 11.40 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 103.28 | -46.69 |  | 56.25 |  | 133.14 / 22.83 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 95.96 | -37.35 |  | 56.25 |  | 124.52 / 30.22 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 86.33 | -23.36 |  | 56.25 |  | 112.72 / 40.97 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 127.52 | -69.35 |  | 56.25 |  | 164.42 / 10.71 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 114.99 | -57.00 |  | 56.25 |  | 151.22 / 22.04 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 107.33 | -47.85 |  | 56.25 |  | 142.40 / 29.47 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 97.25 | -34.04 | 139.75 / 28.67 | 56.25 | 2.03 | 130.26 / 40.20 | 0.472 | 229 | 38 |

![verification errors](contour_errors.png)

The worst contour error is 0.472 ps over 139 unseen rays (the limit is 2 ps).
The search spent 2340 transients on the 323 converged points of the grid, 7.2 transients a point, references and anchors included.

## Search cost by source of prediction

The search is `predicted`. Every grid and off-grid contour is counted here. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis. The overhead row holds each deck's reference and anchor transients, which converge no point of their own.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 154 | 0 |  |  |  |
| chord | chord of two traced rays of the same contour | 558 | 104 | 5.4 | 0.50 | 18.80 |
| chain | traced neighbour in the same deck plus the earlier contour's step | 738 | 128 | 5.8 | 1.27 | 46.80 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 21 | 3 | 7.0 | 1.28 | 1.44 |
| corner | the same point at the first corner, scaled by the reference delays | 1502 | 168 | 8.9 | 7.51 | 38.07 |
| all |  | 2973 | 403 | 7.4 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 69.43 | 68.47 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -35.10 | -39.12 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 53.31 | 61.16 | 12.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -28.31 | -36.08 | 21.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 41.63 | 53.86 | 22.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -24.56 | -33.03 | 25.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 24.70 | 39.38 | 37.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -18.97 | -26.99 | 29.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 84.96 | 78.92 | 7.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -48.81 | -46.99 | 3.9 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 68.92 | 71.64 | 3.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -41.92 | -43.94 | 4.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 57.28 | 64.36 | 11.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -38.01 | -40.88 | 7.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 40.44 | 49.91 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -32.25 | -34.82 | 7.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 100.04 | 89.38 | 11.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -61.84 | -54.86 | 12.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 84.07 | 82.12 | 2.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -54.71 | -51.79 | 5.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 72.51 | 74.86 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -50.68 | -48.73 | 4.0 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 55.71 | 60.45 | 7.8 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -44.71 | -42.65 | 4.8 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 113.90 | 99.75 | 14.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -72.14 | -62.66 | 15.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 98.13 | 92.51 | 6.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -65.12 | -59.59 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 86.58 | 85.27 | 1.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -61.24 | -56.52 | 8.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 69.75 | 70.90 | 1.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -55.33 | -50.43 | 9.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 126.76 | 110.13 | 15.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -80.69 | -70.47 | 14.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 111.06 | 102.91 | 7.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -73.85 | -67.39 | 9.6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 99.56 | 95.69 | 4.0 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -70.01 | -64.31 | 8.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 82.81 | 81.36 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -64.21 | -58.20 | 10.3 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 75.27 | 73.36 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -16.94 | -22.01 | 23.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 62.93 | 69.19 | 9.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -4.41 | -15.80 | 57.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 55.96 | 65.03 | 13.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 4.94 | -9.60 | 72.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 47.16 | 56.76 | 16.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 18.86 | 2.71 | 80.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 89.17 | 83.04 | 7.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -32.77 | -30.82 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 76.85 | 78.79 | 2.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -19.94 | -24.67 | 19.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 69.86 | 74.54 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -10.44 | -18.52 | 40.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 60.86 | 66.11 | 7.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.62 | -6.31 | 49.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 102.86 | 92.72 | 10.9 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -47.34 | -39.64 | 19.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 90.54 | 88.38 | 2.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -34.48 | -33.54 | 2.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 83.44 | 84.05 | 0.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -24.94 | -27.44 | 9.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 74.18 | 75.45 | 1.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -10.78 | -15.33 | 22.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 115.59 | 102.33 | 13.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -59.31 | -48.39 | 22.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 103.28 | 97.91 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -46.69 | -42.34 | 10.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 95.96 | 93.49 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -37.35 | -36.29 | 2.9 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 86.33 | 84.72 | 1.9 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -23.36 | -24.28 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 127.52 | 111.93 | 13.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -69.35 | -57.14 | 21.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 114.99 | 107.43 | 7.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -57.00 | -51.14 | 11.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 107.33 | 102.93 | 4.3 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -47.85 | -45.14 | 6.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 97.25 | 93.99 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -34.04 | -33.23 | 2.4 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

The written pair of every grid point lies 0.55 ps beyond the contour along its ray. At each off-grid check point the written tables are compared with the contour pair found there directly, so the margin counts against the bound. The contour-pair column interpolates the grid's pairs without the margin, and its gap is the bow of the table between grid points.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | contour-pair table (ps) | bow (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | 81.60 | 82.42 | +0.82 | 82.07 | +0.47 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | 6.76 | 6.40 | -0.35 | 5.97 | -0.78 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | 93.80 | 94.99 | +1.19 | 94.65 | +0.85 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | 5.42 | 5.50 | +0.08 | 5.08 | -0.35 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 109.30 | 109.67 | +0.36 | 109.32 | +0.02 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 13.88 | 13.99 | +0.11 | 13.56 | -0.32 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 116.28 | 116.90 | +0.62 | 116.56 | +0.28 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 21.82 | 21.86 | +0.04 | 21.43 | -0.39 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 116.44 | 116.82 | +0.38 | 116.47 | +0.03 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 25.55 | 25.67 | +0.12 | 25.24 | -0.31 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 136.22 | 136.40 | +0.18 | 136.05 | -0.17 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 17.22 | 17.58 | +0.36 | 17.15 | -0.06 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 153.93 | 154.31 | +0.38 | 153.96 | +0.04 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 13.17 | 13.34 | +0.17 | 12.91 | -0.26 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 142.91 | 143.52 | +0.61 | 143.18 | +0.26 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 22.32 | 22.37 | +0.05 | 21.95 | -0.38 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | 70.52 | 71.90 | +1.37 | 71.59 | +1.07 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | 18.30 | 18.34 | +0.04 | 17.88 | -0.42 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | 81.74 | 83.52 | +1.79 | 83.22 | +1.48 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | 16.86 | 17.49 | +0.63 | 17.04 | +0.17 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 95.96 | 96.34 | +0.39 | 96.04 | +0.08 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 26.58 | 26.58 | -0.00 | 26.12 | -0.46 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 102.33 | 103.00 | +0.68 | 102.70 | +0.37 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 34.59 | 34.63 | +0.04 | 34.17 | -0.42 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 102.56 | 102.96 | +0.40 | 102.65 | +0.10 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 38.26 | 38.37 | +0.12 | 37.92 | -0.34 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 120.82 | 120.96 | +0.14 | 120.66 | -0.16 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 30.07 | 30.48 | +0.41 | 30.02 | -0.04 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 137.31 | 137.75 | +0.44 | 137.44 | +0.13 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 26.01 | 26.14 | +0.13 | 25.68 | -0.32 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 126.80 | 127.41 | +0.61 | 127.10 | +0.30 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 35.19 | 35.22 | +0.03 | 34.76 | -0.43 |

## Bow of the contour between grid points

The contour-pair table is read at each off-grid check point, and a ray from that point's own anchor through the pair is bisected on the kit netlist. A negative bow means the table lies inside the contour, on the failing side.

| arc | angle (deg) | table pair S / H (ps) | crossing S / H (ps) | bow (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | 50.68 | 82.07 / 5.97 | 82.19 / 6.11 | -0.178 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | 50.70 | 94.65 / 5.08 | 94.41 / 4.79 | +0.372 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | 51.03 | 109.32 / 13.56 | 109.45 / 13.73 | -0.212 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | 50.95 | 116.56 / 21.43 | 116.57 / 21.45 | -0.021 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | 51.04 | 116.47 / 25.24 | 116.57 / 25.36 | -0.157 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | 51.15 | 136.05 / 17.15 | 136.13 / 17.25 | -0.123 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | 51.05 | 153.96 / 12.91 | 154.06 / 13.03 | -0.153 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | 50.97 | 143.18 / 21.95 | 143.21 / 21.99 | -0.060 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | 55.57 | 71.59 / 17.88 | 71.37 / 17.56 | +0.394 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | 55.62 | 83.22 / 17.04 | 82.48 / 15.95 | +1.314 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | 56.09 | 96.04 / 26.12 | 96.16 / 26.31 | -0.223 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | 56.01 | 102.70 / 34.17 | 102.70 / 34.18 | -0.005 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | 56.13 | 102.65 / 37.92 | 102.75 / 38.06 | -0.178 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | 56.30 | 120.66 / 30.02 | 120.77 / 30.18 | -0.194 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | 56.14 | 137.44 / 25.68 | 137.52 / 25.80 | -0.137 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | 56.06 | 127.10 / 34.76 | 127.14 / 34.81 | -0.067 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | pair | 82.42 | 6.40 | 165.18 | 150.82 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup | 82.42 | 1063.50 | 152.47 | 150.82 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold | 1063.50 | 6.40 | 153.58 | 150.82 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | pair | 94.99 | 5.50 | 164.19 | 150.82 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup | 94.99 | 1063.50 | 152.09 | 150.82 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold | 1063.50 | 5.50 | 152.96 | 150.82 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 109.67 | 13.99 | 180.81 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 109.67 | 1128.50 | 165.78 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 13.99 | 166.95 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 116.90 | 21.86 | 195.02 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 116.90 | 1208.67 | 179.14 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 21.86 | 180.23 | 178.90 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 116.82 | 25.67 | 202.31 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 116.82 | 1254.00 | 185.47 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 25.67 | 186.50 | 185.30 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 136.40 | 17.58 | 187.65 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 136.40 | 1215.00 | 172.04 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 17.58 | 173.02 | 171.66 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 154.31 | 13.34 | 180.91 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 154.31 | 1257.50 | 165.77 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 13.34 | 166.70 | 165.26 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 143.52 | 22.37 | 198.00 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 143.52 | 1257.50 | 181.65 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 22.37 | 182.56 | 181.34 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | pair | 71.90 | 18.34 | 179.06 | 164.23 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup | 71.90 | 1063.50 | 176.70 | 164.23 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold | 1063.50 | 18.34 | 164.29 | 164.23 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | pair | 83.52 | 17.49 | 178.16 | 164.23 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup | 83.52 | 1063.50 | 173.35 | 164.23 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold | 1063.50 | 17.49 | 164.23 | 164.23 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 96.34 | 26.58 | 195.96 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 96.34 | 1128.50 | 184.27 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 26.58 | 179.01 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 103.00 | 34.63 | 211.09 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 103.00 | 1208.67 | 196.86 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 34.63 | 193.45 | 192.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 102.96 | 38.37 | 218.71 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 102.96 | 1254.00 | 203.39 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 38.37 | 200.37 | 199.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 120.96 | 30.48 | 203.17 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 120.96 | 1215.00 | 188.24 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 30.48 | 185.66 | 185.25 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 137.75 | 26.14 | 195.98 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 137.75 | 1257.50 | 180.96 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 26.14 | 179.16 | 178.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 127.41 | 35.22 | 214.12 | 195.38 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 127.41 | 1257.50 | 197.83 | 195.38 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 35.22 | 196.13 | 195.38 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 88.83 / 88.83 | 0.96 / 0.96 | pass |
| 0.0186/0.0576 | 0 | 76.00 / 76.00 | 11.84 / 11.84 | pass |
| 0.0186/0.0966 | 0 | 67.17 / 67.17 | 19.12 / 19.12 | pass |
| 0.0186/0.174 | 0 | 54.81 / 54.81 | 30.36 / 30.36 | pass |
| 0.0576/0.0186 | 0 | 113.86 / 113.86 | -0.97 / -0.97 | pass |
| 0.0576/0.0576 | 0 | 101.27 / 101.27 | 10.19 / 10.19 | pass |
| 0.0576/0.0966 | 0 | 92.40 / 92.40 | 17.55 / 17.55 | pass |
| 0.0576/0.174 | 0 | 79.96 / 79.96 | 28.76 / 28.76 | pass |
| 0.0966/0.0186 | 0 | 139.50 / 139.50 | -0.90 / -0.90 | pass |
| 0.0966/0.0576 | 0 | 126.93 / 126.93 | 10.43 / 10.43 | pass |
| 0.0966/0.0966 | 0 | 118.06 / 118.06 | 17.80 / 17.80 | pass |
| 0.0966/0.174 | 0 | 105.49 / 105.49 | 29.03 / 29.03 | pass |
| 0.1353/0.0186 | 0 | 161.55 / 161.56 | -1.05 / -1.05 | pass |
| 0.1353/0.0576 | 0 | 149.07 / 149.07 | 10.05 / 10.05 | pass |
| 0.1353/0.0966 | 0 | 140.24 / 140.24 | 17.30 / 17.30 | pass |
| 0.1353/0.174 | 0 | 127.54 / 127.54 | 28.33 / 28.33 | pass |
| 0.174/0.0186 | 0 | 180.96 / 180.96 | -1.49 / -1.49 | pass |
| 0.174/0.0576 | 0 | 168.53 / 168.53 | 9.42 / 9.41 | pass |
| 0.174/0.0966 | 0 | 159.70 / 159.70 | 16.57 / 16.57 | pass |
| 0.174/0.174 | 0 | 146.91 / 146.91 | 27.28 / 27.29 | pass |
| 0.0186/0.0186 | 1 | 77.98 / 77.98 | 11.94 / 11.94 | pass |
| 0.0186/0.0576 | 1 | 65.82 / 65.82 | 24.74 / 24.74 | pass |
| 0.0186/0.0966 | 1 | 59.06 / 59.06 | 34.41 / 34.41 | pass |
| 0.0186/0.174 | 1 | 50.57 / 50.57 | 48.80 / 48.80 | pass |
| 0.0576/0.0186 | 1 | 101.75 / 101.75 | 10.90 / 10.89 | pass |
| 0.0576/0.0576 | 1 | 88.55 / 88.55 | 22.40 / 22.40 | pass |
| 0.0576/0.0966 | 1 | 80.40 / 80.40 | 30.16 / 30.16 | pass |
| 0.0576/0.174 | 1 | 70.07 / 70.07 | 42.24 / 42.24 | pass |
| 0.0966/0.0186 | 1 | 125.64 / 125.63 | 11.58 / 11.58 | pass |
| 0.0966/0.0576 | 1 | 112.44 / 112.44 | 23.13 / 23.13 | pass |
| 0.0966/0.0966 | 1 | 103.99 / 103.99 | 30.64 / 30.64 | pass |
| 0.0966/0.174 | 1 | 92.63 / 92.63 | 41.67 / 41.67 | pass |
| 0.1353/0.0186 | 1 | 146.24 / 146.24 | 11.40 / 11.40 | pass |
| 0.1353/0.0576 | 1 | 133.14 / 133.14 | 22.83 / 22.83 | pass |
| 0.1353/0.0966 | 1 | 124.52 / 124.52 | 30.22 / 30.22 | pass |
| 0.1353/0.174 | 1 | 112.72 / 112.72 | 40.97 / 40.97 | pass |
| 0.174/0.0186 | 1 | 164.42 / 164.42 | 10.71 / 10.71 | pass |
| 0.174/0.0576 | 1 | 151.22 / 151.22 | 22.04 / 22.04 | pass |
| 0.174/0.0966 | 1 | 142.40 / 142.40 | 29.47 / 29.46 | pass |
| 0.174/0.174 | 1 | 130.26 / 130.26 | 40.20 / 40.20 | pass |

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
| kit_median_error_ff_constraints_pct | 89.23 |
| kit_median_error_ff_plain_pct | 3.05 |
| kit_median_error_ss_constraints_pct | 66.65 |
| kit_median_error_ss_plain_pct | 2.85 |
| kit_median_error_tt_constraints_pct | 73.72 |
| kit_median_error_tt_plain_pct | 2.82 |

The constraint median compares the written joint values with the kit's tables, whose setup and hold are defined differently, so it is a figure and not a gate.

## Cost

| stage | wall seconds (summed over jobs) | ngspice CPU seconds |
|---|---|---|
| arcs | 184 | 182 |
| contour | 535 | 533 |
| verify | 258 | 258 |
| library checks | 41 | 41 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 1813 s of wall time.
