"""Spectra of coherent records."""
import numpy as np

from measure.common import MeasureError

RECORD_LENGTH = 64


def _record(samples, length):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) != length:
        raise MeasureError(f"a coherent record holds {length} samples, not {record.size}")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds a value that is not finite")
    return record


def power_spectrum(samples, length=RECORD_LENGTH):
    """One-sided power per bin, DC removed and no window, so a sine of amplitude A reads A^2 / 2."""
    record = _record(samples, length)
    record = record - record.mean()
    spectrum = np.fft.rfft(record) / len(record)
    power = np.abs(spectrum) ** 2
    power[1:len(record) // 2] *= 2
    power[0] = 0.0
    return power


def signal_and_noise(samples, signal_bin, length=RECORD_LENGTH):
    """Signal power in its own bin, and the power of every other bin (noise and distortion)."""
    if not 0 < signal_bin < length // 2:
        raise MeasureError(f"signal bin {signal_bin} is outside 1 to {length // 2 - 1}")
    power = power_spectrum(samples, length)
    signal = power[signal_bin]
    noise = power.sum() - signal
    if signal <= 0:
        raise MeasureError("the signal bin is empty")
    return signal, noise


def sndr_db(samples, signal_bin, length=RECORD_LENGTH):
    signal, noise = signal_and_noise(samples, signal_bin, length)
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)
