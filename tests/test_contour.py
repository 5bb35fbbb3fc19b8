# Contour search tests

import copy
import math
import re

import pytest

from amtail import brackets
from amtail import contour as contours
from amtail import deck as decks
from amtail import geometry
from amtail import knee
from amtail import ngspice
from amtail.contour import Arc, Contour, Tracer
from amtail.deck import PS, SINGLE, Mode, Task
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
    failing = decks.Evaluation(0, 4, Mode.SPLIT, found.s_fail, found.h_fail, -1, 1.2, False)
    passing = decks.Evaluation(0, 5, Mode.SPLIT, found.s_pass, found.h_pass, 2e-10, 1.2, True)
    contours.check_point(found, [failing, passing], tolerance, 20, "test")
    with pytest.raises(ContourError, match="inner end"):
        contours.check_point(found, [passing], tolerance, 20, "test")
    with pytest.raises(ContourError, match="outer end"):
        contours.check_point(found, [failing], tolerance, 20, "test")
    reversed_ends = decks.Evaluation(0, 5, Mode.SPLIT, found.s_fail, found.h_fail, 2e-10, 1.2, True)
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


@pytest.mark.parametrize("distance, crosses", [(4.40, True), (4.46, False)], ids=["inside", "outside"])
def test_contour_in_angular_order_that_crosses_itself_is_refused(distance, crosses):
    # Seen from the anchor the points lie at -90, 100, 120 and 170 degrees, so they pass the angular
    # order. The step of 190 degrees from the first point to the second runs round the far side of the
    # anchor, 4.43 ps out along the ray at 120 degrees, and the segment from a point nearer than that
    # crosses it.
    contour = made_contour([])
    anchor_s, anchor_h = (x / PS for x in contour.anchor)
    for ray, (angle, reach) in enumerate([(-90.0, 10.0), (100.0, 100.0), (120.0, distance), (170.0, 100.0)]):
        theta = math.radians(angle)
        contour.rays[float(ray)] = (0.0, 1.0, (anchor_s + reach * math.cos(theta)) * PS,
                                    (anchor_h + reach * math.sin(theta)) * PS, 10)
    print(f"point at 120 degrees {distance} ps from the anchor")
    if crosses:
        with pytest.raises(ContourError, match="the traced contour crosses itself"):
            geometry.check_order(contour)
    else:
        geometry.check_order(contour)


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
    anchor = decks.parse_contour(["EVAL 0 0 4 1 0.5 1 0.5 200 0.1 1.2 0 0", "REF 200 0.1", "DONE 1"], "test")
    assert anchor.evaluations[0].mode is Mode.ANCHOR
    for mode in ("5", "-1"):
        with pytest.raises(NgspiceError, match="cannot read line"):
            decks.parse_contour([f"EVAL 0 0 {mode} 1 0.5 1 0.5 200 0.1 1.2 0 0", "REF 200 0.1", "DONE 1"], "test")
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


# a state vector of the contour deck compared with, or set to, a value
STATE_USE = re.compile(r"\b(mode|next|t_kind\[k\]|t_axis\[k\]|dry)\s*(?:<>|<=|>=|=|<|>)\s*([\w@]+)")
STATE_PREFIXES = {"mode": "mode_", "next": "next_", "t_kind[k]": "kind_", "t_axis[k]": "axis_", "dry": "dry_"}


def unnamed_states(text):
    """Uses of a state vector with a value other than one of its own named states, as (vector, value)."""
    names = {f"{vector}_{state.name.lower()}" for vector, states in decks.STATE_VECTORS.items() for state in states}
    return [(vector, value) for vector, value in STATE_USE.findall(text)
            if value not in names or not value.startswith(STATE_PREFIXES[vector])]


