# Bracketing search along one line: where each split falls and how a predicted bracket starts

import copy
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from amtail import deck as decks
from amtail import geometry
from amtail.brackets import Prediction
from amtail.contour import Arc, Contour, Tracer, count_sources
from amtail.deck import AnalyticDelay
from amtail.deck import PS, FIXED, SETUP_AXIS, HOLD_AXIS, Mode, Task
from amtail.errors import ContourError, NgspiceError, NotConverged
from amtail.flow import Flow, Traced

CELL = "sg13g2_dfrbp_1"
# the dry deck's reference delay is 100 ps, so a 10% push-out puts the limit at 110 ps
REFERENCE_PS = 100.0
LIMIT_PS = 110.0


def axis_run(kit, spec, folder, delay, lo_ps, hi_ps, level="1", first_reference=0.0, more=(), scale=0):
    """One setup-axis task (and any more tasks) through the real deck, with an analytic delay of s."""
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, folder, None, analytic=AnalyticDelay(delay, level))
    relax = tracer.relax()
    tasks = [Task(FIXED, 0.0, relax, 1.0, 0.0, lo_ps * PS, hi_ps * PS, 0, SETUP_AXIS, scale=scale)] + list(more)
    prediction = None
    if first_reference:
        first = Contour(arc)
        first.reference = first_reference
        prediction = Prediction([first], source="scaled")
    result, _ = tracer.run(tasks, prediction=prediction)
    return result


def late_line(root_ps, slope=2.0, window_ps=1000.0):
    """A delay that crosses the limit at root_ps with the given slope, and captures nothing further than
    window_ps inside the root."""
    inside = f"(s gt {root_ps - window_ps}e-12)"
    return f"{inside}*({LIMIT_PS}e-12 + {slope}*({root_ps}e-12 - s)) - (1 - {inside})"


def push_out(root_ps, pole_ps=100.0, window_ps=1000.0):
    """A delay whose push-out beyond the reference is inversely proportional to the distance from a pole,
    crossing the limit at root_ps, and capturing nothing further than window_ps inside the root."""
    scale = (LIMIT_PS - REFERENCE_PS) * (root_ps - pole_ps)
    inside = f"(s gt {max(root_ps - window_ps, pole_ps + 1e-3)}e-12)"
    return f"{inside}*({REFERENCE_PS}e-12 + {scale}e-24/(s - {pole_ps}e-12)) - (1 - {inside})"


def splits(result, task=0):
    return [e for e in result.evaluations if e.task == task and e.mode == Mode.SPLIT]


def replay(result, spec, task=0):
    """Check every split of one task against the rule and return their count: regula falsi with the
    Illinois weights on the reciprocal of the push-out where the pass end captured later than the
    reference and the fail end beyond the limit, clamped inside the bracket and moved in to close it near
    the pass end, and the midpoint otherwise."""
    tolerance = spec["contour"]["tolerance_ps"]
    clamp = spec["contour"]["split_clamp"] * tolerance
    close = spec["contour"]["split_close"] * tolerance
    ends = {}
    for e in result.evaluations:
        if e.task != task or e.mode not in (Mode.OUTER_END, Mode.INNER_END):
            continue
        captured = e.delay > 0 and e.final > 0.6
        ends["hi" if e.passed else "lo"] = (e.s / PS, e.delay / PS if captured else -1.0)
    assert set(ends) == {"lo", "hi"}, f"task {task} has ends {sorted(ends)}"
    (lo, d_lo), (hi, d_hi) = ends["lo"], ends["hi"]
    weights = {"lo": 1.0, "hi": 1.0}
    last = None
    for e in splits(result, task):
        s = e.s / PS
        # a pass end passed, so it lies within the limit however its delay was rounded
        straddle = REFERENCE_PS < d_hi and LIMIT_PS < d_lo
        if straddle:
            g = lambda d: -1.0 / (d - REFERENCE_PS) + 1.0 / (LIMIT_PS - REFERENCE_PS)
            ga, gb = g(d_lo) * weights["lo"], g(d_hi) * weights["hi"]
            expected = (lo * gb - hi * ga) / (gb - ga)
            width = min(clamp, (hi - lo) / 2)
            expected = min(max(expected, lo + width), hi - width)
            if hi - expected < close < expected - lo:
                expected = hi - close
        else:
            expected = (lo + hi) / 2
        assert e.secant == straddle, f"split at {s} ps: secant {e.secant}, straddle {straddle}"
        assert s == pytest.approx(expected, abs=2e-4), f"split at {s} ps, the rule gives {expected}"
        if e.passed:
            hi, d_hi = s, e.delay / PS
            weights["hi"] = 1.0
            if last == "hi":
                weights["lo"] /= 2
            last = "hi"
        else:
            lo, d_lo = s, (e.delay / PS if e.delay > 0 and e.final > 0.6 else -1.0)
            weights["lo"] = 1.0
            if last == "lo":
                weights["hi"] /= 2
            last = "lo"
    return len(splits(result, task))


