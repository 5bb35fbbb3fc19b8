# Contour search tests

import copy
import math

import pytest

from amtail import contour as contours
from amtail import deck as decks
from amtail import geometry
from amtail import knee
from amtail import ngspice
from amtail.contour import Arc, Contour, Tracer
from amtail.deck import PS, SINGLE, Task
from amtail.errors import ContourError, NgspiceError, NotConverged

# A hyperbola: the knee is at S = 130 ps, H = 10 ps
HYPERBOLA = "s > 100e-12 and h > -20e-12 and (s - 100e-12)*(h + 20e-12) > 9e-22"
CELL = "sg13g2_dfrbp_1"


def tracer(kit, spec, folder, analytic, captured=1, constrained=0.0186, related=0.0186):
    arc = Arc(CELL, "D", captured, "tt", constrained, related)
    return Tracer(kit, spec, CELL, arc, folder, None, analytic=analytic)


def product(s, h):
    return (s / PS - 100.0) * (h / PS + 20.0)


def test_analytic_contour_is_traced_within_its_brackets(kit, spec, tmp_path):
    print("tracing a hyperbola through the real deck")
    contour = tracer(kit, spec, tmp_path, HYPERBOLA).trace_whole()
    assert len(contour.rays) >= spec["contour"]["rays"]
    for angle, (u_fail, u_pass, s, h, steps) in contour.rays.items():
        theta = math.radians(angle)
        s_fail = contour.anchor[0] + u_fail * math.cos(theta)
        h_fail = contour.anchor[1] + u_fail * math.sin(theta)
        inside = s_fail / PS <= 100 or h_fail / PS <= -20 or product(s_fail, h_fail) <= 900
        assert inside, f"fail end of ray {angle} lies outside the contour"
        assert s / PS > 100 and h / PS > -20 and product(s, h) > 900, f"pass end of ray {angle} lies inside"
        assert steps <= spec["contour"]["max_steps"]
    # the knee of (s - 100)(h + 20) = 900 is at (130, 10) with S + H = 140 ps; a traced knee lies on the
    # contour within one tolerance in each skew, and S + H is flat enough there that its angle error adds
    # less than 0.05 ps
    tolerance = spec["contour"]["tolerance_ps"]
    assert 140.0 <= sum(contour.knee) / PS <= 140.0 + 2 * tolerance + 0.05
    assert contour.knee[0] / PS == pytest.approx(130.0, abs=1.0)
    assert contour.knee[1] / PS == pytest.approx(10.0, abs=1.0)


def test_independent_values_of_the_hyperbola(kit, spec, tmp_path):
    contour = tracer(kit, spec, tmp_path, HYPERBOLA).trace_whole()
    _, relax = decks.deck_values(kit, spec, CELL, contour.arc, [decks.ray(45, 0, 1)])
    expected_s = 100 + 900 / (relax / PS + 20)
    expected_h = -20 + 900 / (relax / PS - 100)
    tolerance = spec["contour"]["tolerance_ps"]
    assert 0 <= contour.s_ind / PS - expected_s <= tolerance
    assert 0 <= contour.h_ind / PS - expected_h <= tolerance


def test_ray_count_stops_at_its_limit(kit, spec, tmp_path):
    tight = copy.deepcopy(spec)
    tight["contour"]["max_rays"] = spec["contour"]["rays"] + 2
    limited = tracer(kit, tight, tmp_path / "tight", HYPERBOLA)
    # a refinement cut short by the ray count leaves its contour unconverged
    with pytest.raises(NotConverged, match="max_rays"):
        limited.trace_whole()
    assert len(limited.contour.rays) <= tight["contour"]["max_rays"]
    wide = tracer(kit, spec, tmp_path / "wide", HYPERBOLA).trace_whole()
    assert len(wide.rays) > len(limited.contour.rays)


def test_step_limit_leaves_a_point_unconverged(kit, spec, tmp_path):
    short = copy.deepcopy(spec)
    short["contour"]["max_steps"] = 5
    with pytest.raises(ContourError, match="did not converge"):
        tracer(kit, short, tmp_path, HYPERBOLA).trace_whole()


def test_outer_end_that_fails_stops_the_deck(kit, spec, tmp_path):
    # a contour that closes again: far points fail, so no ray can end outside it
    closed = HYPERBOLA + " and s < 150e-12"
    with pytest.raises(NgspiceError, match="outer end"):
        tracer(kit, spec, tmp_path, closed).trace_whole()