def test_deck_states_are_named_from_the_enums(kit, spec):
    # find a bare number and another vector's name
    sample = "if mode = 3\nif t_kind[k] = mode_split\nif next = next_judge\nlet mode = mode_anchor"
    assert unnamed_states(sample) == [("mode", "3"), ("t_kind[k]", "mode_split")]

    # accept a number only in the dry setting, which the deck values fill in
    template = (decks.DECKS / "contour.sp").read_text()
    assert unnamed_states(template) == [("dry", "@DRY@")]

    # check the named states against the enums
    values, _ = decks.deck_values(kit, spec, CELL, Arc(CELL, "D", 1, "tt", 0.0186, 0.0186), [single(130 * PS, 10 * PS)])
    rendered = decks.render("contour.sp", values)
    defined = dict(re.findall(r"^let ((?:mode|next|kind|axis|dry)_\w+) = (\d+)$", rendered, re.M))
    print(f"{len(defined)} named states: {sorted(defined)}")
    assert defined == {f"{vector}_{state.name.lower()}": str(state.value)
                       for vector, states in decks.STATE_VECTORS.items() for state in states}
    used = set(re.findall(r"\b(?:mode|next|kind|axis|dry)_[a-z_]+\b", template))
    assert used and used <= set(defined), sorted(used - set(defined))


def test_pass_rule_is_written_once_after_the_simulation():
    lines = [line.strip() for line in (decks.DECKS / "contour.sp").read_text().splitlines()]
    assigned = [index for index, line in enumerate(lines) if line.startswith("let pass ")]
    print(f"pass assigned on lines {[index + 1 for index in assigned]}")
    assert [lines[index] for index in assigned] == ["let pass = 0", "let pass = 1"]
    branch_end = max(index for index, line in enumerate(lines[:assigned[0]]) if line == "end")
    assert lines.index("tran $&tstep $&tend") < lines.index("let delay = @ANALYTIC_DELAY@") < branch_end


def test_ray_crossing_by_hand():
    # a chord from (1, 3) to (3, 1) between the asymptotes S = 1 and H = 1, seen from the origin
    line = [(1.0, 100.0), (1.0, 3.0), (3.0, 1.0), (100.0, 1.0)]
    u, alpha = geometry.ray_crossing((0.0, 0.0), 45.0, line)
    assert (u, alpha) == pytest.approx((2 * math.sqrt(2), 90.0))
    u, alpha = geometry.ray_crossing((0.0, 0.0), math.degrees(math.atan2(1, 2)), line)
    assert (u, alpha) == pytest.approx((4 * math.sqrt(5) / 3, math.degrees(math.acos(1 / math.sqrt(10)))))

    # along the asymptotes the ray meets the line at a shallow angle
    u, alpha = geometry.ray_crossing((0.0, 0.0), math.degrees(math.atan(10)), line)
    assert (u, alpha) == pytest.approx((math.sqrt(101), 90.0 - math.degrees(math.atan(10))))
    u, alpha = geometry.ray_crossing((0.0, 0.0), 5.0, line)
    assert (u, alpha) == pytest.approx((1 / math.sin(math.radians(5.0)), 5.0))

    with pytest.raises(ContourError, match="crosses no segment"):
        geometry.ray_crossing((0.0, 0.0), -10.0, line)


def test_bound_bracket_ends_lie_off_the_contour_in_the_plane(spec):
    contour = made_contour([(20, 200, -15), (45, 130, 10), (70, 103, 100)])
    limit = spec["verify"]["contour_ps"] * PS
    for angle in (10.0, 32.5, 57.5, 80.0):
        task = brackets.bound(contour, angle, limit)
        u, alpha = geometry.ray_crossing(contour.anchor, angle, geometry.polyline(contour))
        print(f"ray {angle}: crossing {u / PS:.3f} ps along, {alpha:.2f} degrees to the contour, "
              f"bracket {task.lo / PS:.3f} to {task.hi / PS:.3f} ps")
        assert (task.widen, task.known, task.kind) == (0, 0, decks.FROM_ANCHOR)
        assert task.lo == pytest.approx(u - limit / math.sin(math.radians(alpha)))
        assert task.hi == pytest.approx(u + limit / math.sin(math.radians(alpha)))

    # an inner end just short of the anchor, and just behind it
    u, alpha = geometry.ray_crossing(contour.anchor, 45.0, geometry.polyline(contour))
    reach = u * math.sin(math.radians(alpha))
    assert brackets.bound(contour, 45.0, reach * (1 - 1e-6)).lo > 0
    with pytest.raises(ContourError, match="at or behind the anchor"):
        brackets.bound(contour, 45.0, reach * (1 + 1e-6))

    # a ray that misses the contour
    with pytest.raises(ContourError, match="crosses no segment"):
        brackets.bound(contour, 120.0, limit)


