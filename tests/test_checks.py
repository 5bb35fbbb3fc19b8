# Own checks and the Liberty writer

from pathlib import Path

import pytest

from amtail import contour as contours
from amtail import spec as specs
from amtail import gates
from amtail import liberty
from amtail import verify
from amtail.contour import Arc, Contour
from amtail.deck import PS, Evaluation
from amtail.errors import AmtailError, ContourError, GateError

ROOT = Path(__file__).resolve().parent.parent


def test_kit_error_divides_by_size():
    assert verify.kit_error(-400.0, -414.72, 20.0) * 100 == pytest.approx(3.549, abs=0.01)
    assert verify.kit_error(5.0, 10.0, 20.0) * 100 == pytest.approx(25.0)
    assert verify.kit_error(10.0, 5.0, 20.0) * 100 == pytest.approx(25.0)


def test_worst_and_median_in_both_orders():
    assert verify.worst([0.5, 1.9]) == verify.worst([1.9, 0.5]) == 1.9
    assert verify.median([0.1, 0.3, 0.2]) == verify.median([0.3, 0.2, 0.1]) == pytest.approx(0.2)
    with pytest.raises(GateError):
        verify.worst([])
    with pytest.raises(GateError):
        verify.median([])


def grid_entry(errors, trials=True):
    rows = [{"angle": 10.0 * k, "s_ps": 0.0, "h_ps": 0.0, "error_ps": e} for k, e in enumerate(errors)]
    written = [{"trial": t, "passed": trials} for t in ("pair", "setup", "hold")]
    return {"grid": [{"contour": {"arc": "a"}, "verification": rows, "written_trials": written}]}


def test_contour_gate_limit(spec):
    limit = spec["verify"]["contour_ps"]
    assert gates.contour_gate("c", grid_entry([0.3, limit]), spec)[0].passed
    assert not gates.contour_gate("c", grid_entry([limit + 0.001, 0.3]), spec)[0].passed
    assert not gates.contour_gate("c", grid_entry([0.3, limit + 0.001]), spec)[0].passed
    with pytest.raises(GateError):
        gates.contour_gate("c", {"grid": []}, spec)


def test_written_gate():
    assert gates.written_gate("c", grid_entry([0.1])).passed
    assert not gates.written_gate("c", grid_entry([0.1], trials=False)).passed
    broken = grid_entry([0.1])
    broken["grid"][0]["written_trials"].pop()
    with pytest.raises(GateError):
        gates.written_gate("c", broken)


def sample_contour():
    contour = Contour(Arc("sg13g2_dfrbp_1", "D", 1, "tt", 0.0186, 0.0186))
    contour.anchor = (60 * PS, -80 * PS)
    contour.s_ind, contour.h_ind = 110 * PS, -30 * PS
    for angle, s, h in ((20, 200, -28), (45, 130, 0), (70, 112, 60)):
        contour.rays[angle] = (0.0, 1.0, s * PS, h * PS, 10)
    return contour


def test_verification_angles_avoid_traced_rays():
    contour = sample_contour()
    angles = verify.verification_angles(contour)
    assert angles == [10.0, 32.5, 57.5, 80.0]
    assert not set(angles) & set(contour.rays)


def test_clearance_from_search_points():
    contour = sample_contour()
    contour.evaluations = [Evaluation(0, 1, 3, 70 * PS, -70 * PS, 1e-10, 1.2, True)]
    verify.check_clearance(contour, [30.0], 0.1 * PS)
    with pytest.raises(ContourError, match="verification ray"):
        verify.check_clearance(contour, [45.0], 0.1 * PS)


def test_contour_error_uses_asymptotes():
    contour = sample_contour()
    line = contours.polyline(contour)
    # beyond the outermost points the line runs out to a far point of each asymptote
    assert contours.distance_to_polyline((113 * PS, 500 * PS), line) / PS == pytest.approx(1.0, abs=0.01)
    assert contours.distance_to_polyline((900 * PS, -27 * PS), line) / PS == pytest.approx(1.0, abs=0.01)
    assert contours.distance_to_polyline((110 * PS, 9.5e5 * PS), line) / PS < 0.3


