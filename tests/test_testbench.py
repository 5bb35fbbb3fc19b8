# Capture testbench tests

import copy
import random
import re

import pytest

from amtail import deck as decks
from amtail import ngspice
from amtail import testbench
from amtail.contour import Arc
from amtail.deck import PS
from amtail.errors import ContourError, NgspiceError, NotBracketed, NotConverged

CELL = "sg13g2_dfrbp_1"


def arc(captured=1, cell=CELL):
    return Arc(cell, "D", captured, "tt", 0.0186, 0.0186)


def pwl_points(deck, source):
    match = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)$", deck, re.M)
    words = [float(word) for word in match.group(1).split()]
    return list(zip(words[0::2], words[1::2]))


def crossings(points, level):
    """Times at which a PWL waveform crosses a level, by linear interpolation."""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return times


# deck rendering

@pytest.mark.parametrize("captured, setup_ps, hold_ps, corners", [
    (1, 150.0, 100.0, 6),
    (0, 150.0, 100.0, 6),
    (1, 20.0, -5.0, 5),
    (0, 20.0, -5.0, 5),
    (1, 20.0, 11.0 + 0.0005, 5),
    (1, 20.0, -40.0, 5),
    (1, 20.0, -60.0, 2),
])
def test_pwl_times_increase(kit, spec, captured, setup_ps, hold_ps, corners):
    deck, timing = testbench.text(kit, spec, arc(captured), setup_ps * PS, hold_ps * PS, 240 * PS)
    vdd = timing["vdd"]
    assert deck.splitlines()[0] == "Amtail capture testbench"
    clock = pwl_points(deck, "vclock")
    data = pwl_points(deck, "vdata")
    print(f"captured {captured}, setup {setup_ps} ps, hold {hold_ps} ps: {len(data)} data corners", flush=True)
    for points in (clock, data):
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert all(0.0 <= volts <= vdd for _, volts in points)
    assert len(data) == corners

    # check the written skews where the pulse reaches the threshold
    edge = crossings(clock, vdd / 2)[-1]
    found = crossings(data, vdd / 2)
    if setup_ps + hold_ps > 0:
        assert edge - found[0] == pytest.approx(setup_ps * PS, abs=1e-15)
        assert found[1] - edge == pytest.approx(hold_ps * PS, abs=1e-15)
    else:
        assert found == []
    if corners == 5:
        base = 0.0 if captured else vdd
        assert 0.0 < abs(data[2][1] - base) <= vdd


def plateaus(points, volts):
    """Lengths of the flat stretches of a PWL waveform at one level, in order."""
    return [t1 - t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 == v1 == volts]


def edited_bench(spec, **values):
    changed = copy.deepcopy(spec)
    changed["testbench"].update(values)
    return changed


@pytest.mark.parametrize("changes", [{}, {"step_ps": 0.5, "cycles": 3, "clock_high_ns": 0.4, "clock_low_ns": 0.3}])
@pytest.mark.parametrize("captured", [0, 1])
def test_deck_carries_the_step_and_the_preparatory_cycles(kit, spec, captured, changes):
    bench_spec = edited_bench(spec, **changes)
    bench = bench_spec["testbench"]
    deck, timing = testbench.text(kit, bench_spec, arc(captured), 135 * PS, 2 * PS, 240 * PS)
    vdd = timing["vdd"]

    # read the step of the transient
    tran = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert len(tran) == 1
    step, _, largest = (float(word) for word in tran[0])
    print(f"captured {captured}, {changes or 'the spec'}: step {step:g} s, largest step {largest:g} s", flush=True)
    assert step == pytest.approx(bench["step_ps"] * PS, rel=1e-12)
    assert largest == pytest.approx(step * (1 - testbench.MAX_STEP_SHORTFALL), rel=1e-12)

    # read the clock cycles from its PWL
    clock = pwl_points(deck, "vclock")
    highs = plateaus(clock, vdd)
    lows = plateaus(clock, 0.0)
    print(f"  clock high {[f'{h / 1e-9:.4f}' for h in highs]} ns, low {[f'{w / 1e-9:.4f}' for w in lows]} ns",
          flush=True)
    cycles = bench["cycles"]
    assert len(highs) == cycles + 1 and len(lows) == cycles + 1
    assert highs[:cycles] == pytest.approx([bench["clock_high_ns"] * 1e-9] * cycles, abs=1e-15)
    assert lows[:cycles] == pytest.approx([bench["clock_low_ns"] * 1e-9] * cycles, abs=1e-15)
    assert lows[cycles] >= bench["clock_low_ns"] * 1e-9 - 1e-15
    rising = crossings(clock, timing["clock_level"])[0::2]
    assert len(rising) == cycles + 1
    assert rising[-1] == pytest.approx(timing["clock_at"], abs=1e-15)
    assert re.search(rf"^meas tran tclock when v\(clk\)=\S+ rise={cycles + 1}$", deck, re.M)

    # Every preparatory edge must store the value opposite to the captured one, so the data stays at its
    # base until the last cycle has ended.
    data = pwl_points(deck, "vdata")
    base = 0.0 if captured else vdd
    assert all(volts == base for time, volts in data if time <= clock[4 * cycles][0])


