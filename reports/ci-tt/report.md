# Amtail run ci-tt

This report was made by `amtail run --profile ci --corner tt --jobs 2` at commit 027a43f on 2026-12-20, with ngspice-45 and the job cache on (0 of 122 contour decks reused). The library is `build/lib/tt/amtail_tt.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.772 ps | 2 ps | pass | over 29 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 1.473 ps | 2 ps | pass | over 32 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.299 ps | 2 ps | pass | over 31 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.802 ps | 2 ps | pass | over 32 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 120 |
| kit median sg13g2_dfrbp_1/D | 6.643 % | 25 % | pass | over 80 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.490 ps | 2 ps | pass | worst gap over 32 values, margin included; bound is 5% or 2 ps |
| margin budget sg13g2_dfrbp_1/D | 1.590 ps | 2 ps | pass | margin, bracket and worst passing-side bow |
| interpolated pairs sg13g2_dfrbp_1/D | 0.000 failed trials | 0 failed trials | pass | of 48 |
| failing-side bow sg13g2_dfrbp_1/D | 0.313 ps | 0.5 ps | pass | over 16 off-grid pairs, along each pair's own ray |
| margin cover sg13g2_dfrbp_1/D | 0.573 ps | 0.6 ps | pass | failing-side bow plus 0.26 ps of testbench spread against the written margin |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | worst gap over 40 points |
| timed paths | -0.472 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 116.29 | -48.77 | 140.08 / 0.73 | 53.44 | 0.84 | 140.44 / 1.21 | 0.772 | 380 | 30 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 98.09 | -39.24 |  | 53.44 |  | 125.45 / 15.07 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 81.45 | -33.07 |  | 53.44 |  | 112.30 / 25.95 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 56.60 | -24.94 |  | 53.44 |  | 93.27 / 41.92 |  | 59 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | local | 133.01 | -63.69 |  | 53.44 |  | 165.77 / -2.10 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | local | 114.73 | -54.00 |  | 53.44 |  | 150.70 / 11.91 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | local | 98.16 | -47.75 |  | 53.44 |  | 137.67 / 22.93 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | local | 73.32 | -39.55 |  | 53.44 |  | 118.64 / 38.98 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 149.73 | -78.53 |  | 53.44 |  | 193.00 / -2.77 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 131.45 | -68.77 |  | 53.44 |  | 177.89 / 11.27 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 114.88 | -62.36 |  | 53.44 |  | 164.91 / 22.50 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 90.20 | -54.00 |  | 53.44 |  | 145.94 / 38.58 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | local | 166.06 | -92.83 |  | 53.44 |  | 220.55 / -1.94 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | local | 147.85 | -82.91 |  | 53.44 |  | 205.37 / 12.06 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | local | 131.37 | -76.35 |  | 53.44 |  | 192.51 / 23.52 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | local | 106.68 | -67.83 |  | 53.44 |  | 173.51 / 39.69 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 181.91 | -105.17 |  | 53.44 |  | 246.32 / -0.92 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 163.71 | -95.25 |  | 53.44 |  | 231.14 / 13.08 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 147.38 | -88.85 |  | 53.44 |  | 218.35 / 24.26 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 122.70 | -80.49 | 208.21 / 30.33 | 53.44 | 1.20 | 199.39 / 40.34 | 1.473 | 408 | 33 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 114.46 | -25.86 | 116.18 / 14.00 | 60.08 | 0.82 | 116.48 / 14.52 | 0.299 | 401 | 32 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 98.21 | -11.49 |  | 60.08 |  | 100.58 / 29.50 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 87.98 | 0.86 |  | 60.08 |  | 90.66 / 42.39 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 75.01 | 20.31 |  | 60.08 |  | 78.16 / 62.65 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | local | 129.39 | -42.58 |  | 60.08 |  | 140.88 / 14.25 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | local | 113.14 | -28.21 |  | 60.08 |  | 124.27 / 28.02 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | local | 102.82 | -15.63 |  | 60.08 |  | 112.75 / 38.50 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | local | 89.86 | 3.82 |  | 60.08 |  | 98.23 / 55.24 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 144.46 | -59.53 |  | 60.08 |  | 166.51 / 15.65 |  | 60 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 128.21 | -44.85 |  | 60.08 |  | 150.03 / 29.93 |  | 59 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 117.98 | -32.11 |  | 60.08 |  | 138.28 / 40.02 |  | 58 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 104.86 | -12.50 |  | 60.08 |  | 122.50 / 55.03 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | local | 159.31 | -75.47 |  | 60.08 |  | 191.80 / 17.86 |  | 60 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | local | 143.14 | -60.71 |  | 60.08 |  | 175.51 / 32.42 |  | 60 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | local | 132.82 | -47.89 |  | 60.08 |  | 163.60 / 42.46 |  | 60 | 5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | local | 119.54 | -28.21 |  | 60.08 |  | 147.44 / 57.13 |  | 59 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 173.68 | -89.85 |  | 60.08 |  | 215.30 / 19.33 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 157.59 | -75.39 |  | 60.08 |  | 199.13 / 33.65 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 147.20 | -62.66 |  | 60.08 |  | 187.21 / 43.74 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 133.61 | -42.97 | 189.98 / 35.01 | 60.08 | 3.95 | 170.66 / 58.29 | 0.802 | 398 | 33 |

![verification errors](contour_errors.png)

The worst contour error is 1.473 ps over 124 unseen rays (the limit is 2 ps).
The search spent 3658 transients on 308 converged points, 11.9 transients a point, references and anchors included.

## Independent setup and hold against the kit

| arc | timing type | table | ours (ps) | kit (ps) | error (%) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | setup_rising | fall_constraint | 116.29 | 114.92 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | hold_rising | rise_constraint | -48.77 | -56.24 | 13.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | setup_rising | fall_constraint | 98.09 | 104.96 | 6.5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | hold_rising | rise_constraint | -39.24 | -52.05 | 24.6 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | setup_rising | fall_constraint | 81.45 | 95.00 | 14.3 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | hold_rising | rise_constraint | -33.07 | -47.86 | 30.9 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | setup_rising | fall_constraint | 56.60 | 75.23 | 24.8 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | hold_rising | rise_constraint | -24.94 | -39.54 | 36.9 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | fall_constraint | 133.01 | 128.98 | 3.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | rise_constraint | -63.69 | -66.68 | 4.5 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | setup_rising | fall_constraint | 114.73 | 119.03 | 3.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0576 | hold_rising | rise_constraint | -54.00 | -62.49 | 13.6 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | setup_rising | fall_constraint | 98.16 | 109.09 | 10.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0966 | hold_rising | rise_constraint | -47.75 | -58.31 | 18.1 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | setup_rising | fall_constraint | 73.32 | 89.36 | 18.0 |
| sg13g2_dfrbp_1/D/c0/0.0576_0.174 | hold_rising | rise_constraint | -39.55 | -50.01 | 20.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 149.73 | 143.03 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -78.53 | -77.11 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 131.45 | 133.11 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -68.77 | -72.94 | 5.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 114.88 | 123.19 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -62.36 | -68.77 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 90.20 | 103.50 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -54.00 | -60.49 | 10.7 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | setup_rising | fall_constraint | 166.06 | 156.97 | 5.8 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0186 | hold_rising | rise_constraint | -92.83 | -87.47 | 6.1 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | setup_rising | fall_constraint | 147.85 | 147.07 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0576 | hold_rising | rise_constraint | -82.91 | -83.30 | 0.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | setup_rising | fall_constraint | 131.37 | 137.17 | 4.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.0966 | hold_rising | rise_constraint | -76.35 | -79.14 | 3.5 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | setup_rising | fall_constraint | 106.68 | 117.53 | 9.2 |
| sg13g2_dfrbp_1/D/c0/0.1353_0.174 | hold_rising | rise_constraint | -67.83 | -70.88 | 4.3 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | setup_rising | fall_constraint | 181.91 | 170.91 | 6.4 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | hold_rising | rise_constraint | -105.17 | -97.82 | 7.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | setup_rising | fall_constraint | 163.71 | 161.04 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | hold_rising | rise_constraint | -95.25 | -93.67 | 1.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | setup_rising | fall_constraint | 147.38 | 151.16 | 2.5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | hold_rising | rise_constraint | -88.85 | -89.52 | 0.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | setup_rising | fall_constraint | 122.70 | 131.56 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | hold_rising | rise_constraint | -80.49 | -81.27 | 1.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | setup_rising | rise_constraint | 114.46 | 112.48 | 1.8 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | hold_rising | fall_constraint | -25.86 | -31.79 | 18.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | setup_rising | rise_constraint | 98.21 | 106.81 | 8.1 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | hold_rising | fall_constraint | -11.49 | -23.84 | 51.8 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | setup_rising | rise_constraint | 87.98 | 101.15 | 13.0 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | hold_rising | fall_constraint | 0.86 | -15.89 | 83.7 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | setup_rising | rise_constraint | 75.01 | 89.91 | 16.6 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | hold_rising | fall_constraint | 20.31 | -0.12 | 102.2 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | rise_constraint | 129.39 | 124.96 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | fall_constraint | -42.58 | -44.14 | 3.5 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | setup_rising | rise_constraint | 113.14 | 119.21 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0576 | hold_rising | fall_constraint | -28.21 | -36.23 | 22.1 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | setup_rising | rise_constraint | 102.82 | 113.47 | 9.4 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0966 | hold_rising | fall_constraint | -15.63 | -28.32 | 44.8 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | setup_rising | rise_constraint | 89.86 | 102.06 | 12.0 |
| sg13g2_dfrbp_1/D/c1/0.0576_0.174 | hold_rising | fall_constraint | 3.82 | -12.63 | 82.3 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 144.46 | 137.44 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -59.53 | -56.49 | 5.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 128.21 | 131.61 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -44.85 | -48.62 | 7.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 117.98 | 125.78 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -32.11 | -40.75 | 21.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 104.86 | 114.21 | 8.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -12.50 | -25.13 | 50.2 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | setup_rising | rise_constraint | 159.31 | 149.83 | 6.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0186 | hold_rising | fall_constraint | -75.47 | -68.75 | 9.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | setup_rising | rise_constraint | 143.14 | 143.92 | 0.5 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0576 | hold_rising | fall_constraint | -60.71 | -60.92 | 0.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | setup_rising | rise_constraint | 132.82 | 138.00 | 3.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.0966 | hold_rising | fall_constraint | -47.89 | -53.08 | 9.8 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | setup_rising | rise_constraint | 119.54 | 126.26 | 5.3 |
| sg13g2_dfrbp_1/D/c1/0.1353_0.174 | hold_rising | fall_constraint | -28.21 | -37.54 | 24.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | setup_rising | rise_constraint | 173.68 | 162.22 | 7.1 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | hold_rising | fall_constraint | -89.85 | -81.01 | 10.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | setup_rising | rise_constraint | 157.59 | 156.22 | 0.9 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | hold_rising | fall_constraint | -75.39 | -73.21 | 3.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | setup_rising | rise_constraint | 147.20 | 150.22 | 2.0 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | hold_rising | fall_constraint | -62.66 | -65.42 | 4.2 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | setup_rising | rise_constraint | 133.61 | 138.32 | 3.4 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | hold_rising | fall_constraint | -42.97 | -49.95 | 14.0 |

The error is divided by the kit value or 20 ps, whichever is larger in size.

## Written pairs between grid points

The written pair of every grid point lies 0.6 ps beyond the contour along its ray. At each off-grid check point the written tables are compared with the contour pair found there directly, so the margin counts against the bound. The contour-pair column interpolates the grid's pairs without the margin, and its gap is the bow of the table between grid points.

| arc | timing type | direct pair (ps) | written table (ps) | gap (ps) | contour-pair table (ps) | bow (ps) |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | 132.49 | 132.94 | +0.45 | 132.58 | +0.09 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | 7.77 | 8.14 | +0.37 | 7.66 | -0.11 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup_rising | 144.76 | 145.59 | +0.83 | 145.23 | +0.47 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold_rising | 5.69 | 6.52 | +0.83 | 6.04 | +0.35 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup_rising | 157.01 | 157.79 | +0.78 | 157.43 | +0.43 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold_rising | 16.94 | 17.15 | +0.22 | 16.67 | -0.27 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup_rising | 161.01 | 162.25 | +1.24 | 161.89 | +0.89 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold_rising | 28.61 | 28.61 | +0.00 | 28.13 | -0.48 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup_rising | 159.96 | 161.00 | +1.04 | 160.64 | +0.68 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold_rising | 34.33 | 34.48 | +0.15 | 34.00 | -0.34 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup_rising | 187.28 | 187.68 | +0.40 | 187.32 | +0.04 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold_rising | 23.20 | 23.65 | +0.45 | 23.16 | -0.04 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup_rising | 211.29 | 211.74 | +0.45 | 211.39 | +0.10 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold_rising | 18.26 | 18.23 | -0.03 | 17.74 | -0.51 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup_rising | 194.94 | 195.84 | +0.90 | 195.48 | +0.54 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold_rising | 32.16 | 31.95 | -0.21 | 31.47 | -0.69 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | 107.55 | 108.53 | +0.98 | 108.23 | +0.68 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | 21.76 | 22.01 | +0.25 | 21.49 | -0.27 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup_rising | 119.06 | 120.55 | +1.49 | 120.26 | +1.19 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold_rising | 20.72 | 21.57 | +0.85 | 21.05 | +0.33 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup_rising | 130.45 | 131.33 | +0.89 | 131.03 | +0.59 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold_rising | 33.69 | 34.12 | +0.43 | 33.60 | -0.09 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup_rising | 135.36 | 136.42 | +1.06 | 136.12 | +0.76 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold_rising | 45.99 | 45.93 | -0.06 | 45.41 | -0.58 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup_rising | 134.93 | 135.77 | +0.84 | 135.47 | +0.54 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold_rising | 51.55 | 51.62 | +0.07 | 51.10 | -0.45 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup_rising | 158.89 | 159.19 | +0.30 | 158.89 | -0.00 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold_rising | 41.92 | 42.33 | +0.41 | 41.81 | -0.11 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup_rising | 180.71 | 181.27 | +0.56 | 180.97 | +0.26 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold_rising | 38.02 | 38.06 | +0.05 | 37.54 | -0.47 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup_rising | 166.27 | 167.14 | +0.87 | 166.84 | +0.57 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold_rising | 50.61 | 50.40 | -0.22 | 49.88 | -0.74 |

## Bow of the contour between grid points

The contour-pair table is read at each off-grid check point, and a ray from that point's own anchor through the pair is bisected on the kit netlist. A negative bow means the table lies inside the contour, on the failing side.

| arc | angle (deg) | table pair S / H (ps) | crossing S / H (ps) | bow (ps) |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | 53.37 | 132.58 / 7.66 | 132.62 / 7.71 | -0.063 |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | 53.36 | 145.23 / 6.04 | 144.86 / 5.54 | +0.625 |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | 53.25 | 157.43 / 16.67 | 157.36 / 16.57 | +0.125 |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | 53.11 | 161.89 / 28.13 | 161.74 / 27.93 | +0.250 |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | 53.20 | 160.64 / 34.00 | 160.49 / 33.80 | +0.250 |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | 53.42 | 187.32 / 23.16 | 187.28 / 23.11 | +0.062 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | 53.32 | 211.39 / 17.74 | 211.57 / 18.00 | -0.313 |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | 53.19 | 195.48 / 31.47 | 195.52 / 31.52 | -0.062 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | 59.68 | 108.23 / 21.49 | 108.08 / 21.22 | +0.312 |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | 59.64 | 120.26 / 21.05 | 119.62 / 19.97 | +1.250 |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | 59.84 | 131.03 / 33.60 | 130.78 / 33.17 | +0.500 |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | 59.69 | 136.12 / 45.41 | 135.99 / 45.20 | +0.250 |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | 59.80 | 135.47 / 51.10 | 135.38 / 50.94 | +0.188 |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | 60.06 | 158.89 / 41.81 | 158.95 / 41.92 | -0.125 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | 59.92 | 180.97 / 37.54 | 181.04 / 37.65 | -0.125 |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | 59.78 | 166.84 / 49.88 | 166.84 / 49.88 | -0.000 |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | pair | 132.94 | 8.14 | 239.19 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup | 132.94 | 1063.50 | 221.72 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold | 1063.50 | 8.14 | 222.94 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | pair | 145.59 | 6.52 | 238.20 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | setup | 145.59 | 1063.50 | 221.17 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0381_0.0381 | hold | 1063.50 | 6.52 | 222.19 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | pair | 157.79 | 17.15 | 257.39 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | setup | 157.79 | 1128.50 | 236.98 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.0771_0.0771 | hold | 1128.50 | 17.15 | 238.51 | 235.38 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | pair | 162.25 | 28.61 | 277.19 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | setup | 162.25 | 1208.67 | 254.85 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1027_0.1252 | hold | 1208.67 | 28.61 | 256.87 | 254.06 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | pair | 161.00 | 34.48 | 287.00 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | setup | 161.00 | 1254.00 | 263.73 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.1103_0.1524 | hold | 1254.00 | 34.48 | 265.84 | 263.18 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | pair | 187.68 | 23.65 | 266.78 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | setup | 187.68 | 1215.00 | 244.83 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.129_0.098 | hold | 1215.00 | 23.65 | 246.44 | 243.92 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | pair | 211.74 | 18.23 | 258.22 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | setup | 211.74 | 1257.50 | 236.41 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.0771 | hold | 1257.50 | 18.23 | 237.69 | 235.37 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | pair | 195.84 | 31.95 | 281.74 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | setup | 195.84 | 1257.50 | 258.05 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c0/0.1545_0.1353 | hold | 1257.50 | 31.95 | 259.88 | 257.55 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | pair | 108.53 | 22.01 | 268.77 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup | 108.53 | 1063.50 | 266.94 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold | 1063.50 | 22.01 | 245.31 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | pair | 120.55 | 21.57 | 267.80 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | setup | 120.55 | 1063.50 | 262.80 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0381_0.0381 | hold | 1063.50 | 21.57 | 245.04 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | pair | 131.33 | 34.12 | 287.11 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | setup | 131.33 | 1128.50 | 274.16 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.0771_0.0771 | hold | 1128.50 | 34.12 | 262.17 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | pair | 136.42 | 45.93 | 307.75 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | setup | 136.42 | 1208.67 | 290.28 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1027_0.1252 | hold | 1208.67 | 45.93 | 281.12 | 281.26 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | pair | 135.77 | 51.62 | 318.04 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | setup | 135.77 | 1254.00 | 299.10 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.1103_0.1524 | hold | 1254.00 | 51.62 | 290.54 | 290.51 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | pair | 159.19 | 42.33 | 297.27 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | setup | 159.19 | 1215.00 | 277.75 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.129_0.098 | hold | 1215.00 | 42.33 | 270.84 | 271.12 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | pair | 181.27 | 38.06 | 288.07 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | setup | 181.27 | 1257.50 | 267.61 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.0771 | hold | 1257.50 | 38.06 | 262.39 | 262.63 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | pair | 167.14 | 50.40 | 312.11 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | setup | 167.14 | 1257.50 | 290.02 | 284.78 | pass |
| sg13g2_dfrbp_1/D/c1/0.1545_0.1353 | hold | 1257.50 | 50.40 | 284.72 | 284.78 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 140.44 / 140.44 | 1.21 / 1.21 | pass |
| 0.0186/0.0576 | 0 | 125.45 / 125.45 | 15.07 / 15.07 | pass |
| 0.0186/0.0966 | 0 | 112.30 / 112.30 | 25.95 / 25.95 | pass |
| 0.0186/0.174 | 0 | 93.27 / 93.27 | 41.92 / 41.92 | pass |
| 0.0576/0.0186 | 0 | 165.77 / 165.77 | -2.10 / -2.10 | pass |
| 0.0576/0.0576 | 0 | 150.70 / 150.70 | 11.91 / 11.91 | pass |
| 0.0576/0.0966 | 0 | 137.67 / 137.67 | 22.93 / 22.93 | pass |
| 0.0576/0.174 | 0 | 118.64 / 118.64 | 38.98 / 38.98 | pass |
| 0.0966/0.0186 | 0 | 193.00 / 193.00 | -2.77 / -2.77 | pass |
| 0.0966/0.0576 | 0 | 177.89 / 177.89 | 11.27 / 11.27 | pass |
| 0.0966/0.0966 | 0 | 164.91 / 164.91 | 22.50 / 22.50 | pass |
| 0.0966/0.174 | 0 | 145.94 / 145.94 | 38.58 / 38.58 | pass |
| 0.1353/0.0186 | 0 | 220.55 / 220.55 | -1.94 / -1.94 | pass |
| 0.1353/0.0576 | 0 | 205.37 / 205.37 | 12.06 / 12.06 | pass |
| 0.1353/0.0966 | 0 | 192.51 / 192.51 | 23.52 / 23.52 | pass |
| 0.1353/0.174 | 0 | 173.51 / 173.50 | 39.69 / 39.69 | pass |
| 0.174/0.0186 | 0 | 246.32 / 246.32 | -0.92 / -0.92 | pass |
| 0.174/0.0576 | 0 | 231.14 / 231.14 | 13.08 / 13.08 | pass |
| 0.174/0.0966 | 0 | 218.35 / 218.35 | 24.26 / 24.26 | pass |
| 0.174/0.174 | 0 | 199.39 / 199.39 | 40.34 / 40.34 | pass |
| 0.0186/0.0186 | 1 | 116.48 / 116.48 | 14.52 / 14.52 | pass |
| 0.0186/0.0576 | 1 | 100.58 / 100.58 | 29.50 / 29.50 | pass |
| 0.0186/0.0966 | 1 | 90.66 / 90.66 | 42.39 / 42.39 | pass |
| 0.0186/0.174 | 1 | 78.16 / 78.16 | 62.65 / 62.65 | pass |
| 0.0576/0.0186 | 1 | 140.88 / 140.88 | 14.25 / 14.25 | pass |
| 0.0576/0.0576 | 1 | 124.27 / 124.27 | 28.02 / 28.02 | pass |
| 0.0576/0.0966 | 1 | 112.75 / 112.75 | 38.50 / 38.50 | pass |
| 0.0576/0.174 | 1 | 98.23 / 98.23 | 55.24 / 55.24 | pass |
| 0.0966/0.0186 | 1 | 166.51 / 166.51 | 15.65 / 15.65 | pass |
| 0.0966/0.0576 | 1 | 150.03 / 150.03 | 29.93 / 29.93 | pass |
| 0.0966/0.0966 | 1 | 138.28 / 138.28 | 40.02 / 40.02 | pass |
| 0.0966/0.174 | 1 | 122.50 / 122.50 | 55.03 / 55.03 | pass |
| 0.1353/0.0186 | 1 | 191.80 / 191.80 | 17.86 / 17.86 | pass |
| 0.1353/0.0576 | 1 | 175.51 / 175.51 | 32.42 / 32.42 | pass |
| 0.1353/0.0966 | 1 | 163.60 / 163.60 | 42.46 / 42.46 | pass |
| 0.1353/0.174 | 1 | 147.44 / 147.44 | 57.13 / 57.13 | pass |
| 0.174/0.0186 | 1 | 215.30 / 215.30 | 19.33 / 19.33 | pass |
| 0.174/0.0576 | 1 | 199.13 / 199.12 | 33.65 / 33.65 | pass |
| 0.174/0.0966 | 1 | 187.21 / 187.22 | 43.74 / 43.74 | pass |
| 0.174/0.174 | 1 | 170.66 / 170.66 | 58.29 / 58.29 | pass |

## Timed paths

| path | edge | OpenSTA (ns) | ngspice (ns) | error (%) | verdict |
|---|---|---|---|---|---|
| r0->r1 | rise | 0.2139 | 0.2149 | -0.47 | pass |
| r0->r1 | fall | 0.1942 | 0.1944 | -0.09 | pass |
| r1->r2 | rise | 0.2139 | 0.2149 | -0.47 | pass |
| r1->r2 | fall | 0.1942 | 0.1944 | -0.09 | pass |

## Sign-off

`signoff run signoff/amtail.toml` ended with OPEN on this build.

| figure | value |
|---|---|
| kit_median_error_tt_constraints_pct | 73.99 |
| kit_median_error_tt_plain_pct | 2.82 |

The constraint median compares the written joint values with the kit's tables, whose setup and hold are defined differently, so it is a figure and not a gate.

## Cost

| stage | wall seconds (summed over jobs) | ngspice CPU seconds |
|---|---|---|
| arcs | 237 | 237 |
| contour | 1170 | 1169 |
| verify | 455 | 455 |
| library checks | 72 | 71 |

The wall column adds up the elapsed time of every job of a stage, and the CPU column holds the user and system time of the stage's ngspice processes alone, without Yosys and OpenSTA.

The run took 1008 s of wall time.
