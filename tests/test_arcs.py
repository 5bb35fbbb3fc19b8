# Delay arc and capacitance tests

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from amtail import arcs, ngspice
from amtail.errors import AmtailError, NgspiceError

ROOT = Path(__file__).resolve().parent.parent

class CurvedRunner:
    """Stands in for the simulator with a table of value(x, y) in ns."""

    def __init__(self, refinements, value=lambda x, y: x * x + y, resolution=(0.0, 0.0)):
        self.spec = {"verify": {"interp_pct": 5.0, "interp_ps": 2.0},
                     "arcs": {"max_refinements": refinements, "delay_resolution_ps": resolution[0],
                              "transition_resolution_ps": resolution[1]}}
        self.kit = SimpleNamespace(time_unit=1e-9)
        self.cells = SimpleNamespace(outputs=[SimpleNamespace(pin="Y")])
        self.value = value
        self.calls = []

    def points(self, points, name):
        self.calls.append((name, len(points)))
        return {arcs.grid_key(p): {"Y": {t: self.value(*p) for t in arcs.TABLES}} for p in points}


def test_check_points_cover_interval_and_cell_middles():
    points = arcs.check_points([0.0, 1.0, 3.0], [0.0, 2.0, 6.0])
    print(f"{len(points)} check points on a 3 x 3 grid")
    assert len(points) == 2 * 3 + 3 * 2 + 2 * 2
    assert ((1, None), (2.0, 6.0)) in points
    assert ((None, 1), (3.0, 4.0)) in points
    assert ((1, 0), (2.0, 1.0)) in points
    assert all(x not in (0.0, 1.0, 3.0) and y not in (0.0, 2.0, 6.0) for (i, j), (x, y) in points
               if i is not None and j is not None)


def test_refinement_adds_middles_and_returns_what_still_misses():
    runner = CurvedRunner(refinements=1)
    index_1, index_2, results, checks, misses = arcs.refine(runner, [0.0, 1.0, 2.0], [0.0, 1.0])
    print(f"refinement decks {runner.calls}, {len(checks)} checks, {len(misses)} misses")
    assert index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert index_2 == [0.0, 1.0]
    assert misses and all(m["interval_1"] is not None and m["round"] == 1 for m in misses)
    assert all(c["pass"] for c in checks if c["interval_1"] is None)
    assert [name for name, _ in runner.calls] == ["table", "round0", "round1"]


def test_refinement_stops_when_every_check_holds():
    runner = CurvedRunner(refinements=8)
    index_1, _, _, checks, misses = arcs.refine(runner, [0.0, 1.0, 2.0], [0.0, 1.0])
    print(f"index_1 grew to {len(index_1)} values after {checks[-1]['round']} rounds")
    assert not misses
    last = checks[-1]["round"]
    assert all(c["pass"] for c in checks if c["round"] == last)


@pytest.mark.parametrize("curvature_1, curvature_2, grown", [(0.14, 0.12, "index_1"), (0.12, 0.14, "index_2")])
def test_a_failing_cell_middle_splits_its_worse_axis(curvature_1, curvature_2, grown):
    # Each axis alone bows by a quarter of its curvature, 0.035 or 0.03 ns in the middle of an interval,
    # inside the 5% bound of about 0.052 ns, while the middle of the cell bows by their sum, 0.065 ns.
    value = lambda x, y: 1.0 + curvature_1 * x * x + curvature_2 * y * y
    runner = CurvedRunner(refinements=4, value=value)
    index_1, index_2, _, checks, misses = arcs.refine(runner, [0.0, 1.0], [0.0, 1.0])
    first = [c for c in checks if c["round"] == 0]
    failed = [c for c in first if not c["pass"]]
    print(f"curvatures {curvature_1} and {curvature_2}: index_1 {index_1}, index_2 {index_2}, "
          f"{len(failed)} checks failed in the first round")
    assert failed and all(c["interval_1"] == 0 and c["interval_2"] == 0 for c in failed)
    assert failed[0]["error"] == pytest.approx((curvature_1 + curvature_2) / 4)
    assert not misses
    assert (index_1, index_2) == (([0.0, 0.5, 1.0], [0.0, 1.0]) if grown == "index_1" else
                                  ([0.0, 1.0], [0.0, 0.5, 1.0]))


