"""Output codes of the whole converter, as the receiver captured them on DCLK."""
import os

import numpy as np

from measure.common import MeasureError, read_table
from measure.edges import crossings

# A conversion sampled on a CLK falling edge is captured on the third DCLK rising edge after it
# (input register, output register, then DCLK half a CLKD period later).
LATENCY_EDGES = 3
READ_AFTER_NS = 1.25
BITS = 4


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def gray_to_binary(gray):
    value, shifted = gray, gray >> 1
    while shifted:
        value ^= shifted
        shifted >>= 1
    return value


def capturing_edges(samples, edges):
    """Index of the DCLK rising edge that captures each conversion."""
    edges = np.asarray(edges, dtype=float)
    indices = []
    for sample in samples:
        later = np.nonzero(edges > sample)[0]
        if len(later) < LATENCY_EDGES:
            raise MeasureError(f"the record ends before conversion at {sample * 1e9:.3f} ns is captured")
        indices.append(later[LATENCY_EDGES - 1])
    return np.array(indices, dtype=int)


def captured_codes(table, vdd, conversions):
    """Sampling instants (CLK falling) and binary codes of the first `conversions` conversions."""
    time = table["time"]
    level = vdd / 2
    samples = crossings(time, table["v(clk)"], level, "fall")
    edges = crossings(time, table["v(dclk)"], level, "rise")
    if len(samples) < conversions:
        raise MeasureError(f"{len(samples)} CLK falling edges for {conversions} conversions")
    codes = []
    for index in capturing_edges(samples[:conversions], edges):
        read = edges[index] + READ_AFTER_NS * 1e-9
        if read > time[-1]:
            raise MeasureError(f"the record ends before {read * 1e9:.3f} ns")
        gray = 0
        for bit in range(BITS):
            if np.interp(read, time, table[f"v(q{bit})"]) > level:
                gray |= 1 << bit
        codes.append(gray_to_binary(gray))
    return samples[:conversions], np.array(codes)


def read_capture(path):
    return read_table(path, ["time", "v(clk)", "v(dclk)"] + [f"v(q{bit})" for bit in range(BITS)])
