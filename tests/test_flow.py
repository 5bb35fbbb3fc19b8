# Tests on the CI run's own results

import json
import shutil
from pathlib import Path

import pytest

from amtail import arcs
from amtail import kit as kits
from amtail import results
from amtail import spec as specs
from amtail.cli import stored_contours
from amtail.errors import AmtailError
from amtail.flow import Flow

BUILD = Path("build")
PROFILE = BUILD / "ci"
CONTOUR = PROFILE / "results/tt/sg13g2_dfrbp_1/contour.json"
pytestmark = pytest.mark.flow


def stored():
    if not CONTOUR.is_file():
        pytest.fail(f"{CONTOUR} is missing: run the CI profile first (make flow)")
    return json.loads(CONTOUR.read_text())


def test_fastest_point_is_traced_through_its_dip():
    entry = stored()["D"]
    fastest = [g for g in entry["grid"] if g["i"] == 0 and g["j"] == 0 and g["captured"] == 1][0]
    contour = fastest["contour"]
    dip = [p for p in contour["points_ps"] if p[1] < contour["s_ind_ps"]]
    print(f"S_ind {contour['s_ind_ps']:.2f} ps; points left of it: {dip}")
    assert dip, "the contour of the fastest point should dip below S_ind"
    near = [r for r in fastest["verification"] if 5.0 <= r["h_ps"] <= 60.0]
    assert near, "verification rays should cross the dip"
    assert not [r for r in near if "miss" in r], "a verification ray across the dip missed its bracket"
    assert max(r["error_ps"] for r in near) <= specs.load()["verify"]["contour_ps"]


@pytest.mark.parametrize("corner, workers", [("tt", 1), ("tt", 8), ("ss", 1), ("ss", 8), ("ff", 1), ("ff", 8)])
def test_job_count_does_not_change_results(tmp_path, corner, workers):
    print(f"rerunning the CI profile's contours at {corner} with {workers} jobs against the job cache")
    spec = specs.load()
    first_corner = None
    if corner != "tt":
        # the later corners start their brackets from tt's stored contours, as amtail run does
        first_corner = stored_contours(spec, "ci", "tt", kits.for_corner(spec, "tt"),
                                   results.load(PROFILE, "tt", specs.profile(spec, "ci")))
    flow = Flow(spec, "ci", corner, tmp_path, workers=workers, cache=BUILD / "cache", log=lambda _: None,
                first_corner=first_corner)
    found = flow.run(arcs)
    assert flow.decks > 0
    assert flow.reused == flow.decks, f"{flow.decks - flow.reused} decks differ from the CI run's"
    again = json.loads(json.dumps(found["cells"]["sg13g2_dfrbp_1"]))
    path = PROFILE / f"results/{corner}/sg13g2_dfrbp_1/contour.json"
    assert path.is_file(), f"{path} is missing: run the CI profile first (make flow)"
    assert again == json.loads(path.read_text())


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(AmtailError, match="no results"):
        results.read(tmp_path / "results/tt/sg13g2_dfrbp_1/contour.json")
    folder = tmp_path / "results/tt/sg13g2_dfrbp_1"
    folder.mkdir(parents=True)
    (folder / "contour.json").write_text('{"D": ')
    with pytest.raises(AmtailError, match="cannot be read"):
        results.load(tmp_path, "tt", specs.load()["profiles"]["ci"])


def test_written_values_keep_their_margin_budget():
    from amtail import gates, tables

    spec = specs.load()
    pct, floor = spec["verify"]["interp_pct"], spec["verify"]["interp_ps"]
    summary = json.loads((PROFILE / "results/tt/gates.json").read_text())
    entry = stored()["D"]
    written = [v for g in entry["grid"] for v in g["contour"]["written_ps"]]
    small = [v for v in written if abs(v) * pct / 100 < floor]
    print(f"{len(small)} written values below {floor / pct * 100:g} ps; margins {spec['corner']['tt']['margin_ps']} ps")
    assert small, "the CI grid should hold written values where the floor of the bound governs"
    gate = gates.margin_gate("sg13g2_dfrbp_1", "D", entry, summary["gap_rows"], spec)
    print(gate.line())
    assert gate.passed and gate.figure <= gate.limit and gate.limit in {tables.bound(v, pct, floor) for v in written}