def test_deck_saves_only_the_measured_vectors(kit, spec):
    deck, _ = testbench.text(kit, spec, arc(), 135 * PS, 2 * PS, 240 * PS)
    saves = re.findall(r"^save (.*)$", deck, re.M)
    control = deck[deck.index(".control"):]
    print(f"saved {saves}", flush=True)
    assert len(saves) == 1
    assert set(saves[0].split()) == {"v(clk)", "v(d)", "v(q)"}
    assert control.index("save ") < control.index("tran ")
    assert set(re.findall(r"v\(\w+\)", control)) == set(saves[0].split())


def test_runt_peaks_short_of_the_rail(kit, spec):
    deck, timing = testbench.text(kit, spec, arc(1), 20 * PS, -5 * PS, 240 * PS)
    peak = max(volts for _, volts in pwl_points(deck, "vdata"))
    print(f"runt peak {peak:.4f} V of {timing['vdd']} V", flush=True)
    assert timing["vdd"] / 2 < peak < timing["vdd"]


def test_refuses_other_cells(kit, spec):
    with pytest.raises(ContourError, match="flip-flops only"):
        testbench.hold_at_setup(kit, spec, arc(cell="sg13g2_inv_1"), 150 * PS, -4 * PS, "unused")
    falling = copy.deepcopy(spec)
    falling["cells"][CELL]["edge"] = "falling"
    with pytest.raises(ContourError, match="rising-edge"):
        testbench.setup_at_hold(kit, falling, arc(), 150 * PS, -4 * PS, "unused")
    print("refused an inverter and a falling-edge flip-flop", flush=True)


# protocol reader

LINE = "CAPTURE 1 1 237.176 5.52125E-08 1.2 1031 1031 0"


def log(*lines):
    return "\n".join(["Circuit: Amtail capture testbench", *lines, "AMTAIL_END", "ngspice-45 done"])


def read(text):
    return testbench.parse(ngspice.check_output(text, testbench.TAGS, "fake.log"), "fake.log")


def test_reader_takes_a_good_line():
    result = read(log(LINE))
    print(f"read {result}", flush=True)
    assert result["crossed"] and result["reached"]
    assert result["delay_ps"] == 237.176


REFUSED = {
    "garbled": log("CAPTURE 1 1 237.176 5.52125E-08 1.2 1031 x 0"),
    "short": log("CAPTURE 1 1 237.176 5.52125E-08 1.2 1031 1031"),
    "flag": log("CAPTURE 2 1 237.176 5.52125E-08 1.2 1031 1031 0"),
    "missing": log(),
    "extra": log(LINE, LINE),
}


@pytest.mark.parametrize("name", REFUSED)
def test_reader_refuses(name):
    text = REFUSED[name]
    with pytest.raises(NgspiceError, match="fake.log"):
        read(text)
    print(f"refused the {name} output", flush=True)


