# Amtail

Amtail re-characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice and writes the result as Liberty. For every constrained pin it traces the interdependent setup-hold contour: the set of (setup, hold) skew pairs at which clock-to-output pushes out by the spec's `pushout_pct`. The knee of the contour is where the data window S + H is narrowest. The Liberty setup and hold pair of each table point lies on that point's contour along the ray at the knee angle of the table's fastest point, pushed out of any dip so that every longer skew also passes, and a measured margin further out along the same ray. Clock-to-output arcs and pin capacitances come from the same kit netlists and models, so the library, OpenSTA's reading of it and a direct transistor-level run can be compared point by point.

Every number in the written library comes from the project's own ngspice runs on the kit's cell netlists. The kit's shipped Liberty only gives thresholds, units and index grids, and serves as the independent reference for the median comparison.

## Quick start

On a fresh machine with the tools below, run from the repository root:

| command | what it does |
|---|---|
| `make flow` | installs the Python packages and runs the main job: the CI profile at tt, ss and ff, with its own accuracy gates, written to `build/lib/CORNER/amtail_CORNER.lib` |
| `make test` | does the above, then runs the test suite and `signoff run signoff/amtail.toml`; this is what `.ci/run` calls |

CI must finish within 60 minutes. Measured without a job cache on a clean clone, the run is held to 45 minutes on all the machine's cores and to 100 minutes on two cores (`taskset -c 0,1`). `reports/budget.md` gives the last measured runs with the CPU seconds of each stage and corner, and the run history is kept in `doc/design_review.rst`. You can set `JOBS` and `PYTHON` on the make line.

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

`signoff run signoff/amtail.toml` is the project's sign-off. It reads the Liberty just written at each of the three corners with OpenSTA and Yosys, simulates its delays, slews, logic and constraints again, and compares delays and slews with the kit's tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which CI prints. That list also holds every cell, arc, corner and part of the requirements that is not built yet.

The setup and hold values are a joint crossing of the contour near its knee, so they are longer than the independent values. The sign-off configuration names them in `[models] differs`, and signoff then checks only that the cell works at them. The project's own gates below judge their accuracy.

## Commands

| command | purpose |
|---|---|
| `python3 -m amtail run --profile ci --jobs N` | characterise, write the Liberty, run the gates and write `build/report/CORNER/report.md` |
| `python3 -m amtail liberty --profile ci [--check]` | write the Liberty again from stored results, and with `--check` run the gates that read it |
| `python3 -m amtail publish --to reports` | write the short report of the last run, with signoff's verdict and figures, to `reports/PROFILE-CORNER/` |
| `python3 -m amtail kit` | confirm the cells of the requirements in the kit and record its facts in `build/kit_tt.json` |
| `python3 -m amtail probe --corner CORNER --point CAPTURED X Y` | the fixed-skew gaps of the last written library at a point inside its grid, or at `--draw N` points drawn from `--seed S` |
| `python3 -m amtail compare --corner CORNER --to DIR` | trace one corner's contours with each search, run the unseen-ray and written-pair checks on both, and write their costs side by side to `DIR/report.md`; run it at tt before a later corner |

The deck templates, the Tcl, the Yosys script and its design are package data, so after `pip install .` the `amtail` command runs from any folder. There you must give `--spec`, `--build` and `--pending`, because they default to paths below the current folder. `tests/test_install.py` runs the copy that `make setup` installed from a folder outside the repository, and fails when that copy differs from the source.

Before the first job, `amtail run` reads the kit of every corner of the profile and checks the spec against it. A corner whose kit Liberty is missing is refused as `corner.NAME.liberty`. A profile cell that the kit lacks, a pin that the kit's cell lacks, a kit pin that the spec gives no role (clock, data, held or output) and a `contour.load_index` past the loads of the kit's delay template are each refused by key. The spec loader itself refuses a profile without corners or without any cell, and a cell whose data pins, outputs, held levels (0 or 1, never asserting `clear`), functions or measured output do not fit.

`python3 -m amtail` run from the repository imports the package from its folder and reads each deck template as it renders it, so do not edit that checkout while a run from it goes on (run from a second worktree instead). A rerun reuses every ngspice job whose deck and input files are unchanged. Use `--no-cache` to simulate everything again. An interrupt (Ctrl-C or SIGTERM) kills the ngspice runs in progress, starts no further deck and exits with 130, and the next run reuses every job that finished. A job that fails stops the run the same way: the other jobs' ngspice runs are killed, no queued job starts, and the command exits with 2, naming the failed job. `amtail kit` exits 1 when a cell it was asked to confirm is absent from the kit.

