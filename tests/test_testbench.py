# Capture testbench tests

import copy
import re

import pytest

from amtail import ngspice
from amtail import testbench
from amtail.contour import Arc
from amtail.deck import PS
from amtail.errors import ContourError, NgspiceError, NotConverged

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
    assert step == largest == pytest.approx(bench["step_ps"] * PS, rel=1e-12)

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
        testbench.hold_at_setup(kit, spec, arc(cell="sg13g2_inv_1"), 150 * PS, -10 * PS, 0.0, "unused")
    falling = copy.deepcopy(spec)
    falling["cells"][CELL]["edge"] = "falling"
    with pytest.raises(ContourError, match="rising-edge"):
        testbench.setup_at_hold(kit, falling, arc(), 150 * PS, -10 * PS, 0.0, "unused")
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


# bisection against a fake evaluator

class Fake:
    """Passes every evaluation whose varied skew reaches the threshold."""

    def __init__(self, threshold_s, varied="hold", reference=True):
        self.threshold_s = threshold_s
        self.varied = varied
        self.reference = reference
        self.calls = 0

    def __call__(self, kit, spec, arc, setup_s, hold_s, reference_s, folder, cache=None):
        self.calls += 1
        skew = hold_s if self.varied == "hold" else setup_s
        passed = self.reference if reference_s is None else skew >= self.threshold_s
        return {"s_ps": setup_s / PS, "h_ps": hold_s / PS, "delay_ps": 200.0 if passed else None,
                "final_v": 1.2 if passed else 0.0, "passed": passed}


def test_converges_within_tolerance(kit, spec, monkeypatch, tmp_path):
    fake = Fake(-3.95 * PS)
    monkeypatch.setattr(testbench, "evaluate", fake)
    result = testbench.hold_at_setup(kit, spec, arc(), 150 * PS, -20 * PS, 10 * PS, tmp_path)
    assert result["varied"] == "hold" and result["fixed_ps"] == pytest.approx(150.0)
    assert result["fail_ps"] < -3.95 <= result["pass_ps"]
    assert result["pass_ps"] - result["fail_ps"] <= spec["contour"]["tolerance_ps"] + 1e-9
    assert result["runs"] == fake.calls == len(result["evaluations"])
    assert result["reference_ps"] == 200.0


def test_widens_outwards(kit, spec, monkeypatch, tmp_path):
    fake = Fake(45 * PS, varied="setup")
    monkeypatch.setattr(testbench, "evaluate", fake)
    result = testbench.setup_at_hold(kit, spec, arc(), 100 * PS, 0.0, 10 * PS, tmp_path)
    assert result["varied"] == "setup"
    assert result["fail_ps"] < 45 <= result["pass_ps"]
    assert result["pass_ps"] - result["fail_ps"] <= spec["contour"]["tolerance_ps"] + 1e-9


def test_widens_inwards(kit, spec, monkeypatch, tmp_path):
    fake = Fake(-45 * PS)
    monkeypatch.setattr(testbench, "evaluate", fake)
    result = testbench.hold_at_setup(kit, spec, arc(), 150 * PS, 0.0, 10 * PS, tmp_path)
    assert result["fail_ps"] < -45 <= result["pass_ps"]
    assert result["pass_ps"] - result["fail_ps"] <= spec["contour"]["tolerance_ps"] + 1e-9


@pytest.mark.parametrize("threshold_ps, message, unwidened", [(1e9, "no passing skew", 2),
                                                               (-1e9, "no failing skew", 3)])
def test_raises_without_an_end(kit, spec, monkeypatch, tmp_path, threshold_ps, message, unwidened):
    fake = Fake(threshold_ps * PS)
    monkeypatch.setattr(testbench, "evaluate", fake)
    with pytest.raises(ContourError, match=message):
        testbench.hold_at_setup(kit, spec, arc(), 150 * PS, 0.0, 10 * PS, tmp_path)
    assert fake.calls == unwidened + spec["contour"]["max_expansions"]
    print(f"{message} after {fake.calls} evaluations", flush=True)


def test_raises_without_a_reference(kit, spec, monkeypatch, tmp_path):
    monkeypatch.setattr(testbench, "evaluate", Fake(0.0, reference=False))
    with pytest.raises(ContourError, match="reference"):
        testbench.hold_at_setup(kit, spec, arc(), 150 * PS, -10 * PS, 10 * PS, tmp_path)


@pytest.mark.parametrize("stretch, converges", [(1.0, True), (1.0 + 1e-9, False)])
def test_step_limit(kit, spec, monkeypatch, tmp_path, stretch, converges):
    steps = spec["contour"]["max_steps"]
    width = testbench.tolerance(spec) * 2 ** steps * stretch

    # Keep every midpoint passing, so that the lower end stays at zero and each halved width is exact.
    fake = Fake(testbench.tolerance(spec) / 2)
    monkeypatch.setattr(testbench, "evaluate", fake)
    print(f"bracket {width / PS:g} ps wide, limit {steps} halvings", flush=True)
    if converges:
        result = testbench.hold_at_setup(kit, spec, arc(), 150 * PS, 0.0, width, tmp_path)
        assert result["runs"] == 3 + steps
    else:
        with pytest.raises(NotConverged):
            testbench.hold_at_setup(kit, spec, arc(), 150 * PS, 0.0, width, tmp_path)
        assert fake.calls == 3 + steps


# real search

@pytest.mark.flow
def test_hold_at_setup_on_the_kit(kit, spec, tmp_path):
    result = testbench.hold_at_setup(kit, spec, arc(), 150 * PS, -4.2 * PS, -3.8 * PS, tmp_path)
    limit = (1 + spec["criterion"]["pushout_pct"] / 100) * result["reference_ps"]
    for evaluation in result["evaluations"]:
        print(f"  {evaluation}", flush=True)
    assert result["fail_ps"] < result["pass_ps"]
    assert result["pass_ps"] - result["fail_ps"] <= spec["contour"]["tolerance_ps"] + 1e-9
    assert result["runs"] == len(result["evaluations"]) <= 8
    assert 150 < result["reference_ps"] < 350
    for evaluation in result["evaluations"][1:]:
        assert evaluation["passed"] == (evaluation["h_ps"] >= result["pass_ps"])
        if evaluation["passed"]:
            assert evaluation["delay_ps"] <= limit