# outcome of one transient

def measured(**changes):
    values = {"crossed": True, "reached": True, "delay_ps": 220.0, "before_v": 0.0, "final_v": 1.2,
              "setup_ps": 135.0, "hold_ps": 2.0, "clock_shift_ps": 0.0}
    return dict(values, **changes)


@pytest.mark.parametrize("changes, outcome", [
    ({"delay_ps": 210.0}, testbench.IN_TIME),
    ({"delay_ps": 220.0}, testbench.IN_TIME),
    ({"delay_ps": 220.0 + 1e-9}, testbench.LATE),
    ({"crossed": False, "final_v": 0.0}, testbench.MISSED),
    ({"final_v": 1.2 * 0.9}, testbench.IN_TIME),
    ({"final_v": 1.2 * 0.9 - 1e-6}, testbench.OFF_RAIL),
])
def test_each_transient_gets_a_named_outcome(kit, spec, monkeypatch, tmp_path, changes, outcome):
    monkeypatch.setattr(testbench.ngspice, "run", lambda *args: (measured(**changes), "key", False))
    result = testbench.evaluate(kit, spec, arc(), 135 * PS, 2 * PS, 200 * PS, tmp_path)
    print(f"{changes}: {result['outcome']}", flush=True)
    assert result["outcome"] == outcome
    assert result["passed"] == (outcome == testbench.IN_TIME)


# search against a fake evaluator

REFERENCE_PS = 200.0
BRACKET_PS = 1.0
PUSHOUT = 0.1


class Fake:
    """Stands in for ngspice. At and above the crossing the output captures within the limit. Below it, the
    pole model captures late with a push-out beyond the reference that grows as the inverse of the distance
    from a pole (its square for the steep model) and misses at and below the pole. The step model misses
    below the crossing and captures at the reference delay above it, so every split is the midpoint."""

    def __init__(self, crossing_ps, model="pole", varied="hold", reference=True, inverted=False):
        self.crossing = crossing_ps
        self.model = model
        self.varied = varied
        self.reference = reference
        self.inverted = inverted
        self.skews = []

    def delay(self, skew_ps):
        allowed = PUSHOUT * REFERENCE_PS
        if self.model == "step":
            return REFERENCE_PS if skew_ps >= self.crossing else None
        power = 2 if self.model == "steep" else 1
        pole = self.crossing - 2.5
        if skew_ps <= pole:
            return None
        push = allowed * (2.5 / (skew_ps - pole)) ** power
        return REFERENCE_PS + (min(push, allowed) if skew_ps >= self.crossing else max(push, allowed * 1.0001))

    def __call__(self, kit, spec, arc, setup_s, hold_s, reference_s, folder, cache=None):
        skew_ps = (hold_s if self.varied == "hold" else setup_s) / PS
        if reference_s is None:
            delay = REFERENCE_PS if self.reference else None
        else:
            self.skews.append(skew_ps)
            delay = self.delay(2 * self.crossing - skew_ps if self.inverted else skew_ps)
        if delay is None:
            outcome = testbench.MISSED
        elif reference_s is not None and delay > (1 + PUSHOUT) * REFERENCE_PS:
            outcome = testbench.LATE
        else:
            outcome = testbench.IN_TIME
        return {"s_ps": setup_s / PS, "h_ps": hold_s / PS, "delay_ps": delay, "final_v": 0.0 if delay is None else 1.2,
                "outcome": outcome, "passed": outcome == testbench.IN_TIME}


def fake_search(kit, spec, monkeypatch, folder, fake, start_ps):
    monkeypatch.setattr(testbench, "evaluate", fake)
    if fake.varied == "hold":
        return testbench.hold_at_setup(kit, spec, arc(), 135 * PS, start_ps * PS, folder)
    return testbench.setup_at_hold(kit, spec, arc(), 2 * PS, start_ps * PS, folder)


def tolerance_ps(spec):
    return spec["verify"]["spread_tolerance_ps"]


