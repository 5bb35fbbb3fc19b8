# Amtail run ci-tt

This report was made at the tt corner by `amtail run --profile ci --jobs 6`, which ran the corners tt, ss, ff, at commit 11467e6 on 2026-12-22, with ngspice-45 and the job cache on (0 of 219 contour decks reused). The library is `build/ci/lib/tt/amtail_tt.lib`.

## Gates

A gate passes when its figure is within its limit. Where every value has a bound of its own, the figure and limit are those of the value furthest past or nearest to its bound, named in the note. The margin cover's figure is a slack, which must not be negative.

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.099 ps | 2 ps | pass | over 42 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 0.283 ps | 2 ps | pass | over 54 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.288 ps | 2 ps | pass | over 36 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.106 ps | 2 ps | pass | over 48 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 252 |
| kit median sg13g2_dfrbp_1/D | 6.748 % | 25 % | pass | over 168 independent values, each error divided by the kit value or 20 ps, whichever is larger in size |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 4752 checks at interval and cell middles |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 2788 checks at interval and cell middles |
| off-grid pairs sg13g2_dfrbp_1/D | 1.612 ps | 2 ps | pass | gap nearest its own bound over 36 decided values, margin included: sg13g2_dfrbp_1/D/c1/0.0284_0.0284 hold needed 16.21 ps, gap +1.612 ps, bound 5% of the needed value or 2 ps, whichever is larger |
| undecided searches sg13g2_dfrbp_1/D | 0.000 searches | 0 searches | pass | of 72 |
| margin budget sg13g2_dfrbp_1/D | 1.966 ps | 2 ps | pass | fixed-skew gap of the written value at its grid point, bracket and worst passing-side bow, for the value nearest its own bound over 168 values: sg13g2_dfrbp_1/D/c1/0.0186_0.0381 hold_rising, bound 5% of the written value or 2 ps, whichever is larger |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 54 |
| failing-side bow sg13g2_dfrbp_1/D | 0.401 ps | 0.5 ps | pass | deepest failing-side gap over 36 decided fixed-skew gaps of the contour-pair table: sg13g2_dfrbp_1/D/c1/0.1545_0.0771 hold -0.401 ps |
| margin cover sg13g2_dfrbp_1/D | 0.012 ps | 0 ps | pass | slack of the least fixed-skew gap of the written tables over 0.27 ps of testbench spread, which must not be negative, over 36 decided gaps: sg13g2_dfrbp_1/D/c1/0.1545_0.0771 setup +0.282 ps |
| testbench spread sg13g2_dfrbp_1/D | 0.264 ps | 0.27 ps | pass | worst difference of the needed skews over 16 searches at 8 grid points, at sg13g2_dfrbp_1/D/c0/0.0186_0.0186 setup |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | gap nearest its own bound over 84 points: 0.0771/0.0966 captured 1 hold, bound 5% of the direct value or 2 ps, whichever is larger |
| timed paths | 7.305 % | 10 % | pass | worst of 28 paths, in size, on 2 inverters from 0.174 ns rise (+7.31%) |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs. An upright cross marks the end of an unseen ray's bracket that missed.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | unseen rays missed | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 116.30 | -48.78 | 141.17 / -0.35 | 52.74 | 0.76 | 141.50 / 0.09 | 0.099 | 0 | 240 | 43 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | local | 107.37 | -43.59 |  | 52.74 |  | 133.97 / 7.12 |  |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 98.04 | -39.26 |  | 52.74 |  | 126.51 / 13.90 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0771 | local | 89.27 | -35.80 |  | 52.74 |  | 119.56 / 19.76 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 81.50 | -33.03 |  | 52.74 |  | 113.43 / 24.67 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 56.56 | -24.98 |  | 52.74 |  | 94.45 / 40.56 |  |  | 26 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | local | 124.68 | -56.19 |  | 52.74 |  | 153.85 / -2.10 |  |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | local | 115.69 | -50.97 |  | 52.74 |  | 146.25 / 4.94 |  |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | local | 106.44 | -46.65 |  | 52.74 |  | 138.88 / 11.74 |  |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0771 | local | 97.67 | -43.21 |  | 52.74 |  | 131.99 / 17.66 |  |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0966 | local | 89.80 | -40.39 |  | 52.74 |  | 125.79 / 22.67 |  |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.174 | local | 64.94 | -32.28 |  | 52.74 |  | 106.87 / 38.57 |  |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 133.01 | -63.70 |  | 52.74 |  | 166.93 / -3.37 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0381 | local | 124.03 | -58.42 |  | 52.74 |  | 159.32 / 3.71 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 114.77 | -54.04 |  | 52.74 |  | 151.95 / 10.57 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0771 | local | 106.00 | -50.55 |  | 52.74 |  | 145.10 / 16.58 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 98.10 | -47.75 |  | 52.74 |  | 138.90 / 21.63 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 73.28 | -39.58 |  | 52.74 |  | 119.98 / 37.55 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0186 | local | 141.38 | -71.23 |  | 52.74 |  | 180.56 / -3.99 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0381 | local | 132.40 | -65.86 |  | 52.74 |  | 172.89 / 3.11 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0576 | local | 123.14 | -61.43 |  | 52.74 |  | 165.48 / 9.98 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | local | 114.39 | -57.91 |  | 52.74 |  | 158.67 / 16.04 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0966 | local | 106.50 | -55.12 |  | 52.74 |  | 152.52 / 21.12 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.174 | local | 81.72 | -46.82 |  | 52.74 |  | 133.55 / 37.05 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 149.71 | -78.59 |  | 52.74 |  | 194.38 / -4.13 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | local | 140.73 | -73.27 |  | 52.74 |  | 186.70 / 2.91 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 131.43 | -68.78 |  | 52.74 |  | 179.25 / 9.82 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0771 | local | 122.75 | -65.21 |  | 52.74 |  | 172.47 / 15.89 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 114.88 | -62.35 |  | 52.74 |  | 166.34 / 21.05 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 90.13 | -53.99 |  | 52.74 |  | 147.38 / 37.01 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 166.07 | -92.89 |  | 52.74 |  | 222.10 / -3.49 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | local | 157.04 | -87.50 |  | 52.74 |  | 214.37 / 3.61 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 147.84 | -82.91 |  | 52.74 |  | 206.94 / 10.52 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0771 | local | 139.16 | -79.23 |  | 52.74 |  | 200.10 / 16.62 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 131.32 | -76.36 |  | 52.74 |  | 194.04 / 21.83 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 106.64 | -67.81 |  | 52.74 |  | 175.11 / 37.94 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 181.90 | -105.20 |  | 52.74 |  | 247.98 / -2.60 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0381 | local | 172.91 | -99.88 |  | 52.74 |  | 240.29 / 4.45 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 163.70 | -95.31 |  | 52.74 |  | 232.86 / 11.34 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0771 | local | 155.08 | -91.69 |  | 52.74 |  | 226.09 / 17.40 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 147.32 | -88.90 |  | 52.74 |  | 220.10 / 22.52 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 122.68 | -80.49 | 210.93 / 27.59 | 52.74 | 0.99 | 201.13 / 38.39 | 0.283 | 0 | 286 | 55 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 114.44 | -25.83 | 116.40 / 13.73 | 59.88 | 0.62 | 116.62 / 14.13 | 0.288 | 0 | 216 | 37 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | local | 105.59 | -18.40 |  | 59.88 |  | 108.27 / 22.41 |  |  | 28 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 98.20 | -11.54 |  | 59.88 |  | 101.06 / 29.59 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0771 | local | 92.48 | -5.11 |  | 59.88 |  | 95.53 / 36.34 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 87.95 | 0.86 |  | 59.88 |  | 91.10 / 42.48 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 74.96 | 20.30 |  | 59.88 |  | 78.57 / 62.72 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | local | 121.84 | -34.16 |  | 59.88 |  | 128.59 / 13.68 |  |  | 33 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | local | 112.99 | -26.73 |  | 59.88 |  | 119.68 / 21.00 |  |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | local | 105.62 | -19.80 |  | 59.88 |  | 112.08 / 27.53 |  |  | 32 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0771 | local | 99.91 | -13.35 |  | 59.88 |  | 106.10 / 33.52 |  |  | 31 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0966 | local | 95.34 | -7.39 |  | 59.88 |  | 101.33 / 39.13 |  |  | 31 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.174 | local | 82.37 | 11.99 |  | 59.88 |  | 87.99 / 57.86 |  |  | 29 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 129.34 | -42.58 |  | 59.88 |  | 141.13 / 13.94 |  |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0381 | local | 120.49 | -35.23 |  | 59.88 |  | 132.33 / 21.38 |  |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 113.12 | -28.20 |  | 59.88 |  | 124.57 / 27.72 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0771 | local | 107.41 | -21.70 |  | 59.88 |  | 118.27 / 33.21 |  |  | 25 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 102.85 | -15.68 |  | 59.88 |  | 113.07 / 38.13 |  |  | 24 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 89.85 | 3.78 |  | 59.88 |  | 98.58 / 55.02 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0186 | local | 136.88 | -51.20 |  | 59.88 |  | 153.94 / 14.40 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0381 | local | 128.04 | -43.69 |  | 59.88 |  | 145.19 / 22.07 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0576 | local | 120.67 | -36.57 |  | 59.88 |  | 137.40 / 28.47 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | local | 114.96 | -30.01 |  | 59.88 |  | 130.99 / 33.82 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0966 | local | 110.40 | -23.96 |  | 59.88 |  | 125.71 / 38.63 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.174 | local | 97.35 | -4.40 |  | 59.88 |  | 110.33 / 54.17 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 144.44 | -59.56 |  | 59.88 |  | 166.80 / 15.18 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | local | 135.60 | -52.05 |  | 59.88 |  | 158.10 / 22.95 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 128.23 | -44.87 |  | 59.88 |  | 150.37 / 29.49 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0771 | local | 122.53 | -38.25 |  | 59.88 |  | 143.93 / 34.82 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 117.96 | -32.16 |  | 59.88 |  | 138.57 / 39.57 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 104.85 | -12.53 |  | 59.88 |  | 122.80 / 54.62 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 159.30 | -75.44 |  | 59.88 |  | 192.14 / 17.36 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | local | 150.45 | -67.93 |  | 59.88 |  | 183.47 / 25.19 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 143.11 | -60.74 |  | 59.88 |  | 175.83 / 31.86 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0771 | local | 137.41 | -54.04 |  | 59.88 |  | 169.38 / 37.26 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 132.79 | -47.91 |  | 59.88 |  | 163.93 / 41.95 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 119.51 | -28.22 |  | 59.88 |  | 147.74 / 56.64 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 173.69 | -89.90 |  | 59.88 |  | 215.71 / 18.73 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | local | 164.86 | -82.53 |  | 59.88 |  | 207.09 / 26.45 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 157.56 | -75.44 |  | 59.88 |  | 199.51 / 33.07 |  |  | 23 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0771 | local | 151.84 | -68.84 |  | 59.88 |  | 193.10 / 38.48 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 147.16 | -62.67 |  | 59.88 |  | 187.56 / 43.16 |  |  | 22 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 133.62 | -43.01 | 190.62 / 34.37 | 59.88 | 3.67 | 171.01 / 57.64 | 0.106 | 0 | 245 | 49 |