@pytest.mark.parametrize("lo_ps, hi_ps", [(110.0, 124.0), (116.0, 130.0)])
def test_split_lands_on_an_inverse_push_out_from_either_side(kit, spec, tmp_path, lo_ps, hi_ps):
    # the fail end lies 10.03 ps inside the root in one case and 4.03 ps in the other; on a push-out
    # inversely proportional to the distance from a pole the first split lands on the root
    result = axis_run(kit, spec, tmp_path, push_out(120.03), lo_ps, hi_ps)
    first = splits(result)[0]
    assert first.secant
    assert first.s / PS == pytest.approx(120.03, abs=1e-3)
    assert first.s / PS != pytest.approx((lo_ps + hi_ps) / 2, abs=1.0)
    assert replay(result, spec) == 2
    point = result.points[0]
    assert point.s_fail / PS <= 120.03 + 1e-6 <= point.s_pass / PS + 2e-6
    assert point.s_pass / PS - point.s_fail / PS <= spec["contour"]["tolerance_ps"] + 1e-9


def test_ends_on_one_side_of_the_limit_give_the_midpoint(kit, spec, tmp_path):
    # the fail end fails on its final level with a delay of 105 ps, below the limit
    result = axis_run(kit, spec, tmp_path, "105e-12", 110.0, 124.0, level="s > 120.03e-12")
    assert splits(result) and not any(e.secant for e in splits(result))
    assert splits(result)[0].s / PS == pytest.approx(117.0, abs=1e-6)
    replay(result, spec)


def test_pass_end_at_the_reference_gives_the_midpoint(kit, spec, tmp_path):
    # the pass end's delay equals the reference, so its push-out has no reciprocal
    delay = f"(s gt 120.03e-12)*{REFERENCE_PS}e-12 + (1 - (s gt 120.03e-12))*120e-12"
    result = axis_run(kit, spec, tmp_path, delay, 110.0, 124.0)
    assert splits(result)[0].s / PS == pytest.approx(117.0, abs=1e-6) and not splits(result)[0].secant
    replay(result, spec)


@pytest.mark.parametrize("root_ps, expected_ps", [(123.99, 124.0 - 0.09), (110.01, 110.0 + 0.045)])
def test_split_next_to_an_end_closes_the_bracket(kit, spec, tmp_path, root_ps, expected_ps):
    # next to the pass end the split moves split_close tolerances in; next to the fail end it stays
    # split_clamp tolerances in, so the pass end lands at most that far beyond the root
    assert spec["contour"]["split_close"] * spec["contour"]["tolerance_ps"] == pytest.approx(0.09)
    assert spec["contour"]["split_clamp"] * spec["contour"]["tolerance_ps"] == pytest.approx(0.045)
    result = axis_run(kit, spec, tmp_path, push_out(root_ps), 110.0, 124.0)
    first = splits(result)[0]
    assert first.secant and first.s / PS == pytest.approx(expected_ps, abs=1e-6)
    assert replay(result, spec) == 1


def test_split_in_a_narrow_bracket_is_clamped_inside_it(kit, spec, tmp_path):
    # the bracket is 0.12 ps wide and the root 0.005 ps inside its pass end, so the split is clamped
    # 0.045 ps inside that end and too near the fail end to move out
    assert spec["contour"]["split_clamp"] * spec["contour"]["tolerance_ps"] == pytest.approx(0.045)
    result = axis_run(kit, spec, tmp_path, push_out(120.065), 119.95, 120.07)
    first = splits(result)[0]
    assert first.secant and first.s / PS == pytest.approx(120.07 - 0.045, abs=1e-6)
    replay(result, spec)


def test_trial_that_does_not_capture_falls_back_to_halving(kit, spec, tmp_path):
    # nothing is captured more than 1.5 ps inside the root, so the first splits halve
    result = axis_run(kit, spec, tmp_path, push_out(120.03, window_ps=1.5), 100.0, 130.0)
    first = splits(result)[0]
    assert not first.secant and first.s / PS == pytest.approx(115.0, abs=1e-6)
    count = replay(result, spec)
    assert any(e.secant for e in splits(result)), "the split never came from the push-out once both ends captured"
    # halving alone would need 9 splits to narrow 30 ps to 0.1 ps
    assert count < 9


@pytest.mark.parametrize("lo_ps, hi_ps, mode", [(125.0, 129.0, Mode.INNER_END), (105.0, 110.0, Mode.OUTER_END)],
                         ids=["inwards", "outwards"])
