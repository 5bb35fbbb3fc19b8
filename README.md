# Amtail

Amtail characterises the sequential cells of the IHP SG13G2 standard-cell library with ngspice and writes Liberty that OpenSTA and Yosys read. For every constrained pin it traces the interdependent setup-hold contour, the set of (setup, hold) skew pairs at which clock-to-output pushes out by the spec's `pushout_pct`. The knee of the contour is where the data window S + H is narrowest. At each table point the written setup and hold lie on the ray at the knee angle of the table's fastest point, pushed out of any dip so that every longer skew also passes, and then moved a measured margin further out along that ray.

Every number in the written library comes from the bench's own ngspice runs on the kit's models and its cell netlists, which are schematic netlists without layout parasitics, so the library describes the cells without their wiring capacitance. The kit's shipped Liberty gives only the thresholds, units and index grids, and serves as the independent reference for the median comparison.

## Installing

You need these tools on the machine:

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with the kit's `.spiceinit` beside each deck |
| OpenSTA (`sta`) | reading each written Liberty, the constraint tables and the timed paths |
| Yosys | mapping a small design with each written Liberty |
| `signoff` | the sign-off command |
| Python 3.11 | numpy, matplotlib and pytest, installed by `make setup` |

scipy, pandas and scikit-learn will be installed with the parts that import them (the tail model and the blockade filter), which are not built yet.

The kit must lie in `$PDK_ROOT/ihp-sg13g2`. The Makefile sets `PDK_ROOT` to `/opt/pdk` unless you set it yourself.

`make setup` installs the package, with the deck templates, Tcl, Yosys script and design as package data, so the installed `amtail` command runs from any folder. Outside the repository you must give `--spec`, `--build` and `--pending`, because they default to paths below the current folder. `tests/test_install.py` runs the installed copy from a folder outside the repository and fails when that copy differs from the source.

## Running the CI profile

On a fresh machine, run one of these from the repository root:

| command | what it does |
|---|---|
| `make flow` | installs the package and runs the main job, the CI profile at tt, ss and ff with its accuracy gates |
| `make test` | runs `make flow`, then the test suite with `signoff run signoff/amtail.toml` beside it, whose output follows that of the tests (this is what `.ci/run` calls) |

You can set `JOBS` (all cores by default) and `PYTHON` on the make line. CI must finish within 60 minutes. Measured without a job cache on a clean clone, the run must end within 45 minutes on all the machine's cores and within 100 minutes on two (`taskset -c 0,1`). `reports/budget.md` gives the last measured runs, with the CPU seconds of each stage and corner.

A rerun reuses every ngspice job whose deck and input files are unchanged. Use `--no-cache` to simulate everything again. An interrupt (Ctrl-C or SIGTERM) kills the ngspice runs in progress and starts no further deck, and the next run reuses every job that finished.

`python3 -m amtail` run from the repository imports the package from its folder and reads each deck template as it renders it. Do not edit that checkout while a run from it goes on. Run from a second worktree instead.

### Commands

| command | purpose |
|---|---|
| `python3 -m amtail run --profile ci --jobs N` | characterise the profile, write its Liberty, run the gates and write the report |
| `python3 -m amtail liberty --profile ci [--check]` | write the Liberty again from stored results, and with `--check` run the gates that read it |
| `python3 -m amtail publish --to reports` | write the short report of the last run, with signoff's verdict and figures, to `reports/PROFILE-CORNER/` |
| `python3 -m amtail kit` | confirm the cells of the requirements in the kit and record its facts in `build/kit_tt.json` |
| `python3 -m amtail probe --corner CORNER --point CAPTURED X Y` | print both fixed-skew gaps of the last written library at a point inside its grid, or at `--draw N` points drawn from `--seed S` |
| `python3 -m amtail compare --corner CORNER --to DIR` | trace one corner's contours with each search, check both and write their costs side by side to `DIR/report.md` |

`run`, `liberty` and `publish` take `--corner NAME` once or more to work on those corners only. Run `compare` at tt before a later corner, because a later corner starts from the tt contours that each search stored. These options go before the command name:

| option | default |
|---|---|
| `--spec` | `spec/amtail.toml` |
| `--build` | `build` |
| `--pending` | `signoff/pending` |

### Profile and corners

The CI profile characterises `sg13g2_dfrbp_1` and `sg13g2_inv_1` at the tt, ss and ff corners of the kit's cornerMOSlv models. Each corner's table in `spec/amtail.toml` gives its models (`process`), supply, temperature and kit Liberty, and its measured testbench spread (`spread_ps`) and written margins (`margin_ps`). Every corner must give both measured figures. Each corner reads its thresholds, units and index grids from its kit Liberty header.

The profile's own keys give the tt sample. A `[profiles.ci.corner.NAME]` table replaces any of `constraint_index_1`, `constraint_index_2`, `full_contours`, `offgrid`, `testbench_points` and `delay_grid` at one corner.

| part | tt | ss | ff |
|---|---|---|---|
| constraint grid | 7 x 6 over 0.0186 to 0.174 ns | data 0.0381 and 0.0576 ns, clock 0.0576 and 0.0966 ns | 0.0186 and 0.0381 ns on both axes |
| full contours | the fastest and the slowest grid point | the fastest grid point | the fastest grid point |
| off-grid check points | nine, in the middle half of every interval of both axes | 0.0538 / 0.0736 ns and the middle of the interval | the middle of the interval |
| testbench points, per captured value | the four corners of the grid | the four grid points | the four grid points |
| delay tables | the kit's 7 x 7 grid, refined where it misses | the kit grid's first three transitions and loads (`delay_grid = 3`) | as at ss |

The corners run side by side on one pool of `--jobs` workers. The brackets of ss and ff start from the tt contours, so a point of a later corner waits only for the same point of tt and for tt's point at its own wave predecessor. When you run a later corner alone (`--corner ss`), its brackets start from the stored tt contours, and a stored tt entry made under another spec, search, grid, kit file or ngspice is not used.

The spec also holds an overnight profile, which stands on the pending list as `profiles:overnight` and is not run.

### Results

| path | contents |
|---|---|
| `build/PROFILE/results/CORNER/CELL/` | `contour.json`, `arcs.json` and `evaluations.csv` |
| `build/PROFILE/results/CORNER/gates.json` | the figures and verdicts of the run's gates |
| `build/PROFILE/lib/CORNER/amtail_CORNER.lib` | the written library |
| `build/PROFILE/report/CORNER/` | the run report with its figures |
| `build/cache/` | the job cache, which every profile shares |
| `build/PROFILE/kit_CORNER.json` | cells confirmed or absent, the corner's header facts and the digests of every file the decks load (`amtail kit` writes `build/kit_CORNER.json`) |
| `build/PROFILE/runs/CORNER/` | every deck with its log, in a folder named by its job key |
| `build/amtail.lock` | the lock of the build folder |
| `reports/` | committed short reports, each naming the run that made it, with `budget.md` and the run history in `runs.md` |

One command at a time can use a build folder. Every command holds an `flock` lock on `build/amtail.lock` while it runs, and a second command started on the same folder is refused at once with exit code 2. The kernel drops the lock when its holder ends, however it ends, so a killed run leaves no stale lock.

## Reading the Liberty

For `sg13g2_dfrbp_1` each library holds an `ff` group with its `next_state` and `clear`, the function of each output, the pin capacitances, `setup_rising` and `hold_rising` groups of D against CLK, and the delay and slew tables of every clock-to-output arc. `sg13g2_inv_1` carries its function, capacitance and delay tables. The arcs of RESET_B stand on the pending list.

