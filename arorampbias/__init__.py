# ---------------------------------------------------------------------------
# __init__.py : arorampbias, sizing tool for the ramp bias
# ---------------------------------------------------------------------------

__version__ = "0.1.0"


class Error(Exception):
    """An input or a tool that stops a command, reported in one line."""
