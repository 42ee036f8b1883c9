"""Output codes of the whole converter, as the receiver captured them on DCLK."""
import os

import numpy as np

from measure.common import MeasureError, read_table
from measure.edges import crossings

# A conversion is captured on the third DCLK rising edge after the CLK rise that ends its hold.
# DCLK is CLKD buffered. The first CLKD edge after that CLK rise takes T into the input register,
# the next launches D, and the receiver takes D on the one after. We count from the CLK rise
# because DCLK rises close to the next CLK fall (0.28 ns after it at ff_hot, 0.05 ns before it at
# DUTY 0), and at least 0.29 ns before the next CLK rise at every corner.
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


def capturing_edges(hold_ends, edges):
    """Index of the DCLK rising edge that captures each conversion, given the CLK rise ending its hold."""
    edges = np.asarray(edges, dtype=float)
    indices = []
    for end in hold_ends:
        later = np.nonzero(edges > end)[0]
        if len(later) < LATENCY_EDGES:
            raise MeasureError(f"the record ends before the conversion held until {end * 1e9:.3f} ns is captured")
        indices.append(later[LATENCY_EDGES - 1])
    return np.array(indices, dtype=int)


def hold_ends(samples, rises):
    """The CLK rise after each sampling instant."""
    rises = np.asarray(rises, dtype=float)
    ends = []
    for sample in samples:
        later = rises[rises > sample]
        if later.size == 0:
            raise MeasureError(f"no CLK rise after the sample at {sample * 1e9:.3f} ns")
        ends.append(later[0])
    return np.array(ends)


def captured_codes(table, vdd, conversions):
    """Sampling instants (CLK falling) and binary codes of the first `conversions` conversions."""
    time = table["time"]
    level = vdd / 2
    samples = crossings(time, table["v(clk)"], level, "fall")
    rises = crossings(time, table["v(clk)"], level, "rise")
    edges = crossings(time, table["v(dclk)"], level, "rise")
    if len(samples) < conversions:
        raise MeasureError(f"{len(samples)} CLK falling edges for {conversions} conversions")
    codes = []
    for index in capturing_edges(hold_ends(samples[:conversions], rises), edges):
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