def test_bracket_that_does_not_straddle_is_widened(kit, spec, tmp_path, lo_ps, hi_ps, mode):
    result = axis_run(kit, spec, tmp_path, late_line(120.03), lo_ps, hi_ps)
    widenings = [e for e in result.evaluations if e.mode == mode]
    assert len(widenings) >= 2, "the bracket was accepted without being widened"
    point = result.points[0]
    assert point.s_fail / PS <= 120.03 + 1e-6 and 120.03 - 1e-6 <= point.s_pass / PS
    assert point.s_pass - point.s_fail <= spec["contour"]["tolerance_ps"] * PS * (1 + 1e-9)


def test_bracket_past_its_widenings_stops_the_deck(kit, spec, tmp_path):
    tight = copy.deepcopy(spec)
    tight["contour"]["max_expansions"] = 1
    with pytest.raises(NgspiceError, match="inner end of task 0 passes after 1 widenings"):
        axis_run(kit, tight, tmp_path, late_line(120.03), 125.0, 126.0)


def test_latch_hold_task_always_halves(kit, spec, tmp_path):
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None, analytic=AnalyticDelay(late_line(120.03)))
    task = Task(FIXED, 0.0, tracer.relax(), 1.0, 0.0, 110.0 * PS, 124.0 * PS, 0, SETUP_AXIS, secant=0)
    result, _ = tracer.run([task])
    assert splits(result) and not any(e.secant for e in splits(result))
    assert splits(result)[0].s / PS == pytest.approx(117.0, abs=1e-6)
    assert [round(e.s / PS, 6) for e in splits(result)[:3]] == [117.0, 120.5, 118.75]


def test_scaled_bracket_and_a_chained_one_counted_from_its_base(kit, spec, tmp_path):
    # the dry reference is 100 ps and the first corner's 50 ps, so a scaled middle of 60 ps becomes 120 ps
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    relax = Tracer(kit, spec, CELL, arc, tmp_path, None).relax()
    chained = Task(FIXED, 0.0, relax, 1.0, 0.0, -1.0 * PS, 3.0 * PS, 0, SETUP_AXIS, base=0)
    result = axis_run(kit, spec, tmp_path, late_line(120.03), 50.0, 70.0, first_reference=50e-12,
                      more=[chained], scale=1)
    lo, hi = result.starts[0]
    assert (lo / PS, hi / PS) == (pytest.approx(110.0, abs=1e-6), pytest.approx(130.0, abs=1e-6))
    found = result.points[0].s_pass / PS
    lo, hi = result.starts[1]
    assert (lo / PS, hi / PS) == (pytest.approx(found - 1.0, abs=1e-6), pytest.approx(found + 3.0, abs=1e-6))


def test_prediction_error_and_transients_are_counted_by_source(kit, spec, tmp_path):
    # the bracket's middle is 120 ps and the root 120.03 ps, so the error is the pass end's distance from
    # 120 ps: at least 0.03 ps and at most 0.03 ps plus the tolerance
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None, analytic=AnalyticDelay(late_line(120.03)))
    task = Task(FIXED, 0.0, tracer.relax(), 1.0, 0.0, 110e-12, 130e-12, 0, SETUP_AXIS, source="grid")
    result, _ = tracer.run([task])
    count_sources(tracer.contour.sources, result, [task], tracer.contour.anchor)
    grid = tracer.contour.sources["grid"]
    assert grid["points"] == 1 and len(grid["errors_ps"]) == 1
    assert 0.03 - 1e-6 <= grid["errors_ps"][0] <= 0.03 + spec["contour"]["tolerance_ps"] + 1e-6
    assert grid["transients"] == result.count - 1 and tracer.contour.sources["overhead"]["transients"] == 1


def test_chained_task_must_follow_its_base(kit, spec, tmp_path):
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tasks = [Task(FIXED, 0.0, 1e-9, 1.0, 0.0, 0.0, 1e-10, 0, SETUP_AXIS, base=0)]
    with pytest.raises(ContourError, match="does not come before it"):
        decks.deck_values(kit, spec, CELL, arc, tasks)


# Deliberate bugs planted in a copy of the deck templates, and the analytic tests that each must fail
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DELAY_TESTS = ["tests/test_search.py::test_split_lands_on_an_inverse_push_out_from_either_side",
               "tests/test_search.py::test_split_next_to_an_end_closes_the_bracket",
               "tests/test_search.py::test_split_in_a_narrow_bracket_is_clamped_inside_it",
               "tests/test_search.py::test_bracket_that_does_not_straddle_is_widened",
               "tests/test_search.py::test_latch_hold_task_always_halves"]
CONDITION_TESTS = ["tests/test_contour.py::test_analytic_contour_is_traced_within_its_brackets",
                   "tests/test_contour.py::test_independent_values_of_the_hyperbola"]
