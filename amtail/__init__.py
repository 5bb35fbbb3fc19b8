"""Setup-hold contours and their statistical tail for the SG13G2 sequential cells."""

__version__ = "0.1.0"