def test_anchor_that_passes_stops_the_deck(kit, spec, tmp_path):
    # a passing island 1 ps across around (50, -70) ps, where the anchor of the hyperbola falls
    island = f"({HYPERBOLA}) or (abs(s - 50e-12) < 1e-12 and abs(h + 70e-12) < 1e-12)"
    with pytest.raises(NgspiceError, match="anchor passes"):
        tracer(kit, spec, tmp_path, island).trace_whole()


def test_axis_that_passes_everywhere_stops_the_deck(kit, spec, tmp_path):
    # everything beyond S = -1 ns passes, so the hold axis, at a relaxed setup, never fails
    with pytest.raises(NgspiceError, match="inner end of task 1 passes after 8 widenings"):
        tracer(kit, spec, tmp_path, "s > -1e-9").trace_whole()


def point(steps, width_s, width_h):
    return decks.Point(0, steps, 100 * PS, 10 * PS, 100 * PS + width_s, 10 * PS + width_h)


def test_bracket_width_limit(spec):
    tolerance = spec["contour"]["tolerance_ps"] * PS
    assert contours.converged(point(10, tolerance, tolerance), tolerance, 20)
    assert not contours.converged(point(10, tolerance * 1.01, 0), tolerance, 20)
    assert not contours.converged(point(10, 0, tolerance * 1.01), tolerance, 20)


def test_step_count_limit():
    tolerance = 0.1 * PS
    assert contours.converged(point(20, 0, 0), tolerance, 20)
    assert not contours.converged(point(21, 0, 0), tolerance, 20)


def test_check_point_needs_both_ends_simulated():
    tolerance = 0.1 * PS
    found = point(5, 0.05 * PS, 0.05 * PS)
    failing = decks.Evaluation(0, 4, 3, found.s_fail, found.h_fail, -1, 1.2, False)
    passing = decks.Evaluation(0, 5, 3, found.s_pass, found.h_pass, 2e-10, 1.2, True)
    contours.check_point(found, [failing, passing], tolerance, 20, "test")
    with pytest.raises(ContourError, match="inner end"):
        contours.check_point(found, [passing], tolerance, 20, "test")
    with pytest.raises(ContourError, match="outer end"):
        contours.check_point(found, [failing], tolerance, 20, "test")
    reversed_ends = decks.Evaluation(0, 5, 3, found.s_fail, found.h_fail, 2e-10, 1.2, True)
    with pytest.raises(ContourError):
        contours.check_point(found, [reversed_ends, passing], tolerance, 20, "test")


def made_contour(points, s_ind=100 * PS, h_ind=-20 * PS):
    contour = Contour(Arc(CELL, "D", 1, "tt", 0.0186, 0.0186))
    contour.anchor = (s_ind - 50 * PS, h_ind - 50 * PS)
    contour.s_ind, contour.h_ind = s_ind, h_ind
    for angle, s, h in points:
        contour.rays[angle] = (0.0, 1.0, s * PS, h * PS, 10)
    return contour


def test_angular_order_catches_a_reversal():
    good = made_contour([(20, 200, -15), (45, 130, 10), (70, 103, 100)])
    geometry.check_order(good)
    swapped = made_contour([(20, 130, 10), (45, 200, -15), (70, 103, 100)])
    with pytest.raises(ContourError, match="angular order"):
        geometry.check_order(swapped)


def test_self_crossing_is_caught():
    first = ((0.0, 0.0), (2.0, 2.0))
    second = ((0.0, 2.0), (2.0, 0.0))
    assert geometry.segments_cross(first, second)
    assert not geometry.segments_cross(first, ((3.0, 0.0), (4.0, 1.0)))


def test_knee_does_not_jump_on_a_tie():
    # two traced points tie within 0.1 ps on S + H; the knee follows the parabola, not the lower point
    left = [(40.0, 130.05, 10.0), (50.0, 125.0, 15.0), (60.0, 121.0, 30.0)]
    right = [(40.0, 129.95, 10.0), (50.0, 125.0, 15.05), (60.0, 121.0, 30.0)]
    lowest_left = min(left, key=lambda p: p[1] + p[2])[0]
    lowest_right = min(right, key=lambda p: p[1] + p[2])[0]
    assert lowest_left != lowest_right
    assert abs(knee.knee_angle([(a, s * PS, h * PS) for a, s, h in left])
               - knee.knee_angle([(a, s * PS, h * PS) for a, s, h in right])) < 1.0