def edge_checks(along_1, along_2):
    """Checks of one grid cell [0, 1] x [0, 1]: its middle, and its interval middles with signed errors."""
    check = lambda x, y, error, i, j: {"pin": "Y", "table": "cell_rise", "index_1": x, "index_2": y,
                                       "interpolated": 1.0 + error, "direct": 1.0, "interval_1": i,
                                       "interval_2": j}
    found = [check(0.5, 0.0, along_1[0], 0, None), check(0.5, 1.0, along_1[1], 0, None),
             check(0.0, 0.5, along_2[0], None, 0), check(1.0, 0.5, along_2[1], None, 0),
             check(0.5, 0.5, 0.1, 0, 0)]
    return found[-1], found


@pytest.mark.parametrize("along_1, along_2, axis", [
    ((0.03, 0.03), (0.02, 0.02), "index_1"),
    ((0.02, 0.02), (0.03, 0.03), "index_2"),
    ((-0.03, -0.03), (0.02, 0.02), "index_1"),
    ((0.02, 0.02), (-0.01, -0.04), "index_2"),
    ((0.05, -0.04), (0.02, 0.0), "index_2"),
])
def test_worse_axis_compares_the_mean_signed_edge_errors_by_size(along_1, along_2, axis):
    middle, found = edge_checks(along_1, along_2)
    assert arcs.worse_axis(middle, arcs.signed_errors(found), [0.0, 1.0], [0.0, 1.0]) == axis
    rows, columns = arcs.splits([middle], found, [0.0, 1.0], [0.0, 1.0])
    assert (rows, columns) == (([0], []) if axis == "index_1" else ([], [0]))


def test_worse_axis_needs_every_edge_check():
    middle, found = edge_checks((0.03, 0.03), (0.02, 0.02))
    with pytest.raises(KeyError):
        arcs.worse_axis(middle, arcs.signed_errors(found[1:]), [0.0, 1.0], [0.0, 1.0])


@pytest.mark.parametrize("resolution, failed", [
    ((4.8, 4.8), set()),
    ((4.9, 4.9), set(arcs.TABLES)),
    ((4.9, 0.0), {"cell_rise", "cell_fall"}),
    ((0.0, 4.9), {"rise_transition", "fall_transition"}),
])
def test_resolution_counts_against_the_bound(resolution, failed):
    # The middle of [0, 1] bows by 0.0475 ns against a bound of 5% of 1.0475 ns, 4.875 ps further.
    runner = CurvedRunner(refinements=0, value=lambda x, y: 1.0 + 0.19 * x * x, resolution=resolution)
    _, _, _, checks, misses = arcs.refine(runner, [0.0, 1.0], [0.0, 1.0])
    middle = [c for c in checks if c["interval_1"] == 0 and c["interval_2"] is None]
    print(f"delay and transition resolution {resolution} ps: failed {sorted(failed)}")
    assert all(c["error"] == pytest.approx(0.0475) and c["limit"] == pytest.approx(0.052375) for c in middle)
    assert {c["table"] for c in middle if not c["pass"]} == failed
    assert bool(misses) == bool(failed)


def test_judge_needs_every_check_point():
    runner = CurvedRunner(refinements=0)
    results = runner.points([(x, y) for x in (0.0, 1.0) for y in (0.0, 1.0)], "table")
    with pytest.raises(KeyError):
        arcs.judge(results, [0.0, 1.0], [0.0, 1.0], ["Y"], runner.spec, 0, 1e-9)


# Inverter tables that checked interval middles only

MIDDLES = tomllib.loads((Path(__file__).parent / "cases" / "delay_cell_middles.toml").read_text())