def written_entry(values):
    grid = []
    for (captured, i, j), (s, h) in values.items():
        grid.append({"captured": captured, "i": i, "j": j, "constrained": 0, "related": 0,
                     "contour": {"arc": f"c{captured}", "written_ps": [s, h]}})
    return {"grid": grid}


def test_writer_puts_picoseconds_into_library_units(kit, spec, tmp_path):
    print("writing a two-point library and reading it back")
    profile = {"cells": ["sg13g2_dfrbp_1"], "combinational": [], "constraint_index_1": [0.0186, 0.0966],
               "constraint_index_2": [0.0186]}
    values = {(1, 0, 0): (116.4, 13.8), (1, 1, 0): (179.7, -0.6),
              (0, 0, 0): (141.9, -1.2), (0, 1, 0): (194.6, -5.1)}
    table = [[0.2, 0.21], [0.25, 0.26]]
    arc = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
           "index_1": [0.0186, 0.1], "index_2": [0.001, 0.01], "cell_rise": table, "cell_fall": table,
           "rise_transition": table, "fall_transition": table}
    arcs = {"sg13g2_dfrbp_1": {"pins": {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002}
                                        for p in ("CLK", "D", "RESET_B")},
                               "arcs": [arc, dict(arc, pin="Q_N")]}}
    path = liberty.write(tmp_path / "test.lib", kit, spec, "tt", profile,
                         {"sg13g2_dfrbp_1": {"D": written_entry(values)}}, arcs, "test library")
    library, tables = gates.written_tables(path, "sg13g2_dfrbp_1", "D", "CLK")
    assert library.attributes["time_unit"] == "1ns"
    index_1, index_2, setup_rise = tables[("setup_rising", "rise_constraint")]
    assert index_1 == [0.0186, 0.0966] and index_2 == [0.0186]
    assert setup_rise == [[0.1164], [0.1797]]
    assert tables[("hold_rising", "fall_constraint")][2] == [[0.0138], [-0.0006]]
    assert tables[("setup_rising", "fall_constraint")][2] == [[0.1419], [0.1946]]
    assert tables[("hold_rising", "rise_constraint")][2] == [[-0.0012], [-0.0051]]
    cell = library.one("cell", "sg13g2_dfrbp_1")
    assert cell.one("ff").attributes["next_state"] == "D"
    assert cell.one("pin", "CLK").attributes["clock"] == "true"


def test_writer_refuses_a_missing_grid_point(kit, spec, tmp_path):
    profile = {"cells": ["sg13g2_dfrbp_1"], "combinational": [], "constraint_index_1": [0.0186, 0.0966],
               "constraint_index_2": [0.0186]}
    values = {(1, 0, 0): (116.4, 13.8), (0, 0, 0): (141.9, -1.2), (0, 1, 0): (194.6, -5.1)}
    arcs = {"sg13g2_dfrbp_1": {"pins": {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002}
                                        for p in ("CLK", "D", "RESET_B")}, "arcs": []}}
    with pytest.raises(Exception, match="missing"):
        liberty.write(tmp_path / "test.lib", kit, spec, "tt", profile,
                      {"sg13g2_dfrbp_1": {"D": written_entry(values)}}, arcs, "test library")


def two_by_two(margin=0.0):
    """Grid pairs whose four corners all differ, with the written pairs a margin beyond them in both skews."""
    grid = []
    for captured in (0, 1):
        for i, x in enumerate((0.0186, 0.0966)):
            for j, y in enumerate((0.0186, 0.0966)):
                pair = [100.0 + 40 * i + 10 * j + captured + 3 * i * j, -10.0 + 5 * i - 20 * j - 2 * i * j]
                grid.append({"captured": captured, "i": i, "j": j, "constrained": x, "related": y,
                             "contour": {"arc": f"c{captured}/{x:g}_{y:g}", "pair_ps": pair,
                                         "written_ps": [pair[0] + margin, pair[1] + margin]}})
    return {"grid": grid}


