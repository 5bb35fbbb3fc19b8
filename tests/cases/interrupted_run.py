# Job run to be interrupted or failed

import sys
import time
from pathlib import Path

from amtail import jobs, ngspice
from amtail import kit as kits
from amtail import spec as specs
from amtail.errors import AmtailError, NgspiceError

DECK = """* Amtail interrupt check: sg13g2_inv_1 tt
.lib {models} mos_{process}
.include {netlist}
.temp {temp}
.options num_threads=1

VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 pulse(0 {vdd} 0.1n 20p 20p 0.5n 1n)
XDUT y a vdd vss sg13g2_inv_1
CY y 0 5f

.control
set noinit
let n = 0
while n < 1000
  tran 1p 20n
  destroy all
  let n = n + 1
end
echo "LOOPS $&n"
echo "AMTAIL_END"
quit 0
.endc
.end
"""


def decks(kit, deck, folder):
    # Go on to the second deck after a failed first one, so that ngspice.run itself must refuse it.
    def work(_):
        for name in ("first", "second"):
            try:
                ngspice.run(deck, folder / name, kit.spiceinit, ("LOOPS",))
            except NgspiceError as error:
                print(f"{folder.name} {name}: {error}", flush=True)

    return work


def failing(folder, others):
    # Fail once every other job's first deck is running, so that the failure must stop them.
    def work(_):
        deadline = time.monotonic() + 60
        while not all(any((folder / name / "first").glob("*/ngspice.log")) for name in others):
            if time.monotonic() > deadline:
                raise AmtailError("the other jobs' decks did not start")
            time.sleep(0.1)
        time.sleep(0.5)
        print("failing job0 while the others run", flush=True)
        raise AmtailError("planted failure")

    return work


spec = specs.load()
corner = spec["corner"]["tt"]
kit = kits.Kit(corner)
deck = DECK.format(models=kit.model_library, process=corner["process"], netlist=kit.netlist,
                   temp=corner["temp"], vdd=corner["vdd"])
folder = Path(sys.argv[1])
jobs.stop_on_terminate()
if sys.argv[2:] == ["fail"]:
    print(f"running 3 jobs in {folder} on three workers, the first of which fails", flush=True)
    work = [jobs.Job("job0", "failing", failing(folder, ["job1", "job2"]))]
    work += [jobs.Job(f"job{i}", "failing", decks(kit, deck, folder / f"job{i}")) for i in (1, 2)]
    try:
        jobs.run_all(work, 3)
    except AmtailError as error:
        print(f"amtail: error: {error}", flush=True)
        sys.exit(2)
    sys.exit(0)
print(f"running 4 jobs of two decks each in {folder} on one worker", flush=True)
jobs.run_all([jobs.Job(f"job{i}", "interrupt", decks(kit, deck, folder / f"job{i}")) for i in range(4)], 1)
