"""DNL and INL of a flash converter from its comparator thresholds."""
import numpy as np

LSB_V = 0.05


def dnl_inl(thresholds, lsb=LSB_V):
    """DNL of every inner code and INL of every threshold, both in LSB.

    The INL is taken from the straight line through the first and last thresholds.
    """
    levels = np.asarray(thresholds, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise ValueError("need at least three thresholds")
    if not np.all(np.isfinite(levels)):
        raise ValueError("thresholds must be finite")
    dnl = np.diff(levels) / lsb - 1.0
    line = np.linspace(levels[0], levels[-1], levels.size)
    inl = (levels - line) / lsb
    return dnl, inl


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def linearity_ok(dnl, inl, dnl_limit=0.5, inl_limit=0.6):
    return int(np.max(np.abs(dnl)) <= dnl_limit and np.max(np.abs(inl)) <= inl_limit)


def terminal_rms(levels):
    """Rms distance of the thresholds from the line through the end ones, in the input's unit."""
    levels = np.asarray(levels, dtype=float)
    line = np.linspace(levels[0], levels[-1], levels.size)
    return float(np.sqrt(np.mean((levels - line) ** 2)))


def rms(values):
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))