## Corners

The CI profile characterises `sg13g2_dfrbp_1` and `sg13g2_inv_1` at three corners of the kit's cornerMOSlv models, tt, ss and ff. Each corner's table in `spec/amtail.toml` gives its models (`process`), supply, temperature, kit Liberty, testbench spread and written margin, and each corner reads its thresholds, units and index grids from its kit Liberty header.

The CI profile is a fixed sample cut to what each corner needs, and it keeps the cases where the method was hardest. The profile's own keys give the tt sample, and a `[profiles.ci.corner.NAME]` table replaces any of `constraint_index_1`, `constraint_index_2`, `full_contours`, `offgrid`, `testbench_points` and `delay_grid` at one corner.

| part | tt | ss | ff |
|---|---|---|---|
| constraint grid | 6 x 5 over 0.0186 to 0.174 ns | data 0.0381 and 0.0576 ns, clock 0.0576 and 0.0966 ns | 0.0186 and 0.0381 ns on both axes |
| full contours | the fastest and the slowest grid point | the fastest grid point | the fastest grid point |
| off-grid check points | eight, in every interval of both axes | 0.0538 / 0.0736 ns and the interval's middle | the interval's middle |
| testbench points, per captured value | the four corners of the grid | the four grid points | the four grid points |
| delay tables | the kit's 7 x 7 grid, refined where it misses | the kit grid's first three transitions and loads (`delay_grid = 3`) | the same |

The ss interval is the one in which a 2 x 2 sub-grid over the whole CI range failed the bow and interpolation gates, and 0.0538 / 0.0736 ns is the drawn point that once missed at a fixed skew. Because that point lies outside the middle half of the data interval, the interval's middle is checked too. The timed paths run at every corner, because they cost about 15 ngspice CPU seconds a corner.

The spread of each corner is measured by its own second testbench (see below), rounded up to 0.01 ps. Each margin, one for captured 0 and one for captured 1, is the worst failing-side fixed-skew gap of that captured value's contour-pair table plus the spread plus one bracket tolerance, rounded up to 0.05 ps. The figures behind each value are given beside it in the spec.

All corners run side by side on one pool of `--jobs` workers. The brackets of ss and ff start from tt's contours (see below), so a point of a later corner waits only for tt's same point and tt's point at its own wave predecessor. A corner's library is written as soon as its own contours and arcs are done, and its off-grid checks, second testbench and library gates then join the same pool. When you run a later corner without tt (`--corner ss`), its brackets start from tt's stored contours, and a stored tt entry made under another spec, search, grid, kit file or ngspice is not used.

## Contour search

Every point of a contour is found by a bracketing search along a ray from the anchor, or along one skew axis for the independent values. The search ends when both ends of the bracket were simulated, the inner one failing and the outer one passing, and the bracket is at most `tolerance_ps` wide in setup and in hold. A trial that does not capture counts as a failure.

The starting bracket lies half a width either side of a prediction, and both the prediction and the half-width depend on its source. Each half-width is a key of `[contour.half_width_ps]` in the spec, set to about twice the median prediction error that a CI run measured for that source, with the run named beside the values. A half-width is never set from the run in progress, so the brackets, and with them the decks and the results, do not depend on the order in which jobs finish or on `--jobs`.

| source | prediction | half-width key |
|---|---|---|
| chord | the chord of the two traced rays either side, in the same contour | `chord` |
| asymptote | beyond the contour's outermost traced ray, the line of that side's independent value | `asymptote`, in the skew that the line fixes |
| chain | the neighbouring ray traced just before in the same deck, plus the prediction's step between the two angles | `chain` |
| grid, grid_axis | a ray or an independent value from the two earlier grid points of the same grid line, extrapolated linearly, or from the one earlier point | `grid`, `grid_axis` |
| corner, corner_axis | tt's value at the same point plus the difference between this corner and tt at the point's wave predecessor | `corner`, `corner_axis` |
| scaled, scaled_axis | at a later corner's first point, tt's value at the same point scaled by this deck's reference delay over tt's | `scaled`, `scaled_axis` |
| cold | nothing | the whole axis, or the ray from the anchor to its outer end |