COPIED_DECKS = """# Deck templates from a copy
from pathlib import Path

import pytest

from amtail import deck


@pytest.fixture(autouse=True)
def copied_decks(monkeypatch):
    monkeypatch.setattr(deck, "DECKS", Path({folder!r}))
"""


def outcomes_on_a_copy(folder, patch, tests):
    """Outcome by test name of tests run in a child pytest on a copy of the deck templates, with a
    patch applied to the copy if one is given."""
    decks_copy = folder / "amtail" / "decks"
    shutil.copytree(decks.DECKS, decks_copy)
    if patch is not None:
        subprocess.run(["git", "apply", str(CASES / patch)], cwd=folder, check=True)
        assert (decks_copy / "contour.sp").read_text() != (decks.DECKS / "contour.sp").read_text()
    (folder / "copied_decks.py").write_text(COPIED_DECKS.format(folder=str(decks_copy)))
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(folder), os.environ.get("PYTHONPATH")])))
    child = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", "-p", "copied_decks",
                            *tests], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    summary = child.stdout.strip().splitlines()[-1] if child.stdout.strip() else child.stderr
    print(f"{patch or 'plain copy'}: {summary}")
    assert child.returncode in (0, 1), f"the child pytest could not run:\n{child.stdout}\n{child.stderr}"
    found = re.findall(r"^(PASSED|FAILED|ERROR) (tests/\S+?)(?:\[\S*\])?(?: - .*)?$", child.stdout, re.M)
    outcomes = {}
    for outcome, test in found:
        outcomes.setdefault(test, set()).add(outcome)
    assert set(outcomes) == set(tests), f"outcomes of {sorted(outcomes)}, asked for {tests}"
    return outcomes


@pytest.mark.parametrize("patch, tests", [
    (None, DELAY_TESTS + CONDITION_TESTS),
    ("doubled_pushout.patch", DELAY_TESTS),
    ("either_rail.patch", CONDITION_TESTS),
], ids=["plain", "doubled_pushout", "either_rail"])
def test_analytic_tests_follow_the_one_pass_rule(tmp_path, patch, tests):
    # A bug in the one pass rule must reach the analytic runs of the search, whether they take a delay
    # or a condition.
    outcomes = outcomes_on_a_copy(tmp_path, patch, tests)
    expected = {"PASSED"} if patch is None else {"FAILED"}
    assert {test: outcome for test, outcome in outcomes.items() if outcome != expected} == {}


# prediction in Python

def traced(angles_ps, anchor=(0.0, 0.0), s_ind=100.0, h_ind=-20.0, written=None, constrained=0.0186,
           related=0.0186):
    contour = Contour(Arc(CELL, "D", 1, "tt", constrained, related))
    contour.anchor = tuple(x * PS for x in anchor)
    contour.s_ind, contour.h_ind = s_ind * PS, h_ind * PS
    for angle, s, h in angles_ps:
        u = math.hypot(s - anchor[0], h - anchor[1]) * PS
        contour.rays[angle] = (u - 0.05 * PS, u, s * PS, h * PS, 3)
    contour.written_angle = written
    return contour


def test_chord_prediction_by_hand():
    # neighbours at (100, 0) and (0, 100) from the anchor at the origin; the chord is s + h = 100, which
    # the 45 degree ray meets at 50 * sqrt(2) = 70.711 ps
    contour = traced([(0.0, 100.0, 0.0), (90.0, 0.0, 100.0)])
    assert geometry.chord_distance(contour, 45.0) / PS == pytest.approx(70.7107, abs=1e-4)
    # linear in angle it would be 100 ps, so the chord is not an interpolation of distances
    assert geometry.interpolate_distance(contour, 45.0) / PS == pytest.approx(100.0)


def test_extrapolation_weights_by_hand():
    # values 10 at 0.0576 and 4 at 0.0186 ns extrapolate to 16 at 0.0966 and to 22 at 0.1356
    for x, expected in ((0.0966, 16.0), (0.1356, 22.0), (0.0576, 10.0)):
        w1, w2 = geometry.extrapolation(x, 0.0576, 0.0186)
        assert w1 * 10.0 + w2 * 4.0 == pytest.approx(expected)
    with pytest.raises(ContourError):
        geometry.extrapolation(0.1, 0.05, 0.05)


