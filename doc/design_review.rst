Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. Findings R1 to R13 come from that review and from a probe made while the plan was fixed. Findings S1 to S5 come from a second reading of the plan and the specification. Findings F1 to F5 were found in the first CI-profile runs of this project. Finding F5 changed the plan, and the change was reviewed once more by one reviewer who was given only the requirements, the plan and the change. That review gave findings C1 to C8. Findings I1 to I4 come from the review of the first landing, which ran ``.ci/run`` on a clean clone, bisected the contour with a separate testbench at skews the flow chose and read the code. Findings D4 and D5 come from the review of the plan's changes after the first landing, and F6 from a probe run of this project. Findings B1 to B11 come from trying the first landing with bad input and faults on a cut-down spec (a 2 x 2 constraint grid and one full contour). Findings D1 to D3 are the plan's own findings on the cheaper search and the three corners, as built. Findings P1 to P9 come from building them: P1 to P3 from runs of this project, and P4 to P9 from the review of the change by one reviewer who was given only the requirements, the plan and the change. Finding G1 comes from the review of the changes after the third landing, and W1 to W9 from building its repair in runs and tests of this project. The repair was then given, with the requirements and the plan, to one reviewer who had no part in it, which gave findings V1 to V8. Findings K1 to K8 are the eight cases of the repair of stored results and spec values, tried on a clone with stored results made by the test suite's helpers, K9 to K12 were found while building that repair, K13 to K21 by a probe of the built repair with further bad input, which ran no ngspice job of the kit, and K22 from reading the spec checks afterwards. Findings L1 to L10 were found while the simulations were moved out of the gates and every gate was made to pass on the figure and limit it prints. Finding G4 of the plan's review is built by the cheaper search by differences, M1 to M10 were found while building it and the contour module's split, and L11 was found while moving the gates. The built change was then given, with the requirements and the plan, to one reviewer who had no part in it, which gave findings N1 to N8. Findings H1 to H5 come from the review of the plan's changes after the sixth landing, and are built by the repair of the CI budget. T1 to T7 were found while building that repair, in runs and tests of this project. The run history at the end names every run that a figure comes from. Where the covering test belongs to a part that is not built yet, the row says so, and the part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covering test or run
   * - R1
     - The CI budget was priced at 0.4 s a transient (a 2 ns window). With real windows and 110 to 220 transients a contour, the CI list took about two hours on two cores.
     - high
     - Each evaluation has its own timeline and the reference its own transient. CI traces full contours at two grid points of a 3 x 3 sub-grid and knees elsewhere. Core-seconds per stage go into every report.
     - ``.ci/run`` on a clean clone restricted to two cores, with its stage times in the CI report. The blockade part of the budget comes with that part.
   * - R2
     - The overnight profile was stated as 15 core-hours. Recounted it is 80 to 100 core-hours.
     - high
     - The budget is restated in the plan. The overnight profile is not run yet.
     - The first overnight run, which comes with the all-cells issue, logs wall seconds and ngspice CPU seconds per stage.
   * - R3
     - Sign-off never saw ss, ff or five of the six cells.
     - high
     - CI characterises its sample at tt, ss and ff, and ``signoff/amtail.toml`` judges all three libraries, so the two ``present`` rows are gone from the pending list. ``signoff/library.toml`` for the committed library is not built yet and is listed.
     - ``signoff run signoff/amtail.toml`` in CI, whose report holds liberty, arcs and reference items for each corner.
   * - R4
     - The job cache missed the copied netlist and the ngspice binary, so a changed device length reused a stale result.
     - high
     - The key holds the rendered deck, the digest of every file the deck reads (start-up files, model files after ``.include`` and ``.lib``, the netlist), the ngspice version and the executable's digest.
     - ``tests/test_inputs.py::test_job_key_follows_every_file`` changes L of XN4 in a copied netlist. The doubled-transmission-gate fault comes with the variation part.
   * - R5
     - One capture failure among the exceedances puts a floor under P(X > x), so the 4 to 6 sigma delays had no solution.
     - high
     - Not built yet. The pending row of the tail model carries the rule.
     - Comes with the tail model.
   * - R6
     - The pass test asked for a crossing after the closing edge, so every latch evaluation failed.
     - medium
     - Not built yet. The latch criterion of the plan is in the pending rows of both latches.
     - Comes with the latches.
   * - R7
     - Warm brackets from whichever neighbour finished first, and a knee at the lowest traced point, made the Liberty value depend on job order.
     - medium
     - Grid points are traced from fixed predecessors. The knee is placed by a parabola through the three lowest points, confirmed by a ray at its vertex.
     - ``tests/test_contour.py::test_knee_does_not_jump_on_a_tie``. ``tests/test_flow.py::test_job_count_does_not_change_results`` reruns the CI contours with one and with eight jobs, and every deck must equal the CI run's.
   * - R8
     - Both profiles shared one baseline, so a CI tail would be flagged against an overnight tail.
     - medium
     - Not built yet. The summaries and diff stand on the pending list.
     - Comes with the diff.
   * - R9
     - On the kit's 4 x 4 grid the knee tables bow between points by about 6.8 ps.
     - medium
     - The constraint axes gain 0.0966, 0.174 and 0.3294 ns, and further points where the bow between grid points needs them (I1, D4). CI uses 0.0186, 0.0576, 0.0966, 0.1353 and 0.174 ns of data transition and 0.0186, 0.0576, 0.0966 and 0.174 ns of clock transition, with eight off-grid check points that sample every interval of both axes.
     - The off-grid and bow gates of the CI run.
   * - R10
     - A diff threshold of one bootstrap spread let the 6 sigma delay move fourfold unflagged.
     - medium
     - Not built yet.
     - Comes with the diff and the tail model.
   * - R11
     - A tail weight equal to the tail count made the CI classifier differ from the overnight one.
     - low
     - Not built yet.
     - Comes with the blockade filter.
   * - R12
     - The kit comparison divided a negative kit hold by 20 ps.
     - low
     - The error is divided by the kit value or 20 ps, whichever is larger in size.
     - ``tests/test_checks.py::test_kit_error_divides_by_size`` (-400 against -414.72 gives 3.5%, 5 against 10 gives 25%).
   * - R13
     - The contour is not monotonic near the setup asymptote, and lines parallel to an axis can cross it twice.
     - high
     - The anchor's failure and every outer end's pass are simulated. The angular-order check without self-crossing replaces a monotonic check. Verification uses rays from the anchor only.
     - ``tests/test_flow.py::test_fastest_point_is_traced_through_its_dip`` on the CI run's contour, and ``tests/test_contour.py::test_angular_order_catches_a_reversal``.
   * - S1
     - A kit drop that replaces only an OSDI model, or an option in ``.spiceinit``, left every job key unchanged, so no job ran again.
     - high
     - The key holds ``.spiceinit`` and every OSDI file it loads. Naming the changed file as the cause belongs to the diff, which is not built yet.
     - ``tests/test_inputs.py::test_kit_loaded_files_hold_startup_files`` and ``test_job_key_follows_every_file``.
   * - S2
     - A knee in the dip (S below S_ind) passes only for short holds, yet Liberty promises every longer hold.
     - high
     - The written pair is the knee pushed out of the dip: setup at least every contour S above the written hold, hold likewise, both at least their independent values. The pair, and each value with the other skew relaxed, are simulated at every grid point.
     - ``tests/test_contour.py::test_safe_pair_leaves_the_dip`` and the written-pair gate of the CI run.
   * - S3
     - Delay quantiles that leave out capture failures report an optimistic sigma.
     - medium
     - Not built yet. The pending row of the tail model carries P(X > x) = [1 - F(t)][f + (1 - f)(1 - G(x - t))].
     - Comes with the tail model.
   * - S4
     - Setup and hold written too large (doubled, or in picoseconds) pass sign-off, because ``differs`` only checks that the cell works at them.
     - high
     - OpenSTA reads the written setup and hold at every grid point, and each must lie within 5% or 2 ps of the directly simulated pair.
     - Faults ``constraint_slip`` and ``doubled_constraints`` in ``signoff/amtail.toml``, and ``tests/test_constraints.py``.
   * - S5
     - The kit-median limit was only recorded for setup and hold, so a 60% error would pass.
     - medium
     - The median of the independent values against the kit's tables is a gate at 25% (plain netlists).
     - The kit-median gate of the CI run.
   * - F1
     - ``compose v values a -b`` in an ngspice control script reads as a difference, so every task vector with a negative entry was shifted.
     - high
     - Each task entry is set on its own ``let`` line.
     - ``tests/test_contour.py::test_independent_values_of_the_hyperbola``.
   * - F2
     - With 17 rays, the contour of captured 0 at 0.174/0.174 ns missed a verification ray near the hold asymptote by 3.98 ps.
     - high
     - The refinement adds rays on both sides of every point that lies off its neighbours' chord, largest gap first, and the ray limit is 27.
     - The contour gate of the CI run.
   * - F3
     - A knee from three rays 12 degrees apart on an asymmetric valley was biased, and the off-grid knee missed the table by 3.3 ps in hold.
     - medium
     - The knee rays are 8 degrees apart and the vertex is searched again up to three times.
     - The off-grid knee gate of the CI run.
   * - F4
     - The hold-axis search of a slow grid point evaluated a point within 0.02 ps of a verification ray.
     - low
     - A verification ray is turned by 0.02 degree steps until no search point lies within 0.1 ps of it.
     - ``tests/test_checks.py::test_verification_ray_turns_off_a_search_point``.
   * - F5
     - S + H is flat near the knee. At 0.0966 ns data and 0.0186 ns clock (captured 1) it changed by 0.2 ps between 50.6 and 53.4 degrees while S and H each moved by about 5 ps, and the off-grid knee missed the table by 3.85 ps in hold.
     - high
     - The knee is still found and reported at full contours, but the written pair of every point of a table lies on the ray at the knee angle of the table's fastest point, from that point's own anchor, pushed out of any dip. The CI run measured the written window 0.28 ps (captured 0) and 3.18 ps (captured 1) over the knee's at 0.174/0.174 ns.
     - ``tests/test_contour.py::test_later_points_write_on_the_first_points_angle`` and the off-grid gate of the CI run.
   * - C1
     - The written angle comes from the ill-conditioned knee of the fastest point. A 0.05 ps change of the contour can turn it by 0.7 degrees and move every written setup and hold by about 1.25 ps, which a diff would report as moves.
     - high
     - Not built yet. The pending rows of the summary and the diff carry the rule: the baseline holds the written angle and later runs reuse it, and the knee is judged by its S + H only.
     - Comes with the summaries and the diff.
   * - C2
     - The push-out raised setup first for every traced point above the written hold. A point far up the setup asymptote, or a hold-side dip, could raise one side by hundreds of picoseconds where the other needed less than a picosecond.
     - high
     - The pair is raised to the independent values first. Then, while a traced point lies strictly above and beyond it, the side that needs the smaller raise to clear that point is raised.
     - ``tests/test_contour.py::test_safe_pair_raises_the_cheaper_side`` and ``test_safe_pair_leaves_no_point_inside``.
   * - C3
     - The anchor lies on every verification ray, so turning a ray could never clear it, and the turning had no count limit.
     - medium
     - Already handled: the anchor is left out of the distance test, and the turning stops after 20 steps with an error.
     - ``tests/test_checks.py::test_verification_ray_turns_off_a_search_point``.
   * - C4
     - A written value taken at the middle of a bracket would fail its own capture check about half the time.
     - medium
     - Already handled: every written value, S_ind and H_ind included, is the passing end of its bracket.
     - The written-pair gate of the CI run.
   * - C5
     - The off-grid check accepts an interpolated hold up to 2 ps under the direct value, and that interpolated pair is never simulated, so the table can promise a failing pair between grid points.
     - medium
     - The pair that the written tables give at every off-grid check point is simulated, alone and with each skew relaxed. At 0.0186/0.0576 ns (captured 0) it pushed out by 10.24%, so the related axis gained 0.0576 ns. At 0.0186/0.0381 ns it then pushed out by 10.004% and stood on the pending list until the written margin of I1 replaced that listing.
     - The interpolated-pair gate of the CI run and ``tests/test_checks.py::test_pair_miss_fails_even_when_listed``.
   * - C6
     - Warm brackets of rays that the predecessor never traced were undefined, and an order-dependent choice would break the job-count test.
     - low
     - Already handled: every grid and off-grid point has a named predecessor, and a ray outside the traced range of both the contour and its predecessor starts from the full range.
     - ``tests/test_flow.py::test_job_count_does_not_change_results``.
   * - C7
     - The sign-off reason for ``differs`` still said that the written values are knees.
     - low
     - The reason now says that they are a joint crossing at a fixed angle, never below the independent values.
     - ``signoff/amtail.toml``.
   * - C8
     - The CI budget was not measured again after the ray limit rose to 27.
     - low
     - Measured on a clean clone restricted to two cores. The figure is in the committed report folder.
     - ``reports/ci-tt/budget.md``.
   * - I1
     - An accuracy check stood on the pending list: the interpolated pair at 0.0186/0.0381 ns (captured 0) pushed out by 10.004%. The separate testbench found four of six off-grid pairs, drawn at random with seed 20261219, on the failing side of the contour, by up to 1.13 ps at 0.129/0.098 ns (captured 1), and the off-grid check points left the data interval from 0.0966 to 0.174 ns unsampled.
     - high
     - The data axis gains 0.1353 ns, after which the worst failing-side bow was 0.313 ps (probe run of commit e9975c1 and the CI run of commit 027a43f), and 0.0576 ns (see D4). The written pair lies a measured margin (``margin_ps``, 0.6 ps at tt, which covers that bow and 0.26 ps of testbench spread) beyond the contour along its ray. In the CI run of commit 027a43f all 48 interpolated-pair trials captured. Eight off-grid points, the reviewer's three locations among them, sample every interval of both axes, and the flow refuses a profile that leaves one out. The interpolated pair is an accuracy gate, and the flow fails when a pending row names any accuracy check.
     - ``tests/test_checks.py::test_pending_list_may_name_no_accuracy_check``, ``test_offgrid_points_must_sample_every_interval``, ``test_bow_gates_just_past_their_limits``, and the bow, margin and interpolated-pair gates of the CI run.
   * - I2
     - Bilinear interpolation was written twice and the "5% or 2 ps" rule three times, partly as module constants. The copy that the delay-grid gate used had no test.
     - medium
     - One lookup and one bound rule in ``amtail/tables.py``, used by every gate, with the bounds read from the ``verify`` section of the spec only.
     - ``tests/test_tables.py`` (on and off the grid in both axes and in the last interval, on a table whose corners all differ, points outside and garbled tables).
   * - I3
     - Judging sat in the command module, and the path module did six jobs. The project listed pandas, scipy and scikit-learn without importing them.
     - low
     - The judging moved into ``amtail/gates.py``. Tool runs, timed paths and OpenSTA's reading of the constraints are three modules. Only numpy and matplotlib are listed, and the tests print their progress as they run.
     - The CI run, ``tests/test_paths.py`` and ``tests/test_constraints.py``.
   * - I4
     - The reports called the wall time of the jobs core-seconds.
     - low
     - Each ngspice run is reaped with ``wait4``, and its own user and system time is summed per job and per stage beside the wall time.
     - ``tests/test_ngspice.py`` and the cost table of the CI report.
   * - D4
     - One margin for every written value uses up the 2 ps bound wherever a value is below 40 ps.
     - medium
     - The margin gate requires that the margin, the bracket tolerance and the worst passing-side bow of the table stay within the bound of every written value. With 0.1353 ns alone the data interval from 0.0186 to 0.0966 ns bowed 1.90 ps on the passing side (captured 1 at 0.0576/0.0771 ns, probe run of commit e9975c1), which left no room for any margin, so that interval gained 0.0576 ns. The CI run of commit 027a43f then measured 1.59 ps of margin, bracket and bow against 2 ps.
     - ``tests/test_checks.py::test_margin_budget_just_past_its_limit``, ``tests/test_flow.py::test_written_values_keep_their_margin_budget`` and the margin gate of the CI run.
   * - F6
     - The contour deck stopped with "timestep too small" when a stop time fell on a multiple of half a time step (probe at 0.129/0.098 ns, captured 0).
     - medium
     - Every stop time is moved 0.37 of a step past the next step boundary, as the arc decks already did.
     - The CI run, which traces that off-grid point.
   * - D5
     - The writer's completeness guard stopped on any missing grid point, so one point of 2058 overnight that did not converge would lose the whole corner's library, although the plan leaves only that arc out and lists it. A stored bracket that did not converge would pass as present and finite.
     - medium
     - A point that does not converge is stored with its bracket and without a pair, and the run goes on. The writer checks the stored results against the profile less the pending rows. Every expected entry must be converged (every stored bracket rechecked against ``tolerance_ps`` and ``max_steps``), finite and made under the same spec, or be pending and absent, in which case its tables are left out. An entry that is both stored and pending is an error.
     - ``tests/test_results.py``: ``test_pending_point_leaves_its_tables_out``, ``test_present_and_pending_entries_stop_the_writer``, ``test_bracket_just_past_the_tolerance_stops_the_writer``, ``test_unconverged_pending_point_is_left_out`` and ``test_unconverged_points_are_stored_and_refused_by_name``. ``tests/test_flow.py::test_library_gates_judge_what_a_pending_point_leaves`` writes the CI library again with one grid point pending and runs the library gates on what is written.
   * - B1
     - ``amtail liberty`` wrote an incomplete library and exited 0 when ``contour.json`` held ``{}``, when every captured-0 grid point was removed, or when a flip-flop's ``arcs.json`` held no arcs.
     - high
     - The guard of D5. Each case stops the writer with the file and the entry named.
     - ``tests/test_results.py``: ``test_empty_contour_file_stops_the_writer``, ``test_missing_captured_zero_points_stop_the_writer``, ``test_flop_without_arcs_stops_the_writer``. The same three inputs made commit 560ff7b exit 0.
   * - B2
     - A ``written_ps`` of NaN was written as ``nan`` into a table, and ``liberty --check`` rendered it into a deck. ngspice kept 0 and ran for 458 s until it was stopped.
     - high
     - Stored results are read and written without NaN or infinity, naming the file and the key. A deck number that is not finite is refused when the deck is rendered. The contour deck stops after a counted number of evaluations, the delay deck after a counted number of window widenings, and an error or warning line of ngspice's own parser stops the job.
     - ``tests/test_results.py::test_nan_in_stored_results_is_refused_by_name``, ``test_results_are_never_written_with_nan``, ``tests/test_contour.py::test_evaluation_limit_below_the_count_fails``, ``test_deck_numbers_must_be_finite``, ``tests/test_arcs.py::test_window_widenings_stop_at_their_count`` and ``tests/test_ngspice.py::test_parser_error_line_stops_the_job``.
   * - B3
     - Results made with ``constraint_index_1 = [0.0186, 0.0966]`` were written under ``[0.0186, 0.174]``, so the values simulated at 0.0966 ns carried the index 0.174 ns.
     - high
     - Every ``contour.json`` entry records the spec digest, the profile, both constraint axes and the off-grid points it was made with, and every ``arcs.json`` the spec digest. The writer refuses results made under another spec and names the key that differs.
     - ``tests/test_results.py::test_results_of_another_grid_are_refused``, ``test_results_of_another_spec_are_refused`` and ``test_changed_spec_file_refuses_the_stored_results``.
   * - B4
     - The spec loader accepted ``nan``. ``chord_ps = nan`` turned refinement off, and ``pushout_pct = nan`` failed later inside ngspice without naming a key.
     - high
     - Every number of the spec, in lists and point lists too, must be finite.
     - ``tests/test_inputs.py::test_spec_errors_name_the_key`` with ``nan`` and ``inf`` cases.
   * - B5
     - The installed ``amtail`` command could not find its decks, because only the Python package was installed.
     - high
     - The deck templates, Tcl, the Yosys script and its design are package data inside ``amtail/``.
     - ``tests/test_install.py`` runs the copy that ``make setup`` installed from a folder outside the repository, one real ngspice deck, OpenSTA and Yosys included, and fails when that copy differs from the source.
   * - B6
     - An unknown profile or corner, or a spec without profiles, ended in a ``KeyError`` traceback.
     - low
     - One lookup for each names the spec file, the key and the known names.
     - ``tests/test_results.py::test_unknown_profile_or_corner_is_one_line`` and ``test_spec_without_profiles_is_one_line``.
   * - B7
     - ``kit --cell nokit_dfrbp_1`` said that the cell was absent and exited 0. A profile naming an absent cell failed without naming the spec file and key.
     - low
     - ``kit`` exits 1 when any cell is absent. The flow names ``profiles.NAME.cells`` in the spec file.
     - ``tests/test_results.py::test_absent_kit_cell_fails_the_kit_command`` and ``test_profile_with_an_absent_cell_names_the_key``.
   * - B8
     - An off-grid check point outside the table was accepted when the spec was read and failed only after the flow had simulated it.
     - low
     - The spec loader checks the off-grid points (outside, on the grid, every interval sampled) and the listed full contours.
     - ``tests/test_inputs.py::test_spec_errors_name_the_key`` (off-grid cases) and ``tests/test_checks.py::test_offgrid_points_must_sample_every_interval``.
   * - B9
     - A cached ``EVAL`` line cut short failed with the run folder's name, and the entry stayed, so every rerun failed the same way.
     - low
     - A cache entry that cannot be read or parsed is named and deleted, and the next run simulates again. Output that fails its parse is never stored.
     - ``tests/test_ngspice.py::test_damaged_cache_entry_is_named_and_dropped`` and ``test_good_cache_entry_is_reused``.
   * - B10
     - SIGINT took 169 s to stop a run with one job, and queued decks started meanwhile. ngspice in batch mode takes SIGINT as the end of one transient and goes on with the deck.
     - medium
     - ngspice runs in its own session. At the first interrupt (SIGINT, or SIGTERM, which the command treats the same way) every ngspice process of the run is killed, no queued job starts, no job starts another deck, and the command exits 130.
     - ``tests/test_jobs.py::test_interrupt_ends_the_run`` for both signals. Its SIGINT case failed on the previous code by running into its time-out.
   * - B11
     - ``publish`` without a sign-off report advised running ``amtail run``.
     - low
     - It names ``signoff run signoff/amtail.toml``.
     - ``tests/test_results.py::test_publish_without_a_signoff_report_names_the_command``.
   * - D1
     - The interpolated split was used whenever both ends captured. A latch's hold ends both follow D below the limit, and a flip-flop end can fail on its final level with a delay below it, so the secant is flat and the bracket shrinks by the clamp alone.
     - high
     - The split comes from the push-out (regula falsi with the Illinois correction, clamped ``split_clamp`` times the tolerance inside the bracket) only when the pass end is at or below the limit and the fail end captured late, with a finite delay above the limit and the output on the captured rail. Otherwise the midpoint is used. A task can be set to use the midpoint only, for the latch hold searches.
     - ``tests/test_search.py``: ``test_ends_on_one_side_of_the_limit_give_the_midpoint``, ``test_latch_hold_task_always_halves``, ``test_trial_that_does_not_capture_falls_back_to_halving``, and a replay of every split against the rule in each deck case. The latch contours come with the all-cells issue.
   * - D2
     - Three corners priced on the loaded tt time left less than a quarter of the CI budget.
     - high
     - Variation, blockade and the ring are not built yet. ss and ff run the same grid, full contours and gates as tt, because the smaller grid of the plan failed the project's own gates (P3). The budget is measured on a clean clone restricted to two cores.
     - ``.ci/run`` on a clean clone restricted to two cores, with the stage times of each corner in ``reports/ci-corners.md`` and the run time in the README.
   * - D3
     - A 2 ps warm bracket carried to another grid point or corner misses by tens of picoseconds and spends more transients than a 20 ps one.
     - medium
     - 2 ps only for predictions within one contour (chord, chain). Values carried from another grid point are extrapolated from the two earlier points of the grid line, values carried from tt are scaled by the ratio of reference delays, and both start ``warm_bracket_ps`` (20 ps) either side. Doublings are limited by ``max_expansions`` and counted apart from ``max_steps``.
     - The transients and prediction errors by source in each corner's report. ``tests/test_search.py``: ``test_bracket_that_does_not_straddle_is_widened``, ``test_bracket_past_its_widenings_stops_the_deck``, ``test_carried_bracket_is_scaled_and_a_chained_one_counted_from_its_base``, ``test_prior_prefers_the_other_corner_then_a_grid_line``.
   * - P1
     - A full contour at ss, at (0.174, 0.174) ns, missed the unseen-ray gate by 2.52 ps at 83 degrees, where the refinement had stopped at ``max_rays`` (27). Every full contour of that run ended with a chord gap above ``chord_ps`` somewhere.
     - high
     - ``max_rays`` is 35. The contour stays in CI, because ss and ff trace the same full contours as tt. A contour whose refinement stops at ``max_rays`` is still judged by the unseen-ray gate alone, as the plan has it. It is not marked unconverged.
     - The contour gates of each corner in the CI run. The run with 35 rays gave 0.735 ps at that point.
   * - P2
     - A full contour whose predecessor or prior was full took that contour's refined angles, filled ``max_rays`` at once and was never refined, which left a 2.44 ps error along the hold asymptote at ss.
     - high
     - Every full contour starts from the fan of ``rays`` angles and is refined on its own.
     - ``tests/test_search.py::test_full_contour_from_a_full_prior_is_refined_on_its_own``.
   * - P3
     - The plan's ss and ff sub-grid of the fastest and the slowest transition of each axis bows too much between grid points. At ff the failing-side bow was 2.58 ps and 6 of 6 interpolated trials failed, and at ss the margin budget was 9.0 ps.
     - high
     - ss and ff use tt's grid and off-grid check points. The CI budget is measured with it.
     - The bow, margin and interpolated-pair gates of each corner in the CI run.
   * - P4
     - The CI budget was not measured for three corners, and an estimate from the reviewer put it between 36 and 44 minutes of the 45 allowed.
     - high
     - Measured, see D2.
     - ``.ci/run`` on a clean clone restricted to two cores.
   * - P5
     - The ss and ff margins reused tt's testbench spread, which should grow with the longer delays at ss. The ss margin then had 0.001 ps of headroom.
     - medium
     - Each corner may set its own ``spread_ps``. ss and ff scale tt's 0.26 ps by the larger ratio of reference delays at the fastest point (0.42 and 0.18 ps). This is an estimate, because the second testbench was run at tt only. The margins follow from bow plus spread plus one tolerance (0.7 and 0.55 ps).
     - ``tests/test_checks.py::test_corner_spread_replaces_the_common_one``, and the margin gates of each corner in the CI run.
   * - P6
     - ``amtail compare`` runs the halving search under the same spec digest, so its results could be taken for the predicted ones.
     - medium
     - compare writes below ``build/compare/SEARCH/``, and every stored contour records its search. The writer refuses results of another search.
     - ``tests/test_results.py::test_results_of_another_search_are_refused``.
   * - P7
     - ss and ff start their brackets from tt's stored contours when no tt run comes first, so their decks depend on what is stored. The match checks the spec digest, search and grid but not the model files.
     - medium
     - Every CI run and every ``amtail run`` of the whole profile traces tt first, so the stored tt contours are the same run's. A run of ss alone takes what is stored. Results stay within the tolerance either way, because every bracket is checked at both ends. The model files are not part of the match, and this is a known weakness.
     - ``tests/test_flow.py::test_job_count_does_not_change_results`` reruns ss from tt's stored contours and requires every deck to equal the CI run's.
   * - P8
     - A chained ray takes its start from a neighbour that may not have converged.
     - low
     - No change. A neighbour that stopped at ``max_steps`` still has a simulated pass end, which is where the chain starts, and one that ran out of doublings stops the deck with an error.
     - None of its own. The deck prints each task's start (``TASK``), which the reports use for the prediction errors.
   * - P9
     - The ss and ff libraries were never mapped by Yosys, because the timed paths ran at tt only.
     - low
     - The timed paths, with the Yosys mapping and OpenSTA, run at every corner. They cost about 4 s a corner.
     - The timed-path gate of each corner in the CI run.
   * - P10
     - The two searches agree within 0.08 ps on every independent value, yet their written pairs differ by up to 3.9 ps, because the knee angle of the fastest point moved by up to 1.4 degrees where S + H is flat, and every written pair of the table lies on that angle.
     - medium
     - None in this change. Both tables pass every gate, since each written pair lies on its own contour plus the margin. The diff must judge the knee by its S + H only (finding C1), and the written angle must come from the committed baseline once there is one (pending row ``summary``).
     - ``amtail compare`` at tt at commit fe3a228, one run of both searches. Its report was replaced by the comparisons at tt and ss of commit b865978 (``reports/search-tt``, ``reports/search-ss``), whose agreement tables give the same kind of figure.
   * - G1
     - The off-grid gate measured the gap along the written ray, but a timing tool reads the hold entry at the written setup. Near the knee a gap d along a ray at angle theta shows as about d (cos theta + sin theta) in either skew. At ss, captured 1, 0.0538 ns data and 0.0736 ns clock transition, a random draw found 1.8 ps along the ray but 2.9 ps in hold at the written setup, against a bound of 2.06 ps.
     - high
     - ``checks:offgrid_pair`` now bisects, at every off-grid check point, the hold needed at the interpolated written setup and the setup needed at the interpolated written hold, and judges both gaps against 5% or 2 ps. The bow, the margin, the margin cover and the margin budget are taken in the same frame (W2, W3). The gap along the ray stays in the report. The drawn point was measured again with this project's own probe and passes on the refined grid (W9).
     - ``tests/test_contour.py::test_fixed_skew_gaps_beyond_the_knee`` (1.5 ps along a 45 degree ray past the knee of a hyperbola must fail, 1.3 ps must pass, both worked by hand), ``tests/test_checks.py::test_offgrid_gate_just_past_its_bound``, and both gaps at every off-grid point of every corner in the CI run.
   * - W1
     - Judged at a fixed skew at tt on the 5 x 4 grid (a work-tree flow run with seven jobs, just before commit f0a4b2c, with ``max_rays`` 60), the written hold of captured 1 at (0.0381, 0.0381) ns lay 2.88 ps above the hold needed at the written setup (bound 2.0 ps), and the contour-pair table lay 1.85 ps on the passing side there, so the margin budget was 3.07 ps.
     - high
     - Both constraint axes gain 0.0381 ns (a 6 x 5 grid), and the off-grid points move to (0.0284, 0.0284) and (0.0479, 0.0479) so that every interval is still sampled. With the margins of W2, the worst written fixed-skew gap in the CI run of commit f0a4b2c was 1.38 ps at tt, 1.66 ps at ss and 1.46 ps at ff.
     - The off-grid and margin gates of every corner in the CI run.
   * - W2
     - In the same run, a margin of 0.75 ps along the written ray showed as 0.43 to 1.13 ps at a fixed skew at tt, because the contour of captured 1 is up to 2.1 times steeper in hold than in setup near (0.0186, 0.0576) ns. A margin set along the ray cannot cover a failing-side bow and the spread in both skews without wasting the bound in the other.
     - high
     - The written pair moves out along its ray until the lesser of its two fixed-skew gaps to the traced contour equals the margin, found by bisection on the contour's polyline. The margin is set per corner and captured value from the worst failing-side fixed-skew gap of that value's contour-pair table, plus the measured spread and one bracket tolerance. The margin cover gate requires every written fixed-skew gap at the off-grid points to be at least the spread. The budget takes the written value's own fixed-skew gap at its grid point.
     - ``tests/test_checks.py::test_written_pair_takes_its_margin_at_a_fixed_skew`` (contour slopes 1, 2 and 0.5), ``tests/test_checks.py::test_margin_budget_just_past_its_limit``, ``tests/test_checks.py::test_bow_gates_just_past_their_limits``, and the margin gates of the CI run.
   * - W3
     - The margin budget adds the worst written gap at any grid point to the worst passing-side bow anywhere in the same table, although the two lie in different cells. At ss it is 1.985 ps against 2 ps with a captured-1 margin of 0.2 ps, so it has 0.015 ps of headroom (CI run of commit f0a4b2c).
     - medium
     - None in this change. The measured written gaps at the off-grid points stay within 1.67 ps. A finer clock axis (0.1353 ns) would lower the passing-side bow of 1.33 ps at (0.1027, 0.1252) ns, at the cost of about six grid points a captured value and corner.
     - The margin budget gate of ss in the CI run.
   * - W4
     - The testbench spread that the margins rested on (0.26 ps, and 0.42 and 0.18 ps scaled from it) came from outside the project.
     - medium
     - A second testbench (``amtail/decks/capture.sp`` and ``amtail/testbench.py``) was written without reading the contour deck. It drives fixed sources for every transient, measures with its own statements and is bisected from Python. At the fastest and the slowest grid point, for both captured values, it finds the hold needed at the written setup and the setup needed at the written hold. The worst differences from the contour deck were 0.053 ps at tt, 0.084 ps at ss and 0.032 ps at ff in the run that set the margins, and each corner's ``spread_ps`` is its own measured figure rounded up. With those margins the CI run of commit f0a4b2c measured 0.053, 0.060 and 0.025 ps. ``checks:spread`` fails CI when a measured spread exceeds it.
     - ``tests/test_flow.py::test_second_testbench_agrees_with_the_contour_deck``, ``tests/test_testbench.py`` (garbled, missing and extra output lines, the bisection against a stand-in), ``tests/test_checks.py::test_spread_gate_takes_the_worst_difference_in_both_orders``.
   * - W5
     - A contour whose refinement stopped at ``max_rays`` was written as good. The analytic hyperbola with ``max_rays = rays + 2`` ended with a 6.0 ps chord gap, and at ``max_rays = 35`` the slowest full contours at tt kept chord gaps of up to 1.96 ps (a work-tree flow run of commit 75365a5's search with seven jobs).
     - high
     - Refinement that stops at ``max_rays`` or at the spacing floor with a chord or asymptote gap above ``chord_ps`` raises ``NotConverged``, and the point is stored and refused as any unconverged point. ``max_rays`` is 60. In the CI run of commit f0a4b2c the slowest full contours end with 51 and 45 rays at tt, 60 and 50 at ss and 51 and 40 at ff, knee rays included, and their verification costs more.
     - ``tests/test_search.py`` (the hyperbola at ``rays + 2`` and at 33 rays refused, at 34 and 60 converged), ``tests/test_contour.py::test_ray_count_stops_at_its_limit``.
   * - W6
     - The captured-0 slowest full contour at ss ends with 60 traced rays in the CI run of commit f0a4b2c, knee rays included, so a small change of the kit or the spec can leave it unconverged.
     - low
     - None in this change. It would show as an unconverged point that stops the writer, never as a wrong table.
     - The CI run at ss.
   * - W7
     - A stored written pair of -5000 ps or 1e300 ps was refused only if it was not finite.
     - medium
     - The writer's guard places the pair again from the stored points at the stored written angle with the corner's margin, by the tracer's own function, and refuses a stored pair or contour pair that differs by more than ``tolerance_ps`` in either skew, or a written angle with no traced point.
     - ``tests/test_guard.py``.
   * - W8
     - The written pair is placed on the polyline of the traced contour. Between the few rays of a local contour the polyline lies on the passing side of a convex contour, so the fixed-skew gaps it gives are smaller than the true ones. On the hyperbola the written pair has 0.74 ps of hold gap by hand where the polyline gives 0.60 ps.
     - low
     - None. The error places the pair further out, and the off-grid gate measures the written tables directly.
     - ``tests/test_contour.py::test_later_points_write_on_the_first_points_angle``.
   * - W9
     - The drawn point of G1 lies between the off-grid check points, where the fixed-skew gate does not look, because a random draw is a score and not a gate.
     - medium
     - ``amtail probe`` measures both fixed-skew gaps of the written library at any point. On the 6 x 5 grid with the margins of W2 it gives, at that point, a hold needed at the written setup of 39.47 ps against 40.60 ps written (1.13 ps, bound 2.0 ps) and a setup needed at the written hold of 192.87 ps against 193.69 ps written (0.82 ps). The refined grid passes it, so it is not on the pending list. The point is not added to the fixed off-grid set.
     - ``amtail probe --corner ss --point 1 0.0538 0.0736`` on the build of the CI profile.
   * - V1
     - A check point near the end of its interval shows little of the bow there: at 0.99 of an interval a quadratic bow shows at 0.03 of its size. If the last data interval gained 0.15465 ns, both points at 0.1545 ns would sit at 0.99 of the lower half.
     - high
     - Every interval of each axis must now hold a check point in its middle half, and the spec loader refuses the profile otherwise. The CI points meet this today. The reviewer's second case, an interval left without any point, was already refused by the loader.
     - ``tests/test_checks.py::test_offgrid_point_must_lie_in_the_middle_half_of_its_interval`` (0.11595 and 0.15465 ns pass, 0.1159 and 0.1547 ns fail on 0.0966 to 0.174 ns).
   * - V2
     - Eight diagonal check points leave 14 of the 20 cells unsampled. A failing-side bow of 0.40 ps along data interval 1 and 0.40 ps along clock interval 4 reads at most 0.40 ps at the eight points, yet adds to 0.80 ps at (0.0284, 0.1353) ns.
     - medium
     - None in this change, because one-axis bows at the middle of every interval cost nine more knee searches a captured value and corner. The overnight profile's check points are those one-axis middles.
     - None in CI.
   * - V3
     - In a dip, the passing holds at a written setup below S_ind form a window, so a hold bisected at that setup can pass the gap gate while a longer hold fails.
     - medium
     - Already handled. A written setup below the point's own S_ind gives no predicted crossing, so its search is undecided and the gate fails. The relaxed trials of every interpolated pair (setup alone, hold alone) stay.
     - ``tests/test_checks.py::test_wrong_table_is_not_simulated`` (a written setup below the independent setup) and the interpolated-pair gate.
   * - V4
     - Every measured spread (0.025 to 0.084 ps) is below the 0.1 ps bracket of its searches, so each is known only within about 0.1 ps. The ss spread read 0.084 ps in one run and 0.060 ps in the next with other margins.
     - medium
     - None in this change. The margin carries one bracket tolerance. Finer brackets for the spread searches would cost about three transients a search.
     - The spread gate of each corner in the CI run.
   * - V5
     - The ss margin budget of 1.985 ps has less headroom (0.015 ps) than the spread it leaves out (0.060 ps). Against a second testbench it would read 2.045 ps.
     - medium
     - None in this change, see W3. A clock grid point at 0.1353 ns is the fix.
     - The margin budget gate of ss in the CI run.
   * - V6
     - The margin is applied to the lesser fixed-skew gap, while the failing-side bow may lie in the other skew. At a hold 2.78 times steeper than setup, a margin met separately in each skew would use about 0.7 ps less of the hold bound.
     - low
     - None in this change. It costs budget and is never unsafe.
     - None.
   * - V7
     - The gap gate takes 5% of the needed value and the budget 5% of the written value, so near 40 ps a value can pass one and miss the other by up to 0.1 ps.
     - low
     - None in this change. Written values between 38 and 42 ps occur at every corner of the CI profile, so such a value can be judged up to 0.1 ps apart by the two gates.
     - None.
   * - V8
     - max_rays 60 was not priced before it was set.
     - low
     - Measured after the change, see the pending row ``budget:ci``. The tt corner cost 1.24 times the wall time of the commit before on the same machine.
     - ``reports/budget.md``.
   * - K1
     - Results made under the kit were written with exit 0 after ``PDK_ROOT`` was pointed at a copy of the kit with one model file changed. The stored results recorded no kit digest, ngspice version or executable digest.
     - high
     - Every stored record carries ``made_under`` with the SHA-256 of every file a run loads and of the corner's kit Liberty, each named below ``PDK_ROOT``, and the ngspice version and executable digest. The writer refuses a difference by the file and the entry. The later corners' brackets start only from first-corner contours whose record matches in full.
     - ``tests/test_provenance.py``: a copied kit with the same files is accepted, and one byte added to ``sg13g2_moslv_mod.lib``, the typ kit Liberty or the LEF is refused by that file's name. Another ngspice version or executable digest and the kit name nokit are refused, and carried brackets skip a contour with another model digest.
   * - K2
     - tt's results copied to ``results/ss`` were written as ``amtail_ss.lib`` with tt's values and exit 0.
     - high
     - Every stored record carries its corner's name, process, supply, temperature and kit Liberty name. A record of another corner than its folder, or of other corner settings than the spec's, is refused by name, and so is an ``arcs.json`` whose ``corner`` is not its folder's.
     - ``tests/test_provenance.py``: tt results under ``results/ss``, another supply, temperature or process in the record, and ``arcs.json`` holding ss under tt.
   * - K3
     - Stored JSON that parsed but had the wrong shape (a string for ``written_ps``, ``grid: null``, a list for ``arcs.json``, a bracket of two values, ``steps`` as a string, an arc without ``cell_rise``, ``"NaN"`` as a string) stopped the writer with a traceback and exit 1.
     - medium
     - Each file is checked against its own schema when it is read (``amtail/schema.py``), which names the file and the key in one line and exits with 2. A delay table that does not fit its own indices is refused by the writer's guard.
     - ``tests/test_provenance.py::test_garbled_results_are_one_line`` over the edits in ``tests/cases/garbled_results.toml``, with a bracket of three values and a step count of 9.5 as the cases just past the limit.
   * - K4
     - A spec with ``corners = []``, or with no cells and no combinational cells, gave an IndexError in ``run``, did nothing with exit 0 in ``liberty``, an empty table in ``publish`` and libraries without a cell.
     - medium
     - The spec loader refuses a profile without corners, without any cell, or naming a corner or cell twice, by key. A profile cell must be a flip-flop and a combinational cell a logic cell.
     - ``tests/test_provenance.py::test_spec_loader_refuses_by_key``, with one corner and combinational cells only as accepted cases.
   * - K5
     - ``functions = {Y = 3}``, ``held = {RESET_B = "x"}``, ``measured = "Z"``, ``data = []`` and a ``load_index`` past the kit's delay template gave tracebacks or a failed first job, after which the run went on for 2.5 minutes.
     - medium
     - The loader refuses a function that is not a string or not of an output, a held level other than 0 or 1, a measured pin that is not an output, no data pins and a pin in two roles. Against the kit of every corner, before any job, a pin the kit's cell lacks, a kit pin without a role and a load index past the template are refused by key.
     - ``tests/test_provenance.py`` over ``tests/cases/spec_edits.toml``, with load index 7 (the template's last) accepted and 8 refused, and held levels 0 accepted and 2 refused.
   * - K6
     - ``liberty`` for three corners where ss was refused rewrote the tt library and left the older ss and ff libraries in ``build/lib``, where signoff could read them.
     - high
     - ``amtail liberty`` and ``amtail run`` remove the earlier libraries of every corner they were asked for before they write any. After a refusal the other corners go on, and the command names the libraries it wrote before it exits with 2 and the refusals.
     - ``tests/test_provenance.py::test_refused_corners_leave_no_library``: stale ss and ff libraries, ss refused by its corner and ff without results. ``test_crash_in_a_later_corner_leaves_no_library``: a planted crash while reading results.
   * - K7
     - A job that failed while others ran let the running jobs finish all their remaining decks before the run stopped.
     - medium
     - The first failure kills the other jobs' ngspice runs as an interrupt does, starts no queued job, lets ngspice run again in the same process afterwards and raises an error that names the failed job (exit 2). A failure that is not the project's own error is logged with its traceback.
     - ``tests/test_jobs.py::test_failed_job_stops_the_others`` (a job fails while two others run decks of 1000 transients) and ``test_failed_job_is_named_and_ngspice_can_run_again``.
   * - K8
     - A corner whose kit Liberty file was missing was found only when that corner started, after tt had run.
     - medium
     - ``amtail run`` reads the kit of every corner of the profile before the first job and refuses a missing kit Liberty as ``corner.NAME.liberty``.
     - ``tests/test_provenance.py::test_spec_is_read_against_the_kit_before_any_job`` with ss's kit Liberty renamed to a nokit name, which must leave the build folder unwritten.
   * - K9
     - A cell whose measured output follows the inverted state (``measured = "Q_N"``) passed the loader, although the contour deck judges capture on an output that follows the stored state. Only the second testbench refused it, after every contour had run.
     - medium
     - The loader refuses a measured output that does not follow the first state variable.
     - ``tests/cases/spec_edits.toml``, case "a measured output of the inverted state".
   * - K10
     - A flip-flop with ``edge = "falling"`` passed the loader and failed in its first arcs job.
     - low
     - The loader refuses a falling edge as not built yet. The latches of the all-cells issue bring the falling edge with them.
     - ``tests/cases/spec_edits.toml``, case "a falling clock edge".
   * - K11
     - The ngspice start-up script of the installation (``spinit``) and the code models it loads are in neither the job key nor the stored record, so an ngspice option set there changes no key.
     - low
     - None in this change. Adding them to the job key would re-simulate every deck of every run once. The kit's ``.spiceinit``, where the kit sets its options and OSDI models, and the executable are both in the key and the record.
     - None.
   * - K12
     - The job cache keys each kit file by its absolute path, so a kit copied to another ``PDK_ROOT`` with the same files re-simulates every deck, although its stored results are accepted.
     - low
     - None in this change. It costs one uncached run and never reuses a wrong result.
     - None.
   * - K13
     - A stored file with an integer of 400 or 5000 digits, lists nested 3000 deep or a key given twice gave an OverflowError, ValueError or RecursionError traceback, or was read with the last of the two keys.
     - medium
     - The reader refuses an integer beyond the float range, any JSON the parser cannot take and a key given twice, in one line with the file named.
     - ``tests/test_provenance.py::test_unreadable_json_is_one_line``.
   * - K14
     - Delay indices emptied or reversed, and an arc of another timing sense, fitted the schema and were written (an empty index crashed the writer).
     - medium
     - The guard refuses delay indices that are not two or more increasing values and an arc whose timing sense is not the cell's.
     - ``tests/cases/garbled_results.toml``, the guarded cases.
   * - K15
     - A crash while reading a later corner's results in ``liberty`` left the stale libraries of that corner and of every later one.
     - high
     - Every asked-for corner's library is removed before any is written (see K6).
     - ``tests/test_provenance.py::test_crash_in_a_later_corner_leaves_no_library``.
   * - K16
     - A profile with ``cells = [["sg13g2_dfrbp_1"]]`` or a list inside ``corners`` gave a TypeError traceback in the loader.
     - low
     - The loader refuses profile cells, combinational cells and corners that are not names.
     - ``tests/cases/spec_edits.toml``, case "a profile cell given as a list".
   * - K17
     - ``publish`` took a signoff report whose figures were not numbers (AttributeError traceback), crashed on a ``gates.json`` of an unknown corner, and wrote tt's report titled ss from a ``gates.json`` whose identity said ss.
     - medium
     - The signoff figures must be numbers, and ``publish`` refuses a ``gates.json`` whose identity names another corner or profile.
     - ``tests/test_flow.py::test_publish_refuses_a_run_summary_of_another_record``.
   * - K18
     - ``probe`` gave tracebacks for a captured value of 2 or ``x`` and for a library that is not text.
     - low
     - Both are refused in one line. The probe still does not check that the library was written from the present results, because it is a score and not a gate.
     - ``tests/test_provenance.py::test_probe_refuses_a_captured_value_of_2_or_a_binary_library``.
   * - K19
     - The writer takes each cell's area from the kit LEF, which was not in the stored record, so a changed LEF was written without a refusal.
     - medium
     - The LEF's digest is in the record, so changed areas refuse the stored results until the next ``amtail run``.
     - ``tests/test_provenance.py::test_kit_drop_with_one_byte_added_is_refused``, with one byte added to the LEF.
   * - K20
     - A logic function such as ``"!(A"`` was refused only by the arcs job, with no key named, and ``next_state`` and ``clear`` were never read against the kit.
     - low
     - Before any job, a logic function must be one input or its complement, and ``next_state`` and ``clear`` must be Liberty functions of the cell's inputs.
     - ``tests/cases/spec_edits.toml``, the last three kit cases.
   * - K21
     - ``--corner tt --corner tt`` wrote the tt library twice and would run tt twice. Values that fit their shape but not the physics (a capacitance of 1e300, an anchor at 1e308 ps) are still written.
     - low
     - A corner named twice is taken once. No physical range is set for stored values, because the gates judge the written values.
     - ``tests/test_provenance.py::test_corner_named_twice_is_written_once``. None for the ranges.
   * - K22
     - A held level that asserts the cell's clear (``held = {RESET_B = 0}`` with ``clear = "!RESET_B"``) passed every check, and the run would only find it when no contour point converged.
     - medium
     - The loader evaluates ``clear`` where every pin it names is held, reading ``!``, ``&``, ``|`` and brackets, and refuses held levels that assert it. A clear that names a pin that is not held, or uses Liberty's space or ``^`` operators, is not evaluated.
     - ``tests/cases/spec_edits.toml``, cases "a held level that asserts clear" and "a clear that also names a pin that is not held".
   * - L1
     - The off-grid gate printed the largest fixed-skew gap against the 2 ps floor, but judged each gap against 5% of its own needed value or 2 ps. A 9 ps gap at 200 ps passed while the report showed 9.000 ps against a limit of 2 ps.
     - medium
     - The gate prints the gap and the bound of the value furthest past its own bound, or nearest to it when none is past, names that value in its note and passes when that gap is within that bound. A value past its bound always ranks first, and ties go by size and then by name, so the order of the rows never changes the value printed.
     - ``tests/test_checks.py::test_offgrid_gate_just_past_its_bound`` (at 2 ps, at 9.525 ps for 190.5 ps and 0.01 ps past each) and ``test_offgrid_gate_prints_the_value_nearest_its_own_bound``, both orders of unequal values.
   * - L2
     - The margin budget printed its largest sum against the least bound of all written values, so a sum of 6.5 ps at a written setup of 130.5 ps, within its own 6.525 ps, passed against a printed limit of 2 ps.
     - medium
     - The budget prints the sum and the bound of the value nearest to or furthest past its own bound, as in L1.
     - ``tests/test_checks.py::test_margin_budget_prints_the_value_nearest_its_own_bound``, at the 6.525 ps bound and 0.01 ps past it, in both orders.
   * - L3
     - The OpenSTA gate printed its largest gap against ``interp_ps`` and took its verdict from the rows' own flags, each judged against its own bound.
     - medium
     - The gate judges every setup and hold value against its own bound from the spec, prints the pair of the value nearest to or past its bound and passes on that pair alone.
     - ``tests/test_checks.py::test_sta_gate_prints_the_value_nearest_its_own_bound`` (at 6 ps for a setup of 120 ps, 0.01 ps past it, and a row flagged as failed within its bound) and ``test_sta_gate_takes_the_worst_gap_in_both_orders``.
   * - L4
     - The timed-paths gate printed the signed error of its worst path, so a path 12% faster than ngspice showed -12.000% against a limit of 10%, and took its verdict from the path rows.
     - medium
     - The gate prints the error largest in size, names its path and edge with the sign, and passes when that error is within ``tolerance_pct``.
     - ``tests/test_checks.py::test_timed_gate_judges_the_error_largest_in_size``, at the limit, 0.01% past it with either sign and in both orders.
   * - L5
     - The off-grid, bow and cover gates missed on an undecided fixed-skew search whatever their figure, and printed 0 when no gap was decided (the cover showed 0.000 ps against 0 ps and missed).
     - medium
     - Undecided searches are counted by a gate of their own, ``checks:fixed_skew_search``, with a limit of 0. The other gates judge the decided gaps. A gate whose table has rows but no decided gap misses on the count of undecided searches against a limit of 0, so a library whose every written search is undecided, as after a slipped unit, still gets its other gates and its report. The first build stopped such a run with a GateError instead, and signoff's ``constraint_slip`` and ``doubled_constraints`` faults then failed on the CI run of commit 0ea22f4, because the command exited before OpenSTA's gate printed its miss.
     - ``tests/test_checks.py::test_offgrid_gate_leaves_undecided_searches_to_their_own_gate``, ``test_bow_gates_just_past_their_limits`` and ``test_wrong_table_is_not_simulated``, and the two faults of ``signoff run`` in CI.
   * - L6
     - A NaN in a measured row was kept or dropped by ``max`` by its position: contour errors of 0.3 ps and NaN passed, and NaN and 0.3 ps missed. A trial flag of ``"false"`` counted as a capture in the written-pair and interpolated-pair gates.
     - medium
     - The worst value and the median refuse anything that is not a finite number, and every gate checks the numbers and flags it reads, with a GateError that names the key. Stored files were already refused by their schema, so only rows measured within a run could carry such a value.
     - ``tests/test_checks.py``: non-finite, string and missing numbers for the worst value, the median and the contour, off-grid, margin, bow, spread, OpenSTA, timed-paths and kit median gates, NaN before and after a valid value, and a string or missing flag for both pair gates.
   * - L7
     - A figure 0.0004 ps past a 2 ps limit was printed as 2.000 ps against 2 ps with a miss.
     - low
     - A figure and limit that would round onto each other are printed with as many more decimals as it takes for the printed pair to compare as the values do, in the log and in the report.
     - ``tests/test_checks.py::test_printed_figure_and_limit_compare_as_the_values_do``.
   * - L8
     - The report wrote the kit floor as 20 ps and the off-grid bound as 5% or 2 ps in its text, and the README's gate table repeated the spec's values.
     - low
     - The report reads ``kit_floor_ps``, ``interp_pct`` and ``interp_ps`` from the spec, the kit median gate names its floor in its note, and the README names the spec keys. The cross-corner table shows the off-grid gap nearest its bound with that bound.
     - ``tests/test_checks.py::test_report_reads_its_bounds_from_the_spec``, with a spec of 33 ps, 7% and 3 ps.
   * - L9
     - The test of the writer's missing grid point accepted any exception, and the gate tests accepted any GateError whatever its cause.
     - low
     - Each check names the error class meant (``LibertyError`` for the writer) and the message of its cause.
     - ``tests/test_checks.py``.
   * - L10
     - The gates module ran ngspice, OpenSTA and Yosys itself, so a gate could not be judged from measured rows without the tools.
     - low
     - The runs are in ``amtail/measure.py`` and ``amtail/gates.py`` only judges measured rows against the spec. The code was moved as it was, so the decks it renders are byte-identical and the job cache still reuses them.
     - The decks rendered by the off-grid checks, the spread points and the probe, with the tracer's run and the second testbench replaced by stubs, were compared before and after the move and are byte-identical (7 decks). The comparison is not kept as a test.
   * - G4
     - A cross-corner prediction from the nearest point already traced at that corner depends on which jobs have finished, so two runs start different brackets, build different decks and write different values (finding R7 again).
     - medium
     - A later corner's value is tt's value at the same point plus the difference between that corner and tt at the point's fixed wave predecessor (``amtail/flow.py``, ``Flow.prediction``). A point starts only when its wave predecessor at its own corner is done, and tt runs whole before a later corner starts, so tt's point and predecessor are stored first. Without stored tt contours of the same spec, kit and ngspice the grid rule holds, and a later corner's first point is tt's value scaled by the reference delays. Each source's half-width is a spec value, so nothing depends on the run in progress.
     - ``tests/test_flow.py::test_job_count_does_not_change_results`` with one job and with eight at tt, ss and ff, each requiring every deck to equal the CI run's, and ``tests/test_search.py::test_later_corner_adds_the_difference_at_the_wave_predecessor``, worked by hand.
   * - M1
     - A bracket carried from tt to ss or ff was tt's value scaled by the ratio of reference delays and started 20 ps either side. In the CI run of commit f0a4b2c its median prediction error was 5.0 ps on rays and 6.9 ps on independent values at ss and ff, and it cost 8.3 and 9.0 transients a point.
     - medium
     - The corner rule of G4. Computed from the stored tt, ss and ff contours of that run, it misses by a median of 1.39 ps on the ray at the written angle and 1.11 ps on the independent values. Only the first point of a corner is scaled.
     - The source tables of ``reports/ci-ss/report.md`` and ``reports/ci-ff/report.md``, from the CI run of commit 0ea22f4, published from the cached CI run of commit 64b7fb2, which reused its decks.
   * - M2
     - Every value carried from another grid point started 20 ps either side, although in the CI run of commit f0a4b2c the independent values missed by a median of 0.48 ps and the rays by 2.03 ps. The chord and chain brackets started 2 ps either side with medians of 0.60 and 0.36 ps.
     - medium
     - One half-width per source in ``[contour.half_width_ps]``, about twice the median error of that source in that run, with the figures beside the values. Independent values and rays are separate sources, because their errors differ by a factor of four.
     - ``tests/test_inputs.py`` (each key missing, unknown, of the wrong type and just outside its range), ``tests/test_search.py::test_corner_bracket_starts_from_its_own_half_width`` and ``test_rays_only_the_prediction_covers_are_chained_from_the_root``.
   * - M3
     - Regula falsi on the push-out itself lands on the pass side of a push-out that rises ever faster towards the failure, so a narrow bracket still took three splits after its two ends. Over the 368 first splits at tt in the decks of the CI run of commit f0a4b2c, the first split lay a median of 2.2 tolerances from the crossing.
     - medium
     - The split interpolates the reciprocal of the push-out beyond the reference delay, which is close to linear in the skew near the contour. Over the same 368 first splits it would have lain a median of 0.49 tolerances from the crossing. A pass end at or below the reference delay has no reciprocal and gets the midpoint.
     - ``tests/test_search.py::test_split_lands_on_an_inverse_push_out_from_either_side`` (an inverse push-out, where the first split lands on the root from either side, and every split checked against the rule), ``test_pass_end_at_the_reference_gives_the_midpoint``.
   * - M4
     - After a split landed within a tolerance of its pass end, the clamp placed the next split only 0.45 tolerances inside, which often passed again.
     - low
     - A split within ``split_close`` tolerances of the pass end moves in to that distance, so a failure there closes the bracket. The first build closed from the fail end as well, and the testbench spread gate then missed at tt (0.084 ps against 0.06 ps), because a pass a closing step above the fail end is written up to 0.09 ps beyond the crossing. Near the fail end the split now stays at the clamp, so the pass end lies at most ``split_clamp`` tolerances beyond it there.
     - ``tests/test_search.py::test_split_next_to_an_end_closes_the_bracket`` (both ends) and ``test_split_in_a_narrow_bracket_is_clamped_inside_it``; the testbench spread gate at every corner of the CI run.
   * - M5
     - ``amtail compare`` at ss traced every contour without tt, from the first-point rule, so it did not measure the search that CI runs at ss.
     - low
     - At a later corner each search starts from the tt contours that it stored itself in an earlier compare at tt, with the same stamp check as ``amtail run``.
     - ``reports/search-ss/report.md``, from ``amtail compare`` at ss of commit b865978, which started from the 76 tt contours of each search.
   * - M6
     - The report gave two transients-a-point figures: one over the grid contours only, and one over the grid and off-grid contours in the source table.
     - low
     - One figure, over every grid and off-grid contour with each deck's reference and anchor and without the verification rays and pair trials, with that scope written beside it in each report.
     - The run reports in ``reports/``, published from the cached CI run of commit 64b7fb2.
   * - M7
     - ``tests/test_search.py`` compared the two searches by zipping their points, which would hide a missing one, and built a transient count that it never checked. ``tests/test_contour.py`` checked S_ind within 1 ps through an offset of 1e9, and accepted either "anchor passes" or "inner end", of which only the second was reached. ``tests/test_inputs.py`` accepted any exception from the ngspice output check.
     - low
     - The point counts are checked, the zip is strict and the predicted search must spend fewer transients. The hyperbola test checks the knee's S + H against its value of 140 ps. The anchor test places a passing island at the anchor and expects "anchor passes", and a new test expects "inner end of task 1 passes after 8 widenings". The output check expects ``NgspiceError``.
     - The tests named.
   * - M8
     - The contour module did five jobs in 706 lines, the margin lookup and the arc key were each written three times, and ``previous``, ``prior``, ``carried``, ``written`` and ``full`` each meant two things.
     - low
     - Deck values are in ``amtail/deck.py`` with the deck code, the geometry in ``amtail/geometry.py``, the knee and written pair in ``amtail/knee.py``, each bracket source is a function of ``amtail/brackets.py``, and ``amtail/contour.py`` keeps the rounds. ``spec.margin_ps`` and ``Arc.key`` are written once. The names are now ``predecessor``, ``Prediction``, ``first_corner``, ``trials`` and ``trace_whole`` or ``trace_knee``. The deck's mode and next values are the ``Mode`` and ``Next`` enums, with a one-line table above the deck's state block.
     - The cached rerun of the CI profile after the split reused all 491 decks (commit 0c44d9d), and ``tests/test_contour.py::test_deck_state_table_matches_the_python_names``.
   * - M9
     - ``python3 -m amtail`` run from the repository imports the package from its folder and reads each deck template as it renders it. A placeholder renamed in the source during a run stopped that run with "placeholders left unset".
     - low
     - None in the code. The README tells you to run from a second worktree while you edit, as the runs of this change did.
     - None.
   * - L11
     - An undecided row of the contour-pair table stops the margin gate with an error before the undecided-searches gate can report it as a miss.
     - low
     - None yet. The run stops with the row named, so nothing passes on it.
     - None.
   * - M10
     - The spread gate compared the pass ends of two searches each bracketed to ``tolerance_ps`` (0.1 ps), so a spread of 0.04 to 0.09 ps judged where each pass end fell in its bracket as much as how far the two testbenches disagree. With the new split the spread measured that way rose to 0.095 ps at ss and 0.058 ps at ff, above the spec's 0.09 and 0.04 ps.
     - medium
     - Both testbenches bracket the needed skews of the spread to ``spread_tolerance_ps`` (0.01 ps), because the margin already holds one ``tolerance_ps`` for the bracket. Measured so, the spreads were 0.010, 0.107 and 0.004 ps at tt, ss and ff. The ss disagreement is real: at the fastest point of captured 1 the push-out rises only about 1.1 ps per ps of hold near the limit, so the two testbenches' reference delays, about 0.1 ps apart out of 370 ps, move the crossing by as much. The ss spread is now 0.11 ps by the spec's rule (the measurement rounded up), and tt and ff keep their earlier values as upper bounds. The same rule then asks a margin of 0.25 ps for captured 1 at ss, but the margin budget was already 1.992 ps of 2 ps (hold of captured 1 at 0.0186 and 0.0381 ns), so the margin stays 0.2 ps, the margin cover still holds with 0.130 ps to spare, and the shortfall stands on the pending list as ``margin:ss``.
     - ``tests/test_flow.py::test_second_testbench_agrees_with_the_contour_deck`` (both brackets at most ``spread_tolerance_ps`` wide), and the spread and margin cover gates at every corner of the CI run.
   * - N1
     - The margin of captured 1 at ss (0.2 ps) is below what the spec's margin rule gives with the spread measured at ``spread_tolerance_ps`` (0.25 ps), yet the ss library is written with it.
     - high
     - None in this change. The margin budget of the same written values is 1.992 ps of 2 ps, so a larger margin misses that gate, while the margin cover, which holds every written gap at the off-grid points to the spread, passes with 0.130 ps to spare. The shortfall stands on the pending list as ``margin:ss``. The reviewer's fixes are a finer ``tolerance_ps`` at ss, which leaves room for the rule's tolerance term, or a grid point where the 1.7 ps passing-side bow lies. Neither is built.
     - The margin budget and margin cover gates at ss in the CI runs of commits 0ea22f4 and 64b7fb2.
   * - N2
     - The ss spread gate passes at 0.107 ps against 0.11 ps, closer than the 0.01 ps to which each of its two searches is resolved. The spread is measured at the fastest and the slowest grid point of each captured value, two points where the plan asks at least four.
     - medium
     - None in this change. The spread was set by the spec's rule (the measurement rounded up to 0.01 ps). More testbench points cost CI time that the budget does not have, and the overnight profile's four points were not run. The shortfall stands on the pending list as ``spread:testbench_points``.
     - The spread gate in the CI runs.
   * - N3
     - The margin budget of 1.992 ps at ss might come from contours traced before the change, while the new split moves each traced point within its tolerance.
     - medium
     - No change needed. The figure is from the CI runs of commits 0ea22f4 and 64b7fb2, traced with the search as built, and every gate is judged again in every run.
     - The margin budget gate at every corner of every CI run.
   * - N4
     - The reciprocal split can stall when the pass end's push-out is only numerical noise above the reference, because every trial then lands on the clamp next to the fail end until the Illinois weight has been halved many times, and a point could run out of ``max_steps``.
     - medium
     - None in this change. In the CI run of commit 64b7fb2 no point of the 1627 needed more than 12 of the 20 steps (tt), and none at ss or ff more than 9. A least push-out for the reciprocal split, or the midpoint after two clamped trials in a row, would bound it. No test plants such a push-out yet.
     - The step counts of the stored brackets in the CI run.
   * - N5
     - A bracket that doubles outwards has no bound other than ``max_expansions``, so a scaled prediction at a later corner's first point could widen past the anchor.
     - low
     - Already bounded for rays: an inner end at or inside the anchor is set to the anchor, which is known to fail, as before this change. An independent value has no such bound and stops the deck with an error naming the task after ``max_expansions``, never with a value.
     - ``tests/test_search.py::test_bracket_that_does_not_straddle_is_widened`` and ``test_bracket_past_its_widenings_stops_the_deck``.
   * - N6
     - A gate given no rows could pass with an undecided count of zero.
     - low
     - No change needed. The off-grid, bow and cover gates stop with a GateError when their table has no rows, and only a table with rows but no decided search misses on the count. The row count is not compared with what the profile expects.
     - ``tests/test_checks.py::test_bow_gates_just_past_their_limits`` ("no fixed-skew gap was measured") and ``test_offgrid_gate_leaves_undecided_searches_to_their_own_gate``.
   * - N7
     - The worst unseen-ray error at ss rose to 0.562 ps with the predicted search against 0.394 ps with halving.
     - low
     - Explained, not mended. It lies on a ray at 2.8 degrees between the outermost traced ray and the hold axis of captured 0 at the fastest point, where the contour is continued by its asymptote within ``chord_ps``, and the halving search happened to refine that side further. The ``search:contour_error`` row keeps the figures.
     - ``reports/search-ss/report.md``.
   * - N8
     - tt runs whole before ss and ff, so cores stand idle while tt's slowest contours and their verification finish, which the transients figure does not show.
     - medium
     - None in this change. A later corner's point could start once tt's same point and predecessor are done, as the plan allows, which needs the corners in one job graph. The transients figure states its scope in every report, and the two-core CI time is measured in ``reports/budget.md``.
     - The CI run of commit 0ea22f4.

   * - H1
     - By the plan's own figures CI did not fit: 11401 ngspice CPU s took 5981 s on two cores, and the 1 ps testbench would add about 1560 CPU s.
     - high
     - Verification rays start from the bound around the traced crossing, the contour deck saves only its output and stops the reference after its data pulse, the corners run side by side on one pool, ss and ff run a 2 x 2 sample, and the 1 ps testbench starts 1 ps either side of the contour deck's value.
     - The uncached ``.ci/run`` on all cores and on two, in ``reports/budget.md``.
   * - H2
     - The 1 ps step and a history of its own move the needed skews by up to 0.19 ps each, while the ss margin budget stood at 1.992 of 2 ps.
     - high
     - The second testbench runs at a 1 ps step after two cycles of its own, at four grid points per captured value at every corner, and each corner's spread and margins are set from it by the spec's rule. Where the margin budget then missed at tt, both constraint axes gained 0.0771 ns. This closes the pending rows ``margin:ss`` and ``spread:testbench_points`` of findings M10, N1 and N2.
     - The spread and margin gates of every corner in the CI run; ``tests/test_testbench.py::test_half_step_agrees_with_the_testbench_step`` and ``test_contour_deck_step_gives_another_answer``.
   * - H3
     - Cutting ss to the grid's first interval would have replaced the cases where ss failed earlier with an interval that passes.
     - high
     - ss runs data 0.0381 to 0.0576 ns and clock 0.0576 to 0.0966 ns as a 2 x 2 table, with the drawn point 0.0538 / 0.0736 ns and the interval's middle as off-grid points, and ff the first interval.
     - The off-grid gates at ss of the CI run.
   * - H4
     - A verification bracket of 2 ps along a ray near an asymptote lies only 2 sin(alpha) from the contour, so a contour within bound would have missed.
     - medium
     - Each end lies ``contour_ps`` / sin(alpha) along the ray, and a ray whose ends do not straddle its crossing is a miss printed as more than ``contour_ps``, never widened.
     - ``tests/test_contour.py::test_verification_ray_just_past_the_limit_misses`` (2.1 ps misses, 1.9 ps passes) and ``test_outer_ray_at_a_shallow_angle_keeps_its_bracket`` (84.4 degrees).
   * - H5
     - The rule that no evaluated point lies on a verification ray fails on every ray, because every ray leaves the simulated anchor.
     - low
     - The rule applies to the search's simulated bracket ends, the shared anchor aside.
     - ``tests/test_contour.py::test_verification_rays_clear_every_simulated_end``.
   * - T1
     - At a 1 ps largest step, a reference whose breakpoints lie an exact multiple of half a step apart ended with "timestep too small" (5 of 12 such decks, and the tt testbench of the flow run of commit 7901ce8).
     - high
     - The second testbench's largest internal step is a thousandth below its step. None of the 12 decks failed then, and every testbench deck of the later flow runs ran.
     - ``tests/test_testbench.py::test_reference_with_breakpoints_on_the_half_step_grid_runs``, which fails without the fix.
   * - T2
     - With the plan's 0.25 ns preparatory phases the cell had not settled between edges at the CI load, so the needed hold moved by -1.14 ps at tt and +7.08 ps at ss against the contour deck, where 0.5 ns phases move it by 0.02 to 0.33 ps.
     - high
     - The second testbench's two cycles are 0.5 ns high and low, which differ from the contour deck's one cycle but keep the clock period clear of the cell's settling time.
     - The spread gate of every corner in the CI run, and the flow runs of commits 4f69f88 and 731c598.
   * - T3
     - Two preparatory cycles need not bring the cell to a steady state: with 0.25 ns phases at tt the needed hold of captured 0 at 135 ps setup moved 0.17 ps between two and six cycles, and 0.05 to 0.08 ps at 0.174 / 0.0186 ns. The same was not measured with 0.5 ns phases.
     - medium
     - None in this change. The spread holds what two cycles show, and the rest stands on the pending list as ``spread:history``.
     - Runs of the second testbench alone at 1, 2, 3, 4 and 6 cycles, at the code of commits bf7338b and 4f69f88.
   * - T4
     - The contour deck renders its transient with no largest step, so ngspice takes the 5 ps step and carries the breakpoint hazard of T1 at five times the grid.
     - low
     - None. No contour deck failed in the runs of this repair or before it, and a failure stops the run with the deck named.
     - Every flow and CI run.
   * - T5
     - A verification ray whose direct crossing lies just inside the outer end passes on an error equal to ``contour_ps`` within print rounding, so a decided ray can sit on the limit.
     - low
     - None. The gate passes on exactly the figure it prints, and the measured errors of the CI contours are 0.1 to 0.6 ps.
     - ``tests/test_contour.py::test_verification_ray_just_past_the_limit_misses`` at 1.9 ps.
   * - T6
     - The drawn point of the review of commit 6fe5247 (ss, captured 0, 0.1006 / 0.054 ns) lies outside the grid of the ss CI sample, so no probe of the CI library reaches it.
     - medium
     - None in this change. The point stands on the pending list until a profile whose ss grid holds it is run.
     - None yet.
   * - T7
     - The search's bracket ends of a verification ray are judged against the line of the crossed segment, while the error is the distance to the whole polyline, and the two differ near a vertex.
     - low
     - None. The verification rays lie midway between traced rays, away from the vertices.
     - ``tests/test_contour.py::test_bound_bracket_ends_lie_off_the_contour_in_the_plane``.

Run history
-----------

The runs behind the figures of this document, of the README and of the spec comments, oldest first. A CI run is ``.ci/run`` on a clean clone restricted to two cores with an empty HOME. A flow run is ``amtail run --profile ci`` in a working copy, whose job cache may hold decks of earlier runs.

.. list-table::
   :header-rows: 1
   :widths: 10 25 65

   * - commit
     - run
     - what it measured
   * - 6df51ff
     - CI run, on a machine about three times faster per ngspice CPU second than the later ones
     - 1953 s in all, the flow 1813 s and 3418 ngspice CPU seconds. The predicted search spent 7.05 transients a converged point at tt.
   * - fe3a228
     - ``amtail compare`` at tt, eight jobs
     - 7.05 transients a point for the predicted search against 11.74 for halving, with worst unseen-ray errors of 0.444 and 0.431 ps.
   * - before f0a4b2c
     - flow runs that chose the CI grid
     - A grid of only the fastest and the slowest transition of each axis at ss and ff failed the bow and interpolation gates at ff (2.58 ps of failing-side bow, 6 of 6 interpolated trials failed) and the margin budget at ss (9.0 ps). Without 0.0381 ns on both constraint axes the written hold of captured 1 at (0.0381, 0.0381) ns lay 2.88 ps above the hold needed at the written setup at tt.
   * - f0a4b2c
     - CI run without a job cache
     - 7823 s, all gates passed. 6.90, 6.86 and 7.43 transients a point at tt, ss and ff. The slowest full contours ended with 51 and 45 traced rays at tt and 60 and 50 at ss, the knee rays included, so the captured-0 contour at ss had little room below ``max_rays``. The written hold of captured 1 at ss had up to 2.8 times the fixed-skew gap of the written setup.
   * - 71f0a08
     - CI run without a job cache
     - 8054 s, all gates passed, 358 tests.
   * - 639648b
     - the landing of the repair of stored results, on the project's CI
     - 4173 s.
   * - 0c44d9d
     - cached flow run after the contour module was split
     - Every one of the 491 contour decks was reused (165 at tt, 164 at ss and 162 at ff), and every gate passed.
   * - 12edbc1
     - flow run at tt, six jobs, with the first build of the new search
     - 5.03 transients a point. The testbench spread gate missed (0.084 ps against 0.06 ps), because the bracket also closed from the fail end (M4).
   * - b865978
     - flow run, six jobs
     - 5.10, 5.04 and 5.07 transients a point at tt, ss and ff, 5.07 over the profile. The spread gate missed at ss (0.095 ps against 0.09 ps) and ff (0.058 ps against 0.04 ps) with the spread searches bracketed to ``tolerance_ps``. Every other gate passed.
   * - f8b7948
     - cached flow run, six jobs
     - With the spread searches bracketed to ``spread_tolerance_ps`` the spreads were 0.010, 0.107 and 0.004 ps, so ss still missed against 0.09 ps (M10).
   * - b865978
     - ``amtail compare`` at tt, two jobs, and at ss, four jobs
     - At tt 5.10 transients a point against 11.67 for halving, with worst unseen-ray errors of 0.292 and 0.299 ps. At ss 5.04 against 11.71, with 0.562 and 0.394 ps. The tt comparison ran from a worktree that was moved on to commit 712482a while it ran, which changed only the spread measurement and the spec, so its report names 712482a. It had read the spec and code of b865978 at its start. The ss comparison ran from its own worktree at b865978, so that it could take the tt contours stored under the same spec. Both ran beside flow or CI runs on other cores, so their CPU seconds are high.
   * - 712482a
     - cached flow run, six jobs
     - Every gate passed at every corner, with a margin budget of 1.992 ps of 2 ps at ss and a spread of 0.107 ps against 0.11 ps.
   * - 0ea22f4
     - CI run without a job cache, with ``amtail compare`` at ss on four other cores for its first 58 minutes
     - 6631 s (111 minutes), the flow 5981 s. Every gate passed at each corner and 386 tests passed, 5.10, 5.04 and 5.07 transients a point. Two of signoff's four faults failed, because a gate stopped the faulted run before OpenSTA's miss was printed (L5).
   * - 64b7fb2
     - CI run with the job cache of the run of commit 0ea22f4
     - 968 s, every contour deck reused, every gate passed at each corner, 386 tests passed, and ``signoff run`` ended SIGNOFF PASS with 4 of 4 faults caught. The committed reports were published from this run.
   * - 6533d4d
     - CI run with the job cache of the run of commit 64b7fb2
     - 829 s, every gate passed at each corner, 386 tests passed, and SIGNOFF PASS with 4 of 4 faults caught.
   * - 6fe5247
     - flow run at tt, eight jobs, before the repair of the CI budget
     - Every gate passed. The verification rays from the cold bracket took 8.0 to 9.2 transients a ray on the four full contours. Its tt contour.json is the reference of the leaner decks.
   * - 7901ce8
     - flow run, eight jobs, the corners side by side and the first 1 ps testbench
     - The tt contour.json held the same 1324 values as that of commit 6fe5247, none moved by more than 0.02 ps. The tt testbench stopped the run with "timestep too small" (T1). With 0.25 ns phases the spread was 7.09 ps at ss and 0.20 ps at ff (T2).
   * - 4f69f88
     - flow run, eight jobs, with the job cache of the run of commit 7901ce8
     - With 0.25 ns phases at tt the spread was 1.141 ps (captured 1, hold at 0.174 / 0.0186 ns), against 0.334 ps at ss with 0.5 ns phases (T2).
   * - 731c598
     - flow run, eight jobs, with the job cache
     - With 0.5 ns phases at every corner the spreads were 0.267, 0.334 and 0.203 ps at tt, ss and ff. The worst failing-side gaps of the contour-pair tables were 0.376 and 0.184 ps at tt, and none at ss or ff.
   * - 2e11055
     - flow run, eight jobs, with the job cache
     - With the margins set from those spreads, the margin budget missed at tt (2.141 ps against 2 ps, captured 1, hold at 0.0186 / 0.0381 ns), while ss and ff passed every gate.
   * - 9dbfb33, d9a8f67
     - flow run, eight jobs, with the job cache, on the 7 x 6 tt grid, and the flow of ``make test`` at the next commit with the cache of that run
     - Every gate passed at every corner, with a margin budget of 1.966 ps of 2 ps and a margin cover slack of 0.012 ps at tt.
   * - 7065bf6
     - CI runs without a job cache, one on six cores and one on two, side by side
     - Six cores 1958 s, two cores 3861 s (``reports/budget.md``). Every gate passed at every corner, 493 tests passed and SIGNOFF PASS with 4 of 4 faults caught in each. 5.05 transients a point over the profile. The committed reports were published from the six-core run.
