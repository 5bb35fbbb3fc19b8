# Amtail

Amtail re-characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice and writes the result as Liberty. For every constrained pin it traces the interdependent setup-hold contour: the set of (setup, hold) skew pairs at which clock-to-output pushes out by the criterion of the spec file (10%). The Liberty setup and hold pair of each table point is taken at the knee of that contour, where the data window S + H is narrowest, and pushed out of any dip so that every longer skew also passes. Clock-to-output arcs and pin capacitances come from the same kit netlists and models, so the library, OpenSTA's reading of it and a direct transistor-level run can be compared point by point.

Every number in the written library comes from the project's own ngspice runs on the kit's cell netlists. The kit's shipped Liberty only gives thresholds, units and index grids, and serves as the independent reference for the median comparison.

## Quick start

On a fresh machine with the tools below, run from the repository root:

| command | what it does |
|---|---|
| `make flow` | installs the Python packages and runs the main job: the CI profile at tt, with its own accuracy gates, written to `build/lib/tt/amtail_tt.lib` |
| `make test` | does the above, then runs the test suite and `signoff run signoff/amtail.toml`; this is what `.ci/run` calls |

`make test` took about 17 minutes on a clean clone restricted to two cores (see `reports/ci-tt/budget.md`). You can set `JOBS` and `PYTHON` on the make line.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with the kit's `.spiceinit` beside each deck |
| OpenSTA (`sta`) | reading each written Liberty, the constraint tables and the timed paths |
| Yosys | mapping the small design with each written Liberty |
| `signoff` | the project's sign-off, installed on the machine |
| Python 3.11 | numpy, matplotlib and pytest, installed by `make setup`. scipy, pandas and scikit-learn come with the parts that import them (the tail model and the blockade filter). |

The kit must lie in `$PDK_ROOT/ihp-sg13g2` (the Makefile defaults `PDK_ROOT` to `/opt/pdk`).

## Sign-off

`signoff run signoff/amtail.toml` is the project's sign-off. It reads the Liberty just written with OpenSTA and Yosys, simulates its delays, slews, logic and constraints again, and compares delays and slews with the kit's tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which CI prints. That list also holds every cell, arc, corner and part of the requirements that is not built yet.

The setup and hold values are written at the contour's knee, so they are longer than the independent values. The sign-off configuration names them in `[models] differs`, and signoff then checks only that the cell works at them. The project's own gates below judge their accuracy.

## Commands

| command | purpose |
|---|---|
| `python3 -m amtail run --profile ci --jobs N` | characterise, write the Liberty, run the gates and write `build/report/CORNER/report.md` |
| `python3 -m amtail liberty --profile ci [--check]` | write the Liberty again from stored results, and with `--check` run the gates that read it |
| `python3 -m amtail publish --to reports` | write the short report of the last run, with signoff's verdict and figures, to `reports/PROFILE-CORNER/` |
| `python3 -m amtail kit` | confirm the cells of the requirements in the kit and record its facts in `build/kit_tt.json` |

A rerun reuses every ngspice job whose deck and input files are unchanged. Use `--no-cache` to simulate everything again.

## Accuracy gates

The flow exits non-zero when any of these misses, and CI fails with it.

| gate | bound |
|---|---|
| traced contour against direct bisection along rays the search never used | 2 ps worst, per contour |
| written setup and hold pair, and each value with the other skew relaxed | must capture within the criterion |
| knee found directly between grid points against the written table | 5% or 2 ps, whichever is larger |
| OpenSTA's reading of the written setup and hold against the direct values | 5% or 2 ps, whichever is larger |
| delay and slew tables between grid points | 5% or 2 ps, after the grid gains points |
| independent setup and hold against the kit's constraint tables | median error 25% (plain netlists), divided by the kit value or 20 ps, whichever is larger in size |
| register-to-register arrival of the mapped shift register, OpenSTA against ngspice | 10% |

One further check is run and reported but may stand on the pending list with its measured case: the setup and hold pair that the written tables give at each off-grid check point is simulated, alone and with each skew relaxed, and must capture within the criterion. The flow fails when it misses and `checks:interpolated_pair` is not on the pending list.

## Results

| path | contents |
|---|---|
| `build/kit.json` | cells confirmed or absent, header facts, digests of every file the decks load |
| `build/results/CORNER/CELL/` | `contour.json`, `evaluations.csv` and `arcs.json` |
| `build/lib/CORNER/amtail_CORNER.lib` | the written library |
| `build/report/CORNER/` | the run report with its figures |
| `reports/` | committed short reports, each naming the run that made it |

## Layout

| path | contents |
|---|---|
| `amtail/` | the Python package |
| `decks/` | ngspice deck templates |
| `spec/amtail.toml` | criterion, tolerances, grids, corners, cells and profiles |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sta/`, `synth/`, `designs/` | OpenSTA Tcl, the Yosys script and the small design |
| `tests/` | pytest tests, with `tests/cases/` for inputs written here and `tests/faults/` for the deliberate test-bug patches |
| `doc/design_review.rst` | the review table of the plan |