def write_two_by_two(kit, spec, tmp_path, entry):
    profile = {"cells": ["sg13g2_dfrbp_1"], "combinational": [], "constraint_index_1": [0.0186, 0.0966],
               "constraint_index_2": [0.0186, 0.0966]}
    arcs = {"sg13g2_dfrbp_1": {"pins": {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002}
                                        for p in ("CLK", "D", "RESET_B")}, "arcs": []}}
    return liberty.write(tmp_path / "test.lib", kit, spec, "tt", profile, {"sg13g2_dfrbp_1": {"D": entry}},
                         arcs, "test library")


def off_point(captured, pair, x=0.0576, y=0.0186):
    return {"captured": captured, "constrained": x, "related": y,
            "contour": {"arc": f"off{captured}", "pair_ps": pair, "written_ps": pair}}


def test_offgrid_gate_counts_the_margin(kit, spec, tmp_path):
    print("writing a 2 x 2 library with a 0.5 ps margin and reading it between grid points")
    entry = two_by_two(margin=0.5)
    path = write_two_by_two(kit, spec, tmp_path, entry)

    # halfway along the data axis at the first clock value: (100 + 140) / 2 + 1 and (-10 - 5) / 2
    entry["offgrid"] = [off_point(1, [121.0, -7.5])]
    rows = gates.offgrid_values(path, "sg13g2_dfrbp_1", "D", "CLK", entry, kit.time_unit)
    assert [r["kind"] for r in rows] == ["setup_rising", "hold_rising"]
    assert rows[0]["table_ps"] == pytest.approx(121.5) and rows[0]["pair_table_ps"] == pytest.approx(121.0)
    assert rows[1]["gap_ps"] == pytest.approx(0.5) and rows[1]["pair_gap_ps"] == pytest.approx(0.0)
    assert gates.offgrid_gate("c", "D", rows, spec).passed

    # a direct hold 1.5 ps lower leaves 2.0 ps with the margin, and 1.51 ps leaves 2.01 ps
    entry["offgrid"] = [off_point(1, [121.0, -9.0])]
    rows = gates.offgrid_values(path, "sg13g2_dfrbp_1", "D", "CLK", entry, kit.time_unit)
    assert gates.offgrid_gate("c", "D", rows, spec).passed
    entry["offgrid"] = [off_point(1, [121.0, -9.01])]
    rows = gates.offgrid_values(path, "sg13g2_dfrbp_1", "D", "CLK", entry, kit.time_unit)
    assert not gates.offgrid_gate("c", "D", rows, spec).passed

    # a doubled table misses
    entry["offgrid"] = [off_point(1, [242.0, -15.0])]
    rows = gates.offgrid_values(path, "sg13g2_dfrbp_1", "D", "CLK", entry, kit.time_unit)
    assert not gates.offgrid_gate("c", "D", rows, spec).passed
    with pytest.raises(GateError):
        gates.offgrid_gate("c", "D", [], spec)


def test_contour_tables_interpolate_off_the_grid_and_refuse_a_hole():
    entry = two_by_two()
    tables = gates.contour_tables(entry)
    index_1, index_2, values = tables[(1, "setup")]
    assert index_1 == [0.0186, 0.0966] and values == [[101.0, 111.0], [141.0, 154.0]]
    entry["grid"].pop()
    with pytest.raises(GateError, match="missing"):
        gates.contour_tables(entry)
    with pytest.raises(GateError, match="no pair_ps"):
        gates.contour_tables({"grid": [{"captured": 1, "constrained": 0, "related": 0, "contour": {"arc": "a"}}]})


