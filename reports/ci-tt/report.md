# Amtail run ci-tt

This report was made by `amtail run --profile ci --corner tt --jobs 2` at commit 67ad0a0 on 2026-12-19, with ngspice-45 and the job cache on (0 of 77 contour decks reused). The library is `build/lib/tt/amtail_tt.lib`.

## Gates

| gate | figure | limit | verdict | note |
|---|---|---|---|---|
| contour sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | 0.772 ps | 2 ps | pass | over 29 unseen rays |
| contour sg13g2_dfrbp_1/D/c0/0.174_0.174 | 1.473 ps | 2 ps | pass | over 31 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | 0.299 ps | 2 ps | pass | over 31 unseen rays |
| contour sg13g2_dfrbp_1/D/c1/0.174_0.174 | 0.802 ps | 2 ps | pass | over 32 unseen rays |
| written pairs sg13g2_dfrbp_1 | 0.000 failed trials | 0 failed trials | pass | of 72 |
| kit median sg13g2_dfrbp_1/D | 6.904 % | 25 % | pass | over 48 independent values |
| delay grid sg13g2_dfrbp_1 | 0.000 misses | 0 misses | pass | after 2328 interval checks |
| delay grid sg13g2_inv_1 | 0.000 misses | 0 misses | pass | after 1292 interval checks |
| off-grid pairs sg13g2_dfrbp_1/D | 1.325 ps | 2 ps | pass | worst gap over 8 values; bound is 5% or 2 ps |
| interpolated pairs sg13g2_dfrbp_1/D | 1.000 failed trials | 0 failed trials | MISS, listed | of 12: sg13g2_dfrbp_1/D/c0/0.0186_0.0381 pair (10.004% push-out) |
| OpenSTA constraints sg13g2_dfrbp_1/D | 0.001 ps | 2 ps | pass | worst gap over 24 points |
| timed paths | -0.472 % | 10 % | pass | worst on r0->r1 rise |

## Contours

![sg13g2_dfrbp_1 D](contour_sg13g2_dfrbp_1_D.png)

Lines are the traced contours, crosses the crossings of the unseen verification rays and circles the written setup and hold pairs.

| arc | traced | S_ind (ps) | H_ind (ps) | knee S / H (ps) | written angle (deg) | written window over the knee's (ps) | written S / H (ps) | worst unseen-ray error (ps) | transients | converged points |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0186 | full | 116.29 | -48.77 | 140.08 / 0.73 | 53.44 | 0.00 | 140.08 / 0.73 | 0.772 | 380 | 30 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0576 | local | 98.09 | -39.24 |  | 53.44 |  | 125.09 / 14.59 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0966 | local | 81.45 | -33.07 |  | 53.44 |  | 111.94 / 25.47 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0186_0.174 | local | 56.60 | -24.94 |  | 53.44 |  | 92.91 / 41.44 |  | 59 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | local | 149.73 | -78.53 |  | 53.44 |  | 192.65 / -3.25 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | local | 131.45 | -68.77 |  | 53.44 |  | 177.53 / 10.78 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | local | 114.88 | -62.36 |  | 53.44 |  | 164.55 / 22.02 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | local | 90.20 | -54.00 |  | 53.44 |  | 145.59 / 38.10 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0186 | local | 181.91 | -105.17 |  | 53.44 |  | 245.96 / -1.40 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0576 | local | 163.71 | -95.25 |  | 53.44 |  | 230.78 / 12.60 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.0966 | local | 147.38 | -88.85 |  | 53.44 |  | 217.99 / 23.78 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c0/0.174_0.174 | full | 122.70 | -80.49 | 210.11 / 28.42 | 53.44 | 0.28 | 199.00 / 39.81 | 1.473 | 399 | 32 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0186 | full | 114.46 | -25.86 | 116.18 / 14.00 | 60.08 | 0.00 | 116.18 / 14.00 | 0.299 | 401 | 32 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0576 | local | 98.21 | -11.49 |  | 60.08 |  | 100.29 / 28.98 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0966 | local | 87.98 | 0.86 |  | 60.08 |  | 90.36 / 41.87 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0186_0.174 | local | 75.01 | 20.31 |  | 60.08 |  | 77.86 / 62.13 |  | 57 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | local | 144.46 | -59.53 |  | 60.08 |  | 166.22 / 15.13 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | local | 128.21 | -44.85 |  | 60.08 |  | 149.73 / 29.41 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | local | 117.98 | -32.11 |  | 60.08 |  | 137.98 / 39.50 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | local | 104.86 | -12.50 |  | 60.08 |  | 122.20 / 54.51 |  | 62 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0186 | local | 173.68 | -89.85 |  | 60.08 |  | 215.00 / 18.81 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0576 | local | 157.59 | -75.39 |  | 60.08 |  | 198.83 / 33.13 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.0966 | local | 147.20 | -62.66 |  | 60.08 |  | 186.92 / 43.22 |  | 63 | 5 |
| sg13g2_dfrbp_1/D/c1/0.174_0.174 | full | 133.61 | -42.97 | 189.90 / 35.05 | 60.08 | 3.18 | 170.36 / 57.77 | 0.802 | 403 | 33 |