![verification errors](contour_errors.png)

The worst measured contour error is 0.288 ps over 180 unseen rays (the limit is 2 ps).
The bracket of each unseen ray ends 2 ps either side of the traced contour. No unseen ray missed its bracket.

## Search cost by source of prediction

The search is `predicted`. It spent 3372 transients on 674 converged points, 5.00 transients a point, over every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The prediction error is the distance of the found crossing from the middle of its starting bracket, along the ray or axis.

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 262 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 212 | 24 | 8.8 | 111.27 | 256.56 |
| chord | chord of two traced rays of the same contour | 626 | 144 | 4.3 | 0.54 | 29.47 |
| chain | traced neighbour in the same deck plus the prediction's step | 848 | 202 | 4.2 | 0.26 | 50.54 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 23 | 4 | 5.8 | 1.02 | 2.84 |
| grid | ray from earlier grid points (extrapolated in the predicted search) | 476 | 100 | 4.8 | 1.30 | 17.60 |
| grid_axis | independent value from earlier grid points | 925 | 200 | 4.6 | 0.44 | 13.26 |
| all |  | 3372 | 674 | 5.00 |  |  |

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 116.30 | 114.92 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -48.78 | -56.24 | 13.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | fall_constraint | 107.37 | 109.94 | 2.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | rise_constraint | -43.59 | -54.14 | 19.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 98.04 | 104.96 | 6.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -39.26 | -52.05 | 24.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0771 | setup_rising | fall_constraint | 89.27 | 99.98 | 10.7 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0771 | hold_rising | rise_constraint | -35.80 | -49.95 | 28.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 81.50 | 95.00 | 14.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -33.03 | -47.86 | 31.0 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 56.56 | 75.23 | 24.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -24.98 | -39.54 | 36.8 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | setup_rising | fall_constraint | 124.68 | 121.95 | 2.2 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0186 | hold_rising | rise_constraint | -56.19 | -61.46 | 8.6 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | fall_constraint | 115.69 | 116.97 | 1.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | rise_constraint | -50.97 | -59.36 | 14.1 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | setup_rising | fall_constraint | 106.44 | 112.00 | 5.0 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0576 | hold_rising | rise_constraint | -46.65 | -57.27 | 18.5 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0771 | setup_rising | fall_constraint | 97.67 | 107.02 | 8.7 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0771 | hold_rising | rise_constraint | -43.21 | -55.18 | 21.7 |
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
| sg13g2_dfrbp_1/D/c0/0.0576_0.0771 | setup_rising | fall_constraint | 106.00 | 114.06 | 7.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0771 | hold_rising | rise_constraint | -50.55 | -60.40 | 16.3 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 98.10 | 109.09 | 10.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -47.75 | -58.31 | 18.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 73.28 | 89.36 | 18.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -39.58 | -50.01 | 20.9 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0186 | setup_rising | fall_constraint | 141.38 | 136.00 | 4.0 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0186 | hold_rising | rise_constraint | -71.23 | -71.89 | 0.9 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0381 | setup_rising | fall_constraint | 132.40 | 131.04 | 1.0 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0381 | hold_rising | rise_constraint | -65.86 | -69.80 | 5.7 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0576 | setup_rising | fall_constraint | 123.14 | 126.07 | 2.3 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0576 | hold_rising | rise_constraint | -61.43 | -67.72 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | fall_constraint | 114.39 | 121.11 | 5.5 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | rise_constraint | -57.91 | -65.63 | 11.8 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0966 | setup_rising | fall_constraint | 106.50 | 116.14 | 8.3 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0966 | hold_rising | rise_constraint | -55.12 | -63.54 | 13.3 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.174 | setup_rising | fall_constraint | 81.72 | 96.43 | 15.3 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.174 | hold_rising | rise_constraint | -46.82 | -55.25 | 15.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 149.71 | 143.03 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -78.59 | -77.11 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | setup_rising | fall_constraint | 140.73 | 138.07 | 1.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0381 | hold_rising | rise_constraint | -73.27 | -75.03 | 2.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 131.43 | 133.11 | 1.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -68.78 | -72.94 | 5.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0771 | setup_rising | fall_constraint | 122.75 | 128.15 | 4.2 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0771 | hold_rising | rise_constraint | -65.21 | -70.85 | 8.0 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 114.88 | 123.19 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -62.35 | -68.77 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 90.13 | 103.50 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -53.99 | -60.49 | 10.7 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 166.07 | 156.97 | 5.8 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -92.89 | -87.47 | 6.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | setup_rising | fall_constraint | 157.04 | 152.02 | 3.3 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0381 | hold_rising | rise_constraint | -87.50 | -85.39 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 147.84 | 147.07 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -82.91 | -83.30 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0771 | setup_rising | fall_constraint | 139.16 | 142.12 | 2.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0771 | hold_rising | rise_constraint | -79.23 | -81.22 | 2.5 |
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
| sg13g2_dfrbp_1/D/c0/0.174_0.0771 | setup_rising | fall_constraint | 155.08 | 156.10 | 0.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0771 | hold_rising | rise_constraint | -91.69 | -91.59 | 0.1 |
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
| sg13g2_dfrbp_1/D/c1/0.0186_0.0771 | setup_rising | rise_constraint | 92.48 | 103.98 | 11.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0771 | hold_rising | fall_constraint | -5.11 | -19.87 | 73.8 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 87.95 | 101.15 | 13.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 0.86 | -15.89 | 83.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 74.96 | 89.91 | 16.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 20.30 | -0.12 | 102.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | setup_rising | rise_constraint | 121.84 | 118.72 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0186 | hold_rising | fall_constraint | -34.16 | -37.96 | 10.0 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | rise_constraint | 112.99 | 115.87 | 2.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | fall_constraint | -26.73 | -34.00 | 21.4 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | setup_rising | rise_constraint | 105.62 | 113.01 | 6.5 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0576 | hold_rising | fall_constraint | -19.80 | -30.04 | 34.1 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0771 | setup_rising | rise_constraint | 99.91 | 110.16 | 9.3 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0771 | hold_rising | fall_constraint | -13.35 | -26.07 | 48.8 |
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
| sg13g2_dfrbp_1/D/c1/0.0576_0.0771 | setup_rising | rise_constraint | 107.41 | 116.34 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0771 | hold_rising | fall_constraint | -21.70 | -32.28 | 32.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 102.85 | 113.47 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -15.68 | -28.32 | 44.6 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 89.85 | 102.06 | 12.0 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.78 | -12.63 | 82.1 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0186 | setup_rising | rise_constraint | 136.88 | 131.20 | 4.3 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0186 | hold_rising | fall_constraint | -51.20 | -50.32 | 1.8 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0381 | setup_rising | rise_constraint | 128.04 | 128.31 | 0.2 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0381 | hold_rising | fall_constraint | -43.69 | -46.37 | 5.8 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0576 | setup_rising | rise_constraint | 120.67 | 125.41 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0576 | hold_rising | fall_constraint | -36.57 | -42.43 | 13.8 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | rise_constraint | 114.96 | 122.52 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | fall_constraint | -30.01 | -38.48 | 22.0 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0966 | setup_rising | rise_constraint | 110.40 | 119.62 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0966 | hold_rising | fall_constraint | -23.96 | -34.54 | 30.6 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.174 | setup_rising | rise_constraint | 97.35 | 108.13 | 10.0 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.174 | hold_rising | fall_constraint | -4.40 | -18.88 | 72.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 144.44 | 137.44 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -59.56 | -56.49 | 5.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | setup_rising | rise_constraint | 135.60 | 134.53 | 0.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0381 | hold_rising | fall_constraint | -52.05 | -52.56 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 128.23 | 131.61 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -44.87 | -48.62 | 7.7 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0771 | setup_rising | rise_constraint | 122.53 | 128.70 | 4.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0771 | hold_rising | fall_constraint | -38.25 | -44.69 | 14.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 117.96 | 125.78 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -32.16 | -40.75 | 21.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 104.85 | 114.21 | 8.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -12.53 | -25.13 | 50.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 159.30 | 149.83 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -75.44 | -68.75 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | setup_rising | rise_constraint | 150.45 | 146.87 | 2.4 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0381 | hold_rising | fall_constraint | -67.93 | -64.83 | 4.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 143.11 | 143.92 | 0.6 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -60.74 | -60.92 | 0.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0771 | setup_rising | rise_constraint | 137.41 | 140.96 | 2.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0771 | hold_rising | fall_constraint | -54.04 | -57.00 | 5.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 132.79 | 138.00 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -47.91 | -53.08 | 9.7 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 119.51 | 126.26 | 5.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -28.22 | -37.54 | 24.8 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 173.69 | 162.22 | 7.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -89.90 | -81.01 | 11.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | setup_rising | rise_constraint | 164.86 | 159.22 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0381 | hold_rising | fall_constraint | -82.53 | -77.11 | 7.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 157.56 | 156.22 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -75.44 | -73.21 | 3.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0771 | setup_rising | rise_constraint | 151.84 | 153.22 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0771 | hold_rising | fall_constraint | -68.84 | -69.31 | 0.7 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 147.16 | 150.22 | 2.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -62.67 | -65.42 | 4.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 133.62 | 138.32 | 3.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -43.01 | -49.95 | 13.9 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