def test_prediction_extrapolates_values_and_distances():
    near = traced([(30.0, 110.0, 10.0), (60.0, 105.0, 30.0)], s_ind=120.0, h_ind=-10.0, constrained=0.0576)
    far = traced([(30.0, 100.0, 5.0), (60.0, 95.0, 20.0)], s_ind=100.0, h_ind=-30.0)
    prediction = Prediction([near, far], geometry.extrapolation(0.0966, 0.0576, 0.0186), fallback=Prediction([near]))
    assert prediction.value(lambda c: c.s_ind) / PS == pytest.approx(140.0)
    assert prediction.value(lambda c: c.h_ind) / PS == pytest.approx(10.0)
    expected = 2 * geometry.interpolate_distance(near, 45.0) - geometry.interpolate_distance(far, 45.0)
    assert prediction.distance(45.0) == pytest.approx(expected)
    # an angle only the nearer contour covers is taken from it alone
    near.rays[80.0] = (100 * PS, 100.05 * PS, 100 * PS, 90 * PS, 3)
    assert prediction.distance(70.0) == pytest.approx(geometry.interpolate_distance(near, 70.0))


def test_prediction_reaches_one_span_beyond_its_rays():
    # rays at 30 and 60 degrees, 100 and 130 ps out: 70 degrees extrapolates to 140 ps and 0 degrees
    # to 70 ps; a span of 30 degrees reaches from 0 to 90 degrees
    contour = traced([(30.0, 100.0, 0.0), (60.0, 130.0, 0.0)])
    contour.rays = {30.0: (0.0, 100 * PS, 0.0, 0.0, 3), 60.0: (0.0, 130 * PS, 0.0, 0.0, 3)}
    strict, reaching = Prediction([contour]), Prediction([contour], reach=1.0)
    assert not strict.covers(70.0) and reaching.covers(70.0) and reaching.covers(90.0)
    assert not reaching.covers(-0.1)
    assert reaching.distance(70.0) / PS == pytest.approx(140.0)
    assert reaching.distance(0.0) / PS == pytest.approx(70.0)
    assert reaching.distance(45.0) / PS == pytest.approx(115.0)


def flow_for(spec, first_corner=None):
    flow = Flow.__new__(Flow)
    flow.spec = spec
    flow.first_corner = first_corner or {}
    return flow


def test_prediction_prefers_the_first_corner_then_a_grid_line(spec):
    arc = Arc(CELL, "D", 1, "tt", 0.0966, 0.0186)
    one = traced([(30.0, 110.0, 10.0), (60.0, 105.0, 30.0)], constrained=0.0576)
    two = traced([(30.0, 100.0, 5.0), (60.0, 95.0, 20.0)], constrained=0.0186)
    previous = Traced(one, predecessor=two)

    prediction = flow_for(spec).prediction(arc, previous)
    assert prediction.source == "grid" and len(prediction.contours) == 2 and prediction.reach == 1.0
    assert prediction.weights == pytest.approx(geometry.extrapolation(0.0966, 0.0576, 0.0186))

    # two earlier points off the arc's grid line give the nearer one alone
    off = Arc(CELL, "D", 1, "tt", 0.0966, 0.0576)
    assert len(flow_for(spec).prediction(off, previous).contours) == 1

    other = traced([(30.0, 150.0, 10.0), (60.0, 140.0, 40.0)], constrained=0.0966)
    prediction = flow_for(spec, {(CELL, "D", 1, 0.0966, 0.0186): other}).prediction(arc, previous)
    assert prediction.source == "scaled" and prediction.contours == [other] and prediction.scale == 1

    halving = copy.deepcopy(spec)
    halving["contour"]["search"] = "halving"
    prediction = flow_for(halving, {(CELL, "D", 1, 0.0966, 0.0186): other}).prediction(arc, previous)
    assert prediction.source == "grid" and prediction.contours == [one] and prediction.reach == 0.0
    assert flow_for(spec).prediction(arc, None) is None


