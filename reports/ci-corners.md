# Amtail ci profile across its corners

Made by `amtail publish --profile ci` from the runs of commit f0a4b2c; each corner's own report lies beside this file.

## The fastest grid point

| corner | pin | captured | reference delay (ps) | S_ind (ps) | H_ind (ps) | written S / H (ps) | written angle (deg) |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1/D | 1 | 237.18 | 114.41 | -25.87 | 116.62 / 13.96 | 59.83 |
| tt | sg13g2_dfrbp_1/D | 0 | 209.76 | 116.30 | -48.80 | 142.56 / -1.15 | 52.02 |
| ss | sg13g2_dfrbp_1/D | 1 | 370.10 | 197.64 | -36.10 | 197.95 / 19.95 | 64.69 |
| ss | sg13g2_dfrbp_1/D | 0 | 334.79 | 190.26 | -77.70 | 229.23 / -2.01 | 54.71 |
| ff | sg13g2_dfrbp_1/D | 1 | 156.23 | 75.27 | -16.94 | 77.87 / 11.78 | 56.25 |
| ff | sg13g2_dfrbp_1/D | 0 | 142.70 | 69.43 | -35.10 | 88.71 / 0.81 | 51.12 |

## Gates and cost

| corner | worst contour error (ps) | kit median (%) | worst fixed-skew gap (ps) | measured spread (ps) | transients a point | converged points | ngspice CPU s: arcs / contour / verify / off-grid checks / testbench / library checks | wall s since the run began | gates missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.296 | 6.56 | 1.381 | 0.053 | 6.90 | 535 | 531 / 2347 / 1215 / 204 / 75 / 12 | 2279 | none |
| ss | 0.567 | 7.92 | 1.664 | 0.060 | 6.86 | 561 | 538 / 2726 / 1650 / 245 / 59 / 11 | 5005 | none |
| ff | 0.472 | 8.95 | 1.463 | 0.025 | 7.43 | 520 | 493 / 2117 / 1020 / 213 / 58 / 11 | 7071 | none |

## Transients a point by source of prediction

| source | tt: transients / points | ss: transients / points | ff: transients / points |
|---|---|---|---|
| overhead | 202 / 0 | 200 / 0 | 196 / 0 |
| cold | 250 / 24 = 10.4 |  |  |
| chord | 694 / 135 = 5.1 | 800 / 158 = 5.1 | 641 / 121 = 5.3 |
| chain | 781 / 150 = 5.2 | 907 / 168 = 5.4 | 964 / 168 = 5.7 |
| asymptote | 27 / 4 = 6.8 | 42 / 7 = 6.0 | 21 / 3 = 7.0 |
| grid | 1738 / 222 = 7.8 |  |  |
| corner |  | 1901 / 228 = 8.3 | 2044 / 228 = 9.0 |

The wall time of each corner counts from the start of the run, so the last corner's figure is the run's whole flow time.