def test_library_gates_judge_what_a_pending_point_leaves(tmp_path, capsys):
    from amtail import cli

    print("writing the CI library again with one captured-0 grid point pending, and judging it")
    target = tmp_path / "build/ci/results/tt"
    shutil.copytree(PROFILE / "results/tt", target)
    (tmp_path / "build/cache").symlink_to((BUILD / "cache").resolve())
    data = stored()
    data["D"]["grid"] = [g for g in data["D"]["grid"] if (g["captured"], g["i"], g["j"]) != (0, 0, 0)]
    (target / "sg13g2_dfrbp_1/contour.json").write_text(json.dumps(data))
    status = cli.main(["--build", str(tmp_path / "build"), "--pending", "tests/cases/pending_point",
                       "liberty", "--profile", "ci", "--corner", "tt", "--check"])
    out = capsys.readouterr().out
    lines = [line for line in out.splitlines() if line.startswith("amtail:")]
    print("\n".join(lines))
    assert status == 0
    assert "points:sg13g2_dfrbp_1/D/c0/0.0186_0.0186 is on the pending list and left out of the library" in out
    # captured 1 keeps its whole table, and its four testbench points
    profile = specs.profile(specs.load(), "ci", "tt")
    points = len(profile["constraint_index_1"]) * len(profile["constraint_index_2"])
    assert "amtail: all 9 accuracy gates passed" in out and f"over {points} points" in out
    assert "over 8 searches at 4 grid points" in out
    library = (tmp_path / "build/ci/lib/tt/amtail_tt.lib").read_text()
    assert library.count("rise_constraint (") == 1 and library.count("fall_constraint (") == 1


@pytest.mark.parametrize("change, refusal", [
    (lambda summary: None, ""),
    (lambda summary: summary["made_under"]["ngspice"].__setitem__("version", "ngspice-44"), "was made with ngspice-44"),
    (lambda summary: summary["made_under"].__setitem__("constraint_index_1", [0.0186, 0.174]),
     "was made with constraint_index_1"),
    (lambda summary: summary["identity"].__setitem__("corner", "ss"), "identity.corner: holds ss, not tt"),
], ids=["same", "ngspice", "grid", "corner"])
def test_publish_refuses_a_run_summary_of_another_record(tmp_path, capsys, change, refusal):
    from test_build import published

    def edit_summary(root):
        path = root / "results/tt/gates.json"
        summary = json.loads(path.read_text())
        change(summary)
        path.write_text(json.dumps(summary))

    status = published(tmp_path, edit_summary)
    err = capsys.readouterr().err
    print(err.strip() or "published")
    if not refusal:
        assert status == 0 and (tmp_path / "reports/ci-tt").is_dir()
    else:
        assert status == 2 and f"results/tt/gates.json: {refusal}" in err


def test_second_testbench_agrees_with_the_contour_deck(tmp_path):
    from amtail import measure
    from amtail.kit import Kit

    spec = specs.load()
    entry = stored()["D"]
    point = [g for g in entry["grid"] if (g["captured"], g["i"], g["j"]) == (1, 0, 0)][0]
    print(f"both testbenches at {point['contour']['arc']}, written pair {point['contour']['written_ps']}")
    rows = measure.spread_point(spec, Kit(spec["corner"]["tt"]), "tt", "sg13g2_dfrbp_1", "D", point, tmp_path,
                              BUILD / "cache")
    for row in rows:
        print(f"{row['varied']} at {row['fixed_ps']:.2f} ps: contour deck {row['contour_deck_ps']:.3f} ps, "
              f"second testbench {row['testbench_ps']:.3f} ps")
    assert [r["varied"] for r in rows] == ["hold", "setup"]
    assert max(abs(r["difference_ps"]) for r in rows) <= spec["corner"]["tt"]["spread_ps"]
    # both searches bracket the needed skew to the spread's own tolerance, not to the contour's
    assert max(r["bracket_ps"] for r in rows) <= spec["verify"]["spread_tolerance_ps"] * (1 + 1e-9)
    assert spec["verify"]["spread_tolerance_ps"] < spec["contour"]["tolerance_ps"]