![verification errors](contour_errors.png)

The worst contour error is 1.473 ps over 123 unseen rays (the limit is 2 ps).
The search spent 2808 transients on 227 converged points, 12.4 transients a point, references and anchors included.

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
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | setup_rising | fall_constraint | 149.73 | 143.03 | 4.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0186 | hold_rising | rise_constraint | -78.53 | -77.11 | 1.8 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | setup_rising | fall_constraint | 131.45 | 133.11 | 1.2 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0576 | hold_rising | rise_constraint | -68.77 | -72.94 | 5.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | setup_rising | fall_constraint | 114.88 | 123.19 | 6.7 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.0966 | hold_rising | rise_constraint | -62.36 | -68.77 | 9.3 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | setup_rising | fall_constraint | 90.20 | 103.50 | 12.9 |
| sg13g2_dfrbp_1/D/c0/0.0966_0.174 | hold_rising | rise_constraint | -54.00 | -60.49 | 10.7 |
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
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | setup_rising | rise_constraint | 144.46 | 137.44 | 5.1 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0186 | hold_rising | fall_constraint | -59.53 | -56.49 | 5.4 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | setup_rising | rise_constraint | 128.21 | 131.61 | 2.6 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0576 | hold_rising | fall_constraint | -44.85 | -48.62 | 7.8 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | setup_rising | rise_constraint | 117.98 | 125.78 | 6.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.0966 | hold_rising | fall_constraint | -32.11 | -40.75 | 21.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | setup_rising | rise_constraint | 104.86 | 114.21 | 8.2 |
| sg13g2_dfrbp_1/D/c1/0.0966_0.174 | hold_rising | fall_constraint | -12.50 | -25.13 | 50.2 |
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

| arc | timing type | direct (ps) | table (ps) | gap (ps) | verdict |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup_rising | 132.49 | 132.59 | 0.09 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold_rising | 7.77 | 7.66 | 0.11 | pass |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup_rising | 165.41 | 166.36 | 0.95 | pass |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold_rising | -2.59 | -1.26 | 1.33 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup_rising | 107.55 | 108.23 | 0.68 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold_rising | 21.76 | 21.49 | 0.27 | pass |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup_rising | 140.58 | 141.20 | 0.62 | pass |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold_rising | 13.73 | 14.56 | 0.83 | pass |

## Interpolated pairs between grid points

Each pair is read from the written tables at an off-grid check point and simulated, alone and with the other skew relaxed. It passes when the output captures within the criterion.