def budget_rows(bows, captured=1):
    return [{"captured": captured, "kind": kind, "pair_gap_ps": bow}
            for bow in bows for kind in ("setup_rising", "hold_rising")]


def test_margin_budget_just_past_its_limit(spec):
    tolerance = spec["contour"]["tolerance_ps"]
    floor = spec["verify"]["interp_ps"]
    entry = two_by_two(margin=0.5)
    entry["grid"] = [g for g in entry["grid"] if g["captured"] == 1]

    # margin 0.5, bracket and a passing-side bow that together reach 2 ps exactly
    bow = floor - 0.5 - tolerance
    gate = gates.margin_gate("c", "D", entry, budget_rows([bow - 1.0, bow]), spec)
    assert gate.passed and gate.figure == pytest.approx(floor) and gate.limit == pytest.approx(floor)
    assert gates.margin_gate("c", "D", entry, budget_rows([bow, bow - 1.0]), spec).passed
    assert not gates.margin_gate("c", "D", entry, budget_rows([bow + 0.01, -3.0]), spec).passed
    assert not gates.margin_gate("c", "D", entry, budget_rows([-3.0, bow + 0.01]), spec).passed

    # a failing-side bow adds nothing to the budget
    assert gates.margin_gate("c", "D", entry, budget_rows([-1.5]), spec).figure == pytest.approx(0.5 + tolerance)
    with pytest.raises(GateError):
        gates.margin_gate("c", "D", entry, [], spec)
    with pytest.raises(GateError):
        gates.margin_gate("c", "D", entry, budget_rows([0.1], captured=0), spec)


def bow_row(value):
    return {"arc": "a", "bow_ps": value}


def test_bow_gates_just_past_their_limits(spec):
    spec = dict(spec, corner={"tt": {"margin_ps": 0.8}}, verify=dict(spec["verify"], bow_ps=0.5, spread_ps=0.26))
    bow, cover = gates.bow_gates("c", "D", [bow_row(0.3), bow_row(-0.5)], spec, "tt")
    assert bow.passed and bow.figure == pytest.approx(0.5) and cover.passed
    bow, cover = gates.bow_gates("c", "D", [bow_row(-0.501), bow_row(0.3)], spec, "tt")
    assert not bow.passed and cover.passed
    # 0.55 inside plus 0.26 of spread is past a 0.8 ps margin
    bow, cover = gates.bow_gates("c", "D", [bow_row(-0.55), bow_row(-0.2)], spec, "tt")
    assert not cover.passed and cover.figure == pytest.approx(0.81)
    bow, cover = gates.bow_gates("c", "D", [bow_row(-0.2), bow_row(-0.55)], spec, "tt")
    assert not cover.passed
    # a table wholly outside the contour leaves only the spread
    bow, cover = gates.bow_gates("c", "D", [bow_row(0.7)], spec, "tt")
    assert bow.figure == 0.0 and cover.figure == pytest.approx(0.26)
    with pytest.raises(GateError):
        gates.bow_gates("c", "D", [], spec, "tt")
    with pytest.raises(GateError, match="margin_ps"):
        gates.bow_gates("c", "D", [bow_row(0.1)], dict(spec, corner={"tt": {}}), "tt")


def test_corner_spread_replaces_the_common_one(spec):
    spec = dict(spec, corner={"ss": {"margin_ps": 0.7, "spread_ps": 0.42}},
                verify=dict(spec["verify"], bow_ps=0.5, spread_ps=0.26))
    # 0.28 inside plus the corner's 0.42 is exactly the margin, 0.29 inside is past it
    _, cover = gates.bow_gates("c", "D", [bow_row(-0.28)], spec, "ss")
    assert cover.passed and cover.figure == pytest.approx(0.70)
    _, cover = gates.bow_gates("c", "D", [bow_row(-0.29)], spec, "ss")
    assert not cover.passed and "0.42 ps of testbench spread" in cover.detail


