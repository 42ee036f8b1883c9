import numpy as np
import pytest

from measure.common import MeasureError
from measure.spectrum import power_spectrum, sndr_db

BIN = 31
n = np.arange(64)


def tone(amplitude, cycles, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * n / 64 + phase)


def test_known_error_power():
    # 0.4 V signal against a 4 mV spur gives exactly 40 dB
    record = 1.1 + tone(0.4, BIN) + tone(0.004, 7, phase=1.0)
    assert sndr_db(record, BIN) == pytest.approx(40.0, abs=1e-6)


def test_sine_power_reads_half_amplitude_squared():
    power = power_spectrum(tone(0.2, BIN))
    assert power[BIN] == pytest.approx(0.02, rel=1e-9)


def test_double_amplitude_shows():
    spur = tone(0.004, 7, phase=1.0)
    assert sndr_db(tone(0.8, BIN) + spur, BIN) - sndr_db(tone(0.4, BIN) + spur, BIN) == pytest.approx(6.0206, abs=1e-3)


def test_wrong_bin_shows():
    record = tone(0.4, BIN) + tone(0.004, 7)
    assert sndr_db(record, 30) < 0


def test_ideal_four_bit_quantiser():
    # 25.2 to 26.1 dB depending on phase, as quoted to 0.1 dB
    for phase in np.linspace(0, np.pi / 31, 5):
        codes = np.clip(np.floor(tone(0.4, BIN, phase) / 0.05 + 8), 0, 15)
        assert 25.15 <= sndr_db(codes, BIN) <= 26.15


def test_wrong_length_fails():
    with pytest.raises(MeasureError, match="64 samples"):
        sndr_db(np.sin(np.arange(63)), BIN)


def test_nan_fails():
    record = tone(0.4, BIN)
    record[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        sndr_db(record, BIN)


def test_bin_out_of_range_fails():
    with pytest.raises(MeasureError, match="outside"):
        sndr_db(tone(0.4, BIN), 32)
