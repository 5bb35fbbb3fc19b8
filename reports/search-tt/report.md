# Contour search compared: ci-tt

This report was made by `amtail compare --profile ci --corner tt --jobs 2` at commit 712482a on 2026-12-20, with ngspice-45. One run traced every grid and off-grid contour of the profile once with each search, from the same spec and with the job cache off. The full contours were then bisected along unseen rays, as in a run, and every written pair was simulated.

- `halving`: every warm bracket starts warm_bracket_ps either side of the nearest earlier value (the contour's own rays, else the earlier grid point), and every split is the midpoint. This is the search that CI ran before the predicted one.
- `predicted`: brackets by source of prediction, and the split from the two ends' push-out where they straddle the limit (see the README).

Transients a point count every grid and off-grid contour, with each deck's reference and anchor and without the verification rays and pair trials.

| search | search transients | converged points | transients a point | worst unseen-ray error (ps) | unseen rays | ngspice CPU seconds of the search |
|---|---|---|---|---|---|---|
| predicted | 2776 | 544 | 5.10 | 0.292 | 180 | 1866 |
| halving | 6288 | 539 | 11.67 | 0.299 | 175 | 2998 |

Transients a point, halving over predicted: 2.29.

## Agreement

The largest gaps over the 76 contours traced by both:

| value | largest gap | contours |
|---|---|---|
| S_ind (ps) | 0.076 | 76 |
| H_ind (ps) | 0.063 | 76 |
| written angle (deg) | 0.695 | 76 |
| written S (ps) | 1.764 | 76 |
| written H (ps) | 1.922 | 76 |

Each value is a converged bracket of at most 0.1 ps, so the independent values of two searches may differ by up to twice that. The knee angle comes from a parabola through traced points, so it moves with them, and every written pair of the table moves along with it.

## predicted: transients by source of prediction

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 210 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 212 | 24 | 8.8 | 111.27 | 256.56 |
| chord | chord of two traced rays of the same contour | 626 | 144 | 4.3 | 0.54 | 29.47 |
| chain | traced neighbour in the same deck plus the prediction's step | 640 | 150 | 4.3 | 0.35 | 50.62 |
| asymptote | the independent value's line, beyond the contour's outermost ray | 23 | 4 | 5.8 | 1.02 | 2.84 |
| grid | ray from earlier grid points (extrapolated in the predicted search) | 357 | 74 | 4.8 | 2.22 | 17.63 |
| grid_axis | independent value from earlier grid points | 708 | 148 | 4.8 | 0.59 | 13.26 |
| all |  | 2776 | 544 | 5.10 |  |  |

## halving: transients by source of prediction

| source | bracket predicted from | transients | converged points | transients a point | median prediction error (ps) | worst prediction error (ps) |
|---|---|---|---|---|---|---|
| overhead | reference and anchor of each deck | 206 | 0 |  |  |  |
| cold | no prediction: the whole ray or axis | 476 | 33 | 14.4 | 111.20 | 510.49 |
| chord | chord of two traced rays of the same contour | 1545 | 139 | 11.1 | 1.09 | 58.91 |
| grid | ray from earlier grid points (extrapolated in the predicted search) | 2431 | 219 | 11.1 | 9.77 | 22.03 |
| grid_axis | independent value from earlier grid points | 1630 | 148 | 11.0 | 8.98 | 24.84 |
| all |  | 6288 | 539 | 11.67 |  |  |
