# Amtail run ci-tt

This report was made at the tt corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit 6df51ff on 2026-12-20, with ngspice-45 and the job cache on (0 of 123 contour decks reused). The library is `build/lib/tt/amtail_tt.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.130 ps | 2 ps | pass | over 37 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.444 ps | 2 ps | pass | over 40 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.296 ps | 2 ps | pass | over 34 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.217 ps | 2 ps | pass | over 39 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 120 |
| kit median sg13g2_dfrbp_1/D | 6.668 % | 25 % | pass | over 80 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.578 ps | 2 ps | pass | worst gap over 32 values, margin included; bound is 5% or 2 ps |
| margin budget sg13g2_dfrbp_1/D | 1.678 ps | 2 ps | pass | margin, bracket and worst passing-side bow |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.368 ps | 0.5 ps | pass | over 16 off-grid pairs, along each pair's own ray |
| margin cover sg13g2_dfrbp_1/D | 0.628 ps | 0.75 ps | pass | failing-side bow plus 0.26 ps of testbench spread against the written margin |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | worst gap over 40 points |
| timed paths | -0.472 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 116.30 | -48.80 | 142.29 / -1.49 | 52.02 | 1.05 | 142.75 / -0.90 | 0.130 | 257 | 38 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 98.03 | -39.30 |  | 52.02 |  | 127.76 / 12.81 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 81.44 | -33.07 |  | 52.02 |  | 114.69 / 23.55 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 56.55 | -25.00 |  | 52.02 |  | 95.80 / 39.30 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 132.97 | -63.69 |  | 52.02 |  | 168.30 / -4.41 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 114.73 | -54.08 |  | 52.02 |  | 153.32 / 9.38 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 98.10 | -47.79 |  | 52.02 |  | 140.36 / 20.36 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 73.28 | -39.62 |  | 52.02 |  | 121.49 / 36.15 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 149.73 | -78.57 |  | 52.02 |  | 195.92 / -5.39 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 131.47 | -68.81 |  | 52.02 |  | 180.87 / 8.48 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 114.87 | -62.38 |  | 52.02 |  | 167.97 / 19.65 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 90.12 | -54.03 |  | 52.02 |  | 149.07 / 35.49 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 166.08 | -92.90 |  | 52.02 |  | 223.78 / -4.98 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 147.84 | -82.91 |  | 52.02 |  | 208.64 / 8.99 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 131.35 | -76.35 |  | 52.02 |  | 195.84 / 20.26 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 106.67 | -67.84 |  | 52.02 |  | 176.96 / 36.21 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 181.92 | -105.21 |  | 52.02 |  | 249.82 / -4.22 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 163.77 | -95.28 |  | 52.02 |  | 234.72 / 9.62 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 147.34 | -88.90 |  | 52.02 |  | 222.00 / 20.75 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 122.69 | -80.48 | 211.70 / 26.86 | 52.02 | 1.21 | 203.17 / 36.61 | 0.444 | 266 | 41 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 114.41 | -25.87 | 116.47 / 13.71 | 59.83 | 1.03 | 116.85 / 14.35 | 0.296 | 235 | 35 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 98.19 | -11.56 |  | 59.83 |  | 101.00 / 29.30 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 87.94 | 0.86 |  | 59.83 |  | 90.99 / 42.15 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 74.97 | 20.26 |  | 59.83 |  | 78.52 / 62.41 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 129.32 | -42.62 |  | 59.83 |  | 141.24 / 13.92 |  | 42 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 113.09 | -28.22 |  | 59.83 |  | 124.67 / 27.72 |  | 42 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 102.82 | -15.70 |  | 59.83 |  | 113.18 / 38.14 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 89.83 | 3.76 |  | 59.83 |  | 98.66 / 54.98 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 144.43 | -59.59 |  | 59.83 |  | 166.96 / 15.21 |  | 42 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 128.20 | -44.90 |  | 59.83 |  | 150.52 / 29.54 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 117.93 | -32.17 |  | 59.83 |  | 138.72 / 39.63 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 104.81 | -12.55 |  | 59.83 |  | 122.95 / 54.68 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 159.27 | -75.40 |  | 59.83 |  | 192.30 / 17.46 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 143.13 | -60.72 |  | 59.83 |  | 176.04 / 31.94 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 132.79 | -47.94 |  | 59.83 |  | 164.11 / 41.98 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 119.48 | -28.25 |  | 59.83 |  | 147.90 / 56.67 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 173.66 | -89.88 |  | 59.83 |  | 215.88 / 18.79 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 157.56 | -75.43 |  | 59.83 |  | 199.72 / 33.14 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 147.16 | -62.67 |  | 59.83 |  | 187.75 / 43.19 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 133.63 | -43.05 | 190.35 / 34.61 | 59.83 | 3.97 | 171.24 / 57.69 | 0.217 | 252 | 40 |

![verification errors](contour_errors.png)

The worst contour error is 0.444 ps over 150 unseen rays (the limit is 2 ps).
The search spent 2325 transients on the 334 converged points of the grid, 7.0 transients a point, references and anchors included.

## Search cost by source of prediction

The search is `predicted`. Every grid and off-grid contour is counted here. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis. The overhead row holds each deck's reference and anchor transients, which converge no point of their own.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 158 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 250 | 24 | 10.4 | 111.16 | 256.61 |
| chord | chord of two traced rays of the same contour | 591 | 114 | 5.2 | 0.54 | 29.45 |
| chain | traced neighbour in the same deck plus the earlier contour's step | 591 | 110 | 5.4 | 0.41 | 50.54 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 27 | 4 | 6.8 | 1.41 | 2.75 |
| grid | earlier grid points (extrapolated in the predicted search) | 1302 | 162 | 8.0 | 2.21 | 18.87 |
| all |  | 2919 | 414 | 7.1 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 116.30 | 114.92 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -48.80 | -56.24 | 13.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 98.03 | 104.96 | 6.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -39.30 | -52.05 | 24.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 81.44 | 95.00 | 14.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -33.07 | -47.86 | 30.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 56.55 | 75.23 | 24.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -25.00 | -39.54 | 36.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 132.97 | 128.98 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -63.69 | -66.68 | 4.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 114.73 | 119.03 | 3.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -54.08 | -62.49 | 13.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 98.10 | 109.09 | 10.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -47.79 | -58.31 | 18.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 73.28 | 89.36 | 18.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -39.62 | -50.01 | 20.8 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 149.73 | 143.03 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -78.57 | -77.11 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 131.47 | 133.11 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -68.81 | -72.94 | 5.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 114.87 | 123.19 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -62.38 | -68.77 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 90.12 | 103.50 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -54.03 | -60.49 | 10.7 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 166.08 | 156.97 | 5.8 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -92.90 | -87.47 | 6.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 147.84 | 147.07 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -82.91 | -83.30 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 131.35 | 137.17 | 4.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -76.35 | -79.14 | 3.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 106.67 | 117.53 | 9.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -67.84 | -70.88 | 4.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 181.92 | 170.91 | 6.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -105.21 | -97.82 | 7.6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 163.77 | 161.04 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -95.28 | -93.67 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 147.34 | 151.16 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -88.90 | -89.52 | 0.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 122.69 | 131.56 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -80.48 | -81.27 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 114.41 | 112.48 | 1.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -25.87 | -31.79 | 18.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 98.19 | 106.81 | 8.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -11.56 | -23.84 | 51.5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 87.94 | 101.15 | 13.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 0.86 | -15.89 | 83.8 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 74.97 | 89.91 | 16.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 20.26 | -0.12 | 101.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 129.32 | 124.96 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -42.62 | -44.14 | 3.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 113.09 | 119.21 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -28.22 | -36.23 | 22.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 102.82 | 113.47 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -15.70 | -28.32 | 44.6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 89.83 | 102.06 | 12.0 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.76 | -12.63 | 82.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 144.43 | 137.44 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -59.59 | -56.49 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 128.20 | 131.61 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -44.90 | -48.62 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 117.93 | 125.78 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -32.17 | -40.75 | 21.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 104.81 | 114.21 | 8.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -12.55 | -25.13 | 50.1 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 159.27 | 149.83 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -75.40 | -68.75 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 143.13 | 143.92 | 0.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -60.72 | -60.92 | 0.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 132.79 | 138.00 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -47.94 | -53.08 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 119.48 | 126.26 | 5.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -28.25 | -37.54 | 24.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 173.66 | 162.22 | 7.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -89.88 | -81.01 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 157.56 | 156.22 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -75.43 | -73.21 | 3.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 147.16 | 150.22 | 2.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -62.67 | -65.42 | 4.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 133.63 | 138.32 | 3.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -43.05 | -49.95 | 13.8 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

The written pair of every grid point lies 0.75 ps beyond the contour along its ray. At each off-grid check point the written tables are compared with the contour pair found there directly, so the margin counts against the bound. The contour-pair column interpolates the grid's pairs without the margin, and its gap is the bow of the table between grid points.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | contour-pair table (ps) | bow (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | 134.68 | 135.26 | +0.58 | 134.80 | +0.12 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | 5.49 | 5.96 | +0.46 | 5.36 | -0.13 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | 147.09 | 148.04 | +0.95 | 147.57 | +0.49 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | 3.30 | 4.22 | +0.92 | 3.63 | +0.33 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 159.68 | 160.63 | +0.95 | 160.17 | +0.48 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 14.15 | 14.47 | +0.31 | 13.87 | -0.28 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 164.04 | 165.38 | +1.33 | 164.92 | +0.87 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 25.47 | 25.60 | +0.13 | 25.01 | -0.46 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 163.11 | 164.21 | +1.10 | 163.75 | +0.64 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 31.04 | 31.31 | +0.27 | 30.72 | -0.32 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 190.45 | 190.96 | +0.51 | 190.50 | +0.05 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 19.90 | 20.45 | +0.55 | 19.86 | -0.04 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 214.65 | 215.20 | +0.55 | 214.74 | +0.09 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 14.82 | 14.90 | +0.08 | 14.31 | -0.51 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 198.36 | 199.39 | +1.03 | 198.93 | +0.56 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 28.54 | 28.45 | -0.08 | 27.86 | -0.67 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | 107.80 | 108.93 | +1.13 | 108.55 | +0.75 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | 21.44 | 21.83 | +0.39 | 21.18 | -0.26 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | 119.36 | 120.94 | +1.58 | 120.56 | +1.20 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | 20.28 | 21.32 | +1.04 | 20.68 | +0.39 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 130.74 | 131.77 | +1.03 | 131.39 | +0.66 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 33.21 | 33.76 | +0.55 | 33.11 | -0.10 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 135.74 | 136.87 | +1.13 | 136.49 | +0.75 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 45.45 | 45.54 | +0.09 | 44.89 | -0.56 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 135.33 | 136.23 | +0.90 | 135.85 | +0.52 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 51.00 | 51.22 | +0.22 | 50.57 | -0.43 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 159.33 | 159.69 | +0.36 | 159.31 | -0.02 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 41.35 | 41.87 | +0.51 | 41.22 | -0.14 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 181.24 | 181.81 | +0.57 | 181.44 | +0.20 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 37.37 | 37.56 | +0.19 | 36.91 | -0.46 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 166.74 | 167.66 | +0.92 | 167.28 | +0.54 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 49.98 | 49.88 | -0.10 | 49.23 | -0.75 |

## Bow of the contour between grid points

The contour-pair table is read at each off-grid check point, and a ray from that point's own anchor through the pair is bisected on the kit netlist. A negative bow means the table lies inside the contour, on the failing side.

| arc | angle (deg) | table pair S / H (ps) | crossing S / H (ps) | bow (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | 51.94 | 134.80 / 5.36 | 134.82 / 5.39 | -0.031 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | 51.94 | 147.57 / 3.63 | 147.21 / 3.16 | +0.589 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | 51.81 | 160.17 / 13.87 | 160.11 / 13.79 | +0.101 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | 51.70 | 164.92 / 25.01 | 164.76 / 24.81 | +0.249 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | 51.79 | 163.75 / 30.72 | 163.63 / 30.57 | +0.190 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | 52.00 | 190.50 / 19.86 | 190.54 / 19.91 | -0.064 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | 51.90 | 214.74 / 14.31 | 214.96 / 14.60 | -0.368 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | 51.77 | 198.93 / 27.86 | 199.01 / 27.96 | -0.125 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | 59.41 | 108.55 / 21.18 | 108.39 / 20.91 | +0.312 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | 59.41 | 120.56 / 20.68 | 119.92 / 19.59 | +1.260 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | 59.56 | 131.39 / 33.11 | 131.15 / 32.69 | +0.491 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | 59.46 | 136.49 / 44.89 | 136.36 / 44.67 | +0.254 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | 59.57 | 135.85 / 50.57 | 135.77 / 50.44 | +0.147 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | 59.82 | 159.31 / 41.22 | 159.37 / 41.32 | -0.124 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | 59.70 | 181.44 / 36.91 | 181.51 / 37.03 | -0.141 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | 59.55 | 167.28 / 49.23 | 167.30 / 49.27 | -0.040 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | pair | 135.26 | 5.96 | 239.00 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup | 135.26 | 1063.50 | 221.40 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold | 1063.50 | 5.96 | 223.25 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | pair | 148.04 | 4.22 | 238.14 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup | 148.04 | 1063.50 | 220.93 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold | 1063.50 | 4.22 | 222.49 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 160.63 | 14.47 | 257.24 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 160.63 | 1128.50 | 236.84 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 14.47 | 238.76 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 165.38 | 25.60 | 276.93 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 165.38 | 1208.67 | 254.77 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 25.60 | 257.09 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 164.21 | 31.31 | 286.73 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 164.21 | 1254.00 | 263.67 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 31.31 | 266.03 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 190.96 | 20.45 | 266.63 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 190.96 | 1215.00 | 244.79 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 20.45 | 246.63 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 215.20 | 14.90 | 258.04 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 215.20 | 1257.50 | 236.37 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 14.90 | 237.87 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 199.39 | 28.45 | 281.50 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 199.39 | 1257.50 | 258.05 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 28.45 | 260.05 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | pair | 108.93 | 21.83 | 268.54 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup | 108.93 | 1063.50 | 266.55 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold | 1063.50 | 21.83 | 245.34 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | pair | 120.94 | 21.32 | 267.58 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup | 120.94 | 1063.50 | 262.50 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold | 1063.50 | 21.32 | 245.05 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 131.77 | 33.76 | 286.89 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 131.77 | 1128.50 | 273.93 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 33.76 | 262.19 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 136.87 | 45.54 | 307.53 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 136.87 | 1208.67 | 290.10 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 45.54 | 281.13 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 136.23 | 51.22 | 317.81 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 136.23 | 1254.00 | 298.93 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 51.22 | 290.56 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 159.69 | 41.87 | 297.09 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 159.69 | 1215.00 | 277.62 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 41.87 | 270.85 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 181.81 | 37.56 | 287.88 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 181.81 | 1257.50 | 267.51 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 37.56 | 262.39 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 167.66 | 49.88 | 311.96 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 167.66 | 1257.50 | 289.92 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 49.88 | 284.73 | 284.78 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 142.75 / 142.75 | -0.90 / -0.90 | pass |
| 0.0186/0.0576 | 0 | 127.76 / 127.76 | 12.81 / 12.81 | pass |
| 0.0186/0.0966 | 0 | 114.69 / 114.69 | 23.55 / 23.55 | pass |
| 0.0186/0.174 | 0 | 95.80 / 95.80 | 39.30 / 39.30 | pass |
| 0.0576/0.0186 | 0 | 168.30 / 168.30 | -4.41 / -4.42 | pass |
| 0.0576/0.0576 | 0 | 153.32 / 153.32 | 9.38 / 9.38 | pass |
| 0.0576/0.0966 | 0 | 140.36 / 140.36 | 20.36 / 20.36 | pass |
| 0.0576/0.174 | 0 | 121.49 / 121.48 | 36.15 / 36.15 | pass |
| 0.0966/0.0186 | 0 | 195.92 / 195.92 | -5.39 / -5.39 | pass |
| 0.0966/0.0576 | 0 | 180.87 / 180.87 | 8.48 / 8.48 | pass |
| 0.0966/0.0966 | 0 | 167.97 / 167.97 | 19.65 / 19.64 | pass |
| 0.0966/0.174 | 0 | 149.07 / 149.07 | 35.49 / 35.48 | pass |
| 0.1353/0.0186 | 0 | 223.78 / 223.78 | -4.98 / -4.98 | pass |
| 0.1353/0.0576 | 0 | 208.64 / 208.64 | 8.99 / 8.99 | pass |
| 0.1353/0.0966 | 0 | 195.84 / 195.84 | 20.26 / 20.26 | pass |
| 0.1353/0.174 | 0 | 176.96 / 176.96 | 36.21 / 36.21 | pass |
| 0.174/0.0186 | 0 | 249.82 / 249.82 | -4.22 / -4.22 | pass |
| 0.174/0.0576 | 0 | 234.72 / 234.72 | 9.62 / 9.62 | pass |
| 0.174/0.0966 | 0 | 222.00 / 222.00 | 20.75 / 20.75 | pass |
| 0.174/0.174 | 0 | 203.17 / 203.17 | 36.61 / 36.61 | pass |
| 0.0186/0.0186 | 1 | 116.85 / 116.85 | 14.35 / 14.35 | pass |
| 0.0186/0.0576 | 1 | 101.00 / 101.00 | 29.30 / 29.30 | pass |
| 0.0186/0.0966 | 1 | 90.99 / 91.00 | 42.15 / 42.15 | pass |
| 0.0186/0.174 | 1 | 78.52 / 78.52 | 62.41 / 62.41 | pass |
| 0.0576/0.0186 | 1 | 141.24 / 141.24 | 13.92 / 13.92 | pass |
| 0.0576/0.0576 | 1 | 124.67 / 124.66 | 27.72 / 27.72 | pass |
| 0.0576/0.0966 | 1 | 113.18 / 113.18 | 38.14 / 38.14 | pass |
| 0.0576/0.174 | 1 | 98.66 / 98.66 | 54.98 / 54.98 | pass |
| 0.0966/0.0186 | 1 | 166.96 / 166.96 | 15.21 / 15.21 | pass |
| 0.0966/0.0576 | 1 | 150.52 / 150.52 | 29.54 / 29.54 | pass |
| 0.0966/0.0966 | 1 | 138.72 / 138.72 | 39.63 / 39.63 | pass |
| 0.0966/0.174 | 1 | 122.95 / 122.95 | 54.68 / 54.68 | pass |
| 0.1353/0.0186 | 1 | 192.30 / 192.30 | 17.46 / 17.46 | pass |
| 0.1353/0.0576 | 1 | 176.04 / 176.04 | 31.94 / 31.94 | pass |
| 0.1353/0.0966 | 1 | 164.11 / 164.11 | 41.98 / 41.98 | pass |
| 0.1353/0.174 | 1 | 147.90 / 147.90 | 56.67 / 56.67 | pass |
| 0.174/0.0186 | 1 | 215.88 / 215.88 | 18.79 / 18.79 | pass |
| 0.174/0.0576 | 1 | 199.72 / 199.72 | 33.14 / 33.14 | pass |
| 0.174/0.0966 | 1 | 187.75 / 187.75 | 43.19 / 43.19 | pass |
| 0.174/0.174 | 1 | 171.24 / 171.24 | 57.69 / 57.69 | pass |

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
| arcs | 181 | 180 |
| contour | 612 | 606 |
| verify | 334 | 332 |
| library checks | 48 | 47 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 618 s of wall time.
