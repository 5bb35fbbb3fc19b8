# Delay arc and capacitance tests

import math
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from amtail import arcs, ngspice
from amtail.errors import NgspiceError

class CurvedRunner:
    """Stands in for the simulator with a table curved along index_1 only."""

    def __init__(self, refinements):
        self.spec = {"verify": {"interp_pct": 5.0, "interp_ps": 2.0}, "arcs": {"max_refinements": refinements}}
        self.kit = SimpleNamespace(time_unit=1e-9)
        self.cells = SimpleNamespace(outputs=[SimpleNamespace(pin="Y")])
        self.calls = []

    def points(self, points, name):
        self.calls.append((name, len(points)))
        value = lambda x, y: x * x + y
        return {arcs.grid_key(p): {"Y": {t: value(*p) for t in arcs.TABLES}} for p in points}


def test_refinement_adds_middles_and_returns_what_still_misses():
    runner = CurvedRunner(refinements=1)
    index_1, index_2, results, checks, misses = arcs.refine(runner, [0.0, 1.0, 2.0], [0.0, 1.0])
    print(f"refinement decks {runner.calls}, {len(checks)} checks, {len(misses)} misses")
    assert index_1 == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert index_2 == [0.0, 1.0]
    assert misses and all(m["axis"] == 1 and m["round"] == 1 for m in misses)
    assert all(c["pass"] for c in checks if c["axis"] == 2)
    assert [name for name, _ in runner.calls] == ["table", "round0", "round1"]


def test_refinement_stops_when_every_check_holds():
    runner = CurvedRunner(refinements=8)
    index_1, _, _, checks, misses = arcs.refine(runner, [0.0, 1.0, 2.0], [0.0, 1.0])
    print(f"index_1 grew to {len(index_1)} values after {checks[-1]['round']} rounds")
    assert not misses
    last = checks[-1]["round"]
    assert all(c["pass"] for c in checks if c["round"] == last)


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


@pytest.mark.flow
def test_input_capacitance_matches_an_rc_charge(kit_and_spec, tmp_path):
    kit, spec = kit_and_spec
    vdd = spec["corner"]["tt"]["vdd"]
    runner = arcs.Runner(kit, spec, "sg13g2_inv_1", "tt", tmp_path / "arcs")
    rise = runner.capacitance()["A"]["rise_capacitance"] * 1e-12

    # charge the pin through 100 kohm and read its capacitance from the time to half swing
    resistance = 100e3
    text = plain_header(kit, spec) + f"""
VDD vdd 0 {vdd}
VSS vss 0 0
VS s 0 pwl(0 0 0.1n 0 0.101n {vdd})
RS s a {resistance}
XDUT y a vdd vss sg13g2_inv_1
CY y 0 1f
.tran 5p 6n
.meas tran half trig v(s) val={vdd / 2} rise=1 targ v(a) val={vdd / 2} rise=1
.end
"""
    half = plain_run(kit, tmp_path / "rc", text)["half"]
    estimate = half / (resistance * math.log(2))
    print(f"A rise capacitance {rise * 1e15:.3f} fF, RC charge {estimate * 1e15:.3f} fF")
    assert 0.7 < rise / estimate < 1.4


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