def test_later_corner_adds_the_difference_at_the_wave_predecessor(spec):
    # tt at the point: S_ind 140 ps, H_ind -10 ps; tt at the predecessor 120 and -30; ss at the
    # predecessor 150 and -35; so ss at the point is predicted at 170 and -15 ps
    arc = Arc(CELL, "D", 1, "ss", 0.0966, 0.0186)
    tt_point = traced([(30.0, 150.0, 20.0), (60.0, 140.0, 40.0)], s_ind=140.0, h_ind=-10.0, constrained=0.0966)
    tt_before = traced([(30.0, 130.0, 10.0), (60.0, 120.0, 25.0)], s_ind=120.0, h_ind=-30.0, constrained=0.0576)
    ss_before = traced([(30.0, 170.0, 5.0), (60.0, 160.0, 30.0)], s_ind=150.0, h_ind=-35.0, constrained=0.0576)
    first_corner = {tt_point.arc.key: tt_point, tt_before.arc.key: tt_before}
    flow = flow_for(spec, first_corner)

    prediction = flow.prediction(arc, Traced(ss_before))
    assert prediction.source == "corner" and prediction.contours == [tt_point, ss_before, tt_before]
    assert prediction.weights == (1.0, 1.0, -1.0) and prediction.scale == 0 and prediction.reference == 0.0
    assert prediction.value(lambda c: c.s_ind) / PS == pytest.approx(170.0)
    assert prediction.value(lambda c: c.h_ind) / PS == pytest.approx(-15.0)
    expected = sum(w * geometry.interpolate_distance(c, 45.0) for w, c in ((1, tt_point), (1, ss_before), (-1, tt_before)))
    assert prediction.distance(45.0) == pytest.approx(expected)
    assert prediction.fallback.source == "grid" and prediction.fallback.contours == [ss_before]

    # the first point is scaled by the reference delays, and so is a point whose tt predecessor is missing
    first = flow.prediction(arc, None)
    assert first.source == "scaled" and first.contours == [tt_point] and first.scale == 1
    assert flow_for(spec, {tt_point.arc.key: tt_point}).prediction(arc, Traced(ss_before)).source == "scaled"

    # without tt's same point, and in the halving search, the grid rule holds
    assert flow_for(spec, {tt_before.arc.key: tt_before}).prediction(arc, Traced(ss_before)).source == "grid"
    halving = copy.deepcopy(spec)
    halving["contour"]["search"] = "halving"
    assert flow_for(halving, first_corner).prediction(arc, Traced(ss_before)).contours == [ss_before]


def test_corner_bracket_starts_from_its_own_half_width(kit, spec, tmp_path):
    tt_point = traced([(30.0, 150.0, 20.0), (60.0, 140.0, 40.0)], s_ind=140.0, h_ind=-10.0, written=45.0)
    prediction = Prediction([tt_point, tt_point, tt_point], (1.0, 1.0, -1.0), "corner", 1.0)
    arc = Arc(CELL, "D", 1, "ss", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None)
    setup, hold = tracer.axis_tasks(tracer.relax(), prediction)
    widths = spec["contour"]["half_width_ps"]
    assert setup.source == hold.source == "corner_axis" and setup.scale == 0
    assert (setup.hi - setup.lo) / 2 / PS == pytest.approx(widths["corner_axis"])
    assert (setup.hi + setup.lo) / 2 / PS == pytest.approx(140.0)
    (root,) = tracer.ray_tasks([45.0], prediction)
    assert root.source == "corner" and (root.hi - root.lo) / 2 / PS == pytest.approx(widths["corner"])


def test_rays_only_the_prediction_covers_are_chained_from_the_root(kit, spec, tmp_path):
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None)
    earlier = traced([(40.0, 110.0, 10.0), (50.0, 105.0, 30.0), (60.0, 100.0, 50.0)], written=50.0)
    prediction = Prediction([earlier])
    tasks = tracer.ray_tasks([40.0, 50.0, 60.0, 85.0], prediction, first=2)
    by_angle = {t.angle: t for t in tasks}
    assert by_angle[85.0].source == "cold" and by_angle[85.0].known == 1
    root = by_angle[50.0]
    widths = spec["contour"]["half_width_ps"]
    assert root.source == "grid" and root.base == -1
    assert (root.hi - root.lo) == pytest.approx(2 * widths["grid"] * PS)
    index = {t.angle: 2 + i for i, t in enumerate(tasks)}
    chord = widths["chain"] * PS
    for angle in (40.0, 60.0):
        task = by_angle[angle]
        assert task.source == "chain" and task.base == index[50.0] and task.base < index[angle]
        step = prediction.distance(angle) - prediction.distance(50.0)
        assert (task.lo + task.hi) / 2 == pytest.approx(step)
        assert task.hi - task.lo == pytest.approx(2 * chord)


def test_ray_beyond_the_outermost_one_starts_on_the_asymptote(kit, spec, tmp_path):
    # anchor 50 ps below and left of the independent values: at 10 degrees the hold line h = H_ind lies
    # 50 / sin(10) = 287.94 ps out, and 2.6 ps of hold is 14.97 ps along the ray; at 85 degrees the setup
    # line lies 50 / cos(85) = 573.69 ps out
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None)
    tracer.contour = traced([(30.0, 200.0, 80.0), (60.0, 120.0, 150.0)], anchor=(50.0, 0.0), s_ind=100.0, h_ind=50.0)
    tracer.contour.axes = {SETUP_AXIS: (0.0, 0.0, 1), HOLD_AXIS: (0.0, 0.0, 1)}
    low, high = tracer.ray_tasks([10.0, 85.0])
    assert low.source == high.source == "asymptote"
    assert (low.lo + low.hi) / 2 / PS == pytest.approx(287.939, abs=1e-3)
    assert spec["contour"]["half_width_ps"]["asymptote"] == 2.6
    assert (low.hi - low.lo) / 2 / PS == pytest.approx(14.973, abs=1e-3)
    assert (high.lo + high.hi) / 2 / PS == pytest.approx(573.686, abs=1e-3)