# Verification rays against the hyperbola

# traced rays around the knee, one degree apart at 46.5 degrees
TRACED_ANGLES = [8.0, 20.0, 35.0, 44.0, 46.0, 47.0, 49.0, 60.0, 75.0, 84.0]


def hyperbola_independent(kit, spec):
    """The hyperbola's independent values in ps at the deck's relaxed skew."""
    _, relax = decks.deck_values(kit, spec, CELL, Arc(CELL, "D", 1, "tt", 0.0186, 0.0186), [decks.ray(45, 0, 1)])
    return 100.0 + 900.0 / (relax / PS + 20.0), -20.0 + 900.0 / (relax / PS - 100.0)


def moved(h, inside):
    """The hyperbola's point at hold h in ps, moved inside ps along its normal towards the failing side."""
    s = 100.0 + 900.0 / (h + 20.0)
    length = math.hypot(h + 20.0, s - 100.0)
    return s - inside * (h + 20.0) / length, h - inside * (s - 100.0) / length


def on_ray(anchor, angle, inside):
    """Where a ray from the anchor (in ps) meets the hyperbola moved inside ps along its normal."""
    low, high = -20.0 + 1e-3, 1e7
    for _ in range(200):
        middle = math.sqrt((low + 20.0) * (high + 20.0)) - 20.0
        s, h = moved(middle, inside)
        if math.degrees(math.atan2(h - anchor[1], s - anchor[0])) < angle:
            low = middle
        else:
            high = middle
    return moved(low, inside)


def traced_hyperbola(kit, spec, angles, inside):
    """A traced contour with one point on each ray, on the hyperbola moved inside ps along its normal,
    and the deck's anchor for its independent values."""
    s_ind, h_ind = hyperbola_independent(kit, spec)
    offset = spec["contour"]["anchor_offset_ps"]
    contour = Contour(Arc(CELL, "D", 1, "tt", 0.0186, 0.0186))
    contour.s_ind, contour.h_ind = s_ind * PS, h_ind * PS
    contour.anchor = (contour.s_ind - offset * PS, contour.h_ind - offset * PS)
    anchor = (s_ind - offset, h_ind - offset)
    for angle in angles:
        s, h = on_ray(anchor, angle, inside)
        contour.rays[angle] = (0.0, 1.0, s * PS, h * PS, 10)
    return contour


def ray_crossing_of_hyperbola(anchor, angle):
    """Distance in ps from the anchor to the hyperbola along a ray, from the quadratic worked by hand."""
    cs, ch = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    a0, b0 = anchor[0] - 100.0, anchor[1] + 20.0
    a, b, c = cs * ch, a0 * ch + b0 * cs, a0 * b0 - 900.0
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