| arc | trial | S (ps) | H (ps) | delay (ps) | reference (ps) | verdict |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | pair | 132.59 | 7.66 | 240.17 | 218.33 | MISS |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | setup | 132.59 | 1063.50 | 221.77 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0186_0.0381 | hold | 1063.50 | 7.66 | 223.01 | 218.33 | pass |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | pair | 166.36 | -1.26 | 228.30 | 209.76 | pass |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | setup | 166.36 | 1096.00 | 212.39 | 209.76 | pass |
| sg13g2_dfrbp_1/D/c0/0.0576_0.0186 | hold | 1096.00 | -1.26 | 212.72 | 209.76 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | pair | 108.23 | 21.49 | 269.70 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | setup | 108.23 | 1063.50 | 267.25 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0186_0.0381 | hold | 1063.50 | 21.49 | 245.38 | 245.72 | pass |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | pair | 141.20 | 14.56 | 259.40 | 237.18 | pass |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | setup | 141.20 | 1096.00 | 250.82 | 237.18 | pass |
| sg13g2_dfrbp_1/D/c1/0.0576_0.0186 | hold | 1096.00 | 14.56 | 236.55 | 237.18 | pass |

## OpenSTA reading of the written constraints

| point | captured | setup direct / STA (ps) | hold direct / STA (ps) | verdict |
|---|---|---|---|---|
| 0.0186/0.0186 | 0 | 140.08 / 140.08 | 0.73 / 0.73 | pass |
| 0.0186/0.0576 | 0 | 125.09 / 125.09 | 14.59 / 14.59 | pass |
| 0.0186/0.0966 | 0 | 111.94 / 111.94 | 25.47 / 25.47 | pass |
| 0.0186/0.174 | 0 | 92.91 / 92.91 | 41.44 / 41.44 | pass |
| 0.0966/0.0186 | 0 | 192.65 / 192.65 | -3.25 / -3.25 | pass |
| 0.0966/0.0576 | 0 | 177.53 / 177.53 | 10.78 / 10.79 | pass |
| 0.0966/0.0966 | 0 | 164.55 / 164.55 | 22.02 / 22.02 | pass |
| 0.0966/0.174 | 0 | 145.59 / 145.59 | 38.10 / 38.10 | pass |
| 0.174/0.0186 | 0 | 245.96 / 245.96 | -1.40 / -1.40 | pass |
| 0.174/0.0576 | 0 | 230.78 / 230.78 | 12.60 / 12.60 | pass |
| 0.174/0.0966 | 0 | 217.99 / 217.99 | 23.78 / 23.78 | pass |
| 0.174/0.174 | 0 | 199.00 / 199.00 | 39.81 / 39.81 | pass |
| 0.0186/0.0186 | 1 | 116.18 / 116.18 | 14.00 / 14.00 | pass |
| 0.0186/0.0576 | 1 | 100.29 / 100.28 | 28.98 / 28.98 | pass |
| 0.0186/0.0966 | 1 | 90.36 / 90.36 | 41.87 / 41.87 | pass |
| 0.0186/0.174 | 1 | 77.86 / 77.86 | 62.13 / 62.13 | pass |
| 0.0966/0.0186 | 1 | 166.22 / 166.22 | 15.13 / 15.13 | pass |
| 0.0966/0.0576 | 1 | 149.73 / 149.73 | 29.41 / 29.41 | pass |
| 0.0966/0.0966 | 1 | 137.98 / 137.98 | 39.50 / 39.50 | pass |
| 0.0966/0.174 | 1 | 122.20 / 122.20 | 54.51 / 54.51 | pass |
| 0.174/0.0186 | 1 | 215.00 / 215.00 | 18.81 / 18.81 | pass |
| 0.174/0.0576 | 1 | 198.83 / 198.83 | 33.13 / 33.13 | pass |
| 0.174/0.0966 | 1 | 186.92 / 186.92 | 43.22 / 43.22 | pass |
| 0.174/0.174 | 1 | 170.36 / 170.36 | 57.77 / 57.77 | pass |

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
| kit_median_error_tt_constraints_pct | 73.53 |
| kit_median_error_tt_plain_pct | 2.82 |

The constraint median compares the written knee values with the kit's tables, whose setup and hold are defined differently, so it is a figure and not a gate.

## Cost

| stage | core-seconds |
|---|---|
| arcs | 327 |
| contour | 868 |
| verify | 534 |
| paths | 7 |

The run took 881 s of wall time.