def test_knee_angle_of_a_parabola():
    points = [(a, (130 + 0.01 * (a - 47) ** 2) * PS, 0.0) for a in (30.0, 40.0, 50.0, 60.0)]
    assert knee.knee_angle(points) == pytest.approx(47.0, abs=1e-6)


def test_safe_pair_leaves_the_dip():
    # the dip of the real cell: S_ind 114 ps, yet 112 ps passes at H = 20 ps
    contour = made_contour([(30, 180, -10), (50, 125, 5), (60, 112, 20), (70, 113.5, 40), (80, 114.1, 80)],
                           s_ind=114 * PS, h_ind=-30 * PS)
    s_written, h_written = knee.safe_pair((112 * PS, 20 * PS), contour)
    assert (s_written / PS, h_written / PS) == pytest.approx((114.1, 20.0))
    s_written, h_written = knee.safe_pair((125 * PS, 5 * PS), contour)
    assert (s_written / PS, h_written / PS) == pytest.approx((125.0, 5.0))


def test_safe_pair_raises_the_cheaper_side():
    # a setup-side point far up the asymptote costs 0.4 ps of setup, not 280 ps of hold
    contour = made_contour([(50, 125, 5), (60, 112, 20), (70, 113.5, 40), (85, 114.4, 300)],
                           s_ind=114 * PS, h_ind=10 * PS)
    assert [x / PS for x in knee.safe_pair((112 * PS, 20 * PS), contour)] == pytest.approx([114.4, 20.0])
    # a hold-side point far out costs 0.5 ps of hold, not 50 ps of setup
    contour = made_contour([(10, 250, -29.5), (30, 200, -35), (60, 150, 10)], s_ind=140 * PS, h_ind=-30 * PS)
    assert [x / PS for x in knee.safe_pair((200 * PS, -35 * PS), contour)] == pytest.approx([200.0, -29.5])


def test_safe_pair_leaves_no_point_inside():
    points = [(10, 400, -29), (30, 220, -20), (45, 160, 5), (60, 131, 30), (75, 128, 90), (85, 129, 400)]
    contour = made_contour(points, s_ind=127 * PS, h_ind=-31 * PS)
    s_written, h_written = knee.safe_pair((160 * PS, 5 * PS), contour)
    assert not [p for p in points if p[1] * PS > s_written and p[2] * PS > h_written]
    assert s_written >= 160 * PS and h_written >= 5 * PS


def test_chord_gap_and_polyline_distance_by_hand():
    assert geometry.chord_gap((1.0, 1.0), (0.0, 0.0), (2.0, 0.0)) == pytest.approx(1.0)
    assert geometry.chord_gap((1.0, -3.0), (0.0, 0.0), (2.0, 0.0)) == pytest.approx(3.0)
    line = [(0.0, 10.0), (0.0, 0.0), (10.0, 0.0)]
    assert geometry.distance_to_polyline((3.0, 4.0), line) == pytest.approx(3.0)
    assert geometry.distance_to_polyline((4.0, 3.0), line) == pytest.approx(3.0)
    assert geometry.distance_to_polyline((-1.0, -1.0), line) == pytest.approx(math.sqrt(2))


def single(s, h):
    return Task(SINGLE, s, h, 0.0, 0.0, 0.0, 0.0)


def test_data_pulse_at_and_past_its_ramp(kit, spec, tmp_path):
    print("building data pulses in the deck's own PWL builder")
    runner = tracer(kit, spec, tmp_path, "0", captured=1, constrained=0.0186, related=0.0186)
    ramp = decks.ramps(kit, 0.0186)
    cases = [single(ramp / 2, ramp / 2), single(ramp / 2, ramp / 2 + 1e-14), single(ramp / 4, ramp / 4),
             single(-ramp / 2, -ramp / 2 - 1e-13)]
    result, _ = runner.run(cases)
    waveforms = [w for w in result.waveforms if w[0] > 0]
    assert len(waveforms) == len(cases)
    vdd = spec["corner"]["tt"]["vdd"]
    for _, _, points in waveforms:
        times = [t for t, _ in points]
        assert all(b > a for a, b in zip(times, times[1:])), "PWL times must increase"
    exact, past, runt, flat = (w[2] for w in waveforms)
    assert len(exact) == 5 and max(v for _, v in exact) == pytest.approx(vdd)
    assert len(past) == 6 and max(v for _, v in past) == pytest.approx(vdd)
    assert len(runt) == 5 and max(v for _, v in runt) == pytest.approx(0.75 * vdd, rel=1e-6)
    assert len(flat) == 2 and max(v for _, v in flat) == 0.0