Grid points are traced in fixed waves. The fastest point of each captured value comes first, and every further point starts when its wave predecessor (the point before it along the first constraint axis, else along the second) is done. A point of a later corner also waits for tt's same point and tt's point at its wave predecessor, when tt's grid holds them, and reads tt's contours as contour.json stores them, so its decks are the same whether tt ran in the same run or before it. A later corner uses the corner rule only with tt contours made under the same spec, kit and ngspice, and otherwise the grid rule. A ray that one of the three corner contours does not reach falls back to the grid rule. Each corner's report counts the transients, converged points and prediction errors by source, and `reports/ci-corners.md` sets the corners side by side.

A bracket whose ends do not straddle the contour doubles outwards, both ends simulated, up to `max_expansions` times. Those doublings do not count against `max_steps`.

Inside the bracket the next trial is placed by regula falsi on the reciprocal of the push-out beyond the reference delay, with the Illinois correction (the value at an end that was kept twice in a row is halved). Near the contour the push-out is close to inversely proportional to the distance from a pole in the skew, so its reciprocal is close to linear, and the first split from a narrow bracket usually lands within one tolerance of the crossing. The trial is clamped `split_clamp` times the tolerance inside the bracket. A trial that would fall within `split_close` tolerances of the pass end moves in to that distance from it, so that a failure there closes the bracket. Near the fail end it stays at the clamp, because a pass there would leave the pass end, which is the value written, far beyond the crossing. This split is used only when the pass end's delay is above the reference and the fail end captured late, with a delay above the limit and the output on the captured rail. In every other case the trial is the midpoint, for example when an end did not capture or failed on its final level. A task can also be set to use the midpoint only, which the latch hold searches will need.

A full contour is refined by rays midway between two neighbours wherever a crossing lies more than `chord_ps` off their chord, and towards each axis until the outermost crossing lies within `chord_ps` of its asymptote. A contour whose refinement stops at `max_rays`, or at the 0.05 degree spacing of rays, with such a gap still open has not converged. It is stored as an unconverged point with the gap named, and the writer refuses it unless it is pending.

The spec's `search = "halving"` brings back the earlier search (every warm bracket `warm_bracket_ps` either side of the nearest earlier value, every split the midpoint) for comparison. `amtail compare` runs both on the same contours, and at a later corner each search starts from the tt contours that it stored itself in an earlier `amtail compare` at tt.

The code is split by task: `amtail/deck.py` renders and reads the decks, `amtail/brackets.py` holds one function per source, `amtail/contour.py` runs the rounds of one contour, `amtail/geometry.py` holds the distances, chords and polylines, and `amtail/knee.py` places the knee and the written pair.

## Accuracy gates

The flow exits non-zero when any of these misses, and CI fails with it. None of them may stand on the pending list, so the flow also fails when a row of `signoff/pending` starts with one of the keys below.

Each gate prints one figure and one limit, and it passes when the figure is within the limit. Many values have a bound of their own, the larger of `interp_pct` of the value and `interp_ps`. For those gates the figure and the limit are the gap and the bound of the value furthest past its bound or, when none is past, of the value nearest to it, and the note names that value. The margin cover prints a slack, which passes at zero and above. A gate that has no value to judge stops the command with an error, so a missing input is never a pass.

| gate | key | figure | limit |
|---|---|---|---|
| traced contour against direct bisection along rays the search never used | `checks:contour` | worst distance, per contour, or more than `contour_ps` where a ray missed its bracket | `contour_ps` |
| written setup and hold pair at every grid point, and each value with the other skew relaxed | `checks:written_pair` | trials that did not capture within the criterion | 0 |
| pair that the written tables give at every off-grid check point, alone and with each skew relaxed | `checks:interpolated_pair` | trials that did not capture within the criterion | 0 |
| written tables at every off-grid check point as a timing tool reads them: the hold needed at the written setup against the written hold, and the setup needed at the written hold against the written setup | `checks:offgrid_pair` | gap of the value nearest its bound | that value's bound |
| every fixed-skew search at the off-grid check points, of the written and of the contour-pair table | `checks:fixed_skew_search` | searches that found no needed value | 0 |
| contour-pair table at every off-grid check point, read the same way | `checks:bow` | deepest gap on the failing side | `bow_ps` |
| written margin against the bound of every written value (margin budget) | `checks:margin` | gap, bracket and bow of the value nearest its bound, see below | that value's bound |
| written margin against the testbench spread (margin cover) | `checks:margin` | least gap of the written tables less the corner's `spread_ps` | 0, as a floor |
| the needed skews of the contour deck against the second testbench at the profile's testbench points | `checks:spread` | worst difference | the corner's `spread_ps` |
| OpenSTA's reading of the written setup and hold against the direct values | `checks:sta_constraints` | gap of the value nearest its bound | that value's bound |
| delay and slew tables between grid points, after the grid gains points | `checks:delay_grid` | interval middles past their own bound | 0 |
| independent setup and hold against the kit's constraint tables | `checks:kit_median` | median error, divided by the kit value or `kit_floor_ps`, whichever is larger in size | `kit_median_pct` (plain netlists) |
| register-to-register arrival of the mapped shift register, OpenSTA against ngspice | `checks:timed_paths` | error largest in size | `tolerance_pct` of `[paths]` |

