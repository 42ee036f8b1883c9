import numpy as np
import pytest

from measure.sine import ideal_codes
from measure.spectrum import sndr_db


def sample_times():
    return 1.275e-9 + 2.5e-9 * np.arange(64)


def test_ideal_quantiser_lies_in_the_known_range():
    value = sndr_db(ideal_codes(sample_times()), 31)
    assert 25.2 <= value <= 26.2


def test_half_amplitude_loses_about_6_db():
    full = sndr_db(ideal_codes(sample_times()), 31)
    codes = ideal_codes(sample_times())
    halved = np.floor((codes - 8) / 2) + 8
    assert sndr_db(halved, 31) == pytest.approx(full - 6, abs=1.5)
