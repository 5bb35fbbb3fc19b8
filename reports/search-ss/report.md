# Contour search compared: ci-ss

This report was made by `amtail compare --profile ci --corner ss --jobs 4` at commit b865978 on 2026-12-20, with ngspice-45. One run traced every grid and off-grid contour of the profile once with each search, from the same spec and with the job cache off. The full contours were then bisected along unseen rays, as in a run, and every written pair was simulated.

- `halving`: every warm bracket starts warm_bracket_ps either side of the nearest earlier value (the contour's own rays, else the earlier grid point), and every split is the midpoint. This is the search that CI ran before the predicted one.
- `predicted`: brackets by source of prediction, and the split from the two ends' push-out where they straddle the limit (see the README).

Transients a point count every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials.

| search | search transients | converged points | transients a point | worst unseen-ray error (ps) | unseen rays | ngspice CPU seconds of the search |
|---|---|---|---|---|---|---|
| predicted | 2835 | 563 | 5.04 | 0.562 | 199 | 1884 |
| halving | 6595 | 563 | 11.71 | 0.394 | 199 | 4745 |

Transients a point, halving over predicted: 2.33.

## Agreement

The largest gaps over the 76 contours traced by both:

| value | largest gap | contours |
|---|---|---|
| S_ind (ps) | 0.075 | 76 |
| H_ind (ps) | 0.075 | 76 |
| written angle (deg) | 0.440 | 76 |
| written S (ps) | 1.335 | 76 |
| written H (ps) | 1.370 | 76 |

Each value is a converged bracket of at most 0.1 ps, so the independent values of two searches may differ by up to twice that. The knee angle comes from a parabola through traced points, so it moves with them, and every written pair of the table moves along with it.

## predicted: transients by source of prediction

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

## halving: transients by source of prediction

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 200 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 555 | 38 | 14.6 | 137.72 | 1020.06 |
| chord | chord of two traced rays of the same contour | 1773 | 159 | 11.2 | 1.72 | 92.66 |
| grid | ray from earlier grid points (extrapolated in the predicted search) | 2434 | 218 | 11.2 | 10.70 | 24.61 |
| grid_axis | independent value from earlier grid points | 1633 | 148 | 11.0 | 10.86 | 34.38 |
| all |  | 6595 | 563 | 11.71 |  |  |