# cell middles at 0.0038 pF where the earlier libraries missed, as (corner, A transition ns, table)
EARLIER_MISSES = [("tt", x, name) for x in (0.1353, 0.2517, 0.4851, 0.9519, 1.8852)
                  for name in ("cell_rise", "cell_fall")] + [("ss", 0.1353, "cell_rise"), ("ff", 0.1353, "cell_rise")]


def judged_case(corner, resolution=None):
    from amtail.spec import load
    spec = load()
    if resolution is not None:
        spec["arcs"].update(delay_resolution_ps=resolution, transition_resolution_ps=resolution)
    case = MIDDLES[corner]
    results = {arcs.grid_key(p[:2]): {"Y": dict(zip(arcs.TABLES, p[2:]))} for p in case["points"]}
    checks = arcs.judge(results, case["index_1"], case["index_2"], ["Y"], spec, 0, 1e-9)
    return case, checks


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_earlier_libraries_miss_in_the_middle_of_grid_cells(corner):
    _, checks = judged_case(corner)
    failed = {(round(c["index_1"], 4), round(c["index_2"], 4), c["table"]) for c in checks if not c["pass"]}
    for c in checks:
        if not c["pass"] and c["interval_1"] is not None and c["interval_2"] is not None:
            print(f"{corner} cell middle {c['index_1']:.4f} ns {c['index_2']:.4f} pF {c['table']}: "
                  f"{(c['interpolated'] / c['direct'] - 1) * 100:+.2f}%")
    expected = {(x, 0.0038, name) for where, x, name in EARLIER_MISSES if where == corner}
    assert expected <= failed


@pytest.mark.parametrize("corner, cells_miss", [("tt", True), ("ss", False), ("ff", True)])
def test_earlier_libraries_held_every_interval_middle_without_the_resolution(corner, cells_miss):
    # The check of the earlier libraries judged interval middles alone, with no resolution. Without the
    # resolution, the ss cell middle at 0.1353 ns and 0.0038 pF (cell_rise -4.98% at the 5 ps step, -5.02%
    # against a 0.25 ps step) stays inside its bound.
    _, checks = judged_case(corner, resolution=0.0)
    middles = [c for c in checks if c["interval_1"] is None or c["interval_2"] is None]
    cells = [c for c in checks if c["interval_1"] is not None and c["interval_2"] is not None]
    print(f"{corner}: {len(middles)} interval middle checks, {sum(not c['pass'] for c in cells)} of {len(cells)} "
          f"cell middle checks failed")
    assert all(c["pass"] for c in middles)
    assert all(c["pass"] for c in cells) != cells_miss


def test_cell_middle_is_the_mean_of_its_four_corners():
    # worked by hand at tt, 1.8852 ns and 0.0038 pF, between 1.263 and 2.5074 ns and 0.001 and 0.0066 pF
    case, checks = judged_case("tt")
    value = {arcs.grid_key(p[:2]): p[2] for p in case["points"]}
    corners = [value[arcs.grid_key((x, y))] for x in (1.263, 2.5074) for y in (0.001, 0.0066)]
    check = next(c for c in checks if c["table"] == "cell_rise" and c["index_1"] == pytest.approx(1.8852)
                 and c["index_2"] == pytest.approx(0.0038))
    print(f"cell_rise corners {corners}, interpolated {check['interpolated']:.5f} ns, "
          f"direct {check['direct']:.5f} ns")
    assert check["interpolated"] == pytest.approx(sum(corners) / 4)
    assert check["direct"] == pytest.approx(value[arcs.grid_key((1.8852, 0.0038))])
    assert check["error"] == pytest.approx(check["direct"] - sum(corners) / 4)


# Protocol lines

OUTPUTS = [SimpleNamespace(pin="Q")]


def test_protocol_lines_are_read():
    found, count = arcs.parse_delay(["ARC 0 0 1 236 0.5 190 0.25 273 0.75", "DONE 1"], [None], OUTPUTS, "test")
    rising, delay, lower, upper = found[(0, 0)]
    assert rising and count == 1
    assert delay == pytest.approx(236.5e-12)
    assert upper - lower == pytest.approx(83.5e-12)