def test_written_pair_moves_out_along_its_ray(spec):
    # 0.5 ps at 60 degrees is 0.25 ps of setup and 0.433 ps of hold
    s, h = contours.with_margin((100 * PS, 20 * PS), 60.0, 0.5 * PS)
    assert s / PS == pytest.approx(100.25) and h / PS == pytest.approx(20.4330, abs=1e-4)
    assert contours.margin(dict(spec, corner={"tt": {"margin_ps": 0.7}}), "tt") == pytest.approx(0.7 * PS)
    with pytest.raises(ContourError, match="no measured margin"):
        contours.margin(dict(spec, corner={"ss": {}}), "ss")


def test_offgrid_points_must_sample_every_interval():
    index_1, index_2 = [0.0186, 0.0966, 0.174], [0.0186, 0.0576, 0.0966, 0.174]
    specs.check_coverage(index_1, index_2, [(0.0576, 0.0381), (0.129, 0.0771), (0.0186, 0.1353)])
    with pytest.raises(AmtailError, match="between 0.0966 and 0.174 ns on constraint axis 1"):
        specs.check_coverage(index_1, index_2, [(0.0576, 0.0186), (0.0186, 0.0381), (0.0186, 0.0771),
                                               (0.0186, 0.1353)])
    with pytest.raises(AmtailError, match="axis 2"):
        specs.check_coverage(index_1, index_2, [(0.0576, 0.0381), (0.129, 0.0771)])
    with pytest.raises(AmtailError, match="outside"):
        specs.check_coverage(index_1, index_2, [(0.2, 0.0381)])
    with pytest.raises(AmtailError, match="on the constraint grid"):
        specs.check_coverage(index_1, index_2, [(0.0966, 0.0576)])


def test_verification_ray_turns_off_a_search_point():
    contour = sample_contour()
    contour.evaluations = [Evaluation(0, 1, 3, 1060 * PS, 920 * PS, 1e-10, 1.2, True)]
    angles = verify.clear_angles(contour, [45.0, 30.0], 0.1 * PS)
    assert angles[1] == 30.0
    assert angles[0] != 45.0 and abs(angles[0] - 45.0) <= 0.2
    verify.check_clearance(contour, angles, 0.1 * PS)


def pair_rows(passed):
    return [{"arc": "a", "trial": "pair", "passed": passed, "delay_ps": 240.17, "reference_ps": 218.33}]


def test_pair_miss_fails_even_when_listed(tmp_path):
    assert gates.pair_gate("c", "D", pair_rows(True)).passed
    missed = gates.pair_gate("c", "D", pair_rows(False))
    # 240.17 / 218.33 is a push-out of 10.003%
    assert not missed.passed and "10.003% push-out" in missed.detail
    pending = tmp_path / "pending"
    pending.write_text("checks:interpolated_pair  listed with its measured case\n")
    assert gates.verdict([missed], pending) == 1
    pending.write_text("other  row\n")
    assert gates.verdict([missed], pending) == 1
    with pytest.raises(GateError):
        gates.verdict([missed], tmp_path / "none")
    with pytest.raises(GateError):
        gates.pair_gate("c", "D", [])