def test_captured_zero_pulse_is_low(kit, spec, tmp_path):
    runner = tracer(kit, spec, tmp_path, "0", captured=0)
    ramp = decks.ramps(kit, 0.0186)
    result, _ = runner.run([single(ramp, ramp)])
    _, _, points = [w for w in result.waveforms if w[0] > 0][0]
    vdd = spec["corner"]["tt"]["vdd"]
    assert points[0][1] == pytest.approx(vdd) and min(v for _, v in points) == 0.0


def test_garbled_deck_lines_fail():
    good = ["EVAL 0 0 0 1 0.5 1 0.5 200 0.1 1.2 1 0", "REF 200 0.1", "DONE 1"]
    assert decks.parse_contour(good, "test").reference == pytest.approx(200.1 * PS)
    with pytest.raises(NgspiceError):
        decks.parse_contour(["EVAL 0 0 0 1 0.5 1 0.5 200 x 1.2 1 0", "REF 200 0.1", "DONE 1"], "test")
    with pytest.raises(NgspiceError):
        decks.parse_contour(["EVAL 0 0 0 1 0.5 1 0.5 200 0.1 1.2 2 0", "REF 200 0.1", "DONE 1"], "test")
    with pytest.raises(NgspiceError):
        decks.parse_contour(["EVAL 0 0 0 1 0.5 1 0.5 200 0.1 1.2 1 3", "REF 200 0.1", "DONE 1"], "test")
    with pytest.raises(NgspiceError, match="second start"):
        decks.parse_contour(good + ["TASK 0 1 0.5 3 0.5", "TASK 0 1 0.5 3 0.5"], "test")
    with pytest.raises(NgspiceError, match="closing count"):
        decks.parse_contour(good[:2], "test")
    with pytest.raises(NgspiceError, match="evaluations read"):
        decks.parse_contour(good[:2] + ["DONE 2"], "test")
    with pytest.raises(NgspiceError):
        decks.parse_contour(good + ["POINT 0 1 2"], "test")


def test_later_points_write_on_the_first_points_angle(kit, spec, tmp_path):
    first = tracer(kit, spec, tmp_path / "first", HYPERBOLA).trace_whole()
    later = tracer(kit, spec, tmp_path / "later", HYPERBOLA, constrained=0.0966).trace_knee(first.written_angle)
    assert first.written_angle == first.knee_angle
    assert later.written_angle == first.written_angle
    assert not later.full and later.knee is None
    s, h = later.pair
    assert s / PS > 100 and h / PS > -20 and 900 < product(s, h) < 915

    # the written pair lies further out along the same ray, its lesser fixed-skew gap the corner's margin
    margin = spec["corner"]["tt"]["margin_ps"][1]
    ds, dh = (later.written[0] - s) / PS, (later.written[1] - h) / PS
    assert math.degrees(math.atan2(dh, ds)) == pytest.approx(later.written_angle, abs=1e-6)
    gaps = [g / PS for g in geometry.fixed_skew_gaps(later, later.written)]
    assert min(gaps) == pytest.approx(margin, abs=1e-6)

    # The hyperbola worked by hand gives gaps no smaller, because the chords between the few rays of a
    # local contour lie on the passing side of a convex contour.
    s_written, h_written = (v / PS for v in later.written)
    hold_gap = h_written - (900.0 / (s_written - 100.0) - 20.0)
    setup_gap = s_written - (100.0 + 900.0 / (h_written + 20.0))
    print(f"written pair {s_written:.3f} / {h_written:.3f} ps: gaps {gaps}, by hand {hold_gap:.3f} and {setup_gap:.3f}")
    tolerance = spec["contour"]["tolerance_ps"]
    assert 0.0 <= hold_gap - gaps[0] <= 2 * tolerance and 0.0 <= setup_gap - gaps[1] <= 2 * tolerance


def test_protocol_reader_refuses_a_second_count_and_a_short_line():
    taken = []
    handlers = {"ARC": (3, taken.append)}
    assert decks.read_lines(["ARC 1 2", "DONE 1"], "test", handlers) == 1 and len(taken) == 1
    with pytest.raises(NgspiceError, match="cannot read"):
        decks.read_lines(["ARC 1 2", "DONE 1", "DONE 1"], "test", handlers)
    with pytest.raises(NgspiceError, match="cannot read"):
        decks.read_lines(["ARC 1", "DONE 1"], "test", handlers)
    with pytest.raises(NgspiceError, match="closing count"):
        decks.read_lines(["ARC 1 2"], "test", handlers)


