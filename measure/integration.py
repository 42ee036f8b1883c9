"""Codes of the integration deck's conversions, against the codes of their input levels."""
import argparse

import numpy as np

from measure.codes import captured_codes, read_capture
from measure.common import MeasureError, main

WARMUP = 3
EXPECTED = (0, 15, 4, 11, 7, 8, 2, 13)
LSB_MV = 50.0


def compare(codes):
    """Rows of (conversion, input mV, expected, captured) and the number that differ."""
    record = np.asarray(codes)[WARMUP:]
    if len(record) != len(EXPECTED):
        raise MeasureError(f"{len(record)} conversions after the warm-up, expected {len(EXPECTED)}")
    rows = [(index, (expected - 7.5) * LSB_MV, expected, int(code))
            for index, (expected, code) in enumerate(zip(EXPECTED, record))]
    return rows, sum(expected != code for _, _, expected, code in rows)


def measure():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capture", help="the deck's wrdata file")
    parser.add_argument("--vdd", type=float, default=1.8, help="the deck's supply")
    arguments = parser.parse_args()

    table = read_capture(arguments.capture)
    _, codes = captured_codes(table, arguments.vdd, WARMUP + len(EXPECTED))
    rows, differ = compare(codes)
    print(f"{'conversion':>10} {'input (mV)':>10} {'expected':>8} {'code':>4}")
    for index, level, expected, code in rows:
        print(f"{index:>10} {level:>10.1f} {expected:>8} {code:>4}")
    if differ:
        raise MeasureError(f"{differ} of {len(rows)} codes differ from their input levels")
    print(f"all {len(rows)} codes match their input levels")


if __name__ == "__main__":
    main(measure)
