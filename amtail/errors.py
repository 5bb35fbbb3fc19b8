# Amtail errors


class AmtailError(Exception):
    """A run that cannot go on: bad input, a failed job or a missed gate."""


class SpecError(AmtailError):
    pass


class KitError(AmtailError):
    pass


class LibertyError(AmtailError):
    pass


class NgspiceError(AmtailError):
    pass


class ContourError(AmtailError):
    pass


class NotConverged(ContourError):
    """A contour point whose bracket stayed wider than the tolerance within the step limit."""


class GateError(AmtailError):
    pass


class ResultsError(AmtailError):
    pass


class NotBracketed(ContourError):
    """A search whose ends did not straddle the crossing within the widening limit."""


class BuildError(AmtailError):
    """A build folder that is in use, or a file in it that cannot be written."""
