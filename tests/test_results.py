# Stored results and the writer's guard

import copy
import json
import math
import re
from pathlib import Path

import pytest

from amtail import arcs
from amtail import cli
from amtail import knee
from amtail import results
from amtail import spec as specs
from amtail.contour import Arc, Contour
from amtail.deck import PS, SETUP_AXIS, HOLD_AXIS
from amtail.errors import AmtailError

CASES = Path("tests/cases")
CELL = "sg13g2_dfrbp_1"
LOGIC = "sg13g2_inv_1"


def contour(spec, captured, x, y, s, h):
    """Summary of a made-up contour with rays at 30, 45 and 60 degrees, written at 45 degrees, whose
    written pair lies near (s, h) ps."""
    traced = Contour(Arc(CELL, "D", captured, "tt", x, y))
    reach = 70.05 + spec["corner"]["tt"]["margin_ps"][captured]
    diagonal = math.sqrt(0.5)
    traced.anchor = ((s - reach * diagonal) * PS, (h - reach * diagonal) * PS)
    traced.s_ind, traced.h_ind = (s - 20.0) * PS, (h - 20.0) * PS
    traced.axes = {SETUP_AXIS: ((s - 20.05) * PS, (s - 20.0) * PS, 9),
                   HOLD_AXIS: ((h - 20.05) * PS, (h - 20.0) * PS, 9)}

    # place each crossing at the pass end of its bracket
    for angle, distance in ((30.0, 80.05), (45.0, 70.05), (60.0, 80.05)):
        theta = math.radians(angle)
        s_pass = traced.anchor[0] + distance * PS * math.cos(theta)
        h_pass = traced.anchor[1] + distance * PS * math.sin(theta)
        traced.rays[angle] = ((distance - 0.05) * PS, distance * PS, s_pass, h_pass, 9)

    # write the pair as the tracer does
    traced.knee_angle = traced.written_angle = 45.0
    traced.knee = traced.rays[45.0][2:4]
    traced.pair, traced.written = knee.written_pair(traced, 45.0, specs.margin_ps(spec, "tt", captured) * PS)
    return traced.summary()


def stored_results(spec, kit):
    """Results of the CI profile at tt as the flow stores them, with made-up but finite values."""
    profile = spec["profiles"]["ci"]
    index_1, index_2 = profile["constraint_index_1"], profile["constraint_index_2"]
    entry = {"pin": "D", "made_under": results.made_under(spec, kit, "tt", "ci"), "grid": [], "offgrid": []}
    for captured in (1, 0):
        for i, x in enumerate(index_1):
            for j, y in enumerate(index_2):
                summary = contour(spec, captured, x, y, 100.0 + 10 * i + j, 10.0 + 2 * j + captured)
                entry["grid"].append({"captured": captured, "i": i, "j": j, "constrained": x, "related": y,
                                      "contour": summary, "verification": [], "written_trials": []})
        for x, y in specs.offgrid_points(profile):
            entry["offgrid"].append({"captured": captured, "constrained": x, "related": y,
                                     "contour": contour(spec, captured, x, y, 120.0, 12.0)})

    def arc(pin, related, timing_type, sense):
        transitions, loads = arcs.delay_grid(kit, profile)
        values = [[0.1 + 0.2 * x + 3.0 * y for y in loads] for x in transitions]
        return {"pin": pin, "related_pin": related, "timing_type": timing_type, "timing_sense": sense,
                "index_1": list(transitions), "index_2": list(loads), "cell_rise": values, "cell_fall": values,
                "rise_transition": values, "fall_transition": values}

    capacitance = {"rise_capacitance": 0.0017, "fall_capacitance": 0.0018}
    flop = {"cell": CELL, "corner": "tt", "pins": {p: capacitance for p in ("CLK", "D", "RESET_B")},
            "arcs": [arc("Q", "CLK", "rising_edge", "non_unate"), arc("Q_N", "CLK", "rising_edge", "non_unate")],
            "checks": [], "misses": [], "transients": 0, "decks": 0, "runs": [],
            "made_under": results.made_under(spec, kit, "tt")}
    inverter = {"cell": LOGIC, "corner": "tt", "pins": {"A": capacitance},
                "arcs": [arc("Y", "A", "combinational", "negative_unate")],
                "checks": [], "misses": [], "transients": 0, "decks": 0, "runs": [],
                "made_under": results.made_under(spec, kit, "tt")}
    return {"D": entry}, flop, inverter


