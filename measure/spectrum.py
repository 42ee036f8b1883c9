"""Spectra of coherent records."""
import numpy as np

from measure.common import MeasureError

RECORD_LENGTH = 64


def _record(samples):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or len(record) != RECORD_LENGTH:
        raise MeasureError(f"a coherent record holds {RECORD_LENGTH} samples, not {record.size}")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds a value that is not finite")
    return record


def power_spectrum(samples):
    """One-sided power per bin, DC removed and no window, so a sine of amplitude A reads A^2 / 2."""
    record = _record(samples)
    record = record - record.mean()
    spectrum = np.fft.rfft(record) / len(record)
    power = np.abs(spectrum) ** 2
    power[1:len(record) // 2] *= 2
    power[0] = 0.0
    return power


def signal_and_noise(samples, signal_bin):
    """Signal power in its own bin, and the power of every other bin (noise and distortion)."""
    if not 0 < signal_bin < RECORD_LENGTH // 2:
        raise MeasureError(f"signal bin {signal_bin} is outside 1 to {RECORD_LENGTH // 2 - 1}")
    power = power_spectrum(samples)
    signal = power[signal_bin]
    noise = power.sum() - signal
    if signal <= 0:
        raise MeasureError("the signal bin is empty")
    return signal, noise


def sndr_db(samples, signal_bin):
    signal, noise = signal_and_noise(samples, signal_bin)
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)
