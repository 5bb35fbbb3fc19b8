# Amtail run ci-ss

This report was made at the ss corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit 6df51ff on 2026-12-20, with ngspice-45 and the job cache on (0 of 119 contour decks reused). The library is `build/lib/ss/amtail_ss.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.567 ps | 2 ps | pass | over 37 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.735 ps | 2 ps | pass | over 38 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.286 ps | 2 ps | pass | over 37 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.359 ps | 2 ps | pass | over 38 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 120 |
| kit median sg13g2_dfrbp_1/D | 7.925 % | 25 % | pass | over 80 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.582 ps | 2 ps | pass | worst gap over 32 values, margin included; bound is 5% or 2 ps |
| margin budget sg13g2_dfrbp_1/D | 1.682 ps | 2 ps | pass | margin, bracket and worst passing-side bow |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.139 ps | 0.5 ps | pass | over 16 off-grid pairs, along each pair's own ray |
| margin cover sg13g2_dfrbp_1/D | 0.559 ps | 0.7 ps | pass | failing-side bow plus 0.42 ps of testbench spread against the written margin |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | worst gap over 40 points |
| timed paths | -0.415 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 190.26 | -77.70 | 229.06 / -2.25 | 54.71 | 0.98 | 229.47 / -1.67 | 0.567 | 240 | 38 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 172.27 | -66.71 |  | 54.71 |  | 213.72 / 12.48 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 153.28 | -57.30 |  | 54.71 |  | 198.19 / 26.79 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 118.90 | -44.33 |  | 54.71 |  | 170.93 / 49.80 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 207.79 | -92.90 |  | 54.71 |  | 254.31 / -6.55 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 189.83 | -81.85 |  | 54.71 |  | 238.60 / 7.67 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 170.82 | -72.44 |  | 54.71 |  | 223.14 / 22.10 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 136.40 | -59.51 |  | 54.71 |  | 195.99 / 45.30 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 225.49 | -108.44 |  | 54.71 |  | 281.55 / -8.62 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 207.49 | -97.33 |  | 54.71 |  | 265.74 / 5.60 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 188.48 | -87.79 |  | 54.71 |  | 250.28 / 20.15 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 154.12 | -74.78 |  | 54.71 |  | 223.25 / 43.51 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 242.96 | -124.01 |  | 54.71 |  | 309.69 / -9.10 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 224.99 | -112.72 |  | 54.71 |  | 293.82 / 5.15 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 206.00 | -103.01 |  | 54.71 |  | 278.29 / 19.75 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 171.68 | -89.88 |  | 54.71 |  | 251.31 / 43.24 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 260.39 | -139.24 |  | 54.71 |  | 338.27 / -8.59 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 242.39 | -127.98 |  | 54.71 |  | 322.39 / 5.66 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 223.42 | -118.19 |  | 54.71 |  | 306.83 / 20.27 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 189.20 | -104.85 | 286.41 / 36.35 | 54.71 | 1.08 | 279.91 / 43.93 | 0.735 | 248 | 39 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 197.64 | -36.10 | 197.78 / 19.91 | 64.69 | 1.08 | 198.23 / 20.54 | 0.286 | 234 | 38 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 179.03 | -20.69 |  | 64.69 |  | 179.97 / 37.00 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 163.57 | -6.55 |  | 64.69 |  | 165.20 / 52.61 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 143.55 | 19.19 |  | 64.69 |  | 146.08 / 80.25 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 212.83 | -53.74 |  | 64.69 |  | 221.37 / 20.03 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 194.23 | -38.12 |  | 64.69 |  | 202.67 / 35.45 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 178.78 | -23.84 |  | 64.69 |  | 186.81 / 48.85 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 158.67 | 1.81 |  | 64.69 |  | 165.77 / 72.52 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 228.42 | -71.55 |  | 64.69 |  | 246.51 / 22.41 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 209.82 | -55.90 |  | 64.69 |  | 228.01 / 38.26 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 194.37 | -41.39 |  | 64.69 |  | 211.85 / 51.27 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 174.27 | -15.50 |  | 64.69 |  | 189.36 / 72.11 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 244.05 | -89.22 |  | 64.69 |  | 271.87 / 25.33 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 225.45 | -73.48 |  | 64.69 |  | 253.52 / 41.60 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 209.99 | -58.72 |  | 64.69 |  | 237.34 / 54.82 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 189.85 | -32.60 |  | 64.69 |  | 214.35 / 74.92 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 259.70 | -106.38 |  | 64.69 |  | 297.35 / 28.92 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 241.10 | -90.64 |  | 64.69 |  | 279.07 / 45.36 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 225.69 | -75.83 |  | 64.69 |  | 263.03 / 58.84 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 205.51 | -49.53 | 271.07 / 41.28 | 64.69 | 6.14 | 239.80 / 78.69 | 0.359 | 231 | 39 |

![verification errors](contour_errors.png)

The worst contour error is 0.735 ps over 150 unseen rays (the limit is 2 ps).
The search spent 2291 transients on the 334 converged points of the grid, 6.9 transients a point, references and anchors included.

## Search cost by source of prediction

The search is `predicted`. Every grid and off-grid contour is counted here. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis. The overhead row holds each deck's reference and anchor transients, which converge no point of their own.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 150 | 0 |  |  |  |
| chord | chord of two traced rays of the same contour | 583 | 111 | 5.3 | 0.72 | 32.32 |
| chain | traced neighbour in the same deck plus the earlier contour's step | 694 | 128 | 5.4 | 1.92 | 96.23 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 41 | 7 | 5.9 | 1.28 | 26.85 |
| corner | the same point at the first corner, scaled by the reference delays | 1410 | 168 | 8.4 | 18.39 | 94.88 |
| all |  | 2878 | 414 | 7.0 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 190.26 | 183.39 | 3.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -77.70 | -92.92 | 16.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 172.27 | 169.82 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -66.71 | -87.03 | 23.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 153.28 | 156.25 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -57.30 | -81.13 | 29.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 118.90 | 129.33 | 8.1 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -44.33 | -69.44 | 36.2 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 207.79 | 200.88 | 3.4 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -92.90 | -106.93 | 13.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 189.83 | 187.33 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -81.85 | -101.01 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 170.82 | 173.78 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -72.44 | -95.08 | 23.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 136.40 | 146.90 | 7.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -59.51 | -83.32 | 28.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 225.49 | 218.36 | 3.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -108.44 | -120.95 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 207.49 | 204.84 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -97.33 | -114.99 | 15.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 188.48 | 191.31 | 1.5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -87.79 | -109.03 | 19.5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 154.12 | 164.47 | 6.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -74.78 | -97.20 | 23.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 242.96 | 235.71 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -124.01 | -134.86 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 224.99 | 222.21 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -112.72 | -128.86 | 12.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 206.00 | 208.71 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -103.01 | -122.87 | 16.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 171.68 | 181.90 | 5.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -89.88 | -110.97 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 260.39 | 253.07 | 2.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -139.24 | -148.76 | 6.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 242.39 | 239.58 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -127.98 | -142.73 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 223.42 | 226.10 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -118.19 | -136.70 | 13.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 189.20 | 199.34 | 5.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -104.85 | -124.74 | 15.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 197.64 | 188.28 | 5.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -36.10 | -46.46 | 22.3 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 179.03 | 180.78 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -20.69 | -35.02 | 40.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 163.57 | 173.29 | 5.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | -6.55 | -23.57 | 72.2 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 143.55 | 158.41 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 19.19 | -0.86 | 100.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 212.83 | 204.41 | 4.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -53.74 | -62.35 | 13.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 194.23 | 196.83 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -38.12 | -50.90 | 25.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 178.78 | 189.25 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -23.84 | -39.45 | 39.6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 158.67 | 174.21 | 8.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 1.81 | -16.72 | 92.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 228.42 | 220.53 | 3.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -71.55 | -78.25 | 8.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 209.82 | 212.87 | 1.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -55.90 | -66.79 | 16.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 194.37 | 205.21 | 5.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -41.39 | -55.33 | 25.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 174.27 | 190.01 | 8.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -15.50 | -32.58 | 52.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 244.05 | 236.53 | 3.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -89.22 | -94.02 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 225.45 | 228.79 | 1.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -73.48 | -82.55 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 209.99 | 221.05 | 5.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -58.72 | -71.09 | 17.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 189.85 | 205.69 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -32.60 | -48.32 | 32.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 259.70 | 252.53 | 2.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -106.38 | -109.80 | 3.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 241.10 | 244.71 | 1.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -90.64 | -98.32 | 7.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 225.69 | 236.89 | 4.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -75.83 | -86.84 | 12.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 205.51 | 221.37 | 7.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -49.53 | -64.06 | 22.7 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

The written pair of every grid point lies 0.7 ps beyond the contour along its ray. At each off-grid check point the written tables are compared with the contour pair found there directly, so the margin counts against the bound. The contour-pair column interpolates the grid's pairs without the margin, and its gap is the bow of the table between grid points.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | contour-pair table (ps) | bow (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | 221.11 | 221.59 | +0.48 | 221.19 | +0.07 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | 4.85 | 5.40 | +0.55 | 4.83 | -0.02 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | 233.10 | 234.02 | +0.92 | 233.62 | +0.52 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | 1.83 | 2.98 | +1.15 | 2.41 | +0.58 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 243.81 | 244.44 | +0.63 | 244.04 | +0.22 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 13.13 | 13.88 | +0.75 | 13.31 | +0.18 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 243.49 | 244.71 | +1.22 | 244.30 | +0.81 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 29.15 | 28.73 | -0.42 | 28.16 | -0.99 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 239.57 | 240.72 | +1.15 | 240.31 | +0.74 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 37.03 | 36.88 | -0.15 | 36.31 | -0.72 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 272.75 | 273.24 | +0.48 | 272.83 | +0.08 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 19.67 | 20.24 | +0.57 | 19.67 | +0.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 299.74 | 300.22 | +0.48 | 299.82 | +0.07 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 12.05 | 12.71 | +0.66 | 12.14 | +0.09 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 277.72 | 278.97 | +1.26 | 278.57 | +0.85 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 32.24 | 31.80 | -0.44 | 31.22 | -1.02 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | 188.40 | 189.10 | +0.70 | 188.80 | +0.40 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | 28.24 | 28.77 | +0.54 | 28.14 | -0.10 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | 199.34 | 200.56 | +1.22 | 200.26 | +0.92 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | 26.77 | 28.26 | +1.49 | 27.62 | +0.86 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 206.50 | 207.33 | +0.84 | 207.03 | +0.54 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 42.97 | 43.46 | +0.49 | 42.83 | -0.15 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 205.97 | 207.53 | +1.56 | 207.23 | +1.26 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 59.31 | 59.49 | +0.17 | 58.85 | -0.46 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 203.22 | 204.53 | +1.31 | 204.23 | +1.01 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 67.04 | 67.36 | +0.32 | 66.73 | -0.31 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 232.34 | 232.77 | +0.43 | 232.47 | +0.13 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 53.99 | 54.61 | +0.62 | 53.97 | -0.01 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 257.46 | 258.14 | +0.68 | 257.84 | +0.38 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 49.89 | 50.14 | +0.25 | 49.51 | -0.38 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 236.95 | 238.53 | +1.58 | 238.23 | +1.28 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 66.74 | 66.80 | +0.06 | 66.17 | -0.57 |

## Bow of the contour between grid points

The contour-pair table is read at each off-grid check point, and a ray from that point's own anchor through the pair is bisected on the kit netlist. A negative bow means the table lies inside the contour, on the failing side.

| arc | angle (deg) | table pair S / H (ps) | crossing S / H (ps) | bow (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | 54.68 | 221.19 / 4.83 | 221.17 / 4.80 | +0.032 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | 54.67 | 233.62 / 2.41 | 233.16 / 1.76 | +0.791 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | 54.68 | 244.04 / 13.31 | 243.86 / 13.06 | +0.311 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | 54.35 | 244.30 / 28.16 | 244.39 / 28.27 | -0.139 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | 54.43 | 240.31 / 36.31 | 240.31 / 36.30 | +0.017 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | 54.69 | 272.83 / 19.67 | 272.80 / 19.62 | +0.063 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | 54.70 | 299.82 / 12.14 | 299.74 / 12.03 | +0.128 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | 54.38 | 278.57 / 31.22 | 278.64 / 31.32 | -0.116 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | 64.49 | 188.80 / 28.14 | 188.69 / 27.92 | +0.248 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | 64.48 | 200.26 / 27.62 | 199.66 / 26.37 | +1.385 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | 64.47 | 207.03 / 42.83 | 206.84 / 42.42 | +0.445 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | 64.21 | 207.23 / 58.85 | 206.84 / 58.06 | +0.879 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | 64.31 | 204.23 / 66.73 | 203.90 / 66.04 | +0.760 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | 64.65 | 232.47 / 53.97 | 232.42 / 53.87 | +0.113 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | 64.54 | 257.84 / 49.51 | 257.80 / 49.42 | +0.094 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | 64.26 | 238.23 / 66.17 | 237.89 / 65.47 | +0.779 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | pair | 221.59 | 5.40 | 376.65 | 343.40 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup | 221.59 | 1063.50 | 348.67 | 343.40 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold | 1063.50 | 5.40 | 352.13 | 343.40 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | pair | 234.02 | 2.98 | 375.58 | 343.40 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup | 234.02 | 1063.50 | 348.20 | 343.40 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold | 1063.50 | 2.98 | 351.22 | 343.40 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 244.44 | 13.88 | 395.50 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 244.44 | 1128.50 | 364.61 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 13.88 | 367.63 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 244.71 | 28.73 | 420.14 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 244.71 | 1208.67 | 385.44 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 28.73 | 389.15 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 240.72 | 36.88 | 432.74 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 240.72 | 1254.00 | 396.86 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 36.88 | 400.91 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 273.24 | 20.24 | 406.35 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 273.24 | 1215.00 | 373.14 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 20.24 | 375.75 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 300.22 | 12.71 | 395.78 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 300.22 | 1257.50 | 363.53 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 12.71 | 365.54 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 278.97 | 31.80 | 424.93 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 278.97 | 1257.50 | 389.16 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 31.80 | 392.37 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | pair | 189.10 | 28.77 | 415.23 | 378.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup | 189.10 | 1063.50 | 415.49 | 378.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold | 1063.50 | 28.77 | 377.87 | 378.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | pair | 200.56 | 28.26 | 414.00 | 378.73 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup | 200.56 | 1063.50 | 411.43 | 378.73 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold | 1063.50 | 28.26 | 377.36 | 378.73 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 207.33 | 43.46 | 434.52 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 207.33 | 1128.50 | 422.79 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 43.46 | 395.00 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 207.53 | 59.49 | 457.63 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 207.53 | 1208.67 | 440.72 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 59.49 | 416.91 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 204.53 | 67.36 | 470.63 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 204.53 | 1254.00 | 452.12 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 67.36 | 428.78 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 232.77 | 54.61 | 445.32 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 232.77 | 1215.00 | 424.77 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 54.61 | 404.70 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 258.14 | 50.14 | 434.89 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 258.14 | 1257.50 | 411.86 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 50.14 | 395.31 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 238.53 | 66.80 | 462.50 | 422.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 238.53 | 1257.50 | 438.34 | 422.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 66.80 | 421.47 | 422.51 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 229.47 / 229.47 | -1.67 / -1.67 | pass |
| 0.0186/0.0576 | 0 | 213.72 / 213.72 | 12.48 / 12.48 | pass |
| 0.0186/0.0966 | 0 | 198.19 / 198.19 | 26.79 / 26.79 | pass |
| 0.0186/0.174 | 0 | 170.93 / 170.93 | 49.80 / 49.80 | pass |
| 0.0576/0.0186 | 0 | 254.31 / 254.31 | -6.55 / -6.55 | pass |
| 0.0576/0.0576 | 0 | 238.60 / 238.59 | 7.67 / 7.67 | pass |
| 0.0576/0.0966 | 0 | 223.14 / 223.14 | 22.10 / 22.10 | pass |
| 0.0576/0.174 | 0 | 195.99 / 195.99 | 45.30 / 45.30 | pass |
| 0.0966/0.0186 | 0 | 281.55 / 281.55 | -8.62 / -8.62 | pass |
| 0.0966/0.0576 | 0 | 265.74 / 265.74 | 5.60 / 5.60 | pass |
| 0.0966/0.0966 | 0 | 250.28 / 250.28 | 20.15 / 20.15 | pass |
| 0.0966/0.174 | 0 | 223.25 / 223.25 | 43.51 / 43.51 | pass |
| 0.1353/0.0186 | 0 | 309.69 / 309.69 | -9.10 / -9.10 | pass |
| 0.1353/0.0576 | 0 | 293.82 / 293.82 | 5.15 / 5.16 | pass |
| 0.1353/0.0966 | 0 | 278.29 / 278.29 | 19.75 / 19.75 | pass |
| 0.1353/0.174 | 0 | 251.31 / 251.31 | 43.24 / 43.24 | pass |
| 0.174/0.0186 | 0 | 338.27 / 338.27 | -8.59 / -8.59 | pass |
| 0.174/0.0576 | 0 | 322.39 / 322.39 | 5.66 / 5.66 | pass |
| 0.174/0.0966 | 0 | 306.83 / 306.83 | 20.27 / 20.28 | pass |
| 0.174/0.174 | 0 | 279.91 / 279.91 | 43.93 / 43.93 | pass |
| 0.0186/0.0186 | 1 | 198.23 / 198.23 | 20.54 / 20.54 | pass |
| 0.0186/0.0576 | 1 | 179.97 / 179.97 | 37.00 / 37.01 | pass |
| 0.0186/0.0966 | 1 | 165.20 / 165.20 | 52.61 / 52.61 | pass |
| 0.0186/0.174 | 1 | 146.08 / 146.08 | 80.25 / 80.25 | pass |
| 0.0576/0.0186 | 1 | 221.37 / 221.37 | 20.03 / 20.03 | pass |
| 0.0576/0.0576 | 1 | 202.67 / 202.67 | 35.45 / 35.45 | pass |
| 0.0576/0.0966 | 1 | 186.81 / 186.81 | 48.85 / 48.85 | pass |
| 0.0576/0.174 | 1 | 165.77 / 165.76 | 72.52 / 72.52 | pass |
| 0.0966/0.0186 | 1 | 246.51 / 246.51 | 22.41 / 22.41 | pass |
| 0.0966/0.0576 | 1 | 228.01 / 228.01 | 38.26 / 38.26 | pass |
| 0.0966/0.0966 | 1 | 211.85 / 211.84 | 51.27 / 51.27 | pass |
| 0.0966/0.174 | 1 | 189.36 / 189.36 | 72.11 / 72.11 | pass |
| 0.1353/0.0186 | 1 | 271.87 / 271.87 | 25.33 / 25.33 | pass |
| 0.1353/0.0576 | 1 | 253.52 / 253.52 | 41.60 / 41.60 | pass |
| 0.1353/0.0966 | 1 | 237.34 / 237.33 | 54.82 / 54.82 | pass |
| 0.1353/0.174 | 1 | 214.35 / 214.35 | 74.92 / 74.92 | pass |
| 0.174/0.0186 | 1 | 297.35 / 297.35 | 28.92 / 28.92 | pass |
| 0.174/0.0576 | 1 | 279.07 / 279.07 | 45.36 / 45.36 | pass |
| 0.174/0.0966 | 1 | 263.03 / 263.03 | 58.84 / 58.84 | pass |
| 0.174/0.174 | 1 | 239.80 / 239.80 | 78.69 / 78.69 | pass |

## Timed paths

| path | edge | OpenSTA (ns) | ngspice (ns) | error (%) | verdict |
|---|---|---|---|---|---|
| r0->r1 | rise | 0.3162 | 0.3175 | -0.41 | pass |
| r0->r1 | fall | 0.2887 | 0.2890 | -0.09 | pass |
| r1->r2 | rise | 0.3162 | 0.3175 | -0.41 | pass |
| r1->r2 | fall | 0.2887 | 0.2890 | -0.09 | pass |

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
| arcs | 188 | 185 |
| contour | 654 | 649 |
| verify | 359 | 358 |
| library checks | 48 | 47 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 1275 s of wall time.
