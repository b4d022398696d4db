"""Errors of the bench. Each message is one line naming the file, cell, pin or deck at fault."""


class TTWError(Exception):
    """Base class: a one-line, user-facing error."""


class KitError(TTWError):
    """A kit path, section, cell or header fact is missing."""


class RunError(TTWError):
    """An ngspice run failed; the message names the deck file and ngspice's own message."""


class FitError(TTWError):
    """A fit did not converge; the message names device and corner."""