A timing tool reads a setup and hold pair one value at a time, so the written tables are judged at a fixed skew. At each off-grid check point the hold needed at the table's setup and the setup needed at the table's hold are bisected on the kit netlist. The gap is the table value less the needed value, positive on the passing side, and must lie within 5% of the needed value or 2 ps, whichever is larger. The same searches at the contour-pair table, which interpolates the grid's pairs without the margin, give the bow of the contour between grid points.

| arc | table | needed | at (ps) | table value (ps) | needed (ps) | gap (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | hold at the setup | 143.91 | 2.52 | 1.32 | +1.205 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | written | setup at the hold | 2.52 | 143.91 | 142.72 | +1.188 | 7.14 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | hold at the setup | 143.56 | 2.07 | 1.68 | +0.396 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | contour pair | setup at the hold | 2.07 | 143.56 | 143.13 | +0.431 | 7.16 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | hold at the setup | 149.12 | 7.75 | 6.80 | +0.951 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | written | setup at the hold | 7.75 | 149.12 | 148.09 | +1.024 | 7.40 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | hold at the setup | 148.77 | 7.30 | 7.10 | +0.198 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | contour pair | setup at the hold | 7.30 | 148.77 | 148.57 | +0.202 | 7.43 |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | written | hold at the setup | 155.30 | 13.29 | 12.42 | +0.868 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | written | setup at the hold | 13.29 | 155.30 | 154.40 | +0.904 | 7.72 |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | contour pair | hold at the setup | 154.96 | 12.84 | 12.77 | +0.070 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | contour pair | setup at the hold | 12.84 | 154.96 | 154.85 | +0.109 | 7.74 |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | written | hold at the setup | 162.50 | 18.52 | 17.62 | +0.905 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | written | setup at the hold | 18.52 | 162.50 | 161.60 | +0.896 | 8.08 |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | contour pair | hold at the setup | 162.16 | 18.07 | 17.96 | +0.112 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | contour pair | setup at the hold | 18.07 | 162.16 | 162.05 | +0.108 | 8.10 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | hold at the setup | 163.70 | 27.08 | 25.85 | +1.226 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | written | setup at the hold | 27.08 | 163.70 | 162.52 | +1.186 | 8.13 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | hold at the setup | 163.36 | 26.63 | 26.21 | +0.421 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | contour pair | setup at the hold | 26.63 | 163.36 | 162.91 | +0.451 | 8.15 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | hold at the setup | 162.48 | 32.87 | 31.70 | +1.172 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | written | setup at the hold | 32.87 | 162.48 | 161.37 | +1.119 | 8.07 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | hold at the setup | 162.14 | 32.42 | 32.06 | +0.362 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | contour pair | setup at the hold | 32.42 | 162.14 | 161.80 | +0.342 | 8.09 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | hold at the setup | 189.19 | 22.00 | 21.21 | +0.790 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | written | setup at the hold | 22.00 | 189.19 | 188.41 | +0.775 | 9.42 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | hold at the setup | 188.85 | 21.55 | 21.55 | -0.006 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | contour pair | setup at the hold | 21.55 | 188.85 | 188.81 | +0.035 | 9.44 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | hold at the setup | 212.99 | 17.01 | 16.52 | +0.491 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | written | setup at the hold | 17.01 | 212.99 | 212.47 | +0.526 | 10.62 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | hold at the setup | 212.65 | 16.56 | 16.82 | -0.261 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | contour pair | setup at the hold | 16.56 | 212.65 | 212.91 | -0.260 | 10.65 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | hold at the setup | 197.49 | 30.17 | 29.44 | +0.725 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | written | setup at the hold | 30.17 | 197.49 | 196.80 | +0.698 | 9.84 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | hold at the setup | 197.15 | 29.72 | 29.79 | -0.073 | 2.00 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | contour pair | setup at the hold | 29.72 | 197.15 | 197.23 | -0.076 | 9.86 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | hold at the setup | 118.30 | 17.82 | 16.21 | +1.612 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | written | setup at the hold | 17.82 | 118.30 | 116.95 | +1.354 | 5.85 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | hold at the setup | 117.93 | 17.18 | 16.60 | +0.576 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | contour pair | setup at the hold | 17.18 | 117.93 | 117.44 | +0.485 | 5.87 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | hold at the setup | 122.18 | 24.42 | 23.02 | +1.401 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | written | setup at the hold | 24.42 | 122.18 | 121.19 | +0.993 | 6.06 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | hold at the setup | 121.84 | 23.84 | 23.48 | +0.365 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | contour pair | setup at the hold | 23.84 | 121.84 | 121.61 | +0.228 | 6.08 |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | written | hold at the setup | 127.81 | 30.81 | 29.61 | +1.196 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | written | setup at the hold | 30.81 | 127.81 | 126.86 | +0.946 | 6.34 |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | contour pair | hold at the setup | 127.50 | 30.28 | 29.97 | +0.315 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | contour pair | setup at the hold | 30.28 | 127.50 | 127.30 | +0.201 | 6.37 |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | written | hold at the setup | 134.80 | 36.71 | 35.67 | +1.045 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | written | setup at the hold | 36.71 | 134.80 | 134.01 | +0.786 | 6.70 |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | contour pair | hold at the setup | 134.51 | 36.21 | 36.05 | +0.162 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | contour pair | setup at the hold | 36.21 | 134.51 | 134.39 | +0.115 | 6.72 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | hold at the setup | 136.71 | 45.48 | 44.24 | +1.249 | 2.21 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | written | setup at the hold | 45.48 | 136.71 | 135.75 | +0.960 | 6.79 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | hold at the setup | 136.43 | 44.99 | 44.60 | +0.383 | 2.23 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | contour pair | setup at the hold | 44.99 | 136.43 | 136.14 | +0.288 | 6.81 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | hold at the setup | 136.07 | 51.17 | 50.03 | +1.143 | 2.50 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | written | setup at the hold | 51.17 | 136.07 | 135.24 | +0.834 | 6.76 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | hold at the setup | 135.78 | 50.67 | 50.40 | +0.272 | 2.52 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | contour pair | setup at the hold | 50.67 | 135.78 | 135.61 | +0.168 | 6.78 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | hold at the setup | 159.51 | 41.83 | 41.16 | +0.663 | 2.06 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | written | setup at the hold | 41.83 | 159.51 | 158.99 | +0.520 | 7.95 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | hold at the setup | 159.23 | 41.35 | 41.51 | -0.159 | 2.08 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | contour pair | setup at the hold | 41.35 | 159.23 | 159.37 | -0.135 | 7.97 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | hold at the setup | 181.15 | 37.87 | 37.46 | +0.407 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | written | setup at the hold | 37.87 | 181.15 | 180.87 | +0.282 | 9.04 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | hold at the setup | 180.88 | 37.40 | 37.80 | -0.401 | 2.00 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | contour pair | setup at the hold | 37.40 | 180.88 | 181.24 | -0.361 | 9.06 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | hold at the setup | 167.47 | 49.84 | 49.07 | +0.771 | 2.45 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | written | setup at the hold | 49.84 | 167.47 | 166.87 | +0.603 | 8.34 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | hold at the setup | 167.20 | 49.37 | 49.41 | -0.036 | 2.47 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | contour pair | setup at the hold | 49.37 | 167.20 | 167.24 | -0.038 | 8.36 |

For reference, the written tables are also compared with the contour pair found directly at each off-grid point, in each skew and along the written ray. The written pair of every grid point lies out along its ray until its lesser fixed-skew gap is the margin (0.75 ps for captured 0, 0.6 ps for captured 1), so the margin counts in these gaps.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | gap along the ray (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup_rising | 143.35 | 143.91 | +0.56 | +0.81 |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold_rising | 1.93 | 2.52 | +0.60 | +0.81 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup_rising | 148.63 | 149.12 | +0.49 | +0.65 |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold_rising | 7.31 | 7.75 | +0.45 | +0.65 |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | setup_rising | 154.82 | 155.30 | +0.48 | +0.57 |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | hold_rising | 12.94 | 13.29 | +0.36 | +0.57 |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | setup_rising | 162.05 | 162.50 | +0.45 | +0.60 |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | hold_rising | 18.11 | 18.52 | +0.42 | +0.60 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 162.50 | 163.70 | +1.20 | +0.69 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 27.13 | 27.08 | -0.05 | +0.69 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 161.54 | 162.48 | +0.94 | +0.68 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 32.73 | 32.87 | +0.14 | +0.68 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 188.83 | 189.19 | +0.36 | +0.54 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 21.59 | 22.00 | +0.41 | +0.54 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 212.99 | 212.99 | +0.00 | +0.33 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 16.60 | 17.01 | +0.41 | +0.33 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 196.61 | 197.49 | +0.88 | +0.37 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 30.38 | 30.17 | -0.21 | +0.37 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup_rising | 117.62 | 118.30 | +0.68 | +1.10 |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold_rising | 16.94 | 17.82 | +0.88 | +1.10 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup_rising | 121.58 | 122.18 | +0.59 | +0.79 |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold_rising | 23.86 | 24.42 | +0.57 | +0.79 |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | setup_rising | 127.29 | 127.81 | +0.52 | +0.71 |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | hold_rising | 30.29 | 30.81 | +0.52 | +0.71 |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | setup_rising | 134.36 | 134.80 | +0.44 | +0.63 |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | hold_rising | 36.24 | 36.71 | +0.48 | +0.63 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 135.70 | 136.71 | +1.02 | +0.44 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 45.57 | 45.48 | -0.09 | +0.44 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 135.28 | 136.07 | +0.79 | +0.43 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 51.13 | 51.17 | +0.04 | +0.43 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 159.27 | 159.51 | +0.23 | +0.43 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 41.46 | 41.83 | +0.37 | +0.43 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 181.13 | 181.15 | +0.02 | +0.31 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 37.52 | 37.87 | +0.35 | +0.31 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 166.65 | 167.47 | +0.81 | +0.12 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 50.17 | 49.84 | -0.33 | +0.12 |

## Spread between two testbenches

At the testbench points of the profile, the hold needed at the written setup and the setup needed at the written hold are found twice: by the contour deck, and by the second testbench, a deck of its own with fixed sources for every transient, a search driven from Python and a time step of 1 ps. Both bracket the value to 0.01 ps. The worst difference is the corner's measured spread, which the spec's 0.27 ps must cover.

| arc | needed | at (ps) | contour deck (ps) | second testbench (ps) | difference (ps) | wider bracket (ps) | testbench runs |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold at the setup | 116.62 | 13.505 | 13.655 | +0.151 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup at the hold | 14.13 | 116.005 | 116.151 | +0.146 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold at the setup | 215.71 | 17.865 | 17.884 | +0.019 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup at the hold | 18.73 | 215.023 | 215.043 | +0.020 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold at the setup | 78.57 | 61.226 | 61.337 | +0.110 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup at the hold | 62.72 | 77.390 | 77.480 | +0.091 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold at the setup | 171.01 | 56.829 | 56.900 | +0.071 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup at the hold | 57.64 | 170.374 | 170.438 | +0.064 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold at the setup | 141.50 | -0.742 | -0.482 | +0.259 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup at the hold | 0.09 | 140.686 | 140.950 | +0.264 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold at the setup | 247.98 | -3.461 | -3.321 | +0.140 | 0.009 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup at the hold | -2.60 | 247.097 | 247.237 | +0.140 | 0.009 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold at the setup | 94.45 | 39.669 | 39.925 | +0.255 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup at the hold | 40.56 | 93.633 | 93.868 | +0.235 | 0.004 | 6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold at the setup | 201.13 | 37.557 | 37.687 | +0.130 | 0.005 | 6 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup at the hold | 38.39 | 200.336 | 200.459 | +0.122 | 0.008 | 5 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | pair | 143.91 | 2.52 | 234.15 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | setup | 143.91 | 1047.33 | 217.15 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0284_0.0284 | hold | 1047.33 | 2.52 | 218.32 | 214.05 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | pair | 149.12 | 7.75 | 243.72 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | setup | 149.12 | 1079.83 | 225.10 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.0479_0.0479 | hold | 1079.83 | 7.75 | 226.45 | 222.67 | pass |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | pair | 155.30 | 13.29 | 253.13 | 231.21 | pass |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | setup | 155.30 | 1112.25 | 233.02 | 231.21 | pass |
| sg13g2_dfrbp_1/D/c0/0.06735_0.06735 | hold | 1112.25 | 13.29 | 234.59 | 231.21 | pass |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | pair | 162.50 | 18.52 | 262.06 | 239.43 | pass |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | setup | 162.50 | 1144.75 | 240.75 | 239.43 | pass |
| sg13g2_dfrbp_1/D/c0/0.08685_0.08685 | hold | 1144.75 | 18.52 | 242.57 | 239.43 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 163.70 | 27.08 | 277.27 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 163.70 | 1208.67 | 254.81 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 27.08 | 256.99 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 162.48 | 32.87 | 287.11 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 162.48 | 1254.00 | 263.70 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 32.87 | 265.93 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 189.19 | 22.00 | 266.95 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 189.19 | 1215.00 | 244.81 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 22.00 | 246.53 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 212.99 | 17.01 | 258.15 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 212.99 | 1257.50 | 236.40 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 17.01 | 237.75 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 197.49 | 30.17 | 281.87 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 197.49 | 1257.50 | 258.05 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 30.17 | 259.97 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | pair | 118.30 | 17.82 | 263.93 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | setup | 118.30 | 1047.33 | 260.65 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0284_0.0284 | hold | 1047.33 | 17.82 | 240.79 | 241.45 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | pair | 122.18 | 24.42 | 273.76 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | setup | 122.18 | 1079.83 | 265.92 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.0479_0.0479 | hold | 1079.83 | 24.42 | 249.44 | 250.04 | pass |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | pair | 127.81 | 30.81 | 283.07 | 258.49 | pass |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | setup | 127.81 | 1112.25 | 271.40 | 258.49 | pass |
| sg13g2_dfrbp_1/D/c1/0.06735_0.06735 | hold | 1112.25 | 30.81 | 257.99 | 258.49 | pass |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | pair | 134.80 | 36.71 | 292.12 | 266.66 | pass |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | setup | 134.80 | 1144.75 | 277.14 | 266.66 | pass |
| sg13g2_dfrbp_1/D/c1/0.08685_0.08685 | hold | 1144.75 | 36.71 | 266.28 | 266.66 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 136.71 | 45.48 | 307.82 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 136.71 | 1208.67 | 290.16 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 45.48 | 281.14 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 136.07 | 51.17 | 318.11 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 136.07 | 1254.00 | 298.99 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 51.17 | 290.55 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 159.51 | 41.83 | 297.39 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 159.51 | 1215.00 | 277.67 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 41.83 | 270.86 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 181.15 | 37.87 | 288.44 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 181.15 | 1257.50 | 267.63 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 37.87 | 262.39 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 167.47 | 49.84 | 312.28 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 167.47 | 1257.50 | 289.96 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 49.84 | 284.73 | 284.78 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 141.50 / 141.50 | 0.09 / 0.09 | pass |
| 0.0186/0.0381 | 0 | 133.97 / 133.97 | 7.12 / 7.12 | pass |
| 0.0186/0.0576 | 0 | 126.51 / 126.51 | 13.90 / 13.90 | pass |
| 0.0186/0.0771 | 0 | 119.56 / 119.56 | 19.76 / 19.76 | pass |
| 0.0186/0.0966 | 0 | 113.43 / 113.43 | 24.67 / 24.67 | pass |
| 0.0186/0.174 | 0 | 94.45 / 94.45 | 40.56 / 40.56 | pass |
| 0.0381/0.0186 | 0 | 153.85 / 153.85 | -2.10 / -2.10 | pass |
| 0.0381/0.0381 | 0 | 146.25 / 146.25 | 4.94 / 4.94 | pass |
| 0.0381/0.0576 | 0 | 138.88 / 138.88 | 11.74 / 11.74 | pass |
| 0.0381/0.0771 | 0 | 131.99 / 131.99 | 17.66 / 17.66 | pass |
| 0.0381/0.0966 | 0 | 125.79 / 125.79 | 22.67 / 22.67 | pass |
| 0.0381/0.174 | 0 | 106.87 / 106.87 | 38.57 / 38.57 | pass |
| 0.0576/0.0186 | 0 | 166.93 / 166.93 | -3.37 / -3.37 | pass |
| 0.0576/0.0381 | 0 | 159.32 / 159.32 | 3.71 / 3.71 | pass |
| 0.0576/0.0576 | 0 | 151.95 / 151.95 | 10.57 / 10.57 | pass |
| 0.0576/0.0771 | 0 | 145.10 / 145.10 | 16.58 / 16.58 | pass |
| 0.0576/0.0966 | 0 | 138.90 / 138.90 | 21.63 / 21.63 | pass |
| 0.0576/0.174 | 0 | 119.98 / 119.98 | 37.55 / 37.55 | pass |
| 0.0771/0.0186 | 0 | 180.56 / 180.56 | -3.99 / -3.99 | pass |
| 0.0771/0.0381 | 0 | 172.89 / 172.89 | 3.11 / 3.11 | pass |
| 0.0771/0.0576 | 0 | 165.48 / 165.48 | 9.98 / 9.98 | pass |
| 0.0771/0.0771 | 0 | 158.67 / 158.66 | 16.04 / 16.04 | pass |
| 0.0771/0.0966 | 0 | 152.52 / 152.52 | 21.12 / 21.12 | pass |
| 0.0771/0.174 | 0 | 133.55 / 133.55 | 37.05 / 37.05 | pass |
| 0.0966/0.0186 | 0 | 194.38 / 194.38 | -4.13 / -4.13 | pass |
| 0.0966/0.0381 | 0 | 186.70 / 186.70 | 2.91 / 2.91 | pass |
| 0.0966/0.0576 | 0 | 179.25 / 179.25 | 9.82 / 9.82 | pass |
| 0.0966/0.0771 | 0 | 172.47 / 172.47 | 15.89 / 15.89 | pass |
| 0.0966/0.0966 | 0 | 166.34 / 166.34 | 21.05 / 21.05 | pass |
| 0.0966/0.174 | 0 | 147.38 / 147.38 | 37.01 / 37.01 | pass |
| 0.1353/0.0186 | 0 | 222.10 / 222.10 | -3.49 / -3.48 | pass |
| 0.1353/0.0381 | 0 | 214.37 / 214.37 | 3.61 / 3.61 | pass |
| 0.1353/0.0576 | 0 | 206.94 / 206.94 | 10.52 / 10.52 | pass |
| 0.1353/0.0771 | 0 | 200.10 / 200.10 | 16.62 / 16.62 | pass |
| 0.1353/0.0966 | 0 | 194.04 / 194.04 | 21.83 / 21.83 | pass |
| 0.1353/0.174 | 0 | 175.11 / 175.11 | 37.94 / 37.94 | pass |
| 0.174/0.0186 | 0 | 247.98 / 247.97 | -2.60 / -2.60 | pass |
| 0.174/0.0381 | 0 | 240.29 / 240.29 | 4.45 / 4.45 | pass |
| 0.174/0.0576 | 0 | 232.86 / 232.86 | 11.34 / 11.34 | pass |
| 0.174/0.0771 | 0 | 226.09 / 226.09 | 17.40 / 17.40 | pass |
| 0.174/0.0966 | 0 | 220.10 / 220.10 | 22.52 / 22.52 | pass |
| 0.174/0.174 | 0 | 201.13 / 201.13 | 38.39 / 38.39 | pass |
| 0.0186/0.0186 | 1 | 116.62 / 116.62 | 14.13 / 14.13 | pass |
| 0.0186/0.0381 | 1 | 108.27 / 108.27 | 22.41 / 22.41 | pass |
| 0.0186/0.0576 | 1 | 101.06 / 101.06 | 29.59 / 29.59 | pass |
| 0.0186/0.0771 | 1 | 95.53 / 95.53 | 36.34 / 36.34 | pass |
| 0.0186/0.0966 | 1 | 91.10 / 91.10 | 42.48 / 42.48 | pass |
| 0.0186/0.174 | 1 | 78.57 / 78.58 | 62.72 / 62.72 | pass |
| 0.0381/0.0186 | 1 | 128.59 / 128.59 | 13.68 / 13.68 | pass |
| 0.0381/0.0381 | 1 | 119.68 / 119.68 | 21.00 / 21.00 | pass |
| 0.0381/0.0576 | 1 | 112.08 / 112.08 | 27.53 / 27.53 | pass |
| 0.0381/0.0771 | 1 | 106.10 / 106.10 | 33.52 / 33.52 | pass |
| 0.0381/0.0966 | 1 | 101.33 / 101.33 | 39.13 / 39.13 | pass |
| 0.0381/0.174 | 1 | 87.99 / 87.99 | 57.86 / 57.86 | pass |
| 0.0576/0.0186 | 1 | 141.13 / 141.13 | 13.94 / 13.94 | pass |
| 0.0576/0.0381 | 1 | 132.33 / 132.33 | 21.38 / 21.38 | pass |
| 0.0576/0.0576 | 1 | 124.57 / 124.57 | 27.72 / 27.73 | pass |
| 0.0576/0.0771 | 1 | 118.27 / 118.27 | 33.21 / 33.21 | pass |
| 0.0576/0.0966 | 1 | 113.07 / 113.07 | 38.13 / 38.13 | pass |
| 0.0576/0.174 | 1 | 98.58 / 98.58 | 55.02 / 55.02 | pass |
| 0.0771/0.0186 | 1 | 153.94 / 153.94 | 14.40 / 14.40 | pass |
| 0.0771/0.0381 | 1 | 145.19 / 145.19 | 22.07 / 22.07 | pass |
| 0.0771/0.0576 | 1 | 137.40 / 137.40 | 28.47 / 28.47 | pass |
| 0.0771/0.0771 | 1 | 130.99 / 130.99 | 33.82 / 33.82 | pass |
| 0.0771/0.0966 | 1 | 125.71 / 125.71 | 38.63 / 38.63 | pass |
| 0.0771/0.174 | 1 | 110.33 / 110.33 | 54.17 / 54.17 | pass |
| 0.0966/0.0186 | 1 | 166.80 / 166.81 | 15.18 / 15.18 | pass |
| 0.0966/0.0381 | 1 | 158.10 / 158.10 | 22.95 / 22.95 | pass |
| 0.0966/0.0576 | 1 | 150.37 / 150.37 | 29.49 / 29.48 | pass |
| 0.0966/0.0771 | 1 | 143.93 / 143.93 | 34.82 / 34.82 | pass |
| 0.0966/0.0966 | 1 | 138.57 / 138.57 | 39.57 / 39.57 | pass |
| 0.0966/0.174 | 1 | 122.80 / 122.80 | 54.62 / 54.62 | pass |
| 0.1353/0.0186 | 1 | 192.14 / 192.14 | 17.36 / 17.36 | pass |
| 0.1353/0.0381 | 1 | 183.47 / 183.47 | 25.19 / 25.19 | pass |
| 0.1353/0.0576 | 1 | 175.83 / 175.83 | 31.86 / 31.86 | pass |
| 0.1353/0.0771 | 1 | 169.38 / 169.38 | 37.26 / 37.27 | pass |
| 0.1353/0.0966 | 1 | 163.93 / 163.93 | 41.95 / 41.95 | pass |
| 0.1353/0.174 | 1 | 147.74 / 147.74 | 56.64 / 56.64 | pass |
| 0.174/0.0186 | 1 | 215.71 / 215.71 | 18.73 / 18.73 | pass |
| 0.174/0.0381 | 1 | 207.09 / 207.09 | 26.45 / 26.45 | pass |
| 0.174/0.0576 | 1 | 199.51 / 199.51 | 33.07 / 33.07 | pass |
| 0.174/0.0771 | 1 | 193.10 / 193.10 | 38.48 / 38.48 | pass |
| 0.174/0.0966 | 1 | 187.56 / 187.56 | 43.16 / 43.16 | pass |
| 0.174/0.174 | 1 | 171.01 / 171.01 | 57.64 / 57.64 | pass |

## Timed paths

| path | edge | OpenSTA (ns) | ngspice (ns) | error (%) | verdict |
|---|---|---|---|---|---|
| r0->r1 | rise | 0.2138 | 0.2149 | -0.52 | pass |
| r0->r1 | fall | 0.1941 | 0.1944 | -0.12 | pass |
| r1->r2 | rise | 0.2138 | 0.2149 | -0.52 | pass |
| r1->r2 | fall | 0.1941 | 0.1944 | -0.12 | pass |
| 2 inverters from 0.0966 ns | rise | 0.0767 | 0.0715 | 7.25 | pass |
| 2 inverters from 0.0966 ns | fall | 0.0791 | 0.0752 | 5.11 | pass |
| 2 inverters from 0.174 ns | rise | 0.0981 | 0.0914 | 7.31 | pass |
| 2 inverters from 0.174 ns | fall | 0.0992 | 0.0943 | 5.19 | pass |
| 3 inverters from 0.0966 ns | rise | 0.1048 | 0.1012 | 3.55 | pass |
| 3 inverters from 0.0966 ns | fall | 0.1024 | 0.0988 | 3.65 | pass |
| 3 inverters from 0.174 ns | rise | 0.1271 | 0.1215 | 4.63 | pass |
| 3 inverters from 0.174 ns | fall | 0.1255 | 0.1197 | 4.86 | pass |
| 4 inverters from 0.0966 ns | rise | 0.1268 | 0.1244 | 1.97 | pass |
| 4 inverters from 0.0966 ns | fall | 0.1297 | 0.1284 | 0.99 | pass |
| 4 inverters from 0.174 ns | rise | 0.1501 | 0.1453 | 3.31 | pass |
| 4 inverters from 0.174 ns | fall | 0.1522 | 0.1488 | 2.31 | pass |
| 6 inverters from 0.0966 ns | rise | 0.1758 | 0.1771 | -0.75 | pass |
| 6 inverters from 0.0966 ns | fall | 0.1787 | 0.1812 | -1.38 | pass |
| 6 inverters from 0.174 ns | rise | 0.1991 | 0.1980 | 0.53 | pass |
| 6 inverters from 0.174 ns | fall | 0.2013 | 0.2016 | -0.15 | pass |
| 8 inverters from 0.0966 ns | rise | 0.2248 | 0.2299 | -2.23 | pass |
| 8 inverters from 0.0966 ns | fall | 0.2276 | 0.2339 | -2.69 | pass |
| 8 inverters from 0.174 ns | rise | 0.2481 | 0.2508 | -1.09 | pass |
| 8 inverters from 0.174 ns | fall | 0.2502 | 0.2543 | -1.61 | pass |
| Q into 8 inverters, the others open | rise | 0.4723 | 0.5022 | -5.95 | pass |
| Q into 8 inverters, the others open | fall | 0.4261 | 0.4438 | -4.01 | pass |
| Q into 8 inverters, the others loaded | rise | 0.4723 | 0.4863 | -2.88 | pass |
| Q into 8 inverters, the others loaded | fall | 0.4261 | 0.4317 | -1.30 | pass |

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
| arcs | 411 | 410 |
| contour | 1023 | 1020 |
| verify | 361 | 360 |
| library checks | 29 | 28 |
| off-grid checks | 126 | 125 |
| testbench | 208 | 207 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA. A stage whose every deck came from the job cache is marked cached.

The run took 699 s of wall time.