@pytest.mark.parametrize("lines", [
    ["ARC 0 0 1 236 0.5x 190 0.25 273 0.75", "DONE 1"],
    ["ARC 0 0 1 236 0.5 190 0.25 273", "DONE 1"],
    ["ARC 0 0 2 236 0.5 190 0.25 273 0.75", "DONE 1"],
    ["ARC 0 0 1 236 0.5 190 0.25 273 0.75", "ARC 0 0 1 236 0.5 190 0.25 273 0.75", "DONE 1"],
    ["DONE 1"],
    ["ARC 0 0 1 236 0.5 190 0.25 273 0.75"],
])
def test_garbled_or_missing_lines_fail(lines):
    with pytest.raises(NgspiceError):
        arcs.parse_delay(lines, [None], OUTPUTS, "test")


@pytest.mark.parametrize("lines", [
    ["CAP 0 rise 158 0.5", "CAP 0 fall 155 0.6", "CAP 1 rise 158 0.5", "CAP 1 fall 155 x", "DONE 1"],
    ["CAP 0 rise 158 0.5", "CAP 0 fall 155 0.6", "CAP 1 rise 158 0.5", "DONE 1"],
    ["CAP 0 rise 158 0.5", "CAP 0 fall 155 0.6", "CAP 1 rise 158 0.5", "CAP 1 up 155 0.6", "DONE 1"],
    ["CAP 0 rise 158 0.5", "CAP 0 fall 155 0.6", "CAP 1 rise 158 0.5", "CAP 1 rise 158 0.5", "DONE 1"],
    ["CAP 0 rise 158 0.5", "CAP 0 fall -156 0.6", "CAP 1 rise 158 0.5", "CAP 1 fall 155 0.6", "DONE 1"],
    ["CAP 0 rise 158 0.5", "CAP 0 fall 155 0.6", "CAP 2 rise 158 0.5", "CAP 1 fall 155 0.6", "DONE 1"],
    ["CAP 0 rise 158 0.5", "CAP 0 fall 155 0.6", "CAP 1 rise 158 0.5", "CAP 1 fall 155 0.6"],
])
def test_garbled_or_missing_arrival_fails(lines):
    good = ["CAP 0 rise 158 0.5", "CAP 0 fall 155 0.6", "CAP 1 rise 158 0.5", "CAP 1 fall 155 0.6", "DONE 1"]
    arrivals, count = arcs.parse_arrivals(good, ["A", "B"], "test")
    assert arrivals["A"] == {"rise": pytest.approx(0.1585), "fall": pytest.approx(0.1556)} and count == 1
    with pytest.raises(NgspiceError):
        arcs.parse_arrivals(lines, ["A", "B"], "test")


# Input capacitance from the chains

# tables of a made-up inverter, rows by input transition and columns by load, with every corner different
CHAIN_TABLES = {"index_1": [0.02, 0.1, 0.3], "index_2": [0.001, 0.005, 0.02],
                "cell_rise": [[0.010, 0.030, 0.100], [0.020, 0.042, 0.115], [0.035, 0.060, 0.140]],
                "cell_fall": [[0.008, 0.025, 0.090], [0.018, 0.036, 0.104], [0.030, 0.052, 0.125]],
                "rise_transition": [[0.012, 0.050, 0.190], [0.030, 0.060, 0.200], [0.070, 0.095, 0.230]],
                "fall_transition": [[0.010, 0.040, 0.160], [0.026, 0.052, 0.170], [0.060, 0.082, 0.200]]}


def lookup(name, x, y):
    """Bilinear interpolation by hand in the cell of CHAIN_TABLES that holds (x, y), or in its nearest cell."""
    i1, i2, v = CHAIN_TABLES["index_1"], CHAIN_TABLES["index_2"], CHAIN_TABLES[name]
    i = 0 if x < i1[1] else 1
    j = 0 if y < i2[1] else 1
    u = (x - i1[i]) / (i1[i + 1] - i1[i])
    w = (y - i2[j]) / (i2[j + 1] - i2[j])
    return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j] + (1 - u) * w * v[i][j + 1]
            + u * w * v[i + 1][j + 1])


