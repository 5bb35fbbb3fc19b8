# Build folder lock held by a command whose ngspice outlives it

import sys
from pathlib import Path

from amtail import folders
from amtail import ngspice

build, fake = Path(sys.argv[1]), Path(sys.argv[2])
ngspice.executable = lambda: fake
with folders.locked(build):
    print("holding", flush=True)
    ngspice.run("* sleeping deck\n.end\n", build / "runs", fake, ("NONE",))