def check_bracket(result, crossing_ps, spec):
    assert result["fail_ps"] < crossing_ps <= result["pass_ps"]
    assert result["pass_ps"] - result["fail_ps"] <= tolerance_ps(spec) * (1 + 1e-9)


def test_fake_follows_the_spec(spec):
    assert spec["testbench"]["bracket_ps"] == BRACKET_PS
    assert spec["criterion"]["pushout_pct"] == 100 * PUSHOUT


@pytest.mark.parametrize("varied", ["hold", "setup"])
def test_both_ends_are_simulated_first(kit, spec, monkeypatch, tmp_path, varied):
    fake = Fake(2.3, varied=varied)
    result = fake_search(kit, spec, monkeypatch, tmp_path, fake, 2.0)
    print(f"{varied}: trials {[round(s, 4) for s in fake.skews]}, {result['runs']} runs", flush=True)
    assert sorted(fake.skews[:2]) == pytest.approx([2.0 - BRACKET_PS, 2.0 + BRACKET_PS])
    assert all(2.0 - BRACKET_PS < skew < 2.0 + BRACKET_PS for skew in fake.skews[2:])
    assert result["runs"] == len(fake.skews) + 1 == len(result["evaluations"])
    assert result["widenings"] == 0
    check_bracket(result, 2.3, spec)


@pytest.mark.parametrize("crossing_ps, direction", [(6.0, "outwards"), (-2.0, "inwards")])
def test_ends_that_do_not_straddle_are_widened(kit, spec, monkeypatch, tmp_path, crossing_ps, direction):
    fake = Fake(crossing_ps)
    result = fake_search(kit, spec, monkeypatch, tmp_path, fake, 2.0)
    print(f"widened {direction} {result['widenings']} times to reach {crossing_ps} ps, trials "
          f"{[round(s, 4) for s in fake.skews]}", flush=True)
    assert result["widenings"] == 1
    third = fake.skews[2]
    assert third == pytest.approx(2.0 + 5 * BRACKET_PS if direction == "outwards" else 2.0 - 5 * BRACKET_PS)
    check_bracket(result, crossing_ps, spec)


def reach_ps(spec):
    """Distance from the start to the outer end after max_expansions doublings of the bracket."""
    return BRACKET_PS * (1 + 4 * (2 ** spec["contour"]["max_expansions"] - 1))


SIGNS = {"outwards": 1, "inwards": -1}
BEYOND_PS = {"at the limit": -0.5, "just past the limit": 0.5}


@pytest.mark.parametrize("direction", SIGNS)
@pytest.mark.parametrize("place", BEYOND_PS)
def test_widening_limit(kit, spec, monkeypatch, tmp_path, direction, place):
    limit = spec["contour"]["max_expansions"]
    crossing = 2.0 + SIGNS[direction] * (reach_ps(spec) + BEYOND_PS[place])
    fake = Fake(crossing, model="step")
    print(f"widening {direction}, crossing {place} at {crossing:g} ps, {limit} widenings allowed", flush=True)
    if BEYOND_PS[place] > 0:
        with pytest.raises(NotBracketed, match=f"after {limit} widenings"):
            fake_search(kit, spec, monkeypatch, tmp_path, fake, 2.0)
        assert len(fake.skews) == 2 + limit
    else:
        result = fake_search(kit, spec, monkeypatch, tmp_path, fake, 2.0)
        assert result["widenings"] == limit
        check_bracket(result, crossing, spec)


def test_ends_in_the_wrong_order_are_refused(kit, spec, monkeypatch, tmp_path):
    fake = Fake(2.0, inverted=True)
    with pytest.raises(ContourError, match="passes at 1 ps and fails at 3 ps"):
        fake_search(kit, spec, monkeypatch, tmp_path, fake, 2.0)
    assert len(fake.skews) == 2


