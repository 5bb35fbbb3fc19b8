# Build folder lock held until killed

import sys
import time

from amtail import folders

with folders.locked(sys.argv[1]):
    print("holding", flush=True)
    while True:
        time.sleep(60)
