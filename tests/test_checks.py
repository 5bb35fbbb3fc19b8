# Own checks and the Liberty writer

import pytest

from amtail import contour as contours
from amtail import gates
from amtail import liberty
from amtail import verify
from amtail.contour import Arc, Contour
from amtail.deck import PS, Evaluation
from amtail.errors import ContourError, GateError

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


def test_offgrid_gate_reads_the_written_file(kit, spec, tmp_path):
    profile = {"cells": ["sg13g2_dfrbp_1"], "combinational": [], "constraint_index_1": [0.0186, 0.0966],
               "constraint_index_2": [0.0186, 0.0966]}
    values = {}
    for captured in (0, 1):
        for i in (0, 1):
            for j in (0, 1):
                values[(captured, i, j)] = (100.0 + 40 * i + 10 * j + captured, -10.0 + 5 * i - 20 * j)
    arcs = {"sg13g2_dfrbp_1": {"pins": {p: {"rise_capacitance": 0.001, "fall_capacitance": 0.002}
                                        for p in ("CLK", "D", "RESET_B")}, "arcs": []}}
    path = liberty.write(tmp_path / "test.lib", kit, spec, "tt", profile,
                         {"sg13g2_dfrbp_1": {"D": written_entry(values)}}, arcs, "test library")
    middle = 0.0576
    direct = {"offgrid": [{"captured": 1, "constrained": middle, "related": 0.0186,
                           "contour": {"arc": "off", "written_ps": [121.0, -7.5]}}]}
    gate, rows = gates.offgrid_gate(path, "sg13g2_dfrbp_1", "D", "CLK", direct, spec, kit.time_unit)
    assert gate.passed and rows[0][3] == pytest.approx(121.0)
    doubled = {"offgrid": [dict(direct["offgrid"][0], contour={"arc": "off", "written_ps": [242.0, -15.0]})]}
    gate, _ = gates.offgrid_gate(path, "sg13g2_dfrbp_1", "D", "CLK", doubled, spec, kit.time_unit)
    assert not gate.passed


def test_verification_ray_turns_off_a_search_point():
    contour = sample_contour()
    contour.evaluations = [Evaluation(0, 1, 3, 1060 * PS, 920 * PS, 1e-10, 1.2, True)]
    angles = verify.clear_angles(contour, [45.0, 30.0], 0.1 * PS)
    assert angles[1] == 30.0
    assert angles[0] != 45.0 and abs(angles[0] - 45.0) <= 0.2
    verify.check_clearance(contour, angles, 0.1 * PS)


def pair_rows(passed):
    return [{"arc": "a", "trial": "pair", "passed": passed, "delay_ps": 240.17, "reference_ps": 218.33}]


def test_pair_miss_is_a_listed_check(tmp_path):
    assert gates.pair_gate("c", "D", pair_rows(True)).passed
    missed = gates.pair_gate("c", "D", pair_rows(False))
    # 240.17 / 218.33 is a push-out of 10.003%
    assert not missed.passed and "10.003% push-out" in missed.detail
    pending = tmp_path / "pending"
    pending.write_text("checks:interpolated_pair  listed with its measured case\n")
    assert gates.verdict([missed], pending) == 0
    pending.write_text("other  row\n")
    assert gates.verdict([missed], pending) == 1
    accuracy = gates.Gate("contour", 2.1, 2.0, "ps", False)
    pending.write_text("contour  an accuracy gate can never be listed\n")
    assert gates.verdict([accuracy], pending) == 1
    with pytest.raises(GateError):
        gates.verdict([missed], tmp_path / "none")
    with pytest.raises(GateError):
        gates.pair_gate("c", "D", [])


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