def test_halving_search_keeps_the_old_brackets(kit, spec, tmp_path):
    halving = copy.deepcopy(spec)
    halving["contour"]["search"] = "halving"
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, halving, CELL, arc, tmp_path, None)
    earlier = traced([(40.0, 110.0, 10.0), (50.0, 105.0, 30.0), (60.0, 100.0, 50.0)], written=50.0)
    tasks = tracer.ray_tasks([40.0, 50.0, 60.0], Prediction([earlier]))
    warm = halving["contour"]["warm_bracket_ps"] * PS
    for task in tasks:
        assert task.base == -1 and task.hi - task.lo == pytest.approx(2 * warm)
        assert (task.lo + task.hi) / 2 == pytest.approx(geometry.interpolate_distance(earlier, task.angle))


def test_predicted_and_halving_searches_agree_on_the_cell(kit, spec, tmp_path):
    """Independent setup and hold and two rays of sg13g2_dfrbp_1 at the fastest grid point, found by each
    search from the same starting brackets, agree within the tolerance."""
    found = {}
    counts = {}
    for search in ("predicted", "halving"):
        chosen = copy.deepcopy(spec)
        chosen["contour"]["search"] = search
        arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
        tracer = Tracer(kit, chosen, CELL, arc, tmp_path / search, None)
        relax = tracer.relax()
        tasks = [Task(FIXED, 0.0, relax, 1.0, 0.0, 100e-12, 140e-12, 0, SETUP_AXIS),
                 Task(FIXED, relax, 0.0, 0.0, 1.0, -45e-12, -5e-12, 0, HOLD_AXIS)]
        result, _ = tracer.run(tasks)
        found[search] = [(p.s_pass / PS, p.h_pass / PS) for p in result.points]
        counts[search] = result.count
        print(f"{search}: {result.count} transients, points {found[search]}")
    tolerance = spec["contour"]["tolerance_ps"]
    assert len(found["predicted"]) == len(found["halving"]) == 2
    for (s1, h1), (s2, h2) in zip(found["predicted"], found["halving"], strict=True):
        assert abs(s1 - s2) <= tolerance + 1e-9 and abs(h1 - h2) <= tolerance + 1e-9
    assert counts["predicted"] < counts["halving"], f"transients {counts}"


def test_full_contour_from_a_full_prior_is_refined_on_its_own(kit, spec, tmp_path):
    """A full contour predicted from another full one starts from the fan and is refined until the chord
    and asymptote rules hold, rather than taking the other's refined angles and filling max_rays."""
    hyperbola = "s > 100e-12 and h > -20e-12 and (s - 100e-12)*(h + 20e-12) > 9e-22"
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    first = Tracer(kit, spec, CELL, arc, tmp_path / "first", None, analytic=hyperbola).trace_whole()
    second = Tracer(kit, spec, CELL, arc, tmp_path / "second", None, analytic=hyperbola)
    contour = second.trace_whole(None, Prediction([first], source="scaled"))
    chord = spec["contour"]["chord_ps"] * PS
    angles = sorted(contour.rays)
    assert spec["contour"]["rays"] < len(angles) <= spec["contour"]["max_rays"] + spec["contour"]["knee_iterations"]
    assert abs(contour.rays[angles[0]][3] - contour.h_ind) <= chord
    assert abs(contour.rays[angles[-1]][2] - contour.s_ind) <= chord
    sources = contour.sources
    # the axes and the root ray are scaled; the rest of the fan and every ray beyond it are chained
    assert sources["scaled_axis"]["points"] == 2 and sources["scaled"]["points"] == 1
    assert sources["chain"]["points"] == spec["contour"]["rays"] - 1


# refinement that stops early

HYPERBOLA = "s > 100e-12 and h > -20e-12 and (s - 100e-12)*(h + 20e-12) > 9e-22"


@pytest.mark.parametrize("max_rays, gap", [(None, "6.011"), (33, "0.549")])
def test_refinement_stopped_by_max_rays_is_unconverged(kit, spec, tmp_path, max_rays, gap):
    # the hyperbola needs 34 rays, so 33 leaves a gap just over chord_ps next to the setup axis
    tight = copy.deepcopy(spec)
    tight["contour"]["max_rays"] = max_rays or spec["contour"]["rays"] + 2
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, tight, CELL, arc, tmp_path, None, analytic=HYPERBOLA)
    with pytest.raises(NotConverged) as caught:
        tracer.trace_whole()
    print(caught.value)
    rays = tight["contour"]["max_rays"]
    assert str(caught.value).startswith(f"{arc.name}: refinement stopped by max_rays = {rays} at {rays} rays")
    assert re.search(rf"chord gap of {gap} ps at [\d.]+ degrees, above chord_ps = 0.5$", str(caught.value))


