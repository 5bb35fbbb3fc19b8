# Amtail run ci-ss

This report was made at the ss corner by `amtail run --profile ci --jobs 2`, which ran the corners tt, ss, ff, at commit 64b7fb2 on 2026-12-21, with ngspice-45 and the job cache on (164 of 164 contour decks reused). The library is `build/lib/ss/amtail_ss.lib`.

## Gates

A gate passes when its figure is within its limit. Where every value has a bound of its own, the figure and limit are those of the value furthest past or nearest to its bound, named in the note. The margin cover's figure is a slack, which must not be negative.

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.562 ps | 2 ps | pass | over 47 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.394 ps | 2 ps | pass | over 64 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.286 ps | 2 ps | pass | over 38 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.318 ps | 2 ps | pass | over 50 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 180 |
| kit median sg13g2_dfrbp_1/D | 7.920 % | 25 % | pass | over 120 independent values, each error divided by the kit value or 20 ps, whichever is larger in size |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.626 ps | 2.871 ps | pass | gap nearest its own bound over 32 decided values, margin included: sg13g2_dfrbp_1/D/c1/0.1027_0.1252 hold needed 57.42 ps, gap +1.626 ps, bound 5% of the needed value or 2 ps, whichever is larger |
| undecided searches sg13g2_dfrbp_1/D | 0.000 searches | 0 searches | pass | of 64 |
| margin budget sg13g2_dfrbp_1/D | 1.992 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow, for the value nearest its own bound over 120 values: sg13g2_dfrbp_1/D/c1/0.0186_0.0381 hold_rising, bound 5% of the written value or 2 ps, whichever is larger |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.141 ps | 0.5 ps | pass | deepest failing-side gap over 32 decided fixed-skew gaps of the contour-pair table: sg13g2_dfrbp_1/D/c0/0.1027_0.1252 setup -0.141 ps |
| margin cover sg13g2_dfrbp_1/D | 0.130 ps | 0 ps | pass | slack of the least fixed-skew gap of the written tables over 0.11 ps of testbench spread, which must not be negative, over 32 decided gaps: sg13g2_dfrbp_1/D/c0/0.1545_0.1353 hold +0.240 ps |
| testbench spread sg13g2_dfrbp_1/D | 0.107 ps | 0.11 ps | pass | worst difference of the needed skews over 8 searches at 4 grid points, at sg13g2_dfrbp_1/D/c1/0.0186_0.0186 hold |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | gap nearest its own bound over 60 points: 0.1353/0.0186 captured 1 hold, bound 5% of the direct value or 2 ps, whichever is larger |
| timed paths | 0.415 % | 10 % | pass | worst of 4 paths, in size, on r0->r1 rise (-0.41%) |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 190.26 | -77.68 | 228.94 / -2.07 | 54.78 | 0.40 | 229.11 / -1.84 | 0.562 | 250 | 48 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 181.39 | -71.95 |  | 54.78 |  | 221.19 / 5.24 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 172.30 | -66.67 |  | 54.78 |  | 213.37 / 12.31 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 153.31 | -57.27 |  | 54.78 |  | 197.84 / 26.61 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 118.93 | -44.35 |  | 54.78 |  | 170.57 / 49.61 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 199.04 | -85.19 |  | 54.78 |  | 241.09 / -4.82 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 190.16 | -79.44 |  | 54.78 |  | 233.14 / 2.25 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | local | 181.07 | -74.16 |  | 54.78 |  | 225.37 / 9.39 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 162.07 | -64.76 |  | 54.78 |  | 209.90 / 23.80 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | local | 127.66 | -51.84 |  | 54.78 |  | 182.66 / 46.88 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 207.83 | -92.88 |  | 54.78 |  | 253.95 / -6.74 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | local | 198.95 | -87.13 |  | 54.78 |  | 245.99 / 0.31 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 189.85 | -81.83 |  | 54.78 |  | 238.22 / 7.48 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 170.86 | -72.41 |  | 54.78 |  | 222.78 / 21.94 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 136.44 | -59.47 |  | 54.78 |  | 195.59 / 45.12 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 225.49 | -108.44 |  | 54.78 |  | 281.19 / -8.75 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | local | 216.61 | -102.68 |  | 54.78 |  | 273.21 / -1.71 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 207.52 | -97.31 |  | 54.78 |  | 265.39 / 5.46 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 188.51 | -87.81 |  | 54.78 |  | 249.94 / 19.99 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 154.13 | -74.76 |  | 54.78 |  | 222.84 / 43.37 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 242.99 | -124.02 |  | 54.78 |  | 309.32 / -9.27 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | local | 234.12 | -118.12 |  | 54.78 |  | 301.28 / -2.17 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 225.02 | -112.68 |  | 54.78 |  | 293.42 / 5.00 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 206.02 | -103.01 |  | 54.78 |  | 277.88 / 19.58 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 171.71 | -89.85 |  | 54.78 |  | 250.90 / 43.12 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 260.40 | -139.19 |  | 54.78 |  | 337.82 / -8.73 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | local | 251.53 | -133.49 |  | 54.78 |  | 329.89 / -1.70 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 242.44 | -127.97 |  | 54.78 |  | 321.98 / 5.51 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 223.43 | -118.15 |  | 54.78 |  | 306.36 / 20.12 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 189.22 | -104.81 | 287.77 / 34.97 | 54.78 | 0.58 | 279.48 / 43.84 | 0.394 | 328 | 65 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 197.67 | -36.09 | 197.79 / 19.89 | 64.69 | 0.21 | 197.95 / 19.95 | 0.286 | 217 | 39 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 188.16 | -28.05 |  | 64.69 |  | 188.61 / 28.62 |  | 31 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 179.06 | -20.67 |  | 64.69 |  | 179.89 / 36.81 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 163.61 | -6.56 |  | 64.69 |  | 165.10 / 52.31 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 143.58 | 19.20 |  | 64.69 |  | 145.98 / 80.00 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 205.17 | -44.87 |  | 64.69 |  | 209.06 / 19.06 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 195.66 | -36.80 |  | 64.69 |  | 199.52 / 27.09 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | local | 186.57 | -29.30 |  | 64.69 |  | 190.54 / 34.80 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 171.12 | -15.14 |  | 64.69 |  | 175.22 / 49.26 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | local | 150.99 | 10.50 |  | 64.69 |  | 155.23 / 75.18 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 212.83 | -53.71 |  | 64.69 |  | 221.18 / 19.67 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | local | 203.36 | -45.66 |  | 64.69 |  | 211.66 / 27.61 |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 194.27 | -38.09 |  | 64.69 |  | 202.52 / 35.06 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 178.81 | -23.82 |  | 64.69 |  | 186.64 / 48.44 |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 158.72 | 1.82 |  | 64.69 |  | 165.63 / 72.16 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 228.47 | -71.56 |  | 64.69 |  | 246.35 / 21.97 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | local | 218.95 | -63.57 |  | 64.69 |  | 236.97 / 30.24 |  | 27 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 209.87 | -55.91 |  | 64.69 |  | 227.84 / 37.80 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 194.41 | -41.36 |  | 64.69 |  | 211.66 / 50.83 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 174.30 | -15.48 |  | 64.69 |  | 189.16 / 71.66 |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 244.02 | -89.24 |  | 64.69 |  | 271.67 / 24.93 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | local | 234.55 | -81.18 |  | 64.69 |  | 262.36 / 33.34 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 225.42 | -73.47 |  | 64.69 |  | 253.29 / 41.17 |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 209.98 | -58.68 |  | 64.69 |  | 237.10 / 54.38 |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 189.85 | -32.56 |  | 64.69 |  | 214.15 / 74.54 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 259.71 | -106.34 |  | 64.69 |  | 297.13 / 28.50 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | local | 250.19 | -98.32 |  | 64.69 |  | 287.83 / 36.99 |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 241.11 | -90.65 |  | 64.69 |  | 278.88 / 44.93 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 225.67 | -75.82 |  | 64.69 |  | 262.81 / 58.42 |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 205.52 | -49.51 | 269.56 / 42.84 | 64.69 | 5.45 | 239.60 / 78.25 | 0.318 | 259 | 51 |