@pytest.mark.parametrize("model", ["pole", "steep", "step"])
@pytest.mark.parametrize("varied", ["hold", "setup"])
def test_pass_end_never_lies_beyond_the_crossing_by_more_than_the_tolerance(kit, spec, monkeypatch, tmp_path,
                                                                            model, varied):
    draw = random.Random(20260311)
    runs = []
    for trial in range(40):
        crossing = 2.0 + draw.uniform(-2.5, 2.5)
        fake = Fake(crossing, model=model, varied=varied)
        result = fake_search(kit, spec, monkeypatch, tmp_path / str(trial), fake, 2.0)
        check_bracket(result, crossing, spec)
        assert result["pass_ps"] - crossing <= tolerance_ps(spec) * (1 + 1e-9)
        runs.append(result["runs"])
    print(f"{model} {varied}: {sum(runs) / len(runs):.2f} runs a search on average, at most {max(runs)}", flush=True)


def test_push_out_split_needs_about_five_runs(kit, spec, monkeypatch, tmp_path):
    runs = []
    for crossing in (1.37, 1.9, 2.0, 2.41, 2.93):
        fake = Fake(crossing)
        result = fake_search(kit, spec, monkeypatch, tmp_path / str(crossing), fake, 2.0)
        check_bracket(result, crossing, spec)
        runs.append(result["runs"])
    print(f"runs a search {runs}", flush=True)
    assert max(runs) <= 5


# the split

def end(skew_ps, delay_ps, outcome):
    return (skew_ps * PS, {"delay_ps": delay_ps, "outcome": outcome})


def split_ps(spec, fail, passed, weights=(1.0, 1.0)):
    trial, interpolated = testbench.split(fail, passed, list(weights), REFERENCE_PS,
                                          testbench.limit_ps(spec, REFERENCE_PS), spec)
    return trial / PS, interpolated


def pole_end(fake, skew_ps):
    outcome = testbench.IN_TIME if skew_ps >= fake.crossing else testbench.LATE
    return end(skew_ps, fake.delay(skew_ps), outcome)


def test_split_lands_on_a_pole_push_out(spec):
    fake = Fake(2.3)
    trial, interpolated = split_ps(spec, pole_end(fake, 1.0), pole_end(fake, 3.0))
    print(f"split at {trial:.6f} ps for a crossing at 2.3 ps", flush=True)
    assert interpolated
    assert trial == pytest.approx(2.3, abs=1e-9)


@pytest.mark.parametrize("fail_outcome, fail_delay, pass_delay", [
    (testbench.MISSED, None, 205.0),
    (testbench.OFF_RAIL, 230.0, 205.0),
    (testbench.LATE, 230.0, REFERENCE_PS),
    (testbench.LATE, 230.0, REFERENCE_PS - 0.001),
])
def test_split_falls_back_to_the_midpoint(spec, fail_outcome, fail_delay, pass_delay):
    trial, interpolated = split_ps(spec, end(1.0, fail_delay, fail_outcome), end(3.0, pass_delay, testbench.IN_TIME))
    print(f"fail end {fail_outcome}, pass end {pass_delay} ps: split at {trial} ps", flush=True)
    assert not interpolated
    assert trial == pytest.approx(2.0)


@pytest.mark.parametrize("crossing_ps, expected", [(2.9999, "close"), (1.0001, "clamp")])
def test_split_next_to_an_end(spec, crossing_ps, expected):
    fake = Fake(crossing_ps)
    trial, _ = split_ps(spec, pole_end(fake, 1.0), pole_end(fake, 3.0))
    tolerance = tolerance_ps(spec)
    print(f"crossing {crossing_ps} ps: split at {trial:.6f} ps", flush=True)
    if expected == "close":
        assert trial == pytest.approx(3.0 - spec["contour"]["split_close"] * tolerance)
    else:
        assert trial == pytest.approx(1.0 + spec["contour"]["split_clamp"] * tolerance)


def test_split_in_a_narrow_bracket_stays_inside_it(spec):
    fake = Fake(1.0)
    width = 0.5 * tolerance_ps(spec)
    trial, _ = split_ps(spec, pole_end(fake, 1.0 - width / 2), pole_end(fake, 1.0 + width / 2))
    assert 1.0 - width / 2 < trial < 1.0 + width / 2