def test_chain_arrival_matches_stage_by_stage_lookup():
    # two stages into a rising pin: the first output falls into 0.004 pF, the second rises into 0.003 pF
    loads = [{"rise": 0.002, "fall": 0.004}, {"rise": 0.003, "fall": 0.009}]
    first = lookup("cell_fall", 0.05, 0.004)
    slew = lookup("fall_transition", 0.05, 0.004)
    expected = first + lookup("cell_rise", slew, 0.003)
    print(f"two stages to a rising pin: {arcs.chain_arrival(CHAIN_TABLES, 0.05, loads, 'rise'):.6f} ns, by hand "
          f"{expected:.6f} ns")
    assert arcs.chain_arrival(CHAIN_TABLES, 0.05, loads, "rise") == pytest.approx(expected, rel=1e-12)
    # three stages into a falling pin take the falling output last, and a slew below the table extrapolates
    expected = 0.0
    slew, edge = 0.01, "rise"
    for load in ({"rise": 0.002, "fall": 0.004}, {"rise": 0.003, "fall": 0.009}, {"rise": 0.002, "fall": 0.004}):
        edge = "fall" if edge == "rise" else "rise"
        expected += lookup(f"cell_{edge}", slew, load[edge])
        slew = lookup(f"{edge}_transition", slew, load[edge])
    assert edge == "fall"
    loads = [{"rise": 0.002, "fall": 0.004}, {"rise": 0.003, "fall": 0.009}, {"rise": 0.002, "fall": 0.004}]
    assert arcs.chain_arrival(CHAIN_TABLES, 0.01, loads, "fall") == pytest.approx(expected, rel=1e-12)
    assert arcs.chain_arrival(CHAIN_TABLES, 0.01, loads, "rise") != pytest.approx(expected, rel=1e-3)


def chain_model(stages, before=None):
    def model(rise, fall):
        loads = (before or []) + [{"rise": rise, "fall": fall}] * (stages - len(before or []))
        return {edge: arcs.chain_arrival(CHAIN_TABLES, 0.1, loads, edge) for edge in ("rise", "fall")}
    return model


def test_fit_recovers_unequal_capacitances_in_both_orders():
    for rise, fall in ((0.0031, 0.0042), (0.0042, 0.0031)):
        for model in (chain_model(5), chain_model(3, [{"rise": 0.0033, "fall": 0.0035}] * 2)):
            fitted = arcs.fit_capacitance(model, model(rise, fall), [0.0002, 0.2])
            print(f"fitted {fitted['rise_capacitance'] * 1e3:.6f} / {fitted['fall_capacitance'] * 1e3:.6f} fF "
                  f"for {rise * 1e3} / {fall * 1e3} fF")
            assert fitted["rise_capacitance"] == pytest.approx(rise, rel=1e-6)
            assert fitted["fall_capacitance"] == pytest.approx(fall, rel=1e-6)


def test_fit_fails_just_past_its_bounds():
    model = chain_model(5)
    measured = model(0.0031, 0.0042)
    assert arcs.fit_capacitance(model, measured, [0.0002, 0.00421])["fall_capacitance"] == pytest.approx(0.0042)
    with pytest.raises(AmtailError, match="no capacitance"):
        arcs.fit_capacitance(model, measured, [0.0002, 0.00419])
    with pytest.raises(AmtailError, match="no capacitance"):
        arcs.fit_capacitance(model, {"rise": measured["rise"], "fall": float("nan")}, [0.0002, 0.2])