![verification errors](contour_errors.png)

The worst contour error is 0.562 ps over 199 unseen rays (the limit is 2 ps).

## Search cost by source of prediction

The search is `predicted`. It spent 2835 transients on 563 converged points, 5.04 transients a point, over every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 200 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 44 | 5 | 8.8 | 36.07 | 206.39 |
| chord | chord of two traced rays of the same contour | 720 | 160 | 4.5 | 0.68 | 32.33 |
| chain | traced neighbour in the same deck plus the prediction's step | 778 | 163 | 4.8 | 0.29 | 96.25 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 37 | 7 | 5.3 | 1.09 | 26.53 |
| corner | ray at the first corner plus the corners' difference at the wave predecessor | 316 | 74 | 4.3 | 1.43 | 9.96 |
| corner_axis | independent value at the first corner plus the corners' difference at the wave predecessor | 701 | 148 | 4.7 | 0.85 | 9.52 |
| scaled | ray at the first corner, scaled by the reference delays | 17 | 2 | 8.5 | 45.42 | 45.42 |
| scaled_axis | independent value at the first corner, scaled by the reference delays | 22 | 4 | 5.5 | 4.64 | 19.10 |
| all |  | 2835 | 563 | 5.04 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 190.26 | 183.39 | 3.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -77.68 | -92.92 | 16.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 181.39 | 176.61 | 2.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -71.95 | -89.97 | 20.0 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 172.30 | 169.82 | 1.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -66.67 | -87.03 | 23.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 153.31 | 156.25 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -57.27 | -81.13 | 29.4 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 118.93 | 129.33 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -44.35 | -69.44 | 36.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 199.04 | 192.13 | 3.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -85.19 | -99.92 | 14.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 190.16 | 185.35 | 2.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -79.44 | -96.97 | 18.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 181.07 | 178.58 | 1.4 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -74.16 | -94.02 | 21.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | setup_rising | fall_constraint | 162.07 | 165.02 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | hold_rising | rise_constraint | -64.76 | -88.11 | 26.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | setup_rising | fall_constraint | 127.66 | 138.11 | 7.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | hold_rising | rise_constraint | -51.84 | -76.38 | 32.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 207.83 | 200.88 | 3.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -92.88 | -106.93 | 13.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | setup_rising | fall_constraint | 198.95 | 194.10 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | hold_rising | rise_constraint | -87.13 | -103.97 | 16.2 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 189.85 | 187.33 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -81.83 | -101.01 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 170.86 | 173.78 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -72.41 | -95.08 | 23.8 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 136.44 | 146.90 | 7.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -59.47 | -83.32 | 28.6 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 225.49 | 218.36 | 3.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -108.44 | -120.95 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | setup_rising | fall_constraint | 216.61 | 211.60 | 2.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | hold_rising | rise_constraint | -102.68 | -117.97 | 13.0 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 207.52 | 204.84 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -97.31 | -114.99 | 15.4 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 188.51 | 191.31 | 1.5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -87.81 | -109.03 | 19.5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 154.13 | 164.47 | 6.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -74.76 | -97.20 | 23.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 242.99 | 235.71 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -124.02 | -134.86 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | setup_rising | fall_constraint | 234.12 | 228.96 | 2.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | hold_rising | rise_constraint | -118.12 | -131.86 | 10.4 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 225.02 | 222.21 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -112.68 | -128.86 | 12.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 206.02 | 208.71 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -103.01 | -122.87 | 16.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 171.71 | 181.90 | 5.6 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -89.85 | -110.97 | 19.0 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 260.40 | 253.07 | 2.9 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -139.19 | -148.76 | 6.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | setup_rising | fall_constraint | 251.53 | 246.32 | 2.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | hold_rising | rise_constraint | -133.49 | -145.75 | 8.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 242.44 | 239.58 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -127.97 | -142.73 | 10.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 223.43 | 226.10 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -118.15 | -136.70 | 13.6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 189.22 | 199.34 | 5.1 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -104.81 | -124.74 | 16.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 197.67 | 188.28 | 5.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -36.09 | -46.46 | 22.3 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | rise_constraint | 188.16 | 184.53 | 2.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | fall_constraint | -28.05 | -40.74 | 31.2 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 179.06 | 180.78 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -20.67 | -35.02 | 41.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 163.61 | 173.29 | 5.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | -6.56 | -23.57 | 72.2 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 143.58 | 158.41 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 19.20 | -0.86 | 100.3 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 205.17 | 196.34 | 4.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -44.87 | -54.41 | 17.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 195.66 | 192.57 | 1.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -36.80 | -48.68 | 24.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 186.57 | 188.81 | 1.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -29.30 | -42.96 | 31.8 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | setup_rising | rise_constraint | 171.12 | 181.27 | 5.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | hold_rising | fall_constraint | -15.14 | -31.51 | 52.0 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | setup_rising | rise_constraint | 150.99 | 166.31 | 9.2 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | hold_rising | fall_constraint | 10.50 | -8.79 | 96.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 212.83 | 204.41 | 4.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -53.71 | -62.35 | 13.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | setup_rising | rise_constraint | 203.36 | 200.62 | 1.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | hold_rising | fall_constraint | -45.66 | -56.63 | 19.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 194.27 | 196.83 | 1.3 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -38.09 | -50.90 | 25.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 178.81 | 189.25 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -23.82 | -39.45 | 39.6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 158.72 | 174.21 | 8.9 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 1.82 | -16.72 | 92.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 228.47 | 220.53 | 3.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -71.56 | -78.25 | 8.5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | setup_rising | rise_constraint | 218.95 | 216.70 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | hold_rising | fall_constraint | -63.57 | -72.52 | 12.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 209.87 | 212.87 | 1.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -55.91 | -66.79 | 16.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 194.41 | 205.21 | 5.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -41.36 | -55.33 | 25.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 174.30 | 190.01 | 8.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -15.48 | -32.58 | 52.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 244.02 | 236.53 | 3.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -89.24 | -94.02 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | setup_rising | rise_constraint | 234.55 | 232.66 | 0.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | hold_rising | fall_constraint | -81.18 | -88.29 | 8.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 225.42 | 228.79 | 1.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -73.47 | -82.55 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 209.98 | 221.05 | 5.0 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -58.68 | -71.09 | 17.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 189.85 | 205.69 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -32.56 | -48.32 | 32.6 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 259.71 | 252.53 | 2.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -106.34 | -109.80 | 3.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | setup_rising | rise_constraint | 250.19 | 248.62 | 0.6 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | hold_rising | fall_constraint | -98.32 | -104.06 | 5.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 241.11 | 244.71 | 1.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -90.65 | -98.32 | 7.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 225.67 | 236.89 | 4.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -75.82 | -86.84 | 12.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 205.52 | 221.37 | 7.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -49.51 | -64.06 | 22.7 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% of the needed value or 2 ps, whichever is larger. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 231.14 | 0.22 | -0.56 | +0.774 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 0.22 | 231.14 | 230.33 | +0.813 | 11.52 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 230.97 | -0.03 | -0.42 | +0.395 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | -0.03 | 230.97 | 230.57 | +0.395 | 11.53 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | hold at the setup | 235.69 | 4.87 | 4.24 | +0.636 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | setup at the hold | 4.87 | 235.69 | 235.02 | +0.672 | 11.75 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | hold at the setup | 235.52 | 4.62 | 4.41 | +0.214 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | setup at the hold | 4.62 | 235.52 | 235.27 | +0.250 | 11.76 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | hold at the setup | 244.08 | 13.72 | 12.86 | +0.861 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | written | setup at the hold | 13.72 | 244.08 | 243.17 | +0.907 | 12.16 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | hold at the setup | 243.90 | 13.47 | 13.03 | +0.441 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | contour pair | setup at the hold | 13.47 | 243.90 | 243.42 | +0.485 | 12.17 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | hold at the setup | 244.34 | 28.58 | 28.29 | +0.285 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | setup at the hold | 28.58 | 244.34 | 244.05 | +0.282 | 12.20 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | hold at the setup | 244.16 | 28.33 | 28.47 | -0.140 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | setup at the hold | 28.33 | 244.16 | 244.30 | -0.141 | 12.22 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | hold at the setup | 240.32 | 36.74 | 36.29 | +0.449 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | setup at the hold | 36.74 | 240.32 | 239.84 | +0.482 | 11.99 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | hold at the setup | 240.15 | 36.49 | 36.47 | +0.022 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | setup at the hold | 36.49 | 240.15 | 240.09 | +0.062 | 12.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | hold at the setup | 272.84 | 20.07 | 19.59 | +0.480 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | setup at the hold | 20.07 | 272.84 | 272.33 | +0.518 | 13.62 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | hold at the setup | 272.67 | 19.82 | 19.77 | +0.056 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | setup at the hold | 19.82 | 272.67 | 272.57 | +0.096 | 13.63 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | hold at the setup | 299.80 | 12.55 | 11.99 | +0.562 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | setup at the hold | 12.55 | 299.80 | 299.20 | +0.607 | 14.96 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | hold at the setup | 299.63 | 12.30 | 12.16 | +0.141 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | setup at the hold | 12.30 | 299.63 | 299.44 | +0.183 | 14.97 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | hold at the setup | 278.54 | 31.66 | 31.42 | +0.240 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | setup at the hold | 31.66 | 278.54 | 278.27 | +0.279 | 13.91 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | hold at the setup | 278.37 | 31.41 | 31.55 | -0.139 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | setup at the hold | 31.41 | 278.37 | 278.51 | -0.139 | 13.93 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 198.79 | 23.70 | 22.66 | +1.039 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 23.70 | 198.79 | 197.88 | +0.907 | 9.89 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 198.65 | 23.41 | 22.81 | +0.599 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 23.41 | 198.65 | 198.14 | +0.510 | 9.91 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | hold at the setup | 201.07 | 31.16 | 30.24 | +0.923 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | setup at the hold | 31.16 | 201.07 | 200.44 | +0.629 | 10.02 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | hold at the setup | 200.93 | 30.87 | 30.43 | +0.448 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | setup at the hold | 30.87 | 200.93 | 200.64 | +0.286 | 10.03 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | hold at the setup | 207.16 | 43.03 | 42.01 | +1.026 | 2.10 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | written | setup at the hold | 43.03 | 207.16 | 206.45 | +0.711 | 10.32 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | hold at the setup | 207.06 | 42.82 | 42.16 | +0.659 | 2.11 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | contour pair | setup at the hold | 42.82 | 207.06 | 206.61 | +0.454 | 10.33 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | hold at the setup | 207.33 | 59.05 | 57.42 | +1.626 | 2.87 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | setup at the hold | 59.05 | 207.33 | 206.19 | +1.144 | 10.31 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | hold at the setup | 207.23 | 58.85 | 57.51 | +1.337 | 2.88 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | setup at the hold | 58.85 | 207.23 | 206.33 | +0.909 | 10.32 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | hold at the setup | 204.33 | 66.93 | 65.48 | +1.456 | 3.27 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | setup at the hold | 66.93 | 204.33 | 203.32 | +1.007 | 10.17 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | hold at the setup | 204.24 | 66.73 | 65.61 | +1.120 | 3.28 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | setup at the hold | 66.73 | 204.24 | 203.46 | +0.771 | 10.17 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | hold at the setup | 232.54 | 54.17 | 53.74 | +0.424 | 2.69 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | setup at the hold | 54.17 | 232.54 | 232.24 | +0.300 | 11.61 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | hold at the setup | 232.45 | 53.98 | 53.87 | +0.116 | 2.69 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | setup at the hold | 53.98 | 232.45 | 232.38 | +0.074 | 11.62 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | hold at the setup | 257.92 | 49.71 | 49.26 | +0.454 | 2.46 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | setup at the hold | 49.71 | 257.92 | 257.58 | +0.340 | 12.88 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | hold at the setup | 257.83 | 49.53 | 49.37 | +0.156 | 2.47 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | setup at the hold | 49.53 | 257.83 | 257.72 | +0.118 | 12.89 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | hold at the setup | 238.32 | 66.38 | 64.94 | +1.439 | 3.25 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | setup at the hold | 66.38 | 238.32 | 237.25 | +1.064 | 11.86 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | hold at the setup | 238.23 | 66.20 | 65.06 | +1.144 | 3.25 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | setup at the hold | 66.20 | 238.23 | 237.39 | +0.844 | 11.87 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.4 ps for captured 0, 0.2 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 230.79 | 231.14 | +0.35 | +0.54 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | -0.20 | 0.22 | +0.42 | +0.54 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup_rising | 235.42 | 235.69 | +0.27 | +0.45 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold_rising | 4.51 | 4.87 | +0.36 | +0.45 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 243.66 | 244.08 | +0.42 | +0.60 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 13.28 | 13.72 | +0.44 | +0.60 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 243.36 | 244.34 | +0.98 | -0.04 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 29.32 | 28.58 | -0.74 | -0.04 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 239.39 | 240.32 | +0.93 | +0.14 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 37.23 | 36.74 | -0.49 | +0.14 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 272.59 | 272.84 | +0.25 | +0.31 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 19.87 | 20.07 | +0.20 | +0.31 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 299.54 | 299.80 | +0.26 | +0.42 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 12.23 | 12.55 | +0.32 | +0.42 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 277.53 | 278.54 | +1.02 | -0.08 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 32.48 | 31.66 | -0.82 | -0.08 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 198.36 | 198.79 | +0.43 | +0.71 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 23.12 | 23.70 | +0.58 | +0.71 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup_rising | 200.74 | 201.07 | +0.33 | +0.55 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold_rising | 30.71 | 31.16 | +0.46 | +0.55 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 206.49 | 207.16 | +0.67 | +0.37 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 42.94 | 43.03 | +0.10 | +0.37 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 205.99 | 207.33 | +1.34 | +0.31 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 59.33 | 59.05 | -0.29 | +0.31 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 203.24 | 204.33 | +1.09 | +0.34 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 67.07 | 66.93 | -0.14 | +0.34 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 232.35 | 232.54 | +0.20 | +0.20 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 54.04 | 54.17 | +0.12 | +0.20 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 257.47 | 257.92 | +0.45 | +0.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 49.92 | 49.71 | -0.21 | +0.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 237.00 | 238.32 | +1.32 | +0.24 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 66.74 | 66.38 | -0.36 | +0.24 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient and a bisection driven from Python. Both bracket the value to 0.01 ps. The worst difference is the corner's measured spread, which the spec's 0.11 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | wider bracket (ps) | testbench runs |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 197.95 | 19.737 | 19.630 | -0.107 | 0.009 | 10 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 19.95 | 197.741 | 197.640 | -0.101 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold at the setup | 239.60 | 77.928 | 77.902 | -0.026 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup at the hold | 78.25 | 239.357 | 239.335 | -0.022 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 229.11 | -2.304 | -2.308 | -0.004 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | -1.84 | 228.633 | 228.628 | -0.005 | 0.009 | 10 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold at the setup | 279.48 | 43.351 | 43.353 | +0.001 | 0.008 | 10 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup at the hold | 43.84 | 279.007 | 279.009 | +0.002 | 0.009 | 10 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 231.14 | 0.22 | 372.14 | 339.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 231.14 | 1047.33 | 344.33 | 339.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 0.22 | 347.28 | 339.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | pair | 235.69 | 4.87 | 381.82 | 347.79 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup | 235.69 | 1079.83 | 352.33 | 347.79 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold | 1079.83 | 4.87 | 355.40 | 347.79 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 244.08 | 13.72 | 396.10 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 244.08 | 1128.50 | 364.64 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 13.72 | 367.66 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 244.34 | 28.58 | 420.86 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 244.34 | 1208.67 | 385.46 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 28.58 | 389.17 | 382.96 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 240.32 | 36.74 | 433.54 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 240.32 | 1254.00 | 396.88 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 36.74 | 400.93 | 394.80 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 272.84 | 20.07 | 407.06 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 272.84 | 1215.00 | 373.16 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 20.07 | 375.77 | 370.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 299.80 | 12.55 | 396.45 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 299.80 | 1257.50 | 363.54 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 12.55 | 365.56 | 361.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 278.54 | 31.66 | 425.74 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 278.54 | 1257.50 | 389.17 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 31.66 | 392.38 | 387.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 198.79 | 23.70 | 410.81 | 374.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 198.79 | 1047.33 | 409.41 | 374.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 23.70 | 373.27 | 374.42 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | pair | 201.07 | 31.16 | 420.65 | 383.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup | 201.07 | 1079.83 | 414.97 | 383.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold | 1079.83 | 31.16 | 381.77 | 383.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 207.16 | 43.03 | 435.08 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 207.16 | 1128.50 | 422.92 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 43.03 | 395.02 | 396.37 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 207.33 | 59.05 | 458.29 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 207.33 | 1208.67 | 440.85 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 59.05 | 416.92 | 418.09 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 204.33 | 66.93 | 471.30 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 204.33 | 1254.00 | 452.26 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 66.93 | 428.80 | 429.82 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 232.54 | 54.17 | 446.03 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 232.54 | 1215.00 | 424.88 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 54.17 | 404.71 | 405.89 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 257.92 | 49.71 | 435.56 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 257.92 | 1257.50 | 411.94 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 49.71 | 395.32 | 396.36 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 238.32 | 66.38 | 463.21 | 422.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 238.32 | 1257.50 | 438.43 | 422.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 66.38 | 421.48 | 422.51 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 229.11 / 229.11 | -1.84 / -1.84 | pass |
| 0.0186/0.0381 | 0 | 221.19 / 221.19 | 5.24 / 5.24 | pass |
| 0.0186/0.0576 | 0 | 213.37 / 213.37 | 12.31 / 12.31 | pass |
| 0.0186/0.0966 | 0 | 197.84 / 197.84 | 26.61 / 26.61 | pass |
| 0.0186/0.174 | 0 | 170.57 / 170.57 | 49.61 / 49.61 | pass |
| 0.0381/0.0186 | 0 | 241.09 / 241.09 | -4.82 / -4.82 | pass |
| 0.0381/0.0381 | 0 | 233.14 / 233.14 | 2.25 / 2.25 | pass |
| 0.0381/0.0576 | 0 | 225.37 / 225.37 | 9.39 / 9.39 | pass |
| 0.0381/0.0966 | 0 | 209.90 / 209.90 | 23.80 / 23.80 | pass |
| 0.0381/0.174 | 0 | 182.66 / 182.66 | 46.88 / 46.88 | pass |
| 0.0576/0.0186 | 0 | 253.95 / 253.95 | -6.74 / -6.74 | pass |
| 0.0576/0.0381 | 0 | 245.99 / 245.99 | 0.31 / 0.31 | pass |
| 0.0576/0.0576 | 0 | 238.22 / 238.22 | 7.48 / 7.48 | pass |
| 0.0576/0.0966 | 0 | 222.78 / 222.78 | 21.94 / 21.94 | pass |
| 0.0576/0.174 | 0 | 195.59 / 195.59 | 45.12 / 45.12 | pass |
| 0.0966/0.0186 | 0 | 281.19 / 281.19 | -8.75 / -8.74 | pass |
| 0.0966/0.0381 | 0 | 273.21 / 273.21 | -1.71 / -1.71 | pass |
| 0.0966/0.0576 | 0 | 265.39 / 265.39 | 5.46 / 5.46 | pass |
| 0.0966/0.0966 | 0 | 249.94 / 249.94 | 19.99 / 19.99 | pass |
| 0.0966/0.174 | 0 | 222.84 / 222.84 | 43.37 / 43.37 | pass |
| 0.1353/0.0186 | 0 | 309.32 / 309.31 | -9.27 / -9.27 | pass |
| 0.1353/0.0381 | 0 | 301.28 / 301.29 | -2.17 / -2.17 | pass |
| 0.1353/0.0576 | 0 | 293.42 / 293.42 | 5.00 / 5.00 | pass |
| 0.1353/0.0966 | 0 | 277.88 / 277.88 | 19.58 / 19.58 | pass |
| 0.1353/0.174 | 0 | 250.90 / 250.89 | 43.12 / 43.12 | pass |
| 0.174/0.0186 | 0 | 337.82 / 337.82 | -8.73 / -8.73 | pass |
| 0.174/0.0381 | 0 | 329.89 / 329.89 | -1.70 / -1.70 | pass |
| 0.174/0.0576 | 0 | 321.98 / 321.98 | 5.51 / 5.51 | pass |
| 0.174/0.0966 | 0 | 306.36 / 306.37 | 20.12 / 20.12 | pass |
| 0.174/0.174 | 0 | 279.48 / 279.48 | 43.84 / 43.84 | pass |
| 0.0186/0.0186 | 1 | 197.95 / 197.95 | 19.95 / 19.95 | pass |
| 0.0186/0.0381 | 1 | 188.61 / 188.61 | 28.62 / 28.62 | pass |
| 0.0186/0.0576 | 1 | 179.89 / 179.89 | 36.81 / 36.81 | pass |
| 0.0186/0.0966 | 1 | 165.10 / 165.10 | 52.31 / 52.31 | pass |
| 0.0186/0.174 | 1 | 145.98 / 145.98 | 80.00 / 80.00 | pass |
| 0.0381/0.0186 | 1 | 209.06 / 209.06 | 19.06 / 19.06 | pass |
| 0.0381/0.0381 | 1 | 199.52 / 199.52 | 27.09 / 27.09 | pass |
| 0.0381/0.0576 | 1 | 190.54 / 190.54 | 34.80 / 34.80 | pass |
| 0.0381/0.0966 | 1 | 175.22 / 175.22 | 49.26 / 49.26 | pass |
| 0.0381/0.174 | 1 | 155.23 / 155.23 | 75.18 / 75.18 | pass |
| 0.0576/0.0186 | 1 | 221.18 / 221.18 | 19.67 / 19.67 | pass |
| 0.0576/0.0381 | 1 | 211.66 / 211.66 | 27.61 / 27.61 | pass |
| 0.0576/0.0576 | 1 | 202.52 / 202.51 | 35.06 / 35.06 | pass |
| 0.0576/0.0966 | 1 | 186.64 / 186.64 | 48.44 / 48.44 | pass |
| 0.0576/0.174 | 1 | 165.63 / 165.63 | 72.16 / 72.16 | pass |
| 0.0966/0.0186 | 1 | 246.35 / 246.35 | 21.97 / 21.97 | pass |
| 0.0966/0.0381 | 1 | 236.97 / 236.97 | 30.24 / 30.24 | pass |
| 0.0966/0.0576 | 1 | 227.84 / 227.84 | 37.80 / 37.80 | pass |
| 0.0966/0.0966 | 1 | 211.66 / 211.66 | 50.83 / 50.83 | pass |
| 0.0966/0.174 | 1 | 189.16 / 189.16 | 71.66 / 71.66 | pass |
| 0.1353/0.0186 | 1 | 271.67 / 271.67 | 24.93 / 24.93 | pass |
| 0.1353/0.0381 | 1 | 262.36 / 262.36 | 33.34 / 33.34 | pass |
| 0.1353/0.0576 | 1 | 253.29 / 253.29 | 41.17 / 41.17 | pass |
| 0.1353/0.0966 | 1 | 237.10 / 237.10 | 54.38 / 54.38 | pass |
| 0.1353/0.174 | 1 | 214.15 / 214.15 | 74.54 / 74.54 | pass |
| 0.174/0.0186 | 1 | 297.13 / 297.13 | 28.50 / 28.50 | pass |
| 0.174/0.0381 | 1 | 287.83 / 287.83 | 36.99 / 36.99 | pass |
| 0.174/0.0576 | 1 | 278.88 / 278.88 | 44.93 / 44.93 | pass |
| 0.174/0.0966 | 1 | 262.81 / 262.81 | 58.42 / 58.42 | pass |
| 0.174/0.174 | 1 | 239.60 / 239.60 | 78.25 / 78.25 | pass |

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
| testbench | 4 | 0 |
| library checks | 13 | 12 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 48 s of wall time.
