"""One error type: the CLI prints it as a single line and exits non-zero."""


class DialLoadError(Exception):
    """A user-facing failure: bad input, missing kit file, failed simulation."""


class KitError(DialLoadError):
    """A kit file is missing or a cell/flavour/corner is unknown."""


class SimulationError(DialLoadError):
    """ngspice failed, or a measurement at a named cell/arc/point failed."""

