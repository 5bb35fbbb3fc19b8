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
from amtail.errors import NgspiceError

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
    ["CAP 0 0 3 0.71 3 0.7", "DONE 1"],
    ["CAP 0 0 3 0.71 3 0.7 1", "DONE 1"],
    ["CAP 0 0 -4 0.71 3 0.7", "DONE 1"],
    ["DONE 1"],
])
def test_garbled_or_missing_capacitance_fails(lines):
    with pytest.raises(NgspiceError):
        arcs.parse_capacitance(lines, ["A", "B"], "test")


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


def driver_delay(kit, spec, folder, load, pin_rises):
    """Delay in s of an sg13g2_inv_1 driven by a 0.0966 ns ramp into a load, from its input's crossing to the
    crossing of its output, which the pin under test rises or falls with."""
    vdd = spec["corner"]["tt"]["vdd"]
    ramp = 0.0966e-9 / 0.6
    start, end = (vdd, 0.0) if pin_rises else (0.0, vdd)
    text = plain_header(kit, spec) + f"""
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 pwl(0 {start} 1n {start} {1e-9 + ramp} {end})
XDRV pin in vdd vss sg13g2_inv_1
{load}
.tran 0.1p 2.5n 0 0.25p
.meas tran delay trig v(in) val={vdd / 2} {"fall" if pin_rises else "rise"}=1 targ v(pin) val={vdd / 2} {"rise" if pin_rises else "fall"}=1
.end
"""
    return plain_run(kit, folder, text)["delay"]


@pytest.mark.flow
def test_input_capacitance_gives_a_driver_the_delay_of_the_pin(kit_and_spec, tmp_path):
    # The capacitor that gives the driver the same delay as the pin, interpolated between two capacitors, must
    # lie within 5% of the written capacitance of each edge, and rise and fall must keep their order.
    from amtail import libread
    kit, spec = kit_and_spec
    vdd = spec["corner"]["tt"]["vdd"]
    written = ROOT / "build/ci/lib/tt/amtail_tt.lib"
    if not written.is_file():
        pytest.fail(f"{written} is missing; write the Liberty first")
    library = libread.read(written)
    # the other pins of the flop at the capacitance deck's levels: clock and data low, reset released
    loads = {"A": "XDUT y pin vdd vss sg13g2_inv_1\nCY y 0 1f",
             "D": f"XDUT q q_n clk pin reset_b vdd vss sg13g2_dfrbp_1\nVCLK clk 0 0\nVRST reset_b 0 {vdd}",
             "CLK": f"XDUT q q_n pin d reset_b vdd vss sg13g2_dfrbp_1\nVD d 0 0\nVRST reset_b 0 {vdd}",
             "RESET_B": "XDUT q q_n clk d pin vdd vss sg13g2_dfrbp_1\nVCLK clk 0 0\nVD d 0 0"}
    for cell, pin in (("sg13g2_inv_1", "A"), ("sg13g2_dfrbp_1", "D"), ("sg13g2_dfrbp_1", "CLK"),
                      ("sg13g2_dfrbp_1", "RESET_B")):
        group = library.one("cell", cell).one("pin", pin)
        found = {}
        for edge in ("rise", "fall"):
            value = float(group.attributes[f"{edge}_capacitance"]) * 1e-12
            folder = tmp_path / f"{cell}_{pin}_{edge}"
            real = driver_delay(kit, spec, folder / "pin", loads[pin], edge == "rise")
            low, high = 0.7 * value, 1.3 * value
            at_low = driver_delay(kit, spec, folder / "low", f"CL pin 0 {low}", edge == "rise")
            at_high = driver_delay(kit, spec, folder / "high", f"CL pin 0 {high}", edge == "rise")
            equivalent = low + (real - at_low) / (at_high - at_low) * (high - low)
            found[edge] = (value, equivalent)
            print(f"{cell} {pin} {edge}: written {value * 1e15:.3f} fF, same driver delay as the pin at "
                  f"{equivalent * 1e15:.3f} fF")
            assert abs(value / equivalent - 1) <= 0.05
        assert (found["rise"][0] > found["fall"][0]) == (found["rise"][1] > found["fall"][1])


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
