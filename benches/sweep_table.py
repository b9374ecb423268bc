"""Reading the figures of a sweep's run folders, shared by the sweep table scripts."""

import math
import re
import sys

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text} is not a number")
    return value


def report(script, body):
    """Runs body, which prints the table; a TableError becomes one line on stderr and status 1."""
    try:
        body()
    except TableError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0
