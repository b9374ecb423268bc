"""Reading of ngspice wrdata files (written with wr_singlescale and wr_vecnames) for the post scripts."""

import math


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise MeasurementError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (columns: {' '.join(header)})")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasurementError(f"{path} line {number}: {len(words)} values under {len(header)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number in {' '.join(words)}") from None
        if not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path} line {number}: a value is not finite")
        rows.append(row)

    columns = {}
    for name in names:
        position = header.index(name)
        columns[name] = [row[position] for row in rows]
    times = columns["time"]
    for number in range(1, len(times)):
        if times[number] < times[number - 1]:
            raise MeasurementError(f"{path} line {number + 2}: time runs backwards")
    return columns
