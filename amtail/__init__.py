"""Setup-hold contours and their statistical tail for the SG13G2 sequential cells."""

from pathlib import Path

__version__ = "0.1.0"

# The package folder. It also holds the package data: the ngspice deck templates (decks/), the OpenSTA
# Tcl (sta/), the Yosys script (synth/) and the small design (designs/), so the installed command runs
# from any folder.
PACKAGE = Path(__file__).resolve().parent
