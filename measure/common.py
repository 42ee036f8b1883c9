"""Reading bench output and printing figures."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def read_table(path, columns=None):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of name -> numpy array. Every requested column must be present,
    and every row must parse as numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no column {name}; it has {', '.join(names)}")
    return table


def read_figures(path):
    """'name = number' lines from a bench log, later lines winning."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        name = name.strip().lower()
        if not name.replace("_", "").isalnum():
            continue
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return figures


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run measure(), turning a MeasureError into a message and exit code 1."""
    try:
        measure()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
