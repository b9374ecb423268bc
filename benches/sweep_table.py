"""Reading the figures of run folders, shared by the sweep table scripts and the datasheet plots."""

import math
import re
import sys

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def number(text, where, error=TableError):
    """text as a finite float; otherwise error, naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text} is not a number")
    return value


def report(script, body):
    """Runs body, which prints the table; a TableError becomes one line on stderr and status 1."""
    try:
        body()
    except TableError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0
