# Contour search compared: ci-tt

This report was made by `amtail compare --profile ci --corner tt --jobs 8` at commit fe3a228 on 2026-12-20, with ngspice-45. One run traced every grid and off-grid contour of the profile once with each search, from the same spec and with the job cache off. The full contours were then bisected along unseen rays, as in a run, and every written pair was simulated.

- `halving`: every warm bracket starts warm_bracket_ps either side of the nearest earlier value (the contour's own rays, else the earlier grid point), and every split is the midpoint. This is the search that CI ran before the predicted one.
- `predicted`: brackets by source of prediction, and the split from the two ends' push-out where they straddle the limit (see the README).

| search | search transients | converged points | transients a point | worst unseen-ray error (ps) | unseen rays | ngspice CPU seconds of the search |
|---|---|---|---|---|---|---|
| predicted | 2919 | 414 | 7.05 | 0.444 | 150 | 617 |
| halving | 4884 | 416 | 11.74 | 0.431 | 152 | 975 |

Transients a point, halving over predicted: 1.67.

## Agreement

The largest gaps over the 56 contours traced by both:

| value | largest gap | contours |
|---|---|---|
| S_ind (ps) | 0.074 | 56 |
| H_ind (ps) | 0.077 | 56 |
| written angle (deg) | 1.422 | 56 |
| written S (ps) | 3.685 | 56 |
| written H (ps) | 3.858 | 56 |

Each value is a converged bracket of at most 0.1 ps, so the independent values of two searches may differ by up to twice that. The knee angle comes from a parabola through traced points, so it moves with them, and every written pair of the table moves along with it.

## predicted: transients by source of prediction

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 158 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 250 | 24 | 10.4 | 111.16 | 256.61 |
| chord | chord of two traced rays of the same contour | 591 | 114 | 5.2 | 0.54 | 29.45 |
| chain | traced neighbour in the same deck plus the earlier contour's step | 591 | 110 | 5.4 | 0.41 | 50.54 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 27 | 4 | 6.8 | 1.41 | 2.75 |
| grid | earlier grid points (extrapolated in the predicted search) | 1302 | 162 | 8.0 | 2.21 | 18.87 |
| all |  | 2919 | 414 | 7.1 |  |  |

## halving: transients by source of prediction

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 160 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 476 | 33 | 14.4 | 111.20 | 510.49 |
| chord | chord of two traced rays of the same contour | 1292 | 116 | 11.1 | 1.41 | 58.91 |
| grid | earlier grid points (extrapolated in the predicted search) | 2956 | 267 | 11.1 | 14.69 | 24.84 |
| all |  | 4884 | 416 | 11.7 |  |  |