@pytest.fixture
def build(tmp_path, spec, kit):
    contours, flop, inverter = stored_results(spec, kit)
    folder = tmp_path / "build"
    for path, data in ((f"{CELL}/contour.json", contours), (f"{CELL}/arcs.json", flop),
                       (f"{LOGIC}/arcs.json", inverter)):
        target = folder / "ci/results/tt" / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(json.dumps(data))
    return folder


def edit(build, cell, name, change):
    path = build / "ci/results/tt" / cell / name
    data = json.loads(path.read_text())
    changed = change(data)
    if changed is not None:
        data = changed
    path.write_text(json.dumps(data))


def liberty(build, capsys, pending="pending_empty", *more):
    status = cli.main(["--build", str(build), "--pending", str(CASES / pending), "liberty", "--profile", "ci",
                       "--corner", "tt", *more])
    out, err = capsys.readouterr()
    print(f"liberty exit {status}: {(out + err).strip()[:400]}")
    library = build / "ci/lib/tt/amtail_tt.lib"
    return status, out + err, library.read_text() if library.is_file() else ""


def count(text, pattern):
    return len(re.findall(pattern, text))


# Complete results

def test_complete_results_write_every_group(build, capsys):
    status, _, text = liberty(build, capsys)
    assert status == 0
    assert count(text, r"timing_type : setup_rising;") == 1 and count(text, r"timing_type : hold_rising;") == 1
    assert count(text, r"rise_constraint \(") == 2 and count(text, r"fall_constraint \(") == 2
    assert count(text, r"timing_type : rising_edge;") == 2 and count(text, r"timing_type : combinational;") == 1


# Incomplete results (serious case 1)

def test_empty_contour_file_stops_the_writer(build, capsys):
    edit(build, CELL, "contour.json", lambda data: {})
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library
    assert "contour.json: D: no stored contours" in text


def test_missing_captured_zero_points_stop_the_writer(build, capsys):
    def drop(data):
        data["D"]["grid"] = [p for p in data["D"]["grid"] if p["captured"] == 1]
    edit(build, CELL, "contour.json", drop)
    status, text, _ = liberty(build, capsys)
    assert status == 2
    assert f"{CELL}/D/c0/0.0186_0.0186: missing" in text


def test_flop_without_arcs_stops_the_writer(build, capsys):
    edit(build, CELL, "arcs.json", lambda data: dict(data, arcs=[]))
    status, text, _ = liberty(build, capsys)
    assert status == 2
    assert "arcs.json: CLK to Q: no rising_edge arc" in text and "CLK to Q_N" in text


def test_missing_capacitance_stops_the_writer(build, capsys):
    edit(build, LOGIC, "arcs.json", lambda data: dict(data, pins={}))
    status, text, _ = liberty(build, capsys)
    assert status == 2 and "pins.A.rise_capacitance" in text


def test_pending_point_leaves_its_tables_out(build, capsys):
    def drop(data):
        data["D"]["grid"] = [p for p in data["D"]["grid"] if (p["captured"], p["i"], p["j"]) != (0, 0, 0)]
    edit(build, CELL, "contour.json", drop)
    status, text, library = liberty(build, capsys, "pending_point")
    assert status == 0
    assert f"points:{CELL}/D/c0/0.0186_0.0186 is on the pending list and left out" in text
    assert count(library, r"rise_constraint \(") == 1 and count(library, r"fall_constraint \(") == 1
    assert count(library, r"timing_type : setup_rising;") == 1


def test_pending_arc_and_pin_are_left_out(build, capsys):
    edit(build, CELL, "arcs.json", lambda data: dict(data, arcs=[a for a in data["arcs"] if a["pin"] != "Q_N"]))
    edit(build, CELL, "contour.json", lambda data: {})
    status, _, library = liberty(build, capsys, "pending_arc_and_pin")
    assert status == 0
    assert count(library, r"timing_type : rising_edge;") == 1
    assert "setup_rising" not in library and "constraint" not in library.split("cell (")[1]


def test_present_and_pending_entries_stop_the_writer(build, capsys):
    status, text, _ = liberty(build, capsys, "pending_point")
    assert status == 2 and "converged and also on the pending list" in text
    status, text, _ = liberty(build, capsys, "pending_arc_and_pin")
    assert status == 2
    assert "D: stored and also on the pending list as cells:sg13g2_dfrbp_1/D" in text
    assert "CLK to Q_N: stored and also on the pending list" in text


def test_offgrid_point_cannot_be_pending(build, capsys):
    status, text, _ = liberty(build, capsys, "pending_offgrid")
    assert status == 2 and "an off-grid check point cannot stand on the pending list" in text


# Convergence (finding D5)