@pytest.mark.parametrize("inside", [2.1, 1.9])
def test_verification_ray_just_past_the_limit_misses(kit, spec, tmp_path, inside):
    print(f"verifying a traced hyperbola moved {inside} ps inside the direct one")
    from amtail import gates, verify

    contour = traced_hyperbola(kit, spec, TRACED_ANGLES, inside)
    runner = tracer(kit, spec, tmp_path, HYPERBOLA)
    rows = verify.verify_contour(runner, contour, spec)
    for row in rows:
        print(row)
    near = {row["angle"]: row for row in rows if 44.0 < row["angle"] < 49.0}
    assert sorted(near) == [45.0, 46.5, 48.0]
    limit = spec["verify"]["contour_ps"]
    tolerance = spec["contour"]["tolerance_ps"]
    gate = gates.contour_gate("c", {"grid": [{"contour": {"arc": "a"}, "verification": rows}]}, spec)[0]
    print(gate.line())
    if inside > limit:
        assert [row["miss"] for row in near.values()] == ["outer"] * 3
        assert all(row["error_ps"] is None for row in near.values())
        assert not gate.passed and gate.beyond and gate.figure == limit
        assert "more than 2.000 ps (limit 2 ps)" in gate.line()
        assert "45 (outer end), 46.5 (outer end), 48 (outer end)" in gate.line()
    else:
        # one degree apart, the chord lies less than 0.01 ps off the moved hyperbola
        assert all("miss" not in row for row in rows)
        assert inside - 0.02 <= near[46.5]["error_ps"] <= inside + math.sqrt(2) * tolerance
        worst = max(row["error_ps"] for row in rows)
        assert gate.passed and not gate.beyond and gate.figure == worst <= limit

        # the gate reports the worse of two rays in both orders
        low = min(rows, key=lambda row: row["error_ps"])
        for pair in ([near[46.5], low], [low, near[46.5]]):
            gate = gates.contour_gate("c", {"grid": [{"contour": {"arc": "a"}, "verification": pair}]}, spec)[0]
            assert gate.figure == near[46.5]["error_ps"] > low["error_ps"]


def test_outer_ray_at_a_shallow_angle_keeps_its_bracket(kit, spec, tmp_path):
    from amtail import verify

    # The outermost traced ray lies at 78.8 degrees, so the last verification ray runs at 84.4 degrees,
    # 5.6 degrees off the line that continues the contour to its setup asymptote. That line is placed
    # 0.25 ps in setup inside the hyperbola where the 84.4 degree ray crosses it.
    angles = [8.0, 20.0, 35.0, 44.0, 46.0, 47.0, 49.0, 60.0, 70.0, 78.8]
    contour = traced_hyperbola(kit, spec, angles, 0.5)
    anchor = tuple(x / PS for x in contour.anchor)
    theta = math.radians(84.4)
    crossing = anchor[0] + ray_crossing_of_hyperbola(anchor, 84.4) * math.cos(theta)
    outer = math.radians(78.8)
    u = (crossing - 0.25 - anchor[0]) / math.cos(outer)
    contour.rays[78.8] = (0.0, 1.0, (crossing - 0.25) * PS, (anchor[1] + u * math.sin(outer)) * PS, 10)

    runner = tracer(kit, spec, tmp_path / "bound", HYPERBOLA)
    rows = {row["angle"]: row for row in verify.verify_contour(runner, contour, spec)}
    print(rows[84.4])
    assert "miss" not in rows[84.4]
    assert rows[84.4]["error_ps"] == pytest.approx(0.25, abs=0.015)

    # 2 ps either side along the ray would lie only 0.2 ps in setup from the line, so its outer end fails
    limit = spec["verify"]["contour_ps"] * PS
    found, _ = geometry.ray_crossing(contour.anchor, 84.4, geometry.polyline(contour))
    assert limit * math.cos(theta) < 0.25 * PS
    plain = tracer(kit, spec, tmp_path / "plain", HYPERBOLA)
    result, _ = plain.run([decks.ray(84.4, found - limit, found + limit, widen=0)], contour.s_ind, contour.h_ind)
    assert result.misses == {0: "outer"} and not result.points


@pytest.mark.parametrize("inside, end", [(2.1, "outer"), (-2.1, "inner")])
def test_miss_task_is_never_widened(kit, spec, tmp_path, inside, end):
    contour = traced_hyperbola(kit, spec, [44.0, 46.0, 47.0, 49.0], inside)
    task = brackets.bound(contour, 46.5, spec["verify"]["contour_ps"] * PS)
    result, _ = tracer(kit, spec, tmp_path, HYPERBOLA).run([task], contour.s_ind, contour.h_ind)
    searched = (decks.Mode.OUTER_END, decks.Mode.INNER_END, decks.Mode.SPLIT)
    simulated = [e for e in result.evaluations if e.task == 0 and e.mode in searched]
    for e in simulated:
        print(f"{decks.Mode(e.mode).name}: ({e.s / PS:.3f}, {e.h / PS:.3f}) ps, passed {e.passed}")
    assert result.misses == {0: end} and not result.points
    ends = {"outer": [(decks.Mode.OUTER_END, task.hi, False)],
            "inner": [(decks.Mode.OUTER_END, task.hi, True), (decks.Mode.INNER_END, task.lo, True)]}[end]
    assert len(simulated) == len(ends)
    for e, (mode, u, passed) in zip(simulated, ends):
        assert (e.mode, e.passed) == (mode, passed)
        assert e.s == pytest.approx(contour.anchor[0] + u * task.ds, abs=2e-18)
        assert e.h == pytest.approx(contour.anchor[1] + u * task.dh, abs=2e-18)


