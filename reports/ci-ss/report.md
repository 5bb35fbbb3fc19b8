# Amtail run ci-ss

This report was made at the ss corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit f0a4b2c on 2026-12-20, with ngspice-45 and the job cache on (0 of 164 contour decks reused). The library is `build/lib/ss/amtail_ss.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.567 ps | 2 ps | pass | over 47 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.393 ps | 2 ps | pass | over 61 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.286 ps | 2 ps | pass | over 38 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.321 ps | 2 ps | pass | over 51 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 180 |
| kit median sg13g2_dfrbp_1/D | 7.924 % | 25 % | pass | over 120 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.664 ps | 2 ps | pass | worst fixed-skew gap over 32 values, margin included; bound is 5% or 2 ps |
| margin budget sg13g2_dfrbp_1/D | 1.985 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.176 ps | 0.5 ps | pass | over 32 fixed-skew gaps of the contour-pair table |
| margin cover sg13g2_dfrbp_1/D | 0.157 ps | 0 ps | pass | least fixed-skew gap of the written tables less 0.09 ps of testbench spread |
| testbench spread sg13g2_dfrbp_1/D | 0.060 ps | 0.09 ps | pass | worst difference of the needed skews over 8 searches at 4 grid points |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | worst gap over 60 points |
| timed paths | -0.415 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 190.26 | -77.70 | 229.06 / -2.25 | 54.71 | 0.40 | 229.23 / -2.01 | 0.567 | 290 | 48 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 181.36 | -71.95 |  | 54.71 |  | 221.29 / 5.10 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 172.27 | -66.71 |  | 54.71 |  | 213.49 / 12.16 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 153.28 | -57.26 |  | 54.71 |  | 197.95 / 26.49 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 118.90 | -44.33 |  | 54.71 |  | 170.71 / 49.48 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 199.01 | -85.21 |  | 54.71 |  | 241.22 / -4.94 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 190.15 | -79.47 |  | 54.71 |  | 233.28 / 2.09 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | local | 181.04 | -74.17 |  | 54.71 |  | 225.48 / 9.24 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 162.04 | -64.77 |  | 54.71 |  | 210.03 / 23.66 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | local | 127.62 | -51.85 |  | 54.71 |  | 182.80 / 46.73 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 207.79 | -92.90 |  | 54.71 |  | 254.08 / -6.88 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | local | 198.93 | -87.15 |  | 54.71 |  | 246.13 / 0.17 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 189.83 | -81.85 |  | 54.71 |  | 238.37 / 7.35 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 170.82 | -72.44 |  | 54.71 |  | 222.91 / 21.78 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 136.40 | -59.51 |  | 54.71 |  | 195.76 / 44.98 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 225.49 | -108.44 |  | 54.71 |  | 281.32 / -8.94 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | local | 216.57 | -102.72 |  | 54.71 |  | 273.34 / -1.89 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 207.49 | -97.33 |  | 54.71 |  | 265.51 / 5.27 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 188.48 | -87.79 |  | 54.71 |  | 250.05 / 19.83 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 154.12 | -74.78 |  | 54.71 |  | 223.02 / 43.19 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 242.96 | -124.01 |  | 54.71 |  | 309.46 / -9.42 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | local | 234.11 | -118.13 |  | 54.71 |  | 301.46 / -2.36 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 224.99 | -112.72 |  | 54.71 |  | 293.59 / 4.83 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 206.00 | -103.01 |  | 54.71 |  | 278.06 / 19.43 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 171.68 | -89.89 |  | 54.71 |  | 251.08 / 42.92 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 260.39 | -139.24 |  | 54.71 |  | 338.04 / -8.91 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | local | 251.50 | -133.49 |  | 54.71 |  | 330.07 / -1.86 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 242.39 | -128.00 |  | 54.71 |  | 322.17 / 5.33 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 223.42 | -118.19 |  | 54.71 |  | 306.58 / 19.93 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 189.20 | -104.85 | 286.41 / 36.35 | 54.71 | 0.51 | 279.67 / 43.60 | 0.393 | 360 | 62 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 197.64 | -36.10 | 197.78 / 19.91 | 64.69 | 0.21 | 197.95 / 19.95 | 0.286 | 239 | 39 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 188.12 | -28.06 |  | 64.69 |  | 188.59 / 28.65 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 179.09 | -20.69 |  | 64.69 |  | 179.90 / 36.74 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 163.57 | -6.55 |  | 64.69 |  | 165.07 / 52.33 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 143.55 | 19.19 |  | 64.69 |  | 145.96 / 80.00 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 205.13 | -44.91 |  | 64.69 |  | 209.04 / 19.08 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 195.61 | -36.83 |  | 64.69 |  | 199.50 / 27.11 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | local | 186.54 | -29.31 |  | 64.69 |  | 190.54 / 34.85 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 171.08 | -15.15 |  | 64.69 |  | 175.21 / 49.31 |  | 39 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | local | 150.99 | 10.48 |  | 64.69 |  | 155.23 / 75.15 |  | 40 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 212.83 | -53.74 |  | 64.69 |  | 221.19 / 19.63 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | local | 203.31 | -45.66 |  | 64.69 |  | 211.63 / 27.64 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 194.23 | -38.12 |  | 64.69 |  | 202.48 / 35.06 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 178.78 | -23.84 |  | 64.69 |  | 186.63 / 48.47 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 158.67 | 1.81 |  | 64.69 |  | 165.59 / 72.15 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 228.42 | -71.55 |  | 64.69 |  | 246.31 / 21.98 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | local | 218.92 | -63.61 |  | 64.69 |  | 236.94 / 30.22 |  | 38 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 209.82 | -55.90 |  | 64.69 |  | 227.80 / 37.83 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 194.37 | -41.39 |  | 64.69 |  | 211.64 / 50.83 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 174.27 | -15.50 |  | 64.69 |  | 189.16 / 71.69 |  | 34 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 244.05 | -89.22 |  | 64.69 |  | 271.66 / 24.88 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | local | 234.51 | -81.19 |  | 64.69 |  | 262.32 / 33.33 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 225.44 | -73.48 |  | 64.69 |  | 253.31 / 41.15 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 209.99 | -58.72 |  | 64.69 |  | 237.12 / 54.37 |  | 41 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 189.85 | -32.60 |  | 64.69 |  | 214.14 / 74.48 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 259.71 | -106.38 |  | 64.69 |  | 297.14 / 28.47 |  | 35 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | local | 250.21 | -98.36 |  | 64.69 |  | 287.84 / 36.92 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 241.10 | -90.64 |  | 64.69 |  | 278.86 / 44.91 |  | 36 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 225.69 | -75.83 |  | 64.69 |  | 262.82 / 58.39 |  | 37 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 205.51 | -49.53 | 271.07 / 41.28 | 64.69 | 5.46 | 239.58 / 78.23 | 0.321 | 292 | 52 |

![verification errors](contour_errors.png)

The worst contour error is 0.567 ps over 197 unseen rays (the limit is 2 ps).
The search spent 3263 transients on the 481 converged points of the grid, 6.8 transients a point, references and anchors included.

## Search cost by source of prediction

The search is `predicted`. Every grid and off-grid contour is counted here. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis. The overhead row holds each deck's reference and anchor transients, which converge no point of their own.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 200 | 0 |  |  |  |
| chord | chord of two traced rays of the same contour | 800 | 158 | 5.1 | 0.71 | 32.32 |
| chain | traced neighbour in the same deck plus the earlier contour's step | 907 | 168 | 5.4 | 1.88 | 96.23 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 42 | 7 | 6.0 | 1.28 | 26.85 |
| corner | the same point at the first corner, scaled by the reference delays | 1901 | 228 | 8.3 | 19.12 | 94.88 |
| all |  | 3850 | 561 | 6.9 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 190.26 | 183.39 | 3.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -77.70 | -92.92 | 16.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 181.36 | 176.61 | 2.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -71.95 | -89.97 | 20.0 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 172.27 | 169.82 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -66.71 | -87.03 | 23.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 153.28 | 156.25 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -57.26 | -81.13 | 29.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 118.90 | 129.33 | 8.1 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -44.33 | -69.44 | 36.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 199.01 | 192.13 | 3.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -85.21 | -99.92 | 14.7 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 190.15 | 185.35 | 2.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -79.47 | -96.97 | 18.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 181.04 | 178.58 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -74.17 | -94.02 | 21.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup_rising | fall_constraint | 162.04 | 165.02 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold_rising | rise_constraint | -64.77 | -88.11 | 26.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | setup_rising | fall_constraint | 127.62 | 138.11 | 7.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | hold_rising | rise_constraint | -51.85 | -76.38 | 32.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 207.79 | 200.88 | 3.4 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -92.90 | -106.93 | 13.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | setup_rising | fall_constraint | 198.93 | 194.10 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | hold_rising | rise_constraint | -87.15 | -103.97 | 16.2 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 189.83 | 187.33 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -81.85 | -101.01 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 170.82 | 173.78 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -72.44 | -95.08 | 23.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 136.40 | 146.90 | 7.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -59.51 | -83.32 | 28.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 225.49 | 218.36 | 3.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -108.44 | -120.95 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | setup_rising | fall_constraint | 216.57 | 211.60 | 2.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | hold_rising | rise_constraint | -102.72 | -117.97 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 207.49 | 204.84 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -97.33 | -114.99 | 15.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 188.48 | 191.31 | 1.5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -87.79 | -109.03 | 19.5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 154.12 | 164.47 | 6.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -74.78 | -97.20 | 23.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 242.96 | 235.71 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -124.01 | -134.86 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | setup_rising | fall_constraint | 234.11 | 228.96 | 2.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | hold_rising | rise_constraint | -118.13 | -131.86 | 10.4 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 224.99 | 222.21 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -112.72 | -128.86 | 12.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 206.00 | 208.71 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -103.01 | -122.87 | 16.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 171.68 | 181.90 | 5.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -89.89 | -110.97 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 260.39 | 253.07 | 2.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -139.24 | -148.76 | 6.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | setup_rising | fall_constraint | 251.50 | 246.32 | 2.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | hold_rising | rise_constraint | -133.49 | -145.75 | 8.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 242.39 | 239.58 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -128.00 | -142.73 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 223.42 | 226.10 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -118.19 | -136.70 | 13.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 189.20 | 199.34 | 5.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -104.85 | -124.74 | 15.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 197.64 | 188.28 | 5.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -36.10 | -46.46 | 22.3 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | rise_constraint | 188.12 | 184.53 | 1.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | fall_constraint | -28.06 | -40.74 | 31.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 179.09 | 180.78 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -20.69 | -35.02 | 40.9 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 163.57 | 173.29 | 5.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | -6.55 | -23.57 | 72.2 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 143.55 | 158.41 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 19.19 | -0.86 | 100.3 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 205.13 | 196.34 | 4.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -44.91 | -54.41 | 17.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 195.61 | 192.57 | 1.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -36.83 | -48.68 | 24.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 186.54 | 188.81 | 1.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -29.31 | -42.96 | 31.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup_rising | rise_constraint | 171.08 | 181.27 | 5.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold_rising | fall_constraint | -15.15 | -31.51 | 51.9 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | setup_rising | rise_constraint | 150.99 | 166.31 | 9.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | hold_rising | fall_constraint | 10.48 | -8.79 | 96.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 212.83 | 204.41 | 4.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -53.74 | -62.35 | 13.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | setup_rising | rise_constraint | 203.31 | 200.62 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | hold_rising | fall_constraint | -45.66 | -56.63 | 19.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 194.23 | 196.83 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -38.12 | -50.90 | 25.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 178.78 | 189.25 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -23.84 | -39.45 | 39.6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 158.67 | 174.21 | 8.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 1.81 | -16.72 | 92.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 228.42 | 220.53 | 3.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -71.55 | -78.25 | 8.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | setup_rising | rise_constraint | 218.92 | 216.70 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | hold_rising | fall_constraint | -63.61 | -72.52 | 12.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 209.82 | 212.87 | 1.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -55.90 | -66.79 | 16.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 194.37 | 205.21 | 5.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -41.39 | -55.33 | 25.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 174.27 | 190.01 | 8.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -15.50 | -32.58 | 52.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 244.05 | 236.53 | 3.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -89.22 | -94.02 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | setup_rising | rise_constraint | 234.51 | 232.66 | 0.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | hold_rising | fall_constraint | -81.19 | -88.29 | 8.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 225.44 | 228.79 | 1.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -73.48 | -82.55 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 209.99 | 221.05 | 5.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -58.72 | -71.09 | 17.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 189.85 | 205.69 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -32.60 | -48.32 | 32.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 259.71 | 252.53 | 2.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -106.38 | -109.80 | 3.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | setup_rising | rise_constraint | 250.21 | 248.62 | 0.6 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | hold_rising | fall_constraint | -98.36 | -104.06 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 241.10 | 244.71 | 1.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -90.64 | -98.32 | 7.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 225.69 | 236.89 | 4.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -75.83 | -86.84 | 12.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 205.51 | 221.37 | 7.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -49.53 | -64.06 | 22.7 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% or 2 ps. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 231.27 | 0.07 | -0.72 | +0.785 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 0.07 | 231.27 | 230.49 | +0.782 | 11.52 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 231.09 | -0.18 | -0.55 | +0.369 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | -0.18 | 231.09 | 230.73 | +0.361 | 11.54 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | hold at the setup | 235.83 | 4.73 | 4.06 | +0.662 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | setup at the hold | 4.73 | 235.83 | 235.17 | +0.655 | 11.76 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | hold at the setup | 235.65 | 4.48 | 4.24 | +0.242 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | setup at the hold | 4.48 | 235.65 | 235.42 | +0.235 | 11.77 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | hold at the setup | 244.21 | 13.56 | 12.69 | +0.864 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | setup at the hold | 13.56 | 244.21 | 243.34 | +0.867 | 12.17 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | hold at the setup | 244.04 | 13.31 | 12.86 | +0.446 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | setup at the hold | 13.31 | 244.04 | 243.59 | +0.445 | 12.18 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | hold at the setup | 244.48 | 28.41 | 28.16 | +0.250 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | setup at the hold | 28.41 | 244.48 | 244.23 | +0.247 | 12.21 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | hold at the setup | 244.31 | 28.16 | 28.33 | -0.175 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | setup at the hold | 28.16 | 244.31 | 244.48 | -0.176 | 12.22 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | hold at the setup | 240.49 | 36.56 | 36.09 | +0.472 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | setup at the hold | 36.56 | 240.49 | 240.03 | +0.462 | 12.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | hold at the setup | 240.32 | 36.31 | 36.27 | +0.048 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | setup at the hold | 36.31 | 240.32 | 240.27 | +0.043 | 12.01 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | hold at the setup | 273.01 | 19.92 | 19.39 | +0.527 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | setup at the hold | 19.92 | 273.01 | 272.49 | +0.520 | 13.62 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | hold at the setup | 272.83 | 19.67 | 19.57 | +0.102 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | setup at the hold | 19.67 | 272.83 | 272.74 | +0.099 | 13.64 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | hold at the setup | 299.99 | 12.38 | 11.77 | +0.610 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | setup at the hold | 12.38 | 299.99 | 299.38 | +0.610 | 14.97 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | hold at the setup | 299.81 | 12.13 | 11.94 | +0.189 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | setup at the hold | 12.13 | 299.81 | 299.63 | +0.187 | 14.98 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | hold at the setup | 278.74 | 31.47 | 31.19 | +0.278 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | setup at the hold | 31.47 | 278.74 | 278.47 | +0.271 | 13.92 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | hold at the setup | 278.56 | 31.22 | 31.37 | -0.145 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | setup at the hold | 31.22 | 278.56 | 278.71 | -0.146 | 13.94 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 198.78 | 23.72 | 22.68 | +1.037 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 23.72 | 198.78 | 197.86 | +0.913 | 9.89 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 198.64 | 23.43 | 22.82 | +0.604 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 23.43 | 198.64 | 198.08 | +0.559 | 9.90 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | hold at the setup | 201.04 | 31.19 | 30.28 | +0.910 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | setup at the hold | 31.19 | 201.04 | 200.38 | +0.661 | 10.02 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | hold at the setup | 200.91 | 30.90 | 30.46 | +0.434 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | setup at the hold | 30.90 | 200.91 | 200.59 | +0.316 | 10.03 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | hold at the setup | 207.14 | 43.05 | 42.01 | +1.039 | 2.10 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | setup at the hold | 43.05 | 207.14 | 206.41 | +0.731 | 10.32 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | hold at the setup | 207.03 | 42.83 | 42.15 | +0.675 | 2.11 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | setup at the hold | 42.83 | 207.03 | 206.56 | +0.474 | 10.33 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | hold at the setup | 207.32 | 59.06 | 57.39 | +1.664 | 2.87 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | setup at the hold | 59.06 | 207.32 | 206.15 | +1.177 | 10.31 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | hold at the setup | 207.23 | 58.85 | 57.53 | +1.328 | 2.88 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | setup at the hold | 58.85 | 207.23 | 206.28 | +0.943 | 10.31 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | hold at the setup | 204.33 | 66.93 | 65.44 | +1.497 | 3.27 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | setup at the hold | 66.93 | 204.33 | 203.29 | +1.043 | 10.16 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | hold at the setup | 204.23 | 66.73 | 65.57 | +1.158 | 3.28 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | setup at the hold | 66.73 | 204.23 | 203.43 | +0.807 | 10.17 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | hold at the setup | 232.56 | 54.16 | 53.68 | +0.477 | 2.68 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | setup at the hold | 54.16 | 232.56 | 232.21 | +0.349 | 11.61 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | hold at the setup | 232.47 | 53.97 | 53.80 | +0.171 | 2.69 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | setup at the hold | 53.97 | 232.47 | 232.35 | +0.123 | 11.62 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | hold at the setup | 257.93 | 49.69 | 49.25 | +0.436 | 2.46 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | setup at the hold | 49.69 | 257.93 | 257.60 | +0.323 | 12.88 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | hold at the setup | 257.84 | 49.51 | 49.37 | +0.137 | 2.47 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | setup at the hold | 49.51 | 257.84 | 257.74 | +0.101 | 12.89 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | hold at the setup | 238.32 | 66.35 | 64.90 | +1.450 | 3.25 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | setup at the hold | 66.35 | 238.32 | 237.24 | +1.079 | 11.86 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | hold at the setup | 238.23 | 66.17 | 65.02 | +1.155 | 3.25 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | setup at the hold | 66.17 | 238.23 | 237.37 | +0.858 | 11.87 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.4 ps for captured 0, 0.2 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 230.93 | 231.27 | +0.34 | +0.55 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | -0.36 | 0.07 | +0.43 | +0.55 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup_rising | 235.59 | 235.83 | +0.24 | +0.43 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold_rising | 4.37 | 4.73 | +0.35 | +0.43 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 243.81 | 244.21 | +0.40 | +0.58 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 13.13 | 13.56 | +0.42 | +0.58 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 243.49 | 244.48 | +0.99 | -0.04 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 29.15 | 28.41 | -0.75 | -0.04 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 239.57 | 240.49 | +0.92 | +0.15 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 37.03 | 36.56 | -0.47 | +0.15 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 272.75 | 273.01 | +0.26 | +0.35 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 19.67 | 19.92 | +0.25 | +0.35 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 299.75 | 299.99 | +0.24 | +0.41 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 12.05 | 12.38 | +0.33 | +0.41 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 277.72 | 278.74 | +1.02 | -0.04 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 32.24 | 31.47 | -0.78 | -0.04 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 198.34 | 198.78 | +0.44 | +0.71 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 23.14 | 23.72 | +0.58 | +0.71 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup_rising | 200.71 | 201.04 | +0.34 | +0.56 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold_rising | 30.73 | 31.19 | +0.46 | +0.56 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 206.50 | 207.14 | +0.64 | +0.34 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 42.97 | 43.05 | +0.07 | +0.34 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 205.97 | 207.32 | +1.35 | +0.34 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 59.31 | 59.06 | -0.26 | +0.34 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 203.22 | 204.33 | +1.11 | +0.37 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 67.04 | 66.93 | -0.11 | +0.37 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 232.34 | 232.56 | +0.22 | +0.25 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 53.99 | 54.16 | +0.17 | +0.25 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 257.46 | 257.93 | +0.46 | +0.02 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 49.89 | 49.69 | -0.20 | +0.02 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 236.95 | 238.32 | +1.37 | +0.23 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 66.74 | 66.35 | -0.39 | +0.23 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient and a bisection driven from Python. The worst difference is the corner's measured spread, which the spec's 0.09 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | testbench runs |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 197.95 | 19.743 | 19.683 | -0.060 | 7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 19.95 | 197.741 | 197.688 | -0.053 | 7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold at the setup | 239.58 | 77.949 | 77.957 | +0.008 | 7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup at the hold | 78.23 | 239.377 | 239.383 | +0.006 | 7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 229.23 | -2.426 | -2.410 | +0.016 | 7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | -2.01 | 228.816 | 228.830 | +0.014 | 7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold at the setup | 279.67 | 43.157 | 43.185 | +0.028 | 7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup at the hold | 43.60 | 279.249 | 279.275 | +0.025 | 7 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 231.27 | 0.07 | 372.17 | 339.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 231.27 | 1047.33 | 344.31 | 339.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 0.07 | 347.31 | 339.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | pair | 235.83 | 4.73 | 381.83 | 347.79 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup | 235.83 | 1079.83 | 352.31 | 347.79 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold | 1079.83 | 4.73 | 355.43 | 347.79 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 244.21 | 13.56 | 396.14 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 244.21 | 1128.50 | 364.63 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 13.56 | 367.68 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 244.48 | 28.41 | 420.89 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 244.48 | 1208.67 | 385.45 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 28.41 | 389.20 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 240.49 | 36.56 | 433.55 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 240.49 | 1254.00 | 396.87 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 36.56 | 400.95 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 273.01 | 19.92 | 407.04 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 273.01 | 1215.00 | 373.15 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 19.92 | 375.79 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 299.99 | 12.38 | 396.44 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 299.99 | 1257.50 | 363.54 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 12.38 | 365.57 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 278.74 | 31.47 | 425.74 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 278.74 | 1257.50 | 389.17 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 31.47 | 392.40 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 198.78 | 23.72 | 410.80 | 374.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 198.78 | 1047.33 | 409.43 | 374.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 23.72 | 373.27 | 374.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | pair | 201.04 | 31.19 | 420.66 | 383.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup | 201.04 | 1079.83 | 414.99 | 383.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold | 1079.83 | 31.19 | 381.76 | 383.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 207.14 | 43.05 | 435.10 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 207.14 | 1128.50 | 422.94 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 43.05 | 395.02 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 207.32 | 59.06 | 458.30 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 207.32 | 1208.67 | 440.85 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 59.06 | 416.92 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 204.33 | 66.93 | 471.31 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 204.33 | 1254.00 | 452.26 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 66.93 | 428.80 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 232.56 | 54.16 | 446.02 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 232.56 | 1215.00 | 424.88 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 54.16 | 404.71 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 257.93 | 49.69 | 435.57 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 257.93 | 1257.50 | 411.94 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 49.69 | 395.32 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 238.32 | 66.35 | 463.24 | 422.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 238.32 | 1257.50 | 438.43 | 422.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 66.35 | 421.48 | 422.51 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 229.23 / 229.23 | -2.01 / -2.01 | pass |
| 0.0186/0.0381 | 0 | 221.29 / 221.29 | 5.10 / 5.10 | pass |
| 0.0186/0.0576 | 0 | 213.49 / 213.49 | 12.16 / 12.16 | pass |
| 0.0186/0.0966 | 0 | 197.95 / 197.95 | 26.49 / 26.49 | pass |
| 0.0186/0.174 | 0 | 170.71 / 170.71 | 49.48 / 49.48 | pass |
| 0.0381/0.0186 | 0 | 241.22 / 241.22 | -4.94 / -4.94 | pass |
| 0.0381/0.0381 | 0 | 233.28 / 233.28 | 2.09 / 2.09 | pass |
| 0.0381/0.0576 | 0 | 225.48 / 225.48 | 9.24 / 9.24 | pass |
| 0.0381/0.0966 | 0 | 210.03 / 210.03 | 23.66 / 23.66 | pass |
| 0.0381/0.174 | 0 | 182.80 / 182.80 | 46.73 / 46.73 | pass |
| 0.0576/0.0186 | 0 | 254.08 / 254.08 | -6.88 / -6.88 | pass |
| 0.0576/0.0381 | 0 | 246.13 / 246.13 | 0.17 / 0.17 | pass |
| 0.0576/0.0576 | 0 | 238.37 / 238.36 | 7.35 / 7.35 | pass |
| 0.0576/0.0966 | 0 | 222.91 / 222.91 | 21.78 / 21.78 | pass |
| 0.0576/0.174 | 0 | 195.76 / 195.76 | 44.98 / 44.98 | pass |
| 0.0966/0.0186 | 0 | 281.32 / 281.32 | -8.94 / -8.94 | pass |
| 0.0966/0.0381 | 0 | 273.34 / 273.34 | -1.89 / -1.89 | pass |
| 0.0966/0.0576 | 0 | 265.51 / 265.51 | 5.27 / 5.27 | pass |
| 0.0966/0.0966 | 0 | 250.05 / 250.05 | 19.83 / 19.83 | pass |
| 0.0966/0.174 | 0 | 223.02 / 223.02 | 43.19 / 43.19 | pass |
| 0.1353/0.0186 | 0 | 309.46 / 309.46 | -9.42 / -9.42 | pass |
| 0.1353/0.0381 | 0 | 301.46 / 301.46 | -2.36 / -2.36 | pass |
| 0.1353/0.0576 | 0 | 293.59 / 293.59 | 4.83 / 4.83 | pass |
| 0.1353/0.0966 | 0 | 278.06 / 278.06 | 19.43 / 19.43 | pass |
| 0.1353/0.174 | 0 | 251.08 / 251.08 | 42.92 / 42.92 | pass |
| 0.174/0.0186 | 0 | 338.04 / 338.04 | -8.91 / -8.91 | pass |
| 0.174/0.0381 | 0 | 330.07 / 330.07 | -1.86 / -1.86 | pass |
| 0.174/0.0576 | 0 | 322.17 / 322.17 | 5.33 / 5.33 | pass |
| 0.174/0.0966 | 0 | 306.58 / 306.58 | 19.93 / 19.93 | pass |
| 0.174/0.174 | 0 | 279.67 / 279.68 | 43.60 / 43.60 | pass |
| 0.0186/0.0186 | 1 | 197.95 / 197.95 | 19.95 / 19.95 | pass |
| 0.0186/0.0381 | 1 | 188.59 / 188.59 | 28.65 / 28.65 | pass |
| 0.0186/0.0576 | 1 | 179.90 / 179.90 | 36.74 / 36.74 | pass |
| 0.0186/0.0966 | 1 | 165.07 / 165.07 | 52.33 / 52.33 | pass |
| 0.0186/0.174 | 1 | 145.96 / 145.96 | 80.00 / 80.00 | pass |
| 0.0381/0.0186 | 1 | 209.04 / 209.05 | 19.08 / 19.08 | pass |
| 0.0381/0.0381 | 1 | 199.50 / 199.50 | 27.11 / 27.11 | pass |
| 0.0381/0.0576 | 1 | 190.54 / 190.54 | 34.85 / 34.85 | pass |
| 0.0381/0.0966 | 1 | 175.21 / 175.21 | 49.31 / 49.31 | pass |
| 0.0381/0.174 | 1 | 155.23 / 155.23 | 75.15 / 75.15 | pass |
| 0.0576/0.0186 | 1 | 221.19 / 221.19 | 19.63 / 19.63 | pass |
| 0.0576/0.0381 | 1 | 211.63 / 211.63 | 27.64 / 27.64 | pass |
| 0.0576/0.0576 | 1 | 202.48 / 202.48 | 35.06 / 35.06 | pass |
| 0.0576/0.0966 | 1 | 186.63 / 186.63 | 48.47 / 48.47 | pass |
| 0.0576/0.174 | 1 | 165.59 / 165.59 | 72.15 / 72.15 | pass |
| 0.0966/0.0186 | 1 | 246.31 / 246.31 | 21.98 / 21.98 | pass |
| 0.0966/0.0381 | 1 | 236.94 / 236.94 | 30.22 / 30.22 | pass |
| 0.0966/0.0576 | 1 | 227.80 / 227.80 | 37.83 / 37.83 | pass |
| 0.0966/0.0966 | 1 | 211.64 / 211.64 | 50.83 / 50.84 | pass |
| 0.0966/0.174 | 1 | 189.16 / 189.16 | 71.69 / 71.69 | pass |
| 0.1353/0.0186 | 1 | 271.66 / 271.66 | 24.88 / 24.88 | pass |
| 0.1353/0.0381 | 1 | 262.32 / 262.32 | 33.33 / 33.33 | pass |
| 0.1353/0.0576 | 1 | 253.31 / 253.31 | 41.15 / 41.15 | pass |
| 0.1353/0.0966 | 1 | 237.12 / 237.12 | 54.37 / 54.37 | pass |
| 0.1353/0.174 | 1 | 214.14 / 214.14 | 74.48 / 74.48 | pass |
| 0.174/0.0186 | 1 | 297.14 / 297.14 | 28.47 / 28.47 | pass |
| 0.174/0.0381 | 1 | 287.84 / 287.84 | 36.92 / 36.92 | pass |
| 0.174/0.0576 | 1 | 278.86 / 278.86 | 44.91 / 44.91 | pass |
| 0.174/0.0966 | 1 | 262.82 / 262.82 | 58.39 / 58.39 | pass |
| 0.174/0.174 | 1 | 239.58 / 239.58 | 78.23 / 78.23 | pass |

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
| arcs | 539 | 538 |
| contour | 2734 | 2726 |
| verify | 1654 | 1650 |
| off-grid checks | 246 | 245 |
| testbench | 61 | 59 |
| library checks | 12 | 11 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 5005 s of wall time.
