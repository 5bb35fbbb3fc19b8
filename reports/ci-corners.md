# Amtail ci profile across its corners

Made by `amtail publish --profile ci` from the runs of commit 64b7fb2; each corner's own report lies beside this file.

## The fastest grid point

| corner | pin | captured | reference delay (ps) | S_ind (ps) | H_ind (ps) | written S / H (ps) | written angle (deg) |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1/D | 1 | 237.18 | 114.44 | -25.83 | 116.55 / 14.00 | 59.88 |
| tt | sg13g2_dfrbp_1/D | 0 | 209.76 | 116.30 | -48.78 | 141.44 / 0.00 | 52.74 |
| ss | sg13g2_dfrbp_1/D | 1 | 370.10 | 197.67 | -36.09 | 197.95 / 19.95 | 64.69 |
| ss | sg13g2_dfrbp_1/D | 0 | 334.79 | 190.26 | -77.68 | 229.11 / -1.84 | 54.78 |
| ff | sg13g2_dfrbp_1/D | 1 | 156.23 | 75.34 | -16.90 | 77.91 / 11.77 | 56.25 |
| ff | sg13g2_dfrbp_1/D | 0 | 142.70 | 69.43 | -35.07 | 89.33 / 0.11 | 50.62 |

## Gates and cost

| corner | worst contour error (ps) | kit median (%) | off-grid gap nearest its bound / bound (ps) | measured spread (ps) | transients a point | converged points | ngspice CPU s: arcs / contour / verify / off-grid checks / testbench / library checks | wall s since the run began | gates missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.292 | 6.57 | 1.404 / 2 | 0.010 | 5.10 | 544 | 0 / 0 / 0 / 0 / 0 / 16 | 27 | none |
| ss | 0.562 | 7.92 | 1.626 / 2.871 | 0.107 | 5.04 | 563 | 0 / 0 / 0 / 0 / 0 / 12 | 48 | none |
| ff | 0.289 | 8.92 | 1.499 / 2 | 0.004 | 5.07 | 520 | 0 / 0 / 0 / 0 / 0 / 8 | 66 | none |

## Transients a point by source of prediction

| source | tt: transients / points | ss: transients / points | ff: transients / points |
|---|---|---|---|
| overhead | 210 / 0 | 200 / 0 | 192 / 0 |
| cold | 212 / 24 = 8.8 | 44 / 5 = 8.8 | 46 / 5 = 9.2 |
| chord | 626 / 144 = 4.3 | 720 / 160 = 4.5 | 519 / 120 = 4.3 |
| chain | 640 / 150 = 4.3 | 778 / 163 = 4.8 | 709 / 163 = 4.3 |
| asymptote | 23 / 4 = 5.8 | 37 / 7 = 5.3 | 25 / 4 = 6.2 |
| grid | 357 / 74 = 4.8 |  |  |
| grid_axis | 708 / 148 = 4.8 |  |  |
| corner |  | 316 / 74 = 4.3 | 384 / 74 = 5.2 |
| corner_axis |  | 701 / 148 = 4.7 | 718 / 148 = 4.9 |
| scaled |  | 17 / 2 = 8.5 | 14 / 2 = 7.0 |
| scaled_axis |  | 22 / 4 = 5.5 | 27 / 4 = 6.8 |

Transients a point count every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials. The wall time of each corner counts from the start of the run, so the last corner's figure is the run's whole flow time.