def test_garbled_miss_lines_fail():
    good = ["EVAL 0 0 0 1 0.5 1 0.5 200 0.1 1.2 1 0", "REF 200 0.1", "DONE 1"]
    assert decks.parse_contour(good[:2] + ["MISS 0 inner", "MISS 1 outer"] + good[2:], "test").misses == {
        0: "inner", 1: "outer"}
    for line in ("MISS 0 sideways", "MISS 0 1", "MISS 0", "MISS 0 outer 1", "MISS x outer"):
        with pytest.raises(NgspiceError, match="cannot read line"):
            decks.parse_contour(good[:2] + [line] + good[2:], "test")
    with pytest.raises(NgspiceError, match="second miss of a task"):
        decks.parse_contour(good[:2] + ["MISS 0 outer", "MISS 0 inner"] + good[2:], "test")


@pytest.mark.parametrize("change, error, message", [
    ("drop", ContourError, r"verification rays \[46.5\] gave no point"),
    ("both", ContourError, r"verification rays \[4.0\] gave a point and a miss"),
    ("swap", ContourError, "verification ray 46.5 missed on its inner end, but the deck simulated"),
    ("garble", NgspiceError, "cannot read line 'MISS 5 outward'")])
def test_missing_or_garbled_verification_lines_fail(kit, spec, tmp_path, monkeypatch, change, error, message):
    from amtail import verify

    # rays 45, 46.5 and 48 (tasks 4 to 6) miss on their outer ends, and every other ray is decided
    contour = traced_hyperbola(kit, spec, TRACED_ANGLES, 2.1)
    parse = decks.parse_contour

    def altered(lines, source):
        lines = list(lines)
        index = lines.index("MISS 5 outer")
        if change == "drop":
            del lines[index]
        elif change == "both":
            lines.insert(index, "MISS 0 outer")
        elif change == "swap":
            lines[index] = "MISS 5 inner"
        elif change == "garble":
            lines[index] = "MISS 5 outward"
        return parse(lines, source)

    monkeypatch.setattr(decks, "parse_contour", altered)
    print(f"verification lines with the change {change!r}")
    with pytest.raises(error, match=message):
        verify.verify_contour(tracer(kit, spec, tmp_path, HYPERBOLA), contour, spec)


@pytest.mark.parametrize("line, message", [("MISS 0 outer", "task 0 reports a missed outer end, but it may widen"),
                                           ("MISS 3 inner", "task 3 reports a missed inner end, but the deck has "
                                                            "no task 3")])
def test_miss_of_a_task_that_widens_fails(kit, spec, tmp_path, monkeypatch, line, message):
    parse = decks.parse_contour
    monkeypatch.setattr(decks, "parse_contour", lambda lines, source: parse(list(lines[:-1]) + [line, lines[-1]],
                                                                            source))
    runner = tracer(kit, spec, tmp_path, HYPERBOLA)
    print(f"a cold ray with the added line {line!r}")
    with pytest.raises(ContourError, match=message):
        runner.run([brackets.cold_ray(45.0, spec)], 101 * PS, -19 * PS)