Every limit is read from `spec/amtail.toml`, and one routine (`amtail/tables.py`) does the table lookup and the bound of each value for every gate. A figure that would round onto its limit is printed with more decimals, so the printed pair always gives the verdict. The simulations and the OpenSTA and Yosys runs behind the gates are in `amtail/measure.py`, and `amtail/gates.py` judges what they measured.

### Unseen rays

Every full contour is checked along rays midway between its traced rays and one beyond each outermost ray. A ray is turned by small steps until no bracket end that the search simulated lies within `clearance_ps` of it. Its bracket is placed around the point where it crosses the traced polyline (the traced points, continued along both asymptotes), with each end `contour_ps` from the polyline in the plane. A ray that crosses the polyline at a shallow angle, near an asymptote, therefore gets a longer bracket along the ray.

Both ends are simulated first. Where the outer end fails or the inner end passes, the contour lies more than `contour_ps` off along that ray, so the deck reports the ray as missed and never widens its bracket, and the gate misses with a figure of more than `contour_ps`. Every other ray is split as in the search, and its error is the distance of its pass end from the traced polyline. The run report counts the missed rays of each contour, and its histogram shows the measured errors.

### Written margin

The contour pair of a grid point (the crossing on the written ray, pushed out of any dip) has no room for the bow of the contour between grid points or for the small difference between two reasonable testbenches. The written pair therefore lies further out along the same ray, until the lesser of its two fixed-skew gaps to the traced contour equals the margin. The margin is set per corner and captured value as `margin_ps` in the corner's table of the spec, with its measured reason in a comment there. A corner without a measured margin cannot be written. Where the contour is steeper in one skew than in the other, the other gap is larger by the same ratio.

The margin is part of the written value, so it counts against the accuracy bounds. Every figure of the margin gates is taken at a fixed skew, as a timing tool reads the tables: a gap is the hold in the table less the hold needed at the table's setup, or the setup in the table less the setup needed at the table's hold, positive on the passing side. Near the knee a distance d along the written ray shows as about d (cos θ + sin θ) in either skew, up to 1.4 d. The margin gates hold the margin to three rules:

- The grid gains points until no gap of the contour-pair table is more than `bow_ps` on the failing side at any off-grid check point.
- Every gap of the written tables at the off-grid check points is at least the corner's testbench spread `spread_ps`.
- At every grid point, the written value's own gap to its traced contour, the bracket tolerance and the worst passing-side gap of the contour-pair table stay within the value's own bound.

The spread is measured at every corner with a second testbench (`amtail/decks/capture.sp`), written apart from the contour deck. It drives fixed sources for every transient, measures with its own statements and is searched from Python. At the profile's `testbench_points` (CI: four grid points per captured value, the fastest and the slowest among them) both testbenches find the hold needed at the written setup and the setup needed at the written hold, each bracketed to `spread_tolerance_ps`, and the worst difference must stay within the corner's `spread_ps`.

