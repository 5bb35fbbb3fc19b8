Design review
=============

Each row is a case that failed in the plan or in the built flow, with the fix or the reason for none and the test or run that covers it. The letter of a finding names its source, as listed under Sources, and a run is named by its commit and described in the Run history of the reports.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covering test or run
   * - R1
     - The CI budget was priced at 0.4 s a transient (a 2 ns window), while real windows took the CI list to about two hours on two cores.
     - high
     - Each evaluation has its own timeline, CI traces full contours at two grid points and knees elsewhere, and every report gives the core-seconds of each stage.
     - ``.ci/run`` on a clean clone restricted to two cores, while the blockade's share of the budget stands on the pending list.
   * - R2
     - The overnight profile was stated as 15 core-hours, which recounts to 80 to 100.
     - high
     - The budget is restated in the plan.
     - The first overnight run, which stands on the pending list as ``profiles:overnight``.
   * - R3
     - Sign-off never saw ss, ff or five of the six cells.
     - high
     - CI characterises tt, ss and ff and ``signoff/amtail.toml`` judges all three libraries, while ``signoff/library.toml`` for the committed library stands on the pending list.
     - ``signoff run signoff/amtail.toml`` in CI.
   * - R4
     - The job cache missed the copied netlist and the ngspice binary, so a changed device length reused a stale result.
     - high
     - The key holds the rendered deck, the digest of every file the deck reads, the ngspice version and the digest of the executable.
     - ``tests/test_inputs.py::test_job_key_follows_every_file``, while the doubled-transmission-gate fault stands on the pending list.
   * - R5
     - One capture failure among the exceedances puts a floor under P(X > x), so the 4 to 6 sigma delays have no solution.
     - high
     - Not built yet, and the pending row ``tail`` carries the rule.
     - Stands on the pending list with the tail model.
   * - R6
     - The pass test asked for a crossing after the closing edge, so every latch evaluation failed.
     - medium
     - Not built yet, and the pending rows of both latches carry the latch criterion.
     - Stands on the pending list with the latches.
   * - R7
     - Warm brackets from whichever neighbour finished first, and a knee at the lowest traced point, made the Liberty value depend on job order.
     - medium
     - Grid points are traced from fixed predecessors, and the knee is a parabola's vertex through the three lowest points, confirmed by a ray.
     - ``tests/test_contour.py::test_knee_does_not_jump_on_a_tie`` and ``tests/test_flow.py::test_job_count_does_not_change_results``.
   * - R8
     - Both profiles shared one baseline, so a CI tail would be flagged against an overnight tail.
     - medium
     - Not built yet.
     - Stands on the pending list with the diff.
   * - R9
     - On the kit's 4 x 4 grid the knee tables bow between points by about 6.8 ps.
     - medium
     - The constraint axes gain 0.0966, 0.174 and 0.3294 ns, and further points where the bow needs them (I1, D4, W1, H2).
     - The off-grid and bow gates of the CI run.
   * - R10
     - A diff threshold of one bootstrap spread let the 6 sigma delay move fourfold unflagged.
     - medium
     - Not built yet.
     - Stands on the pending list with the diff and the tail model.
   * - R11
     - A tail weight equal to the tail count made the CI classifier differ from the overnight one.
     - low
     - Not built yet.
     - Stands on the pending list with the blockade filter.
   * - R12
     - The kit comparison divided a negative kit hold by 20 ps.
     - low
     - The error is divided by the kit value or 20 ps, whichever is larger in size.
     - ``tests/test_checks.py::test_kit_error_divides_by_size``.
   * - R13
     - The contour of ``sg13g2_dfrbp_1`` is not monotonic near the setup asymptote, so a line parallel to an axis can cross it twice.
     - high
     - The anchor and every outer end are simulated, an angular-order check replaces the monotonic one, and verification uses rays from the anchor.
     - ``tests/test_flow.py::test_fastest_point_is_traced_through_its_dip`` and ``tests/test_contour.py::test_angular_order_catches_a_reversal``.
   * - S1
     - A kit drop that changes only an OSDI model or an option in ``.spiceinit`` left every job key unchanged.
     - high
     - The key holds ``.spiceinit`` and every OSDI file it loads, while naming the changed file as a cause stands on the pending list with the diff.
     - ``tests/test_inputs.py::test_kit_loaded_files_hold_startup_files`` and ``test_job_key_follows_every_file``.
   * - S2
     - A knee in the dip (S below S_ind) passes only for short holds, yet Liberty promises every longer hold.
     - high
     - The written pair is pushed out of the dip to at least both independent values, and is simulated at every grid point, alone and with each skew relaxed.
     - ``tests/test_contour.py::test_safe_pair_leaves_the_dip`` and the written-pair gate of the CI run.
   * - S3
     - Delay quantiles that leave out capture failures report an optimistic sigma.
     - medium
     - Not built yet, and the pending row ``tail`` carries P(X > x) = [1 - F(t)][f + (1 - f)(1 - G(x - t))].
     - Stands on the pending list with the tail model.
   * - S4
     - Setup and hold written too large (doubled, or in picoseconds) passed sign-off, because ``differs`` only checks that the cell works at them.
     - high
     - OpenSTA reads the written setup and hold at every grid point, and each must lie within 5% or 2 ps of the directly simulated pair.
     - The faults ``constraint_slip`` and ``doubled_constraints`` and ``tests/test_constraints.py``.
   * - S5
     - The kit-median limit was recorded only for setup and hold, so a 60% error would pass.
     - medium
     - The median error of the independent values against the kit's tables is a gate at 25%.
     - The kit-median gate of the CI run.
   * - F1
     - ``compose v values a -b`` in an ngspice control script reads as a difference, so every task vector with a negative entry was shifted.
     - high
     - Each task entry is set on its own ``let`` line.
     - ``tests/test_contour.py::test_independent_values_of_the_hyperbola``.
   * - F2
     - With 17 rays, the contour of captured 0 at 0.174 / 0.174 ns missed a verification ray by 3.98 ps.
     - high
     - Rays are added on both sides of every point off its neighbours' chord, largest gap first, up to ``max_rays`` (27, later raised by P1 and W5).
     - The contour gate of the CI run.
   * - F3
     - A knee from three rays 12 degrees apart on an asymmetric valley was biased, and the off-grid knee missed by 3.3 ps in hold.
     - medium
     - The knee rays are 8 degrees apart and the vertex is searched again up to three times.
     - The off-grid gate of the CI run.
   * - F4
     - The hold-axis search of a slow grid point evaluated a point within 0.02 ps of a verification ray.
     - low
     - A verification ray is turned by 0.02 degree steps until no search point lies within 0.1 ps of it.
     - ``tests/test_checks.py::test_verification_ray_turns_off_a_search_point``.
   * - F5
     - S + H is flat near the knee (0.2 ps while S and H moved 5 ps at 0.0966 / 0.0186 ns), and the off-grid knee missed by 3.85 ps in hold.
     - high
     - Every written pair of a table lies on the ray at the knee angle of the table's fastest point, pushed out of any dip.
     - ``tests/test_contour.py::test_later_points_write_on_the_first_points_angle`` and the off-grid gate of the CI run.
   * - F6
     - The contour deck stopped with "timestep too small" when a stop time fell on a multiple of half a time step.
     - medium
     - Every stop time is moved 0.37 of a step past the next step boundary, as in the arc decks.
     - The CI run, which traces that point (0.129 / 0.098 ns, captured 0).
   * - C1
     - A 0.05 ps change of the fastest point's contour can turn the written angle by 0.7 degrees and move every written value by about 1.25 ps.
     - high
     - Not built yet, and the pending rows ``summary`` and ``diff`` carry the rule (baseline holds the angle, the diff judges S + H only).
     - Stands on the pending list with the summaries and the diff.
   * - C2
     - Raising setup first for every traced point above the written hold could raise one side by hundreds of picoseconds where the other needed less than one.
     - high
     - The pair is raised to the independent values, and then on the side that needs the smaller raise, while a traced point lies beyond it.
     - ``tests/test_contour.py::test_safe_pair_raises_the_cheaper_side`` and ``test_safe_pair_leaves_no_point_inside``.
   * - C3
     - The anchor lies on every verification ray, so turning a ray could never clear it, and the turning had no count limit.
     - medium
     - Already handled, because the anchor is left out of the test and the turning stops with an error after 20 steps.
     - ``tests/test_checks.py::test_verification_ray_turns_off_a_search_point``.
   * - C4
     - A written value taken at the middle of a bracket would fail its own capture check about half the time.
     - medium
     - Already handled, because every written value is the passing end of its bracket.
     - The written-pair gate of the CI run.
   * - C5
     - The interpolated pair at an off-grid point was not simulated, so the tables could promise a failing pair between grid points.
     - medium
     - The pair is simulated at every off-grid check point, and the related axis gained 0.0576 ns where it pushed out by 10.24%.
     - The interpolated-pair gate of the CI run and ``tests/test_checks.py::test_pair_miss_fails_even_when_listed``.
   * - C6
     - Warm brackets of rays that the predecessor never traced were undefined.
     - low
     - Already handled, because every point has a named predecessor and such a ray starts from the full range.
     - ``tests/test_flow.py::test_job_count_does_not_change_results``.
   * - C7
     - The sign-off reason for ``differs`` said that the written values are knees.
     - low
     - The reason names a joint crossing at a fixed angle, never below the independent values.
     - ``signoff/amtail.toml``.
   * - C8
     - The CI budget was not measured again after the ray limit rose to 27.
     - low
     - It was measured on a clean clone restricted to two cores.
     - The two-core CI run of commit 829be66.
   * - I1
     - Four of six drawn off-grid pairs lay on the failing side by up to 1.13 ps, the interpolated pair at 0.0186 / 0.0381 ns stood on the pending list, and no check point sampled data from 0.0966 to 0.174 ns.
     - high
     - The data axis gains 0.1353 and 0.0576 ns, the written pair carries a measured margin, and the flow fails when a pending row names an accuracy check.
     - ``tests/test_checks.py::test_pending_list_may_name_no_accuracy_check``, ``test_offgrid_points_must_sample_every_interval`` and ``test_bow_gates_just_past_their_limits``.
   * - I2
     - Bilinear interpolation was written twice and the "5% or 2 ps" rule three times, and one copy had no test.
     - medium
     - One lookup and one bound rule in ``amtail/tables.py`` serve every gate, with the bounds read from the spec.
     - ``tests/test_tables.py``.
   * - I3
     - Judging sat in the command module, and pandas, scipy and scikit-learn were listed without being imported.
     - low
     - Judging is in ``amtail/gates.py`` and only numpy and matplotlib are listed.
     - The CI run, ``tests/test_paths.py`` and ``tests/test_constraints.py``.
   * - I4
     - The reports called the wall time of the jobs core-seconds.
     - low
     - The user and system time of each ngspice run, reaped with ``wait4``, are summed per job and per stage.
     - ``tests/test_ngspice.py`` and the cost table of the CI report.
   * - D1
     - The interpolated split was used whenever both ends captured, so with both ends below the limit the bracket shrank by the clamp alone.
     - high
     - The split comes from the push-out only when the ends straddle the limit, the midpoint serves otherwise, and a task can be set to halve only.
     - ``tests/test_search.py::test_ends_on_one_side_of_the_limit_give_the_midpoint``, ``test_latch_hold_task_always_halves`` and ``test_trial_that_does_not_capture_falls_back_to_halving``.
   * - D2
     - Three corners priced on the loaded tt time left less than a quarter of the CI budget.
     - high
     - The budget is measured on a clean clone restricted to two cores, and variation, blockade and the ring are not built yet.
     - ``.ci/run`` restricted to two cores, with the stage times of each corner in ``reports/ci-corners.md``.
   * - D3
     - A 2 ps warm bracket carried to another grid point or corner misses by tens of picoseconds.
     - medium
     - 2 ps serves only within one contour, carried values start 20 ps either side (per source since M2), and doublings count against ``max_expansions``.
     - ``tests/test_search.py::test_bracket_that_does_not_straddle_is_widened``, ``test_bracket_past_its_widenings_stops_the_deck``, ``test_scaled_bracket_and_a_chained_one_counted_from_its_base`` and ``test_prediction_prefers_the_first_corner_then_a_grid_line``.
   * - D4
     - One margin for every written value uses up the 2 ps bound wherever a value is below 40 ps.
     - medium
     - The margin gate holds margin, tolerance and passing-side bow within each value's bound, and the data axis gained 0.0576 ns where it bowed 1.90 ps (probe run of commit e9975c1).
     - ``tests/test_checks.py::test_margin_budget_just_past_its_limit``, ``tests/test_flow.py::test_written_values_keep_their_margin_budget`` and the margin gate of the CI run.
   * - D5
     - One unconverged point stopped the writer for the whole corner, while a stored unconverged bracket passed as present.
     - medium
     - An unconverged point is stored without a pair, and the writer refuses it unless it is pending, leaving pending tables out.
     - ``tests/test_results.py::test_pending_point_leaves_its_tables_out``, ``test_present_and_pending_entries_stop_the_writer``, ``test_bracket_just_past_the_tolerance_stops_the_writer``, ``test_unconverged_pending_point_is_left_out`` and ``test_unconverged_points_are_stored_and_refused_by_name``, and ``tests/test_flow.py::test_library_gates_judge_what_a_pending_point_leaves``.
   * - B1
     - ``amtail liberty`` wrote an incomplete library with exit 0 from an empty ``contour.json``, missing captured-0 points or an empty ``arcs.json``.
     - high
     - The guard of D5 stops the writer on each, naming the file and the entry.
     - ``tests/test_results.py::test_empty_contour_file_stops_the_writer``, ``test_missing_captured_zero_points_stop_the_writer`` and ``test_flop_without_arcs_stops_the_writer``.
   * - B2
     - A stored NaN was written as ``nan`` and rendered into a deck that ngspice ran for 458 s.
     - high
     - NaN and infinity are refused in stored results and decks, every deck stops after a counted number of trials, and a parser error line stops the job.
     - ``tests/test_results.py::test_nan_in_stored_results_is_refused_by_name`` and ``test_results_are_never_written_with_nan``, ``tests/test_contour.py::test_evaluation_limit_below_the_count_fails`` and ``test_deck_numbers_must_be_finite``, ``tests/test_arcs.py::test_window_widenings_stop_at_their_count`` and ``tests/test_ngspice.py::test_parser_error_line_stops_the_job``.
   * - B3
     - Results made on the grid ``[0.0186, 0.0966]`` were written under ``[0.0186, 0.174]``.
     - high
     - Every stored entry records the spec digest and its grid, and the writer refuses another by the key that differs.
     - ``tests/test_results.py::test_results_of_another_grid_are_refused``, ``test_results_of_another_spec_are_refused`` and ``test_changed_spec_file_refuses_the_stored_results``.
   * - B4
     - The spec loader accepted ``nan``, which turned refinement off or failed inside ngspice.
     - high
     - Every number of the spec must be finite.
     - ``tests/test_inputs.py::test_spec_errors_name_the_key``.
   * - B5
     - The installed ``amtail`` command could not find its decks.
     - high
     - The decks, the Tcl, the Yosys script and its design are package data.
     - ``tests/test_install.py``.
   * - B6
     - An unknown profile or corner, or a spec without profiles, ended in a ``KeyError`` traceback.
     - low
     - One lookup for each names the spec file, the key and the known names.
     - ``tests/test_results.py::test_unknown_profile_or_corner_is_one_line`` and ``test_spec_without_profiles_is_one_line``.
   * - B7
     - ``kit --cell nokit_dfrbp_1`` exited 0, and a profile naming an absent cell failed without naming the key.
     - low
     - ``kit`` exits 1 when a cell is absent, and the flow names ``profiles.NAME.cells``.
     - ``tests/test_results.py::test_absent_kit_cell_fails_the_kit_command`` and ``test_profile_with_an_absent_cell_names_the_key``.
   * - B8
     - An off-grid check point outside the table failed only after the flow had simulated it.
     - low
     - The spec loader checks the off-grid points and the listed full contours.
     - ``tests/test_inputs.py::test_spec_errors_name_the_key`` and ``tests/test_checks.py::test_offgrid_points_must_sample_every_interval``.
   * - B9
     - A cached ``EVAL`` line cut short stayed in the cache, so every rerun failed the same way.
     - low
     - A cache entry that cannot be parsed is named, deleted and simulated again, and output that fails its parse is not stored.
     - ``tests/test_ngspice.py::test_damaged_cache_entry_is_named_and_simulated_again`` and ``test_good_cache_entry_is_reused``.
   * - B10
     - SIGINT took 169 s to stop a run, because ngspice in batch mode takes it as the end of one transient.
     - medium
     - ngspice runs in its own session, and the first SIGINT or SIGTERM kills every ngspice run, starts no deck and exits with 130.
     - ``tests/test_jobs.py::test_interrupt_ends_the_run``.
   * - B11
     - ``publish`` without a sign-off report advised running ``amtail run``.
     - low
     - It names ``signoff run signoff/amtail.toml``.
     - ``tests/test_results.py::test_publish_without_a_signoff_report_names_the_command``.
   * - P1
     - A full contour at ss missed the unseen-ray gate by 2.52 ps where refinement had stopped at 27 rays.
     - high
     - ``max_rays`` became 35, and W5 made a contour stopped at the limit unconverged.
     - The contour gates of each corner in the CI run.
   * - P2
     - A full contour whose predecessor was full took its refined angles, filled ``max_rays`` at once and left a 2.44 ps error at ss.
     - high
     - Every full contour starts from the fan of ``rays`` angles and is refined on its own.
     - ``tests/test_search.py::test_full_contour_from_a_full_prior_is_refined_on_its_own``.
   * - P3
     - The planned ss and ff sub-grid of the extreme transitions bowed 2.58 ps at ff and gave a 9.0 ps margin budget at ss.
     - high
     - ss and ff took the grid of tt, until H3 gave them their own samples.
     - The bow, margin and interpolated-pair gates of each corner in the CI run.
   * - P4
     - The CI budget was not measured for three corners.
     - high
     - Measured as in D2.
     - ``.ci/run`` restricted to two cores.
   * - P5
     - The ss and ff margins reused the testbench spread of tt, leaving the ss margin 0.001 ps of headroom.
     - medium
     - Each corner sets its own ``spread_ps``, first scaled from tt and measured since W4.
     - The spread and margin gates of each corner in the CI run, which read that corner's own ``spread_ps`` since the common spread and its test were removed.
   * - P6
     - Results of ``amtail compare`` with the halving search could be taken for those of the predicted search.
     - medium
     - compare writes below ``build/PROFILE/compare/SEARCH/``, and the writer refuses results of another search.
     - ``tests/test_results.py::test_results_of_another_search_are_refused``.
   * - P7
     - ss and ff started their brackets from stored tt contours matched without the model files.
     - medium
     - Every whole-profile run traces tt first, every bracket is checked at both ends, and K1 added the model files to the match.
     - ``tests/test_flow.py::test_job_count_does_not_change_results``.
   * - P8
     - A chained ray takes its start from a neighbour that may not have converged.
     - low
     - No change, because that neighbour still has a simulated pass end, and one out of doublings stops the deck.
     - None of its own.
   * - P9
     - The ss and ff libraries were never mapped by Yosys.
     - low
     - The timed paths run at every corner, for about 4 s a corner.
     - The timed-path gate of each corner in the CI run.
   * - P10
     - The two searches agree within 0.08 ps on the independent values, yet their written pairs differ by up to 3.9 ps (``amtail compare`` of commit fe3a228).
     - medium
     - None, because both pass every gate, and the rule of C1 carries the remedy.
     - ``amtail compare`` at tt and ss of commit b865978 (``reports/search-tt``, ``reports/search-ss``).
   * - G1
     - At ss (captured 1, 0.0538 / 0.0736 ns) a drawn pair was 1.8 ps off along the written ray but 2.9 ps off in hold, against a bound of 2.06 ps.
     - high
     - ``checks:offgrid_pair`` judges the hold needed at the written setup and the setup needed at the written hold, and the margin gates use the same frame.
     - ``tests/test_contour.py::test_fixed_skew_gaps_beyond_the_knee``, ``tests/test_checks.py::test_offgrid_gate_just_past_its_bound`` and the off-grid gate of every corner in the CI run.
   * - G4
     - A cross-corner prediction from whichever point had finished made two runs write different values.
     - medium
     - A later corner adds to tt's value the corner difference at the fixed wave predecessor, and waits for both.
     - ``tests/test_flow.py::test_job_count_does_not_change_results`` and ``tests/test_search.py::test_later_corner_adds_the_difference_at_the_wave_predecessor``.
   * - W1
     - At tt on the 5 x 4 grid the written hold of captured 1 at 0.0381 / 0.0381 ns lay 2.88 ps above the hold needed, against 2.0 ps (worktree flow run just before commit f0a4b2c).
     - high
     - Both constraint axes gained 0.0381 ns, with the off-grid points moved to sample every interval.
     - The off-grid and margin gates of every corner in the CI run.
   * - W2
     - A margin of 0.75 ps along the ray showed as 0.43 to 1.13 ps at a fixed skew in the same run, because the contour is up to 2.1 times steeper in hold.
     - high
     - The written pair moves out until its lesser fixed-skew gap equals ``margin_ps``, set per corner and captured value.
     - ``tests/test_checks.py::test_written_pair_takes_its_margin_at_a_fixed_skew``, ``test_margin_budget_just_past_its_limit`` and ``test_bow_gates_just_past_their_limits``.
   * - W3
     - The margin budget adds gap and bow from different cells, and stood at 1.985 of 2 ps at ss (CI run of commit f0a4b2c).
     - medium
     - None, because the written gaps at the off-grid points stay within 1.67 ps.
     - The margin budget gate of ss in the CI run.
   * - W4
     - The testbench spread behind the margins came from outside the project.
     - medium
     - A second testbench of the project (``amtail/decks/capture.sp``) measures the spread at every corner, and ``checks:spread`` holds it to ``spread_ps``.
     - ``tests/test_flow.py::test_second_testbench_agrees_with_the_contour_deck``, ``tests/test_testbench.py`` and ``tests/test_checks.py::test_spread_gate_takes_the_worst_difference_in_both_orders``.
   * - W5
     - A contour whose refinement stopped at ``max_rays`` with a gap still open was written as good.
     - high
     - Such a contour raises ``NotConverged`` and is refused as unconverged, and ``max_rays`` is 60.
     - ``tests/test_search.py`` and ``tests/test_contour.py::test_ray_count_stops_at_its_limit``.
   * - W6
     - The slowest full contour of captured 0 at ss used all 60 rays in the CI run of commit f0a4b2c.
     - low
     - None, because a contour that runs out of rays stops the writer and cannot give a wrong table.
     - The CI run at ss.
   * - W7
     - A stored written pair of -5000 ps or 1e300 ps was refused only if it was not finite.
     - medium
     - The guard places the pair again from the stored points and refuses one more than ``tolerance_ps`` off.
     - ``tests/test_guard.py``.
   * - W8
     - The written pair is placed on the traced polyline, whose gaps read smaller than the true ones on a convex contour.
     - low
     - None, because the error places the pair further out and the off-grid gate measures the tables directly.
     - ``tests/test_contour.py::test_later_points_write_on_the_first_points_angle``.
   * - W9
     - The drawn point of G1 lies between the off-grid check points, where the fixed-skew gate does not look.
     - medium
     - ``amtail probe`` measures both gaps at any point, and gave 1.13 ps in hold and 0.82 ps in setup there.
     - ``amtail probe --corner ss --point 1 0.0538 0.0736``.
   * - V1
     - A check point near the end of its interval shows little of the bow there.
     - high
     - Every interval of each axis must hold a check point in its middle half.
     - ``tests/test_checks.py::test_offgrid_point_must_lie_in_the_middle_half_of_its_interval``.
   * - V2
     - Diagonal check points leave most cells unsampled, where two one-axis bows of 0.40 ps add to 0.80 ps.
     - medium
     - None, because one-axis bows at every interval middle cost nine more knee searches a captured value and corner.
     - None in CI.
   * - V3
     - In a dip a hold bisected at a written setup below S_ind can pass the gap gate while a longer hold fails.
     - medium
     - Already handled, because such a setup gives no predicted crossing and its undecided search fails.
     - ``tests/test_checks.py::test_wrong_table_is_not_simulated``.
   * - V4
     - Every measured spread lay below the 0.1 ps bracket of its searches.
     - medium
     - None, because the margin carries one bracket tolerance, and M10 later narrowed the brackets.
     - The spread gate of each corner in the CI run.
   * - V5
     - The ss margin budget had less headroom (0.015 ps) than the spread it leaves out (0.060 ps).
     - medium
     - None, as in W3.
     - The margin budget gate of ss in the CI run.
   * - V6
     - The margin is met in the lesser skew while the bow may lie in the other, which spends about 0.7 ps of a steep hold bound.
     - low
     - None, because it costs budget and is not unsafe.
     - None.
   * - V7
     - The gap gate and the budget take 5% of different values, so values near 40 ps can be judged 0.1 ps apart.
     - low
     - None.
     - None.
   * - V8
     - ``max_rays`` 60 was not priced before it was set.
     - low
     - It was measured afterwards, and the rest stands on the pending list as ``budget:ci``.
     - ``reports/budget.md``.
   * - K1
     - Results were written with exit 0 after ``PDK_ROOT`` was pointed at a kit copy with one model file changed.
     - high
     - Every stored record holds the digest of every file a run loads and of ngspice, and the writer and the carried brackets refuse a difference by file.
     - ``tests/test_provenance.py``.
   * - K2
     - The results of tt copied to ``results/ss`` were written as ``amtail_ss.lib`` with exit 0.
     - high
     - Every stored record names its corner and settings, and a record of another corner or settings is refused.
     - ``tests/test_provenance.py::test_results_of_tt_stored_under_ss_are_refused``, ``test_results_of_another_corner_setting_are_refused`` and ``test_arcs_file_of_another_corner_is_refused``.
   * - K3
     - Stored JSON of the wrong shape stopped the writer with a traceback.
     - medium
     - Each file is checked against its own schema (``amtail/schema.py``), with one line naming the file and key and exit 2.
     - ``tests/test_provenance.py::test_garbled_results_are_one_line`` over ``tests/cases/garbled_results.toml``.
   * - K4
     - A spec without corners or cells gave an IndexError, or did nothing with exit 0.
     - medium
     - The loader refuses by key a profile without corners or cells, or naming one twice.
     - ``tests/test_provenance.py::test_spec_loader_refuses_by_key``.
   * - K5
     - Bad functions, held levels, measured pins, data pins and load indices gave tracebacks or a failed first job after minutes of running.
     - medium
     - The loader refuses each by key, and every corner's kit is read against the spec before any job.
     - ``tests/test_provenance.py`` over ``tests/cases/spec_edits.toml``.
   * - K6
     - ``liberty`` with ss refused left the older ss and ff libraries where signoff could read them.
     - high
     - ``liberty`` and ``run`` remove the libraries of every asked-for corner before writing any, and exit 2 naming the refusals.
     - ``tests/test_provenance.py::test_refused_corners_leave_no_library`` and ``test_crash_in_a_later_corner_leaves_no_library``.
   * - K7
     - A failed job let the running jobs finish all their decks before the run stopped.
     - medium
     - The first failure kills the other ngspice runs, starts no queued job and exits 2 naming the job.
     - ``tests/test_jobs.py::test_failed_job_stops_the_others`` and ``test_failed_job_is_named_and_ngspice_can_run_again``.
   * - K8
     - A missing kit Liberty of a later corner was found only after tt had run.
     - medium
     - ``amtail run`` reads the kit of every corner first and refuses it as ``corner.NAME.liberty``.
     - ``tests/test_provenance.py::test_spec_is_read_against_the_kit_before_any_job``.
   * - K9
     - A measured output of the inverted state (``Q_N``) was refused only after every contour had run.
     - medium
     - The loader refuses a measured output that does not follow the first state variable.
     - The case "a measured output of the inverted state" of ``tests/cases/spec_edits.toml``.
   * - K10
     - A flip-flop with ``edge = "falling"`` failed in its first arcs job.
     - low
     - The loader refuses a falling edge until the latches bring it.
     - The case "a falling clock edge" of ``tests/cases/spec_edits.toml``.
   * - K11
     - The ``spinit`` of the ngspice installation and its code models are in neither the job key nor the stored record.
     - low
     - None, because keying them would simulate every deck once more, while the kit's ``.spiceinit`` and the executable are keyed.
     - None.
   * - K12
     - A copied kit with the same files under another ``PDK_ROOT`` simulates every deck again.
     - low
     - None, because it costs one uncached run and does not reuse a wrong result.
     - None.
   * - K13
     - Oversized integers, deep nesting and repeated keys in a stored file gave tracebacks, or the last key was read.
     - medium
     - The reader refuses each in one line naming the file.
     - ``tests/test_provenance.py::test_unreadable_json_is_one_line``.
   * - K14
     - Emptied or reversed delay indices and an arc of another timing sense were written.
     - medium
     - The guard refuses indices that are not increasing and an arc of another sense.
     - The guarded cases of ``tests/cases/garbled_results.toml``.
   * - K15
     - A crash in a later corner of ``liberty`` left stale libraries.
     - high
     - Every asked-for library is removed before any is written (K6).
     - ``tests/test_provenance.py::test_crash_in_a_later_corner_leaves_no_library``.
   * - K16
     - A list in place of a cell or corner name gave a TypeError in the loader.
     - low
     - The loader refuses cells and corners that are not names.
     - The case "a profile cell given as a list" of ``tests/cases/spec_edits.toml``.
   * - K17
     - ``publish`` crashed on bad signoff figures and titled the report of tt as ss.
     - medium
     - The figures must be numbers, and ``publish`` refuses a ``gates.json`` of another corner or profile.
     - ``tests/test_flow.py::test_publish_refuses_a_run_summary_of_another_record``.
   * - K18
     - ``probe`` gave tracebacks for a captured value of 2 and for a binary library.
     - low
     - Both are refused in one line, and the probe does not check where the library came from.
     - ``tests/test_provenance.py::test_probe_refuses_a_captured_value_of_2_or_a_binary_library``.
   * - K19
     - A changed kit LEF changed the written areas without a refusal.
     - medium
     - The digest of the LEF is in the stored record.
     - ``tests/test_provenance.py::test_kit_drop_with_one_byte_added_is_refused``.
   * - K20
     - A bad logic function was refused only by the arcs job, and ``next_state`` and ``clear`` were not read against the kit.
     - low
     - All three are checked against the kit cell's inputs before any job.
     - The cases "a logic function of two pins", "a next state of no pin" and "a clear with an open bracket" of ``tests/cases/spec_edits.toml``.
   * - K21
     - ``--corner tt --corner tt`` ran tt twice, and values outside physics were written.
     - low
     - A corner named twice is taken once, and no physical range was set for stored values (see E2).
     - ``tests/test_provenance.py::test_corner_named_twice_is_written_once``.
   * - K22
     - A held level that asserts ``clear`` passed every check.
     - medium
     - The loader evaluates ``clear`` over held pins and refuses such a level, but skips a clear that names a pin that is not held.
     - The cases "a held level that asserts clear" and "a clear that also names a pin that is not held" of ``tests/cases/spec_edits.toml``.
   * - L1
     - The off-grid gate printed its gap against the 2 ps floor but judged it against its own bound.
     - medium
     - The gate prints the gap and bound of the value furthest past, or nearest to, its own bound and passes on that pair.
     - ``tests/test_checks.py::test_offgrid_gate_just_past_its_bound`` and ``test_offgrid_gate_prints_the_value_nearest_its_own_bound``.
   * - L2
     - The margin budget printed its sum against the least bound of all values.
     - medium
     - The budget prints as in L1.
     - ``tests/test_checks.py::test_margin_budget_prints_the_value_nearest_its_own_bound``.
   * - L3
     - The OpenSTA gate printed its gap against ``interp_ps`` and took its verdict from row flags.
     - medium
     - The gate judges every value against its own bound and passes on the printed pair alone.
     - ``tests/test_checks.py::test_sta_gate_prints_the_value_nearest_its_own_bound`` and ``test_sta_gate_takes_the_worst_gap_in_both_orders``.
   * - L4
     - The timed-paths gate printed a signed error, so a path 12% fast showed -12% against 10%.
     - medium
     - The gate prints the error largest in size with its sign and path.
     - ``tests/test_checks.py::test_timed_gate_judges_the_error_largest_in_size``.
   * - L5
     - The off-grid, bow and cover gates missed on any undecided search and printed 0 when none was decided.
     - medium
     - Undecided searches have their own gate, ``checks:fixed_skew_search``, and the others judge decided gaps.
     - ``tests/test_checks.py::test_offgrid_gate_leaves_undecided_searches_to_their_own_gate``, ``test_bow_gates_just_past_their_limits``, ``test_wrong_table_is_not_simulated`` and the faults ``constraint_slip`` and ``doubled_constraints``.
   * - L6
     - A NaN in a measured row was kept or dropped by its position, and a flag of ``"false"`` counted as a capture.
     - medium
     - Every gate refuses numbers that are not finite and flags that are not booleans, naming the key.
     - ``tests/test_checks.py``.
   * - L7
     - A figure 0.0004 ps past a 2 ps limit was printed as 2.000 ps against 2 ps with a miss.
     - low
     - A figure and limit that round onto each other are printed with more decimals.
     - ``tests/test_checks.py::test_printed_figure_and_limit_compare_as_the_values_do``.
   * - L8
     - The report and the README repeated bounds of the spec as fixed numbers.
     - low
     - The report reads its bounds from the spec, and the README names the spec keys.
     - ``tests/test_checks.py::test_report_reads_its_bounds_from_the_spec``.
   * - L9
     - The writer test accepted any exception and the gate tests any GateError, whatever the cause.
     - low
     - Each test names the error class and the message of its cause.
     - ``tests/test_checks.py``.
   * - L10
     - The gates module ran the tools itself, so a gate could not be judged without them.
     - low
     - The runs moved unchanged to ``amtail/measure.py``, and ``amtail/gates.py`` judges measured rows only.
     - Seven decks compared byte-identical before and after the move, a comparison not kept as a test.
   * - L11
     - An undecided row of the contour-pair table stops the margin gate before the undecided-searches gate reports it.
     - low
     - None, because the run stops with the row named.
     - None.
   * - M1
     - Brackets carried from tt to a later corner missed by a median of 5.0 ps on rays (CI run of commit f0a4b2c).
     - medium
     - The corner rule of G4, which misses by a median of 1.39 ps on the same contours.
     - The source tables of ``reports/ci-ss/report.md`` and ``reports/ci-ff/report.md``.
   * - M2
     - Every carried value started 20 ps either side, although grid predictions missed by a median of 0.48 to 2.03 ps (CI run of commit f0a4b2c).
     - medium
     - Each source has its own half-width in ``[contour.half_width_ps]``, about twice its median error.
     - ``tests/test_inputs.py``, ``tests/test_search.py::test_corner_bracket_starts_from_its_own_half_width`` and ``test_rays_only_the_prediction_covers_are_chained_from_the_root``.
   * - M3
     - Regula falsi on the push-out put the first split a median of 2.2 tolerances from the crossing (CI run of commit f0a4b2c).
     - medium
     - The split interpolates the reciprocal push-out, which would have put it 0.49 tolerances away.
     - ``tests/test_search.py::test_split_lands_on_an_inverse_push_out_from_either_side`` and ``test_pass_end_at_the_reference_gives_the_midpoint``.
   * - M4
     - A split next to the pass end was clamped only 0.45 tolerances inside, and often passed again.
     - low
     - A split within ``split_close`` tolerances of the pass end moves in to that distance, so that a failure closes the bracket.
     - ``tests/test_search.py::test_split_next_to_an_end_closes_the_bracket`` and ``test_split_in_a_narrow_bracket_is_clamped_inside_it``.
   * - M5
     - ``amtail compare`` at ss traced without tt, so it did not measure the search that CI runs.
     - low
     - Each search at a later corner starts from the tt contours it stored itself.
     - ``reports/search-ss/report.md``, from ``amtail compare`` of commit b865978.
   * - M6
     - The report gave two figures of transients a point with different scopes.
     - low
     - One figure remains, with its scope written beside it.
     - The run reports in ``reports/``.
   * - M7
     - A search test zipped points without counting them, a contour test reached S_ind through an offset of 1e9, and an input test accepted any exception.
     - low
     - The tests count the points, check the S + H of the knee against 140 ps and expect ``NgspiceError``.
     - The tests named in ``tests/test_search.py``, ``tests/test_contour.py`` and ``tests/test_inputs.py``.
   * - M8
     - The contour module did five jobs in 706 lines, and five names each meant two things.
     - low
     - The module is split by task and the names are unique, with enums for the deck state.
     - The cached rerun at commit 0c44d9d, which reused all 491 decks, and ``tests/test_contour.py::test_deck_states_are_named_from_the_enums``.
   * - M9
     - A placeholder renamed in a deck template during a run from the repository stopped that run.
     - low
     - None in the code, and the README tells you to run from a second worktree while you edit.
     - None.
   * - M10
     - The spread compared pass ends bracketed to 0.1 ps, so it rose above the spec at ss and ff.
     - medium
     - Both testbenches bracket the spread to ``spread_tolerance_ps`` (0.01 ps), and the ss spread became 0.11 ps.
     - ``tests/test_flow.py::test_second_testbench_agrees_with_the_contour_deck``.
   * - N1
     - The captured-1 margin at ss (0.2 ps) stayed below the 0.25 ps that the rule gives.
     - high
     - It stood on the pending list as ``margin:ss`` until H2 closed it.
     - The margin gates at ss in the CI runs of commits 0ea22f4 and 64b7fb2.
   * - N2
     - The ss spread passed at 0.107 ps against 0.11 ps, measured at two points where the plan asks four.
     - medium
     - It stood on the pending list as ``spread:testbench_points`` until H2 closed it.
     - The spread gate in the CI runs.
   * - N3
     - The ss margin budget might come from contours traced before the new split.
     - medium
     - No change needed, because the figure is from CI runs of the search as built.
     - The margin budget gate in every CI run.
   * - N4
     - The reciprocal split can stall on a push-out that is only noise above the reference.
     - medium
     - None, because no point of 1627 needed more than 12 of 20 steps (CI run of commit 64b7fb2).
     - The step counts of the stored brackets in the CI run.
   * - N5
     - A bracket that doubles outwards is bounded only by ``max_expansions``.
     - low
     - Already bounded for rays by the anchor, and an independent value stops the deck with an error.
     - ``tests/test_search.py::test_bracket_that_does_not_straddle_is_widened`` and ``test_bracket_past_its_widenings_stops_the_deck``.
   * - N6
     - A gate given no rows could pass on an undecided count of zero.
     - low
     - No change needed, because those gates stop with a GateError on an empty table.
     - ``tests/test_checks.py::test_bow_gates_just_past_their_limits`` and ``test_offgrid_gate_leaves_undecided_searches_to_their_own_gate``.
   * - N7
     - The worst unseen-ray error at ss rose to 0.562 ps with the predicted search, against 0.394 ps with halving (``amtail compare`` of commit b865978).
     - low
     - Not mended, and the pending row ``search:contour_error`` keeps the figures.
     - ``reports/search-ss/report.md``.
   * - N8
     - tt ran whole before ss and ff, so cores stood idle.
     - medium
     - The corners run side by side on one pool since H1.
     - The CI run of commit 0ea22f4.
   * - H1
     - CI did not fit its limit by the plan's own figures (5981 s on two cores before the 1 ps testbench).
     - high
     - Verification rays start from a bound around the crossing, the contour deck stops its reference after the data pulse, the corners share one pool, and ss and ff run a 2 x 2 sample.
     - The uncached ``.ci/run`` of commit 7065bf6 on six cores and on two, in ``reports/budget.md``.
   * - H2
     - The 1 ps step and testbench history move the needed skews by up to 0.19 ps each, with the ss margin budget at 1.992 of 2 ps.
     - high
     - Each corner's spread and margins come from the 1 ps testbench at four points a captured value, and both tt axes gained 0.0771 ns.
     - The spread and margin gates of every corner, and ``tests/test_testbench.py::test_half_step_agrees_with_the_testbench_step`` and ``test_contour_deck_step_gives_another_answer``.
   * - H3
     - Cutting ss to the first grid interval would have dropped the cases where ss failed.
     - high
     - ss runs the interval that failed, with the drawn point 0.0538 / 0.0736 ns, and ff the first interval.
     - The off-grid gates at ss of the CI run.
   * - H4
     - A 2 ps verification bracket near an asymptote lies only 2 sin(alpha) from the contour.
     - medium
     - Each end lies ``contour_ps`` / sin(alpha) along the ray, and a ray whose ends do not straddle is a miss.
     - ``tests/test_contour.py::test_verification_ray_just_past_the_limit_misses`` and ``test_outer_ray_at_a_shallow_angle_keeps_its_bracket``.
   * - H5
     - The clearance rule of the verification rays fails on every ray, because every ray leaves the anchor.
     - low
     - The rule applies to the simulated bracket ends, the anchor aside.
     - ``tests/test_contour.py::test_verification_rays_clear_every_simulated_end``.
   * - T1
     - A testbench reference with breakpoints on the half-step grid ended with "timestep too small" (flow run of commit 7901ce8).
     - high
     - The largest internal step of the second testbench is a thousandth below its step.
     - ``tests/test_testbench.py::test_reference_with_breakpoints_on_the_half_step_grid_runs``.
   * - T2
     - With 0.25 ns phases the needed hold moved by -1.14 ps at tt and +7.08 ps at ss, because the cell had not settled.
     - high
     - The two testbench cycles are 0.5 ns high and low.
     - The spread gate of every corner, and the flow runs of commits 4f69f88 and 731c598.
   * - T3
     - Two preparatory cycles may not bring the cell to a steady state, which was measured only with 0.25 ns phases.
     - medium
     - None, and the rest stands on the pending list as ``spread:history``.
     - Runs of the second testbench alone at commits bf7338b and 4f69f88.
   * - T4
     - The contour deck sets no largest step, so it carries the hazard of T1 at its 5 ps step.
     - low
     - None, because no contour deck has failed this way and a failure names its deck.
     - Every flow and CI run.
   * - T5
     - A verification ray can pass on an error equal to ``contour_ps`` within print rounding.
     - low
     - None, because the gate passes on the printed figure and the CI errors are 0.1 to 0.6 ps.
     - ``tests/test_contour.py::test_verification_ray_just_past_the_limit_misses``.
   * - T6
     - The drawn point 0.1006 / 0.054 ns at ss (captured 0) lies outside the grid of the ss CI sample.
     - medium
     - None, and the point stands on the pending list until a profile holds it.
     - None yet.
   * - T7
     - Verification bracket ends are judged against the crossed segment, while the error is measured to the whole polyline.
     - low
     - None, because the verification rays lie midway between traced rays, away from the vertices.
     - ``tests/test_contour.py::test_bound_bracket_ends_lie_off_the_contour_in_the_plane``.
   * - E1
     - A stored point off the profile's grid (a 0.0187 ns copy of c1 with (-999, 5000) ps) was written into the real pair's cell, and captured 2 gave a KeyError.
     - high
     - The guard refuses by file and key a stored point that is off the profile's grid, not one of its off-grid points, stored twice or captured other than 0 or 1, and no library is written.
     - ``tests/test_ranges.py::test_copy_of_a_grid_point_off_the_grid_is_refused`` and ``test_captured_value_of_2_is_refused``.
   * - E2
     - Stored values outside physics (50 pF and 1e-30 pF pin capacitance, -5 ns delays, -5 ns setup and 1000 ns hold, 1e300) were written, and OpenSTA read them.
     - high
     - The ``[ranges]`` table of the spec gives each physical range once, and every stored pin capacitance, delay, transition, setup and hold outside it is refused by file and key.
     - ``tests/test_ranges.py::test_stored_value_at_each_end_of_its_range`` and ``test_unphysical_stored_value_is_refused``.
   * - E3
     - Two commands on one build folder mixed their decks and cached the wrong value.
     - high
     - Every command holds an ``fcntl.flock`` lock on the build folder and a second one is refused at once with exit 2, while every deck runs in a folder named by its job key.
     - ``tests/test_build.py::test_second_command_is_refused_at_once``, ``test_lock_of_a_killed_holder_is_free`` and ``test_two_decks_in_one_folder_keep_their_own_output``.
   * - E4
     - A corner without ``margin_ps`` or ``spread_ps`` was refused only after minutes, or after its library was written.
     - high
     - ``run``, ``liberty``, ``publish`` and ``compare`` refuse a chosen corner without either figure by key before anything is created or removed.
     - ``tests/test_ranges.py::test_corner_without_its_measurements_is_refused_before_any_job``.
   * - E5
     - ``publish`` paired new stored contours with the ``gates.json`` of an earlier run.
     - high
     - ``run`` removes the corner's ``gates.json`` and report before the first job, ``gates.json`` records the SHA-256 of every file it judged, and ``publish`` refuses a mismatch with exit 2.
     - ``tests/test_build.py::test_publish_refuses_files_that_changed_since_they_were_judged`` and ``test_run_removes_the_earlier_verdict_and_reads_the_commit_before_the_first_job``.
   * - E6
     - The CI and overnight profiles shared ``build/results`` and ``build/lib``.
     - high
     - Each profile keeps its results, libraries, reports, runs and checks below ``build/PROFILE/``, and only the job cache and the lock are shared.
     - ``tests/test_build.py::test_each_profile_keeps_a_folder_of_its_own`` and ``test_liberty_of_one_profile_leaves_the_other_alone``.
   * - E7
     - A corner named ``../../../escape`` wrote outside the build folder.
     - high
     - Corner, cell and profile names in the spec and on the command line must be plain identifiers.
     - ``tests/test_ranges.py::test_name_that_is_not_plain_is_refused`` and ``tests/test_provenance.py::test_spec_loader_refuses_by_key``.
   * - E8
     - A read-only or full build folder gave a traceback and left a partial ``amtail_tt.tmp``.
     - high
     - An ``OSError`` while writing ends the command with one line naming the file and exit 2, and the temporary file is removed.
     - ``tests/test_build.py::test_full_disk_in_a_job_ends_the_run_without_a_traceback`` and ``test_report_that_cannot_be_written_leaves_no_partial_file``, which stand in a write that fails with ENOSPC because the tests run as root.
   * - E9
     - The contour deck wrote its pass rule twice, and with the transient limit doubled 68 of 69 search and contour tests still passed.
     - medium
     - The deck judges each evaluation once after the transient or analytic branch, and its states are names written from the Python enums.
     - ``tests/test_search.py::test_analytic_tests_follow_the_one_pass_rule`` and the flow run of commit 561a8cd, whose tt contours equal those of commit 356ad2a in all 8,975 numbers.
   * - E10
     - The self-crossing loop of ``geometry.check_order`` was read as unreachable after the angular-order check.
     - low
     - It is kept, because neighbouring points more than 180 degrees apart about the anchor pass the order check and still cross.
     - ``tests/test_contour.py::test_contour_in_angular_order_that_crosses_itself_is_refused``.
   * - E11
     - The final raise of ``knee.safe_pair`` could not be reached.
     - low
     - The raise is removed and the loop runs while a traced point lies inside the pair.
     - ``tests/test_contour.py::test_safe_pair_leaves_no_point_inside`` and ``test_safe_pair_raises_the_cheaper_side``.
   * - J1
     - ``publish --corner tt --corner ss`` with ss not yet run wrote the tt report into ``--to`` before it refused ss.
     - medium
     - ``publish`` checks every corner before it writes any report.
     - ``tests/test_build.py::test_publish_of_two_corners_writes_nothing_when_the_second_is_refused``.
   * - J2
     - ``publish`` attached a signoff verdict that had never read the library it published.
     - medium
     - ``publish`` refuses a signoff report older than any library it publishes, while a verdict of another build folder's libraries with a later time stays possible.
     - ``tests/test_build.py::test_publish_refuses_a_signoff_verdict_older_than_the_library``.
   * - J3
     - After SIGKILL of ``amtail run`` its ngspice ran on in its deck folder while a second command took the lock.
     - low
     - ngspice inherits the lock's descriptor, so the lock lasts until the last ngspice of the command ends.
     - ``tests/test_build.py::test_lock_lasts_while_the_ngspice_of_a_killed_command_runs``.
   * - J4
     - With the lock held, ``rm -rf`` of the build folder let a second command take a fresh lock.
     - low
     - None, because removing a build folder under a running command is outside normal use.
     - None.
   * - J5
     - ``amtail liberty`` rewrote a library and left the ``gates.json`` and report that judged the earlier one.
     - low
     - ``liberty`` removes each chosen corner's verdict with its library.
     - ``tests/test_build.py::test_liberty_removes_the_verdict_of_the_library_it_replaces``.
   * - J6
     - The plan's data-flow table still names ``build/results/CORNER``, ``lib/CORNER`` and run folders ``build/runs/RUN/JOB/``.
     - low
     - None in the plan, which is not a file of this project, so the layout stands in the README and on the pending list as ``plan:layout``.
     - Read only.
   * - J7
     - A report that failed on ``report.md`` left new figures beside the old page.
     - low
     - A corner's report is written into a folder beside its target and put in its place whole.
     - ``tests/test_build.py::test_report_that_cannot_be_written_leaves_no_partial_file``.
   * - A1
     - The sg13g2_inv_1 delay tables missed 5% by up to 6.17% in the middle of grid cells, which nothing checked.
     - high
     - Cell middles are checked with the deck's step resolution, and a failing cell splits its worse axis.
     - ``tests/test_arcs.py::test_earlier_libraries_miss_in_the_middle_of_grid_cells``.
   * - A2
     - sg13g2_inv_1 chains into D timed up to 11.0% long, because A's capacitance counted charge after its threshold and no timed path loaded an input pin.
     - high
     - Charge ends at the pin's threshold, and the chains join ``checks:timed_paths``.
     - ``tests/test_paths.py::test_whole_edge_capacitance_misses_the_chains``.
   * - A3
     - Chains of four to eight inverters and Q into eight timed up to 14.5% short, as A's threshold charge hands on too fast a slew.
     - high
     - Capacitances are fitted to ngspice's arrival over five drivers.
     - Chain and fanout rows, ``checks:timed_paths``.
   * - U1
     - The README named neither the netlist the library describes, which lacks wiring, nor the runt triangle that a short data pulse is.
     - medium
     - The first section and Reading the Liberty say both.
     - None, documents only.

