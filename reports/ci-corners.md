# Amtail ci profile across its corners

Made by `amtail publish --profile ci` from the runs of commit 11467e6; each corner's own report lies beside this file.

## The fastest grid point

| corner | pin | captured | reference delay (ps) | S_ind (ps) | H_ind (ps) | written S / H (ps) | written angle (deg) |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1/D | 1 | 237.18 | 114.44 | -25.83 | 116.62 / 14.13 | 59.88 |
| tt | sg13g2_dfrbp_1/D | 0 | 209.76 | 116.30 | -48.78 | 141.50 / 0.09 | 52.74 |
| ss | sg13g2_dfrbp_1/D | 1 | 387.50 | 186.56 | -29.27 | 192.49 / 32.67 | 63.45 |
| ss | sg13g2_dfrbp_1/D | 0 | 352.19 | 181.06 | -74.14 | 226.41 / 8.41 | 54.27 |
| ff | sg13g2_dfrbp_1/D | 1 | 156.23 | 75.34 | -16.90 | 77.87 / 11.70 | 56.25 |
| ff | sg13g2_dfrbp_1/D | 0 | 142.70 | 69.43 | -35.07 | 89.26 / 0.02 | 50.62 |

## Gates and cost

| corner | worst contour error (ps) | kit median (%) | off-grid gap nearest its bound / bound (ps) | measured spread (ps) | transients a point | converged points | ngspice CPU s: arcs / contour / verify / off-grid checks / testbench / library checks | wall s since the run began | gates missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.288 | 6.75 | 1.612 / 2 | 0.264 | 5.00 | 674 | 410 / 1020 / 360 / 125 / 207 / 28 | 699 | none |
| ss | 0.336 | 12.29 | 1.460 / 2 | 0.335 | 5.19 | 141 | 57 / 228 / 137 / 25 / 188 / 27 | 484 | none |
| ff | 0.287 | 5.51 | 1.339 / 2 | 0.196 | 5.16 | 102 | 55 / 122 / 70 / 9 / 151 / 28 | 392 | none |

## Transients a point by source of prediction

| source | tt: transients / points | ss: transients / points | ff: transients / points |
|---|---|---|---|
| overhead | 262 / 0 | 48 / 0 | 34 / 0 |
| cold | 212 / 24 = 8.8 | 52 / 6 = 8.7 |  |
| chord | 626 / 144 = 4.3 | 311 / 70 = 4.4 | 186 / 44 = 4.2 |
| chain | 848 / 202 = 4.2 | 128 / 26 = 4.9 | 151 / 28 = 5.4 |
| asymptote | 23 / 4 = 5.8 | 16 / 3 = 5.3 |  |
| grid | 476 / 100 = 4.8 | 18 / 4 = 4.5 |  |
| grid_axis | 925 / 200 = 4.6 | 36 / 8 = 4.5 |  |
| corner |  | 24 / 6 = 4.0 | 35 / 8 = 4.4 |
| corner_axis |  | 59 / 12 = 4.9 | 79 / 16 = 4.9 |
| scaled |  | 17 / 2 = 8.5 | 14 / 2 = 7.0 |
| scaled_axis |  | 23 / 4 = 5.8 | 27 / 4 = 6.8 |

Transients a point count every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The wall time of each corner counts from the start of the run, so the last corner's figure is the run's whole flow time. A stage whose every deck came from the job cache is marked cached rather than given its CPU seconds.
