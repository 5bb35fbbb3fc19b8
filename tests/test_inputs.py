# Spec, kit and job-key tests

import shutil
from pathlib import Path

import pytest

from amtail import kit as kits
from amtail import libread
from amtail import ngspice
from amtail import spec as specs
from amtail.errors import KitError, LibertyError, NgspiceError, SpecError

SPEC = Path("spec/amtail.toml")


def edited(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "amtail.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_spec_loads():
    spec = specs.load(SPEC)
    assert spec["criterion"]["pushout_pct"] == 10.0
    assert spec["profiles"]["ci"]["cells"] == ["sg13g2_dfrbp_1"]


@pytest.mark.parametrize("old, new, key", [
    ("pushout_pct = 10.0", "pushout_pct = 10.0\npushout_percent = 3", "pushout_percent"),
    ("max_steps = 20", 'max_steps = "20"', "max_steps"),
    ("max_steps = 20", "max_steps = 61", "max_steps"),
    ("tolerance_ps = 0.1", "tolerance_ps = 0.0009", "tolerance_ps"),
    ("max_rays = 60", "max_rays = 6", "max_rays"),
    ("margin_ps = [0.75, 0.6]", "margin_ps = [0.75]", "margin_ps: give one margin for captured 0 and one"),
    ("margin_ps = [0.75, 0.6]", "margin_ps = [0.75, 2.01]", "margin_ps: 2.01 is outside"),
    ("testbench_points = [[0.0186, 0.0186], [0.174, 0.0186]", "testbench_points = [[0.174, 0.0186]",
     "testbench_points: the fastest grid point"),
    ("[0.0186, 0.174], [0.174, 0.174]]", "[0.0186, 0.174], [0.174, 0.175]]",
     "testbench_points: .* is not on the constraint grid"),
    ("gap_bracket_ps = 0.5", "gap_bracket_ps = 0.05", "gap_bracket_ps"),
    ("delay_grid = 3", "delay_grid = 1", r"profiles.ci.corner.ss.delay_grid: 1 is outside 2 to 20"),
    ("delay_grid = 3", "delay_grid = 21", r"profiles.ci.corner.ss.delay_grid: 21 is outside 2 to 20"),
    ("delay_grid = 3", "delay_grids = 3", r"profiles.ci.corner.ss.delay_grids: unknown key"),
    ("[profiles.ci.corner.ff]", "[profiles.ci.corner.sf]", r"profiles.ci.corner.sf: is not one of the profile's corners"),
    ("offgrid = [[0.0538, 0.0736],", "offgrid = [[0.0538, 0.0736], [0.0284, 0.0771],",
     r"profiles.ci.corner.ss.offgrid: off-grid point \(0.0284, 0.0771\) lies outside"),
    ("[0.0381, 0.0966], [0.0576, 0.0966]]", "[0.0381, 0.0966], [0.0576, 0.1353]]",
     r"profiles.ci.corner.ss.testbench_points: \(0.0576, 0.1353\) is not on the constraint grid"),
    ("testbench_points = [[0.0381, 0.0576], [0.0576, 0.0576],", "testbench_points = [[0.0576, 0.0576],",
     r"profiles.ci.corner.ss.testbench_points: the fastest grid point \(0.0381, 0.0576\) is missing"),
    ('process = "tt"', 'process = "xx"', "process"),
    ("[criterion]", "[criterium]", "criterium"),
    ("chord_ps = 0.5", "chord_ps = nan", "contour.chord_ps: nan is not a finite number"),
    ("pushout_pct = 10.0", "pushout_pct = nan", "criterion.pushout_pct: nan is not a finite number"),
    ("pushout_pct = 10.0", "pushout_pct = inf", "criterion.pushout_pct: inf is not a finite number"),
    ("constraint_index_2 = [0.0186,", "constraint_index_2 = [-inf, 0.0186,", "constraint_index_2: -inf"),
    ("offgrid = [[0.0284, 0.0284],", "offgrid = [[0.0284, nan],", "offgrid"),
    ("offgrid = [[0.0284, 0.0284],", "offgrid = [[0.0284, 0.0284], [0.19, 0.0381],", "offgrid: off-grid point .* outside"),
    ("offgrid = [[0.0284, 0.0284],", "offgrid = [[0.0284, 0.0284], [0.1353, 0.0576],", "offgrid: off-grid point .* on the"),
    ('full_contours = "kit"', 'full_contours = "all"', "full_contours"),
    ('search = "predicted"', 'search = "secant"', "contour.search: 'secant' is not one of"),
    ("split_clamp = 0.45", "split_clamp = 0.51", "split_clamp"),
    ("split_close = 0.9", "split_close = 1.01", "split_close: 1.01 is outside"),
    ("split_close = 0.9", "split_close = 0.49", "split_close: 0.49 is outside"),
    ("chord = 1.2", "chord = 0.009", "contour.half_width_ps.chord: 0.009 is outside"),
    ("chord = 1.2", "chords = 1.2", "contour.half_width_ps.chords: unknown key"),
    ("scaled_axis = 6.0", "", "contour.half_width_ps.scaled_axis: missing"),
    ("corner_axis = 2.2", 'corner_axis = "2.2"', "contour.half_width_ps.corner_axis: expected"),
    ('corners = ["tt", "ss", "ff"]', 'corners = ["tt", "ss", "sf"]', "profiles.ci.corners: sf has no corner entry"),
    ('chain_cells = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]', 'chain_cells = ["sg13g2_dfrbp_1", "sg13g2_inv_1"]',
     "paths.chain_cells: sg13g2_dfrbp_1 is not a cell of kind 'logic'"),
    ('chain_cells = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]', 'chain_cells = ["sg13g2_inv_1"]',
     "paths.chain_cells: expected the names of an inverter and a flop"),
    ('chain_cells = ["sg13g2_inv_1", "sg13g2_dfrbp_1"]', 'chain_cells = ["sg13g2_inv_1", "nokit_dff"]',
     "paths.chain_cells: nokit_dff is not a cell of kind 'flop'"),
    ('functions = {Y = "!A"}', 'functions = {Y = "A"}', "paths.chain_cells: sg13g2_inv_1 is not an inverter"),
    ("chain_inverters = [2, 3, 4, 6, 8]", "chain_inverters = [2, 2]", "paths.chain_inverters: needs one or more values, each once"),
    ("chain_inverters = [2, 3, 4, 6, 8]", "chain_inverters = []", "paths.chain_inverters: needs one or more values, each once"),
    ("chain_inverters = [2, 3, 4, 6, 8]", "chain_inverters = [2, 2.5]", "paths.chain_inverters: expected whole numbers"),
    ("chain_inverters = [2, 3, 4, 6, 8]", "chain_inverters = [0, 3]", "paths.chain_inverters: 0.0 is outside"),
    ("chain_transitions_ns = [0.0966, 0.174]", "chain_transitions_ns = [0.0966, 0.0009]",
     "paths.chain_transitions_ns: 0.0009 is outside"),
    ("chain_transitions_ns = [0.0966, 0.174]", "", "paths.chain_transitions_ns: missing"),
    ("capacitance_transition_ns = 0.0966", "capacitance_transition_ns = 0.0009", "arcs.capacitance_transition_ns"),
    ('capacitance_driver = "sg13g2_inv_1"', 'capacitance_driver = "nokit_inv"',
     "arcs.capacitance_driver: nokit_inv is not a logic cell"),
    ('capacitance_driver = "sg13g2_inv_1"', 'capacitance_driver = "sg13g2_dfrbp_1"',
     "arcs.capacitance_driver: sg13g2_dfrbp_1 is not a logic cell"),
    ('capacitance_driver = "sg13g2_inv_1"', "", "arcs.capacitance_driver: missing"),
    ("capacitance_stages = 5", "capacitance_stages = 0", "arcs.capacitance_stages: 0 is outside"),
    ("capacitance_stages = 5", "capacitance_stages = 21", "arcs.capacitance_stages: 21 is outside"),
    ("capacitance_stages = 5", "capacitance_stages = 5.5", "arcs.capacitance_stages: expected"),
    ("fanout = 8", "fanout = 0", "paths.fanout: 0 is outside"),
    ("fanout = 8", "fanout = 65", "paths.fanout: 65 is outside"),
    ("fanout = 8", "", "paths.fanout: missing"),
    ("fanout_load_pf = 0.0234", "fanout_load_pf = 1.01", "paths.fanout_load_pf: 1.01 is outside"),
    ("fanout_load_pf = 0.0234", "fanout_load_pf = -0.001", "paths.fanout_load_pf: -0.001 is outside"),
    ("clock_inverters = 2", "clock_inverters = 21", "paths.clock_inverters: 21 is outside"),
    ("clock_inverters = 2", "clock_inverters = -1", "paths.clock_inverters: -1 is outside"),
    ("capacitance_step_ps = 0.25", "capacitance_step_ps = 5.01", "arcs.capacitance_step_ps: 5.01 is outside"),
])
def test_spec_errors_name_the_key(tmp_path, old, new, key):
    with pytest.raises(SpecError, match=key):
        specs.load(edited(tmp_path, old, new))


def test_capacitance_driver_that_is_a_buffer_is_refused():
    import copy
    spec = copy.deepcopy(specs.load())
    spec["cells"]["nokit_buf"] = {"kind": "logic", "outputs": ["X"], "functions": {"X": "A"}}
    spec["arcs"]["capacitance_driver"] = "nokit_buf"
    with pytest.raises(SpecError, match="arcs.capacitance_driver: nokit_buf is not an inverter"):
        specs.check_driver("arcs.capacitance_driver", spec)
    spec["cells"]["nokit_buf"]["functions"] = {"X": "!A"}
    specs.check_driver("arcs.capacitance_driver", spec)


# key: (written value, least, greatest)
TESTBENCH = {"step_ps": ("1.0", 0.1, 50.0), "clock_high_ns": ("0.5", 0.05, 20.0), "clock_low_ns": ("0.5", 0.05, 20.0),
             "cycles": ("2", 1, 10), "bracket_ps": ("1.0", 0.01, 100.0)}
PAST = {
    "below": {"step_ps": 0.0999, "clock_high_ns": 0.0499, "clock_low_ns": 0.0499, "cycles": 0, "bracket_ps": 0.0099},
    "above": {"step_ps": 50.01, "clock_high_ns": 20.01, "clock_low_ns": 20.01, "cycles": 11, "bracket_ps": 100.01},
}


def bench_edit(tmp_path, key, value):
    """The spec with one key of its [testbench] table changed, or removed where value is None. The contour
    table holds keys of the same names, so only the text after the table's header is edited."""
    written = TESTBENCH[key][0]
    text = SPEC.read_text()
    start = text.index("[testbench]")
    line = f"\n{key} = {written}\n"
    assert line in text[start:], f"the [testbench] table no longer holds {line.strip()!r}"
    changed = text[start:].replace(line, f"\n{key} = {value}\n" if value is not None else "\n", 1)
    path = tmp_path / "amtail.toml"
    path.write_text(text[:start] + changed)
    return path


@pytest.mark.parametrize("key", TESTBENCH)
@pytest.mark.parametrize("side", PAST)
def test_testbench_key_just_past_its_range_is_refused(tmp_path, key, side):
    value = PAST[side][key]
    print(f"testbench.{key} = {value}", flush=True)
    with pytest.raises(SpecError, match=rf"testbench\.{key}: {value}(\.0)? is outside"):
        specs.load(bench_edit(tmp_path, key, value))


@pytest.mark.parametrize("key", TESTBENCH)
def test_testbench_key_at_its_limits_is_taken(tmp_path, key):
    _, least, greatest = TESTBENCH[key]
    for value in (least, greatest):
        assert specs.load(bench_edit(tmp_path, key, value))["testbench"][key] == value


@pytest.mark.parametrize("key", TESTBENCH)
def test_missing_testbench_key_is_refused(tmp_path, key):
    with pytest.raises(SpecError, match=rf"testbench\.{key}: missing"):
        specs.load(bench_edit(tmp_path, key, None))


@pytest.mark.parametrize("key, value", [("step_ps", '"1.0"'), ("clock_high_ns", "[0.25]"), ("clock_low_ns", "true"),
                                        ("cycles", "2.0"), ("cycles", "true"), ("bracket_ps", '"1 ps"')])
def test_testbench_key_of_the_wrong_type_is_refused(tmp_path, key, value):
    with pytest.raises(SpecError, match=rf"testbench\.{key}: expected"):
        specs.load(bench_edit(tmp_path, key, value))


def test_spec_without_a_testbench_table_is_refused(tmp_path):
    text = SPEC.read_text()
    start = text.index("[testbench]")
    end = text.index("[verify]")
    path = tmp_path / "amtail.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(SpecError, match="testbench: expected a table"):
        specs.load(path)


def test_spec_limits_just_inside_pass(tmp_path):
    assert specs.load(edited(tmp_path, "split_close = 0.9", "split_close = 1.0"))["contour"]["split_close"] == 1.0
    assert specs.load(edited(tmp_path, "chord = 1.2", "chord = 0.01"))["contour"]["half_width_ps"]["chord"] == 0.01
    assert specs.load(edited(tmp_path, "max_steps = 20", "max_steps = 60"))["contour"]["max_steps"] == 60
    assert specs.load(edited(tmp_path, "tolerance_ps = 0.1", "tolerance_ps = 0.001"))["contour"]["tolerance_ps"] == 0.001


def test_missing_or_garbled_spec_fails(tmp_path):
    with pytest.raises(SpecError, match="no such"):
        specs.load(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[criterion\npushout_pct = 10")
    with pytest.raises(SpecError):
        specs.load(broken)


def test_absent_cell_is_listed():
    spec = specs.load(SPEC)
    kit = kits.Kit(spec["corner"]["tt"], kits.REQUIRED_CELLS + ["nokit"])
    assert "nokit" in kit.absent
    for cell in kits.REQUIRED_CELLS:
        assert cell in kit.present, f"{cell} should be in the kit"


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.pdk_root()


def test_header_is_read_from_the_kit():
    spec = specs.load(SPEC)
    kit = kits.Kit(spec["corner"]["tt"])
    assert kit.time_unit == 1e-9
    assert kit.load_unit == 1e-12
    name, template = kit.template("constraint")
    assert template["variable_1"] == "constrained_pin_transition"
    assert len(template["index_1"]) >= 2


def test_missing_header_key_fails():
    text = 'library (x) { time_unit : "1ns"; capacitive_load_unit (1, pf); }'
    with pytest.raises(KitError, match="voltage_unit"):
        kits.header(libread.parse(text))


@pytest.mark.parametrize("text", [
    "library (x) { time_unit : ; }",
    "library (x) { cell (a) { area : 1; }",
    "cell (a) { }",
    'library (x) { values ("1, 2", }',
    "library (x) { area 1; }",
])
def test_garbled_liberty_fails(text):
    with pytest.raises(LibertyError):
        libread.parse(text)


def test_liberty_numbers_must_be_numbers():
    with pytest.raises(LibertyError):
        libread.numbers("0.1, x")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such"):
        libread.read(tmp_path / "none.lib")


def test_kit_loaded_files_hold_startup_files():
    spec = specs.load(SPEC)
    kit = kits.Kit(spec["corner"]["tt"])
    files = [str(p) for p in kit.loaded_files()]
    assert str(kit.spiceinit) in files
    osdi = [f for f in files if f.endswith(".osdi")]
    assert osdi, "the OSDI models that .spiceinit loads must be in the job key"
    assert any(f.endswith("sg13g2_moslv_mod.lib") for f in files)


def test_job_key_follows_every_file(tmp_path):
    spec = specs.load(SPEC)
    kit = kits.Kit(spec["corner"]["tt"])
    netlist = tmp_path / "cells.spice"
    shutil.copyfile(kit.netlist, netlist)
    init = tmp_path / "spiceinit"
    shutil.copyfile(kit.spiceinit, init)
    osdi = tmp_path / "psp.osdi"
    osdi.write_bytes(b"model one")
    files = [netlist, init, osdi]
    deck = "* deck\n.end\n"
    first = ngspice.job_key(deck, files)
    assert ngspice.job_key(deck, files) == first

    # change L of the master latch's clocked gate in the copy
    text = netlist.read_text()
    line = next(x for x in text.splitlines() if x.startswith("XN4 Db clkneg net6"))
    netlist.write_text(text.replace(line, line.replace("l=130.00n", "l=260.00n"), 1))
    second = ngspice.job_key(deck, files)
    assert second != first

    init.write_text(init.read_text() + "\noption klu\n")
    third = ngspice.job_key(deck, files)
    assert third != second

    osdi.write_bytes(b"model two")
    assert ngspice.job_key(deck, files) != third
    assert ngspice.job_key(deck + "*\n", files) != ngspice.job_key(deck, files)


def test_ngspice_output_check():
    lines = ngspice.check_output("EVAL 1\nAMTAIL_END\n", ("EVAL",), "test")
    assert lines == ["EVAL 1"]
    with pytest.raises(NgspiceError, match="did not reach"):
        ngspice.check_output("EVAL 1\n", ("EVAL",), "test")
    with pytest.raises(NgspiceError, match="Error"):
        ngspice.check_output("EVAL 1\nError: no such vector tq\nAMTAIL_END\n", ("EVAL",), "test")
    with pytest.raises(NgspiceError, match="stopped"):
        ngspice.check_output("AMTAIL_ERROR anchor passes\nAMTAIL_END\n", ("EVAL",), "test")
