"""Setup-hold contours and their statistical tail for the SG13G2 sequential cells."""

from pathlib import Path

__version__ = "0.1.0"

# package folder, which also holds the deck templates, Tcl, Yosys script and design as package data
PACKAGE = Path(__file__).resolve().parent