def test_verification_rays_clear_every_simulated_end(kit, spec, tmp_path):
    from amtail import gates, verify

    print("tracing the hyperbola, then verifying it along rays clear of every bracket end")
    runner = tracer(kit, spec, tmp_path, HYPERBOLA)
    contour = runner.trace_whole()
    clearance = spec["verify"]["clearance_ps"] * PS
    angles = verify.clear_angles(contour, verify.verification_angles(contour), clearance)

    # every simulated bracket end of the search, the reference and the shared anchor aside
    searched = (decks.Mode.OUTER_END, decks.Mode.INNER_END, decks.Mode.SPLIT)
    ends = [e for e in contour.evaluations if e.mode in searched]
    others = [e for e in contour.evaluations if e.mode not in searched]
    assert ends and {e.mode for e in others} <= {decks.Mode.REFERENCE, decks.Mode.ANCHOR}
    nearest = float("inf")
    for angle in angles:
        ds, dh = math.cos(math.radians(angle)), math.sin(math.radians(angle))
        for e in ends:
            vs, vh = e.s - contour.anchor[0], e.h - contour.anchor[1]
            gap = math.hypot(vs, vh) if vs * ds + vh * dh < 0 else abs(vs * dh - vh * ds)
            assert gap >= clearance, f"{decks.Mode(e.mode).name} ({e.s / PS}, {e.h / PS}) ps lies on ray {angle}"
            nearest = min(nearest, gap)
    print(f"{len(ends)} bracket ends, nearest {nearest / PS:.3f} ps from one of {len(angles)} verification rays")

    # the traced contour passes its own verification, each ray from its two ends
    before = len(contour.evaluations)
    rows = verify.verify_contour(runner, contour, spec)
    spent = [e for e in contour.evaluations[before:] if e.mode in searched]
    print(f"{len(spent)} transients for {len(rows)} verification rays, worst error "
          f"{max(r['error_ps'] for r in rows):.3f} ps")
    assert all("miss" not in row for row in rows) and len(rows) == len(angles)
    assert gates.contour_gate("c", {"grid": [{"contour": {"arc": "a"}, "verification": rows}]}, spec)[0].passed


def test_deck_saves_its_output_alone_and_stops_the_reference_after_the_data_pulse(kit, spec, tmp_path):
    print("running the reference and one single point with the vectors and stop times shown")
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    values, _ = decks.deck_values(kit, spec, CELL, arc, [single(130 * PS, 10 * PS)])
    text = decks.render("contour.sp", values)
    shown = ("    tran $&tstep $&tend\n    display\n    let stop = time[length(time) - 1]\n"
             "    echo \"STOP $&mode $&stop $&a2 $&td $&tc0 $&tc $&tlast\"\n")
    assert text.count("    tran $&tstep $&tend\n") == 1
    result, key, _ = ngspice.run(text.replace("    tran $&tstep $&tend\n", shown), tmp_path, kit.spiceinit,
                               decks.CONTOUR_TAGS + ("STOP",))
    log = ngspice.output_path(tmp_path, key, None, False).read_text()

    # only the measured output and the time scale are kept
    vectors = re.findall(r"^\s+(\S+)\s+: (?:voltage|current|time)", log, re.M)
    print(f"vectors after each transient: {vectors}")
    assert vectors == ["q", "time"] * 2

    # the reference stops two steps after its data pulse, the point three reference delays after its last edge
    step = spec["contour"]["step_ps"] * PS
    stops = [[float(x) for x in line.split()[1:]] for line in result if line.startswith("STOP")]
    reference = decks.parse_contour([line for line in result if not line.startswith("STOP")], "test").reference
    assert [Mode(round(stop[0])) for stop in stops] == [Mode.REFERENCE, Mode.OUTER_END]
    for mode, stop, a2, td, tc0, tc, tlast in stops:
        mode = Mode(round(mode))
        end = (max(a2 + td + 2 * step, tc0 + tc) if mode == Mode.REFERENCE
               else tlast + spec["contour"]["settle_delays"] * reference)
        print(f"{mode.name.lower()}: stopped at {stop / PS:.2f} ps, the rule gives {end / PS:.2f} ps")
        assert stop == pytest.approx((math.ceil(end / step) + 0.37) * step, abs=1e-16)
