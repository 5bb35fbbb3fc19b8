# ngspice CPU time

import resource
import threading
import time

import pytest

from amtail import ngspice
from amtail.errors import NgspiceError

pytestmark = pytest.mark.flow


def inverter_deck(kit, spec, load_ff=5, tag="CPU"):
    corner = spec["corner"]["tt"]
    return f"""* Amtail {tag} check: sg13g2_inv_1 tt into {load_ff} fF
.lib {kit.model_library} mos_{corner['process']}
.include {kit.netlist}
.temp {corner['temp']}
.options num_threads=1

VDD vdd 0 {corner['vdd']}
VSS vss 0 0
VA a 0 pulse(0 {corner['vdd']} 0.1n 20p 20p 0.5n 1n)
XDUT y a vdd vss sg13g2_inv_1
CY y 0 {load_ff}f

.control
set noinit
tran 1p 4n
meas tran fall when v(y)={corner['vdd'] / 2} fall=1
echo "{tag} $&fall"
echo "AMTAIL_END"
quit 0
.endc
.end
"""


def timed_run(kit, spec, folder, cache=None):
    spent = ngspice.cpu_seconds()
    start = time.monotonic()
    lines, _, reused = ngspice.run(inverter_deck(kit, spec), folder, kit.spiceinit, ("CPU",),
                                   files=kit.loaded_files(), file_digests=kit.digests(), cache=cache)
    wall = time.monotonic() - start
    assert len(lines) == 1, lines
    return ngspice.cpu_seconds() - spent, wall, reused


def test_cpu_time_of_one_run(kit, spec, tmp_path):
    cpu, wall, reused = timed_run(kit, spec, tmp_path / "run")
    print(f"one inverter run: {cpu:.3f} s ngspice CPU, {wall:.3f} s wall")
    assert not reused
    assert 0 < cpu <= wall + 0.05


def test_cpu_time_matches_the_childrens_usage(kit, spec, tmp_path):
    # a second reading of the same run: the resource usage of every reaped child of this process
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu, _, _ = timed_run(kit, spec, tmp_path / "run")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"one inverter run: {cpu:.4f} s from wait4, {children:.4f} s from the children's usage")
    assert cpu == pytest.approx(children, rel=0.02, abs=0.002)


def test_reused_run_costs_nothing(kit, spec, tmp_path):
    first, _, reused = timed_run(kit, spec, tmp_path / "first", cache=tmp_path / "cache")
    assert not reused and first > 0
    again, _, reused = timed_run(kit, spec, tmp_path / "again", cache=tmp_path / "cache")
    print(f"first run {first:.3f} s ngspice CPU, reused run {again:.3f} s")
    assert reused
    assert again == 0.0


def test_total_belongs_to_its_thread(kit, spec, tmp_path):
    other = {}

    def work():
        other["cpu"], _, _ = timed_run(kit, spec, tmp_path / "other")
        other["total"] = ngspice.cpu_seconds()

    before = ngspice.cpu_seconds()
    thread = threading.Thread(target=work)
    thread.start()
    thread.join()
    print(f"other thread: {other['cpu']:.3f} s ngspice CPU; this thread's total stayed at {before:.3f} s")
    assert other["cpu"] > 0
    assert other["total"] == pytest.approx(other["cpu"])
    assert ngspice.cpu_seconds() == before


def test_exit_code_is_still_read(kit, spec, tmp_path):
    deck = inverter_deck(kit, spec).replace('echo "AMTAIL_END"\nquit 0', 'echo "AMTAIL_END"\nquit 3')
    with pytest.raises(NgspiceError, match="exited with 3"):
        ngspice.run(deck, tmp_path, kit.spiceinit, ("CPU",), files=kit.loaded_files(), file_digests=kit.digests())


# ngspice's own parser errors

PARSER_DECK = """* Amtail parser check
V1 a 0 1
R1 a 0 1k

.control
set noinit
{line}
echo "VALUE 1"
echo "AMTAIL_END"
quit 0
.endc
.end
"""


@pytest.mark.parametrize("line, logged", [
    ("let x = nan", r"vector nan is not available|RHS \"nan\" invalid"),
    ("let x = nosuch + 1", r"vector nosuch is not available|RHS \"nosuch \+ 1\" invalid"),
    ("if nosuch > 0\n  echo \"VALUE 2\"\nend", r"vector nosuch is not available"),
])
def test_parser_error_line_stops_the_job(kit, tmp_path, line, logged):
    print(f"running a deck with {line.splitlines()[0]!r}")
    with pytest.raises(NgspiceError, match=rf"ngspice\.log:\d+: .*({logged})"):
        ngspice.run(PARSER_DECK.format(line=line), tmp_path, kit.spiceinit, ("VALUE",))


def test_parser_deck_without_the_fault_passes(kit, tmp_path):
    lines, _, _ = ngspice.run(PARSER_DECK.format(line="let x = 1"), tmp_path, kit.spiceinit, ("VALUE",))
    assert lines == ["VALUE 1"]


@pytest.mark.parametrize("line", [
    'Error: RHS "nan" invalid',
    "Warning from checkvalid: vector nan is not available or has zero length.",
    "Error: &x: no such variable.",
])
def test_parser_lines_ngspice_prints_are_caught(line):
    with pytest.raises(NgspiceError, match=r"test:2: "):
        ngspice.check_output(f"VALUE 1\n{line}\nAMTAIL_END\n", ("VALUE",), "test")


# cache entries

def read_value(lines, source):
    if len(lines) != 1 or len(lines[0].split()) != 2:
        raise NgspiceError(f"{source}: cannot read {lines}")
    return float(lines[0].split()[1])


def cached_run(kit, spec, tmp_path, name):
    return ngspice.run(inverter_deck(kit, spec), tmp_path / name, kit.spiceinit, ("CPU",), files=kit.loaded_files(),
                       file_digests=kit.digests(), cache=tmp_path / "cache", parse=read_value)


@pytest.mark.parametrize("damage", ["cut line", "cut file", "garbled"])
def test_damaged_cache_entry_is_named_and_simulated_again(kit, spec, tmp_path, capsys, damage):
    value, key, reused = cached_run(kit, spec, tmp_path, "first")
    stored = tmp_path / "cache" / f"{key}.out"
    assert not reused and stored.is_file()
    text = stored.read_text()
    line = next(x for x in text.splitlines() if x.startswith("CPU "))
    if damage == "cut line":
        stored.write_text(text.replace(line, line[:4]))
    elif damage == "cut file":
        stored.write_text(text[:text.index(line) + 5])
    else:
        stored.write_bytes(b"\xff\xfe" + text.encode())
    print(f"cache entry with a {damage}: {stored.name}")

    capsys.readouterr()
    again, _, reused = cached_run(kit, spec, tmp_path, "second")
    out = capsys.readouterr().out
    print(out.strip())
    assert not reused and again == value
    assert out.count("\n") == 1 and out.startswith(f"ngspice: {stored}: ")
    assert out.endswith("; the cache entry is dropped and the deck simulated again\n")
    assert stored.is_file()
    third, _, reused = cached_run(kit, spec, tmp_path, "third")
    assert reused and third == value


def test_good_cache_entry_is_reused(kit, spec, tmp_path):
    value, _, reused = cached_run(kit, spec, tmp_path, "first")
    again, _, reused_again = cached_run(kit, spec, tmp_path, "second")
    assert (reused, reused_again) == (False, True)
    assert again == value
    assert not (tmp_path / "second").exists()