def widen(build, width, angle=30.0, captured=1):
    def change(data):
        point = [p for p in data["D"]["grid"] if (p["captured"], p["i"], p["j"]) == (captured, 0, 0)][0]
        point["contour"]["brackets_ps"][0] = [angle, 80.0, 80.0 + width, 9]
    edit(build, CELL, "contour.json", change)


def test_bracket_at_the_tolerance_passes(build, capsys):
    widen(build, 0.1 / math.cos(math.radians(30.0)))
    status, _, _ = liberty(build, capsys)
    assert status == 0


def test_bracket_just_past_the_tolerance_stops_the_writer(build, capsys):
    widen(build, 0.1001 / math.cos(math.radians(30.0)))
    status, text, _ = liberty(build, capsys)
    assert status == 2 and "ray at 30 degrees" in text and "did not converge" in text


def test_steep_bracket_is_judged_on_its_hold_width(build, capsys):
    widen(build, 0.1001 / math.sin(math.radians(80.0)), angle=80.0)
    status, text, _ = liberty(build, capsys)
    assert status == 2 and "ray at 80 degrees" in text


def test_unconverged_axis_bracket_stops_the_writer(build, capsys):
    def change(data):
        data["D"]["grid"][3]["contour"]["axis_brackets_ps"][1] = [5.0, 5.2, 20]
    edit(build, CELL, "contour.json", change)
    status, text, _ = liberty(build, capsys)
    assert status == 2 and "hold bracket 5.0000 to 5.2000 ps after 20 steps did not converge" in text


def test_unconverged_pending_point_is_left_out(build, capsys):
    widen(build, 0.5, captured=0)
    status, text, library = liberty(build, capsys, "pending_point")
    assert status == 0 and "left out" in text
    assert count(library, r"rise_constraint \(") == 1


# Non-finite values (serious case 2)

def test_nan_in_stored_results_is_refused_by_name(build, capsys):
    path = build / "ci/results/tt" / CELL / "contour.json"
    data = json.loads(path.read_text())
    data["D"]["grid"][2]["contour"]["written_ps"][0] = float("nan")
    path.write_text(json.dumps(data))
    assert "NaN" in path.read_text()
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library
    assert "contour.json: D.grid[2].contour.written_ps[0]: nan is not a finite number" in text


def test_infinity_in_arcs_is_refused_by_name(build, capsys):
    edit(build, LOGIC, "arcs.json", lambda data: data["arcs"][0]["cell_rise"][1].__setitem__(0, float("inf")))
    status, text, _ = liberty(build, capsys)
    assert status == 2 and "arcs[0].cell_rise[1][0]: inf is not a finite number" in text


def test_results_are_never_written_with_nan(tmp_path):
    with pytest.raises(AmtailError, match=r"D.written_ps\[1\]: nan"):
        results.write(tmp_path / "contour.json", {"D": {"written_ps": [1.0, float("nan")]}})
    assert not (tmp_path / "contour.json").exists()


# Stale results (serious case 3)

def test_results_of_another_grid_are_refused(build, capsys):
    def change(data):
        data["D"]["made_under"]["constraint_index_2"] = [0.0186, 0.0381, 0.0576, 0.0966, 0.1353]
    edit(build, CELL, "contour.json", change)
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library
    now = specs.load()["profiles"]["ci"]["constraint_index_2"]
    assert f"constraint_index_2 = [0.0186, 0.0381, 0.0576, 0.0966, 0.1353], the spec now has {now}" in text


def test_results_of_another_search_are_refused(build, capsys):
    def change(data):
        data["D"]["made_under"]["search"] = "halving"
    edit(build, CELL, "contour.json", change)
    status, text, library = liberty(build, capsys)
    assert status == 2 and not library
    assert "was made with search = halving, the spec now has predicted" in text


def test_results_of_another_spec_are_refused(build, capsys):
    edit(build, LOGIC, "arcs.json", lambda data: data["made_under"].__setitem__("spec_digest", "0" * 64))
    status, text, _ = liberty(build, capsys)
    assert status == 2 and "made under spec digest 000000000000" in text


def test_results_without_their_spec_record_are_refused(build, capsys):
    def forget(data):
        del data["D"]["made_under"]
    edit(build, CELL, "contour.json", forget)
    status, text, _ = liberty(build, capsys)
    assert status == 2 and "contour.json: D.made_under: missing" in text


def test_changed_spec_file_refuses_the_stored_results(build, capsys, tmp_path):
    changed = tmp_path / "amtail.toml"
    changed.write_text(Path("spec/amtail.toml").read_text().replace("contour_ps = 2.0", "contour_ps = 1.9"))
    status = cli.main(["--spec", str(changed), "--build", str(build), "--pending", str(CASES / "pending_empty"),
                       "liberty", "--profile", "ci"])
    text = capsys.readouterr().err
    print(text.strip()[:300])
    assert status == 2 and "spec digest" in text