@pytest.mark.parametrize("along, passes", [(1.5, False), (1.3, True)])
def test_fixed_skew_gaps_beyond_the_knee(kit, spec, tmp_path, along, passes):
    from amtail import gates, verify

    # a pair along 45 degrees from the knee (130, 10) of (S - 100)(H + 20) = 900, worked by hand
    s = 130.0 + along / math.sqrt(2)
    h = 10.0 + along / math.sqrt(2)
    hold = 900.0 / (s - 100.0) - 20.0
    setup = 100.0 + 900.0 / (h + 20.0)
    probe = tracer(kit, spec, tmp_path, HYPERBOLA)

    # the setup search starts 3 ps off, so its bracket must widen before it halves
    brackets, _ = verify.needed_skews(probe, [("hold", s * PS, (hold + 0.3) * PS), ("setup", h * PS, (setup - 3.0) * PS)],
                                      1.0 * PS)
    tolerance = spec["contour"]["tolerance_ps"]
    (hold_fail, hold_pass), (setup_fail, setup_pass) = [(a / PS, b / PS) for a, b in brackets]
    print(f"{along} ps along 45 degrees: hold needed {hold_pass:.3f} ps (by hand {hold:.3f}), "
          f"setup needed {setup_pass:.3f} ps (by hand {setup:.3f})")
    assert hold_fail <= hold <= hold_pass <= hold_fail + tolerance + 1e-9
    assert setup_fail <= setup <= setup_pass <= setup_fail + tolerance + 1e-9

    # 1.5 ps along the ray is about 2.09 ps in either skew, past the 2 ps bound
    rows = [{"arc": "a", "table": "written", "varied": "hold", "value_ps": h, "needed_ps": hold_pass,
             "gap_ps": h - hold_pass, "note": ""},
            {"arc": "a", "table": "written", "varied": "setup", "value_ps": s, "needed_ps": setup_pass,
             "gap_ps": s - setup_pass, "note": ""}]
    assert gates.offgrid_gate("c", "D", rows, spec).passed == passes


def limited_deck(kit, spec, limit):
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tasks = [single(100 * PS, 10 * PS), single(120 * PS, 20 * PS), single(140 * PS, 30 * PS)]
    values, _ = decks.deck_values(kit, spec, CELL, arc, tasks, analytic="0")
    assert values["MAX_EVALUATIONS"] == decks.evaluation_limit(3, spec["contour"]["max_steps"],
                                                                  spec["contour"]["max_expansions"])
    values["MAX_EVALUATIONS"] = limit
    return decks.render("contour.sp", values)


def test_evaluation_limit_at_the_count_passes(kit, spec, tmp_path):
    # the reference and three single points
    result, _, _ = ngspice.run(limited_deck(kit, spec, 4), tmp_path, kit.spiceinit, decks.CONTOUR_TAGS,
                               parse=decks.parse_contour)
    print(f"{result.count} evaluations under a limit of 4")
    assert result.count == 4


@pytest.mark.parametrize("limit, message", [(3, "limit of 3 evaluations"), ("x", "stopped at its limit")])
def test_evaluation_limit_below_the_count_fails(kit, spec, tmp_path, limit, message):
    print(f"contour deck under a limit of {limit!r}")
    with pytest.raises(NgspiceError, match=message):
        ngspice.run(limited_deck(kit, spec, limit), tmp_path, kit.spiceinit, decks.CONTOUR_TAGS,
                    parse=decks.parse_contour)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_deck_numbers_must_be_finite(value):
    assert decks.number(1e308) == "1e+308"
    with pytest.raises(NgspiceError, match="cannot be written into a deck"):
        decks.number(value)
    with pytest.raises(NgspiceError, match="STEP is"):
        decks.render("contour.sp", {"STEP": value})


def test_deck_state_table_matches_the_python_names():
    """The one-line table above the contour deck's state block names each mode and next value as the
    Mode and Next enums do."""
    lines = [line for line in (decks.DECKS / "contour.sp").read_text().splitlines() if line.startswith("* mode 0 ")]
    assert len(lines) == 1
    table = {}
    for part in lines[0][2:].split(" | "):
        word, rest = part.split(" ", 1)
        table[word] = {int(entry.split(" ", 1)[0]): entry.split(" ", 1)[1] for entry in rest.split(", ")}
    for word, states in (("mode", decks.Mode), ("next", decks.Next)):
        assert table[word] == {state.value: state.name.lower().replace("_", " ") for state in states}, word