def test_capacitances_need_the_driver_for_every_other_cell():
    spec = {"arcs": {"capacitance_driver": "drv", "capacitance_stages": 2, "capacitance_transition_ns": 0.1},
            "ranges": {"pin_capacitance_pf": [0.0002, 0.2]}}
    cells = SimpleNamespace(inputs=["D"])
    arrivals = {"D": chain_model(2)(0.003, 0.004)}
    with pytest.raises(AmtailError, match="need the result of drv"):
        arcs.capacitances(spec, "flop", cells, arrivals, None, None)
    with pytest.raises(AmtailError, match="fitted on its own tables"):
        arcs.capacitances(spec, "drv", cells, arrivals, {"arcs": [CHAIN_TABLES]}, {"arcs": [CHAIN_TABLES]})
    own = arcs.capacitances(spec, "drv", cells, arrivals, {"cell": "drv", "arcs": [CHAIN_TABLES]}, None)
    assert own["D"]["rise_capacitance"] == pytest.approx(0.003, rel=1e-6)
    driver = {"cell": "drv", "arcs": [CHAIN_TABLES], "pins": {"A": own["D"]}}
    pins = arcs.capacitances(spec, "flop", cells, arrivals, None, driver)
    assert pins["D"]["fall_capacitance"] == pytest.approx(0.004, rel=1e-6)
    with pytest.raises(AmtailError, match="needs one arc"):
        arcs.capacitances(spec, "flop", cells, arrivals, None, dict(driver, arcs=[CHAIN_TABLES] * 2))


# Simulation against plain decks

@pytest.fixture(scope="module")
def kit_and_spec():
    from amtail.kit import Kit
    from amtail.spec import load
    spec = load()
    return Kit(spec["corner"]["tt"]), spec