The second testbench is set by the `[testbench]` table of the spec. It runs at a 1 ps time step (`step_ps`), and the measured clock edge follows two preparatory cycles (`cycles`) of 0.5 ns high and 0.5 ns low, each of which stores the value opposite to the captured one. Shorter phases are not used, because at 0.25 ns the cell had not settled between edges at the CI load, and the needed skews then followed the clock period rather than the testbench (see the spec's comment). The spread therefore also holds the error of the contour deck's 5 ps step and of the state that the contour deck's single preparatory cycle leaves on the floating nodes inside the cell. Only the clock, data and output waveforms are saved. Each search starts `bracket_ps` either side of the contour deck's answer, simulates both ends, and widens as the contour search does where they do not straddle the crossing. It then splits by regula falsi on the reciprocal push-out with the Illinois correction, clamped and closed as in the contour search, and falls back to the midpoint where an end did not capture in time on its final level. A search typically takes six transients, the reference included.

You can read the written tables of the last run at any point inside the grid with `amtail probe --corner CORNER --point CAPTURED X Y`, or at points drawn from a seed with `--draw N --seed S`. The probe prints both fixed-skew gaps of each point and is a score, never a gate.

The off-grid check points of a profile must sample the middle half of every interval of both constraint axes, because a point near either end of an interval shows little of its bow. The flow refuses a spec where an interval is left out.

## Results

| path | contents |
|---|---|
| `build/kit_CORNER.json` | cells confirmed or absent, the corner's header facts, digests of every file the decks load |
| `build/results/CORNER/CELL/` | `contour.json`, `evaluations.csv` and `arcs.json` |
| `build/lib/CORNER/amtail_CORNER.lib` | the written library |
| `build/report/CORNER/` | the run report with its figures |
| `reports/` | committed short reports, each naming the run that made it: one folder per profile and corner, `ci-corners.md` across the corners, `search-tt/` and `search-ss/` for the two searches side by side, and `budget.md` |

Every stored result (each pin of `contour.json`, each `arcs.json` and the run's `gates.json`) records in `made_under` what it was made with:

| entry | contents |
|---|---|
| `spec_digest` | SHA-256 of the spec file |
| `corner` | the corner's name, process, supply, temperature and kit Liberty name |
| `kit` | the kit's name and the SHA-256 of every file a run loads (`.spiceinit`, the OSDI files it names, `cornerMOSlv.lib` and every file it includes, the cell netlist) and of the corner's kit Liberty and the cell LEF, from which the writer takes each area, each named below `PDK_ROOT` |
| `ngspice` | the version and the SHA-256 of the executable |
| `profile`, `search`, `constraint_index_1`, `constraint_index_2`, `offgrid` | for contours only |

After a kit drop, an ngspice change or any change to the spec file, run `amtail run` again before `amtail liberty`. The job cache makes that rerun cheap when no deck changed. A kit copied to another `PDK_ROOT` with the same files matches, because the files are named below it. The later corners of a run start their brackets only from stored contours of the first corner whose record matches in full.

Each file's shape is checked when it is read, against one schema per file (`amtail/schema.py`). A missing or unknown key, a key given twice, a value of the wrong type, a list of the wrong length or a NaN, infinite, quoted or oversized number stops the command with one line that names the file and the key, and exit code 2. The writer's guard also refuses delay indices that are not increasing, a table that does not fit its indices and an arc of another timing sense.

### What the writer accepts

`amtail run` and `amtail liberty` write a library only from stored results that match what the profile asks for. Every expected entry must be stored, finite, of its file's shape, made under the present spec, corner, kit files and ngspice, stored in its own corner's folder and converged (each bracket of every ray and both axes at most `tolerance_ps` wide in setup and in hold, within `max_steps`), with its written pair where its own contour puts it, or else be named on the pending list. The writer places the pair again from the stored points at the stored written angle, with the corner's margin, and refuses a stored pair that differs by more than `tolerance_ps` in either skew. A pending entry is left out of the library, and the command says so. Anything else stops the command with the file and the entry named, and so does an entry that is both stored and pending.

| pending key | entry | left out of the library |
|---|---|---|
| `cells:CELL` | a whole cell | the cell |
| `cells:CELL/PIN` | a constrained pin | the pin's setup and hold groups |
| `points:CELL/PIN/cN/X_Y` | one grid point (captured value N, transitions X and Y in ns) | the two tables of that captured value (for c1, `rise_constraint` of setup and `fall_constraint` of hold) |
| `arcs:CELL/RELATED/PIN` | a delay arc | that timing group of the output pin |

A refused corner keeps no library. `amtail liberty` and `amtail run` remove the earlier libraries of every corner they were asked for before they write any, so neither a refusal nor a crash leaves an old one behind. `amtail liberty` goes on with the other corners after a refusal and ends by naming the libraries it wrote and, with exit code 2, the corners it refused. `amtail publish` also refuses a `gates.json` whose record differs, or whose run was of another corner or profile.

An off-grid check point serves the accuracy gates and can never be pending. Input capacitances have no key of their own, so a cell with a missing capacitance must be pending as a whole.

## Layout

| path | contents |
|---|---|
| `amtail/` | the Python package, with its package data below |
| `amtail/decks/` | ngspice deck templates |
| `spec/amtail.toml` | criterion, tolerances, grids, corners, cells and profiles |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `amtail/sta/`, `amtail/synth/`, `amtail/designs/` | OpenSTA Tcl, the Yosys script and the small design it maps |
| `tests/` | pytest tests, with `tests/cases/` for inputs written here and `tests/faults/` for the deliberate test-bug patches |
| `doc/design_review.rst` | the review table of the plan |