def test_flow_stores_a_refinement_stopped_early_as_unconverged(spec, tmp_path):
    tight = copy.deepcopy(spec)
    tight["contour"]["max_rays"] = spec["contour"]["rays"] + 2
    flow = Flow(tight, "ci", "tt", tmp_path, cache=False, log=print, analytic=HYPERBOLA)
    print(f"tracing one grid point through the flow with max_rays = {tight['contour']['max_rays']}")
    traced = flow.trace_job(CELL, "D", 1, 0.0186, 0.0186, True, "grid")().result
    assert traced.contour is None
    assert "refinement stopped by max_rays = 9 at 9 rays with a chord gap of" in traced.unconverged


def test_refinement_within_the_spec_max_rays_converges(kit, spec, tmp_path):
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None, analytic=HYPERBOLA)
    tracer.first_round(geometry.fan(spec["contour"]["rays"]))
    tracer.refine()
    points = {a: (v[2], v[3]) for a, v in tracer.contour.rays.items()}
    print(f"refined to {len(points)} rays of at most {spec['contour']['max_rays']}")
    assert len(points) <= spec["contour"]["max_rays"]
    chord = spec["contour"]["chord_ps"] * PS
    assert geometry.open_gaps(points, tracer.contour.s_ind, tracer.contour.h_ind, chord) == []


def ray_point(angle, distance):
    theta = math.radians(angle)
    return (angle, distance * math.cos(theta), distance * math.sin(theta))


def notched(depth, spread=15.0):
    """Three rays from the origin 100 ps out, the middle one at 45 degrees pulled in until it lies depth
    ps off the chord of the other two, with both asymptotes on the outer rays."""
    low, high = ray_point(45.0 - spread, 100.0), ray_point(45.0 + spread, 100.0)
    chord = 100.0 * math.cos(math.radians(spread))
    rays = [low, ray_point(45.0, chord - depth), high]
    return traced(rays, s_ind=high[1], h_ind=low[2])


@pytest.mark.parametrize("depth, spread, max_rays, expected", [
    (0.499, 15.0, 3, None),
    (0.501, 15.0, 3, r"stopped by max_rays = 3 at 3 rays with a chord gap of 0.501 ps at 45 degrees"),
    (2.0, 0.05, 35, r"stopped by the 0.05 degree spacing floor at 3 rays with a chord gap of 2.000 ps at 45 degrees"),
], ids=["under", "over", "spacing"])
def test_refinement_limit_on_a_notch(kit, spec, tmp_path, depth, spread, max_rays, expected):
    chosen = copy.deepcopy(spec)
    chosen["contour"]["max_rays"] = max_rays
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, chosen, CELL, arc, tmp_path, None)
    tracer.contour = notched(depth, spread)
    print(f"notch {depth} ps deep between rays {spread} degrees either side, max_rays {max_rays}")
    if expected is None:
        tracer.refine()
        assert len(tracer.contour.rays) == 3
    else:
        with pytest.raises(NotConverged, match=expected):
            tracer.refine()


def test_outermost_ray_off_its_asymptote_is_unconverged(kit, spec, tmp_path):
    # the lowest ray sits on the spacing floor, 0.51 ps above the hold asymptote, and the middle one on
    # the chord of the outer two
    low, high = ray_point(0.05, 300.0), ray_point(89.9, 300.0)
    middle = (45.0, (low[1] + high[1]) / 2, (low[2] + high[2]) / 2)
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None)
    tracer.contour = traced([low, middle, high], s_ind=high[1], h_ind=low[2] - 0.51)
    print("lowest ray at 0.05 degrees, 0.51 ps off the hold asymptote")
    with pytest.raises(NotConverged, match=r"distance from the hold asymptote of 0.510 ps at 0.05 degrees"):
        tracer.refine()


@pytest.mark.parametrize("garble, message", [("empty", "no traced ray to refine"), ("nan", "is not a number")])
def test_refinement_of_a_missing_or_garbled_contour_fails(kit, spec, tmp_path, garble, message):
    arc = Arc(CELL, "D", 1, "tt", 0.0186, 0.0186)
    tracer = Tracer(kit, spec, CELL, arc, tmp_path, None)
    tracer.contour = notched(0.2)
    if garble == "empty":
        tracer.contour.rays = {}
    else:
        u_fail, u_pass, s, _, steps = tracer.contour.rays[45.0]
        tracer.contour.rays[45.0] = (u_fail, u_pass, s, float("nan"), steps)
    print(f"refining a contour that is {garble}")
    with pytest.raises(ContourError, match=message):
        tracer.refine()