def plain_run(kit, folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plain.sp").write_text(text)
    shutil.copyfile(kit.spiceinit, folder / ".spiceinit")
    result = subprocess.run([str(ngspice.executable()), "-b", "plain.sp"], cwd=folder, env=ngspice.environment(),
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", output, re.M)}


def plain_header(kit, spec):
    corner = spec["corner"]["tt"]
    return (f"* plain check\n.lib {kit.model_library} mos_{corner['process']}\n.include {kit.netlist}\n"
            f".temp {corner['temp']}\n.options num_threads=1\n")


def flop_deck(kit, spec, captured, inverted_load="23.4f"):
    """Clock edges at 0.2 ns and 4 ns, D switching at 2 ns to the value captured by the second."""
    vdd = spec["corner"]["tt"]["vdd"]
    ramp = 0.0186e-9 / 0.6
    start, end = (0.0, vdd) if captured else (vdd, 0.0)
    direction = "rise" if captured else "fall"
    return plain_header(kit, spec) + f"""
VDD vdd 0 {vdd}
VSS vss 0 0
VRST reset_b 0 {vdd}
VCLK clk 0 pwl(0 0 0.2n 0 {0.2e-9 + ramp} {vdd} 1n {vdd} {1e-9 + ramp} 0 4n 0 {4e-9 + ramp} {vdd})
VD d 0 pwl(0 {start} 2n {start} {2e-9 + ramp} {end})
XDUT q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
CQ q 0 23.4f
CQN q_n 0 {inverted_load}
.tran 5p 6n
.meas tran delay trig v(clk) val={vdd / 2} rise=2 targ v(q) val={vdd / 2} {direction}=1
.end
"""


@pytest.mark.flow
def test_clock_to_q_matches_a_plain_deck(kit_and_spec, tmp_path):
    kit, spec = kit_and_spec
    runner = arcs.Runner(kit, spec, "sg13g2_dfrbp_1", "tt", tmp_path / "arcs")
    tables = runner.points([(0.0186, 0.0234)], "one")[arcs.grid_key((0.0186, 0.0234))]["Q"]
    rise = plain_run(kit, tmp_path / "rise", flop_deck(kit, spec, 1))["delay"] * 1e9
    fall = plain_run(kit, tmp_path / "fall", flop_deck(kit, spec, 0))["delay"] * 1e9
    print(f"clock to Q rise {tables['cell_rise'] * 1e3:.3f} ps (plain {rise * 1e3:.3f} ps), "
          f"fall {tables['cell_fall'] * 1e3:.3f} ps (plain {fall * 1e3:.3f} ps)")

    assert abs(tables["cell_rise"] - rise) <= 0.5e-3
    assert abs(tables["cell_fall"] - fall) <= 0.5e-3
    assert abs(rise - fall) > 2e-3
    assert (tables["cell_rise"] > tables["cell_fall"]) == (rise > fall)


@pytest.mark.flow
def test_loaded_q_n_speeds_q_beyond_the_kit_tables(kit_and_spec, tmp_path):
    # The delay decks load every output alike, while the kit's tables follow Q with Q_N unloaded.
    from amtail import libread
    kit, spec = kit_and_spec
    shipped = libread.timing_tables(kit.library, "sg13g2_dfrbp_1", "Q", "CLK")
    index_1, index_2, values = shipped[("rising_edge", "cell_rise")]
    table = values[index_1.index(0.0186)][index_2.index(0.0234)] * 1e3
    loaded = plain_run(kit, tmp_path / "loaded", flop_deck(kit, spec, 1))["delay"] * 1e12
    unloaded = plain_run(kit, tmp_path / "unloaded", flop_deck(kit, spec, 1, "1e-18"))["delay"] * 1e12
    print(f"clock to Q rise at 0.0186 ns and 23.4 fF: {loaded:.2f} ps with Q_N at 23.4 fF, {unloaded:.2f} ps "
          f"with Q_N unloaded, kit table {table:.2f} ps")

    assert unloaded - loaded > 2.0
    assert abs(table - unloaded) < abs(table - loaded)


# the chain of the capacitance deck into each pin, with the other pins at the deck's levels: clock and data low,
# reset released
FITTED = {"A": ("sg13g2_inv_1", "XEND{n} y{n} {pin} vdd vss sg13g2_inv_1\nCY{n} y{n} 0 1f", ".A({pin})"),
          "D": ("sg13g2_dfrbp_1", "XEND{n} q{n} qn{n} vss {pin} vdd vdd vss sg13g2_dfrbp_1\nCQ{n} q{n} 0 1f\n"
                "CQN{n} qn{n} 0 1f", ".CLK(1'b0), .D({pin}), .RESET_B(1'b1)"),
          "CLK": ("sg13g2_dfrbp_1", "XEND{n} q{n} qn{n} {pin} vss vdd vdd vss sg13g2_dfrbp_1\nCQ{n} q{n} 0 1f\n"
                  "CQN{n} qn{n} 0 1f", ".CLK({pin}), .D(1'b0), .RESET_B(1'b1)"),
          "RESET_B": ("sg13g2_dfrbp_1", "XEND{n} q{n} qn{n} vss vss {pin} vdd vss sg13g2_dfrbp_1\nCQ{n} q{n} 0 1f\n"
                      "CQN{n} qn{n} 0 1f", ".CLK(1'b0), .D(1'b0), .RESET_B({pin})")}


@pytest.mark.flow
def test_fitted_capacitance_gives_opensta_the_arrival_of_a_plain_deck(kit_and_spec, tmp_path):
    # The capacitance deck's arrivals at the end of its chains against a plain deck with trig and targ, and
    # OpenSTA's arrivals on the written library through the same chains against both.
    from amtail import deck, paths
    kit, spec = kit_and_spec
    vdd = spec["corner"]["tt"]["vdd"]
    stages = spec["arcs"]["capacitance_stages"]
    transition = spec["arcs"]["capacitance_transition_ns"]
    written = ROOT / "build/ci/lib/tt/amtail_tt.lib"
    if not written.is_file():
        pytest.fail(f"{written} is missing; write the Liberty first")
    measured = {}
    for cell in ("sg13g2_inv_1", "sg13g2_dfrbp_1"):
        runner = arcs.Runner(kit, spec, cell, "tt", tmp_path / cell)
        measured.update(runner.chain_arrivals())

    # a plain deck of one chain into each pin, the port rising at 1 ns and falling at 3 ns
    ramp = deck.ramps(kit, transition)
    lines, verilog = [], []
    for n, (pin, (cell, end, connection)) in enumerate(FITTED.items()):
        for stage in range(1, stages + 1):
            lines.append(f"X{n}_{stage} c{n}_{stage} c{n}_{stage - 1} vdd vss sg13g2_inv_1")
            driven = f"in_{n}" if stage == 1 else f"c{n}_{stage - 1}"
            verilog.append(f"  wire c{n}_{stage};\n  sg13g2_inv_1 u{n}_{stage} (.A({driven}), .Y(c{n}_{stage}));")
        lines.append(f"VP{n} c{n}_0 0 pwl(0 0 1n 0 {1e-9 + ramp} {vdd} 3n {vdd} {3e-9 + ramp} 0)")
        lines.append(end.format(n=n, pin=f"c{n}_{stages}"))
        verilog.append(f"  {cell} e{n} ({connection.format(pin=f'c{n}_{stages}')});")
        lines.append(f".meas tran up{n} trig v(c{n}_0) val={vdd / 2} fall=1 targ v(c{n}_{stages}) val={vdd / 2} rise=1")
        lines.append(f".meas tran down{n} trig v(c{n}_0) val={vdd / 2} rise=1 targ v(c{n}_{stages}) val={vdd / 2} fall=1")
    circuit = [line for line in lines if not line.startswith(".meas")]
    measures = [line for line in lines if line.startswith(".meas")]
    plain = plain_run(kit, tmp_path / "plain", plain_header(kit, spec) + f"VDD vdd 0 {vdd}\nVSS vss 0 0\n"
                      + "\n".join(circuit) + "\n.tran 0.1p 4.5n 0 0.25p\n" + "\n".join(measures) + "\n.end\n")

    # OpenSTA through the same chains
    ports = [f"in_{n}" for n in range(len(FITTED))]
    netlist = tmp_path / "fitted.v"
    netlist.write_text(f"module fitted (clk, {', '.join(ports)});\n  input clk;\n"
                       + "".join(f"  input {p};\n" for p in ports) + "\n".join(verilog) + "\nendmodule\n")
    ends = [paths.Chain(f"in_{n}", stages, transition, f"e{n}", pin) for n, pin in enumerate(FITTED)]
    timed = paths.sta_chains(written, netlist, spec, ends, tmp_path / "sta", "fitted")
    for n, pin in enumerate(FITTED):
        for edge, name in (("rise", "up"), ("fall", "down")):
            direct = plain[f"{name}{n}"] * 1e9
            print(f"{pin} {edge}: deck {measured[pin][edge] * 1e3:.3f} ps, plain {direct * 1e3:.3f} ps, "
                  f"OpenSTA {timed[n][edge] * 1e3:.3f} ps")
            assert measured[pin][edge] == pytest.approx(direct, abs=0.5e-3)
            assert timed[n][edge] == pytest.approx(measured[pin][edge], abs=0.05e-3)
        assert abs(measured[pin]["rise"] - measured[pin]["fall"]) > 1e-3


@pytest.mark.flow
@pytest.mark.parametrize("extensions, message", [(4, None), (3, "never settled after 4 windows"),
                                                 ("x", "never settled after 0 windows")])
def test_window_widenings_stop_at_their_count(kit_and_spec, tmp_path, monkeypatch, extensions, message):
    # A first window of 1 ps plus half the ramp needs four doublings before the slower edge settles.
    kit, spec = kit_and_spec
    monkeypatch.setattr(arcs, "WINDOW_NS", 0.001)
    monkeypatch.setattr(arcs, "WINDOW_OHMS", 0.0)
    monkeypatch.setattr(arcs, "EXTENSIONS", extensions)
    runner = arcs.Runner(kit, spec, "sg13g2_inv_1", "tt", tmp_path)
    print(f"inverter delay deck allowed {extensions!r} widenings")
    if message is None:
        runner.points([(0.0186, 0.0234)], "one")
        assert runner.runs[-1]["transients"] == 9
    else:
        with pytest.raises(NgspiceError, match=message):
            runner.points([(0.0186, 0.0234)], "one")