Sources
-------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - findings
     - source
   * - R
     - The review of the plan by reviewers who had no part in it, and a direct bisection of ``sg13g2_dfrbp_1`` at tt made while the plan was fixed (R13).
   * - S
     - A second reading of the plan and the specification.
   * - F
     - The first CI-profile runs, and a probe run (F6).
   * - C
     - A review of the plan change made for F5.
   * - I
     - The review of the first landing, which ran ``.ci/run`` on a clean clone, bisected contours with a separate testbench and read the code.
   * - D
     - The plan's own findings on the cheaper search and the three corners (D1 to D3), and the review of the plan's changes after the first landing (D4, D5).
   * - B
     - The first landing tried with bad input and faults on a cut-down spec.
   * - P
     - Runs made while building D1 to D3 (P1 to P3), and the review of that change (P4 to P10).
   * - G
     - The review of the plan's changes after the third landing.
   * - W
     - Runs and tests made while building the repair of G1.
   * - V
     - A review of that repair.
   * - K
     - The repair of stored results and spec values, tried with bad stored results (K1 to K8), built (K9 to K12), probed with further bad input (K13 to K21) and read again (K22).
   * - L
     - Moving the simulations out of the gates and making every gate pass on the figure and limit it prints.
   * - M
     - Building the search by differences of G4 and splitting the contour module.
   * - N
     - A review of that change.
   * - H
     - The review of the plan's changes after the sixth landing.
   * - T
     - Runs and tests made while building the repair of H1 to H5.
   * - E
     - The repair of stored values, spec checks, build folders and the contour deck, its serious cases (E1 to E8) and its code cases (E9 to E11).
   * - J
     - A review of that repair by one reviewer who was given only the requirements, the plan and the change.
   * - A
     - Direct runs of the inverter's delay tables between grid points (A1), timed chains of inverters (A2), and longer chains and a register's output into eight inverters (A3).
   * - U
     - A reading of what the README tells a user who applies the libraries.