An input capacitance is the value with which OpenSTA's lookup of the tables of `capacitance_driver`, over a chain of `capacitance_stages` drivers from a ramp of `capacitance_transition_ns`, reaches the pin when ngspice does, for a rising and for a falling pin. Each driver before the last carries the driver's own input, so the driver's capacitance is fitted on every stage at once and every other pin on the last stage alone. A pin goes on drawing charge after its threshold, so a capacitor of the charge up to the threshold gives the driver the pin's delay but too fast a slew, and OpenSTA times every later stage short. The fitted value is larger, so that each driver's delay comes out a little long and the slew it hands on closer to the pin's. The chain of five drivers from 0.0966 ns is not one of the timed paths of `checks:timed_paths`, which judge the fitted values.

The written setup and hold are a joint crossing of the contour near its knee, so they are longer than the independent values (S_ind with the hold relaxed, H_ind with the setup relaxed). A timing tool reads the hold entry at the written setup, and the gates judge the tables the same way.

Where setup plus hold is shorter than the data's full 0 to 100% ramp, the data pulse is a runt triangle, whose two ramps keep the slope of the table's transition and are cut where they meet. The tables hold for that pulse, and a pulse that stops lower needs more setup and hold.

While one output is measured, every output carries the same load (the table's index), as signoff's decks do. The kit's shipped tables follow the case where the other output is unloaded. A loaded Q_N speeds Q of `sg13g2_dfrbp_1`, so its clock-to-Q in this library is shorter than the kit's at the same load. At tt, 0.0186 ns and 23.4 fF, Q rises after 237.15 ps with Q_N at 23.4 fF and after 246.84 ps with Q_N unloaded, against 248.62 ps in the kit's table (`tests/test_arcs.py::test_loaded_q_n_speeds_q_beyond_the_kit_tables`, run at commit eaca4bd).

### Delay tables

The delay and slew tables start from the kit's grid of input transitions and loads, or from its first `delay_grid` values of each, and gain points where they interpolate badly. Each table is compared with a direct run in the middle of every interval of each axis, at every value of the other axis, and in the middle of every grid cell. A check passes when its error plus the resolution of its kind (`delay_resolution_ps` or `transition_resolution_ps` of `[arcs]`) is within `interp_pct` of the direct value or `interp_ps`, whichever is larger. The resolution covers the step that the table and its direct run share.

An interval whose middle misses is split in two. A cell whose middle misses splits the axis whose interval middles on the cell's edges interpolate worse, because the error in the middle of a cell is about the sum of the two. The grid is split again up to `max_refinements` times, and what still misses fails `checks:delay_grid`.

### Written margin

The contour pair of a grid point (the crossing on the written ray, pushed out of any dip) leaves no room for the bow of the contour between grid points, or for the difference between two reasonable testbenches. The written pair therefore lies further out along the same ray, until the lesser of its two fixed-skew gaps to the traced contour equals the margin. A gap is the hold in the table less the hold needed at the table's setup, or the setup in the table less the setup needed at the table's hold, and is positive on the passing side.

Each corner sets its spread and its two margins (captured 0 and captured 1) by this rule:

- The spread is the worst difference, at the profile's testbench points, between the needed skews of the contour deck and of a second testbench, rounded up to 0.01 ps.
- The margin is the worst failing-side fixed-skew gap of that captured value's contour-pair table, plus the spread, plus one bracket tolerance (`tolerance_ps`), rounded up to 0.05 ps.

The spec gives the figures behind each value beside it, with the run that measured them. The margin is part of the written value, so it counts against the accuracy bounds.

The second testbench (`amtail/decks/capture.sp`) is written apart from the contour deck. It drives fixed sources for every transient, measures with its own statements and is searched from Python. It runs at a 1 ps step (`step_ps` of `[testbench]`) after two preparatory cycles (`cycles`) of 0.5 ns high and 0.5 ns low, each of which stores the value opposite to the captured one. The spread therefore also holds the error of the contour deck's 5 ps step and of its single preparatory cycle. Both testbenches bracket the needed skews to `spread_tolerance_ps`.

## Reading the report

`amtail run` writes `report.md` for each corner in `build/PROFILE/report/CORNER/`. It holds the gate table, the cost of each stage, the transients and prediction errors by source, and the histogram of contour errors. `amtail publish` copies a short form of it, with signoff's verdict, to `reports/`.

Every gate prints one figure and one limit, and it passes when the figure is within the limit. Many values have a bound of their own, the larger of `interp_pct` of the value and `interp_ps`. For those gates the figure and limit are the gap and bound of the value furthest past its bound or, when none is past, of the value nearest to it, and the note names that value. A figure that would round onto its limit is printed with more decimals. Every limit is read from `spec/amtail.toml`.

| gate | key | figure | limit |
|---|---|---|---|
| traced contour against direct bisection along rays the search never used | `checks:contour` | worst distance per contour, or more than `contour_ps` where a ray missed its bracket | `contour_ps` |
| written pair at every grid point, and each value with the other skew relaxed | `checks:written_pair` | trials that did not capture within the criterion | 0 |
| pair that the written tables give at every off-grid check point, alone and with each skew relaxed | `checks:interpolated_pair` | trials that did not capture within the criterion | 0 |
| written tables at every off-grid check point, read as a timing tool reads them | `checks:offgrid_pair` | gap of the value nearest its bound | that value's bound |
| every fixed-skew search at the off-grid check points | `checks:fixed_skew_search` | searches that found no needed value | 0 |
| contour-pair table at every off-grid check point | `checks:bow` | deepest gap on the failing side | `bow_ps` |
| margin, bracket tolerance and passing-side bow at every grid point (margin budget) | `checks:margin` | sum of the value nearest its bound | that value's bound |
| written gaps at the off-grid check points against the spread (margin cover) | `checks:margin` | least gap less the corner's `spread_ps` | 0, as a floor |
| needed skews of the contour deck against the second testbench at the testbench points | `checks:spread` | worst difference | the corner's `spread_ps` |
| OpenSTA's reading of the written setup and hold against the direct values | `checks:sta_constraints` | gap of the value nearest its bound | that value's bound |
| delay and slew tables between grid points, after the grid gains points | `checks:delay_grid` | interval and cell middles past their own bound, with the step resolution added | 0 |
| independent setup and hold against the kit's constraint tables | `checks:kit_median` | median error, divided by the kit value or `kit_floor_ps`, whichever is larger in size | `kit_median_pct` |
| register-to-register arrival of the mapped shift register, arrival at D from an input port through each chain of `sg13g2_inv_1` in `[paths]`, and arrival at an output port from the clock port through CLK, Q and the inverters of Q in the fanout paths of `[paths]`, OpenSTA against ngspice | `checks:timed_paths` | error largest in size | `tolerance_pct` of `[paths]` |

The flow exits with 1 when any gate misses, and CI fails with it. None of these keys may stand on the pending list, so the flow also fails when a row of `signoff/pending` starts with one of them. A gate that has no value to judge stops the command with an error.

You can read the written tables of the last run at any point inside the grid with `amtail probe`. It prints both fixed-skew gaps of each point and is a score, not a gate.

## Sign-off

`signoff run signoff/amtail.toml` is the sign-off of the bench. It reads the library written at each of the three corners with OpenSTA and Yosys, simulates its delays, slews, logic and constraints again, and compares delays and slews with the kit's tables. It also applies four faults to a copy of the project (swapped tables, a picosecond slip, a constraint slip and doubled constraints), each of which must fail. The patches are in `tests/faults/`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which CI prints. That list also names every cell, arc, corner and part of the requirements that is not built yet.

The written setup and hold are named in `[models] differs`, so signoff checks only that the cell works at them. The gates of the bench judge their accuracy. The input capacitances are named there too, because signoff takes the charge of a whole edge over the whole swing, while the bench fits each capacitance on a chain of drivers. The timed paths of `checks:timed_paths` and `tests/test_arcs.py::test_fitted_capacitance_gives_opensta_the_arrival_of_a_plain_deck` judge them instead.

## How the contour is traced

Every point of a contour is found by a bracketing search along a ray from the anchor, or along one skew axis for the independent values. The search ends when both ends of the bracket have been simulated, the inner one failing and the outer one passing, and the bracket is at most `tolerance_ps` wide in setup and in hold, within `max_steps` splits. A trial that does not capture counts as a failure, and the passing end is the value stored.

The starting bracket lies half a width either side of a prediction. Both depend on the prediction's source, and each half-width is a key of `[contour.half_width_ps]`. Because no half-width comes from the run in progress, the brackets, the decks and the results do not depend on `--jobs` or on the order in which jobs finish.

| source | prediction | half-width key |
|---|---|---|
| chord | the chord of the two traced rays either side, in the same contour | `chord` |
| asymptote | beyond the outermost traced ray, the line of that side's independent value | `asymptote`, in the skew that the line fixes |
| chain | the neighbouring ray traced just before in the same deck, plus the prediction's step between the two angles | `chain` |
| grid, grid_axis | a ray or an independent value extrapolated from the two earlier points of the same grid line, or taken from the one earlier point | `grid`, `grid_axis` |
| corner, corner_axis | the tt value at the same point plus the difference between this corner and tt at the point's wave predecessor | `corner`, `corner_axis` |
| scaled, scaled_axis | at a later corner's first point, the tt value scaled by this deck's reference delay over that of tt | `scaled`, `scaled_axis` |
| cold | nothing | the whole axis, or the ray from the anchor to its outer end |

Grid points are traced in fixed waves. The fastest point of each captured value comes first, and every further point starts when its wave predecessor (the point before it along the first constraint axis, else along the second) is done. A bracket whose ends do not straddle the contour doubles outwards, both ends simulated, up to `max_expansions` times, which do not count against `max_steps`.

Inside the bracket the next trial is placed by regula falsi (with the Illinois correction) on the reciprocal of the push-out beyond the reference delay, at least `split_clamp` tolerances inside the bracket. A trial within `split_close` tolerances of the pass end moves in to that distance, so that a failure there closes the bracket. The midpoint is used when an end did not capture, failed on its final level or lies at or below the reference delay.

A full contour is refined by rays midway between two neighbours wherever a crossing lies more than `chord_ps` off their chord, and towards each axis until the outermost crossing lies within `chord_ps` of its asymptote. A contour whose refinement stops at `max_rays`, or at the 0.05 degree spacing of rays, with such a gap still open has not converged. It is stored as an unconverged point, and the writer refuses it unless it is pending.

Every full contour is checked along rays midway between its traced rays and one beyond each outermost ray, each turned until no simulated bracket end lies within `clearance_ps` of it. The ends of such a ray lie `contour_ps` from the traced polyline, and a ray whose ends do not straddle the contour is a miss.

`search = "halving"` in the spec selects the halving search (every warm bracket `warm_bracket_ps` either side of the nearest earlier value, every split the midpoint) for comparison. `amtail compare` runs both searches on the same contours and stores their results below `build/PROFILE/compare/SEARCH/`. The writer refuses contours of a search other than the spec's.

## Pending entries

`amtail run` and `amtail liberty` write a library only from stored results that match what the profile asks for. Every expected entry must be stored, finite, of its file's shape, made under the present spec, corner, kit files and ngspice, stored in its own corner's folder and converged, with its written pair where its own contour puts it. Otherwise it must be named on the pending list, and is then left out of the library.

| pending key | entry | left out of the library |
|---|---|---|
| `cells:CELL` | a whole cell | the cell |
| `cells:CELL/PIN` | a constrained pin | the pin's setup and hold groups |
| `points:CELL/PIN/cN/X_Y` | one grid point (captured value N, transitions X and Y in ns) | the two tables of that captured value (for c1, `rise_constraint` of setup and `fall_constraint` of hold) |
| `arcs:CELL/RELATED/PIN` | a delay arc | that timing group of the output pin |

An off-grid check point serves the accuracy gates and cannot be pending. Input capacitances have no key of their own, so a cell with a missing capacitance must be pending as a whole. An entry that is both stored and pending is an error.

## Refusals and exit codes

Before the first job, `amtail run` reads the kit of every corner of the profile and checks the spec against it. A missing kit Liberty is refused as `corner.NAME.liberty`. A profile cell that the kit lacks, a pin that the kit's cell lacks, a kit pin with no role in the spec (clock, data, held or output) and a `contour.load_index` past the loads of the kit's delay template are each refused by key. The spec loader refuses a profile without corners or without any cell, and a cell whose data pins, outputs, held levels (0 or 1, not asserting `clear`), functions or measured output do not fit. Corner, cell and profile names must be plain identifiers (letters, digits and underscores, not starting with a digit), in the spec and on the command line. Each corner's `temp` and `vdd` must equal the `nom_temperature` and `nom_voltage` of its kit Liberty, and `PDK_ROOT` must be an absolute path. `run`, `liberty`, `publish` and `compare` refuse a corner without `margin_ps` or `spread_ps` before they create or remove anything.

Every stored result (each pin of `contour.json`, each `arcs.json` and the run's `gates.json`) records in `made_under` what it was made with, and the writer refuses a difference by the file and the entry:

| entry | contents |
|---|---|
| `spec_digest` | SHA-256 of the spec file |
| `corner` | the corner's name, process, supply, temperature and kit Liberty name |
| `kit` | the kit's name and the SHA-256 of every file a run loads (`.spiceinit`, the OSDI files it names, `cornerMOSlv.lib` and every file it includes, the cell netlist), of the corner's kit Liberty and of the cell LEF, each named below `PDK_ROOT` |
| `ngspice` | the version and the SHA-256 of the executable |
| `profile`, `search`, `constraint_index_1`, `constraint_index_2`, `offgrid` | for contours only |

After a kit drop, an ngspice change or any change to the spec file, run `amtail run` again before `amtail liberty`. The job cache makes that rerun cheap when no deck changed. A kit copied to another `PDK_ROOT` with the same files matches, because the files are named below it.

Each stored file is checked against its own schema (`amtail/schema.py`) when it is read. A missing or unknown key, a key given twice, a value of the wrong type, a list of the wrong length or a NaN, infinite, quoted or oversized number stops the command with one line that names the file and the key. The writer also places the written pair again from the stored points and refuses one that differs by more than `tolerance_ps`, and refuses delay indices that do not increase, a table that does not fit its indices and an arc of another timing sense. A stored point must lie on the profile's constraint grid or be one of its off-grid points, once, with a captured value of 0 or 1. Every stored pin capacitance, delay, transition, setup and hold must lie inside its range in the `[ranges]` table of the spec.

`amtail run` and `amtail liberty` remove the existing library of every corner they are asked for before they write any, so a refused corner keeps no library. `amtail liberty` goes on with the other corners after a refusal, names the libraries it wrote and exits with 2 naming the corners it refused. `amtail run` removes each chosen corner's `gates.json` and report before its first job. `gates.json` records the SHA-256 of every file its gates judged, and `amtail publish` refuses a `gates.json` whose record differs, whose run was of another corner or profile, or whose judged files have changed since. A file that cannot be written (a read-only or full disk) stops the command with one line naming it, and no partial file is left.

| exit code | meaning |
|---|---|
| 0 | the command finished and every gate it ran passed |
| 1 | an accuracy gate missed or an accuracy check stands on the pending list, or `amtail kit` found a cell absent |
| 2 | the spec, the kit or the stored results were refused, a job failed, a file could not be written, or another command holds the build folder |
| 130 | the run was interrupted by SIGINT or SIGTERM |

A job that fails stops the run as an interrupt does, and the command names the failed job.

## Repository layout

| path | contents |
|---|---|
| `amtail/` | the Python package |
| `amtail/decks/` | ngspice deck templates |
| `amtail/sta/`, `amtail/synth/`, `amtail/designs/` | OpenSTA Tcl, the Yosys script and the small design it maps |
| `spec/amtail.toml` | criterion, tolerances, grids, corners, cells and profiles |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with `tests/cases/` for inputs written here and `tests/faults/` for the deliberate test-bug patches |
| `doc/design_review.rst` | the design review table |