def test_halved_weight_moves_the_split_towards_its_end(spec):
    fake = Fake(2.3, model="steep")
    fail, passed = pole_end(fake, 1.0), pole_end(fake, 3.0)
    plain, _ = split_ps(spec, fail, passed)
    towards_pass, _ = split_ps(spec, fail, passed, (1.0, 0.5))
    towards_fail, _ = split_ps(spec, fail, passed, (0.5, 1.0))
    print(f"splits {towards_fail:.4f}, {plain:.4f} and {towards_pass:.4f} ps", flush=True)
    assert 1.0 < towards_fail < plain < towards_pass < 3.0


@pytest.mark.parametrize("max_steps, converges", [(8, True), (7, False)])
def test_step_limit(kit, spec, monkeypatch, tmp_path, max_steps, converges):
    # Halving a 2 ps bracket to 0.01 ps takes eight steps.
    limited = copy.deepcopy(spec)
    limited["contour"]["max_steps"] = max_steps
    fake = Fake(2.3, model="step")
    monkeypatch.setattr(testbench, "evaluate", fake)
    print(f"limit of {max_steps} steps", flush=True)
    if converges:
        result = testbench.hold_at_setup(kit, limited, arc(), 135 * PS, 2 * PS, tmp_path)
        assert result["steps"] == max_steps and result["runs"] == 3 + max_steps
        check_bracket(result, 2.3, spec)
    else:
        with pytest.raises(NotConverged, match="after 7 steps"):
            testbench.hold_at_setup(kit, limited, arc(), 135 * PS, 2 * PS, tmp_path)
        assert len(fake.skews) == 2 + max_steps


def test_raises_without_a_reference(kit, spec, monkeypatch, tmp_path):
    fake = Fake(2.0, reference=False)
    with pytest.raises(ContourError, match="reference"):
        fake_search(kit, spec, monkeypatch, tmp_path, fake, 2.0)
    assert fake.skews == []


# real searches

SETUP_PS = 135.0
# hold that the contour deck needs at this setup, bracketed to spread_tolerance_ps (2.183 ps)
START_PS = 2.18


@pytest.fixture(scope="module")
def steps(kit, spec, tmp_path_factory):
    """One search of the hold needed at 135 ps of setup for each step: half, own and the contour deck's."""
    found = {}
    folder = tmp_path_factory.mktemp("steps")
    for name, step in (("half", 0.5), ("own", spec["testbench"]["step_ps"]), ("contour", spec["contour"]["step_ps"])):
        result = testbench.hold_at_setup(kit, edited_bench(spec, step_ps=step), arc(), SETUP_PS * PS,
                                         START_PS * PS, folder / name)
        print(f"{step:g} ps step: hold {result['pass_ps']:.4f} ps (fails at {result['fail_ps']:.4f} ps), "
              f"{result['runs']} runs", flush=True)
        found[name] = result
    return found


@pytest.mark.flow
def test_half_step_agrees_with_the_testbench_step(steps):
    difference = steps["half"]["pass_ps"] - steps["own"]["pass_ps"]
    print(f"0.5 ps step {steps['half']['pass_ps']:.4f} ps, 1 ps step {steps['own']['pass_ps']:.4f} ps, "
          f"difference {difference:+.4f} ps", flush=True)
    assert abs(difference) <= 0.03


@pytest.mark.flow
def test_contour_deck_step_gives_another_answer(spec, steps):
    fine = abs(steps["half"]["pass_ps"] - steps["own"]["pass_ps"])
    coarse = steps["contour"]["pass_ps"] - steps["own"]["pass_ps"]
    print(f"5 ps step {steps['contour']['pass_ps']:.4f} ps, 1 ps step {steps['own']['pass_ps']:.4f} ps, "
          f"difference {coarse:+.4f} ps against {fine:.4f} ps between 0.5 and 1 ps", flush=True)
    assert abs(coarse) > fine + tolerance_ps(spec)