def test_pair_trials_of_a_wrong_table_fail_unsimulated(kit, spec, tmp_path, monkeypatch):
    entry = two_by_two()
    entry["offgrid"] = [off_point(1, [121.0, -7.5])]
    simulated = []
    monkeypatch.setattr(gates.verify, "pair_trials", lambda tracer, s, h, relax: simulated.append((s / PS, h / PS)) or [
        {"trial": t, "s_ps": s / PS, "h_ps": h / PS, "passed": True, "delay_ps": 250.0, "reference_ps": 240.0}
        for t in ("pair", "setup", "hold")])
    monkeypatch.setattr(gates.verify, "bow", lambda tracer, summary, pair: {"pair": [v / PS for v in pair]})
    name = "sg13g2_dfrbp_1/D/c1/0.0576_0.0186"

    def values(hold_table):
        return [{"arc": name, "kind": "setup_rising", "direct_ps": 121.0, "table_ps": 121.5, "pair_table_ps": 121.0},
                {"arc": name, "kind": "hold_rising", "direct_ps": -7.5, "table_ps": hold_table, "pair_table_ps": -8.0}]

    # a table within its bound is simulated at its own values, and the bow ray runs through the contour pair
    rows, bows = gates.simulate_pairs(spec, kit, "tt", "sg13g2_dfrbp_1", "D", entry, values(-7.0), tmp_path, None)
    assert simulated == [pytest.approx((121.5, -7.0))] and all(r["passed"] for r in rows)
    assert bows[0]["pair"] == pytest.approx([121.0, -8.0])

    # one value past its bound fails all three trials without a simulation
    simulated.clear()
    rows, bows = gates.simulate_pairs(spec, kit, "tt", "sg13g2_dfrbp_1", "D", entry, values(-9.51), tmp_path, None)
    assert simulated == [] and len(rows) == 3 and not any(r["passed"] for r in rows) and len(bows) == 1
    gate = gates.pair_gate("c", "D", rows)
    print(gate.line())
    assert not gate.passed and "not simulated" in gate.detail
    no_capture = gates.pair_gate("c", "D", [dict(pair_rows(False)[0], delay_ps=-1.0)])
    assert "no capture" in no_capture.detail

    # off-grid values that lack the hold row cannot be simulated
    with pytest.raises(GateError, match="single setup and hold"):
        gates.simulate_pairs(spec, kit, "tt", "sg13g2_dfrbp_1", "D", entry, values(-7.0)[:1], tmp_path, None)


def test_pending_list_may_name_no_accuracy_check(tmp_path):
    passing = [gates.Gate("contour a", 1.0, 2.0, "ps", True, key="checks:contour")]
    real = ROOT / "signoff/pending"
    print(f"the real list {real} holds {len(real.read_text().splitlines())} rows")
    assert gates.listed_accuracy(real) == []
    assert gates.verdict(passing, real) == 0

    # a copy of the real list with one accuracy row added, for each check
    for key in sorted(gates.ACCURACY_CHECKS):
        for row in (key, key + ":sg13g2_dfrbp_1/D", key + "/tt"):
            copy = tmp_path / "pending"
            copy.write_text(real.read_text() + f"{row}  measured case of the last run\n")
            assert gates.listed_accuracy(copy) == [row]
            assert gates.verdict(passing, copy) == 1

    # a key that merely starts with the same letters is another row
    copy.write_text("checks:contours_plot  a figure of the report\n")
    assert gates.listed_accuracy(copy) == []


def test_gate_without_a_known_key_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    with pytest.raises(GateError, match="known check key"):
        gates.verdict([gates.Gate("new gate", 0.0, 1.0, "ps", True)], pending)


def sta_row(setup, hold, passed=True):
    return {"setup_error_ps": setup, "hold_error_ps": hold, "pass": passed}


def test_sta_gate_takes_the_worst_gap_in_both_orders(spec):
    first = [sta_row(0.5, -1.5), sta_row(-0.2, 0.1)]
    assert gates.sta_gate("c", "D", first, spec).figure == pytest.approx(1.5)
    assert gates.sta_gate("c", "D", first[::-1], spec).figure == pytest.approx(1.5)
    assert not gates.sta_gate("c", "D", [sta_row(0.1, 0.1), sta_row(2.5, 0.0, False)], spec).passed
    with pytest.raises(GateError):
        gates.sta_gate("c", "D", [], spec)


def test_delay_gate_needs_its_checks():
    assert gates.delay_gate("c", {"misses": [], "checks": [{}]}).passed
    assert not gates.delay_gate("c", {"misses": [{}], "checks": [{}]}).passed
    with pytest.raises(GateError):
        gates.delay_gate("c", {"misses": [], "checks": []})
    with pytest.raises(GateError):
        gates.delay_gate("c", {})
