# Amtail run ci-tt

This report was made at the tt corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit f0a4b2c on 2026-12-20, with ngspice-45 and the job cache on (0 of 165 contour decks reused). The library is `build/lib/tt/amtail_tt.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.130 ps | 2 ps | pass | over 39 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.282 ps | 2 ps | pass | over 52 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.296 ps | 2 ps | pass | over 34 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.109 ps | 2 ps | pass | over 46 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 180 |
| kit median sg13g2_dfrbp_1/D | 6.562 % | 25 % | pass | over 120 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.381 ps | 2 ps | pass | worst fixed-skew gap over 32 values, margin included; bound is 5% or 2 ps |
| margin budget sg13g2_dfrbp_1/D | 1.727 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.429 ps | 0.5 ps | pass | over 32 fixed-skew gaps of the contour-pair table |
| margin cover sg13g2_dfrbp_1/D | 0.139 ps | 0 ps | pass | least fixed-skew gap of the written tables less 0.06 ps of testbench spread |
| testbench spread sg13g2_dfrbp_1/D | 0.053 ps | 0.06 ps | pass | worst difference of the needed skews over 8 searches at 4 grid points |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.000 ps | 2 ps | pass | worst gap over 60 points |
| timed paths | -0.472 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 116.30 | -48.80 | 142.29 / -1.49 | 52.02 | 0.61 | 142.56 / -1.15 | 0.130 | 267 | 40 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 107.29 | -43.61 |  | 52.02 |  | 134.96 / 5.85 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 98.07 | -39.29 |  | 52.02 |  | 127.61 / 12.58 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 81.44 | -33.07 |  | 52.02 |  | 114.54 / 23.36 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 56.55 | -25.00 |  | 52.02 |  | 95.62 / 39.07 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 124.62 | -56.23 |  | 52.02 |  | 154.95 / -3.36 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 115.64 | -51.01 |  | 52.02 |  | 147.35 / 3.63 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | local | 106.38 | -46.69 |  | 52.02 |  | 140.00 / 10.40 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 89.75 | -40.42 |  | 52.02 |  | 126.96 / 21.27 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | local | 64.89 | -32.32 |  | 52.02 |  | 108.11 / 37.06 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 133.01 | -63.73 |  | 52.02 |  | 168.15 / -4.69 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | local | 123.99 | -58.46 |  | 52.02 |  | 160.49 / 2.32 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 114.77 | -54.05 |  | 52.02 |  | 153.14 / 9.12 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 98.16 | -47.78 |  | 52.02 |  | 140.19 / 20.09 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 73.28 | -39.60 |  | 52.02 |  | 121.29 / 35.92 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 149.72 | -78.57 |  | 52.02 |  | 195.72 / -5.63 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | local | 140.73 | -73.28 |  | 52.02 |  | 188.07 / 1.37 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 131.44 | -68.81 |  | 52.02 |  | 180.65 / 8.25 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 114.91 | -62.39 |  | 52.02 |  | 167.79 / 19.37 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 90.12 | -54.03 |  | 52.02 |  | 148.87 / 35.24 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 166.07 | -92.90 |  | 52.02 |  | 223.59 / -5.21 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | local | 157.09 | -87.48 |  | 52.02 |  | 215.89 / 1.86 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 147.82 | -82.91 |  | 52.02 |  | 208.44 / 8.76 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 131.36 | -76.35 |  | 52.02 |  | 195.65 / 20.02 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 106.67 | -67.84 |  | 52.02 |  | 176.78 / 35.97 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 181.92 | -105.21 |  | 52.02 |  | 249.64 / -4.46 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | local | 172.98 | -99.89 |  | 52.02 |  | 241.99 / 2.52 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 163.77 | -95.29 |  | 52.02 |  | 234.54 / 9.37 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 147.39 | -88.90 |  | 52.02 |  | 221.84 / 20.48 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 122.69 | -80.48 | 211.90 / 26.66 | 52.02 | 0.77 | 202.98 / 36.36 | 0.282 | 326 | 53 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 114.41 | -25.87 | 116.47 / 13.71 | 59.83 | 0.41 | 116.62 / 13.96 | 0.296 | 235 | 35 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 105.56 | -18.44 |  | 59.83 |  | 108.16 / 22.05 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 98.25 | -11.53 |  | 59.83 |  | 100.98 / 29.20 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 87.93 | 0.87 |  | 59.83 |  | 90.95 / 42.10 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 74.97 | 20.26 |  | 59.83 |  | 78.46 / 62.31 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 121.82 | -34.19 |  | 59.83 |  | 128.56 / 13.43 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 112.98 | -26.76 |  | 59.83 |  | 119.61 / 20.68 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | local | 105.60 | -19.79 |  | 59.83 |  | 111.99 / 27.22 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 95.34 | -7.42 |  | 59.83 |  | 101.26 / 38.80 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | local | 82.37 | 12.01 |  | 59.83 |  | 87.90 / 57.56 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 129.31 | -42.61 |  | 59.83 |  | 141.09 / 13.68 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | local | 120.46 | -35.20 |  | 59.83 |  | 132.25 / 21.10 |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 113.09 | -28.22 |  | 59.83 |  | 124.50 / 27.43 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 102.82 | -15.70 |  | 59.83 |  | 113.01 / 37.87 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 89.88 | 3.76 |  | 59.83 |  | 98.53 / 54.67 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 144.42 | -59.59 |  | 59.83 |  | 166.78 / 14.92 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | local | 135.57 | -52.06 |  | 59.83 |  | 158.07 / 22.69 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 128.20 | -44.90 |  | 59.83 |  | 150.36 / 29.26 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 117.92 | -32.17 |  | 59.83 |  | 138.52 / 39.30 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 104.86 | -12.55 |  | 59.83 |  | 122.78 / 54.31 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 159.32 | -75.40 |  | 59.83 |  | 192.13 / 17.08 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | local | 150.43 | -67.97 |  | 59.83 |  | 183.48 / 24.93 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 143.09 | -60.72 |  | 59.83 |  | 175.83 / 31.64 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 132.79 | -47.94 |  | 59.83 |  | 163.92 / 41.65 |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 119.48 | -28.25 |  | 59.83 |  | 147.71 / 56.34 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 173.66 | -89.88 |  | 59.83 |  | 215.68 / 18.45 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | local | 164.89 | -82.56 |  | 59.83 |  | 207.11 / 26.11 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 157.61 | -75.43 |  | 59.83 |  | 199.54 / 32.74 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 147.16 | -62.67 |  | 59.83 |  | 187.55 / 42.86 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 133.63 | -43.05 | 190.34 / 34.62 | 59.83 | 3.42 | 171.04 / 57.34 | 0.109 | 289 | 47 |

![verification errors](contour_errors.png)

The worst contour error is 0.296 ps over 171 unseen rays (the limit is 2 ps).
The search spent 3103 transients on the 455 converged points of the grid, 6.8 transients a point, references and anchors included.

## Search cost by source of prediction

The search is `predicted`. Every grid and off-grid contour is counted here. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis. The overhead row holds each deck's reference and anchor transients, which converge no point of their own.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 202 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 250 | 24 | 10.4 | 111.16 | 256.61 |
| chord | chord of two traced rays of the same contour | 694 | 135 | 5.1 | 0.54 | 29.45 |
| chain | traced neighbour in the same deck plus the earlier contour's step | 781 | 150 | 5.2 | 0.41 | 50.60 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 27 | 4 | 6.8 | 1.41 | 2.75 |
| grid | earlier grid points (extrapolated in the predicted search) | 1738 | 222 | 7.8 | 1.23 | 17.58 |
| all |  | 3692 | 535 | 6.9 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 116.30 | 114.92 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -48.80 | -56.24 | 13.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 107.29 | 109.94 | 2.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -43.61 | -54.14 | 19.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 98.07 | 104.96 | 6.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -39.29 | -52.05 | 24.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 81.44 | 95.00 | 14.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -33.07 | -47.86 | 30.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 56.55 | 75.23 | 24.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -25.00 | -39.54 | 36.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 124.62 | 121.95 | 2.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -56.23 | -61.46 | 8.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 115.64 | 116.97 | 1.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -51.01 | -59.36 | 14.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 106.38 | 112.00 | 5.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -46.69 | -57.27 | 18.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup_rising | fall_constraint | 89.75 | 102.05 | 12.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold_rising | rise_constraint | -40.42 | -53.08 | 23.9 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | setup_rising | fall_constraint | 64.89 | 82.29 | 21.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | hold_rising | rise_constraint | -32.32 | -44.77 | 27.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 133.01 | 128.98 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -63.73 | -66.68 | 4.4 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | setup_rising | fall_constraint | 123.99 | 124.00 | 0.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | hold_rising | rise_constraint | -58.46 | -64.58 | 9.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 114.77 | 119.03 | 3.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -54.05 | -62.49 | 13.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 98.16 | 109.09 | 10.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -47.78 | -58.31 | 18.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 73.28 | 89.36 | 18.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -39.60 | -50.01 | 20.8 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 149.72 | 143.03 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -78.57 | -77.11 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | setup_rising | fall_constraint | 140.73 | 138.07 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | hold_rising | rise_constraint | -73.28 | -75.03 | 2.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 131.44 | 133.11 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -68.81 | -72.94 | 5.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 114.91 | 123.19 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -62.39 | -68.77 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 90.12 | 103.50 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -54.03 | -60.49 | 10.7 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 166.07 | 156.97 | 5.8 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -92.90 | -87.47 | 6.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | setup_rising | fall_constraint | 157.09 | 152.02 | 3.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | hold_rising | rise_constraint | -87.48 | -85.39 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 147.82 | 147.07 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -82.91 | -83.30 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 131.36 | 137.17 | 4.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -76.35 | -79.14 | 3.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 106.67 | 117.53 | 9.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -67.84 | -70.88 | 4.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 181.92 | 170.91 | 6.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -105.21 | -97.82 | 7.6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | setup_rising | fall_constraint | 172.98 | 165.97 | 4.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | hold_rising | rise_constraint | -99.89 | -95.75 | 4.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 163.77 | 161.04 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -95.29 | -93.67 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 147.39 | 151.16 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -88.90 | -89.52 | 0.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 122.69 | 131.56 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -80.48 | -81.27 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 114.41 | 112.48 | 1.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -25.87 | -31.79 | 18.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | rise_constraint | 105.56 | 109.65 | 3.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | fall_constraint | -18.44 | -27.81 | 33.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 98.25 | 106.81 | 8.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -11.53 | -23.84 | 51.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 87.93 | 101.15 | 13.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 0.87 | -15.89 | 83.8 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 74.97 | 89.91 | 16.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 20.26 | -0.12 | 101.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 121.82 | 118.72 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -34.19 | -37.96 | 9.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 112.98 | 115.87 | 2.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -26.76 | -34.00 | 21.3 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 105.60 | 113.01 | 6.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -19.79 | -30.04 | 34.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup_rising | rise_constraint | 95.34 | 107.31 | 11.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold_rising | fall_constraint | -7.42 | -22.11 | 66.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | setup_rising | rise_constraint | 82.37 | 95.98 | 14.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | hold_rising | fall_constraint | 12.01 | -6.37 | 91.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 129.31 | 124.96 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -42.61 | -44.14 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | setup_rising | rise_constraint | 120.46 | 122.09 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | hold_rising | fall_constraint | -35.20 | -40.19 | 12.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 113.09 | 119.21 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -28.22 | -36.23 | 22.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 102.82 | 113.47 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -15.70 | -28.32 | 44.6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 89.88 | 102.06 | 11.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.76 | -12.63 | 81.9 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 144.42 | 137.44 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -59.59 | -56.49 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | setup_rising | rise_constraint | 135.57 | 134.53 | 0.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | hold_rising | fall_constraint | -52.06 | -52.56 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 128.20 | 131.61 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -44.90 | -48.62 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 117.92 | 125.78 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -32.17 | -40.75 | 21.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 104.86 | 114.21 | 8.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -12.55 | -25.13 | 50.1 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 159.32 | 149.83 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -75.40 | -68.75 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | setup_rising | rise_constraint | 150.43 | 146.87 | 2.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | hold_rising | fall_constraint | -67.97 | -64.83 | 4.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 143.09 | 143.92 | 0.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -60.72 | -60.92 | 0.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 132.79 | 138.00 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -47.94 | -53.08 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 119.48 | 126.26 | 5.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -28.25 | -37.54 | 24.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 173.66 | 162.22 | 7.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -89.88 | -81.01 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | setup_rising | rise_constraint | 164.89 | 159.22 | 3.6 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | hold_rising | fall_constraint | -82.56 | -77.11 | 7.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 157.61 | 156.22 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -75.43 | -73.21 | 3.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 147.16 | 150.22 | 2.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -62.67 | -65.42 | 4.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 133.63 | 138.32 | 3.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -43.05 | -49.95 | 13.8 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% or 2 ps. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 144.97 | 1.26 | 0.23 | +1.026 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 1.26 | 144.97 | 143.95 | +1.015 | 7.20 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 144.69 | 0.90 | 0.50 | +0.402 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | 0.90 | 144.69 | 144.30 | +0.390 | 7.21 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | hold at the setup | 150.26 | 6.38 | 5.65 | +0.731 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | setup at the hold | 6.38 | 150.26 | 149.52 | +0.738 | 7.48 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | hold at the setup | 149.98 | 6.03 | 5.92 | +0.102 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | setup at the hold | 6.03 | 149.98 | 149.89 | +0.096 | 7.49 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | hold at the setup | 160.45 | 14.20 | 13.40 | +0.809 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | setup at the hold | 14.20 | 160.45 | 159.64 | +0.808 | 7.98 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | hold at the setup | 160.17 | 13.85 | 13.67 | +0.180 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | setup at the hold | 13.85 | 160.17 | 159.99 | +0.176 | 8.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | hold at the setup | 165.20 | 25.34 | 24.30 | +1.040 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | setup at the hold | 25.34 | 165.20 | 164.18 | +1.014 | 8.21 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | hold at the setup | 164.92 | 24.98 | 24.58 | +0.404 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | setup at the hold | 24.98 | 164.92 | 164.53 | +0.391 | 8.23 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | hold at the setup | 164.03 | 31.06 | 30.08 | +0.979 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | setup at the hold | 31.06 | 164.03 | 163.08 | +0.944 | 8.15 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | hold at the setup | 163.75 | 30.70 | 30.37 | +0.337 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | setup at the hold | 30.70 | 163.75 | 163.43 | +0.323 | 8.17 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | hold at the setup | 190.78 | 20.20 | 19.58 | +0.628 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | setup at the hold | 20.20 | 190.78 | 190.16 | +0.617 | 9.51 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | hold at the setup | 190.50 | 19.85 | 19.86 | -0.004 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | setup at the hold | 19.85 | 190.50 | 190.51 | -0.007 | 9.53 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | hold at the setup | 215.02 | 14.66 | 14.45 | +0.204 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | setup at the hold | 14.66 | 215.02 | 214.82 | +0.199 | 10.74 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | hold at the setup | 214.74 | 14.30 | 14.73 | -0.424 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | setup at the hold | 14.30 | 214.74 | 215.17 | -0.429 | 10.76 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | hold at the setup | 199.21 | 28.21 | 27.65 | +0.554 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | setup at the hold | 28.21 | 199.21 | 198.67 | +0.538 | 9.93 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | hold at the setup | 198.94 | 27.86 | 27.93 | -0.078 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | setup at the hold | 27.86 | 198.94 | 199.02 | -0.080 | 9.95 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 118.25 | 17.55 | 16.28 | +1.269 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 17.55 | 118.25 | 117.08 | +1.163 | 5.85 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 118.00 | 17.12 | 16.54 | +0.584 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 17.12 | 118.00 | 117.46 | +0.539 | 5.87 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | hold at the setup | 122.10 | 24.12 | 23.14 | +0.989 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | setup at the hold | 24.12 | 122.10 | 121.37 | +0.729 | 6.07 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | hold at the setup | 121.87 | 23.74 | 23.44 | +0.298 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | setup at the hold | 23.74 | 121.87 | 121.65 | +0.219 | 6.08 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | hold at the setup | 131.60 | 33.46 | 32.08 | +1.381 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | setup at the hold | 33.46 | 131.60 | 130.55 | +1.051 | 6.53 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | hold at the setup | 131.40 | 33.12 | 32.35 | +0.772 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | setup at the hold | 33.12 | 131.40 | 130.81 | +0.587 | 6.54 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | hold at the setup | 136.68 | 45.19 | 44.24 | +0.950 | 2.21 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | setup at the hold | 45.19 | 136.68 | 135.95 | +0.733 | 6.80 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | hold at the setup | 136.49 | 44.86 | 44.49 | +0.373 | 2.22 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | setup at the hold | 44.86 | 136.49 | 136.20 | +0.284 | 6.81 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | hold at the setup | 136.04 | 50.87 | 50.07 | +0.794 | 2.50 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | setup at the hold | 50.87 | 136.04 | 135.43 | +0.608 | 6.77 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | hold at the setup | 135.85 | 50.54 | 50.32 | +0.214 | 2.52 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | setup at the hold | 50.54 | 135.85 | 135.69 | +0.163 | 6.78 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | hold at the setup | 159.49 | 41.53 | 41.15 | +0.386 | 2.06 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | setup at the hold | 41.53 | 159.49 | 159.19 | +0.299 | 7.96 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | hold at the setup | 159.31 | 41.21 | 41.38 | -0.166 | 2.07 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | setup at the hold | 41.21 | 159.31 | 159.44 | -0.134 | 7.97 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | hold at the setup | 181.62 | 37.22 | 36.88 | +0.333 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | setup at the hold | 37.22 | 181.62 | 181.35 | +0.265 | 9.07 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | hold at the setup | 181.44 | 36.91 | 37.11 | -0.205 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | setup at the hold | 36.91 | 181.44 | 181.60 | -0.165 | 9.08 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | hold at the setup | 167.46 | 49.54 | 49.04 | +0.498 | 2.45 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | setup at the hold | 49.54 | 167.46 | 167.07 | +0.390 | 8.35 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | hold at the setup | 167.28 | 49.23 | 49.27 | -0.039 | 2.46 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | setup at the hold | 49.23 | 167.28 | 167.32 | -0.036 | 8.37 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.6 ps for captured 0, 0.4 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 144.52 | 144.97 | +0.45 | +0.72 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | 0.70 | 1.26 | +0.56 | +0.72 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup_rising | 149.92 | 150.26 | +0.34 | +0.50 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold_rising | 6.01 | 6.38 | +0.37 | +0.50 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 159.70 | 160.45 | +0.75 | +0.51 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 14.14 | 14.20 | +0.07 | +0.51 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 164.04 | 165.20 | +1.15 | +0.61 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 25.47 | 25.34 | -0.13 | +0.61 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 163.11 | 164.03 | +0.92 | +0.58 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 31.04 | 31.06 | +0.02 | +0.58 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 190.45 | 190.78 | +0.33 | +0.44 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 19.90 | 20.20 | +0.31 | +0.44 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 214.65 | 215.02 | +0.37 | +0.10 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 14.82 | 14.66 | -0.16 | +0.10 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 198.36 | 199.21 | +0.85 | +0.26 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 28.53 | 28.21 | -0.33 | +0.26 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 117.66 | 118.25 | +0.58 | +0.84 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 16.92 | 17.55 | +0.63 | +0.84 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup_rising | 121.64 | 122.10 | +0.46 | +0.55 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold_rising | 23.76 | 24.12 | +0.37 | +0.55 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 130.74 | 131.60 | +0.86 | +0.65 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 33.21 | 33.46 | +0.26 | +0.65 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 135.74 | 136.68 | +0.94 | +0.25 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 45.45 | 45.19 | -0.26 | +0.25 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 135.33 | 136.04 | +0.72 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 51.00 | 50.87 | -0.13 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 159.33 | 159.49 | +0.16 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 41.35 | 41.53 | +0.18 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 181.24 | 181.62 | +0.37 | +0.06 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 37.37 | 37.22 | -0.15 | +0.06 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 166.74 | 167.46 | +0.72 | -0.01 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 49.98 | 49.54 | -0.44 | -0.01 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient and a bisection driven from Python. The worst difference is the corner's measured spread, which the spec's 0.06 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | testbench runs |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 116.62 | 13.528 | 13.563 | +0.035 | 7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 13.96 | 116.169 | 116.222 | +0.053 | 7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold at the setup | 171.04 | 56.803 | 56.824 | +0.021 | 7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup at the hold | 57.34 | 170.623 | 170.638 | +0.015 | 7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 142.56 | -1.792 | -1.811 | -0.019 | 7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | -1.15 | 141.909 | 141.896 | -0.013 | 7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold at the setup | 202.98 | 35.644 | 35.675 | +0.031 | 7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup at the hold | 36.36 | 202.290 | 202.314 | +0.024 | 7 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 144.97 | 1.26 | 234.36 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 144.97 | 1047.33 | 217.03 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 1.26 | 218.50 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | pair | 150.26 | 6.38 | 244.06 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup | 150.26 | 1079.83 | 225.01 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold | 1079.83 | 6.38 | 226.64 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 160.45 | 14.20 | 257.80 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 160.45 | 1128.50 | 236.85 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 14.20 | 238.78 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 165.20 | 25.34 | 277.63 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 165.20 | 1208.67 | 254.78 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 25.34 | 257.11 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 164.03 | 31.06 | 287.52 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 164.03 | 1254.00 | 263.67 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 31.06 | 266.05 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 190.78 | 20.20 | 267.27 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 190.78 | 1215.00 | 244.80 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 20.20 | 246.65 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 215.02 | 14.66 | 258.61 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 215.02 | 1257.50 | 236.38 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 14.66 | 237.89 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 199.21 | 28.21 | 282.25 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 199.21 | 1257.50 | 258.05 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 28.21 | 260.07 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 118.25 | 17.55 | 264.25 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 118.25 | 1047.33 | 260.70 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 17.55 | 240.82 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | pair | 122.10 | 24.12 | 274.12 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup | 122.10 | 1079.83 | 265.98 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold | 1079.83 | 24.12 | 249.45 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 131.60 | 33.46 | 287.42 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 131.60 | 1128.50 | 274.02 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 33.46 | 262.20 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 136.68 | 45.19 | 308.20 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 136.68 | 1208.67 | 290.18 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 45.19 | 281.15 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 136.04 | 50.87 | 318.53 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 136.04 | 1254.00 | 299.00 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 50.87 | 290.56 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 159.49 | 41.53 | 297.77 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 159.49 | 1215.00 | 277.67 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 41.53 | 270.86 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 181.62 | 37.22 | 288.50 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 181.62 | 1257.50 | 267.55 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 37.22 | 262.40 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 167.46 | 49.54 | 312.65 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 167.46 | 1257.50 | 289.96 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 49.54 | 284.74 | 284.78 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 142.56 / 142.56 | -1.15 / -1.15 | pass |
| 0.0186/0.0381 | 0 | 134.96 / 134.96 | 5.85 / 5.85 | pass |
| 0.0186/0.0576 | 0 | 127.61 / 127.61 | 12.58 / 12.58 | pass |
| 0.0186/0.0966 | 0 | 114.54 / 114.54 | 23.36 / 23.36 | pass |
| 0.0186/0.174 | 0 | 95.62 / 95.62 | 39.07 / 39.07 | pass |
| 0.0381/0.0186 | 0 | 154.95 / 154.95 | -3.36 / -3.36 | pass |
| 0.0381/0.0381 | 0 | 147.35 / 147.35 | 3.63 / 3.63 | pass |
| 0.0381/0.0576 | 0 | 140.00 / 140.00 | 10.40 / 10.40 | pass |
| 0.0381/0.0966 | 0 | 126.96 / 126.96 | 21.27 / 21.27 | pass |
| 0.0381/0.174 | 0 | 108.11 / 108.11 | 37.06 / 37.06 | pass |
| 0.0576/0.0186 | 0 | 168.15 / 168.15 | -4.69 / -4.70 | pass |
| 0.0576/0.0381 | 0 | 160.49 / 160.49 | 2.32 / 2.32 | pass |
| 0.0576/0.0576 | 0 | 153.14 / 153.14 | 9.12 / 9.12 | pass |
| 0.0576/0.0966 | 0 | 140.19 / 140.19 | 20.09 / 20.09 | pass |
| 0.0576/0.174 | 0 | 121.29 / 121.29 | 35.92 / 35.92 | pass |
| 0.0966/0.0186 | 0 | 195.72 / 195.72 | -5.63 / -5.63 | pass |
| 0.0966/0.0381 | 0 | 188.07 / 188.07 | 1.37 / 1.37 | pass |
| 0.0966/0.0576 | 0 | 180.65 / 180.65 | 8.25 / 8.25 | pass |
| 0.0966/0.0966 | 0 | 167.79 / 167.79 | 19.37 / 19.37 | pass |
| 0.0966/0.174 | 0 | 148.87 / 148.87 | 35.24 / 35.24 | pass |
| 0.1353/0.0186 | 0 | 223.59 / 223.59 | -5.21 / -5.21 | pass |
| 0.1353/0.0381 | 0 | 215.89 / 215.89 | 1.86 / 1.86 | pass |
| 0.1353/0.0576 | 0 | 208.44 / 208.44 | 8.76 / 8.76 | pass |
| 0.1353/0.0966 | 0 | 195.65 / 195.65 | 20.02 / 20.02 | pass |
| 0.1353/0.174 | 0 | 176.78 / 176.78 | 35.97 / 35.97 | pass |
| 0.174/0.0186 | 0 | 249.64 / 249.64 | -4.46 / -4.46 | pass |
| 0.174/0.0381 | 0 | 241.99 / 241.99 | 2.52 / 2.52 | pass |
| 0.174/0.0576 | 0 | 234.54 / 234.54 | 9.37 / 9.37 | pass |
| 0.174/0.0966 | 0 | 221.84 / 221.84 | 20.48 / 20.48 | pass |
| 0.174/0.174 | 0 | 202.98 / 202.98 | 36.36 / 36.36 | pass |
| 0.0186/0.0186 | 1 | 116.62 / 116.62 | 13.96 / 13.96 | pass |
| 0.0186/0.0381 | 1 | 108.16 / 108.16 | 22.05 / 22.05 | pass |
| 0.0186/0.0576 | 1 | 100.98 / 100.98 | 29.20 / 29.20 | pass |
| 0.0186/0.0966 | 1 | 90.95 / 90.95 | 42.10 / 42.10 | pass |
| 0.0186/0.174 | 1 | 78.46 / 78.46 | 62.31 / 62.31 | pass |
| 0.0381/0.0186 | 1 | 128.56 / 128.56 | 13.43 / 13.43 | pass |
| 0.0381/0.0381 | 1 | 119.61 / 119.61 | 20.68 / 20.68 | pass |
| 0.0381/0.0576 | 1 | 111.99 / 111.99 | 27.22 / 27.22 | pass |
| 0.0381/0.0966 | 1 | 101.26 / 101.26 | 38.80 / 38.80 | pass |
| 0.0381/0.174 | 1 | 87.90 / 87.90 | 57.56 / 57.55 | pass |
| 0.0576/0.0186 | 1 | 141.09 / 141.09 | 13.68 / 13.68 | pass |
| 0.0576/0.0381 | 1 | 132.25 / 132.25 | 21.10 / 21.10 | pass |
| 0.0576/0.0576 | 1 | 124.50 / 124.50 | 27.43 / 27.43 | pass |
| 0.0576/0.0966 | 1 | 113.01 / 113.01 | 37.87 / 37.87 | pass |
| 0.0576/0.174 | 1 | 98.53 / 98.53 | 54.67 / 54.67 | pass |
| 0.0966/0.0186 | 1 | 166.78 / 166.78 | 14.92 / 14.92 | pass |
| 0.0966/0.0381 | 1 | 158.07 / 158.07 | 22.69 / 22.69 | pass |
| 0.0966/0.0576 | 1 | 150.36 / 150.36 | 29.26 / 29.26 | pass |
| 0.0966/0.0966 | 1 | 138.52 / 138.52 | 39.30 / 39.30 | pass |
| 0.0966/0.174 | 1 | 122.78 / 122.78 | 54.31 / 54.30 | pass |
| 0.1353/0.0186 | 1 | 192.13 / 192.13 | 17.08 / 17.08 | pass |
| 0.1353/0.0381 | 1 | 183.48 / 183.48 | 24.93 / 24.93 | pass |
| 0.1353/0.0576 | 1 | 175.83 / 175.83 | 31.64 / 31.64 | pass |
| 0.1353/0.0966 | 1 | 163.92 / 163.92 | 41.65 / 41.65 | pass |
| 0.1353/0.174 | 1 | 147.71 / 147.71 | 56.34 / 56.34 | pass |
| 0.174/0.0186 | 1 | 215.68 / 215.68 | 18.45 / 18.45 | pass |
| 0.174/0.0381 | 1 | 207.11 / 207.11 | 26.11 / 26.11 | pass |
| 0.174/0.0576 | 1 | 199.54 / 199.54 | 32.74 / 32.74 | pass |
| 0.174/0.0966 | 1 | 187.55 / 187.55 | 42.86 / 42.86 | pass |
| 0.174/0.174 | 1 | 171.04 / 171.04 | 57.34 / 57.34 | pass |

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
| arcs | 534 | 531 |
| contour | 2367 | 2347 |
| verify | 1223 | 1215 |
| off-grid checks | 205 | 204 |
| testbench | 77 | 75 |
| library checks | 12 | 12 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 2279 s of wall time.