@pytest.mark.flow
def test_kit_search_keeps_a_simulated_end_on_each_side(spec, steps):
    for name, result in steps.items():
        limit = testbench.limit_ps(spec, result["reference_ps"])
        for evaluation in result["evaluations"]:
            print(f"  {name}: {evaluation}", flush=True)
        assert result["fail_ps"] < result["pass_ps"]
        assert result["pass_ps"] - result["fail_ps"] <= tolerance_ps(spec) * (1 + 1e-9)
        assert 150 < result["reference_ps"] < 350
        assert result["runs"] == len(result["evaluations"]) <= 8
        simulated = {evaluation["h_ps"] for evaluation in result["evaluations"][1:]}
        assert result["pass_ps"] in simulated and result["fail_ps"] in simulated
        for evaluation in result["evaluations"][1:]:
            assert evaluation["passed"] == (evaluation["h_ps"] >= result["pass_ps"])
            if evaluation["passed"]:
                assert evaluation["delay_ps"] <= limit


# the spread point

def test_spread_point_starts_each_search_at_the_contour_deck_answer(kit, spec, monkeypatch, tmp_path):
    from amtail import measure, verify

    point = {"captured": 1, "constrained": 0.0186, "related": 0.0186,
             "contour": {"arc": arc().name, "written_ps": [135.5, 2.5]}}
    found = {"hold": (2.17 * PS, 2.18 * PS), "setup": (134.99 * PS, 135.0 * PS)}
    starts = {}

    def fake_search(varied):
        def run(kit, spec, arc, fixed_s, start_s, folder, cache=None):
            starts[varied] = (fixed_s / PS, start_s / PS)
            needed = start_s / PS + 0.05
            return {"pass_ps": needed, "fail_ps": needed - 0.008, "runs": 6}
        return run

    monkeypatch.setattr(verify, "crossing_at", lambda summary, varied, fixed: {"hold": 2.0, "setup": 134.0}[varied])
    monkeypatch.setattr(verify, "needed_skews", lambda tracer, searches, half: ([found[s[0]] for s in searches], 0.0))
    monkeypatch.setattr(testbench, "hold_at_setup", fake_search("hold"))
    monkeypatch.setattr(testbench, "setup_at_hold", fake_search("setup"))
    rows = measure.spread_point(spec, kit, "tt", CELL, "D", point, tmp_path, None)
    for row in rows:
        print(row, flush=True)
    assert starts["hold"] == pytest.approx((135.5, 2.18))
    assert starts["setup"] == pytest.approx((2.5, 135.0))
    assert [set(row) for row in rows] == [{"arc", "captured", "varied", "fixed_ps", "contour_deck_ps", "testbench_ps",
                                           "difference_ps", "bracket_ps", "testbench_runs"}] * 2
    for row, varied in zip(rows, ("hold", "setup")):
        assert row["varied"] == varied
        assert row["contour_deck_ps"] == pytest.approx(found[varied][1] / PS)
        assert row["difference_ps"] == pytest.approx(0.05)
        assert row["bracket_ps"] == pytest.approx(0.01)
        assert row["testbench_runs"] == 6


@pytest.mark.flow
def test_reference_with_breakpoints_on_the_half_step_grid_runs(kit, spec, tmp_path):
    # The relaxed reference of captured 1 at 0.174 ns data and 0.0186 ns clock transition puts the data's
    # falling edge 1129.5 ps after the clock edge ends. With the largest step equal to the 1 ps step it
    # ended with "timestep too small" in the CI profile's flow run.
    arc = Arc("sg13g2_dfrbp_1", "D", 1, "tt", 0.174, 0.0186)
    relaxed = max(decks.ramps(kit, arc.related), decks.ramps(kit, arc.constrained)) + spec["contour"]["relax_ns"] * 1e-9
    print(f"reference of {arc.name} at {relaxed / PS:g} ps setup and hold", flush=True)
    result = testbench.evaluate(kit, spec, arc, relaxed, relaxed, None, tmp_path)
    print(f"delay {result['delay_ps']:.3f} ps, {result['outcome']}", flush=True)
    assert result["passed"] and 200.0 < result["delay_ps"] < 300.0
