# Amtail ci profile across its corners

Made by `amtail publish --profile ci` from the runs of commit 6df51ff; each corner's own report lies beside this file.

## The fastest grid point

| corner | pin | captured | reference delay (ps) | S_ind (ps) | H_ind (ps) | written S / H (ps) | written angle (deg) |
|---|---|---|---|---|---|---|---|
| tt | sg13g2_dfrbp_1/D | 1 | 237.18 | 114.41 | -25.87 | 116.85 / 14.35 | 59.83 |
| tt | sg13g2_dfrbp_1/D | 0 | 209.76 | 116.30 | -48.80 | 142.75 / -0.90 | 52.02 |
| ss | sg13g2_dfrbp_1/D | 1 | 370.10 | 197.64 | -36.10 | 198.23 / 20.54 | 64.69 |
| ss | sg13g2_dfrbp_1/D | 0 | 334.79 | 190.26 | -77.70 | 229.47 / -1.67 | 54.71 |
| ff | sg13g2_dfrbp_1/D | 1 | 156.23 | 75.27 | -16.94 | 77.98 / 11.94 | 56.25 |
| ff | sg13g2_dfrbp_1/D | 0 | 142.70 | 69.43 | -35.10 | 88.83 / 0.96 | 51.12 |

## Gates and cost

| corner | worst contour error (ps) | kit median (%) | transients a point | converged points | ngspice CPU s: arcs / contour / verify / library checks | wall s since the run began | gates missed |
|---|---|---|---|---|---|---|---|
| tt | 0.444 | 6.67 | 7.05 | 414 | 180 / 606 / 332 / 47 | 618 | none |
| ss | 0.735 | 7.93 | 6.95 | 414 | 185 / 649 / 358 / 47 | 1275 | none |
| ff | 0.472 | 8.60 | 7.38 | 403 | 182 / 533 / 258 / 41 | 1813 | none |

## Transients a point by source of prediction

| source | tt: transients / points | ss: transients / points | ff: transients / points |
|---|---|---|---|
| overhead | 158 / 0 | 150 / 0 | 154 / 0 |
| cold | 250 / 24 = 10.4 |  |  |
| chord | 591 / 114 = 5.2 | 583 / 111 = 5.3 | 558 / 104 = 5.4 |
| chain | 591 / 110 = 5.4 | 694 / 128 = 5.4 | 738 / 128 = 5.8 |
| asymptote | 27 / 4 = 6.8 | 41 / 7 = 5.9 | 21 / 3 = 7.0 |
| grid | 1302 / 162 = 8.0 |  |  |
| corner |  | 1410 / 168 = 8.4 | 1502 / 168 = 8.9 |

The wall time of each corner counts from the start of the run, so the last corner's figure is the run's whole flow time.