# Command-line errors (lesser cases)

@pytest.mark.parametrize("arguments, key", [
    (["liberty", "--profile", "nosuch"], "profiles.nosuch: no such profile"),
    (["liberty", "--corner", "nosuch"], "corner.nosuch: no such corner"),
    (["run", "--corner", "nosuch"], "corner.nosuch: no such corner"),
    (["kit", "--corner", "nosuch"], "corner.nosuch: no such corner"),
    (["publish", "--profile", "nosuch"], "profiles.nosuch: no such profile"),
])
def test_unknown_profile_or_corner_is_one_line(build, capsys, arguments, key):
    status = cli.main(["--build", str(build), "--pending", str(CASES / "pending_empty"), *arguments])
    text = capsys.readouterr().err
    print(text.strip())
    assert status == 2 and key in text and len(text.strip().splitlines()) == 1


def test_spec_without_profiles_is_one_line(build, capsys, tmp_path):
    text = Path("spec/amtail.toml").read_text()
    cut = tmp_path / "amtail.toml"
    cut.write_text(text[:text.index("[profiles.ci]")])
    status = cli.main(["--spec", str(cut), "--build", str(build), "liberty"])
    err = capsys.readouterr().err
    print(err.strip())
    assert status == 2 and "profiles.ci: no such profile (the spec has none)" in err


def test_absent_kit_cell_fails_the_kit_command(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "kit"]) == 0
    assert cli.main(["--build", str(tmp_path), "kit", "--cell", "nokit_dfrbp_1"]) == 1
    assert "nokit_dfrbp_1 is absent" in capsys.readouterr().out


def test_profile_with_an_absent_cell_names_the_key(tmp_path):
    from amtail.flow import Flow

    text = Path("spec/amtail.toml").read_text()
    flop = text[text.index("[cells.sg13g2_dfrbp_1]"):text.index("[cells.sg13g2_inv_1]")]
    start = text.index("[profiles.ci]")
    profile = text[start:].replace('cells = ["sg13g2_dfrbp_1"]', 'cells = ["nokit_dfrbp_1"]', 1)
    assert profile != text[start:], "the CI profile no longer names sg13g2_dfrbp_1"
    text = text[:start] + profile
    path = tmp_path / "amtail.toml"
    path.write_text(text + "\n" + flop.replace("sg13g2_dfrbp_1", "nokit_dfrbp_1"))
    spec = specs.load(path)
    flow = Flow(spec, "ci", "tt", tmp_path / "build", log=lambda _: None)
    with pytest.raises(AmtailError, match=r"amtail.toml: profiles.ci.cells: nokit_dfrbp_1 is absent from the kit"):
        flow.run()


def test_publish_without_a_signoff_report_names_the_command(build, capsys):
    (build / "ci/results/tt/gates.json").write_text("{}")
    status = cli.main(["--build", str(build), "publish", "--to", str(build / "reports")])
    err = capsys.readouterr().err
    print(err.strip())
    assert status == 2 and "run signoff run signoff/amtail.toml first" in err


# Unconverged points in the flow (finding D5)

@pytest.mark.flow
def test_unconverged_points_are_stored_and_refused_by_name(tmp_path):
    from amtail.flow import Flow
    from test_contour import HYPERBOLA

    # shrink the loaded spec rather than its text, so keys added to the profile stay valid
    spec = copy.deepcopy(specs.load())
    spec["contour"]["max_steps"] = 3
    spec["profiles"]["ci"].update(constraint_index_1=[0.0186, 0.0966], constraint_index_2=[0.0186, 0.0966],
                                  full_contours=[[0.0186, 0.0186]], offgrid=[[0.0576, 0.0576]])
    print("tracing a hyperbola on a 2 x 2 grid with at most 3 bisection steps")
    flow = Flow(spec, "ci", "tt", tmp_path / "build", workers=2, cache=False, log=print, analytic=HYPERBOLA)
    stored = flow.run()
    points = stored["cells"][CELL]["D"]["grid"] + stored["cells"][CELL]["D"]["offgrid"]
    assert len(points) == 10
    assert all("did not converge" in p["unconverged"] and p["contour"] is None for p in points)
    assert results.read(tmp_path / "build/ci/results/tt" / CELL / "contour.json")["D"]["grid"][0]["unconverged"]
    stored["arcs"] = {}
    with pytest.raises(AmtailError, match=r"c1/0.0186_0.0186: did not converge \(.*bracket"):
        results.check(spec, flow.kit, "ci", dict(stored, files=stored["files"]), set())
